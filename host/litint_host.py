"""Host-side reading and production-trim maths of the litint channel.

The converter integrates the input current on Cf between VREF and a threshold VREF -/+ swing,
then resets. The sequencer latches a free-running 16-bit COUNT, WRAPS and SIGN at each pulse.
The host turns two successive latches into a current:

    N = WRAPS * 2^16 + COUNT - COUNT_prev          (signed difference: COUNT - COUNT_prev < 0
                                                     is normal when the counter wrapped)
    I = sign * G(sign) * Cf_nom * V_swing_nom / (N * T_clk - t_d,nom) - I_0

t_d,nom is the one dead-time constant (DR-1): the time from the threshold crossing to the end of
the reset, during which photocurrent is lost; it lives here and nowhere else.
G+ and G- are the stored gain constants, I_0 the stored zero-input reading. All values are SI.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

# ---- the clock and the nominal front end ----
F_CLK = 8e6                      # Hz, the sequencer's clock
T_CLK = 1.0 / F_CLK              # s
CF_NOM = 1e-12                   # F, Cf as drawn
SWING_NOM = 0.3                  # V, |VTH - VREF| at the nominal code
K_NOM = CF_NOM * SWING_NOM       # C, charge of one nominal ramp
COUNT_BITS = 16
WRAPS_MAX = 255

# ---- dead time t_d,nom (DR-1) ----
# From the latch edge to PHI_RST falling: gap 1 + autozero 20 + hold 1 + preset 16 clocks.
RESET_CLOCKS = 1 + 20 + 1 + 16
# From a comparator's edge to the latch edge: the two-flop synchroniser and the detect register,
# 2.5 clocks on average over the edge's phase (rtl/litint_seq.sv gives the count).
SYNC_CLOCKS_MEAN = 2.5
# Nominal analog delays at tt, from the block benches (schematic): the comparator's, threshold
# crossing to CMP edge (cmp: 0.22 to 0.36 us at 10 and 1 mV/us), and the integrating loop's lag
# for a ramp, 1/(2 pi f_int) with f_int = 136 kHz (stab), about C_IN C_L / (Cf gm).
T_CMP_NOM = 0.30e-6
T_LOOP_NOM = 1.17e-6
T_DEAD_NOM = (RESET_CLOCKS + SYNC_CLOCKS_MEAN) * T_CLK + T_CMP_NOM + T_LOOP_NOM

# ---- ladder (litint_ladder): nominal swing of a tap code ----
CODE_MIN, CODE_MAX, CODE_MID = 0, 31, 16
SWING_CODE0 = 0.255              # V at code 0
SWING_STEP = 0.0029              # V a code


def swing_of_code(code: int) -> float:
    """Nominal swing of a tap code (higher code, larger swing)."""
    _check_code(code)
    return SWING_CODE0 + SWING_STEP * code


def _check_code(code) -> None:
    if not isinstance(code, int) or isinstance(code, bool) or not CODE_MIN <= code <= CODE_MAX:
        raise ValueError(f"tap code {code!r} is not an integer from {CODE_MIN} to {CODE_MAX}")


def _check_word(name: str, value, top: int) -> None:
    if not isinstance(value, int) or isinstance(value, bool) or not 0 <= value <= top:
        raise ValueError(f"{name} = {value!r} is not an integer from 0 to {top}")


def period_clocks(count: int, count_prev: int, wraps: int) -> int:
    """Clocks between two latches: WRAPS * 2^16 + COUNT - COUNT_prev, a signed difference.

    A wrap on the latch edge itself belongs to the next period (the sequencer's rule), so
    this identity holds for every phase of the wrap."""
    _check_word("COUNT", count, 2 ** COUNT_BITS - 1)
    _check_word("COUNT_prev", count_prev, 2 ** COUNT_BITS - 1)
    _check_word("WRAPS", wraps, WRAPS_MAX)
    n = wraps * 2 ** COUNT_BITS + count - count_prev
    if n <= 0:
        raise ValueError(f"COUNT {count}, COUNT_prev {count_prev}, WRAPS {wraps} give no period ({n})")
    return n


def raw_reading(n_clocks: int, sign: int, t_dead: float = T_DEAD_NOM) -> float:
    """sign * Cf_nom * 0.3 V / (N T_clk - t_d): the reading before the stored constants."""
    if sign not in (0, 1):
        raise ValueError(f"SIGN = {sign!r} is not 0 or 1")
    if not isinstance(n_clocks, int) or n_clocks <= 0:
        raise ValueError(f"period {n_clocks!r} is not a positive count of clocks")
    t_int = n_clocks * T_CLK - t_dead
    if t_int <= 0:
        raise ValueError(f"period of {n_clocks} clocks is shorter than the dead time")
    return (1 if sign else -1) * K_NOM / t_int


@dataclass(frozen=True)
class Trim:
    """The constants a part stores: a tap code and a gain per polarity, and the zero reading."""
    code_p: int
    code_n: int
    g_p: float
    g_n: float
    i_0: float

    def reading(self, n_clocks: int, sign: int) -> float:
        """I = sign G(sign) Cf_nom 0.3 V / (N T_clk - t_d,nom) - I_0."""
        g = self.g_p if sign else self.g_n
        return g * raw_reading(n_clocks, sign) - self.i_0


def read_latches(latches, trim: Trim | None = None):
    """Readings from a list of latches (count, wraps, sign): one reading per pair of latches.

    Without a trim the raw reading (G = 1, I_0 = 0) is returned."""
    out = []
    for prev, cur in zip(latches, latches[1:]):
        count, wraps, sign = cur
        n = period_clocks(count, prev[0], wraps)
        out.append(trim.reading(n, sign) if trim else raw_reading(n, sign))
    return out


def effective_swing(i_applied: float, n_clocks: int) -> float:
    """|I| (N T_clk - t_d,nom) / Cf_nom: the swing that a period at a known current implies."""
    if not i_applied or not math.isfinite(i_applied):
        raise ValueError(f"applied current {i_applied!r} must be finite and non-zero")
    t_int = n_clocks * T_CLK - T_DEAD_NOM
    if t_int <= 0:
        raise ValueError(f"period of {n_clocks} clocks is shorter than the dead time")
    return abs(i_applied) * t_int / CF_NOM


def choose_code(swing_measured: float, code_measured: int) -> int:
    """Tap code whose effective swing is nearest 0.300 V, from one period at a known code.

    The effective swing scales with the ladder's nominal swing: v(c) = v(c0) s(c) / s(c0)."""
    _check_code(code_measured)
    if not (math.isfinite(swing_measured) and swing_measured > 0):
        raise ValueError(f"measured swing {swing_measured!r} must be positive")
    scale = swing_measured / swing_of_code(code_measured)
    return min(range(CODE_MIN, CODE_MAX + 1),
               key=lambda c: (abs(scale * swing_of_code(c) - SWING_NOM), c))


def zero_count(i_off: float, q_ramp: float) -> int:
    """Clocks of the period that a zero-input reading would latch (DR-9).

    A zero-input period (0.3 s or more) is not simulated: the offset current from the clock-stopped
    slope of OUT, with the ramp charge of its polarity, gives the period the tester would count."""
    if not (math.isfinite(i_off) and i_off != 0 and q_ramp > 0):
        raise ValueError(f"offset {i_off!r} and ramp charge {q_ramp!r} give no zero-input period")
    return int(round((q_ramp / abs(i_off) + T_DEAD_NOM) / T_CLK))


def solve_trim(i_trim: float, n_p: int, n_n: int, n_0: int, sign_0: int,
               code_p: int, code_n: int) -> Trim:
    """Gains and I_0 from the trim's three readings, so that the full host formula, with its I_0
    subtraction, reads exactly +i_trim, -i_trim and 0 (the zero reading is taken first, so that
    an offset does not turn into a polarity mismatch).

        G+ r+ - I_0 = +i_trim,   G- r- - I_0 = -i_trim,   G(s0) r0 - I_0 = 0
    """
    if not i_trim > 0:
        raise ValueError("the trim current must be positive")
    r_p, r_n = raw_reading(n_p, 1), raw_reading(n_n, 0)
    r_0 = raw_reading(n_0, sign_0)
    if sign_0:
        g_p = i_trim / (r_p - r_0)
        i_0 = g_p * r_0
        g_n = (i_0 - i_trim) / r_n
    else:
        g_n = -i_trim / (r_n - r_0)
        i_0 = g_n * r_0
        g_p = (i_trim + i_0) / r_p
    return Trim(code_p, code_n, g_p, g_n, i_0)


def inl_pct(points) -> float:
    """Largest deviation from the fitted line I_read = g I + o, in % of reading.

    points: (I_applied, I_read) pairs of one polarity and corner; gain and offset are free, since
    their own rows hold them. Needs three points or more at distinct currents."""
    pts = [(float(a), float(b)) for a, b in points]
    if len(pts) < 3 or len({a for a, _ in pts}) < 3:
        raise ValueError("a line fit needs three or more distinct currents")
    if any(not (math.isfinite(a) and math.isfinite(b)) or a == 0 for a, b in pts):
        raise ValueError("every point needs a finite, non-zero current and a finite reading")
    # weighted least squares in relative error (each point weighted by 1/I^2)
    w = [1.0 / a ** 2 for a, _ in pts]
    sw = sum(w)
    sx = sum(wi * a for wi, (a, _) in zip(w, pts))
    sy = sum(wi * b for wi, (_, b) in zip(w, pts))
    sxx = sum(wi * a * a for wi, (a, _) in zip(w, pts))
    sxy = sum(wi * a * b for wi, (a, b) in zip(w, pts))
    det = sw * sxx - sx * sx
    g = (sw * sxy - sx * sy) / det
    o = (sxx * sy - sx * sxy) / det
    return max(abs(b - (g * a + o)) / abs(b) for a, b in pts) * 100.0
