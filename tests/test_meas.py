# ============================================================================
# test_meas.py    Known-answer checks of the tone measurements
# ============================================================================

import importlib.util
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from caetone_meas.tone import (Tone, measure_tone, overshoot_pct, rising_edge, start_pct,
                               step_overshoots, wake_time)
from caetone_meas.waveform import MeasurementError, WaveformError, check_signal, read_waveform

spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
make_cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_cases)

GROWTH_START_US   = make_cases.GROW_TAU * math.log(20) * 1e6
HARMONIC_PAIR_DBC = make_cases.HARMONIC_DB + 10 * math.log10(2)
CASE_BUDGET_BYTES = 200_000
LINE              = re.compile(r"^([a-z_.]+) = (-?\d+\.\d+)$")


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def run_cli(*arguments, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "caetone_meas", *map(str, arguments)],
                          cwd=cwd, capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    values = {}
    for line in result.stdout.splitlines():
        match = LINE.match(line)
        assert match, f"unparsed output line {line!r}"
        values[match.group(1)] = float(match.group(2))
    return values


def stepped_tone(order, up_overshoot, down_overshoot, peak_time, times, stop, seed):
    time = make_cases.time_grid(stop, 64, seed)
    base, steps = make_cases.step_scenario(order, up_overshoot, down_overshoot, times)
    envelope = make_cases.stepped_envelope(time, base, steps, peak_time)
    return time, make_cases.tone(time, amplitude=envelope)


# ----------------------------------------------------------------------------
# Frequency and amplitude
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("frequency, amplitude", [(2.0e6, 0.3), (1.93e6, 0.15)])
def test_sine_frequency_and_amplitude(frequency, amplitude):
    time = make_cases.time_grid(30e-6, 40, 11, frequency)
    values = make_cases.tone(time, amplitude=amplitude, frequency=frequency)
    tone = Tone(time, values)
    assert tone.frequency == pytest.approx(frequency, rel=1e-5)
    assert tone.amplitude == pytest.approx(amplitude, rel=1e-3)
    assert tone.window.size == 21


def test_negative_offset_and_inverted_sine():
    time = make_cases.time_grid(30e-6, 40, 12)
    values = make_cases.tone(time, amplitude=-0.3, offset=-0.5)
    tone = Tone(time, values)
    assert tone.frequency == pytest.approx(2.0e6, rel=1e-5)
    assert tone.amplitude == pytest.approx(0.3, rel=1e-3)
    assert tone.level == pytest.approx(-0.5, abs=1e-4)


def test_settle_window_excludes_start():
    time = make_cases.time_grid(20e-6, 40, 13)
    values = make_cases.tone(time, amplitude=np.where(time < 10e-6, 0.1, 0.3))
    assert Tone(time, values, settle=10.2e-6).amplitude == pytest.approx(0.3, rel=1e-3)


# ----------------------------------------------------------------------------
# THD
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("harmonics, expected", [
    ([(2, -46.0, 0.7), (3, -46.0, 2.1)], HARMONIC_PAIR_DBC),
    ([(2, -46.0, 0.7)],                  -46.0),
    ([(3, -40.0, 1.3)],                  -40.0),
    ([(9, -50.0, 0.2)],                  -50.0),
])
def test_thd_of_known_harmonics(harmonics, expected):
    time = make_cases.time_grid(15e-6, 64, 21)
    values = make_cases.tone(time, harmonics=harmonics)
    assert Tone(time, values).thd_dbc() == pytest.approx(expected, abs=0.5)


def test_thd_ignores_tenth_harmonic():
    time = make_cases.time_grid(15e-6, 64, 22)
    values = make_cases.tone(time, harmonics=[(10, -30.0, 0.0)])
    assert Tone(time, values).thd_dbc() < -80


def test_thd_floor_of_clean_sine():
    time = make_cases.time_grid(15e-6, 40, 23)
    assert Tone(time, make_cases.tone(time)).thd_dbc() < -90


# ----------------------------------------------------------------------------
# Start and wake
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("tau", [1e-6, 2e-6, 3e-6])
def test_start_time_of_growing_sine(tau):
    t0 = 2e-6
    time = make_cases.time_grid(t0 + 20 * tau + 10e-6, 40, 31)
    values = make_cases.tone(time, amplitude=make_cases.growth(time, t0, tau))
    expected = tau * math.log(20)
    assert Tone(time, values).settle_time(t0) == pytest.approx(expected, abs=0.05e-6)
    assert wake_time(time, values, t0) == pytest.approx(expected, abs=0.05e-6)
    assert measure_tone(time, values, t0)["start_us"] == pytest.approx(expected * 1e6, abs=0.05)


def test_start_time_ignores_a_dc_jump():
    t0 = 2e-6
    time = make_cases.time_grid(40e-6, 40, 32)
    values = make_cases.tone(time, amplitude=make_cases.growth(time, 5e-6, 2e-6))
    values = np.where(time < 5e-6, 0.0, values)
    assert Tone(time, values).settle_time(t0) == pytest.approx(3e-6 + 2e-6 * math.log(20), abs=0.05e-6)


def test_start_time_skips_an_early_burst_near_the_final_amplitude():
    # A burst at the final amplitude from 1 to 3 us, silence, then growth
    # from 6 us: only the last entry into the band counts.
    t0 = 0.5e-6
    time = make_cases.time_grid(40e-6, 40, 33)
    amplitude = np.where((time > 1e-6) & (time < 3e-6), 0.3, make_cases.growth(time, 6e-6, 1e-6))
    values = make_cases.tone(time, amplitude=amplitude)
    expected = 6e-6 + 1e-6 * math.log(20) - t0
    assert Tone(time, values).settle_time(t0) == pytest.approx(expected, abs=0.05e-6)


def test_start_time_waits_for_an_overshoot_to_decay():
    # The envelope jumps to 1.5 times its final value at 5 us and decays
    # with 2 us: it enters the 5 % band when 0.5 exp(-t/2us) = 0.05.
    t0 = 2e-6
    time = make_cases.time_grid(40e-6, 40, 34)
    decay = 1 + 0.5 * np.exp(-np.clip(time - 5e-6, 0, None) / 2e-6)
    amplitude = np.where(time < 5e-6, 0.0, 0.3 * decay)
    values = make_cases.tone(time, amplitude=amplitude)
    expected = 5e-6 + 2e-6 * math.log(10) - t0
    assert Tone(time, values).settle_time(t0) == pytest.approx(expected, abs=0.1e-6)


# ----------------------------------------------------------------------------
# Landing of the start
# ----------------------------------------------------------------------------

LANDING_GO    = 4e-6
LANDING_FALL  = 30e-6
LANDING_START = 0.2


def landing_record(seed, go_level=1.8):
    """The tone rings at 150 % before go, starts at 0.2 V on go's rising edge,
    holds it for two cycles and then grows quickly to 0.3 V, so the fifth
    turning point already reads higher. go falls again at 30 us, where the
    tone has settled, so a swapped edge reads 100 % and a start taken from
    the record's beginning reads 150 %."""
    time = make_cases.time_grid(40e-6, 128, seed)
    period = 1 / make_cases.FREQUENCY
    grow = LANDING_GO + 2 * period
    final = make_cases.AMPLITUDE
    amplitude = np.where(time < LANDING_GO, 1.5 * final, LANDING_START)
    amplitude = np.where(time < grow, amplitude,
                         final - (final - LANDING_START) * np.exp(-(time - grow) / 0.2e-6))
    values = make_cases.tone(time, amplitude=amplitude)
    go = np.where((time >= LANDING_GO) & (time < LANDING_FALL), go_level, 0.0)
    return time, values, go


def test_start_lands_at_its_known_fraction():
    time, values, go = landing_record(61)
    assert rising_edge(time, go) == pytest.approx(LANDING_GO, abs=0.05e-6)
    expected = 100 * LANDING_START / make_cases.AMPLITUDE
    assert start_pct(time, values, go, settle=20e-6) == pytest.approx(expected, abs=1.0)


def test_start_needs_a_rising_go():
    time, values, go = landing_record(62)
    with pytest.raises(MeasurementError, match="go never rises"):
        start_pct(time, values, np.zeros_like(go), settle=20e-6)
    inverted = np.where(time < LANDING_GO, 1.8, 0.0)
    with pytest.raises(MeasurementError, match="go never rises"):
        start_pct(time, values, inverted, settle=20e-6)


def test_start_needs_a_swing_after_go():
    time, values, go = landing_record(63)
    values = np.where((time >= LANDING_GO) & (time < LANDING_GO + 3e-6), make_cases.OFFSET, values)
    with pytest.raises(MeasurementError, match="turning points"):
        start_pct(time, values, go, settle=20e-6)


# ----------------------------------------------------------------------------
# Envelope steps
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order, up, down", [
    ("up_first",   0.12, 0.07),
    ("up_first",   0.07, 0.12),
    ("down_first", 0.12, 0.07),
    ("down_first", 0.07, 0.12),
])
def test_overshoot_in_both_orders(order, up, down):
    times = (10e-6, 50e-6)
    time, values = stepped_tone(order, up, down, 8e-6, times, 90e-6, 41)
    t_up, t_down = times if order == "up_first" else times[::-1]
    result = step_overshoots(time, values, t_up, t_down)
    assert result["up"] == pytest.approx(100 * up, abs=0.3)
    assert result["down"] == pytest.approx(100 * down, abs=0.3)
    assert overshoot_pct(time, values, t_up, t_down) == pytest.approx(12.0, abs=0.3)


def test_no_overshoot_reads_zero():
    time = make_cases.time_grid(60e-6, 64, 42)
    envelope = (0.3 + 0.03 * make_cases.exponential_step(time - 10e-6, 2e-6)
                - 0.03 * make_cases.exponential_step(time - 35e-6, 2e-6))
    values = make_cases.tone(time, amplitude=envelope)
    result = step_overshoots(time, values, 10e-6, 35e-6)
    assert all(0.0 <= value < 0.05 for value in result.values())


def test_swapped_steps_raise():
    times = (10e-6, 50e-6)
    time, values = stepped_tone("up_first", 0.12, 0.07, 8e-6, times, 90e-6, 43)
    with pytest.raises(MeasurementError, match="does not step"):
        step_overshoots(time, values, times[1], times[0])


def test_step_outside_record_raises():
    times = (10e-6, 50e-6)
    time, values = stepped_tone("up_first", 0.12, 0.07, 8e-6, times, 90e-6, 44)
    with pytest.raises(MeasurementError):
        step_overshoots(time, values, 10e-6, 95e-6)


# ----------------------------------------------------------------------------
# Signals that cannot be measured
# ----------------------------------------------------------------------------

def test_flat_signal_has_no_oscillation():
    time = make_cases.time_grid(10e-6, 20, 51)
    with pytest.raises(MeasurementError, match="no oscillation"):
        Tone(time, np.full_like(time, 0.75))


def test_short_record_has_too_few_cycles():
    time = make_cases.time_grid(3e-6, 20, 52)
    with pytest.raises(MeasurementError, match="too few cycles"):
        Tone(time, make_cases.tone(time))


def test_settle_past_the_end_has_too_few_cycles():
    time = make_cases.time_grid(20e-6, 20, 53)
    with pytest.raises(MeasurementError, match="too few cycles"):
        Tone(time, make_cases.tone(time), settle=18e-6)


def test_nan_in_signal_raises():
    time = make_cases.time_grid(10e-6, 20, 54)
    values = make_cases.tone(time)
    values[100] = np.nan
    with pytest.raises(WaveformError, match="NaN"):
        check_signal(time, values)
    with pytest.raises(WaveformError):
        Tone(time, values)


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

def test_reader_layouts():
    bare = read_waveform(CASES / "tone.txt")
    assert bare.names == ["vector1"]
    named = read_waveform(CASES / "harmonics.txt")
    assert named.names == ["v(tone)"]
    assert np.array_equal(named.vector(1), named["V(TONE)"])
    single = read_waveform(CASES / "step.txt")
    assert single.names == ["v(up_first)", "v(down_first)"]
    assert np.array_equal(single.vector("2"), single["v(down_first)"])
    with pytest.raises(WaveformError, match="no vector 3"):
        single.vector(3)


@pytest.mark.parametrize("text, message", [
    ("",                                            "empty"),
    ("# only a comment\n",                          "only comments"),
    (" 0.0  0.75  0.0\n 1e-9  0.76  1e-9\n",       "pairs"),
    (" 0.0  0.75  0.0  0.5\n 1e-9  0.76  2e-9  0.5\n", "own time scale"),
    (" 0.0  0.75\n 0.0  0.76\n",                   "does not increase"),
    (" time  v(a)  v(a)\n 0.0  0.75  0.75\n",      "repeated"),
    (" volts  v(a)\n 0.0  0.75\n",                 "must begin with 'time'"),
    (" 0.0  0.75\n 1e-9  -nan\n",                  "not finite"),
    (" 0.0  0.75\n 1e-9  0.7.5\n",                 "not a number"),
    (" 0.0  0.75\n 1e-9\n",                        "1 values in a row of 2"),
])
def test_reader_rejects(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(WaveformError, match=message):
        read_waveform(path)


def test_reader_rejects_missing_file(tmp_path):
    with pytest.raises(WaveformError, match="no such file"):
        read_waveform(tmp_path / "absent.txt")


# ----------------------------------------------------------------------------
# Committed cases
# ----------------------------------------------------------------------------

def same_line(committed, fresh):
    if committed == fresh:
        return True
    left, right = committed.split(), fresh.split()
    try:
        return len(left) == len(right) and np.allclose([float(x) for x in left],
                                                       [float(x) for x in right], rtol=1e-7, atol=0)
    except ValueError:
        return False


def test_cases_match_their_generator():
    for name, text in make_cases.cases().items():
        path = CASES / name
        assert path.is_file(), f"{name} is missing, run tests/cases/make_cases.py"
        committed = path.read_text().splitlines()
        fresh = text.splitlines()
        assert committed[0] == make_cases.PROVENANCE
        assert len(committed) == len(fresh), name
        mismatched = [number for number, pair in enumerate(zip(committed, fresh), 1)
                      if not same_line(*pair)]
        assert not mismatched, f"{name}: lines {mismatched[:5]} differ from the generator"


def test_cases_stay_small():
    total = sum((CASES / name).stat().st_size for name in make_cases.cases())
    assert total < CASE_BUDGET_BYTES


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("command", [[], ["tone"], ["step"], ["wake"]])
def test_cli_help(command):
    result = run_cli(*command, "--help")
    assert result.returncode == 0, result.stderr
    assert "usage" in result.stdout


def test_cli_tone():
    values = figures(run_cli("tone", CASES / "tone.txt", "--column", 1, "--t0", "2u"))
    assert list(values) == ["freq_mhz", "amp_mv", "thd_dbc", "start_us"]
    assert values["freq_mhz"] == pytest.approx(2.0, abs=1e-3)
    assert values["amp_mv"] == pytest.approx(300.0, abs=0.5)
    assert values["thd_dbc"] < -80
    assert values["start_us"] == pytest.approx(GROWTH_START_US, abs=0.05)


def test_cli_tone_harmonics_and_prefix():
    values = figures(run_cli("tone", CASES / "harmonics.txt", "--column", "v(tone)",
                             "--t0", 0, "--settle", "1e-6", "--prefix", "osc"))
    assert list(values) == ["osc.freq_mhz", "osc.amp_mv", "osc.thd_dbc", "osc.start_us"]
    assert values["osc.thd_dbc"] == pytest.approx(HARMONIC_PAIR_DBC, abs=0.5)


def test_cli_wake():
    values = figures(run_cli("wake", CASES / "tone.txt", "--column", 1, "--t0", "2e-6"))
    assert values == {"wake_us": pytest.approx(GROWTH_START_US, abs=0.05)}


def test_cli_wake_start(tmp_path):
    time, values, go = landing_record(64)
    path = tmp_path / "wake.txt"
    path.write_text(make_cases.single_scale_text(time, [values, go], ["tone", "go"]))
    values = figures(run_cli("wake", path, "--column", "tone", "--t0", "3u", "--settle", "20u",
                             "--go", "go"))
    assert list(values) == ["wake_us", "start_pct"]
    assert values["start_pct"] == pytest.approx(100 * LANDING_START / make_cases.AMPLITUDE, abs=1.0)


@pytest.mark.parametrize("change, message", [
    ("absent",  "no column 'go'"),
    ("garbled", "not a number"),
])
def test_cli_wake_start_without_go_fails(tmp_path, change, message):
    time, values, go = landing_record(65)
    names = ["tone", "go"] if change == "garbled" else ["tone", "vctl"]
    lines = make_cases.single_scale_text(time, [values, go], names).splitlines()
    if change == "garbled":
        lines[400] = " ".join(lines[400].split()[:-1] + ["1.8x"])
    path = tmp_path / "wake.txt"
    path.write_text("\n".join(lines) + "\n")
    result = run_cli("wake", path, "--column", "tone", "--t0", "3u", "--settle", "20u", "--go", "go")
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


# The file steps ring twice as fast as the in-memory ones on a coarse grid, and
# the per-cycle envelope reads up to about 0.6 points low near such a peak.
@pytest.mark.parametrize("column, t_up, t_down", [(1, "10u", "40u"), (2, "40u", "10u")])
def test_cli_step(column, t_up, t_down):
    values = figures(run_cli("step", CASES / "step.txt", "--column", column,
                             "--t-up", t_up, "--t-down", t_down))
    assert values == {"overshoot_pct": pytest.approx(12.0, abs=0.8)}


def test_cli_step_swapped_fails():
    result = run_cli("step", CASES / "step.txt", "--column", 1, "--t-up", "40u", "--t-down", "10u")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "does not step" in result.stderr


@pytest.mark.parametrize("name, message", [
    ("absent.txt",  "no such file"),
    ("empty.txt",   "only comments"),
    ("garbled.txt", "not a number"),
    ("nan.txt",     "not finite"),
    ("flat.txt",    "no oscillation"),
    ("short.txt",   "too few cycles"),
])
@pytest.mark.parametrize("command", [["tone", "--t0", "0"], ["wake", "--t0", "0"],
                                     ["step", "--t-up", "1u", "--t-down", "2u"]])
def test_cli_errors(name, message, command):
    result = run_cli(command[0], CASES / name, "--column", 1, *command[1:])
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def test_cli_tone_that_never_settles_leaves_out_start(tmp_path):
    # The envelope still grows at the end, so no start time exists. The
    # other figures are printed, start_us is not, and stderr says why.
    time = make_cases.time_grid(20e-6, 40, 35)
    values = make_cases.tone(time, amplitude=0.3 * np.exp((time - 20e-6) / 4e-6))
    path = tmp_path / "growing.txt"
    path.write_text(make_cases.single_scale_text(time, [values], ["tone"]))
    result = run_cli("tone", path, "--column", "tone", "--t0", 0, "--settle", "15u")
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split("=")
        values[name.strip()] = float(value)
    assert sorted(values) == ["amp_mv", "freq_mhz", "thd_dbc"]
    assert "not measured: start_us" in result.stderr


def test_cli_zero_byte_file(tmp_path):
    path = tmp_path / "zero.txt"
    path.write_text("")
    result = run_cli("tone", path, "--column", 1, "--t0", 0)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "empty" in result.stderr


def test_cli_bad_column():
    result = run_cli("tone", CASES / "tone.txt", "--column", 2, "--t0", 0)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no vector 2" in result.stderr


# ----------------------------------------------------------------------------
# THD floor on ngspice output
# ----------------------------------------------------------------------------

def test_ngspice_sine_thd_floor(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    shutil.copy(CASES / "sine_ngspice.sp", tmp_path)
    run = subprocess.run(["ngspice", "-b", "sine_ngspice.sp"], cwd=tmp_path,
                         capture_output=True, text=True)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    assert not re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE), log
    assert (tmp_path / "sine_ngspice.txt").is_file(), log

    values = figures(run_cli("tone", tmp_path / "sine_ngspice.txt", "--column", 1, "--t0", 0))
    assert values["thd_dbc"] < -65
    assert values["freq_mhz"] == pytest.approx(2.0, abs=1e-3)
    assert values["amp_mv"] == pytest.approx(300.0 * 50 / 51, abs=0.5)
