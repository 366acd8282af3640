"""Short tests of the host maths (host/litint_host.py): known answers tight enough to catch a
factor of 2, a swapped sign or a wrong edge; a worst picked from unequal values in both orders;
missing or garbled input, which must fail."""
import functools
import math

import pytest

from host import litint_host as h

# pytest.approx keeps its 1e-12 absolute tolerance when only rel is given, which would let any
# current under 1 pA, or within 1 pA of its answer, pass: the comparisons here are relative.
approx = functools.partial(pytest.approx, rel=1e-6, abs=0.0)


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


def test_period_full_wraps_width():
    # 1023 wraps, the most that WRAPS holds, with the counter back where it started
    assert h.period_clocks(7, 7, 1023) == 1023 * 2 ** 16
    assert h.period_clocks(65535, 0, 1023) == 2 ** 26 - 1


@pytest.mark.parametrize("args", [(70000, 0, 0), (-1, 0, 0), (0, 0, 1024), (5, 5, 0), (1.5, 0, 0),
                                  ("12", 0, 0), (None, 0, 0), (True, 0, 0)])
def test_period_garbled_fails(args):
    with pytest.raises(ValueError):
        h.period_clocks(*args)


# ---- readings ----

def test_raw_reading_known_answer_and_sign():
    n = period_for(1e-9)
    r_p = h.raw_reading(n, 1)
    r_n = h.raw_reading(n, 0)
    assert r_p == approx(1e-9, rel=1e-4)      # half a clock in 9800
    assert r_n == approx(-1e-9, rel=1e-4)     # SIGN 0 is a negative current


def test_reading_catches_a_dropped_dead_time():
    n = period_for(10e-9)
    with_td = h.raw_reading(n, 1)
    without = h.raw_reading(n, 1, t_dead=0.0)
    assert with_td == approx(10e-9, rel=1e-3)   # half a clock in 960
    assert abs(without / with_td - 1) > 0.1          # 6.3 us of 36 us


@pytest.mark.parametrize("bad", [(0, 1), (-5, 1), (2440, 2), (2440, -1), (2440.0, 1), ("2440", 1)])
def test_raw_reading_garbled_fails(bad):
    with pytest.raises(ValueError):
        h.raw_reading(*bad)


def test_read_latches_two_latches_one_reading():
    n = period_for(1e-9)
    latches = [(65000, 0, 1), ((65000 + n) % 65536, 1, 1)]
    (r,) = h.read_latches(latches)
    assert r == approx(1e-9, rel=1e-4)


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
    assert r_p == approx(1e-9, rel=3e-3)
    assert r_n == approx(-1e-9, rel=3e-3)
    assert abs((r_p - 1e-9) / 1e-9 - (-r_n - 1e-9) / 1e-9) < 3e-3


def test_trim_gains_follow_each_polarity():
    trim, _ = trimmed_part(1.10, 0.90, 2e-12)
    # a ramp holding 10 % more charge reads 10 % low: its stored gain is 1.10
    assert trim.g_p == approx(1.10, rel=3e-3)
    assert trim.g_n == approx(0.90, rel=3e-3)
    assert trim.i_0 == approx(2e-12, rel=0.05)


def test_zero_count_needs_an_offset():
    with pytest.raises(ValueError):
        h.zero_count(0.0, h.K_NOM)
    assert 2 ** 16 < h.zero_count(1e-12, h.K_NOM) < h.PERIOD_SAFE   # 0.3 s: WRAPS is needed


# ---- nonlinearity ----

def test_inl_of_a_line_is_zero():
    pts = [(i, 1.02 * i + 3e-12) for i in (10e-12, 100e-12, 1e-9, 10e-9)]
    assert h.inl_pct(pts) == approx(0.0, abs=1e-9)


def test_inl_known_bow_both_orders():
    # a 1 % error at one point only: the fit spreads it, the largest residual stays near 1 %
    base = [(10e-12, 10e-12), (100e-12, 100e-12), (1e-9, 1e-9), (10e-9, 10e-9)]
    bowed = [(a, b * (1.01 if a == 1e-9 else 1.0)) for a, b in base]
    fwd = h.inl_pct(bowed)
    rev = h.inl_pct(list(reversed(bowed)))
    assert fwd == approx(rev)
    assert 0.5 < fwd < 1.0


@pytest.mark.parametrize("pts", [[(1e-9, 1e-9), (2e-9, 2e-9)], [(1e-9, 1e-9)] * 4,
                                 [(0.0, 0.0), (1e-9, 1e-9), (2e-9, 2e-9)],
                                 [(1e-9, float("nan")), (2e-9, 2e-9), (3e-9, 3e-9)]])
def test_inl_garbled_fails(pts):
    with pytest.raises(ValueError):
        h.inl_pct(pts)


# ---- dead time from the sequencer's parameters ----

def test_dead_time_known_answer():
    # (4 + 384 + 4 + 64) clocks + 2.5 clocks of sync at 31.25 ns, + 0.35 us + 0.79 us
    assert h.T_CLK == approx(31.25e-9, rel=1e-12)
    assert h.RESET_CLOCKS == 456
    assert h.T_DEAD_NOM == approx(14.328125e-6 + 1.14e-6, rel=1e-9)


def test_dead_time_follows_the_rtl_parameters():
    from host import litint_seq_params as seq
    assert h.RESET_CLOCKS == seq.N_GAP + seq.N_AZ + seq.N_HOLD + seq.N_PRESET
    assert (h.COUNT_BITS, h.WRAPS_BITS, h.WRAPS_MAX) == (16, 10, 1023)
    assert h.OVF_CLOCKS == 2 ** 26
    # the floor: one nominal ramp over 2^26 clocks (2.1 s) is 0.14 pA
    assert h.K_NOM / (h.OVF_CLOCKS * h.T_CLK) == approx(0.143e-12, rel=3e-3)


# ---- overrange (a period no longer than the dead time) ----

def overrange_period(i_amp):
    """A +/-1 uA period as the channel counts it: the reset, the sync, and a ramp of 0.3 us
    plus the comparator's delay, a few clocks over the reset."""
    return h.RESET_CLOCKS + 3 + round((h.K_NOM / abs(i_amp) + h.T_CMP_NOM) / h.T_CLK)


@pytest.mark.parametrize("sign, want", [(1, math.inf), (0, -math.inf)])
def test_one_microamp_reads_overrange_of_its_sign(sign, want):
    n = overrange_period(1e-6)
    assert h.RESET_CLOCKS < n < h.T_DEAD_NOM / h.T_CLK
    assert h.raw_reading(n, sign) == want
    r = h.read_period(n, sign)
    assert r.overrange and not r.underrange
    assert r.current == want and r.sign == sign and r.n_clocks == n


@pytest.mark.parametrize("sign", [1, 0])
def test_overrange_edge_is_the_dead_time(sign):
    last = int(h.T_DEAD_NOM // h.T_CLK)            # 494 clocks: 15.4375 us against 15.468 us
    assert h.read_period(h.RESET_CLOCKS + 1, sign).overrange   # comparator high through reset
    assert h.read_period(last, sign).overrange
    first = h.read_period(last + 1, sign)
    assert not first.overrange
    # one clock past the dead time: 0.3 pC over less than a clock, so at least 9.6 uA
    want = h.K_NOM / ((last + 1) * h.T_CLK - h.T_DEAD_NOM)
    assert first.current == approx(want if sign else -want, rel=1e-9)
    assert abs(first.current) >= h.K_NOM / h.T_CLK


def test_overrange_through_a_trim_and_the_reader():
    trim = h.Trim(16, 16, 1.05, 0.95, 2e-12)
    n = overrange_period(1e-6)
    assert trim.reading(n, 1) == math.inf
    assert trim.reading(n, 0) == -math.inf
    reader = h.Reader(trim)
    assert reader.latch(1000, 0, 1) is None
    r = reader.latch((1000 + n) % 2 ** 16, 0, 0)
    assert r.overrange and r.current == -math.inf and r.sign == 0


def test_ordinary_reading_is_unchanged_by_overrange():
    n = period_for(1e-9)
    r = h.read_period(n, 1)
    assert not r.overrange and r.current == h.raw_reading(n, 1)


# ---- zero-input period past OVF ----

def trim_periods(i_off):
    def n_of(i_in):
        return round((h.K_NOM / abs(i_in) + h.T_DEAD_NOM) / h.T_CLK)
    return n_of(5e-9 + i_off), n_of(-5e-9 + i_off), n_of


@pytest.mark.parametrize("i_off", [0.02e-12, -0.017e-12])
def test_zero_input_past_ovf_gives_no_count(i_off):
    # 0.3 pC at 0.02 pA is 15 s, 4.8e8 clocks: far past OVF at 2^26
    assert h.zero_count(i_off, h.K_NOM) is None


@pytest.mark.parametrize("i_off", [0.02e-12, -0.017e-12])
def test_trim_takes_zero_offset_when_ovf(i_off):
    n_p, n_n, n_of = trim_periods(i_off)
    trim = h.solve_trim(5e-9, n_p, n_n, h.zero_count(i_off, h.K_NOM), 1 if i_off > 0 else 0, 16, 16)
    assert trim.i_0 == 0.0
    assert trim.g_p == approx(1.0, rel=5e-4)
    assert trim.g_n == approx(1.0, rel=5e-4)
    assert trim.reading(n_p, 1) == approx(5e-9, rel=1e-12)
    assert trim.reading(n_n, 0) == approx(-5e-9, rel=1e-12)
    assert trim.reading(n_of(1e-9), 1) == approx(1e-9, rel=3e-4)
    assert trim.reading(n_of(-1e-9), 0) == approx(-1e-9, rel=3e-4)


def test_zero_count_edge_at_ovf():
    def offset_for(n):
        return h.K_NOM / (n * h.T_CLK - h.T_DEAD_NOM)
    assert h.zero_count(offset_for(h.PERIOD_SAFE), h.K_NOM) == h.PERIOD_SAFE
    assert h.zero_count(offset_for(h.PERIOD_SAFE + 1), h.K_NOM) is None
    assert h.zero_count(-offset_for(h.PERIOD_SAFE + 1), h.K_NOM) is None


def test_trim_refuses_a_count_past_ovf():
    n_p, n_n, _ = trim_periods(0.02e-12)
    with pytest.raises(ValueError):
        h.solve_trim(5e-9, n_p, n_n, 480_000_000, 1, 16, 16)


@pytest.mark.parametrize("bad", [(float("nan"), h.K_NOM), (1e-12, 0.0), (1e-12, -h.K_NOM),
                                 (1e-12, float("inf"))])
def test_zero_count_garbled_fails(bad):
    with pytest.raises(ValueError):
        h.zero_count(*bad)


def test_trim_refuses_overrange_trim_periods():
    with pytest.raises(ValueError):
        h.solve_trim(5e-9, h.RESET_CLOCKS + 1, 2000, None, 1, 16, 16)


# ---- the first period after RST_N ----

# The first period counts from the counter's 0, one clock into the settle step (128 clocks),
# where a regular period counts from its gap (4 clocks): it is 123 clocks longer.
FIRST_EXTRA = 123


def test_first_latch_after_reset_gives_no_reading():
    n = period_for(10e-9)
    reader = h.Reader()
    # The first latch's COUNT counts from the release: no reading, only COUNT_prev.
    assert reader.latch(n + FIRST_EXTRA, 0, 1) is None
    second = reader.latch((2 * n + FIRST_EXTRA) % 2 ** 16, 0, 1)
    assert second.current == approx(10e-9, rel=1e-3)
    # after another reset the first latch again gives none
    reader.reset()
    assert reader.latch(n + FIRST_EXTRA, 0, 0) is None
    assert reader.latch((2 * n + FIRST_EXTRA) % 2 ** 16, 0, 0).current == approx(-10e-9, rel=1e-3)


def test_first_extra_follows_the_rtl_parameters():
    from host import litint_seq_params as seq
    assert FIRST_EXTRA == seq.N_SETTLE - 1 - seq.N_GAP


def test_read_latches_skips_the_first_latch():
    n = period_for(10e-9)
    latches = [(n + FIRST_EXTRA, 0, 1), ((2 * n + FIRST_EXTRA) % 2 ** 16, 0, 1),
               ((3 * n + FIRST_EXTRA) % 2 ** 16, 0, 0, 0)]
    readings = h.read_latches(latches)
    assert len(readings) == 2
    assert readings[0] == approx(10e-9, rel=1e-3)
    assert readings[1] == approx(-10e-9, rel=1e-3)


def test_ovf_period_reads_underrange():
    reader = h.Reader()
    reader.latch(100, 0, 1)
    r = reader.latch(200, 1023, 1, 1)
    assert r.underrange and not r.overrange and r.current == 0.0 and r.n_clocks is None
    # the OVF latch's COUNT still starts the next period
    nxt = reader.latch((200 + period_for(1e-9)) % 2 ** 16, 0, 1)
    assert nxt.current == approx(1e-9, rel=1e-4)


@pytest.mark.parametrize("bad", [(70000, 0, 1), (5, 1024, 1), (5, 0, 2), (5, 0, 1, 2), (5.0, 0, 1),
                                 (None, 0, 1)])
def test_reader_garbled_latch_fails(bad):
    reader = h.Reader()
    reader.latch(0, 0, 1)
    with pytest.raises(ValueError):
        reader.latch(*bad)


def test_first_latch_after_power_down_is_dropped():
    # +10 nA: a period of about 1462 clocks; PD for 0.1 s lands mid-period, and the sequencer
    # restarts its counter at PD's release, so the words after it do not continue the old count
    n = 1462
    reader = h.Reader()
    assert reader.latch(100, 0, 1) is None
    assert reader.latch(100 + n, 0, 1).current == pytest.approx(h.raw_reading(n, 1))
    reader.reset()                                   # PD was high
    assert reader.latch(40 + 1600, 0, 1) is None     # counted from the release
    assert reader.latch(40 + 1600 + n, 0, 1).current == pytest.approx(h.raw_reading(n, 1))


def test_first_latch_after_power_down_without_reset_reads_wrong():
    # DR-26: read across the power-down, the first latch's period spans it
    reader = h.Reader()
    reader.latch(100, 0, 1)
    reader.latch(1562, 0, 1)
    across = reader.latch(1640, 48, 1)               # 0.1 s is 3.2e6 clocks, 48 wraps
    assert across.current < 5e-12


def test_self_test_against_the_stored_reading():
    stored = 4.9e-9
    assert h.self_test(stored * 1.09, stored)
    assert h.self_test(stored * 0.91, stored)
    assert not h.self_test(stored * 1.11, stored)
    assert not h.self_test(stored * 0.89, stored)
    assert h.self_test(-stored * 1.05, -stored)
    assert not h.self_test(-stored, stored)           # wrong sign
    assert not h.self_test(math.inf, stored)          # overrange
    assert not h.self_test(0.0, stored)               # underrange (OVF)
    assert not h.self_test(stored, None)              # nothing stored
    assert h.SELF_TEST_WINDOW == 0.10


def test_trim_stores_test_readings():
    trim = h.Trim(16, 16, 1.0, 1.0, 0.0, test_p=4.9e-9, test_n=-4.9e-9)
    assert h.self_test(5.0e-9, trim.test_p) and h.self_test(-5.0e-9, trim.test_n)
    assert h.Trim(16, 16, 1.0, 1.0, 0.0).test_p is None


def test_test_current_nominal():
    # one packet of Ct (VRH - VREF) every N_PUMP clocks of 32 MHz
    assert h.F_TEST == pytest.approx(32e6 / h.seq.N_PUMP)
    assert h.I_TEST_NOM == pytest.approx(h.Q_TEST_NOM * h.F_TEST)
    assert h.Q_TEST_NOM <= 0.01 * h.K_NOM                # a packet at most 1 % of a ramp
