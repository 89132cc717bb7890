import numpy as np


def write(path, time, columns):
    """Write columns as ngspice's wrdata does with wr_vecnames and wr_singlescale."""
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + names) + "\n")
        for index, instant in enumerate(time):
            values = [columns[name][index] for name in names]
            handle.write(" ".join(f"{v:.12e}" for v in [instant] + values) + "\n")


def ramp(time, points):
    """Piecewise-linear waveform through (time, value) points."""
    return np.interp(time, [p[0] for p in points], [p[1] for p in points])


def comparator_flag(time, rail, threshold_fall, threshold_rise, core=1.8, delay=0.0):
    """Flag of an ideal monitor: rises when the rail falls below one level, falls above the other."""
    flag = np.zeros_like(time)
    state = False
    shifted = np.interp(time - delay, time, rail)
    for index, level in enumerate(shifted):
        if not state and level < threshold_fall:
            state = True
        elif state and level > threshold_rise:
            state = False
        flag[index] = core if state else 0.0
    return flag
