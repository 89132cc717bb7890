import unittest

import numpy as np

from tarmon.chatter import events
from tarmon.waveform import MeasurementError

CORE = 1.8


def flag(time, edges, start_high=False):
    """A flag that toggles at each of edges."""
    level = np.full_like(time, CORE if start_high else 0.0)
    for instant in edges:
        level = np.where(time >= instant, CORE - level, level)
    return level


class Events(unittest.TestCase):
    def setUp(self):
        self.time = np.linspace(0, 5e-6, 5001)
        self.core = np.full_like(self.time, CORE)

    def count(self, edges, offset, start_high=False):
        return events(self.time, flag(self.time, edges, start_high), self.core, offset)

    def test_first_assertion_below_the_trip_is_not_counted(self):
        self.assertEqual(self.count([1e-6], -1), (0, False))

    def test_every_later_edge_is_counted(self):
        self.assertEqual(self.count([1e-6, 2e-6, 3e-6], -1), (2, False))
        self.assertEqual(self.count([1e-6, 2e-6, 3e-6, 4e-6], -3), (3, True))

    def test_held_flag_below_the_trip(self):
        self.assertEqual(self.count([], -10, start_high=True), (0, False))
        self.assertEqual(self.count([2e-6], -10, start_high=True), (1, True))

    def test_every_edge_above_the_trip_is_counted(self):
        self.assertEqual(self.count([], 1), (0, False))
        self.assertEqual(self.count([1e-6, 1.5e-6], 1), (2, False))
        self.assertEqual(self.count([1e-6], 3), (1, True))

    def test_released_flag_that_never_asserts_below_the_trip(self):
        self.assertEqual(self.count([], -1), (0, True))

    def test_garbled_flag_fails(self):
        with self.assertRaises(MeasurementError):
            events(self.time, np.full_like(self.time, CORE / 2), self.core, -1)

    def test_empty_hold_fails(self):
        with self.assertRaises(MeasurementError):
            events(self.time[:1], self.core[:1], self.core[:1], -1)


if __name__ == "__main__":
    unittest.main()
