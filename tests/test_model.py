import contextlib
import io
import json
import math
import re
import tempfile
import unittest
from pathlib import Path

import numpy as np

from tarmon import design, model, population, trim

POINTS = ["1.80V 27C", "1.62V -40C", "1.62V 125C", "1.98V -40C", "1.98V 125C"]
CASES = Path(__file__).resolve().parent / "cases"
STRING_OHMS = 400e3
SWITCH_OHMS = 76.0


def ideal_hysteresis_ohms():
    """R_h that with the switch across it takes out the share of the string that design.nominal_release assumes."""
    middle = design.nominal_threshold(design.MIDDLE_CODE)
    falling, rising = design.VREF_V / middle, design.VREF_V / (middle + design.HYSTERESIS_V)
    removed = STRING_OHMS * (falling - rising) / (1 - rising)
    return 0.5 * (removed + math.sqrt(removed ** 2 + 4 * removed * SWITCH_OHMS))


def by_temperature(value):
    return {"-40": value, "27": value, "125": value}


def ideal_data(**changes):
    """An ideal divider whose code c trips at the nominal threshold and releases at the nominal release.

    The core has neither offset nor kick residue.
    """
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
        "string_ohms": by_temperature(STRING_OHMS),
        "hysteresis_ohms": by_temperature(ideal_hysteresis_ohms()),
        "switch_ohms": {point: SWITCH_OHMS for point in POINTS},
        "residues_v": {point: 0.0 for point in POINTS},
        "release_residue_v": 0.0,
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


class Release(unittest.TestCase):
    def test_ratio_by_hand(self):
        # 3300 in parallel with 80 is 78.1065 ohm, so R_eff = 3221.8935 ohm of a 400 kohm string
        data = ideal_data(hysteresis_ohms=by_temperature(3300.0), switch_ohms={point: 80.0 for point in POINTS})
        m = model.Model(model.Parameters.from_dict(data))
        self.assertAlmostEqual(m.hysteresis_share(1.8, 27), 3221.8935 / 400e3, delta=1e-9)
        for code in (0, 16, 31):
            k = m.ratio(code, 27)
            below = k * 400e3
            k_released = (below - 3221.8935) / (400e3 - 3221.8935)
            self.assertAlmostEqual(m.released_ratio(code, 1.8, 27), k_released, delta=1e-9)
            self.assertAlmostEqual(m.release(code) / m.threshold(code), k / k_released, delta=1e-9)

    def test_ideal_part_releases_at_the_nominal_release(self):
        m = ideal_model()
        for code in (0, 16, 31):
            self.assertAlmostEqual(m.release(code), design.nominal_release(code), delta=1e-7)
        self.assertAlmostEqual(m.release(16) - m.threshold(16), design.HYSTERESIS_V, delta=1e-7)
        self.assertGreater(m.release(0) - m.threshold(0), m.release(31) - m.threshold(31))

    def test_every_code_keeps_its_hysteresis(self):
        m = ideal_model()
        for vdd, temp in trim.POINTS:
            steps = [m.release(code, vdd, temp) - m.threshold(code, vdd, temp) for code in range(design.CODES)]
            for code, step in enumerate(steps):
                self.assertAlmostEqual(step, design.nominal_release(code) - design.nominal_threshold(code), delta=1e-6)
                self.assertTrue(0.035 < step < 0.065)
            self.assertTrue(all(a > b for a, b in zip(steps, steps[1:])))

    def test_case_file_releases_at_the_nominal_release(self):
        m = model.Model(model.Parameters.load(CASES / "model_ideal.json"))
        for code in (0, 16, 31):
            self.assertAlmostEqual(m.threshold(code), design.nominal_threshold(code), delta=1e-9)
            self.assertAlmostEqual(m.release(code), design.nominal_release(code), delta=1e-6)

    def test_offset_carries_into_the_release(self):
        m = ideal_model()
        k_released = m.released_ratio(16, 1.8, 27)
        self.assertAlmostEqual(m.release(16, offset=2e-3), design.nominal_release(16) + 2e-3 / k_released, delta=1e-9)
        self.assertAlmostEqual(m.release(16, offset=-2e-3), design.nominal_release(16) - 2e-3 / k_released, delta=1e-9)

    def test_weaker_switch_gives_less_hysteresis_at_its_point(self):
        switch = {point: SWITCH_OHMS for point in POINTS}
        switch["1.62V -40C"] = 2 * SWITCH_OHMS
        m = ideal_model(switch_ohms=switch)
        # R_eff falls by R_h * 76 / (R_h + 152) - R_h * 76 / (R_h + 76), about 73 ohm of 3260
        weak = m.release(16, 1.62, -40) - m.threshold(16, 1.62, -40)
        self.assertAlmostEqual(weak, design.HYSTERESIS_V * (1 - 73.0 / 3260), delta=0.1e-3)
        self.assertAlmostEqual(m.release(16, 1.98, 125) - m.threshold(16, 1.98, 125), design.HYSTERESIS_V, delta=1e-7)

    def test_residue_with_the_switch_on(self):
        # a residue 0.1 mV lower at the tap in the rising read holds the flag 0.1 mV longer at the tap
        m = ideal_model(release_residue_v=-1e-4)
        expected = design.nominal_release(16) + 1e-4 / m.released_ratio(16, 1.8, 27)
        self.assertAlmostEqual(m.release(16), expected, delta=1e-9)
        self.assertAlmostEqual(m.threshold(16), design.nominal_threshold(16), delta=1e-9)

    def test_unknown_point(self):
        with self.assertRaises(model.ParameterError):
            ideal_model().release(16, 1.7, 27)


class ResidueDrift(unittest.TestCase):
    def test_residue_below_ref_raises_the_threshold(self):
        residues = {point: -1.8e-3 for point in POINTS}
        residues["1.98V 125C"] = -2.2e-3
        residues["1.62V -40C"] = -1.5e-3
        m = ideal_model(residues_v=residues)
        k = m.ratio(16, 125)
        self.assertAlmostEqual(m.threshold(16, 1.98, 125), design.nominal_threshold(16) + 0.4e-3 / k, delta=1e-9)
        self.assertAlmostEqual(m.threshold(16, 1.62, -40), design.nominal_threshold(16) - 0.3e-3 / k, delta=1e-9)
        self.assertAlmostEqual(m.threshold(16, 1.62, 125), design.nominal_threshold(16), delta=1e-9)

    def test_residue_at_the_trim_point_alone_changes_nothing_there(self):
        residues = {point: 0.0 for point in POINTS}
        residues["1.80V 27C"] = -2e-3
        m = ideal_model(residues_v=residues)
        self.assertAlmostEqual(m.threshold(16), design.nominal_threshold(16), delta=1e-9)
        expected = design.nominal_threshold(16) - 2e-3 / m.ratio(16, -40)
        self.assertAlmostEqual(m.threshold(16, 1.62, -40), expected, delta=1e-9)
        # the release moves with the falling threshold, the switch residue taken against the trim point's
        shift = 2e-3 / m.released_ratio(16, 1.8, 27)
        self.assertAlmostEqual(m.release(16), design.nominal_release(16) - shift, delta=1e-9)


class Hysteresis(unittest.TestCase):
    def test_population_spread_follows_the_codes(self):
        m = ideal_model(offset_sigma_v=2e-3)
        points = [(1.8, 27), (1.98, 125)]
        codes, offsets = model.trimmed_parts(m, 2000, 7)
        spans = model.hysteresis(m, codes, offsets, points)
        nominal = np.array([design.nominal_release(c) - design.nominal_threshold(c) for c in codes])
        # an offset o moves the falling threshold by o / k and the release by o / k', so H scales by 1 + o / vref
        expected = nominal * (1 + offsets / design.VREF_V)
        for point in points:
            self.assertLess(np.max(np.abs(spans[point] - expected)), 1e-9)
        self.assertGreater(np.max(np.abs(expected - nominal)), 0.2e-3)
        low, high = min(codes), max(codes)
        self.assertGreater(np.mean(spans[(1.8, 27)][codes == low]), np.mean(spans[(1.8, 27)][codes == high]))

    def test_population_keeps_its_draws(self):
        m = ideal_model(offset_sigma_v=2e-3)
        codes, errors = model.population(m, 500, 7, [(1.8, 27)])
        again, offsets = model.trimmed_parts(m, 500, 7)
        self.assertTrue(np.array_equal(codes, again))
        errors_again = model.trimmed_errors(m, again, offsets, [(1.8, 27)])
        self.assertTrue(np.array_equal(errors[(1.8, 27)], errors_again[(1.8, 27)]))


class PopulationReport(unittest.TestCase):
    def run_population(self, parameters):
        with tempfile.TemporaryDirectory() as folder:
            offsets = Path(folder) / "values.csv"
            offsets.write_text("row,where,value,unit,netlist\n"
                               "offset_sigma_extracted,\"ideal, sigma of 30 samples\",2.0,mV,extracted\n")
            table = Path(folder) / "population.csv"
            output = io.StringIO()
            with contextlib.redirect_stdout(output):
                status = population.main(["--parameters", str(parameters), "--offsets", str(offsets),
                                          "--parts", "10000", "--seed", "3", "--csv", str(table)])
            self.assertEqual(status, 0)
            return output.getvalue(), table.read_text().splitlines()

    def test_hysteresis_of_the_ideal_part(self):
        text, table = self.run_population(CASES / "model_ideal.json")
        lines = re.findall(r"^  hysteresis (\S+) V +(\S+) C +(\S+) +(\S+) +(\S+) +(\S+)$", text, re.MULTILINE)
        self.assertEqual(len(lines), 5)
        for vdd, temp, mean, sigma, low, high in lines:
            # codes 12 to 19 with 2 mV of offset sigma: 50.7 to 49.6 mV
            self.assertAlmostEqual(float(mean), 50.0, delta=0.3)
            self.assertGreater(float(sigma), 0.1)
            self.assertLess(float(sigma), 0.5)
            self.assertTrue(49.0 < float(low) < float(mean) < float(high) < 51.3)
        self.assertEqual(table[0].split(",")[-1], "hysteresis_mv_1.98V_125C")
        self.assertEqual(len(table), 10001)

    def test_parameters_without_the_switch_are_refused(self):
        data = json.loads((CASES / "model_ideal.json").read_text())
        del data["switch_ohms"]
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "parameters.json"
            path.write_text(json.dumps(data))
            with self.assertRaises(model.ParameterError):
                self.run_population(path)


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

    def test_hysteresis_resistor_of_the_wrong_sign_is_caught(self):
        # with R_eff taken as -R_eff the released ratio rises, and the flag releases below the trip by
        # H (k - r) / (k + r), with k = 1 / 2.997 and r = 0.0081501: 50 mV * 0.95231 = 47.62 mV
        m = ideal_model()

        class WrongSign(model.Model):
            def hysteresis_share(self, vdd, temp):
                return -super().hysteresis_share(vdd, temp)

        wrong = WrongSign(m.p)
        span = wrong.release(16) - wrong.threshold(16)
        self.assertAlmostEqual(span, -47.62e-3, delta=0.02e-3)
        self.assertNotAlmostEqual(wrong.release(16), design.nominal_release(16), delta=90e-3)

    def test_switch_in_series_instead_of_parallel_is_caught(self):
        # R_h + R_on for R_h less R_h || R_on gives about 3 % more hysteresis
        m = ideal_model()

        class Series(model.Model):
            def hysteresis_share(self, vdd, temp):
                series = self.p.hysteresis_ohms[float(temp)] + self.p.switch_ohms["1.80V 27C"]
                return series / self.p.string_ohms[float(temp)]

        wrong = Series(m.p)
        self.assertGreater(wrong.release(16) - design.nominal_release(16), 1e-3)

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

    def test_missing_hysteresis_parameters(self):
        for name in ("string_ohms", "hysteresis_ohms", "switch_ohms", "residues_v", "release_residue_v"):
            data = ideal_data()
            del data[name]
            self.assert_refused(data)

    def test_file_without_hysteresis_resistor(self):
        data = json.loads((CASES / "model_ideal.json").read_text())
        del data["hysteresis_ohms"]
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "parameters.json"
            path.write_text(json.dumps(data))
            with self.assertRaisesRegex(model.ParameterError, "hysteresis_ohms"):
                model.Parameters.load(path)

    def test_hysteresis_resistor_of_the_wrong_sign(self):
        self.assert_refused(ideal_data(hysteresis_ohms=by_temperature(-ideal_hysteresis_ohms())))
        hot_only = by_temperature(ideal_hysteresis_ohms())
        hot_only["125"] = -hot_only["125"]
        self.assert_refused(ideal_data(hysteresis_ohms=hot_only))

    def test_implausible_resistances(self):
        for name, value in (("string_ohms", by_temperature(4e3)), ("string_ohms", by_temperature(-400e3)),
                            ("hysteresis_ohms", by_temperature(0.0)), ("hysteresis_ohms", by_temperature(40e3)),
                            ("switch_ohms", {point: -76.0 for point in POINTS}),
                            ("switch_ohms", {point: 0.0 for point in POINTS}),
                            ("switch_ohms", {point: 3300.0 for point in POINTS})):
            self.assert_refused(ideal_data(**{name: value}))

    def test_garbled_hysteresis_values(self):
        for name, value in (("string_ohms", {"-40": 400e3, "27": "400k", "125": 400e3}),
                            ("hysteresis_ohms", {"-40": 3300.0, "27": float("inf"), "125": 3300.0}),
                            ("hysteresis_ohms", [3300.0, 3300.0, 3300.0]),
                            ("switch_ohms", {point: None for point in POINTS}),
                            ("residues_v", {point: float("nan") for point in POINTS}),
                            ("residues_v", {point: 0.03 for point in POINTS}),
                            ("release_residue_v", "0"), ("release_residue_v", -0.05)):
            self.assert_refused(ideal_data(**{name: value}))

    def test_missing_temperature_or_point_of_hysteresis(self):
        data = ideal_data()
        del data["hysteresis_ohms"]["-40"]
        self.assert_refused(data)
        data = ideal_data()
        del data["string_ohms"]["125"]
        self.assert_refused(data)
        for name in ("switch_ohms", "residues_v"):
            for point in ("1.80V 27C", "1.98V 125C"):
                data = ideal_data()
                del data[name][point]
                self.assert_refused(data)

    def test_round_trip(self):
        parameters = model.Parameters.from_dict(ideal_data())
        again = model.Parameters.from_dict(json.loads(json.dumps(parameters.to_dict())))
        self.assertEqual(again, parameters)


if __name__ == "__main__":
    unittest.main()
