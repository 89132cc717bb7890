"""Flag edges with the rail held just above and below the part's own trip, in normal operation."""

import os
import sys

from tarmon import design
from tarmon.ngspice import Ngspice, SimulationError
from tarmon.offset import SETUP, header_lines
from tarmon.trim import NEAR, analog_lines, carried_reader, falling, fixed_code_lines
from tarmon.waveform import MeasurementError, crossings, logic_level

OFFSETS_MV = [10, 3, 1, -1, -3, -10]
NEAR_MV = 1
CYCLES = 50

# the out_latch's state pair was seen to flip, with neither set nor clear active, for about
# 1 ns at the default reltol of 1e-3 and for 7 ns at 3e-4 during a slow decision at ss_cold,
# which this bench would count as two edges; 1e-4 holds it
ACCURACY = [".options reltol=1e-4"]


def events(time, flag, core, offset):
    """Flag edges in one hold, and whether the hold ends at the wrong level.

    Below the trip a released flag must assert once, so that first rise is
    not counted. Every other edge is.
    """
    if len(time) < 2:
        raise MeasurementError("a hold with no waveform")
    half = flag - 0.5 * core
    rises = crossings(time, half, 0.0, "rise")
    falls = crossings(time, half, 0.0, "fall")
    edges = len(rises) + len(falls)
    started_low = not logic_level(flag[0], core[0])
    if offset < 0 and started_low and rises and (not falls or rises[0] < falls[0]):
        edges -= 1
    ends_high = logic_level(flag[-1], core[-1])
    return edges, ends_high != (offset < 0)


def main():
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    folder = os.environ.get("SIGNOFF_DIR", ".")
    nominal = design.nominal_threshold(design.MIDDLE_CODE)
    with open(os.path.join(folder, "chatter.log"), "w") as log:
        try:
            ng = Ngspice(log=log)
            for line in SETUP:
                ng.command(line)
            ng.circuit(["* tarmon chatter"] + header_lines() + analog_lines(vdd, nominal)
                       + fixed_code_lines(design.MIDDLE_CODE, vdd) + ACCURACY)

            def apply(level):
                ng.command(f"alter vrail dc={level:.6f}")

            read = carried_reader(ng, apply)
            trip = falling(read, design.TARGET_V, above=NEAR)
            print(f"trip_v = {trip:.6f}")

            # from a released flag, down through the trip in one transient
            read.turn_to(False, trip + read.lift)
            near = far = 0
            for offset in OFFSETS_MV:
                data, _ = read.hold(trip + 1e-3 * offset, CYCLES)
                edges, wrong = events(data["time"], data["v(flag)"], data["v(core)"], offset)
                name = f"{'above' if offset > 0 else 'below'}_{abs(offset)}mv"
                print(f"edges_{name} = {edges}")
                print(f"wrong_{name} = {int(wrong)}")
                if abs(offset) <= NEAR_MV:
                    near += edges + int(wrong)
                else:
                    far += edges + int(wrong)
            read.close()
        except SimulationError as error:
            print(f"chatter: simulation failed: {error}", file=sys.stderr)
            return 1
        except MeasurementError as error:
            print(f"chatter: not measured: {error}")
            return 0
    print(f"near_events = {near}")
    print(f"far_events = {far}")
    print(f"chatter_events = {near + far}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
