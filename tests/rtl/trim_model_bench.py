"""cocotb bench of tarmon_trim with the threshold model as its comparator."""

import json
import os
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import RisingEdge, Timer
from cocotb.utils import get_sim_time

from tarmon import design
from tarmon.model import BITS, DECISIONS_PER_BIT, TRIM_POINT, Model, Parameters, model_search, search

PERIOD_NS = 100
DECISION_NS = 20
SEARCH_CYCLES = BITS * DECISIONS_PER_BIT
RAIL_V = design.TRIM_RAIL_V
SEED = 1
RANDOM_PARTS = 100
PARTS_PER_EDGE = 8
SCENARIOS = ("single", "repeat", "interrupt", "reset_low", "reset_held")
LOGGED = 40


@dataclass
class Part:
    name: str
    model: Model
    offset: float
    kind: str
    near_edge: bool


@dataclass
class Decision:
    edge_ns: float
    code: object
    draw: float
    trim_run: object
    code_in: object
    trim_done: object
    trim_code: object


def level(handle):
    value = handle.value
    if not value.is_resolvable:
        return None
    if hasattr(value, "to_unsigned"):
        return value.to_unsigned()
    return int(value)


def now():
    return get_sim_time(unit="ns")


def edge_offset(model, code):
    """Input offset that puts the part's threshold at code exactly on the trim rail."""
    return (RAIL_V - model.threshold(code)) * model.ratio(code, TRIM_POINT[1])


def is_near_edge(model, offset):
    for code in range(1, design.CODES):
        sigma = model.input_noise() / model.ratio(code, TRIM_POINT[1])
        if abs(model.threshold(code, offset=offset) - RAIL_V) <= sigma:
            return True
    return False


def make_parts(path, rng):
    model = Model(Parameters.load(path))
    stem = Path(path).stem
    sigma = model.input_noise()
    bottom = edge_offset(model, 1)
    top = edge_offset(model, design.CODES - 1)
    offsets = []

    # within a noise sigma of every code edge
    for code in range(1, design.CODES):
        for _ in range(PARTS_PER_EDGE):
            offsets.append(("edge", edge_offset(model, code) + rng.uniform(-1, 1) * sigma))

    # spread over the whole range
    for offset in rng.uniform(bottom - 2e-3, top + 2e-3, RANDOM_PARTS):
        offsets.append(("random", float(offset)))

    # trimmed to the ends of the range
    for extra in (5e-3, 15e-3, 60e-3, 100e-3):
        offsets.append(("bottom", bottom - extra))
        offsets.append(("top", top + extra))

    order = rng.permutation(len(offsets))
    return [
        Part(f"{stem}:{number}", model, offsets[i][1], offsets[i][0], is_near_edge(model, offsets[i][1]))
        for number, i in enumerate(order)
    ]


class FrontEnd:
    """Comparator and out_latch: one model decision in each high phase, held on flag until the next."""

    def __init__(self, dut, bench):
        self.dut = dut
        self.bench = bench
        self.part = None
        self.rng = None
        self.decisions = []

    async def run(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.clk)
            edge = now()
            await Timer(DECISION_NS, unit="ns")
            code = level(dut.code)
            draw = float(self.rng.standard_normal()) if self.rng is not None else 0.0
            decision = Decision(edge, code, draw, level(dut.trim_run), level(dut.code_in),
                                level(dut.trim_done), level(dut.trim_code))
            self.decisions.append(decision)

            if decision.trim_run == 0 and (code is None or code != decision.code_in):
                self.bench.fail("code_in", f"code {code} with code_in {decision.code_in} and trim_run low")

            asserted = False
            if self.part is not None and code is not None:
                asserted = self.part.model.decide(RAIL_V, code, draw, self.part.offset)
            dut.flag.value = int(asserted)


class Bench:
    def __init__(self, dut):
        self.dut = dut
        self.rng = np.random.default_rng(SEED)
        self.front_end = FrontEnd(dut, self)
        self.failures = Counter()
        self.logged = 0
        self.searches = 0
        self.done_rises = []
        self.outcomes = Counter()

    def fail(self, kind, text):
        self.failures[kind] += 1
        if self.logged < LOGGED:
            part = self.front_end.part.name if self.front_end.part else "-"
            self.dut._log.error("%s at %.0f ns, part %s: %s", kind, now(), part, text)
            self.logged += 1

    async def watch_done(self):
        while True:
            await RisingEdge(self.dut.trim_done)
            self.done_rises.append(now())

    async def edges(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.clk)

    async def phase(self):
        """A random point of the cycle away from both clock edges."""
        await Timer(int(self.rng.choice([5, 15, 30, 45, 55, 70, 85, 95])), unit="ns")

    async def settle(self):
        await Timer(1, unit="ns")

    async def idle(self, cycles):
        """trim_run low for cycles, with code_in moved at random."""
        dut = self.dut
        for _ in range(cycles):
            await RisingEdge(dut.clk)
            if self.rng.random() < 0.5:
                await self.phase()
                dut.code_in.value = int(self.rng.integers(design.CODES))
                await self.settle()
                if level(dut.code) != level(dut.code_in):
                    self.fail("code_in", f"code {level(dut.code)} after code_in moved to {level(dut.code_in)}")

    async def drop_run(self):
        dut = self.dut
        await self.phase()
        dut.trim_run.value = 0
        await self.settle()
        if level(dut.code) != level(dut.code_in):
            self.fail("code_in", f"code {level(dut.code)} against code_in {level(dut.code_in)} as trim_run falls")

    async def reset_pulse(self, release_run):
        """rst_n low from a random phase; trim_run dropped in reset if release_run is set."""
        dut = self.dut
        await self.phase()
        dut.rst_n.value = 0
        await self.settle()
        if level(dut.trim_done) != 0 or level(dut.trim_code) != 0:
            self.fail("reset", f"trim_done {level(dut.trim_done)} trim_code {level(dut.trim_code)} in reset")
        if release_run:
            await self.edges(1)
            await self.drop_run()
        await self.edges(int(self.rng.integers(1, 4)))
        await Timer(PERIOD_NS // 2 + 20, unit="ns")
        dut.rst_n.value = 1
        await self.settle()
        return now()

    async def partial(self):
        """A search cut short after a random number of cycles."""
        self.dut.trim_run.value = 1
        await self.edges(int(self.rng.integers(1, SEARCH_CYCLES)))

    async def full_search(self, start_ns=None):
        """A whole search from trim_run's rise, or from start_ns with trim_run already high, checked against the model."""
        dut = self.dut
        if start_ns is None:
            await self.phase()
            dut.trim_run.value = 1
            await self.settle()
            start_ns = now() - 1
            if level(dut.trim_done) != 0:
                self.fail("done_early", "trim_done high as trim_run rises")
        first = len(self.front_end.decisions)
        hold = int(self.rng.integers(1, 6))

        # code_in moves during the search too, and must change nothing
        for _ in range(SEARCH_CYCLES + hold):
            await RisingEdge(dut.clk)
            if self.rng.random() < 0.05:
                dut.code_in.value = int(self.rng.integers(design.CODES))
        await Timer(DECISION_NS + 1, unit="ns")

        decisions = [d for d in self.front_end.decisions[first:] if d.edge_ns > start_ns]
        if len(decisions) < SEARCH_CYCLES + 1:
            self.fail("bench", f"only {len(decisions)} decisions after the start")
            return
        start_edge = decisions[0].edge_ns
        searched = decisions[:SEARCH_CYCLES]
        after = decisions[SEARCH_CYCLES:]
        self.searches += 1
        self.check_search(searched, after, start_ns, start_edge)

    def check_search(self, searched, after, start_ns, start_edge):
        part = self.front_end.part
        draws = [d.draw for d in searched]
        expected = model_search(part.model, draws, RAIL_V, part.offset)
        trials = []

        def recorded(code, index):
            trials.append(code)
            return part.model.decide(RAIL_V, code, draws[index], part.offset)

        if search(recorded) != expected:
            self.fail("bench", "search and model_search disagree")
        self.outcomes[(part.kind, expected == part.model.likely_code(offset=part.offset))] += 1
        if part.kind == "bottom" and expected != 0 or part.kind == "top" and expected != design.CODES - 1:
            self.fail("bench", f"{part.kind} part searched to {expected}")

        codes = [d.code for d in searched]
        if codes != trials:
            index = next(i for i, (a, b) in enumerate(zip(codes, trials)) if a != b)
            self.fail("sequence", f"decision {index} made at code {codes[index]}, model asked for {trials[index]}")

        early = [i for i, d in enumerate(searched) if d.trim_done != 0]
        if early:
            self.fail("done_early", f"trim_done high at decision {early[0]}")
        if any(d.trim_done != 1 for d in after):
            self.fail("done_late", f"trim_done {[d.trim_done for d in after]} from decision {SEARCH_CYCLES} on")
        rises = [t for t in self.done_rises if t > start_ns]
        if rises != [start_edge + SEARCH_CYCLES * PERIOD_NS]:
            self.fail("done_time", f"trim_done rose at {rises} ns, expected {start_edge + SEARCH_CYCLES * PERIOD_NS} ns")

        found = [d.trim_code for d in after]
        if any(code != expected for code in found):
            self.fail("trim_code", f"trim_code {found[0]}, model {expected} (offset {1e3 * part.offset:+.4f} mV)")
        if any(d.code != expected for d in after):
            self.fail("hold", f"code {[d.code for d in after]} while trim_run stays high, model {expected}")

    async def after_search(self):
        """trim_run falls; the result must stay on trim_code."""
        dut = self.dut
        result = level(dut.trim_code)
        await self.drop_run()
        await self.idle(int(self.rng.integers(1, 5)))
        if level(dut.trim_code) != result:
            self.fail("trim_code", f"trim_code moved from {result} to {level(dut.trim_code)} with trim_run low")

    async def run_part(self, number, part, scenario):
        self.front_end.part = part
        self.front_end.rng = np.random.default_rng([SEED, number])
        self.front_end.decisions = []
        self.done_rises = []
        await self.idle(int(self.rng.integers(1, 4)))

        if scenario == "repeat":
            await self.full_search()
            await self.after_search()
        elif scenario == "interrupt":
            await self.partial()
            await self.drop_run()
            await self.idle(int(self.rng.integers(1, 4)))
        elif scenario == "reset_low":
            await self.partial()
            await self.reset_pulse(release_run=True)
            await self.idle(int(self.rng.integers(1, 3)))
        elif scenario == "reset_held":
            await self.partial()
            released = await self.reset_pulse(release_run=False)
            await self.full_search(start_ns=released)
            await self.after_search()
            return

        await self.full_search()
        await self.after_search()


@cocotb.test()
async def trim_against_model(dut):
    bench = Bench(dut)
    paths = sorted(os.environ["TARMON_MODELS"].split(os.pathsep))
    parts = [part for path in paths for part in make_parts(path, bench.rng)]

    dut.rst_n.value = 0
    dut.trim_run.value = 0
    dut.flag.value = 0
    dut.code_in.value = design.MIDDLE_CODE
    Clock(dut.clk, PERIOD_NS, unit="ns").start(start_high=False)
    await Timer(3 * PERIOD_NS + 30, unit="ns")
    dut.rst_n.value = 1
    cocotb.start_soon(bench.front_end.run())
    cocotb.start_soon(bench.watch_done())

    for number, part in enumerate(parts):
        await bench.run_part(number, part, SCENARIOS[number % len(SCENARIOS)])

    result = {
        "completed": True,
        "models": paths,
        "parts": len(parts),
        "near_edge_parts": sum(part.near_edge for part in parts),
        "searches": bench.searches,
        "failures": sum(bench.failures.values()),
        "by_kind": dict(bench.failures),
        "likely_code_agrees": {f"{kind} {agrees}": count for (kind, agrees), count in sorted(bench.outcomes.items())},
    }
    with open(os.environ["TARMON_RESULT"], "w") as handle:
        json.dump(result, handle, indent=2)
    assert result["failures"] == 0, f"{result['failures']} mismatches: {dict(bench.failures)}"
