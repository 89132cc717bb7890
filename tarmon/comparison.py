"""Table of the comparator against the conventional Strong Arm, from the runs of make comparison."""

import re
import sys
from pathlib import Path

import numpy as np

CORNERS = ["tt", "ss_cold", "ff_hot"]
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class MissingRun(RuntimeError):
    pass


def figures(path):
    if not path.is_file():
        raise MissingRun(f"{path}: no such file")
    found = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def figure(path, name):
    values = figures(path)
    if name not in values:
        raise MissingRun(f"{path}: no {name}")
    return values[name]


def offsets(folder, bench, corner):
    runs = sorted((folder / bench / "spec" / bench).glob(f"{corner}_sample_*/command.log"))
    if not runs:
        raise MissingRun(f"{folder / bench}: no samples at {corner}")
    return np.array([figure(path, "offset_mv") for path in runs])


def nominal(folder, bench, corner, name, log="command.log"):
    return figure(folder / bench / "spec" / bench / corner / log, name)


def ratio_row(label, unit, comparator, plain):
    ratio = comparator / plain
    return f"| {label} | {comparator:.3f} {unit} | {plain:.3f} {unit} | {ratio:.2f} | {100 * (1 - ratio):.1f} % |"


def table(folder):
    lines = ["| Figure | Comparator | Conventional | Ratio | Improvement |", "|---|---|---|---|---|"]
    for corner in CORNERS:
        comparator = offsets(folder, "offset", corner)
        plain = offsets(folder, "offset_plain", corner)
        lines.append(ratio_row(f"offset sigma, {len(comparator)} and {len(plain)} samples, {corner}", "mV",
                               comparator.std(ddof=1), plain.std(ddof=1)))
    for corner in CORNERS:
        comparator = nominal(folder, "noise_decision", corner, "input_noise_estimate_mv")
        plain = nominal(folder, "noise_decision_plain", corner, "input_noise_estimate_mv")
        lines.append(ratio_row(f"noise at the decision, transient estimate, {corner}", "mV", comparator, plain))
    for corner in CORNERS:
        comparator = nominal(folder, "comparator_step", corner, "delay_ns_p1mv", "run.log")
        plain = nominal(folder, "plain_step", corner, "delay_ns_p1mv", "run.log")
        lines.append(ratio_row(f"decision delay at 1 mV, {corner}", "ns", comparator, plain))
    for corner in CORNERS:
        comparator = nominal(folder, "comparator_step", corner, "comparator_ua", "run.log")
        plain = nominal(folder, "plain_step", corner, "comparator_ua", "run.log")
        lines.append(ratio_row(f"comparator current at 10 MHz, {corner}", "uA", comparator, plain))
    lines += ["", "| Corner | Offset mean, comparator | Offset mean, conventional | Noise estimate standard error "
              "(comparator, conventional) | .noise estimate, comparator |", "|---|---|---|---|---|"]
    for corner in CORNERS:
        comparator = offsets(folder, "offset", corner)
        plain = offsets(folder, "offset_plain", corner)
        errors = [nominal(folder, bench, corner, "input_noise_estimate_se_mv")
                  for bench in ("noise_decision", "noise_decision_plain")]
        preamplifier = nominal(folder, "noise", corner, "input_noise_mv", "run.log")
        lines.append(f"| {corner} | {comparator.mean():+.3f} mV | {plain.mean():+.3f} mV | "
                     f"{errors[0]:.3f}, {errors[1]:.3f} mV | {preamplifier:.3f} mV |")
    return "\n".join(lines)


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/comparison")
    try:
        print(table(folder))
    except MissingRun as error:
        print(f"comparison: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
