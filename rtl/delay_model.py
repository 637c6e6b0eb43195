#!/usr/bin/env python3
"""Write a simulation model of the delay cell with its Liberty delays at one corner."""

import argparse
import os
import re
import sys
from pathlib import Path

CELL = "sky130_fd_sc_hd__dlygate4sd3_1"

LIBERTY = {
    "tt": "sky130_fd_sc_hd__tt_025C_1v80.lib",
    "ss_cold": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "ss_hot": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "ff_hot": "sky130_fd_sc_hd__ff_100C_1v95.lib",
    # crossings, each at the nearest Liberty (no ss above 1.76 V, no 85 C)
    "ss_cold_1v98": "sky130_fd_sc_hd__ss_n40C_1v76.lib",
    "ff_hot_1v62": "sky130_fd_sc_hd__ff_100C_1v65.lib",
    "ff_cold_1v98": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
    "ss_cold_rclow": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "ff_hot_rchigh": "sky130_fd_sc_hd__ff_100C_1v65.lib",
}

# About 10 um of local route between neighbouring chain cells (pF)
WIRE_PF = 0.002


class LibertyError(ValueError):
    pass


def liberty_path(corner):
    if corner not in LIBERTY:
        raise LibertyError(f"unknown corner {corner!r}, expected one of {sorted(LIBERTY)}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LibertyError("PDK_ROOT is not set")
    return Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / LIBERTY[corner]


def group(text, kind, name=None):
    """Return the body of the first group `kind (name) { ... }` in text."""
    label = r'"?' + re.escape(name) + r'"?' if name is not None else r'[^)]*'
    match = re.search(r'\b' + re.escape(kind) + r'\s*\(\s*' + label + r'\s*\)\s*\{', text)
    if not match:
        raise LibertyError(f"no group {kind} ({name})")
    depth = 1
    for position in range(match.end(), len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return text[match.end():position]
    raise LibertyError(f"group {kind} ({name}) is not closed")


def attribute(text, name):
    match = re.search(r'\b' + re.escape(name) + r'\s*:\s*"?([^;"]+)"?\s*;', text)
    if not match:
        raise LibertyError(f"no attribute {name}")
    return match.group(1).strip()


NUMBER = r'[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?'


def numbers(text):
    return [float(value) for value in re.findall(NUMBER, text)]


def table(timing, kind):
    """Read a two-index lookup table (input slew by load) from a timing group."""
    body = group(timing, kind)
    parts = [re.search(pattern, body, re.S) for pattern in (
        r'index_1\s*\(\s*"([^"]*)"', r'index_2\s*\(\s*"([^"]*)"', r'values\s*\((.*?)\)\s*;')]
    if not all(parts):
        raise LibertyError(f"table {kind} lacks its indices or values")
    slews, loads = numbers(parts[0].group(1)), numbers(parts[1].group(1))
    values = [numbers(row) for row in re.findall(r'"([^"]*)"', parts[2].group(1))]
    if min(len(slews), len(loads)) < 2:
        raise LibertyError(f"table {kind} needs two points on each index")
    if len(values) != len(slews) or any(len(row) != len(loads) for row in values):
        raise LibertyError(f"table {kind} has {len(values)} rows for {len(slews)} slews")
    return slews, loads, values


def bracket(axis, x):
    """Index of the segment used for x, extrapolating linearly beyond either end."""
    for index in range(len(axis) - 2):
        if x < axis[index + 1]:
            return index
    return len(axis) - 2


def interpolate(lookup, slew, load):
    slews, loads, values = lookup
    i = bracket(slews, slew)
    j = bracket(loads, load)
    u = (slew - slews[i]) / (slews[i + 1] - slews[i])
    v = (load - loads[j]) / (loads[j + 1] - loads[j])
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


def chain_edge(delay, transition, load):
    """Delay and slew of a cell deep in a chain, where the input slew equals the output slew."""
    slew = transition[0][0]
    for _ in range(100):
        new_slew = interpolate(transition, slew, load)
        if abs(new_slew - slew) < 1e-7:
            break
        slew = new_slew
    else:
        raise LibertyError("chain slew did not converge")
    return interpolate(delay, slew, load), slew


def cell_timing(text):
    """Rise and fall delays (ns) of the delay cell in a chain of its own kind."""
    if attribute(text, "time_unit") != "1ns":
        raise LibertyError("time unit is not 1ns")
    if not re.search(r'capacitive_load_unit\s*\(\s*1(\.0*)?\s*,\s*"?pf"?\s*\)', text):
        raise LibertyError("capacitance unit is not 1 pF")
    cell = group(text, "cell", CELL)
    pin_a = group(cell, "pin", "A")
    timing = group(group(cell, "pin", "X"), "timing")
    if attribute(timing, "timing_sense") != "positive_unate":
        raise LibertyError("delay cell arc is not positive unate")

    result = {}
    for edge in ("rise", "fall"):
        load = float(attribute(pin_a, f"{edge}_capacitance")) + WIRE_PF
        delay, slew = chain_edge(table(timing, f"cell_{edge}"),
                                 table(timing, f"{edge}_transition"), load)
        result[edge] = {"delay": delay, "slew": slew, "load": load}
    return result


def verilog(timing, source):
    rise = timing["rise"]
    fall = timing["fall"]
    return f"""\
// Generated by rtl/delay_model.py from {source}. Do not edit.
// Rise {rise['delay']:.4f} ns at {rise['slew']:.4f} ns slew and {rise['load'] * 1000:.2f} fF,
// fall {fall['delay']:.4f} ns at {fall['slew']:.4f} ns slew and {fall['load'] * 1000:.2f} fF.
`timescale 1ns / 1ps

module {CELL} (A, X);
  input A;
  output X;

`ifdef VERILATOR
  // Only the first delay of a rise and fall pair survives in Verilator, and an if and else that
  // differ only in their delays are merged into one, so a single delay expression carries both
  // edges. A comment must not start with that tool's name, which would make it a pragma.
  /* verilator lint_off ZERODLY */
  reg state;
  assign X = state;
  always @(A) state <= #(A ? {rise['delay']:.3f} : {fall['delay']:.3f}) A;
  /* verilator lint_on ZERODLY */
`else
  assign #({rise['delay']:.3f}, {fall['delay']:.3f}) X = A;
`endif
endmodule
"""


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", required=True, help=", ".join(LIBERTY))
    parser.add_argument("--liberty", type=Path, help="Liberty file instead of the corner's own")
    parser.add_argument("--output", type=Path, required=True)
    args = parser.parse_args(argv)

    try:
        path = args.liberty or liberty_path(args.corner)
        if not path.is_file():
            raise LibertyError(f"{path} not found")
        timing = cell_timing(path.read_text())
    except LibertyError as error:
        sys.exit(f"delay_model: {error}")

    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(verilog(timing, path.name))
    rise, fall = timing["rise"]["delay"], timing["fall"]["delay"]
    print(f"{args.corner}: rise {rise:.4f} ns, fall {fall:.4f} ns")


if __name__ == "__main__":
    main()
