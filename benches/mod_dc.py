"""mod_dc: the transistor modulator at one DC input, against the ideal loop driven the same way."""

import sys

import numpy as np

from model import loop, modulator

from . import measure, model_params, transient

START = 48
COUNTED = 192
CONDITION_LIMIT = 100
# cycles of the ideal reference between restarts from the circuit's state
WINDOW = 32
MODEL_SEED = 1
PROBES = ["v(xmod.outp)", "v(xmod.outn)", "v(ph1)", "v(ph2)", "v(dout)", "v(dclk)", "v(chop)"]


def integrator_samples(wave, vdd, cycles):
    """y1 at the end of each P1, y2 at the end of each P2, each bit and the chop state of each cycle from reset on.

    chop is sampled with y1, since it changes only inside R1.
    """
    time = wave["time"]
    output = wave["v(xmod.outp)"] - wave["v(xmod.outn)"]
    p1_ends = measure.crossings(time, wave["v(ph1)"], vdd / 2, rising=False)
    p2_ends = measure.crossings(time, wave["v(ph2)"], vdd / 2, rising=False)
    strobes = measure.crossings(time, wave["v(dclk)"], vdd / 2, rising=True)
    if min(len(p1_ends), len(p2_ends), len(strobes)) < cycles:
        raise transient.BenchError(f"only {len(p1_ends)} P1, {len(p2_ends)} P2 and {len(strobes)} dclk edges, "
                                   f"where {cycles} cycles were simulated")
    # Sample just before each phase ends, while its integrator still holds the OTA.
    y1 = measure.sample(time, output, p1_ends[:cycles] - 2e-9)
    y2 = measure.sample(time, output, p2_ends[:cycles] - 2e-9)
    levels = measure.sample(time, wave["v(dout)"], strobes[:cycles] + transient.CLOCK_PERIOD / 2)
    bits = np.where(levels > vdd / 2, 1.0, -1.0)
    chop = measure.sample(time, wave["v(chop)"], p1_ends[:cycles] - 2e-9)
    states = np.where(chop > vdd / 2, 1, 0)
    return y1, y2, bits, states


def ideal_reference(vin, y1, y2):
    """The ideal loop over the counted cycles, restarted from the circuit's own integrator state every WINDOW cycles.

    At a rational DC input the loop has several limit cycles, and which one it settles into depends on
    its state, so the ideal loop must start where the circuit is to be driven identically. The ideal
    loop is also lossless, so over the whole count its y2 can walk along a family of limit cycles that
    the circuit's finite gain holds it out of, and each window restarts it where the circuit is.
    """
    runs = [loop.run(np.full(min(WINDOW, START + COUNTED - first), vin), y1_start=y1[first - 1], y2_start=y2[first - 1])
            for first in range(START, START + COUNTED, WINDOW)]
    return tuple(np.concatenate(parts) for parts in zip(*runs))


def model_reference(vin, y1, y2, parameters, chop=None):
    """The loop model at this corner's parameters over the counted cycles, from the circuit's own state.

    chop holds the circuit's chop state in each counted cycle, or None when it runs unchopped.
    """
    return modulator.run(np.full(COUNTED, vin), parameters, seed=MODEL_SEED,
                         y1_start=y1[START - 1], y2_start=y2[START - 1], chop=chop)


def input_offset(vin, y1, bits, k1):
    """The incremental estimate of the input over the counted cycles, less the input itself, in volts."""
    counted = measure.incremental_input(bits[START:START + COUNTED], y1[START - 1:START + COUNTED], k1,
                                        transient.FULL_SCALE)
    return counted - vin


def step_regression(y1, y2, bits):
    """Each integrator's steps over the counted cycles, regressed on what drives them.

    y1[n] - y1[n-1] = c0 + c1 v[n] + c2 v[n-1], so k1 = -c1 / FS and c2 / c1 is the share of the
    previous bit that Cs1 carries into the next step, which the DC mean cannot see.
    y2[n] - y2[n-1] = d0 + k2 y1[n].
    """
    present = np.arange(START, START + COUNTED)
    if START < 1 or present[-1] >= len(y1):
        raise transient.BenchError(f"the regression needs cycles {START - 1} to {present[-1]}, and only {len(y1)} ran")
    bit_terms = np.column_stack([np.ones(COUNTED), bits[present], bits[present - 1]])
    # A limit cycle such as +-+- makes the present and previous bits one column, and then
    # neither coefficient is defined.
    if np.linalg.cond(bit_terms) > CONDITION_LIMIT:
        raise measure.MeasureError("the bit pattern leaves the present and previous bits inseparable")
    (_, present_bit, previous_bit), *_ = np.linalg.lstsq(bit_terms, y1[present] - y1[present - 1], rcond=None)
    y1_terms = np.column_stack([np.ones(COUNTED), y1[present]])
    (_, k2), *_ = np.linalg.lstsq(y1_terms, y2[present] - y2[present - 1], rcond=None)
    return {"k1": -present_bit / transient.FULL_SCALE, "k2": k2, "previous_bit_share": previous_bit / present_bit}


def rms_ratios(vin, y1, y2):
    """rms of the circuit's y1 and y2 over the counted cycles, each over that of the ideal reference."""
    _, model_y1, model_y2 = ideal_reference(vin, y1, y2)
    counted = slice(START, START + COUNTED)
    return measure.rms_ratio(y1[counted], model_y1), measure.rms_ratio(y2[counted], model_y2)


def main():
    conditions = transient.Conditions.from_environment()
    vin = transient.input_volts()
    chopped = transient.chop_mode()
    parameters, _ = model_params.simulate(conditions)
    limit = parameters.swing_v

    cycles = START + COUNTED
    release = transient.CLOCK_DELAY + 2 * transient.CLOCK_PERIOD + 100e-9
    stop = release + (cycles + 1.5) * transient.CYCLE
    sources = "\n".join([transient.references(), transient.clock(release), transient.dc_input(vin)])
    output = conditions.folder / "mod_dc.data"
    text = transient.deck(conditions, "Modulator at a DC input", sources, stop, PROBES, output, chopped=chopped)
    transient.simulate(conditions, "mod_dc", text)
    wave = transient.read_table(output, PROBES)
    wave = {name: values[wave["time"] >= release] for name, values in wave.items()}
    y1, y2, bits, states = integrator_samples(wave, conditions.vdd, cycles)

    counted = slice(START, cycles)
    ideal_bits, _, _ = ideal_reference(vin, y1, y2)
    model_bits, _, _ = model_reference(vin, y1, y2, parameters, states[counted] if chopped else None)
    offset = input_offset(vin, y1, bits, parameters.cs1_f / parameters.ci1_f)
    y1_ratio, y2_ratio = rms_ratios(vin, y1, y2)
    largest = max(np.max(np.abs(y1[counted])), np.max(np.abs(y2[counted])))
    error = np.mean(bits[counted]) - vin / transient.FULL_SCALE
    figures = {
        "chopped": int(chopped),
        "bit_mean": np.mean(bits[counted]),
        "error_fs": abs(error),
        "error_signed_fs": error,
        "y1_rms_v": measure.rms(y1[counted]),
        "y2_rms_v": measure.rms(y2[counted]),
        "y1_rms_ratio": y1_ratio,
        "y2_rms_ratio": y2_ratio,
        "y1_peak_v": np.max(np.abs(y1[counted])),
        "y2_peak_v": np.max(np.abs(y2[counted])),
        "swing_limit_v": limit,
        "swing_margin_v": limit - largest,
        "ideal_bit_mean": np.mean(ideal_bits),
        "model_bit_mean": np.mean(model_bits),
        "model_error_fs": abs(np.mean(bits[counted]) - np.mean(model_bits)),
        "offset_uv": offset * 1e6,
        "offset_abs_uv": abs(offset) * 1e6,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    # Printed last and on their own, because a limit cycle at some inputs hides them.
    try:
        steps = step_regression(y1, y2, bits)
    except measure.MeasureError as error:
        print(f"mod_dc: no step regression at {vin:g} V: {error}", file=sys.stderr)
        return
    print(f"k1 = {steps['k1']:.6g}")
    print(f"k2 = {steps['k2']:.6g}")
    print(f"previous_bit_share = {abs(steps['previous_bit_share']):.6g}")
    print(f"previous_bit_share_signed = {steps['previous_bit_share']:.6g}")


if __name__ == "__main__":
    transient.main("mod_dc", main)
