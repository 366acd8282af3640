"""wake bench, after each run: the first reading after power-down, with TEST switched mid-ramp.

Reads pulses_a.txt (copy p, +10 nA) and pulses_b.txt (copy n, -10 nA), one line a latch
(time_ns COUNT WRAPS SIGN OVF), and t_w (PD's fall) and t_t1, t_t2 (TEST's window) from the
deck's '.param t_w= t_t1= t_t2=' line, in $SIGNOFF_DIR. Latch k is L_k after PD's fall; reading
k is the period from L_k to L_k+1, untrimmed (host/ with G = 1, I_0 = 0). TEST's window lies in
the first ramp, so reading 1 is both the host's first after the wake and the second after the
window. Prints, for each copy and the worse of the two:
  first_err_pct      reading 1 against reading 2
  second_latch_us    PD's fall to L2
and wrong_sign, the pulses of the wrong sign after the wake. Exits non-zero when a log is
missing, a copy latched fewer than three times, or TEST's window is not inside the first ramp.
"""
from __future__ import annotations

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from host import litint_host as host  # noqa: E402
from conv_post import read_pulses, spice_number  # noqa: E402

# PD's fall to the first ramp's start: the release's two flops, the settle step after a
# power-down, autozero, hold and preset
T_FIRST_RAMP = (2 + host.seq.N_WAKE + host.seq.N_AZ + host.seq.N_HOLD + host.seq.N_PRESET) * host.T_CLK


def deck_times(deck: str) -> tuple[float, float, float]:
    m = re.search(r"^\.param\s+t_w=(\S+)\s+t_t1=(\S+)\s+t_t2=(\S+)", deck, re.M | re.I)
    if not m:
        raise ValueError("the deck has no '.param t_w= t_t1= t_t2=' line")
    return tuple(spice_number(g) for g in m.groups())


def copy_figures(pulses, sign: int, t_w: float, t_t1: float, t_t2: float) -> dict[str, float]:
    after = [p for p in pulses if p[0] > t_w]
    wrong = sum(1 for p in after if p[3] != sign)
    right = [p for p in after if p[3] == sign]
    if len(right) < 3:
        raise ValueError(f"{len(right)} right-sign latches after the wake, three needed")
    latch = right[:3]
    if not (t_w + T_FIRST_RAMP < t_t1 and t_t2 < latch[0][0]):
        raise ValueError(f"TEST from {t_t1:g} to {t_t2:g} s is not inside the first ramp "
                         f"({t_w + T_FIRST_RAMP:g} to {latch[0][0]:g} s)")
    readings = []
    for a, b in zip(latch, latch[1:]):
        if b[4]:
            raise ValueError(f"latch at {b[0]:g} s has OVF")
        readings.append(host.raw_reading(host.period_clocks(b[1], a[1], b[2]), sign))
    return {
        "first_err_pct": (readings[0] - readings[1]) / readings[1] * 100.0,
        "second_latch_us": (latch[1][0] - t_w) * 1e6,
        "steady_na": readings[1] * 1e9,
        "wrong_sign": wrong,
    }


def report(deck: str, log_p: str, log_n: str) -> list[str]:
    t_w, t_t1, t_t2 = deck_times(deck)
    copies = {"p": copy_figures(read_pulses(log_p), 1, t_w, t_t1, t_t2),
              "n": copy_figures(read_pulses(log_n), 0, t_w, t_t1, t_t2)}
    lines = []
    for tag, fig in copies.items():
        lines += [f"{name}_{tag} = {value:.4f}" for name, value in fig.items()
                  if name != "wrong_sign"]
    worse = max((c["first_err_pct"] for c in copies.values()), key=abs)
    lines.append(f"first_err_pct = {worse:.4f}")
    lines.append(f"second_latch_us = {max(c['second_latch_us'] for c in copies.values()):.3f}")
    lines.append(f"wrong_sign = {sum(c['wrong_sign'] for c in copies.values())}")
    return lines


def main() -> int:
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    for line in report((folder / "run.sp").read_text(), (folder / "pulses_a.txt").read_text(),
                       (folder / "pulses_b.txt").read_text()):
        print(line)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, OSError) as exc:
        print(f"wake bench: {exc}", file=sys.stderr)
        sys.exit(1)
