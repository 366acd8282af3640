"""Whole-channel transients for the command benches: decks around benches/channel.inc, one ngspice
process at a time, and the periods that the co-simulated sequencer latched."""
from __future__ import annotations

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
BOOST_BELOW = 2e-9       # segments below this current start at ten times it
BOOST = 10               # a program's unread ramps run at ten times the next current
# RST_N's release to the first ramp's start (synchroniser, settle and a whole reset), with margin
T_START = (2 + host.seq.N_SETTLE + host.seq.N_AZ + host.seq.N_HOLD + host.seq.N_PRESET) * host.T_CLK + 10e-6


def bits(code: int) -> list[str]:
    """Trim code as the five tap pins, LSB first ("one" is the deck's high net)."""
    if not 0 <= code <= 31:
        raise ValueError(f"tap code {code} is not 0 to 31")
    return ["one" if code >> k & 1 else "0" for k in range(5)]


def segment_length(i_in: float, ramps: int = 2) -> float:
    """RST_N low, then `ramps` ramps and resets, with 20 % margin for Cf and swing at the corners."""
    first = abs(i_in) * (10 if abs(i_in) < BOOST_BELOW else 1)
    charge = host.K_NOM / first + (ramps - 1) * host.K_NOM / abs(i_in)
    return T_RESET + 1.2 * (charge + ramps * host.T_DEAD_NOM) + 10e-6


def tag(i_in: float) -> str:
    """A current as figures name it: +1 nA is p1n, -10 nA is n10n."""
    return ("p" if i_in > 0 else "n") + f"{abs(i_in) * 1e9:g}n"


def head(title: str, temp, vdd) -> str:
    """A channel deck's first lines: the corner's models and cells, litint_afe, the bench fixture
    and the co-simulated sequencer; temp and vdd override the corner's when given."""
    over = ""
    if temp is not None:
        over += f"\n.temp {temp:g}"
    if vdd is not None:
        over += f"\n.param vdd={vdd:g}"
    return f"""* litint channel run: {title}
.include {os.environ['SIGNOFF_HEADER']}{over}
.include {os.environ['SIGNOFF_NETLIST']}
.include {ROOT}/spice/litint_afe.spice
.include {ROOT}/benches/channel.inc
.model seq d_cosim simulation = "ivlng" delay = {{cosim_delay}}
+ sim_args = [ "{ROOT}/build/rtl/litint_seq_cosim.vvp" ]"""


def afe(code_p: int, code_n: int) -> str:
    """The channel's instance, with the tap codes on its pins."""
    return f"""* TP sets VTH_HI, the negative input's threshold, and TN sets VTH_LO, the positive input's
Xafe vdd 0 in vref vrh ibias paz prst pint settle {' '.join(bits(code_n))} {' '.join(bits(code_p))} chi clo pd pump_in pump_ref pump_a litint_afe"""


def deck(title: str, segments, code_p: int, code_n: int, *, temp=None, vdd=None,
         save: str = "vdd xafe.out", control: str = "") -> tuple[str, list]:
    """A deck of segments (current A, length s), each starting with RST_N low for T_RESET.
    code_p is the positive input's tap code (VTH_LO, pins TN), code_n the negative input's.

    Below BOOST_BELOW the sensor gives ten times the current until the segment's first VALID, so
    the first ramp is short and the period from the first latch to the second is a whole period at
    the segment's current. temp and vdd override the corner's (the trim runs at 27 C, 1.8 V);
    control lines run after the transient. Returns the deck and the windows (start, end,
    current) of the segments."""
    t, cur, bst, rst, windows = 0.0, [], [], [], []
    for i_in, length in segments:
        boost = 1 if abs(i_in) < BOOST_BELOW else 0
        end = t + length - 2e-9
        cur += [f"{t:.9g} {i_in * 1e9:.6g}", f"{end:.9g} {i_in * 1e9:.6g}"]
        bst += [f"{t:.9g} {boost}", f"{end:.9g} {boost}"]
        rst += [f"{t:.9g} 0", f"{t + T_RESET:.9g} 0", f"{t + T_RESET + 2e-9:.9g} {{vdd}}",
                f"{end:.9g} {{vdd}}"]
        windows.append((t, t + length, i_in))
        t += length
    text = f"""{head(title, temp, vdd)}
* sensor current in nA, times ten until the first VALID in a boosted segment
Vseg nseg 0 pwl({' '.join(cur)})
Vbst nbst 0 pwl({' '.join(bst)})
Bsen vref in I = 1e-9 * v(nseg) * ((v(nbst) > 0.5 && v(first) < 0.5 * v(vdd)) ? 10 : 1)
Vrst rst_n_s 0 pwl({' '.join(rst)})
Vpd pd 0 0
Vt0 test0 0 0
Vt1 test1 0 0
{afe(code_p, code_n)}
.option klu
.control
save {save}
tran 25n {t:.9g}
{control}
.endc
.end
"""
    return text, windows


def ngspice(folder: Path, name: str, text: str) -> str:
    """Runs one deck in its own folder; fails on a non-zero exit or any error line."""
    sub = folder / name
    sub.mkdir(parents=True, exist_ok=True)
    (sub / "run.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=sub, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (sub / "run.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?im)^\s*error|error:|time reversal", log):
        raise RuntimeError(f"ngspice failed in {sub} (see run.log)")
    return log


def first_period(pulses, window) -> int:
    """Clocks of the segment's first whole period: two adjacent latches in the window (start,
    end, current), both of the current's sign, the second without OVF."""
    t0, t1, i_in = window
    sign = 1 if i_in > 0 else 0
    inside = [p for p in pulses if t0 <= p[0] < t1]
    for a, b in zip(inside, inside[1:]):
        if a[3] == sign and b[3] == sign and not b[4]:
            return host.period_clocks(b[1], a[1], b[2])
    raise RuntimeError(f"no two adjacent right-sign latches at {i_in:g} A in {t0:g} to {t1:g} s")


def program(currents) -> tuple[list[float], list[int]]:
    """The sensor's current from one latch to the next, for a run that reads each of `currents`
    in one period: positive currents first, then negative, each group in the given order. The
    first ramp and the first ramp after the sign changes run at ten times the next current and
    are not read, so each period read follows a ramp of its own sign. Returns the program and,
    for each current in the given order, the index of its entry."""
    order = [k for k, i in enumerate(currents) if i > 0] + [k for k, i in enumerate(currents) if i < 0]
    if len(order) != len(currents):
        raise ValueError(f"a current of 0 A in {list(currents)!r} never ends its ramp")
    entries, where, last_sign = [], [0] * len(currents), 0
    for k in order:
        i_in = currents[k]
        if (i_in > 0) != (last_sign > 0) or not entries:
            entries.append(BOOST * i_in)
        last_sign = i_in
        where[k] = len(entries)
        entries.append(i_in)
    return entries, where


def program_deck(title: str, entries, code_p: int, code_n: int, *, temp=None, vdd=None,
                 save: str = "vdd xafe.out") -> str:
    """A deck whose sensor current is entries[0] from RST_N's release (after T_RESET) and
    entries[k] from the k-th VALID on. A shift register of flip-flops clocked by VALID counts the
    latches, and the run stops 200 ns after the latch that ends the last entry's ramp."""
    stages = len(entries)
    flops = ["* stage k of the shift register is high from the k-th VALID (stage 1 is `first`)"]
    for k in range(2, stages + 1):
        prev = "first_d" if k == 2 else f"q{k - 1}_d"
        flops.append(f"aq{k} {prev} valid_d NULL rstb_d q{k}_d NULL dff")
    analog = ["first"] + [f"q{k}" for k in range(2, stages + 1)]
    digital = ["first_d"] + [f"q{k}_d" for k in range(2, stages + 1)]
    flops.append(".model dlate d_buffer(rise_delay = 200n fall_delay = 1n)")
    flops.append(f"alate {digital[-1]} done_d dlate")
    flops.append(f"adacq [{' '.join(digital[1:] + ['done_d'])}] [{' '.join(analog[1:] + ['done'])}] dbridge")
    terms = [f"{entries[0] * 1e9:.6g}"]
    for k in range(1, stages):
        step = (entries[k] - entries[k - 1]) * 1e9
        terms.append(f"(v({analog[k - 1]}) > 0.5 * v(vdd) ? {step:.6g} : 0)")
    current = " + ".join(terms)
    t_stop = T_RESET + T_START + sum(1.2 * (host.K_NOM / abs(i) + host.T_DEAD_NOM) for i in entries)
    newline = "\n"
    return f"""{head(title, temp, vdd)}
{newline.join(flops)}
* sensor current in nA: the program's entries, each from its VALID on. It starts with RST_N's
* release: 10 nA or more into IN at the operating point, with every switch open, forward-biases
* IN's junctions, and ngspice then needs source stepping to find the point.
Bsen vref in I = 1e-9 * (v(rst_n) > 0.5 * v(vdd) ? {current} : 0)
Vrst rst_n_s 0 pwl(0 0 {T_RESET:.9g} 0 {T_RESET + 2e-9:.9g} {{vdd}})
Vpd pd 0 0
Vt0 test0 0 0
Vt1 test1 0 0
{afe(code_p, code_n)}
.option klu
.control
save {save} done
stop when v(done) > 0.5
tran 25n {t_stop:.9g}
.endc
.end
"""


def program_periods(pulses, entries) -> list[int]:
    """Clocks of each entry's period (None for entry 0): the latches in order, latch k ending the
    ramp of entries[k - 1] with its sign and without OVF."""
    if len(pulses) < len(entries):
        raise RuntimeError(f"{len(pulses)} latches for a program of {len(entries)} ramps")
    periods = [None]
    for k, i_in in enumerate(entries):
        sign = 1 if i_in > 0 else 0
        if pulses[k][3] != sign or pulses[k][4]:
            raise RuntimeError(f"latch {k + 1} has sign {pulses[k][3]} and OVF {pulses[k][4]} "
                               f"after a ramp at {i_in:g} A")
        if k:
            periods.append(host.period_clocks(pulses[k][1], pulses[k - 1][1], pulses[k][2]))
    return periods


def run_currents(folder: Path, name: str, currents, code_p: int, code_n: int,
                 **deck_args) -> list[int]:
    """One transient that reads each current in one whole period; the periods in clocks."""
    entries, where = program(list(currents))
    ngspice(folder, name, program_deck(name, entries, code_p, code_n, **deck_args))
    pulses = read_pulses((folder / name / "litint_pulses.txt").read_text())
    periods = program_periods(pulses, entries)
    return [periods[k] for k in where]
