"""noise bench (command): estimate of the noise of a one-period reading at 100 pA.

ngspice has no periodic noise analysis and its devices are silent in transient, so this is an
estimate from .noise and .op of the transistors (through $SIGNOFF_HEADER and $SIGNOFF_NETLIST),
term by term as the architecture's noise budget lists them, with the kit's flicker and no
credit for autozeroing (DR-7). T is the 100 pA period, Cf_nom 0.3 V / 100 pA = 3.0 ms.

  r1g      the sensor's 1 GOhm:                sqrt(4kT/R / 2T)
  in_reset IN's reset sample:                  sqrt(kT C_IN) / T
  az       the autozero sample on X:           C_IN v_az / T, v_az^2 = int_{1/T}^{1 GHz} S_X df,
           S_X from .noise at X with the phases held at autozero (the stage in unity feedback)
  ramp     the gain stage during the ramp:     sqrt(int S_X (2 pi f C_IN)^2 sinc^2(pi f T)
           / (1 + (f/f_c)^2) df), S_X as above (below the autozero loop's bandwidth it is the
           stage's input-referred noise), f_c = gm Cf / (2 pi C_L C_IN) the integrating loop's
           bandwidth, gm of the input device from .op
  cmp      comparator and threshold:           Cf sqrt(2) v_n / T, v_n^2 = the comparator's
           output noise from 1/T to 1 GHz over its DC gain squared (input held at its trip by a
           slow servo) plus the threshold line's noise; the worse comparator
  quant    the 32 MHz count:                   I T_clk / (sqrt(6) T)
C_IN = 20 pF + Cf + Cs in series with the input device's gate + 30 fF of wiring.
Prints each term in fA, the capacitances and densities it used, and irms_fa (rss).
Exits non-zero when a simulation fails or prints no data.
"""
from __future__ import annotations

import math
import os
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
R_SENSOR = 1e9
CS_NOM = 50e-12
CL_NOM = 20e-12
C_WIRE_IN = 30e-15


def run(folder: Path, name: str, body: str) -> str:
    deck = folder / f"{name}.sp"
    deck.write_text(f"* litint noise bench: {name}\n.include {os.environ['SIGNOFF_HEADER']}\n"
                    f".include {os.environ['SIGNOFF_NETLIST']}\n.include {ROOT}/spice/litint_afe.spice\n"
                    + body + "\n.end\n")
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


SUPPLIES = """.option gmin=1e-15
Vdd vdd 0 {vdd}
Vrefs vrefs 0 dc 0.9 ac 1
Rref vrefs vref 20
Vrhs vrhs 0 dc 1.35 ac 1
Rrh vrhs vrh 100
Ib vdd ibias 1u
Vone one 0 {vdd}
"""


def input_fingers(netlist: str) -> list[str]:
    """Instance names, in litint_integ, of the input device's fingers: nfet_01v8 with gate X and
    drain D1. The extracted core numbers its devices anew and draws XM1 as fingers."""
    names, inside = [], False
    for line in netlist.splitlines():
        f = line.split()
        if not f:
            continue
        if f[0].lower() == ".subckt":
            inside = len(f) > 1 and f[1].lower() == "litint_integ"
        elif f[0].lower() == ".ends":
            inside = False
        elif inside and f[0][0] in "Xx" and len(f) > 5 and f[5].lower() == "sky130_fd_pr__nfet_01v8" \
                and f[1].lower() == "d1" and f[2].lower() == "x":
            names.append(f[0].lower())
    if not names:
        raise RuntimeError("no input-device finger (gate X, drain D1) in litint_integ")
    return names


def autozero(folder: Path):
    """Noise at X with the phases held at autozero; the input device's gm and gate capacitance."""
    fingers = input_fingers(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    probe = [f"m.xafe.xint.{n}.msky130_fd_pr__nfet_01v8" for n in fingers]
    gm_sum = " + ".join(f"@{m}[gm]" for m in probe)
    cgg_sum = " + ".join(f"@{m}[cgg]" for m in probe)
    body = SUPPLIES + f"""Cdet in vref 20p
Rdet in vref 1G
Vaz paz 0 {{vdd}}
Vrs prst 0 {{vdd}}
Vin pint 0 0
Xafe vdd 0 in vref vrh ibias paz prst pint 0 0 0 0 one 0 0 0 0 one chi clo litint_afe
.control
op
let r_gm = {gm_sum}
let r_cgg = {cgg_sum}
echo "gm = $&r_gm"
echo "cgg = $&r_cgg"
noise v(xafe.xint.x) vrefs dec 40 1 1e9
setplot noise1
wrdata noise_x.txt onoise_spectrum
.endc"""
    log = run(folder, "noise_az", body)
    data = spectrum(folder / "noise_x.txt")
    return value(log, "gm"), abs(value(log, "cgg")), data[:, 0], data[:, 1] ** 2


def comparator(folder: Path, which: str):
    """Comparator's input noise (output noise over its DC gain) and its threshold's noise."""
    cell, bias, thr = ("litint_cmp_lo", "vbp", "vthl") if which == "lo" else ("litint_cmp_hi", "vbn", "vthh")
    body = SUPPLIES + f"""Xb vdd 0 ibias vbn vbp vcn vcp vtr vbpc litint_bias
Xl vdd 0 vrh 0 0 0 0 one 0 0 0 0 one vthh vthl litint_ladder
Xc vdd 0 inp {thr} {bias} cmp {cell}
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


def ramp_term(f, s_x, c_in, f_c):
    """sqrt(int S_X (2 pi f C_IN)^2 sinc^2(pi f T) / (1 + (f/f_c)^2) df): sinc^2 exact on a fine
    linear grid below 20/T, its mean 1/(2 x^2) above."""
    split = 20 / T_READ
    fl = np.linspace(f[0], split, 200001)
    sl = np.exp(np.interp(np.log(fl), np.log(f), np.log(s_x)))
    x = math.pi * fl * T_READ
    low = np.trapezoid(sl * (2 * math.pi * fl * c_in) ** 2 * np.sinc(fl * T_READ) ** 2
                       / (1 + (fl / f_c) ** 2), fl)
    m = f > split
    fh, sh = f[m], s_x[m]
    high = np.trapezoid(sh * (2 * math.pi * fh * c_in) ** 2 / (2 * (math.pi * fh * T_READ) ** 2)
                        / (1 + (fh / f_c) ** 2), fh)
    return math.sqrt(low + high)


def input_capacitance(cgg):
    """C_IN: the sensor, Cf, Cs in series with the input device's gate, and IN's wiring."""
    return C_SENSOR + CF_NOM + CS_NOM * cgg / (CS_NOM + cgg) + C_WIRE_IN


def loop_corner(gm, c_in):
    """The integrating loop's bandwidth, gm Cf / (2 pi C_L C_IN)."""
    return gm * CF_NOM / (2 * math.pi * CL_NOM * c_in)


def noise_terms(kt, c_in, f, s_x, f_c, v_n):
    """Each term of a one-period reading's noise, in A rms, from the spectrum at X (f, s_x in
    V^2/Hz), the loop's corner and the worse comparator's input and threshold noise v_n."""
    v_az = math.sqrt(band(f, s_x, 1 / T_READ, 1e9))
    return {
        "r1g": math.sqrt(4 * kt / R_SENSOR / (2 * T_READ)),
        "in_reset": math.sqrt(kt * c_in) / T_READ,
        "az": c_in * v_az / T_READ,
        "ramp": ramp_term(f, s_x, c_in, f_c),
        "cmp": CF_NOM * math.sqrt(2) * v_n / T_READ,
        "quant": I_READ * T_CLK / (math.sqrt(6) * T_READ),
    }


def rss(terms):
    return math.sqrt(sum(v * v for v in terms.values()))


def report(kt, gm, cgg, f, s_x, comparators):
    """The printed figures, as 'name = value' lines."""
    c_in = input_capacitance(cgg)
    f_c = loop_corner(gm, c_in)
    v_az = math.sqrt(band(f, s_x, 1 / T_READ, 1e9))
    worst = worst_comparator(comparators)
    terms = noise_terms(kt, c_in, f, s_x, f_c, math.hypot(worst[0], worst[1]))
    lines = [
        f"c_in_pf = {c_in * 1e12:.3f}",
        f"gm_in_us = {gm * 1e6:.1f}",
        f"f_c_khz = {f_c / 1e3:.1f}",
        f"v_az_uv = {v_az * 1e6:.2f}",
        f"en_1khz_nv = {math.sqrt(np.interp(1e3, f, s_x)) * 1e9:.2f}",
        f"v_cmp_uv = {worst[0] * 1e6:.2f}",
        f"v_thr_uv = {worst[1] * 1e6:.2f}",
    ]
    lines += [f"{name}_fa = {v * 1e15:.2f}" for name, v in terms.items()]
    lines.append(f"irms_fa = {rss(terms) * 1e15:.2f}")
    return lines


def main() -> int:
    folder = Path(os.environ["SIGNOFF_DIR"])
    temp_k = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
    gm, cgg, f, s_x = autozero(folder)
    comparators = [comparator(folder, w) for w in ("lo", "hi")]
    for line in report(K_B * temp_k, gm, cgg, f, s_x, comparators):
        print(line)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError, KeyError) as err:
        print(f"noise bench: {err}", file=sys.stderr)
        sys.exit(1)
