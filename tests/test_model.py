import json
import math
import tempfile
import unittest
from pathlib import Path

import numpy as np

from tarmon import design, model

POINTS = ["1.80V 27C", "1.62V -40C", "1.62V 125C", "1.98V -40C", "1.98V 125C"]
CASES = Path(__file__).resolve().parent / "cases"


def ideal_data(**changes):
    """An ideal divider whose code c trips at the nominal threshold, and a core without offset."""
    ratios = [design.VREF_V / design.nominal_threshold(code) for code in range(design.CODES)]
    data = {
        "corner": "ideal",
        "reference_v": design.VREF_V,
        "ratios": {"-40": list(ratios), "27": list(ratios), "125": list(ratios)},
        "offsets_v": {point: 0.0 for point in POINTS},
        "noise_v": 0.2e-3,
        "network_capacitance_f": 1e-12,
        "front_end_threshold_v": design.nominal_threshold(16),
        "front_end_step_v": design.STEP_V,
    }
    data.update(changes)
    return data


def ideal_model(**changes):
    return model.Model(model.Parameters.from_dict(ideal_data(**changes)))


class KnownAnswers(unittest.TestCase):
    def test_ideal_thresholds(self):
        m = ideal_model()
        for code in (0, 15, 16, 31):
            self.assertAlmostEqual(m.threshold(code), design.nominal_threshold(code), delta=1e-9)
        self.assertAlmostEqual(m.front_end_offset_v, 0.0, delta=1e-12)
        self.assertAlmostEqual(m.step_scale, 1.0, delta=1e-9)

    def test_offset_moves_every_code_up_by_offset_over_ratio(self):
        m = ideal_model()
        for code in (0, 16, 31):
            expected = design.nominal_threshold(code) + 2e-3 / m.ratio(code, 27)
            self.assertAlmostEqual(m.threshold(code, offset=2e-3), expected, delta=1e-9)

    def test_ideal_part_trims_to_the_code_above_the_trim_rail(self):
        # code 16 trips exactly at the trim rail, so it is kept with 40 % chance and the likely code is 15
        m = ideal_model()
        self.assertEqual(m.likely_code(), 15)
        self.assertEqual(m.likely_code(rail=design.TRIM_RAIL_V - 1e-3), 16)

    def test_offset_of_three_steps_trims_three_codes_up(self):
        m = ideal_model()
        shift = 3 * design.STEP_V * m.ratio(16, 27)
        self.assertEqual(m.likely_code(rail=design.TRIM_RAIL_V - 1e-3, offset=shift), 19)
        self.assertEqual(m.likely_code(rail=design.TRIM_RAIL_V - 1e-3, offset=-shift), 13)

    def test_trimmed_error_lies_within_half_a_step(self):
        m = ideal_model()
        for offset_mv in np.linspace(-25, 25, 101):
            offset = 1e-3 * offset_mv
            code = m.likely_code(offset=offset)
            error = m.threshold(code, offset=offset) - design.TARGET_V
            self.assertLessEqual(abs(error), design.STEP_V / 2 + 0.5e-3, f"offset {offset_mv} mV")

    def test_keep_probability(self):
        self.assertAlmostEqual(model.keep_probability(0.5), 26333 / 65536, delta=1e-12)
        self.assertEqual(model.keep_probability(0.0), 0.0)
        self.assertEqual(model.keep_probability(1.0), 1.0)
        self.assertGreater(model.keep_probability(0.6), 0.5)

    def test_network_ktc(self):
        m = ideal_model(noise_v=0.0)
        expected = math.sqrt(2 * model.BOLTZMANN * (27 + model.KELVIN) / 1e-12)
        self.assertAlmostEqual(m.input_noise(), expected, delta=1e-9)

    def test_search_counts_only_settled_votes(self):
        # asserting only in the settle cycles never keeps a bit
        self.assertEqual(model.search(lambda code, index: index % model.DECISIONS_PER_BIT < model.SETTLE), 0)
        # nine settled votes keep it, eight clear it
        self.assertEqual(model.search(lambda code, index: model.SETTLE <= index % 24 < model.SETTLE + 9), 31)
        self.assertEqual(model.search(lambda code, index: model.SETTLE <= index % 24 < model.SETTLE + 8), 0)

    def test_model_search_without_noise_gives_the_likely_code(self):
        m = ideal_model()
        for offset_mv in (-7, -1, 0.5, 4, 11):
            offset = 1e-3 * offset_mv
            self.assertEqual(model.model_search(m, [0.0] * 120, offset=offset), m.likely_code(offset=offset))

    def test_drift_of_ratio_and_offset(self):
        data = ideal_data()
        hot = [r * 1.001 for r in data["ratios"]["125"]]
        data["ratios"]["125"] = hot
        data["offsets_v"]["1.98V 125C"] = 1e-3
        m = model.Model(model.Parameters.from_dict(data))
        expected = design.nominal_threshold(16) / 1.001 + 1e-3 / hot[16]
        self.assertAlmostEqual(m.threshold(16, 1.98, 125), expected, delta=1e-9)
        self.assertAlmostEqual(m.threshold(16, 1.62, -40), design.nominal_threshold(16), delta=1e-9)

    def test_population_is_repeatable_and_within_half_a_step(self):
        m = ideal_model(offset_sigma_v=2e-3)
        points = [(1.8, 27), (1.62, -40)]
        codes, errors = model.population(m, 2000, 7, points)
        again, _ = model.population(m, 2000, 7, points)
        self.assertTrue(np.array_equal(codes, again))
        self.assertLess(np.max(np.abs(errors[(1.8, 27)])), design.STEP_V / 2 + 1.5e-3)
        self.assertGreater(len(set(codes.tolist())), 3)


class PlantedModelErrors(unittest.TestCase):
    """Errors that a known-answer test must catch, each planted in a copy of the equation."""

    def test_step_twice_too_large_is_caught(self):
        m = ideal_model()
        wrong = model.Model(m.p)
        wrong.step_scale = 2 * m.step_scale
        self.assertNotAlmostEqual(wrong.threshold(0), design.nominal_threshold(0), delta=1e-3)
        self.assertAlmostEqual(wrong.threshold(16), design.nominal_threshold(16), delta=1e-9)

    def test_offset_of_the_wrong_sign_is_caught(self):
        m = ideal_model()
        right = m.threshold(16, offset=1e-3)

        class WrongSign(model.Model):
            def threshold(self, code, vdd=1.8, temp=27, offset=0.0):
                return super().threshold(code, vdd, temp, -offset)

        wrong = WrongSign(m.p)
        self.assertGreater(right, design.nominal_threshold(16))
        self.assertLess(wrong.threshold(16, offset=1e-3), design.nominal_threshold(16))
        self.assertNotAlmostEqual(wrong.threshold(16, offset=1e-3), right, delta=1e-3)

    def test_front_end_step_twice_too_large_moves_far_codes(self):
        m = ideal_model(front_end_step_v=2 * design.STEP_V)
        self.assertAlmostEqual(m.step_scale, 2.0, delta=1e-9)
        self.assertAlmostEqual(m.threshold(0), design.nominal_threshold(16) + 32 * design.STEP_V, delta=1e-6)


class Worst(unittest.TestCase):
    def test_both_orders(self):
        self.assertEqual(model.worst([-5.0, 3.0]), -5.0)
        self.assertEqual(model.worst([3.0, -5.0]), -5.0)
        self.assertEqual(model.worst([5.0, -3.0]), 5.0)
        self.assertEqual(model.worst([-3.0, 5.0]), 5.0)

    def test_empty(self):
        with self.assertRaises(ValueError):
            model.worst([])

    def test_likely_code_with_unequal_neighbours_in_both_orders(self):
        # a part between two codes goes to the one that its votes favour, whichever side it lies on
        m = ideal_model()
        k = m.ratio(16, 27)
        self.assertEqual(m.likely_code(offset=+0.3e-3 * k), 16)
        self.assertEqual(m.likely_code(offset=-0.3e-3 * k), 15)


class BadParameters(unittest.TestCase):
    def assert_refused(self, data):
        with self.assertRaises(model.ParameterError):
            model.Parameters.from_dict(data)

    def test_missing(self):
        for name in ("ratios", "offsets_v", "noise_v", "front_end_threshold_v", "front_end_step_v"):
            data = ideal_data()
            del data[name]
            self.assert_refused(data)

    def test_missing_temperature(self):
        data = ideal_data()
        del data["ratios"]["125"]
        self.assert_refused(data)

    def test_missing_trim_point(self):
        data = ideal_data()
        del data["offsets_v"]["1.80V 27C"]
        self.assert_refused(data)

    def test_short_ratio_list(self):
        data = ideal_data()
        data["ratios"]["27"] = data["ratios"]["27"][:31]
        self.assert_refused(data)

    def test_garbled_values(self):
        for name, value in (("noise_v", "0.2m"), ("noise_v", float("nan")), ("front_end_step_v", None),
                            ("reference_v", True), ("front_end_threshold_v", 30.0), ("front_end_step_v", -0.006)):
            self.assert_refused(ideal_data(**{name: value}))

    def test_ratios_that_fall_with_the_code(self):
        data = ideal_data()
        data["ratios"]["27"] = list(reversed(data["ratios"]["27"]))
        self.assert_refused(data)

    def test_garbled_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "parameters.json"
            path.write_text('{"corner": "tt", "ratios": ')
            with self.assertRaises(model.ParameterError):
                model.Parameters.load(path)
            path.write_text(json.dumps([1, 2, 3]))
            with self.assertRaises(model.ParameterError):
                model.Parameters.load(path)

    def test_unknown_point(self):
        with self.assertRaises(model.ParameterError):
            ideal_model().threshold(16, 1.7, 27)


if __name__ == "__main__":
    unittest.main()
