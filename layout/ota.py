"""Layout of the folded-cascode OTA and its chopper (ip/ota.spice), drawn with klayout.db on SKY130."""

import klayout.db as db

from canvas import INNER, OUTER, Canvas, command_line, middle, save

# metal3 tracks between the blocks: x and width
# The pair's tracks come first, so its buses end short of the right column's. Nets whose
# tracks never overlap in height share an x. The chop lines get the far end, away from gp and gn.
TRACKS = {
    "gp": (12.6, 0.4), "inp": (12.6, 0.4), "gn": (13.6, 0.4), "inn": (13.6, 0.4), "tail": (14.6, 0.4),
    "foldp": (15.6, 0.4), "foldn": (16.6, 0.4), "vss": (17.8, 0.8), "op": (19.0, 0.4), "vdd": (20.2, 0.8),
    "on": (21.4, 0.4), "vcm": (22.4, 0.4), "cmfb": (23.4, 0.4), "vbnc": (24.4, 0.4), "vbp": (24.4, 0.4),
    "vbn": (25.4, 0.4), "vbpc": (25.4, 0.4), "ph1": (26.4, 0.4), "topp": (26.4, 0.4), "ph2": (27.4, 0.4),
    "topn": (27.4, 0.4), "ph1b": (28.4, 0.4), "outp": (28.4, 0.4), "ph2b": (29.4, 0.4), "outn": (29.4, 0.4),
    "chop": (30.4, 0.4), "chopb": (31.4, 0.4),
}
PORTS = "vdd vss inp inn outp outn cmfb vcm vbp vbpc vbnc vbn ph1 ph1b ph2 ph2b chop chopb".split()
LEFT = 0.6       # left column of blocks
RIGHT = 33.0     # CMFB network, NMOS cascodes and output chopper, right of the tracks
CHOPPER = 9.0    # input chopper, under the pair and left of its gate tracks


class Ota(Canvas):
    def __init__(self, layout, cell):
        super().__init__(layout, cell)
        self.buses = {}  # net: [y of its metal2 buses]
        self.spans = []  # (net, y, x1, x2) of every bus
        self.rails = {}  # net: [y of its metal1 tap rails]

    def bus(self, net, y, x1, x2):
        """A metal2 bus over x1..x2, drawn on to its net's track."""
        track = TRACKS[net][0]
        x1, x2 = min(x1, track - 0.3), max(x2, track + 0.3)
        for other, level, left, right in self.spans:
            if other != net and abs(level - y) < 0.45 and left < x2 + 0.15 and x1 < right + 0.15:
                raise ValueError(f"the {net} bus at y {y:.3f} runs into the {other} bus")
        self.rect("met2", x1, y - 0.15, x2, y + 0.15)
        self.buses.setdefault(net, []).append(y)
        self.spans.append((net, y, x1, x2))

    def rail(self, net, x1, x2, y, kind):
        """A tap strip over x1..x2 with its metal1 rail drawn on to its net's track."""
        self.tap(x1, x2, y, kind)
        track = TRACKS[net][0]
        self.rect("met1", min(x1, track - 0.5), y - 0.145, max(x2, track + 0.5), y + 0.145)
        self.rails.setdefault(net, []).append(y)

    # tail and top current sources: two rows of six tail, five topp and five topn units, gates facing on vbp
    def sources(self, y0):
        w, l = 2, 8
        bottom_rail = y0 + 0.5
        lower = y0 + 1.2
        vbp = lower + w + 1.1
        upper = vbp + 1.0
        top_rail = upper + w + 0.7
        # One row of sixteen units would be twice as wide as the rest of the cell. Each of the two
        # rows is cut once, so the odd unit of each top source and two tail units end a diffusion,
        # and the rows mirror each other with topp and topn swapped.
        lower_row = (["vdd", "vdd", "topp", "vdd", "tail", "vdd", "topp"], ["tail", "vdd", "topn", "vdd", "vdd"])
        upper_row = (["vdd", "vdd", "topn", "vdd", "tail", "vdd", "topn"], ["tail", "vdd", "topp", "vdd", "vdd"])
        for (left, right), y, side, rail in ((lower_row, lower, +1, bottom_rail), (upper_row, upper, -1, top_rail)):
            buses = {"tail": y + 0.4, "topp": y + 1.0, "topn": y + 1.6}
            strips, pads = self.mos(LEFT, y, w, l, len(left) - 1, side)
            x = strips[-1][2] + 0.145 + 0.175 + 0.6
            more = self.mos(x, y, w, l, len(right) - 1, side)
            end = more[0][-1][2] + 0.145 + 0.175
            self.tie(strips[0], pads[0])
            self.tie(more[0][-1], more[1][-1])
            for strip, net in zip(strips + more[0], left + right):
                if net == "vdd":
                    self.extend(strip, rail)
                else:
                    self.via("via1", middle(strip), buses[net])
            for pad in pads[1:] + more[1][:-1]:
                self.extend(pad, vbp)
                if side > 0:
                    self.via("via1", middle(pad), vbp)
            for net, level in buses.items():
                self.bus(net, level, LEFT, end)
        self.bus("vbp", vbp, LEFT, end)
        self.rail("vdd", LEFT, end, bottom_rail, "n")
        self.rail("vdd", LEFT, end, top_rail, "n")
        self.rect("psdm", LEFT - 0.125, lower - 0.125, end + 0.125, upper + w + 0.125)
        self.rect("lvtn", LEFT - 0.2, lower - 0.2, end + 0.2, upper + w + 0.2)
        self.rect("nwell", LEFT - 0.5, bottom_rail - 0.5, end + 0.5, top_rail + 0.5)
        return top_rail, end

    # PMOS cascodes: five a side, split over diffusions of one or two units, with dummies
    def cascodes_p(self, y):
        w, l = 3, 1
        head = y - 0.385
        rail = y + w + 0.9
        buses = {"topp": y + 0.5, "topn": y + 1.1, "op": y + 1.7, "on": y + 2.3}
        islands = [["vdd", "vdd"], ["topp", "op"], ["topn", "on", "topn"], ["topp", "op", "topp"],
                   ["topn", "on", "topn"], ["topp", "op", "topp"], ["on", "topn"], ["vdd", "vdd"]]
        end = self.islands(LEFT, y, w, l, islands, -1, buses, head, rail, "vdd")
        for net, level in buses.items():
            self.bus(net, level, LEFT, end)
        self.bus("vbpc", head, LEFT, end)
        self.rail("vdd", LEFT, end, rail, "n")
        self.rect("psdm", LEFT - 0.125, y - 0.125, end + 0.125, y + w + 0.125)
        self.rect("lvtn", LEFT - 0.2, y - 0.2, end + 0.2, y + w + 0.2)
        self.rect("nwell", LEFT - 0.5, y - 0.9, end + 0.5, rail + 0.5)
        return rail + 0.5, end

    # diffusion islands left to right, the end ones dummies on the supply
    def islands(self, x, y, w, l, islands, side, buses, head, rail, supply):
        for n, nets in enumerate(islands):
            strips, pads = self.mos(x, y, w, l, len(nets) - 1, side)
            x = strips[-1][2] + 0.145 + 0.175 + 0.6
            if nets[0] == supply:
                self.tie(strips[-1 if n else 0], pads[0])
                for strip in strips:
                    self.extend(strip, rail)
                continue
            for strip, net in zip(strips, nets):
                self.via("via1", middle(strip), buses[net])
            for pad in pads:
                self.via("via1", middle(pad), head)
        return x - 0.6

    # input pair: two rows of four units in common centroid, dummy rows above and below, own well on tail
    def pair(self, y0):
        w, l, dummy_w = 10, 1.25, 1
        # sources and drains, then gates, left to right; gp units drain into foldn
        lower_row = (["tail", "tail", "foldp", "tail", "foldn", "tail", "tail"], ["gn", "gn", "gp", "gp"])
        upper_row = (["tail", "tail", "foldn", "tail", "foldp", "tail", "tail"], ["gp", "gp", "gn", "gn"])
        bottom_rail = y0 + 0.5
        below = y0 + 1.4                    # lower dummy row
        low_buses = {"gp": below + dummy_w + 0.7, "gn": below + dummy_w + 1.3}
        lower = below + dummy_w + 2.4
        upper = lower + w + 1.0
        high_buses = {"gp": upper + w + 1.0, "gn": upper + w + 1.6}
        above = upper + w + 2.4             # upper dummy row
        top_rail = above + dummy_w + 0.9
        end = LEFT + 2 * OUTER + 6 * l + 5 * INNER

        for (nets, inputs), y, side, gate_buses in ((lower_row, lower, -1, low_buses), (upper_row, upper, +1, high_buses)):
            strips, pads = self.mos(LEFT, y, w, l, 6, side)
            self.tie(strips[0], pads[0])
            self.tie(strips[-1], pads[-1])
            buses = {"tail": y + 2.0, "foldn": y + 5.0, "foldp": y + 8.0}
            for strip, net in zip(strips, nets):
                self.via("via1", middle(strip), buses[net])
            for pad, net in zip(pads[1:5], inputs):
                self.join(pad, gate_buses[net])
            for net, level in buses.items():
                self.bus(net, level, LEFT, end)
        for net in ("gp", "gn"):
            self.bus(net, low_buses[net], LEFT, end)
            self.bus(net, high_buses[net], LEFT, end)

        # dummy rows, every terminal on tail
        for y, side, rail in ((below, -1, bottom_rail), (above, +1, top_rail)):
            strips, pads = self.mos(LEFT, y, dummy_w, l, 6, side)
            self.rect("met1", LEFT, min(rail, y + dummy_w / 2), end, max(rail, y + dummy_w / 2))
        self.rail("tail", LEFT, end, bottom_rail, "n")
        self.rail("tail", LEFT, end, top_rail, "n")
        self.rect("psdm", LEFT - 0.125, below - 0.125, end + 0.125, above + dummy_w + 0.125)
        self.rect("lvtn", LEFT - 0.2, below - 0.2, end + 0.2, above + dummy_w + 0.2)
        self.rect("nwell", LEFT - 0.5, bottom_rail - 0.5, end + 0.5, top_rail + 0.5)
        return top_rail + 0.5, end

    # NMOS cascodes, one unit a side between dummies
    def cascodes_n(self, x0, y0):
        w, l = 6, 2
        rail, y = y0 + 0.5, y0 + 1.2
        head = y + w + 0.385
        buses = {"foldp": y + 2.0, "foldn": y + 3.0, "op": y + 4.0, "on": y + 5.0}
        islands = [["vss", "vss"], ["foldp", "op"], ["on", "foldn"], ["vss", "vss"]]
        end = self.islands(x0, y, w, l, islands, +1, buses, head, rail, "vss")
        for net, level in buses.items():
            self.bus(net, level, x0, end)
        self.bus("vbnc", head, x0, end)
        self.rail("vss", x0, end, rail, "p")
        self.rect("nsdm", x0 - 0.125, y - 0.125, end + 0.125, y + w + 0.125)
        return head + 0.7, end

    # input chopper: one diffusion inp gp inn gn inp under the pair, gates alternately on chopb and chop
    def chopper_in(self, x, y0):
        w, l = 0.5, 0.15
        gates = {"chopb": y0 + 0.3, "chop": y0 + 0.9}
        y = y0 + 1.8
        # gp and gn farthest from the gate lines, with inp and inn between
        buses = {"inp": y + 1.0, "inn": y + 1.6, "gp": y + 2.2, "gn": y + 2.8}
        strips, pads = self.mos(x, y, w, l, 4, -1)
        end = x + 2 * OUTER + 4 * l + 3 * INNER
        for strip, net in zip(strips, ["inp", "gp", "inn", "gn", "inp"]):
            self.join(strip, buses[net])
        for pad, net in zip(pads, ["chopb", "chop", "chopb", "chop"]):
            self.join(pad, gates[net])
        for net, level in list(buses.items()) + list(gates.items()):
            self.bus(net, level, x, end)
        self.rect("nsdm", x - 0.125, y - 0.125, end + 0.125, y + w + 0.125)
        return buses["gn"] + 0.4

    # folding sinks: two rows of four units in common centroid, gates facing each other on cmfb
    def sinks(self, y0):
        w, l = 1.5, 10
        bottom_rail = y0 + 0.5
        lower = y0 + 1.2
        cmfb = lower + w + 1.1
        upper = cmfb + 1.0
        top_rail = upper + w + 0.7
        end = LEFT + 2 * OUTER + 6 * l + 5 * INNER
        lower_row = ["vss", "vss", "foldn", "vss", "foldp", "vss", "vss"]
        upper_row = ["vss", "vss", "foldp", "vss", "foldn", "vss", "vss"]
        for nets, y, side, rail in ((lower_row, lower, +1, bottom_rail), (upper_row, upper, -1, top_rail)):
            buses = {"foldp": y + 0.3, "foldn": y + 1.2}  # one of each next to cmfb
            strips, pads = self.mos(LEFT, y, w, l, 6, side)
            self.tie(strips[0], pads[0])
            self.tie(strips[-1], pads[-1])
            for strip, net in zip(strips, nets):
                if net == "vss":
                    self.extend(strip, rail)
                else:
                    self.via("via1", middle(strip), buses[net])
            for pad in pads[1:5]:
                self.extend(pad, cmfb)
                if side > 0:
                    self.via("via1", middle(pad), cmfb)
            for net, level in buses.items():
                self.bus(net, level, LEFT, end)
        self.bus("cmfb", cmfb, LEFT, end)
        self.rail("vss", LEFT, end, bottom_rail, "p")
        self.rail("vss", LEFT, end, top_rail, "p")
        self.rect("nsdm", LEFT - 0.125, lower - 0.125, end + 0.125, upper + w + 0.125)
        return top_rail + 0.5, end

    # output chopper: four transmission gates beside the NMOS cascodes, strips outp op outn on outp
    def chopper_out(self, x0, y0):
        rail, y = y0 + 0.5, y0 + 1.2
        # op and on share the cascodes' levels, outp and outn sit between theirs
        buses = {"outp": y + 2.5, "outn": y + 3.5, "op": y + 4.0, "on": y + 5.0}
        gates = {"chopb": y - 0.2, "chop": y + 0.4}
        nets = ["outp", "op", "outn", "on", "outp"]
        x = x0 + 1.0
        nstrips, npads = self.mos(x, y + 1.5, 4, 0.15, 4, -1)
        nend = x + 2 * OUTER + 4 * 0.15 + 3 * INNER
        px = nend + 1.2
        pstrips, ppads = self.mos(px, y + 1.5, 8, 0.35, 4, -1)
        pend = px + 2 * OUTER + 4 * 0.35 + 3 * INNER
        for strip, net in zip(nstrips + pstrips, nets + nets):
            self.via("via1", middle(strip), buses[net])
        for pad, net in zip(npads + ppads, ["chopb", "chop", "chopb", "chop", "chop", "chopb", "chop", "chopb"]):
            self.join(pad, gates[net])
        for net, level in list(buses.items()) + list(gates.items()):
            self.bus(net, level, x, pend)
        vdd = y + 9.5 + 0.7
        self.rail("vss", x0, nend + 0.3, rail, "p")
        self.rect("li", x0 - 0.1, rail - 0.085, x0 + 0.1, rail + 0.085)  # across the join with the cascodes' rail
        self.rail("vdd", px - 0.3, pend + 0.3, vdd, "n")
        self.rect("nsdm", x - 0.125, y + 1.5 - 0.125, nend + 0.125, y + 5.5 + 0.125)
        self.rect("psdm", px - 0.125, y + 1.5 - 0.125, pend + 0.125, y + 9.5 + 0.125)
        self.rect("lvtn", px - 0.2, y + 1.5 - 0.2, pend + 0.2, y + 9.5 + 0.2)
        self.rect("nwell", px - 0.6, y + 0.9, pend + 0.6, vdd + 0.5)
        return vdd + 0.5, pend + 0.6

    # CMFB: holding and refresh capacitors with their transmission gates above them
    def common_mode(self, x0, y0):
        top = y0 + 9.0                      # top edge of every capacitor
        y = top + 0.7                       # switches
        low_rail, high_rail = y + 0.5, y + 10.3
        nfet, pfet = y + 2.8, y + 6.9
        phases = {"ph1": y + 1.9, "ph2": y + 1.3, "ph1b": y + 8.9, "ph2b": y + 9.5}
        # cmfb sits between the two quiet references, away from both outputs
        buses = {"op": y + 3.9, "vcm": y + 4.5, "cmfb": y + 5.1, "vbn": y + 5.7, "on": y + 6.3}
        start = x0
        right = start + 4 * 6.4 + 2 * 8.9 + 5 * 1.6

        # capacitors in a row, p side left and n side right
        x, centres = start, {}
        for name, side in (("ap", 6), ("bp", 6), ("ccp", 8.5), ("ccn", 8.5), ("bn", 6), ("an", 6)):
            centres[name] = x + side / 2 + 0.2
            self.capacitor(centres[name], top, side)
            x += side + 0.4 + 1.6
        # refresh capacitors: the phase that joins them to the output and cmfb, and the one that refreshes them
        for name, output, joined, refreshed in (("ap", "op", "ph1", "ph2"), ("bp", "op", "ph2", "ph1"),
                                                ("bn", "on", "ph2", "ph1"), ("an", "on", "ph1", "ph2")):
            for offset, (left, right_net), plate in ((-1.5, (output, "vcm"), "bottom"), (1.5, ("cmfb", "vbn"), "top")):
                c = centres[name] + offset
                nstrips, npads = self.mos(c - 0.775, nfet, 0.5, 0.15, 2, -1)
                pstrips, ppads = self.mos(c - 0.975, pfet, 1.0, 0.35, 2, +1)
                for n, net in ((0, left), (2, right_net)):
                    self.join(nstrips[n], buses[net])
                    self.extend(pstrips[n], buses[net] - 0.16)
                self.rect("met1", nstrips[1][0], nstrips[1][3], nstrips[1][2], pstrips[1][1])
                for pad, ppad, phase in ((npads[0], ppads[0], joined), (npads[1], ppads[1], refreshed)):
                    self.join(pad, phases[phase])
                    self.join(ppad, phases[phase + "b"])

                # middle node down to its plate
                level = nfet + 0.25
                self.via("via1", c, level)
                self.via("via2", c, level)
                if plate == "bottom":
                    self.rect("met3", c - 0.2, top, c + 0.2, level)
                else:
                    self.via("via3", c, level)
                    self.rect("met4", c - 0.2, top - 1.0, c + 0.2, level)

        # holding capacitors: top plate on cmfb, bottom plate on the output
        for name, output in (("ccp", "op"), ("ccn", "on")):
            c = centres[name]
            self.rect("met3", c - 2.2, top, c - 1.8, buses[output])
            self.via("via2", c - 2.0, buses[output])
            self.rect("met4", c + 1.8, top - 1.0, c + 2.2, buses["cmfb"])
            self.via("via3", c + 2.0, buses["cmfb"])
            self.via("via2", c + 2.0, buses["cmfb"])

        for net, level in list(buses.items()) + list(phases.items()):
            self.bus(net, level, start, right)
        self.rail("vss", start, right, low_rail, "p")
        self.rail("vdd", start, right, high_rail, "n")
        self.rect("nsdm", start, nfet - 0.125, right, nfet + 0.5 + 0.125)
        self.rect("psdm", start, pfet - 0.125, right, pfet + 1.0 + 0.125)
        self.rect("lvtn", start, pfet - 0.2, right, pfet + 1.0 + 0.2)
        self.rect("nwell", start - 0.3, pfet - 0.6, right + 0.3, high_rail + 0.5)
        return high_rail + 0.5, right

    def tracks(self):
        """Metal3 tracks joining the blocks' buses and rails, with the port labels."""
        spans = []
        for net, (x, width) in TRACKS.items():
            levels = self.buses.get(net, []) + self.rails.get(net, [])
            low, high = min(levels) - 0.3, max(levels) + 0.3
            for other, other_x, other_low, other_high in spans:
                if other_x == x and low < other_high + 0.5 and other_low < high + 0.5:
                    raise ValueError(f"the {net} track runs into the {other} track")
            spans.append((net, x, low, high))
            joined = []
            for level in sorted(self.buses.get(net, [])):
                if joined and level - joined[-1] < 0.6:
                    continue  # two buses of the net that touch here take one via
                joined.append(level)
                self.via("via2", x, level)
            for level in self.rails.get(net, []):
                self.via("via1", x, level)
                self.via("via2", x, level)
            self.rect("met3", x - width / 2, low, x + width / 2, high)
            if net in PORTS or net == "tail":
                self.text("met3", net, x, (low + high) / 2)


def draw(path):
    layout = db.Layout()
    layout.dbu = 0.001
    ota = Ota(layout, layout.create_cell("ota"))

    # sinks at the bottom; above them the input chopper and the pair on the left, the CMFB
    # network, NMOS cascodes and output chopper on the right
    low, _ = ota.sinks(0)
    left, _ = ota.pair(ota.chopper_in(CHOPPER, low))
    right, _ = ota.common_mode(RIGHT, low + 0.5)
    band = right + 0.3
    cascodes, end = ota.cascodes_n(RIGHT, band)
    right = max(cascodes, ota.chopper_out(end, band)[0])
    top, _ = ota.sources(max(left, right) + 1.5)
    ota.cascodes_p(top + 1.2)
    ota.tracks()
    save(layout, path)


def main():
    command_line(draw, __doc__, "build/layout/ota.gds")


if __name__ == "__main__":
    main()
