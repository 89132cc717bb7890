"""Threshold model of the trimmed monitor, from block figures at one corner."""

import json
import math
from dataclasses import dataclass, field

import numpy as np

from tarmon import design

BITS = 5
SETTLE = 8
VOTES = 16
KEEP = 9
DECISIONS_PER_BIT = SETTLE + VOTES
BOLTZMANN = 1.380649e-23
KELVIN = 273.15

TRIM_POINT = (1.8, 27)
TEMPERATURES = (-40, 27, 125)


class ParameterError(ValueError):
    pass


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{name} is not a finite number: {value!r}")
    return float(value)


def _point_key(vdd, temp):
    return f"{vdd:.2f}V {temp:g}C"


def _temperature_table(data, name):
    if not isinstance(data[name], dict):
        raise ParameterError(f"{name} is not a table of temperatures")
    table = {}
    for temp, value in data[name].items():
        try:
            key = float(temp)
        except ValueError:
            raise ParameterError(f"{name} temperature {temp!r} is not a number") from None
        table[key] = _number(value, f"{name} at {temp} C")
    for temp in TEMPERATURES:
        if float(temp) not in table:
            raise ParameterError(f"no {name} at {temp} C")
    return table


def _point_table(data, name):
    if not isinstance(data[name], dict):
        raise ParameterError(f"{name} is not a table of points")
    table = {key: _number(value, f"{name} at {key}") for key, value in data[name].items()}
    if _point_key(*TRIM_POINT) not in table:
        raise ParameterError(f"no {name} at the trim point {_point_key(*TRIM_POINT)}")
    return table


def _interpolate(table, temp):
    temps = sorted(table)
    return float(np.interp(temp, temps, [table[t] for t in temps]))


@dataclass(frozen=True)
class Parameters:
    corner: str
    reference_v: float
    ratios: dict                 # temperature -> tap/rail of every code
    offsets_v: dict              # "1.80V 27C" -> input offset of the bare core
    noise_v: float               # comparator input noise, .noise estimate
    network_capacitance_f: float  # tap and twin capacitors, one each
    front_end_threshold_v: float  # raw rail threshold at the middle code, 27 C, 1.8 V
    front_end_step_v: float       # that threshold less the next code's
    string_ohms: dict             # temperature -> R_tot, rail to vss, flag low
    hysteresis_ohms: dict         # temperature -> R_h at the foot of the string
    switch_ohms: dict             # "1.80V 27C" -> on-resistance of S_h, gate at the core supply
    residues_v: dict              # "1.80V 27C" -> kick residue at the middle code, S_h off, flag released
    release_residue_v: float      # the same with S_h on and the flag asserted, trim point
    offset_sigma_v: float = 0.0
    source: dict = field(default_factory=dict)

    @classmethod
    def from_dict(cls, data):
        required = ["corner", "reference_v", "ratios", "offsets_v", "noise_v", "network_capacitance_f",
                    "front_end_threshold_v", "front_end_step_v", "string_ohms", "hysteresis_ohms", "switch_ohms",
                    "residues_v", "release_residue_v"]
        missing = [name for name in required if name not in data]
        if missing:
            raise ParameterError(f"missing parameters: {', '.join(missing)}")

        ratios = {}
        if not isinstance(data["ratios"], dict):
            raise ParameterError("ratios is not a table of temperatures")
        for temp, values in data["ratios"].items():
            try:
                key = float(temp)
            except ValueError:
                raise ParameterError(f"ratio temperature {temp!r} is not a number") from None
            if not isinstance(values, list) or len(values) != design.CODES:
                raise ParameterError(f"ratios at {temp} C do not hold {design.CODES} codes")
            ratios[key] = [_number(v, f"ratio of code {code} at {temp} C") for code, v in enumerate(values)]
        for temp in TEMPERATURES:
            if float(temp) not in ratios:
                raise ParameterError(f"no ratios at {temp} C")

        offsets = {}
        if not isinstance(data["offsets_v"], dict):
            raise ParameterError("offsets_v is not a table of points")
        for key, value in data["offsets_v"].items():
            offsets[key] = _number(value, f"offset at {key}")
        if _point_key(*TRIM_POINT) not in offsets:
            raise ParameterError(f"no offset at the trim point {_point_key(*TRIM_POINT)}")

        parameters = cls(
            corner=str(data["corner"]),
            reference_v=_number(data["reference_v"], "reference_v"),
            ratios=ratios,
            offsets_v=offsets,
            noise_v=_number(data["noise_v"], "noise_v"),
            network_capacitance_f=_number(data["network_capacitance_f"], "network_capacitance_f"),
            front_end_threshold_v=_number(data["front_end_threshold_v"], "front_end_threshold_v"),
            front_end_step_v=_number(data["front_end_step_v"], "front_end_step_v"),
            string_ohms=_temperature_table(data, "string_ohms"),
            hysteresis_ohms=_temperature_table(data, "hysteresis_ohms"),
            switch_ohms=_point_table(data, "switch_ohms"),
            residues_v=_point_table(data, "residues_v"),
            release_residue_v=_number(data["release_residue_v"], "release_residue_v"),
            offset_sigma_v=_number(data.get("offset_sigma_v", 0.0), "offset_sigma_v"),
            source=dict(data.get("source", {})),
        )
        parameters.check()
        return parameters

    @classmethod
    def load(cls, path):
        try:
            with open(path) as handle:
                data = json.load(handle)
        except json.JSONDecodeError as error:
            raise ParameterError(f"{path} is not JSON: {error}") from None
        if not isinstance(data, dict):
            raise ParameterError(f"{path} does not hold a table")
        return cls.from_dict(data)

    def to_dict(self):
        return {
            "corner": self.corner,
            "reference_v": self.reference_v,
            "ratios": {f"{temp:g}": values for temp, values in sorted(self.ratios.items())},
            "offsets_v": dict(self.offsets_v),
            "noise_v": self.noise_v,
            "network_capacitance_f": self.network_capacitance_f,
            "front_end_threshold_v": self.front_end_threshold_v,
            "front_end_step_v": self.front_end_step_v,
            "string_ohms": {f"{temp:g}": value for temp, value in sorted(self.string_ohms.items())},
            "hysteresis_ohms": {f"{temp:g}": value for temp, value in sorted(self.hysteresis_ohms.items())},
            "switch_ohms": dict(self.switch_ohms),
            "residues_v": dict(self.residues_v),
            "release_residue_v": self.release_residue_v,
            "offset_sigma_v": self.offset_sigma_v,
            "source": dict(self.source),
        }

    def check(self):
        if not 0.5 < self.reference_v < 1.5:
            raise ParameterError(f"reference {self.reference_v} V is not near 1 V")
        for temp, values in self.ratios.items():
            if not all(0.2 < v < 0.5 for v in values):
                raise ParameterError(f"a ratio at {temp:g} C is outside 0.2 to 0.5")
            if not all(b > a for a, b in zip(values, values[1:])):
                raise ParameterError(f"ratios at {temp:g} C do not rise with the code")
        if self.noise_v < 0 or self.network_capacitance_f <= 0 or self.offset_sigma_v < 0:
            raise ParameterError("noise, capacitance or offset sigma is negative")
        if not 2.5 < self.front_end_threshold_v < 3.5:
            raise ParameterError(f"front-end threshold {self.front_end_threshold_v} V is not near 3 V")
        if not 0 < self.front_end_step_v < 0.05:
            raise ParameterError(f"front-end step {self.front_end_step_v} V is not a small positive step")

        # string, R_h and S_h
        for temp, ohms in self.string_ohms.items():
            if not 100e3 < ohms < 1e6:
                raise ParameterError(f"string of {ohms:.4g} ohm at {temp:g} C is not near 400 kohm")
        for temp, ohms in self.hysteresis_ohms.items():
            if not 0 < ohms < 0.05 * _interpolate(self.string_ohms, temp):
                raise ParameterError(f"R_h of {ohms:.4g} ohm at {temp:g} C is not a small positive share of the string")
        least = min(self.hysteresis_ohms.values())
        for key, ohms in self.switch_ohms.items():
            if not 0 < ohms < 0.25 * least:
                raise ParameterError(f"S_h of {ohms:.4g} ohm at {key} is not a small positive share of R_h")

        # kick residues, a few mV at the tap
        for key, value in list(self.residues_v.items()) + [("the trim point with S_h on", self.release_residue_v)]:
            if not abs(value) < 0.02:
                raise ParameterError(f"kick residue {value} V at {key} is not within 20 mV")

        # every point of the offsets has its switch and residue
        for name, table in (("switch_ohms", self.switch_ohms), ("residues_v", self.residues_v)):
            missing = sorted(set(self.offsets_v) - set(table))
            if missing:
                raise ParameterError(f"no {name} at {', '.join(missing)}")


def keep_probability(flag_probability):
    """Chance that at least KEEP of VOTES decisions assert."""
    p = flag_probability
    return sum(math.comb(VOTES, k) * p ** k * (1 - p) ** (VOTES - k) for k in range(KEEP, VOTES + 1))


def normal_cdf(x):
    return 0.5 * math.erfc(-x / math.sqrt(2))


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise ValueError("no values")
    return max(values, key=abs)


class Model:
    def __init__(self, parameters):
        self.p = parameters
        self.offset_trim = parameters.offsets_v[_point_key(*TRIM_POINT)]
        middle = design.MIDDLE_CODE
        k_middle = self.ratio(middle, TRIM_POINT[1])

        # effective input offset at the trim point, kick residue included
        self.front_end_offset_v = k_middle * parameters.front_end_threshold_v - parameters.reference_v

        # front-end step against the step that the ratios give
        u = [1 / k for k in parameters.ratios[float(TRIM_POINT[1])]]
        ratio_step = (parameters.reference_v + self.front_end_offset_v) * (u[middle] - u[middle + 1])
        self.step_scale = parameters.front_end_step_v / ratio_step

        # tap offset of a rising read against a falling one, from S_h and the asserted decisions before it
        trim_residue = parameters.residues_v[_point_key(*TRIM_POINT)]
        self.release_offset_v = trim_residue - parameters.release_residue_v

    def ratio(self, code, temp):
        if not 0 <= code < design.CODES:
            raise ValueError(f"code {code} outside 0..{design.CODES - 1}")
        temps = sorted(self.p.ratios)
        values = [self.p.ratios[t][code] for t in temps]
        return float(np.interp(temp, temps, values))

    def offset_drift(self, vdd, temp):
        key = _point_key(vdd, temp)
        if key not in self.p.offsets_v:
            raise ParameterError(f"no offset at {key}")
        return self.p.offsets_v[key] - self.offset_trim

    def residue_drift(self, vdd, temp):
        """Effective input offset of the kick residue at a point less that at the trim point.

        A residue that pulls the tap below ref at the decision asserts the flag early,
        so it enters as an offset of the opposite sign.
        """
        key = _point_key(vdd, temp)
        if key not in self.p.residues_v:
            raise ParameterError(f"no kick residue at {key}")
        return self.p.residues_v[_point_key(*TRIM_POINT)] - self.p.residues_v[key]

    def hysteresis_share(self, vdd, temp):
        """R_eff / R_tot, with R_eff = R_h less R_h in parallel with the switch."""
        key = _point_key(vdd, temp)
        if key not in self.p.switch_ohms:
            raise ParameterError(f"no switch resistance at {key}")
        hysteresis = _interpolate(self.p.hysteresis_ohms, temp)
        switch = self.p.switch_ohms[key]
        return hysteresis ** 2 / (hysteresis + switch) / _interpolate(self.p.string_ohms, temp)

    def released_ratio(self, code, vdd, temp):
        """Tap ratio of a code with S_h on."""
        share = self.hysteresis_share(vdd, temp)
        return (self.ratio(code, temp) - share) / (1 - share)

    def input_noise(self, temp=TRIM_POINT[1]):
        """Comparator noise with kT/C of the tap and twin networks."""
        network = BOLTZMANN * (temp + KELVIN) / self.p.network_capacitance_f
        return math.sqrt(self.p.noise_v ** 2 + 2 * network)

    def threshold(self, code, vdd=TRIM_POINT[0], temp=TRIM_POINT[1], offset=0.0):
        """Falling rail threshold of a code; offset is the part's input offset beyond the nominal part's."""
        middle = design.MIDDLE_CODE
        trim_temp = TRIM_POINT[1]
        k_trim = self.ratio(code, trim_temp)
        k = self.ratio(code, temp)

        # at the trim point, from the front end, with the ratios' shape between codes
        ratio_distance = (self.p.reference_v + self.front_end_offset_v) * (1 / k_trim - 1 / self.ratio(middle, trim_temp))
        at_trim = self.p.front_end_threshold_v + self.step_scale * ratio_distance

        # drift of the ratio, the offset and the kick residue, then the part's own offset
        drift = self.offset_drift(vdd, temp) + self.residue_drift(vdd, temp)
        return at_trim * k_trim / k + (drift + offset) / k

    def release(self, code, vdd=TRIM_POINT[0], temp=TRIM_POINT[1], offset=0.0):
        """Rising rail threshold of a code with the flag asserted.

        The tap trips at the level of a falling read, moved by the difference in kick
        residue that S_h and the asserted decisions before the trip make, and the rail
        reaches it through the released ratio.
        """
        k = self.ratio(code, temp)
        level = self.threshold(code, vdd, temp, offset) * k + self.release_offset_v
        return level / self.released_ratio(code, vdd, temp)

    def flag_probability(self, rail, code, offset=0.0, vdd=TRIM_POINT[0], temp=TRIM_POINT[1]):
        sigma_rail = self.input_noise(temp) / self.ratio(code, temp)
        return normal_cdf((self.threshold(code, vdd, temp, offset) - rail) / sigma_rail)

    def likely_code(self, rail=design.TRIM_RAIL_V, offset=0.0):
        """The search's most likely outcome: each bit kept when KEEP votes are more likely than not."""
        result = 0
        for bit in range(BITS - 1, -1, -1):
            trial = result | (1 << bit)
            if keep_probability(self.flag_probability(rail, trial, offset)) >= 0.5:
                result = trial
        return result

    def decide(self, rail, code, draw, offset=0.0, vdd=TRIM_POINT[0], temp=TRIM_POINT[1]):
        """One comparator decision with a standard normal noise draw: True asserts the flag."""
        sigma_rail = self.input_noise(temp) / self.ratio(code, temp)
        return rail + draw * sigma_rail < self.threshold(code, vdd, temp, offset)


def search(decide):
    """The trim search: from the top bit, keep a bit when KEEP of VOTES settled decisions assert.

    decide(code, index) gives the search's decision number index (0 to 119),
    made at code; the first SETTLE decisions of each bit are not counted.
    """
    result = 0
    index = 0
    for bit in range(BITS - 1, -1, -1):
        trial = result | (1 << bit)
        votes = 0
        for cycle in range(DECISIONS_PER_BIT):
            if decide(trial, index) and cycle >= SETTLE:
                votes += 1
            index += 1
        if votes >= KEEP:
            result = trial
    return result


def model_search(model, draws, rail=design.TRIM_RAIL_V, offset=0.0):
    """The search on a model part, one standard normal draw a decision in order."""
    draws = list(draws)
    if len(draws) < BITS * DECISIONS_PER_BIT:
        raise ValueError(f"a search needs {BITS * DECISIONS_PER_BIT} draws, not {len(draws)}")
    return search(lambda code, index: model.decide(rail, code, draws[index], offset))


def trimmed_parts(model, count, seed, rail=design.TRIM_RAIL_V):
    """Codes and input offsets of count parts after the search, with offsets and votes drawn."""
    if count < 1:
        raise ValueError("no parts")
    rng = np.random.default_rng(seed)
    offsets = rng.normal(0.0, model.p.offset_sigma_v, count)
    codes = np.zeros(count, dtype=int)
    sigma = model.input_noise()
    for bit in range(BITS - 1, -1, -1):
        trial = codes | (1 << bit)
        thresholds = np.array([model.threshold(int(c), offset=o) for c, o in zip(trial, offsets)])
        ratios = np.array([model.ratio(int(c), TRIM_POINT[1]) for c in trial])
        p = 0.5 * np.vectorize(math.erfc)(-(thresholds - rail) * ratios / sigma / math.sqrt(2))
        votes = rng.binomial(VOTES, p)
        codes = np.where(votes >= KEEP, trial, codes)
    return codes, offsets


def trimmed_errors(model, codes, offsets, points):
    """Falling threshold less the target of each part at each (vdd, temp) point."""
    errors = {}
    for vdd, temp in points:
        thresholds = np.array([model.threshold(int(c), vdd, temp, o) for c, o in zip(codes, offsets)])
        errors[(vdd, temp)] = thresholds - design.TARGET_V
    return errors


def hysteresis(model, codes, offsets, points):
    """Rising less falling threshold of each part at each (vdd, temp) point."""
    spans = {}
    for vdd, temp in points:
        spans[(vdd, temp)] = np.array([model.release(int(c), vdd, temp, o) - model.threshold(int(c), vdd, temp, o)
                                       for c, o in zip(codes, offsets)])
    return spans


def population(model, count, seed, points, rail=design.TRIM_RAIL_V):
    """Trimmed rail error of count parts at each (vdd, temp) point, with offsets and votes drawn."""
    codes, offsets = trimmed_parts(model, count, seed, rail)
    return codes, trimmed_errors(model, codes, offsets, points)
