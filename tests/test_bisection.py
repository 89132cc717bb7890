import unittest

from tarmon.bisection import BracketError, bisect, search, steps_needed, verdict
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



class Search(unittest.TestCase):
    def counted(self, threshold):
        levels = []

        def asserted(x):
            levels.append(x)
            return x < threshold

        return asserted, levels

    def test_inside_the_near_bracket(self):
        asserted, levels = self.counted(3.0011)
        level, reads = search(asserted, 3.0, 3e-3, 0.15, 0.2e-3)
        self.assertAlmostEqual(level, 3.0011, delta=0.1e-3)
        self.assertEqual(reads, steps_needed(6e-3, 0.2e-3))
        self.assertEqual(reads, len(levels))
        self.assertEqual(len(set(levels)), len(levels))
        self.assertEqual(levels[:2], [3.0 - 3e-3, 3.0 + 3e-3])

    def test_widened_above_and_below(self):
        for threshold in (3.0071, 2.9929, 3.0451, 2.9549):
            asserted, levels = self.counted(threshold)
            level, reads = search(asserted, 3.0, 3e-3, 0.15, 0.2e-3)
            self.assertAlmostEqual(level, threshold, delta=0.1e-3)
            self.assertEqual(reads, len(levels))
            self.assertEqual(len(set(levels)), len(levels))

    def test_widening_keeps_the_known_end(self):
        # below the low end: the failed low end becomes the high end, read once
        asserted, levels = self.counted(2.9955)
        search(asserted, 3.0, 3e-3, 0.15, 0.2e-3)
        self.assertEqual(levels[:2], [3.0 - 3e-3, 3.0 - 6e-3])
        self.assertNotIn(3.0 + 3e-3, levels)

    def test_beyond_far_fails(self):
        for threshold in (3.2, 2.8):
            asserted, levels = self.counted(threshold)
            with self.assertRaises(BracketError):
                search(asserted, 3.0, 3e-3, 0.15, 0.2e-3)
            self.assertLessEqual(max(abs(x - 3.0) for x in levels), 0.15 + 1e-12)

    def test_at_far_is_found(self):
        asserted, _ = self.counted(3.149)
        level, _ = search(asserted, 3.0, 3e-3, 0.15, 0.2e-3)
        self.assertAlmostEqual(level, 3.149, delta=0.1e-3)

    def test_reversed_sense_fails(self):
        with self.assertRaises(BracketError):
            search(lambda x: x > 3.001, 3.0, 3e-3, 0.15, 0.2e-3)

    def test_read_limit(self):
        with self.assertRaises(MeasurementError):
            search(lambda x: x < 3.001, 3.0, 3e-3, 0.15, 1e-12, max_steps=12)

    def test_bad_arguments(self):
        with self.assertRaises(ValueError):
            search(lambda x: x < 3.001, 3.0, 0.2, 0.15, 0.2e-3)
        with self.assertRaises(ValueError):
            search(lambda x: x < 3.001, 3.0, 3e-3, 0.15, 0)


if __name__ == "__main__":
    unittest.main()
