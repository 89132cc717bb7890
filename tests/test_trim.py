"""The trim search read back from its waveform: known parts, a logic that misread its flag, and
waveforms that must fail."""

import unittest

import numpy as np

from tarmon.model import BITS, DECISIONS_PER_BIT, KEEP, SETTLE
from tarmon.ngspice import SimulationError
from tarmon.trim import search_from_waveform

PERIOD = 100e-9
CORE = 1.8
STOP = 12.6e-6
STEP = 0.5e-9
FIRST_EDGE = 2  # the search starts at the clock edge at 250.5 ns, as in the trim bench


def logic_codes(keeps):
    """Trial code of each bit and the result, for a logic that keeps bit j when keeps(j, trial)."""
    result, trials = 0, []
    for bit in range(BITS - 1, -1, -1):
        trial = result | (1 << bit)
        trials.append(trial)
        if keeps(bit, trial):
            result = trial
    return trials, result


def waveform(part, logic_part=None, clock_edges=None, done=True, flag_delay=5e-9):
    """A search on an ideal part whose flag asserts at every trial code at or under part.

    logic_part, where given, is the part that the logic's code pins and result follow, as
    for a logic that saw another flag than the waveform's.
    """
    time = np.arange(0.0, STOP + STEP / 2, STEP)
    edges = [50.5e-9 + k * PERIOD for k in range(int(STOP / PERIOD))]
    if clock_edges is not None:
        edges = edges[:clock_edges]
    clk = np.zeros_like(time)
    for edge in edges:
        clk[(time >= edge - 0.5e-9) & (time < edge + 49.5e-9)] = CORE
    logic = part if logic_part is None else logic_part
    trials, result = logic_codes(lambda bit, trial: trial <= logic)

    code = np.full_like(time, 16.0)
    flag = np.zeros_like(time)
    for index in range(BITS * DECISIONS_PER_BIT):
        k = FIRST_EDGE + index
        if k + 1 >= len(edges):
            break
        trial = trials[index // DECISIONS_PER_BIT]
        window = (time >= edges[k] + 1e-9) & (time < edges[k + 1] + 1e-9)
        code[window] = trial
        # the decision at edge k settles the flag flag_delay after it, until the next decision
        held = (time >= edges[k] + flag_delay) & (time < edges[k + 1] + flag_delay)
        flag[held] = CORE if trial <= part else 0.0
    finish = FIRST_EDGE + BITS * DECISIONS_PER_BIT
    trim_done = np.zeros_like(time)
    if done and finish < len(edges):
        code[time >= edges[finish] + 1e-9] = result
        trim_done[time >= edges[finish] + 2e-9] = CORE
    codes = [np.where((code.astype(int) >> b) & 1, CORE, 0.0) for b in range(BITS)]
    supply = np.full_like(time, CORE)
    return time, clk, flag, supply, codes, trim_done


class KnownParts(unittest.TestCase):
    def test_parts_across_the_codes(self):
        for part in (0, 4, 13, 15, 16, 17, 18, 31):
            with self.subTest(part=part):
                self.assertEqual(search_from_waveform(*waveform(part)), part)

    def test_flag_asserted_and_released_at_the_start(self):
        # parts over 16 hold the flag through the first bit, parts under it release it
        self.assertEqual(search_from_waveform(*waveform(18)), 18)
        self.assertEqual(search_from_waveform(*waveform(14)), 14)

    def test_late_decisions_are_read_before_the_next_edge(self):
        self.assertEqual(search_from_waveform(*waveform(17, flag_delay=60e-9)), 17)

    def test_votes_follow_the_logic(self):
        # a flag that asserts in only the settling and the first KEEP - 1 counted decisions of a bit
        # loses that bit: the replay counts as the logic does
        time, clk, flag, supply, codes, done = waveform(31)
        first = 50.5e-9 + FIRST_EDGE * PERIOD
        lost = (time >= first + (SETTLE + KEEP - 1) * PERIOD + 5e-9) & (time < first + DECISIONS_PER_BIT * PERIOD + 5e-9)
        flag[lost] = 0.0
        with self.assertRaisesRegex(SimulationError, "not 8"):
            search_from_waveform(time, clk, flag, supply, codes, done)


class MisreadFlag(unittest.TestCase):
    def test_logic_that_lost_its_first_bit_fails(self):
        # the flag holds for part 18 while the logic dropped bit 4, as for a logic that saw a low flag
        with self.assertRaisesRegex(SimulationError, "made at code"):
            search_from_waveform(*waveform(18, logic_part=4))

    def test_logic_that_lost_a_low_bit_fails(self):
        with self.assertRaisesRegex(SimulationError, "made at code"):
            search_from_waveform(*waveform(14, logic_part=13))


class Garbled(unittest.TestCase):
    def test_no_trim_done_fails(self):
        with self.assertRaisesRegex(SimulationError, "never rises"):
            search_from_waveform(*waveform(16, done=False))

    def test_clock_that_stops_fails(self):
        # a waveform whose clock stops midway while the logic still finishes
        time, clk, flag, supply, codes, done = waveform(16)
        clk[time > 6e-6] = 0.0
        with self.assertRaisesRegex(SimulationError, "clock edges"):
            search_from_waveform(time, clk, flag, supply, codes, done)

    def test_logic_that_stops_early_fails(self):
        with self.assertRaisesRegex(SimulationError, "never rises"):
            search_from_waveform(*waveform(16, clock_edges=60))

    def test_missing_values_fail(self):
        time, clk, flag, supply, codes, done = waveform(16)
        flag[1000] = np.nan
        with self.assertRaisesRegex(SimulationError, "flag waveform is garbled"):
            search_from_waveform(time, clk, flag, supply, codes, done)

    def test_time_that_runs_back_fails(self):
        time, clk, flag, supply, codes, done = waveform(16)
        time[500] = time[499]
        with self.assertRaisesRegex(SimulationError, "time axis"):
            search_from_waveform(time, clk, flag, supply, codes, done)

    def test_short_code_bus_fails(self):
        time, clk, flag, supply, codes, done = waveform(16)
        codes[2] = codes[2][:-1]
        with self.assertRaisesRegex(SimulationError, "code2 waveform is garbled"):
            search_from_waveform(time, clk, flag, supply, codes, done)


if __name__ == "__main__":
    unittest.main()
