# Generator of spice/litint_ladder.spice: python3 spice/gen/litint_ladder.py (from the repository root).
N = 465           # units in the string, VRH/N = 2.903 mV per unit
HI0 = 398         # HI tap for code 0, counted in units from VSS (VREF = 310 units)
LO0 = 222         # LO tap for code 0
W, L = 1.41, 1.3

def node(k):
    if k == 0: return "VSS"
    if k == N: return "VRH"
    if HI0 <= k <= HI0 + 31: return "TH%02d" % (k - HI0)
    if LO0 - 31 <= k <= LO0: return "TL%02d" % (LO0 - k)
    return "S%03d" % k

out = []
A = out.append
A("""* litint_ladder: threshold ladder of the litint channel (hand-written, sky130A).
* Ports: VDD VSS VRH TP0 TP1 TP2 TP3 TP4 TN0 TN1 TN2 TN3 TN4 VTH_HI VTH_LO
*   VRH     1.35 V from the chip's reference buffer (low impedance); feeds the string, ~5 uA.
*   TP[4:0] trim code of VTH_HI, static, 0/VDD from the trim store; TN[4:0] the same for VTH_LO.
*   VTH_HI  0.9 V + swing_p, swing_p = (88 + TP) * VRH/465: 255.5 mV at code 0 to 345.5 mV at 31.
*   VTH_LO  0.9 V - swing_n, swing_n = (88 + TN) * VRH/465, same steps. Both drive comparator
*           gates only (DC); each carries a 12.7 pF MIM decap to VSS (kT/C = 18 uV rms).
* What it is: a string of 465 identical res_high_po units from VRH to VSS; one unit is one
*   trim step, 1.35 V / 465 = 2.903 mV (~1 % of the 0.3 V swing). VREF = 0.9 V = 2/3 VRH is
*   the node 310 units up, so the taps sit symmetrically about it: VTH_HI taps at units
*   398..429 (1.1555..1.2455 V), VTH_LO taps at units 222..191 (0.6445..0.5545 V) for codes 0..31.
*   Each output picks its tap through a 5-level binary tree of 2:1 transmission gates
*   (LSB at the leaves), with one inverter per code bit for the complementary gate drive.
* Why identical units: a res_high_po is a head (contacts, no temperature coefficient, its own
*   process spread) in series with a body (rsh, tc1 = 0.51e-3/K). A string of one geometry
*   divides VRH in exact integer ratios whatever the head/body split does over process and
*   temperature; a long segment drawn as one longer resistor would not (its head share differs,
*   so the ratio drifts: with the three long segments as single devices, swing_p at code 0
*   moved from 254.75 to 256.30 mV over -40..85 C in ngspice, 0.6 %; with identical units it
*   stays within 0.03 mV). Every unit is its own device (m= copies would share one mismatch draw).
* Unit: w = 1.41 (fixed width), l = 1.3: head 345.8/(1.409+0.156) = 221 Ohm, body
*   325 * (1.3+0.247)/1.409 = 357 Ohm at 30 C: 578 Ohm, 465 units = 269 kOhm, 5.0 uA at tt, 27 C.
*   Mismatch per unit ~2 % (head 6.3 %/sqrt(w), body 2.06 %/sqrt(w l)): 2 % of one step, and
*   ~0.5 mV sigma on a tap's swing (0.2 %), both well inside what the 1 % trim takes out.
*   The substrate terminal of every unit is VSS (the poly sits on field oxide over p-substrate).
* Units are um (the kit's scale). Every MOS has ad/as/pd/ps for a single finger with a 0.29 um
* contacted diffusion: ad = as = 0.29 W, pd = ps = 2 (W + 0.29).
* VDD current: leakage of ten static inverters only.

* 2:1 transmission-gate cell: Y = A when S = 0, Y = B when S = 1 (SB is the complement of S).
* VTH_HI's taps (~1.2 V) pass through the PMOS: V_SG = 1.2 V, while the NMOS (V_GS = 0.4 V at
* 1.62 V, body at 1.2 V) is off. VTH_LO's taps (~0.6 V) pass through the NMOS: V_GS = 1.0 V.
* DC load is a comparator gate, so on-resistance only sets settling after a code change
* (static codes); W = 1 (N) and 2 (P) at minimum L keep the path ~tens of kOhm at ss, -40 C,
* 1.62 V, and keep the off-switch junctions small (their leakage flows through the path).
* An off TG has its gates reverse-biased by the tap voltage itself, so its channel leaks little.
.subckt litint_ladder_tg2 A B Y S SB VDD VSS
XNA A SB Y VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPA A S Y VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB B S Y VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB B SB Y VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Wire estimate: the cell's output strap to the next level, ~15 um of met1 at ~0.13 fF/um
* (plate plus fringe over field) = 2 fF.
CWY Y VSS 2f
.ends litint_ladder_tg2

* Code-bit inverter: static, drives the complementary gates of up to 16 TG cells
* (the LSB: 32 TG gates, ~60 fF); minimum-size, P twice N for a mid-rail trip point.
.subckt litint_ladder_inv A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends litint_ladder_inv

.subckt litint_ladder VDD VSS VRH TP0 TP1 TP2 TP3 TP4 TN0 TN1 TN2 TN3 TN4 VTH_HI VTH_LO
""")

# string
segs = [
    (0, LO0 - 31, "Bottom segment: VSS to VTH_LO's code-31 tap (unit 191, 0.5545 V), 191 units."),
    (LO0 - 31, LO0, "VTH_LO's trim steps: TL31 (unit 191) up to TL00 (unit 222, 0.6445 V), one unit a step."),
    (LO0, HI0, "Middle segment: TL00 (unit 222) to TH00 (unit 398, 1.1555 V), 176 units;\n* VREF's level (0.9 V) is node S310."),
    (HI0, HI0 + 31, "VTH_HI's trim steps: TH00 (unit 398) up to TH31 (unit 429, 1.2455 V), one unit a step."),
    (HI0 + 31, N, "Top segment: TH31 (unit 429) to VRH (unit 465, 1.35 V), 36 units."),
]
A("* ---- The string: 465 identical units, w = 1.41, l = 1.3 (see the header); node names count")
A("* ---- units from VSS (S<k>), taps are named by the code that selects them (TH<c>, TL<c>).")
for a, b, txt in segs:
    A("* " + txt)
    for k in range(a, b):
        A("XR%03d %s %s VSS sky130_fd_pr__res_high_po w=%g l=%g" % (k + 1, node(k), node(k + 1), W, L))

A("")
A("* ---- Bit inverters: TPB<i>/TNB<i> are the complements of the code bits.")
for p in "PN":
    for i in range(5):
        A("XI%s%d T%s%d T%sB%d VDD VSS litint_ladder_inv" % (p, i, p, i, p, i))

def mux(p, out_node, tap):
    A("")
    name = "VTH_HI" if p == "P" else "VTH_LO"
    A("* ---- %s's mux: 32 to 1 in five levels of 2:1 TG cells, T%s0 at the leaves." % (name, p))
    prev = [tap(c) for c in range(32)]
    for lev in range(5):
        nxt = []
        for j in range(len(prev) // 2):
            y = out_node if lev == 4 else "M%s%d_%02d" % (p, lev, j)
            A("X%s%d_%02d %s %s %s T%s%d T%sB%d VDD VSS litint_ladder_tg2" % (p, lev, j, prev[2*j], prev[2*j+1], y, p, lev, p, lev))
            nxt.append(y)
        prev = nxt

mux("P", "VTH_HI", lambda c: "TH%02d" % c)
mux("N", "VTH_LO", lambda c: "TL%02d" % c)

A("""
* ---- Output decaps: >= 10 pF each at every corner (kT/C ~20 uV). Seven MIM plates of 30 x 30 um
* ---- (the kit's largest plate) per output: 7 * 2 fF/um2 * 30.15^2 = 12.7 pF nominal, 11.3 pF at
* ---- the low-cap corner. m= is fine here: a decap's mismatch does not matter.
* ---- Top plate (c0) on the output, bottom plate (m3) on VSS so its substrate parasitic is shorted.
XCH VTH_HI VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=7
XCL VTH_LO VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=7
* Wire estimates: each mux root to its decap and pin, ~80 um of met2 at ~0.12 fF/um = 10 fF.
CWH VTH_HI VSS 10f
CWL VTH_LO VSS 10f
.ends litint_ladder""")
open("spice/litint_ladder.spice", "w").write("\n".join(out) + "\n")
