"""The chopped and unchopped input offsets of a mod_offset mismatch sweep, as a table for doc/records/."""

import argparse
import math
import re
import sys
from pathlib import Path

FIGURES = ("offset_chopped_uv", "offset_unchopped_uv")
LINE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
SAMPLE = re.compile(r"_sample_(\d+)$")


def sample_figures(text, source):
    """The offsets that one sample's run printed, each once and finite."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match and match.group(1) in FIGURES:
            if match.group(1) in found:
                raise ValueError(f"{source} prints {match.group(1)} twice")
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ValueError(f"{source} printed no {', '.join(missing)}")
    if not all(math.isfinite(value) for value in found.values()):
        raise ValueError(f"{source} printed an offset that is not finite")
    return found


def read_sweep(folder, expected=None):
    """Each sample's offsets, by sample number, from the run folders of `signoff sim ... mod_offset`,
    which must hold samples 1 to expected when expected is given."""
    samples = {}
    for run in sorted(Path(folder).glob("*_sample_*")):
        match = SAMPLE.search(run.name)
        if match:
            log = run / "command.log"
            if not log.is_file():
                raise ValueError(f"{run} has no command.log")
            samples[int(match.group(1))] = sample_figures(log.read_text(), log)
    if len(samples) < 2:
        raise ValueError(f"{folder} holds {len(samples)} mismatch samples, where a sweep needs two or more")
    if expected is not None and sorted(samples) != list(range(1, expected + 1)):
        raise ValueError(f"{folder} holds samples {sorted(samples)}, where the sweep ran 1 to {expected}")
    return dict(sorted(samples.items()))


def statistics(values):
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma


def table(samples, limit_uv):
    chopped = [figures["offset_chopped_uv"] for figures in samples.values()]
    mean, sigma = statistics(chopped)
    over = sum(abs(value) > limit_uv for value in chopped)
    lines = ["| Sample | Chopped (uV) | Unchopped (uV) |", "|---|---|---|"]
    lines += [f"| {number} | {figures['offset_chopped_uv']:.1f} | {figures['offset_unchopped_uv']:.1f} |"
              for number, figures in samples.items()]
    lines += ["", f"Chopped over {len(chopped)} samples: mean {mean:.1f} uV, sigma {sigma:.1f} uV, "
              f"{over} of {len(chopped)} above {limit_uv:g} uV in magnitude."]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="the spec/mod_offset folder of the sweep's run")
    parser.add_argument("--output", type=Path, required=True)
    parser.add_argument("--limit-uv", type=float, default=50.0)
    parser.add_argument("--samples", type=int, help="the number of samples that the sweep ran")
    args = parser.parse_args()
    try:
        text = table(read_sweep(args.folder, args.samples), args.limit_uv)
    except ValueError as error:
        print(f"offset_record: {error}", file=sys.stderr)
        sys.exit(1)
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(text)


if __name__ == "__main__":
    main()
