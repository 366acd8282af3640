"""Short tests of the sums in the command benches: scripts/trim_bench.py, scripts/characterise.py
and scripts/channel.py."""
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import channel  # noqa: E402
import characterise  # noqa: E402
import trim_bench  # noqa: E402
from conv_post import read_pulses  # noqa: E402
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


# ---- trim over supply and temperature: a point's figures and the lines outside the bars ----

class Readout:
    """Stands in for a trim: reads each (period, sign) as a given current."""

    def __init__(self, table):
        self.table = table

    def reading(self, n, sign):
        return self.table[(n, sign)]


POINT_PERIODS = [1000, 1001, 1002, 1003]     # at +10, -10, +1, -1 nA


def test_point_figures_known_both_signs():
    # +10 nA reads 1 % high, -10 nA 0.5 % low, +1 nA 2.5 % high, -1 nA 1.5 % high (magnitudes)
    trim = Readout({(1000, 1): 10.1e-9, (1001, 0): -9.95e-9,
                    (1002, 1): 1.025e-9, (1003, 0): -1.015e-9})
    got = trim_bench.point_figures(trim, POINT_PERIODS)
    assert got["gain_err_p10n_pct"] == pytest.approx(1.0, abs=1e-9)
    assert got["gain_err_n10n_pct"] == pytest.approx(-0.5, abs=1e-9)
    assert got["gain_err_p1n_pct"] == pytest.approx(2.5, abs=1e-9)
    assert got["gain_err_n1n_pct"] == pytest.approx(1.5, abs=1e-9)
    # 1 nA pair +1.0, 10 nA pair +1.5: the 10 nA pair is the larger
    assert got["gain_mismatch_pct"] == pytest.approx(1.5, abs=1e-9)


def test_point_figures_mismatch_negative_and_from_1n():
    trim = Readout({(1000, 1): 9.99e-9, (1001, 0): -10.02e-9,
                    (1002, 1): 0.982e-9, (1003, 0): -1.004e-9})
    got = trim_bench.point_figures(trim, POINT_PERIODS)
    assert got["gain_err_p1n_pct"] == pytest.approx(-1.8, abs=1e-9)
    assert got["gain_err_n1n_pct"] == pytest.approx(0.4, abs=1e-9)
    assert got["gain_mismatch_pct"] == pytest.approx(-2.2, abs=1e-9)


def test_point_figures_missing_period_fails():
    trim = Readout({})
    with pytest.raises(ValueError):
        trim_bench.point_figures(trim, POINT_PERIODS[:3])
    with pytest.raises(ValueError):
        trim_bench.point_figures(trim, [1000, None, 1002, 1003])


def test_point_period_missing_from_pulse_log_fails():
    # four segments of a point; the -1 nA one latched once, so it holds no whole period
    pulses = read_pulses((ROOT / "tests" / "cases" / "pulses_point_missing.txt").read_text())
    windows = [(0.0, 100e-6, 10e-9), (100e-6, 180e-6, -10e-9), (180e-6, 600e-6, 1e-9),
               (600e-6, 1000e-6, -1e-9)]
    assert [channel.first_period(pulses, w) for w in windows[:3]] == [954, 986, 10552]
    with pytest.raises(RuntimeError):
        channel.first_period(pulses, windows[3])


def test_point_name_signs():
    assert trim_bench.point_name(1.62, -40) == "1v62_m40c"
    assert trim_bench.point_name(1.98, 85) == "1v98_85c"
    assert trim_bench.point_name(1.8, 27) == "1v80_27c"


def test_bars_from_the_limits_and_a_missing_row():
    limits = trim_bench.bars((ROOT / "signoff" / "litint.limits.toml").read_text())
    assert limits["gain_err_n10n_pct"] == (-2.0, 2.0)
    assert limits["gain_mismatch_pct"] == (-1.0, 1.0)
    with pytest.raises(ValueError):
        trim_bench.bars((ROOT / "tests" / "cases" / "limits_no_mismatch.toml").read_text())


LIMITS = {name: (-2.0, 2.0) for name in trim_bench.FIGURES} | {"gain_mismatch_pct": (-1.0, 1.0)}


def test_outside_names_point_and_figure_both_signs():
    figures = {"gain_err_p1n_pct": 2.001, "gain_err_n1n_pct": -2.0, "gain_err_p10n_pct": -2.3,
               "gain_err_n10n_pct": 1.999, "gain_mismatch_pct": -1.2}
    lines = trim_bench.outside("1v62_85c", figures, LIMITS)
    assert len(lines) == 3
    assert lines[0].startswith("outside 1v62_85c: gain_err_p1n_pct +2.001 ")
    assert lines[1].startswith("outside 1v62_85c: gain_err_p10n_pct -2.300 ")
    assert lines[2].startswith("outside 1v62_85c: gain_mismatch_pct -1.200 ")
    figures |= {"gain_err_p1n_pct": 0.5, "gain_err_p10n_pct": 0.3, "gain_mismatch_pct": 1.05}
    assert trim_bench.outside("1v98_m40c", figures, LIMITS) == [
        "outside 1v98_m40c: gain_mismatch_pct +1.050 % against -1 to 1 %"]


def test_outside_within_bars_is_empty_and_needs_every_figure():
    figures = dict.fromkeys(trim_bench.FIGURES, 0.0) | {"gain_mismatch_pct": 1.0}
    assert trim_bench.outside("1v98_85c", figures, LIMITS) == []
    del figures["gain_err_n1n_pct"]
    with pytest.raises(KeyError):
        trim_bench.outside("1v98_85c", figures, LIMITS)


# ---- trim: the offset deck's reset and its log ----

def spice_time(expression, params):
    text = re.sub(r"(\d)n\b", r"\1e-9", expression)
    return eval(text, {}, params)


def edges(deck, source, params):
    """(time, level) pairs of a PWL source in the deck, with the reset table's parameters."""
    body = re.search(rf"(?m)^{source} \S+ 0 pwl\((.*)\)$", deck).group(1)
    values = [spice_time(v.strip("{}"), params) if v.startswith("{") else float(v)
              for v in body.split()]
    return list(zip(values[::2], values[1::2]))


def test_offset_deck_reset_from_the_table(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/header.inc")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/netlist.spice")
    deck = trim_bench.offset_deck(16)
    assert f".include {ROOT}/benches/reset_table.inc" in deck
    clk = 31.25e-9
    table = {"t_clk": clk, "t_gap": 4 * clk, "t_az": 256 * clk, "t_sample": 96 * clk,
             "t_hold": 4 * clk, "t_pre": 64 * clk, "vdd": 1.8}
    table["t_rst"] = table["t_gap"] + table["t_az"] + table["t_hold"] + table["t_pre"]
    az = edges(deck, "Vaz", table)
    rst = edges(deck, "Vrs", table)
    integ = edges(deck, "Vin", table)
    settle = edges(deck, "Vset", table)
    # autozero ends, then the hold, then the preset closes S_fb and ends at t_rst
    assert az[0][1] == 1.8 and az[-1][1] == 0
    assert az[-1][0] == pytest.approx(table["t_gap"] + table["t_az"] + 2e-9)
    assert integ[0][1] == 0 and integ[-1][1] == 1.8
    assert integ[-1][0] == pytest.approx(az[-1][0] + table["t_hold"])
    assert rst[-1][1] == 0 and rst[-1][0] == pytest.approx(table["t_rst"] + 2e-9)
    # SETTLE high from rest through the first t_sample of the autozero
    assert settle[0][1] == 1.8 and settle[-1][1] == 0
    assert settle[-1][0] == pytest.approx(table["t_gap"] + table["t_sample"] + 2e-9)
    assert " settle " in deck.split("Xafe", 1)[1].split("\n", 1)[0]


def test_offset_from_log_needs_both_lines_and_its_window():
    log = "integrate_from = 1.028e-05\nioff = -5.2e-14\n"
    assert trim_bench.offset_from_log(log) == pytest.approx(-5.2e-14, rel=1e-12)
    assert trim_bench.offset_from_log(log.replace("-5.2e-14", "3.1e-13")) == pytest.approx(3.1e-13)
    with pytest.raises(RuntimeError):
        trim_bench.offset_from_log("integrate_from = 2e-4\nioff = -5.2e-14\n")
    with pytest.raises(RuntimeError):
        trim_bench.offset_from_log("integrate_from = 1.028e-05\n")
    with pytest.raises(RuntimeError):
        trim_bench.offset_from_log("ioff = -5.2e-14\n")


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


def test_program_groups_signs_and_boosts_unread_ramps():
    entries, where = channel.program([10e-9, -10e-9, 1e-9, -1e-9])
    assert entries == pytest.approx([100e-9, 10e-9, 1e-9, -100e-9, -10e-9, -1e-9])
    assert where == [1, 4, 2, 5]
    entries, where = channel.program([-5e-9, 5e-9])
    assert entries == pytest.approx([50e-9, 5e-9, -50e-9, -5e-9])
    assert where == [3, 1]
    with pytest.raises(ValueError):
        channel.program([1e-9, 0.0])


def test_program_periods_from_the_latches_in_order():
    entries = [100e-9, 10e-9, 1e-9, -100e-9, -10e-9]
    pulses = [pulse(25e-6, 700, 1), pulse(70e-6, 2150, 1), pulse(390e-6, 12250, 1),
              pulse(400e-6, 12800, 0), pulse(450e-6, 14250, 0)]
    assert channel.program_periods(pulses, entries) == [None, 1450, 10100, 550, 1450]
    # a wrap between two latches
    wrapped = pulses[:2] + [pulse(390e-6, 1000, 1, wraps=1)] + pulses[3:]
    assert channel.program_periods(wrapped, entries[:3])[2] == 65536 + 1000 - 2150


def test_program_periods_missing_or_wrong_latch_fails():
    entries = [100e-9, 10e-9, 1e-9]
    pulses = [pulse(25e-6, 700, 1), pulse(70e-6, 2150, 1), pulse(390e-6, 12250, 1)]
    with pytest.raises(RuntimeError, match="2 latches"):
        channel.program_periods(pulses[:2], entries)
    with pytest.raises(RuntimeError, match="latch 2"):
        channel.program_periods([pulses[0], pulse(70e-6, 2150, 0), pulses[2]], entries)
    with pytest.raises(RuntimeError, match="OVF"):
        channel.program_periods(pulses[:2] + [pulse(390e-6, 12250, 1, ovf=1)], entries)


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
X24 VSS x d1 VSS sky130_fd_pr__nfet_01v8 w=10 l=2
X58 x azb x VTR sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
.ends litint_integ
.subckt other A B
X1 d1 x VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
.ends other
"""
    assert noise_bench.input_fingers(ext) == ["x19", "x23", "x24"]
    with pytest.raises(RuntimeError):
        noise_bench.input_fingers(".subckt litint_integ A\n.ends\n")
