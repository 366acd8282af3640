#!/usr/bin/env python3
# litint_cmp_lo layout (sky130A), drawn with klayout.db
import sys

from primitives import (DG, GB, GBH, SD, TAP, Mos, box, diff_pair, label, riser, row, stack, start,
                        tap_ring, tap_strip, tie_off, via1, via2, wire, write)

# ---- device sizes, equal to spice/litint_cmp_lo.spice (um)
PAIR_W, PAIR_L = 25, 4                  # XM1, XM2: two fingers each
TAIL_W, TAIL_L = 8, 8                   # XM3A, XM3B, XM7
MIR_W, MIR_L = 0.5, 8                   # XM4, XM5, XM6
INV_WN, INV_WP, INV_L = 0.42, 0.84, 1   # XM8, XM9
SW_W, PD_WN, PD_WP, PD_L = 0.42, 0.42, 0.84, 0.5   # XM10, XM11; XM12, XM13
MARGIN = 0.6                            # device to ring
WM2 = 0.32                              # met2 wires


start("litint_cmp_lo")

# ======================================================================================
# floorplan, bottom to top: in the p-tap ring the mirror row (the inverter's NMOS on the right),
# then in the n-well ring the input pair (the inverter's PMOS on the right) and the tail row.
# The power-down NMOS hang under the mirror row, XM10 below XM5's drain; their PMOS sit right
# of the pair. Horizontal wiring on met2, vertical on met3.
dummy_length = PAIR_L + 2 * SD
pair_length = 4 * PAIR_L + 5 * SD
row_length = 5 * (TAIL_L + 2 * SD) + 4 * DG                  # tail and mirror rows alike
x_row = TAP + MARGIN
xc = x_row + row_length / 2                                   # the rows' common centre

y_sw = TAP + MARGIN + GB + GBH                                # XM10 and XM12, gate bars below
y_mirror = y_sw + SW_W + 0.65                                 # clear of their poly
y_ptop = y_mirror + MIR_W + GB + GBH + MARGIN                 # p-ring top strip, inner edge
y_nring = y_ptop + TAP + 0.5 + 0.4                            # n-ring, outer bottom
y_pair = y_nring + TAP + MARGIN + GB + GBH
y_pair_top = y_pair + PAIR_W
y_tap = y_pair_top + GB + GBH + 0.85                          # n-tap strip between the rows
y_tail = y_tap + TAP + 0.85 + GB + GBH
y_ntop = y_tail + TAIL_W + MARGIN                             # n-ring top strip, inner edge
y_between = y_ptop + TAP + 0.45
y_side = y_pair + 5.0                                         # VDD ties right and left of the pair

# ---- input pair: A B B A (A = XM2 on INM, B = XM1 on INP), a dummy finger at each end
# XM1 takes the inner fingers, so X is the one middle strip and the two outer strips, with the
# longer wire between them, go to D, the diode's low-impedance node.
strips, dummy_left, dummy_right = diff_pair(xc - pair_length / 2 - DG - dummy_length, y_pair, "p",
                                           PAIR_W, PAIR_L, "bttb")

# drains and sources: X low, D in the middle, S high
y_x, y_d, y_s = y_pair + 1.0, y_pair + PAIR_W / 2, y_pair + PAIR_W - 1.0
stack(strips[2], y_x, 1, 3)
for i in (0, 4):
    via1(strips[i], y_d)
wire("met2", strips[0], y_d, strips[4], y_d, WM2)
for i in (1, 3):
    via1(strips[i], y_s)
wire("met2", strips[1], y_s, strips[3], y_s, WM2)

# ---- mirror row: XM5, XM4 (the diode), XM6 between dummies (sources down, drains right)
mirror = row(x_row, y_mirror, "n", MIR_W, MIR_L, 5, lvt=True)
m5, m4, m6 = mirror[1:4]
for m in mirror[1:4]:
    m.strip(0, TAP / 2)
for m, strip in ((mirror[0], 0), (mirror[4], 1)):
    tie_off(m, strip, TAP / 2)
y_mir_gate = m4.gate[2]
y_mir_mid = m4.at(0.5)
# D: XM4's drain to its gate, then XM5's gate, and up to the pair
wire("met1", m4.sx(1), y_mir_mid, m4.sx(1), y_mir_gate, 0.26)
wire("met1", m5.gate[0], y_mir_gate, m4.sx(1), y_mir_gate, 0.26)
via1(m4.sx(1), y_mir_gate)
riser(m4.sx(1), y_mir_gate, y_d)
# X: XM5's drain up to the pair's middle strip and across to XM6's gate
via1(m5.sx(1), y_mir_mid)
wire("met2", m5.sx(1), y_mir_mid, m6.gate[0], y_mir_mid, WM2)
wire("met2", m6.gate[0], y_mir_mid, m6.gate[0], y_mir_gate, WM2)
via1(m6.gate[0], y_mir_gate)
riser(xc, y_mir_mid, y_x)

# ---- tail row: XM3A, XM7, XM3B between dummies, hanging from the VDD side
tail = row(x_row, y_tail, "p", TAIL_W, TAIL_L, 5, flip=True)
m3a, m7, m3b = tail[1:4]
y_nring_top = y_ntop + TAP / 2
for m in tail[1:4]:
    m.strip(0, y_nring_top)
for m, strip in ((tail[0], 0), (tail[4], 1)):
    tie_off(m, strip, y_nring_top)
y_tail_gate = m3a.gate[2]
box("met1", m3a.gate[0] - 0.145, y_tail_gate - 0.115, m3b.gate[1] + 0.145, y_tail_gate + 0.115)
via1(m3a.gate[0], y_tail_gate)
wire("met2", 0, y_tail_gate, m3a.gate[0], y_tail_gate, WM2)
label("met2", 0.25, y_tail_gate, "VBP")
y_tail_s, y_tail_y = y_tail + TAIL_W / 2, y_tail + 2.0
via1(m3a.sx(1), y_tail_s)
via1(m3b.sx(1), y_tail_s)
wire("met2", m3a.sx(1), y_tail_s, m3b.sx(1), y_tail_s, WM2)
riser(xc, y_s, y_tail_s)

# ---- output inverter: NMOS right of the mirror row, PMOS above it across the rings
m8 = Mos(tail[4].right + DG, y_mirror + MIR_W - INV_WN, "n", INV_WN, INV_L)
m9 = Mos(m8.x, y_pair, "p", INV_WP, INV_L, flip=True)
x_right = m8.right + MARGIN + TAP
m8.strip(0, TAP / 2)
m9.strip(0, y_nring + TAP / 2)

# Y: XM6's drain, XM7's drain (a riser right of the pair) and the inverter's gates
x_y = dummy_right.right + DG + 0.5
via1(m6.sx(1), y_mir_mid)
wire("met2", m6.sx(1), y_mir_mid, m8.gate[0], y_mir_mid, WM2)
via1(m7.sx(1), y_tail_y)
wire("met2", m7.sx(1), y_tail_y, x_y, y_tail_y, WM2)
riser(x_y, y_mir_mid, y_tail_y)
via1(m8.gate[0], m8.gate[2])
via1(m9.gate[0], m9.gate[2])
wire("met2", m8.gate[0], y_mir_mid, m9.gate[0], m9.gate[2], WM2)

# CMP
via1(m8.sx(1), m8.at(0.5))
via1(m9.sx(1), m9.at(0.5))
wire("met2", m8.sx(1), m8.at(0.5), m9.sx(1), m9.at(0.5), WM2)
wire("met2", m8.sx(1), y_between, x_right, y_between, WM2)
label("met2", x_right - 0.25, y_between, "CMP")

# ---- power-down NMOS under the mirror row, PD along the bottom to the right edge
# XM10 sits under XM5's drain strip, so that X gains only a short strip and XM10's own drain.
m10 = Mos(m5.sx(1) + SD / 2 - (PD_L + 2 * SD), y_sw, "n", SW_W, PD_L, flip=True, contact="r")
wire("met1", m5.sx(1), y_sw + SW_W / 2, m5.sx(1), y_mirror, 0.26)
x_pdb = x_y + 2.45
m12 = Mos(x_pdb + SD / 2 - (PD_L + 2 * SD), y_sw, "n", PD_WN, PD_L, flip=True, contact="r")
for m in (m10, m12):
    m.strip(0, TAP / 2)
    via1(m.gate[0], m.gate[2])
y_pd = m10.gate[2]
wire("met2", m10.gate[0], y_pd, x_right, y_pd, WM2)
label("met2", x_right - 0.25, y_pd, "PD")

# XM11 under the VDD tie right of the pair, XM13 over it, PD and PDB up on met3
m11 = Mos(x_y + 0.5, y_side - 0.5 - SW_W, "p", SW_W, PD_L, flip=True)
m13 = Mos(m12.x, y_side + 0.5, "p", PD_WP, PD_L)
m11.strip(1, y_side)
m13.strip(0, y_side)
y_y = m11.at(0.5)
via1(m11.sx(0), y_y)
wire("met2", x_y, y_y, m11.sx(0), y_y, WM2)
stack(x_y, y_y, 2, 3)
y_pdb_n, y_pdb_p = m12.at(0.5), m13.at(0.5)
via1(x_pdb, y_pdb_n)
via1(x_pdb, y_pdb_p)
riser(x_pdb, y_pdb_n, y_pdb_p)
via1(m11.gate[0], m11.gate[2])
wire("met2", m11.gate[0], m11.gate[2], x_pdb, m11.gate[2], WM2)
via2(x_pdb, m11.gate[2])
x_pd = x_pdb + 0.8
riser(x_pd, y_pd, m13.gate[2])
via1(x_pd, m13.gate[2])
wire("met1", m13.gate[0], m13.gate[2], x_pd, m13.gate[2], 0.23)

# ---- p-tap ring (VSS)
tap_ring(0, 0, x_right, y_ptop + TAP, "p")
label("met1", TAP / 2, TAP / 2, "VSS")

# ---- n-tap ring (VDD) in its n-well; the pair's dummies tie to its sides
tap_ring(0, y_nring, x_right, y_ntop + TAP, "n")
# Magic wants every P diffusion within 15 um of an n-tap: the 25 um pair needs a strip above it.
tap_strip(TAP, y_tap, x_right - TAP, y_tap + TAP, "n")
box("met1", TAP / 2, y_tap + TAP / 2 - 0.16, x_right - TAP / 2, y_tap + TAP / 2 + 0.16)
box("nwell", -0.4, y_nring - 0.4, x_right + 0.4, y_ntop + TAP + 0.4)
label("met1", TAP / 2, y_ntop + TAP / 2, "VDD")
wire("met1", TAP / 2, y_side, dummy_left.sx(0), y_side, 0.26)
wire("met1", dummy_right.sx(1), y_side, x_right - TAP / 2, y_side, 0.26)
height = y_ntop + TAP + 0.4

if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/litint_cmp_lo.gds"
    write(out)
    print(f"{out}: {x_right + 0.8:.1f} x {height:.1f} um")
