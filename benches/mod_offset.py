"""mod_offset: the transistor modulator's DC input offset at 0 V, chopped and unchopped, on one mismatch sample."""

import numpy as np

from . import measure, mod_dc, model_params, transient

START = 32
COUNTED = 64
SUM_NODES = ["v(xmod.sump)", "v(xmod.sumn)"]


def run_mode(conditions, chopped):
    """y1, the bits and the OTA's differential input at the end of each P1 over the start and counted cycles."""
    name = "mod_offset_chopped" if chopped else "mod_offset_unchopped"
    probes = mod_dc.PROBES + SUM_NODES
    cycles = START + COUNTED
    release = transient.CLOCK_DELAY + 2 * transient.CLOCK_PERIOD + 100e-9
    stop = release + (cycles + 1.5) * transient.CYCLE
    sources = "\n".join([transient.references(), transient.clock(release), transient.dc_input(0.0)])
    output = conditions.folder / f"{name}.data"
    text = transient.deck(conditions, "Modulator offset at 0 V", sources, stop, probes, output, chopped=chopped)
    transient.simulate(conditions, name, text)
    wave = transient.read_table(output, probes)
    wave = {key: values[wave["time"] >= release] for key, values in wave.items()}
    y1, _, bits, states = mod_dc.integrator_samples(wave, conditions.vdd, cycles)
    p1_ends = measure.crossings(wave["time"], wave["v(ph1)"], conditions.vdd / 2, rising=False)[:cycles]
    node = wave["v(xmod.sump)"] - wave["v(xmod.sumn)"]
    summing = measure.sample(wave["time"], node, p1_ends - 2e-9)
    check_chop_states(states, chopped)
    return y1, bits, summing[START:cycles]


def check_chop_states(states, chopped):
    """The chop state of every cycle that the estimate reads, from the one whose y1 it starts from."""
    read = np.asarray(states[START - 1:START + COUNTED])
    if len(read) != COUNTED + 1:
        raise transient.BenchError(f"{len(read)} chop states where the estimate reads {COUNTED + 1}")
    toggles = np.count_nonzero(np.diff(read))
    if chopped and toggles != COUNTED:
        raise transient.BenchError(f"the chop state changed {toggles} times between the {COUNTED + 1} cycles read")
    if not chopped and np.any(read):
        raise transient.BenchError("the chop state is not zero in the unchopped run")


def main():
    conditions = transient.Conditions.from_environment()
    values = model_params.capacitors(conditions)
    k1 = values["cs1_f"] / values["ci1_f"]
    gain = 1 + values["cp_f"] / values["cs1_f"]

    figures = {}
    for chopped, mode in ((True, "chopped"), (False, "unchopped")):
        y1, bits, summing = run_mode(conditions, chopped)
        offset = measure.incremental_input(bits[START:START + COUNTED], y1[START - 1:START + COUNTED], k1,
                                           transient.FULL_SCALE)
        figures[f"offset_{mode}_uv"] = offset * 1e6
        figures[f"offset_{mode}_abs_uv"] = abs(offset) * 1e6
        if not chopped:
            # The summing nodes settle at the OTA's own offset in every phase, to within y1 over
            # its gain, which averages out at 0 V, and the input carries it times 1 + Cp/Cs1.
            figures["ota_input_unchopped_uv"] = float(np.mean(summing)) * 1e6
            figures["offset_expected_unchopped_uv"] = gain * float(np.mean(summing)) * 1e6
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    transient.main("mod_offset", main)
