"""logic: the phase generator's self-checking bench and reset test in Icarus, with typical delay-cell delays."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from .transient import BenchError, main as bench_main

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "phasegen.sv"
CELL = "sky130_fd_sc_hd__dlygate4sd3_1"

# figure, testbench and its top module
BENCHES = [
    ("failures", ROOT / "benches" / "phasegen_tb.sv", "phasegen_tb"),
    ("unknown_outputs", ROOT / "benches" / "phasegen_reset_tb.sv", "phasegen_reset_tb"),
]

# vvp's own note when a testbench opens its dump file
VCD_NOTE = re.compile(r"VCD info: dumpfile .* opened for output\.")


def read_figure(text, name, ignore=()):
    """The one value that a testbench prints as 'name = N'. Any other line is an error."""
    values = []
    for line in text.splitlines():
        line = line.strip()
        if not line or any(pattern.fullmatch(line) for pattern in ignore):
            continue
        match = re.fullmatch(re.escape(name) + r" = (\d+)", line)
        if not match:
            raise BenchError(f"unparsed line from the {name} bench: {line!r}")
        values.append(int(match.group(1)))
    if len(values) != 1:
        raise BenchError(f"the bench printed {len(values)} values of {name}, not one")
    return values[0]


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def delay_model(folder, corner="tt"):
    """The delay cell's model at one corner, written into the run folder."""
    path = folder / f"{CELL}.v"
    done = subprocess.run([sys.executable, str(ROOT / "rtl" / "delay_model.py"), "--corner", corner,
                           "--output", str(path)], capture_output=True, text=True)
    if done.returncode != 0 or not path.is_file():
        raise BenchError(f"delay_model failed: {(done.stderr or done.stdout).strip()}")
    return path


def simulate(folder, testbench, top, model, plusargs=(), rtl=RTL):
    """Compile one testbench with the RTL and the cell model, run it, and return what it printed."""
    image = folder / f"{top}.vvp"
    image.unlink(missing_ok=True)
    compiled = subprocess.run([tool("iverilog"), "-g2012", "-o", str(image), "-s", top,
                               str(testbench), str(rtl), str(model)],
                              cwd=folder, capture_output=True, text=True)
    (folder / f"{top}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog failed on {testbench.name}: {compiled.stderr.strip()}")

    done = subprocess.run([tool("vvp"), "-n", str(image), *plusargs], cwd=folder,
                          capture_output=True, text=True)
    (folder / f"{top}.log").write_text(done.stdout + done.stderr)
    if done.stderr:
        print(done.stderr, end="", file=sys.stderr)
    if done.returncode != 0:
        raise BenchError(f"vvp exited with {done.returncode} on {top}")
    return done.stdout


def run():
    if not os.environ.get("SIGNOFF_DIR"):
        raise BenchError("SIGNOFF_DIR is not set; run this bench through signoff")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    model = delay_model(folder)
    figures = {name: read_figure(simulate(folder, testbench, top, model), name)
               for name, testbench, top in BENCHES}
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    bench_main("logic", run)
