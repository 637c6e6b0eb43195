"""Drawing primitives on SKY130 for the leaf layouts: rectangles, cuts, vias, transistors, taps and MIM units."""

import argparse
import math
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "lvtn": (125, 44),
}
TEXTS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
GRID = 0.005
AREA = {"met1": 0.083, "met2": 0.0676, "met3": 0.24, "met4": 0.24}

# cut sizes and spacings
CUTS = {"licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via1": (0.15, 0.17), "via2": (0.2, 0.2), "via3": (0.2, 0.2)}

# transistor geometry
INNER = 0.45       # source or drain between two gates
OUTER = 0.40       # source or drain at the end of a diffusion
STRIP = 0.29       # metal1 over a column of contacts
HEAD_GAP = 0.30    # diffusion edge to the poly contacts of a gate
TAP = 0.41         # height of a tap strip


def snap(value):
    return round(value / GRID) * GRID


class Canvas:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell

    def rect(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))
        return x1, y1, x2, y2

    def text(self, layer, name, x, y):
        self.cell.shapes(self.layout.layer(*TEXTS[layer])).insert(db.DText(name, snap(x), snap(y)))

    def cuts(self, layer, x1, y1, x2, y2):
        """As many cuts as fit in the box, centred in it."""
        size, space = CUTS[layer]
        pitch = size + space
        columns = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
        left = snap((x1 + x2 - (columns - 1) * pitch - size) / 2)
        bottom = snap((y1 + y2 - (rows - 1) * pitch - size) / 2)
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * pitch, bottom + row * pitch
                self.rect(layer, x, y, x + size, y + size)

    def via(self, kind, x, y, width=None, height=None):
        """Vias of one level centred at (x, y), with the metal pads below and above, each pad long
        along its metal's direction (metal2 horizontal, the others vertical)."""
        below, above, pad_below, pad_above = {
            "via1": ("met1", "met2", (0.055, 0.085), (0.055, 0.085)),
            "via2": ("met2", "met3", (0.04, 0.085), (0.065, 0.085)),
            "via3": ("met3", "met4", (0.06, 0.09), (0.065, 0.065)),
        }[kind]
        size = CUTS[kind][0]
        width, height = width or size, height or size
        self.cuts(kind, x - width / 2, y - height / 2, x + width / 2, y + height / 2)
        for layer, (side, end) in ((below, pad_below), (above, pad_above)):
            half_x, half_y = (width / 2 + end, height / 2 + side) if layer == "met2" else (width / 2 + side, height / 2 + end)
            if 4 * half_x * half_y < AREA[layer]:
                half_x = half_y = snap(math.sqrt(AREA[layer]) / 2 + GRID)
            self.rect(layer, x - half_x, y - half_y, x + half_x, y + half_y)

    # devices

    def contacts(self, x, y1, y2):
        """A column of diffusion contacts centred at x over y1..y2, with li and metal1 over it."""
        count = max(1, int((y2 - y1 - 0.12 - 0.17) / 0.34 + 1e-6) + 1)
        low = snap((y1 + y2 - (count - 1) * 0.34 - 0.17) / 2)
        for n in range(count):
            self.rect("licon", x - 0.085, low + n * 0.34, x + 0.085, low + n * 0.34 + 0.17)
        top = low + (count - 1) * 0.34 + 0.17
        low, top = low - 0.08, top + 0.08
        if top - low < 0.36:
            low, top = (low + top) / 2 - 0.18, (low + top) / 2 + 0.18
        self.rect("li", x - 0.085, low, x + 0.085, top)
        self.cuts("mcon", x - 0.085, low + 0.03, x + 0.085, top - 0.03)
        return self.rect("met1", x - STRIP / 2, low, x + STRIP / 2, top)

    def gate(self, x1, x2, y1, y2, side):
        """A poly gate over the diffusion y1..y2, contacted on its side (+1 above, -1 below).
        Returns the metal1 pad of the contact."""
        edge, far = (y2, y1) if side > 0 else (y1, y2)
        centre = (x1 + x2) / 2
        if x2 - x1 >= 0.53:
            pad1, pad2 = x1 + 0.1, x2 - 0.1
        else:
            pad1, pad2 = centre - 0.165, centre + 0.165
        contact1, contact2 = edge + side * HEAD_GAP, edge + side * (HEAD_GAP + 0.17)
        self.rect("poly", x1, far - side * 0.13, x2, contact2 + side * 0.08)
        self.rect("poly", pad1, edge + side * (HEAD_GAP - 0.05), pad2, contact2 + side * 0.08)
        low, high = sorted((contact1, contact2))
        self.cuts("licon", pad1 + 0.08, low, pad2 - 0.08, high)
        self.rect("li", pad1, low - 0.08, pad2, high + 0.08)
        self.cuts("mcon", pad1 + 0.03, low, pad2 - 0.03, high)
        return self.rect("met1", pad1, low - 0.08, pad2, high + 0.08)

    def npc(self, pads):
        """One nitride cut over the gate contacts of a row, since separate ones would be too close."""
        self.rect("npc", min(pad[0] for pad in pads) - 0.05, min(pad[1] for pad in pads) - 0.05,
                  max(pad[2] for pad in pads) + 0.05, max(pad[3] for pad in pads) + 0.05)

    def tap(self, x1, x2, y, kind):
        """A tap strip centred on y from x1 to x2, with its metal1 rail. kind is 'n' (well) or 'p' (substrate)."""
        y1, y2 = y - TAP / 2, y + TAP / 2
        self.rect("tap", x1, y1, x2, y2)
        self.rect("nsdm" if kind == "n" else "psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
        self.cuts("licon", x1 + 0.12, y - 0.085, x2 - 0.12, y + 0.085)
        self.rect("li", x1 + 0.04, y - 0.085, x2 - 0.04, y + 0.085)
        self.cuts("mcon", x1 + 0.1, y - 0.085, x2 - 0.1, y + 0.085)
        return self.rect("met1", x1, y - 0.145, x2, y + 0.145)

    def mos(self, x, y, w, l, fingers, side):
        """A diffusion from x, y up to y + w crossed by gates of length l, contacted on their side.
        Returns the metal1 of its sources and drains, left to right, and of its gate contacts.
        Each gate is one unit of the schematic at its full width, so the kit's size bins are those
        of the schematic and of the bias replicas."""
        length = 2 * OUTER + fingers * l + (fingers - 1) * INNER
        self.rect("diff", x, y, x + length, y + w)
        strips, pads = [self.contacts(x + OUTER - 0.175, y, y + w)], []
        left = x + OUTER
        for finger in range(fingers):
            pads.append(self.gate(left, left + l, y, y + w, side))
            left += l
            strips.append(self.contacts(left + (INNER / 2 if finger < fingers - 1 else 0.175), y, y + w))
            left += INNER
        self.npc(pads)
        return strips, pads

    def extend(self, shape, y):
        """Stretch a metal1 strip or pad up or down to y."""
        return self.rect("met1", shape[0], min(shape[1], y), shape[2], max(shape[3], y))

    def join(self, shape, y):
        """Take a metal1 strip or pad to the metal2 bus at y."""
        self.extend(shape, y)
        self.via("via1", middle(shape), y)

    def tie(self, strip, pad):
        """Short a dummy's gate to the rail-side source beside it."""
        self.rect("met1", min(strip[0], pad[0]), pad[1], max(strip[2], pad[2]), pad[3])
        self.extend(strip, pad[1])
        self.extend(strip, pad[3])

    def capacitor(self, cx, top, side):
        """A MIM capacitor: metal3 bottom plate, and metal4 over the top plate through via3."""
        x1, x2, y1 = cx - side / 2, cx + side / 2, top - side
        self.rect("capm", x1, y1, x2, top)
        self.rect("met3", x1 - 0.2, y1 - 0.2, x2 + 0.2, top + 0.2)
        count = int((side - 1.0) / 1.0) + 1
        first = snap((side - (count - 1) * 1.0) / 2) - 0.1
        for column in range(count):
            for row in range(count):
                x, y = x1 + first + column * 1.0, y1 + first + row * 1.0
                self.rect("via3", x, y, x + 0.2, y + 0.2)
        self.rect("met4", x1 + 0.1, y1 + 0.1, x2 - 0.1, top - 0.1)


def middle(shape):
    return (shape[0] + shape[2]) / 2


def save(layout, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))


def command_line(draw, description, default):
    """Draw the cell into the GDS that --output names."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--output", type=Path, default=Path(default))
    draw(parser.parse_args().output)
