"""trim bench (command): the production trim on transistors, then readings at the corner.

As the production tester does it (host/litint_host.py holds the maths), on the corner's process:
  at 27 C and 1.8 V
    1. one period at +5 nA and at -5 nA with both tap codes at 16: the effective swings
    2. the offset current from the clock-stopped slope of OUT after one reset (DR-9: a zero-input
       period, 0.3 s or more, is not simulated; the count the tester would store comes from it)
    3. each polarity's code chosen nearest 0.300 V; one period at +5 nA and -5 nA at those codes
    4. I_0, G+ and G- solved so that the host formula reads +5 nA, -5 nA and 0 exactly
  at the corner's supply and temperature, with the codes and constants stored
    5. one period each at +1 nA, -1 nA, +10 nA, -10 nA: the reading errors
Each period is the clocks between two latches of the co-simulated sequencer (rtl/litint_seq.sv in
d_cosim), after a reset, in the whole circuit (litint_afe on transistors). Runs that do not depend
on each other go side by side, one ngspice thread each. Prints the chosen codes, the constants, the
four errors (gain_err_*_pct), gain_mismatch_pct (positive minus negative, the larger of 1 nA and
10 nA) and gain_err_max_pct. Exits non-zero when a run fails or a period is missing.
"""
from __future__ import annotations

import concurrent.futures as cf
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from host import litint_host as host  # noqa: E402
from conv_post import read_pulses  # noqa: E402

T_RESET = 3e-6           # RST_N low at each segment's start


def bits(code: int) -> list[str]:
    return ["one" if code >> k & 1 else "0" for k in range(5)]


BOOST_BELOW = 2e-9      # segments below this current start at ten times it


def channel_deck(name: str, segments, code_p: int, code_n: int, at_trim: bool) -> str:
    """A whole-channel deck: segments of (current A, length s), each starting with RST_N low.

    Below BOOST_BELOW the sensor gives ten times the current until the segment's first VALID (a
    bench flip-flop, cleared by RST_N): the first ramp is short, and the period from the first
    latch to the second is a whole period at the segment's current."""
    t, cur, bst, rst = 0.0, [], [], []
    for i_in, length in segments:
        boost = 1 if abs(i_in) < BOOST_BELOW else 0
        cur += [f"{t:.9g} {i_in * 1e9:.6g}", f"{t + length - 2e-9:.9g} {i_in * 1e9:.6g}"]
        bst += [f"{t:.9g} {boost}", f"{t + length - 2e-9:.9g} {boost}"]
        rst += [f"{t:.9g} 0", f"{t + T_RESET:.9g} 0", f"{t + T_RESET + 2e-9:.9g} {{vdd}}",
                f"{t + length - 2e-9:.9g} {{vdd}}"]
        t += length
    over = "\n.temp 27\n.param vdd=1.8" if at_trim else ""
    return f"""* litint trim bench: {name}
.include {os.environ['SIGNOFF_HEADER']}{over}
.include {os.environ['SIGNOFF_NETLIST']}
.include {ROOT}/spice/litint_afe.spice
.param tclk=125n
Vdd vdd 0 {{vdd}}
Vrefs vrefs 0 0.9
Rref vrefs vref 20
Vrhs vrhs 0 1.35
Rrh vrhs vrh 100
Ib vdd ibias 1u
* sensor current in nA, times ten until the first VALID in a boosted segment
Vseg nseg 0 pwl({' '.join(cur)})
Vbst nbst 0 pwl({' '.join(bst)})
Bsen vref in I = 1e-9 * v(nseg) * ((v(nbst) > 0.5 && v(first) < 0.5 * v(vdd)) ? 10 : 1)
Cdet in vref 20p
Rdet in vref 1G
Vclk clk_s 0 sin({{vdd/2}} {{vdd/2}} {{1/tclk}} 0 0 -90)
Rclk clk_s clk 1k
Cclk clk 0 50f
Vrst rst_s 0 pwl({' '.join(rst)})
Rrst rst_s rst_n 1k
Crst rst_n 0 50f
Vone one_s 0 {{vdd}}
Rone one_s one 1k
Xafe vdd 0 in vref vrh ibias paz prst pint {' '.join(bits(code_p))} {' '.join(bits(code_n))} chi clo litint_afe
.model abridge adc_bridge(in_low = {{vdd/2}} in_high = {{vdd/2}} rise_delay = 1n fall_delay = 1n)
aadc [clk chi clo rst_n] [clk_d chi_d clo_d rst_n_d] abridge
.model seq d_cosim simulation = "ivlng" delay = 1n
+ sim_args = [ "{ROOT}/build/rtl/litint_seq_cosim.vvp" ]
acosim [rst_n_d clo_d chi_d clk_d] [ovf_d valid_d sign_d pint_d prst_d paz_d] seq
.model dbridge dac_bridge(out_low = 0 out_high = {{vdd}} out_undef = {{vdd/2}} t_rise = 2n t_fall = 2n)
adac [paz_d prst_d pint_d first_d] [paz_s prst_s pint_s first] dbridge
.model dinv d_inverter
.model dpu d_pullup
.model dff d_dff
ainv rst_n_d rstb_d dinv
apu one_d dpu
aff one_d valid_d NULL rstb_d first_d NULL dff
Raz paz_s paz 1k
Rrs prst_s prst 1k
Rin pint_s pint 1k
Cchi chi 0 10f
Cclo clo 0 10f
.option klu
.control
save vdd xafe.out
tran 50n {t:.9g}
.endc
.end
""", [(sum(s[1] for s in segments[:k]), sum(s[1] for s in segments[:k + 1]), s[0])
      for k, s in enumerate(segments)]


def offset_deck(code: int) -> str:
    b = " ".join(bits(code))
    return f"""* litint trim bench: offset at 27 C, 1.8 V (clock stopped, one reset from PWL)
.include {os.environ['SIGNOFF_HEADER']}
.temp 27
.param vdd=1.8
.include {os.environ['SIGNOFF_NETLIST']}
.include {ROOT}/spice/litint_afe.spice
Vdd vdd 0 {{vdd}}
Vrefs vrefs 0 0.9
Rref vrefs vref 20
Vrhs vrhs 0 1.35
Rrh vrhs vrh 100
Ib vdd ibias 1u
Cdet in vref 20p
Rdet in vref 1G
Vaz paz_s 0 pwl(0 {{vdd}} 2.5u {{vdd}} 2.502u 0)
Vrs prst_s 0 pwl(0 {{vdd}} 4.625u {{vdd}} 4.627u 0)
Vin pint_s 0 pwl(0 0 2.625u 0 2.627u {{vdd}})
Raz paz_s paz 1k
Rrs prst_s prst 1k
Rin pint_s pint 1k
Vone one_s 0 {{vdd}}
Rone one_s one 1k
Xafe vdd 0 in vref vrh ibias paz prst pint {b} {b} chi clo litint_afe
Cchi chi 0 10f
Cclo clo 0 10f
.control
tran 1u 5.2m
meas tran v1 find v(xafe.out) at=0.1m
meas tran v2 find v(xafe.out) at=5.1m
let r_ioff = -1e-12*(v2 - v1)/5e-3
echo "ioff = $&r_ioff"
.endc
.end
"""


def ngspice(folder: Path, name: str, text: str) -> str:
    sub = folder / name
    sub.mkdir(parents=True, exist_ok=True)
    (sub / "run.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=sub, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (sub / "run.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?m)^Error|error:", log):
        raise RuntimeError(f"ngspice failed in {sub}")
    return log


def periods(folder: Path, name: str, text: str, windows) -> list[int]:
    """Run a channel deck; for each segment, the first full period of right-sign pulses."""
    ngspice(folder, name, text)
    pulses = read_pulses((folder / name / "litint_pulses.txt").read_text())
    out = []
    for t0, t1, i_in in windows:
        sign = 1 if i_in > 0 else 0
        good = [p for p in pulses if t0 <= p[0] < t1 and p[3] == sign and not p[4]]
        if len(good) < 2:
            raise RuntimeError(f"{name}: {len(good)} right-sign pulses at {i_in:g} A, two needed")
        out.append(host.period_clocks(good[1][1], good[0][1], good[1][2]))
    return out


def seg_len(i_in: float) -> float:
    """Two ramps and a reset, with 20 % margin for Cf and swing at the corners (the first ramp at
    ten times the current in a boosted segment)."""
    first = abs(i_in) * (10 if abs(i_in) < BOOST_BELOW else 1)
    ramps = host.K_NOM / first + host.K_NOM / abs(i_in) + 2 * host.T_DEAD_NOM
    return T_RESET + 1.2 * ramps + 10e-6


def pair(folder, name, i_in, code_p, code_n, at_trim):
    segs = [(i_in, seg_len(i_in)), (-i_in, seg_len(i_in))]
    text, windows = channel_deck(name, segs, code_p, code_n, at_trim)
    return periods(folder, name, text, windows)


def main() -> int:
    folder = Path(os.environ["SIGNOFF_DIR"])
    i_trim = 5e-9
    with cf.ThreadPoolExecutor(max_workers=3) as pool:
        first = pool.submit(pair, folder, "trim_code16", i_trim, 16, 16, True)
        off = pool.submit(ngspice, folder, "trim_offset", offset_deck(16))
        n_p16, n_n16 = first.result()
        m = re.search(r"(?m)^ioff = (\S+)", off.result())
        if not m:
            raise RuntimeError("the offset run printed no 'ioff ='")
        i_off = float(m.group(1))
    # 1. and 3.: the codes nearest 0.300 V
    v_p16 = host.effective_swing(i_trim + i_off, n_p16)
    v_n16 = host.effective_swing(-i_trim + i_off, n_n16)
    code_p = host.choose_code(v_p16, 16)
    code_n = host.choose_code(v_n16, 16)
    n_p, n_n = pair(folder, "trim_codes", i_trim, code_p, code_n, True)
    # 2. and 4.: the zero-input count and the constants
    sign_0 = 1 if i_off > 0 else 0
    n_s = n_p if sign_0 else n_n
    q_ramp = abs((i_trim if sign_0 else -i_trim) + i_off) * (n_s * host.T_CLK - host.T_DEAD_NOM)
    n_0 = host.zero_count(i_off, q_ramp)
    trim = host.solve_trim(i_trim, n_p, n_n, n_0, sign_0, code_p, code_n)
    # 5.: readings at the corner
    with cf.ThreadPoolExecutor(max_workers=3) as pool:
        r10 = pool.submit(pair, folder, "read_10n", 10e-9, code_p, code_n, False)
        rp1 = pool.submit(periods, folder, "read_p1n",
                          *channel_deck("read_p1n", [(1e-9, seg_len(1e-9))], code_p, code_n, False))
        rn1 = pool.submit(periods, folder, "read_n1n",
                          *channel_deck("read_n1n", [(-1e-9, seg_len(1e-9))], code_p, code_n, False))
        (n_p10, n_n10), (n_p1,), (n_n1,) = r10.result(), rp1.result(), rn1.result()
    err = {
        "p1n": (trim.reading(n_p1, 1) - 1e-9) / 1e-9 * 100,
        "n1n": (-trim.reading(n_n1, 0) - 1e-9) / 1e-9 * 100,
        "p10n": (trim.reading(n_p10, 1) - 10e-9) / 10e-9 * 100,
        "n10n": (-trim.reading(n_n10, 0) - 10e-9) / 10e-9 * 100,
    }
    mism = max((err["p1n"] - err["n1n"], err["p10n"] - err["n10n"]), key=abs)
    print(f"ioff_trim_pa = {i_off * 1e12:.3f}")
    print(f"swing_p16_mv = {v_p16 * 1e3:.2f}")
    print(f"swing_n16_mv = {v_n16 * 1e3:.2f}")
    print(f"code_p = {code_p}")
    print(f"code_n = {code_n}")
    print(f"g_p = {trim.g_p:.5f}")
    print(f"g_n = {trim.g_n:.5f}")
    print(f"i0_pa = {trim.i_0 * 1e12:.3f}")
    print(f"zero_count = {n_0}")
    for k, v in err.items():
        print(f"gain_err_{k}_pct = {v:.4f}")
    print(f"gain_mismatch_pct = {mism:.4f}")
    print(f"gain_err_max_pct = {max(abs(v) for v in err.values()):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError, KeyError) as err:
        print(f"trim bench: {err}", file=sys.stderr)
        sys.exit(1)
