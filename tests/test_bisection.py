import unittest

from tarmon.bisection import BracketError, bisect, steps_needed, verdict
from tarmon.waveform import MeasurementError


class Bisection(unittest.TestCase):
    def test_positive_threshold(self):
        level, steps = bisect(lambda x: x < 3.1e-3, -0.02, 0.02, 1e-5)
        self.assertAlmostEqual(level, 3.1e-3, delta=1e-5)
        self.assertEqual(steps, steps_needed(0.04, 1e-5))

    def test_negative_threshold(self):
        level, _ = bisect(lambda x: x < -3.1e-3, -0.02, 0.02, 1e-5)
        self.assertAlmostEqual(level, -3.1e-3, delta=1e-5)

    def test_threshold_outside_bracket_fails(self):
        with self.assertRaises(BracketError):
            bisect(lambda x: x < 0.05, -0.02, 0.02, 1e-5)
        with self.assertRaises(BracketError):
            bisect(lambda x: x < -0.05, -0.02, 0.02, 1e-5)

    def test_reversed_sense_fails(self):
        with self.assertRaises(BracketError):
            bisect(lambda x: x > 1e-3, -0.02, 0.02, 1e-5)

    def test_step_limit(self):
        with self.assertRaises(MeasurementError):
            bisect(lambda x: x < 1e-3, -0.02, 0.02, 1e-12, max_steps=10)

    def test_verdict(self):
        self.assertTrue(verdict([True, True]))
        self.assertTrue(verdict([False, True]))
        self.assertFalse(verdict([False, False]))
        with self.assertRaises(MeasurementError):
            verdict([])


if __name__ == "__main__":
    unittest.main()
