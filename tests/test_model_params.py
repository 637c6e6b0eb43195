import numpy as np
import pytest

from benches import measure, model_params, transient


def test_noise_fit_recovers_white_and_flicker():
    frequency = np.logspace(0, 6, 61)
    density = 8e-15 + 3e-11 / frequency
    white, flicker = model_params.fit_noise(frequency, density)
    assert white == pytest.approx(8e-15, rel=1e-6)
    assert flicker == pytest.approx(3e-11, rel=1e-6)


def test_noise_fit_uses_only_its_band():
    # a rise above 100 kHz (the OTA's own output noise past its gain) must not enter the fit
    frequency = np.logspace(0, 6, 61)
    density = 8e-15 + 3e-11 / frequency + np.where(frequency > 2e5, 1e-12, 0)
    white, flicker = model_params.fit_noise(frequency, density)
    assert white == pytest.approx(8e-15, rel=1e-6)
    assert flicker == pytest.approx(3e-11, rel=1e-6)


@pytest.mark.parametrize("density", [
    np.full(61, -1e-15),
    np.logspace(-10, -20, 61),
])
def test_noise_fit_refuses_what_is_not_white_plus_flicker(density):
    with pytest.raises(measure.MeasureError):
        model_params.fit_noise(np.logspace(0, 6, 61), density)


def test_noise_fit_needs_the_band():
    with pytest.raises(measure.MeasureError):
        model_params.fit_noise(np.logspace(5.5, 6, 5), np.full(5, 1e-14))


NETWORK = """\
.subckt sc_network vdd vss sump sumn
xcs1p t1p b1p sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcs1n t1n b1n sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xci1pa f1ip f1op sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xci1pb f1ip f1op sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcs2p t2p b2p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci2pa f2ip f2op sky130_fd_pr__cap_mim_m3_1 w=11 l=12
xca0p addp a0p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca1pa addp a1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2pa addp a2p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2pb addp a2p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
.ends sc_network
"""


def test_network_capacitors_by_unit_and_side():
    units = model_params.network_capacitors(NETWORK)
    assert units["cs1"] == [(24.85, 24.85)]
    assert units["ci1"] == [(24.85, 24.85)] * 2
    assert units["ci2"] == [(11.0, 12.0)]
    assert len(units["ca2"]) == 2


def test_network_capacitors_of_an_extraction_by_their_nets():
    # Magic names the devices X0, X1, ... and writes l before w. The OTA's own MIM units come
    # first, outside the network, and must not count.
    text = ".subckt ota vdd cmfb op\nX1 t1p b1p sky130_fd_pr__cap_mim_m3_1 l=5 w=5\n.ends\n" + NETWORK.replace(
        "xcs2p t2p b2p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03", "X7 t2p b2p sky130_fd_pr__cap_mim_m3_1 l=12 w=11")
    units = model_params.network_capacitors(text)
    assert units["cs1"] == [(24.85, 24.85)]
    assert units["cs2"] == [(11.0, 12.0)]


def test_network_capacitor_with_its_plates_swapped_is_not_counted():
    text = NETWORK.replace("xcs2p t2p b2p", "xcs2p b2p t2p")
    with pytest.raises(transient.BenchError, match="cs2"):
        model_params.network_capacitors(text)


def test_network_capacitors_missing_one_or_the_network_fails():
    text = "\n".join(line for line in NETWORK.splitlines() if not line.startswith("xcs2p"))
    with pytest.raises(transient.BenchError, match="cs2"):
        model_params.network_capacitors(text)
    with pytest.raises(transient.BenchError, match="no sc_network"):
        model_params.network_capacitors(NETWORK.replace("sc_network", "network"))
    with pytest.raises(transient.BenchError, match="no w and l"):
        model_params.network_capacitors(NETWORK.replace("w=11.03 l=11.03", "w=11.03"))


def test_the_project_network_has_every_capacitor():
    units = model_params.network_capacitors((model_params.ROOT / "ip" / "sc_network.spice").read_text())
    assert [len(units[name]) for name in model_params.CAPACITORS] == [1, 2, 1, 4, 1, 2, 8]


def test_figures_are_read_by_name():
    log = "noise\ncp_f = 1.756701e-13\nc_sum_f = 5.6e-13\nother = 3\n"
    assert model_params.figures(log, ["cp_f", "c_sum_f"], "deck") == {"cp_f": 1.756701e-13, "c_sum_f": 5.6e-13}


@pytest.mark.parametrize("log", ["cp_f = 1e-13\n", "cp_f = 1e-13\nc_sum_f = nan\n", "cp_f = 1e-13\nc_sum_f = 1e-13,0\n"])
def test_figures_missing_or_garbled_fail(log):
    with pytest.raises(transient.BenchError):
        model_params.figures(log, ["cp_f", "c_sum_f"], "deck")


def test_slots_at_typical_from_the_liberty_delay():
    reset, phase = model_params.slot_timing("tt")
    # 40 cells of about 0.5 ns, and the phase starts 52 cells after the clock edge
    assert 18e-9 < reset < 24e-9
    assert phase == pytest.approx(transient.CLOCK_PERIOD - 52 * reset / 40, rel=0.05)


def test_slots_shrink_at_the_fast_corner():
    assert model_params.slot_timing("ff_hot")[0] < model_params.slot_timing("tt")[0] < model_params.slot_timing("ss_cold")[0]
