"""Layout of the StrongARM comparator and its SR latch (ip/comparator.spice), drawn with klayout.db on SKY130."""

import klayout.db as db

from canvas import Canvas, command_line, middle, save

# The StrongARM is mirrored about x = 0, its inp half on the left. Rows from the bottom:
# tail, input pair, latch NMOS, latch PMOS, precharge.
TAIL = 1.2
PAIR = TAIL + 3.4
LATCH_N = PAIR + 2.5
CROSS = LATCH_N + 1                  # bottom of the channel where the latch gates cross
LP_LEVEL = CROSS + 0.385             # lp bus, level with the NMOS gate contacts
LN_LEVEL = CROSS + 0.985             # ln bus, level with the PMOS gate contacts
LATCH_P = CROSS + 1.37
PRECHARGE = LATCH_P + 1.4
CLOCK = PRECHARGE + 0.885            # strobe bus over the precharge gates
VSS = 0.5
VDD = PRECHARGE + 1.55

# metal1 columns, as x on the inn side
LATCH_COLUMN = 1.6                   # lp and ln down to the latch NMOS
DRAIN_COLUMN = 2.4                   # dp and dn up to their precharge
CLOCK_COLUMN = 3.0
EDGE = 3.5                           # end of the input buses

# where the latch buses cross
HOP = (-0.3, 0.8)                    # ends of ln's metal3 hop over lp
BALANCE = (-3.6, 0.5)                # lp's metal3 plate that matches the hop: x and width

# Output inverters at the outer ends of the latch buses, the lp one on the inp side, and the
# NOR pair right of the StrongARM
INVERTER = 4.2
SET_COLUMN = INVERTER + 0.9          # setp on the inp side, setn on the inn side
NOR = INVERTER + 4.3
SETP_DROP = NOR - 2.0                # setp down from its route over the vdd rail to the NOR gates
OUTP_COLUMN = NOR + 1.9
OUTN_COLUMN = NOR + 2.5
LATCH_VSS = CROSS - 2.0              # substrate tap under the NOR NMOS
NOR_N = CROSS - 0.6 - 0.42           # NOR NMOS row, lower than the inverters so its channel holds three buses
NOR_LEVEL = NOR_N + 0.42 + 0.385     # outn bus, level with the NOR NMOS gate contacts
SETP_ROUTE = VDD + 0.75
LEFT = -SET_COLUMN - 0.5
RIGHT = OUTN_COLUMN + 0.5


class Comparator(Canvas):
    def bus(self, y, x1, x2):
        self.rect("met2", x1, y - 0.15, x2, y + 0.15)

    def column(self, x, y1, y2):
        self.rect("met1", x - 0.145, y1, x + 0.145, y2)

    def link(self, shape, y, x):
        """A strip or pad through via1 and a metal2 bus at y to the metal1 column at x."""
        self.via("via1", middle(shape), y)
        self.via("via1", x, y)
        self.bus(y, min(middle(shape), x) - 0.16, max(middle(shape), x) + 0.16)

    # tail, on the axis under the pair, and the strobe up both sides
    def tail(self):
        strips, pads = self.mos(-0.475, TAIL, 2, 0.15, 1, +1)
        self.extend(strips[0], VSS)
        self.via("via1", middle(strips[1]), TAIL + 1)
        self.rect("met2", -0.185, TAIL + 0.87, middle(strips[1]) + 0.16, TAIL + 1.13)
        self.via("via2", 0, TAIL + 1)
        level = (pads[0][1] + pads[0][3]) / 2
        self.via("via1", 0, level)
        self.bus(level, -CLOCK_COLUMN - 0.16, CLOCK_COLUMN + 0.16)
        for side in (-1, +1):
            self.via("via1", side * CLOCK_COLUMN, level)
            self.column(side * CLOCK_COLUMN, level - 0.16, CLOCK + 0.16)
        self.text("met2", "clk", -CLOCK_COLUMN + 0.4, level)
        return pads

    # input pair in one diffusion with the tail strip on the axis, and a dummy on vss at each end
    def pair(self, tail_pads):
        strips, pads = self.mos(-0.775, PAIR, 2, 0.15, 2, -1)
        self.npc(tail_pads + pads)  # one cut over both rows of contacts, which face each other
        # The dummies sit on vss in their own diffusions. A dummy in the pair's diffusion would
        # short onto a drain, and Magic gives a device with all its terminals on one net the
        # net's whole diffusion again, on dp and dn by different amounts.
        for side in (-1, +1):
            dummy, dummy_pads = self.mos(side * 1.55 - 0.475, PAIR, 2, 0.15, 1, +1)
            outer = dummy[0] if side < 0 else dummy[1]
            self.tie(outer, dummy_pads[0])
            for strip in dummy:
                self.extend(strip, VSS)
        level = PAIR - 0.385
        for pad, side, net in ((pads[0], -1, "inp"), (pads[1], +1, "inn")):
            self.via("via1", middle(pad), level)
            self.bus(level, min(middle(pad), side * EDGE), max(middle(pad), side * EDGE))
            self.text("met2", net, side * (EDGE - 0.2), level)

        # tail up from the tail device on metal3
        y = PAIR + 0.4
        self.via("via1", middle(strips[1]), y)
        self.via("via2", middle(strips[1]), y)
        self.rect("met3", -0.2, TAIL + 1, 0.2, y)

        # drains to the drain columns, over the dummies
        for drain, side in ((strips[0], -1), (strips[2], +1)):
            self.link(drain, PAIR + 1, side * DRAIN_COLUMN)
        return strips

    # latch NMOS, one device a side with the pair's drain inside and the latch node outside
    def latch_n(self, pair_strips):
        halves = []
        for side in (-1, +1):
            strips, pads = self.mos(side * 0.8 - 0.475, LATCH_N, 1, 0.15, 1, +1)
            outer, inner = (strips[0], strips[1]) if side < 0 else (strips[1], strips[0])
            drain = pair_strips[0] if side < 0 else pair_strips[2]
            self.rect("met1", min(drain[0], inner[0]), drain[3] - 0.1, max(drain[2], inner[2]), inner[1] + 0.1)
            x = side * LATCH_COLUMN
            self.rect("met1", min(x - 0.145, outer[0]), LATCH_N + 0.35, max(x + 0.145, outer[2]), LATCH_N + 0.65)
            halves.append(pads[0])
        return halves

    # latch PMOS sharing vdd on the axis, gates facing the latch NMOS across the channel
    def latch_p(self, n_pads):
        strips, pads = self.mos(-0.775, LATCH_P, 1, 0.15, 2, -1)
        self.npc(n_pads + pads)
        # Every gate contact is drawn across both levels, so the two sides match.
        lp_n, ln_n = n_pads[1], n_pads[0]
        ln_p, lp_p = pads
        for pad in pads:
            self.extend(pad, LP_LEVEL - 0.16)
        for pad in n_pads:
            self.extend(pad, LN_LEVEL + 0.16)
        for side in (-1, +1):
            x = side * LATCH_COLUMN
            self.column(x, LATCH_N + 0.35, LATCH_P + 0.9)
            self.via("via1", x, LP_LEVEL)

        # The buses twist where they cross: each runs on the lower level over its own side and
        # on the upper level over the other. lp climbs through its gate contact, and ln hops
        # over lp on metal3.
        self.via("via1", middle(lp_p), LP_LEVEL)
        self.bus(LP_LEVEL, -INVERTER - 0.16, middle(lp_p) + 0.16)
        for shape in (lp_p, lp_n):
            self.via("via1", middle(shape), LN_LEVEL)
        self.bus(LN_LEVEL, middle(lp_p) - 0.16, middle(lp_n) + 0.16)
        for shape in (ln_n, ln_p):
            self.via("via1", middle(shape), LN_LEVEL)
        self.bus(LN_LEVEL, middle(ln_n) - 0.16, middle(ln_p) + 0.16)
        self.bus(LP_LEVEL, HOP[1] - 0.185, INVERTER + 0.16)
        # The hop is drawn with the least metal3 that the rules allow, because all of it loads ln.
        for x, y in ((HOP[0], LN_LEVEL), (HOP[1], LP_LEVEL)):
            self.cuts("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
            self.rect("met2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
        middle_level = (LP_LEVEL + LN_LEVEL) / 2
        self.rect("met3", HOP[1] - 0.165, LP_LEVEL - 0.185, HOP[1] + 0.165, middle_level + 0.15)
        self.rect("met3", HOP[0] - 0.165, middle_level - 0.15, HOP[1] + 0.165, middle_level + 0.15)
        self.rect("met3", HOP[0] - 0.165, middle_level - 0.15, HOP[0] + 0.165, LN_LEVEL + 0.185)

        # The offset moves by about 8 mV for each fF between lp and ln, so lp gets a metal3 plate
        # that loads it as much as the hop loads ln, over its own bus beside its inverter.
        x, width = BALANCE
        self.cuts("via2", x - 0.1, LP_LEVEL - 0.1, x + 0.1, LP_LEVEL + 0.1)
        self.rect("met2", x - 0.185, LP_LEVEL - 0.14, x + 0.185, LP_LEVEL + 0.14)
        self.rect("met3", x - width / 2, LP_LEVEL - 0.185, x + width / 2, LN_LEVEL + 0.185)
        return strips

    # precharge PMOS: dp, vdd, lp on the left, mirrored on the right, gates on the strobe
    def precharge(self, latch_strips):
        left, left_pads = self.mos(-1.875, PRECHARGE, 0.5, 0.15, 2, +1)
        right, right_pads = self.mos(0.325, PRECHARGE, 0.5, 0.15, 2, +1)
        lp, vdd, ln = latch_strips
        for lower, upper in ((lp, left[2]), (ln, right[0])):
            self.rect("met1", lower[0], LATCH_P + 0.9, lower[2], upper[1] + 0.1)
        self.column(0, LATCH_P + 0.5, VDD)
        self.rect("met1", -LATCH_COLUMN - 0.145, LATCH_P + 0.6, lp[2], LATCH_P + 0.9)
        self.rect("met1", ln[0], LATCH_P + 0.6, LATCH_COLUMN + 0.145, LATCH_P + 0.9)

        level = PRECHARGE + 0.25
        for strip in (left[1], right[1]):
            self.via("via1", middle(strip), level)
        self.via("via1", 0, level)
        self.bus(level, middle(left[1]) - 0.16, middle(right[1]) + 0.16)

        # dp and dn from the drain columns
        for strip, side in ((left[0], -1), (right[2], +1)):
            x = side * DRAIN_COLUMN
            self.rect("met1", min(x - 0.145, strip[0]), level - 0.15, max(x + 0.145, strip[2]), level + 0.15)
            self.column(x, PAIR + 1 - 0.16, level + 0.15)

        for pad in left_pads + right_pads:
            self.via("via1", middle(pad), CLOCK)
        for side in (-1, +1):
            self.via("via1", side * CLOCK_COLUMN, CLOCK)
        self.bus(CLOCK, -CLOCK_COLUMN - 0.16, CLOCK_COLUMN + 0.16)

    # output inverters, one at each end of the latch buses: supply inside, set node outside
    def inverters(self):
        for side in (-1, +1):
            x = side * INVERTER
            n_strips, n_pads = self.mos(x - 0.475, CROSS - 0.5, 0.5, 0.15, 1, +1)
            p_strips, p_pads = self.mos(x - 0.525, LATCH_P, 1, 0.25, 1, -1)
            self.npc(n_pads + p_pads)
            self.rect("met1", x - 0.165, n_pads[0][1], x + 0.165, p_pads[0][3])
            self.via("via1", x, LP_LEVEL)
            inner, outer = (1, 0) if side < 0 else (0, 1)
            self.extend(n_strips[inner], VSS)
            self.extend(p_strips[inner], VDD)
            column = side * SET_COLUMN
            self.link(n_strips[outer], CROSS - 0.25, column)
            self.link(p_strips[outer], LATCH_P + 0.5, column)
            self.column(column, CROSS - 0.25 - 0.16, LATCH_P + 0.5 + 0.16)

        # setp over the vdd rail to the NOR pair, on metal2 where it crosses the rail
        self.column(-SET_COLUMN, LATCH_P + 0.5, SETP_ROUTE + 0.16)
        self.via("via1", -SET_COLUMN, SETP_ROUTE)
        self.bus(SETP_ROUTE, -SET_COLUMN - 0.16, SETP_DROP + 0.15)
        self.rect("met2", SETP_DROP - 0.15, LN_LEVEL - 0.15, SETP_DROP + 0.15, SETP_ROUTE)

    # NOR pair: NMOS vss outp vss outn vss and PMOS outp qp vdd qn outn, both with gates
    # outn setn setp outp, so the gates of each column face each other across the channel
    def nors(self):
        n_strips, n_pads = self.mos(NOR - 1.375, NOR_N, 0.42, 0.15, 4, +1)
        p_strips, p_pads = self.mos(NOR - 1.575, LATCH_P, 1.68, 0.25, 4, -1)
        for lower, upper in zip(n_pads, p_pads):
            self.rect("met1", lower[0], lower[1], lower[2], LP_LEVEL + 0.165)
            self.rect("met1", min(lower[0], upper[0]), LP_LEVEL - 0.165, max(lower[2], upper[2]), LP_LEVEL + 0.165)
            self.rect("met1", upper[0], LP_LEVEL - 0.165, upper[2], upper[3])
        for strip in n_strips[0::2]:
            self.extend(strip, LATCH_VSS)
        self.extend(n_strips[0], VSS)
        self.extend(p_strips[2], VDD)

        # outputs: NMOS drains, PMOS drains and the gates of the other NOR
        self.link(n_strips[3], NOR_N + 0.21, OUTN_COLUMN)
        self.extend(n_strips[1], NOR_N - 0.4 - 0.16)
        self.link(n_strips[1], NOR_N - 0.4, OUTP_COLUMN)
        self.link(p_strips[0], LATCH_P + 0.3, OUTP_COLUMN)
        self.link(p_strips[4], LATCH_P + 0.9, OUTN_COLUMN)
        self.link(n_pads[0], NOR_LEVEL, OUTN_COLUMN)
        self.link(p_pads[3], LP_LEVEL, OUTP_COLUMN)
        self.column(OUTP_COLUMN, NOR_N - 0.4 - 0.16, LATCH_P + 0.3 + 0.16)
        self.column(OUTN_COLUMN, NOR_N + 0.21 - 0.16, LATCH_P + 0.9 + 0.16)
        self.text("met1", "outp", OUTP_COLUMN, LP_LEVEL)
        self.text("met1", "outn", OUTN_COLUMN, LN_LEVEL)

        # set inputs: setn from its column, setp down from its route
        self.link(p_pads[1], LP_LEVEL, SET_COLUMN)
        self.via("via1", middle(p_pads[2]), LN_LEVEL)
        self.bus(LN_LEVEL, SETP_DROP - 0.15, middle(p_pads[2]) + 0.16)

    def supplies(self):
        self.tap(LEFT, NOR - 0.9, VSS, "p")
        self.tap(NOR - 1.6, NOR + 1.6, LATCH_VSS, "p")
        self.tap(-INVERTER - 0.5, RIGHT, VDD, "n")  # short of the setp column
        self.text("met1", "vss", 0, VSS)
        self.text("met1", "vdd", 0, VDD)

        self.rect("nsdm", -2.15, TAIL - 0.125, 2.15, CROSS + 0.125)
        for side in (-1, +1):
            self.rect("nsdm", side * INVERTER - 0.6, CROSS - 0.625, side * INVERTER + 0.6, CROSS + 0.125)
            self.rect("psdm", side * INVERTER - 0.65, LATCH_P - 0.125, side * INVERTER + 0.65, LATCH_P + 1.125)
        self.rect("nsdm", NOR - 1.5, NOR_N - 0.125, NOR + 1.5, NOR_N + 0.545)
        self.rect("psdm", -2.0, LATCH_P - 0.125, 2.0, PRECHARGE + 0.625)
        self.rect("psdm", NOR - 1.7, LATCH_P - 0.125, NOR + 1.7, LATCH_P + 1.805)
        self.rect("nwell", LEFT - 0.3, CROSS + 0.7, RIGHT + 0.3, VDD + 0.5)


def draw(path):
    layout = db.Layout()
    layout.dbu = 0.001
    comparator = Comparator(layout, layout.create_cell("comparator"))
    pair_strips = comparator.pair(comparator.tail())
    latch_pads = comparator.latch_n(pair_strips)
    comparator.precharge(comparator.latch_p(latch_pads))
    comparator.inverters()
    comparator.nors()
    comparator.supplies()
    save(layout, path)


def main():
    command_line(draw, __doc__, "build/layout/comparator.gds")


if __name__ == "__main__":
    main()
