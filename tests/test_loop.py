# ============================================================================
# test_loop.py    Checks of the opened-loop gain margin
# ============================================================================
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from caetone_meas.loop import hf_margin_db, phase_crossings
from caetone_meas.waveform import MeasurementError

TONE = 2e6


# ----------------------------------------------------------------------------
# Synthetic loops
# ----------------------------------------------------------------------------

def sweep(points=2000):
    return np.logspace(4, 10, points)


def wien_like(frequency, extra=()):
    """Phase +90 degrees far below the tone, 0 at the tone, -360 at 200 MHz
    and -720 at 2 GHz. Each (frequency, dB) pair in extra sets the gain
    there."""
    ratio = np.log10(frequency / TONE)
    base = -90.0 * np.tanh(2.0 * ratio)
    knots = np.log10([20e6, 200e6, 2e9, 20e9])
    at = lambda where: -90.0 * np.tanh(2.0 * np.log10(where / TONE))
    turns = [0.0, -360.0 - at(200e6), -720.0 - at(2e9), -1080.0 - at(20e9)]
    phase = base + np.interp(np.log10(frequency), knots, turns, left=0.0)
    magnitude = -20.0 * np.abs(ratio)
    for where, gain in extra:
        magnitude = magnitude + (gain - np.interp(np.log10(where), np.log10(frequency), magnitude)) \
            * np.exp(-(np.log10(frequency / where) / 0.05) ** 2)
    return phase, magnitude


def test_crossings_of_a_known_loop():
    frequency = sweep()
    phase, magnitude = wien_like(frequency)
    found = phase_crossings(frequency, magnitude, phase)
    places = [where for where, _ in found]
    assert places[0] == pytest.approx(TONE, rel=0.01)
    assert places[1] == pytest.approx(200e6, rel=0.01)
    assert places[2] == pytest.approx(2e9, rel=0.01)


def test_margin_is_the_worst_other_crossing_in_both_orders():
    frequency = sweep()
    phase, magnitude = wien_like(frequency, extra=[(200e6, -15.0), (2e9, -8.0)])
    assert hf_margin_db(frequency, magnitude, phase, TONE) == pytest.approx(8.0, abs=0.2)
    phase, magnitude = wien_like(frequency, extra=[(200e6, -8.0), (2e9, -15.0)])
    assert hf_margin_db(frequency, magnitude, phase, TONE) == pytest.approx(8.0, abs=0.2)


def test_tone_crossing_is_left_out_even_with_gain():
    frequency = sweep()
    phase, magnitude = wien_like(frequency, extra=[(TONE, 3.0), (200e6, -30.0), (2e9, -40.0)])
    assert hf_margin_db(frequency, magnitude, phase, TONE) == pytest.approx(30.0, abs=0.2)


def test_a_gain_above_one_gives_a_negative_margin():
    frequency = sweep()
    phase, magnitude = wien_like(frequency, extra=[(200e6, 4.0)])
    assert hf_margin_db(frequency, magnitude, phase, TONE) == pytest.approx(-4.0, abs=0.2)


def test_no_tone_crossing_fails():
    frequency = sweep()
    phase, magnitude = wien_like(frequency)
    with pytest.raises(MeasurementError):
        hf_margin_db(frequency, magnitude, phase + 180.0, TONE)


def test_no_other_crossing_fails():
    frequency = np.logspace(4, 7, 500)
    phase, magnitude = wien_like(frequency)
    with pytest.raises(MeasurementError):
        hf_margin_db(frequency, magnitude, phase, TONE)


def test_wrapped_phase_gives_the_same_margin():
    frequency = sweep()
    phase, magnitude = wien_like(frequency, extra=[(200e6, -12.0)])
    wrapped = (phase + 180.0) % 360.0 - 180.0
    assert hf_margin_db(frequency, magnitude, wrapped, TONE) == pytest.approx(12.0, abs=0.2)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def write_sweep(path, frequency, magnitude, phase):
    rows = "\n".join(f" {f:.10e} {m:.10e} {p:.10e}" for f, m, p in zip(frequency, magnitude, phase))
    path.write_text(" frequency mag ph\n" + rows + "\n")


def run_loop(path):
    return subprocess.run([sys.executable, "-m", "caetone_meas", "loop", str(path),
                           "--magnitude", "mag", "--phase", "ph", "--tone", "2e6"],
                          cwd=ROOT, capture_output=True, text=True)


def test_cli_prints_the_margin(tmp_path):
    frequency = sweep()
    phase, magnitude = wien_like(frequency, extra=[(200e6, -12.0)])
    write_sweep(tmp_path / "loop.txt", frequency, magnitude, phase)
    result = run_loop(tmp_path / "loop.txt")
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.split("=")
    assert name.strip() == "hf_margin_db"
    assert float(value) == pytest.approx(12.0, abs=0.2)


@pytest.mark.parametrize("text", ["", " frequency mag ph\n", " frequency mag ph\n 1e4 nan 90\n 1e5 -3 80\n"])
def test_cli_fails_on_a_bad_file(tmp_path, text):
    (tmp_path / "loop.txt").write_text(text)
    result = run_loop(tmp_path / "loop.txt")
    assert result.returncode != 0
    assert result.stdout == ""


def test_cli_fails_on_a_missing_file(tmp_path):
    result = run_loop(tmp_path / "absent.txt")
    assert result.returncode != 0
    assert result.stdout == ""
