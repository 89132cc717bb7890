import os
import unittest

from tarmon.bisection import BracketError
from tarmon.ngspice import Ngspice, SimulationError
from tarmon.offset import SETUP, DecisionReader, find_threshold, header_lines
from tarmon.waveform import MeasurementError

CORE = 1.8


def known_offset_circuit(offset, high=CORE):
    # the flag asserts when inp is below inn by more than the offset, after an RC like a latch output
    return [
        f"* comparator with a known offset of {offset} V",
        f"vcore core 0 dc {CORE}",
        "vinp inp 0 dc 1.0",
        "vinn inn 0 dc 1.0",
        f"bflag raw 0 v=(v(inp)-v(inn) < {offset}) ? {high} : 0",
        "rflag raw flag 1k",
        "cflag flag 0 20f",
    ]


class KnownOffset(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.ng = Ngspice()
        for line in SETUP:
            cls.ng.command(line)

    def extract(self, circuit, low=-0.03, high=0.03):
        self.ng.circuit(circuit)

        def apply(difference):
            self.ng.command(f"alter vinp dc={1.0 + difference / 2:.9f}")
            self.ng.command(f"alter vinn dc={1.0 - difference / 2:.9f}")

        read = DecisionReader(self.ng, "v(flag)", "v(core)", decisions=[1, 2], step=2e-9)
        return find_threshold(apply, read, low, high, 20e-6)[0]

    def test_positive_offset(self):
        self.assertAlmostEqual(self.extract(known_offset_circuit(+4.0e-3)), 4.0e-3, delta=30e-6)

    def test_negative_offset(self):
        self.assertAlmostEqual(self.extract(known_offset_circuit(-2.5e-3)), -2.5e-3, delta=30e-6)

    def test_offset_beyond_the_bracket_fails(self):
        with self.assertRaises(BracketError):
            self.extract(known_offset_circuit(+0.05))

    def test_garbled_flag_fails(self):
        with self.assertRaises(MeasurementError):
            self.extract(known_offset_circuit(+4.0e-3, high=CORE / 2))


class MissingInputs(unittest.TestCase):
    def test_missing_header_fails(self):
        saved = os.environ.pop("SIGNOFF_HEADER", None)
        try:
            with self.assertRaises(SimulationError):
                header_lines()
        finally:
            if saved is not None:
                os.environ["SIGNOFF_HEADER"] = saved


if __name__ == "__main__":
    unittest.main()
