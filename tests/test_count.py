# ============================================================================
# test_count.py    Known-answer checks of the search count measurement
# ============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from caetone_meas.count import (count_figures, count_window, first_change, read_word,  # noqa: E402
                                tone_period)
from caetone_meas.waveform import MeasurementError  # noqa: E402

VDD          = 1.8
CLOCK        = 50e-9
PERIODS      = 16
TONE_HZ      = 1.8142e6
LEAD         = 25e-9
FIRST_FALL   = 1.0e-6
STOP         = 14e-6
WIDTH        = 9
COUNT        = 176
STEP         = 2e-9


# ----------------------------------------------------------------------------
# Synthetic run
# ----------------------------------------------------------------------------

def logic(time, edge, high):
    """A 0.2 ns ramp from low to high (or high to low) at edge."""
    ramp = np.clip((time - edge) / 0.2e-9, 0, 1)
    return VDD * (ramp if high else 1 - ramp)


def synthetic_run(frequency=TONE_HZ, count=COUNT, end_delay=120e-9, duty=0.5):
    time = np.arange(0, STOP, STEP)
    period = 1 / frequency

    # The tone falls through its DC of 0.6 V at FIRST_FALL + LEAD + k period
    phase = 2 * np.pi * frequency * (time - FIRST_FALL - LEAD) + np.pi
    tone = 0.6 + 0.3 * np.sin(phase) * (1 - np.exp(-time / 3e-6))

    # osc falls LEAD ahead of each falling pass of the tone
    cycle = np.mod(time - FIRST_FALL, period) / period
    osc = np.where(cycle < 1 - duty, 0.0, VDD)
    falls = FIRST_FALL + period * np.arange(int((STOP - FIRST_FALL) / period) + 1)
    close = falls[PERIODS + 2]
    end = close + end_delay
    bits = [logic(time, end, True) if (count >> bit) & 1 else np.zeros_like(time) for bit in range(WIDTH)]
    return time, tone, osc, bits, falls, end


def write_run(path, time, tone, osc, bits):
    names = ["time", "tone", "osc"] + [f"count{bit}" for bit in range(WIDTH)]
    columns = np.column_stack([time, tone, osc] + bits)
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, columns, fmt="%.10e")
    return path


def run_cli(path, *extra):
    arguments = [sys.executable, "-m", "caetone_meas", "count", str(path), "--column", "tone",
                 "--osc", "osc", "--bits", "count{}", "--width", str(WIDTH),
                 "--periods", str(PERIODS), "--clock", "50n", "--vdd", str(VDD), *extra]
    return subprocess.run(arguments, cwd=ROOT, capture_output=True, text=True)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_known_count_error():
    time, tone, osc, bits, _, _ = synthetic_run()
    figures = count_figures(time, tone, osc, bits, VDD, PERIODS, CLOCK)
    expected = PERIODS / TONE_HZ / CLOCK
    assert figures["count"] == COUNT
    assert figures["expected_count"] == pytest.approx(expected, abs=0.02)
    assert figures["period_ns"] == pytest.approx(1e9 / TONE_HZ, rel=1e-4)
    assert figures["count_error"] == pytest.approx(abs(COUNT - expected), abs=0.02)


def test_tone_twice_as_fast_halves_the_expected_count():
    time, tone, osc, bits, _, _ = synthetic_run(frequency=2 * TONE_HZ, count=88)
    figures = count_figures(time, tone, osc, bits, VDD, PERIODS, CLOCK)
    assert figures["expected_count"] == pytest.approx(PERIODS / (2 * TONE_HZ) / CLOCK, abs=0.02)
    assert figures["count_error"] < 1


def test_count_of_twice_the_periods_is_caught():
    time, tone, osc, bits, _, _ = synthetic_run(count=2 * COUNT)
    figures = count_figures(time, tone, osc, bits, VDD, PERIODS, CLOCK)
    assert figures["count_error"] > COUNT - 1


def test_window_closes_on_the_last_falling_edge_before_the_readback():
    time, _, osc, _, falls, end = synthetic_run(duty=0.3)
    start, stop = count_window(time, osc, end, PERIODS, VDD, falling=True)
    assert stop == pytest.approx(falls[PERIODS + 2], abs=STEP)
    assert start == pytest.approx(falls[2], abs=STEP)

    # Rising edges of a 30 % duty wave sit 0.3 period after the falls
    start, stop = count_window(time, osc, end, PERIODS, VDD, falling=False)
    period = 1 / TONE_HZ
    assert stop == pytest.approx(falls[PERIODS + 1] + 0.7 * period, abs=STEP)
    assert start == pytest.approx(falls[1] + 0.7 * period, abs=STEP)


def test_word_is_read_least_significant_bit_first():
    time = np.arange(0, 1e-6, STEP)
    bits = [np.full_like(time, VDD * ((0b000000110 >> bit) & 1)) for bit in range(WIDTH)]
    assert read_word(time, bits, 0.5e-6, VDD) == 6


def test_first_change_takes_the_earliest_bit():
    time = np.arange(0, 1e-6, STEP)
    bits = [logic(time, 0.7e-6, True), logic(time, 0.3e-6, True), np.zeros_like(time)]
    assert first_change(time, bits, VDD) == pytest.approx(0.3e-6, abs=STEP)
    assert first_change(time, bits[::-1], VDD) == pytest.approx(0.3e-6, abs=STEP)


def test_tone_period_known_answer():
    time = np.arange(0, 10e-6, STEP)
    tone = 0.7 + 0.3 * np.sin(2 * np.pi * 2.0e6 * time)
    assert tone_period(time, tone, 1e-6, 9e-6) == pytest.approx(500e-9, rel=1e-4)


def test_command_line_prints_figures(tmp_path):
    time, tone, osc, bits, _, _ = synthetic_run()
    result = run_cli(write_run(tmp_path / "cosim.txt", time, tone, osc, bits))
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["count", "expected_count", "period_ns", "count_error"]


# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------

def test_readback_that_never_changes_fails():
    time, tone, osc, _, _, _ = synthetic_run()
    bits = [np.zeros_like(time) for _ in range(WIDTH)]
    with pytest.raises(MeasurementError, match="never changes"):
        count_figures(time, tone, osc, bits, VDD, PERIODS, CLOCK)


def test_bit_between_levels_fails():
    time, tone, osc, bits, _, _ = synthetic_run()
    bits[3] = np.full_like(time, 0.5 * VDD)
    bits[3][-10:] = 0.5 * VDD
    bits[3][:10] = 0
    with pytest.raises(MeasurementError, match="neither low nor high"):
        count_figures(time, tone, osc, bits, VDD, PERIODS, CLOCK)


def test_too_few_edges_fail():
    time, tone, osc, bits, _, end = synthetic_run()
    with pytest.raises(MeasurementError, match="comparator edges"):
        count_window(time, osc, end, 40, VDD)


def test_flat_tone_fails():
    time = np.arange(0, 10e-6, STEP)
    with pytest.raises(MeasurementError, match="flat"):
        tone_period(time, np.full_like(time, 0.6), 1e-6, 9e-6)


def test_missing_column_fails(tmp_path):
    time, tone, osc, bits, _, _ = synthetic_run()
    path = write_run(tmp_path / "cosim.txt", time, tone, osc, bits)
    result = run_cli(path, "--osc", "comparator")
    assert result.returncode == 1
    assert result.stdout == ""


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "cosim.txt"
    path.write_text("time tone osc\n0 0.6 x\n")
    result = run_cli(path)
    assert result.returncode == 1
    assert result.stdout == ""
