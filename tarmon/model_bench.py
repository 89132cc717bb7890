"""Model parameters from block runs at one corner, and the model against a transistor trim.

TARMON_MODEL_OFFSET=bare swaps the front-end threshold and step for the bare
core's offset and the ratio step, to show the slip that this costs.
"""

import json
import math
import os
import sys

from tarmon import design, trim
from tarmon.bisection import search
from tarmon.model import TEMPERATURES, TRIM_POINT, Model, Parameters, _point_key
from tarmon.ngspice import Ngspice, SimulationError
from tarmon.offset import SETUP, DecisionReader, bench_lines, find_threshold, header_lines
from tarmon.waveform import MeasurementError

RATIO_RAIL_V = 3.0
CAPACITANCE_FREQUENCY = 100e6


def set_supply(ng, vdd):
    ng.command(f"alter vsupply dc={vdd}")
    ng.command(f"alter @vclock[pulse] = [ 0 {vdd} 50n 1n 1n 49n 100n ]")


def divider_ratios(ng, common):
    lines = [
        f"vrail rail_source 0 dc {RATIO_RAIL_V}",
        "rrail rail_source rail 1",
        f"vsupply core 0 dc {TRIM_POINT[0]}",
        f"vreference reference_source 0 dc {design.VREF_V}",
        "rreference reference_source vref 10k",
        "vflag flag 0 dc 0",
        "vtrim_run trim_run 0 dc 0",
        "xdivider rail core 0 vref code0 code1 code2 code3 code4 flag trim_run tap ref divider",
        "itap 0 tap dc 0 ac 1",
        "iref 0 ref dc 0 ac 1",
    ]
    for bit in range(5):
        lines.append(f"vcode{bit} code{bit} 0 dc 0")
    ng.circuit(common + lines)

    ratios = {}
    for temp in TEMPERATURES:
        ng.command(f"option temp={temp}")
        values = []
        for code in range(design.CODES):
            for bit in range(5):
                ng.command(f"alter vcode{bit} dc={TRIM_POINT[0] if (code >> bit) & 1 else 0}")
            ng.command("op")
            values.append(ng.vector("v(tap)")[0] / ng.vector("v(rail)")[0])
        ratios[temp] = values

    # capacitance of the two input networks, from their impedance well above the corner
    ng.command(f"option temp={TRIM_POINT[1]}")
    ng.command(f"ac lin 1 {CAPACITANCE_FREQUENCY} {CAPACITANCE_FREQUENCY}")
    omega = 2 * math.pi * CAPACITANCE_FREQUENCY
    capacitances = []
    for node in ("tap", "ref"):
        ng.command(f"let {node}_ohm = mag(v({node}))")
        capacitances.append(1 / (omega * ng.vector(f"{node}_ohm")[0]))
    ng.command("destroy all")
    return ratios, capacitances


def bare_offsets(ng, common):
    ng.circuit(common + bench_lines(TRIM_POINT[0]))
    offsets = {}
    for vdd, temp in trim.POINTS:
        ng.command(f"option temp={temp}")
        set_supply(ng, vdd)

        def apply(difference):
            ng.command(f"alter vinp dc={design.VREF_V + difference / 2:.9f}")
            ng.command(f"alter vinn dc={design.VREF_V - difference / 2:.9f}")

        read = DecisionReader(ng, "v(flag)", "v(core)", decisions=[1, 2])
        offset, _ = find_threshold(apply, read, -0.03, 0.03, 20e-6)
        offsets[_point_key(vdd, temp)] = offset
    ng.command("destroy all")
    return offsets


def comparator_noise(ng, common):
    """Input noise of the comparator in preamplification, clock low, from .noise over the static gain."""
    vdd, temp = TRIM_POINT
    lines = [
        f"vsupply core 0 dc {vdd}",
        f"vtap tap_source 0 dc {design.VREF_V} ac 1",
        "rtap tap_source inp 89k noisy=0",
        "ctap inp 0 1p",
        f"vref ref_source 0 dc {design.VREF_V}",
        "rref ref_source inn 89k noisy=0",
        "cref inn 0 1p",
        "vclock clk 0 dc 0",
        "ibias 0 ibias dc 1u",
        "rbias ibias 0 10meg",
        "cbias ibias 0 1p",
        f"vreference vref 0 dc {design.VREF_V}",
        "xcomp core 0 clk inp inn tail outp outn comparator",
        "xmirror core 0 ibias tail aux tail_mirror",
        "xlatch core 0 outp outn vref aux flag out_latch",
        "cflag flag 0 20f",
        ".options sparse",
    ]
    ng.circuit(common + lines)
    ng.command(f"option temp={temp}")
    ng.command("ac lin 1 1k 1k")
    ng.command("let static_gain = mag(v(xcomp.p) - v(xcomp.q))")
    gain = ng.vector("static_gain")[0]
    ng.command("noise v(xcomp.p, xcomp.q) vtap dec 20 1k 10g")
    ng.command("setplot noise2")
    output = ng.vector("onoise_total")[0]
    ng.command("destroy all")
    if not gain > 1:
        raise MeasurementError(f"static gain {gain:.3g} is not above 1")
    return output / gain


def front_end(ng, common):
    """Raw rail threshold at the middle code and the next, one carried transient at the trim point."""
    vdd, temp = TRIM_POINT
    middle = design.MIDDLE_CODE
    ng.circuit(common + trim.analog_lines(vdd, design.TARGET_V) + trim.fixed_code_lines(middle, vdd))
    ng.command(f"option temp={temp}")

    def apply(level):
        ng.command(f"alter vrail dc={level:.6f}")

    read = trim.carried_reader(ng, apply)
    thresholds = []
    for code in (middle, middle + 1):
        for bit in range(5):
            ng.command(f"alter vcode_in{bit} dc={vdd if (code >> bit) & 1 else 0}")
        centre = thresholds[-1] - design.STEP_V if thresholds else design.nominal_threshold(code)
        level, _ = search(read.asserted, centre, trim.NEAR, trim.FAR, trim.RESOLUTION)
        thresholds.append(level)
    read.close()
    return thresholds[0], thresholds[0] - thresholds[1]


def measure_parameters(folder, log):
    ng = Ngspice(log=log)
    for line in SETUP:
        ng.command(line)
    common = ["* tarmon model block runs"] + header_lines()

    ratios, capacitances = divider_ratios(ng, common)
    offsets = bare_offsets(ng, common)
    noise = comparator_noise(ng, common)
    threshold, step = front_end(ng, common)
    return Parameters.from_dict({
        "corner": os.environ.get("SIGNOFF_CORNER", "unknown"),
        "reference_v": design.VREF_V,
        "ratios": {f"{t}": v for t, v in ratios.items()},
        "offsets_v": offsets,
        "noise_v": noise,
        "network_capacitance_f": 0.5 * sum(capacitances),
        "front_end_threshold_v": threshold,
        "front_end_step_v": step,
        "source": {"made_by": "python3 -m tarmon.model_bench", "netlist": os.environ.get("SIGNOFF_NETLIST", "")},
    })


def bare_parameters(parameters):
    """The bare core's offset at the trim point in place of the front-end threshold and step."""
    data = parameters.to_dict()
    middle = design.MIDDLE_CODE
    ratios = parameters.ratios[float(TRIM_POINT[1])]
    offset = parameters.offsets_v[_point_key(*TRIM_POINT)]
    data["front_end_threshold_v"] = (parameters.reference_v + offset) / ratios[middle]
    data["front_end_step_v"] = (parameters.reference_v + offset) * (1 / ratios[middle] - 1 / ratios[middle + 1])
    data["source"] = dict(data["source"], offset="bare core")
    return Parameters.from_dict(data)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    with open(os.path.join(folder, "model.log"), "w") as log:
        try:
            parameters = measure_parameters(folder, log)
            with open(os.path.join(folder, "model_parameters.json"), "w") as handle:
                json.dump(parameters.to_dict(), handle, indent=1)
            transistor_code, results, rising = trim.run(folder, log, rising_points=trim.POINTS)
        except SimulationError as error:
            print(f"model: simulation failed: {error}", file=sys.stderr)
            return 1
        except MeasurementError as error:
            print(f"model: not measured: {error}")
            return 0

    if os.environ.get("TARMON_MODEL_OFFSET", "front_end") == "bare":
        parameters = bare_parameters(parameters)
    model = Model(parameters)
    model_code = model.likely_code()

    print(f"front_end_threshold_v = {parameters.front_end_threshold_v:.6f}")
    print(f"front_end_step_mv = {1e3 * parameters.front_end_step_v:.4f}")
    print(f"front_end_offset_mv = {1e3 * model.front_end_offset_v:.4f}")
    print(f"bare_offset_mv = {1e3 * parameters.offsets_v[_point_key(*TRIM_POINT)]:.4f}")
    print(f"input_noise_mv = {1e3 * model.input_noise():.4f}")
    print(f"model_code = {model_code}")
    print(f"transistor_code = {transistor_code}")
    for vdd, temp, level, mux_code, steps in results:
        predicted = model.threshold(model_code, vdd, temp)
        print(f"# {vdd:.2f} V {temp} C: model {predicted:.5f} V, transistors {level:.5f} V")
        print(f"agreement_mv = {1e3 * (predicted - level):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
