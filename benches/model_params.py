"""Parameters of the loop model, each simulated at the bench's corner on the cells it was given."""

import math
import os
import re
from pathlib import Path

import numpy as np

from model.modulator import Parameters
from rtl import delay_model

from . import measure, noise_groups, swing, transient

ROOT = transient.ROOT
DECKS = ROOT / "benches"

# chain taps of rtl/phasegen.sv that bound the reset slot and start each phase
RESET_START, RESET_END, PHASE_START = 8, 48, 52

# capacitors of the network on the positive side, by the nets of their top and bottom plates
PLATES = {("t1p", "b1p"): "cs1", ("f1ip", "f1op"): "ci1", ("t2p", "b2p"): "cs2", ("f2ip", "f2op"): "ci2",
          ("addp", "a0p"): "ca0", ("addp", "a1p"): "ca1", ("addp", "a2p"): "ca2"}
CAPACITORS = tuple(PLATES.values())

# OTA noise fit range, where the spectrum is flicker and white noise and nothing else
NOISE_BAND = (10.0, 100e3)

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
INCLUDE = re.compile(r'^\s*\.include\s+"?([^"\s]+)"?\s*$', re.IGNORECASE)


def inline(path):
    """A deck's lines with every relative .include replaced by the file's own lines."""
    lines = []
    for line in Path(path).read_text().splitlines():
        match = INCLUDE.match(line)
        if match and not os.path.isabs(match.group(1)):
            included = (Path(path).parent / match.group(1)).resolve()
            if not included.is_file():
                raise transient.BenchError(f"{path} includes {included}, which does not exist")
            lines.extend(inline(included))
        else:
            lines.append(line)
    return lines


def deck_text(conditions, path, parameters=()):
    """A bench deck with this run's models and cells ahead of its body, and any extra .param lines."""
    title, *body = inline(path)
    return "\n".join([f"{title} at {conditions.corner}",
                      f'.include "{conditions.header}"',
                      f'.include "{conditions.netlist}"',
                      *parameters, *body, ""])


def figures(log, names, source):
    """The figures a deck printed as 'name = value', each of the names asked for."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise transient.BenchError(f"{source} printed no {', '.join(missing)}")
    values = {name: found[name] for name in names}
    if not all(math.isfinite(value) for value in values.values()):
        raise transient.BenchError(f"{source} printed a figure that is not finite: {values}")
    return values


def run_deck(conditions, name, path, names, parameters=()):
    log = transient.simulate(conditions, name, deck_text(conditions, path, parameters))
    return figures(log, names, name)


def network_capacitors(text):
    """Each capacitor of the network on the positive side, as a list of its MIM units' (w, l).

    The units are found by their plates' nets inside the sc_network subcircuit, top plate first,
    so the same reader serves the extracted cell (devices X0, X1, ...) and the schematic."""
    block = re.search(r"^\s*\.subckt\s+sc_network\b.*?^\s*\.ends\b", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if block is None:
        raise transient.BenchError("the netlist has no sc_network subcircuit")
    units = {name: [] for name in CAPACITORS}
    device = re.compile(r"^x\S*\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\s+(.*)$", re.IGNORECASE)
    for line in block.group(0).splitlines():
        match = device.match(line.strip())
        if not match or (match.group(1).lower(), match.group(2).lower()) not in PLATES:
            continue
        sizes = dict(re.findall(r"\b([wl])\s*=\s*([\d.]+)", match.group(3).lower()))
        if set(sizes) != {"w", "l"}:
            raise transient.BenchError(f"a MIM unit of the network has no w and l: {line.strip()}")
        units[PLATES[match.group(1).lower(), match.group(2).lower()]].append((float(sizes["w"]), float(sizes["l"])))
    if empty := [name for name, found in units.items() if not found]:
        raise transient.BenchError(f"no MIM units found for {', '.join(empty)} in the network")
    return units


def capacitor_deck(conditions, units):
    """Each capacitor of the network rebuilt from its units and driven with 1 V of AC at 100 kHz."""
    lines = [f"Network capacitors at {conditions.corner}",
             f'.include "{conditions.header}"',
             f'.include "{conditions.netlist}"']
    for name, shapes in units.items():
        lines.append(f"v{name} {name}_top 0 dc 0 ac 1")
        for index, (width, length) in enumerate(shapes):
            lines.append(f"x{name}_{index} {name}_top 0 sky130_fd_pr__cap_mim_m3_1 w={width:g} l={length:g}")
    lines += [".control", "ac lin 1 100k 100k"]
    for name in units:
        lines.append(f"let {name}_f = real(imag(-i(v{name}))/(2*pi*frequency))")
    lines += ["print " + " ".join(f"{name}_f" for name in units), ".endc", ".end", ""]
    return "\n".join(lines)


def capacitors(conditions):
    units = network_capacitors(conditions.netlist.read_text())
    log = transient.simulate(conditions, "model_capacitors", capacitor_deck(conditions, units))
    values = figures(log, [f"{name}_f" for name in units], "model_capacitors")
    values.update(run_deck(conditions, "model_nodes", DECKS / "model" / "caps.spice", ["cp_f", "c_sum_f"]))
    if not all(value > 0 for value in values.values()):
        raise transient.BenchError(f"a capacitance is not positive: {values}")
    return values


def slot_timing(corner):
    """Length of the reset slot and of each integration phase, from the delay cell's Liberty delays."""
    try:
        timing = delay_model.cell_timing(delay_model.liberty_path(corner).read_text())
    except (delay_model.LibertyError, OSError) as error:
        raise transient.BenchError(f"no delay-cell timing at {corner}: {error}") from None
    delays = [timing[edge]["delay"] * 1e-9 for edge in ("rise", "fall")]
    reset = (RESET_END - RESET_START) * min(delays)
    phase = transient.CLOCK_PERIOD - PHASE_START * max(delays)
    return reset, phase


def fit_noise(frequency, density):
    """White level and flicker coefficient of S(f) = white + flicker / f, by least squares in relative error."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    inside = (frequency >= NOISE_BAND[0]) & (frequency <= NOISE_BAND[1])
    if np.count_nonzero(inside) < 8 or not np.all(density[inside] > 0):
        raise measure.MeasureError("the noise spectrum does not cover the fit range with positive values")
    f, s = frequency[inside], density[inside]
    terms = np.column_stack([1 / s, 1 / (f * s)])
    (white, flicker), *_ = np.linalg.lstsq(terms, np.ones_like(s), rcond=None)
    if white <= 0 or flicker <= 0:
        raise measure.MeasureError(f"the noise fit has a term that is not positive: white {white}, flicker {flicker}")
    worst = np.max(np.abs((white + flicker / f) / s - 1))
    if worst > 0.5:
        raise measure.MeasureError(f"the noise spectrum is not white plus 1/f noise (worst misfit {worst:.2f})")
    return float(white), float(flicker)


def ota_noise(conditions):
    log = transient.simulate(conditions, "model_noise", deck_text(conditions, DECKS / "model" / "noise.spice"))
    figures(log, ["noise_points"], "model_noise")
    table = transient.read_table(conditions.folder / "noise.data", ["output_noise", "gain"], scale="frequency")
    frequency = table["frequency"]
    density = (table["output_noise"] / table["gain"]) ** 2
    white, flicker = fit_noise(frequency, density)
    groups = noise_groups.roles(conditions.netlist.read_text())
    shares = noise_groups.shares(noise_groups.read_raw(conditions.folder / "noise_devices.raw"), groups)
    return {"ota_thermal_v2_hz": white, "ota_flicker_v2": flicker,
            "ota_noise_1khz_v_rthz": float(np.sqrt(np.interp(1e3, frequency, density))), "shares": shares}


def phase_figures(conditions, reset):
    """Slew rate in P1 and what the following reset leaves of y1 at the OTA's output and input."""
    if not 0 < reset < 80e-9:
        raise transient.BenchError(f"a reset slot of {reset * 1e9:.1f} ns lies outside the phase deck's run")
    transient.simulate(conditions, "model_phase",
                       deck_text(conditions, DECKS / "model" / "phase.spice", [f".param t_reset={reset:.4g}"]))
    wave = transient.read_table(conditions.folder / "phase.data", ["v(outp,outn)", "v(sump,sumn)", "v(ph1)", "v(phr)"])
    time, output, node = wave["time"], wave["v(outp,outn)"], wave["v(sump,sumn)"]
    half = conditions.vdd / 2
    p1_end = measure.crossings(time, wave["v(ph1)"], half, rising=False)
    reset_ends = measure.crossings(time, wave["v(phr)"], half, rising=False)
    if len(p1_end) != 1 or len(reset_ends) != 2:
        raise measure.MeasureError(f"{len(p1_end)} P1 ends and {len(reset_ends)} reset ends, where 1 and 2 were driven")
    settled = float(measure.sample(time, output, [p1_end[0] - 1e-9])[0])
    if settled < 0.3:
        raise measure.MeasureError(f"y1 reached only {settled:.3f} V in P1, where about 0.56 V was driven")
    # from 40 % to 70 % of the way, past the charge-sharing jump at the start of P1
    low = measure.crossings(time, output, 0.4 * settled, rising=True)
    high = measure.crossings(time, output, 0.7 * settled, rising=True)
    if not len(low) or not len(high) or high[0] <= low[0]:
        raise measure.MeasureError("y1 does not rise through 40 % and then 70 % of its settled value")
    left_output, left_node = measure.sample(time, output, [reset_ends[1]])[0], measure.sample(time, node, [reset_ends[1]])[0]
    return {"slew_v_s": 0.3 * settled / (high[0] - low[0]),
            "residue_out": float(left_output / settled),
            "residue_in": float(left_node / settled)}


def simulate(conditions):
    """Every parameter of the loop model at this corner, with the extra figures behind them."""
    reset, phase = slot_timing(conditions.corner)
    temperature = os.environ.get("SIGNOFF_TEMP")
    if temperature is None:
        raise transient.BenchError("SIGNOFF_TEMP is not set; run this bench through signoff")

    values = capacitors(conditions)
    gain_db = run_deck(conditions, "model_gain", DECKS / "ota_ac.spice", ["dc_gain_db"])["dc_gain_db"]
    loop = run_deck(conditions, "model_loop", DECKS / "ota_loop.spice", ["loop_ugf_hz", "loop_ugf_p2_hz"])
    ota_offset = run_deck(conditions, "model_ota_offset", DECKS / "ota_offset.spice", ["offset_mv"])["offset_mv"]
    comparator_offset = run_deck(conditions, "model_comparator_offset", DECKS / "comparator_offset.spice",
                                 ["offset_mv"])["offset_mv"]
    noise = ota_noise(conditions)
    phase_values = phase_figures(conditions, reset)
    swing_limit = swing.limit(conditions)

    parameters = Parameters.from_json({
        "temperature_k": float(temperature) + 273.15,
        "full_scale_v": transient.FULL_SCALE,
        **{f"{name}_f": values[f"{name}_f"] for name in CAPACITORS},
        "cp_f": values["cp_f"],
        "c_sum_f": values["c_sum_f"],
        "ota_gain": 10 ** (gain_db / 20),
        "ota_offset_v": ota_offset * 1e-3,
        "ota_thermal_v2_hz": noise["ota_thermal_v2_hz"],
        "ota_flicker_v2": noise["ota_flicker_v2"],
        "tau1_s": 1 / (2 * math.pi * loop["loop_ugf_hz"]),
        "tau2_s": 1 / (2 * math.pi * loop["loop_ugf_p2_hz"]),
        "slew_v_s": phase_values["slew_v_s"],
        "phase_s": phase,
        "residue_out": phase_values["residue_out"],
        "residue_in": phase_values["residue_in"],
        "comparator_offset_v": comparator_offset * 1e-3,
        "swing_v": swing_limit,
    })
    extra = {"reset_slot_ns": reset * 1e9, "ota_noise_1khz_nv": noise["ota_noise_1khz_v_rthz"] * 1e9,
             "loop_ugf_mhz": loop["loop_ugf_hz"] * 1e-6, "loop_ugf_p2_mhz": loop["loop_ugf_p2_hz"] * 1e-6,
             **noise["shares"]}
    return parameters, extra
