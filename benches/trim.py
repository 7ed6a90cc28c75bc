# ============================================================================
# trim.py    Model fit, search on the model, transistors at its code
# ============================================================================
import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import curve_fit

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from drift import (CELL_LIBRARY, COSIM_MODEL, MEASURE, SPICE_FAILURE,  # noqa: E402
                   SimulationError, cell_files, last_time)

TARGET_MHZ      = 2.0
CODE_BITS       = 5
CODES           = 1 << CODE_BITS
DEFAULT_CODE    = 11

# Block runs
PROBE_HZ        = 2e6
BANK_CODES      = (0, DEFAULT_CODE, CODES - 1)
DIVIDER_OFFSETS = [round(0.05 * step, 3) for step in range(-6, 7)]
OTA_OFFSETS     = [round(0.02 * step, 3) for step in range(-30, 31)]
OTA_SLOPE_V     = 0.02
OTA_LIMIT_V     = 0.5
RECT_CURRENT    = 3.374e-6
NETWORK_R1      = 10e3
NETWORK_C1      = 5.76e-12

# Search on the model
EN_US           = 1.5
SEARCH_STOP_US  = 150
SETTLED_US      = 20
START_FRACTION  = 0.05

# Transistors at the chosen code
STOP_US         = 40
SETTLE_US       = 30
PROBE_US        = 35

OSDI            = ROOT / "build" / "model" / "caetone.osdi"
CORE            = ROOT / "cells" / "caetone_core.spice"
WIRE_LOAD       = re.compile(r"^(Cw\d+)\s+(\S+)\s+vssa\s+(\S+)", re.IGNORECASE | re.MULTILINE)
TONE_FIGURE     = re.compile(r"^(freq_mhz|amp_mv|thd_dbc) = (\S+)$", re.MULTILINE)
ROW             = re.compile(r"^\s*([-+0-9.eE]+)\s+([-+0-9.eE]+)(?:\s+([-+0-9.eE]+))*\s*$")

# Model parameters that scale with the unit resistor or the MIM capacitor of
# the corner, from their drawn values
RESISTORS       = {"r_z": 240e3, "r_filter": 100e3, "r_tie": 100e3, "r_boost": 120e3}
CAPACITORS      = {"c_int": 25e-12, "c_p": 0.5e-12, "c_filter": 1.6e-12, "c_rect": 0.41e-12,
                   "c_kick": 1.1e-12}


# ----------------------------------------------------------------------------
# Shared deck parts
# ----------------------------------------------------------------------------

def wire_loads(core=CORE):
    loads = WIRE_LOAD.findall(core.read_text())
    if not loads:
        raise SimulationError(f"no wire loads in {core.name}")
    return "\n".join(f"{name} {node} 0 {value}" for name, node, value in loads)


def code_sources(code, prefix="c"):
    return "\n".join(f"Vc{bit}  {prefix}{bit} 0 {'{vdd}' if code >> bit & 1 else 0}"
                     for bit in range(CODE_BITS))


def includes(*paths):
    return "\n".join(f".include {path}" for path in paths)


def complex_probe(name, expression):
    return (f"let {name}_re = real({expression})\nlet {name}_im = imag({expression})\n"
            f"print {name}_re {name}_im")


# ----------------------------------------------------------------------------
# Block decks
# ----------------------------------------------------------------------------

def write_loop_deck(path, header, netlist, cells, vdd):
    # Loop opened at the amplifier input as in loop_ac, with the amplifier's
    # output and rectifier copy read through sources in series
    runs = []
    for code in BANK_CODES:
        runs.append("\n".join([
            *(f"alter Vc{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(CODE_BITS)),
            "alter @Iin[acmag] = 1", "alter @Itone[acmag] = 0",
            f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}",
            complex_probe(f"code{code}_in_tone", "v(tone)"),
            complex_probe(f"code{code}_in_ret", "i(Vret)"),
            complex_probe(f"code{code}_in_amp", "i(Vaout)"),
            complex_probe(f"code{code}_in_in", "v(in)"),
            complex_probe(f"code{code}_in_copy", "i(Vrc)"),
            "alter @Iin[acmag] = 0", "alter @Itone[acmag] = 1",
            f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}",
            complex_probe(f"code{code}_out_tone", "v(tone)"),
            complex_probe(f"code{code}_out_amp", "i(Vaout)"),
        ]))
    sweep = [f"alter Vc{bit} dc = {vdd if DEFAULT_CODE >> bit & 1 else 0}" for bit in range(CODE_BITS)]
    sweep += ["alter @Iin[acmag] = 1", "alter @Itone[acmag] = 0"]
    for index, offset in enumerate(DIVIDER_OFFSETS):
        sweep += [f"alter Voff dc = {offset}", f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}",
                  complex_probe(f"divider{index}_tone", "v(tone)"),
                  complex_probe(f"divider{index}_amp", "i(Vaout)")]

    path.write_text(f"""Caetone trim: amplifier, divider and network at the tone, loop opened
{includes(header, netlist, *cells, ROOT / "benches" / "caetone_feed.inc")}

* ---------------------------------------------------------------- supplies and feeds
Vdda   vdda 0 {{vdd}}
Vddb   vddb 0 {{vdd}}
Vpd    pd_n 0 {{vdd}}
Xfeed  ibias vref vddb caetone_feed

* ---------------------------------------------------------------- blocks
Xbias  ibias pd_n vbp vbn vbpc vb_div vpre vdda 0 caetone_bias
Xamp   in aout steer steer_dc mid acopy i_cmp vbp vbn vbpc pd_n vdda 0 caetone_amp
Vaout  aout tone 0
Vrc    acopy i_rect 0
Xdiv   steer steer_dc mid vctl vb_div vdda 0 caetone_div
Xwien  tone inw c0 c1 c2 c3 c4 kick vdda 0 caetone_wien
Xrect  i_rect i_rect vrect vbp vbn pd_n vdda 0 caetone_rect
Xcmp   i_cmp osc vbn pd_n vdda 0 caetone_cmp
Xdcl   tone vref mid vtgt vtr vgo vbp vbn pd_n vdda 0 caetone_dcloop
Vgo    vgo 0 {{vdd}}
{wire_loads()}

* The rectifier and the comparator are class B and sit in their dead zone at
* the operating point, where the copies would see a high impedance that the
* tone never meets. 1 F on each input shorts them for AC alone.
Crect  i_rect 0 1
Ccmp   i_cmp  0 1

* ---------------------------------------------------------------- divider gate from vpre
Evctl  vctl voff vpre 0 1
Voff   voff 0 0

* ---------------------------------------------------------------- loop break
Vret   inw x 0
Cx     x 0 1
Lx     x in 1
Iin    0 in   DC 0 AC 1
Itone  0 tone DC 0 AC 0

* ---------------------------------------------------------------- logic levels and load
Vkick  kick 0 0
{code_sources(DEFAULT_CODE)}
Cload  tone 0 1p
Rload  tone 0 50k

.control
set num_threads=1
set numdgt=10
op
let tone_dc = v(tone)
let vpre_v = v(vpre)
print tone_dc vpre_v
{chr(10).join(runs)}
{chr(10).join(sweep)}
quit
.endc
.end
""")


def write_integ_deck(path, header, netlist, cells):
    points = "\n".join(f"let ota{index} = i(Eforce)[{index}]\nprint ota{index}"
                       for index in range(len(OTA_OFFSETS)))
    path.write_text(f"""Caetone trim: OTA against its input and rectifier gain, DC
{includes(header, netlist, *cells, ROOT / "benches" / "caetone_feed.inc")}

* ---------------------------------------------------------------- supplies and feeds
Vdda   vdda 0 {{vdd}}
Vddb   vddb 0 {{vdd}}
Vpd    pd_n 0 {{vdd}}
Vgo    go   0 {{vdd}}
Xfeed  ibias vref vddb caetone_feed
Xbias  ibias pd_n vbp vbn vbpc vb_div vpre vdda 0 caetone_bias

* ---------------------------------------------------------------- OTA
* vint is held at vpre, so the clamp carries nothing and Eforce takes the
* OTA's whole output current
Xinteg vin vref vctl vpre go vbn pd_n vdda 0 caetone_integ
Vin    vin vref 0
Eforce xinteg.vint 0 vpre 0 1

* ---------------------------------------------------------------- rectifier
Xrect  i_rect i_rect vrect vbp vbn pd_n vdda 0 caetone_rect
Irect  0 i_rect DC 0

.control
set num_threads=1
set numdgt=10
op
let vpre_v = v(vpre)
print vpre_v
alter Irect dc = {RECT_CURRENT:g}
op
let rect_pos = v(vrect)
print rect_pos
alter Irect dc = {-RECT_CURRENT:g}
op
let rect_neg = v(vrect)
print rect_neg
alter Irect dc = 0
dc Vin {OTA_OFFSETS[0]} {OTA_OFFSETS[-1]} {OTA_OFFSETS[1] - OTA_OFFSETS[0]:g}
{points}
quit
.endc
.end
""")


def write_codes_deck(path, card):
    instances = []
    for code in range(CODES):
        bits = " ".join(f"{'hi' if code >> bit & 1 else 'lo'}" for bit in range(CODE_BITS))
        instances.append(f"Ncode{code} hi hi {bits} tone{code} osc{code} caetone_model")
    probes = "\n".join(f"let model{code} = @ncode{code}[frequency]\nprint model{code}"
                       for code in range(CODES))
    path.write_text(f"""Caetone trim: model frequency at every code
Vhi    hi 0 {card['vdd']}
Vlo    lo 0 0
{chr(10).join(instances)}
{model_card(card)}

.control
pre_osdi {OSDI}
set num_threads=1
set numdgt=10
op
{probes}
quit
.endc
.end
""")


def model_card(card):
    values = "\n".join(f"+ {name:<15} = {value:.6g}" for name, value in card.items())
    return f".model caetone_model caetone (\n{values}\n+ )"


# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------

def complex_value(measures, name):
    try:
        return complex(measures[f"{name}_re"], measures[f"{name}_im"])
    except KeyError:
        raise SimulationError(f"no {name} in the block run") from None


def network_at(measures, code, omega=2 * math.pi * PROBE_HZ):
    tone_in    = complex_value(measures, f"code{code}_in_tone")
    series     = complex_value(measures, f"code{code}_in_ret")
    amp_in     = complex_value(measures, f"code{code}_in_amp")
    input_node = complex_value(measures, f"code{code}_in_in")
    copy       = complex_value(measures, f"code{code}_in_copy")
    tone_out   = complex_value(measures, f"code{code}_out_tone")
    amp_out    = complex_value(measures, f"code{code}_out_amp")
    if 0 in (tone_in, series, tone_out):
        raise SimulationError(f"the block run at code {code} reads no tone")

    # Per unit current into the input. The amplifier's input impedance joins
    # the series branch, its output admittance the shunt branch.
    output_admittance = -amp_out / tone_out
    z_series = tone_in / series + input_node
    y_shunt  = (amp_in - series) / tone_in + output_admittance
    gain     = amp_in + output_admittance * tone_in
    if z_series.imag >= 0 or y_shunt.imag <= 0 or y_shunt.real <= 0:
        raise SimulationError(f"the network at code {code} is not a Wien network")
    return {"r1": z_series.real, "c1": -1 / (omega * z_series.imag),
            "r2": 1 / y_shunt.real, "c2": y_shunt.imag / omega,
            "gain": gain, "copy": abs(copy), "output_admittance": output_admittance}


def bank_law(networks):
    # The design's law is binary, so the fit takes the ends of the range and
    # model_agreement sees any bank that departs from it
    low, high = networks[0], networks[CODES - 1]
    return {"c1_fixed": low["c1"], "c1_lsb": (high["c1"] - low["c1"]) / (CODES - 1),
            "c2_fixed": low["c2"], "c2_lsb": (high["c2"] - low["c2"]) / (CODES - 1)}


def divider_gain(vctl, gain_max, steer_fraction, vb_div, divider_slope):
    alpha = 0.5 * (1 + np.tanh((vctl - vb_div) / (2 * divider_slope)))
    return gain_max * (1 - steer_fraction + steer_fraction * alpha)


def divider_fit(vctl, gains):
    vctl, gains = np.asarray(vctl, float), np.asarray(gains, float)
    if len(vctl) < 5 or not np.all(np.isfinite(gains)) or gains[-1] <= gains[0]:
        raise SimulationError("the amplifier's gain does not rise with vctl")
    start = [gains[-1], 1 - gains[0] / gains[-1],
             float(np.interp((gains[0] + gains[-1]) / 2, gains, vctl)), 0.04]
    try:
        values, _ = curve_fit(divider_gain, vctl, gains, p0=start, maxfev=20000)
    except RuntimeError as error:
        raise SimulationError(f"the divider fit failed: {error}") from None
    gain_max, steer_fraction, vb_div, slope = (float(value) for value in values)
    residual = np.max(np.abs(divider_gain(vctl, *values) - gains))
    if not 0 < steer_fraction < 1 or slope <= 0 or residual > 0.01 * gain_max:
        raise SimulationError(f"the divider fit is poor (residual {residual:.3g})")
    return {"gain_max": gain_max, "steer_fraction": steer_fraction,
            "vb_div": vb_div, "divider_slope": slope}


def hold_lag(vctl, gains, balance):
    # Phase lag of the amplifier where its gain holds the amplitude
    magnitudes = np.abs(gains)
    order = np.argsort(magnitudes)
    if not magnitudes.min() <= balance <= magnitudes.max():
        raise SimulationError(f"the amplifier's gain {magnitudes.min():.3f} to "
                              f"{magnitudes.max():.3f} misses the {balance:.3f} the network needs")
    lag = -np.unwrap(np.angle(gains))
    return float(np.interp(balance, magnitudes[order], lag[order]))


def ota_fit(offsets, currents):
    offsets, currents = np.asarray(offsets, float), np.asarray(currents, float)
    if len(offsets) != len(currents) or not np.all(np.isfinite(currents)):
        raise SimulationError("the OTA sweep is incomplete")
    near = np.abs(offsets) <= OTA_SLOPE_V + 1e-9
    gm = -np.polyfit(offsets[near], currents[near], 1)[0]
    far = np.isclose(np.abs(offsets), OTA_LIMIT_V)
    limit = float(np.mean(np.abs(currents[far])))
    if gm <= 0 or limit <= 0 or not far.sum() == 2:
        raise SimulationError(f"the OTA reads gm {gm:.3g} S and limit {limit:.3g} A")
    return {"gm_ota": float(gm), "i_ota_max": limit}


def rect_gain(positive, negative, current=RECT_CURRENT):
    if positive <= 0 or negative <= 0:
        raise SimulationError("the rectifier reads no output")
    return (positive + negative) / (2 * current)


def model_parameters(loop, integ, vdd):
    networks = {code: network_at(loop, code) for code in BANK_CODES}
    middle = networks[DEFAULT_CODE]
    card = {"vdd": vdd, "r1": middle["r1"], "r2": middle["r2"], **bank_law(networks)}

    vpre = loop.get("vpre_v")
    if vpre is None or "tone_dc" not in loop:
        raise SimulationError("the block run has no operating point")
    output_admittance = middle["output_admittance"]
    gains = []
    for index in range(len(DIVIDER_OFFSETS)):
        tone = complex_value(loop, f"divider{index}_tone")
        amp  = complex_value(loop, f"divider{index}_amp")
        gains.append(amp + output_admittance * tone)
    vctl = [vpre + offset for offset in DIVIDER_OFFSETS]
    card.update(divider_fit(vctl, np.abs(gains)))

    balance = 1 + card["r1"] / card["r2"] + middle["c2"] / middle["c1"]
    lag = hold_lag(vctl, np.array(gains), balance)
    card["amp_delay"] = lag / (2 * math.pi * PROBE_HZ)
    card["tone_dc"] = loop["tone_dc"]
    card["copy_rect"] = middle["copy"]

    try:
        card["r_out"] = rect_gain(integ["rect_pos"], integ["rect_neg"])
        currents = [integ[f"ota{index}"] for index in range(len(OTA_OFFSETS))]
        card["vpre"] = integ["vpre_v"]
    except KeyError as error:
        raise SimulationError(f"no {error.args[0]} in the integrator run") from None
    card.update(ota_fit(OTA_OFFSETS, currents))

    # Loop filter parts follow the corner's unit resistor and MIM capacitor
    resistor = card["r1"] / NETWORK_R1
    capacitor = card["c1_fixed"] / NETWORK_C1
    card.update({name: value * resistor for name, value in RESISTORS.items()})
    card.update({name: value * capacitor for name, value in CAPACITORS.items()})
    return card


# ----------------------------------------------------------------------------
# Search on the model
# ----------------------------------------------------------------------------

def write_search_deck(path, header, card, wave):
    path.write_text(f"""Caetone trim: full start-up with calibration on the model
{includes(header, ROOT / "benches" / "caetone_ctrl.inc", COSIM_MODEL, CELL_LIBRARY)}

* ---------------------------------------------------------------- supplies
Vddl   vddl 0 PWL(0 0 1u {{vdd}})

* ---------------------------------------------------------------- logic inputs
* cal is high before en rises, so the sequencer enters RUN with a search
Vclk   clk   0 PULSE(0 {{vdd}} 25n 1n 1n 24n 50n)
Vrst   rst_n 0 PWL(0 0 1.2u 0 1.201u {{vdd}})
Ven    en    0 PWL(0 0 {EN_US}u 0 {EN_US + 0.001}u {{vdd}})
Vcal   cal   0 {{vdd}}
Vload  load  0 0
Vcin   cin   0 0

Xctrl  clk rst_n en cal load cin cin cin cin cin osc
+      pd_n go kick c0 c1 c2 c3 c4 done fault vddl 0 caetone_ctrl_io vhi={{vdd}}

* ---------------------------------------------------------------- model
Nmodel pd_n go c0 c1 c2 c3 c4 tone osc caetone_model
{model_card(card)}

.meas tran done_end  find v(done)  at={SEARCH_STOP_US - 0.1}u
.meas tran fault_end find v(fault) at={SEARCH_STOP_US - 0.1}u
{chr(10).join(f".meas tran code_bit{bit} find v(c{bit}) at={SEARCH_STOP_US - 0.1}u" for bit in range(CODE_BITS))}

.control
pre_osdi {OSDI}
set num_threads=1
set wr_singlescale
set wr_vecnames
save tone v(done) v(fault) v(c0) v(c1) v(c2) v(c3) v(c4) @nmodel[envelope]
tran 2n {SEARCH_STOP_US}u 0 2n
wrdata {wave.name} v(done) @nmodel[envelope]
quit
.endc
.end
""")


def startup_time(time, done, envelope, vdd, t_en=EN_US * 1e-6, fraction=START_FRACTION):
    time, done, envelope = (np.asarray(values, float) for values in (time, done, envelope))
    if len(time) < 2 or not (len(time) == len(done) == len(envelope)):
        raise SimulationError("the model run holds no waveform")
    high = done > vdd / 2
    if not high[-1]:
        raise SimulationError("done never rose in the model run")
    rise = np.flatnonzero(~high)
    t_done = time[rise[-1] + 1] if len(rise) else time[0]
    if time[-1] - t_done < SETTLED_US * 1e-6:
        raise SimulationError(f"done rose at {t_done * 1e6:.1f} us, too late to see the tone settle")

    final = envelope[-1]
    if final <= 0:
        raise SimulationError("the model's tone died")
    outside = np.flatnonzero(np.abs(envelope / final - 1) > fraction)
    t_settled = time[outside[-1] + 1] if len(outside) else time[0]
    return (max(t_done, t_settled) - t_en) * 1e6


def read_columns(wave, count):
    rows = []
    for line in wave.read_text().splitlines():
        fields = line.split()
        if not fields or not re.match(r"[-+0-9.]", fields[0]):
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SimulationError(f"{wave.name} holds a garbled row") from None
        if len(values) != count:
            raise SimulationError(f"{wave.name} holds a row of {len(values)} columns")
        rows.append(values)
    if not rows:
        raise SimulationError(f"{wave.name} holds no data")
    return np.array(rows).T


def seen_code(measures, vdd):
    missing = [bit for bit in range(CODE_BITS) if f"code_bit{bit}" not in measures]
    if missing:
        raise SimulationError(f"no measure of code bit {missing[0]}")
    return sum(1 << bit for bit in range(CODE_BITS) if measures[f"code_bit{bit}"] > vdd / 2)


# ----------------------------------------------------------------------------
# Transistors at the chosen code
# ----------------------------------------------------------------------------

def write_tone_deck(path, code, header, netlist, cells, wave):
    probes = "\n".join(f".meas tran code_bit{bit} find v(c{bit}) at={PROBE_US}u"
                       for bit in range(CODE_BITS))
    path.write_text(f"""Caetone trim: whole circuit at the chosen code {code}
{includes(header, netlist, *cells, ROOT / "benches" / "caetone_ctrl.inc",
          ROOT / "benches" / "caetone_feed.inc", COSIM_MODEL, CELL_LIBRARY)}

* ---------------------------------------------------------------- supplies
Vdda   vdda 0 PWL(0 0 1u {{vdd}})
Vddb   vddb 0 PWL(0 0 1u {{vdd}})
Vddl   vddl 0 PWL(0 0 1u {{vdd}})

* ---------------------------------------------------------------- ibias and vref
Xfeed  ibias vref vddb caetone_feed

* ---------------------------------------------------------------- logic inputs
* load writes the code register from cin before en rises
Vclk   clk   0 PULSE(0 {{vdd}} 25n 1n 1n 24n 50n)
Vrst   rst_n 0 PWL(0 0 1.2u 0 1.201u {{vdd}})
Vload  load  0 PWL(0 0 1.25u 0 1.251u {{vdd}} 1.45u {{vdd}} 1.451u 0)
Vcal   cal   0 0
Ven    en    0 PWL(0 0 1.5u 0 1.501u {{vdd}})
{code_sources(code, "cin")}

Xctrl  clk rst_n en cal load cin0 cin1 cin2 cin3 cin4 osc
+      pd_n go kick c0 c1 c2 c3 c4 done fault vddl 0 caetone_ctrl_io vhi={{vdd}}

* ---------------------------------------------------------------- core and load
Xcore  ibias vref pd_n go c0 c1 c2 c3 c4 tone osc vdda 0 caetone_core
Cload  tone 0 1p
Rload  tone 0 50k

* ---------------------------------------------------------------- checks
Btemp  temp_probe 0 V=temper
.meas tran temp_c find v(temp_probe) at=0.5u
{probes}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save tone v(temp_probe) v(c0) v(c1) v(c2) v(c3) v(c4)
tran 2n {STOP_US}u 0 2n
wrdata {wave.name} tone
quit
.endc
.end
""")


def measure_tone(wave):
    result = subprocess.run([sys.executable, "-m", "caetone_meas", "tone", str(wave),
                             "--column", "tone", "--t0", "0", "--settle", f"{SETTLE_US}u"],
                            cwd=ROOT, capture_output=True, text=True)
    figures = {name: float(value) for name, value in TONE_FIGURE.findall(result.stdout)}
    if result.returncode != 0 or len(figures) != 3:
        raise SimulationError(f"no tone in {wave.name}: {result.stderr.strip()}")
    return figures


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

class Bench:

    def __init__(self, environment):
        self.directory = Path(environment["SIGNOFF_DIR"])
        self.header    = Path(environment["SIGNOFF_HEADER"])
        self.netlist   = Path(environment["SIGNOFF_NETLIST"])
        self.vdd       = float(environment["SIGNOFF_VDD"])
        self.temp      = float(environment["SIGNOFF_TEMP"])
        self.cells     = cell_files(self.netlist)

    def simulate(self, name, write, *arguments):
        deck   = self.directory / f"{name}.sp"
        log    = self.directory / f"{name}.log"
        errors = self.directory / f"{name}.err"
        write(deck, *arguments)

        # ngspice writes its notes to stderr unbuffered, and they would break
        # printed lines apart in a shared file
        with log.open("w") as output, errors.open("w") as notes:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.directory,
                                    stdout=output, stderr=notes)
        text = log.read_text()
        if result.returncode != 0:
            raise SimulationError(f"ngspice exited with {result.returncode} on {deck.name}")
        failure = SPICE_FAILURE.search(text) or SPICE_FAILURE.search(errors.read_text())
        if failure:
            raise SimulationError(f"ngspice reports {failure.group(0).strip()!r} on {deck.name}")
        return {name: float(value) for name, value in MEASURE.findall(text)}

    def fit(self):
        loop  = self.simulate("blocks_ac", write_loop_deck, self.header, self.netlist, self.cells,
                              self.vdd)
        integ = self.simulate("blocks_dc", write_integ_deck, self.header, self.netlist, self.cells)
        return model_parameters(loop, integ, self.vdd)

    def model_codes(self, card):
        measures = self.simulate("model_codes", write_codes_deck, card)
        try:
            return [measures[f"model{code}"] / 1e6 for code in range(CODES)]
        except KeyError as error:
            raise SimulationError(f"no {error.args[0]} in the model run") from None

    def search(self, card):
        wave = self.directory / "search.txt"
        wave.unlink(missing_ok=True)
        measures = self.simulate("search", write_search_deck, self.header, card, wave)
        if not wave.exists():
            raise SimulationError("ngspice wrote no search.txt")
        if measures.get("fault_end", self.vdd) > self.vdd / 2:
            raise SimulationError("the search ended on its watchdog or was not read")
        time, done, envelope = read_columns(wave, 3)
        if time[-1] < SEARCH_STOP_US * 1e-6 * (1 - 1e-6):
            raise SimulationError(f"search.txt stops before {SEARCH_STOP_US} us")
        return seen_code(measures, self.vdd), startup_time(time, done, envelope, self.vdd)

    def transistors(self, code):
        wave = self.directory / f"code{code}.txt"
        wave.unlink(missing_ok=True)
        measures = self.simulate(f"code{code}", write_tone_deck, code, self.header,
                                 self.netlist, self.cells, wave)
        if "temp_c" not in measures or abs(measures["temp_c"] - self.temp) > 1e-3:
            raise SimulationError(f"the whole circuit ran at {measures.get('temp_c')} C "
                                  f"instead of {self.temp} C")
        if seen_code(measures, self.vdd) != code:
            raise SimulationError(f"the core saw code {seen_code(measures, self.vdd)} instead of {code}")
        if not wave.exists() or last_time(wave) < STOP_US * 1e-6 * (1 - 1e-6):
            raise SimulationError(f"{wave.name} stops before {STOP_US} us")
        return measure_tone(wave)


def write_codes(path, frequencies):
    lines = ["code,freq_mhz"] + [f"{code},{frequency:.6f}" for code, frequency in enumerate(frequencies)]
    path.write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(environment=os.environ):
    needed = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in needed if not environment.get(name)]
    if missing:
        print(f"trim: error: {', '.join(missing)} not set", file=sys.stderr)
        return 1
    for path, target in ((COSIM_MODEL, "cosim"), (OSDI, "model")):
        if not path.exists():
            print(f"trim: error: {path} is missing, run make {target}", file=sys.stderr)
            return 1

    # Print only after every run has passed, so a failure leaves stdout empty
    try:
        bench       = Bench(environment)
        card        = bench.fit()
        frequencies = bench.model_codes(card)
        code, startup = bench.search(card)
        tone        = bench.transistors(code)
        write_codes(bench.directory / "model_codes.csv", frequencies)
    except (SimulationError, OSError) as error:
        print(f"trim: error: {error}", file=sys.stderr)
        return 1

    model = frequencies[code]
    for name, value in card.items():
        print(f"{name:<15} {value:.6g}", file=sys.stderr)
    figures = {
        "freq_error_pct":  100 * (tone["freq_mhz"] / TARGET_MHZ - 1),
        "startup_us":      startup,
        "model_error_pct": 100 * (model / tone["freq_mhz"] - 1),
        "amp_mv":          tone["amp_mv"],
        "thd_dbc":         tone["thd_dbc"],
        "code":            code,
        "model_mhz":       model,
        "freq_mhz":        tone["freq_mhz"],
    }
    for name, value in figures.items():
        print(f"{name} = {value}" if name == "code" else f"{name} = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
