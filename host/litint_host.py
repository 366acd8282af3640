"""Host-side reading and production-trim maths of the litint channel.

The converter integrates the input current on Cf between VREF and a threshold VREF -/+ swing,
then resets. The sequencer latches a free-running 16-bit COUNT, WRAPS and SIGN at each pulse.
The host turns two successive latches into a current:

    N = WRAPS * 2^16 + COUNT - COUNT_prev          (signed difference: COUNT - COUNT_prev < 0
                                                     is normal when the counter wrapped)
    I = sign * G(sign) * Cf_nom * V_swing_nom / (N * T_clk - t_d,nom) - I_0

t_d,nom is the one dead-time constant: the time from the threshold crossing to the end of the
reset, during which photocurrent is lost. Its clock counts are the sequencer's own parameter
defaults (litint_seq_params, generated from the RTL); it lives here and nowhere else.
G+ and G- are the stored gain constants, I_0 the stored zero-input reading. All values are SI.

The self-test (TEST 01 or 10) pumps a fixed charge into or out of IN every N_PUMP clocks. Its
reading rests on the pump capacitor's absolute value, which moves 15 to 20 % over the process,
so the trim stores each polarity's TEST reading at 27 C and 1.8 V and self_test() compares a
later TEST reading with the stored one.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from . import litint_seq_params as seq

# ---- the clock and the nominal front end ----
F_CLK = 32e6                     # Hz, the sequencer's clock
T_CLK = 1.0 / F_CLK              # s
CF_NOM = 1e-12                   # F, Cf as drawn
SWING_NOM = 0.3                  # V, |VTH - VREF| at the nominal code
K_NOM = CF_NOM * SWING_NOM       # C, charge of one nominal ramp

# ---- latch words ----
COUNT_BITS = seq.COUNT_WIDTH
WRAPS_BITS = seq.WRAPS_WIDTH
WRAPS_MAX = 2 ** WRAPS_BITS - 1
# OVF rises at the wrap that WRAPS cannot hold. Whether a period of N clocks gets there depends
# on where the counter stood at its start: N <= WRAPS_MAX 2^16 never does, N >= 2^26 always does.
PERIOD_SAFE = WRAPS_MAX * 2 ** COUNT_BITS
OVF_CLOCKS = 2 ** (COUNT_BITS + WRAPS_BITS)

# ---- dead time t_d,nom ----
# From the latch edge to PHI_RST falling: gap + autozero + hold + preset.
RESET_CLOCKS = seq.N_GAP + seq.N_AZ + seq.N_HOLD + seq.N_PRESET
# From a comparator's edge to the latch edge: the two-flop synchroniser and the detect register,
# 2 to 3 clocks with the edge's phase, 2.5 on average.
SYNC_CLOCKS_MEAN = 2.5
# Nominal analog delays at tt: the comparator's, threshold crossing to CMP edge (0.33 us for the
# drawn cmp_hi and 0.38 us for cmp_lo at 10 mV/us, each within 0.04 us over the corners), and
# the integrating loop's lag. The loop deck gives 0.80 and 0.83 us at tt, 0.67 and
# 0.68 us at ss_cold and 0.94 and 0.97 us at ff_hot; 0.79 us puts the characterised dead time of
# every corner within 0.15 us of t_d,nom (the middle of the spread, not tt).
T_CMP_NOM = 0.35e-6
T_LOOP_NOM = 0.79e-6
T_DEAD_NOM = (RESET_CLOCKS + SYNC_CLOCKS_MEAN) * T_CLK + T_CMP_NOM + T_LOOP_NOM

# ---- ladder (litint_ladder): nominal swing of a tap code ----
CODE_MIN, CODE_MAX, CODE_MID = 0, 31, 16
SWING_CODE0 = 0.255              # V at code 0
SWING_STEP = 0.0029              # V a code


# ---- self-test pump: Ct (VRH - VREF) a packet, one packet every N_PUMP clocks ----
Q_TEST_NOM = 2.45e-15            # C, 5.45 fF at 0.45 V
F_TEST = F_CLK / seq.N_PUMP      # Hz
I_TEST_NOM = Q_TEST_NOM * F_TEST # A, about 4.9 nA
# A TEST reading passes within this fraction of the stored one: the channel's own drift over
# supply and temperature is within 5 %, and a pump or channel fault moves it further.
SELF_TEST_WINDOW = 0.10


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


def _check_sign(sign) -> None:
    if sign not in (0, 1):
        raise ValueError(f"SIGN = {sign!r} is not 0 or 1")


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
    """sign * Cf_nom * 0.3 V / (N T_clk - t_d): the reading before the stored constants.

    A period no longer than the dead time is overrange: it reads as an infinity of its sign."""
    _check_sign(sign)
    if not isinstance(n_clocks, int) or isinstance(n_clocks, bool) or n_clocks <= 0:
        raise ValueError(f"period {n_clocks!r} is not a positive count of clocks")
    t_int = n_clocks * T_CLK - t_dead
    if t_int <= 0:
        return math.inf if sign else -math.inf
    return (1 if sign else -1) * K_NOM / t_int


@dataclass(frozen=True)
class Trim:
    """The constants a part stores: a tap code and a gain per polarity, the zero reading, and
    the TEST reading of each polarity at 27 C and 1.8 V (None until stored)."""
    code_p: int
    code_n: int
    g_p: float
    g_n: float
    i_0: float
    test_p: float | None = None
    test_n: float | None = None

    def reading(self, n_clocks: int, sign: int) -> float:
        """I = sign G(sign) Cf_nom 0.3 V / (N T_clk - t_d,nom) - I_0 (an infinity when overrange)."""
        raw = raw_reading(n_clocks, sign)
        if math.isinf(raw):
            return raw
        g = self.g_p if sign else self.g_n
        return g * raw - self.i_0


@dataclass(frozen=True)
class Reading:
    """One period's reading. An overrange period carries an infinite current of its sign; an
    OVF period (underrange) a current of 0, since the input is below the floor."""
    current: float
    sign: int
    n_clocks: int | None
    overrange: bool = False
    underrange: bool = False


def read_period(n_clocks: int, sign: int, trim: Trim | None = None) -> Reading:
    """The reading of one period, flagged overrange when it is no longer than the dead time."""
    raw = raw_reading(n_clocks, sign)
    if math.isinf(raw):
        return Reading(raw, sign, n_clocks, overrange=True)
    return Reading(trim.reading(n_clocks, sign) if trim else raw, sign, n_clocks)


class Reader:
    """Readings from one channel's latches, fed in the order they come.

    The first latch after RST_N or PD only starts a period. Its own period began at the release,
    where the counter starts from 0 a few clocks later than a regular period's ramp would, so it
    reads high (0.5 % at 10 nA); call reset() whenever RST_N has been low or PD high. Without it,
    the first latch after a power-down of 0.1 s would read about 3 pA at 10 nA (DR-26)."""

    def __init__(self, trim: Trim | None = None):
        self.trim = trim
        self._count_prev: int | None = None

    def reset(self) -> None:
        self._count_prev = None

    def latch(self, count: int, wraps: int, sign: int, ovf: int = 0) -> Reading | None:
        """The reading of the period that this latch ends, or None for the first latch."""
        _check_word("COUNT", count, 2 ** COUNT_BITS - 1)
        _check_word("WRAPS", wraps, WRAPS_MAX)
        _check_sign(sign)
        _check_word("OVF", ovf, 1)
        prev, self._count_prev = self._count_prev, count
        if prev is None:
            return None
        if ovf:
            return Reading(0.0, sign, None, underrange=True)
        return read_period(period_clocks(count, prev, wraps), sign, self.trim)


def self_test(reading: float, stored: float | None, window: float = SELF_TEST_WINDOW) -> bool:
    """True when a TEST reading is within `window` of the stored one of its polarity, with the
    same sign. A missing stored reading, an overrange or an underrange reading fails."""
    if stored is None or not (math.isfinite(stored) and stored != 0):
        return False
    if not math.isfinite(reading) or reading == 0 or (reading > 0) != (stored > 0):
        return False
    return abs(reading / stored - 1.0) <= window


def read_latches(latches, trim: Trim | None = None):
    """Currents from a list of latches (count, wraps, sign) or (count, wraps, sign, ovf) that
    follow a reset: one reading per pair of latches, none from the first latch.

    Without a trim the raw reading (G = 1, I_0 = 0) is returned; overrange reads as an infinity
    of its sign and an OVF period as 0."""
    reader = Reader(trim)
    out = []
    for latch in latches:
        reading = reader.latch(*latch)
        if reading is not None:
            out.append(reading.current)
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


def zero_count(i_off: float, q_ramp: float) -> int | None:
    """Clocks of the period that a zero-input reading would latch, or None when it overflows.

    A zero-input period (0.3 s or more) is not simulated: the offset current from the clock-stopped
    slope of OUT, with the ramp charge of its polarity, gives the period the tester would count.
    A period that can reach OVF (longer than PERIOD_SAFE, 2.1 s, an offset under 0.14 pA) latches
    no count, so the tester has none to store and solve_trim takes I_0 = 0."""
    if not (math.isfinite(i_off) and i_off != 0 and math.isfinite(q_ramp) and q_ramp > 0):
        raise ValueError(f"offset {i_off!r} and ramp charge {q_ramp!r} give no zero-input period")
    n = int(round((q_ramp / abs(i_off) + T_DEAD_NOM) / T_CLK))
    return None if n > PERIOD_SAFE else n


def solve_trim(i_trim: float, n_p: int, n_n: int, n_0: int | None, sign_0: int,
               code_p: int, code_n: int) -> Trim:
    """Gains and I_0 from the trim's three readings, so that the full host formula, with its I_0
    subtraction, reads exactly +i_trim, -i_trim and 0 (the zero reading is taken first, so that
    an offset does not turn into a polarity mismatch).

        G+ r+ - I_0 = +i_trim,   G- r- - I_0 = -i_trim,   G(s0) r0 - I_0 = 0

    n_0 = None is a zero-input period that overflowed: I_0 = 0 and sign_0 is not used.
    """
    if not i_trim > 0:
        raise ValueError("the trim current must be positive")
    r_p, r_n = raw_reading(n_p, 1), raw_reading(n_n, 0)
    if math.isinf(r_p) or math.isinf(r_n):
        raise ValueError(f"trim periods of {n_p} and {n_n} clocks are overrange")
    if n_0 is None:
        return Trim(code_p, code_n, i_trim / r_p, -i_trim / r_n, 0.0)
    if isinstance(n_0, int) and n_0 >= OVF_CLOCKS:
        raise ValueError(f"a zero-input period of {n_0} clocks sets OVF and latches no count: "
                         "pass None")
    r_0 = raw_reading(n_0, sign_0)
    if math.isinf(r_0):
        raise ValueError(f"a zero-input period of {n_0} clocks is overrange")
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
