"""Input-referred offset of the comparator core by input bisection."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

from tarmon import design
from tarmon.bisection import bisect, search, verdict
from tarmon.ngspice import Ngspice, SimulationError
from tarmon.waveform import MeasurementError, at, logic_level

ROOT = Path(__file__).resolve().parents[1]

SETUP = ["set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1", "set noaskquit"]

# the bracket of an offset read starts at about three sigma of the core's offset
OFFSET_NEAR = 6e-3

# a ramp's inputs move by at most one step a decision; a larger move is a disturbance
JUMP = 3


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


class CarriedReader:
    """Carries one transient through a search, so that the part keeps running between levels.

    Each level is applied in the precharge phase, held for as many cycles as a
    step of its size needs to settle, and then read for a few decisions. A part
    with hysteresis holds its flag, so with lift set a falling read first
    releases the flag by lifting the rail that far, and a rising read first
    asserts it by dropping the rail that far, one decision at a time.

    With inputs and divided given, the comparator's input difference and the
    divider's ratio are sampled at every decision, so that a settled hold can be
    told from the waveform and a ramp read can place the trip between two
    decisions (falling and rising).
    """

    def __init__(self, ng, flag, supply, apply, ratio, tolerance, first, least=1, reads=2, step=10e-9, extra=(),
                 cycles=2000, lift=0.0, turn=20, inputs=None, divided=None):
        self.ng = ng
        self.flag = flag
        self.supply = supply
        self.set_level = apply
        self.ratio = ratio
        self.tolerance = tolerance
        self.first = first
        self.least = least
        self.reads = reads
        self.step = step
        self.extra = list(extra)
        self.cycles = cycles
        self.lift = lift
        self.turn = turn
        self.level = None
        self.pending = None
        self.decision = None
        self.state = None
        self.last = None
        self.history = []
        self.turns = 0
        self.inputs = inputs
        self.divided = divided
        self.sampled = {}
        self.stop_number = None

    def settle(self, change):
        """Decisions to wait after a step, from a step response that shrinks by ratio a cycle."""
        change = abs(change)
        if change <= self.tolerance:
            return self.least
        return max(self.least, 1 + math.ceil(math.log(change / self.tolerance) / math.log(1 / self.ratio)))

    def apply(self, level):
        self.set_level(level)
        self.pending = level

    def _pause(self, decision):
        return design.CLOCK_PERIOD_S * (decision + 1) + 5e-9

    def _advance(self, decisions):
        """Runs the transient on to just after the last of decisions and reads the flag at each."""
        period = design.CLOCK_PERIOD_S
        if decisions[-1] >= self.cycles:
            raise MeasurementError(f"the search needs more than {self.cycles} cycles")

        # stop just after the clock falls; the latch holds the last decision through precharge.
        # ngspice can step past an exact time by a few ulps and then never stop, so the stop
        # takes the first point at or after it, which lies within one step in precharge.
        pause = self._pause(decisions[-1])
        if self.decision is None:
            self._save()
        self._stop_at(pause)
        if self.decision is None:
            self.ng.command(f"tran {self.step:.6g} {period * (self.cycles + 1):.6g}")
        else:
            self.ng.command("resume")
        time = self.ng.vector("time")
        if not pause - 1e-12 <= time[-1] <= pause + self.step + 1e-12:
            raise SimulationError(f"transient paused at {time[-1]:.6g} s, not within a step after {pause:.6g} s")

        # read each decision just after its evaluation ends, where the latch holds it. A
        # decision that is metastable until the clock falls settles the flag only then.
        data = {name: self.ng.vector(name) for name in self._names()}
        data["time"] = time
        self.last = data
        samples = [period * (k + 1) + 4e-9 for k in decisions]
        verdicts = [logic_level(at(time, data[self.flag], t), at(time, data[self.supply], t)) for t in samples]
        if self.inputs:
            for k in decisions:
                self.sampled[k] = self._inputs_at(data, self._instant(k))
        self.decision = decisions[-1]
        self.state = verdicts[-1]
        return verdicts

    def _names(self):
        names = [self.flag, self.supply] + self.extra
        for pair in (self.inputs, self.divided):
            names += [name for name in pair or () if name not in names]
        return names

    def _save(self):
        """Keeps only the vectors that the reads take."""
        self.ng.command("save " + " ".join(self._names()))

    def _stop_at(self, pause):
        # delete only the last stop: ngspice's delete all also drops the saves
        if self.stop_number is not None:
            self.ng.command(f"delete {self.stop_number}")
        self.ng.command(f"stop when time >= {pause:.12g}")
        numbers = [int(match.group(1)) for line in self.ng.command("status")
                   for match in [re.match(r"\S+\s+(\d+)\s+stop when", line)] if match]
        if not numbers:
            raise SimulationError("ngspice lists no stop after setting one")
        self.stop_number = numbers[-1]

    @staticmethod
    def _instant(decision):
        # the inputs as the preamplifier hands them over, half a nanosecond before evaluation starts
        return design.CLOCK_PERIOD_S * decision + 0.5 * design.CLOCK_PERIOD_S - 0.5e-9

    def _inputs_at(self, data, instant):
        time = data["time"]
        plus, minus = self.inputs
        difference = at(time, data[plus], instant) - at(time, data[minus], instant)
        if not self.divided:
            return difference, 1.0
        tap, rail = self.divided
        top = at(time, data[rail], instant)
        if not top > 0:
            raise MeasurementError(f"divider top at {top:.4g} V")
        return difference, at(time, data[tap], instant) / top

    def _next(self, count=1):
        start = self.first if self.decision is None else self.decision + 1
        return list(range(start, start + count))

    def turn_to(self, wanted, level):
        """Holds level until the flag reads wanted, at most turn decisions."""
        self.set_level(level)
        for _ in range(self.turn):
            self.turns += 1
            if self._advance(self._next())[-1] == wanted:
                self.level = level
                return
        raise MeasurementError(f"the flag did not turn {'on' if wanted else 'off'} at {level:.6g} "
                               f"within {self.turn} decisions")

    def __call__(self, turn=None):
        """Reads the decisions after the pending level has settled.

        A held flag keeps the first decision that turns it, and every read of a part
        with hysteresis approaches its level from the side it starts on, so with turn
        given the read stops at the first decision equal to turn.
        """
        if self.pending is None:
            raise MeasurementError("no level was applied before the read")
        if self.decision is None:
            decisions = list(range(self.first, self.first + self.reads))
        else:
            start = self.decision + self.settle(self.pending - self.level)
            decisions = list(range(start, start + self.reads))
        if turn is None or self.decision is None:
            read = decisions
            verdicts = self._advance(decisions)
        else:
            read, verdicts = [], []
            for decision in range(self.decision + 1, decisions[-1] + 1):
                read.append(decision)
                verdicts += self._advance([decision])
                if verdicts[-1] == turn:
                    break
            read, verdicts = read[-self.reads:], verdicts[-self.reads:]
        self.history.append((self.pending, read, verdicts))
        self.level = self.pending
        self.pending = None
        return verdicts

    def asserted(self, level):
        """Falling read: True where the flag asserts at level, from a released flag."""
        if self.lift and self.state is not False:
            self.turn_to(False, level + self.lift)
        self.apply(level)
        return verdict(self(turn=True if self.lift else None))

    def held(self, level):
        """Rising read: True where an asserted flag stays asserted at level."""
        if not self.lift:
            raise MeasurementError("a rising read needs a lift to assert the flag first")
        if self.state is not True:
            self.turn_to(True, level - self.lift)
        self.apply(level)
        return all(self(turn=False))

    def _remaining(self):
        """Rail-referred step still to settle, from the last two decisions of a single-pole response."""
        now, before = self.decision, self.decision - 1
        if before not in self.sampled or now not in self.sampled:
            return math.inf
        (difference, slope), (previous, _) = self.sampled[now], self.sampled[before]
        return abs(difference - previous) * self.ratio / (1 - self.ratio) / slope

    def _hold_at(self, level, turn):
        """Holds level until the inputs settle, at most as long as a step of its size needs,
        and never ends before decision first.

        Returns False if the flag turns to turn on the way, which puts the trip on the
        start's side of level.
        """
        self.set_level(level)
        change = self.tolerance if self.level is None else level - self.level
        self.level = level
        held = 0
        for _ in range(max(self.settle(change), self.first - self.decision)):
            held += 1
            if self._advance(self._next())[-1] == turn:
                return False
            if held >= 2 and self.decision >= self.first and self._remaining() <= self.tolerance:
                break
        return True

    def _ramp(self, start, step, extent, turn):
        """Moves the level by step a decision from start until the flag turns to turn.

        The trip lies between the input differences of the last two decisions, and
        is carried back to the rail through the settled difference at start and the
        divider's ratio there.
        """
        anchor, slope = self.sampled[self.decision]
        differences = [anchor]
        for count in range(1, int(math.ceil(extent / abs(step) - 1e-9)) + 1):
            level = start + count * step
            self.set_level(level)
            self.level = level
            verdict = self._advance(self._next())[-1]
            differences.append(self.sampled[self.decision][0])
            if verdict == turn:
                # a decision at the trip can resolve late: it may turn the flag after its own
                # read, so that the next evaluation sees the switched string, or kick the
                # inputs so far that the next one turns. Either way the inputs jump by more
                # than the ramp moves them, and the turn is given to the decision before.
                jump = abs(differences[-1] - differences[-2])
                if self._turned_before(self.decision, turn) or jump > JUMP * abs(step) * slope:
                    if count == 1:
                        return None
                    differences.pop()
                trip = 0.5 * (differences[-2] + differences[-1])
                found = start + (trip - anchor) / slope
                self.history.append((start, level, count, found))
                return found
        raise MeasurementError(f"the flag did not turn {'on' if turn else 'off'} within {extent * 1e3:.3g} mV "
                               f"of {start:.6g}")

    def _turned_before(self, decision, turn):
        """Whether the flag already read turn when the inputs of decision were sampled."""
        instant = self._instant(decision)
        time = self.last["time"]
        return logic_level(at(time, self.last[self.flag], instant), at(time, self.last[self.supply], instant)) == turn

    def _ramp_read(self, start, rate, extent, move, tries, turn):
        if not self.inputs:
            raise MeasurementError("a ramp read needs the comparator's inputs")
        if not (rate > 0 and extent > 0 and move != 0):
            raise ValueError("a ramp read needs a positive rate and extent and a move for the start")
        if self.decision is None:
            # the operating point often comes up with the flag held, so a read with a lift
            # starts lifted; the kick residue then settles while start is held
            first = start + (self.lift if turn else -self.lift)
            self.set_level(first)
            self.level = first
            self._advance([0])
        for _ in range(tries):
            if self.lift and self.state is not (not turn):
                self.turn_to(not turn, start + self.lift if turn else start - self.lift)
            if self._hold_at(start, turn):
                found = self._ramp(start, -rate if turn else rate, extent, turn)
                if found is not None:
                    return found
            start += move
        raise MeasurementError(f"the flag turned {'on' if turn else 'off'} at every start up to {start - move:.6g}")

    def falling(self, start, rate, extent, raise_by, tries=4):
        """Falling threshold from a released flag: the rail is held at start until settled,
        then lowered by rate a decision until the flag asserts.

        A flag that asserts while start is held moves start up by raise_by and tries again.
        """
        return self._ramp_read(start, rate, extent, abs(raise_by), tries, turn=True)

    def rising(self, start, rate, extent, lower_by, tries=4):
        """Rising threshold from an asserted flag: the rail is held at start until settled,
        then raised by rate a decision until the flag releases."""
        return self._ramp_read(start, rate, extent, -abs(lower_by), tries, turn=False)

    def hold(self, level, cycles):
        """Holds level for the next cycles decisions; returns that stretch of waveform and the decisions."""
        if self.decision is None:
            raise MeasurementError("a hold carries on a running transient")
        start_time = design.CLOCK_PERIOD_S * (self.decision + 1)
        self.set_level(level)
        verdicts = self._advance(self._next(cycles))
        self.level = level
        keep = self.last["time"] >= start_time
        return {name: values[keep] for name, values in self.last.items()}, verdicts

    def close(self):
        self.ng.command("delete all")
        self.ng.command("destroy all")
        self.stop_number = None


def find_threshold(apply, read, low, high, resolution, near=None):
    """Bisect an input: apply(x) sets it, read() returns the decisions taken there.

    With near given, the bracket starts near either side of the middle and widens
    up to low and high only where its check fails.
    """

    def asserted(x):
        apply(x)
        return verdict(read())

    if near is None:
        return bisect(asserted, low, high, resolution)
    return search(asserted, 0.5 * (low + high), near, 0.5 * (high - low), resolution)


def header_lines():
    lines = []
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = os.environ.get(variable)
        if not path or not os.path.isfile(path):
            raise SimulationError(f"{variable} does not name a file")
        lines += Path(path).read_text().splitlines()
    return lines


def bench_lines(vdd, core="tarmon_core"):
    return [
        f".include {ROOT}/spice/{core}.spice",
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
        f"xcore core 0 clk inp inn ibias outp outn aux {core}",
        "xlatch core 0 outp outn vref aux flag out_latch",
        "cflag flag 0 20f",
    ]


def main():
    parser = argparse.ArgumentParser(description="comparator offset by input bisection")
    parser.add_argument("--core", default="tarmon_core",
                        help="core subcircuit, with its file spice/CORE.spice (default tarmon_core)")
    core = parser.parse_args().core
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    log = open(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "offset.log"), "w")
    try:
        ng = Ngspice(log=log)
        for line in SETUP:
            ng.command(line)
        ng.circuit(["* comparator offset by input bisection"] + header_lines() + bench_lines(vdd, core))

        def apply(difference):
            ng.command(f"alter vinp dc={design.VREF_V + difference / 2:.9f}")
            ng.command(f"alter vinn dc={design.VREF_V - difference / 2:.9f}")

        read = DecisionReader(ng, "v(flag)", "v(core)", decisions=[1, 2])
        offset, steps = find_threshold(apply, read, -0.03, 0.03, 20e-6, near=OFFSET_NEAR)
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
