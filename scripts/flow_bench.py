"""flow bench (command): litint_seq through ORFS on sky130hd, and the routed design's figures."""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
TIMING_SCRIPT = ROOT / "flow" / "final_timing.tcl"
PLATFORM = "sky130hd"
DESIGN = "litint_seq"
VARIANT = "base"
CORNERS = ("slow", "fast")

# CI may have only two cores.
NUM_CORES = 2


class FlowError(Exception):
    pass


# Parsing

def worst_group_slack(report: str, source: str = "report") -> float:
    """Smallest slack in an OpenSTA `report_checks -format slack_only` table."""
    lines = report.splitlines()
    try:
        start = next(i for i, line in enumerate(lines) if re.match(r"\s*Group\s+Slack\s*$", line))
    except StopIteration:
        raise FlowError(f"{source}: no slack table (Group / Slack header)") from None
    if start + 1 >= len(lines) or not re.match(r"\s*-{5,}\s*$", lines[start + 1]):
        raise FlowError(f"{source}: slack table has no rule under its header")
    slacks = []
    for line in lines[start + 2:]:
        if not line.strip():
            break
        match = re.match(r"\s*\S.*?\s+(-?\d+(?:\.\d+)?)\s*$", line)
        if not match:
            raise FlowError(f"{source}: unparsed line in slack table: {line.strip()!r}")
        slacks.append(float(match.group(1)))
    if not slacks:
        raise FlowError(f"{source}: slack table is empty")
    return min(slacks)


def route_violations(log: str, source: str = "route log") -> int:
    """Violations after the detailed router's last iteration."""
    counts = list(re.finditer(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log))
    if not counts:
        raise FlowError(f"{source}: no 'Number of violations' line (DRT-0199)")
    if "[INFO DRT-0198] Complete detail routing." not in log[counts[-1].end():]:
        raise FlowError(f"{source}: detailed routing did not complete after its last iteration")
    return int(counts[-1].group(1))


def sdc_commands(sdc: str) -> list[str]:
    """Commands of an SDC file, continuation lines joined and comments dropped."""
    joined = re.sub(r"\\\n", " ", sdc)
    return [line.strip() for line in joined.splitlines()
            if line.strip() and not line.strip().startswith("#")]


def derate_pct(sdc: str, source: str = "SDC") -> float:
    """Smallest of (late - 1) and (1 - early) over the SDC's set_timing_derate commands, in %."""
    early, late = [], []
    for command in sdc_commands(sdc):
        words = command.split()
        if words[0] != "set_timing_derate":
            continue
        flags = {word for word in words[1:] if word.startswith("-")}
        values = [float(word) for word in words[1:] if re.fullmatch(r"\d+(\.\d+)?", word)]
        if len(values) != 1:
            raise FlowError(f"{source}: no single derate value in: {command}")
        # Neither -early nor -late sets both.
        if "-early" in flags or "-late" not in flags:
            early.append(values[0])
        if "-late" in flags or "-early" not in flags:
            late.append(values[0])
    if not early or not late:
        raise FlowError(f"{source}: no early and late set_timing_derate")
    return round(100 * min(min(late) - 1, 1 - max(early)), 6)


def read_text(path: Path) -> str:
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text()


# Flow

def work_home() -> Path:
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    base = Path(signoff_dir).resolve() if signoff_dir else ROOT / "build"
    return base / "flow"


def make(flow_home: Path, work: Path, targets: list[str], log: Path) -> None:
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"FLOW_VARIANT={VARIANT}", f"NUM_CORES={NUM_CORES}",
               *targets]
    # Yosys's abc hangs with a long TMPDIR when TERM is unset, as it is under signoff.
    env = dict(os.environ, TMPDIR="/tmp")
    with log.open("w") as out:
        done = subprocess.run(command, cwd=work, env=env, stdout=out, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise FlowError(f"make {' '.join(targets)} exited with {done.returncode}; see {log}")


def run_flow(work: Path) -> None:
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set (OpenROAD-flow-scripts' flow folder)")
    flow_home = Path(os.environ["FLOW_HOME"]).resolve()
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"{flow_home} holds no Makefile of OpenROAD-flow-scripts")

    # Every run starts clean, so no figure can come from an earlier run's results.
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    make(flow_home, work, ["finish"], work / "flow.log")
    make(flow_home, work,
         ["run", f"RUN_SCRIPT={TIMING_SCRIPT}", "RUN_LOG_NAME_STEM=6_final_timing"],
         work / "timing.log")


def figures(work: Path) -> dict[str, float | int]:
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT
    results = work / "results" / PLATFORM / DESIGN / VARIANT
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT

    found: dict[str, float | int] = {}
    for check in ("setup", "hold"):
        for corner in CORNERS:
            path = reports / f"final_{check}_{corner}.rpt"
            found[f"{check}_slack_{corner}_ns"] = worst_group_slack(read_text(path), str(path))
        found[f"{check}_slack_ns"] = min(found[f"{check}_slack_{corner}_ns"] for corner in CORNERS)

    path = logs / "5_2_route.log"
    found["route_violations"] = route_violations(read_text(path), str(path))

    path = results / "6_final.sdc"
    found["derate_pct"] = derate_pct(read_text(path), str(path))
    return found


def main() -> int:
    work = work_home()
    try:
        run_flow(work)
        found = figures(work)
    except FlowError as error:
        print(f"flow_bench: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
