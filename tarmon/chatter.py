"""Flag pulses with the rail held just above and below the part's own trip."""

import os
import sys

from tarmon import design
from tarmon.bisection import search
from tarmon.ngspice import Ngspice, SimulationError
from tarmon.offset import SETUP, header_lines
from tarmon.trim import NEAR, analog_lines, carried_reader, fixed_code_lines
from tarmon.waveform import MeasurementError, crossings

OFFSETS_MV = [10, 3, 1, -1, -3, -10]
FAR_MV = 3
CYCLES = 50
SETTLE_CYCLES = 5


def main():
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    folder = os.environ.get("SIGNOFF_DIR", ".")
    nominal = design.nominal_threshold(design.MIDDLE_CODE)
    with open(os.path.join(folder, "chatter.log"), "w") as log:
        try:
            ng = Ngspice(log=log)
            for line in SETUP:
                ng.command(line)
            ng.circuit(["* tarmon chatter"] + header_lines() + analog_lines(vdd, nominal) + fixed_code_lines(design.MIDDLE_CODE, vdd))

            def apply(level):
                ng.command(f"alter vrail dc={level:.6f}")

            read = carried_reader(ng, apply)
            trip, _ = search(read.asserted, nominal, NEAR, 0.1, 0.1e-3)
            read.close()
            print(f"trip_v = {trip:.6f}")
            total = 0
            far = 0
            for offset in OFFSETS_MV:
                apply(trip + 1e-3 * offset)
                period = design.CLOCK_PERIOD_S
                time, data = ng.tran(10e-9, (CYCLES + 0.5) * period, ["v(flag)", "v(core)"])
                keep = time > SETTLE_CYCLES * period
                half = data["v(flag)"][keep] - 0.5 * data["v(core)"][keep]
                edges = len(crossings(time[keep], half, 0.0, "rise")) + len(crossings(time[keep], half, 0.0, "fall"))
                wrong = (half[-1] > 0) != (offset < 0)
                name = f"{'above' if offset > 0 else 'below'}_{abs(offset)}mv"
                print(f"edges_{name} = {edges}")
                print(f"wrong_{name} = {int(wrong)}")
                total += edges + int(wrong)
                if abs(offset) >= FAR_MV:
                    far += edges + int(wrong)
        except SimulationError as error:
            print(f"chatter: simulation failed: {error}", file=sys.stderr)
            return 1
        except MeasurementError as error:
            print(f"chatter: not measured: {error}")
            return 0
    print(f"chatter_events = {total}")
    print(f"far_events = {far}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
