"""Model parameters from block runs at one corner, and the model against a transistor trim.

TARMON_MODEL_OFFSET=bare swaps the front-end threshold and step for the bare
core's offset and the ratio step, and leaves out the kick residue, to show the
slip that this costs.
"""

import json
import math
import os
import sys
from pathlib import Path

from tarmon import design, trim
from tarmon.model import TEMPERATURES, TRIM_POINT, Model, Parameters, _point_key, worst
from tarmon.ngspice import Ngspice, SimulationError
from tarmon.offset import OFFSET_NEAR, SETUP, DecisionReader, bench_lines, find_threshold, header_lines
from tarmon.waveform import MeasurementError, at, logic_level

ROOT = Path(__file__).resolve().parents[1]
RATIO_RAIL_V = 3.0
CAPACITANCE_FREQUENCY = 100e6
CHECKED_CODES = (0, 16, 31)
RESIDUE_STEP = 2e-9
RESIDUE_STOP = 0.95e-6
RESIDUE_INSTANTS = (849.5e-9, 949.5e-9)
RESIDUE_DECISIONS = range(1, 9)
RESIDUE_ABOVE = 13e-3
RESIDUE_BELOW = 3e-3


def set_supply(ng, vdd):
    ng.command(f"alter vsupply dc={vdd}")
    ng.command(f"alter @vclock[pulse] = [ 0 {vdd} 50n 1n 1n 49n 100n ]")


def code_levels(ng, code, vdd):
    for bit in range(5):
        ng.command(f"alter vcode{bit} dc={vdd if (code >> bit) & 1 else 0}")


def string_current(ng):
    current = -ng.vector("i(vrail)")[0]
    if not current > 0:
        raise MeasurementError(f"string current {current:.4g} A is not positive")
    return current


def switch_resistance(parallel, hysteresis):
    """S_h's on-resistance from the foot's resistance with it on and R_h."""
    if not 0 < parallel < hysteresis:
        raise MeasurementError(f"foot at {parallel:.4g} ohm with S_h on, R_h is {hysteresis:.4g} ohm")
    return 1 / (1 / parallel - 1 / hysteresis)


def residue_from(time, difference, instants=RESIDUE_INSTANTS):
    """Tap less ref at the decision instants, averaged, less its level at the start."""
    return sum(at(time, difference, t) for t in instants) / len(instants) - difference[0]


def check_decisions(decisions, asserted, where):
    if not decisions or any(decision != asserted for decision in decisions):
        raise MeasurementError(f"decisions {decisions} at {where}, where all should be "
                               f"{'asserted' if asserted else 'released'}")


def divider_ratios(ng, common):
    """Tap ratios of every code, the string, R_h and the switch, and the capacitance of the two input networks."""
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

    # flag low: ratios, string and R_h from the string current
    ratios, string, hysteresis = {}, {}, {}
    for temp in TEMPERATURES:
        ng.command(f"option temp={temp}")
        values = []
        for code in range(design.CODES):
            code_levels(ng, code, TRIM_POINT[0])
            ng.command("op")
            values.append(ng.vector("v(tap)")[0] / ng.vector("v(rail)")[0])
            if code == design.MIDDLE_CODE:
                current = string_current(ng)
                string[temp] = ng.vector("v(rail)")[0] / current
                hysteresis[temp] = ng.vector("v(xdivider.foot)")[0] / current
        ratios[temp] = values

    # flag high: the switch from the foot's drop, its gate at the core supply of each point
    switch, released = {}, {}
    for vdd, temp in trim.POINTS:
        ng.command(f"option temp={temp}")
        ng.command(f"alter vsupply dc={vdd}")
        ng.command(f"alter vflag dc={vdd}")
        for code in CHECKED_CODES:
            code_levels(ng, code, vdd)
            ng.command("op")
            released[(vdd, temp, code)] = ng.vector("v(tap)")[0] / ng.vector("v(rail)")[0]
            if code == design.MIDDLE_CODE:
                parallel = ng.vector("v(xdivider.foot)")[0] / string_current(ng)
                switch[_point_key(vdd, temp)] = switch_resistance(parallel, hysteresis[temp])
    ng.command(f"alter vsupply dc={TRIM_POINT[0]}")
    ng.command("alter vflag dc=0")

    # capacitance of the two input networks, from their impedance well above the corner
    ng.command(f"option temp={TRIM_POINT[1]}")
    ng.command(f"ac lin 1 {CAPACITANCE_FREQUENCY} {CAPACITANCE_FREQUENCY}")
    omega = 2 * math.pi * CAPACITANCE_FREQUENCY
    capacitances = []
    for node in ("tap", "ref"):
        ng.command(f"let {node}_ohm = mag(v({node}))")
        capacitances.append(1 / (omega * ng.vector(f"{node}_ohm")[0]))
    ng.command("destroy all")
    return ratios, string, hysteresis, switch, released, capacitances


def pinned_front_end():
    """spice/tarmon.spice with the divider's flag pin brought out as hyst_flag, so S_h is set by a source."""
    lines = (ROOT / "spice/tarmon.spice").read_text().splitlines()
    head = ".subckt tarmon vrail vdd vss vref ibias clk code0 code1 code2 code3 code4 trim_run flag"
    divider = "xdivider vrail vdd vss vref code0 code1 code2 code3 code4 flag trim_run tap ref divider"
    if lines.count(head) != 1 or lines.count(divider) != 1:
        raise SimulationError("spice/tarmon.spice lacks the subcircuit or divider line that the residue run rewires")
    lines[lines.index(head)] = head.replace("tarmon", "tarmon_pinned", 1) + " hyst_flag"
    lines[lines.index(divider)] = divider.replace(" flag ", " hyst_flag ")
    return lines


def kick_residues(ng, common):
    """Kick residue of the middle code as benches/residue.sp reads it, tap less ref at two decisions less at the start.

    The residue depends on the decisions before it, by about 0.3 mV at the tap, so each
    is read on the side of its trip that the trim bench reads from. A falling read follows
    released decisions with S_h off, so the rail sits above the nominal threshold at each
    point. A rising read follows asserted decisions with S_h on, so the rail sits below the
    nominal release, at the trim point only.
    """
    vdd, temp = TRIM_POINT
    middle = design.MIDDLE_CODE
    lines = [
        f".include {ROOT}/spice/tarmon_core.spice",
        *pinned_front_end(),
        *trim.source_lines(vdd, design.nominal_threshold(middle)),
        f"vtrim_run run_source 0 dc {vdd}",
        "rtrim_run run_source trim_run 1k",
        "vflag flag_source 0 dc 0",
        "rflag flag_source hyst_flag 1k",
        "xdut rail core 0 vref ibias clk code0 code1 code2 code3 code4 trim_run flag hyst_flag tarmon_pinned",
        "cflag flag 0 20f",
        ".save v(xdut.tap) v(xdut.ref) v(flag)",
    ]
    for bit in range(5):
        lines += [f"vcode{bit} code_source{bit} 0 dc 0", f"rcode{bit} code_source{bit} code{bit} 1k"]
    ng.circuit(common + lines)

    # 2 ns steps where the deck takes 0.2 ns move each residue by at most 0.02 mV at the tap against
    # 0.5 ns, and its drift by about 0.01 mV, at 40 % of the CPU
    def residue(vdd, temp, rail, asserted):
        ng.command(f"option temp={temp}")
        set_supply(ng, vdd)
        code_levels(ng, middle, vdd)
        ng.command(f"alter vrail dc={rail:.6f}")
        time, data = ng.tran(RESIDUE_STEP, RESIDUE_STOP, ["v(xdut.tap)", "v(xdut.ref)", "v(flag)"])
        decisions = [logic_level(at(time, data["v(flag)"], design.CLOCK_PERIOD_S * (k + 1) - 5e-9), vdd)
                     for k in RESIDUE_DECISIONS]
        check_decisions(decisions, asserted, f"a rail of {rail:.4f} V, {vdd:.2f} V, {temp} C")
        return residue_from(time, data["v(xdut.tap)"] - data["v(xdut.ref)"])

    # about 3.5 mV above the falling trip at tt on the extracted divider and 6 mV below the rising
    # one: the residue moves by 0.003 mV at the tap for each mV at the rail, so both stay within
    # 0.03 mV of it at the trip
    above = design.nominal_threshold(middle) + RESIDUE_ABOVE
    residues = {_point_key(v, t): residue(v, t, above, False) for v, t in trim.POINTS}

    ng.command("alter vtrim_run dc=0")
    ng.command(f"alter vflag dc={vdd}")
    release = residue(vdd, temp, design.nominal_release(middle) - RESIDUE_BELOW, True)
    ng.command("destroy all")
    return residues, release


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
        offset, _ = find_threshold(apply, read, -0.03, 0.03, 20e-6, near=OFFSET_NEAR)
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
        if thresholds:
            thresholds.append(trim.falling(read, thresholds[-1] - design.STEP_V))
        else:
            thresholds.append(trim.falling(read, design.TARGET_V, above=trim.NEAR))
    read.close()
    return thresholds[0], thresholds[0] - thresholds[1]


def measure_parameters(folder, log):
    ng = Ngspice(log=log)
    for line in SETUP:
        ng.command(line)
    common = ["* tarmon model block runs"] + header_lines()

    ratios, string, hysteresis, switch, released, capacitances = divider_ratios(ng, common)
    offsets = bare_offsets(ng, common)
    noise = comparator_noise(ng, common)
    threshold, step = front_end(ng, common)
    residues, release_residue = kick_residues(ng, common)
    parameters = Parameters.from_dict({
        "corner": os.environ.get("SIGNOFF_CORNER", "unknown"),
        "reference_v": design.VREF_V,
        "ratios": {f"{t}": v for t, v in ratios.items()},
        "offsets_v": offsets,
        "noise_v": noise,
        "network_capacitance_f": 0.5 * sum(capacitances),
        "front_end_threshold_v": threshold,
        "front_end_step_v": step,
        "string_ohms": {f"{t}": v for t, v in string.items()},
        "hysteresis_ohms": {f"{t}": v for t, v in hysteresis.items()},
        "switch_ohms": switch,
        "residues_v": residues,
        "release_residue_v": release_residue,
        "source": {"made_by": "python3 -m tarmon.model_bench", "netlist": os.environ.get("SIGNOFF_NETLIST", "")},
    })
    return parameters, released


def bare_parameters(parameters):
    """The bare core's offset at the trim point in place of the front-end threshold and step, and no kick residue."""
    data = parameters.to_dict()
    middle = design.MIDDLE_CODE
    ratios = parameters.ratios[float(TRIM_POINT[1])]
    offset = parameters.offsets_v[_point_key(*TRIM_POINT)]
    data["front_end_threshold_v"] = (parameters.reference_v + offset) / ratios[middle]
    data["front_end_step_v"] = (parameters.reference_v + offset) * (1 / ratios[middle] - 1 / ratios[middle + 1])
    data["residues_v"] = {key: 0.0 for key in data["residues_v"]}
    data["release_residue_v"] = 0.0
    data["source"] = dict(data["source"], offset="bare core")
    return Parameters.from_dict(data)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    with open(os.path.join(folder, "model.log"), "w") as log:
        try:
            parameters, released = measure_parameters(folder, log)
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

    # released ratio from R_tot, R_h and the switch, against the divider's own with the flag high
    trim_key = _point_key(*TRIM_POINT)
    trim_temp = float(TRIM_POINT[1])
    worst_ppm = worst(1e6 * (model.released_ratio(code, vdd, temp) / ratio - 1)
                      for (vdd, temp, code), ratio in released.items())
    print(f"# string {parameters.string_ohms[trim_temp] / 1e3:.2f} kohm, "
          f"R_h {parameters.hysteresis_ohms[trim_temp]:.1f} ohm, "
          f"switch {parameters.switch_ohms[trim_key]:.2f} ohm at {trim_key}")
    print(f"# released ratio less the divider's, codes {CHECKED_CODES} at five points: worst {worst_ppm:+.2f} ppm")

    # kick residue at each point, and with S_h on
    for vdd, temp in trim.POINTS:
        key = _point_key(vdd, temp)
        drift = model.residue_drift(vdd, temp) / model.ratio(model_code, temp)
        residue = parameters.residues_v[key]
        print(f"# {key}: kick residue {1e3 * residue:+.4f} mV, threshold moved {1e3 * drift:+.4f} mV at the rail")
    shift = model.release_offset_v / model.released_ratio(model_code, *TRIM_POINT)
    residue = parameters.release_residue_v
    print(f"# kick residue with S_h on and the flag asserted {1e3 * residue:+.4f} mV, "
          f"release moved {1e3 * shift:+.4f} mV at the rail")

    released_levels = {(vdd, temp): level for vdd, temp, level in rising}
    for vdd, temp, level, mux_code, steps in results:
        predicted = model.threshold(model_code, vdd, temp)
        print(f"# {vdd:.2f} V {temp} C: model {predicted:.5f} V, transistors {level:.5f} V")
        print(f"agreement_mv = {1e3 * (predicted - level):.4f}")
        if (vdd, temp) in released_levels:
            release = released_levels[(vdd, temp)]
            predicted_release = model.release(model_code, vdd, temp)
            print(f"# {vdd:.2f} V {temp} C: model release {predicted_release:.5f} V, transistors {release:.5f} V")
            print(f"hysteresis_mv = {1e3 * (release - level):.4f}")
            print(f"hysteresis_agreement_mv = {1e3 * (predicted_release - release):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
