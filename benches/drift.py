# ============================================================================
# drift.py    Frequency drift over temperature after a 27 C trim
# ============================================================================
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

TARGET_MHZ    = 2.0
CODE_BITS     = 5
# Every run sets its own temperature, whatever the corner's
TRIM_TEMP     = 27
COLD_TEMP     = -20
HOT_TEMP      = 85
TEMP_SLACK    = 1e-3
STOP_US       = 25
SETTLE_US     = 18
PROBE_US      = 24
# ngspice runs side by side, each on one thread
PARALLEL_RUNS = 3

COSIM_MODEL   = ROOT / "build" / "cosim" / "caetone_ctrl_model.inc"
CELL_LIBRARY  = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

SUBCKT        = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
MEASURE       = re.compile(r"^(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)", re.MULTILINE)
FIGURE        = re.compile(r"^freq_mhz = (\S+)$", re.MULTILINE)
SPICE_FAILURE = re.compile(r"^\s*(?:error|fatal)\b|timestep too small|aborted|failed!",
                           re.IGNORECASE | re.MULTILINE)


class SimulationError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Search and figures
# ----------------------------------------------------------------------------

def search_code(frequency, target=TARGET_MHZ, bits=CODE_BITS, prefetch=None):
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)

        # Every code that the next two decisions can ask for is run at once,
        # three runs side by side instead of two in a row.
        if prefetch and (bits - 1 - bit) % 2 == 0:
            ahead = [trial]
            if bit > 0:
                ahead += [code | (1 << (bit - 1)), trial | (1 << (bit - 1))]
            else:
                ahead += [trial + 1] if trial + 1 < (1 << bits) else []
                ahead += [code] if code == 0 else []
            prefetch(ahead)

        if frequency(trial) > target:
            code = trial

    # The search leaves the last code above the target, so its upper neighbour
    # is the other bracket. Ties go to the smaller code.
    candidates = [code] if code == (1 << bits) - 1 else [code, code + 1]
    return min(candidates, key=lambda candidate: abs(frequency(candidate) - target))


def worst_deviation_pct(reference, frequencies):
    deviations = [100 * (frequency / reference - 1) for frequency in frequencies]
    return max(deviations, key=abs)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def cell_files(netlist):
    defined = {name.lower() for name in SUBCKT.findall(netlist.read_text())}
    files = []
    for path in sorted((ROOT / "cells").glob("*.spice")):
        names = {name.lower() for name in SUBCKT.findall(path.read_text())}
        if not names & defined:
            files.append(path)
    return files


def temp_label(temp):
    return f"m{-temp}c" if temp < 0 else f"{temp}c"


def write_deck(path, code, temp, header, netlist, cells, wave):
    includes = [header, netlist, *cells,
                ROOT / "benches" / "caetone_ctrl.inc",
                ROOT / "benches" / "caetone_feed.inc",
                COSIM_MODEL, CELL_LIBRARY]
    sources = "\n".join(f"Vcin{bit}  cin{bit}  0 {'{vdd}' if code >> bit & 1 else 0}"
                        for bit in range(CODE_BITS))
    probes = "\n".join(f".meas tran code_bit{bit} find v(c{bit}) at={PROBE_US}u"
                       for bit in range(CODE_BITS))
    lines = [f"Caetone drift: whole circuit at code {code} and {temp} C"]
    lines += [f".include {include}" for include in includes]
    lines.append(f"""
* The header sets the corner's temperature. A later .temp overrides it, and
* .options temp does not.
.temp {temp}

* ---------------------------------------------------------------- supplies
Vdda   vdda 0 {{vdd}}
Vddb   vddb 0 {{vdd}}
Vddl   vddl 0 {{vdd}}

* ---------------------------------------------------------------- ibias and vref
Xfeed  ibias vref vddb caetone_feed

* ---------------------------------------------------------------- logic inputs
* load writes the code register from cin well before en rises
Vclk   clk   0 PULSE(0 {{vdd}} 25n 1n 1n 24n 50n)
Vrst   rst_n 0 PWL(0 0 0.2u 0 0.201u {{vdd}})
Vload  load  0 PWL(0 0 0.3u 0 0.301u {{vdd}} 0.6u {{vdd}} 0.601u 0)
Vcal   cal   0 0
Ven    en    0 PWL(0 0 1u 0 1.001u {{vdd}})
{sources}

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
set wr_vecnames
set wr_singlescale
save tone v(temp_probe) v(c0) v(c1) v(c2) v(c3) v(c4)
tran 2n {STOP_US}u 0 2n
wrdata {wave.name} tone
quit
.endc
.end
""")
    path.write_text("\n".join(lines))


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def check_log(text, code, temp, vdd):
    failure = SPICE_FAILURE.search(text)
    if failure:
        raise SimulationError(f"ngspice reports {failure.group(0).strip()!r}")

    measures = {name: float(value) for name, value in MEASURE.findall(text)}
    missing = [name for name in ["temp_c", *(f"code_bit{bit}" for bit in range(CODE_BITS))]
               if name not in measures]
    if missing:
        raise SimulationError(f"no measure of {', '.join(missing)}")

    if abs(measures["temp_c"] - temp) > TEMP_SLACK:
        raise SimulationError(f"ran at {measures['temp_c']} C instead of {temp} C")

    seen = sum(1 << bit for bit in range(CODE_BITS) if measures[f"code_bit{bit}"] > vdd / 2)
    if seen != code:
        raise SimulationError(f"the core saw code {seen} instead of {code}")


def last_time(wave):
    rows = wave.read_text().split("\n")
    rows = [row for row in rows if row.strip()]
    try:
        return float(rows[-1].split()[0])
    except (IndexError, ValueError):
        raise SimulationError(f"{wave.name} holds no data") from None


def measure_frequency(wave):
    result = subprocess.run([sys.executable, "-m", "caetone_meas", "tone", str(wave),
                             "--column", "tone", "--t0", "0", "--settle", f"{SETTLE_US}u"],
                            cwd=ROOT, capture_output=True, text=True)
    match = FIGURE.search(result.stdout)
    if result.returncode != 0 or not match:
        raise SimulationError(f"no frequency in {wave.name}: {result.stderr.strip()}")
    return float(match.group(1))


class Bench:

    def __init__(self, environment):
        self.directory = Path(environment["SIGNOFF_DIR"])
        self.header    = Path(environment["SIGNOFF_HEADER"])
        self.netlist   = Path(environment["SIGNOFF_NETLIST"])
        self.vdd       = float(environment["SIGNOFF_VDD"])
        self.cells     = cell_files(self.netlist)
        self.results   = {}

    def frequency(self, code, temp=TRIM_TEMP):
        if (code, temp) not in self.results:
            self.results[code, temp] = self.simulate(code, temp)
            print(f"code {code} at {temp} C gives {self.results[code, temp]:.6f} MHz",
                  file=sys.stderr, flush=True)
        return self.results[code, temp]

    def prefetch(self, codes, temp=TRIM_TEMP):
        self.prefetch_runs([(code, temp) for code in codes])

    def prefetch_runs(self, runs):
        missing = [run for run in dict.fromkeys(runs) if run not in self.results]
        with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
            values = list(pool.map(lambda run: self.simulate(*run), missing))
        for (code, temp), value in zip(missing, values):
            self.results[code, temp] = value
            print(f"code {code} at {temp} C gives {value:.6f} MHz", file=sys.stderr, flush=True)

    def simulate(self, code, temp):
        name = f"code{code}_{temp_label(temp)}"
        deck = self.directory / f"{name}.sp"
        log  = self.directory / f"{name}.log"
        wave = self.directory / f"{name}.txt"
        wave.unlink(missing_ok=True)
        write_deck(deck, code, temp, self.header, self.netlist, self.cells, wave)

        with log.open("w") as output:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.directory,
                                    stdout=output, stderr=subprocess.STDOUT)
        if result.returncode != 0:
            raise SimulationError(f"ngspice exited with {result.returncode} on {deck.name}")
        check_log(log.read_text(), code, temp, self.vdd)

        if not wave.exists():
            raise SimulationError(f"ngspice wrote no {wave.name}")
        if last_time(wave) < STOP_US * 1e-6 * (1 - 1e-6):
            raise SimulationError(f"{wave.name} stops before {STOP_US} us")
        return measure_frequency(wave)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(environment=os.environ):
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
               if not environment.get(name)]
    if missing:
        print(f"drift: error: {', '.join(missing)} not set", file=sys.stderr)
        return 1
    if not COSIM_MODEL.exists():
        print(f"drift: error: {COSIM_MODEL} is missing, run make cosim", file=sys.stderr)
        return 1

    # Print only after every run has passed, so a failure leaves stdout empty
    try:
        bench = Bench(environment)
        code  = search_code(bench.frequency, prefetch=bench.prefetch)
        bench.prefetch_runs([(code, COLD_TEMP), (code, HOT_TEMP)])
        trim  = bench.frequency(code)
        cold  = bench.frequency(code, COLD_TEMP)
        hot   = bench.frequency(code, HOT_TEMP)
    except (SimulationError, OSError) as error:
        print(f"drift: error: {error}", file=sys.stderr)
        return 1

    figures = {
        "drift_pct":     worst_deviation_pct(trim, [cold, hot]),
        "code":          code,
        "freq27_mhz":    trim,
        "freq_cold_mhz": cold,
        "freq_hot_mhz":  hot,
    }
    for name, value in figures.items():
        print(f"{name} = {value}" if name == "code" else f"{name} = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
