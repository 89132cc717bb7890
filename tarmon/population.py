"""Trimmed population from the model at each corner, beside a transistor trim where one was run."""

import argparse
import csv
import re
import sys
from pathlib import Path

import numpy as np

from tarmon import model, trim

ROW_OFFSET = "offset_sigma_extracted"


def offset_sigmas(path):
    """Offset sigma of each corner, in volts, from a values.csv of the core's offset row."""
    sigmas = {}
    with open(path) as handle:
        for row in csv.DictReader(handle):
            if row["row"] == ROW_OFFSET and "sigma of" in row["where"]:
                sigmas[row["where"].split(",")[0]] = 1e-3 * float(row["value"])
    if not sigmas:
        raise model.ParameterError(f"no {ROW_OFFSET} row in {path}")
    return sigmas


def transistor_errors(run, corner):
    """Trimmed errors of every sample at a corner, in mV, in the trim bench's point order.

    They are read from each sample's own output, because values.csv lists a value
    that repeats within a sample only once.
    """
    samples = []
    for log in sorted(Path(run).glob(f"spec/trim/{corner}_sample_*/command.log")):
        values = [float(v) for v in re.findall(r"^error_mv = (\S+)$", log.read_text(), re.MULTILINE)]
        if len(values) != len(trim.POINTS):
            raise model.ParameterError(f"{log} holds {len(values)} points, not {len(trim.POINTS)}")
        samples.append(values)
    return np.array(samples)


def summary(values):
    return f"{np.mean(values):+7.2f} {np.std(values):6.2f} {np.min(values):+7.2f} {np.max(values):+7.2f}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parameters", required=True, nargs="+", help="model_parameters.json of each corner")
    parser.add_argument("--offsets", required=True, help="values.csv of the core's offset run with samples")
    parser.add_argument("--trim", help="folder of a transistor trim run with samples (signoff sim --out)")
    parser.add_argument("--parts", type=int, default=10000)
    parser.add_argument("--seed", type=int, default=20261225)
    parser.add_argument("--csv", help="write every part's code and errors here")
    args = parser.parse_args(argv)
    if args.parts < 10000:
        parser.error("a population needs at least 10000 parts")

    sigmas = offset_sigmas(args.offsets)
    rows = []
    print(f"model population, {args.parts} parts a corner, seed {args.seed}; "
          "trimmed error and hysteresis in mV: mean sigma min max")
    for path in args.parameters:
        parameters = model.Parameters.load(path)
        if parameters.corner not in sigmas:
            raise model.ParameterError(f"no offset sigma for {parameters.corner} in {args.offsets}")
        data = parameters.to_dict()
        data["offset_sigma_v"] = sigmas[parameters.corner]
        corner_model = model.Model(model.Parameters.from_dict(data))
        codes, offsets = model.trimmed_parts(corner_model, args.parts, args.seed)
        errors = model.trimmed_errors(corner_model, codes, offsets, trim.POINTS)
        spans = model.hysteresis(corner_model, codes, offsets, trim.POINTS)

        print(f"{parameters.corner}: offset sigma {1e3 * sigmas[parameters.corner]:.2f} mV, "
              f"input noise {1e3 * corner_model.input_noise():.3f} mV, codes {codes.min()} to {codes.max()}")
        for point in trim.POINTS:
            values = 1e3 * errors[point]
            print(f"  model   {point[0]:.2f} V {point[1]:4d} C  {summary(values)}")
        if args.trim:
            measured = transistor_errors(args.trim, parameters.corner)
            if len(measured):
                for index, point in enumerate(trim.POINTS):
                    print(f"  trim {len(measured):2d} {point[0]:.2f} V {point[1]:4d} C  {summary(measured[:, index])}")
        every = 1e3 * np.concatenate([errors[p] for p in trim.POINTS])
        print(f"  model, every point: {summary(every)}, worst {model.worst(every):+.2f}")
        for point in trim.POINTS:
            print(f"  hysteresis {point[0]:.2f} V {point[1]:4d} C  {summary(1e3 * spans[point])}")
        for part in range(args.parts):
            rows.append([parameters.corner, part, int(codes[part])]
                        + [f"{1e3 * errors[p][part]:.4f}" for p in trim.POINTS]
                        + [f"{1e3 * spans[p][part]:.4f}" for p in trim.POINTS])

    if args.csv:
        with open(args.csv, "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["corner", "part", "code"] + [f"error_mv_{v:.2f}V_{t}C" for v, t in trim.POINTS]
                            + [f"hysteresis_mv_{v:.2f}V_{t}C" for v, t in trim.POINTS])
            writer.writerows(rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
