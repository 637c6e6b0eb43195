"""The OTA's differential swing limit at the bench's corner, from a DC sweep of the open loop."""

import numpy as np

from . import measure, transient

STEP = 0.02


def deck(conditions, output):
    """The OTA and its bias with both loops closed at DC by sensing sources, its differential output swept."""
    return "\n".join([
        f"OTA swing sweep at {conditions.corner}",
        f'.include "{conditions.header}"',
        f'.include "{conditions.netlist}"',
        "vsupply vdd 0 {vdd}",
        "vcmsrc vcm_source 0 {vdd/2}",
        "rcm vcm_source vcm 500",
        f"vcmisrc vcmi 0 {transient.VCMI}",
        "iref vdd ibias 1u",
        "xbias vdd 0 ibias vbp vbpc vbnc vbn bias",
        "xota vdd 0 inp inn outp outn cmfb vcm vbp vbpc vbnc vbn ph1 ph1b ph2 ph2b 0 vdd ota",
        "xdrv1 vdd 0 vdd ph1 ph1b driver",
        "xdrv2 vdd 0 0 ph2 ph2b driver",
        "* The CMFB capacitors hold vcm - vbn in the clocked circuit, so a source sensing the",
        "* output common mode stands in for them at DC.",
        "bcm fixcm 0 v=(v(outp)+v(outn))/2-v(vcm)+v(vbn)",
        "lcm fixcm cmfb 1G",
        "* A high-gain source drives the input so that the output follows the target, which",
        "* sweeps the output in a few hundred points where a sweep of the input would need",
        "* microvolt steps. The drive is limited to 0.1 V, so a saturated output stays solvable.",
        "* A gain of 1e5 let the solver jump to the drive's limit and back at ss_cold under",
        "* mismatch, so the sweep left its branch. 1e4 keeps it on the branch and moves the",
        "* swing limit by under 1 mV.",
        "vtarget target 0 0",
        "bdiff diff 0 v=0.1*tanh(1e4*(v(target)-v(outp,outn)))",
        "einp inp vcmi diff 0 0.5",
        "einn inn vcmi diff 0 -0.5",
        f".dc vtarget {-(conditions.vdd - 0.5):.3f} {conditions.vdd - 0.5:.3f} {STEP:g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        "run",
        f"wrdata {output} v(outp,outn) v(diff)",
        ".endc",
        ".end",
        "",
    ])


def limit(conditions):
    """Largest differential output, both sides, at which the incremental gain is within 6 dB of its zero-output value."""
    output = conditions.folder / "swing.data"
    transient.simulate(conditions, "swing", deck(conditions, output))
    lines = output.read_text().splitlines() if output.is_file() else []
    if len(lines) < 3:
        raise transient.BenchError(f"{output} holds no sweep")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise transient.BenchError(f"{output}: {error}") from None
    if data.ndim != 2 or data.shape[1] != 3:
        raise transient.BenchError(f"{output} is garbled")
    vout, vin = data[:, 1], data[:, 2]
    if np.any(np.diff(vin) <= 0):
        raise transient.BenchError("the input of the swing sweep does not rise with the output")
    gain = np.gradient(vout, vin)
    return measure.swing_limit(vout, gain)
