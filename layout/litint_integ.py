#!/usr/bin/env python3
# litint_integ layout (sky130A), drawn with klayout.db
import sys

from primitives import (CAP_GAP, DG, GB, GBH, SD, TAP, Mos, box, cut, label, mim_array, stack,
                        start, tap_ring, tap_strip, via1, via2, via3, wire, write)


# ---- device sizes, equal to spice/litint_integ.spice (um)
XM1_W, XM1_L, XM1_NF = 640, 2, 64       # input device
XM2_W, XM2_L, XM2_NF = 40, 1, 4         # NMOS cascode
XM3_W, XM3_L, XM3_NF = 80, 1, 8         # PMOS cascode
XM4_W, XM4_L, XM4_NF = 200, 8, 20       # PMOS load
DRV_WN, DRV_WP = 0.42, 1                # phase driver inverters
DRV_LN, DRV_LP = 0.15, 0.18
SA_W, SA_L = 1, 0.5                     # XSA1, XSA2
SA3_W, SA3_L = 0.42, 0.5                # XSA3
SAD_W = 0.5                             # XSAD
RI_WN, RI_LN, RI_WP, RI_LP = 2, 0.15, 2, 0.35     # S_rin
RID_WN, RID_WP = 1, 1
RF_WN, RF_LN, RF_WP, RF_LP = 8, 0.15, 8, 0.35     # S_rf
RFD_WN, RFD_WP = 4, 4
FB_WN, FB_LN, FB_WP, FB_LP = 8, 0.15, 8, 0.35     # S_fb
FBD_WN, FBD_WP = 4, 4
ZA_WN, ZA_WP, ZA_L = 4, 4, 0.15             # S_azc
BS_W, BS_L = 0.84, 0.15                   # XBS, the load's bias sample switch
BSD_W = 0.42                              # XBSD
TI_W, TID_W, TR_W = 0.84, 0.42, 0.84      # self-test pump: XTI1, its dummy XTID, XTR1
TBD_W, TRD_W = 0.42, 0.42                 # plate B's dummies XTBD, XTRD
TA_WN, TA_WP = 0.42, 0.84                 # plate-A inverter XTA2, XTA1
PUMP_L = 0.15

# ---- capacitors (cap_mim_m3_1 units)
CF_SIDE = 21.69
CS_SIDE, CS_UNITS, CS_COLS = 24.85, 100, 10
CL_SIDE, CL_UNITS, CL_COLS = 24.85, 10, 4
CA_SIDE, CA_UNITS, CA_COLS = 24.85, 100, 10
CB_SIDE, CB_UNITS, CB_COLS = 24.85, 32, 4
CT_SIDE = 1.5

start("litint_integ")

# ======================================================================================
# floorplan: a bus of port lines at the bottom, the VSS rail, a row of NMOS, a channel of
# phase lines, a row of PMOS hanging from the VDD rail, and the capacitors above
# The phase lines are kept apart from the bias lines by a VSS line: at 0.8 um pitch over 350 um,
# neighbouring port lines couple by 25 fF, and PHI_AZ next to VBP moved the 10 pA ramps' start.
BUS = ["SETTLE", "PHI_INT", "PHI_RST", "PHI_AZ", "SHIELD", "VBP", "VCP", "VCN", "VTR", "VREF", "OUT"]
BUS_Y = {name: 0.5 + 1.0 * k for k, name in enumerate(BUS)}
YS = BUS_Y[BUS[-1]] + 1.4                 # VSS tap strip
YN = YS + 2.5                             # NMOS row, diffusion bottom
HN = max(XM1_W / XM1_NF, XM2_W / XM2_NF, RF_WN, FB_WN)
TRACK0 = YN + HN + GB + GBH + 1.1 + 0.6   # above the guard rings' top strips
TRACKS = ["RSB", "RST", "INB", "INT"]
TRACK_Y = {name: TRACK0 + 0.7 * k for k, name in enumerate(TRACKS)}
TRACK_Y.update({"AZB": TRACK_Y["RSB"], "AZT": TRACK_Y["RST"],
                "STB": TRACK_Y["INB"], "STT": TRACK_Y["INT"],
                "AZB2": TRACK_Y["RSB"], "AZT2": TRACK_Y["RST"]})
HP = max(XM3_W / XM3_NF, XM4_W / XM4_NF, RF_WP, FB_WP, ZA_WP)
YPT = TRACK_Y[TRACKS[-1]] + 0.55 + GB + GBH + HP   # PMOS row, diffusion top
YVD = YPT + 0.6                           # VDD tap strip
BAND_TOP = YVD + 0.9

track_span = {}                           # net -> [x_min, x_max] of the vias on it
bus_end = {}                              # port line -> x of its last via


def on_track(net, x):
    via1(x, TRACK_Y[net])
    span = track_span.setdefault(net, [x, x])
    span[0], span[1] = min(span[0], x), max(span[1], x)


def to_bus(net, x, y_top):
    # met3 from a via2 at (x, y_top) down to the port line
    via2(x, y_top)
    via2(x, BUS_Y[net])
    wire("met3", x, BUS_Y[net], x, y_top, 0.3)
    bus_end[net] = max(bus_end.get(net, 0), x)


def up_to_track(net, x, y):
    # from a met1 point inside a ring up to a phase line, through met3
    stack(x, y, 1, 3)
    wire("met3", x, y, x, TRACK_Y[net], 0.3)
    via2(x, TRACK_Y[net])
    span = track_span.setdefault(net, [x, x])
    span[0], span[1] = min(span[0], x), max(span[1], x)


def inverter(x, net_in, net_out):
    # NMOS in the NMOS row, PMOS above it, gate and drain joined by met1 across the channel
    n = Mos(x, YN, "n", DRV_WN, DRV_LN, contact="l")
    p = Mos(x, YPT - DRV_WP, "p", DRV_WP, DRV_LP, flip=True, contact="l")
    n.strip(0, YS + 0.25)
    p.strip(0, YVD + 0.25)
    wire("met1", n.gate[0], n.gate[2], p.gate[0], p.gate[2], 0.26)
    wire("met1", n.sx(1), n.at(0.5), p.sx(1), p.at(0.5), 0.26)
    if net_in in TRACK_Y:
        on_track(net_in, n.gate[0])
    on_track(net_out, n.sx(1))
    return n, p


def phase_driver(x, pin, bar, true):
    # the port's pin on the bus, then complement and true inverters side by side
    inverter(x, pin, bar)
    x_pin = x + SD / 2
    stack(x_pin, YN + 2.0, 1, 2)
    to_bus(pin, x_pin, YN + 2.0)
    inverter(x + 1.6, bar, true)


def dummy_pair(m, y):
    # joins both strips of a dummy: via1 on each (staggered when the strips are close)
    y2 = y + (0.5 if m.l < 0.45 else 0)
    via1(m.sx(0), y)
    via1(m.sx(1), y2)
    box("met2", m.sx(0) - 0.16, min(y, y2) - 0.16, m.sx(1) + 0.16, max(y, y2) + 0.16)


ring_margin = 0.6
yi = YN + 1.6                              # devices in wells and rings


def pwell_island(x, specs, y=yi, y_vdd=None):
    """NMOS devices side by side in an isolated p-well: a p-tap ring (the well's net) inside a
    deep n-well whose n-well ring is tapped to VDD; x is the n-well's outer left edge, y the
    devices' diffusion bottom, y_vdd the VDD line the n-well ring rises to (the rail by default).
    specs: (w, l, lvt) for each device, left to right, with an optional fourth item for the
    gate contact's side ("l" by default). Returns devices, p-ring, outer edge."""
    xi = x + 0.4 + 1.1 + 0.4 + TAP + ring_margin
    devices = []
    for w, l, lvt, *side in specs:
        devices.append(Mos(xi, y, "n", w, l, lvt=lvt, contact=side[0] if side else "l"))
        xi = devices[-1].right + DG
    ring = (devices[0].x - ring_margin - TAP, y - ring_margin - TAP,
            devices[-1].right + ring_margin + TAP,
            max(m.gate_edge for m in devices) + ring_margin + TAP)
    tap_ring(*ring, "p")
    hole = (ring[0] - 0.4, ring[1] - 0.4, ring[2] + 0.4, ring[3] + 0.4)
    dnw = (hole[0] - 1.1, hole[1] - 1.1, hole[2] + 1.1, hole[3] + 1.1)
    box("dnwell", *dnw)
    outer = (dnw[0] - 0.4, dnw[1] - 0.4, dnw[2] + 0.4, dnw[3] + 0.4)
    box("nwell", outer[0], outer[1], hole[0], outer[3])
    box("nwell", hole[2], outer[1], outer[2], outer[3])
    box("nwell", outer[0], outer[1], outer[2], hole[1])
    box("nwell", outer[0], hole[3], outer[2], outer[3])
    nring = (hole[0] - 0.45 - TAP, hole[1] - 0.45 - TAP, hole[2] + 0.45 + TAP, hole[3] + 0.45 + TAP)
    tap_ring(*nring, "n")
    # the n-well ring's VDD: met3 up to the rail
    y_vdd = YVD + 0.25 if y_vdd is None else y_vdd
    xv = nring[0] + TAP / 2
    stack(xv, nring[3] - TAP / 2, 1, 3)
    wire("met3", xv, nring[3] - TAP / 2, xv, y_vdd, 0.3)
    stack(xv, y_vdd, 1, 3)
    return devices, ring, outer


# ---- S_rin NMOS: isolated p-well tied to VREF
(ri1, rid1), ring, outer = pwell_island(1.0, [(RI_WN, RI_LN, True), (RID_WN, RI_LN, True)])
dnw = (outer[0] + 0.4, outer[1] + 0.4, outer[2] - 0.4, outer[3] - 0.4)
ri1.strip(0, ring[1] + TAP / 2)
y_in_bar = yi + 0.25
via1(ri1.sx(1), y_in_bar)
dummy_pair(rid1, y_in_bar)
up_to_track("RST", ri1.gate[0], ri1.gate[2])
up_to_track("RSB", rid1.gate[0], rid1.gate[2])
x_in = outer[2] + 2.2                      # IN riser between the two wells
wire("met2", ri1.sx(1), y_in_bar, x_in, y_in_bar, 0.32)
via2(x_in, y_in_bar)
# VREF from the ring's lower left corner
x_vref_island = ring[0] + TAP / 2
stack(x_vref_island, ring[1] + TAP / 2, 1, 2)
to_bus("VREF", x_vref_island, ring[1] + TAP / 2)

# ---- S_rin PMOS: its own n-well tied to VREF
xw = dnw[2] + 4.6 + 0.4 + TAP + ring_margin
ri2 = Mos(xw, yi, "p", RI_WP, RI_LP, lvt=True, contact="l")
rid2 = Mos(ri2.right + DG, yi, "p", RID_WP, RI_LP, lvt=True, contact="l")
pring = (xw - ring_margin - TAP, yi - ring_margin - TAP,
         rid2.right + ring_margin + TAP, ri2.gate_edge + ring_margin + TAP)
tap_ring(*pring, "n")
box("nwell", pring[0] - 0.4, pring[1] - 0.4, pring[2] + 0.4, pring[3] + 0.4)
ri2.strip(0, pring[1] + TAP / 2)
via1(ri2.sx(1), y_in_bar)
dummy_pair(rid2, y_in_bar)
wire("met2", x_in, y_in_bar, rid2.sx(1), y_in_bar, 0.32)
up_to_track("RSB", ri2.gate[0], ri2.gate[2])
up_to_track("RST", rid2.gate[0], rid2.gate[2])
x_vref_well = pring[2] - TAP / 2
stack(x_vref_well, pring[1] + TAP / 2, 1, 2)
to_bus("VREF", x_vref_well, pring[1] + TAP / 2)
x_left_end = pring[2] + 0.4

# ---- RST driver
x = x_left_end + 1.6
phase_driver(x, "PHI_RST", "RSB", "RST")
nwell_left = x - 0.8

# ---- S_rf and S_fb with their dummies; F in the middle
x = x + 1.6 + 1.6 + 1.4
y_f_n, y_side_n = YN + 2.0, YN + 6.0
y_f_p, y_side_p = YPT - 2.0, YPT - 6.0
rf1 = Mos(x, YN, "n", RF_WN, RF_LN, lvt=True, contact="l")
rf2 = Mos(x, YPT - RF_WP, "p", RF_WP, RF_LP, lvt=True, flip=True, contact="r")
x = max(rf1.right, rf2.right) + DG
rfd1 = Mos(x, YN, "n", RFD_WN, RF_LN, lvt=True, contact="l")
rfd2 = Mos(x, YPT - RFD_WP, "p", RFD_WP, RF_LP, lvt=True, flip=True, contact="r")
x = max(rfd1.right, rfd2.right) + 1.6
fbd1 = Mos(x, YN, "n", FBD_WN, FB_LN, lvt=True, contact="l")
fbd2 = Mos(x, YPT - FBD_WP, "p", FBD_WP, FB_LP, lvt=True, flip=True, contact="r")
x = max(fbd1.right, fbd2.right) + DG
fb1 = Mos(x, YN, "n", FB_WN, FB_LN, lvt=True, contact="l")
fb2 = Mos(x, YPT - FB_WP, "p", FB_WP, FB_LP, lvt=True, flip=True, contact="r")
for n, p, gn, gp in ((rf1, rf2, "RST", "RSB"), (rfd1, rfd2, "RSB", "RST"),
                     (fbd1, fbd2, "INB", "INT"), (fb1, fb2, "INT", "INB")):
    wire("met1", n.gate[0], n.gate[2], n.gate[0], TRACK_Y[gn], 0.26)
    on_track(gn, n.gate[0])
    wire("met1", p.gate[1], p.gate[2], p.gate[1], TRACK_Y[gp], 0.26)
    on_track(gp, p.gate[1])
# F bars
via1(rf1.sx(1), y_f_n)
via1(rf2.sx(1), y_f_p)
dummy_pair(rfd1, y_f_n)
dummy_pair(rfd2, y_f_p - 0.5)
dummy_pair(fbd1, y_f_n)
dummy_pair(fbd2, y_f_p - 0.5)
via1(fb1.sx(0), y_f_n)
via1(fb2.sx(0), y_f_p)
wire("met2", rf1.sx(1), y_f_n, fb1.sx(0), y_f_n, 0.32)
wire("met2", rf2.sx(1), y_f_p, fb2.sx(0), y_f_p, 0.32)
x_f = (max(rfd1.right, rfd2.right) + fbd1.x) / 2
via2(x_f, y_f_n)
via2(x_f, y_f_p)
wire("met3", x_f, y_f_n, x_f, BAND_TOP + 1.0, 0.3)
# VREF and OUT sides
x_vref_rf = rf1.x - 0.8
for m, y in ((rf1, y_side_n), (rf2, y_side_p)):
    via1(m.sx(0), y)
    wire("met2", x_vref_rf, y, m.sx(0), y, 0.32)
    via2(x_vref_rf, y)
to_bus("VREF", x_vref_rf, y_side_p)
x_out_fb = max(fb1.right, fb2.right) + 0.8
for m, y in ((fb1, y_side_n), (fb2, y_side_p)):
    via1(m.sx(1), y)
    wire("met2", m.sx(1), y, x_out_fb, y, 0.32)
    via2(x_out_fb, y)
to_bus("OUT", x_out_fb, y_side_p)

# ---- INT driver
x = x_out_fb + 1.4
phase_driver(x, "PHI_INT", "INB", "INT")
x = x + 1.6 + 1.6 + 2.0

# ---- AZ driver
phase_driver(x, "PHI_AZ", "AZB", "AZT")
nwell_mid_right = x + 1.6 + 1.5
x = x + 1.6 + 1.6 + 1.4

# ---- S_az: OUT-side switch, then shunt, X-side switch and dummy in an isolated p-well at VTR
sa2 = Mos(x, yi, "n", SA_W, SA_L, contact="r")
y_m, y_x, y_out_sa = yi + 0.21, yi + 0.25, yi + 0.75
x_out_sa = sa2.x - 0.8
via1(sa2.sx(0), y_out_sa)
wire("met2", x_out_sa, y_out_sa, sa2.sx(0), y_out_sa, 0.32)
to_bus("OUT", x_out_sa, y_out_sa)
wire("met1", sa2.gate[1], sa2.gate[2], sa2.gate[1], TRACK_Y["AZT"], 0.26)
on_track("AZT", sa2.gate[1])
(sa3, sa1, sad), aring, az_outer = pwell_island(
    sa2.right + 1.0, [(SA3_W, SA3_L, False), (SA_W, SA_L, False), (SAD_W, SA_L, False)])
sa3.strip(0, aring[1] + TAP / 2)
x_vtr = aring[0] + TAP / 2
stack(x_vtr, aring[1] + TAP / 2, 1, 2)
to_bus("VTR", x_vtr, aring[1] + TAP / 2)
for m in (sa2, sa3):
    via1(m.sx(1), y_m)
via1(sa1.sx(0), y_m)
wire("met2", sa2.sx(1), y_m, sa1.sx(0), y_m, 0.32)
via1(sa1.sx(1), y_x)
via1(sad.sx(0), y_x)
via1(sad.sx(1), y_x)
up_to_track("AZB", sa3.gate[0], sa3.gate[2])
up_to_track("AZT", sa1.gate[0], sa1.gate[2])
up_to_track("AZB", sad.gate[0], sad.gate[2])

# ---- X: one riser between the two guard rings, met4 above
x_x = az_outer[2] + 0.9
wire("met2", sa1.sx(1), y_x, x_x, y_x, 0.32)
via2(x_x, y_x)

# ---- input device in its guard ring
xm1 = Mos(x_x + 0.9 + TAP + ring_margin, YN, "n", XM1_W / XM1_NF, XM1_L, nf=XM1_NF)
mring = (x_x + 0.9, YN - ring_margin - TAP, xm1.right + ring_margin + TAP,
         xm1.gate_edge + ring_margin + TAP)
tap_ring(*mring, "p")
for i in range(0, XM1_NF + 1, 2):
    xm1.strip(i, mring[1] + TAP / 2)
for i in range(0, XM1_NF + 1, 4):
    wire("met1", xm1.sx(i), mring[1] + TAP / 2, xm1.sx(i), YS + TAP / 2, 0.5)
y_d1 = YN + 2.0
for i in range(1, XM1_NF + 1, 2):
    via1(xm1.sx(i), y_d1)
via1(xm1.gate[0], xm1.gate[2])
via2(x_x, xm1.gate[2])
wire("met2", x_x, xm1.gate[2], xm1.gate[0], xm1.gate[2], 0.32)
y_x_top = BAND_TOP + 1.0
wire("met3", x_x, y_x, x_x, y_x_top, 0.3)
via3(x_x, y_x_top)

# ---- NMOS cascode
xm2 = Mos(mring[2] + 1.0, YN, "n", XM2_W / XM2_NF, XM2_L, nf=XM2_NF)
for i in range(0, XM2_NF + 1, 2):
    via1(xm2.sx(i), y_d1)
wire("met2", xm1.sx(1), y_d1, xm2.sx(XM2_NF), y_d1, 0.32)
y_out_n = YN + 8.0
for i in range(1, XM2_NF + 1, 2):
    via1(xm2.sx(i), y_out_n)
xm3_right = mring[2] + 0.4 + XM3_NF * XM3_L + (XM3_NF + 1) * SD
x_out_g = max(xm2.right, xm3_right) + 0.6
wire("met2", xm2.sx(1), y_out_n, x_out_g, y_out_n, 0.32)
via2(x_out_g, y_out_n)
x_vcn = xm2.gate[1]
stack(x_vcn, xm2.gate[2], 1, 2)
to_bus("VCN", x_vcn, xm2.gate[2])

# ---- PMOS cascode and load, hanging from the VDD rail
xm3 = Mos(mring[2] + 0.4, YPT - XM3_W / XM3_NF, "p", XM3_W / XM3_NF, XM3_L, nf=XM3_NF, flip=True)
xm4 = Mos(xm3.right + 1.6, YPT - XM4_W / XM4_NF, "p", XM4_W / XM4_NF, XM4_L, nf=XM4_NF, flip=True)
y_d4 = YPT - 2.0
y_out_p = YPT - 8.0
for i in range(0, XM3_NF + 1, 2):
    via1(xm3.sx(i), y_d4)
for i in range(1, XM3_NF + 1, 2):
    via1(xm3.sx(i), y_out_p)
for i in range(1, XM4_NF + 1, 2):
    via1(xm4.sx(i), y_d4)
for i in range(0, XM4_NF + 1, 2):
    xm4.strip(i, YVD + 0.25)
wire("met2", xm3.sx(0), y_d4, xm4.sx(XM4_NF - 1), y_d4, 0.32)
wire("met2", xm3.sx(1), y_out_p, x_out_g, y_out_p, 0.32)
via2(x_out_g, y_out_p)
to_bus("OUT", x_out_g, y_out_p)
x_vcp = xm3.gate[0]
stack(x_vcp, xm3.gate[2], 1, 2)
to_bus("VCP", x_vcp, xm3.gate[2])

# ---- load bias sample switch in an isolated p-well at VBPF, right of the load
(bs, bsd), bring, bs_outer = pwell_island(xm4.right + 1.0, [(BS_W, BS_L, False), (BSD_W, BS_L, False)])
bs.strip(0, bring[1] + TAP / 2)
bsd.strip(0, bring[1] + TAP / 2)
bsd.strip(1, bring[1] + TAP / 2)
x_vbp = bring[2] + 1.0
via1(bs.sx(1), yi + 0.25)
wire("met2", bs.sx(1), yi + 0.25, x_vbp, yi + 0.25, 0.32)
to_bus("VBP", x_vbp, yi + 0.25)
up_to_track("STT", bs.gate[0], bs.gate[2])
up_to_track("STB", bsd.gate[0], bsd.gate[2])
# VBPF from the ring's top side to the load's gate bar
x_vbpf = bring[2] - TAP / 2
stack(x_vbpf, bring[3] - TAP / 2, 1, 3)
wire("met3", x_vbpf, bring[3] - TAP / 2, x_vbpf, xm4.gate[2], 0.3)
via2(x_vbpf, xm4.gate[2])
wire("met2", xm4.gate[1], xm4.gate[2], x_vbpf, xm4.gate[2], 0.32)
via1(xm4.gate[1], xm4.gate[2])

# ---- SETTLE driver
x = bs_outer[2] + 1.6
phase_driver(x, "SETTLE", "STB", "STT")
x = x + 1.6 + 1.6 + 2.0
phase_driver(x, "PHI_AZ", "AZB2", "AZT2")
x = x + 1.6 + 1.6 + 1.4

# ---- S_azc: C_AZ onto OUT in autozero
za1 = Mos(x, YN, "n", ZA_WN, ZA_L, contact="l")
za2 = Mos(x, YPT - ZA_WP, "p", ZA_WP, ZA_L, flip=True, contact="r")
wire("met1", za1.gate[0], za1.gate[2], za1.gate[0], TRACK_Y["AZT"], 0.26)
on_track("AZT2", za1.gate[0])
wire("met1", za2.gate[1], za2.gate[2], za2.gate[1], TRACK_Y["AZB"], 0.26)
on_track("AZB2", za2.gate[1])
x_out_za = za1.x - 0.8
for m, y in ((za1, YN + 3.2), (za2, YPT - 3.2)):
    via1(m.sx(0), y)
    wire("met2", x_out_za, y, m.sx(0), y, 0.32)
    via2(x_out_za, y)
to_bus("OUT", x_out_za, YPT - 3.2)
x_oz = max(za1.right, za2.right) + 0.8
for m, y in ((za1, YN + 0.8), (za2, YPT - 0.8)):
    via1(m.sx(1), y)
    wire("met2", m.sx(1), y, x_oz, y, 0.32)
    via2(x_oz, y)
wire("met3", x_oz, YN + 0.8, x_oz, BAND_TOP + 1.0, 0.3)
nwell_right = (x - 4.6 - 5.2 - 0.8, za2.right + 0.8)
band_right = x_oz + 6.0

# ---- wells of the PMOS row, joined with the VDD rail's
box("nwell", nwell_left, YPT - HP - 0.5, nwell_mid_right, YVD + 0.9)
box("nwell", xm3.x - 0.6, YPT - HP - 0.5, xm4.right + 0.6, YVD + 0.9)
box("nwell", nwell_right[0], YPT - HP - 0.5, nwell_right[1], YVD + 0.9)

# ---- phase lines and port labels
for net, (xa, xb) in track_span.items():
    wire("met2", xa, TRACK_Y[net], xb, TRACK_Y[net], 0.3)
for net in BUS:
    if net != "SHIELD":
        label("met2", 1.2, BUS_Y[net], net)
label("met1", 1.0, YS + 0.25, "VSS")
label("met1", 1.0, YVD + 0.25, "VDD")

# ---- capacitors: Cf (bottom plate on F), Cs (top plate on X), C_L (top plate on OUT)
y_cap = BAND_TOP + 4.0
y_riser = BAND_TOP + 1.0
pitch = CS_SIDE + CAP_GAP
x_cf = x_in - 3.3
cf = mim_array(x_cf, y_cap, CF_SIDE, 1, 1)
box("met3", cf[0] - 1.0, cf[1] - 1.0, cf[2] + 1.0, cf[3] + 1.0)
x_cs = cf[2] + 1.0 + 2.5 + 2.5
cs = mim_array(x_cs, y_cap, CS_SIDE, CS_UNITS, CS_COLS)
box("met3", cs[0] - 2.5, cs[1] - 1.0, cs[2] + 1.0, cs[3] + 1.0)
box("met4", cs[0] - 0.5, cs[1] - 0.5, cs[2] + 0.5, cs[3] + 0.5)
x_in_via = cs[0] - 1.8
box("met4", cf[0] - 0.5, cf[1] - 0.5, x_in_via + 0.3, cf[3] + 0.5)
for k in range(int((cf[3] - cf[1]) / 2.0) + 1):
    via3(x_in_via, cf[1] + k * 2.0)
x_cb = cs[2] + 1.0 + 2.5 + 1.0
cb = mim_array(x_cb, y_cap, CB_SIDE, CB_UNITS, CB_COLS)
box("met3", cb[0] - 1.0, cb[1] - 1.0, cb[2] + 1.0, cb[3] + 1.0)
box("met4", cb[0] - 0.5, cb[1] - 0.5, cb[2] + 0.5, cb[3] + 0.5)
x_ca = cb[2] + 1.0 + 2.5 + 1.0
ca = mim_array(x_ca, y_cap, CA_SIDE, CA_UNITS, CA_COLS)
box("met3", ca[0] - 1.0, ca[1] - 1.0, ca[2] + 1.0, ca[3] + 1.0)
box("met4", ca[0] - 0.5, ca[1] - 0.5, ca[2] + 0.5, ca[3] + 0.5)
x_cl = ca[2] + 1.0 + 2.5 + 1.0
cl = mim_array(x_cl, y_cap, CL_SIDE, CL_UNITS, CL_COLS)
box("met3", cl[0] - 1.0, cl[1] - 1.0, cl[2] + 1.0, cl[3] + 1.0)
box("met4", cl[0] - 0.5, cl[1] - 0.5, cl[2] + 0.5, cl[3] + 0.5)
width = cl[2] + 1.5

# IN and F from the S_rin and S_rf rows; X from the input device's ring
wire("met3", x_in, y_in_bar, x_in, y_riser, 0.3)
via3(x_in, y_riser)
wire("met4", x_in, y_riser, x_in, cf[1], 0.6)
wire("met3", x_f, y_riser, x_f, cf[1], 0.6)
wire("met4", x_x, y_riser, x_x, cs[1], 0.6)
label("met3", x_in, y_riser - 0.6, "IN")
# OUT and VSS of C_L at the right edge
x_out_cl = cl[0] + 4.0
to_bus("OUT", x_out_cl, y_riser)
via3(x_out_cl, y_riser)
wire("met4", x_out_cl, y_riser, x_out_cl, cl[1], 0.6)
x_vss_cl = cl[0] + 8.0
stack(x_vss_cl, YS + 0.25, 1, 3)
wire("met3", x_vss_cl, YS + 0.25, x_vss_cl, cl[1], 0.6)

# VBPF and VDD of C_B above the sample switch
assert cb[0] + 1.0 < x_vbpf < cb[2] - 4.0, "C_B must lie over the VBPF riser"
wire("met3", x_vbpf, xm4.gate[2], x_vbpf, y_riser, 0.3)
via3(x_vbpf, y_riser)
wire("met4", x_vbpf, y_riser, x_vbpf, cb[1], 0.6)
x_vdd_cb = x_vbpf + 3.0
stack(x_vdd_cb, YVD + 0.25, 1, 3)
wire("met3", x_vdd_cb, YVD + 0.25, x_vdd_cb, cb[1], 0.6)

# OZ and VSS of C_AZ above S_azc
x_oz_up = max(x_oz, ca[0] + 4.0)
via3(x_oz, y_riser)
wire("met4", x_oz, y_riser, x_oz_up, y_riser, 0.6)
wire("met4", x_oz_up, y_riser, x_oz_up, ca[1], 0.6)
x_vss_ca = x_oz_up + 4.0
stack(x_vss_ca, YS + 0.25, 1, 3)
wire("met3", x_vss_ca, YS + 0.25, x_vss_ca, ca[1], 0.6)

# rails and port lines across the whole width
band_right = max(band_right, width)
tap_strip(0.3, YS, band_right - 0.3, YS + TAP, "p")
box("met1", 0.3, YS - 0.2, band_right - 0.3, YS + 0.7)
tap_strip(0.3, YVD, band_right - 0.3, YVD + TAP, "n")
box("met1", 0.3, YVD - 0.2, band_right - 0.3, YVD + 0.7)
box("nwell", 0, YVD - 0.4, band_right, YVD + 0.9)
bus_end["SHIELD"] = max(bus_end.values())
x_shield = 0.7
stack(x_shield, YS + TAP / 2, 1, 3)
to_bus("SHIELD", x_shield, YS + TAP / 2)
for net in BUS:
    wire("met2", 0.5, BUS_Y[net], bus_end[net], BUS_Y[net], 0.4)

# ======================================================================================
# self-test pump above Cf: the switches in an isolated p-well at VREF, phase lines over its
# top, the drivers and XTA1 above them, and the pump's own port lines at the top. Ct sits
# beside the well. IN drops straight onto Cf's top plate.
PUMP_TRACKS = ["PIB", "PIT", "PRB", "PRT", "PAB"]
PUMP_BUS = ["VRH", "PUMP_A", "PUMP_REF", "PUMP_IN"]
x_pump = 4.2                               # the well's outer left edge
yp = cf[3] + 2.0 + 3.0                     # the switches' diffusion bottom
y_pump_track = {net: yp + 1.9 + 0.7 * k for k, net in enumerate(PUMP_TRACKS)}
y_pump_vss = yp + 5.0                      # p-tap strip under the drivers
y_pump_n = y_pump_vss + 1.2                # driver NMOS row, diffusion bottom
y_pump_out = y_pump_n + 1.2                # the drivers' output vias
# the n-well clears the deep n-well by 4.5 um
y_pump_p = yp + 9.0                        # driver PMOS row, diffusion bottom
y_pump_vdd = y_pump_p + DRV_WP + 0.6       # n-tap strip
y_pump_bus = {net: y_pump_vdd + 1.85 + 1.0 * k for k, net in enumerate(PUMP_BUS)}


def small_mim(x, y, side):
    """A cap_mim_m3_1 too small for mim()'s 5 x 5 via3 array: capm with four via3 at its centre
    and a met4 pad just over them (the caller draws the met3 plate). Returns the capm box."""
    box("capm", x, y, x + side, y + side)
    cx, cy = x + side / 2, y + side / 2
    for i in (-1, 1):
        for j in (-1, 1):
            cut("via3", cx + 0.2 * i, cy + 0.2 * j, 0.2)
    box("met4", cx - 0.365, cy - 0.365, cx + 0.365, cy + 0.365)
    return x, y, x + side, y + side


def pump_riser(x, y_from, y_to):
    # met1 point to met2 line through met3
    stack(x, y_from, 1, 3)
    wire("met3", x, y_from, x, y_to, 0.3)
    via2(x, y_to)


def pump_inverter(x):
    # NMOS on the pump's VSS strip, PMOS from its VDD strip, gates and drains joined in met1
    n = Mos(x, y_pump_n, "n", DRV_WN, DRV_LN, contact="l")
    p = Mos(x, y_pump_p, "p", DRV_WP, DRV_LP, flip=True, contact="l")
    n.strip(0, y_pump_vss + 0.25)
    p.strip(0, y_pump_vdd + 0.25)
    wire("met1", n.gate[0], n.gate[2], p.gate[0], p.gate[2], 0.26)
    wire("met1", n.sx(1), n.at(0.5), p.sx(1), p.at(0.5), 0.26)
    return n, p


# Plate B's devices sit together in the middle. Each phase line must couple to plate B about as
# much as its partner does (PIT as PRT, PIB as PRB), since the difference reaches IN every
# cycle: 0.06 fC on the extracted block before this was done. So XTI1's gate is contacted over
# its plate-B side as XTR1's is, B's via stack sits under PIT's driver output, and B's feed to
# Ct runs below the gates.
(tid, ti1, tbd, trd, tr1, ta2), tring, t_outer = pwell_island(
    x_pump, [(TID_W, PUMP_L, True), (TI_W, PUMP_L, True, "r"), (TBD_W, PUMP_L, True),
             (TRD_W, PUMP_L, True), (TR_W, PUMP_L, True), (TA_WN, PUMP_L, True)],
    y=yp, y_vdd=y_pump_vdd + 0.25)
y_bar = yp + 0.21
# IN: the dummy's strips and XTI1's drain on one met1 bar, then down to Cf's top plate
wire("met1", tid.sx(0), y_bar, ti1.sx(0), y_bar, 0.26)
x_in_pump = tid.right + DG / 2
stack(x_in_pump, y_bar, 1, 4)
wire("met4", x_in_pump, y_bar, x_in_pump, cf[3], 0.6)
# plate B: XTI1's source, both dummies and XTR1's drain on one bar, up to Ct's top plate in met4
wire("met1", ti1.sx(1), y_bar, tr1.sx(0), y_bar, 0.26)
x_ctb = ti1.right + DG / 2
y_ctb = yp - 0.38                          # clear of the gates' end caps
wire("met1", x_ctb, y_ctb, x_ctb, y_bar, 0.26)
stack(x_ctb, y_ctb, 1, 4)
# VREF sides down to the ring
tr1.strip(1, tring[1] + TAP / 2)
ta2.strip(0, tring[1] + TAP / 2)
# VREF from the ring's lower left corner, met3 down the left edge to S_rin's well
x_vref_pump = tring[0] + TAP / 2
stack(x_vref_pump, tring[1] + TAP / 2, 1, 3)
wire("met3", x_vref_island, tring[1] + TAP / 2, x_vref_pump, tring[1] + TAP / 2, 0.3)
wire("met3", x_vref_island, ring[1] + TAP / 2, x_vref_island, tring[1] + TAP / 2, 0.3)
# gates up to the phase lines
pump_vias = {}                             # net -> x of each via on its phase line
for m, net in ((tid, "PIB"), (ti1, "PIT"), (tbd, "PIB"), (trd, "PRB"), (tr1, "PRT"), (ta2, "PAB")):
    stack(m.gate[0], m.gate[2], 1, 3)
    # a riser shorter than a micron is as wide as its via pads, which leaves no notch
    riser_w = 0.5 if y_pump_track[net] - m.gate[2] < 1.0 else 0.3
    wire("met3", m.gate[0], m.gate[2], m.gate[0], y_pump_track[net], riser_w)
    pump_vias.setdefault(net, []).append(m.gate[0])

# ---- drivers: complement and true for PUMP_IN and PUMP_REF, complement for PUMP_A, then XTA1
# at the switches' pitch, each output riser midway between two gate risers
pitch = ti1.x - tid.x
x_drv = tid.gate[0] + pitch / 2 - (SD + DRV_LN + SD / 2)
inverters = [pump_inverter(x_drv + pitch * k) for k in range(5)]
ta1 = Mos(x_drv + pitch * 5, y_pump_p, "p", TA_WP, PUMP_L, flip=True, contact="l")
# complement to the next gate on met1
for (n, _), (m, _) in ((inverters[0], inverters[1]), (inverters[2], inverters[3])):
    wire("met1", n.sx(1), y_pump_out, m.gate[0], y_pump_out, 0.26)
n5 = inverters[4][0]
wire("met1", n5.sx(1), y_pump_out, ta1.gate[0], y_pump_out, 0.26)
wire("met1", ta1.gate[0], y_pump_out, ta1.gate[0], ta1.gate[2], 0.26)
# outputs down to the phase lines
for k, net in ((0, "PIB"), (1, "PIT"), (2, "PRB"), (3, "PRT"), (4, "PAB")):
    n = inverters[k][0]
    stack(n.sx(1), y_pump_out, 1, 3)
    wire("met3", n.sx(1), y_pump_out, n.sx(1), y_pump_track[net], 0.3)
    pump_vias[net].append(n.sx(1))
for net, xs in pump_vias.items():
    xs.sort()
    wire("met2", xs[0], y_pump_track[net], xs[-1], y_pump_track[net], 0.3)
    # XTI1's gate riser and its driver's output meet in met3 alone, too close for two via2
    placed = []
    for x in xs:
        if not placed or x - placed[-1] >= 0.4:
            via2(x, y_pump_track[net])
            placed.append(x)
    # neighbouring vias are joined in met3 too, where their pads are closer than the spacing
    for xa, xb in zip(xs, xs[1:]):
        if xb - xa < 1.0:
            wire("met3", xa, y_pump_track[net], xb, y_pump_track[net], 0.5)
# inputs up to the pump's port lines
pump_end = {}
for k, net in ((0, "PUMP_IN"), (2, "PUMP_REF"), (4, "PUMP_A")):
    p = inverters[k][1]
    pump_riser(p.gate[0], p.gate[2], y_pump_bus[net])
    pump_end[net] = p.gate[0]
# XTA1's source on VRH
pump_riser(ta1.sx(0), ta1.at(0.5), y_pump_bus["VRH"])
pump_end["VRH"] = ta1.sx(0)

# ---- Ct beside the well, bottom plate on CTA (met3), top plate on CTB (met4)
# The plates are kept small and the two feeds apart: every fF between CTA and CTB adds to
# the packet, whose budget is 1 % of a ramp. CTB comes in low in met4, CTA from above in met3.
x_ct = t_outer[2] + 0.3
y_ct = y_ctb - CT_SIDE / 2
ct = small_mim(x_ct, y_ct, CT_SIDE)
ct_plate = (ct[0] - 0.14, ct[1] - 0.14, ct[2] + 0.14, ct[3] + 0.14)
box("met3", *ct_plate)
x_ct_mid = (ct[0] + ct[2]) / 2
wire("met4", x_ctb, y_ctb, x_ct_mid, y_ctb, 0.4)
# plate A: XTA2's drain up past its gate bar, then met2 over the ring and met3 down onto the plate
y_cta = ta2.gate_edge + 0.55
ta2.strip(1, y_cta)
via1(ta2.sx(1), y_cta)
wire("met2", ta2.sx(1), y_cta, x_ct_mid, y_cta, 0.32)
via2(x_ct_mid, y_cta)
wire("met3", x_ct_mid, y_cta, x_ct_mid, ct_plate[3] - 0.25, 0.5)
# and XTA1's drain down onto the same met2 line
ta1.strip(1, y_pump_out)
stack(ta1.sx(1), y_pump_out, 1, 3)
wire("met3", ta1.sx(1), y_pump_out, ta1.sx(1), y_cta, 0.3)
via2(ta1.sx(1), y_cta)

# ---- the pump's rails, well and port lines
ps_left, ps_right = 0.4, ta1.right + 0.8
tap_strip(ps_left, y_pump_vss, ps_right, y_pump_vss + TAP, "p")
tap_strip(ps_left, y_pump_vdd, ps_right, y_pump_vdd + TAP, "n")
box("nwell", ps_left - 0.4, y_pump_p - 0.5, ps_right + 0.4, y_pump_vdd + 0.9)
# VSS and VDD up the left edge from the band's rails
wire("met3", x_shield, YS + TAP / 2, x_shield, y_pump_vss + 0.25, 0.6)
stack(x_shield, y_pump_vss + 0.25, 1, 3)
x_vdd_pump = outer[0] + 0.8                 # S_rin's n-well ring riser
wire("met3", x_vdd_pump, YVD + 0.25, x_vdd_pump, y_pump_vdd + 0.25, 0.3)
stack(x_vdd_pump, y_pump_vdd + 0.25, 1, 3)
for net in PUMP_BUS:
    wire("met2", 0.5, y_pump_bus[net], pump_end[net], y_pump_bus[net], 0.4)
    label("met2", 1.2, y_pump_bus[net], net)

if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/litint_integ.gds"
    write(out)
    print(f"{out}: {width:.1f} x {max(cf[3], cs[3], cb[3], ca[3], cl[3]) + 1.0:.1f} um")
