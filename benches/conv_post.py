"""conv bench, after each run: readings from the sequencer's latches (product code: host/).

Reads litint_pulses.txt (one line a pulse: time_ns COUNT WRAPS SIGN OVF, written by the
co-simulated sequencer) and the segment times from the deck's '.param s2= s3= s4= tend=' line,
both in $SIGNOFF_DIR. Prints, as 'name = number':
  rate_err_pct       the worse untrimmed reading error of +1 nA and -1 nA (G = 1, I_0 = 0),
                     from the first period between two successive right-sign latches of each
                     segment (the first ramp runs at ten times the current)
  wrong_sign_pulses  wrong-sign pulses in all four segments, plus one for each 20 us without
                     a right-sign pulse in the +/-1 uA segments, counted from the first ramp's
                     earliest start: RST_N low for 3.03 us (the deck's Vrst), then the settle
                     step and a whole reset from rest, in which no pulse can come
and each reading. Exits non-zero when a file, a segment or a period is missing.
"""
from __future__ import annotations

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from host import litint_host as host  # noqa: E402

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
GAP_S = 20e-6
RELEASE_S = 3.03e-6
# release to the first ramp: the reset synchroniser, the settle step, autozero, hold and preset
FIRST_RAMP_S = RELEASE_S + (2 + host.seq.N_SETTLE + host.seq.N_AZ + host.seq.N_HOLD
                            + host.seq.N_PRESET) * host.T_CLK


def spice_number(text: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnum]?)", text.strip().lower())
    if not m:
        raise ValueError(f"not a number: {text!r}")
    return float(m.group(1)) * (1e6 if m.group(2) == "meg" else UNITS[m.group(2)])


def segment_times(deck: str) -> list[float]:
    m = re.search(r"^\.param\s+s2=(\S+)\s+s3=(\S+)\s+s4=(\S+)\s+tend=(\S+)", deck, re.M | re.I)
    if not m:
        raise ValueError("the deck has no '.param s2= s3= s4= tend=' line")
    return [0.0] + [spice_number(g) for g in m.groups()]


def read_pulses(text: str) -> list[tuple[float, int, int, int, int]]:
    pulses = []
    for k, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        f = line.split()
        if len(f) != 5:
            raise ValueError(f"pulse line {k} is not 'time_ns COUNT WRAPS SIGN OVF': {line!r}")
        pulse = (float(f[0]) * 1e-9, int(f[1]), int(f[2]), int(f[3]), int(f[4]))
        if not math.isfinite(pulse[0]) or min(pulse[1:]) < 0 or max(pulse[3:]) > 1:
            raise ValueError(f"pulse line {k} holds a value out of range: {line!r}")
        pulses.append(pulse)
    return pulses


def first_period(seg, right: int) -> int:
    """Clocks of the first period that two successive latches of the segment, both of the right
    sign, enclose. A pulse of the other sign between two right ones ends a period of its own,
    so the pair must be adjacent; an OVF on the second latch leaves no count."""
    for a, b in zip(seg, seg[1:]):
        if a[3] == right and b[3] == right and not b[4]:
            return host.period_clocks(b[1], a[1], b[2])
    raise ValueError(f"no two successive right-sign pulses among {len(seg)} pulses")


def judge(pulses, bounds, currents):
    """Figures from the pulses of each segment [bounds[k], bounds[k+1]) at currents[k]."""
    errors, wrong, readings = [], 0, []
    for k, i_in in enumerate(currents):
        t0, t1 = bounds[k], bounds[k + 1]
        seg = [p for p in pulses if t0 <= p[0] < t1]
        right = 1 if i_in > 0 else 0
        wrong += sum(1 for p in seg if p[3] != right)
        if abs(i_in) < 1e-7:
            try:
                n = first_period(seg, right)
            except ValueError as err:
                raise ValueError(f"segment {k + 1} ({i_in:g} A): {err}, "
                                 "so it holds no full period") from None
            r = host.raw_reading(n, right)
            readings.append((i_in, n, r))
            errors.append((r - i_in) / i_in * 100.0)
        else:
            good = [p for p in seg if p[3] == right and not p[4]]
            times = [t0 + FIRST_RAMP_S] + [p[0] for p in good if p[0] > t0 + FIRST_RAMP_S] + [t1]
            wrong += sum(int((b - a) // GAP_S) for a, b in zip(times, times[1:]))
    worst = max(errors, key=abs)
    return worst, wrong, readings


def report(deck: str, pulse_log: str) -> list[str]:
    """The printed figures, as 'name = value' lines, from the deck's text and the pulse log's."""
    worst, wrong, readings = judge(read_pulses(pulse_log), segment_times(deck),
                                   [1e-9, -1e-9, 1e-6, -1e-6])
    lines = []
    for i_in, n, r in readings:
        tag = ("p" if i_in > 0 else "n") + "1n"
        lines.append(f"period_{tag}_clocks = {n}")
        lines.append(f"reading_{tag}_pa = {r * 1e12:.2f}")
    lines.append(f"rate_err_pct = {worst:.4f}")
    lines.append(f"wrong_sign_pulses = {wrong}")
    return lines


def main() -> int:
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    for line in report((folder / "run.sp").read_text(), (folder / "litint_pulses.txt").read_text()):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
