#!/usr/bin/env python3
# litint_ladder layout (sky130A), drawn with klayout.db
import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "spice", "gen"))
from litint_ladder import HI0, LO0, N, W, L  # noqa: E402  (the netlist generator's constants)

from primitives import (CAP_GAP, GB, GBH, SD, Mos, box, cut, label, mim, stack, start,  # noqa: E402
                        tap_strip, via1, via2, wire, write)

# ---- string of res_high_po units (the kit's PCell geometry for w = 1.41)
ROW_UNITS = 31                  # odd, so that a row ends on the other head from its start
ROWS = N // ROW_UNITS
ROWS_A = 8                      # rows in the left array; the rest in the right one
HEAD = 2.08                     # poly of a contact head, beyond the body
PX = W + 0.48
PY = L + 2 * HEAD + 1.0         # room for a VSS shield between rows
PAD = 0.655                     # half width of a head's met1
TAP_OFFSET = 0.45               # tap wire beside the middle of its strap
RING = 1.2                      # resistor marker to substrate ring

# ---- transmission-gate cells and inverters (spice/litint_ladder.spice)
TG_WN, TG_WP, TG_L = 1, 2, 0.15
INV_WN, INV_WP, INV_LP = 0.42, 0.84, 0.18
PAIR = PX - 0.44                # second device of a cell, so that its inputs sit one unit apart
LINE = 0.6                      # pitch of gate lines and tracks
INV_PITCH = 2.4

# ---- bottom switch and PD's inverter, above the right array
SB_W, SB_L, SB_NF = 12, 0.15, 4
PI_WN, PI_WP, PI_L = 0.42, 0.84, 0.5

# ---- decaps: seven 30 x 30 um plates an output
MIM_SIDE, MIM_COLS, MIM_ROWS = 30, 5, 3

assert N % ROW_UNITS == 0 and ROW_UNITS % 2 == 1 and abs(W - 1.41) < 1e-9

_, cell_top = start("litint_ladder")


def grid(v, up):
    # a 10 nm grid, so that tap contacts keep their pitch
    return (math.ceil if up else math.floor)(round(v * 100, 6)) / 100


# ======================================================================================
# the string: two arrays of rows, each with a dummy unit at both ends of every row and a
# dummy row above and below; every row runs downward into the next, the left array's
# last row into the right array's first by a met2 link
# Each tree's taps lie in the two bottom rows of an array, so that no tap wire crosses more
# than one row, and VSS shields run along and between the rows. Both keep the coupling
# capacitors of the extraction down, which every whole-channel transient pays for.
def slot(r):
    # (array, row slot from the bottom) of string row r
    return (0, ROWS_A - 1 - r) if r < ROWS_A else (1, ROWS - 1 - r)


def position(r, q):
    # column of the q-th unit along row r; the bottom rows run left to right
    return q if slot(r)[1] % 2 == 0 else ROW_UNITS - 1 - q


ARRAY_X = [0.0, 0.0]
SLOTS = [ROWS_A, ROWS - ROWS_A]


def x_unit(a, p):
    return ARRAY_X[a] + p * PX


def y_unit(s):
    return s * PY


def head_y(s, top):
    # middle of a head's met1
    return y_unit(s) + (1 if top else -1) * (L + HEAD - 0.085) / 2


def unit(cx, cy, dummy=False):
    # A dummy lacks only the resistor marker (66/13, no mask): it prints as a unit and
    # extracts as a piece of its VSS frame, with no device or inner node.
    box("poly", cx - W / 2, cy - L / 2 - HEAD, cx + W / 2, cy + L / 2 + HEAD)
    if not dummy:
        box("polyres", cx - W / 2, cy - L / 2, cx + W / 2, cy + L / 2)
    for sign in (1, -1):
        for sx in (-0.355, 0.355):
            box("licon", cx + sx - 0.095, cy + sign * L / 2, cx + sx + 0.095, cy + sign * (L / 2 + 2.0))
        box("li", cx - W / 2, cy + sign * (L / 2 - 0.08), cx + W / 2, cy + sign * (L / 2 + HEAD))
        for k in range(6):
            for mx in (-0.54, -0.18, 0.18, 0.54):
                cut("mcon", cx + mx, cy + sign * (L / 2 + 0.095 + 0.36 * k), 0.17)
        box("met1", cx - PAD, cy + sign * (L / 2 - 0.055), cx + PAD, cy + sign * (L / 2 + HEAD - 0.03))


def shield(x1, x2, y):
    # li and met1 line on VSS, joined by contacts every micron
    box("li", x1, y - 0.15, x2, y + 0.15)
    box("met1", x1, y - 0.15, x2, y + 0.15)
    for k in range(int((x2 - x1 - 0.6) / 1.0) + 1):
        cut("mcon", x1 + 0.3 + k, y, 0.17)


def array(a):
    """Units, implants, dummy frame and substrate ring of array a; returns the ring."""
    top = SLOTS[a]
    for s in range(-1, top + 1):
        for p in range(-1, ROW_UNITS + 1):
            unit(x_unit(a, p), y_unit(s), s in (-1, top) or p in (-1, ROW_UNITS))
    x_lo, x_hi = x_unit(a, -1) - W / 2, x_unit(a, ROW_UNITS) + W / 2
    y_lo, y_hi = y_unit(-1) - L / 2 - HEAD, y_unit(top) + L / 2 + HEAD
    box("rpm", x_lo - 0.2, y_lo - 0.2, x_hi + 0.2, y_hi + 0.2)
    box("psdm", x_lo - 0.11, y_lo - 0.11, x_hi + 0.11, y_hi + 0.11)
    box("npc", x_lo - 0.095, y_lo - 0.095, x_hi + 0.095, y_hi + 0.095)

    # dummies: one met1 frame over them, on VSS
    y_pad = L / 2 + HEAD - 0.03
    x1, x2 = x_unit(a, -1) - PAD, x_unit(a, ROW_UNITS) + PAD
    box("met1", x1, y_unit(-1) - y_pad, x2, y_unit(-1) + y_pad)
    box("met1", x1, y_unit(top) - y_pad, x2, y_unit(top) + y_pad)
    box("met1", x1, y_unit(-1), x1 + 2 * PAD, y_unit(top))
    box("met1", x2 - 2 * PAD, y_unit(-1), x2, y_unit(top))

    # a VSS shield in li and met1 along each row, over the bodies between the heads
    for s in range(top):
        shield(x1, x2, y_unit(s))

    ring = (grid(x_lo - 0.2 - RING - 0.5, False), grid(y_lo - 0.2 - RING - 0.5, False),
            grid(x_hi + 0.2 + RING + 0.5, True), grid(y_hi + 0.2 + RING + 0.5, True))
    tap_strip(ring[0], ring[1], ring[2], ring[1] + 0.5, "p")
    tap_strip(ring[0], ring[3] - 0.5, ring[2], ring[3], "p")
    tap_strip(ring[0], ring[1], ring[0] + 0.5, ring[3], "p", inset=0.7)
    tap_strip(ring[2] - 0.5, ring[1], ring[2], ring[3], "p", inset=0.7)
    box("met1", ring[0] + 0.1, y_unit(-1) - 1.0, x1, y_unit(-1) + 1.0)
    box("met1", x2, y_unit(-1) - 1.0, ring[2] - 0.1, y_unit(-1) + 1.0)
    return ring


# the right array's ring 2 um from the left one's, room for the link between them
rings = [array(0)]
ARRAY_X[1] = grid(rings[0][2] + 2.0 + (PX + W / 2 + 0.2 + RING + 0.5), True)
rings.append(array(1))
for y in (rings[1][1] + 0.25, rings[1][3] - 0.25):
    box("met1", rings[0][2] - 0.5, y - 0.16, rings[1][0] + 0.5, y + 0.16)

# straps along each row, and down from each row's last unit to the next row
node_at = {}                    # node -> (array, slot, left column of its strap, top head)
row_end = {}                    # node -> (array, slot, column) where a row ends
for r in range(ROWS):
    a, s = slot(r)
    for q in range(ROW_UNITS - 1):
        p1, p2 = sorted((position(r, q), position(r, q + 1)))
        upper = q % 2 == 1
        box("met1", x_unit(a, p1) - PAD, head_y(s, upper) - 1.0, x_unit(a, p2) + PAD, head_y(s, upper) + 1.0)
        node_at[r * ROW_UNITS + q + 1] = (a, s, p1, upper)
    p_end = position(r, ROW_UNITS - 1)
    row_end[(r + 1) * ROW_UNITS] = (a, s, p_end)
    if s > 0:
        box("met1", x_unit(a, p_end) - PAD, y_unit(s - 1) + L / 2, x_unit(a, p_end) + PAD, y_unit(s) - L / 2)
        # VSS shield in li and met1 between the two rows, from the dummy column to the strap
        y = y_unit(s) - PY / 2
        if p_end == 0:
            x1, x2 = x_unit(a, 0) + PAD + 0.35, x_unit(a, ROW_UNITS)
        else:
            x1, x2 = x_unit(a, -1), x_unit(a, p_end) - PAD - 0.35
        shield(x1, x2, y)

# the left array's last row into the right array's first, in met2
a, s, p = row_end[ROWS_A * ROW_UNITS]
b, t = slot(ROWS_A)
p_next = position(ROWS_A, 0)
x_link = (rings[0][2] + rings[1][0]) / 2
y_from, y_to = head_y(s, False), head_y(t, True)
via1(x_unit(a, p), y_from)
via1(x_unit(b, p_next), y_to)
wire("met2", x_unit(a, p), y_from, x_link, y_from, 0.4)
wire("met2", x_link, y_from, x_link, y_to, 0.4)
wire("met2", x_link, y_to, x_unit(b, p_next), y_to, 0.4)

# VRH from the last unit's bottom head
a, s, p = row_end[N]
x_vrh, y_vrh = x_unit(a, p) + 0.5, head_y(s, False)
via1(x_vrh, y_vrh)


def tap_place(n, main_row):
    """(x of its wire, y of its via, kind) of string node n; kind "main" for a strap in the row of
    code 31's tap, "fold" for one in the other row, "end" for a row's end."""
    if n in row_end:
        a, s, p = row_end[n]
        return x_unit(a, p), y_unit(s) - PY / 2, "end"
    a, s, p, upper = node_at[n]
    x_mid = x_unit(a, p) + PX / 2
    if s == main_row:
        return x_mid - TAP_OFFSET, head_y(s, upper), "main"
    return x_mid + TAP_OFFSET, head_y(s, upper), "fold"


# ======================================================================================
# transmission-gate trees, one under each array: leaves in a row under their taps, the other
# four levels in a second row in order between them; P nearest the string, N beyond


class Tree:
    def __init__(self, y_base, taps, bit, out_net):
        # v runs down from y_base, away from the string
        self.base, self.taps, self.bit, self.out_net = y_base, taps, bit, out_net
        self.main_row = node_at[taps[31]][1]

    def y(self, v):
        return self.base - v

    def wire2(self, x, v1, v2):
        wire("met2", x, self.y(v1), x, self.y(v2), 0.2)

    def track(self, v, x1, x2):
        wire("met1", x1, self.y(v), x2, self.y(v), 0.26)
        via1(x1, self.y(v))
        via1(x2, self.y(v))

    def mos(self, x, v1, kind, w, bar_in, l=TG_L):
        # diffusion from v1 to v1 + w; its gate bar toward the string (bar_in) or away from it
        return Mos(x, self.y(v1 + w), kind, w, l, flip=not bar_in, contact="c")

    @staticmethod
    def row(v0, lines_p, lines_n):
        """v marks of a row of cells from v0, with gate lines on both sides."""
        k = len(lines_p)
        m = {"ntap": v0, "pad_p": v0 + 0.75 + LINE * k}
        m["p"] = m["pad_p"] + 0.365
        m["cross"] = m["p"] + TG_WP + 0.5
        m["n"] = m["p"] + TG_WP + 1.0
        m["pad_n"] = m["n"] + TG_WN + 0.365
        m["ptap"] = m["pad_n"] + LINE * k + 0.5
        m["end"] = m["ptap"] + 0.5
        m["lines_p"] = {net: m["pad_p"] - LINE * (i + 1) for i, net in enumerate(lines_p)}
        m["lines_n"] = {net: m["pad_n"] + LINE * (i + 1) for i, net in enumerate(lines_n)}
        return m

    def gate(self, mos, line_v, hop_x):
        gx, gy = mos.gate[0], mos.gate[2]
        if abs(self.y(line_v) - gy) < LINE + 0.01:
            wire("met1", gx, gy, gx, self.y(line_v), 0.26)
            return
        wire("met1", gx, gy, hop_x, gy, 0.23)
        via1(hop_x, gy)
        wire("met2", hop_x, gy, hop_x, self.y(line_v), 0.2)
        via1(hop_x, self.y(line_v))

    def cell(self, m, x, s, sb, inputs_on_p):
        """One litint_ladder_tg2 from x; A's pair on the left where the codes rise to the right."""
        left_p = self.mos(x, m["p"], "p", TG_WP, True)
        right_p = self.mos(x + PAIR, m["p"], "p", TG_WP, True)
        left_n = self.mos(x, m["n"], "n", TG_WN, False)
        right_n = self.mos(x + PAIR, m["n"], "n", TG_WN, False)
        for p, n in ((left_p, left_n), (right_p, right_n)):
            for i in (0, 1):
                wire("met1", p.sx(i), self.y(m["p"] + 1.0), n.sx(i), self.y(m["n"] + 0.5), 0.26)
        wire("met1", left_p.sx(1), self.y(m["cross"]), right_p.sx(0), self.y(m["cross"]), 0.26)
        # (PMOS, NMOS) gates: A's take S and SB (A passes while S is low), B's the other way
        gates_left, gates_right = (s, sb), (sb, s)
        if not self.rising:
            gates_left, gates_right = gates_right, gates_left
        self.gate(left_p, m["lines_p"][gates_left[0]], x + 0.6)
        self.gate(right_p, m["lines_p"][gates_right[0]], x + 1.45)
        self.gate(left_n, m["lines_n"][gates_left[1]], x + 0.6)
        self.gate(right_n, m["lines_n"][gates_right[1]], x + 1.59)
        outer = (left_p.sx(0), right_p.sx(1))
        pins = dict(zip("AB" if self.rising else "BA", outer), Y=x + 1.09)
        v_pin = m["p"] + 1.0 if inputs_on_p else m["n"] + 0.5
        for x_pin in outer:
            via1(x_pin, self.y(v_pin))
        via1(pins["Y"], self.y(m["cross"]))
        return pins

    def inverter(self, m, x, s, sb):
        p = self.mos(x, m["p"], "p", INV_WP, True, INV_LP)
        n = self.mos(x, m["n"] + TG_WN - INV_WN, "n", INV_WN, False)
        v_p, v_n = m["p"] + INV_WP / 2, m["n"] + TG_WN - INV_WN / 2
        wire("met1", p.sx(1), self.y(v_p), n.sx(1), self.y(v_n), 0.26)
        wire("met1", p.sx(1), self.y(m["cross"]), x + 1.1, self.y(m["cross"]), 0.26)
        via1(x + 1.1, self.y(m["cross"]))
        for x_line, net in ((x + 1.1, sb), (x - 0.4, s)):
            self.wire2(x_line, m["lines_p"][net], m["lines_n"][net])
            via1(x_line, self.y(m["lines_p"][net]))
            via1(x_line, self.y(m["lines_n"][net]))
        for mos in (p, n):
            gx, gy = mos.gate[0], mos.gate[2]
            wire("met1", gx, gy, x - 0.4, gy, 0.23)
            via1(x - 0.4, gy)
        # sources straight out to the taps
        for mos, v_dev, v_tap in ((p, v_p, m["ntap"] + 0.25), (n, v_n, m["ptap"] + 0.25)):
            via1(mos.sx(0), self.y(v_dev))
            self.wire2(mos.sx(0), v_dev, v_tap)
            via1(mos.sx(0), self.y(v_tap))

    def draw(self):
        s_net = lambda l: "T%s%d" % (self.bit, l)
        sb_net = lambda l: "T%sB%d" % (self.bit, l)

        # ---- taps: straight down to the leaves, or by the jog tracks for those off their place
        places = {c: tap_place(n, self.main_row) for c, n in self.taps.items()}
        main = sorted(c for c, (_, _, kind) in places.items() if kind == "main")
        self.rising = places[main[-1]][0] > places[main[0]][0]
        step = PX if self.rising else -PX
        pin_x = {c: places[main[0]][0] + (c - main[0]) * step for c in range(32)}
        assert all(abs(places[c][0] - pin_x[c]) < 1e-6 for c in main)
        leaf_x = [min(pin_x[2 * m], pin_x[2 * m + 1]) - SD / 2 for m in range(16)]
        jogs = sorted(c for c in places if c not in main)
        ma = self.row(0.8 + LINE * (len(jogs) + 1), [sb_net(0), s_net(0)], [s_net(0), sb_net(0)])
        v_pin = ma["p"] + 1.0
        for x, y, _ in places.values():
            via1(x, y)
        for c in main:
            x, y, _ = places[c]
            wire("met2", x, y, x, self.y(v_pin), 0.2)
        for k, c in enumerate(jogs):
            x, y, _ = places[c]
            v = 0.8 + LINE * k
            wire("met2", x, y, x, self.y(v), 0.2)
            self.track(v, x, pin_x[c])
            self.wire2(pin_x[c], v, v_pin)

        # ---- leaves
        below = [self.cell(ma, x, s_net(0), sb_net(0), True)["Y"] for x in leaf_x]

        # ---- levels 1 to 4 in order between the leaves
        v_ch1 = ma["end"] + LINE
        mb = self.row(ma["end"] + 2 * LINE,
                      [n for l in range(1, 5) for n in (sb_net(l), s_net(l))],
                      [n for l in range(1, 5) for n in (s_net(l), sb_net(l))])
        v_tracks = {l: mb["end"] + LINE * l for l in range(1, 4)}
        row_b = []
        for level in range(1, 5):
            here = []
            for j in range(16 >> level):
                x = (leaf_x[(2 * j) << (level - 1)] + leaf_x[((2 * j + 2) << (level - 1)) - 1]) / 2
                row_b.append(x)
                pins = self.cell(mb, x, s_net(level), sb_net(level), level == 1)
                for name, child in (("A", below[2 * j]), ("B", below[2 * j + 1])):
                    if level == 1:
                        self.wire2(child, ma["cross"], v_ch1)
                        self.track(v_ch1, child, pins[name])
                        self.wire2(pins[name], v_ch1, mb["p"] + 1.0)
                    else:
                        self.track(v_tracks[level - 1], child, pins[name])
                        self.wire2(pins[name], mb["n"] + 0.5, v_tracks[level - 1])
                here.append(pins["Y"])
                # the root drops past the last track, to its stack up to the decaps
                self.wire2(pins["Y"], mb["cross"], v_tracks[level] if level < 4 else v_tracks[3] + 1.0)
            below = here

        # ---- bit inverters at the inner end, beyond leaf 15
        inward = 1 if self.rising else -1
        x_inv = {0: leaf_x[15] + (4.4 if self.rising else -2.86)}
        x_b = max(row_b) if self.rising else min(row_b)
        for level in range(1, 5):
            x_inv[level] = x_b + (4.4 if self.rising else -2.86) + inward * INV_PITCH * (level - 1)
        for level, x in x_inv.items():
            self.inverter(ma if level == 0 else mb, x, s_net(level), sb_net(level))

        # ---- gate lines, to the block's edge for the code bits
        xs = leaf_x + list(x_inv.values())
        self.x1, self.x2 = min(xs) - 0.8, max(xs) + 2.6
        for m in (ma, mb):
            for v in list(m["lines_p"].values()) + list(m["lines_n"].values()):
                wire("met1", self.x1, self.y(v), self.x2, self.y(v), 0.26)
        self.rows = (ma, mb)
        self.root = (below[0], self.y(v_tracks[3] + 1.0))
        self.ports = [(self.y(m["lines_p"][s_net(l)]), s_net(l)) for m, ls in ((ma, [0]), (mb, [1, 2, 3, 4])) for l in ls]


y_trees = rings[0][1] - 0.5
lo = Tree(y_trees, {c: LO0 - c for c in range(32)}, "N", "VTH_LO")
hi = Tree(y_trees, {c: HI0 + c for c in range(32)}, "P", "VTH_HI")
lo.draw()
hi.draw()
for m1, m2 in zip(lo.rows, hi.rows):      # the two trees share their wells and taps
    assert [m1[k] for k in ("ntap", "p", "ptap")] == [m2[k] for k in ("ntap", "p", "ptap")]

# ======================================================================================
# wells and taps of both trees, supplies down the left edge
x_vdd, x_vss = grid(min(lo.x1, hi.x1) - 3.0, False), grid(min(lo.x1, hi.x1) - 5.0, False)
x_edge = x_vss - 2.0
pitch = MIM_SIDE + CAP_GAP
x_mim = x_edge + 1.0
x_mim_right = x_mim + MIM_COLS * pitch - CAP_GAP
x_right = grid(max(lo.x2 + 2.0, hi.x2 + 2.0, rings[1][2] + 2.0, x_mim_right + 1.0), True)
for m in lo.rows:
    y1, y2 = sorted((lo.y(m["ntap"]), lo.y(m["ntap"] + 0.5)))
    tap_strip(x_vdd - 0.5, y1, x_right - 1.0, y2, "n")
    y1, y2 = sorted((lo.y(m["ntap"] - 0.4), lo.y(m["p"] + TG_WP + 0.4)))
    box("nwell", x_vdd - 0.9, y1, x_right - 0.6, y2)
    y1, y2 = sorted((lo.y(m["ptap"]), lo.y(m["ptap"] + 0.5)))
    tap_strip(x_vss - 0.5, y1, x_right - 1.0, y2, "p")
    for dx in (-0.25, 0.25):
        via1(x_vdd + dx, lo.y(m["ntap"] + 0.25))
        via1(x_vss + dx, lo.y(m["ptap"] + 0.25))
for tree, x_port in ((lo, x_edge), (hi, x_right)):
    for y, net in tree.ports:
        wire("met1", x_port, y, tree.x1 if x_port < tree.x1 else tree.x2, y, 0.26)
        label("met1", x_port + (0.3 if x_port < tree.x1 else -0.3), y, net)

y_bottom = lo.root[1] - 1.0
y_top = rings[0][3]
wire("met2", x_vss, y_bottom, x_vss, y_top, 1.0)
wire("met2", x_vdd, y_bottom, x_vdd, y_top, 1.0)
for y in (rings[0][1] + 0.25, rings[0][3] - 0.25):
    box("met1", x_vss - 0.5, y - 0.16, rings[0][0] + 0.5, y + 0.16)
    for dx in (-0.25, 0.25):
        via1(x_vss + dx, y)
label("met2", x_vss, y_bottom + 0.5, "VSS")
label("met2", x_vdd, y_bottom + 0.5, "VDD")

# VRH out to the right edge
wire("met2", x_vrh, y_vrh, x_right, y_vrh, 0.4)
label("met2", x_right - 0.3, y_vrh, "VRH")

# ======================================================================================
# bottom switch above the right array, its sources on that ring's top strip
# The string's foot (SB, the first unit's top head) reaches it over the gap between the arrays
# in 13 um of wide met2, about 3 Ohm.
a, s = slot(0)
p = position(0, 0)
y_ring = rings[1][3] - 0.25
x_sb = rings[1][0] + 0.8
xsb = Mos(x_sb, y_ring + 1.0, "n", SB_W / SB_NF, SB_L, nf=SB_NF)
for i in range(0, SB_NF + 1, 2):
    xsb.strip(i, y_ring)
y_sb = xsb.at(0.5)
x_gap = (rings[0][2] + rings[1][0]) / 2
via1(x_unit(a, p), head_y(s, True))
wire("met2", x_unit(a, p), head_y(s, True), x_gap, head_y(s, True), 0.6)
wire("met2", x_gap, head_y(s, True), x_gap, y_sb, 0.6)
wire("met2", x_gap, y_sb, xsb.sx(SB_NF - 1), y_sb, 0.4)
for i in range(1, SB_NF, 2):
    via1(xsb.sx(i), y_sb)

# PD's inverter right of it, its PMOS in a small n-well above the NMOS, drains joined on the
# left and gates on the right
x_pi = xsb.right + 1.0
pi_n = Mos(x_pi, xsb.y, "n", PI_WN, PI_L, contact="r")
pi_p = Mos(x_pi, pi_n.gate_edge + 0.8 + GB + GBH, "p", PI_WP, PI_L, flip=True, contact="r")
pi_n.strip(1, y_ring)
y_ntap = pi_p.y + PI_WP + 0.6
tap_strip(x_pi + 0.5, y_ntap, x_pi + 2.5, y_ntap + 0.5, "n")
box("nwell", x_pi - 0.5, pi_n.gate_edge + 0.05, x_pi + 2.9, y_ntap + 0.9)
pi_p.strip(1, y_ntap + 0.25)
wire("met1", pi_n.gate[0], pi_n.gate[2], pi_p.gate[0], pi_p.gate[2], 0.26)
y_pdb = xsb.gate[2]
wire("met1", pi_n.sx(0), pi_n.at(0.5), pi_n.sx(0), y_pdb, 0.26)
wire("met1", xsb.gate[1], y_pdb, pi_n.sx(0), y_pdb, 0.23)

# PD out to the right edge, VDD from the left edge's rail over the left array's dummy row
y_pd = (pi_n.gate[2] + pi_p.gate[2]) / 2
via1(pi_n.gate[0], y_pd)
wire("met2", pi_n.gate[0], y_pd, x_right, y_pd, 0.3)
label("met2", x_right - 0.3, y_pd, "PD")
for dx in (0.75, 1.75):
    via1(x_pi + dx, y_ntap + 0.25)
wire("met2", x_vdd, y_ntap + 0.25, x_pi + 1.75, y_ntap + 0.25, 0.5)

# ======================================================================================
# decaps over the whole block: the bottom plates one met3 sheet on VSS, the top plates
# joined in met4 for each output, VTH_LO's on the left and VTH_HI's on the right
y_mim = y_top - (MIM_ROWS * pitch - CAP_GAP) - 1.0
y_mim_top = y_mim + MIM_ROWS * pitch - CAP_GAP
slots = {"VTH_LO": [(i, j) for i in (0, 1) for j in range(MIM_ROWS)] + [(2, 0)],
         "VTH_HI": [(i, j) for i in (3, 4) for j in range(MIM_ROWS)] + [(2, MIM_ROWS - 1)]}
for places in slots.values():
    for i, j in places:
        mim(x_mim + i * pitch, y_mim + j * pitch, MIM_SIDE)
box("met3", x_mim - 1.0, y_mim - 1.0, x_mim_right + 1.0, y_mim_top + 1.0)
for j in range(MIM_ROWS + 1):
    via2(x_vss, y_mim + j * pitch - CAP_GAP / 2)


def plates(i1, j1, i2, j2):
    # met4 over plates (i1, j1) to (i2, j2), across the gaps between them
    box("met4", x_mim + i1 * pitch - 0.3, y_mim + j1 * pitch - 0.3,
        x_mim + i2 * pitch + MIM_SIDE + 0.3, y_mim + j2 * pitch + MIM_SIDE + 0.3)


plates(0, 0, 1, MIM_ROWS - 1)
plates(1, 0, 2, 0)
plates(3, 0, 4, MIM_ROWS - 1)
plates(2, MIM_ROWS - 1, 3, MIM_ROWS - 1)

# each mux root up to its plates from a stack below the array
for tree in (lo, hi):
    x_root, y_root = tree.root
    stack(x_root, y_root, 2, 4)
    wire("met4", x_root, y_root, x_root, y_mim + MIM_SIDE / 2, 1.0)
    label("met4", x_root, y_root, tree.out_net)

if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/litint_ladder.gds"
    write(out)
    size = cell_top.dbbox()
    print(f"{out}: {size.width():.1f} x {size.height():.1f} um")
