"""noise bench (command): estimate of the noise of a one-period reading at 100 pA.

ngspice has no periodic noise analysis and its devices are silent in transient, so this is an
estimate from .noise and .op of the transistors (through $SIGNOFF_HEADER and $SIGNOFF_NETLIST),
term by term, with the kit's flicker and no credit for autozeroing. T is the 100 pA period,
Cf_nom 0.3 V / 100 pA = 3.0 ms.

  r1g      the sensor's 1 GOhm:                sqrt(4kT/R / 2T)
  in_reset IN's reset sample through 20 pF:    sqrt(kT 20 pF) / T
  az       the autozero sample:                C_IN v_az / T, v_az^2 = int_{1/T}^{1 GHz} S_XIN df,
           S_XIN the noise of V(X) - V(IN) (the charge left on Cs when S_az opens) with the phases
           held at autozero and SETTLE low
  ramp     the gain stage during the ramp:     sqrt(int S_X (2 pi f C_IN)^2 sinc^2(pi f T)
           / (1 + (f/f_c)^2) df), S_X the same spectrum from the devices that act in integrate
           (gain stage and bias; not the switches, the reference or the comparators), which below
           the autozero loop's bandwidth is the stage's input-referred noise; f_c = gm Cf /
           (2 pi C_L C_IN) the integrating loop's bandwidth, gm of the input device from .op
  cmp      comparator and threshold:           Cf sqrt(2) v_n / T, v_n^2 = the comparator's
           output noise from 1/T to 1 GHz over its DC gain squared (input held at its trip by a
           slow servo) plus the threshold line's noise; the worse comparator
  quant    the 32 MHz count:                   I T_clk / (sqrt(6) T)
C_IN = 20 pF + Cf + Cs in series with the input device's gate + 30 fF of wiring.

The load's gate (VBPF) is a sampled node: in .op only gmin and leakage set it (the .op alone put it
1.1 mV off at tt). A transient through one sample (SETTLE high, then low in autozero) gives its held
level, and the noise deck pins VBPF there through a noiseless 1 TOhm (a corner of 0.01 Hz on the
load's gate); the bench fails when the pinned .op sits more than 0.05 mV from the transient. Prints each term in fA, each device group's
share of the az and ramp terms, and irms_fa (rss). Exits non-zero when a simulation fails or
prints no data.
"""
from __future__ import annotations

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from host import litint_host as host  # noqa: E402

K_B = 1.380649e-23
I_READ = 100e-12
CF_NOM = 1e-12
T_READ = CF_NOM * 0.3 / I_READ          # 3.0 ms
T_CLK = host.T_CLK
C_SENSOR = 20e-12
C_RESET = 20e-12                        # the reset kT/C is referred through the sensor alone
R_SENSOR = 1e9
CS_NOM = 125e-12
CL_NOM = 12.4e-12
C_WIRE_IN = 30e-15
VBPF_TOLERANCE = 5e-5

# device groups that act during the ramp (the others are open switches, the reference's source
# impedance or the comparators, which have their own term)
RAMP_GROUPS = ("input device", "load", "cascodes", "load sample switch", "bias")


def run(folder: Path, name: str, body: str, cells: bool = True) -> str:
    """One ngspice deck in `folder`; with `cells`, the corner's header, the cells and litint_afe
    come first. Fails on a non-zero exit or an error line."""
    head = (f".include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n"
            f".include {ROOT}/spice/litint_afe.spice\n") if cells else ""
    deck = folder / f"{name}.sp"
    deck.write_text(f"* litint noise bench: {name}\n" + head + body + "\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or "Error" in log or "error:" in log.lower():
        raise RuntimeError(f"ngspice failed on {name}; see {folder / (name + '.log')}")
    return log


def value(log: str, key: str) -> float:
    for line in log.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() == key:
            return float(parts[1].split()[0])
    raise RuntimeError(f"no '{key} =' in the log")


def spectrum(path: Path, cols: int = 2) -> np.ndarray:
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[0] < 50:
        raise RuntimeError(f"{path.name} holds no spectrum")
    return data


def band(f, s, lo, hi):
    """int_lo^hi s df on a log grid (trapezoids in f)."""
    m = (f >= lo) & (f <= hi)
    return float(np.trapezoid(s[m], f[m]))


# ---- .noise with every device's own spectrum

SUB_PARTS = re.compile(r"(\.(1overf|id|ig[bds]|rb[a-z]{2}|r[dgs])|_(1overf|thermal))$")


def read_ascii_raw(path: Path) -> dict[str, np.ndarray]:
    """The vectors of an ngspice ascii raw file (one plot), real values only."""
    lines = path.read_text().splitlines()
    try:
        n_var = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        n_pt = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        at = lines.index("Variables:")
        names = [lines[at + 1 + k].split()[1] for k in range(n_var)]
        values = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError) as err:
        raise RuntimeError(f"{path.name} is not an ascii raw file") from err
    numbers = " ".join(lines[values:]).split()
    if len(numbers) != n_pt * (n_var + 1) or n_pt < 50:
        raise RuntimeError(f"{path.name}: {len(numbers)} numbers for {n_pt} points of {n_var} vectors")
    table = np.array(numbers, dtype=float).reshape(n_pt, n_var + 1)[:, 1:]
    return {name: table[:, k] for k, name in enumerate(names)}


def noise_run(folder: Path, name: str, body: str, plus: str, minus: str, source: str,
              cells: bool = True):
    """.noise of V(plus) - V(minus) from 1 Hz to 1 GHz. Returns f, the total density squared and
    each device's density squared (device totals only, without their sub-parts)."""
    out = f"v({plus}, {minus})" if minus else f"v({plus})"
    run(folder, name, body + f"""
.control
noise {out} {source} dec 40 1 1e9 1
setplot noise1
set filetype=ascii
write {name}.raw
.endc""", cells)
    vectors = read_ascii_raw(folder / f"{name}.raw")
    if "frequency" not in vectors or "onoise_spectrum" not in vectors:
        raise RuntimeError(f"{name}.raw has no frequency or onoise_spectrum")
    devices = {k[len("onoise"):].lstrip("._"): v ** 2 for k, v in vectors.items()
               if k.startswith("onoise") and k != "onoise_spectrum" and not SUB_PARTS.search(k)}
    if not devices:
        raise RuntimeError(f"{name}.raw holds no device's own spectrum")
    return vectors["frequency"], vectors["onoise_spectrum"] ** 2, devices


# ---- devices of litint_integ by their nets, so that the extracted core groups like the schematic

def integ_devices(netlist: str) -> dict[str, tuple[list[str], str]]:
    """Instance -> (d g s b nets, model) of the MOS devices in litint_integ."""
    devices, inside = {}, False
    for line in netlist.splitlines():
        f = line.split()
        if not f:
            continue
        if f[0].lower() == ".subckt":
            inside = len(f) > 1 and f[1].lower() == "litint_integ"
        elif f[0].lower() == ".ends":
            inside = False
        elif inside and f[0][0] in "Xx" and len(f) > 5 and "fet" in f[5].lower():
            devices[f[0].lower()] = ([n.lower() for n in f[1:5]], f[5].lower())
    if not devices:
        raise RuntimeError("no MOS device in litint_integ")
    return devices


def input_fingers(netlist: str) -> list[str]:
    """Instance names, in litint_integ, of the input device's fingers: nfet_01v8 with gate X and
    D1 on one side. The extracted core numbers its devices anew, draws XM1 as fingers and may
    name either side of a finger its drain."""
    names = [k for k, (nets, model) in integ_devices(netlist).items()
             if model == "sky130_fd_pr__nfet_01v8" and "d1" in (nets[0], nets[2]) and nets[1] == "x"] \
        if ".subckt litint_integ" in netlist.lower() else []
    if not names:
        raise RuntimeError("no input-device finger (gate X, drain D1) in litint_integ")
    return names


def integ_group(nets: list[str]) -> str:
    """A litint_integ device's group from its drain, gate, source and body nets."""
    d, g, s, _ = nets
    ends = {d, s}
    if g == "x" and "d1" in ends:
        return "input device"
    if g == "vbpf" and "d4" in ends:
        return "load"
    if {"out", "d1"} == ends or {"out", "d4"} == ends:
        return "cascodes"
    if {"vbp", "vbpf"} == ends:
        return "load sample switch"
    if ends & {"x", "m"}:
        return "S_az"
    if "oz" in ends:
        return "S_azc"
    if "in" in ends:
        return "S_rin"
    if "f" in ends:
        return "S_rf and S_fb"
    return "phase drivers"


def instance_path(name: str) -> list[str]:
    """A device vector's name (as .noise names it) as its instance path's parts."""
    path = name.lower()
    return (path[2:] if path.startswith(("m.", "r.")) else path).split(".")


def device_group(name: str, integ: dict[str, tuple[list[str], str]]) -> str:
    """The group of a device vector's name (its instance path, as .noise names it)."""
    parts = instance_path(name)
    if parts[:2] == ["xafe", "xint"] and len(parts) > 2:
        if parts[2] not in integ:
            raise RuntimeError(f"{name}: no device {parts[2]} in litint_integ")
        return integ_group(integ[parts[2]][0])
    if parts[:2] == ["xafe", "xbias"] and len(parts) > 2:
        return "bias"
    if parts[:2] in (["xafe", "xch"], ["xafe", "xcl"]):
        return "comparators"
    if parts[:2] == ["xafe", "xlad"]:
        return "ladder"
    if parts[0] in ("rref", "rrh"):
        return "reference"
    if parts[0] == "rdet":
        return "sensor"
    raise RuntimeError(f"{name}: a noise source of no known group")


def bias_device(name: str) -> str | None:
    """litint_bias's instance name of a device vector, or None for a device elsewhere."""
    parts = instance_path(name)
    return parts[2] if parts[:2] == ["xafe", "xbias"] and len(parts) > 2 else None


# ---- the decks

SUPPLIES = """.option gmin=1e-15
Vdd vdd 0 {vdd}
Vrefs vrefs 0 dc 0.9 ac 1
Rref vrefs vref 20
Vrhs vrhs 0 dc 1.35 ac 1
Rrh vrhs vrh 100
Ib vdd ibias 1u
Vone one 0 {vdd}
"""

# The sensor resistor has its own term (r1g), so it is noiseless here.
AUTOZERO = SUPPLIES + """Cdet in vref 20p
Rdet in vref 1G noisy=0
Vaz paz 0 {vdd}
Vrs prst 0 {vdd}
Vin pint 0 0
Vset settle 0 %s
Xafe vdd 0 in vref vrh ibias paz prst pint settle 0 0 0 0 one 0 0 0 0 one chi clo 0 0 vdd 0 litint_afe
"""

# the held gate's level from the transient: VBP plus the held offset, through 1 TOhm
PIN = """Epin vpin 0 vol='v(xafe.vbp) + {held}'
Rpin xafe.xint.vbpf vpin 1e12 noisy=0
"""


def held_gate(folder: Path) -> tuple[float, float]:
    """VBPF - VBP after one sample: SETTLE high for 3 us in autozero, then low for 20 us with the
    phases still at autozero (the noise deck's state). Returns (transient, .op) in volts."""
    body = AUTOZERO % "pwl(0 {vdd} 3u {vdd} 3.002u 0)" + """.control
op
let r_op = v(xafe.xint.vbpf) - v(xafe.vbp)
echo "op_dv = $&r_op"
tran 10n 23u
let dv = v(xafe.xint.vbpf) - v(xafe.vbp)
meas tran tr_dv find dv at=23u
.endc"""
    log = run(folder, "noise_vbpf", body)
    return value(log, "tr_dv"), value(log, "op_dv")


def autozero(folder: Path, held: float):
    """Noise of V(X) - V(IN) with the phases held at autozero and VBPF pinned at its held level;
    the input device's gm and gate capacitance from .op."""
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    probe = [f"m.xafe.xint.{n}.msky130_fd_pr__nfet_01v8" for n in input_fingers(netlist)]
    gm_sum = " + ".join(f"@{m}[gm]" for m in probe)
    cgg_sum = " + ".join(f"@{m}[cgg]" for m in probe)
    deck = AUTOZERO % "0" + PIN.format(held=f"{held:.6e}")
    log = run(folder, "noise_op", deck + f""".control
op
let r_gm = {gm_sum}
let r_cgg = {cgg_sum}
let r_dv = v(xafe.xint.vbpf) - v(xafe.vbp)
echo "gm = $&r_gm"
echo "cgg = $&r_cgg"
echo "op_dv = $&r_dv"
.endc""")
    f, s_total, devices = noise_run(folder, "noise_az", deck, "xafe.xint.x", "in", "vrefs")
    integ = integ_devices(netlist)
    groups: dict[str, np.ndarray] = {}
    bias: dict[str, np.ndarray] = {}
    for name, s in devices.items():
        key = device_group(name, integ)
        groups[key] = groups.get(key, 0) + s
        unit = bias_device(name)
        if unit:
            bias[unit] = s
    return value(log, "gm"), abs(value(log, "cgg")), value(log, "op_dv"), f, s_total, groups, bias


def comparator(folder: Path, which: str):
    """Comparator's input noise (output noise over its DC gain) and its threshold's noise."""
    cell, bias, thr = ("litint_cmp_lo", "vbpc", "vthl") if which == "lo" else ("litint_cmp_hi", "vbn", "vthh")
    body = SUPPLIES + f"""Xb vdd 0 ibias vbn vbp vcn vcp vtr vbpc 0 litint_bias
Xl vdd 0 vrh 0 0 0 0 one 0 0 0 0 one vthh vthl 0 litint_ladder
Xc vdd 0 inp {thr} {bias} cmp 0 {cell}
Ccmp cmp 0 10f
* slow servo: holds INP where the first stage's output X equals its mirror node D (the trip)
Bsrv srv 0 V = v({thr}) + 10*(v(xc.x) - v(xc.d))
Lsrv srv inpd 1e6
Cbig inpd 0 1
Vnin inp inpd dc 0 ac 1
.control
op
alter @vrhs[acmag] = 0
alter @vrefs[acmag] = 0
ac dec 40 1 1e9
wrdata {which}_gain.txt v(xc.x)
alter @vrhs[acmag] = 1
noise v(xc.x) vnin dec 40 1 1e9
setplot noise1
wrdata {which}_out.txt onoise_spectrum
noise v({thr}) vrhs dec 40 1 1e9
setplot noise3
wrdata {which}_thr.txt onoise_spectrum
.endc"""
    run(folder, f"noise_cmp_{which}", body)
    return comparator_noise(spectrum(folder / f"{which}_gain.txt"), spectrum(folder / f"{which}_out.txt"),
                            spectrum(folder / f"{which}_thr.txt"))


def comparator_noise(gain, out, thr):
    """Comparator's input noise (its output noise from 1/T to 1 GHz over the DC gain from the
    first .ac row) and the threshold's, in V rms, with that DC gain."""
    a0 = math.hypot(gain[0, 1], gain[0, 2])
    v_cmp2 = band(out[:, 0], out[:, 1] ** 2, 1 / T_READ, 1e9) / a0 ** 2
    v_thr2 = band(thr[:, 0], thr[:, 1] ** 2, 1 / T_READ, 1e9)
    return math.sqrt(v_cmp2), math.sqrt(v_thr2), a0


def worst_comparator(results):
    """The comparator whose input and threshold noise together are the larger."""
    return max(results, key=lambda c: math.hypot(c[0], c[1]))


# ---- the sums

def ramp_term(f, s_x, c_in, f_c):
    """sqrt(int S_X (2 pi f C_IN)^2 sinc^2(pi f T) / (1 + (f/f_c)^2) df): sinc^2 exact on a fine
    linear grid below 20/T, its mean 1/(2 x^2) above."""
    split = 20 / T_READ
    fl = np.linspace(f[0], split, 200001)
    sl = np.exp(np.interp(np.log(fl), np.log(f), np.log(np.maximum(s_x, 1e-60))))
    low = np.trapezoid(sl * (2 * math.pi * fl * c_in) ** 2 * np.sinc(fl * T_READ) ** 2
                       / (1 + (fl / f_c) ** 2), fl)
    m = f > split
    fh, sh = f[m], s_x[m]
    high = np.trapezoid(sh * (2 * math.pi * fh * c_in) ** 2 / (2 * (math.pi * fh * T_READ) ** 2)
                        / (1 + (fh / f_c) ** 2), fh)
    return math.sqrt(low + high)


def az_term(f, s_xin, c_in):
    """C_IN v_az / T with v_az^2 = int_{1/T}^{1 GHz} S_XIN df."""
    return c_in * math.sqrt(band(f, s_xin, 1 / T_READ, 1e9)) / T_READ


def input_capacitance(cgg):
    """C_IN: the sensor, Cf, Cs in series with the input device's gate, and IN's wiring."""
    return C_SENSOR + CF_NOM + CS_NOM * cgg / (CS_NOM + cgg) + C_WIRE_IN


def loop_corner(gm, c_in):
    """The integrating loop's bandwidth, gm Cf / (2 pi C_L C_IN)."""
    return gm * CF_NOM / (2 * math.pi * CL_NOM * c_in)


def ramp_spectrum(groups):
    """The sum of the groups that act during the ramp; fails when none of them is there."""
    present = [groups[g] for g in RAMP_GROUPS if g in groups]
    if "input device" not in groups:
        raise RuntimeError("no input device among the noise sources")
    return sum(present)


def noise_terms(kt, c_in, f, s_xin, s_ramp, f_c, v_n):
    """Each term of a one-period reading's noise, in A rms, from the spectra of V(X) - V(IN) (all
    sources, s_xin) and of the sources that act in integrate (s_ramp), both in V^2/Hz, the loop's
    corner and the worse comparator's input and threshold noise v_n."""
    return {
        "r1g": math.sqrt(4 * kt / R_SENSOR / (2 * T_READ)),
        "in_reset": math.sqrt(kt * C_RESET) / T_READ,
        "az": az_term(f, s_xin, c_in),
        "ramp": ramp_term(f, s_ramp, c_in, f_c),
        "cmp": CF_NOM * math.sqrt(2) * v_n / T_READ,
        "quant": I_READ * T_CLK / (math.sqrt(6) * T_READ),
    }


def rss(terms):
    return math.sqrt(sum(v * v for v in terms.values()))


def slug(name: str) -> str:
    return re.sub(r"[^a-z0-9]+", "_", name.lower()).strip("_")


def shares(f, groups, bias, c_in, f_c):
    """Each group's (and each bias device's) part of the az and ramp terms, in A rms."""
    lines = []
    for name, s in sorted(groups.items()):
        ramp = ramp_term(f, s, c_in, f_c) if name in RAMP_GROUPS else 0.0
        lines.append((slug(name), az_term(f, s, c_in), ramp))
    for name, s in sorted(bias.items()):
        lines.append((f"bias_{slug(name)}", az_term(f, s, c_in), ramp_term(f, s, c_in, f_c)))
    return lines


def report(kt, gm, cgg, f, s_xin, groups, comparators, bias=None):
    """The printed figures, as 'name = value' lines."""
    c_in = input_capacitance(cgg)
    f_c = loop_corner(gm, c_in)
    s_ramp = ramp_spectrum(groups)
    worst = worst_comparator(comparators)
    terms = noise_terms(kt, c_in, f, s_xin, s_ramp, f_c, math.hypot(worst[0], worst[1]))
    lines = [
        f"c_in_pf = {c_in * 1e12:.3f}",
        f"gm_in_us = {gm * 1e6:.1f}",
        f"f_c_khz = {f_c / 1e3:.1f}",
        f"v_az_uv = {math.sqrt(band(f, s_xin, 1 / T_READ, 1e9)) * 1e6:.2f}",
        f"en_1khz_nv = {math.sqrt(np.interp(1e3, f, s_ramp)) * 1e9:.2f}",
        f"v_cmp_uv = {worst[0] * 1e6:.2f}",
        f"v_thr_uv = {worst[1] * 1e6:.2f}",
    ]
    for name, az, ramp in shares(f, groups, bias or {}, c_in, f_c):
        lines.append(f"share_{name}_az_fa = {az * 1e15:.2f}")
        lines.append(f"share_{name}_ramp_fa = {ramp * 1e15:.2f}")
    lines += [f"{name}_fa = {v * 1e15:.2f}" for name, v in terms.items()]
    lines.append(f"irms_fa = {rss(terms) * 1e15:.2f}")
    return lines


def main() -> int:
    folder = Path(os.environ["SIGNOFF_DIR"])
    temp_k = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
    held, op_free = held_gate(folder)
    gm, cgg, op_dv, f, s_xin, groups, bias = autozero(folder, held)
    print(f"vbpf_held_mv = {held * 1e3:.4f}")
    print(f"vbpf_op_free_mv = {op_free * 1e3:.4f}")
    print(f"vbpf_op_mv = {op_dv * 1e3:.4f}")
    if abs(op_dv - held) > VBPF_TOLERANCE:
        raise RuntimeError(f"the noise deck's .op puts VBPF {op_dv * 1e3:.3f} mV from VBP, the "
                           f"transient {held * 1e3:.3f} mV: the pin did not hold it")
    comparators = [comparator(folder, w) for w in ("lo", "hi")]
    for line in report(K_B * temp_k, gm, cgg, f, s_xin, groups, comparators, bias):
        print(line)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError, KeyError) as err:
        print(f"noise bench: {err}", file=sys.stderr)
        sys.exit(1)
