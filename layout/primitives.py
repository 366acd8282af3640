"""Drawing primitives for the litint blocks (sky130A, klayout.db): boxes and wires, contacts and
vias, a MOS with its strips and gate bar, taps and rings, MIM units, labels and pins.
Each block script calls start() once, then draws into that cell."""
import math

import klayout.db as db

# ---- process geometry (um)
SD = 0.29          # contacted source/drain length
ENDCAP = 0.15      # poly past diffusion
GB = 0.2           # diffusion to gate contact bar
GBH = 0.33         # gate contact bar height
DG = 0.8           # diffusion to diffusion inside a row
CAP_GAP = 1.2      # capm to capm
TAP = 0.5          # tap strip width
GRID = 0.005

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "lvtn": (125, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "rpm": (86, 20), "polyres": (66, 13), "via4": (71, 44), "met5": (72, 20),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}
PINS = {"met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16), "met5": (72, 16)}

layout = None
top = None
LY = {}


def start(name):
    """A new layout whose top cell is `name`; every primitive below draws into it."""
    global layout, top
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    LY.clear()
    LY.update({key: layout.layer(*ld) for key, ld in LAYERS.items()})
    return layout, top


def snap(v):
    return round(v / GRID) * GRID


def box(layer, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    top.shapes(LY[layer]).insert(db.DBox(x1, y1, x2, y2))


def wire(layer, x1, y1, x2, y2, w):
    # straight segment, square ends half a width past each point
    h = w / 2
    box(layer, min(x1, x2) - h, min(y1, y2) - h, max(x1, x2) + h, max(y1, y2) + h)


def label(layer, x, y, text):
    top.shapes(layout.layer(*LABELS[layer])).insert(db.DText(text, snap(x), snap(y)))
    pin = layout.layer(*PINS[layer])
    top.shapes(pin).insert(db.DBox(snap(x) - 0.07, snap(y) - 0.07, snap(x) + 0.07, snap(y) + 0.07))


def cut(layer, x, y, size):
    # a square cut centred on the grid point nearest (x, y)
    x, y, h = snap(x), snap(y), size / 2
    top.shapes(LY[layer]).insert(db.DBox(x - h, y - h, x + h, y + h))


# ---- contacts and vias (centred on x, y)
def via1(x, y):
    x, y = snap(x), snap(y)
    cut("via1", x, y, 0.15)
    box("met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    box("met2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def via2(x, y):
    x, y = snap(x), snap(y)
    cut("via2", x, y, 0.2)
    box("met2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    box("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def via3(x, y):
    x, y = snap(x), snap(y)
    cut("via3", x, y, 0.2)
    box("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    box("met4", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def stack(x, y, low, high):
    # vias from metal `low` up to metal `high` (1..4) at one point
    for level in range(low, high):
        (via1, via2, via3)[level - 1](x, y)


def contact_rows(length, pitch=0.36, margin=0.06, size=0.17):
    # centres of a row of contacts along `length`
    n = max(1, int((length - 2 * margin - size) / pitch + 1e-9) + 1)
    span = (n - 1) * pitch
    return [length / 2 - span / 2 + i * pitch for i in range(n)]


class Mos:
    """One device, fingers side by side; (x, y) is the diffusion's lower left corner.

    The gate contact bar sits above the diffusion (below it when flip is set). contact picks
    where the bar is contacted: over the left strip ("l"), the right strip ("r") or each finger ("c").
    """

    def __init__(self, x, y, kind, w, l, nf=1, lvt=False, flip=False, contact="c"):
        self.x, self.y, self.w, self.l, self.nf, self.flip = x, y, w, l, nf, flip
        self.length = nf * l + (nf + 1) * SD
        shapes = []
        add = lambda layer, *b: shapes.append((layer, b))
        add("diff", 0, 0, self.length, w)
        add("nsdm" if kind == "n" else "psdm", -0.125, -0.125, self.length + 0.125, w + 0.125)
        if lvt:
            add("lvtn", -0.18, -0.18, self.length + 0.18, w + 0.18)
        by = w + GB
        fingers = [SD + i * (l + SD) for i in range(nf)]
        for gx in fingers:
            add("poly", gx, -ENDCAP, gx + l, by + GBH)
        if contact == "c":
            centres = [gx + l / 2 for gx in fingers]
            bx1, bx2 = min(fingers[0], centres[0] - 0.165), max(fingers[-1] + l, centres[-1] + 0.165)
        elif contact == "l":
            centres = [SD / 2]
            bx1, bx2 = SD / 2 - 0.165, fingers[-1] + l
        else:
            centres = [self.length - SD / 2]
            bx1, bx2 = fingers[0], self.length - SD / 2 + 0.165
        add("poly", bx1, by, bx2, by + GBH)
        cy = by + GBH / 2
        for cx in centres:
            add("licon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
            add("mcon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
        add("npc", centres[0] - 0.185, cy - 0.185, centres[-1] + 0.185, cy + 0.185)
        add("li", centres[0] - 0.165, cy - 0.085, centres[-1] + 0.165, cy + 0.085)
        add("met1", centres[0] - 0.145, cy - 0.115, centres[-1] + 0.145, cy + 0.115)
        self.gate_local = (centres[0], centres[-1], cy)
        rows = contact_rows(w)
        self.strips_local = []
        for i in range(nf + 1):
            sx = i * (l + SD) + SD / 2
            for ry in rows:
                add("licon", sx - 0.085, ry - 0.085, sx + 0.085, ry + 0.085)
                add("mcon", sx - 0.085, ry - 0.085, sx + 0.085, ry + 0.085)
            add("li", sx - 0.085, rows[0] - 0.165, sx + 0.085, rows[-1] + 0.165)
            add("met1", sx - 0.13, min(0, rows[0] - 0.145), sx + 0.13, max(w, rows[-1] + 0.145))
            self.strips_local.append(sx)
        for layer, (x1, y1, x2, y2) in shapes:
            if layer in ("licon", "mcon"):
                cut(layer, x + (x1 + x2) / 2, self.gy((y1 + y2) / 2), 0.17)
            else:
                box(layer, x + x1, self.gy(y1), x + x2, self.gy(y2))

    def gy(self, ly):
        return self.y + (self.w - ly if self.flip else ly)

    def sx(self, i):
        # x of strip i (0 = left)
        return self.x + self.strips_local[i]

    def at(self, fraction):
        # y at a fraction of the width, 0 at the gate-bar-far edge
        return self.gy(self.w * fraction)

    @property
    def gate(self):
        # (x_left, x_right, y) of the gate contact row
        a, b, cy = self.gate_local
        return self.x + a, self.x + b, self.gy(cy)

    @property
    def gate_edge(self):
        # outer edge of the gate bar (poly)
        return self.gy(self.w + GB + GBH)

    @property
    def right(self):
        return self.x + self.length

    def strip(self, i, y_to, w=0.26):
        # extends strip i in met1 to y_to
        x = self.sx(i)
        y_from = self.gy(self.w / 2)
        wire("met1", x, y_from, x, y_to, w)


def tap_strip(x1, y1, x2, y2, kind, inset=0.0):
    # one tap rectangle with its contacts and met1; kind "p" (psdm) or "n" (nsdm)
    box("tap", x1, y1, x2, y2)
    box("psdm" if kind == "p" else "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    horizontal = (x2 - x1) >= (y2 - y1)
    if horizontal:
        cy = (y1 + y2) / 2
        xs = [x1 + inset + c for c in contact_rows(x2 - x1 - 2 * inset, margin=0.25)]
        for cx in xs:
            cut("licon", cx, cy, 0.17)
            cut("mcon", cx, cy, 0.17)
        box("li", xs[0] - 0.165, cy - 0.085, xs[-1] + 0.165, cy + 0.085)
        box("met1", x1, cy - 0.16, x2, cy + 0.16)
    else:
        cx = (x1 + x2) / 2
        ys = [y1 + inset + c for c in contact_rows(y2 - y1 - 2 * inset, margin=0.25)]
        for cy in ys:
            cut("licon", cx, cy, 0.17)
            cut("mcon", cx, cy, 0.17)
        box("li", cx - 0.085, ys[0] - 0.165, cx + 0.085, ys[-1] + 0.165)
        box("met1", cx - 0.16, y1, cx + 0.16, y2)


def tap_ring(x1, y1, x2, y2, kind):
    # guard ring; (x1, y1, x2, y2) is its outer edge
    t = TAP
    tap_strip(x1, y1, x2, y1 + t, kind)
    tap_strip(x1, y2 - t, x2, y2, kind)
    tap_strip(x1, y1, x1 + t, y2, kind, inset=t + 0.2)
    tap_strip(x2 - t, y1, x2, y2, kind, inset=t + 0.2)


def mim(x, y, side):
    # one cap_mim_m3_1 unit: capm with via3 to met4 (met3 and met4 sheets drawn by the caller)
    box("capm", x, y, x + side, y + side)
    n = 5
    step = (side - 2.0) / (n - 1)
    for i in range(n):
        for j in range(n):
            cx, cy = x + 1.0 + i * step, y + 1.0 + j * step
            cut("via3", cx, cy, 0.2)


def mim_array(x0, y0, side, units, cols):
    # units in rows of `cols`; returns the capm bounding box
    rows = math.ceil(units / cols)
    pitch = side + CAP_GAP
    for k in range(units):
        i, j = k % cols, k // cols
        mim(x0 + i * pitch, y0 + j * pitch, side)
    width = min(units, cols) * pitch - CAP_GAP
    return x0, y0, x0 + width, y0 + rows * pitch - CAP_GAP


def split_row(x, y, kind, w, l, sides, lvt=False):
    """Fingers on one diffusion, each gate contacted on its own: sides[i] is "t" (contact above
    the diffusion) or "b" (below). Returns the strips' x and each gate's (x_left, x_right, y)."""
    nf = len(sides)
    length = nf * l + (nf + 1) * SD
    box("diff", x, y, x + length, y + w)
    box("nsdm" if kind == "n" else "psdm", x - 0.125, y - 0.125, x + length + 0.125, y + w + 0.125)
    if lvt:
        box("lvtn", x - 0.18, y - 0.18, x + length + 0.18, y + w + 0.18)
    gates = []
    for i, side in enumerate(sides):
        gx = x + SD + i * (l + SD)
        if side == "t":
            box("poly", gx, y - ENDCAP, gx + l, y + w + GB + GBH)
            cy = y + w + GB + GBH / 2
        else:
            box("poly", gx, y - GB - GBH, gx + l, y + w + ENDCAP)
            cy = y - GB - GBH / 2
        xs = [gx + c for c in contact_rows(l)]
        for cx in xs:
            cut("licon", cx, cy, 0.17)
            cut("mcon", cx, cy, 0.17)
        box("npc", xs[0] - 0.185, cy - 0.185, xs[-1] + 0.185, cy + 0.185)
        box("li", xs[0] - 0.165, cy - 0.085, xs[-1] + 0.165, cy + 0.085)
        box("met1", xs[0] - 0.145, cy - 0.115, xs[-1] + 0.145, cy + 0.115)
        gates.append((xs[0], xs[-1], cy))
    rows = contact_rows(w)
    strips = []
    for i in range(nf + 1):
        sx = x + SD / 2 + i * (l + SD)
        for ry in rows:
            cut("licon", sx, y + ry, 0.17)
            cut("mcon", sx, y + ry, 0.17)
        box("li", sx - 0.085, y + rows[0] - 0.165, sx + 0.085, y + rows[-1] + 0.165)
        box("met1", sx - 0.13, y, sx + 0.13, y + w)
        strips.append(sx)
    return strips, gates


def row(x, y, kind, w, l, count, lvt=False, flip=False):
    # `count` equal one-finger devices at a pitch of DG
    devices = []
    for _ in range(count):
        devices.append(Mos(x, y, kind, w, l, lvt=lvt, flip=flip))
        x = devices[-1].right + DG
    return devices


def tie_off(m, strip, y_rail):
    # a dummy: gate and both strips on one met1 net, taken to the rail at y_rail
    gx, _, gy = m.gate
    edge = m.gy(m.w)
    wire("met1", m.sx(strip), edge, m.sx(strip), gy, 0.26)
    wire("met1", m.sx(strip), gy, gx, gy, 0.26)
    m.strip(0, y_rail)
    m.strip(1, y_rail)


def riser(x, y1, y2, w=0.3):
    # met3 between two via2 points on met2
    via2(x, y1)
    via2(x, y2)
    wire("met3", x, y1, x, y2, w)


def diff_pair(x, y, kind, w, l, sides, wire_w=0.32):
    """A matched pair A B B A on one low-Vt diffusion with a dummy device at each end; x is the
    left dummy's diffusion edge. INP (B) takes the inner fingers, so the middle strip is its drain.
    INP's gates join on a met1 bar above the diffusion and INM's on one below, each run in met2 to
    x = 0 and labelled there, so that both inputs see equal wiring. Each dummy has its gate and
    both strips joined below the diffusion. sides gives each finger's gate contact, "t" on the
    INP bar or "b" on the INM bar ("bttb" for A B B A). Returns the pair's five strips' x and the
    two dummies."""
    dummy_left = Mos(x, y, kind, w, l, lvt=True)
    x = dummy_left.right + DG
    strips, gates = split_row(x, y, kind, w, l, sides, lvt=True)
    dummy_right = Mos(x + 4 * l + 5 * SD + DG, y, kind, w, l, lvt=True)

    x_bar = (gates[0][0] - 0.145, gates[3][1] + 0.145)
    for net, gy in (("INP", gates[1][2]), ("INM", gates[0][2])):
        box("met1", x_bar[0], gy - 0.115, x_bar[1], gy + 0.115)
        via1(gates[0][0], gy)
        wire("met2", 0, gy, gates[0][0], gy, wire_w)
        label("met2", 0.25, gy, net)

    y_tie = y - GB - GBH / 2
    for m, inner, outer in ((dummy_left, 1, 0), (dummy_right, 0, 1)):
        gx, _, gy = m.gate
        wire("met1", m.sx(outer), m.y + m.w, m.sx(outer), gy, 0.26)
        wire("met1", m.sx(outer), gy, gx, gy, 0.26)
        wire("met1", m.sx(inner), y_tie, m.sx(inner), m.y + 1.0, 0.26)
        wire("met1", m.sx(0), y_tie, m.sx(1), y_tie, 0.26)
        wire("met1", m.sx(outer), y_tie, m.sx(outer), m.y + 1.0, 0.26)
    return strips, dummy_left, dummy_right


def write(path):
    """Writes the layout to `path`, making its folder."""
    import os
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path)
