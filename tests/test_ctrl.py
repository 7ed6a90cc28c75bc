# ============================================================================
# test_ctrl.py    Lint and co-simulation checks of caetone_ctrl
# ============================================================================

import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from caetone_meas.waveform import read_waveform  # noqa: E402

DECK        = ROOT / "tests" / "cases" / "ctrl_seq.sp"
COSIM_DIR   = ROOT / "build" / "cosim"
COSIM_LIB   = COSIM_DIR / "caetone_ctrl_cosim.so"
COSIM_MODEL = COSIM_DIR / "caetone_ctrl_model.inc"
RESULT      = "ctrl_seq.txt"

SPICE_INIT = """\
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

SIGNALS = ["clk", "rst_n", "en", "cal", "load", "cin0", "cin1", "cin2", "cin3",
           "cin4", "osc_a", "pd_n", "go", "kick", "code0", "code1", "code2",
           "code3", "code4", "done", "fault"]

CLOCK_PERIOD  = 50e-9
DEFAULT_CODE  = 11
WAKE_CYCLES   = 30
WATCH_CYCLES  = 64
# Fault follows the last osc edge by the watchdog count plus two to three
# cycles spent in sampling and the synchroniser
SYNC_CYCLES   = (2, 3)
THRESHOLD     = 0.9
PATH_DELAY    = 5e-9
SLACK_CYCLES  = 0.1

# The deck's tone follows the code with 2 MHz at code 6.4, which the search
# reaches through trials 16, 8, 4, 6 and 7 and the pair 6 and 7
SEARCH_CODES  = [16, 8, 4, 6, 7, 6, 7, 6]
SEARCH_RESULT = 6
TRIAL_PERIODS = 16
FINAL_PERIODS = 32
SETTLE_EDGES  = 2
HOLD_TIME     = 200e-9
PERIOD_SLACK  = 0.5

LOG_ERRORS = re.compile(r"error|cannot open|failed|not found", re.IGNORECASE)


def require_tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


# ----------------------------------------------------------------------------
# Build and run
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def cosim_library():
    require_tool("make")
    require_tool("verilator")
    require_tool("ngspice")
    result = subprocess.run(
        ["make", "-f", str(ROOT / "rtl" / "build.mk"), "cosim", f"ROOT={ROOT}"],
        cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert COSIM_LIB.is_file(), f"{COSIM_LIB} was not built"
    assert COSIM_MODEL.is_file(), f"{COSIM_MODEL} was not written"
    return COSIM_LIB


@pytest.fixture(scope="module")
def waves(cosim_library, tmp_path_factory):
    ngspice = require_tool("ngspice")
    assert DECK.is_file(), f"{DECK} is missing"
    run = tmp_path_factory.mktemp("ctrl_seq")
    (run / ".spiceinit").write_text(SPICE_INIT)

    # The deck is read in place so that its relative includes resolve, and
    # ngspice runs in the scratch folder so that wrdata writes there.
    result = subprocess.run([ngspice, "-b", str(DECK)], cwd=run,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (run / "ngspice.log").write_text(log)
    assert result.returncode == 0, log
    problems = [line for line in log.splitlines() if LOG_ERRORS.search(line)]
    assert not problems, "\n".join(problems)
    return read_waveform(run / RESULT, SIGNALS)


# ----------------------------------------------------------------------------
# Waveform helpers
# ----------------------------------------------------------------------------

def crossings(waves, name, rising):
    time = waves.time
    high = waves[name] > THRESHOLD
    steps = np.flatnonzero(high[1:] != high[:-1])
    steps = steps[high[steps + 1] == rising]
    before, after = waves[name][steps], waves[name][steps + 1]
    fraction = (THRESHOLD - before) / (after - before)
    return time[steps] + fraction * (time[steps + 1] - time[steps])


def rises(waves, name):
    return crossings(waves, name, True)


def falls(waves, name):
    return crossings(waves, name, False)


def level(waves, name, time):
    return bool(np.interp(time, waves.time, waves[name]) > THRESHOLD)


def samples_high(waves, name, start, end):
    inside = (waves.time > start) & (waves.time < end)
    assert np.any(inside), f"no samples between {start * 1e9:.1f} and {end * 1e9:.1f} ns"
    return waves[name][inside] > THRESHOLD


def word(waves, prefix, time):
    return sum(level(waves, f"{prefix}{bit}", time) << bit for bit in range(5))


def first_after(times, start):
    later = times[times > start]
    assert later.size, f"no edge after {start * 1e9:.1f} ns"
    return later[0]


def high_intervals(waves, name):
    starts, ends = rises(waves, name), falls(waves, name)
    if level(waves, name, waves.time[0]):
        starts = np.insert(starts, 0, waves.time[0])
    if ends.size < starts.size:
        ends = np.append(ends, waves.time[-1])
    return list(zip(starts, ends))


def held_codes(waves, start, end):
    """Codes that stay on the banks for longer than HOLD_TIME, with their start."""
    inside = (waves.time >= start) & (waves.time <= end)
    time = waves.time[inside]
    code = sum((waves[f"code{bit}"][inside] > THRESHOLD).astype(int) << bit for bit in range(5))
    steps = np.concatenate([[0], np.flatnonzero(np.diff(code)) + 1, [time.size]])
    held = []
    for first, last in zip(steps[:-1], steps[1:]):
        if time[last - 1] - time[first] > HOLD_TIME:
            if held and held[-1][0] == code[first]:
                continue
            held.append((int(code[first]), time[first]))
    return held


def search_window(waves):
    request = rises(waves, "cal")
    assert request.size == 1, "the deck must request one search"
    reset = first_after(falls(waves, "rst_n"), request[0])
    return request[0], reset


def osc_gap(waves):
    edges = falls(waves, "osc_a")
    assert edges.size > 2, "osc_a never toggles"
    gaps = np.diff(edges)
    longest = int(np.argmax(gaps))
    assert gaps[longest] > (WATCH_CYCLES + SYNC_CYCLES[1] + 1) * CLOCK_PERIOD, \
        "osc_a never stops long enough to trip the watchdog"
    return edges[longest], edges[longest + 1]


# ----------------------------------------------------------------------------
# Lint
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("sources", [
    ["rtl/caetone_ctrl.sv"],
    ["rtl/caetone_ctrl_cosim.sv", "rtl/caetone_ctrl.sv"],
])
def test_lint_clean(sources):
    verilator = require_tool("verilator")
    for source in sources:
        assert (ROOT / source).is_file(), f"{source} is missing"
    result = subprocess.run([verilator, "--lint-only", "-Wall", *sources],
                            cwd=ROOT, capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "%Warning" not in output and "%Error" not in output, output


# ----------------------------------------------------------------------------
# Stimulus sanity
# ----------------------------------------------------------------------------

def test_clock_period(waves):
    edges = rises(waves, "clk")
    assert edges.size > 100
    assert np.median(np.diff(edges)) == pytest.approx(CLOCK_PERIOD, rel=1e-3)


# ----------------------------------------------------------------------------
# Sequencer
# ----------------------------------------------------------------------------

def test_pd_n_follows_enable(waves):
    enables = rises(waves, "en")
    assert enables.size == 2
    for enable in enables:
        delay = first_after(rises(waves, "pd_n"), enable) - enable
        assert 0 < delay <= CLOCK_PERIOD + PATH_DELAY


def test_go_and_kick_after_wake(waves):
    for enable in rises(waves, "en"):
        power_up = first_after(rises(waves, "pd_n"), enable)
        go = first_after(rises(waves, "go"), power_up)
        kick = first_after(rises(waves, "kick"), power_up)
        assert (go - power_up) / CLOCK_PERIOD == pytest.approx(WAKE_CYCLES, abs=1)
        assert abs(kick - go) < PATH_DELAY


def test_kick_is_one_cycle(waves):
    pulses = high_intervals(waves, "kick")
    assert len(pulses) == rises(waves, "en").size
    for start, end in pulses:
        assert end - start == pytest.approx(CLOCK_PERIOD, abs=PATH_DELAY)


def test_go_holds_while_enabled(waves):
    stops = np.sort(np.concatenate([falls(waves, "en"), falls(waves, "rst_n")]))
    for start, end in high_intervals(waves, "go"):
        assert level(waves, "en", start)
        cause = first_after(stops, start)
        assert 0 < end - cause <= CLOCK_PERIOD + PATH_DELAY


def test_enable_low_powers_down(waves):
    for disable in falls(waves, "en"):
        for name in ("pd_n", "go"):
            delay = first_after(falls(waves, name), disable) - disable
            assert 0 < delay <= CLOCK_PERIOD + PATH_DELAY, name
        assert not level(waves, "kick", disable + CLOCK_PERIOD + PATH_DELAY)


# ----------------------------------------------------------------------------
# Trim code register
# ----------------------------------------------------------------------------

def test_code_default_after_reset(waves):
    first_edge = rises(waves, "clk")[0]
    release = rises(waves, "rst_n")[0]
    assert first_edge + PATH_DELAY < release
    assert word(waves, "code", first_edge + PATH_DELAY) == DEFAULT_CODE

    resets = falls(waves, "rst_n")
    assert resets.size == 1
    assert word(waves, "code", resets[0] + PATH_DELAY) == DEFAULT_CODE
    assert word(waves, "code", waves.time[-1]) == DEFAULT_CODE


def test_load_writes_code(waves):
    pulses = high_intervals(waves, "load")
    assert len(pulses) == 3
    for start, end in pulses:
        wanted = word(waves, "cin", (start + end) / 2)
        assert word(waves, "code", end + PATH_DELAY) == wanted


def test_load_in_every_state(waves):
    states = set()
    for start, end in high_intervals(waves, "load"):
        middle = (start + end) / 2
        states.add((level(waves, "pd_n", middle), level(waves, "go", middle)))
    assert states == {(False, False), (True, False), (True, True)}


def test_code_ignores_code_in_without_load(waves):
    last_load = high_intervals(waves, "load")[-1][1]
    stored = word(waves, "code", last_load + PATH_DELAY)
    changes = np.concatenate([crossings(waves, f"cin{bit}", rising)
                              for bit in range(5) for rising in (True, False)])
    changes = changes[changes > last_load]
    assert changes.size, "code_in never changes after the last load"
    request, _ = search_window(waves)
    for time in np.linspace(changes.max() + CLOCK_PERIOD, request, 20):
        assert word(waves, "code", time) == stored


def test_code_kept_through_power_down(waves):
    disable = falls(waves, "en")[0]
    enable = first_after(rises(waves, "en"), disable)
    before = word(waves, "code", disable)
    assert before != DEFAULT_CODE
    for time in np.linspace(disable, enable + 2 * CLOCK_PERIOD, 20):
        assert word(waves, "code", time) == before


# ----------------------------------------------------------------------------
# Watchdog
# ----------------------------------------------------------------------------

def test_watchdog_trips_when_osc_stops(waves):
    last_edge, _ = osc_gap(waves)
    trips = rises(waves, "fault")
    assert trips.size == 1
    cycles = (trips[0] - last_edge) / CLOCK_PERIOD
    low = WATCH_CYCLES + SYNC_CYCLES[0] - SLACK_CYCLES
    high = WATCH_CYCLES + SYNC_CYCLES[1] + SLACK_CYCLES
    assert low <= cycles <= high, f"fault {cycles:.2f} cycles after the last osc edge"


def test_watchdog_quiet_while_osc_runs(waves):
    last_edge, restart = osc_gap(waves)
    trip = rises(waves, "fault")[0]
    assert trip > last_edge
    assert not np.any(samples_high(waves, "fault", waves.time[0], trip - PATH_DELAY))
    later = [(start, end) for start, end in high_intervals(waves, "go") if start > restart]
    assert later, "go never rises after osc resumes"
    for start, end in later:
        assert not np.any(samples_high(waves, "fault", start, end))


def test_fault_sticky_until_enable_falls(waves):
    _, restart = osc_gap(waves)
    trip = rises(waves, "fault")[0]
    disable = first_after(falls(waves, "en"), trip)
    assert trip < restart < disable, "osc does not resume while fault is set"
    assert np.all(samples_high(waves, "fault", trip + PATH_DELAY, disable))
    clear = first_after(falls(waves, "fault"), trip) - disable
    assert 0 < clear <= CLOCK_PERIOD + PATH_DELAY


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

def test_search_starts_on_cal_rise(waves):
    request, _ = search_window(waves)
    assert level(waves, "go", request)
    before = word(waves, "code", request)
    assert before != SEARCH_CODES[0]
    held = held_codes(waves, request - 1e-6, request + 1e-6)
    assert [code for code, _ in held] == [before, SEARCH_CODES[0]]
    assert 0 < held[1][1] - request <= CLOCK_PERIOD + PATH_DELAY


def test_search_trial_sequence(waves):
    request, reset = search_window(waves)
    codes = [code for code, _ in held_codes(waves, request + PATH_DELAY, reset)]
    assert codes == SEARCH_CODES


def test_search_count_lengths(waves):
    request, reset = search_window(waves)
    held = held_codes(waves, request + PATH_DELAY, reset)
    done = first_after(rises(waves, "done"), request)
    ends = [start for _, start in held[1:]]
    assert ends[-1] == pytest.approx(done, abs=PATH_DELAY)
    edges = falls(waves, "osc_a")
    lengths = []
    for (code, start), end in zip(held, ends):
        inside = edges[(edges > start) & (edges < end)]
        lengths.append(np.median(np.diff(inside)))
        periods = (end - start) / lengths[-1]
        wanted = SETTLE_EDGES + (TRIAL_PERIODS if len(lengths) <= 5 else FINAL_PERIODS)
        if len(lengths) == 1:
            # The request comes at any phase of the tone, so the first settle
            # lasts one to two periods
            assert wanted - 1 - PERIOD_SLACK < periods < wanted + PERIOD_SLACK, f"code {code}"
        else:
            assert periods == pytest.approx(wanted, abs=PERIOD_SLACK), f"code {code}"


def test_done_marks_the_result(waves):
    request, reset = search_window(waves)
    assert not np.any(samples_high(waves, "done", waves.time[0], request))
    done = rises(waves, "done")
    assert done.size == 1
    assert request < done[0] < reset
    assert word(waves, "code", done[0] + PATH_DELAY) == SEARCH_RESULT
    assert word(waves, "code", reset - PATH_DELAY) == SEARCH_RESULT
    assert np.all(samples_high(waves, "done", done[0] + PATH_DELAY, reset))
    clear = first_after(falls(waves, "done"), done[0]) - reset
    assert 0 < clear <= PATH_DELAY


def test_search_keeps_fault_low(waves):
    request, reset = search_window(waves)
    assert not np.any(samples_high(waves, "fault", request, reset))
