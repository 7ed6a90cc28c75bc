# ============================================================================
# test_squaring.py    Known-answer checks of comparator squaring and trip
# ============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from caetone_meas.__main__ import main  # noqa: E402
from caetone_meas.squaring import squaring_figures, trip_figures  # noqa: E402
from caetone_meas.waveform import MeasurementError  # noqa: E402

VDD        = 1.8
STEP       = 2e-9
STOP       = 11.2e-6
TONE_HZ    = 2e6
SETTLE     = 0.9e-6
PERIODS    = 20
DELAY      = 11e-9
TRIANGLE   = 4e-6
FULL_SCALE = 1e-6


# ----------------------------------------------------------------------------
# Synthetic signals
# ----------------------------------------------------------------------------

TIME = np.arange(0, STOP, STEP)


def tone(frequency=TONE_HZ):
    return 0.6 + 0.3 * np.sin(2 * np.pi * frequency * TIME)


def square(frequency=TONE_HZ):
    """Logic wave that rises DELAY after each rising pass of a tone."""
    return VDD * (np.mod((TIME - DELAY) * frequency, 1) < 0.5)


def triangle():
    """Input current from -FULL_SCALE up to FULL_SCALE and back, every TRIANGLE."""
    return FULL_SCALE * (1 - 4 * np.abs(np.mod(TIME / TRIANGLE, 1) - 0.5))


def comparator(current, up, down, inverted=False):
    """Output that sets when the current reaches up and clears when it falls to down."""
    up, down = np.broadcast_to(up, current.shape), np.broadcast_to(down, current.shape)
    state = False
    output = np.empty(current.size)
    for index, value in enumerate(current):
        if value >= up[index]:
            state = True
        elif value <= down[index]:
            state = False
        output[index] = state
    return VDD * (1 - output if inverted else output)


def write_run(path, columns):
    with open(path, "w") as stream:
        stream.write(" ".join(["time", *columns]) + "\n")
        np.savetxt(stream, np.column_stack([TIME, *columns.values()]), fmt="%.10e")
    return path


def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "caetone_meas", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


# ----------------------------------------------------------------------------
# Squaring
# ----------------------------------------------------------------------------

def glitched():
    """Square wave with three short drops while high, each an extra rising edge."""
    osc = square()
    for start in (3.10e-6, 5.10e-6, 7.10e-6):
        osc[(TIME >= start) & (TIME < start + 20e-9)] = 0
    return osc


@pytest.mark.parametrize("osc, slip", [
    (square(),                           0),
    (square(TONE_HZ / 2),                PERIODS / 2),
    (np.zeros_like(TIME),                PERIODS),
    (np.full_like(TIME, VDD),            PERIODS),
    (VDD * (TIME >= 5.011e-6),           PERIODS - 1),
    (glitched(),                         3),
])
def test_edge_slip(osc, slip):
    figures = squaring_figures(TIME, tone(), osc, SETTLE, VDD)
    assert figures == {"edge_slip": slip, "tone_periods": PERIODS}


def test_tone_twice_as_fast_doubles_the_periods():
    figures = squaring_figures(TIME, tone(2 * TONE_HZ), square(), SETTLE, VDD)
    assert figures == {"edge_slip": PERIODS, "tone_periods": 2 * PERIODS}


@pytest.mark.parametrize("values, settle, vdd, message", [
    (np.full_like(TIME, 0.6), SETTLE, VDD,  "flat"),
    (tone(),                  12e-6,  VDD,  "outside the run"),
    (tone(),                  10e-6,  VDD,  "tone crossings"),
    (tone(),                  SETTLE, 0.0,  "not positive"),
])
def test_squaring_that_cannot_be_measured_fails(values, settle, vdd, message):
    with pytest.raises(MeasurementError, match=message):
        squaring_figures(TIME, values, square(), settle, vdd)


# ----------------------------------------------------------------------------
# Trip current
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("up, down, inverted, rise, fall", [
    (0.3e-6, -0.7e-6, False,  0.3, -0.7),
    (0.7e-6, -0.3e-6, False,  0.7, -0.3),
    (0.3e-6, -0.7e-6, True,  -0.7,  0.3),
])
def test_trip_known_answer(up, down, inverted, rise, fall):
    current = triangle()
    figures = trip_figures(TIME, comparator(current, up, down, inverted), current, VDD)
    assert list(figures) == ["trip_rise_ua", "trip_fall_ua", "trip_ua"]
    assert figures["trip_rise_ua"] == pytest.approx(rise, abs=0.002)
    assert figures["trip_fall_ua"] == pytest.approx(fall, abs=0.002)
    assert figures["trip_ua"] == pytest.approx(0.7, abs=0.002)


def test_trip_takes_the_largest_magnitude_of_each_direction():
    current = triangle()
    later = TIME >= TRIANGLE
    output = comparator(current, np.where(later, 0.45e-6, 0.3e-6), np.where(later, -0.5e-6, -0.7e-6))
    figures = trip_figures(TIME, output, current, VDD)
    assert figures["trip_rise_ua"] == pytest.approx(0.45, abs=0.002)
    assert figures["trip_fall_ua"] == pytest.approx(-0.7, abs=0.002)


@pytest.mark.parametrize("output, current, message", [
    (np.zeros_like(TIME),       triangle(),                "never rises"),
    (VDD * (TIME >= 1e-6),      triangle(),                "never falls"),
    (square(),                  np.full_like(TIME, 1e-6),  "flat"),
])
def test_trip_that_cannot_be_measured_fails(output, current, message):
    with pytest.raises(MeasurementError, match=message):
        trip_figures(TIME, output, current, VDD)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_command_line_prints_figures(tmp_path):
    current = triangle()
    path = write_run(tmp_path / "run.txt", {"tone": tone(), "osc": square(), "i_in": current,
                                             "out": comparator(current, 0.3e-6, -0.7e-6)})
    result = run_cli("squaring", path, "--column", "tone", "--osc", "osc", "--settle", "0.9u",
                     "--vdd", VDD, "--prefix", "osc")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["osc.edge_slip = 0.000000", "osc.tone_periods = 20.000000"]

    result = run_cli("trip", path, "--column", "out", "--input", "i_in", "--vdd", VDD)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(figures) == ["trip_rise_ua", "trip_fall_ua", "trip_ua"]
    assert float(figures["trip_ua"]) == pytest.approx(0.7, abs=0.002)


@pytest.mark.parametrize("arguments, message", [
    (["squaring", "{run}", "--column", "tone", "--osc", "comparator", "--settle", "0.9u", "--vdd", VDD],
     "no column 'comparator'"),
    (["trip", "{run}", "--column", "osc", "--input", "current", "--vdd", VDD], "no column 'current'"),
    (["squaring", CASES / "garbled.txt", "--column", 1, "--osc", 1, "--settle", 0, "--vdd", VDD],
     "not a number"),
    (["trip", CASES / "garbled.txt", "--column", 1, "--input", 1, "--vdd", VDD], "not a number"),
])
def test_command_line_failures_print_nothing(tmp_path, capsys, arguments, message):
    path = write_run(tmp_path / "run.txt", {"tone": tone(), "osc": square()})
    assert main([str(path if argument == "{run}" else argument) for argument in arguments]) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert message in printed.err
