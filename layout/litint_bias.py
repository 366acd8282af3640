#!/usr/bin/env python3
# litint_bias layout (sky130A), drawn with klayout.db
import sys

from primitives import (DG, GB, GBH, SD, TAP, Mos, box, label, row, stack, start, tap_ring, via1,
                        wire, write)


# ---- device sizes, equal to spice/litint_bias.spice (um)
UN_W, UN_L = 5, 20          # 1 uA NMOS unit: XMN0, XMN1 (x10), XMN3, XMN6
UP_W, UP_L = 8, 8           # PMOS unit: XMP1 (x10), XMP2, XMP4, XMP5, XMP6
MN2_W, MN2_L = 1.6, 1       # VCN self-cascode
MN2B_W, MN2B_L = 0.42, 4
MP3_W, MP3_L = 1.6, 1       # VCP self-cascode
MP3B_W, MP3B_L = 0.42, 3
MN5_W, MN5_L = 2, 4         # VBN diode
MN4_W, MN4_L, MN4_NF = 25.6, 2, 4   # VTR replica
SW_W, SW_L = 0.42, 0.5      # power-down switches XSW1 to XSW6
SW0_W = 1                   # XSW0, on IBIAS
PI_WN, PI_WP = 0.42, 0.84   # PD's inverter XPI1, XPI2

# ---- unit rows, left to right (D: dummy); VBP's units split evenly about each row's centre,
# the single units in the middle
NROW = ["D"] + ["VBP"] * 5 + ["VCP", "IBIAS", "VBPC"] + ["VBP"] * 5 + ["D"]
PROW = ["D"] + ["VBP"] * 5 + ["VBN", "VCN", "VTR", "VBPC"] + ["VBP"] * 5 + ["D"]

MARGIN = 0.6                # device to guard ring
TRACK = 1.0                 # met2 track pitch over a row

start("litint_bias")

# ======================================================================================
# floorplan: the NMOS row in its p-tap ring at the bottom, the PMOS row in its n-well ring
# above it, the small NMOS devices and the NMOS power-down switches in a p-tap ring of their own
# right of the n-well, and the PMOS switches in a small n-well ring beyond that.
# Wiring is met1 down the strips, met2 along the rows and met3 between them.
tracks = {}                 # net -> y of its met2 track
spans = {}                  # net -> [x_min, x_max] of what sits on its track


def on_track(net, x):
    span = spans.setdefault(net, [x, x])
    span[0], span[1] = min(span[0], x), max(span[1], x)


def tie(net, x, y=None):
    # via1 onto a track, with a met1 jog from y when the point is off it
    if y is not None:
        wire("met1", x, y, x, tracks[net], 0.26)
    via1(x, tracks[net])
    on_track(net, x)


def join_tracks(x, low, high):
    # met3 between two tracks of one net
    for net in (low, high):
        stack(x, tracks[net], 2, 3)
        on_track(net, x)
    wire("met3", x, tracks[low], x, tracks[high], 0.3)


# ---- NMOS row and its ring
n_length = len(NROW) * (UN_L + 2 * SD) + (len(NROW) - 1) * DG
nring = (0, 0, n_length + 2 * (MARGIN + TAP), UN_W + GB + GBH + 2 * (MARGIN + TAP))
YN = nring[1] + TAP + MARGIN
nunits = list(zip(NROW, row(nring[0] + TAP + MARGIN, YN, "n", UN_W, UN_L, len(NROW))))
tap_ring(*nring, "p")
y_vss = nring[1] + TAP / 2
tracks.update({"IBIAS": YN + UN_W + GB + GBH / 2,
               "VBP_N": YN + TRACK, "VCP_N": YN + 2 * TRACK, "VBPC_N": YN + 3 * TRACK})

for name, m in nunits:
    m.strip(0, y_vss)
    gx = m.gate[0]
    if name == "D":
        m.strip(1, y_vss)
        wire("met1", gx, m.gate[2], gx, y_vss, 0.26)
        continue
    tie("IBIAS", gx)
    if name == "IBIAS":
        m.strip(1, tracks["IBIAS"])
        tie("IBIAS", m.sx(1))
    else:
        tie(name + "_N", m.sx(1))

# ---- PMOS row in its n-well, centred over the NMOS row
pring_y = nring[3] + 1.0 + 0.4
YP = pring_y + TAP + MARGIN + GBH + GB          # diffusion bottom
p_length = len(PROW) * (UP_L + 2 * SD) + (len(PROW) - 1) * DG
xp = (nunits[0][1].x + nunits[-1][1].right) / 2 - p_length / 2
punits = list(zip(PROW, row(xp, YP, "p", UP_W, UP_L, len(PROW), flip=True)))

# VCP self-cascode at the row's right end, tops aligned
yp_top = YP + UP_W
mp3b = Mos(punits[-1][1].right + 2 * DG, yp_top - MP3B_W, "p", MP3B_W, MP3B_L, flip=True,
           contact="r")
mp3 = Mos(mp3b.right + DG, yp_top - MP3_W, "p", MP3_W, MP3_L, flip=True, contact="r")
pring = (xp - MARGIN - TAP, pring_y, mp3.right + MARGIN + TAP, yp_top + MARGIN + TAP)
tap_ring(*pring, "n")
box("nwell", pring[0] - 0.4, pring[1] - 0.4, pring[2] + 0.4, pring[3] + 0.4)
y_vdd = pring[3] - TAP / 2
tracks.update({"VBP": YP - GB - GBH / 2, "VBN": YP + TRACK, "VCN": YP + 2 * TRACK,
               "VTR": YP + 3 * TRACK, "VBPC": YP + 4 * TRACK, "VCP": YP + 5 * TRACK})
# PD and PDB over the switches only, PDB low enough to clear the small ring's top strip
tracks.update({"PD": YP + 5.85 * TRACK, "PDB": YP + 6.75 * TRACK})

for name, m in punits:
    m.strip(0, y_vdd)
    gx = m.gate[0]
    if name == "D":
        m.strip(1, y_vdd)
        wire("met1", gx, m.gate[2], gx, y_vdd, 0.26)
    elif name == "VBP":
        m.strip(1, tracks["VBP"])
        tie("VBP", m.sx(1))
        tie("VBP", gx)
    elif name == "VBPC":
        tie("VBPC", m.sx(1))
        tie("VBPC", gx, m.gate[2])
    else:
        tie(name, m.sx(1))
        tie("VBP", gx)

# XMP3B from VDD to NP, XMP3 from NP to VCP; both gates and XMP3's drain on VCP
mp3b.strip(0, y_vdd)
wire("met1", mp3b.sx(1), mp3b.at(0.5), mp3.sx(0), mp3b.at(0.5), 0.26)
tie("VCP", mp3.sx(1), mp3.at(0.5))
tie("VCP", mp3b.sx(1), mp3b.gate[2])

# ---- small NMOS devices in their own p-tap ring, right of the n-well
sring_x = pring[2] + 0.4 + 1.0
YS = pring_y + TAP + MARGIN
x = sring_x + TAP + MARGIN
mn2b = Mos(x, YS, "n", MN2B_W, MN2B_L, contact="r")
mn2 = Mos(mn2b.right + DG, YS, "n", MN2_W, MN2_L, contact="r")
mn5 = Mos(mn2.right + DG, YS, "n", MN5_W, MN5_L, contact="r")
mn4 = Mos(mn5.right + DG, YS, "n", MN4_W / MN4_NF, MN4_L, nf=MN4_NF)
switches_n = []
x = mn4.right + DG
for net, w in (("VBN", SW_W), ("VCN", SW_W), ("VTR", SW_W), ("IBIAS", SW0_W), ("PDB", PI_WN)):
    switches_n.append((net, Mos(x, YS, "n", w, SW_L, contact="l")))
    x = switches_n[-1][1].right + DG
sring = (sring_x, pring_y, x - DG + MARGIN + TAP, mn4.gate_edge + MARGIN + TAP)
tap_ring(*sring, "p")
y_vss_s = sring[1] + TAP / 2
assert sring[2] <= nring[2] and sring[3] <= pring[3]

# XMN2B from VSS to NC, XMN2 from NC to VCN; both gates and XMN2's drain on VCN
mn2b.strip(0, y_vss_s)
wire("met1", mn2b.sx(1), mn2b.at(0.5), mn2.sx(0), mn2b.at(0.5), 0.26)
tie("VCN", mn2.sx(1), mn2.at(0.5))
tie("VCN", mn2b.sx(1), mn2b.gate[2])

# XMN5 and XMN4, each a diode: drain strips up to the gate bar
mn5.strip(0, y_vss_s)
mn5.strip(1, mn5.gate[2])
tie("VBN", mn5.sx(1))
for i in range(0, MN4_NF + 1, 2):
    mn4.strip(i, y_vss_s)
for i in range(1, MN4_NF + 1, 2):
    mn4.strip(i, mn4.gate[2])
    tie("VTR", mn4.sx(i))

# power-down NMOS
for net, m in switches_n:
    m.strip(0, y_vss_s)
    tie("PD", m.gate[0], m.gate[2])
    if net == "IBIAS":
        # its track lies below, in the NMOS ring
        y = YP + 0.3                # between the VBP and VBN tracks
        stack(m.sx(1), y, 1, 3)
        stack(m.sx(1), tracks["IBIAS"], 2, 3)
        wire("met3", m.sx(1), y, m.sx(1), tracks["IBIAS"], 0.3)
        on_track("IBIAS", m.sx(1))
    else:
        tie(net, m.sx(1), m.at(0.5))

# ---- power-down PMOS in their own n-well ring, hanging from its top strip as the PMOS row does
dring_x = sring[2] + 0.4 + 1.0
x = dring_x + TAP + MARGIN
switches_p = []
for net, w in (("VBP", SW_W), ("VBPC", SW_W), ("VCP", SW_W), ("PDB", PI_WP)):
    switches_p.append((net, Mos(x, yp_top - w, "p", w, SW_L, flip=True, contact="l")))
    x = switches_p[-1][1].right + DG
dring = (dring_x, pring_y, x - DG + MARGIN + TAP, pring[3])
tap_ring(*dring, "n")
box("nwell", dring[0] - 0.4, dring[1] - 0.4, dring[2] + 0.4, dring[3] + 0.4)
wire("met1", pring[2] - TAP / 2, y_vdd, dring[0] + TAP / 2, y_vdd, 0.32)    # VDD over the small ring
assert dring[2] <= nring[2]
for net, m in switches_p:
    m.strip(0, y_vdd)
    tie("PD" if net == "PDB" else "PDB", m.gate[0], m.gate[2])
    tie(net, m.sx(1), m.at(0.5))

# the small ring's VSS down to the NMOS ring
for x in (sring[0] + TAP / 2, sring[2] - TAP / 2):
    wire("met1", x, y_vss_s, x, nring[3] - TAP / 2, 0.5)

# ---- between the rows: VBP, VCP and VBPC from the NMOS drains up
join_tracks(nunits[5][1].x - DG / 2, "VBP_N", "VBP")
join_tracks(nunits[7][1].x - DG / 2, "VCP_N", "VCP")
join_tracks(nunits[8][1].right + DG / 2, "VBPC_N", "VBPC")
join_tracks(nunits[13][1].right + DG / 2, "VBP_N", "VBP")

# ---- tracks, ports at the right edge
x_edge = nring[2]
ports = ["IBIAS", "VBP", "VBN", "VCN", "VTR", "VBPC", "VCP", "PD"]
for net in ports:
    on_track(net, x_edge - 0.3)
for net, (xa, xb) in spans.items():
    wire("met2", xa, tracks[net], xb, tracks[net], 0.3)
for net in ports:
    label("met2", x_edge - 0.3, tracks[net], net)
label("met1", nring[0] + 0.3, y_vss, "VSS")
label("met1", pring[0] + 0.3, y_vdd, "VDD")
width, height = x_edge, pring[3] + 0.4

if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/litint_bias.gds"
    write(out)
    print(f"{out}: {width:.1f} x {height:.1f} um")
