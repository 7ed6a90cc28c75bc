# ============================================================================
# loop.py    Gain margin of the opened oscillator loop
# ============================================================================
import numpy as np

from .waveform import MeasurementError, check_signal

TONE_SPAN = 2.0


def phase_crossings(frequency, magnitude_db, phase_deg):
    """Frequencies where the unwrapped loop phase passes a multiple of 360
    degrees, with the loop magnitude there, both interpolated on log f."""
    frequency, magnitude_db = check_signal(frequency, magnitude_db)
    _, phase_deg = check_signal(frequency, phase_deg)
    if np.any(frequency <= 0):
        raise MeasurementError("frequency must be positive")

    phase = np.degrees(np.unwrap(np.radians(phase_deg)))
    turns = np.floor(phase / 360.0)
    found = []
    for index in np.flatnonzero(np.diff(turns) != 0):
        target = 360.0 * max(turns[index], turns[index + 1])
        share = (target - phase[index]) / (phase[index + 1] - phase[index])
        log_f = np.log(frequency[index]) + share * np.log(frequency[index + 1] / frequency[index])
        gain = magnitude_db[index] + share * (magnitude_db[index + 1] - magnitude_db[index])
        found.append((float(np.exp(log_f)), float(gain)))
    return found


def hf_margin_db(frequency, magnitude_db, phase_deg, tone_hz):
    """Smallest gain margin over every zero-phase crossing but the tone's.

    The tone's crossing is the lowest one, where the network's lead of 90
    degrees far below the tone has fallen to zero, and it must lie within a
    factor TONE_SPAN of tone_hz."""
    crossings = phase_crossings(frequency, magnitude_db, phase_deg)
    if not crossings:
        raise MeasurementError("the loop phase never crosses zero in the sweep")
    tone, _ = crossings[0]
    if abs(np.log(tone / tone_hz)) > np.log(TONE_SPAN):
        raise MeasurementError(
            f"the lowest zero-phase crossing, {tone:.6g} Hz, is not within a factor "
            f"{TONE_SPAN} of {tone_hz:.6g} Hz")
    others = [gain for _, gain in crossings[1:]]
    if not others:
        raise MeasurementError(
            "no zero-phase crossing besides the tone's in the sweep, so no margin can be read; widen the sweep")
    return -max(others)
