"""Short tests of the benches' measurement scripts: conv_post, stab_post and startup_post, and the
sums of the noise bench. Each gets a signal with a known answer, unequal values in both orders
where it picks a worst, and missing or garbled input, which must fail."""
import cmath
import functools
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))

import conv_post  # noqa: E402
import noise_bench  # noqa: E402
import stab_post  # noqa: E402
import startup_post  # noqa: E402
from host import litint_host as host  # noqa: E402

# pytest.approx keeps its 1e-12 absolute tolerance when only rel is given, which would let any
# current under 1 pA, or within 1 pA of its answer, pass: the comparisons here are relative.
approx = functools.partial(pytest.approx, rel=1e-6, abs=0.0)

M = 2 ** host.COUNT_BITS


# ---- pulse logs as the sequencer writes them ----

def periods_at(i_amp, error=0.0):
    """Clocks of a period at a current, for a channel that reads (1 + error) times it."""
    return round((host.K_NOM / (abs(i_amp) * (1 + error)) + host.T_DEAD_NOM) / host.T_CLK)


def channel(t_release, edges, signs, ovf=()):
    """Pulse log lines for latches on the given edges (clocks after the counter's 0, which sits
    two clocks after the release): 'time_ns COUNT WRAPS SIGN OVF'."""
    lines, prev = [], 0
    for k, (edge, sign) in enumerate(zip(edges, signs)):
        t_ns = (t_release + (edge + 2) * host.T_CLK) * 1e9
        wraps = min(edge // M - prev // M, host.WRAPS_MAX)
        lines.append(f"{t_ns:.3f} {edge % M} {wraps} {sign} {1 if k in ovf else 0}")
        prev = edge
    return lines


def cumulative(first, periods):
    edges = [first]
    for n in periods:
        edges.append(edges[-1] + n)
    return edges


# ---- conv_post ----

S2, S3, S4, TEND = 425e-6, 850e-6, 915e-6, 980e-6


def conv_log(err_p=0.0, err_n=0.0, sign_p=1, latches_p=None, gap_n=None, wrong_in_overrange=False):
    """Four segments, each after a reset: +1 nA, -1 nA, +1 uA and -1 uA. The first ramp of a
    1 nA segment runs at 10 nA, then comes one whole 1 nA period; latches_p, (edge, sign)
    pairs, replaces the +1 nA segment's latches."""
    lines = []
    for t0, i_in, err, sign in ((0.0, 1e-9, err_p, sign_p), (S2, -1e-9, err_n, 0)):
        if latches_p and i_in > 0:
            lines += channel(t0 + 3e-6, [e for e, _ in latches_p], [s for _, s in latches_p])
            continue
        edges = cumulative(periods_at(10 * i_in), [periods_at(i_in, err)])
        lines += channel(t0 + 3e-6, edges, [sign] * len(edges))

    # overrange: the comparator trips some 20 clocks after the reset, every period
    n_over = host.RESET_CLOCKS + 3 + round((host.K_NOM / 1e-6 + host.T_CMP_NOM) / host.T_CLK)
    for t0, t1, sign in ((S3, S4, 1), (S4, TEND, 0)):
        count = int((t1 - t0 - 3e-6) / host.T_CLK) // n_over
        edges = cumulative(host.RESET_CLOCKS, [n_over] * (count - 1))
        signs = [sign] * len(edges)
        if wrong_in_overrange and sign == 1:
            signs[1] = 0
        if gap_n is not None and sign == 0:
            skip = round(gap_n / host.T_CLK) // n_over
            edges = edges[:1] + edges[1 + skip:]
            signs = signs[:len(edges)]
        lines += channel(t0 + 3e-6, edges, signs)
    return "\n".join(lines) + "\n"


def conv_report(log):
    return dict(line.split(" = ") for line in conv_post.report((CASES / "conv_run.sp").read_text(), log))


def test_conv_known_readings():
    fig = conv_report(conv_log(err_p=0.008, err_n=-0.015))
    assert int(fig["period_p1n_clocks"]) == periods_at(1e-9, 0.008)
    assert int(fig["period_n1n_clocks"]) == periods_at(1e-9, -0.015)
    assert float(fig["reading_p1n_pa"]) == approx(1008.0, abs=0.1)
    assert float(fig["reading_n1n_pa"]) == approx(-985.0, abs=0.1)
    assert float(fig["rate_err_pct"]) == approx(-1.5, abs=0.01)
    assert int(fig["wrong_sign_pulses"]) == 0


@pytest.mark.parametrize("err_p, err_n, worst", [(0.008, -0.015, -1.5), (-0.015, 0.008, -1.5),
                                                 (0.02, -0.005, 2.0), (-0.005, 0.02, 2.0)])
def test_conv_worse_polarity_in_both_orders(err_p, err_n, worst):
    fig = conv_report(conv_log(err_p=err_p, err_n=err_n))
    assert float(fig["rate_err_pct"]) == approx(worst, abs=0.01)


def test_conv_counts_wrong_sign_and_gaps():
    # An overrange period is about 11 us, so the right-sign pulses on either side of a wrong-sign
    # one are more than 20 us apart: the pulse and the gap count one each.
    assert 10e-6 < (host.RESET_CLOCKS + 20) * host.T_CLK < 20e-6
    assert int(conv_report(conv_log(wrong_in_overrange=True))["wrong_sign_pulses"]) == 2
    assert int(conv_report(conv_log(gap_n=25e-6))["wrong_sign_pulses"]) == 1
    assert int(conv_report(conv_log(gap_n=45e-6))["wrong_sign_pulses"]) == 2


def test_conv_reads_only_adjacent_latches():
    # A stray wrong-sign pulse between two right ones ends a period of its own: the reading
    # comes from the next two successive right-sign latches, one whole 1 nA period.
    first = periods_at(10e-9)
    edges = [first, first + 400, first + 800, first + 800 + periods_at(1e-9)]
    log = conv_log(latches_p=list(zip(edges, [1, 0, 1, 1])))
    fig = conv_report(log)
    assert int(fig["period_p1n_clocks"]) == periods_at(1e-9)
    assert float(fig["reading_p1n_pa"]) == approx(1000.0, abs=0.1)
    assert int(fig["wrong_sign_pulses"]) == 1


def test_conv_swapped_sign_fails():
    # every +1 nA pulse with SIGN 0: two wrong-sign pulses and no period to read
    with pytest.raises(ValueError, match="segment 1"):
        conv_report(conv_log(sign_p=0))


def test_conv_segment_without_two_pulses_fails():
    log = conv_log()
    lines = log.splitlines()
    with pytest.raises(ValueError, match="segment 1"):
        conv_report("\n".join(lines[1:]) + "\n")


def test_conv_ovf_on_the_second_latch_leaves_no_period():
    lines = conv_log().splitlines()
    lines[1] = lines[1][:-1] + "1"
    with pytest.raises(ValueError, match="segment 1"):
        conv_report("\n".join(lines) + "\n")


@pytest.mark.parametrize("text, value", [("425u", 425e-6), ("1meg", 1e6), ("3.5n", 3.5e-9),
                                         ("20", 20.0), ("1.5e-3", 1.5e-3)])
def test_spice_number(text, value):
    assert conv_post.spice_number(text) == approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["12x", "u", "", "1 u"])
def test_spice_number_garbled_fails(text):
    with pytest.raises(ValueError):
        conv_post.spice_number(text)


def test_conv_segment_times():
    assert conv_post.segment_times((CASES / "conv_run.sp").read_text()) == approx(
        [0.0, S2, S3, S4, TEND])
    with pytest.raises(ValueError):
        conv_post.segment_times(".param vdd=1.8\n.param s2=425u s3=850u\n")


@pytest.mark.parametrize("case", ["pulses_unparsed.txt", "pulses_out_of_range.txt",
                                  "pulses_empty.txt"])
def test_conv_garbled_pulse_log_fails(case):
    with pytest.raises(ValueError):
        conv_report((CASES / case).read_text())


def run_script(script, folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / script)], env=env, capture_output=True,
                          text=True, timeout=60)


def test_conv_main_prints_figures_and_fails_without_a_log(tmp_path):
    shutil.copy(CASES / "conv_run.sp", tmp_path / "run.sp")
    (tmp_path / "litint_pulses.txt").write_text(conv_log(err_p=0.008, err_n=-0.015))
    done = run_script("benches/conv_post.py", tmp_path)
    assert done.returncode == 0
    # the periods are whole clocks, so the -1.5 % input comes back within one clock (0.01 %)
    rate = float(re.search(r"(?m)^rate_err_pct = (\S+)$", done.stdout).group(1))
    assert rate == approx(-1.5, abs=0.011) and "wrong_sign_pulses = 0" in done.stdout
    (tmp_path / "litint_pulses.txt").unlink()
    assert run_script("benches/conv_post.py", tmp_path).returncode != 0


# ---- stab_post ----

AC_FREQS = [10 ** (3 + k / 20) for k in range(111)]          # ac dec 20 1k 300meg


def two_halves(loop_of_f):
    """The two .ac runs' rows (f, OUT, X as re/im) whose halves multiply to the given loop."""
    ref, bias = [], []
    for f in AC_FREQS:
        t = loop_of_f(f)
        feedback = 1 / (1 + 1j * f / 50e6)                   # X/OUT of the bias run
        x_r = 1e-3 * cmath.exp(0.3j)
        out_r = -(t / feedback) * x_r                        # OUT/X = -T / feedback
        out_b = 2e-4j
        x_b = feedback * out_b
        ref.append([f, out_r.real, out_r.imag, f, x_r.real, x_r.imag])
        bias.append([f, out_b.real, out_b.imag, f, x_b.real, x_b.imag])
    return ref, bias


def poles(a0, *corners):
    def loop(f):
        t = a0
        for p in corners:
            t /= 1 + 1j * f / p
        return t
    return loop


def exact_crossing(loop, corners):
    lo, hi = 1e3, 3e8
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if abs(loop(mid)) > 1 else (lo, mid)
    return lo, 180 - sum(math.degrees(math.atan(lo / p)) for p in corners)


@pytest.mark.parametrize("a0, corners", [(1e4, (100, 5e6)), (1e4, (100, 5e5))])
def test_stab_autozero_known_margin(a0, corners):
    loop = poles(a0, *corners)
    fc, pm = exact_crossing(loop, corners)
    assert 35 < pm < 80
    got_f, got_pm = stab_post.autozero_loop(*two_halves(loop))
    assert got_f == approx(fc, rel=1e-3)
    assert got_pm == approx(pm, abs=0.1)


def test_stab_unstable_loop_reads_negative():
    # three poles: the phase passes -180 degrees before the crossing, a margin of -23 degrees.
    # Taken from the principal value, the phase at the crossing read +337 degrees.
    corners = (100, 2e5, 2e5)
    loop = poles(1e4, *corners)
    fc, pm = exact_crossing(loop, corners)
    assert pm == approx(-23.16, abs=0.01)
    got_f, got_pm = stab_post.autozero_loop(*two_halves(loop))
    assert got_f == approx(fc, rel=1e-3)
    assert got_pm == approx(pm, abs=0.2)


@pytest.mark.parametrize("a0", [0.5, 1e9])
def test_stab_loop_that_never_crosses_fails(a0):
    with pytest.raises(ValueError, match="cross"):
        stab_post.autozero_loop(*two_halves(poles(a0, 1e9)))


def test_stab_mismatched_ac_files_fail():
    ref, bias = two_halves(poles(1e4, 100, 5e6))
    with pytest.raises(ValueError):
        stab_post.autozero_loop(ref, bias[:-1])
    with pytest.raises(ValueError):
        stab_post.autozero_loop(ref, [[r[0] * 1.1] + r[1:] for r in bias])
    with pytest.raises(ValueError):
        stab_post.autozero_loop(ref, [r[:5] for r in bias])


CF_TRUE = 1.05e-12
F_POLE = 400e3 / math.tan(math.radians(30))                   # 60 degrees at 400 kHz


def integrating_loop():
    """A loop with a dominant pole at 10 Hz and one at 693 kHz, scaled to cross unity exactly
    at 400 kHz (a tone) with a 60 degree margin."""
    shape = poles(1.0, 10.0, F_POLE)
    return poles(1 / abs(shape(400e3)), 10.0, F_POLE)


def tone_rows(loop, sign=1.0):
    """V(OUT) on a 10 ns grid for the deck's tones: OUT = -(1/(j w Cf)) T/(1 + T) I(IN), on a
    slow ramp from the offset current."""
    t = np.arange(40e-6, 160e-6, 10e-9)
    v = 0.9 + 1e-3 * (t - 50e-6) / 100e-6
    for f, amp in zip(stab_post.TONES_HZ, stab_post.TONE_AMP_A):
        w = 2 * math.pi * f
        closed = loop(f) / (1 + loop(f))
        current = sign * amp * cmath.exp(-1j * w * stab_post.TONE_START_S) * (-1j)
        v = v + np.real(-closed / (1j * w * CF_TRUE) * current * np.exp(1j * w * t))
    return np.column_stack([t, v]).tolist()


def test_stab_integrating_loop_known_margin():
    (fc, pm), cf = stab_post.integrate_loop(tone_rows(integrating_loop()))
    assert fc == approx(400e3, rel=2e-3)
    assert pm == approx(60.0, abs=0.3)
    assert cf == approx(CF_TRUE, rel=3e-3)


def test_stab_integrating_loop_with_swapped_current_fails():
    with pytest.raises(ValueError, match="lowest tone"):
        stab_post.integrate_loop(tone_rows(integrating_loop(), sign=-1.0))


def test_stab_tone_window_too_short_fails():
    rows = [r for r in tone_rows(integrating_loop()) if r[0] < 52e-6]
    with pytest.raises(ValueError, match="too few"):
        stab_post.integrate_loop(rows)


def write_stab(folder, ref, bias, tones):
    for name, data in (("stab_ac_ref.txt", ref), ("stab_ac_bias.txt", bias), ("stab_tones.txt", tones)):
        np.savetxt(folder / name, np.asarray(data))


def test_stab_main_reports_and_fails_on_missing_or_garbled_files(tmp_path):
    corners = (100, 5e5)
    ref, bias = two_halves(poles(1e4, *corners))
    write_stab(tmp_path, ref, bias, tone_rows(integrating_loop()))
    fig = dict(line.split(" = ") for line in stab_post.report(tmp_path))
    assert list(fig) == ["cf_loop_pf", "f_az_hz", "pm_az_deg", "f_int_hz", "pm_int_deg"]
    assert float(fig["pm_az_deg"]) == approx(exact_crossing(poles(1e4, *corners), corners)[1], abs=0.1)
    assert float(fig["pm_int_deg"]) == approx(60.0, abs=0.3)
    assert float(fig["cf_loop_pf"]) == approx(1.05, abs=0.004)

    (tmp_path / "stab_ac_bias.txt").write_text("")
    with pytest.raises(ValueError, match="empty"):
        stab_post.report(tmp_path)
    (tmp_path / "stab_ac_bias.txt").write_text("1e3 0.1 0.2 1e3 nope 0.3\n")
    with pytest.raises(ValueError):
        stab_post.report(tmp_path)
    (tmp_path / "stab_ac_bias.txt").unlink()
    with pytest.raises(OSError):
        stab_post.report(tmp_path)
    assert run_script("benches/stab_post.py", tmp_path).returncode != 0


# ---- startup_post ----

T_REL = 15e-6


def startup_log(first_edge, sign, wrong_before=0):
    """Latches after the release: wrong-sign ones first, then the right one on first_edge."""
    edges = [first_edge - 300 * (k + 1) for k in range(wrong_before)][::-1] + [first_edge]
    signs = [1 - sign] * wrong_before + [sign]
    return "\n".join(channel(T_REL, edges, signs)) + "\n"


def startup_report(log_p, log_n):
    return dict(line.split(" = ")
                for line in startup_post.report((CASES / "startup_run.sp").read_text(), log_p, log_n))


def first_edge_us(edge):
    return (edge + 2) * host.T_CLK * 1e6


@pytest.mark.parametrize("edge_p, edge_n", [(1200, 1300), (1300, 1200)])
def test_startup_worse_channel_in_both_orders(edge_p, edge_n):
    fig = startup_report(startup_log(edge_p, 1), startup_log(edge_n, 0))
    assert float(fig["first_pulse_p_us"]) == approx(first_edge_us(edge_p), abs=1e-3)
    assert float(fig["first_pulse_n_us"]) == approx(first_edge_us(edge_n), abs=1e-3)
    assert float(fig["first_pulse_us"]) == approx(first_edge_us(1300), abs=1e-3)
    assert int(fig["wrong_sign_first"]) == 0


def test_startup_skips_wrong_sign_pulses():
    fig = startup_report(startup_log(1200, 1), startup_log(1500, 0, wrong_before=2))
    assert float(fig["first_pulse_n_us"]) == approx(first_edge_us(1500), abs=1e-3)
    assert int(fig["wrong_sign_first"]) == 2


def test_startup_ignores_pulses_before_the_release():
    early = channel(T_REL - 10e-6, [10], [0])
    fig = startup_report(startup_log(1200, 1), early[0] + "\n" + startup_log(1250, 0))
    assert float(fig["first_pulse_n_us"]) == approx(first_edge_us(1250), abs=1e-3)
    assert int(fig["wrong_sign_first"]) == 0


def test_startup_without_a_right_sign_pulse_fails():
    with pytest.raises(ValueError, match="no pulse of sign 0"):
        startup_report(startup_log(1200, 1), startup_log(1250, 1))


@pytest.mark.parametrize("case", ["pulses_unparsed.txt", "pulses_out_of_range.txt"])
def test_startup_garbled_log_fails(case):
    with pytest.raises(ValueError):
        startup_report(startup_log(1200, 1), (CASES / case).read_text())


def test_startup_missing_release_or_file_fails(tmp_path):
    with pytest.raises(ValueError, match="trel"):
        startup_post.report(".param tend=90u\n", startup_log(1200, 1), startup_log(1250, 0))
    shutil.copy(CASES / "startup_run.sp", tmp_path / "run.sp")
    (tmp_path / "pulses_a.txt").write_text(startup_log(1200, 1))
    (tmp_path / "pulses_b.txt").write_text(startup_log(1250, 0))
    done = run_script("benches/startup_post.py", tmp_path)
    assert done.returncode == 0 and "first_pulse_us = " in done.stdout
    (tmp_path / "pulses_b.txt").unlink()
    assert run_script("benches/startup_post.py", tmp_path).returncode != 0


# ---- noise bench sums ----

F_GRID = np.logspace(0, 9, 361)                              # dec 40, 1 Hz to 1 GHz
S_WHITE = 1e-14                                              # (100 nV/rtHz)^2
KT = noise_bench.K_B * 300.15
T = noise_bench.T_READ


@pytest.mark.parametrize("f_c", [180e3, 45e3, 100.0])
def test_noise_ramp_term_of_a_white_spectrum(f_c):
    # int_0^inf S (2 pi f C)^2 sinc^2(pi f T) / (1 + (f/f_c)^2) df = S C^2 pi f_c (1 - e^(-2 pi f_c T)) / T^2.
    # At 100 Hz the exact sinc^2 below 20/T carries most of it, above 10 kHz its mean does.
    c_in = 22.5e-12
    want = c_in * math.sqrt(math.pi * S_WHITE * f_c * (1 - math.exp(-2 * math.pi * f_c * T))) / T
    got = noise_bench.ramp_term(F_GRID, np.full_like(F_GRID, S_WHITE), c_in, f_c)
    assert got == approx(want, rel=5e-3)


def test_noise_terms_known_answers():
    c_in, f_c, v_n = 22.5e-12, 180e3, 60e-6
    flat = np.full_like(F_GRID, S_WHITE)
    terms = noise_bench.noise_terms(KT, c_in, F_GRID, 4 * flat, flat, f_c, v_n)
    assert list(terms) == ["r1g", "in_reset", "az", "ramp", "cmp", "quant"]
    assert terms["r1g"] == approx(52.56e-15, rel=1e-3)
    # the reset sample through the sensor's 20 pF alone, not C_IN
    assert terms["in_reset"] == approx(math.sqrt(KT * 20e-12) / T, rel=1e-12)
    # white from 1/T to 1 GHz: v_az = sqrt(S x 1 GHz), from the first spectrum only
    assert terms["az"] == approx(c_in * math.sqrt(4 * S_WHITE * 1e9) / T, rel=1e-3)
    assert terms["ramp"] == approx(noise_bench.ramp_term(F_GRID, flat, c_in, f_c), rel=1e-12)
    assert terms["cmp"] == approx(1e-12 * math.sqrt(2) * v_n / T, rel=1e-12)
    # 100 pA x 31.25 ns / (sqrt 6 x 3 ms) = 0.425 fA at 32 MHz
    assert terms["quant"] == approx(0.4253e-15, rel=1e-3)
    assert noise_bench.rss(terms) == approx(
        math.sqrt(sum(v * v for v in terms.values())), rel=1e-12)
    assert noise_bench.rss({"a": 3.0, "b": 4.0}) == 5.0


def test_noise_capacitance_and_corner():
    # 20 pF + 1 pF + (125 pF in series with 1 pF) + 30 fF
    assert noise_bench.input_capacitance(1e-12) == approx(21.03e-12 + 125 / 126 * 1e-12, rel=1e-12)
    # 500 uS x 1 pF / (2 pi x 12.4 pF x 22.5 pF)
    assert noise_bench.loop_corner(500e-6, 22.5e-12) == approx(285.23e3, rel=1e-4)


def test_noise_ramp_counts_only_the_devices_of_integrate():
    flat = np.full_like(F_GRID, S_WHITE)
    groups = {"input device": flat, "load": 2 * flat, "S_az": 100 * flat, "S_rin": 100 * flat,
              "reference": 100 * flat, "bias": 3 * flat}
    assert np.allclose(noise_bench.ramp_spectrum(groups), 6 * flat)
    with pytest.raises(RuntimeError, match="input device"):
        noise_bench.ramp_spectrum({"load": flat})


INTEG = {"xm1": (["d1", "x", "vss", "vss"], "n"), "x7": (["vss", "x", "d1", "vss"], "n"),
         "xm2": (["out", "vcn", "d1", "vss"], "n"), "xm3": (["out", "vcp", "d4", "vdd"], "p"),
         "xm4": (["d4", "vbpf", "vdd", "vdd"], "p"), "xbs": (["vbpf", "stt", "vbp", "vbpf"], "n"),
         "xsa1": (["x", "azt", "m", "vtr"], "n"), "xza1": (["out", "azt", "oz", "vss"], "n"),
         "xri1": (["in", "rst", "vref", "vref"], "n"), "xfb1": (["f", "int", "out", "vss"], "n"),
         "xda1": (["azb", "phi_az", "vss", "vss"], "n")}


@pytest.mark.parametrize("name, group", [
    ("m.xafe.xint.xm1.msky130_fd_pr__nfet_01v8", "input device"),
    ("m.xafe.xint.x7.msky130_fd_pr__nfet_01v8", "input device"),
    ("m.xafe.xint.xm2.msky130_fd_pr__nfet_01v8", "cascodes"),
    ("m.xafe.xint.xm3.msky130_fd_pr__pfet_01v8", "cascodes"),
    ("m.xafe.xint.xm4.msky130_fd_pr__pfet_01v8", "load"),
    ("m.xafe.xint.xbs.msky130_fd_pr__nfet_01v8", "load sample switch"),
    ("m.xafe.xint.xsa1.msky130_fd_pr__nfet_01v8", "S_az"),
    ("m.xafe.xint.xza1.msky130_fd_pr__nfet_01v8", "S_azc"),
    ("m.xafe.xint.xri1.msky130_fd_pr__nfet_01v8", "S_rin"),
    ("m.xafe.xint.xfb1.msky130_fd_pr__nfet_01v8", "S_rf and S_fb"),
    ("m.xafe.xint.xda1.msky130_fd_pr__nfet_01v8", "phase drivers"),
    ("m.xafe.xbias.xmn0.msky130_fd_pr__nfet_01v8", "bias"),
    ("m.xafe.xcl.xm1.msky130_fd_pr__pfet_01v8_lvt", "comparators"),
    ("rref", "reference"),
])
def test_noise_device_groups(name, group):
    assert noise_bench.device_group(name, INTEG) == group


def test_noise_unknown_device_fails():
    with pytest.raises(RuntimeError):
        noise_bench.device_group("m.xafe.xint.x99.msky130_fd_pr__nfet_01v8", INTEG)
    with pytest.raises(RuntimeError):
        noise_bench.device_group("m.xother.xm1.msky130_fd_pr__nfet_01v8", INTEG)


def test_noise_difference_cancels_what_x_and_in_share(tmp_path):
    # tests/cases/noise_difference.sp: R1 moves IN and X alike, R2 charges C2 between them.
    # V(X) - V(IN) holds only R2's kT/C2 (1 nF: 2.03 uV at 300 K); V(X) alone both.
    body = (ROOT / "tests" / "cases" / "noise_difference.sp").read_text()
    f, total, devices = noise_bench.noise_run(tmp_path, "diff", body, "x", "in", "vsrc", cells=False)
    kt_c = noise_bench.K_B * 300.15 / 1e-9
    assert set(devices) >= {"r1", "r2"}
    assert noise_bench.band(f, devices["r2"], 1, 1e9) == approx(kt_c, rel=0.02)
    assert noise_bench.band(f, devices["r1"], 1, 1e9) < 1e-6 * kt_c
    assert noise_bench.band(f, total, 1, 1e9) == approx(kt_c, rel=0.02)
    f, total, devices = noise_bench.noise_run(tmp_path, "alone", body, "x", "", "vsrc", cells=False)
    assert noise_bench.band(f, devices["r1"], 1, 1e9) == approx(kt_c, rel=0.02)
    assert noise_bench.band(f, total, 1, 1e9) == approx(2 * kt_c, rel=0.02)


def test_noise_raw_file_garbled_fails(tmp_path):
    bad = tmp_path / "bad.raw"
    bad.write_text("Title: x\nNo. Variables: 2\nNo. Points: 60\nVariables:\n 0 frequency f\n")
    with pytest.raises(RuntimeError):
        noise_bench.read_ascii_raw(bad)


@pytest.mark.parametrize("order", [0, 1])
def test_noise_worse_comparator_in_both_orders(order):
    # the first has the larger input noise, the second the larger total
    lo, hi = (60e-6, 18e-6, 1000.0), (40e-6, 50e-6, 800.0)
    pair = [lo, hi] if order == 0 else [hi, lo]
    assert noise_bench.worst_comparator(pair) == hi


def test_noise_comparator_known_answer():
    gain = np.array([[1.0, 600.0, 800.0]] + [[f, 1.0, 0.0] for f in F_GRID[1:60]])
    out = np.column_stack([F_GRID, np.full_like(F_GRID, math.sqrt(4e-10))])
    thr = np.column_stack([F_GRID, np.full_like(F_GRID, math.sqrt(1e-18))])
    v_cmp, v_thr, a0 = noise_bench.comparator_noise(gain, out, thr)
    assert a0 == approx(1000.0)
    assert v_cmp == approx(math.sqrt(4e-10 * 1e9) / 1000, rel=1e-3)
    assert v_thr == approx(math.sqrt(1e-18 * 1e9), rel=1e-3)


def test_noise_report_names_and_values():
    cmp_lo, cmp_hi = (60e-6, 18e-6, 1000.0), (40e-6, 10e-6, 900.0)
    flat = np.full_like(F_GRID, S_WHITE)
    groups = {"input device": flat, "S_az": flat}
    lines = noise_bench.report(KT, 500e-6, 1e-12, F_GRID, 2 * flat, groups, [cmp_lo, cmp_hi],
                               {"xmn0": 0.5 * flat})
    fig = dict(line.split(" = ") for line in lines)
    assert list(fig) == ["c_in_pf", "gm_in_us", "f_c_khz", "v_az_uv", "en_1khz_nv", "v_cmp_uv",
                         "v_thr_uv", "share_s_az_az_fa", "share_s_az_ramp_fa",
                         "share_input_device_az_fa", "share_input_device_ramp_fa", "share_bias_xmn0_az_fa",
                         "share_bias_xmn0_ramp_fa", "r1g_fa", "in_reset_fa", "az_fa", "ramp_fa",
                         "cmp_fa", "quant_fa", "irms_fa"]
    assert fig["v_cmp_uv"] == "60.00" and fig["v_thr_uv"] == "18.00"
    # the ramp's spectrum leaves S_az out: 100 nV/rtHz
    assert fig["en_1khz_nv"] == "100.00"
    assert fig["share_s_az_ramp_fa"] == "0.00"
    assert float(fig["ramp_fa"]) == approx(float(fig["share_input_device_ramp_fa"]), abs=0.02)
    assert float(fig["az_fa"]) ** 2 == approx(
        float(fig["share_input_device_az_fa"]) ** 2 + float(fig["share_s_az_az_fa"]) ** 2, rel=1e-3)
    assert fig["quant_fa"] == "0.43"
    parts = [float(fig[k]) for k in ("r1g_fa", "in_reset_fa", "az_fa", "ramp_fa", "cmp_fa", "quant_fa")]
    assert float(fig["irms_fa"]) == approx(math.sqrt(sum(p * p for p in parts)), abs=0.02)


def test_noise_garbled_inputs_fail(tmp_path):
    with pytest.raises(RuntimeError, match="'gm ='"):
        noise_bench.value("cgg = 1e-12\n", "gm")
    with pytest.raises(ValueError):
        noise_bench.value("gm = n/a\n", "gm")
    assert noise_bench.value("x\ngm = 5.1e-04\n", "gm") == 5.1e-4
    short = tmp_path / "short.txt"
    np.savetxt(short, np.column_stack([F_GRID[:20], F_GRID[:20]]))
    with pytest.raises(RuntimeError, match="no spectrum"):
        noise_bench.spectrum(short)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1 2\nthree 4\n")
    with pytest.raises(ValueError):
        noise_bench.spectrum(garbled)
    with pytest.raises(OSError):
        noise_bench.spectrum(tmp_path / "missing.txt")
