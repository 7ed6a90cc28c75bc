# ============================================================================
# test_drift.py    Checks of the drift bench's search and failures
# ============================================================================

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "drift.py"

spec = importlib.util.spec_from_file_location("drift", BENCH)
drift = importlib.util.module_from_spec(spec)
spec.loader.exec_module(drift)

STEP_MHZ = 0.045


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def linear_tone(top_mhz):
    trials = []

    def frequency(code):
        trials.append(code)
        return top_mhz - STEP_MHZ * code

    return frequency, trials


def passing_log(code, temp, vdd=1.8):
    lines = [f"temp_c              =  {temp:e}"]
    lines += [f"code_bit{bit}           =  {vdd if code >> bit & 1 else 0.0:e}"
              for bit in range(drift.CODE_BITS)]
    return "\n".join(lines) + "\n"


def bench_environment(tmp_path, ngspice_body):
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text("#!/bin/sh\n" + ngspice_body)
    fake.chmod(0o755)

    run = tmp_path / "run"
    run.mkdir()
    header = run / "header.spice"
    header.write_text("* typical\n.temp 27\n.param vdd=1.8\n")
    netlist = run / "cells.spice"
    netlist.write_text((ROOT / "cells" / "caetone_amp.spice").read_text())

    environment = dict(os.environ)
    environment.update(PATH=f"{tools}:{environment['PATH']}", SIGNOFF_DIR=str(run),
                       SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27", SIGNOFF_CORNER="typical")
    return environment


def run_bench(environment):
    return subprocess.run([sys.executable, str(BENCH)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

def test_search_starts_at_the_top_bit():
    frequency, trials = linear_tone(2.5)
    drift.search_code(frequency)
    assert trials[:2] == [16, 8]


@pytest.mark.parametrize("top_mhz, chosen", [
    (2.0 + 11.2 * STEP_MHZ, 11),
    (2.0 + 11.8 * STEP_MHZ, 12),
])
def test_search_takes_the_nearer_bracket(top_mhz, chosen):
    frequency, trials = linear_tone(top_mhz)
    assert drift.search_code(frequency) == chosen
    assert {11, 12} <= set(trials)


@pytest.mark.parametrize("top_mhz, chosen", [
    (5.0, 31),
    (1.9, 0),
])
def test_search_stops_at_the_ends(top_mhz, chosen):
    frequency, _ = linear_tone(top_mhz)
    assert drift.search_code(frequency) == chosen


@pytest.mark.parametrize("top_mhz", [5.0, 2.0 + 11.2 * STEP_MHZ, 2.0 + 11.8 * STEP_MHZ, 2.3, 1.9])
def test_lookahead_runs_every_code_the_search_asks_for(top_mhz):
    frequency, trials = linear_tone(top_mhz)
    fetched = []
    chosen = drift.search_code(frequency, prefetch=fetched.extend)
    assert chosen == drift.search_code(linear_tone(top_mhz)[0])
    assert set(trials) <= set(fetched)
    assert len(fetched) <= 9


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cold, hot, expected", [
    (2.05, 1.90, -5.0),
    (1.96, 2.06,  3.0),
    (2.00, 2.00,  0.0),
])
def test_worst_deviation_keeps_its_sign(cold, hot, expected):
    assert drift.worst_deviation_pct(2.0, [cold, hot]) == pytest.approx(expected)


# ----------------------------------------------------------------------------
# Deck and log
# ----------------------------------------------------------------------------

def test_netlist_cell_is_not_included_twice(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".SUBCKT caetone_amp in out\n.ends\n")
    names = {path.name for path in drift.cell_files(netlist)}
    assert "caetone_amp.spice" not in names
    assert {"caetone_core.spice", "caetone_wien.spice"} <= names


def test_deck_sets_temperature_after_the_header(tmp_path):
    deck = tmp_path / "deck.sp"
    header = tmp_path / "header.spice"
    drift.write_deck(deck, 13, -20, header, tmp_path / "cells.spice", [], tmp_path / "wave.txt")
    lines = deck.read_text().splitlines()
    assert lines.index(".temp -20") > lines.index(f".include {header}")
    assert "Vcin0  cin0  0 {vdd}" in lines
    assert "Vcin1  cin1  0 0" in lines


def test_log_passes_at_the_asked_temperature_and_code():
    drift.check_log(passing_log(13, -20), 13, -20, 1.8)


@pytest.mark.parametrize("log, message", [
    (passing_log(13, 27), "instead of -20 C"),
    (passing_log(12, -20), "code 12 instead of 13"),
    (passing_log(13, -20) + "Error: no such vector\n", "ngspice reports"),
    ("temp_c = -2.0e+01\n", "no measure of code_bit0"),
])
def test_log_failures_are_caught(log, message):
    with pytest.raises(drift.SimulationError, match=message):
        drift.check_log(log, 13, -20, 1.8)


# ----------------------------------------------------------------------------
# Exit status
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("ngspice_body", [
    "exit 1\n",
    "echo 'Error: unknown subckt'\nexit 0\n",
    "exit 0\n",
])
def test_failed_simulation_exits_nonzero(tmp_path, ngspice_body):
    result = run_bench(bench_environment(tmp_path, ngspice_body))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "drift: error:" in result.stderr


def test_missing_environment_exits_nonzero():
    environment = {name: value for name, value in os.environ.items()
                   if not name.startswith("SIGNOFF_")}
    result = run_bench(environment)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
