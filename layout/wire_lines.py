"""Straight test lines in the kit's metals, for the per-length wire capacitance.

Run as `python layout/wire_lines.py build/wire_lines`; it writes the GDS, a schematic and a
configuration there, so that `signoff extract build/wire_lines/wire_lines.toml wire_lines`
extracts the lines with Magic. `python layout/wire_lines.py --read FOLDER` prints fF per um
from that extraction.
"""
import os
import re
import sys

import gdstk

M1, M2, M3, M4 = (68, 20), (69, 20), (70, 20), (71, 20)
TEXT = {M1: (68, 5), M2: (69, 5), M3: (70, 5), M4: (71, 5)}
TAP, PSDM, LICON, LI, MCON = (65, 44), (94, 20), (66, 44), (67, 20), (67, 44)
VIAS = {M2: [(68, 44, 0.15)], M3: [(68, 44, 0.15), (69, 44, 0.2)],
        M4: [(68, 44, 0.15), (69, 44, 0.2), (70, 44, 0.2)]}

# name, metal, width and spacing in um, and how many grounded neighbours run beside the line
LINES = [
    ("m1w05", M1, 0.5, 0.14, 0),
    ("m1w05n", M1, 0.5, 0.14, 1),
    ("m2w05", M2, 0.5, 0.14, 0),
    ("m2w05n", M2, 0.5, 0.14, 1),
    ("m3w1", M3, 1.0, 0.3, 0),
    ("m3w1n", M3, 1.0, 0.3, 1),
    ("m3w2", M3, 2.0, 0.3, 0),
    ("m3w2n", M3, 2.0, 0.3, 1),
    ("m3w2s", M3, 2.0, 0.3, 2),
    ("m3w4", M3, 4.0, 0.3, 0),
    ("m4w2", M4, 2.0, 0.3, 0),
]
LENGTHS = (100, 300)
ROW = 20.0
NEIGHBOUR = 0.5


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def tap(cell, x, y):
    """p-tap tied to a met1 pad, so the substrate is the VSS net."""
    rect(cell, TAP, x, y, x + 1.0, y + 1.0)
    rect(cell, PSDM, x - 0.125, y - 0.125, x + 1.125, y + 1.125)
    rect(cell, LI, x + 0.04, y + 0.04, x + 0.96, y + 0.96)
    rect(cell, M1, x + 0.04, y + 0.04, x + 0.96, y + 0.96)
    for cx in (x + 0.25, x + 0.75):
        for cy in (y + 0.25, y + 0.75):
            rect(cell, LICON, cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
            rect(cell, MCON, cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)


def stack(cell, layer, x, y):
    """Via stack from met1 up to a 1 um pad on layer, centred at (x, y)."""
    for index, (cut, datatype, size) in enumerate(VIAS[layer]):
        low = (68 + index, 20)
        rect(cell, low, x - 0.5, y - 0.5, x + 0.5, y + 0.5)
        rect(cell, (cut, datatype), x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    rect(cell, layer, x - 0.5, y - 0.5, x + 0.5, y + 0.5)


def nets():
    for name, metal, width, space, sides in LINES:
        for length in LENGTHS:
            yield f"{name}_{length}", metal, width, space, sides, length


def draw(folder):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("wire_lines")
    for index, (net, metal, width, space, sides, length) in enumerate(nets()):
        y = index * ROW
        rect(cell, metal, 0, y, length, y + width)
        cell.add(gdstk.Label(net.upper(), (length / 2, y + width / 2),
                             layer=TEXT[metal][0], texttype=TEXT[metal][1]))

        # grounded neighbours, above and then below, joined to the VSS bar at their left ends
        edges = [(y + width + space, 1.0), (y - space - NEIGHBOUR, -1.0)][:sides]
        for low, outward in edges:
            rect(cell, metal, -3.0, low, length, low + NEIGHBOUR)
            pad = low + NEIGHBOUR + 1.0 if outward > 0 else low - 1.0
            rect(cell, metal, -3.0, min(low, pad), -2.0, max(low + NEIGHBOUR, pad))
            if metal != M1:
                stack(cell, metal, -2.5, pad - 0.5 * outward)

    # VSS bar and tap, well clear of the lines' far ends
    top = len(LENGTHS) * len(LINES) * ROW
    rect(cell, M1, -4.0, -5.0, -2.0, top)
    tap(cell, -4.0, -8.0)
    rect(cell, M1, -3.96, -7.96, -2.0, -5.0)
    cell.add(gdstk.Label("VSS", (-3.0, top / 2), layer=TEXT[M1][0], texttype=TEXT[M1][1]))

    os.makedirs(folder, exist_ok=True)
    library.write_gds(os.path.join(folder, "wire_lines.gds"))

    ports = " ".join([net.upper() for net, *_ in nets()] + ["VSS"])
    with open(os.path.join(folder, "wire_lines.spice"), "w") as schematic:
        schematic.write(f"* Straight test lines, no devices\n.subckt wire_lines {ports}\n"
                        ".ends wire_lines\n")

    # paths in a configuration are taken from the project's root
    with open(os.path.join(folder, "wire_lines.toml"), "w") as config:
        config.write(f'kind = "analog"\nkit = "sky130"\n\n[library]\ncells = ["wire_lines"]\n'
                     f'layout = "{folder}/wire_lines.gds"\n'
                     f'schematic = "{folder}/wire_lines.spice"\n')


def read(path):
    """Capacitance of every line net in an extracted netlist, in fF, summed over its capacitors."""
    totals = {}
    with open(path) as netlist:
        for line in netlist:
            fields = line.split()
            if not fields or not fields[0].upper().startswith("C") or len(fields) < 4:
                continue
            value = spice_number(fields[3])
            for node in fields[1:3]:
                totals[node.upper()] = totals.get(node.upper(), 0.0) + value * 1e15
    return totals


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise ValueError(f"not a number: {text}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}
    suffix = match.group(2).lower()
    if suffix not in scale:
        raise ValueError(f"unknown scale: {text}")
    return float(match.group(1)) * scale[suffix]


def per_length(totals):
    """fF per um of every line, from the difference of its two lengths, so the ends drop out."""
    short, long = LENGTHS
    figures = {}
    for name, *_ in LINES:
        keys = [f"{name}_{length}".upper() for length in LENGTHS]
        missing = [key for key in keys if key not in totals]
        if missing:
            raise KeyError(f"no capacitance on {', '.join(missing)}")
        figures[name] = (totals[keys[1]] - totals[keys[0]]) / (long - short)
    return figures


if __name__ == "__main__":
    if sys.argv[1] == "--read":
        for name, value in per_length(read(sys.argv[2])).items():
            print(f"{name} {value:.4f} fF/um")
    else:
        draw(sys.argv[1])
