"""Drawn LO core (lo_core): divider, four LO buffer chains and both switching quads.

Run as `python layout/lo_core.py OUT.gds`; layout/plot.py makes doc/lo_core_layout.png from it.
"""
import math
import os
import sys
from contextlib import contextmanager

import gdstk

# device sizes, as in the cells' netlists
SIZES = """
divider xccp   cap_mim_m3_1  12.1  12.1
divider xccn   cap_mim_m3_1  12.1  12.1
divider xrbp   res_high_po   0.35  9.8
divider xrbn   res_high_po   0.35  9.8
latch   xrlp   res_high_po   2.85  4
latch   xrln   res_high_po   2.85  4
latch   xdp    nfet_01v8     20    0.15  1
latch   xdn    nfet_01v8     20    0.15  1
latch   xhp    nfet_01v8     12    0.15  1
latch   xhn    nfet_01v8     12    0.15  1
latch   xckp   nfet_01v8     16    0.15  2
latch   xckn   nfet_01v8     16    0.15  2
latch   xtail  nfet_01v8     100   0.5   10
lobuf   xa     nfet_01v8     10    0.15  1
lobuf   xb     nfet_01v8     10    0.15  1
lobuf   xla    pfet_01v8_lvt 16    0.35  1
lobuf   xlb    pfet_01v8_lvt 16    0.35  1
lobuf   xtail  nfet_01v8     72    1     6
lobuf   xpark  pfet_01v8     0.5   0.15  1
lobuf   xp2    pfet_01v8     12    0.15  1
lobuf   xn2    nfet_01v8     4     0.15  1
lobuf   xp3    pfet_01v8     12    0.15  1
lobuf   xn3    nfet_01v8     12    0.15  1
lobuf   xp4    pfet_01v8     32     0.18  1
lobuf   xn4    nfet_01v8     12     0.15  1
lobuf   xp5    pfet_01v8     24    0.15  4
lobuf   xn5    nfet_01v8     80    0.15  8
lobuf   xpd    pfet_01v8     32    0.15  4
quad    xpp    pfet_01v8     100   0.18  10
quad    xpn    pfet_01v8     100   0.18  10
quad    xnp    pfet_01v8     100   0.18  10
quad    xnn    pfet_01v8     100   0.18  10
"""
SIZE, MODEL = {}, {}
for line in SIZES.strip().splitlines():
    cell, name, model, *figures = line.split()
    w, l, *nf = (float(f) for f in figures)
    SIZE[cell, name] = (w, l, int(nf[0]) if nf else 1)
    MODEL[cell, name] = model

# GDS layers of the kit
NWELL, DNWELL, DIFF, TAP = (64, 20), (64, 18), (65, 20), (65, 44)
POLY, LICON, NPC, POLYRES = (66, 20), (66, 44), (95, 20), (66, 13)
NSDM, PSDM, RPM, LVTN = (93, 44), (94, 20), (86, 20), (125, 44)
LI, MCON, M1, VIA1 = (67, 20), (67, 44), (68, 20), (68, 44)
M2, VIA2, M3, VIA3, M4, CAPM = (69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (89, 44)
TEXT = {M1: (68, 5), M2: (69, 5), M3: (70, 5), M4: (71, 5)}
METALS = [M1, M2, M3, M4]
CUTS = {M2: VIA1, M3: VIA2, M4: VIA3}
WIRE = {M1: 0.26, M2: 0.3, M3: 0.4, M4: 0.4}
GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Rect:
    def __init__(self, x0, y0, x1, y1):
        self.x0, self.x1 = sorted((snap(x0), snap(x1)))
        self.y0, self.y1 = sorted((snap(y0), snap(y1)))

    @property
    def cx(self):
        return snap((self.x0 + self.x1) / 2)

    @property
    def cy(self):
        return snap((self.y0 + self.y1) / 2)

    def __repr__(self):
        return f"Rect({self.x0}, {self.y0}, {self.x1}, {self.y1})"


class Canvas:
    """Rectangles in um through a stack of mirror-and-shift frames."""

    def __init__(self):
        self.shapes = []
        self.labels = []
        self.frames = [(0.0, 0.0, 1, 1)]

    def pt(self, x, y):
        ox, oy, sx, sy = self.frames[-1]
        return snap(ox + sx * x), snap(oy + sy * y)

    @contextmanager
    def frame(self, dx=0.0, dy=0.0, mirror_x=False):
        ox, oy, sx, sy = self.frames[-1]
        self.frames.append((ox + sx * dx, oy + sy * dy, -sx if mirror_x else sx, sy))
        try:
            yield
        finally:
            self.frames.pop()

    def glob(self, box):
        return Rect(*self.pt(box.x0, box.y0), *self.pt(box.x1, box.y1))

    def rect(self, layer, x0, y0, x1, y1):
        box = Rect(x0, y0, x1, y1)
        self.shapes.append((layer, self.glob(box)))
        return box

    def grect(self, layer, box):
        return self.rect(layer, box.x0, box.y0, box.x1, box.y1)

    def label(self, text, layer, x, y):
        self.labels.append((text, TEXT[layer], *self.pt(x, y)))

    def write(self, path, name):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        cell = library.new_cell(name)
        for (layer, datatype), box in self.shapes:
            cell.add(gdstk.rectangle((box.x0, box.y0), (box.x1, box.y1),
                                     layer=layer, datatype=datatype))
        for text, (layer, texttype), x, y in self.labels:
            cell.add(gdstk.Label(text, (x, y), layer=layer, texttype=texttype))
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        library.write_gds(path)


C = Canvas()


# wiring, in the current frame

def wire(layer, points, width=None):
    width = width or WIRE[layer]
    half = width / 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        C.grect(layer, Rect(min(xa, xb) - half, min(ya, yb) - half,
                            max(xa, xb) + half, max(ya, yb) + half))


PAD = {M1: (0.32, 0.26), M2: (0.3, 0.5), M3: (0.6, 0.4), M4: (0.4, 0.6)}
CUT = {M2: 0.15, M3: 0.2, M4: 0.2}


def via(x, y, low, high):
    """Cuts and landing pads from metal low up to metal high at (x, y)."""
    first, last = METALS.index(low), METALS.index(high)
    for index in range(first, last + 1):
        width, height = PAD[METALS[index]]
        C.grect(METALS[index], Rect(x - width / 2, y - height / 2, x + width / 2, y + height / 2))
    for index in range(first + 1, last + 1):
        half = CUT[METALS[index]] / 2
        C.grect(CUTS[METALS[index]], Rect(x - half, y - half, x + half, y + half))


# devices, in the current frame

def fingers_of(w, nf, wmax):
    fingers = nf * math.ceil(w / nf / wmax - 1e-9)
    return fingers, snap(w / fingers)


def contacts(start, stop, size, pitch):
    """Centres of as many cuts as fit between start and stop, centred."""
    count = max(1, int((stop - start - size) / pitch + 1e-9) + 1)
    middle = snap((start + stop) / 2)
    return [snap(middle + (index - (count - 1) / 2) * pitch) for index in range(count)]


def mos(kind, x, y, w, l, nf, wmax, drain_at=None):
    """Multi-finger MOSFET with diffusion bottom-left at (x, y), gates vertical.

    Pins: gate bar (met1) above the diffusion, source bar (met1) below it, drain bar (met2)
    across the diffusion at drain_at.
    """
    fingers, wf = fingers_of(w, nf, wmax)
    sd = 0.29
    pitch = l + sd
    length = fingers * pitch + sd
    pins = {}
    C.rect(DIFF, x, y, x + length, y + wf)
    C.rect(NSDM if kind == "n" else PSDM, x - 0.125, y - 0.125, x + length + 0.125, y + wf + 0.125)

    # gates and their contact bar
    top = y + wf
    for index in range(fingers):
        gx = x + sd + index * pitch
        C.rect(POLY, gx, y - 0.13, gx + l, top + 0.63)
    gate_centres = [snap(x + sd + index * pitch + l / 2) for index in range(fingers)]
    C.rect(POLY, gate_centres[0] - l / 2 - 0.07, top + 0.3, gate_centres[-1] + l / 2 + 0.07, top + 0.63)
    C.rect(NPC, gate_centres[0] - 0.185, top + 0.28, gate_centres[-1] + 0.185, top + 0.65)
    for gc in gate_centres:
        C.rect(LICON, gc - 0.085, top + 0.38, gc + 0.085, top + 0.55)
        C.rect(MCON, gc - 0.085, top + 0.38, gc + 0.085, top + 0.55)
    C.rect(LI, gate_centres[0] - 0.165, top + 0.3, gate_centres[-1] + 0.165, top + 0.63)
    pins["g"] = C.rect(M1, gate_centres[0] - 0.165, top + 0.32, gate_centres[-1] + 0.165, top + 0.61)

    # source and drain stripes
    licon_y = contacts(y + 0.06, top - 0.06, 0.17, 0.34)
    li_y0, li_y1 = min(licon_y[0] - 0.165, y + wf / 2 - 0.18), max(licon_y[-1] + 0.165, y + wf / 2 + 0.18)
    mcon_y = contacts(li_y0, li_y1, 0.17, 0.36)
    strip_y0, strip_y1 = min(y, mcon_y[0] - 0.145), max(top, mcon_y[-1] + 0.145)
    drain_y = snap(y + wf / 2 if drain_at is None else y + drain_at)
    sources, drains = [], []
    for index in range(fingers + 1):
        sx = snap(x + index * pitch + sd / 2)
        for ly in licon_y:
            C.rect(LICON, sx - 0.085, ly - 0.085, sx + 0.085, ly + 0.085)
        C.rect(LI, sx - 0.085, li_y0, sx + 0.085, li_y1)
        for my in mcon_y:
            C.rect(MCON, sx - 0.085, my - 0.085, sx + 0.085, my + 0.085)
        if index % 2 == 0:
            C.rect(M1, sx - 0.13, y - 0.6, sx + 0.13, strip_y1)
            sources.append(sx)
        else:
            C.rect(M1, sx - 0.13, strip_y0, sx + 0.13, strip_y1)
            C.rect(VIA1, sx - 0.075, drain_y - 0.075, sx + 0.075, drain_y + 0.075)
            drains.append(sx)
    pins["s"] = C.rect(M1, sources[0] - 0.13, y - 0.6, sources[-1] + 0.13, y - 0.27)
    pins["d"] = C.rect(M2, drains[0] - 0.16, drain_y - 0.15, drains[-1] + 0.16, drain_y + 0.15)
    pins["box"] = Rect(x, y, x + length, y + wf)
    pins["sources"], pins["drains"], pins["gates"] = sources, drains, gate_centres
    return pins


def mos_size(w, l, nf, wmax):
    fingers, wf = fingers_of(w, nf, wmax)
    return snap(fingers * (l + 0.29) + 0.29), wf


def res_high_po(x, y, w, l, segments=1, space=1.0):
    """High-resistance poly resistor as series segments side by side, bodies vertical.

    Returns the met1 terminals of its two ends.
    """
    length = snap(l / segments)
    head = 2.1
    terminals = []
    for index in range(segments):
        sx = snap(x + index * (w + space))
        C.rect(POLY, sx, y - head, sx + w, y + length + head)
        C.rect(POLYRES, sx, y, sx + w, y + length)
        ends = []
        for low, high in ((y - 2.02, y - 0.02), (y + length + 0.02, y + length + 2.02)):
            count = max(1, int((w + 0.1) / 0.71))
            for cx in contacts(sx + w / 2 - count * 0.355, sx + w / 2 + count * 0.355, 0.19, 0.71):
                C.rect(LICON, cx - 0.095, low, cx + 0.095, high)
            C.rect(LI, sx, low - 0.06, sx + w, high + 0.06)
            for cx in contacts(sx + 0.11, sx + w - 0.11, 0.17, 0.36):
                for cy in contacts(low, high, 0.17, 0.36):
                    C.rect(MCON, cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
            ends.append(C.rect(M1, sx + 0.05 - (0.04 if w < 0.5 else 0), low - 0.03,
                               sx + w - 0.05 + (0.04 if w < 0.5 else 0), high + 0.03))
        terminals.append(ends)
    x1 = x + segments * w + (segments - 1) * space
    C.rect(RPM, min(x - 0.2, (x + x1) / 2 - 0.635), y - head - 0.2,
           max(x1 + 0.2, (x + x1) / 2 + 0.635), y + length + head + 0.2)
    C.rect(PSDM, x - 0.11, y - head - 0.11, x1 + 0.11, y + length + head + 0.11)
    C.rect(NPC, x - 0.095, y - head - 0.095, x1 + 0.095, y + length + head + 0.095)
    # series links alternate between the top and the bottom ends
    for index in range(segments - 1):
        end = 1 if index % 2 == 0 else 0
        a, b = terminals[index][end], terminals[index + 1][end]
        C.grect(M1, Rect(a.x0, a.y0, b.x1, a.y0 + 0.4) if end == 0 else Rect(a.x0, a.y1 - 0.4, b.x1, a.y1))
    first = terminals[0][0]
    last = terminals[-1][1 if segments % 2 else 0]
    return first, last


def res_span(w, l, segments=1, space=1.0):
    return snap(segments * w + (segments - 1) * space), snap(l / segments + 4.2)


def mim(x, y, w, l):
    """MIM cap on met3 with capm w by l at (x, y). Top plate met4 over it, bottom plate met3."""
    C.rect(CAPM, x, y, x + w, y + l)
    top = C.rect(M4, x + 0.195, y + 0.195, x + w - 0.195, y + l - 0.195)
    for cx in contacts(x + 0.285, x + w - 0.285, 0.2, 0.4):
        for cy in contacts(y + 0.285, y + l - 0.285, 0.2, 0.4):
            C.rect(VIA3, cx - 0.1, cy - 0.1, cx + 0.1, cy + 0.1)
    bottom = C.rect(M3, x - 0.2, y - 0.2, x + w + 0.2, y + l + 0.2)
    return top, bottom


def ring(x0, y0, x1, y1, kind, width=0.41, well=True):
    """Tap ring whose inner edge is the box (x0, y0, x1, y1); returns its met1 sides."""
    implant = PSDM if kind == "p" else NSDM
    sides = []
    boxes = [(x0 - width, y0 - width, x1 + width, y0), (x0 - width, y1, x1 + width, y1 + width),
             (x0 - width, y0 - width, x0, y1 + width), (x1, y0 - width, x1 + width, y1 + width)]
    for bx0, by0, bx1, by1 in boxes:
        C.rect(TAP, bx0, by0, bx1, by1)
        C.rect(LI, bx0 + 0.04, by0 + 0.04, bx1 - 0.04, by1 - 0.04)
        sides.append(C.rect(M1, bx0 + 0.04, by0 + 0.04, bx1 - 0.04, by1 - 0.04))
    C.rect(implant, x0 - width - 0.125, y0 - width - 0.125, x1 + width + 0.125, y0 + 0.125)
    C.rect(implant, x0 - width - 0.125, y1 - 0.125, x1 + width + 0.125, y1 + width + 0.125)
    C.rect(implant, x0 - width - 0.125, y0, x0 + 0.125, y1)
    C.rect(implant, x1 - 0.125, y0, x1 + width + 0.125, y1)
    middle = width / 2
    for cx in contacts(x0 + 0.1, x1 - 0.1, 0.17, 0.5):
        for cy in (y0 - middle, y1 + middle):
            C.rect(LICON, cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
            C.rect(MCON, cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
    for cy in contacts(y0 + 0.3, y1 - 0.3, 0.17, 0.5):
        for cx in (x0 - middle, x1 + middle):
            C.rect(LICON, cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
            C.rect(MCON, cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
    if kind == "n" and well:
        C.rect(NWELL, x0 - width - 0.18, y0 - width - 0.18, x1 + width + 0.18, y1 + width + 0.18)
    return dict(zip(("bottom", "top", "left", "right"), sides))


def hline(layer, x0, x1, y, width=None):
    wire(layer, [(x0, y), (x1, y)], width)


def vline(layer, x, y0, y1, width=None):
    wire(layer, [(x, y0), (x, y1)], width)


# LO buffer column

# The kit shifts a narrow finger's threshold further at the slow corners, and with 2 um NMOS
# fingers the drawn chain left the quad gates above VLOW at ss, 125 C.
P_FINGER, N_FINGER = 4.0, 4.0
# Devices side by side in each row, the PMOS from the column's ring towards the gap and the
# NMOS from the gap outwards. The converter takes the first row and its tail the second.
BUFFER_ROWS = [(["xla", "xlb"], ["xb", "xa"]), (["xpark"], ["xtail"]), (["xp2"], ["xn2"]),
               (["xp3"], ["xn3"]), (["xp4"], ["xn4"]), (["xp5"], []), (["xpd"], [])]
RING = 0.41
# divider line and channel track of each column, in the order of the columns
LO_TRACKS = [("ip", "a"), ("in", "b"), ("qn", "a"), ("qp", "b")]
DEVICE_GAP = 0.7
# xpark sits this far below the tail, so the EN and NB strips pass each other
PARK_DROP = 1.0


# xpd keeps the finger width of its netlist: with 4 um fingers the drawn chain left the quad
# gates above VLOW at ss, 125 C. The tail keeps its 12 um fingers, since 18 fingers of 4 um at
# L 1 would make its row three times the column's width.
NETLIST_FINGER = {"xpd", "xtail"}


def buffer_finger(name):
    w, _, nf = SIZE["lobuf", name]
    if name in NETLIST_FINGER:
        return snap(w / nf)
    return P_FINGER if MODEL["lobuf", name].startswith("pfet") else N_FINGER


def buffer_size(name):
    return mos_size(*SIZE["lobuf", name], buffer_finger(name))


def side_length(names):
    return snap(sum(buffer_size(name)[0] for name in names) + DEVICE_GAP * (len(names) - 1))


def buffer_plan():
    """Column widths and gap lanes, shared by the four columns and the driver well."""
    p_width = max(side_length(p_names) for p_names, _ in BUFFER_ROWS)
    n_width = max(side_length(n_names) for _, n_names in BUFFER_ROWS)
    plan = {"p_left": RING + 0.35}
    plan["p_right"] = snap(plan["p_left"] + p_width + 0.35)
    gap = plan["p_right"] + RING
    plan["out"], plan["stage"] = (snap(gap + 0.75 + 0.8 * index) for index in range(2))
    plan["n_left"] = snap(plan["stage"] + 0.75 + RING + 0.35)
    plan["n_right"] = snap(plan["n_left"] + n_width + 0.35)
    # a width on a 0.01 um grid keeps the mirrored columns on the 5 nm grid
    plan["width"] = snap(math.ceil((plan["n_right"] + RING) / 0.01 - 1e-6) * 0.01)
    return plan


def buffer_column(plan, lo_rows):
    """One lobuf chain down to its driver PMOS, in the column's own frame (top edge at y = 0).

    lo_rows gives the channel track (y) of the lines on the pair's gates xa and xb; both
    gate stubs run up to the higher track. The driver NMOS sits apart, in the deep n-well
    below the four columns.
    """
    pins = {}
    ring_top = -RING
    y = snap(ring_top - 0.35 - 0.61)
    rows = []
    dev = {}
    for p_names, n_names in BUFFER_ROWS:
        wfs = [buffer_size(name)[1] for name in p_names + n_names]
        low = min(buffer_size(name)[1] for name in p_names + n_names if name != "xpark")
        # the converter's two drain nets cross the gap at two heights
        drains = (snap(min(0.45, low / 4)), snap(low - min(0.45, low / 4))) if len(n_names) > 1 else (snap(low / 2),)
        row = {"gate": snap(y + 0.465), "drain": snap(y - drains[0]), "drains": [snap(y - dd) for dd in drains]}
        for kind, names, start in (("p", p_names, plan["p_left"]), ("n", n_names, plan["n_left"])):
            x = start
            for index, name in enumerate(names):
                length, wf = buffer_size(name)
                top = snap(y - PARK_DROP) if name == "xpark" else y
                # in the converter the diode side (xla, xa) takes the upper drain height
                dd = drains[0] if name in ("xla", "xa") or len(drains) == 1 else drains[1]
                drain_at = wf / 2 if name == "xpark" else wf - dd
                dev[name] = mos(kind, x, top - wf, *SIZE["lobuf", name], buffer_finger(name), drain_at)
                x = snap(x + length + DEVICE_GAP)
            if names:
                row[kind] = dev[names[-1] if kind == "p" else names[0]]
        rows.append(row)
        y = snap(y - max(wfs) - 0.6 - 0.6 - 0.61)
    # xpd's VLOW via stands above the VSS strap on the ring, which wants 0.2 um more
    ring_bottom = snap(y + 0.61 + 0.6 - 0.35 - 0.2)
    p_ring = ring(plan["p_left"] - 0.35, ring_bottom, plan["p_right"], ring_top, "n")
    n_ring = ring(plan["n_left"] - 0.35, ring_bottom, plan["n_right"], ring_top, "p")
    pins["vdd"], pins["vss"] = p_ring, n_ring

    # One low-Vt marker over the whole mirror, because two would stand closer than lvtn.2
    # allows. It encloses every gate by 0.18 um and stays 0.36 um off the standard PMOS.
    low_vt = [dev[name]["box"] for name in dev if MODEL["lobuf", name].endswith("_lvt")]
    if low_vt:
        C.rect(LVTN, min(box.x0 for box in low_vt) - 0.18, min(box.y0 for box in low_vt) - 0.18,
               max(box.x1 for box in low_vt) + 0.18, max(box.y1 for box in low_vt) + 0.18)

    # sources to the rings; xpd returns to VLOW and the pair to its tail
    for name in ("xla", "xlb", "xpark", "xp2", "xp3", "xp4", "xp5"):
        s = dev[name]["s"]
        C.rect(M1, p_ring["left"].x0, s.y0, s.x1, s.y1)
    for name in ("xtail", "xn2", "xn3", "xn4"):
        s = dev[name]["s"]
        C.rect(M1, s.x0, s.y0, n_ring["right"].x1, s.y1)

    # gate and drain lines across the gap
    def gate_line(row, x_end=None):
        x0 = row["p"]["g"].x1 - 0.2
        via(x0, row["gate"], M1, M2)
        x1 = x_end
        if "n" in row:
            x1 = row["n"]["g"].x0 + 0.2
            via(x1, row["gate"], M1, M2)
        hline(M2, x0, x1, row["gate"])

    def drain_line(row, x_end=None):
        x0 = row["p"]["d"].x1 - 0.16
        x1 = row["n"]["d"].x0 + 0.16 if "n" in row else x_end
        hline(M2, x0, x1, row["drain"])

    for index in (2, 3, 4):
        gate_line(rows[index])
        drain_line(rows[index])
    gate_line(rows[5], plan["stage"])
    drain_line(rows[5], plan["out"])
    drain_line(rows[6], plan["out"])

    # converter: mirror diode, loads' gates, the two drain nets and the tail
    xla, xlb, xa, xb = (dev[name] for name in ("xla", "xlb", "xa", "xb"))
    diode = xla["drains"][0]
    C.rect(M1, diode - 0.13, xla["box"].y1 - 0.1, diode + 0.13, xla["g"].y1)
    C.rect(M1, min(xla["g"].x0, xlb["g"].x0), xla["g"].y0, max(xla["g"].x1, xlb["g"].x1), xla["g"].y1)
    upper, lower = rows[0]["drains"]
    hline(M2, xla["d"].x1 - 0.16, xa["d"].x0 + 0.16, upper)
    hline(M2, xlb["d"].x1 - 0.16, xb["d"].x0 + 0.16, lower)
    C.rect(M1, min(xa["s"].x0, xb["s"].x0), xa["s"].y0, max(xa["s"].x1, xb["s"].x1), xa["s"].y1)
    tail = dev["xtail"]
    nb_x = tail["gates"][-1]
    reach = [x for x in sorted(xa["sources"] + xb["sources"])
             if tail["d"].x0 + 0.2 <= x <= tail["d"].x1 - 0.2 and abs(x - nb_x) > 0.8]
    for x in sorted({reach[0], reach[-1]}):
        via(x, xa["s"].cy, M1, M2)
        vline(M2, x, xa["s"].cy, tail["d"].cy)

    # pair gates up to the LO channel
    top_track = max(lo_rows.values())
    pins["drops"] = {}
    for name in ("xa", "xb"):
        g = dev[name]["g"]
        x = dev[name]["gates"][len(dev[name]["gates"]) // 2]
        pins["drops"][name] = x
        via(x, g.cy, M1, M2)
        vline(M2, x, g.cy, top_track)
        via(x, lo_rows[name], M2, M3)

    # enable and tail bias strips across the columns
    park = dev["xpark"]
    en_y = park["g"].cy
    x = snap(park["g"].x1 + 0.15)
    C.rect(M1, park["g"].x0, park["g"].y0, x + 0.16, park["g"].y1)
    via(x, en_y, M1, M3)
    pins["en"] = C.rect(M3, 0, en_y - 0.2, plan["width"], en_y + 0.2)
    nb_y = tail["g"].cy
    via(nb_x, nb_y, M1, M3)
    pins["nb"] = C.rect(M3, 0, nb_y - 0.2, plan["width"], nb_y + 0.2)

    # stage to stage in the gap
    hline(M2, park["d"].x1 - 0.16, plan["stage"], park["d"].cy)
    vline(M2, plan["stage"], lower, rows[2]["gate"])
    for source, target in ((2, 3), (3, 4), (4, 5)):
        vline(M2, plan["stage"], rows[source]["drain"], rows[target]["gate"])
    vline(M2, plan["out"], rows[5]["drain"], rows[6]["drain"])

    # xpd: gate from the third stage over met3, source down to VLOW over met4
    xp4, xpd = dev["xp4"], dev["xpd"]
    x = snap(max(xp4["g"].x0, xpd["g"].x0) + 0.2)
    via(x, xp4["g"].cy, M1, M3)
    vline(M3, x, xp4["g"].cy, xpd["g"].cy)
    via(x, xpd["g"].cy, M1, M3)
    pins["vlow"] = xpd["s"]

    pins["drive"] = (rows[6]["drain"], rows[5]["gate"])
    pins["vss_top"] = n_ring["top"]
    pins["bottom"] = ring_bottom - RING
    pins["centre"] = snap(plan["width"] / 2)
    return pins


def driver_finger(plan):
    """Finger width of the driver NMOS: its netlist's, or wider if its ring would not fit in a column."""
    w, l, nf = SIZE["lobuf", "xn5"]
    finger = snap(w / nf)
    while mos_size(w, l, nf, finger)[0] + 2 * (0.35 + RING) > plan["width"] - 2.0:
        finger += 0.5
    return finger


def driver(plan, top):
    """Quad gate driver NMOS of one column, in its own p-tap ring at VLOW; top is its gate bar's top."""
    w, l, nf = SIZE["lobuf", "xn5"]
    finger = driver_finger(plan)
    length, wf = mos_size(w, l, nf, finger)
    # A long driver is centred in its column, so the rings of mirrored neighbours stay
    # apart; a short one keeps its drain under the output lane.
    x = snap(min(plan["out"] - 0.9, (plan["width"] - length) / 2))
    y = snap(top - 0.61 - wf)
    pins = mos("n", x, y, w, l, nf, finger)
    pins["ring"] = ring(x - 0.35, y - 0.6 - 0.35, x + length + 0.35, top + 0.35, "p")
    C.rect(M1, pins["ring"]["left"].x0, pins["s"].y0, pins["s"].x1, pins["s"].y1)
    return pins


def deep_well(x0, y0, x1, y1):
    """Deep n-well over the box, with its n-well ring and n-tap ring; returns the tap ring."""
    C.rect(DNWELL, x0, y0, x1, y1)
    for bx0, by0, bx1, by1 in ((x0 - 0.45, y0 - 0.45, x1 + 0.45, y0 + 1.1), (x0 - 0.45, y1 - 1.1, x1 + 0.45, y1 + 0.45),
                               (x0 - 0.45, y0 - 0.45, x0 + 1.1, y1 + 0.45), (x1 - 1.1, y0 - 0.45, x1 + 0.45, y1 + 0.45)):
        C.rect(NWELL, bx0, by0, bx1, by1)
    return ring(x0 + 0.53, y0 + 0.53, x1 - 0.53, y1 - 0.53, "n", well=False)


# switching quad: one row, common centroid, with a dummy at each end

QUAD_ORDER = ["xpp", "xpn", "xnp", "xnn", "xnn", "xnp", "xpn", "xpp"]
QUAD_NETS = {"xpp": ("lop", "ifp", "fp"), "xpn": ("lon", "ifn", "fp"),
             "xnp": ("lon", "ifp", "fn"), "xnn": ("lop", "ifn", "fn")}
QUAD_GAP = 0.7


def quad_unit(name):
    """Half of one switch: its sizes, its length and its finger width."""
    w, l, nf = SIZE["quad", name]
    length, wf = mos_size(w / 2, l, nf // 2, w / nf)
    return (w / 2, l, nf // 2), length, wf


def quad_plan(reach=0.0):
    """Row sizes of a quad; its buses reach at least reach from the centre line."""
    units = [quad_unit(name) for name in QUAD_ORDER]
    wf = max(unit[2] for unit in units)
    l = SIZE["quad", "xpp"][1]
    dummy, _ = mos_size(wf, l, 1, wf)
    row = snap(2 * (RING + 0.35 + dummy + QUAD_GAP) + sum(unit[1] for unit in units) + 7 * QUAD_GAP)
    width = max(row, snap(reach - 1.0))
    return {"wf": wf, "l": l, "dummy": dummy, "width": width, "spare": snap((width - row) / 2)}


def quad(plan, top):
    """Quad in its own frame, from x = 0 to plan width; buses above (gates, IF) and below (folds)."""
    wf, l = plan["wf"], plan["l"]
    pitch = 0.9
    # each gate bus lies between two shields at VDD
    levels = ["shield_0", "lop", "shield_1", "lon", "shield_2", "ifp", "ifn"]
    bus = {name: snap(top - 0.4 - index * pitch) for index, name in enumerate(levels)}
    diff_top = snap(bus["ifn"] - 0.4 - RING - 0.35 - 0.61)
    y = snap(diff_top - wf)
    ring_box = (RING, snap(y - 0.6 - 0.35), plan["width"] - RING, snap(diff_top + 0.61 + 0.35))
    bus["fp"] = snap(ring_box[1] - RING - 0.6)
    bus["fn"] = snap(bus["fp"] - pitch)
    pins = {name: C.rect(M3, 0, yb - 0.2, plan["width"], yb + 0.2) for name, yb in bus.items()}
    vdd = ring(*ring_box, "n")
    pins["vdd"] = vdd

    x = RING + 0.35 + plan["spare"]
    for index, name in enumerate(["dummy"] + QUAD_ORDER + ["dummy"]):
        if name == "dummy":
            dummy = mos("p", x, y, wf, l, 1, wf)
            C.rect(M1, dummy["sources"][0], y + wf / 2 - 0.15, dummy["drains"][0], y + wf / 2 + 0.15)
            edge = vdd["left"].x0 if index == 0 else vdd["right"].x1
            for bar in (dummy["s"], dummy["g"]):
                C.rect(M1, min(edge, bar.x0), bar.y0, max(edge, bar.x1), bar.y1)
            x = snap(x + plan["dummy"] + QUAD_GAP)
            continue
        sizes, length, unit_wf = quad_unit(name)
        unit = mos("p", x, y, *sizes, unit_wf)
        gate, drain, source = QUAD_NETS[name]
        gx = unit["gates"][0] - 0.1
        dx = unit["drains"][len(unit["drains"]) // 2]
        sx = unit["sources"][len(unit["sources"]) // 2]
        # Every stub runs to the farthest bus of its pair, so both nets of a pair carry
        # the same stub length.
        via(gx, unit["g"].cy, M1, M2)
        vline(M2, gx, unit["g"].cy, bus["lop"])
        via(gx, bus[gate], M2, M3)
        vline(M2, dx, unit["d"].cy, bus["ifp"])
        via(dx, bus[drain], M2, M3)
        via(sx, unit["s"].cy, M1, M2)
        vline(M2, sx, unit["s"].cy, bus["fn"])
        via(sx, bus[source], M2, M3)
        x = snap(x + length + QUAD_GAP)
    return pins


# divider

LATCH_FINGER = 2.5
# The tail keeps the schematic's 10 um fingers: the kit scales its corner threshold shift with
# the finger's width, and 2.5 um fingers left the divider 17 % short of current at ss, -40 C.
TAIL_FINGER = 10.0
TRACK = 0.9
SHIELD = 0.9
# the divider lines are long, so their shields stand further off
DIVIDER_SHIELD = 1.6


def latch_size(name):
    return mos_size(*SIZE["latch", name], TAIL_FINGER if name == "xtail" else LATCH_FINGER)


def latch(tracks, ck_upper):
    """CML latch in its own frame: x = 0 on the side facing the other latch, growing outward.

    tracks holds the local y of the channel tracks q, qb, d and db (met3, above the ring); the
    latch adds the clock and tail-bias tracks inside the ring. ck_upper names the clock pair
    device whose gate goes to the upper clock track.
    """
    pins = {}
    res_w, res_l, _ = SIZE["latch", "xrlp"]
    gap = 0.7
    row1 = ["xdp", "xdn", "xhn", "xhp"]
    ring_top = snap(tracks["db"] - 0.8)
    x0 = RING + 0.35

    # rows
    devices = {}
    wf1 = max(latch_size(name)[1] for name in row1)
    top1 = snap(ring_top - 0.35 - 0.61)
    x = x0
    for name in row1:
        length, wf = latch_size(name)
        devices[name] = mos("n", x, top1 - wf, *SIZE["latch", name], LATCH_FINGER)
        x = snap(x + length + gap)
    sense = Rect(devices["xdp"]["s"].x0, devices["xdp"]["s"].y0, devices["xdn"]["s"].x1, devices["xdp"]["s"].y1)
    hold = Rect(devices["xhn"]["s"].x0, devices["xhn"]["s"].y0, devices["xhp"]["s"].x1, devices["xhn"]["s"].y1)
    C.grect(M1, sense)
    C.grect(M1, hold)

    # the clock pair's tracks between two grounded shields, so that each clock line has the
    # other and one shield as neighbours and neither couples to the tail bias
    top2 = snap(top1 - wf1 - 0.6 - 4 * TRACK - 1.0 - 0.61)
    tracks["ck_shield_top"] = snap(top1 - wf1 - 0.6 - 0.75)
    tracks["ck_upper"] = snap(tracks["ck_shield_top"] - TRACK)
    tracks["ck_lower"] = snap(tracks["ck_upper"] - TRACK)
    tracks["ck_shield_bottom"] = snap(tracks["ck_lower"] - TRACK)
    wf2 = max(latch_size(name)[1] for name in ("xckp", "xckn"))
    for name, above in (("xckp", sense), ("xckn", hold)):
        length, wf = latch_size(name)
        devices[name] = mos("n", snap(above.cx - length / 2), top2 - wf, *SIZE["latch", name], LATCH_FINGER)
    tail_bar = Rect(devices["xckp"]["s"].x0, devices["xckp"]["s"].y0, devices["xckn"]["s"].x1, devices["xckp"]["s"].y1)
    C.grect(M1, tail_bar)

    top3 = snap(top2 - wf2 - 0.6 - TRACK - 0.7 - 0.61)
    tracks["nb"] = snap(top2 - wf2 - 0.6 - 0.75)
    length3, wf3 = latch_size("xtail")
    devices["xtail"] = mos("n", x0, top3 - wf3, *SIZE["latch", "xtail"], TAIL_FINGER)
    right = max(x, x0 + length3 + gap) - gap + 0.35
    bottom = snap(top3 - wf3 - 0.6 - 0.35)
    vss = ring(x0 - 0.35, bottom, right, ring_top, "p")
    s = devices["xtail"]["s"]
    C.rect(M1, s.x0, s.y0, vss["right"].x1, s.y1)
    pins["vss"] = vss

    # loads above the channel
    res_y = snap(tracks["q"] + 0.9 + 2.1)
    loads = {}
    # Each load sits centred on the drain stub of the device below it, so one met2 line
    # joins the load, its track and the drain.
    for name, over in (("xrln", "xdp"), ("xrlp", "xhn")):
        drains = devices[over]["drains"]
        loads[name] = res_high_po(snap(drains[len(drains) // 2] - res_w / 2), res_y, res_w, res_l)
    pins["vdd"] = [loads[name][1] for name in loads]
    pins["top"] = snap(res_y + res_l + 2.1 + 0.2)

    # stubs up to the channel tracks
    def stub(x, y_from, net, low=M2):
        if low == M1:
            via(x, y_from, M1, M2)
        vline(M2, x, y_from, tracks[net])
        via(x, tracks[net], M2, M3)

    gate_net = {"xdp": "d", "xdn": "db", "xhn": "qb", "xhp": "q"}
    drain_net = {"xdp": "qb", "xdn": "q", "xhn": "q", "xhp": "qb"}
    for name in row1:
        dev = devices[name]
        stub(dev["gates"][0] - 0.1, dev["g"].cy, gate_net[name], M1)
        stub(dev["drains"][len(dev["drains"]) // 2], dev["d"].cy, drain_net[name])
    stub(loads["xrln"][0].cx, loads["xrln"][0].cy, "qb", M1)
    stub(loads["xrlp"][0].cx, loads["xrlp"][0].cy, "q", M1)
    for name in ("xckp", "xckn"):
        dev = devices[name]
        stub(dev["gates"][0] - 0.1, dev["g"].cy, "ck_upper" if name == ck_upper else "ck_lower", M1)
    stub(devices["xtail"]["gates"][0] - 0.1, devices["xtail"]["g"].cy, "nb", M1)

    # sense, hold and tail down to the next row's drains
    for bar, name in ((sense, "xckp"), (hold, "xckn"), (tail_bar, "xtail")):
        drains = devices[name]["drains"]
        x = drains[len(drains) // 2]
        if name == "xtail":
            x = next(dx for dx in drains if tail_bar.x0 + 0.2 <= dx <= tail_bar.x1 - 0.2
                     and abs(dx - devices["xtail"]["gates"][0]) > 0.8)
        via(x, bar.cy, M1, M2)
        vline(M2, x, bar.cy, devices[name]["d"].cy)

    pins["right"] = right + RING
    return pins


def divider(columns):
    """Both latches above the buffer columns, the cross-coupling, the clock caps and bias."""
    # channel tracks two pitches apart, with a grounded shield between each pair and outside
    # them, so that every divider output sees the same ground and no other output
    tracks = {"q": 0.0, "qb": -2 * TRACK, "d": -4 * TRACK, "db": -6 * TRACK}
    inner = 6.4

    # The latch's height sets where it goes, so it is drawn once to measure it and then dropped.
    mark = len(C.shapes)
    low = latch(dict(tracks), "xckp")["vss"]["bottom"].y0
    del C.shapes[mark:]
    base = snap(columns[0]["channel"]["s0"] + 2.0 - low)

    latches = []
    for dx, mirror, ck_upper in ((-inner, True, "xckp"), (inner, False, "xckn")):
        with C.frame(dx, base, mirror_x=mirror):
            local = dict(tracks)
            pins = latch(local, ck_upper)
            pins["outer"] = C.pt(pins["right"], 0)[0]
            pins["vss"] = {side: C.glob(box) for side, box in pins["vss"].items()}
            pins["vdd"] = [C.glob(box) for box in pins["vdd"]]
            pins["top"] = C.pt(0, pins["top"])[1]
            pins["y"] = {net: C.pt(0, y)[1] for net, y in local.items()}
            latches.append(pins)
    y = latches[0]["y"]

    # channel tracks of each latch, out to the LO lines and in to the crossing
    # segment ends on one track stand 1.8 um apart, so the two outputs that share a track
    # couple as little across the gap as the pair that does not
    jog = {"i_q": 2.0, "i_d": -2.0, "i_db": 3.8, "i_qb": -3.8}
    outer_i, outer_q = latches[0]["outer"], latches[1]["outer"]
    lo_x = [column["centre"] for column in columns]
    for net in ("q", "qb", "d", "db"):
        hline(M3, min(outer_i, lo_x[0]) + 0.2, jog["i_" + net], y[net])
    starts = {"d": jog["i_q"], "qb": jog["i_d"], "q": jog["i_db"], "db": 5.6}
    for net, start in starts.items():
        hline(M3, start, max(outer_q, lo_x[3]) - 0.2, y[net])

    # The I latch's QB reaches the Q latch's DB over met4 on a track of its own, because
    # the four crossings cannot all be made on met3 with met2 jogs.
    extra = snap(y["db"] - 2 * TRACK)  # met4, under the lowest shield
    for x, first, second in ((jog["i_q"], "q", "d"), (jog["i_d"], "d", "qb"), (jog["i_db"], "db", "q")):
        via(x, y[first], M2, M3)
        vline(M2, x, y[first], y[second])
        via(x, y[second], M2, M3)
    via(jog["i_qb"], y["qb"], M2, M3)
    vline(M2, jog["i_qb"], y["qb"], extra)
    via(jog["i_qb"], extra, M2, M4)
    hline(M4, jog["i_qb"], starts["db"], extra)
    via(starts["db"], extra, M2, M4)
    vline(M2, starts["db"], extra, y["db"])
    via(starts["db"], y["db"], M2, M3)

    # Two pairs of jogs run side by side (I's Q and the Q latch's Q on the right, I's QB and
    # the Q latch's QB on the left); a grounded met2 line between each pair keeps those two
    # quarter-period neighbours from coupling where the other two pairs do not.
    for x, top, bottom in ((snap((jog["i_q"] + jog["i_db"]) / 2), y["q"], y["d"]),
                           (snap((jog["i_d"] + jog["i_qb"]) / 2), y["qb"], y["d"])):
        vline(M2, x, top, bottom)
        via(x, snap((top + bottom) / 2) if top == y["qb"] else snap(y["q"] - TRACK), M2, M3)
    # and a grounded met2 line between each clock line and the jog next to it, which would
    # otherwise take the clock onto one output of each latch
    for x in (-1.5, 1.5):
        vline(M2, x, y["q"] + TRACK, y["d"] - TRACK)
        via(x, y["q"] + TRACK, M2, M3)
        via(x, y["d"] - TRACK, M2, M3)

    # clock and tail-bias tracks across both latches
    span = (min(latches[0]["vss"]["left"].x0, latches[0]["vss"]["right"].x0, lo_x[0] - 1.5) + 0.5,
            max(latches[1]["vss"]["left"].x1, latches[1]["vss"]["right"].x1, lo_x[3] + 1.5) - 0.5)
    for net in ("ck_upper", "ck_lower", "nb"):
        hline(M3, *span, y[net])
    C.label("NB", M3, span[0] + 1.0, y["nb"])

    # LO lines down to the channel over the columns, all starting on the top track, each
    # between two shields down to the channel's top shield
    channel = columns[0]["channel"]
    # the inner shields keep clear of the met4 crossing on the centre line
    offset = min(DIVIDER_SHIELD, snap(lo_x[2] - starts["db"] - 0.7))
    ties = (min(lo_x[0] - offset - 0.3, outer_i - 0.6), max(lo_x[3] + offset + 0.3, outer_q + 0.6))
    shields = tuple(snap(y["q"] + TRACK - 2 * index * TRACK) for index in range(5))
    shields += (y["ck_shield_top"], y["ck_shield_bottom"])
    channel_shields = (channel["s0"], channel["s1"], channel["s2"])
    for shield_y in shields + channel_shields:
        hline(M3, *ties, shield_y)
    for x in ties:
        vline(M2, x, shields[0], channel["s2"])
        for level in shields + channel_shields:
            via(x, level, M2, M3)
    for x, net, column in zip(lo_x, ("q", "qb", "qb", "q"), columns):
        via(x, y[net], M3, M4)
        vline(M4, x, y["q"], channel["b"])
        for shield in (x - offset, x + offset):
            vline(M4, shield, y["q"], channel["s0"])
            via(shield, channel["s0"], M3, M4)

    # Each divider line lands on its channel track and runs along it to its two converters
    # (see lo_channel); every line also reaches past its track to the lower one, so the four
    # have one length.
    for x, (net, track) in zip(lo_x, LO_TRACKS):
        via(x, channel[track], M3, M4)
        drops = [column["drops"][gate] for column in columns for gate, line in column["lines"].items()
                 if line == net]
        hline(M3, min(drops + [x]), max(drops + [x]), channel[track])
        C.label(net, M4, x, channel["s0"] + 1.0)

    # tail bias down the centre line to the strip across the columns
    vline(M2, 0, y["nb"], columns[0]["nb"].cy)
    via(0, y["nb"], M2, M3)
    via(0, columns[0]["nb"].cy, M2, M3)

    # latch supplies
    terminals = latches[0]["vdd"] + latches[1]["vdd"]
    vdd_div = C.rect(M1, min(t.x0 for t in terminals), terminals[0].y1 - 0.5,
                     max(t.x1 for t in terminals), terminals[0].y1)
    C.label("VDD_DIV", M1, vdd_div.cx, vdd_div.cy)
    for pins, column in ((latches[0], columns[0]), (latches[1], columns[3])):
        x = column["vss_top"].x1 - 0.2 if column is columns[0] else column["vss_top"].x0 + 0.2
        wire(M1, [(x, pins["vss"]["bottom"].cy), (x, column["vss_top"].cy)], 0.33)
        via(x, channel["s0"], M1, M3)

    # clock coupling caps and clock bias
    cap_w, cap_l, _ = SIZE["divider", "xccp"]
    res_w, res_l, _ = SIZE["divider", "xrbp"]
    cap_y = snap(max(pins["top"] for pins in latches) + 2.0)
    ends = []
    for sign, port, net in ((-1, "LO2P", "ck_upper"), (1, "LO2N", "ck_lower")):
        with C.frame(0, cap_y, mirror_x=sign > 0):
            top, bottom = mim(-2.4 - cap_w, 0, cap_w, cap_l)
            C.rect(M3, -3.0, -1.05, -0.75, -0.2)
            via(-1.0, -0.8, M2, M3)
            res_bottom, res_top = res_high_po(-1.6 - res_w / 2, 2.1, res_w, res_l)
            via(-1.6, res_bottom.cy, M1, M2)
            hline(M2, -1.6, -1.0, res_bottom.cy)
            vline(M2, -1.0, res_bottom.cy, y[net] - cap_y)
            via(-1.0, y[net] - cap_y, M2, M3)
            C.label(port, M4, top.cx, top.cy)
            ends.append(C.glob(res_top))
    vck = C.rect(M1, ends[0].x0, ends[0].y0, ends[1].x1, ends[0].y1)
    C.label("VCK", M1, vck.cx, vck.cy)


def main(path):
    plan = buffer_plan()
    width = plan["width"]
    left = snap(-(4 * width - 3 * RING) / 2)
    frames = [(left, False), (left + 2 * width - RING, True),
              (left + 2 * width - 2 * RING, False), (left + 4 * width - 3 * RING, True)]
    gates = ["gip", "gin", "gqn", "gqp"]

    # buffer columns and their drivers
    channel = {name: snap(1.3 + index * TRACK) for index, name in enumerate(("s2", "b", "s1", "a", "s0"))}
    columns = []
    for (dx, mirror), (net, track) in zip(frames, LO_TRACKS):
        # xb takes the column's own line and xa the other of the pair; mirrored columns swap
        # the tracks, so each line's two stubs are mirror images about the pair's centre
        other = {"ip": "in", "in": "ip", "qn": "qp", "qp": "qn"}[net]
        lower = "b" if track == "a" else "a"
        lines = {"xb": net, "xa": other}
        rows = {"xb": channel[track], "xa": channel[lower]}
        with C.frame(dx, 0, mirror_x=mirror):
            pins = buffer_column(plan, rows)
            drive_top = snap(pins["bottom"] - 0.18 - 4.6 - 2.2)
            drv = driver(plan, drive_top)
            drain_y, gate_y = pins["drive"]
            vline(M2, plan["stage"], gate_y, drv["g"].cy)
            via(plan["stage"], drv["g"].cy, M1, M2)
            vline(M2, plan["out"], drain_y, drv["d"].cy)
            via(plan["out"], drv["d"].cy, M2, M4)
            ring_top, source = drv["ring"]["top"], pins["vlow"]
            # straight down where the source bar lies over the driver ring, else along the
            # ring top on a met4 jog as wide as the via pads, to avoid a notch
            down = snap(min(max(source.cx, ring_top.x0 + 0.5), ring_top.x1 - 0.5))
            up = snap(min(max(down, source.x0 + 0.3), source.x1 - 0.3))
            via(up, source.cy, M1, M4)
            vline(M4, up, source.cy, ring_top.cy)
            if up != down:
                hline(M4, up, down, ring_top.cy, 0.6)
            via(down, ring_top.cy, M1, M4)
            vdd_x = pins["vdd"]["left"].cx
            column = {"en": C.glob(pins["en"]), "nb": C.glob(pins["nb"]), "vss_top": C.glob(pins["vss_top"]),
                      "vdd": C.glob(pins["vdd"]["bottom"]), "vss": C.glob(pins["vss"]["bottom"]),
                      "vdd_x": C.pt(vdd_x, 0)[0], "out": C.pt(plan["out"], drv["d"].cy),
                      "vlow": C.glob(drv["ring"]["bottom"]), "top": drive_top, "channel": channel,
                      "centre": C.pt(pins["centre"], 0)[0], "lines": lines,
                      "drops": {gate: C.pt(x, 0)[0] for gate, x in pins["drops"].items()}}
            columns.append(column)

    # deep n-well under the four drivers, at least as wide as the quads below it; a quad
    # narrower than its pair of columns is widened so that its gate buses reach both LO lines
    qplan = quad_plan(max(abs(column["out"][0]) for column in columns) + 1.0)
    right = snap(left + 4 * width - 3 * RING)
    left, right = min(left, -1.0 - qplan["width"]), max(right, 1.0 + qplan["width"])
    dnw_top = snap(columns[0]["top"] + 0.35 + RING + 1.45)
    dnw_bottom = snap(columns[0]["vlow"].y0 - 0.04 - 1.45)
    dnw = deep_well(left, dnw_bottom, right, dnw_top)

    # supplies of the columns
    for column in columns:
        x = column["vdd_x"]
        wire(M1, [(x, column["vdd"].cy), (x, dnw["top"].cy)], 0.33)
    vss_y = columns[0]["vss"].cy
    vlow_y = columns[0]["vlow"].cy
    vss_strap = C.rect(M3, left, vss_y - 0.3, right, vss_y + 0.3)
    vlow_strap = C.rect(M3, left, vlow_y - 0.3, right, vlow_y + 0.3)
    for column in columns:
        for x in (column["vss"].x0 + 0.5, column["vss"].x1 - 0.5):
            via(x, vss_y, M1, M3)
        for x in (column["vlow"].x0 + 0.5, column["vlow"].x1 - 0.5):
            via(x, vlow_y, M1, M3)

    # quads, each under its pair of columns
    quad_top = snap(dnw_bottom - 1.4)
    quads = []
    for dx, mirror in ((-1.0 - qplan["width"], False), (1.0 + qplan["width"], True)):
        with C.frame(dx, 0, mirror_x=mirror):
            pins = quad(qplan, quad_top)
            x = pins["vdd"]["left"].cx
            wire(M1, [(x, pins["vdd"]["top"].cy), (x, dnw_bottom + 0.3)], 0.33)
            for name in ("shield_0", "shield_1", "shield_2"):
                via(x, pins[name].cy, M1, M3)
            quads.append({name: C.glob(box) for name, box in pins.items() if isinstance(box, Rect)})

    # LO lines from the drivers to the quad gates, all of one length, between shields at VDD
    lowest = min(quads[0]["lop"].cy, quads[0]["lon"].cy)
    for index, column in enumerate(columns):
        x, y = column["out"]
        bus = quads[index // 2]["lop" if index in (0, 3) else "lon"]
        vline(M4, x, y, lowest)
        via(x, bus.cy, M3, M4)
        for shield in (x - SHIELD, x + SHIELD):
            vline(M4, shield, y, lowest)
            via(shield, dnw["bottom"].cy, M1, M4)
        C.label(gates[index], M4, x, (y + lowest) / 2)

    divider(columns)

    # ports
    C.label("VDD", M1, dnw["top"].cx, dnw["top"].cy)
    C.label("VSS", M3, vss_strap.cx, vss_strap.cy)
    C.label("VLOW", M3, vlow_strap.cx, vlow_strap.cy)
    C.label("EN", M3, columns[0]["en"].cx, columns[0]["en"].cy)
    for quad_pins, side in zip(quads, "IQ"):
        for net in ("fp", "fn"):
            C.label(f"F{side}{net[1].upper()}", M3, quad_pins[net].cx, quad_pins[net].cy)
        for net in ("ifp", "ifn"):
            C.label(f"IF{side}{net[2].upper()}", M3, quad_pins[net].cx, quad_pins[net].cy)
    C.write(path, "lo_core")


if __name__ == "__main__":
    main(sys.argv[1])
