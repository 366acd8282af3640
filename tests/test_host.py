"""Short tests of the host maths (host/litint_host.py): known answers tight enough to catch a
factor of 2, a swapped sign or a wrong edge; a worst picked from unequal values in both orders;
missing or garbled input, which must fail."""
import math

import pytest

from host import litint_host as h


def period_for(i_amp, swing=0.3, cf=1e-12):
    """Clocks of one period for a current, as the channel would count them (nearest clock)."""
    return round((cf * swing / abs(i_amp) + h.T_DEAD_NOM) / h.T_CLK)


# ---- the period identity N = WRAPS 2^16 + COUNT - COUNT_prev (signed) ----

def test_period_plain():
    assert h.period_clocks(3440, 1000, 0) == 2440


def test_period_counter_wrapped_once():
    # the example of a second review: COUNT_prev 65000, next COUNT 1904, one wrap: 2440 clocks
    assert h.period_clocks(1904, 65000, 1) == 2440


def test_period_long_and_exact_wraps():
    assert h.period_clocks(4, 5, 1) == 65535
    assert h.period_clocks(6, 5, 1) == 65537
    assert h.period_clocks(6, 5, 2) == 2 ** 17 + 1


@pytest.mark.parametrize("args", [(70000, 0, 0), (-1, 0, 0), (0, 0, 256), (5, 5, 0), (1.5, 0, 0),
                                  ("12", 0, 0), (None, 0, 0), (True, 0, 0)])
def test_period_garbled_fails(args):
    with pytest.raises(ValueError):
        h.period_clocks(*args)


# ---- readings ----

def test_raw_reading_known_answer_and_sign():
    n = period_for(1e-9)
    r_p = h.raw_reading(n, 1)
    r_n = h.raw_reading(n, 0)
    assert r_p == pytest.approx(1e-9, rel=2e-4)      # one clock in 2440 at most
    assert r_n == pytest.approx(-1e-9, rel=2e-4)     # SIGN 0 is a negative current


def test_reading_catches_a_dropped_dead_time():
    n = period_for(10e-9)
    with_td = h.raw_reading(n, 1)
    without = h.raw_reading(n, 1, t_dead=0.0)
    assert with_td == pytest.approx(10e-9, rel=3e-3)   # half a clock in 287
    assert abs(without / with_td - 1) > 0.1          # 5.9 us of 35 us


@pytest.mark.parametrize("bad", [(0, 1), (-5, 1), (2440, 2), (2440, -1), (30, 1)])
def test_raw_reading_garbled_fails(bad):
    with pytest.raises(ValueError):
        h.raw_reading(*bad)


def test_read_latches_two_latches_one_reading():
    n = period_for(1e-9)
    latches = [(65000, 0, 1), ((65000 + n) % 65536, 1, 1)]
    (r,) = h.read_latches(latches)
    assert r == pytest.approx(1e-9, rel=2e-4)


# ---- trim ----

def test_choose_code_nearest_300mv():
    # the ladder's nominal swing at code 16 is 0.3014 V: a part whose Cf is exact and whose
    # measurement at code 16 gives 0.3014 V wants code 16 (0.3014) or 15 (0.2985): 16 is nearer
    assert h.choose_code(h.swing_of_code(16), 16) == 16
    # Cf 10 % high: the effective swing at code 16 reads 10 % high, so a lower code
    c = h.choose_code(1.1 * h.swing_of_code(16), 16)
    assert abs(1.1 * h.swing_of_code(c) - 0.3) < h.SWING_STEP
    assert c < 16
    # Cf 10 % low: a higher code
    assert h.choose_code(0.9 * h.swing_of_code(16), 16) > 16


def test_choose_code_clamps_to_the_window():
    assert h.choose_code(0.2, 16) == 31
    assert h.choose_code(0.5, 16) == 0


@pytest.mark.parametrize("bad", [(0.3, 32), (0.3, -1), (-0.3, 16), (float("nan"), 16), (0.3, 1.0)])
def test_choose_code_garbled_fails(bad):
    with pytest.raises(ValueError):
        h.choose_code(*bad)


def trimmed_part(gain_p, gain_n, i_off):
    """A part whose ramps hold gain_p and gain_n times the nominal charge, with an offset i_off
    (as an input current): periods at +/-5 nA and zero, then its solved trim."""
    def n_of(i_in, gain):
        return round((gain * h.K_NOM / abs(i_in) + h.T_DEAD_NOM) / h.T_CLK)
    n_p = n_of(5e-9 + i_off, gain_p)
    n_n = n_of(-5e-9 + i_off, gain_n)
    q0 = (gain_p if i_off > 0 else gain_n) * h.K_NOM
    n_0 = h.zero_count(i_off, q0)
    trim = h.solve_trim(5e-9, n_p, n_n, n_0, 1 if i_off > 0 else 0, 16, 16)
    return trim, n_of


@pytest.mark.parametrize("i_off", [30e-12, -30e-12])
def test_trim_offset_does_not_become_polarity_mismatch(i_off):
    trim, n_of = trimmed_part(1.08, 0.95, i_off)
    # readings at +/-1 nA: both polarities right within the count steps (0.1 % at the 5 nA trim),
    # with no split: gains solved before the offset would split them by 2 x 30 pA / 5 nA = 1.2 %
    r_p = trim.reading(n_of(1e-9 + i_off, 1.08), 1)
    r_n = trim.reading(n_of(-1e-9 + i_off, 0.95), 0)
    assert r_p == pytest.approx(1e-9, rel=3e-3)
    assert r_n == pytest.approx(-1e-9, rel=3e-3)
    assert abs((r_p - 1e-9) / 1e-9 - (-r_n - 1e-9) / 1e-9) < 3e-3


def test_trim_gains_follow_each_polarity():
    trim, _ = trimmed_part(1.10, 0.90, 2e-12)
    # a ramp holding 10 % more charge reads 10 % low: its stored gain is 1.10
    assert trim.g_p == pytest.approx(1.10, rel=3e-3)
    assert trim.g_n == pytest.approx(0.90, rel=3e-3)
    assert trim.i_0 == pytest.approx(2e-12, rel=0.05)


def test_zero_count_needs_an_offset():
    with pytest.raises(ValueError):
        h.zero_count(0.0, h.K_NOM)
    assert h.zero_count(1e-12, h.K_NOM) > 2 ** 16     # 0.3 s: the WRAPS range is needed


# ---- nonlinearity ----

def test_inl_of_a_line_is_zero():
    pts = [(i, 1.02 * i + 3e-12) for i in (10e-12, 100e-12, 1e-9, 10e-9)]
    assert h.inl_pct(pts) == pytest.approx(0.0, abs=1e-9)


def test_inl_known_bow_both_orders():
    # a 1 % error at one point only: the fit spreads it, the largest residual stays near 1 %
    base = [(10e-12, 10e-12), (100e-12, 100e-12), (1e-9, 1e-9), (10e-9, 10e-9)]
    bowed = [(a, b * (1.01 if a == 1e-9 else 1.0)) for a, b in base]
    fwd = h.inl_pct(bowed)
    rev = h.inl_pct(list(reversed(bowed)))
    assert fwd == pytest.approx(rev)
    assert 0.5 < fwd < 1.0


@pytest.mark.parametrize("pts", [[(1e-9, 1e-9), (2e-9, 2e-9)], [(1e-9, 1e-9)] * 4,
                                 [(0.0, 0.0), (1e-9, 1e-9), (2e-9, 2e-9)],
                                 [(1e-9, float("nan")), (2e-9, 2e-9), (3e-9, 3e-9)]])
def test_inl_garbled_fails(pts):
    with pytest.raises(ValueError):
        h.inl_pct(pts)
