"""Figures of the monitor, falling, powerup and mode benches, from the waveforms their decks write."""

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


RELEASE_CYCLES = 5
DWELL_CYCLES = 10
HOLD_FLOOR_V = 0.020
MODE_COLUMNS = ["v(rail)", "v(trim_run)", "v(flag)", "v(core)"]


def trim_search(wave, threshold, period=design.CLOCK_PERIOD_S):
    """Errors of the search case, in which trim_run is high and the rail dips through threshold and back.

    The flag must be low when the rail falls through threshold, assert in the
    dip and hold until the rail is back, then release within RELEASE_CYCLES
    and stay released. A dip without an assertion has no figure.
    """
    time, rail, core = wave["time"], wave["v(rail)"], wave["v(core)"]
    flag = wave["v(flag)"] - 0.5 * core
    if (wave["v(trim_run)"] - 0.5 * core).min() <= 0:
        raise MeasurementError("trim_run is not high through the search case")
    dip = first_crossing(time, rail, threshold, "fall")
    if dip is None:
        raise MeasurementError("the rail never falls through the threshold")
    back = first_crossing(time, rail, threshold, "rise", after=dip)
    if back is None:
        raise MeasurementError("the rail never rises back through the threshold")
    if back + RELEASE_CYCLES * period > time[-1]:
        raise MeasurementError("the run ends before the release window closes")

    early = at(time, flag, dip) > 0
    asserted = first_crossing(time, flag, 0.0, "rise", after=dip)
    if asserted is None or asserted > back:
        if not early:
            raise MeasurementError("flag never asserts during the dip")
        asserted = dip
    dropped = first_crossing(time, flag, 0.0, "fall", after=asserted)
    release = first_crossing(time, flag, 0.0, "fall", after=back)
    errors = early or (dropped is not None and dropped < back)

    figures = {}
    if release is None or release - back > RELEASE_CYCLES * period:
        errors = True
    if release is not None:
        figures["trim_release_cycles"] = [(release - back) / period]
        if first_crossing(time, flag, 0.0, "rise", after=release) is not None:
            errors = True
    figures["mode_errors"] = [int(errors)]
    return figures


def search_exit(wave, threshold, release_level, period=design.CLOCK_PERIOD_S):
    """Errors of the exit case, in which trim_run falls with the flag asserted and the rail then steps up twice.

    As in the search case the flag must be low when the rail falls through
    threshold and assert before trim_run falls. It must then hold while the
    rail dwells between threshold and release_level, and release once the rail
    rises through release_level. A missing release has no figure, unless the
    flag has already released too early.
    """
    time, rail, core = wave["time"], wave["v(rail)"], wave["v(core)"]
    flag = wave["v(flag)"] - 0.5 * core
    run_fall = first_crossing(time, wave["v(trim_run)"] - 0.5 * core, 0.0, "fall")
    if run_fall is None:
        raise MeasurementError("trim_run never falls")
    dip = first_crossing(time, rail, threshold, "fall")
    if dip is None or dip > run_fall:
        raise MeasurementError("the rail never falls through the threshold before trim_run falls")
    early = at(time, flag, dip) > 0
    asserted = first_crossing(time, flag, 0.0, "rise", after=dip)
    if asserted is None or asserted > run_fall:
        if not early:
            raise MeasurementError("flag never asserts before trim_run falls")
        asserted = dip
    step = first_crossing(time, rail, release_level, "rise", after=run_fall)
    if step is None:
        raise MeasurementError("the rail never rises through the release level after trim_run falls")
    reached = first_crossing(time, rail, threshold + HOLD_FLOOR_V, "rise", after=run_fall)
    if reached is None or step - reached < DWELL_CYCLES * period:
        raise MeasurementError("the rail does not dwell between the thresholds before the step")

    dropped = first_crossing(time, flag, 0.0, "fall", after=asserted)
    held = step if dropped is None else min(dropped, step)
    figures = {"exit_held_cycles": [(held - reached) / period]}
    errors = early
    if dropped is not None and dropped < step:
        errors = True
    elif dropped is None:
        raise MeasurementError("flag never releases above the release level")
    else:
        figures["exit_release_cycles"] = [(dropped - step) / period]
        if first_crossing(time, flag, 0.0, "rise", after=dropped) is not None:
            errors = True
    figures["mode_errors"] = [int(errors)]
    return figures


def powerup_between(wave, threshold, release_level, hold_b=LATCH_HOLD_B, period=design.CLOCK_PERIOD_S):
    """Errors of a power-up with trim_run low and the rail between threshold and release_level.

    From 0.9 V of core to the end of the run the flag must stay asserted,
    through and after the release of the latch's hold. The held time runs from
    that release to the first fall of the flag, or to the end.
    """
    time, rail, core = wave["time"], wave["v(rail)"], wave["v(core)"]
    flag = wave["v(flag)"] - 0.5 * core
    start = first_crossing(time, core, 0.9, "rise")
    if start is None:
        raise MeasurementError("core never reaches 0.9 V")
    late = time >= start
    if rail[late].min() <= threshold or rail[late].max() >= release_level:
        raise MeasurementError("the rail leaves the span between the thresholds")
    if (wave["v(trim_run)"] - 0.5 * core)[late].max() > 0:
        raise MeasurementError("trim_run is not low through power-up")
    release = first_crossing(time, wave[hold_b] - 0.5 * core, 0.0, "rise", after=start)
    if release is None:
        raise MeasurementError("hold never releases")
    if time[-1] - release < DWELL_CYCLES * period:
        raise MeasurementError("the run ends too soon after the hold releases")

    fall = first_crossing(time, flag, 0.0, "fall", after=start)
    errors = at(time, flag, start) <= 0 or fall is not None
    held = (time[-1] if fall is None else fall) - release
    return {"powerup_held_us": [1e6 * held], "mode_errors": [int(errors)]}


def mode(folder, code=design.MIDDLE_CODE):
    threshold = design.nominal_threshold(code)
    release_level = design.nominal_release(code)
    search_wave = load(os.path.join(folder, "mode_search.txt"), MODE_COLUMNS)
    exit_wave = load(os.path.join(folder, "mode_exit.txt"), MODE_COLUMNS)
    powerup_wave = load(os.path.join(folder, "mode_powerup.txt"), MODE_COLUMNS + [LATCH_HOLD_B])
    figures = {}
    for case in (trim_search(search_wave, threshold),
                 search_exit(exit_wave, threshold, release_level),
                 powerup_between(powerup_wave, threshold, release_level)):
        for name, values in case.items():
            figures.setdefault(name, []).extend(values)
    return figures


BENCHES = {"monitor": monitor, "falling": falling, "powerup": powerup, "mode": mode}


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
