"""startup: the modulator from a supply ramp, until its output common mode holds at vcm."""

import numpy as np

from . import measure, swing, transient

RAMP = 10e-6
RUN = 150e-6
BAND = 10e-3
PROBES = ["v(xmod.outp)", "v(xmod.outn)", "v(vcm)", "v(ph1)", "v(ph2)"]


def ramped_references(vdd):
    """Supply, references, bias current and rst_n all rising from zero together."""

    def ramp(level):
        return f"pwl(0 0 {RAMP:g} {level:.6g})"

    return "\n".join([
        f"vsupply vdd 0 {ramp(vdd)}",
        f"vcmsrc vcm_source 0 {ramp(vdd / 2)}",
        "rcm vcm_source vcm 500",
        f"vcmisrc vcmi_source 0 {ramp(transient.VCMI)}",
        "rcmi vcmi_source vcmi 500",
        f"vrefpsrc vrefp_source 0 {ramp(vdd / 2 + 0.2)}",
        "rrefp vrefp_source vrefp 500",
        f"vrefnsrc vrefn_source 0 {ramp(vdd / 2 - 0.2)}",
        "rrefn vrefn_source vrefn 500",
        f"iref vdd ibias {ramp(1e-6)}",
        f"vinpsrc vinp_source 0 {ramp(vdd / 2)}",
        "rinp vinp_source vinp 1k",
        f"vinnsrc vinn_source 0 {ramp(vdd / 2)}",
        "rinn vinn_source vinn 1k",
        f"vclksrc clk_source 0 pulse(0 {vdd:.6g} {transient.CLOCK_DELAY:g} 2n 2n "
        f"{transient.CLOCK_PERIOD / 2 - 2e-9:g} {transient.CLOCK_PERIOD:g})",
        "rclk clk_source clk 500",
        f"vrstsrc rst_source 0 {ramp(vdd)}",
        "rrst rst_source rst_n 500",
        "crst rst_n 0 5f",
    ])


def deviations(wave, vdd, limit):
    """At the end of each P1 and P2: the worst of the common-mode error over 10 mV and each output over half the swing."""
    time = wave["time"]
    ends = np.sort(np.concatenate([measure.crossings(time, wave["v(ph1)"], vdd / 2, rising=False),
                                   measure.crossings(time, wave["v(ph2)"], vdd / 2, rising=False)])) - 2e-9
    if len(ends) < 2:
        raise transient.BenchError("the phase generator ran no integration phase")
    outp, outn, vcm = (measure.sample(time, wave[name], ends) for name in ("v(xmod.outp)", "v(xmod.outn)", "v(vcm)"))
    common = (outp + outn) / 2 - vcm
    side = limit / 2
    return ends, common, np.maximum.reduce([np.abs(common) / BAND, np.abs(outp - vcm) / side, np.abs(outn - vcm) / side])


def main():
    conditions = transient.Conditions.from_environment()
    limit = swing.limit(conditions)
    output = conditions.folder / "startup.data"
    text = transient.deck(conditions, "Modulator start-up from a supply ramp", ramped_references(conditions.vdd),
                          RUN, PROBES, output)
    transient.simulate(conditions, "startup", text)
    wave = transient.read_table(output, PROBES)
    ends, common, worst = deviations(wave, conditions.vdd, limit)
    settled = measure.settle_time(ends, worst, 1.0)
    # A run that never holds the band reports its own length, which fails the row.
    print(f"settle_us = {(RUN if settled is None else settled) * 1e6:.6g}")
    print(f"final_cm_error_mv = {common[-1] * 1e3:.6g}")


if __name__ == "__main__":
    transient.main("startup", main)
