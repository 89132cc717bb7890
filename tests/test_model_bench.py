import unittest

import numpy as np

from tarmon import model_bench
from tarmon.waveform import MeasurementError


class SwitchResistance(unittest.TestCase):
    def test_known_answer(self):
        # 3300 in parallel with 80 is 78.1065 ohm
        self.assertAlmostEqual(model_bench.switch_resistance(3300 * 80 / 3380, 3300.0), 80.0, delta=1e-9)
        self.assertAlmostEqual(model_bench.switch_resistance(3300 * 160 / 3460, 3300.0), 160.0, delta=1e-9)

    def test_foot_that_no_switch_explains(self):
        for parallel in (3300.0, 4000.0, 0.0, -78.0):
            with self.assertRaises(MeasurementError):
                model_bench.switch_resistance(parallel, 3300.0)


class Residue(unittest.TestCase):
    def test_known_answer(self):
        # 0.2 mV at the start, -1.6 and -2.0 mV at the two instants: -1.8 - 0.2 = -2.0 mV
        time = np.array([0.0, 849.5e-9, 949.5e-9, 1e-6])
        difference = np.array([0.2e-3, -1.6e-3, -2.0e-3, -2.0e-3])
        self.assertAlmostEqual(model_bench.residue_from(time, difference), -2.0e-3, delta=1e-12)
        self.assertAlmostEqual(model_bench.residue_from(time, -difference), 2.0e-3, delta=1e-12)

    def test_waveform_that_stops_short(self):
        time = np.array([0.0, 900e-9])
        with self.assertRaises(MeasurementError):
            model_bench.residue_from(time, np.array([0.0, -1e-3]))


class Decisions(unittest.TestCase):
    def test_all_on_the_expected_side(self):
        model_bench.check_decisions([True] * 8, True, "test")
        model_bench.check_decisions([False] * 8, False, "test")

    def test_one_on_the_wrong_side_in_either_order(self):
        for decisions in ([False] + [True] * 7, [True] * 7 + [False]):
            with self.assertRaises(MeasurementError):
                model_bench.check_decisions(decisions, True, "test")
        with self.assertRaises(MeasurementError):
            model_bench.check_decisions([True] + [False] * 7, False, "test")

    def test_no_decisions(self):
        with self.assertRaises(MeasurementError):
            model_bench.check_decisions([], True, "test")


class PinnedFrontEnd(unittest.TestCase):
    def test_divider_flag_pin_brought_out(self):
        lines = model_bench.pinned_front_end()
        self.assertIn(".subckt tarmon_pinned vrail vdd vss vref ibias clk code0 code1 code2 code3 code4 trim_run flag "
                      "hyst_flag", lines)
        self.assertIn("xdivider vrail vdd vss vref code0 code1 code2 code3 code4 hyst_flag trim_run tap ref divider", lines)
        self.assertIn("xlatch vdd vss outp outn vref aux flag out_latch", lines)


if __name__ == "__main__":
    unittest.main()
