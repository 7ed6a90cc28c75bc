# ============================================================================
# test_trim.py    Fits and figures of the trim bench
# ============================================================================

import cmath
import importlib.util
import math
import os
from pathlib import Path

import numpy as np
import pytest

ROOT  = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "trim.py"

spec = importlib.util.spec_from_file_location("trim", BENCH)
trim = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim)

OMEGA = 2 * math.pi * trim.PROBE_HZ
VDD   = 1.8


# ----------------------------------------------------------------------------
# Synthetic block runs
# ----------------------------------------------------------------------------

def put(measures, name, value):
    measures[f"{name}_re"] = value.real
    measures[f"{name}_im"] = value.imag


def loop_measures(code, r1, c1, r2, c2, gain, input_impedance, output_admittance, copy=0.25,
                  measures=None):
    # Injection at the input and then at the tone, solved by hand
    measures = {} if measures is None else measures
    z_series = r1 + 1 / (1j * OMEGA * c1)
    y_shunt  = 1 / r2 + 1j * OMEGA * c2
    total    = output_admittance + y_shunt + 1 / z_series

    tone = gain / total
    put(measures, f"code{code}_in_tone", tone)
    put(measures, f"code{code}_in_ret", tone / z_series)
    put(measures, f"code{code}_in_amp", gain - output_admittance * tone)
    put(measures, f"code{code}_in_in", input_impedance)
    put(measures, f"code{code}_in_copy", -copy * (1 + 0.01j))

    tone = 1 / total
    put(measures, f"code{code}_out_tone", tone)
    put(measures, f"code{code}_out_amp", -output_admittance * tone)
    return measures


AMPLIFIER = {"gain": 3.1 * cmath.exp(-1j * math.radians(2)), "input_impedance": 15 + 16j,
             "output_admittance": 9e-6 + 1.3e-6j}


# ----------------------------------------------------------------------------
# Network and bank
# ----------------------------------------------------------------------------

def test_network_recovers_branches_and_amplifier():
    measures = loop_measures(11, 10.1e3, 7.8e-12, 11.4e3, 7.7e-12, **AMPLIFIER)
    network = trim.network_at(measures, 11)

    series = 10.1e3 + 1 / (1j * OMEGA * 7.8e-12) + AMPLIFIER["input_impedance"]
    shunt  = 1 / 11.4e3 + 1j * OMEGA * 7.7e-12 + AMPLIFIER["output_admittance"]
    assert network["r1"] == pytest.approx(series.real, rel=1e-9)
    assert network["c1"] == pytest.approx(-1 / (OMEGA * series.imag), rel=1e-9)
    assert network["r2"] == pytest.approx(1 / shunt.real, rel=1e-9)
    assert network["c2"] == pytest.approx(shunt.imag / OMEGA, rel=1e-9)
    assert network["gain"] == pytest.approx(AMPLIFIER["gain"], rel=1e-9)
    assert network["copy"] == pytest.approx(0.25 * abs(1 + 0.01j), rel=1e-9)


def test_network_tells_the_branches_apart():
    # C1 doubled must show on C1 alone
    base    = trim.network_at(loop_measures(11, 10e3, 8e-12, 10e3, 8e-12, **AMPLIFIER), 11)
    doubled = trim.network_at(loop_measures(11, 10e3, 16e-12, 10e3, 8e-12, **AMPLIFIER), 11)
    assert doubled["c1"] / base["c1"] == pytest.approx(2, rel=0.01)
    assert doubled["c2"] == pytest.approx(base["c2"], rel=1e-6)


def test_network_missing_probe_fails():
    measures = loop_measures(11, 10e3, 8e-12, 10e3, 8e-12, **AMPLIFIER)
    del measures["code11_in_ret_im"]
    with pytest.raises(trim.SimulationError):
        trim.network_at(measures, 11)


def test_network_with_no_tone_fails():
    measures = loop_measures(11, 10e3, 8e-12, 10e3, 8e-12, **AMPLIFIER)
    put(measures, "code11_in_tone", 0j)
    with pytest.raises(trim.SimulationError):
        trim.network_at(measures, 11)


def test_bank_law_from_the_ends_of_the_range():
    networks = {0: {"c1": 5.8e-12, "c2": 5.9e-12}, 31: {"c1": 5.8e-12 + 31 * 0.18e-12,
                                                         "c2": 5.9e-12 + 31 * 0.17e-12}}
    law = trim.bank_law(networks)
    assert law["c1_fixed"] == pytest.approx(5.8e-12)
    assert law["c1_lsb"] == pytest.approx(0.18e-12)
    assert law["c2_fixed"] == pytest.approx(5.9e-12)
    assert law["c2_lsb"] == pytest.approx(0.17e-12)


# ----------------------------------------------------------------------------
# Divider, lag, OTA and rectifier
# ----------------------------------------------------------------------------

def test_divider_fit_known_answer():
    vctl = np.array([1.08 + offset for offset in trim.DIVIDER_OFFSETS])
    gains = trim.divider_gain(vctl, 3.52, 0.21, 1.10, 0.045)
    fit = trim.divider_fit(vctl, gains)
    assert fit["gain_max"] == pytest.approx(3.52, rel=1e-4)
    assert fit["steer_fraction"] == pytest.approx(0.21, rel=1e-3)
    assert fit["vb_div"] == pytest.approx(1.10, abs=1e-4)
    assert fit["divider_slope"] == pytest.approx(0.045, rel=1e-3)


def test_divider_fit_rejects_a_falling_gain():
    vctl = np.array([1.08 + offset for offset in trim.DIVIDER_OFFSETS])
    gains = trim.divider_gain(vctl, 3.52, 0.21, 1.10, 0.045)
    with pytest.raises(trim.SimulationError):
        trim.divider_fit(vctl, gains[::-1])


def test_divider_fit_rejects_a_garbled_sweep():
    vctl = np.array([1.08 + offset for offset in trim.DIVIDER_OFFSETS])
    gains = trim.divider_gain(vctl, 3.52, 0.21, 1.10, 0.045)
    gains[4] = np.nan
    with pytest.raises(trim.SimulationError):
        trim.divider_fit(vctl, gains)


def test_hold_lag_is_read_where_the_gain_holds():
    vctl = np.linspace(0.9, 1.3, 9)
    magnitude = np.linspace(2.8, 3.4, 9)
    lag = np.radians(np.linspace(1.0, 3.0, 9))
    gains = magnitude * np.exp(-1j * lag)
    assert trim.hold_lag(vctl, gains, 3.1) == pytest.approx(math.radians(2.0), rel=1e-9)
    # a lead reads as a negative lag, so a swapped sign shows
    assert trim.hold_lag(vctl, np.conj(gains), 3.1) == pytest.approx(-math.radians(2.0), rel=1e-9)


def test_hold_lag_out_of_range_fails():
    gains = np.linspace(2.8, 3.0, 5) * np.exp(-0.03j)
    with pytest.raises(trim.SimulationError):
        trim.hold_lag(np.linspace(0.9, 1.3, 5), gains, 3.1)


def test_ota_fit_known_answer():
    offsets = np.array(trim.OTA_OFFSETS)
    currents = -100e-9 * np.tanh(0.18e-6 * offsets / 100e-9)
    fit = trim.ota_fit(offsets, currents)
    assert fit["gm_ota"] == pytest.approx(0.18e-6, rel=0.01)
    assert fit["i_ota_max"] == pytest.approx(100e-9 * math.tanh(0.09 / 0.1), rel=1e-9)


def test_ota_fit_rejects_a_swapped_sign():
    offsets = np.array(trim.OTA_OFFSETS)
    with pytest.raises(trim.SimulationError):
        trim.ota_fit(offsets, 0.18e-6 * offsets)


def test_ota_fit_rejects_a_short_sweep():
    offsets = np.array(trim.OTA_OFFSETS)
    with pytest.raises(trim.SimulationError):
        trim.ota_fit(offsets, -0.18e-6 * offsets[:-3])


def test_rect_gain_averages_both_halves():
    assert trim.rect_gain(0.92, 0.90, 3.374e-6) == pytest.approx(0.91 / 3.374e-6)
    with pytest.raises(trim.SimulationError):
        trim.rect_gain(0.92, -0.01)


# ----------------------------------------------------------------------------
# Start-up on the model
# ----------------------------------------------------------------------------

def start_waveform(t_done_us, t_settle_us, stop_us=150):
    time = np.linspace(0, stop_us * 1e-6, 15001)
    done = np.where(time >= t_done_us * 1e-6, VDD, 0.0)
    envelope = 0.3 * np.clip((time - 2e-6) / (t_settle_us * 1e-6), 0, 1)
    return time, done, envelope


def test_startup_waits_for_done():
    time, done, envelope = start_waveform(t_done_us=90, t_settle_us=20)
    assert trim.startup_time(time, done, envelope, VDD) == pytest.approx(90 - trim.EN_US, abs=0.02)


def test_startup_waits_for_the_envelope():
    # the ramp from 2 us enters the 5 % band at 95 % of its length
    time, done, envelope = start_waveform(t_done_us=10, t_settle_us=60)
    assert trim.startup_time(time, done, envelope, VDD) == pytest.approx(2 + 57 - trim.EN_US, abs=0.02)


def test_startup_without_done_fails():
    time, done, envelope = start_waveform(t_done_us=200, t_settle_us=20)
    with pytest.raises(trim.SimulationError):
        trim.startup_time(time, done, envelope, VDD)


def test_startup_with_done_too_late_fails():
    time, done, envelope = start_waveform(t_done_us=140, t_settle_us=20)
    with pytest.raises(trim.SimulationError):
        trim.startup_time(time, done, envelope, VDD)


def test_startup_with_a_dead_tone_fails():
    time, done, envelope = start_waveform(t_done_us=50, t_settle_us=20)
    with pytest.raises(trim.SimulationError):
        trim.startup_time(time, done, np.zeros_like(envelope), VDD)


# ----------------------------------------------------------------------------
# Files and logs
# ----------------------------------------------------------------------------

def test_read_columns(tmp_path):
    wave = tmp_path / "search.txt"
    wave.write_text(" time v(done) envelope\n 0.0 0.0 0.0\n 1e-6 1.8 0.3\n")
    time, done, envelope = trim.read_columns(wave, 3)
    assert list(done) == [0.0, 1.8] and envelope[-1] == 0.3


@pytest.mark.parametrize("text", ["", " time v(done) envelope\n",
                                  " 0.0 0.0\n", " 0.0 nan? 0.1\n"])
def test_read_columns_rejects_garbled_files(tmp_path, text):
    wave = tmp_path / "search.txt"
    wave.write_text(text)
    with pytest.raises(trim.SimulationError):
        trim.read_columns(wave, 3)


def test_seen_code_reads_each_bit():
    measures = {f"code_bit{bit}": (VDD if 22 >> bit & 1 else 0.01) for bit in range(5)}
    assert trim.seen_code(measures, VDD) == 22
    del measures["code_bit3"]
    with pytest.raises(trim.SimulationError):
        trim.seen_code(measures, VDD)


def test_model_codes_file(tmp_path):
    path = tmp_path / "model_codes.csv"
    trim.write_codes(path, [2.5 - 0.03 * code for code in range(32)])
    lines = path.read_text().splitlines()
    assert lines[0] == "code,freq_mhz"
    assert len(lines) == 33
    assert lines[12] == "11,2.170000"


def test_wire_loads_follow_the_core():
    loads = trim.wire_loads()
    assert "Cw1 tone 0 100f" in loads and "Cw2 in 0 50f" in loads


def test_wire_loads_missing_fail(tmp_path):
    core = tmp_path / "core.spice"
    core.write_text(".subckt caetone_core a b\n.ends\n")
    with pytest.raises(trim.SimulationError):
        trim.wire_loads(core)


def test_main_without_environment_fails(capsys):
    assert trim.main({}) == 1
    assert "not set" in capsys.readouterr().err


def test_main_prints_nothing_when_a_run_fails(tmp_path, capsys, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* typical\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text((ROOT / "cells" / "caetone_amp.spice").read_text())
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text("#!/bin/sh\necho 'Error: no such device'\nexit 1\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    monkeypatch.setattr(trim, "COSIM_MODEL", header)
    monkeypatch.setattr(trim, "OSDI", header)
    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header),
                   "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"}
    assert trim.main(environment) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "trim: error" in captured.err
