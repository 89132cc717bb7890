"""Figures of the monitor, falling and powerup benches, from the waveforms their decks write."""

import math
import os
import sys

from tarmon import design
from tarmon.waveform import MeasurementError, at, crossings, first_crossing, load, logic_level, worst

LATCH_HOLD_B = "v(xdut.xlatch.hold_b)"


def trip(wave, rail="v(rail)", flag="v(flag)", core="v(core)"):
    """Rail level and time at which the flag first rises while the rail falls."""
    time, rail_v, flag_v, core_v = wave["time"], wave[rail], wave[flag], wave[core]
    lowest = time[rail_v.argmin()]
    early = time[0] + 0.2 * (lowest - time[0])
    if logic_level(at(time, flag_v, early), at(time, core_v, early)):
        raise MeasurementError("flag is high before the rail falls")
    rise = first_crossing(time, flag_v - 0.5 * core_v, 0.0, "rise", after=early)
    if rise is None or rise > lowest:
        raise MeasurementError("flag never rises while the rail falls")
    return at(time, rail_v, rise), rise


def trip_and_release(wave, rail="v(rail)", flag="v(flag)", core="v(core)"):
    """Rail levels at which the flag rises during the fall and falls during the rise."""
    level, rise = trip(wave, rail, flag, core)
    time, rail_v, flag_v, core_v = wave["time"], wave[rail], wave[flag], wave[core]
    half = flag_v - 0.5 * core_v
    lowest = time[rail_v.argmin()]
    fall = first_crossing(time, half, 0.0, "fall", after=rise)
    if fall is None or fall < lowest:
        raise MeasurementError("flag does not stay high until the rail rises again")
    return level, at(time, rail_v, fall)


def monitor(folder, code=design.MIDDLE_CODE):
    falling_level, rising_level = trip_and_release(load(os.path.join(folder, "monitor.txt")))
    falling_nominal = design.nominal_threshold(code)
    rising_nominal = design.nominal_release(code)
    return {
        "trip_v": [falling_level],
        "release_v": [rising_level],
        "hysteresis_mv": [1e3 * (rising_level - falling_level)],
        "raw_error_mv": [1e3 * (falling_level - falling_nominal), 1e3 * (rising_level - rising_nominal)],
    }


def fall_delay(wave, level, rail="v(rail)", flag="v(flag)", core="v(core)"):
    """Delay from the rail crossing trip to the flag rising, for one fast fall."""
    time, rail_v, flag_v, core_v = wave["time"], wave[rail], wave[flag], wave[core]
    start_level = rail_v[0]
    start = first_crossing(time, rail_v, start_level - 0.005, "fall")
    if start is None:
        raise MeasurementError("the rail never falls")
    if logic_level(at(time, flag_v, start), at(time, core_v, start)):
        raise MeasurementError(f"flag is high when the rail starts to fall at {start:.4g} s")
    cross = first_crossing(time, rail_v, level, "fall", after=start)
    if cross is None:
        raise MeasurementError("the rail never crosses the trip")
    rise = first_crossing(time, flag_v - 0.5 * core_v, 0.0, "rise", after=start)
    if rise is None:
        raise MeasurementError("flag never rises after the fall")
    return rise - cross


def falling(folder, phases=4):
    level, _ = trip(load(os.path.join(folder, "falling_slow.txt")))
    delays = []
    for phase in range(phases):
        wave = load(os.path.join(folder, f"falling_phase{phase}.txt"))
        delays.append(fall_delay(wave, level))
    slack = design.TRIMMED_TOLERANCE_V / design.FALL_RATE_V_PER_S
    return {
        "static_trip_v": [level],
        "phase_delay_ns": [1e9 * d for d in delays],
        "delay_ns": [1e9 * (worst(delays, key=lambda d: d) + slack)],
    }


def hold_margin(wave, healthy, core="v(core)", flag="v(flag)", hold_b="v(hold_b)"):
    """Hold margin of one power-up ramp, in seconds.

    From 0.9 V of core the flag must stay above half the core. With a healthy
    rail it may fall only once the hold has released: the margin is the fall
    less the release, and a ramp with no fall has no figure. With a low rail it
    must never fall: the margin is the end of the run less the release, or, if
    it falls, the fall less the end of the run. hold_b is the latch's
    active-low hold, so its rise through half the core is the release.
    """
    time, core_v, flag_v, hold_b_v = wave["time"], wave[core], wave[flag], wave[hold_b]
    end = time[-1]
    start = first_crossing(time, core_v, 0.9, "rise")
    if start is None:
        raise MeasurementError("core never reaches 0.9 V")
    half = flag_v - 0.5 * core_v
    if at(time, half, start) <= 0:
        up = first_crossing(time, half, 0.0, "rise", after=start)
        return -((up if up is not None else end) - start)
    release = first_crossing(time, hold_b_v - 0.5 * core_v, 0.0, "rise", after=start)
    fall = first_crossing(time, half, 0.0, "fall", after=start)
    if healthy:
        if fall is None:
            raise MeasurementError("flag never falls with a healthy rail")
        if release is None:
            return -(end - fall)
        return fall - release
    if fall is not None:
        return fall - end
    if release is None:
        raise MeasurementError("hold never releases with a low rail")
    return end - release


def powerup(folder):
    margins = [
        hold_margin(load(os.path.join(folder, "powerup_healthy.txt")), healthy=True, hold_b=LATCH_HOLD_B),
        hold_margin(load(os.path.join(folder, "powerup_low.txt")), healthy=False, hold_b=LATCH_HOLD_B),
    ]
    return {"hold_margin_ns": [1e9 * m for m in margins]}


BENCHES = {"monitor": monitor, "falling": falling, "powerup": powerup}


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if not argv or argv[0] not in BENCHES:
        print(f"usage: python3 -m tarmon.measure {{{','.join(BENCHES)}}} [folder]", file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = BENCHES[argv[0]](folder)
    except MeasurementError as error:
        print(f"{argv[0]}: not measured: {error}")
        return 0
    for name, values in figures.items():
        for value in values:
            if not math.isfinite(value):
                print(f"{argv[0]}: not measured: {name} is not finite")
                return 0
    for name, values in figures.items():
        for value in values:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
