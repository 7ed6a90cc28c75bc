# ============================================================================
# test_model.py    Start, amplitude and frequency of the Verilog-A model
# ============================================================================

import math
import pathlib
import shutil
import subprocess

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT  = pathlib.Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "caetone.va"

VDD       = 1.8
GO_US     = 3.0
STOP_US   = 40.0
VREF      = 0.9
COPY_RECT = 0.25
R_OUT     = 270e3

# Unequal on purpose, so that a swapped or doubled part shows
NETWORK = {"r1": 9.5e3, "r2": 11.0e3, "c1_fixed": 5.6e-12, "c1_lsb": 0.18e-12,
           "c2_fixed": 6.3e-12, "c2_lsb": 0.17e-12}


def require_tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


# ----------------------------------------------------------------------------
# Build and run
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    openvaf = require_tool("openvaf")
    target = tmp_path_factory.mktemp("model") / "caetone.osdi"
    result = subprocess.run([openvaf, str(MODEL), "-o", str(target)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert target.is_file()
    return target


def run_model(osdi, folder, code, parameters, pd_us=1.0):
    ngspice = require_tool("ngspice")
    card = " ".join(f"{name}={value:g}" for name, value in parameters.items())
    bits = "\n".join(f"Vc{bit} c{bit} 0 {VDD if code >> bit & 1 else 0}" for bit in range(5))
    deck = folder / "model.sp"
    deck.write_text(f"""Caetone model test
Vpd   pd_n 0 PWL(0 0 {pd_us}u 0 {pd_us + 0.001}u {VDD})
Vgo   go   0 PWL(0 0 {GO_US}u 0 {GO_US + 0.001}u {VDD})
{bits}
Nmodel pd_n go c0 c1 c2 c3 c4 tone osc caetone_model
.model caetone_model caetone (vdd={VDD} {card})
.control
pre_osdi {osdi}
set num_threads=1
set wr_singlescale
save tone osc @nmodel[envelope]
tran 2n {STOP_US}u 0 2n
wrdata model.txt tone osc @nmodel[envelope]
quit
.endc
.end
""")
    result = subprocess.run([ngspice, "-b", deck.name], cwd=folder, capture_output=True, text=True)
    wave = folder / "model.txt"
    if result.returncode != 0 or not wave.is_file() or "error" in result.stdout.lower():
        raise RuntimeError(f"ngspice failed on the model:\n{result.stdout}\n{result.stderr}")
    data = np.loadtxt(wave)
    return {"time": data[:, 0], "tone": data[:, 1], "osc": data[:, 2], "envelope": data[:, 3]}


def osc_frequency(wave, cycles=20):
    time, osc = wave["time"], wave["osc"]
    level = VDD / 2
    rising = np.flatnonzero((osc[:-1] < level) & (osc[1:] >= level))
    assert len(rising) > cycles, "too few osc edges"
    rising = rising[-cycles - 1:]
    crossings = time[rising] + (level - osc[rising]) / (osc[rising + 1] - osc[rising]) \
        * (time[rising + 1] - time[rising])
    return cycles / (crossings[-1] - crossings[0])


# ----------------------------------------------------------------------------
# Reference answers
# ----------------------------------------------------------------------------

def capacitances(code, network=NETWORK):
    return (network["c1_fixed"] + code * network["c1_lsb"],
            network["c2_fixed"] + code * network["c2_lsb"])


def wien_frequency(code, network=NETWORK):
    c1, c2 = capacitances(code, network)
    return 1 / (2 * math.pi * math.sqrt(network["r1"] * network["r2"] * c1 * c2))


def lagged_frequency(code, delay, network=NETWORK):
    # Loop phase of a current gain K exp(-j w delay) into the network:
    # K exp(-j w delay) = 1 + Z1 / Z2 has a real K where the imaginary part
    # of (1 + Z1 / Z2) exp(j w delay) vanishes
    c1, c2 = capacitances(code, network)
    r1, r2 = network["r1"], network["r2"]

    def imaginary(frequency):
        omega = 2 * math.pi * frequency
        z1 = r1 + 1 / (1j * omega * c1)
        y2 = 1 / r2 + 1j * omega * c2
        return ((1 + z1 * y2) * np.exp(1j * omega * delay)).imag

    centre = wien_frequency(code, network)
    return brentq(imaginary, 0.7 * centre, 1.2 * centre)


def set_amplitude(frequency, code, network=NETWORK):
    c1, _ = capacitances(code, network)
    omega = 2 * math.pi * frequency
    z1 = math.hypot(network["r1"], 1 / (omega * c1))
    return VREF * math.pi / 2 * z1 / (COPY_RECT * R_OUT)


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("code", [0, 11, 31])
def test_frequency_follows_the_bank(osdi, tmp_path, code):
    wave = run_model(osdi, tmp_path, code, {**NETWORK, "amp_delay": 0})
    assert osc_frequency(wave) == pytest.approx(wien_frequency(code), rel=2e-3)


def test_frequency_with_the_amplifier_lag(osdi, tmp_path):
    delay = 1.5e-9
    wave = run_model(osdi, tmp_path, 11, {**NETWORK, "amp_delay": delay})
    expected = lagged_frequency(11, delay)
    assert expected < 0.98 * wien_frequency(11)
    assert osc_frequency(wave) == pytest.approx(expected, rel=2e-3)


def centred_divider(code, network=NETWORK, gain_max=3.5, steer=0.2, vpre=0.6, slope=0.035):
    # vb_div that puts the gain the network needs at vpre, clear of the clamp
    c1, c2 = capacitances(code, network)
    balance = 1 + network["r1"] / network["r2"] + c2 / c1
    alpha = (balance / gain_max - (1 - steer)) / steer
    return vpre - 2 * slope * math.atanh(2 * alpha - 1)


def test_starts_at_go_and_settles_on_the_set_amplitude(osdi, tmp_path):
    wave = run_model(osdi, tmp_path, 11, {**NETWORK, "amp_delay": 0, "vb_div": centred_divider(11)})
    time, envelope = wave["time"], wave["envelope"]
    assert np.max(envelope[time < GO_US * 1e-6]) < 1e-6
    assert envelope[np.searchsorted(time, (GO_US + 0.2) * 1e-6)] > 0.05

    expected = set_amplitude(wien_frequency(11), 11)
    settled = envelope[time > (STOP_US - 5) * 1e-6]
    assert np.mean(settled) == pytest.approx(expected, rel=0.02)

    tone = wave["tone"][time > (STOP_US - 5) * 1e-6]
    assert (tone.max() - tone.min()) / 2 == pytest.approx(expected, rel=0.02)


def test_power_down_holds_the_tone_and_osc_low(osdi, tmp_path):
    wave = run_model(osdi, tmp_path, 11, NETWORK, pd_us=STOP_US + 10)
    after_kick = wave["time"] > (GO_US + 2) * 1e-6
    assert np.max(np.abs(wave["tone"][after_kick])) < 1e-3
    assert np.max(wave["osc"]) < 1e-3


def test_missing_library_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run_model(tmp_path / "absent.osdi", tmp_path, 11, NETWORK)
