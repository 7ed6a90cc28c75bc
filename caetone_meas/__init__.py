# ============================================================================
# __init__.py    Caetone waveform measurements
# ============================================================================
from .tone import Tone, measure_tone, overshoot_pct, step_overshoots, wake_time
from .waveform import MeasurementError, Waveform, WaveformError, check_signal, read_waveform
