# ---------------------------------------------------------------------------
# pwl_exp.py: layout of the piecewise-linear exponential generator
# ---------------------------------------------------------------------------
"""Draw pwl_exp in gdstk and write its GDS.

Usage: python3 layout/pwl_exp.py [OUT.gds]   (default build/gds/pwl_exp.gds)

Each NMOS is one finger of its schematic width: in the kit's models two
fingers of W/2 carry up to 10 % more or less than one of W, which would move
the trimmed breakpoints and slopes. The control mirror has one size for all
its devices, so each is split alike into two fingers of W 1, placed
point-symmetric about the centre of two rows. Every finger is its own
diffusion with its source on the left; dummies end each row.
"""

import sys
from pathlib import Path

import gdstk

GRID = 0.005
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "met2pin": (69, 16), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
}
PITCH = 0.5          # bus pitch, buses 0.3 wide
GAP = 0.5            # diffusion gap between fingers
RING = 0.5           # tap width
HEAD = 1.2           # diffusion edge to the first gate bus
CLEAR = 0.6          # diffusion edge to the first source and drain bus

# control mirror, two rows: D a finger of the ictrl diodes, 1 to 7 of copy k
CONTROL_ROWS = ("1 2 D 3 4 D 5 6 D 7 D", "D 7 D 6 5 D 4 3 D 2 1")
# breakpoint reference (W, L, drain): ib diode in the middle, sinks and floor about it
REFERENCE_ROW = [
    (0.42, 3.85, "ipwl"), (1.56, 3, "n3"), (2.87, 3, "n5"), (4.17, 3, "n7"),
    (4.0, 3, "ib"), (3.515, 3, "n6"), (2.195, 3, "n4"), (0.795, 3, "n2"),
]
# excess diode widths (L 2) and output widths, each output next to its diode
DIODE_WIDTHS = [2.5, 2.5, 2.5, 2.5, 2.5, 2.5, 2]
OUTPUT_WIDTHS = [0.905, 0.595, 1.12, 1.81, 3.05, 4.485, 5.135]
SEGMENTS = [f"n{k}" for k in range(1, 8)]


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Drawing:
    def __init__(self, cell):
        self.cell = cell
        self.buses = []

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        number, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))

    def cut(self, layer, x, y, size=0.17):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def add_buses(self, y, nets, direction):
        """Buses from y outwards, one a net."""
        found = {}
        for k, net in enumerate(nets):
            found[net] = {"net": net, "y": snap(y + direction * PITCH * k), "xs": []}
            self.buses.append(found[net])
        return found

    def stub(self, bus, x, y0, y1):
        """met1 from a terminal to its bus, with a via on the bus."""
        self.rect("met1", x - 0.15, min(y0, bus["y"] - 0.165), x + 0.15, max(y1, bus["y"] + 0.165))
        self.cut("via", x, bus["y"], 0.15)
        bus["xs"].append(x)

    def finger(self, x, y, direction, w, l, nets, buses):
        """One transistor, gate side at y; its source and drain run towards direction."""
        source, drain, gate = nets

        def box(layer, x0, v0, x1, v1):
            self.rect(layer, x0, y + direction * v0, x1, y + direction * v1)

        box("diff", x, 0, x + 0.62 + l, w)
        box("poly", x + 0.31, -0.7, x + 0.31 + l, w + 0.13)
        count = max(1, int((w - 0.12 + 0.19) / 0.36 + 1e-6))
        span = count * 0.17 + (count - 1) * 0.19
        first = snap((w - span) / 2)
        for net, column in ((source, x + 0.145), (drain, x + 0.475 + l)):
            for k in range(count):
                for layer in ("licon", "mcon"):
                    self.cut(layer, column, y + direction * (first + 0.085 + 0.36 * k))
            box("li", column - 0.165, first - 0.08, column + 0.165, first + span + 0.08)
            ends = sorted((y + direction * (first - 0.06), y + direction * (first + span + 0.06)))
            self.stub(buses[net], column, *ends)
        middle = x + 0.31 + l / 2
        box("npc", middle - 0.185, -0.7, middle + 0.185, -0.33)
        for layer in ("licon", "mcon"):
            self.cut(layer, middle, y - direction * 0.515)
        box("li", middle - 0.165, -0.68, middle + 0.165, -0.35)
        ends = sorted((y - direction * 0.66, y - direction * 0.37))
        self.stub(buses["gate " + gate], middle, *ends)
        return x + 0.62 + l + GAP

    def contacts(self, centre, start, stop, vertical, mcon=False):
        for k in range(int((stop - start) / 0.5) + 1):
            along = snap(start + 0.5 * k)
            x, y = (centre, along) if vertical else (along, centre)
            self.cut("licon", x, y)
            if mcon:
                self.cut("mcon", x, y)

    def tap(self, x0, y0, x1, y1, implant):
        self.rect("tap", x0, y0, x1, y1)
        self.rect(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        self.rect("li", x0 + 0.085, y0 + 0.085, x1 - 0.085, y1 - 0.085)

    def ring(self, x0, y0, x1, y1, implant):
        """Tap ring; its left side is stitched to the supply line above it."""
        self.tap(x0, y0, x1, y0 + RING, implant)
        self.tap(x0, y1 - RING, x1, y1, implant)
        self.tap(x0, y0, x0 + RING, y1, implant)
        self.tap(x1 - RING, y0, x1, y1, implant)
        self.contacts(x0 + RING / 2, y0 + 0.8, y1 - 0.8, True, mcon=True)
        self.contacts(x1 - RING / 2, y0 + 0.8, y1 - 0.8, True)
        self.contacts(y0 + RING / 2, x0 + 0.8, x1 - 0.8, False)
        self.contacts(y1 - RING / 2, x0 + 0.8, x1 - 0.8, False)


def gates(buses):
    return {"gate " + net: bus for net, bus in buses.items()}


def draw():
    library = gdstk.Library("pwl_exp", unit=1e-6, precision=1e-9)
    drawing = Drawing(library.new_cell("pwl_exp"))
    left = 4.0

    # segments: excess diode and output side by side, gates below, drains above
    tallest = max(OUTPUT_WIDTHS)
    y = RING + 1.2 + PITCH * 7 + HEAD
    buses = {**drawing.add_buses(y + tallest + CLEAR, ["vss", "ipwl"] + SEGMENTS, 1),
             **gates(drawing.add_buses(y - HEAD, ["vss"] + SEGMENTS, -1))}
    ports = {"vss": buses["vss"], "ipwl": buses["ipwl"]}
    x = drawing.finger(left, y, 1, 2, 2, ("vss", "vss", "vss"), buses)
    for net, diode, width in zip(SEGMENTS, DIODE_WIDTHS, OUTPUT_WIDTHS):
        x = drawing.finger(x, y, 1, diode, 2, ("vss", net, net), buses)
        x = drawing.finger(x, y, 1, width, 2, ("vss", "ipwl", net), buses)
    x = drawing.finger(x, y, 1, tallest, 2, ("vss", "vss", "vss"), buses)
    right = x - GAP
    drawing.rect("nsdm", left - 0.3, y - 0.3, x - GAP + 0.3, y + tallest + 0.3)
    strips = [snap(y + tallest + CLEAR + PITCH * 8 + 1.2)]

    # breakpoint reference
    tallest = max(width for width, _, _ in REFERENCE_ROW)
    y = strips[-1] + RING + 1.0 + PITCH + HEAD
    buses = {**drawing.add_buses(y + tallest + CLEAR, ["vss", "ib", "ipwl"] + SEGMENTS[1:], 1),
             **gates(drawing.add_buses(y - HEAD, ["ib", "vss"], -1))}
    ports["ib"] = buses["ib"]
    x = drawing.finger(left, y, 1, 0.42, 3.85, ("vss", "vss", "vss"), buses)
    for width, length, drain in REFERENCE_ROW:
        x = drawing.finger(x, y, 1, width, length, ("vss", drain, "ib"), buses)
    x = drawing.finger(x, y, 1, 0.795, 3, ("vss", "vss", "vss"), buses)
    right = max(right, x - GAP)
    drawing.rect("nsdm", left - 0.3, y - 0.3, x - GAP + 0.3, y + tallest + 0.3)
    strips.append(snap(y + tallest + CLEAR + PITCH * 8 + 1.2))

    # control mirror in the n well: row B (terminals down), gate buses, row A (terminals up)
    well_bottom = strips[-1] + RING + 1.5
    y_b = snap(well_bottom + RING + 1.2 + PITCH * 8 + CLEAR + 1)
    y_a = y_b + 2 * HEAD + PITCH
    middle = gates(drawing.add_buses(y_b + HEAD, ["ictrl", "vdd"], 1))
    rows = [(y_a, 1, CONTROL_ROWS[0]), (y_b, -1, CONTROL_ROWS[1])]
    for y, direction, pattern in rows:
        buses = {**drawing.add_buses(y + direction * (1 + CLEAR), ["vdd", "ictrl"] + SEGMENTS, direction),
                 **middle}
        if direction == 1:
            ports.update(vdd=buses["vdd"], ictrl=buses["ictrl"])
        x = drawing.finger(left, y, direction, 1, 2, ("vdd", "vdd", "vdd"), buses)
        for unit in pattern.split():
            drain = "ictrl" if unit == "D" else "n" + unit
            x = drawing.finger(x, y, direction, 1, 2, ("vdd", drain, "ictrl"), buses)
        x = drawing.finger(x, y, direction, 1, 2, ("vdd", "vdd", "vdd"), buses)
    for layer in ("psdm", "lvtn"):
        drawing.rect(layer, left - 0.3, y_b - 1.3, x - GAP + 0.3, y_a + 1.3)
    well_top = snap(y_a + 1 + CLEAR + PITCH * 8 + 1.2 + RING)
    well_right = x - GAP + 1.5 + RING
    drawing.ring(2.0, well_bottom, well_right, well_top, "nsdm")
    drawing.rect("nwell", 1.5, well_bottom - 0.5, well_right + 0.5, well_top + 0.5)

    # one met1 line a net joins its buses: supplies over the rings' left sides, signals right
    top = well_top + 0.5 + 1.0 + RING
    lines = {"vss": 0.25, "vdd": 2.25}
    for k, net in enumerate(["ictrl", "ib", "ipwl"] + SEGMENTS):
        lines[net] = snap(max(right, well_right + 0.5) + 1.2 + 0.6 * k)
    spans = {"vss": [0.8, top - 0.8], "vdd": [well_bottom + 0.8, well_top - 0.8]}
    for bus in drawing.buses:
        line = lines[bus["net"]]
        drawing.cut("via", line, bus["y"], 0.15)
        xs = bus["xs"] + [line]
        drawing.rect("met2", min(xs) - 0.165, bus["y"] - 0.15, max(xs) + 0.165, bus["y"] + 0.15)
        spans.setdefault(bus["net"], []).append(bus["y"])
    for net, ys in spans.items():
        drawing.rect("met1", lines[net] - 0.15, min(ys) - 0.165, lines[net] + 0.15, max(ys) + 0.165)

    # substrate: outer ring and a strip between each pair of arrays
    outer_right = lines["n7"] + 1.2 + RING
    drawing.ring(0, 0, outer_right, top, "psdm")
    for y in strips:
        drawing.tap(0, y, outer_right, y + RING, "psdm")
        drawing.contacts(y + RING / 2, 0.8, outer_right - 0.8, False)

    for net, bus in ports.items():
        start = min(bus["xs"] + [lines[net]]) - 0.165
        drawing.rect("met2pin", start, bus["y"] - 0.15, start + 1.0, bus["y"] + 0.15)
        drawing.cell.add(gdstk.Label(net, (snap(start + 0.5), bus["y"]), layer=69, texttype=16))
    return library


if __name__ == "__main__":
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/pwl_exp.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    draw().write_gds(out)
    print(out)
