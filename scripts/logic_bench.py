"""logic bench (command): the sequencer with the real-number channel model in Icarus."""
from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ("rtl/litint_seq.sv", "model/litint_afe_model.sv")

# testbench name: (source, top module, figures it prints)
TESTBENCHES = {
    "channel": ("tb/litint_channel_tb.sv", "litint_channel_tb", ("checks", "failures")),
    "reset": ("tb/litint_reset_tb.sv", "litint_reset_tb", ("x_outputs",)),
}
FAIL_LINES_SHOWN = 20


class BenchError(Exception):
    pass


# Parsing

def figure(log: str, name: str, source: str = "log") -> int:
    """The value of the one 'logic.NAME = integer' line of a testbench log."""
    key = f"logic.{name}"
    lines = re.findall(rf"(?m)^\s*{re.escape(key)}\b.*$", log)
    if not lines:
        raise BenchError(f"{source}: no '{key} =' line")
    if len(lines) > 1:
        raise BenchError(f"{source}: '{key}' printed {len(lines)} times")
    match = re.fullmatch(rf"\s*{re.escape(key)}\s*=\s*(\d+)\s*", lines[0])
    if not match:
        raise BenchError(f"{source}: unparsed line {lines[0].strip()!r}")
    return int(match.group(1))


def run_errors(log: str, source: str = "log") -> None:
    """Raises on a FATAL or ERROR line ($fatal, $error, or an error of vvp itself)."""
    bad = [line.strip() for line in log.splitlines() if re.search(r"\b(FATAL|ERROR)\b", line)]
    if bad:
        raise BenchError(f"{source}: {bad[0]}")


# Simulation

def run(command: list[str], folder: Path, log_name: str) -> str:
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError(f"'{command[0]}' is not on PATH") from None
    text = done.stdout + done.stderr
    (folder / log_name).write_text(text)
    if done.returncode != 0:
        tail = "\n".join(text.splitlines()[-10:])
        raise BenchError(f"{command[0]} exited with {done.returncode} ({folder / log_name}):\n{tail}")
    return text


def simulate(folder: Path, name: str) -> dict[str, int]:
    source, top, names = TESTBENCHES[name]
    image = folder / f"{top}.vvp"
    sources = [str(ROOT / path) for path in (source, *DESIGN)]
    run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image), *sources], folder,
        f"{name}_compile.log")
    log = run(["vvp", "-n", str(image)], folder, f"{name}.log")
    run_errors(log, f"{name}.log")
    fails = [line for line in log.splitlines() if line.startswith("FAIL")]
    for line in fails[:FAIL_LINES_SHOWN]:
        print(f"logic_bench: {name}: {line}", file=sys.stderr)
    if len(fails) > FAIL_LINES_SHOWN:
        print(f"logic_bench: {name}: {len(fails) - FAIL_LINES_SHOWN} more FAIL lines in "
              f"{folder / (name + '.log')}", file=sys.stderr)
    return {key: figure(log, key, f"{name}.log") for key in names}


def main() -> int:
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    found = {}
    try:
        for name in TESTBENCHES:
            found.update(simulate(folder, name))
    except BenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1
    for key in ("checks", "failures", "x_outputs"):
        print(f"{key} = {found[key]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
