"""The channel's real-number model (model/litint_afe_model.sv with rtl/litint_seq.sv) in Icarus:
its parameter file, the segments it runs and the latches it prints."""
from __future__ import annotations

import math
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from host import litint_host as host  # noqa: E402

SOURCES = [ROOT / "model" / "litint_model_run.sv", ROOT / "model" / "litint_afe_model.sv",
           ROOT / "rtl" / "litint_seq.sv"]

# The names that litint_afe_model.load_params takes, SI units
PARAMS = ("vref", "hi_code0", "hi_step", "lo_code0", "lo_step", "off_hi", "off_lo",
          "lag_hi_1", "lag_hi_10", "lag_lo_1", "lag_lo_10", "cf_p", "cf_n", "loop_p", "loop_n",
          "dv_az", "dv_pre", "dv_start_p", "dv_start_n", "i_off", "i_x", "c_s", "r_sensor",
          "c_in", "temp_c")

CLOCK_LIMIT = 2 ** 27            # clocks a segment may run (4.2 s, past OVF)


@dataclass(frozen=True)
class Segment:
    """RST_N low, then `latches` latches at a steady current. code_p is the positive input's tap
    code (VTH_LO, pins TN) and code_n the negative input's (VTH_HI, pins TP)."""
    current: float
    latches: int = 2
    code_p: int = host.CODE_MID
    code_n: int = host.CODE_MID
    max_clocks: int | None = None

    def clock_limit(self) -> int:
        if self.max_clocks is not None:
            return self.max_clocks
        if self.current == 0:
            return CLOCK_LIMIT
        ramps = self.latches + 1
        clocks = 1.5 * ramps * (host.K_NOM / abs(self.current) + host.T_DEAD_NOM) / host.T_CLK
        return int(min(CLOCK_LIMIT, clocks + 2000))


@dataclass(frozen=True)
class Latch:
    time_ns: float
    count: int
    wraps: int
    sign: int
    ovf: int
    t_cross_ns: float


def build(folder: Path) -> Path:
    """Compiles the model and the sequencer; returns the image."""
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "litint_model.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(s) for s in SOURCES],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"iverilog failed on the model:\n{done.stdout}{done.stderr}")
    return image


def write_params(path: Path, params: dict) -> None:
    unknown = set(params) - set(PARAMS)
    if unknown:
        raise ValueError(f"unknown model parameters: {sorted(unknown)}")
    bad = [k for k, v in params.items() if not math.isfinite(float(v))]
    if bad:
        raise ValueError(f"model parameters not finite: {bad}")
    path.write_text("".join(f"{k} {float(v):.9e}\n" for k, v in params.items()))


def parse_latches(text: str, segments: int) -> list[list[Latch]]:
    """Latches per segment from the run's output; every segment must have its end line."""
    out: list[list[Latch]] = [[] for _ in range(segments)]
    ended = set()
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "latch" and len(words) == 8:
                out[int(words[1])].append(Latch(float(words[2]), int(words[3]), int(words[4]),
                                                int(words[5]), int(words[6]), float(words[7])))
                continue
            if words[0] == "end" and len(words) == 4:
                ended.add(int(words[1]))
                continue
        except (ValueError, IndexError):
            pass
        raise ValueError(f"unparsed line from the model run: {line[:80]!r}")
    missing = sorted(set(range(segments)) - ended)
    if missing:
        raise ValueError(f"the model run did not finish segments {missing}")
    return out


def run(image: Path, folder: Path, name: str, params: dict, segments: list[Segment],
        noise_seed: int | None = None) -> list[list[Latch]]:
    """Runs the segments one after another in one Icarus process."""
    folder.mkdir(parents=True, exist_ok=True)
    write_params(folder / f"{name}.params", params)
    stim = "".join(f"segment {s.current:.9e} {s.latches} {s.code_n} {s.code_p} {s.clock_limit()}\n"
                   for s in segments)
    (folder / f"{name}.stim").write_text(stim)
    out = folder / f"{name}.latches"
    args = ["vvp", "-n", str(image), f"+params={folder / (name + '.params')}",
            f"+stim={folder / (name + '.stim')}", f"+out={out}"]
    if noise_seed is not None:
        args.append(f"+noise_seed={noise_seed}")
    done = subprocess.run(args, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr or not out.exists():
        raise RuntimeError(f"the model run {name} failed (see {folder / (name + '.log')})")
    return parse_latches(out.read_text(), len(segments))


def whole_period(latches: list[Latch], current: float) -> int:
    """Clocks from the first latch to the second, both of the current's sign, no OVF."""
    sign = 1 if current > 0 else 0
    if len(latches) < 2:
        raise RuntimeError(f"the model latched {len(latches)} times at {current:g} A")
    a, b = latches[0], latches[1]
    if a.sign != sign or b.sign != sign or b.ovf:
        raise RuntimeError(f"wrong sign or OVF in the model's first period at {current:g} A")
    return host.period_clocks(b.count, a.count, b.wraps)


def periods(image: Path, folder: Path, name: str, params: dict, currents, code_p: int,
            code_n: int) -> list[int]:
    """The first whole period at each current."""
    segments = [Segment(i, 2, code_p, code_n) for i in currents]
    found = run(image, folder, name, params, segments)
    return [whole_period(l, i) for l, i in zip(found, currents)]
