# ============================================================================
# count.py    Search count against the measured tone period
# ============================================================================
import numpy as np

from .tone import _rising_crossings
from .waveform import MeasurementError, check_signal

LOGIC_LOW        = 0.2
LOGIC_HIGH       = 0.8
EDGE_HYSTERESIS  = 0.1
TONE_HYSTERESIS  = 0.02
PERIOD_TOLERANCE = 0.2
MIN_TONE_EDGES   = 4


# ---------------------------------------------------------------- logic levels
def _level(time, values, at, vdd, name):
    if not time[0] <= at <= time[-1]:
        raise MeasurementError(f"{name}: {at:.9g} s lies outside the run ({time[0]:.9g} to {time[-1]:.9g} s)")
    value = float(np.interp(at, time, values))
    if value <= LOGIC_LOW * vdd:
        return 0
    if value >= LOGIC_HIGH * vdd:
        return 1
    raise MeasurementError(f"{name} is {value:.3f} V at {at:.9g} s, neither low nor high")


def read_word(time, bits, at, vdd):
    """Value of the bits (least significant first) at one instant."""
    if vdd <= 0:
        raise MeasurementError(f"supply {vdd} V is not positive")
    word = 0
    for number, values in enumerate(bits):
        time_checked, values = check_signal(time, values)
        word |= _level(time_checked, values, at, vdd, f"bit {number}") << number
    return word


def first_change(time, bits, vdd):
    """Earliest time at which any bit leaves its starting level."""
    change = None
    for values in bits:
        time_checked, values = check_signal(time, values)
        high = values > 0.5 * vdd
        moved = np.flatnonzero(high != high[0])
        if moved.size:
            index = int(moved[0])
            before, after = values[index - 1], values[index]
            fraction = (0.5 * vdd - before) / (after - before)
            at = time_checked[index - 1] + fraction * (time_checked[index] - time_checked[index - 1])
            change = at if change is None else min(change, at)
    if change is None:
        raise MeasurementError("the count readback never changes")
    return change


# ---------------------------------------------------------------- edges
def edges(time, values, vdd, falling=False):
    time, values = check_signal(time, values)
    signal = -values if falling else values
    level = -0.5 * vdd if falling else 0.5 * vdd
    return _rising_crossings(time, signal, level, EDGE_HYSTERESIS * vdd)


def count_window(time, osc, close_before, periods, vdd, falling=True):
    """Opening and closing edges of a count that ended at close_before."""
    if periods < 1:
        raise MeasurementError(f"a count spans at least one period, not {periods}")
    found = edges(time, osc, vdd, falling)
    found = found[found < close_before]
    if found.size < periods + 1:
        raise MeasurementError(
            f"{found.size} comparator edges before {close_before:.9g} s, a count of {periods} periods needs "
            f"{periods + 1}")
    return float(found[-periods - 1]), float(found[-1])


def tone_period(time, tone, start, stop):
    """Mean period of the tone's rising crossings through its mean in a window."""
    time, tone = check_signal(time, tone)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start:.9g} to {stop:.9g} s does not lie inside the run")
    inside = (time >= start) & (time <= stop)
    window_time, window = time[inside], tone[inside]
    swing = float(np.ptp(window))
    if swing <= 0:
        raise MeasurementError("the tone is flat in the count window")
    crossings = _rising_crossings(window_time, window, float(np.mean(window)), TONE_HYSTERESIS * swing)
    if crossings.size < MIN_TONE_EDGES:
        raise MeasurementError(f"{crossings.size} tone crossings in the count window, "
                               f"at least {MIN_TONE_EDGES} needed")
    spacing = np.diff(crossings)
    period = float(np.polyfit(np.arange(crossings.size), crossings, 1)[0])
    if np.any(np.abs(spacing - period) > PERIOD_TOLERANCE * period):
        raise MeasurementError("tone crossings are not evenly spaced in the count window")
    return period


# ---------------------------------------------------------------- figures
def count_figures(time, tone, osc, bits, vdd, periods, clock_period, falling=True):
    if clock_period <= 0:
        raise MeasurementError(f"clock period {clock_period} s is not positive")
    end = first_change(time, bits, vdd)
    count = read_word(time, bits, time[-1], vdd)
    start, stop = count_window(time, osc, end, periods, vdd, falling)
    period = tone_period(time, tone, start, stop)
    expected = periods * period / clock_period
    return {
        "count": float(count),
        "expected_count": expected,
        "period_ns": period * 1e9,
        "count_error": abs(count - expected),
    }
