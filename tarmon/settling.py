"""Thresholds read after more and more clock cycles, for the whole macro at code 16 and for the core alone."""

import os
import sys

from tarmon import design, offset, trim
from tarmon.bisection import search
from tarmon.ngspice import Ngspice, SimulationError
from tarmon.offset import SETUP, DecisionReader, find_threshold, header_lines
from tarmon.waveform import MeasurementError

WINDOWS = {"3_4": [3, 4], "12_15": [12, 13, 14, 15], "30_31": [30, 31]}
CORE_WINDOWS = {"1_2": [1, 2], "12_15": [12, 13, 14, 15], "30_31": [30, 31]}
RAIL_RESOLUTION = 0.01e-3
BAND_OFFSETS_UV = [-500, -300, -100, 100, 300]
BAND_DECISIONS = list(range(20, 60))
INPUT_RESOLUTION = 2e-6
SETTLED_SPAN = 5e-3


def rail_thresholds(ng, vdd):
    nominal = design.nominal_threshold(design.MIDDLE_CODE)
    ng.circuit(["* tarmon settling, whole macro"] + header_lines() + trim.analog_lines(vdd, nominal)
               + trim.fixed_code_lines(design.MIDDLE_CODE, vdd, trim_run=True))

    def apply(level):
        ng.command(f"alter vrail dc={level:.7f}")

    figures = {}
    for name, decisions in WINDOWS.items():
        read = DecisionReader(ng, "v(flag)", "v(core)", decisions=decisions, step=10e-9)
        if figures:
            opening = figures["3_4"][0]
            low, high = opening - SETTLED_SPAN, opening + SETTLED_SPAN
        else:
            low, high = nominal - 0.1, nominal + 0.1
        level, steps = find_threshold(apply, read, low, high, RAIL_RESOLUTION)
        figures[name] = (level, steps * read.stop / design.CLOCK_PERIOD_S)

    # share of asserted decisions around the settled threshold
    read = DecisionReader(ng, "v(flag)", "v(core)", decisions=BAND_DECISIONS, step=10e-9)
    density = {}
    for offset_uv in BAND_OFFSETS_UV:
        apply(figures["30_31"][0] + 1e-6 * offset_uv)
        decisions = read()
        density[offset_uv] = sum(decisions) / len(decisions)

    # the carried read as the trim and chatter benches take it, at a finer resolution
    # trim_run is high, so the flag holds nothing and no lift is needed
    reader = trim.carried_reader(ng, apply, lift=0.0, first=trim.FIRST_DECISION)
    level, _ = search(reader.asserted, nominal, trim.NEAR, trim.FAR, RAIL_RESOLUTION)
    figures["carried"] = (level, reader.decision + 1)
    reader.close()

    reader = trim.carried_reader(ng, apply, lift=0.0, first=trim.FIRST_DECISION)
    level, _ = search(reader.asserted, nominal, trim.NEAR, trim.FAR, trim.RESOLUTION)
    figures["carried_trim"] = (level, reader.decision + 1)
    reader.close()
    return figures, density


def core_offsets(ng, vdd):
    ng.circuit(["* tarmon settling, comparator core"] + header_lines() + offset.bench_lines(vdd))

    def apply(difference):
        ng.command(f"alter vinp dc={design.VREF_V + difference / 2:.9f}")
        ng.command(f"alter vinn dc={design.VREF_V - difference / 2:.9f}")

    figures = {}
    for name, decisions in CORE_WINDOWS.items():
        read = DecisionReader(ng, "v(flag)", "v(core)", decisions=decisions)
        if figures:
            opening = figures["1_2"]
            low, high = opening - 1e-3, opening + 1e-3
        else:
            low, high = -0.03, 0.03
        figures[name], _ = find_threshold(apply, read, low, high, INPUT_RESOLUTION)
    return figures


def main():
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    folder = os.environ.get("SIGNOFF_DIR", ".")
    with open(os.path.join(folder, "settling.log"), "w") as log:
        try:
            ng = Ngspice(log=log)
            for line in SETUP:
                ng.command(line)
            rail, density = rail_thresholds(ng, vdd)
            core = core_offsets(ng, vdd)
        except SimulationError as error:
            print(f"settling: simulation failed: {error}", file=sys.stderr)
            return 1
        except MeasurementError as error:
            print(f"settling: not measured: {error}")
            return 0

    settled = rail["30_31"][0]
    for name, (level, cycles) in rail.items():
        print(f"threshold_{name}_v = {level:.7f}")
        print(f"shift_{name}_mv = {1e3 * (level - settled):.4f}")
        print(f"cycles_{name} = {cycles:.1f}")
    for offset_uv, share in density.items():
        print(f"density_{'above' if offset_uv > 0 else 'below'}_{abs(offset_uv)}uv = {share:.3f}")
    for name, level in core.items():
        print(f"offset_{name}_mv = {1e3 * level:.5f}")
        print(f"offset_shift_{name}_mv = {1e3 * (level - core['30_31']):.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
