"""Figures of the design that the benches and the model share."""

TARGET_V = 3.000
STEP_V = 0.006
CODES = 32
MIDDLE_CODE = 16
TRIM_RAIL_V = 2.997
VREF_V = 1.000
CLOCK_PERIOD_S = 100e-9
TRIMMED_TOLERANCE_V = 0.015
FALL_RATE_V_PER_S = 1e6
HYSTERESIS_V = 0.050


def nominal_threshold(code):
    """Falling threshold at the rail for a trim code, half a step off the target."""
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} outside 0..{CODES - 1}")
    return TARGET_V + (CODES / 2 - 0.5 - code) * STEP_V



def nominal_release(code):
    """Rising threshold at the rail for a trim code, with the flag asserted.

    The divider is sized for HYSTERESIS_V at the middle code. Shorting R_h takes
    the same share of the string at every code, so a tap ratio k goes to
    (k - share) / (1 - share), and the hysteresis shrinks as the code rises.
    """
    middle = nominal_threshold(MIDDLE_CODE)
    k_falling, k_rising = VREF_V / middle, VREF_V / (middle + HYSTERESIS_V)
    share = (k_falling - k_rising) / (1 - k_rising)
    k_code = VREF_V / nominal_threshold(code)
    return VREF_V * (1 - share) / (k_code - share)
