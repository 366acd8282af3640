"""Count staircase at 10 nA (DR-12, command bench `staircase`, a make target, no row).

One whole-channel transient steps the input from 10.000 nA to 10.010 nA in 0.001 nA steps, a
tenth of a clock of ramp each at 32 MHz. Each segment's first whole period is read with G = 1 and
I_0 = 0. Because every ramp starts on a clock edge, the period moves in whole clocks: the readings
form a staircase whose steps are one clock (0.10 % at 10 nA), and their error against the input
spreads by no more than one step.
"""
from __future__ import annotations

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import channel  # noqa: E402
from channel import host  # noqa: E402

CURRENTS = [10e-9 * (1 + 1e-4 * k) for k in range(11)]


def spread(errors: list[float]) -> float:
    """Largest minus smallest reading error, in %."""
    if len(errors) < 2:
        raise ValueError("a spread needs two readings or more")
    return max(errors) - min(errors)


def main() -> int:
    folder = Path(os.environ["SIGNOFF_DIR"])
    n = channel.run_currents(folder, "staircase", CURRENTS, 16, 16)
    errors = []
    for i_in, clocks in zip(CURRENTS, n):
        r = host.raw_reading(clocks, 1)
        errors.append((r - i_in) / i_in * 100)
        print(f"period_{i_in * 1e12:.0f}pa_clocks = {clocks}")
    step = 100.0 * host.T_CLK / (n[0] * host.T_CLK - host.T_DEAD_NOM)
    print(f"step_pct = {step:.4f}")
    print(f"spread_pct = {spread(errors):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError) as exc:
        print(f"staircase: {exc}", file=sys.stderr)
        sys.exit(1)
