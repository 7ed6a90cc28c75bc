# ============================================================================
# tone.py    Frequency, amplitude, THD and envelope of a tone
# ============================================================================
import math
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline

from .waveform import MeasurementError, check_signal

SETTLED_CYCLES    = 20
MIN_CYCLES        = 8
MIN_SAMPLES       = 16
GRID_POINTS       = 128
ENVELOPE_POINTS   = 256
THD_POINTS        = 128
HARMONICS         = range(2, 10)
HYSTERESIS        = 0.1
SWING_FLOOR_V     = 1e-6
PERIOD_TOLERANCE  = 0.2
START_FRACTION    = 0.95
START_SWINGS      = 3
START_PERIODS     = 3
LOGIC_SWING_V     = 0.5
STEP_SHARE        = 0.25
STEP_MIN_CHANGE   = 0.01
MAX_GRID          = 5_000_000


@dataclass
class Envelope:
    start: np.ndarray
    stop: np.ndarray
    amplitude: np.ndarray
    regular: np.ndarray

    @property
    def middle(self):
        return 0.5 * (self.start + self.stop)


# ---------------------------------------------------------------- crossings
def _rising_crossings(time, values, level, hysteresis):
    low = values < level - hysteresis
    high = values > level + hysteresis
    marks = np.flatnonzero(low | high)
    if marks.size < 2:
        return np.empty(0)
    is_high = high[marks]
    turns = np.flatnonzero(~is_high[:-1] & is_high[1:])

    # Take the last upward pass through the level between a low and a high
    # sample, so ripple inside the hysteresis band gives one crossing.
    crossings = np.empty(turns.size)
    for number, turn in enumerate(turns):
        first, last = marks[turn], marks[turn + 1]
        above = values[first:last + 1] >= level
        index = first + int(np.flatnonzero(~above[:-1] & above[1:])[-1])
        fraction = (level - values[index]) / (values[index + 1] - values[index])
        crossings[number] = time[index] + fraction * (time[index + 1] - time[index])
    return crossings


def _parabolic_peak(samples):
    index = np.argmax(samples[:, 1:-1], axis=1) + 1
    rows = np.arange(samples.shape[0])
    left, centre, right = samples[rows, index - 1], samples[rows, index], samples[rows, index + 1]
    curvature = left - 2 * centre + right
    safe = np.where(curvature < 0, curvature, -1.0)
    lift = np.where(curvature < 0, (left - right) ** 2 / (-8 * safe), 0.0)
    return centre + lift


# ---------------------------------------------------------------- tone
class Tone:
    def __init__(self, time, values, settle=None):
        time, values = check_signal(time, values)
        if time.size < MIN_SAMPLES:
            raise MeasurementError(f"signal has {time.size} samples, at least {MIN_SAMPLES} needed")
        self.spline = CubicSpline(time, values)
        self.begin, self.end = float(time[0]), float(time[-1])

        # First guess from the second half
        tail = values[time >= 0.5 * (self.begin + self.end)]
        swing = 0.5 * float(tail.max() - tail.min())
        if swing < SWING_FLOOR_V:
            raise MeasurementError(f"no oscillation (half swing {swing:.3g} V at the end of the record)")
        self.hysteresis = HYSTERESIS * swing
        step = float(np.median(np.diff(time)))
        crossings = self._crossings(float(tail.mean()), step)
        if crossings.size < 3:
            raise MeasurementError(f"no oscillation ({max(crossings.size - 1, 0)} cycles in the record)")

        # Refine grid and level on the settled cycles
        period = float(np.median(np.diff(crossings)))
        self.grid_step = min(step, period / GRID_POINTS)
        crossings = self._crossings(float(tail.mean()), self.grid_step)
        window = self._window(crossings, settle)
        self.level = float(self.spline.integrate(window[0], window[-1]) / (window[-1] - window[0]))
        self.crossings = self._crossings(self.level, self.grid_step)
        self.window = self._window(self.crossings, settle)
        self.period = (self.window[-1] - self.window[0]) / (self.window.size - 1)

    def _crossings(self, level, step):
        count = min(int(math.ceil((self.end - self.begin) / step)) + 1, MAX_GRID)
        grid = np.linspace(self.begin, self.end, count)
        return _rising_crossings(grid, self.spline(grid), level, self.hysteresis)

    def _window(self, crossings, settle):
        if settle is None:
            chosen = crossings[-(SETTLED_CYCLES + 1):]
        else:
            chosen = crossings[crossings >= settle]
        if chosen.size - 1 < MIN_CYCLES:
            where = "in the record" if settle is None else f"after {settle:.6g} s"
            raise MeasurementError(
                f"too few cycles: {max(chosen.size - 1, 0)} settled cycles {where}, "
                f"{MIN_CYCLES} needed")
        return chosen

    # ------------------------------------------------------------ figures
    @property
    def frequency(self):
        return 1.0 / self.period

    @property
    def amplitude(self):
        return float(np.mean(self.envelope(self.window).amplitude))

    def envelope(self, crossings=None):
        crossings = self.crossings if crossings is None else crossings
        start, stop = crossings[:-1], crossings[1:]
        phase = np.arange(-1, ENVELOPE_POINTS + 1) / ENVELOPE_POINTS
        samples = self.spline(start[:, None] + (stop - start)[:, None] * phase[None, :])
        top = _parabolic_peak(samples)
        bottom = -_parabolic_peak(-samples)
        regular = np.abs((stop - start) / self.period - 1) <= PERIOD_TOLERANCE
        return Envelope(start=start, stop=stop, amplitude=0.5 * (top - bottom), regular=regular)

    def thd_dbc(self):
        cycles = self.window.size - 1
        points = cycles * THD_POINTS
        first, last = self.window[0], self.window[-1]
        grid = first + (last - first) * np.arange(points) / points
        spectrum = np.abs(np.fft.rfft(self.spline(grid))) ** 2
        fundamental = spectrum[cycles]
        if fundamental <= 0:
            raise MeasurementError("no fundamental in the settled cycles")
        harmonics = sum(spectrum[order * cycles] for order in HARMONICS)
        if harmonics <= 0:
            return -math.inf
        return 10 * math.log10(harmonics / fundamental)

    def settle_time(self, t0, fraction=START_FRACTION):
        """Time from t0 until the envelope enters the band of +-(1 - fraction)
        around the final amplitude for the last time and stays in it.

        An early burst of ringing that passes through the band (a DC step
        that rings near the tone frequency, or an overshoot) does not count:
        only the last entry does."""
        envelope = self.envelope()
        final = self.amplitude
        low, high = fraction * final, (2 - fraction) * final
        after = np.flatnonzero(envelope.middle >= t0)
        if after.size == 0:
            raise MeasurementError(f"no cycle after {t0:.6g} s")
        amplitude = envelope.amplitude[after]
        inside = envelope.regular[after] & (amplitude >= low) & (amplitude <= high)
        if not inside[-1]:
            raise MeasurementError(
                f"envelope is not within {100 * (1 - fraction):.0f} % of the final amplitude at the end")
        outside = np.flatnonzero(~inside)
        if outside.size == 0:
            return float(envelope.middle[after[0]] - t0)
        index = after[outside[-1] + 1]
        when = envelope.middle[index]

        # Interpolate from the cycle before when it is a regular cycle after t0
        previous = index - 1
        if envelope.middle[previous] >= t0 and envelope.regular[previous]:
            below = envelope.amplitude[previous]
            target = low if below < low else high
            share = (target - below) / (envelope.amplitude[index] - below)
            when = envelope.middle[previous] + share * (when - envelope.middle[previous])
        return float(when - t0)


# ---------------------------------------------------------------- envelope steps
def _settled_level(amplitude):
    count = max(3, int(round(STEP_SHARE * amplitude.size)))
    return float(np.mean(amplitude[-count:]))


def step_overshoots(time, values, t_up, t_down):
    tone = Tone(time, values)
    envelope = tone.envelope()
    middle, amplitude = envelope.middle, envelope.amplitude
    events = sorted([(t_up, "up"), (t_down, "down")])
    edges = [tone.begin] + [when for when, _ in events] + [tone.end]
    if not all(edges[index] < edges[index + 1] for index in range(len(edges) - 1)):
        raise MeasurementError(
            f"steps at {t_up:.6g} s and {t_down:.6g} s must be distinct and inside the record "
            f"({tone.begin:.6g} s to {tone.end:.6g} s)")

    segments = []
    for first, last in zip(edges[:-1], edges[1:]):
        inside = (middle >= first) & (middle < last)
        if np.count_nonzero(inside) < MIN_CYCLES:
            raise MeasurementError(
                f"too few cycles: {np.count_nonzero(inside)} between {first:.6g} s and "
                f"{last:.6g} s, {MIN_CYCLES} needed")
        segments.append(amplitude[inside])

    # Overshoot is taken relative to the envelope step, not to the final level
    result = {}
    for number, (when, direction) in enumerate(events):
        before = _settled_level(segments[number])
        after = _settled_level(segments[number + 1])
        change = after - before
        sign = 1 if direction == "up" else -1
        if sign * change < STEP_MIN_CHANGE * before:
            raise MeasurementError(
                f"envelope does not step {direction} at {when:.6g} s "
                f"({1e3 * before:.4g} mV before, {1e3 * after:.4g} mV after)")
        extreme = segments[number + 1].max() if sign > 0 else segments[number + 1].min()
        result[direction] = max(0.0, 100 * (extreme - after) / change)
    return result


def overshoot_pct(time, values, t_up, t_down):
    return max(step_overshoots(time, values, t_up, t_down).values())


# ---------------------------------------------------------------- tone figures
def measure_tone(time, values, t0, settle=None, partial=False):
    """Tone figures. With partial, a start time that cannot be read is left
    out and its reason returned under "unmeasured", so that the other
    figures still reach the rows that judge them."""
    tone = Tone(time, values, settle)
    figures = {
        "freq_mhz": tone.frequency / 1e6,
        "amp_mv":   tone.amplitude * 1e3,
        "thd_dbc":  tone.thd_dbc(),
    }
    try:
        figures["start_us"] = tone.settle_time(t0) * 1e6
    except MeasurementError as error:
        if not partial:
            raise
        figures["unmeasured"] = f"start_us: {error}"
    return figures


def wake_time(time, values, t0, settle=None):
    return Tone(time, values, settle).settle_time(t0)


# ---------------------------------------------------------------- landing of the start
def rising_edge(time, values):
    """Time of the first rising pass of a logic signal through half its swing."""
    time, values = check_signal(time, values)
    low, high = float(values.min()), float(values.max())
    if high - low < LOGIC_SWING_V:
        raise MeasurementError(f"go never rises (swing {high - low:.3g} V)")
    level = 0.5 * (low + high)
    above = values >= level
    rises = np.flatnonzero(~above[:-1] & above[1:])
    if rises.size == 0:
        raise MeasurementError("go never rises")
    index = int(rises[0])
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def turning_points(values, hysteresis):
    """Indices of alternate maxima and minima, each of which the signal
    leaves by more than hysteresis. The first sample never counts, since the
    signal may still be moving there."""
    turns = []
    high = low = 0
    rising = None
    for index in range(1, values.size):
        if values[index] > values[high]:
            high = index
        if values[index] < values[low]:
            low = index
        if rising is not False and values[high] - values[index] > hysteresis:
            turns.append(high)
            rising, low = False, index
        elif rising is not True and values[index] - values[low] > hysteresis:
            turns.append(low)
            rising, high = True, index
    return [turn for turn in turns if turn > 0]


def start_pct(time, values, go, settle=None):
    """Amplitude of the first cycles after the rising edge of go, as a
    percentage of the settled amplitude: the mean of the first three
    half-swings (peak to trough) after the edge, halved."""
    tone = Tone(time, values, settle)
    time, values = check_signal(time, values)
    edge = rising_edge(time, go)
    final = tone.amplitude

    # Raw samples, not the spline, because the spline overshoots at the
    # kick's edge.
    inside = (time >= edge) & (time <= edge + START_PERIODS * tone.period)
    window = values[inside]
    turns = turning_points(window, HYSTERESIS * final)
    if len(turns) < START_SWINGS + 1:
        raise MeasurementError(
            f"{len(turns)} turning points of the tone within {START_PERIODS} periods after go "
            f"at {edge:.6g} s, {START_SWINGS + 1} needed")
    swings = np.abs(np.diff(window[turns[:START_SWINGS + 1]]))
    return float(100 * 0.5 * np.mean(swings) / final)
