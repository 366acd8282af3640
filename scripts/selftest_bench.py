"""selftest bench (command): the TEST readings at the corner against the same part's at 27 C, 1.8 V.

litint_afe on transistors with TEST 01 (into IN) in one transient and TEST 10 (out of IN) in
another, no sensor current, trim codes 16 (both copies in one transient cost 3.6 times one). The
phases come from PWL sources (2 ns edges through 1 kOhm) as in the offset deck: a reset from rest,
then the ramp. The pump's three phases follow the sequencer's timing from the ramp's start
(PHI_RST falling): PUMP_REF low from clock 7 to 15, PUMP_IN high from 8 to 14, PUMP_A at its dump
level from 9 to 16, every 16 clocks. They are smooth B-sources: through the co-simulated
sequencer a TEST ramp cost five times the CPU of a sensor's, each pump edge being a digital
event, and PWL pulses still cost 2.5 times the smooth edges, each corner a breakpoint. Each
reading is the host's raw reading of the period the sequencer would latch: the ramp from PHI_RST
falling to the comparator's edge, plus the reset's 456 clocks and the synchroniser's 2.5 on
average, less t_d,nom. No trim: the gains cancel in the ratio.

One pair of transients runs at 27 C and 1.8 V and one at the corner's supply and temperature, two
at a time; at a corner whose own are 27 C and 1.8 V (tt) the one pair serves as both, so its
figures are 0 by definition. Prints each reading in nA, selftest_err_p_pct and
selftest_err_n_pct (the corner's reading against the one at 27 C, 1.8 V, in % of it) and
packets_p / packets_n (pump periods in the ramp). Exits non-zero when a run fails or a comparator
does not fire.
"""
from __future__ import annotations

import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import channel  # noqa: E402
from channel import ROOT, host  # noqa: E402

T_STOP = 150e-6          # no TEST ramp lasts this long: it stops once both comparators fired


def window(start: int, width: int) -> str:
    """1 for `width` clocks from clock `start` of every pump period after the ramp's start, else
    0, with edges of about 2 ns as a tanh of a cosine: smooth, so ngspice takes no breakpoint."""
    period = host.seq.N_PUMP * host.T_CLK
    centre = (start + width / 2) * host.T_CLK
    level = math.cos(math.pi * width / host.seq.N_PUMP)
    return (f"(time > t_rst_az ? 1 : 0) * 0.5 * (1 + tanh(150 * (cos(2 * pi * (time - t_rst_az - "
            f"{centre:.6g}) / {period:.6g}) - {level:.6g})))")


def pump(mode: int) -> str:
    """The pump's phases on the sequencer's timing: 1 is TEST 01, 2 is TEST 10."""
    dump = window(9, 7)
    a = f"v(vdd) * {dump}" if mode == 1 else f"v(vdd) * (1 - {dump})"
    return f"""Bpr pr_s 0 V = v(vdd) * (1 - {window(7, 8)})
Bpi pi_s 0 V = v(vdd) * {window(8, 6)}
Bpa pa_s 0 V = {a}
Rpr pr_s pr 1k
Rpi pi_s pi 1k
Rpa pa_s pa 1k"""


def deck(title: str, mode: int, temp=None, vdd=None) -> str:
    """One copy with TEST 01 (mode 1) or 10 (mode 2); it stops once the comparator has fired."""
    over = ""
    if temp is not None:
        over += f"\n.temp {temp:g}"
    if vdd is not None:
        over += f"\n.param vdd={vdd:g}"
    cmp = "clo" if mode == 1 else "chi"
    return f"""* litint selftest bench: TEST {'01' if mode == 1 else '10'}, {title}
.include {os.environ['SIGNOFF_HEADER']}{over}
.include {os.environ['SIGNOFF_NETLIST']}
.include {ROOT}/spice/litint_afe.spice
.include {ROOT}/benches/reset_table.inc
.option klu
.param pi = 3.14159265358979
Vdd vdd 0 {{vdd}}
Vrefs vrefs 0 0.9
Rref vrefs vref 20
Vrhs vrhs 0 1.35
Rrh vrhs vrh 100
Ib vdd ibias 1u
* reset from rest as the offset deck runs it: autozero (SETTLE for its first t_sample), hold,
* preset, then the ramp from t_rst_az
Vaz paz_s 0 pwl(0 {{vdd}} {{t_az}} {{vdd}} {{t_az+2n}} 0)
Vrs prst_s 0 pwl(0 {{vdd}} {{t_rst_az}} {{vdd}} {{t_rst_az+2n}} 0)
Vin pint_s 0 pwl(0 0 {{t_az+t_hold}} 0 {{t_az+t_hold+2n}} {{vdd}})
Vset set_s 0 pwl(0 {{vdd}} {{t_sample}} {{vdd}} {{t_sample+2n}} 0)
Raz paz_s paz 1k
Rrs prst_s prst 1k
Rin pint_s pint 1k
Rset set_s settle 1k
Vone one_s 0 {{vdd}}
Rone one_s one 1k
{pump(mode)}
* the sensor dark: 20 pF || 1 GOhm
Cdet in vref 20p
Rdet in vref 1G
Xafe vdd 0 in vref vrh ibias paz prst pint settle 0 0 0 0 one 0 0 0 0 one chi clo 0 pi pr pa litint_afe
Cchi chi 0 10f
Cclo clo 0 10f
* the comparator once the ramp runs (cmp_lo is high in autozero)
Bfired fired 0 V = v(prst) < 0.9 ? v({cmp}) : 0
.control
save prst fired
stop when v(fired) > 0.9
tran 25n {T_STOP:.9g}
meas tran t_start when v(prst)=0.9 fall=1
meas tran t_cmp when v(fired)=0.9 rise=1
echo "t_start = $&t_start"
echo "t_cmp = $&t_cmp"
.endc
.end
"""


def run(folder: Path, name: str, text: str) -> dict[str, float]:
    """One deck in its own folder; the ramp's start and the comparator's edge (s)."""
    log = channel.ngspice(folder, name, text)
    times = {}
    for key in ("t_start", "t_cmp"):
        m = re.search(rf"(?m)^{key} = (\S+)", log)
        if not m:
            raise RuntimeError(f"{folder / name}: no '{key} =' line")
        times[key] = float(m.group(1))
    return times


def reading(times: dict[str, float], sign: int) -> tuple[float, float]:
    """The raw reading (A) and the ramp in pump periods."""
    extra = (host.RESET_CLOCKS + host.SYNC_CLOCKS_MEAN) * host.T_CLK - host.T_DEAD_NOM
    ramp = times["t_cmp"] - times["t_start"]
    if not ramp > 0:
        raise RuntimeError(f"the comparator fired before the ramp started: {times}")
    return (1 if sign else -1) * host.K_NOM / (ramp + extra), ramp / (host.seq.N_PUMP * host.T_CLK)


def pair(folder: Path, tag: str, title: str, **over) -> list[tuple[float, float]]:
    """TEST 01 and TEST 10, side by side: their readings and ramps."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(run, folder, f"{tag}_{name}", deck(title, mode, **over))
                for mode, name in ((1, "p"), (2, "n"))]
        times = [job.result() for job in jobs]
    return [reading(times[0], 1), reading(times[1], 0)]


def main() -> int:
    folder = Path(os.environ["SIGNOFF_DIR"])
    same_point = (float(os.environ["SIGNOFF_VDD"]) == 1.8 and float(os.environ["SIGNOFF_TEMP"]) == 27)
    r0 = pair(folder, "at_27c_1v8", "27 C, 1.8 V", temp=27, vdd=1.8)
    r1 = r0 if same_point else pair(folder, "at_corner", "the corner's supply and temperature")
    print(f"test0_p_na = {r0[0][0] * 1e9:.4f}")
    print(f"test0_n_na = {r0[1][0] * 1e9:.4f}")
    print(f"test_p_na = {r1[0][0] * 1e9:.4f}")
    print(f"test_n_na = {r1[1][0] * 1e9:.4f}")
    print(f"packets_p = {r1[0][1]:.2f}")
    print(f"packets_n = {r1[1][1]:.2f}")
    print(f"selftest_err_p_pct = {(r1[0][0] / r0[0][0] - 1) * 100:.4f}")
    print(f"selftest_err_n_pct = {(r1[1][0] / r0[1][0] - 1) * 100:.4f}")
    print(f"selftest_same_point = {int(same_point)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError, KeyError) as exc:
        print(f"selftest bench: {exc}", file=sys.stderr)
        sys.exit(1)
