"""model_sndr: the loop model at -6 dBFS on block parameters simulated at this corner."""

import json

from model import modulator, spectrum

from . import model_params, transient

LEVEL_DBFS = -6
CYCLES = 2 ** 16
SEED = 1


def figures(parameters, cycles=CYCLES):
    """SNDR and in-band noise of the chopped modulator, its SNDR unchopped on the same seed, and its noise terms.

    noise_uv is an estimate from .noise and kT/C with the loop's own quantization noise.
    """
    chopped = spectrum.sndr_run(parameters, level_dbfs=LEVEL_DBFS, cycles=cycles, seed=SEED, chop=True)
    unchopped = spectrum.sndr_run(parameters, level_dbfs=LEVEL_DBFS, cycles=cycles, seed=SEED, chop=False)
    values = {"sndr_db": chopped["sndr_db"], "noise_uv": chopped["noise_uv"], "sndr_unchopped_db": unchopped["sndr_db"]}
    for name, power in modulator.inband_noise(parameters, chop=True).items():
        values[f"noise_{name}_uv"] = power ** 0.5 * 1e6
    return values


def main():
    conditions = transient.Conditions.from_environment()
    parameters, extra = model_params.simulate(conditions)
    (conditions.folder / "parameters.json").write_text(
        json.dumps({"corner": conditions.corner, **json.loads(parameters.to_json())}, indent=2) + "\n")

    values = figures(parameters)
    for name, value in {**values, **json.loads(parameters.to_json()), **extra}.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    transient.main("model_sndr", main)
