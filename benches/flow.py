"""flow: the routed phase generator, its delay chain, slack and slots from OpenSTA at the slow and fast corners."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from .transient import BenchError, main as bench_main

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "phasegen.sv"
SDC = ROOT / "flow" / "constraint.sdc"
WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / "sky130hd" / "phasegen" / "base"
ODB = RESULTS / "6_final.odb"
SPEF = RESULTS / "6_final.spef"
ROUTE_LOG = WORK / "logs" / "sky130hd" / "phasegen" / "base" / "5_2_route.log"
ROUTE_REPORT = WORK / "reports" / "sky130hd" / "phasegen" / "base" / "5_route_drc.rpt"
CELL = "sky130_fd_sc_hd__dlygate4sd3_1"

# the same Liberty files as flow/config.mk
LIBERTY = {
    "slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}

# chain taps of rtl/phasegen.sv, 0 being the register q
TAPS = (0, 4, 8, 18, 28, 48, 52, 56)

# R1 runs from tap 8 to tap 48 on the rise of q, and tap 28 clocks the chop register
RESET_START, CHOP_RELEASE, RESET_END = 8, 28, 48

# slot name and its (start, end) tap pairs
SLOTS = {
    "reset_slot": [(8, 48)],
    "nonoverlap_before_reset": [(0, 8)],
    "nonoverlap_after_reset": [(48, 52)],
    "bottom_plate_delay": [(0, 4), (52, 56)],
    "strobe_delay": [(8, 18)],
}

# One corner a run. Taps are read at their early arrival, so a slot is the segment between two
# taps with the early derate and the shared path from the clock cancels.
TIMING = r"""\
read_liberty {liberty}
read_db {odb}
set ::clock_tree_built 1
read_sdc {sdc}
read_spef {spef}

# worst slack
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# chain stages left in the routed design (odb keeps the escapes of the netlist's names)
set stages {{}}
foreach instance [[ord::get_db_block] getInsts] {{
  if {{[[$instance getMaster] getName] eq "{cell}"
       && [regexp {{^delay\\?\[([0-9]+)\\?\]\.stage$}} [$instance getName] -> index]}} {{
    lappend stages $index
  }}
}}
puts "stages = [llength [lsort -unique $stages]]"

# registers q and chop, each through any buffers after it
proc net_driver {{net}} {{
  foreach other [get_pins -of_objects $net] {{
    if {{[get_property $other direction] eq "output"}} {{
      return $other
    }}
  }}
  error "no driver on [get_full_name $net]"
}}
proc register_output {{pin}} {{
  while {{[get_property [get_lib_cells -of_objects [get_cells -of_objects $pin]] is_buffer]}} {{
    set input [get_pins -of_objects [get_cells -of_objects $pin] -filter "direction == input"]
    set pin [net_driver [get_nets -of_objects $input]]
  }}
  set clock_pin [get_pins -of_objects [get_cells -of_objects $pin] -filter "name == CLK"]
  if {{[llength $clock_pin] != 1}} {{
    error "[get_full_name $pin] is not the output of a register"
  }}
  return $pin
}}
set q [register_output [net_driver [get_nets -of_objects [get_pins {{delay\[0\].stage/A}}]]]]
set clock_pin [get_pins -of_objects [get_cells -of_objects $q] -filter "name == CLK"]
puts "register = [get_full_name $q]"
puts "tap clock rise = [get_property $clock_pin arrival_min_rise]"
set chop [register_output [net_driver [get_nets chop]]]
puts "chop register = [get_full_name $chop]"

# The pin's own arrival property also holds an unclocked arrival from the chain, so the chop
# edge is read from the early paths that chop_clock launches through it.
foreach edge {{rise fall}} {{
  set arrivals {{}}
  foreach path_end [find_timing_paths -path_delay min -${{edge}}_through $chop -group_path_count 1] {{
    if {{[get_name [get_property $path_end startpoint_clock]] ne "chop_clock"}} {{
      continue
    }}
    foreach point [get_property $path_end points] {{
      if {{[get_full_name [get_property $point pin]] eq [get_full_name $chop]}} {{
        lappend arrivals [get_property $point arrival]
      }}
    }}
  }}
  if {{[llength $arrivals] > 0}} {{
    puts "chop $edge = [tcl::mathfunc::min {{*}}$arrivals]"
  }}
}}

foreach tap {{{taps}}} {{
  if {{$tap == 0}} {{
    set pin $q
  }} else {{
    set pin [get_pins "delay\\\[[expr {{$tap - 1}}]\\\].stage/X"]
  }}
  foreach edge {{rise fall}} {{
    puts "tap $tap $edge = [get_property $pin arrival_min_$edge]"
  }}
}}
"""

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{what} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{what} is {text}")
    return value


def parse_timing(text):
    """Slack, stage count and tap arrivals (ns) from the timing script's log."""
    found = {"taps": {}}
    for line in text.splitlines():
        line = line.strip()
        if match := re.fullmatch(r"worst slack (max|min) (\S+)", line):
            key = "setup" if match.group(1) == "max" else "hold"
            if key in found:
                raise BenchError(f"two {key} slacks in the timing log")
            found[key] = number(match.group(2), f"{key} slack")
        elif match := re.fullmatch(r"stages = (\d+)", line):
            found["stages"] = int(match.group(1))
        elif match := re.fullmatch(r"tap (\d+) (rise|fall) = (\S+)", line):
            found["taps"][int(match.group(1)), match.group(2)] = number(match.group(3), line)
        elif match := re.fullmatch(r"chop (rise|fall) = (\S+)", line):
            edges = found.setdefault("chop", {})
            if match.group(1) in edges:
                raise BenchError(f"two chop {match.group(1)} arrivals in the timing log")
            edges[match.group(1)] = number(match.group(2), line)
    missing = [key for key in ("setup", "hold", "stages") if key not in found]
    missing += [f"chop {edge}" for edge in ("rise", "fall") if edge not in found.get("chop", {})]
    missing += [f"tap {tap} {edge}" for tap in TAPS for edge in ("rise", "fall")
                if (tap, edge) not in found["taps"]]
    if missing:
        raise BenchError(f"the timing log lacks {', '.join(missing)}")
    return found


def slots(taps):
    """Shortest length (ns) of each slot over both edges."""
    return {name: min(taps[end, edge] - taps[start, edge]
                      for start, end in pairs for edge in ("rise", "fall"))
            for name, pairs in SLOTS.items()}


def chop_margins(taps, chop):
    """Time (ns) from the start of R1 to the earlier chop edge, and from the later one to its end.

    R1 is the reset slot on the rise of q, so its ends are the rising taps. A chop edge that comes
    before its own release tap means that STA did not propagate the chain into the chop clock.
    """
    if min(chop.values()) <= taps[CHOP_RELEASE, "rise"]:
        raise BenchError(f"chop switches at {min(chop.values()):.4f} ns, before tap {CHOP_RELEASE} "
                         f"rises at {taps[CHOP_RELEASE, 'rise']:.4f} ns")
    return {
        "chop_after_reset_start": min(chop.values()) - taps[RESET_START, "rise"],
        "chop_before_reset_end": taps[RESET_END, "rise"] - max(chop.values()),
    }


def route_violations(log_text, report_text):
    """Violations left by the detailed router, from its last count and its report."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", log_text)
    if not counts:
        raise BenchError(f"{ROUTE_LOG.name} has no final violation count")
    listed = len(re.findall(r"^\s*violation type:", report_text, re.M))
    return max(int(counts[-1]), listed)


def rtl_stages(folder):
    """Delay cells of the RTL, counted by elaborating its generate loop."""
    stub = folder / "delay_cell_stub.v"
    stub.write_text(f"(* blackbox *) module {CELL} (input A, output X); endmodule\n")
    count = folder / "rtl_count.txt"
    script = (f"read_slang {RTL} {stub} --top phasegen; hierarchy -top phasegen; "
              f"tee -q -o {count} select -count t:{CELL}")
    done = subprocess.run([tool("yosys"), "-q", "-p", script], cwd=folder, capture_output=True, text=True)
    (folder / "rtl_count.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not count.is_file():
        raise BenchError(f"yosys could not elaborate {RTL.name}: {done.stderr.strip()}")
    match = re.fullmatch(r"(\d+) objects\.", count.read_text().strip())
    if not match:
        raise BenchError(f"unparsed yosys count {count.read_text()!r}")
    return int(match.group(1))


def time_corner(folder, corner):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    liberty = Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / LIBERTY[corner]
    if not liberty.is_file():
        raise BenchError(f"{liberty} not found")
    script = folder / f"timing_{corner}.tcl"
    script.write_text(TIMING.format(liberty=liberty, odb=ODB, sdc=SDC, spef=SPEF, cell=CELL,
                                    taps=" ".join(map(str, TAPS))))
    done = subprocess.run([tool("openroad"), "-exit", "-no_init", "-threads", "1", str(script)],
                          cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"timing_{corner}.log").write_text(log)
    if done.returncode != 0 or re.search(r"^(Error|\[ERROR)", log, re.M):
        raise BenchError(f"openroad failed on the {corner} corner, see timing_{corner}.log")
    return parse_timing(log)


def run():
    if not os.environ.get("SIGNOFF_DIR"):
        raise BenchError("SIGNOFF_DIR is not set; run this bench through signoff")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    for path in (ODB, SPEF, ROUTE_LOG):
        if not path.is_file():
            raise BenchError(f"{path} does not exist; run make flow")
    if not ROUTE_REPORT.is_file():
        raise BenchError(f"{ROUTE_REPORT} does not exist; the detailed router wrote no report")

    figures = {"route_violations": route_violations(ROUTE_LOG.read_text(), ROUTE_REPORT.read_text())}
    timing = {corner: time_corner(folder, corner) for corner in LIBERTY}
    for kind in ("setup", "hold"):
        for corner in LIBERTY:
            figures[f"{kind}_slack_{corner}_ns"] = timing[corner][kind]
        figures[f"{kind}_slack_ns"] = min(timing[corner][kind] for corner in LIBERTY)

    stages = {timing[corner]["stages"] for corner in LIBERTY}
    if len(stages) != 1:
        raise BenchError(f"the corners count different chains: {sorted(stages)}")
    figures["delay_cells_routed"] = stages.pop()
    figures["delay_cells_rtl"] = rtl_stages(folder)
    figures["delay_cells_missing"] = figures["delay_cells_rtl"] - figures["delay_cells_routed"]

    lengths = {}
    for corner in LIBERTY:
        taps = timing[corner]["taps"]
        lengths[corner] = slots(taps) | chop_margins(taps, timing[corner]["chop"])
    for name in lengths["slow"]:
        for corner in LIBERTY:
            figures[f"{name}_{corner}_ns"] = lengths[corner][name]
        figures[f"{name}_ns"] = min(lengths[corner][name] for corner in LIBERTY)

    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    bench_main("flow", run)
