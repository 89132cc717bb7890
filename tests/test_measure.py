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


def pulses(time, spans, high=CORE):
    """Flag high over each (start, end) span."""
    level = np.zeros_like(time)
    for start, end in spans:
        level = np.where((time >= start) & (time < end), high, level)
    return level


class Mode(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.write_search([(1.15e-6, 2.75e-6)])
        self.write_exit([(0.75e-6, 4.25e-6)])
        self.write_powerup(release=8.2e-6)

    def write_search(self, spans):
        time = np.linspace(0, 4.5e-6, 2251)
        rail = ramp(time, [(0, 3.017), (1e-6, 3.017), (1.05e-6, 2.977), (2.5e-6, 2.977), (2.55e-6, 3.017), (4.5e-6, 3.017)])
        core = np.full_like(time, CORE)
        write(os.path.join(self.folder, "mode_search.txt"), time,
              {"v(rail)": rail, "v(trim_run)": core, "v(flag)": pulses(time, spans), "v(core)": core})

    def write_exit(self, spans, run_fall=1.52e-6):
        time = np.linspace(0, 5.5e-6, 2751)
        rail = ramp(time, [(0, 3.017), (0.5e-6, 3.017), (0.55e-6, 2.992), (2e-6, 2.992), (2.05e-6, 3.022),
                           (4e-6, 3.022), (4.05e-6, 3.072), (5.5e-6, 3.072)])
        core = np.full_like(time, CORE)
        write(os.path.join(self.folder, "mode_exit.txt"), time,
              {"v(rail)": rail, "v(trim_run)": pulses(time, [(0, run_fall)]), "v(flag)": pulses(time, spans), "v(core)": core})

    def write_powerup(self, release=None, fall=None, rail=3.022, trim_run=0.0):
        time = np.linspace(0, 13e-6, 6501)
        core = ramp(time, [(0, 0), (10e-6, CORE), (13e-6, CORE)])
        hold_b = np.zeros_like(time) if release is None else np.where(time < release, 0.0, core)
        flag = core if fall is None else np.where(time < fall, core, 0.0)
        write(os.path.join(self.folder, "mode_powerup.txt"), time,
              {"v(rail)": np.full_like(time, rail), "v(trim_run)": trim_run * core, "v(flag)": flag, "v(core)": core,
               "v(xdut.xlatch.hold_b)": hold_b})

    def test_known_good_part(self):
        figures = measure.mode(self.folder)
        self.assertEqual(figures["mode_errors"], [0, 0, 0])
        self.assertAlmostEqual(figures["trim_release_cycles"][0], 2.25, delta=0.05)
        self.assertAlmostEqual(figures["exit_held_cycles"][0], 19.83, delta=0.05)
        self.assertAlmostEqual(figures["exit_release_cycles"][0], 2.25, delta=0.05)
        self.assertAlmostEqual(figures["powerup_held_us"][0], 4.8, delta=0.01)

    def test_search_without_release_is_an_error(self):
        self.write_search([(1.15e-6, np.inf)])
        figures = measure.mode(self.folder)
        self.assertEqual(figures["mode_errors"], [1, 0, 0])
        self.assertNotIn("trim_release_cycles", figures)

    def test_search_release_after_the_window_is_an_error(self):
        self.write_search([(1.15e-6, 3.25e-6)])
        figures = measure.mode(self.folder)
        self.assertEqual(figures["mode_errors"], [1, 0, 0])
        self.assertAlmostEqual(figures["trim_release_cycles"][0], 7.25, delta=0.05)

    def test_search_flag_high_before_the_dip_is_an_error(self):
        self.write_search([(0, 2.75e-6)])
        self.assertEqual(measure.mode(self.folder)["mode_errors"], [1, 0, 0])

    def test_search_release_during_the_dip_is_an_error(self):
        self.write_search([(1.15e-6, 1.85e-6), (1.95e-6, 2.75e-6)])
        self.assertEqual(measure.mode(self.folder)["mode_errors"], [1, 0, 0])

    def test_search_assertion_after_the_release_is_an_error(self):
        self.write_search([(1.15e-6, 2.75e-6), (3.55e-6, 3.65e-6)])
        self.assertEqual(measure.mode(self.folder)["mode_errors"], [1, 0, 0])

    def test_search_without_assertion_fails(self):
        self.write_search([])
        with self.assertRaises(MeasurementError):
            measure.mode(self.folder)

    def test_exit_release_between_the_thresholds_is_an_error(self):
        self.write_exit([(0.75e-6, 3.05e-6)])
        figures = measure.mode(self.folder)
        self.assertEqual(figures["mode_errors"], [0, 1, 0])
        self.assertAlmostEqual(figures["exit_held_cycles"][0], 10.08, delta=0.05)
        self.assertNotIn("exit_release_cycles", figures)

    def test_exit_release_as_trim_run_falls_is_an_error(self):
        self.write_exit([(0.75e-6, 1.55e-6)])
        self.assertEqual(measure.mode(self.folder)["mode_errors"], [0, 1, 0])

    def test_exit_assertion_after_the_release_is_an_error(self):
        self.write_exit([(0.75e-6, 4.25e-6), (4.85e-6, 4.95e-6)])
        self.assertEqual(measure.mode(self.folder)["mode_errors"], [0, 1, 0])

    def test_exit_flag_high_before_the_fall_is_an_error(self):
        self.write_exit([(0, 4.25e-6)])
        figures = measure.mode(self.folder)
        self.assertEqual(figures["mode_errors"], [0, 1, 0])
        self.assertAlmostEqual(figures["exit_release_cycles"][0], 2.25, delta=0.05)

    def test_exit_with_trim_run_falling_before_the_dip_fails(self):
        self.write_exit([(0.75e-6, 4.25e-6)], run_fall=0.4e-6)
        with self.assertRaises(MeasurementError):
            measure.mode(self.folder)

    def test_exit_without_assertion_fails(self):
        self.write_exit([])
        with self.assertRaises(MeasurementError):
            measure.mode(self.folder)

    def test_exit_assertion_only_after_trim_run_falls_fails(self):
        self.write_exit([(1.85e-6, 4.25e-6)])
        with self.assertRaises(MeasurementError):
            measure.mode(self.folder)

    def test_exit_without_release_above_the_release_level_fails(self):
        self.write_exit([(0.75e-6, np.inf)])
        with self.assertRaises(MeasurementError):
            measure.mode(self.folder)

    def test_exit_without_trim_run_fall_fails(self):
        self.write_exit([(0.75e-6, 4.25e-6)], run_fall=5.5e-6)
        with self.assertRaises(MeasurementError):
            measure.mode(self.folder)

    def test_powerup_fall_after_the_hold_is_an_error(self):
        self.write_powerup(release=8.2e-6, fall=9.0e-6)
        figures = measure.mode(self.folder)
        self.assertEqual(figures["mode_errors"], [0, 0, 1])
        self.assertAlmostEqual(figures["powerup_held_us"][0], 0.8, delta=0.01)

    def test_powerup_fall_before_the_hold_is_negative(self):
        self.write_powerup(release=8.2e-6, fall=7.0e-6)
        figures = measure.mode(self.folder)
        self.assertEqual(figures["mode_errors"], [0, 0, 1])
        self.assertAlmostEqual(figures["powerup_held_us"][0], -1.2, delta=0.01)

    def test_powerup_without_hold_release_fails(self):
        self.write_powerup(release=None)
        with self.assertRaises(MeasurementError):
            measure.mode(self.folder)

    def test_powerup_with_the_rail_above_the_release_level_fails(self):
        self.write_powerup(release=8.2e-6, rail=3.1)
        with self.assertRaises(MeasurementError):
            measure.mode(self.folder)

    def test_powerup_with_trim_run_high_fails(self):
        self.write_powerup(release=8.2e-6, trim_run=1.0)
        with self.assertRaises(MeasurementError):
            measure.mode(self.folder)

    def test_errors_stay_with_their_case(self):
        self.write_search([(1.15e-6, np.inf)])
        self.write_powerup(release=8.2e-6, fall=9.0e-6)
        self.assertEqual(measure.mode(self.folder)["mode_errors"], [1, 0, 1])
        self.write_search([(1.15e-6, 2.75e-6)])
        self.write_exit([(0.75e-6, 3.05e-6)])
        self.assertEqual(measure.mode(self.folder)["mode_errors"], [0, 1, 1])

    def test_missing_file_fails(self):
        os.remove(os.path.join(self.folder, "mode_exit.txt"))
        with self.assertRaises(MeasurementError):
            measure.mode(self.folder)

    def test_missing_column_fails(self):
        self.write_powerup(release=8.2e-6)
        path = os.path.join(self.folder, "mode_powerup.txt")
        with open(path) as handle:
            lines = handle.readlines()
        with open(path, "w") as handle:
            handle.writelines(" ".join(line.split()[:-1]) + "\n" for line in lines)
        with self.assertRaises(MeasurementError):
            measure.mode(self.folder)

    def test_garbled_file_fails(self):
        with open(os.path.join(self.folder, "mode_search.txt"), "a") as handle:
            handle.write("4.6e-06 3.017 1.8 garbage 1.8\n")
        with self.assertRaises(MeasurementError):
            measure.mode(self.folder)

    def test_missing_event_prints_no_figure(self):
        self.write_exit([(0.75e-6, np.inf)])
        from io import StringIO
        from contextlib import redirect_stdout
        out = StringIO()
        with redirect_stdout(out):
            status = measure.main(["mode", self.folder])
        self.assertEqual(status, 0)
        self.assertIn("not measured", out.getvalue())
        self.assertNotIn("mode_errors", out.getvalue())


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
