"""Datasheet curves from a signoff run of signoff/tarmon.toml and the model's population.

Writes doc/trimmed_threshold.png, doc/thresholds.png, doc/population.png and doc/flag_delay.png.
"""

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from tarmon import design, model, trim  # noqa: E402
from tarmon.population import transistor_errors  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
MARKERS = {1.8: "s", 1.62: "o", 1.98: "^"}
LIMIT_MV = 1e3 * design.TRIMMED_TOLERANCE_V
PHASE_STEP_NS = 25
FALL_START_NS = 600
FIRST_RISE_NS = 50
VRAIL = {"tt": 3.3, "ss_cold": 3.15, "ff_hot": 3.6}


def plot_trimmed(run, population, out, label):
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    offsets = {"tt": 0, "ss_cold": -4, "ff_hot": 4}
    counts = []
    for corner in CORNERS:
        samples = transistor_errors(run, corner)
        if not len(samples):
            raise SystemExit(f"no trim samples at {corner} in {run}")
        counts.append(len(samples))
        for values in samples:
            for (vdd, temp), value in zip(trim.POINTS, values):
                axes.plot(temp + offsets[corner], value, MARKERS[vdd], color=COLOURS[corner], alpha=0.6, markersize=4)

    # the nominal part in the model, with its own trim code
    for corner in CORNERS:
        path = population / f"model/spec/model/{corner}/model_parameters.json"
        if not path.exists():
            continue
        corner_model = model.Model(model.Parameters.load(path))
        code = corner_model.likely_code()
        for vdd in (1.62, 1.98):
            temps = [-40, 125]
            errors = [1e3 * (corner_model.threshold(code, vdd, t) - design.TARGET_V) for t in temps]
            axes.plot(temps, errors, "--", color=COLOURS[corner], linewidth=0.8)

    for corner in CORNERS:
        axes.plot([], [], "s", color=COLOURS[corner], label=corner)
    for vdd, marker in MARKERS.items():
        axes.plot([], [], marker, color="grey", label=f"{vdd:.2f} V")
    axes.plot([], [], "--", color="grey", label="model, nominal part")
    axes.axhline(LIMIT_MV, color="black", linewidth=0.8)
    axes.axhline(-LIMIT_MV, color="black", linewidth=0.8)
    axes.set_xlabel("temperature (°C)")
    axes.set_ylabel("trimmed threshold error at the rail (mV)")
    axes.set_title(f"Trimmed falling threshold, {min(counts)} samples a corner, extracted core\n{label}", fontsize=9)
    axes.set_ylim(-16, 16)
    axes.legend(fontsize=7, ncol=3, loc="lower center")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "trimmed_threshold.png")
    plt.close(figure)


def point_levels(text, kind):
    """Levels that the trim search prints at each point, kind threshold or release."""
    found = re.findall(rf"^point (\S+) V (\S+) C: {kind} (\S+) V", text, re.MULTILINE)
    return {(float(vdd), int(temp)): float(level) for vdd, temp, level in found}


def plot_thresholds(run, out, label):
    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(6.4, 6.0), dpi=100)
    offsets = {"tt": 0, "ss_cold": -6, "ff_hot": 6}
    shifts = {1.62: -2, 1.8: 0, 1.98: 2}
    nominal = {"threshold": design.TARGET_V, "release": design.TARGET_V + design.HYSTERESIS_V}
    for corner in CORNERS:
        text = (run / f"spec/model/{corner}/command.log").read_text()
        for panel, kind in zip(axes, ("threshold", "release")):
            levels = point_levels(text, kind)
            if set(levels) != set(trim.POINTS):
                raise SystemExit(f"the model run at {corner} lacks a {kind} at some point")
            for vdd in (1.62, 1.98):
                temps = [-40, 27, 125]
                values = [1e3 * (levels[(1.8, t)] if t == 27 else levels[(vdd, t)]) - 1e3 * nominal[kind] for t in temps]
                panel.plot(np.array(temps) + offsets[corner], values, "-", color=COLOURS[corner], linewidth=0.8)
            for (vdd, temp), level in levels.items():
                panel.plot(temp + offsets[corner] + shifts[vdd], 1e3 * (level - nominal[kind]), MARKERS[vdd],
                           color=COLOURS[corner], markersize=5)

        # each trim sample at the trim point, beside the nominal part
        for log in sorted(run.glob(f"spec/trim/{corner}_sample_*/command.log")):
            sample = log.read_text()
            for panel, kind in zip(axes, ("threshold", "release")):
                level = point_levels(sample, kind).get((1.8, 27))
                if level is None:
                    raise SystemExit(f"{log} holds no {kind} at the trim point")
                panel.plot(27 + offsets[corner] + 12, 1e3 * (level - nominal[kind]), "x", color=COLOURS[corner],
                           markersize=4, alpha=0.7)

    for corner in CORNERS:
        axes[0].plot([], [], "s", color=COLOURS[corner], label=corner)
    for vdd, marker in MARKERS.items():
        axes[0].plot([], [], marker, color="grey", label=f"{vdd:.2f} V, nominal part")
    axes[0].plot([], [], "x", color="grey", label="trim samples at 27 C")
    axes[0].set_ylabel("falling threshold - 3.000 V (mV)")
    axes[1].set_ylabel("rising threshold - 3.050 V (mV)")
    axes[1].set_xlabel("temperature (°C)")
    for panel in axes:
        panel.set_ylim(-6, 6)
        panel.axhline(0, color="black", linewidth=0.6)
        panel.grid(alpha=0.3)
    axes[0].legend(fontsize=7, ncol=3, loc="lower center")
    axes[0].set_title(f"Thresholds after trim, extracted core\n{label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "thresholds.png")
    plt.close(figure)


def plot_population(population, out, label):
    columns = None
    errors = {corner: [] for corner in CORNERS}
    with open(population / "population.csv") as handle:
        reader = csv.reader(handle)
        header = next(reader)
        columns = [i for i, name in enumerate(header) if name.startswith("error_mv")]
        for row in reader:
            errors[row[0]].extend(float(row[i]) for i in columns)

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    bins = np.arange(-6, 6.01, 0.25)
    for corner in CORNERS:
        if errors[corner]:
            axes.hist(errors[corner], bins=bins, density=True, histtype="step", color=COLOURS[corner],
                      label=f"model {corner}, {len(errors[corner]) // len(columns)} parts")

    measured = transistor_errors(population / "trim", "tt")
    if len(measured):
        axes.hist(measured.ravel(), bins=bins, density=True, color="tab:blue", alpha=0.3,
                  label=f"transistors tt, {len(measured)} samples")
    axes.set_xlabel("trimmed threshold error at the rail, five supply and temperature points (mV)")
    axes.set_ylabel("density (1/mV)")
    axes.set_title(f"Trimmed population\n{label}", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "population.png")
    plt.close(figure)


def plot_delay(run, out, label):
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for corner in CORNERS:
        text = (run / f"spec/falling/{corner}/post.log").read_text()
        delays = [float(v) for v in re.findall(r"^phase_delay_ns = (\S+)$", text, re.MULTILINE)]
        if not delays:
            raise SystemExit(f"no phase_delay_ns in the falling run at {corner}")
        # the falling bench starts its 1 V/us fall from the corner's healthy rail
        crossing = FALL_START_NS + 1e3 * (VRAIL[corner] - design.TARGET_V)
        phases = [round(crossing + PHASE_STEP_NS * k - FIRST_RISE_NS) % 100 for k in range(len(delays))]
        order = np.argsort(phases)
        axes.plot(np.array(phases)[order], np.array(delays)[order], "o-", color=COLOURS[corner], label=corner)
    axes.axhline(400, color="black", linewidth=0.8)
    axes.set_xlim(0, 100)
    axes.set_xlabel("crossing of 3.000 V after a rising clock edge (ns)")
    axes.set_ylabel("flag delay after the static trip (ns)")
    axes.set_ylim(0, 420)
    axes.set_title(f"Flag delay at a 1 V/µs fall against clock phase, extracted core\n{label}", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "flag_delay.png")
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=Path("build/signoff/tarmon"))
    parser.add_argument("--run-label", default="signoff run")
    parser.add_argument("--population", type=Path, default=Path("build/population"))
    parser.add_argument("--population-label", default="make population")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    args = parser.parse_args()

    plot_trimmed(args.run, args.population, args.out, args.run_label)
    plot_thresholds(args.run, args.out, args.run_label)
    plot_population(args.population, args.out, args.population_label)
    plot_delay(args.run, args.out, args.run_label)
    return 0


if __name__ == "__main__":
    sys.exit(main())
