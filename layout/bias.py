"""Layout of the OTA's low-voltage cascode bias (ip/bias.spice), drawn with klayout.db on SKY130."""

import klayout.db as db

from canvas import Canvas, command_line, middle, save

# metal3 tracks: x and width
# vss, vdd, vbp and vbpc take the x of the OTA's own tracks, and vbn and vbnc the x left of
# them that the OTA leaves free in its upper half, so the bias placed above the OTA at the same
# origin meets the OTA's gate-bias ports on straight verticals. Those tracks run down to the
# bias's lower edge.
TRACKS = {
    "vss": (17.8, 0.8), "vdd": (20.2, 0.8), "vbn": (22.4, 0.4), "vbnc": (23.4, 0.4), "vbp": (24.4, 0.4),
    "vbpc": (25.4, 0.4), "ibias": (26.4, 0.4),
}
PORTS = "vdd vss ibias vbp vbpc vbnc vbn".split()
DOWN = "vss vdd vbn vbnc vbp vbpc".split()
LEFT = 0.6


class Bias(Canvas):
    def __init__(self, layout, cell):
        super().__init__(layout, cell)
        self.tracks = dict(TRACKS)
        self.buses = {}  # (net, y): [x of its vias]
        self.rails = {}  # net: [y of its metal1 tap rails]

    def rail(self, net, x1, x2, y, kind):
        """A tap strip over x1..x2 with its metal1 rail drawn on to its net's track."""
        self.tap(x1, x2, y, kind)
        track = self.tracks[net][0]
        self.rect("met1", min(x1, track - 0.5), y - 0.145, max(x2, track + 0.5), y + 0.145)
        self.rails.setdefault(net, []).append(y)

    def row(self, x, y, w, l, islands, side, buses, heads, rail, supply):
        """Diffusion islands left to right, each given as the nets of its sources and drains and
        the nets of its gates, None for a dummy. A dummy is tied to the supply strip on its outer
        side. Returns the right end of the row and the metal1 of every island."""
        drawn = []
        for strip_nets, gate_nets in islands:
            strips, pads = self.mos(x, y, w, l, len(gate_nets), side)
            end = strips[-1][2] + 0.145 + 0.175
            x = end + 0.6
            drawn.append((strips, pads))
            for strip, net in zip(strips, strip_nets):
                if net == supply:
                    self.extend(strip, rail)
                elif net in buses:
                    self.via("via1", middle(strip), buses[net])
                    self.buses.setdefault((net, buses[net]), []).append(middle(strip))
            for n, (pad, net) in enumerate(zip(pads, gate_nets)):
                if net is None:
                    self.tie(strips[0] if n == 0 and len(gate_nets) > 1 else strips[n + 1], pad)
                    continue
                self.extend(pad, heads[net])
                self.via("via1", middle(pad), heads[net])
                self.buses.setdefault((net, heads[net]), []).append(middle(pad))
        return end, drawn

    # PMOS: the 2/8 source units in a row with vdd dummies at both ends, gates up on vbp, and
    # above them the vbpc diode and the cascodes, gates down on vbpc
    def pmos(self, y0):
        bottom_rail = y0 + 0.5
        lower = y0 + 1.2
        vbp = lower + 2 + 1.1
        vbpc = vbp + 0.6
        upper = vbpc + 1.1
        top_rail = upper + 3 + 0.7

        # xnc1 and xnc2 in series, then xpd and xns sharing their vdd source
        sources = [(["vdd", "vdd", "vncmid", "vbnc"], [None, "vbp", "vbp"]),
                   (["vpmid", "vdd", "vnsmid"], ["vbp", "vbp"]),
                   (["vdd", "vdd"], [None])]
        buses = {"vbnc": lower + 0.4, "vpmid": lower + 1.0, "vnsmid": lower + 1.6}
        end, drawn = self.row(LEFT, lower, 2, 8, sources, +1, buses, {"vbp": vbp}, bottom_rail, "vdd")

        # each cascode right over the drain of its source unit, which then joins it on a short track
        strips = drawn[1][0]
        self.tracks["vpmid"] = (middle(strips[0]), 0.4)
        self.tracks["vnsmid"] = (middle(strips[-1]), 0.4)
        first, last = strips[0][0] - 0.08, strips[-1][2] + 0.08
        buses = {"vbpc": upper + 0.5, "vpmid": upper + 0.5, "vbp": upper + 1.1, "vbn": upper + 1.7, "vnsmid": upper + 2.3}
        self.row(LEFT, upper, 1, 20, [(["vdd", "vbpc"], ["vbpc"])], -1, buses, {"vbpc": vbpc}, top_rail, "vdd")
        self.row(first, upper, 3, 1, [(["vpmid", "vbp"], ["vbpc"])], -1, buses, {"vbpc": vbpc}, top_rail, "vdd")
        self.row(last - 1.8, upper, 3, 1, [(["vbn", "vnsmid"], ["vbpc"])], -1, buses, {"vbpc": vbpc}, top_rail, "vdd")

        self.rail("vdd", LEFT, end, bottom_rail, "n")
        self.rail("vdd", LEFT, end, top_rail, "n")
        self.rect("psdm", LEFT - 0.125, lower - 0.125, end + 0.125, upper + 3 + 0.125)
        self.rect("lvtn", LEFT - 0.2, lower - 0.2, end + 0.2, upper + 3 + 0.2)
        self.rect("nwell", LEFT - 0.5, bottom_rail - 0.5, end + 0.5, top_rail + 0.5)
        return top_rail + 0.5

    # NMOS: the vbn and vbnc diodes, gates up, and above them the 5/10 reference and its copies
    # in a row with vss dummies at both ends, gates down on ibias
    def nmos(self, y0):
        bottom_rail = y0 + 0.6
        top = bottom_rail + 0.7 + 1.5    # diodes aligned at their top edge, so their heads line up
        diodes = top + 1.1
        ibias = diodes + 0.6
        upper = ibias + 1.1
        top_rail = upper + 5 + 0.7

        # vbn and vbnc diodes, each beside its own track
        heads = {"vbn": diodes, "vbnc": diodes}
        self.row(LEFT, top - 1.46, 1.46, 20, [(["vss", "vbn"], ["vbn"])], +1, {"vbn": top - 0.73}, heads,
                 bottom_rail, "vss")
        self.row(self.tracks["vbnc"][0] + 1.2, top - 0.5, 0.5, 20, [(["vbnc", "vncd", "vss"], ["vbnc", "vbnc"])], +1,
                 {"vbnc": top - 0.25}, heads, bottom_rail, "vss")

        # copies in series beside the reference, which sits near the middle of the row
        units = [(["vss", "vss", "vmp1", "vbp"], [None, "ibias", "ibias"]),
                 (["ibias", "vss", "vmpc3", "vmpc2", "vmpc1", "vbpc"], ["ibias"] * 5),
                 (["vss", "vss"], [None])]
        buses = {"vbp": upper + 1.0, "ibias": upper + 2.0, "vbpc": upper + 3.0}
        end, _ = self.row(LEFT, upper, 5, 10, units, -1, buses, {"ibias": ibias}, top_rail, "vss")

        self.rail("vss", LEFT, end, bottom_rail, "p")
        self.rail("vss", LEFT, end, top_rail, "p")
        self.rect("nsdm", LEFT - 0.125, top - 1.46 - 0.125, end + 0.125, upper + 5 + 0.125)
        return top_rail + 0.5

    def wires(self, bottom):
        """Metal2 buses from their vias to their tracks, and the metal3 tracks with the port labels."""
        spans = []
        for (net, y), xs in sorted(self.buses.items(), key=lambda item: item[0][1]):
            track = self.tracks[net][0]
            x1, x2 = min(xs + [track]) - 0.3, max(xs + [track]) + 0.3
            for other, level, left, right in spans:
                if other != net and abs(level - y) < 0.45 and left < x2 + 0.15 and x1 < right + 0.15:
                    raise ValueError(f"the {net} bus at y {y:.3f} runs into the {other} bus")
            spans.append((net, y, x1, x2))
            self.rect("met2", x1, y - 0.15, x2, y + 0.15)

        for net, (x, width) in self.tracks.items():
            buses = sorted(y for bus, y in self.buses if bus == net)
            levels = buses + self.rails.get(net, [])
            low, high = min(levels) - 0.3, max(levels) + 0.3
            if net in DOWN:
                low = bottom
            for level in buses:
                self.via("via2", x, level)
            for level in self.rails.get(net, []):
                self.via("via1", x, level)
                self.via("via2", x, level)
            self.rect("met3", x - width / 2, low, x + width / 2, high)
            if net in PORTS:
                self.text("met3", net, x, (low + high) / 2)


def draw(path):
    layout = db.Layout()
    layout.dbu = 0.001
    bias = Bias(layout, layout.create_cell("bias"))

    # PMOS at the bottom, next to the OTA's top vdd rail when placed above it
    top = bias.pmos(0)
    bias.nmos(top)
    bias.wires(0)
    save(layout, path)


def main():
    command_line(draw, __doc__, "build/layout/bias.gds")


if __name__ == "__main__":
    main()
