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
    offset_sigma_v: float = 0.0
    source: dict = field(default_factory=dict)

    @classmethod
    def from_dict(cls, data):
        required = ["corner", "reference_v", "ratios", "offsets_v", "noise_v", "network_capacitance_f",
                    "front_end_threshold_v", "front_end_step_v"]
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

        # drift of the ratio and of the offset, then the part's own offset
        return at_trim * k_trim / k + (self.offset_drift(vdd, temp) + offset) / k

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


def population(model, count, seed, points, rail=design.TRIM_RAIL_V):
    """Trimmed rail error of count parts at each (vdd, temp) point, with offsets and votes drawn."""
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

    errors = {}
    for vdd, temp in points:
        errors[(vdd, temp)] = np.array([model.threshold(int(c), vdd, temp, o) for c, o in zip(codes, offsets)]) - design.TARGET_V
    return codes, errors
