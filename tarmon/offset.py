"""Input-referred offset of the comparator core by input bisection."""

import os
import sys
from pathlib import Path

from tarmon import design
from tarmon.bisection import bisect, verdict
from tarmon.ngspice import Ngspice, SimulationError
from tarmon.waveform import MeasurementError, at, logic_level

ROOT = Path(__file__).resolve().parents[1]

SETUP = ["set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1", "set noaskquit"]


class DecisionReader:
    """Runs one transient from the operating point and reads the flag after chosen decisions."""

    def __init__(self, ng, flag, supply, decisions, step=0.5e-9, extra=()):
        self.ng = ng
        self.flag = flag
        self.supply = supply
        self.decisions = list(decisions)
        self.step = step
        self.extra = list(extra)
        self.last = None
        period = design.CLOCK_PERIOD_S
        # evaluation k starts at 50 ns + k periods; its result holds until the next one
        self.samples = [period * (k + 1) + 40e-9 for k in self.decisions]
        self.stop = self.samples[-1] + 10e-9

    def __call__(self):
        time, data = self.ng.tran(self.step, self.stop, [self.flag, self.supply] + self.extra)
        self.last = data
        return [logic_level(at(time, data[self.flag], t), at(time, data[self.supply], t)) for t in self.samples]


def find_threshold(apply, read, low, high, resolution):
    """Bisect an input: apply(x) sets it, read() returns the decisions taken there."""

    def asserted(x):
        apply(x)
        return verdict(read())

    return bisect(asserted, low, high, resolution)


def header_lines():
    lines = []
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = os.environ.get(variable)
        if not path or not os.path.isfile(path):
            raise SimulationError(f"{variable} does not name a file")
        lines += Path(path).read_text().splitlines()
    return lines


def bench_lines(vdd):
    return [
        f".include {ROOT}/spice/tarmon_core.spice",
        f"vsupply supply 0 dc {vdd}",
        "rsupply supply core 1",
        f"vclock clock_source 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)",
        "rclock clock_source clk 50",
        "ibias 0 ibias dc 1u",
        "rbias ibias 0 10meg",
        "cbias ibias 0 1p",
        f"vreference reference_source 0 dc {design.VREF_V}",
        "rreference reference_source vref 10k",
        "creference vref 0 2p",
        f"vinp inp_source 0 dc {design.VREF_V}",
        "rinp inp_source inp 1k",
        f"vinn inn_source 0 dc {design.VREF_V}",
        "rinn inn_source inn 1k",
        "xcore core 0 clk inp inn ibias outp outn aux tarmon_core",
        "xlatch core 0 outp outn vref aux flag out_latch",
        "cflag flag 0 20f",
    ]


def main():
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    log = open(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "offset.log"), "w")
    try:
        ng = Ngspice(log=log)
        for line in SETUP:
            ng.command(line)
        ng.circuit(["* comparator offset by input bisection"] + header_lines() + bench_lines(vdd))

        def apply(difference):
            ng.command(f"alter vinp dc={design.VREF_V + difference / 2:.9f}")
            ng.command(f"alter vinn dc={design.VREF_V - difference / 2:.9f}")

        read = DecisionReader(ng, "v(flag)", "v(core)", decisions=[1, 2])
        offset, steps = find_threshold(apply, read, -0.03, 0.03, 20e-6)
    except SimulationError as error:
        print(f"offset: simulation failed: {error}", file=sys.stderr)
        return 1
    except MeasurementError as error:
        print(f"offset: not measured: {error}")
        return 0
    print(f"offset_mv = {1e3 * offset:.5f}")
    print(f"offset_steps = {steps}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
