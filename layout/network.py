"""Layout of the switched-capacitor network around the shared OTA (ip/sc_network.spice), drawn with klayout.db on SKY130."""

import klayout.db as db

from canvas import LAYERS, TEXTS, Canvas, command_line, middle, save, snap

# The true lines lie on one side and the complements on the other, so no line runs beside one
# that switches the other way at the same edge, and 1 um apart. Packed at 0.6 um with each
# complement beside its line they switched 1.04 pF a cycle, 0.5 uA from the supply.
PHASES = "dp dn ps p2de p2d p1d p2e p2 p1 p1e pr p1b p2b p1db p2db p2deb psb dnb dpb prb".split()

# nets of the positive side, renamed on the negative side
SIDED = {"sump", "outp", "vinp", "b1p", "t1p", "f1ip", "f1op", "b2p", "t2p", "f2ip", "f2op",
         "addp", "a0p", "a1p", "a2p"}

# metal2 rows of the channel between the switches and the capacitors, bottom to top
# Mirrored nets share a row. The summing nodes and outputs take the rows nearest the switches,
# with wider spacing, and the dummies' vss the row nearest the capacitors.
CHANNEL = 21.6 + len(PHASES)
ORDER = ["t1p t1n t2p t2n", "f1ip f1in", "f2ip f2in", "b1p b1n b2p b2n", "f1op f1on f2op f2on", "vcmi",
         "vcm", "vrefp", "vrefn", "vinp", "vinn", "a1p", "a1n", "a2p", "a2n", "addp", "addn", "a0p a0n", "vss"]
# A vss row on each side of the output row shields it from the summing node and from the
# top plate of Cs1. The reset clears any coupling between them at every phase, so each pF of it
# leaks y1 out of Ci1 in each cycle (11.6 fF unshielded took 0.3 % a cycle).
ROWS = {"sump": CHANNEL, "sumn": CHANNEL, "outp": CHANNEL + 1.4, "outn": CHANNEL + 1.4}
SHIELDS = (CHANNEL + 0.7, CHANNEL + 2.1)
for index, nets in enumerate(ORDER):
    for net in nets.split():
        ROWS[net] = CHANNEL + 2.8 + 0.7 * index
LABELLED = "f1ip f1op f1in f1on f2ip f2op f2in f2on a0p a0n a2p a2n b1p b1n b2p b2n t1p t1n t2p t2n".split()

# switch levels
LINES = {phase: 1.0 + 1.0 * index for index, phase in enumerate(PHASES)}
VDD, VSS = 1.6 + len(PHASES), 3.1 + len(PHASES)  # supplies above the phase lines
HANG = CHANNEL - 1.0       # top of every diffusion, so the strips to the summing nodes stay short

# capacitor levels
GAP = 2.0                  # between units, for unrelated metal3 1.34 um off every capm
DUMMY = 3.0                # width of the dummy strips
LOW = ROWS["vss"] + 1.0    # bottom dummy row, and the bottom of the small units
UNIT = 29.4
MAIN = LOW + DUMMY + GAP   # bottom of the Cs1 and Ci1 units
TOP_ROW = MAIN + UNIT + GAP
TOP = TOP_ROW + DUMMY + 0.2
CENTRE = 2.8               # inner Ci1 units to the axis, for the summing node and output wires
SMALL, ADDER = 11.03, 4.85

# left to right: second integrator, ring, second integrator, adder of each side
COLUMN = -CENTRE - 3 * UNIT - 3 * GAP - DUMMY
SECOND = COLUMN - 3.0 - 5 * SMALL - 4 * GAP
ADDER_LEFT = -SECOND + 8.0
ADDER_AXIS = ADDER_LEFT + 11 * ADDER + 10 * GAP + 1.5
LEFT, RIGHT = SECOND - 5.0, 2 * ADDER_AXIS - ADDER_LEFT + 3.5
STUBS = -(len(PHASES) - 1) / 2  # phase pins on the bottom edge, 1 um apart

# switches of the positive side: name, a, b, gate, wn, wp, x (wp 0 for an NMOS alone)
# Summing node switches sit nearest the axis, so sump stays short.
SWITCHES = [
    ("rsip", "sump", "vcmi", "pr", 0.5, 0, -8.0),
    ("rsop", "outp", "vcm", "pr", 4, 16, -14.5),
    ("s1fip", "f1ip", "sump", "p1", 2, 0, -21.0),
    ("s1tp", "t1p", "sump", "p1e", 1, 0, -27.5),
    ("s1fop", "f1op", "outp", "p1", 4, 8, -34.0),
    ("a1ip", "a1p", "outp", "p1d", 1, 1, -40.5),
    ("a2ip", "a2p", "outp", "p2d", 1, 1, -47.0),
    ("s1cp", "t1p", "vcmi", "p2e", 1, 0, -53.5),
    ("s1ip", "b1p", "vinp", "p2de", 2, 4, -60.0),
    ("s1dpp", "b1p", "vrefp", "dp", 2, 4, -66.5),
    ("s1dnp", "b1p", "vrefn", "dn", 2, 4, -73.0),
    ("s2tp", "t2p", "sump", "p2", 1, 1, -79.5),
    ("s2fip", "f2ip", "sump", "p2", 4, 8, -86.0),
    ("s2fop", "f2op", "outp", "p2", 4, 8, -92.5),
    ("s2ip", "b2p", "outp", "p1d", 1, 1, -99.0),
    ("s2cp", "t2p", "vcmi", "p1", 1, 1, -105.5),
    ("s2mp", "b2p", "vcm", "p2d", 1, 1, -112.0),
]
# adder switches of the positive side, x from the adder's left end
ADDER_SWITCHES = [
    ("atp1", "addp", "vcm", "p1", 1, 1, 4.0),
    ("atp2", "addp", "vcm", "p2", 1, 1, 16.0),
    ("a0ip", "a0p", "vinp", "p2d", 1, 1, 28.0),
    ("a0sp", "a0p", "vcm", "ps", 0.5, 2, 40.0),
    ("a1sp", "a1p", "vcm", "ps", 1, 4, 52.0),
    ("a2sp", "a2p", "vcm", "ps", 4, 16, 64.0),
]


def negative(net):
    if net in ("vrefp", "vrefn"):
        return {"vrefp": "vrefn", "vrefn": "vrefp"}[net]
    return net[:-1] + "n" if net in SIDED else net


class Network(Canvas):
    def __init__(self, layout, cell):
        super().__init__(layout, cell)
        self.axis = None   # mirror axis while the negative side is drawn
        self.side = "p"
        self.points = {}   # net: absolute x of every via on its row or line

    # mirrored drawing: shapes go in mirrored, coordinates come back as drawn
    def absolute(self, x):
        return x if self.axis is None else 2 * self.axis - x

    def rect(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        left, right = sorted((snap(self.absolute(x1)), snap(self.absolute(x2))))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DBox(left, y1, right, y2))
        return x1, y1, x2, y2

    def text(self, layer, name, x, y):
        self.cell.shapes(self.layout.layer(*TEXTS[layer])).insert(db.DText(name, snap(self.absolute(x)), snap(y)))

    def net(self, name):
        return name if self.side == "p" else negative(name)

    def connect(self, net, x):
        self.points.setdefault(net, []).append(self.absolute(x))

    # transmission gate: p-tap, NMOS, PMOS in its own well and n-tap left to right, hung from the
    # channel with the gates down to the phase lines; with wp 0 the p-tap and the NMOS alone
    def tgate(self, x, a, b, gate, wn, wp):
        a, b = self.net(a), self.net(b)
        ptap = (x, x + 0.41)
        xn = ptap[1] + 0.35
        devices = [self.mos(xn, HANG - wn, wn, 0.15, 1, -1) + (gate,)]
        if wp:
            xp = xn + 0.95 + 0.85
            devices.append(self.mos(xp, HANG - wp, wp, 0.35, 1, -1) + (gate + "b",))
            end = xp + 1.15
            ntap = (end + 0.6, end + 1.01)

        for strips, pads, phase in devices:
            for strip, net in zip(strips, (a, b)):
                self.join(strip, ROWS[net])
                self.connect(net, middle(strip))
            self.join(pads[0], LINES[phase])
            self.connect(phase, middle(pads[0]))

        low_n = HANG - max(wn, 1.0)
        taps = [(ptap, low_n, VSS)]
        if wp:
            low_p = HANG - wp
            taps.append((ntap, low_p, VDD))
        for (x1, x2), y, rail in taps:
            self.rect("tap", x1, y, x2, HANG)
            self.join(self.contacts(middle((x1, 0, x2, 0)), y, HANG), rail)
        self.rect("psdm", ptap[0] - 0.125, low_n - 0.125, xn - 0.175, HANG + 0.125)
        self.rect("nsdm", xn - 0.175, HANG - wn - 0.125, xn + 0.95 + 0.125, HANG + 0.125)
        if wp:
            self.rect("psdm", xp - 0.125, low_p - 0.125, end + 0.3, HANG + 0.125)
            self.rect("nsdm", end + 0.3, low_p - 0.125, ntap[1] + 0.125, HANG + 0.125)
            self.rect("lvtn", xp - 0.2, low_p - 0.2, end + 0.2, HANG + 0.2)
            self.rect("nwell", xp - 0.4, low_p - 0.5, ntap[1] + 0.3, HANG + 0.4)

    # MIM unit with metal3 bottom plate, via3 into the capm and metal4 over it
    def plate(self, x1, y1, x2, y2):
        self.rect("capm", x1, y1, x2, y2)
        self.rect("met3", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)
        columns, rows = int((x2 - x1 - 1.0) / 1.0) + 1, int((y2 - y1 - 1.0) / 1.0) + 1
        left = snap((x2 - x1 - (columns - 1) * 1.0) / 2) - 0.1
        bottom = snap((y2 - y1 - (rows - 1) * 1.0) / 2) - 0.1
        for column in range(columns):
            for row in range(rows):
                x, y = x1 + left + column, y1 + bottom + row
                self.rect("via3", x, y, x + 0.2, y + 0.2)
        self.rect("met4", x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1)

    def unit(self, x1, y1, side, top, bottom):
        """A square unit with its top plate strapped in metal4 at its left end and its bottom plate
        in metal3 at its right end, both straight down to their rows."""
        top, bottom = self.net(top), self.net(bottom)
        x2 = x1 + side
        self.plate(x1, y1, x2, y1 + side)
        self.rect("met4", x1 + 0.1, ROWS[top], x1 + 0.7, y1 + 0.1)
        self.via("via3", x1 + 0.4, ROWS[top])
        self.via("via2", x1 + 0.4, ROWS[top])
        self.connect(top, x1 + 0.4)
        self.rect("met3", x2 - 1.0, ROWS[bottom], x2 - 0.3, y1 - 0.2)
        self.via("via2", x2 - 0.65, ROWS[bottom])
        self.connect(bottom, x2 - 0.65)

    def tie(self, x, y):
        """Both plates of a dummy down to the vss row at x from the plate bottom y."""
        self.rect("met3", x - 0.3, ROWS["vss"], x + 0.3, y - 0.2)
        self.via("via2", x, ROWS["vss"])
        self.via("via3", x, y - 0.9)
        self.rect("met4", x - 0.3, y - 1.15, x + 0.3, y + 0.1)
        self.connect("vss", x)

    # Cs1 and Ci1 of one side, Ci1 Cs1 Ci1 from the outside in, with the dummy ring's half
    def main(self):
        units = [-CENTRE - UNIT - n * (UNIT + GAP) for n in (2, 1, 0)]
        for x1, (top, bottom) in zip(units, (("f1ip", "f1op"), ("t1p", "b1p"), ("f1ip", "f1op"))):
            self.unit(x1, MAIN, UNIT, top, bottom)
            # bottom dummies clear of the straps
            self.plate(x1 + 1.2, LOW, x1 + UNIT - 2.5, LOW + DUMMY)
            self.tie(snap((x1 + 1.2 + x1 + UNIT - 2.5) / 2), LOW)
            self.plate(x1, TOP_ROW, x1 + UNIT, TOP_ROW + DUMMY)
        self.plate(COLUMN, LOW, COLUMN + DUMMY, TOP_ROW + DUMMY)
        self.rect("met3", COLUMN - 0.2, TOP_ROW - 0.2, -CENTRE + 0.2, TOP)
        self.rect("met4", COLUMN + 0.1, TOP_ROW + 0.1, -CENTRE - 0.1, TOP_ROW + DUMMY - 0.1)
        self.tie(COLUMN + DUMMY / 2, LOW)

        # summing node and output up to the top edge, a vss wire between them
        # The outputs take the inner wires, so the two summing nodes stay apart.
        for net, x in (("outp", 0.45), ("sump", 2.0)):
            net = self.net(net)
            self.rect("met4", -x - 0.2, ROWS[net], -x + 0.2, TOP)
            self.via("via3", -x, ROWS[net])
            self.via("via2", -x, ROWS[net])
            self.connect(net, -x)
            self.text("met4", net, -x, TOP - 0.3)
        self.rect("met4", -1.375, SHIELDS[0], -1.075, TOP)
        self.via("via3", -1.225, SHIELDS[0])
        self.via("via2", -1.225, SHIELDS[0])

    # Cs2 and Ci2 of one side beside the ring, Ci2 Ci2 Cs2 Ci2 Ci2
    def second(self):
        for n, (top, bottom) in enumerate([("f2ip", "f2op")] * 2 + [("t2p", "b2p")] + [("f2ip", "f2op")] * 2):
            self.unit(SECOND + n * (SMALL + GAP), LOW, SMALL, top, bottom)

    # adder of one side, weights 8 : 2 : 1 as a2 a2 a2 a2 a1 a0 a1 a2 a2 a2 a2
    def adder(self, left):
        for n, bottom in enumerate("a2p a2p a2p a2p a1p a0p a1p a2p a2p a2p a2p".split()):
            self.unit(left + n * (ADDER + GAP), LOW, ADDER, "addp", bottom)

    def side_of(self, side, axis):
        self.side, self.axis = side, (axis if side == "n" else None)

    def rows(self):
        """Metal2 rows of the channel, each from its first via to its last. The ports run to the
        edges, and the rows to the adder run on to the left edge, so both summing nodes cross the
        same rows."""
        ends = {net: (LEFT, RIGHT) for net in ("vinp", "vinn", "vrefp", "vrefn", "vcm", "vcmi", "vss")}
        ends.update({net: (LEFT, None) for net in ("a1p", "a1n", "a2p", "a2n")})
        ends.update({net: (None, RIGHT) for net in ("addp", "addn")})
        spans = []
        for net, y in ROWS.items():
            xs = self.points.get(net, [])
            if not xs:
                continue
            left, right = ends.get(net, (None, None))
            x1 = min(xs) - 0.3 if left is None else left
            x2 = max(xs) + 0.3 if right is None else right
            for other, level, start, end in spans:
                if level == y and start < x2 + 0.3 and x1 < end + 0.3:
                    raise ValueError(f"the {net} row runs into the {other} row")
            spans.append((net, y, x1, x2))
            self.rect("met2", x1, y - 0.15, x2, y + 0.15)
            if net in ("vinp", "vinn", "vrefp", "vrefn", "vcm", "vcmi"):
                self.text("met2", net, LEFT + 0.3, y)
            elif net in ("addp", "addn"):
                self.text("met2", net, RIGHT - 0.3, y)
            elif net in LABELLED:
                self.text("met2", net, (x1 + x2) / 2, y)

    def lines(self):
        """Phase lines, each with a metal3 pin down to the bottom edge."""
        for index, phase in enumerate(PHASES):
            y, stub = LINES[phase], STUBS + index
            xs = self.points[phase] + [stub]
            self.rect("met2", min(xs) - 0.3, y - 0.15, max(xs) + 0.3, y + 0.15)
            self.via("via2", stub, y)
            self.rect("met3", stub - 0.25, 0, stub + 0.25, y)
            self.text("met3", phase, stub, 0.25)

    def supplies(self):
        for net, y in (("vdd", VDD), ("vss", VSS)):
            self.rect("met2", LEFT, y - 0.5, RIGHT, y + 0.5)
            self.text("met2", net, LEFT + 0.5, y)
        # the vss row and the shields join the vss wire at both ends
        for y in SHIELDS:
            self.rect("met2", LEFT, y - 0.15, RIGHT, y + 0.15)
        for x in (LEFT + 1.0, RIGHT - 1.0):
            self.rect("met3", x - 0.3, VSS, x + 0.3, ROWS["vss"])
            for y in (VSS, *SHIELDS, ROWS["vss"]):
                self.via("via2", x, y)


def draw(path):
    layout = db.Layout()
    layout.dbu = 0.001
    network = Network(layout, layout.create_cell("sc_network"))

    for side in ("p", "n"):
        network.side_of(side, 0.0)
        network.main()
        network.second()
        for switch in SWITCHES:
            network.tgate(switch[6], *switch[1:6])

    for side in ("p", "n"):
        network.side_of(side, ADDER_AXIS)
        network.adder(ADDER_LEFT)
        for switch in ADDER_SWITCHES:
            network.tgate(ADDER_LEFT + switch[6], *switch[1:6])

    network.side_of("p", None)
    network.rows()
    network.lines()
    network.supplies()

    # origin at the lower left corner
    network.cell.transform(db.Trans(round(-LEFT / layout.dbu), 0))
    save(layout, path)


def main():
    command_line(draw, __doc__, "build/layout/sc_network.gds")


if __name__ == "__main__":
    main()
