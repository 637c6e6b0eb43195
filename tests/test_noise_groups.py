"""Device groups of the OTA's noise: netlist roles, the raw file reader and the shares."""

import math

import numpy as np
import pytest

from benches import noise_groups
from benches.transient import BenchError

NETLIST = """* cells
.subckt ota vdd vss inp inn outp outn cmfb vcm vbp vbpc vbnc vbn ph1 ph1b ph2 ph2b chop chopb
X0 foldn gp tail tail sky130_fd_pr__pfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=10 l=1.25
X1 foldp cmfb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=10
X2 topp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8
X3 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8
X4 op vbpc topp vdd sky130_fd_pr__pfet_01v8_lvt
+ w=3 l=1
X5 inp chopb gp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
X6 tail tail tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=1.25
xsw vdd vss ap_bot op ph1 ph1b tgate wn=0.5 wp=1
xchop vdd vss op outp chopb chop tgate wn=4 wp=8
X7 cmfb op sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
.ends
.subckt bias vdd vss ibias vbp vbpc vbnc vbn
X0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=10
.ends
"""

# output noise densities in V/sqrt(Hz) at 1 kHz and 100 kHz
DENSITIES = {
    "onoise.m.xota.x0.msky130_fd_pr__pfet_01v8_lvt.id": (1.0, 3.0),
    "onoise.m.xota.x0.msky130_fd_pr__pfet_01v8_lvt.1overf": (2.0, 0.1),
    "onoise.m.xota.x1.msky130_fd_pr__nfet_01v8.id": (1.0, 4.0),
    "onoise.m.xota.x1.msky130_fd_pr__nfet_01v8.1overf": (4.0, 0.1),
    "onoise.m.xota.x0.msky130_fd_pr__pfet_01v8_lvt": (9.0, 9.0),
    "onoise.m.xota.xchop.xn.msky130_fd_pr__nfet_01v8.id": (0.0, 1.0),
    "onoise.m.xbias.x0.msky130_fd_pr__nfet_01v8.id": (5.0, 5.0),
}


def raw_text(densities, frequencies=(1e3, 1e5)):
    names = ["frequency", *densities]
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(frequencies)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, frequency in enumerate(frequencies):
        values = [frequency, *(pair[point] for pair in densities.values())]
        lines.append(f" {point}\t{values[0]:.6e}")
        lines += [f"\t{value:.6e}" for value in values[1:]]
    return "\n".join(lines) + "\n"


def test_roles_from_the_netlist():
    roles = noise_groups.roles(NETLIST)
    assert roles == {"x0": "pair", "x1": "sinks", "x2": "top_sources", "x3": "tail", "x4": "cascodes",
                     "x5": "chopper", "x6": "dummy", "xsw": "cmfb_switches", "xchop": "chopper"}


def test_missing_cell_fails():
    with pytest.raises(BenchError):
        noise_groups.roles(NETLIST.replace(".subckt ota", ".subckt other"))


def test_shares_add_powers(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(raw_text(DENSITIES))
    shares = noise_groups.shares(noise_groups.read_raw(path), noise_groups.roles(NETLIST))
    # white at 100 kHz: pair 9, sinks 16, chopper 1 (squares of the id densities)
    assert shares["noise_white_share_pair"] == pytest.approx(9 / 26)
    assert shares["noise_white_share_sinks"] == pytest.approx(16 / 26)
    assert shares["noise_white_share_chopper"] == pytest.approx(1 / 26)
    # flicker at 1 kHz: pair 4, sinks 16; summed densities would give 1/3 and 2/3
    assert shares["noise_flicker_share_pair"] == pytest.approx(0.2)
    assert shares["noise_flicker_share_sinks"] == pytest.approx(0.8)
    assert math.isclose(sum(value for name, value in shares.items() if "white" in name), 1)


def test_unknown_instance_fails(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(raw_text({**DENSITIES, "onoise.m.xota.x99.msky130_fd_pr__nfet_01v8.id": (1.0, 1.0)}))
    with pytest.raises(BenchError):
        noise_groups.shares(noise_groups.read_raw(path), noise_groups.roles(NETLIST))


def test_missing_frequency_fails(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(raw_text(DENSITIES, frequencies=(1e3, 2e5)))
    with pytest.raises(BenchError):
        noise_groups.shares(noise_groups.read_raw(path), noise_groups.roles(NETLIST))


@pytest.mark.parametrize("damage", ["cut", "word", "missing"])
def test_garbled_raw_fails(tmp_path, damage):
    path = tmp_path / "noise.raw"
    text = raw_text(DENSITIES)
    if damage == "cut":
        text = text[: len(text) // 2]
    elif damage == "word":
        text = text.replace("3.000000e+00", "three")
    if damage != "missing":
        path.write_text(text)
    with pytest.raises(BenchError):
        noise_groups.read_raw(path)


def test_no_white_noise_fails(tmp_path):
    path = tmp_path / "noise.raw"
    quiet = {name: (value[0], 0.0) if name.endswith(".id") else value for name, value in DENSITIES.items()}
    path.write_text(raw_text(quiet))
    with pytest.raises(BenchError):
        noise_groups.shares(noise_groups.read_raw(path), noise_groups.roles(NETLIST))
