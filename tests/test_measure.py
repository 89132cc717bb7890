import os
import tempfile
import unittest

import numpy as np

from tarmon import measure
from tarmon.waveform import MeasurementError
from tests.waves import comparator_flag, ramp, write

CORE = 1.8


class Monitor(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.time = np.linspace(0, 32e-6, 32001)
        self.rail = ramp(self.time, [(0, 3.15), (2e-6, 3.15), (17e-6, 2.85), (32e-6, 3.15)])

    def write(self, flag):
        write(os.path.join(self.folder, "monitor.txt"), self.time,
              {"v(rail)": self.rail, "v(flag)": flag, "v(core)": np.full_like(self.time, CORE)})

    def test_known_trip_and_release(self):
        self.write(comparator_flag(self.time, self.rail, 2.990, 3.054))
        figures = measure.monitor(self.folder)
        falling, rising = figures["raw_error_mv"]
        self.assertAlmostEqual(falling, -7.0, delta=0.1)
        self.assertAlmostEqual(rising, 7.0, delta=0.1)
        self.assertAlmostEqual(figures["hysteresis_mv"][0], 64.0, delta=0.1)

    def test_release_is_judged_against_the_rising_threshold(self):
        self.write(comparator_flag(self.time, self.rail, 2.997, 3.047))
        falling, rising = measure.monitor(self.folder)["raw_error_mv"]
        self.assertAlmostEqual(falling, 0.0, delta=0.1)
        self.assertAlmostEqual(rising, 0.0, delta=0.1)

    def test_missing_hysteresis_shows_as_a_release_error(self):
        self.write(comparator_flag(self.time, self.rail, 2.997, 3.004))
        falling, rising = measure.monitor(self.folder)["raw_error_mv"]
        self.assertAlmostEqual(rising, -43.0, delta=0.1)

    def test_inverted_flag_fails(self):
        self.write(CORE - comparator_flag(self.time, self.rail, 2.990, 3.054))
        with self.assertRaises(MeasurementError):
            measure.monitor(self.folder)

    def test_flag_that_never_rises_fails(self):
        self.write(np.zeros_like(self.time))
        with self.assertRaises(MeasurementError):
            measure.monitor(self.folder)

    def test_missing_file_fails(self):
        with self.assertRaises(MeasurementError):
            measure.monitor(self.folder)

    def test_garbled_file_fails(self):
        self.write(comparator_flag(self.time, self.rail, 2.990, 3.054))
        path = os.path.join(self.folder, "monitor.txt")
        with open(path, "a") as handle:
            handle.write("3.2e-05 3.15 garbage 1.8\n")
        with self.assertRaises(MeasurementError):
            measure.monitor(self.folder)


class Falling(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        time = np.linspace(0, 21e-6, 21001)
        rail = ramp(time, [(0, 3.10), (1e-6, 3.10), (21e-6, 2.90)])
        write(os.path.join(self.folder, "falling_slow.txt"), time,
              {"v(rail)": rail, "v(flag)": comparator_flag(time, rail, 3.000, 3.2), "v(core)": np.full_like(time, CORE)})

    def write_phases(self, delays, flag_high_before=None):
        time = np.linspace(0, 2.5e-6, 25001)
        for phase, delay in enumerate(delays):
            start = 600e-9 + 25e-9 * phase
            rail = ramp(time, [(0, 3.3), (start, 3.3), (start + 0.6e-6, 2.7), (2.5e-6, 2.7)])
            cross = start + 0.3e-6
            flag = np.where(time > cross + delay, CORE, 0.0)
            if phase == flag_high_before:
                flag = np.full_like(time, CORE)
            write(os.path.join(self.folder, f"falling_phase{phase}.txt"), time,
                  {"v(rail)": rail, "v(flag)": flag, "v(core)": np.full_like(time, CORE)})

    def test_worst_phase_in_both_orders(self):
        for delays in ([120e-9, 180e-9, 150e-9, 90e-9], [90e-9, 150e-9, 180e-9, 120e-9]):
            self.write_phases(delays)
            figures = measure.falling(self.folder)
            self.assertAlmostEqual(figures["static_trip_v"][0], 3.000, delta=0.0005)
            self.assertAlmostEqual(figures["delay_ns"][0], 195.0, delta=1.0)

    def test_flag_high_before_the_fall_fails(self):
        self.write_phases([120e-9, 180e-9, 150e-9, 90e-9], flag_high_before=2)
        with self.assertRaises(MeasurementError):
            measure.falling(self.folder)

    def test_missing_phase_fails(self):
        self.write_phases([120e-9, 180e-9, 150e-9])
        with self.assertRaises(MeasurementError):
            measure.falling(self.folder)


class Powerup(unittest.TestCase):
    def setUp(self):
        self.time = np.linspace(0, 14e-6, 14001)
        self.core = ramp(self.time, [(0, 0), (10e-6, CORE), (14e-6, CORE)])

    def wave(self, release, fall=None, flag_from=0.0):
        hold_b = np.where(self.time < release, 0.0, self.core)
        flag = np.where(self.time >= flag_from, self.core, 0.0)
        if fall is not None:
            flag = np.where(self.time < fall, flag, 0.0)
        return {"time": self.time, "v(core)": self.core, "v(flag)": flag, "v(hold_b)": hold_b}

    def test_healthy_known_margin(self):
        margin = measure.hold_margin(self.wave(release=8.0e-6, fall=8.3e-6), healthy=True)
        self.assertAlmostEqual(margin * 1e9, 300.0, delta=2.0)

    def test_healthy_early_fall_is_negative(self):
        margin = measure.hold_margin(self.wave(release=8.0e-6, fall=7.0e-6), healthy=True)
        self.assertAlmostEqual(margin * 1e9, -1000.0, delta=2.0)

    def test_flag_low_at_0v9_is_negative(self):
        margin = measure.hold_margin(self.wave(release=8.0e-6, fall=8.3e-6, flag_from=6.0e-6), healthy=True)
        self.assertLess(margin, 0)

    def test_healthy_without_decision_fails(self):
        with self.assertRaises(MeasurementError):
            measure.hold_margin(self.wave(release=8.0e-6), healthy=True)

    def test_low_rail_without_fall_is_positive(self):
        margin = measure.hold_margin(self.wave(release=8.0e-6), healthy=False)
        self.assertAlmostEqual(margin * 1e9, 6000.0, delta=2.0)

    def test_low_rail_fall_is_negative(self):
        margin = measure.hold_margin(self.wave(release=8.0e-6, fall=12.0e-6), healthy=False)
        self.assertAlmostEqual(margin * 1e9, -2000.0, delta=2.0)

    def test_core_that_never_reaches_0v9_fails(self):
        wave = self.wave(release=8.0e-6)
        wave["v(core)"] = np.minimum(wave["v(core)"], 0.8)
        with self.assertRaises(MeasurementError):
            measure.hold_margin(wave, healthy=False)


class Command(unittest.TestCase):
    def test_not_measured_prints_no_figure(self):
        folder = tempfile.mkdtemp()
        from io import StringIO
        from contextlib import redirect_stdout
        out = StringIO()
        with redirect_stdout(out):
            status = measure.main(["monitor", folder])
        self.assertEqual(status, 0)
        self.assertNotIn("raw_error_mv", out.getvalue())
        self.assertIn("not measured", out.getvalue())


if __name__ == "__main__":
    unittest.main()
