"""The real-number model's equations in Icarus against hand sums, and the model bench's readers."""
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import litint_model as model  # noqa: E402
import model_bench  # noqa: E402
import model_records  # noqa: E402
from litint_model import host  # noqa: E402

# round parameters, so that each period can be worked out by hand
PARAMS = {
    "vref": 0.9, "hi_code0": 0.25, "hi_step": 0.003, "lo_code0": 0.25, "lo_step": 0.003,
    "off_hi": 0.0, "off_lo": 0.0, "lag_hi_1": 0.4e-6, "lag_hi_10": 0.2e-6,
    "lag_lo_1": 0.4e-6, "lag_lo_10": 0.2e-6, "cf_p": 1e-12, "cf_n": 2e-12,
    "loop_p": 1e-6, "loop_n": 1e-6, "dv_az": -0.3, "dv_pre": 0.0, "dv_start_p": 0.0,
    "dv_start_n": 0.0, "i_off": 0.0, "i_x": 0.0, "c_s": 50e-12, "r_sensor": 1e9,
    "c_in": 20e-12, "temp_c": 27.0,
}
SYNC = 2.5 * host.T_CLK          # comparator edge to latch edge, on average


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return model.build(tmp_path_factory.mktemp("model"))


def period_by_hand(charge, current, lag, params=PARAMS, sign=1):
    loop = params["loop_p"] if sign else params["loop_n"]
    reset = (host.RESET_CLOCKS) * host.T_CLK
    return (reset + loop + charge / abs(current) + lag + SYNC) / host.T_CLK


def test_positive_period_matches_the_sums(image, tmp_path):
    # +10 nA, TN code 10: swing 0.28 V on 1 pF, 10 mV/us so the 10 mV/us delay
    n = model.periods(image, tmp_path, "p", PARAMS, (10e-9,), 10, 16)[0]
    assert abs(n - period_by_hand(1e-12 * 0.28, 10e-9, 0.2e-6)) <= 1.0


def test_negative_period_takes_its_own_cf_and_code(image, tmp_path):
    # -10 nA, TP code 20: swing 0.31 V on 2 pF (5 mV/us); a swapped code or cf moves it far
    n = model.periods(image, tmp_path, "n", PARAMS, (-10e-9,), 16, 20)[0]
    lag = 0.4e-6 - 0.2e-6 * math.log10(5)
    assert abs(n - period_by_hand(2e-12 * 0.31, -10e-9, lag, sign=0)) <= 1.0


def test_leakage_into_x_feeds_back_through_the_sensor(image, tmp_path):
    # 100 pA with 5 pA into X: q(t) = I t + I_x t^2 / (2 Cs R) reaches 0.298 pC early
    params = dict(PARAMS, i_x=5e-12)
    n = model.periods(image, tmp_path, "x", params, (100e-12,), 16, 16)[0]
    a = 5e-12 / (2 * 50e-12 * 1e9)
    q = 1e-12 * 0.298
    t = (-100e-12 + math.sqrt(100e-12 ** 2 + 4 * a * q)) / (2 * a)
    lag = 0.4e-6 + 0.2e-6 * 1                     # 0.1 mV/us, a decade below 1 mV/us
    expected = (host.RESET_CLOCKS * host.T_CLK + 1e-6 + t + lag + SYNC) / host.T_CLK
    assert abs(n - expected) <= 1.0
    plain = model.periods(image, tmp_path, "x0", PARAMS, (100e-12,), 16, 16)[0]
    assert plain - n > 100                         # the walk is about 1 % of 3 ms


def test_sign_follows_the_current(image, tmp_path):
    found = model.run(image, tmp_path, "s", PARAMS,
                      [model.Segment(2e-9, 3), model.Segment(-2e-9, 3)])
    assert [l.sign for l in found[0]] == [1, 1, 1]
    assert [l.sign for l in found[1]] == [0, 0, 0]


def test_latches_are_parsed_per_segment():
    text = ("latch 0 100.0 5 0 1 0 50.0\nlatch 0 200.0 9 0 1 0 150.0\nend 0 2 300\n"
            "latch 1 400.0 3 1 0 0 350.0\nend 1 1 400\n")
    found = model.parse_latches(text, 2)
    assert [l.count for l in found[0]] == [5, 9]
    assert found[1][0] == model.Latch(400.0, 3, 1, 0, 0, 350.0)


def test_a_segment_without_its_end_line_fails():
    with pytest.raises(ValueError, match="did not finish"):
        model.parse_latches("latch 0 100.0 5 0 1 0 50.0\n", 1)


def test_a_garbled_latch_line_fails():
    with pytest.raises(ValueError, match="unparsed"):
        model.parse_latches("latch 0 100.0 five 0 1 0 50.0\nend 0 1 5\n", 1)


def test_unknown_or_infinite_parameters_fail(tmp_path):
    with pytest.raises(ValueError, match="unknown"):
        model.write_params(tmp_path / "p", {"cf": 1e-12})
    with pytest.raises(ValueError, match="not finite"):
        model.write_params(tmp_path / "p", {"cf_p": float("nan")})


def test_a_wrong_sign_first_period_fails():
    latches = [model.Latch(0, 10, 0, 1, 0, 0), model.Latch(0, 20, 0, 0, 0, 0)]
    with pytest.raises(RuntimeError, match="wrong sign"):
        model.whole_period(latches, 1e-9)
    assert model.whole_period([model.Latch(0, 10, 0, 1, 0, 0), model.Latch(0, 20, 1, 1, 0, 0)],
                              1e-9) == 65546


def test_figures_are_read_and_checked():
    log = "note: x\nloop_p_us = 1.04\ncf_p_pf = 1.0083\n"
    assert model_bench.figures(log, ("loop_p_us", "cf_p_pf")) == {"loop_p_us": 1.04, "cf_p_pf": 1.0083}
    with pytest.raises(RuntimeError, match="no 'cf_n_pf"):
        model_bench.figures(log, ("cf_n_pf",))
    with pytest.raises(RuntimeError, match="not a number"):
        model_bench.figures("cf_p_pf = nan%\n", ("cf_p_pf",))


def test_corner_deck_takes_the_corner_and_netlist(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    deck = ("* title\n.param vdd=1.8\n.lib /pdk/sky130.lib.spice tt\n"
            ".include ../spice/litint_bias.spice\n.include $ROOT/spice/litint_afe.spice\nR1 a b 1k\n")
    lines = model_bench.corner_deck(deck).splitlines()
    assert lines[:3] == ["* title", ".include /run/header.spice", ".include /run/cells.spice"]
    assert lines[3:] == [f".include {ROOT}/spice/litint_afe.spice", "R1 a b 1k"]


def test_parameters_from_the_block_figures():
    fig = {"swing_p_c0_mv": 255.0, "step_p_mv": 2.9, "swing_n_c0_mv": 256.0, "step_n_mv": 2.8,
           "hi_offset_mv": -0.1, "lo_offset_mv": 0.2, "hi_lag_1_us": 0.3, "hi_lag_10_us": 0.2,
           "lo_lag_1_us": 0.35, "lo_lag_10_us": 0.25, "cf_p_pf": 1.01, "cf_n_pf": 1.02,
           "loop_p_us": 1.0, "loop_n_us": 1.1, "dv_az_mv": -330.0, "dv_pre_mv": 0.0,
           "dv_start_p_mv": -1.5, "dv_start_n_mv": -1.8, "ioff_pa": 0.2, "ix_pa": 0.1}
    p = model_bench.model_params(fig, 85.0)
    assert p["hi_code0"] == pytest.approx(0.255) and p["lo_step"] == pytest.approx(0.0028)
    assert p["cf_n"] == pytest.approx(1.02e-12) and p["loop_n"] == pytest.approx(1.1e-6)
    assert p["off_lo"] == pytest.approx(2e-4) and p["dv_start_n"] == pytest.approx(-1.8e-3)
    # the offset deck's window sees the walk's mean: 0.1 pA x 2.6 ms / (50 pF x 1 GOhm)
    assert p["i_off"] == pytest.approx(0.2e-12 - 0.1e-12 * 2.6e-3 / 50e-3)
    assert set(p) == set(model.PARAMS)


def test_record_parameters_must_be_whole(tmp_path):
    path = tmp_path / "p.params"
    path.write_text("cf_p 1e-12\n")
    with pytest.raises(ValueError, match="missing"):
        model_records.read_params(path)
    path.write_text("cf_p one\n")
    with pytest.raises(ValueError):
        model_records.read_params(path)


def test_noise_matches_the_reset_and_resistor_terms(image, tmp_path):
    # 50 periods at 1 nA: kT/C of 20 pF is 0.29 fC on a 0.3 pC ramp, 0.96 pA a reading; the
    # 1 GOhm adds 0.17 pA and the count 0.04 pA
    found = model.run(image, tmp_path, "noise", PARAMS, [model.Segment(1e-9, 51)], noise_seed=7)[0]
    readings = host.read_latches([(l.count, l.wraps, l.sign, l.ovf) for l in found])
    kt = 1.380649e-23 * 300.15
    t = 1e-12 * 0.298 / 1e-9
    expected = math.sqrt(kt * 20e-12 / t ** 2 + 2 * kt / (1e9 * t))
    rms = math.sqrt(sum((r - sum(readings) / len(readings)) ** 2 for r in readings) / len(readings))
    assert 0.7 < rms / expected < 1.3
    quiet = model.run(image, tmp_path, "quiet", PARAMS, [model.Segment(1e-9, 6)])[0]
    periods = {host.period_clocks(b.count, a.count, b.wraps) for a, b in zip(quiet[1:], quiet[2:])}
    assert len(periods) == 1
