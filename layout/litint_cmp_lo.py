#!/usr/bin/env python3
# litint_cmp_lo layout (sky130A), drawn with klayout.db
import sys

from primitives import (DG, GB, GBH, SD, TAP, Mos, box, diff_pair, label, riser, row, stack, start,
                        tap_ring, tap_strip, tie_off, via1, wire, write)

# ---- device sizes, equal to spice/litint_cmp_lo.spice (um)
PAIR_W, PAIR_L = 25, 4                  # XM1, XM2: two fingers each
TAIL_W, TAIL_L = 8, 8                   # XM3A, XM3B, XM7
MIR_W, MIR_L = 0.5, 8                   # XM4, XM5, XM6
INV_WN, INV_WP, INV_L = 0.42, 0.84, 1   # XM8, XM9
MARGIN = 0.6                            # device to ring
WM2 = 0.32                              # met2 wires


start("litint_cmp_lo")

# ======================================================================================
# floorplan, bottom to top: in the p-tap ring the mirror row (the inverter's NMOS on the right),
# then in the n-well ring the input pair (the inverter's PMOS on the right) and the tail row.
# Horizontal wiring on met2, vertical on met3.
dummy_length = PAIR_L + 2 * SD
pair_length = 4 * PAIR_L + 5 * SD
row_length = 5 * (TAIL_L + 2 * SD) + 4 * DG                  # tail and mirror rows alike
x_row = TAP + MARGIN
xc = x_row + row_length / 2                                   # the rows' common centre

y_mirror = TAP + MARGIN + 0.2
y_ptop = y_mirror + MIR_W + GB + GBH + MARGIN                 # p-ring top strip, inner edge
y_nring = y_ptop + TAP + 0.5 + 0.4                            # n-ring, outer bottom
y_pair = y_nring + TAP + MARGIN + GB + GBH
y_pair_top = y_pair + PAIR_W
y_tap = y_pair_top + GB + GBH + 0.85                          # n-tap strip between the rows
y_tail = y_tap + TAP + 0.85 + GB + GBH
y_ntop = y_tail + TAIL_W + MARGIN                             # n-ring top strip, inner edge
y_between = y_ptop + TAP + 0.45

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
y_side = y_pair + 5.0
wire("met1", TAP / 2, y_side, dummy_left.sx(0), y_side, 0.26)
wire("met1", dummy_right.sx(1), y_side, x_right - TAP / 2, y_side, 0.26)
height = y_ntop + TAP + 0.4

if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/litint_cmp_lo.gds"
    write(out)
    print(f"{out}: {x_right + 0.8:.1f} x {height:.1f} um")
