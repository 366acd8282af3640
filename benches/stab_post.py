"""stab bench, after each run: phase margins of the autozero and the integrating loop.

Reads, in $SIGNOFF_DIR, what benches/stab.sp wrote:
  stab_ac_ref.txt, stab_ac_bias.txt  .ac columns: f, Re/Im V(OUT), f, Re/Im V(X)
  stab_tones.txt                     time, V(OUT) on a uniform grid (linearised transient)
Prints pm_az_deg, f_az_hz, pm_int_deg, f_int_hz. Exits non-zero when a file is missing or a
loop gain never crosses unity in the data.
"""
from __future__ import annotations

import cmath
import math
import os
import sys
from pathlib import Path

import numpy as np

TONES_HZ = [20e3, 50e3, 100e3, 200e3, 400e3, 800e3, 1.6e6, 3.2e6]
TONE_AMP_A = [20e-12 * f / 20e3 for f in TONES_HZ]     # the deck's amplitudes
TONE_START_S = 10e-6                                   # the deck's tone phase origin
WINDOW_S = (50e-6, 150e-6)                             # whole cycles of every tone


def rows(path: Path) -> list[list[float]]:
    out = [[float(x) for x in line.split()] for line in path.read_text().splitlines() if line.strip()]
    if not out:
        raise ValueError(f"{path.name} is empty")
    return out


def crossing(freqs, loop):
    """Frequency and phase margin where |T| first falls through 1 (log-interpolated).

    The phase is unwrapped from the lowest frequency, so a loop that lags by more than 180
    degrees at the crossing gets a negative margin, not the principal value's large one."""
    phases = [math.degrees(cmath.phase(loop[0]))]
    for t0, t1 in zip(loop, loop[1:]):
        phases.append(phases[-1] + math.degrees(cmath.phase(t1 / t0)))
    for k in range(len(loop) - 1):
        (f0, f1), (m0, m1) = freqs[k:k + 2], (abs(loop[k]), abs(loop[k + 1]))
        if m0 >= 1.0 > m1:
            a = math.log(m0) / (math.log(m0) - math.log(m1))
            fc = math.exp(math.log(f0) + a * (math.log(f1) - math.log(f0)))
            phase = phases[k] + a * (phases[k + 1] - phases[k])
            return fc, 180.0 + phase
    raise ValueError("the loop gain does not cross unity in the data")


def autozero_loop(ref, bias):
    """Crossing and margin of T = -(OUT/X)(X/OUT) from the rows of the two .ac runs."""
    if len(ref) != len(bias) or min(len(r) for r in ref + bias) < 6:
        raise ValueError("the two .ac files do not match or lack columns")
    freqs, loop = [], []
    for r, b in zip(ref, bias):
        if abs(r[0] - b[0]) > 1e-9 * abs(r[0]):
            raise ValueError(f"the two .ac files differ in frequency ({r[0]:g} and {b[0]:g} Hz)")
        out_r, x_r = complex(r[1], r[2]), complex(r[4], r[5])
        out_b, x_b = complex(b[1], b[2]), complex(b[4], b[5])
        freqs.append(r[0])
        loop.append(-(out_r / x_r) * (x_b / out_b))
    return crossing(freqs, loop)


def pm_autozero(folder: Path):
    return autozero_loop(rows(folder / "stab_ac_ref.txt"), rows(folder / "stab_ac_bias.txt"))


def tone_phasors(t, v, freqs):
    """Complex amplitudes (v = Re(V e^{j w t})) of the tones, fitted by least squares together
    with a line (the offset current's slow ramp), which is not orthogonal to the low tones."""
    t = np.asarray(t)
    v = np.asarray(v)
    tc = t - t.mean()
    cols = [np.ones_like(t), tc]
    for f in freqs:
        w = 2 * math.pi * f
        cols += [np.sin(w * t), np.cos(w * t)]
    coef, *_ = np.linalg.lstsq(np.column_stack(cols), v, rcond=None)
    return [complex(coef[3 + 2 * k], -coef[2 + 2 * k]) for k in range(len(freqs))]


def integrate_loop(data):
    """Crossing and margin of the integrating loop, and Cf, from the rows (time, V(OUT)) of
    the tone transient."""
    pts = [(r[0], r[1]) for r in data if WINDOW_S[0] <= r[0] < WINDOW_S[1]]
    if len(pts) < 1000:
        raise ValueError("too few points in the tone window")
    t = [p[0] for p in pts]
    v = [p[1] for p in pts]
    phasors = tone_phasors(t, v, TONES_HZ)
    h = []
    for f, a in zip(TONES_HZ, TONE_AMP_A):
        w = 2 * math.pi * f
        i_ph = a * cmath.exp(-1j * w * TONE_START_S) * (-1j)   # a sin(w (t - t0))
        h.append(phasors[len(h)] / i_ph)
    # Cf from the lowest tone. There the loop gain is still large and its phase -90 degrees
    # (the dominant pole lies far below, the others far above), so G = 1/(1 + j/|T|): the phase
    # of -j w H, which does not depend on Cf, gives |T|, hence |G|, hence Cf.
    w0 = 2 * math.pi * TONES_HZ[0]
    g0_dir = -1j * w0 * h[0]
    lag = -cmath.phase(g0_dir)
    if not 0.0 < lag < math.pi / 4:
        raise ValueError(f"the lowest tone's phase ({math.degrees(-lag):.1f} deg) is not a large loop gain's")
    cf = math.cos(lag) / (w0 * abs(h[0]))
    g = [-1j * 2 * math.pi * f * cf * hk for f, hk in zip(TONES_HZ, h)]
    loop = [gk / (1 - gk) for gk in g]
    return crossing(TONES_HZ, loop), cf


def pm_integrate(folder: Path):
    return integrate_loop(rows(folder / "stab_tones.txt"))


def report(folder: Path) -> list[str]:
    """The printed figures, as 'name = value' lines."""
    f_az, pm_az = pm_autozero(folder)
    (f_int, pm_int), cf = pm_integrate(folder)
    return [
        f"cf_loop_pf = {cf * 1e12:.4f}",
        f"f_az_hz = {f_az:.4g}",
        f"pm_az_deg = {pm_az:.2f}",
        f"f_int_hz = {f_int:.4g}",
        f"pm_int_deg = {pm_int:.2f}",
    ]


def main() -> int:
    for line in report(Path(os.environ.get("SIGNOFF_DIR", "."))):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
