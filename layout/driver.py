"""Layout of the phase buffer (ip/driver.spice), drawn with klayout.db on SKY130."""

import klayout.db as db

from canvas import Canvas, command_line, middle, save

FIRST = 1.0      # centre of the first inverter
STAGE = 2.8      # centre of the two output inverters
OUT = 4.05       # out column
OUTB = 4.65      # outb column


def draw(path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = Canvas(layout, layout.create_cell("driver"))
    left, right = FIRST - 0.8, OUTB + 0.45

    # NMOS under the shared gate channel, PMOS over it
    vss, nmos = 0.5, 1.2
    channel = nmos + 2
    low, high = channel + 0.385, channel + 0.985      # gate levels of the NMOS and PMOS pads
    pmos = channel + 1.37
    vdd = pmos + 5 + 0.7

    # first inverter: vss and vdd on the left, mid on the right
    first_n, first_n_pads = cell.mos(FIRST - 0.475, channel - 0.42, 0.42, 0.15, 1, +1)
    first_p, first_p_pads = cell.mos(FIRST - 0.525, pmos, 1.26, 0.25, 1, -1)

    # output inverters: out, supply, outb, with gates on mid and out
    stage_n, stage_n_pads = cell.mos(STAGE - 0.775, nmos, 2, 0.15, 2, +1)
    stage_p, stage_p_pads = cell.mos(STAGE - 0.875, pmos, 5, 0.25, 2, -1)

    # gate columns across the channel; one nitride cut over both rows of contacts
    pads = first_n_pads + first_p_pads + stage_n_pads + stage_p_pads
    cell.npc(pads)
    for lower, upper in zip(first_n_pads + stage_n_pads, first_p_pads + stage_p_pads):
        cell.rect("met1", min(lower[0], upper[0]), lower[1], max(lower[2], upper[2]), upper[3])

    # supplies
    for strip in (first_n[0], stage_n[1]):
        cell.extend(strip, vss)
    for strip in (first_p[0], stage_p[1]):
        cell.extend(strip, vdd)
    cell.tap(left, right, vss, "p")
    cell.tap(left, right, vdd, "n")

    # mid: the first inverter's drains, across the channel to the output stage's first gate
    drain_n, drain_p = first_n[1], first_p[1]
    cell.via("via1", middle(drain_n), channel - 0.21)
    cell.via("via1", middle(drain_p), pmos + 0.63)
    cell.rect("met2", middle(drain_p) - 0.13, channel - 0.34, middle(drain_n) + 0.13, pmos + 0.76)
    cell.via("via1", middle(stage_n_pads[0]), low)
    cell.rect("met2", middle(drain_p) - 0.13, low - 0.15, middle(stage_n_pads[0]), low + 0.15)

    # out and outb: buses over both rows, and from the second gate, to their columns on the right
    taps = {("out", OUT): [(stage_n[0], nmos + 0.4), (stage_p[0], pmos + 0.5), (stage_p_pads[1], high)],
            ("outb", OUTB): [(stage_n[2], nmos + 1.6), (stage_p[2], pmos + 1.5)]}
    for (net, x), shapes in taps.items():
        for shape, y in shapes:
            cell.via("via1", middle(shape), y)
            cell.via("via1", x, y)
            cell.rect("met2", middle(shape), y - 0.15, x, y + 0.15)
        levels = [y for _, y in shapes]
        cell.rect("met1", x - 0.145, min(levels) - 0.16, x + 0.145, max(levels) + 0.16)
        cell.text("met1", net, x, (min(levels) + max(levels)) / 2)

    # implants and well
    cell.rect("nsdm", FIRST - 0.6, nmos - 0.125, STAGE + 0.9, channel + 0.125)
    cell.rect("psdm", FIRST - 0.65, pmos - 0.125, STAGE + 1.0, pmos + 5.125)
    cell.rect("nwell", left - 0.3, channel + 0.7, right + 0.3, vdd + 0.5)

    cell.text("met1", "in", FIRST, (low + high) / 2)
    cell.text("met1", "vss", (left + right) / 2, vss)
    cell.text("met1", "vdd", (left + right) / 2, vdd)
    save(layout, path)


def main():
    command_line(draw, __doc__, "build/layout/driver.gds")


if __name__ == "__main__":
    main()
