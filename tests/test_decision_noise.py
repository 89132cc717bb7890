import unittest

import numpy as np

from tarmon import decision_noise
from tarmon.ngspice import Ngspice
from tarmon.offset import SETUP

BOLTZMANN = 1.380649e-23

NETLIST = [
    ".subckt other a b",
    "XR9 a b vss sky130_fd_pr__res_high_po_0p35 L=10",
    ".ends",
    ".subckt cell a b vss",
    "XM1 a g b vss sky130_fd_pr__nfet_01v8_lvt L=1.35 W=20 nf=4",
    "+ m=1",
    "XC1 a b sky130_fd_pr__cap_mim_m3_1 W=1.4 L=1.4 MF=1",
    "XR1 a mid vss sky130_fd_pr__res_high_po_0p35 L=220",
    "XM2 mid g vss vss sky130_fd_pr__pfet_01v8 L=0.15 W=0.42",
    ".ends",
]


class Netlist(unittest.TestCase):
    def test_devices_of_the_cell(self):
        devices = decision_noise.noisy_devices(decision_noise.joined(NETLIST), "cell")
        self.assertEqual([device.name for device in devices], ["xm1", "xr1", "xm2"])
        self.assertEqual([device.terminals for device in devices], [("a", "b"), ("a", "mid"), ("mid", "vss")])
        self.assertEqual([device.polarity for device in devices], [1, 1, -1])
        self.assertIn("m=1", devices[0].line)

    def test_sources_go_into_the_cell_alone(self):
        lines = decision_noise.joined(NETLIST)
        devices = decision_noise.noisy_devices(lines, "cell")
        shapes = {device.name: ("0 0 1 0", "0 0 1 0") for device in devices}
        out = decision_noise.with_sources(lines, "cell", devices, shapes)
        sources = [index for index, line in enumerate(out) if line.startswith("bnoise_")]
        self.assertEqual(len(sources), 3)
        self.assertGreater(min(sources), out.index(".subckt cell a b vss"))
        self.assertEqual(out[max(sources) + 1], ".ends")

    def test_missing_cell_fails(self):
        with self.assertRaises(decision_noise.SimulationError):
            decision_noise.noisy_devices(NETLIST, "absent")


class HeldNoise(unittest.TestCase):
    """A resistor's thermal noise through the injected source must give kT/C on its capacitor."""

    def test_kt_over_c(self):
        resistance, capacitance, temperature = 10e3, 1e-12, 300.15
        cell = [
            ".subckt sky130_fd_pr__res_high_po_0p35 a b body",
            "rideal a b 10k",
            ".ends",
            ".subckt cell top",
            "XR1 top 0 0 sky130_fd_pr__res_high_po_0p35",
            "c1 top 0 1p",
            ".ends",
        ]
        devices = decision_noise.noisy_devices(cell, "cell")
        grid = np.concatenate([[decision_noise.PRECHARGE_BIAS],
                               np.arange(decision_noise.FAST_START, decision_noise.STOP, decision_noise.PROFILE_STEP)])
        density = 4 * BOLTZMANN * temperature / resistance
        shapes = decision_noise.profiles({"xr1": np.full(len(grid), density)}, grid)
        ng = Ngspice()
        for line in SETUP:
            ng.command(line)
        ng.circuit(["* held noise on an rc"] + decision_noise.with_sources(cell, "cell", devices, shapes)
                   + ["xcell top cell", ".temp 27"])
        slow, fast = [], []
        for run in range(1000):
            ng.command(f"setseed {run + 1}")
            time, data = decision_noise.transient(ng, ["v(top)"], decision_noise.SLOW_STEP)
            slow.append(np.interp(45e-9, time, data["v(top)"]))
            fast.append(np.interp(52.9e-9, time, data["v(top)"]))
        expected = np.sqrt(BOLTZMANN * temperature / capacitance)
        self.assertAlmostEqual(np.std(slow) / expected, 1.0, delta=0.12)
        self.assertAlmostEqual(np.std(fast) / expected, 1.0, delta=0.12)
