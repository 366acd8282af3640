"""startup bench, after each run: time from the RST_N release to the first right-sign pulse.

Reads pulses_a.txt (+10 nA copy) and pulses_b.txt (-10 nA copy), one line a pulse
(time_ns COUNT WRAPS SIGN OVF), and the release time from the deck's '.param trel=' line, in
$SIGNOFF_DIR. Prints first_pulse_p_us, first_pulse_n_us and first_pulse_us (the worse), and
wrong_sign_first (pulses of the wrong sign before the first right one). Exits non-zero when a
file is missing or a copy made no right-sign pulse.
"""
from __future__ import annotations

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from conv_post import read_pulses, spice_number  # noqa: E402


def first_right(pulses, sign, t_rel):
    """Time of the first pulse of the given sign after t_rel, and the wrong-sign ones before it."""
    wrong = 0
    for t, _count, _wraps, s, _ovf in pulses:
        if t < t_rel:
            continue
        if s == sign:
            return t - t_rel, wrong
        wrong += 1
    raise ValueError(f"no pulse of sign {sign} after the release")


def release_time(deck: str) -> float:
    m = re.search(r"^\.param\s+trel=(\S+)", deck, re.M | re.I)
    if not m:
        raise ValueError("the deck has no '.param trel=' line")
    return spice_number(m.group(1))


def report(deck: str, log_p: str, log_n: str) -> list[str]:
    """The printed figures, as 'name = value' lines, from the deck's text and the two pulse logs."""
    t_rel = release_time(deck)
    tp, wp = first_right(read_pulses(log_p), 1, t_rel)
    tn, wn = first_right(read_pulses(log_n), 0, t_rel)
    return [
        f"first_pulse_p_us = {tp * 1e6:.3f}",
        f"first_pulse_n_us = {tn * 1e6:.3f}",
        f"first_pulse_us = {max(tp, tn) * 1e6:.3f}",
        f"wrong_sign_first = {wp + wn}",
    ]


def main() -> int:
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    for line in report((folder / "run.sp").read_text(), (folder / "pulses_a.txt").read_text(),
                       (folder / "pulses_b.txt").read_text()):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
