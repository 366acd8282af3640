"""Characterisation run (command bench `characterise`, a make target, no row): dead time and
effective swing of each polarity.

At each condition (temperature, supply) on the corner's process, one whole-channel transient runs
+2 nA, -2 nA, +10 nA and -10 nA. Each polarity's two periods are fitted to T = t_d + Cf_nom V_eff / |I|.
The waveforms of the measured ramps give the parts of V_eff and t_d: the ladder's swing
|VTH - VREF|, where OUT starts (1 us after PHI_RST falls, extrapolated back along the ramp), the
comparator delay (OUT crossing VTH to the CMP edge) and the loop's lag behind an ideal ramp.
Conditions: the trim's (27 C, 1.8 V), the corner's own, and the two mixed ones.
"""
from __future__ import annotations

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import channel  # noqa: E402
from channel import host, read_pulses  # noqa: E402

CURRENTS = (2e-9, -2e-9, 10e-9, -10e-9)
PROBES = "v(xafe.out) v(prst) v(chi) v(clo) v(xafe.vth_hi) v(xafe.vth_lo) v(vref) v(vdd)"


def fit(t1: float, i1: float, t2: float, i2: float) -> tuple[float, float]:
    """t_d and V_eff from two periods (s) at two currents of one polarity."""
    if abs(i1) == abs(i2):
        raise ValueError("the fit needs two different currents")
    v_eff = (t1 - t2) / (host.CF_NOM * (1 / abs(i1) - 1 / abs(i2)))
    return t1 - host.CF_NOM * v_eff / abs(i1), v_eff


def crossing(t, y, level, start, rising):
    """First time after `start` where y crosses level in the given sense (linear interpolation)."""
    k = np.searchsorted(t, start)
    s = y[k:] - level
    idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0) if rising else (s[:-1] > 0) & (s[1:] <= 0))[0]
    if not len(idx):
        raise RuntimeError(f"no crossing of {level:g} after {start:g} s")
    j = k + idx[0]
    return t[j] + (level - y[j]) * (t[j + 1] - t[j]) / (y[j + 1] - y[j])


def ramp_parts(data, pulses, window):
    """Parts of the segment's measured ramp (the one that ends the first whole period)."""
    t, out, prst, chi, clo, vth_hi, vth_lo, vref, vdd = data
    t0, t1, i_in = window
    sign = 1 if i_in > 0 else 0
    good = [p for p in pulses if t0 <= p[0] < t1 and p[3] == sign and not p[4]]
    latch1, latch2 = good[0][0], good[1][0]
    half = 0.5 * vdd[-1]
    start = crossing(t, prst, half, latch1, rising=False)
    cmp = clo if sign else chi
    vth = vth_lo if sign else vth_hi
    edge = crossing(t, cmp, half, start, rising=True)
    if edge > latch2:
        raise RuntimeError("the comparator edge comes after the latch")
    v_th = float(np.interp(edge, t, vth))
    v_ref = float(np.interp(edge, t, vref))
    thresh = crossing(t, out, v_th, start, rising=not sign)
    # the ramp as a line over its middle half, extrapolated to the start
    a, b = start + 0.25 * (thresh - start), start + 0.75 * (thresh - start)
    m = (t >= a) & (t <= b)
    slope, icpt = np.polyfit(t[m] - start, out[m], 1)
    return {
        "swing_ladder_mv": abs(v_th - v_ref) * 1e3,
        "out_start_mv": (icpt - v_ref) * 1e3,
        "loop_lag_us": ((icpt - v_ref) / -slope) * 1e6 if slope else float("nan"),
        "cmp_delay_us": (edge - thresh) * 1e6,
        "cf_from_slope_pf": abs(i_in / slope) * 1e12,
    }


def condition(folder: Path, tag: str, temp: float, vdd: float) -> dict:
    segs = [(i, channel.segment_length(i)) for i in CURRENTS]
    text, windows = channel.deck(f"characterisation {tag}", segs, 16, 16, temp=temp, vdd=vdd,
                                 save=PROBES, control=f"wrdata probes.txt {PROBES}")
    channel.ngspice(folder, tag, text)
    pulses = read_pulses((folder / tag / "litint_pulses.txt").read_text())
    raw = np.loadtxt(folder / tag / "probes.txt")
    data = [raw[:, 0]] + [raw[:, 2 * k + 1] for k in range(8)]
    n = [channel.first_period(pulses, w) for w in windows]
    out = {"temp": temp, "vdd": vdd}
    for pol, (k1, k2) in (("p", (0, 2)), ("n", (1, 3))):
        t_d, v_eff = fit(n[k1] * host.T_CLK, CURRENTS[k1], n[k2] * host.T_CLK, CURRENTS[k2])
        out[f"td_{pol}_us"] = t_d * 1e6
        out[f"td_minus_nom_{pol}_us"] = (t_d - host.T_DEAD_NOM) * 1e6
        out[f"veff_{pol}_mv"] = v_eff * 1e3
        for k in (k1, k2):
            parts = ramp_parts(data, pulses, windows[k])
            name = channel.tag(CURRENTS[k])
            out[f"period_{name}_clocks"] = n[k]
            for key, val in parts.items():
                out[f"{key}_{name}"] = val
    return out


def main() -> int:
    folder = Path(os.environ["SIGNOFF_DIR"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    conditions = [("trim", 27.0, 1.8), ("corner", temp, vdd), ("corner_temp", temp, 1.8),
                  ("corner_vdd", 27.0, vdd)]
    seen = set()
    for tag, c_temp, c_vdd in conditions:
        if (c_temp, c_vdd) in seen:
            continue
        seen.add((c_temp, c_vdd))
        res = condition(folder, tag, c_temp, c_vdd)
        for key, val in res.items():
            print(f"{tag}_{key} = {val:.4f}" if isinstance(val, float) else f"{tag}_{key} = {val}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError, KeyError, IndexError) as exc:
        print(f"characterise: {exc}", file=sys.stderr)
        sys.exit(1)
