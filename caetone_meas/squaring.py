# ============================================================================
# squaring.py    Comparator edges per tone period and trip current
# ============================================================================
import numpy as np

from .count import MIN_TONE_EDGES, PERIOD_TOLERANCE, TONE_HYSTERESIS, edges
from .tone import SWING_FLOOR_V, _rising_crossings
from .waveform import MeasurementError, check_signal


def check_supply(vdd):
    if not vdd > 0:
        raise MeasurementError(f"supply {vdd} V is not positive")


# ---------------------------------------------------------------- squaring
def tone_crossings(time, tone, start):
    """Rising crossings of the tone through its mean from start to the end of the run."""
    time, tone = check_signal(time, tone)
    if not time[0] <= start < time[-1]:
        raise MeasurementError(f"window start {start:.9g} s lies outside the run "
                               f"({time[0]:.9g} to {time[-1]:.9g} s)")
    inside = time >= start
    window_time, window = time[inside], tone[inside]
    swing = float(np.ptp(window))
    if swing < SWING_FLOOR_V:
        raise MeasurementError(f"the tone is flat after {start:.9g} s (swing {swing:.3g} V)")
    crossings = _rising_crossings(window_time, window, float(np.mean(window)), TONE_HYSTERESIS * swing)
    if crossings.size < MIN_TONE_EDGES:
        raise MeasurementError(f"{crossings.size} tone crossings after {start:.9g} s, "
                               f"at least {MIN_TONE_EDGES} needed")
    spacing = np.diff(crossings)
    period = float(np.median(spacing))
    if np.any(np.abs(spacing - period) > PERIOD_TOLERANCE * period):
        raise MeasurementError(f"tone crossings are not evenly spaced after {start:.9g} s")
    return crossings


def squaring_figures(time, tone, osc, settle, vdd):
    check_supply(vdd)
    crossings = tone_crossings(time, tone, settle)
    periods = crossings.size - 1

    # The interval is half open, so edges that lag (or lead) every tone
    # crossing by the same delay are counted once per period.
    found = edges(time, osc, vdd)
    count = np.count_nonzero((found >= crossings[0]) & (found < crossings[-1]))
    return {
        "edge_slip": float(abs(count - periods)),
        "tone_periods": float(periods),
    }


# ---------------------------------------------------------------- trip current
def largest_magnitude(values):
    return float(values[np.argmax(np.abs(values))])


def trip_figures(time, output, current, vdd):
    check_supply(vdd)
    time, current = check_signal(time, current)
    if np.ptp(current) == 0:
        raise MeasurementError("the input current is flat")

    # Input at each output edge
    trips = {}
    for direction, falling in (("rise", False), ("fall", True)):
        found = edges(time, output, vdd, falling)
        if found.size == 0:
            raise MeasurementError(f"the output never {direction}s through half the supply")
        trips[direction] = largest_magnitude(np.interp(found, time, current))

    return {
        "trip_rise_ua": 1e6 * trips["rise"],
        "trip_fall_ua": 1e6 * trips["fall"],
        "trip_ua": 1e6 * max(abs(trips["rise"]), abs(trips["fall"])),
    }
