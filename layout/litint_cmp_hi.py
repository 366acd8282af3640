#!/usr/bin/env python3
# litint_cmp_hi layout (sky130A), drawn with klayout.db
import sys

from primitives import (DG, GB, GBH, SD, TAP, Mos, box, diff_pair, label, riser, row, stack, start,
                        tap_ring, tap_strip, tie_off, via1, wire, write)

# ---- device sizes, equal to spice/litint_cmp_hi.spice (um)
PAIR_W, PAIR_L = 25, 4                  # XM1, XM2: two fingers each
TAIL_W, TAIL_L = 2, 4                   # XM3A, XM3B, XM7
MIR_W, MIR_L = 3, 3                     # XM4, XM5, XM6
INV_WN, INV_WP, INV_L = 0.42, 0.84, 1   # XM8 to XM11
SW_W, PD_WN, PD_WP, PD_L = 0.42, 0.42, 0.84, 0.5   # XM14, XM15; XM12, XM13
MARGIN = 0.6                            # device to ring
WM2 = 0.32                              # met2 wires


start("litint_cmp_hi")

# ======================================================================================
# floorplan, bottom to top: in the p-tap ring the tail row and the input pair (output inverters'
# NMOS on the right), then in the n-well ring the mirror row (inverters' PMOS on the right).
# The power-down devices sit in the right-hand column, XM14 above XM5's drain.
# Horizontal wiring on met2, vertical on met3.
dummy_length = PAIR_L + 2 * SD
pair_length = 4 * PAIR_L + 5 * SD
x_pair_row = TAP + MARGIN
xc = x_pair_row + dummy_length + DG + pair_length / 2          # the rows' common centre

y_tail = TAP + MARGIN + 0.2
y_tail_gate = y_tail + TAIL_W + GB + GBH / 2
y_tap = y_tail + TAIL_W + GB + GBH + 0.85                     # p-tap strip between the rows
y_pair = y_tap + TAP + 0.85 + GB + GBH
y_pair_top = y_pair + PAIR_W
y_ptop = y_pair_top + GB + GBH + MARGIN                       # p-ring top strip, inner edge
y_nring = y_ptop + TAP + 0.5 + 0.4                            # n-ring, outer bottom
y_mirror = y_nring + TAP + MARGIN + GB + GBH
y_sw = y_mirror + MIR_W + 0.65                                # XM14, clear of the mirror
y_ntop = y_sw + SW_W + GB + GBH + MARGIN                      # n-ring top strip, inner edge

# ---- input pair: A B B A (A = XM2 on INM, B = XM1 on INP), a dummy finger at each end
# XM1 takes the inner fingers, so X is the one middle strip and the two outer strips, with the
# longer wire between them, go to D, the diode's low-impedance node.
strips, dummy_left, dummy_right = diff_pair(x_pair_row, y_pair, "n", PAIR_W, PAIR_L, "bttb")
x_pair_right = dummy_right.right

# drains and sources: S low, D in the middle, X high
y_s, y_d, y_x = y_pair + 1.0, y_pair + PAIR_W / 2, y_pair + PAIR_W - 1.0
for i in (1, 3):
    via1(strips[i], y_s)
wire("met2", strips[1], y_s, strips[3], y_s, WM2)
for i in (0, 4):
    via1(strips[i], y_d)
wire("met2", strips[0], y_d, strips[4], y_d, WM2)
stack(strips[2], y_x, 1, 3)

# ---- tail row: XM3A, XM7, XM3B between dummies (sources left, drains right)
tail_length = 5 * (TAIL_L + 2 * SD) + 4 * DG
tail = row(xc - tail_length / 2, y_tail, "n", TAIL_W, TAIL_L, 5)
m3a, m7, m3b = tail[1:4]
for m in tail[1:4]:
    m.strip(0, TAP / 2)
for m, strip in ((tail[0], 0), (tail[4], 1)):
    tie_off(m, strip, TAP / 2)
box("met1", m3a.gate[0] - 0.145, y_tail_gate - 0.115, m3b.gate[1] + 0.145, y_tail_gate + 0.115)
via1(m3a.gate[0], y_tail_gate)
wire("met2", 0, y_tail_gate, m3a.gate[0], y_tail_gate, WM2)
label("met2", 0.25, y_tail_gate, "VBN")
y_tail_s, y_tail_y = y_tail + 1.5, y_tail + 0.5
via1(m3a.sx(1), y_tail_s)
via1(m3b.sx(1), y_tail_s)
wire("met2", m3a.sx(1), y_tail_s, m3b.sx(1), y_tail_s, WM2)
riser(xc, y_tail_s, y_s)

# ---- output inverters' NMOS, right of the pair
x_y = x_pair_right + DG
y_inv_n = y_pair_top - INV_WN
m8 = Mos(x_y + 0.9, y_inv_n, "n", INV_WN, INV_L)
m10 = Mos(m8.right + DG, y_inv_n, "n", INV_WN, INV_L)
x_right = m10.right + MARGIN + TAP

# ---- p-tap ring (VSS); the pair's dummies tie to its sides
tap_ring(0, 0, x_right, y_ptop + TAP, "p")
label("met1", TAP / 2, TAP / 2, "VSS")
# Magic wants every N diffusion within 15 um of a p-tap: the 25 um pair needs a strip below it.
tap_strip(TAP, y_tap, x_right - TAP, y_tap + TAP, "p")
box("met1", TAP / 2, y_tap + TAP / 2 - 0.16, x_right - TAP / 2, y_tap + TAP / 2 + 0.16)
y_side = y_pair + 5.0
wire("met1", TAP / 2, y_side, dummy_left.sx(0), y_side, 0.26)
wire("met1", dummy_right.sx(1), y_side, x_right - TAP / 2, y_side, 0.26)
for m in (m8, m10):
    m.strip(0, y_ptop + TAP / 2)

# ---- mirror row: XM5, XM4 (the diode), XM6 between dummies, hanging from the VDD side
mir_length = 5 * (MIR_L + 2 * SD) + 4 * DG
mirror = row(xc - mir_length / 2, y_mirror, "p", MIR_W, MIR_L, 5, lvt=True, flip=True)
m5, m4, m6 = mirror[1:4]
y_nring_top = y_ntop + TAP / 2
for m in mirror[1:4]:
    m.strip(0, y_nring_top)
for m, strip in ((mirror[0], 0), (mirror[4], 1)):
    tie_off(m, strip, y_nring_top)
y_mir_gate = m4.gate[2]
# D: XM4's drain to its gate, then XM5's gate, and down to the pair
wire("met1", m4.sx(1), y_mir_gate, m4.sx(1), m4.at(0.5), 0.26)
wire("met1", m5.gate[0], y_mir_gate, m4.sx(1), y_mir_gate, 0.26)
y_md = m4.at(0.2)
via1(m4.sx(1), y_md)
riser(m4.sx(1), y_d, y_md)
# X: XM5's drain to XM6's gate, and down to the pair's middle strip
y_mx = m5.at(0.5)
via1(m5.sx(1), y_mx)
wire("met2", m5.sx(1), y_mx, m6.gate[0], y_mx, WM2)
wire("met2", m6.gate[0], y_mx, m6.gate[0], y_mir_gate, WM2)
via1(m6.gate[0], y_mir_gate)
riser(xc, y_x, y_mx)

# ---- output inverters' PMOS above their NMOS
m9 = Mos(m8.x, y_mirror, "p", INV_WP, INV_L, flip=True)
m11 = Mos(m10.x, y_mirror, "p", INV_WP, INV_L, flip=True)
for m in (m9, m11):
    m.strip(0, y_nring + TAP / 2)

# Y: XM6's drain, XM7's drain (a riser right of the pair) and the first inverter's gates
y_my = y_mirror + 0.6
via1(m6.sx(1), y_my)
wire("met2", m6.sx(1), y_my, m9.gate[0], y_my, WM2)
via1(m7.sx(1), y_tail_y)
wire("met2", m7.sx(1), y_tail_y, x_y, y_tail_y, WM2)
riser(x_y, y_tail_y, y_my)
via1(m8.gate[0], m8.gate[2])
via1(m9.gate[0], m9.gate[2])
wire("met2", m9.gate[0], y_my, m8.gate[0], m8.gate[2], WM2)

# Z and CMP: drains joined on met2, Z across to the second inverter's gates
y_between = y_ptop + TAP + 0.45
for n, p in ((m8, m9), (m10, m11)):
    via1(n.sx(1), n.at(0.5))
    via1(p.sx(1), p.at(0.5))
    wire("met2", n.sx(1), n.at(0.5), p.sx(1), p.at(0.5), WM2)
via1(m10.gate[0], m10.gate[2])
via1(m11.gate[0], m11.gate[2])
wire("met2", m10.gate[0], m10.gate[2], m11.gate[0], m11.gate[2], WM2)
wire("met2", m8.sx(1), y_between, m10.gate[0], y_between, WM2)
wire("met2", m10.sx(1), y_between, x_right, y_between, WM2)
label("met2", x_right - 0.25, y_between, "CMP")

# ---- power-down NMOS, under the output inverters
# XM15 (Y) and XM12 (PDB) share one diffusion and its middle VSS strip.
m15 = Mos(m8.x, y_inv_n - 2.6, "n", PD_WN, PD_L, nf=2)
y_pd = m15.gate[2]
y_sw_mid = m15.at(0.5)
via1(m15.sx(0), y_sw_mid)
wire("met2", x_y, y_sw_mid, m15.sx(0), y_sw_mid, WM2)
stack(x_y, y_sw_mid, 2, 3)
y_sw_vss = m15.y - 0.45
m15.strip(1, y_sw_vss)
wire("met1", m15.sx(1), y_sw_vss, x_right - TAP / 2, y_sw_vss, 0.26)
x_pd = m15.gate[0]
via1(x_pd, y_pd)
wire("met2", x_pd, y_pd, x_right, y_pd, WM2)
label("met2", x_right - 0.25, y_pd, "PD")

# XM13 above the inverters' PMOS, with PD and PDB brought up on met3
m13 = Mos(m15.sx(1) - SD / 2, y_mirror + INV_WP + 0.9, "p", PD_WP, PD_L, flip=True)
m13.strip(0, y_nring_top)
x_pdb = m15.sx(2)
y_pdb_n, y_pdb_p = m15.at(0.5), m13.at(0.5)
via1(x_pdb, y_pdb_n)
via1(x_pdb, y_pdb_p)
riser(x_pdb, y_pdb_n, y_pdb_p)
riser(x_pd, y_pd, m13.gate[2])
via1(x_pd, m13.gate[2])
wire("met1", x_pd, m13.gate[2], m13.gate[0], m13.gate[2], 0.23)

# XM14 sits on XM5's drain strip, so that X gains only a short strip and XM14's own drain.
m14 = Mos(m5.sx(1) + SD / 2 - (PD_L + 2 * SD), y_sw, "p", SW_W, PD_L, contact="r")
wire("met1", m5.sx(1), y_mirror + MIR_W, m5.sx(1), y_sw + SW_W / 2, 0.26)
m14.strip(0, y_nring_top)
via1(m14.gate[0], m14.gate[2])
wire("met2", x_pdb, y_pdb_p, x_pdb, m14.gate[2], WM2)
wire("met2", m14.gate[0], m14.gate[2], x_pdb, m14.gate[2], WM2)

# ---- n-tap ring (VDD) in its n-well
tap_ring(0, y_nring, x_right, y_ntop + TAP, "n")
box("nwell", -0.4, y_nring - 0.4, x_right + 0.4, y_ntop + TAP + 0.4)
label("met1", TAP / 2, y_ntop + TAP / 2, "VDD")
height = y_ntop + TAP + 0.4

if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/litint_cmp_hi.gds"
    write(out)
    print(f"{out}: {x_right + 0.8:.1f} x {height:.1f} um")
