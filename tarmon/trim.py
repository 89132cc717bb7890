"""Trim search with the RTL in d_cosim, then the trimmed threshold across supply and temperature.

Icarus runs once in a process, so the search and the threshold reads are two
circuits loaded into one ngspice. They are the same netlist but for the bench's
logic parts and draw the same mismatch from the same seed; a witness transistor at
the end of both netlists shows that they did.
"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from tarmon import design
from tarmon.model import BITS, DECISIONS_PER_BIT, search
from tarmon.ngspice import Ngspice, SimulationError
from tarmon.offset import SETUP, CarriedReader, header_lines
from tarmon.waveform import MeasurementError, at, crossings, first_crossing, logic_level

ROOT = Path(__file__).resolve().parents[1]
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A") / "libs.ref/sky130_fd_sc_hd/verilog"

TRIM_VDD = 1.8
TRIM_TEMP = 27
POINTS = [(1.8, 27), (1.62, -40), (1.62, 125), (1.98, -40), (1.98, 125)]
SEARCH_STOP = 12.6e-6
# ngspice lowers trtol to 1 for a circuit with XSPICE devices; the search runs at the 7 of every
# other transient, and its flag waveform is checked against the code that the logic returns
SEARCH_TRTOL = 7
# the logic's flag input follows the flag from this time on and is low before it, so that its
# first level reaches the logic as an event and not as a value at the operating point
FLAG_GATE_S = 20e-9
RESOLUTION = 0.1e-3
NEAR = 3e-3
FAR = 0.15
FIRST_DECISION = 10
SETTLE_RATIO = 0.6
SETTLE_TOLERANCE = 0.02e-3
RISING_RESOLUTION = 0.5e-3
LIFT = 0.08
WITNESS = "i(vwitness)"

# ramp reads: a falling read starts ABOVE over the last threshold (ABOVE_SUPPLY over the last
# one at its temperature), a rising one BELOW under the nominal hysteresis, and each moves one
# resolution a decision for at most EXTENT
ABOVE = 2.4e-3
ABOVE_SUPPLY = 0.8e-3

# a ramp read's anchor waits until the input difference from the operating point has settled,
# which takes about 16 decisions; a bisection read starts at FIRST_DECISION
RAMP_FIRST = 16
BELOW = 2.5e-3
EXTENT = 0.02
INPUTS = ("v(xdut.tap)", "v(xdut.ref)")
DIVIDED = ("v(xdut.tap)", "v(rail)")



def compile_logic(folder):
    target = Path(folder) / "tarmon_trim.vvp"
    command = [
        "iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-s", "tarmon_trim_cosim", "-o", str(target),
        str(ROOT / "benches/cosim/tarmon_trim_cosim.sv"), str(ROOT / "rtl/tarmon_trim.sv"),
        str(KIT_VERILOG / "primitives.v"), str(KIT_VERILOG / "sky130_fd_sc_hd.v"),
    ]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise SimulationError(f"iverilog failed: {result.stderr.strip()}")
    return target


def cosim_path(vvp):
    """A path to the compiled logic that ngspice can open.

    ngspice lowercases the d_cosim model card, sim_args included, so an absolute path
    with a capital letter (as mktemp gives) names no file. The path relative to the
    working directory runs inside the project, whose folders are lowercase.
    """
    relative = os.path.relpath(vvp)
    if relative != relative.lower() or not os.path.isfile(relative.lower()):
        raise SimulationError(f"{vvp} has no lowercase path from {os.getcwd()} for ngspice's d_cosim")
    return relative


def source_lines(vdd, rail):
    """Rail, core, clock, reference and bias, each through its source impedance."""
    return [
        f"vrail rail_source 0 dc {rail}",
        "rrail rail_source rail 1",
        f"vsupply supply 0 dc {vdd}",
        "rsupply supply core 1",
        f"vclock clock_source 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)",
        "rclock clock_source clk 50",
        f"vreference reference_source 0 dc {design.VREF_V}",
        "rreference reference_source vref 10k",
        "creference vref 0 2p",
        "ibias 0 ibias dc 1u",
        "rbias ibias 0 10meg",
        "cbias ibias 0 1p",
    ]


def analog_lines(vdd, rail):
    return [
        f".include {ROOT}/spice/tarmon_core.spice",
        f".include {ROOT}/spice/tarmon.spice",
        *source_lines(vdd, rail),
        "xdut rail core 0 vref ibias clk code0 code1 code2 code3 code4 trim_run flag tarmon",
        "cflag flag 0 20f",
        # klu runs the macro about a quarter faster than sparse, with the same reads
        ".options klu",
    ]


def witness_lines():
    return [
        "vwitness witness_drain 0 dc 0.6",
        "vwitness_gate witness_gate 0 dc 0.6",
        "xwitness witness_drain witness_gate 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5",
    ]


def search_lines(vvp, code_in):
    lines = [
        "vreset reset_source 0 pwl(0 0 150n 0 151n 1.8)",
        "rreset reset_source rst_n 1k",
        "vrun run_source 0 pwl(0 0 250n 0 251n 1.8)",
        "rrun run_source trim_run 1k",
    ]
    for bit in range(5):
        level = TRIM_VDD if (code_in >> bit) & 1 else 0
        lines += [f"vcode_in{bit} code_in_source{bit} 0 dc {level}", f"rcode_in{bit} code_in_source{bit} code_in{bit} 1k"]
    lines += [f"bflag_seen flag_seen 0 v = time > {FLAG_GATE_S:.3g} ? v(flag) : 0"]
    inputs = "clk rst_n trim_run flag_seen code_in4 code_in3 code_in2 code_in1 code_in0"
    digital_in = " ".join(f"d_{name}" for name in inputs.split())
    outputs = [f"d_code{b}" for b in range(4, -1, -1)] + [f"d_trim_code{b}" for b in range(4, -1, -1)] + ["d_trim_done"]
    lines += [
        f"abridge_in [{inputs}] [{digital_in}] logic_in",
        f".model logic_in adc_bridge in_low={TRIM_VDD / 2} in_high={TRIM_VDD / 2} rise_delay=50p fall_delay=50p",
        f"alogic [{digital_in}] [{' '.join(outputs)}] trim_logic",
        f'.model trim_logic d_cosim simulation="ivlng" sim_args=["{vvp}"]',
        f"abridge_out [{' '.join(outputs)}] [{' '.join(name[2:] + '_cell' for name in outputs)}] logic_out",
        f".model logic_out dac_bridge out_low=0 out_high={TRIM_VDD} t_rise=150p t_fall=150p",
    ]
    for bit in range(5):
        lines += [f"rcode{bit} code{bit}_cell code{bit} 1k", f"rtrim_code{bit} trim_code{bit}_cell 0 1meg"]
    lines += ["rtrim_done trim_done_cell 0 1meg"]
    return lines


def search_from_waveform(time, clk, flag, supply, codes, done, period=design.CLOCK_PERIOD_S):
    """The code that the logic's own search gives for the flag in the search's waveform.

    trim_done rises just after the clock edge of the last decision, the 120th edge after the one
    that starts the search. The flag read just before an edge is the decision of the edge
    before it, and the code pins must carry each decision's trial code a quarter period after
    its edge. A waveform that does not bear this out fails.
    """
    if len(time) < 2 or not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise SimulationError("the search's time axis is garbled")
    for name, wave in [("clk", clk), ("flag", flag), ("supply", supply), ("trim_done", done)] + \
            [(f"code{b}", codes[b]) for b in range(BITS)]:
        if len(wave) != len(time) or not np.all(np.isfinite(wave)):
            raise SimulationError(f"the search's {name} waveform is garbled")
    half = 0.5 * np.asarray(supply)
    edges = crossings(time, clk - half, 0.0, "rise")
    finish = first_crossing(time, done - half, 0.0, "rise")
    if finish is None:
        raise SimulationError("trim_done never rises in the search's waveform")
    last = [k for k, edge in enumerate(edges) if edge <= finish]
    decisions = BITS * DECISIONS_PER_BIT
    if not last or last[-1] < decisions:
        raise SimulationError(f"the search's waveform holds {len(last)} clock edges up to trim_done, "
                              f"not the {decisions + 1} of a search")
    start = last[-1] - decisions
    if finish - edges[start + decisions] > 0.5 * period:
        raise SimulationError(f"trim_done rose {1e9 * (finish - edges[start + decisions]):.1f} ns after "
                              "the last decision's edge")

    def level(wave, instant):
        return logic_level(at(time, wave, instant), at(time, supply, instant))

    def decide(trial, index):
        edge = edges[start + index]
        seen = sum(1 << b for b in range(BITS) if level(codes[b], edge + 0.25 * period))
        if seen != trial:
            raise SimulationError(f"decision {index} of the search was made at code {seen}, not {trial}")
        return level(flag, edges[start + index + 1] - 1e-9)

    return search(decide)


def fixed_code_lines(code, vdd, trim_run=False):
    """Code pins at a fixed code with no logic; trim_run high turns hysteresis off."""
    lines = [f"vtrim_run run_source 0 dc {vdd if trim_run else 0}", "rtrim_run run_source trim_run 1k"]
    for bit in range(5):
        level = vdd if (code >> bit) & 1 else 0
        lines += [f"vcode_in{bit} code_in_source{bit} 0 dc {level}", f"rcode{bit} code_in_source{bit} code{bit} 1k"]
    return lines


def carried_reader(ng, apply, extra=(), lift=LIFT, first=RAMP_FIRST):
    """Threshold reads of the running part; the lift clears the hysteresis of up to 65 mV with margin.

    A rail step settles by 0.51, 0.58 and 0.43 a cycle at tt, ss_cold and ff_hot (rail_step), so the
    ratio of 0.6 bounds every corner.
    """
    return CarriedReader(ng, "v(flag)", "v(core)", apply, ratio=SETTLE_RATIO, tolerance=SETTLE_TOLERANCE,
                         first=first, step=10e-9, extra=extra, lift=lift, inputs=INPUTS, divided=DIVIDED)


def falling(read, centre, above=ABOVE, resolution=RESOLUTION):
    return read.falling(centre + above, resolution, EXTENT, 2 * above)


def rising(read, centre, resolution=RISING_RESOLUTION):
    return read.rising(centre - BELOW, resolution, EXTENT, 2 * BELOW)


def read_code(ng, names, supply):
    bits = [logic_level(ng.vector(name)[-1], supply) for name in names]
    return sum(1 << bit for bit, high in enumerate(bits) if high)


def run(folder, log, rising_points=POINTS[:1]):
    ng = Ngspice(log=log)
    for line in SETUP:
        ng.command(line)
    common = ["* tarmon trim"] + header_lines()

    vvp = cosim_path(compile_logic(folder))
    ng.circuit(common + analog_lines(TRIM_VDD, design.TRIM_RAIL_V) + search_lines(vvp, design.MIDDLE_CODE) + witness_lines())
    ng.command(f"option temp={TRIM_TEMP}")
    ng.command(f"set xtrtol={SEARCH_TRTOL}")
    ng.command(f"tran 10n {SEARCH_STOP:.6g}")
    ng.command("unset xtrtol")
    witness_search = ng.vector(WITNESS)[0]
    done = logic_level(ng.vector("v(trim_done_cell)")[-1], TRIM_VDD)
    if not done:
        raise MeasurementError("the trim search never finished")
    code = read_code(ng, [f"v(trim_code{b}_cell)" for b in range(5)], TRIM_VDD)
    replayed = search_from_waveform(ng.vector("time"), ng.vector("v(clk)"), ng.vector("v(flag)"),
                                    ng.vector("v(core)"), [ng.vector(f"v(code{b})") for b in range(BITS)],
                                    ng.vector("v(trim_done_cell)"))
    if replayed != code:
        raise SimulationError(f"the logic returned code {code}, and the flag in the search's waveform gives {replayed}")
    ng.command("destroy all")
    print(f"code = {code}")

    results = []
    ng.circuit(common + analog_lines(TRIM_VDD, design.TARGET_V) + fixed_code_lines(code, TRIM_VDD) + witness_lines())
    ng.command(f"option temp={TRIM_TEMP}")
    ng.command("op")
    witness_reads = ng.vector(WITNESS)[0]
    ng.command("destroy all")
    if abs(witness_reads - witness_search) > 1e-9 * abs(witness_search):
        raise SimulationError(f"mismatch draw differs between the two circuits ({witness_search:.9g} and {witness_reads:.9g} A)")

    previous = {}
    rising_levels = []
    for vdd, temp in POINTS:
        ng.command(f"option temp={temp}")
        ng.command(f"alter vsupply dc={vdd}")
        ng.command(f"alter @vclock[pulse] = [ 0 {vdd} 50n 1n 1n 49n 100n ]")
        for bit in range(5):
            ng.command(f"alter vcode_in{bit} dc={vdd if (code >> bit) & 1 else 0}")

        def apply(level):
            ng.command(f"alter vrail dc={level:.6f}")

        pins = [f"v(code{b})" for b in range(5)]
        read = carried_reader(ng, apply, extra=pins)
        # the trimmed threshold lies within a step of the target, and moves less with the supply
        # than with temperature, so each read starts from the last one at its temperature
        if temp in previous:
            level = falling(read, previous[temp], above=ABOVE_SUPPLY)
        elif previous:
            level = falling(read, list(previous.values())[-1])
        else:
            level = falling(read, design.TARGET_V, above=NEAR)
        previous[temp] = level
        mux_code = sum(1 << b for b, name in enumerate(pins) if logic_level(read.last[name][-1], vdd))
        results.append((vdd, temp, level, mux_code, read.decision + 1))
        print(f"point {vdd:.2f} V {temp} C: threshold {level:.5f} V, code at the mux {mux_code}, "
              f"{read.decision + 1} cycles")

        # rising threshold from the asserted flag, where asked
        if (vdd, temp) in rising_points:
            span = design.nominal_release(code) - design.nominal_threshold(code)
            release = rising(read, level + span)
            rising_levels.append((vdd, temp, release))
            print(f"point {vdd:.2f} V {temp} C: release {release:.5f} V")
        print(f"point {vdd:.2f} V {temp} C: {read.decision + 1} cycles, {read.turns} of them lifting the rail")
        read.close()
    return code, results, rising_levels


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    with open(os.path.join(folder, "trim.log"), "w") as log:
        try:
            code, results, rising = run(folder, log)
        except SimulationError as error:
            print(f"trim: simulation failed: {error}", file=sys.stderr)
            return 1
        except MeasurementError as error:
            print(f"trim: not measured: {error}")
            return 0
    for vdd, temp, level, mux_code, steps in results:
        print(f"threshold_v = {level:.6f}")
        print(f"mux_code = {mux_code}")
    for vdd, temp, level, mux_code, steps in results:
        print(f"error_mv = {1e3 * (level - design.TARGET_V):.4f}")
    falling_levels = {(vdd, temp): level for vdd, temp, level, _, _ in results}
    for vdd, temp, release in rising:
        print(f"release_v = {release:.6f}")
        print(f"hysteresis_mv = {1e3 * (release - falling_levels[(vdd, temp)]):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
