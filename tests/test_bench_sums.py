"""Short tests of the sums in the command benches: scripts/trim_bench.py, scripts/characterise.py
and scripts/channel.py."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import channel  # noqa: E402
import characterise  # noqa: E402
import trim_bench  # noqa: E402
from host import litint_host as h  # noqa: E402


def period_for(i_amp, swing=0.3, cf=1e-12):
    return round((cf * swing / abs(i_amp) + h.T_DEAD_NOM) / h.T_CLK)


# ---- trim: gain errors are magnitude errors, mismatch is positive minus negative ----

def scaled_trim(n_p, n_n, scale_p, scale_n, i_p=1e-9, i_n=-1e-9):
    """A trim whose gains make the two periods read exactly scale times their currents."""
    g_p = scale_p * i_p / h.raw_reading(n_p, 1)
    g_n = scale_n * i_n / h.raw_reading(n_n, 0)
    return h.Trim(16, 16, g_p, g_n, 0.0)


def test_errors_known_and_signed_as_magnitude():
    n_p, n_n = period_for(1e-9), period_for(-1e-9)
    trim = scaled_trim(n_p, n_n, 1.02, 0.99)
    err = trim_bench.reading_errors(trim, [(1e-9, n_p), (-1e-9, n_n)])
    assert err["p1n"] == pytest.approx(2.0, abs=1e-9)
    # -1 nA read as -0.99 nA: 1 % low in magnitude
    assert err["n1n"] == pytest.approx(-1.0, abs=1e-9)


def test_errors_names_follow_current():
    n = period_for(10e-9)
    trim = scaled_trim(n, n, 1.0, 1.0, 10e-9, -10e-9)
    err = trim_bench.reading_errors(trim, [(10e-9, n), (-10e-9, n)])
    assert set(err) == {"p10n", "n10n"}
    assert err["p10n"] == pytest.approx(0.0, abs=1e-9)


def test_mismatch_picks_larger_in_both_orders():
    a = {"p1n": 0.5, "n1n": -0.2, "p10n": 0.1, "n10n": 0.9}
    assert trim_bench.mismatch(a) == pytest.approx(-0.8, abs=1e-12)
    b = {"p1n": 0.1, "n1n": 0.9, "p10n": 0.5, "n10n": -0.2}
    assert trim_bench.mismatch(b) == pytest.approx(-0.8, abs=1e-12)
    c = {"p1n": 1.3, "n1n": 0.0, "p10n": 0.0, "n10n": 0.4}
    assert trim_bench.mismatch(c) == pytest.approx(1.3, abs=1e-12)


def test_mismatch_missing_reading_fails():
    with pytest.raises(KeyError):
        trim_bench.mismatch({"p1n": 0.1, "n1n": 0.2, "p10n": 0.3})


def test_trim_part_reads_trim_currents_exactly():
    # periods of a channel whose swing is 2 % large on the positive side, 1 % small on the
    # negative, with a 0.5 pA offset (whose zero-input period fits under OVF)
    i_off = 0.5e-12
    n_p = period_for(5e-9 + i_off, swing=0.306)
    n_n = period_for(-5e-9 + i_off, swing=0.297)
    trim = trim_bench.trim_part(i_off, n_p, n_n, 16, 16)
    assert trim.reading(n_p, 1) == pytest.approx(5e-9, rel=1e-12, abs=0)
    assert trim.reading(n_n, 0) == pytest.approx(-5e-9, rel=1e-12, abs=0)
    assert trim.g_p > 1.01 and trim.g_n < 1.0
    assert trim.i_0 != 0.0


def test_trim_part_offset_past_ovf_stores_no_zero():
    # 0.017 pA: the zero-input period overflows, so I_0 is 0 (DR-17)
    n_p, n_n = period_for(5e-9), period_for(-5e-9)
    trim = trim_bench.trim_part(0.017e-12, n_p, n_n, 16, 16)
    assert trim.i_0 == 0.0


# ---- characterisation fit T = t_d + Cf V_eff / |I| ----

def test_fit_known_dead_time_and_swing():
    t_d, v = 5.0e-6, 0.31
    t1 = t_d + 1e-12 * v / 2e-9
    t2 = t_d + 1e-12 * v / 10e-9
    got_td, got_v = characterise.fit(t1, 2e-9, t2, 10e-9)
    assert got_td == pytest.approx(t_d, rel=1e-9, abs=0)
    assert got_v == pytest.approx(v, rel=1e-9, abs=0)
    # the order of the two currents does not matter, nor their sign
    assert characterise.fit(t2, -10e-9, t1, -2e-9) == pytest.approx((t_d, v), rel=1e-9, abs=0)


def test_fit_needs_two_currents():
    with pytest.raises(ValueError):
        characterise.fit(1e-4, 2e-9, 1e-4, -2e-9)


def test_crossing_interpolates_and_keeps_sense():
    t = np.linspace(0, 10e-6, 11)
    y = np.array([0, 1, 2, 3, 4, 5, 4, 3, 2, 1, 0], float)
    assert characterise.crossing(t, y, 2.5, 0.0, rising=True) == pytest.approx(2.5e-6)
    assert characterise.crossing(t, y, 2.5, 0.0, rising=False) == pytest.approx(7.5e-6)
    with pytest.raises(RuntimeError):
        characterise.crossing(t, y, 6.0, 0.0, rising=True)


# ---- channel: periods from the pulse log, trim code pins ----

def pulse(t, count, sign, wraps=0, ovf=0):
    return (t, count, wraps, sign, ovf)


def test_first_period_takes_adjacent_latches_of_the_segment():
    pulses = [pulse(1e-6, 500, 1), pulse(20e-6, 100, 1), pulse(40e-6, 1100, 1), pulse(60e-6, 9000, 1)]
    # segment [10 us, 50 us) at +1 nA: the latches at 20 and 40 us, not the one before it
    assert channel.first_period(pulses, (10e-6, 50e-6, 1e-9)) == 1000
    with pytest.raises(RuntimeError):
        channel.first_period(pulses, (10e-6, 50e-6, -1e-9))


def test_first_period_never_spans_a_wrong_sign_latch():
    pulses = [pulse(20e-6, 100, 1), pulse(25e-6, 300, 0), pulse(40e-6, 1100, 1), pulse(45e-6, 1300, 1)]
    assert channel.first_period(pulses, (10e-6, 50e-6, 1e-9)) == 200
    with pytest.raises(RuntimeError):
        channel.first_period(pulses[:3], (10e-6, 50e-6, 1e-9))


def test_first_period_skips_ovf_period():
    pulses = [pulse(1e-6, 10, 0), pulse(2e-6, 20, 0, ovf=1), pulse(3e-6, 50, 0)]
    assert channel.first_period(pulses, (0.0, 1e-3, -1e-9)) == 30


def test_bits_lsb_first_and_range():
    assert channel.bits(16) == ["0", "0", "0", "0", "one"]
    assert channel.bits(1) == ["one", "0", "0", "0", "0"]
    with pytest.raises(ValueError):
        channel.bits(32)


def test_segment_length_covers_two_ramps():
    # 1 nA, boosted first ramp: 30 us + 300 us of ramps with margin, plus the reset
    length = channel.segment_length(1e-9)
    assert 1.2 * (330e-6 + 2 * h.T_DEAD_NOM) < length < 1.2 * (330e-6 + 2 * h.T_DEAD_NOM) + 20e-6
    assert channel.segment_length(10e-9) < channel.segment_length(5e-9)


# ---- staircase spread ----

def test_spread_both_orders_and_too_few():
    import staircase
    assert staircase.spread([0.02, -0.05, 0.04]) == pytest.approx(0.09, abs=1e-12)
    assert staircase.spread([0.04, 0.02, -0.05]) == pytest.approx(0.09, abs=1e-12)
    with pytest.raises(ValueError):
        staircase.spread([0.1])


# ---- noise bench: the input device's fingers in either netlist ----

def test_input_fingers_schematic_and_extracted():
    import noise_bench
    sch = (ROOT / "spice" / "litint_integ.spice").read_text()
    assert noise_bench.input_fingers(sch) == ["xm1"]
    ext = """.subckt litint_integ VDD VSS IN OUT
X19 d1 x VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2
X20 azb PHI_AZ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X23 d1 x VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2
X58 x azb x VTR sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
.ends litint_integ
.subckt other A B
X1 d1 x VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
.ends other
"""
    assert noise_bench.input_fingers(ext) == ["x19", "x23"]
    with pytest.raises(RuntimeError):
        noise_bench.input_fingers(".subckt litint_integ A\n.ends\n")
