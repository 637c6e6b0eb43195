import dataclasses
import math

import pytest

from benches import model_sndr
from model import modulator


@pytest.fixture(scope="module")
def noisy():
    # an OTA with 5 mV of offset and ten times the nominal flicker noise
    parameters = dataclasses.replace(modulator.nominal(), ota_offset_v=5e-3, ota_flicker_v2=1e-10)
    return parameters, model_sndr.figures(parameters, cycles=2 ** 15)


def test_figures_are_the_chopped_modulator(noisy):
    parameters, figures = noisy
    assert list(figures)[:3] == ["sndr_db", "noise_uv", "sndr_unchopped_db"]
    assert all(math.isfinite(value) for value in figures.values())

    # the unchopped flicker noise alone, 6.6e-10 V^2, holds the SNDR under 75 dB
    assert figures["sndr_db"] > figures["sndr_unchopped_db"] + 3
    assert figures["noise_uv"] ** 2 < modulator.inband_noise(parameters)["ota_flicker"] * 1e12


def test_noise_terms_are_the_chopped_ones(noisy):
    parameters, figures = noisy
    chopped = modulator.inband_noise(parameters, chop=True)
    assert {name for name in figures if name.startswith("noise_") and name != "noise_uv"} == \
        {f"noise_{name}_uv" for name in modulator.NOISE_TERMS}
    for name in modulator.NOISE_TERMS:
        assert figures[f"noise_{name}_uv"] == pytest.approx(math.sqrt(chopped[name]) * 1e6, rel=1e-12)
    assert figures["noise_ota_flicker_uv"] < 0.05 * math.sqrt(modulator.inband_noise(parameters)["ota_flicker"]) * 1e6
