"""Input-referred noise of a comparator cell at its decision, a transient estimate with seeded noise sources."""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tarmon import design, offset
from tarmon.ngspice import Ngspice, SimulationError
from tarmon.offset import SETUP
from tarmon.waveform import MeasurementError, crossings

COMPARATOR = "xcore.xcomparator"
WHITE_HZ = 1e9
SLOW_STEP = 1e-9
FAST_STEP = 20e-12
PRECHARGE_BIAS = 45e-9
FAST_START = 50e-9
PROFILE_STEP = 20e-12
STOP = 53e-9
GAIN_INPUT = 0.05e-3
READ_GAIN = 100
CHECK_GAINS = (30, 300)
THERMAL_PARTS = ("id", "rd", "rs", "rg", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "igs", "igd", "igb")


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    line: str

    @property
    def mos(self):
        return "fet" in self.model

    @property
    def polarity(self):
        # the model reports vds, vgs and vbs multiplied by the device type
        return -1 if "pfet" in self.model else 1

    @property
    def terminals(self):
        return (self.nodes[0], self.nodes[2]) if self.mos else (self.nodes[0], self.nodes[1])

    @property
    def inner(self):
        return f"@m.{COMPARATOR}.{self.name}.m{self.model}"

    @property
    def replica(self):
        return f"xreplica_{self.name}"


def joined(lines):
    out = []
    for line in lines:
        if line.startswith("+") and out:
            out[-1] += " " + line[1:]
        else:
            out.append(line)
    return out


def opens(words, cell):
    return len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower()


def noisy_devices(lines, cell):
    """Transistors and poly resistors of the cell's subcircuit."""
    found = []
    inside = False
    for line in lines:
        words = line.split()
        if not words:
            continue
        if opens(words, cell):
            inside = True
        elif inside and words[0].lower().startswith(".ends"):
            return found
        elif inside and words[0][0] in "xX":
            model = next((word for word in words[1:] if word.lower().startswith("sky130_fd_pr__")), None)
            if model and ("fet" in model.lower() or "res_" in model.lower()):
                found.append(Device(words[0].lower(), words[1:words.index(model)], model.lower(), line))
    raise SimulationError(f"no subcircuit {cell} in the netlist")


def with_sources(lines, cell, devices, profiles):
    """The netlist with a noise current across each device of the cell.

    The slow source covers the precharge and the fast one starts just before the clock edge,
    so that a run spends few time points in the precharge.
    """
    out = []
    inside = False
    for line in lines:
        words = line.split()
        if opens(words, cell):
            inside = True
        if inside and words and words[0].lower().startswith(".ends"):
            for device in devices:
                first, second = device.terminals
                name = device.name
                slow, fast = profiles[name]
                out += [
                    f"vnoise_slow_scale_{name} noise_slow_scale_{name} 0 pwl({slow})",
                    f"vnoise_slow_{name} noise_slow_{name} 0 dc 0 trrandom(2 {SLOW_STEP:.6g} 0 1 0)",
                    f"vnoise_fast_scale_{name} noise_fast_scale_{name} 0 pwl({fast})",
                    f"vnoise_fast_{name} noise_fast_{name} 0 dc 0 trrandom(2 {FAST_STEP:.6g} {FAST_START:.6g} 1 0)",
                    f"bnoise_{name} {first} {second} i=v(noise_slow_scale_{name})*v(noise_slow_{name})"
                    f"+v(noise_fast_scale_{name})*v(noise_fast_{name})",
                ]
            inside = False
        out.append(line)
    return out


def replica_lines(devices):
    """Each device again on its own, its terminals held by sources and its first terminal's current summed into one output."""
    lines = ["vreplica_input replica_input 0 dc 0 ac 1", "rreplica_input replica_input 0 1k noisy=0",
             "rreplica_output replica_output 0 1 noisy=0"]
    for device in devices:
        nodes = [f"{device.replica}_{index}" for index in range(len(device.nodes))]
        lines += [f"v{device.replica}_{index} {node} 0 dc 0" for index, node in enumerate(nodes)]
        rest = device.line.split(maxsplit=len(device.nodes) + 1)[-1]
        lines += [
            f"{device.replica} {device.replica}_meter {' '.join(nodes[1:])} {rest}",
            f"v{device.replica}_meter {nodes[0]} {device.replica}_meter dc 0",
            f"f{device.replica} 0 replica_output v{device.replica}_meter 1",
        ]
    return lines


def transient(ng, vectors, step):
    ng.command("delete all")
    # one save a vector, because a long command line loses its tail without a word
    ng.command("save time")
    for name in vectors:
        ng.command(f"save {name}")
    ng.command(f"tran {step:.6g} {STOP:.6g}")
    time = ng.vector("time")
    if time[-1] < 0.999 * STOP:
        raise SimulationError(f"transient stopped at {time[-1]:.4g} s of {STOP} s")
    data = {name: ng.vector(name) for name in vectors}
    ng.command("destroy all")
    short = [name for name, values in data.items() if len(values) != len(time)]
    if short:
        raise SimulationError(f"vectors not saved through the transient: {', '.join(short[:3])}")
    return time, data


def white_levels(ng, devices, time, bias, grid):
    """White drain noise density of each device at its bias on the noiseless trajectory, from the kit's .noise."""
    levels = {device.name: [] for device in devices}
    ng.command("delete all")
    for moment in grid:
        for device in devices:
            if not device.mos:
                continue
            vds, vgs, vbs = (device.polarity * np.interp(moment, time, bias[f"{device.inner}[{name}]"])
                             for name in ("vds", "vgs", "vbs"))
            for index, value in ((0, vds), (1, vgs), (2, 0.0), (3, vbs)):
                ng.command(f"alter v{device.replica}_{index} dc={value:.6g}")
        ng.command(f"noise v(replica_output) vreplica_input lin 1 {WHITE_HZ:.6g} {WHITE_HZ:.6g} 1")
        names = ng.vector_names()
        for device in devices:
            thermal = 0.0
            for name in names:
                if f".{device.replica}." in name:
                    part = name.rsplit(".", 1)[-1]
                    if part in THERMAL_PARTS or part.endswith("_thermal"):
                        thermal += ng.vector(name)[0] ** 2
            if thermal <= 0:
                raise MeasurementError(f"no thermal noise found for {device.name}")
            levels[device.name].append(thermal)
        ng.command("destroy all")
    return {name: np.array(values) for name, values in levels.items()}


def pwl(points):
    return " ".join(f"{moment:.6g} {value:.6g}" for moment, value in points)


def profiles(levels, grid):
    """Amplitudes of the slow and fast sources: held noise of interval T has a low-frequency density 2 sigma^2 T."""
    shapes = {}
    for name, density in levels.items():
        slow = np.sqrt(density[0] / (2 * SLOW_STEP))
        fast = np.sqrt(density[1:] / (2 * FAST_STEP))
        # no noise current in the operating point, which would leave a random offset behind
        shapes[name] = (
            pwl([(0, 0), (1e-12, slow), (FAST_START, slow), (FAST_START + 1e-12, 0)]),
            pwl([(0, 0), (FAST_START, 0)] + list(zip(grid[1:] + 1e-12, fast))),
        )
    return shapes


def header(variable):
    path = os.environ.get(variable)
    if not path or not os.path.isfile(path):
        raise SimulationError(f"{variable} does not name a file")
    return Path(path).read_text().splitlines()


def comparator_cell(core):
    for line in (offset.ROOT / "spice" / f"{core}.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == "xcomparator":
            return words[-1]
    raise SimulationError(f"no xcomparator in spice/{core}.spice")


def first_reach(time, gain, level):
    index = np.nonzero(np.abs(gain) >= level)[0]
    if len(index) == 0:
        raise MeasurementError(f"the gain never reaches {level}")
    return time[index[0]]


def measure(ng, vdd, core, runs, seed):
    cell = comparator_cell(core)
    netlist = joined(header("SIGNOFF_NETLIST"))
    devices = noisy_devices(netlist, cell)
    bench = offset.bench_lines(vdd, core)
    ng.circuit(["* decision noise, noiseless"] + header("SIGNOFF_HEADER") + netlist + bench
               + replica_lines(devices) + [".options sparse"])

    def apply(difference):
        ng.command(f"alter vinp dc={design.VREF_V + difference / 2:.9f}")
        ng.command(f"alter vinn dc={design.VREF_V - difference / 2:.9f}")

    # noiseless trajectory, and the gain from the input to outp - outn
    outputs = ["v(outp)", "v(outn)", f"v({COMPARATOR}.p)", f"v({COMPARATOR}.q)"]
    bias = [f"{device.inner}[{name}]" for device in devices if device.mos for name in ("vds", "vgs", "vbs")]
    apply(0.0)
    time, balanced = transient(ng, ["v(clk)"] + bias, FAST_STEP)
    edges = crossings(time, balanced["v(clk)"], vdd / 2, "rise")
    if not edges:
        raise MeasurementError("no rising clock edge")
    edge = edges[0]
    fine = np.arange(edge, STOP, 1e-12)
    responses = []
    for sign in (1, -1):
        apply(sign * GAIN_INPUT)
        response_time, data = transient(ng, outputs, FAST_STEP)
        responses.append(np.interp(fine, response_time, data["v(outp)"] - data["v(outn)"]))
    apply(0.0)
    gain = (responses[0] - responses[1]) / (2 * GAIN_INPUT)
    reads = [first_reach(fine, gain, level) for level in (READ_GAIN,) + CHECK_GAINS]
    read_gains = np.interp(reads, fine, gain)

    grid = np.concatenate([[PRECHARGE_BIAS], np.arange(FAST_START, STOP + PROFILE_STEP / 2, PROFILE_STEP)])
    shapes = profiles(white_levels(ng, devices, time, balanced, grid), grid)

    # seeded runs, one decision each
    ng.circuit(["* decision noise, seeded sources"] + header("SIGNOFF_HEADER")
               + with_sources(netlist, cell, devices, shapes) + bench)
    decided = []
    held = []
    for run in range(runs):
        ng.command(f"setseed {seed + run}")
        run_time, data = transient(ng, outputs, SLOW_STEP)
        decided.append(np.interp(reads, run_time, data["v(outp)"] - data["v(outn)"]))
        held.append(np.interp(edge, run_time, data[f"v({COMPARATOR}.p)"] - data[f"v({COMPARATOR}.q)"]))
    referred = np.std(decided, axis=0, ddof=1) / np.abs(read_gains)
    return {
        "edge": edge,
        "reads": np.array(reads),
        "referred": referred,
        "held": np.std(held, ddof=1),
        "devices": len(devices),
    }


def main():
    parser = argparse.ArgumentParser(description="comparator noise at the decision, transient estimate")
    parser.add_argument("--core", default="tarmon_core", help="core subcircuit, read from spice/CORE.spice")
    parser.add_argument("--runs", type=int, default=200)
    parser.add_argument("--seed", type=int, default=1)
    arguments = parser.parse_args()
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    log = open(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "decision_noise.log"), "w")
    try:
        ng = Ngspice(log=log)
        for line in SETUP:
            ng.command(line)
        figures = measure(ng, vdd, arguments.core, arguments.runs, arguments.seed)
    except SimulationError as error:
        print(f"decision_noise: simulation failed: {error}", file=sys.stderr)
        return 1
    except MeasurementError as error:
        print(f"decision_noise: not measured: {error}")
        return 0
    estimate = figures["referred"][0]
    print(f"input_noise_estimate_mv = {1e3 * estimate:.5f}")
    print(f"input_noise_estimate_se_mv = {1e3 * estimate / np.sqrt(2 * (arguments.runs - 1)):.5f}")
    for level, value in zip(CHECK_GAINS, figures["referred"][1:]):
        print(f"input_noise_at_gain_{level}_mv = {1e3 * value:.5f}")
    print(f"read_after_edge_ns = {1e9 * (figures['reads'][0] - figures['edge']):.4f}")
    print(f"edge_pq_noise_mv = {1e3 * figures['held']:.5f}")
    print(f"noise_runs = {arguments.runs}")
    print(f"noisy_devices = {figures['devices']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
