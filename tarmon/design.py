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


def nominal_threshold(code):
    """Falling threshold at the rail for a trim code, half a step off the target."""
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} outside 0..{CODES - 1}")
    return TARGET_V + (CODES / 2 - 0.5 - code) * STEP_V
