import os
import unittest

from tarmon.bisection import BracketError, search
from tarmon.ngspice import Ngspice, SimulationError
from tarmon.offset import SETUP, CarriedReader, DecisionReader, find_threshold, header_lines
from tarmon.waveform import MeasurementError

CORE = 1.8


def known_offset_circuit(offset, high=CORE):
    # the flag asserts when inp is below inn by more than the offset, after an RC like a latch output
    return [
        f"* comparator with a known offset of {offset} V",
        f"vcore core 0 dc {CORE}",
        "vinp inp 0 dc 1.0",
        "vinn inn 0 dc 1.0",
        f"bflag raw 0 v=(v(inp)-v(inn) < {offset}) ? {high} : 0",
        "rflag raw flag 1k",
        "cflag flag 0 20f",
    ]


class Simulated(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.ng = Ngspice()
        for line in SETUP:
            cls.ng.command(line)


class KnownOffset(Simulated):

    def extract(self, circuit, low=-0.03, high=0.03, near=None):
        self.ng.circuit(circuit)

        def apply(difference):
            self.ng.command(f"alter vinp dc={1.0 + difference / 2:.9f}")
            self.ng.command(f"alter vinn dc={1.0 - difference / 2:.9f}")

        read = DecisionReader(self.ng, "v(flag)", "v(core)", decisions=[1, 2], step=2e-9)
        return find_threshold(apply, read, low, high, 20e-6, near=near)[0]

    def test_offsets_from_a_near_bracket(self):
        # inside the first bracket and beyond it, on both sides
        for offset in (+1.3e-3, -2.5e-3, +9.0e-3, -14.0e-3):
            self.assertAlmostEqual(self.extract(known_offset_circuit(offset), near=6e-3), offset, delta=30e-6)

    def test_offset_beyond_a_near_bracket_and_the_limit_fails(self):
        with self.assertRaises(BracketError):
            self.extract(known_offset_circuit(+0.05), near=6e-3)

    def test_positive_offset(self):
        self.assertAlmostEqual(self.extract(known_offset_circuit(+4.0e-3)), 4.0e-3, delta=30e-6)

    def test_negative_offset(self):
        self.assertAlmostEqual(self.extract(known_offset_circuit(-2.5e-3)), -2.5e-3, delta=30e-6)

    def test_offset_beyond_the_bracket_fails(self):
        with self.assertRaises(BracketError):
            self.extract(known_offset_circuit(+0.05))

    def test_garbled_flag_fails(self):
        with self.assertRaises(MeasurementError):
            self.extract(known_offset_circuit(+4.0e-3, high=CORE / 2))


def lagging_circuit(threshold, high=CORE):
    # the input reaches the decision through 145 ns, as the tap follows the rail
    return [
        f"* comparator behind a lag, threshold {threshold} V",
        f"vcore core 0 dc {CORE}",
        "vin in 0 dc 1.0",
        "rin in lagged 145k",
        "cin lagged 0 1p",
        f"bflag raw 0 v=(v(lagged) < {threshold}) ? {high} : 0",
        "rflag raw flag 1k",
        "cflag flag 0 20f",
    ]


def timed_circuit(rise=1150e-9):
    # the flag is high for decision 11 alone, sampled at 1204 ns
    return [
        "* flag high for one cycle",
        f"vcore core 0 dc {CORE}",
        "vin in 0 dc 1.0",
        "rin in 0 1k",
        f"vflag flag 0 pwl(0 0 {rise} 0 {rise + 1e-9} {CORE} 1250n {CORE} 1251n 0)",
    ]


class Carried(Simulated):

    def reader(self, ratio=0.5, first=3, least=1, cycles=2000):
        def apply(level):
            self.ng.command(f"alter vin dc={level:.9f}")

        return CarriedReader(self.ng, "v(flag)", "v(core)", apply, ratio=ratio, tolerance=1e-5,
                             first=first, least=least, step=2e-9, cycles=cycles)

    def extract(self, circuit, ratio=0.5, near=3e-3, far=0.03):
        self.ng.circuit(circuit)
        reader = self.reader(ratio)
        try:
            return search(reader.asserted, 1.0, near, far, 2e-5)[0]
        finally:
            reader.close()

    def test_settle_cycles(self):
        reader = self.reader()
        self.assertEqual(reader.settle(1e-3), 8)
        self.assertEqual(reader.settle(-1e-3), 8)
        self.assertEqual(reader.settle(4e-5), 3)
        self.assertEqual(reader.settle(1e-5), 1)
        self.assertEqual(reader.settle(0.0), 1)
        self.assertEqual(self.reader(ratio=0.25).settle(1e-3), 5)
        self.assertEqual(self.reader(least=4).settle(1e-5), 4)
        self.assertEqual(self.reader(least=4).settle(1e-3), 8)

    def test_decisions_read_on_time(self):
        self.ng.circuit(timed_circuit())
        reader = self.reader(first=10)
        try:
            reader.apply(1.0)
            self.assertEqual(reader(), [False, True])
            self.assertEqual(reader.history[-1][1], [10, 11])
            reader.apply(1.0)
            self.assertEqual(reader(), [False, False])
            self.assertEqual(reader.history[-1][1], [12, 13])
            time = self.ng.vector("time")
            self.assertAlmostEqual(time[-1], 1405e-9, delta=1e-12)
        finally:
            reader.close()

    def test_late_decision_is_read_once_the_clock_falls(self):
        # a decision that resolves 47 ns into evaluation 11, as a metastable one at ss_cold did
        self.ng.circuit(timed_circuit(rise=1197e-9))
        reader = self.reader(first=10)
        try:
            reader.apply(1.0)
            self.assertEqual(reader(), [False, True])
        finally:
            reader.close()

    def test_threshold_above(self):
        self.assertAlmostEqual(self.extract(lagging_circuit(1.0011)), 1.0011, delta=2e-5)

    def test_threshold_below_after_widening(self):
        self.assertAlmostEqual(self.extract(lagging_circuit(0.9952)), 0.9952, delta=2e-5)

    @unittest.expectedFailure
    def test_short_settling_is_seen(self):
        # listed miss: a whole search with too few cycles after each step lands only 31 uV off here,
        # because its last steps are small, so the single step below is the case that sees it
        level = self.extract(lagging_circuit(1.0011), ratio=0.01)
        self.assertGreater(abs(level - 1.0011), 5e-5)

    def test_step_across_reads_the_far_side_once_settled(self):
        for ratio, far_side in ((0.5, True), (0.01, False)):
            self.ng.circuit(lagging_circuit(1.0011))
            reader = self.reader(ratio)
            try:
                self.assertTrue(reader.asserted(0.99))
                self.assertEqual(not reader.asserted(1.0015), far_side)
            finally:
                reader.close()

    def test_threshold_beyond_far_fails(self):
        with self.assertRaises(BracketError):
            self.extract(lagging_circuit(1.05))

    def test_garbled_flag_fails(self):
        with self.assertRaises(MeasurementError):
            self.extract(lagging_circuit(1.0011, high=CORE / 2))

    def test_read_before_apply_fails(self):
        self.ng.circuit(lagging_circuit(1.0011))
        reader = self.reader()
        with self.assertRaises(MeasurementError):
            reader()

    def test_cycle_limit_fails(self):
        self.ng.circuit(lagging_circuit(1.0011))
        reader = self.reader(cycles=30)
        try:
            with self.assertRaises(MeasurementError):
                search(reader.asserted, 1.0, 3e-3, 0.03, 2e-5)
        finally:
            reader.close()


def hysteresis_circuit(falling, rising, high=CORE):
    # a held flag moves the threshold from falling to rising, as the shorted foot of the string does
    return [
        f"* comparator with hysteresis behind a lag, thresholds {falling} and {rising} V",
        f"vcore core 0 dc {CORE}",
        "vin in 0 dc 1.0",
        "rin in lagged 145k",
        "cin lagged 0 1p",
        f"bflag raw 0 v=(v(lagged) < (v(flag) > {CORE / 2} ? {rising} : {falling})) ? {high} : 0",
        "rflag raw flag 1k",
        "cflag flag 0 20f",
    ]


class CarriedWithHysteresis(Simulated):

    def reader(self, lift=0.08, turn=20):
        def apply(level):
            self.ng.command(f"alter vin dc={level:.9f}")

        return CarriedReader(self.ng, "v(flag)", "v(core)", apply, ratio=0.5, tolerance=1e-5,
                             first=3, step=2e-9, lift=lift, turn=turn)

    def thresholds(self, falling, rising, lift=0.08):
        self.ng.circuit(hysteresis_circuit(falling, rising))
        reader = self.reader(lift)
        try:
            found_falling, _ = search(reader.asserted, 1.0, 3e-3, 0.03, 2e-5)
            found_rising, _ = search(reader.held, found_falling + 0.05, 3e-3, 0.03, 2e-5)
        finally:
            reader.close()
        return found_falling, found_rising

    def test_both_thresholds(self):
        falling, rising = self.thresholds(1.0011, 1.0517)
        self.assertAlmostEqual(falling, 1.0011, delta=2e-5)
        self.assertAlmostEqual(rising, 1.0517, delta=2e-5)

    def test_both_thresholds_after_widening(self):
        falling, rising = self.thresholds(0.9952, 1.0383)
        self.assertAlmostEqual(falling, 0.9952, delta=2e-5)
        self.assertAlmostEqual(rising, 1.0383, delta=2e-5)

    def test_falling_reads_without_a_lift_fail(self):
        self.ng.circuit(hysteresis_circuit(1.0011, 1.0517))
        reader = self.reader(lift=0.0)
        try:
            with self.assertRaises(BracketError):
                search(reader.asserted, 1.0, 3e-3, 0.03, 2e-5)
        finally:
            reader.close()

    def test_rising_read_without_a_lift_fails(self):
        self.ng.circuit(hysteresis_circuit(1.0011, 1.0517))
        reader = self.reader(lift=0.0)
        try:
            with self.assertRaises(MeasurementError):
                reader.held(1.05)
        finally:
            reader.close()

    def test_flag_that_never_releases_fails(self):
        self.ng.circuit(hysteresis_circuit(1.0011, 1.2))
        reader = self.reader(turn=6)
        try:
            self.assertTrue(reader.held(0.99))
            with self.assertRaises(MeasurementError):
                reader.asserted(1.0)
        finally:
            reader.close()

    def test_read_stops_at_the_first_turn(self):
        self.ng.circuit(hysteresis_circuit(1.0011, 1.0517))
        reader = self.reader()
        try:
            self.assertFalse(reader.asserted(1.01))
            start = reader.decision
            window_end = start + reader.settle(0.99 - 1.01) + reader.reads - 1
            self.assertTrue(reader.asserted(0.99))
            self.assertLess(reader.decision, window_end)
            self.assertTrue(reader.history[-1][2][-1])

            # the same level read with the whole window gives the same verdict
            self.assertFalse(reader.asserted(1.01))
            reader.apply(0.99)
            self.assertTrue(any(reader()))
        finally:
            reader.close()

    def test_read_near_the_threshold_waits_for_the_whole_window(self):
        self.ng.circuit(hysteresis_circuit(1.0011, 1.0517))
        reader = self.reader()
        try:
            self.assertFalse(reader.asserted(1.002))
            start = reader.decision
            self.assertFalse(reader.asserted(1.0012))
            self.assertEqual(reader.decision, start + reader.settle(1.0012 - 1.002) + reader.reads - 1)
        finally:
            reader.close()

    def test_hold_returns_its_own_stretch(self):
        self.ng.circuit(hysteresis_circuit(1.0011, 1.0517))
        reader = self.reader()
        try:
            self.assertFalse(reader.asserted(1.01))
            last = reader.decision
            data, decisions = reader.hold(0.999, 12)
            self.assertEqual(len(decisions), 12)
            self.assertEqual(reader.decision, last + 12)
            self.assertAlmostEqual(data["time"][0], 100e-9 * (last + 1), delta=2.1e-9)
            self.assertFalse(decisions[0])
            self.assertTrue(decisions[-1])
        finally:
            reader.close()


HALVING_DIVIDER = [
    f"vcore core 0 dc {CORE}",
    "vin in 0 dc 1.0",
    "vref ref 0 dc 0",
    "rtop in tap 145k",
    "rbottom tap 0 145k",
    "ctap tap 0 2p",
]


def divided_circuit(falling, rising=None, high=CORE):
    # the rail reaches the decision halved, through 145 ns; with rising given, a held flag moves
    # the threshold there, as the shorted foot of the string does
    threshold = f"{falling / 2}" if rising is None else f"(v(flag) > {CORE / 2} ? {rising / 2} : {falling / 2})"
    return [
        f"* comparator behind a halving divider, thresholds {falling} and {rising} V",
        *HALVING_DIVIDER,
        f"bflag raw 0 v=(v(tap) - v(ref) < {threshold}) ? {high} : 0",
        "rflag raw flag 1k",
        "cflag flag 0 20f",
    ]


def switched_circuit(delay):
    # a held flag shortens the divider's ratio from 0.5 to 0.475, as S_h does, through a
    # flag that turns a delay after the decision, so a turn can land after its own read
    return [
        f"* comparator whose held flag lowers the divider ratio, flag {delay} late",
        *HALVING_DIVIDER,
        f"bflag raw 0 v=(v(tap) - v(ref) < 0.50055) ? {CORE} : 0",
        f"tdelay raw 0 late 0 z0=50 td={delay}",
        "rlate late 0 50",
        "rflag late flag 1k",
        "cflag flag 0 20f",
        f"bshift tap 0 i=v(flag) / {CORE} * v(tap) / 1.379meg",
    ]


class Ramped(Simulated):
    RATE = 50e-6

    def reader(self, lift=0.08, inputs=("v(tap)", "v(ref)")):
        def apply(level):
            self.ng.command(f"alter vin dc={level:.9f}")

        return CarriedReader(self.ng, "v(flag)", "v(core)", apply, ratio=0.6, tolerance=1e-5, first=3, step=2e-9,
                             lift=lift, inputs=inputs, divided=("v(tap)", "v(in)"))

    def falling(self, circuit, start, lift=0.08):
        self.ng.circuit(circuit)
        reader = self.reader(lift)
        try:
            return reader.falling(start, self.RATE, 0.02, 0.004)
        finally:
            reader.close()

    def test_falling_threshold(self):
        self.assertAlmostEqual(self.falling(divided_circuit(1.0011), 1.003), 1.0011, delta=1.5 * self.RATE)

    def test_falling_threshold_far_under_the_start(self):
        self.assertAlmostEqual(self.falling(divided_circuit(0.9952), 1.003), 0.9952, delta=1.5 * self.RATE)

    def test_falling_threshold_over_the_start(self):
        # the flag asserts while the start is held, so the start moves up and the read is made again
        self.assertAlmostEqual(self.falling(divided_circuit(1.0053, 1.0553), 1.003), 1.0053, delta=1.5 * self.RATE)

    def both(self, circuit):
        """Falling threshold from 1.003 V, then rising from 45 mV above it."""
        self.ng.circuit(circuit)
        reader = self.reader()
        try:
            found_falling = reader.falling(1.003, self.RATE, 0.02, 0.004)
            return found_falling, reader.rising(found_falling + 0.045, self.RATE, 0.02, 0.004)
        finally:
            reader.close()

    def test_both_thresholds_with_hysteresis(self):
        for falling, rising in ((1.0011, 1.0517), (0.9952, 1.0383)):
            found_falling, found_rising = self.both(divided_circuit(falling, rising))
            self.assertAlmostEqual(found_falling, falling, delta=1.5 * self.RATE)
            self.assertAlmostEqual(found_rising, rising, delta=1.5 * self.RATE)

    def test_rising_threshold_under_the_start(self):
        # the flag releases while the start is held, so the start moves down
        self.ng.circuit(divided_circuit(1.0011, 1.0517))
        reader = self.reader()
        try:
            reader.falling(1.003, self.RATE, 0.02, 0.004)
            self.assertAlmostEqual(reader.rising(1.055, self.RATE, 0.02, 0.004), 1.0517, delta=1.5 * self.RATE)
        finally:
            reader.close()

    def test_hold_ends_once_settled(self):
        # 145 ns against the 100 ns clock settles by 0.5 a cycle, faster than the bound of 0.6
        self.ng.circuit(divided_circuit(1.0011))
        reader = self.reader(lift=0.0)
        try:
            reader.falling(1.003, self.RATE, 0.02, 0.004)
            reader.apply(1.003)
            self.assertTrue(reader._hold_at(1.05, turn=True))
            start = reader.decision
            self.assertTrue(reader._hold_at(1.003, turn=True))
            self.assertLess(reader.decision - start, reader.settle(1.003 - 1.05))
            self.assertLess(reader._remaining(), reader.tolerance)
        finally:
            reader.close()

    def test_flag_that_turns_after_its_read(self):
        # falling at 2 x 0.50055 V; rising where 0.475 of the rail reaches 0.50055 V
        for delay in ("5n", "45n", "70n"):
            found_falling, found_rising = self.both(switched_circuit(delay))
            self.assertAlmostEqual(found_falling, 1.0011, delta=2 * self.RATE)
            self.assertAlmostEqual(found_rising, 0.50055 / 0.475, delta=2 * self.RATE)

    def test_garbled_flag_fails(self):
        with self.assertRaises(MeasurementError):
            self.falling(divided_circuit(1.0011, high=CORE / 2), 1.003)

    def test_flag_that_never_turns_fails(self):
        with self.assertRaises(MeasurementError):
            self.falling(divided_circuit(0.97), 1.003)

    def test_read_without_inputs_fails(self):
        self.ng.circuit(divided_circuit(1.0011))
        reader = self.reader(inputs=None)
        try:
            with self.assertRaises(MeasurementError):
                reader.falling(1.003, self.RATE, 0.02, 0.004)
        finally:
            reader.close()


class MissingInputs(unittest.TestCase):
    def test_missing_header_fails(self):
        saved = os.environ.pop("SIGNOFF_HEADER", None)
        try:
            with self.assertRaises(SimulationError):
                header_lines()
        finally:
            if saved is not None:
                os.environ["SIGNOFF_HEADER"] = saved


if __name__ == "__main__":
    unittest.main()
