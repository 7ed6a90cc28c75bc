# ============================================================================
# logic.py    Calibration search on the model, and reset test
# ============================================================================
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

COSIM_LIBRARY = ROOT / "build" / "cosim" / "caetone_ctrl_cosim.so"
MODEL_OSDI    = ROOT / "build" / "model" / "caetone.osdi"
RTL_SOURCES   = [ROOT / "rtl" / "caetone_ctrl.sv"]
RESET_BENCH   = ROOT / "benches" / "logic_reset.sv"

# ---------------------------------------------------------------- search
VDD            = 1.8
CLOCK_HZ       = 20e6
TARGET_HZ      = 2.0e6
CODE_BITS      = 5
CODE_TOP       = (1 << CODE_BITS) - 1
DEFAULT_CODE   = 11
TRIAL_PERIODS  = 16
FINAL_PERIODS  = 32
SETTLE_EDGES   = 2
WATCH_CYCLES   = 64

# A count is an integer within one cycle of the true one. The bridge sees a
# tone edge at the next time step, which moves each end of a count by up to
# one step more. The pair compares two counts, so codes whose errors differ
# by less than twice that may both be chosen.
MAX_STEP       = 5e-9
COUNT_SLACK    = 1 + 2 * MAX_STEP * CLOCK_HZ
PAIR_SLACK     = 2 * COUNT_SLACK
PERIOD_SLACK   = 0.5
# Synchroniser, bridges and the output register between an event and the
# outputs, in reference cycles
LATENCY_CYCLES = 5
# The 120 us start-up less 20 us for the supply ramp, bias and first swing
SEARCH_LIMIT   = 100e-6

# ---------------------------------------------------------------- model
NOMINAL_R      = 10e3
C_FIXED        = 5.94e-12
C_LSB          = 0.183e-12
# The amplifier's lag lowers the tone by about 1.9 % at 2 MHz. Only the
# placement of a case uses this, the oracle reads the model's own law.
LAG_FACTOR     = 0.981

# ---------------------------------------------------------------- stimulus
RESET_US       = 0.2
PRELOAD_US     = (0.3, 0.6)
ENABLE_US      = 1.0
STOP_US        = 140.0
LAW_CODES      = range(CODE_TOP + 1)

VCD_NODES = (["en_d", "cal_d", "load_d", "osc_d", "pd_n_d", "go_d", "kick_d", "done_d", "fault_d"]
             + [f"code{bit}_d" for bit in range(CODE_BITS)]
             + [f"count{bit}_d" for bit in range(9)])

LAW_LINE      = re.compile(r"^law(\d+)\s*=\s*([-+]?\d+\.?\d*(?:[eE][-+]?\d+)?)\s*$", re.MULTILINE)
SPICE_FAILURE = re.compile(r"^\s*(?:error|fatal)\b|timestep too small|aborted|failed!|cannot open",
                           re.IGNORECASE | re.MULTILINE)
OUTPUT_LINE   = re.compile(r"^outputs (\w+) (.*)$")
OUTPUT_FIELD  = re.compile(r"^(\w+)=([01xzXZ]+)$")
OUTPUT_WIDTHS = {"pd_n": 1, "go": 1, "kick": 1, "code": 5, "done": 1, "fault": 1, "count": 9}
CHECKPOINTS   = ["reset", "edge1", "edge2", "edge3", "edge4"]


class SimulationError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Oracle
# ----------------------------------------------------------------------------

def count_of(frequency, periods):
    return periods * CLOCK_HZ / frequency


def nearest_codes(law, target=TARGET_HZ):
    """Codes that the search may keep: the nearest by the 32-period count, and
    its neighbour where the two errors lie within the count's resolution."""
    if len(law) != CODE_TOP + 1:
        raise ValueError(f"the law holds {len(law)} codes instead of {CODE_TOP + 1}")
    wanted = count_of(target, FINAL_PERIODS)
    error = [abs(count_of(frequency, FINAL_PERIODS) - wanted) for frequency in law]
    best = min(range(len(law)), key=lambda code: error[code])
    return {code for code in (best - 1, best, best + 1)
            if 0 <= code <= CODE_TOP and error[code] - error[best] <= PAIR_SLACK}


def search_sequences(law, target=TARGET_HZ):
    """Every code sequence the search may put on the banks, with its result.
    A trial within one count of the target may go either way."""
    trial_target = count_of(target, TRIAL_PERIODS)
    final_target = count_of(target, FINAL_PERIODS)
    found = set()

    def pair(codes, lower):
        if lower == CODE_TOP:
            found.add((tuple(codes), CODE_TOP))
            return
        errors = [abs(count_of(law[code], FINAL_PERIODS) - final_target) for code in (lower, lower + 1)]
        sequence = tuple(codes + [lower, lower + 1])
        if errors[1] < errors[0] + PAIR_SLACK:
            found.add((sequence, lower + 1))
        if errors[0] <= errors[1] + PAIR_SLACK:
            found.add((sequence, lower))

    def trial(codes, decided, bit):
        if bit < 0:
            pair(codes, decided)
            return
        code = decided | 1 << bit
        counted = count_of(law[code], TRIAL_PERIODS)
        if counted < trial_target + COUNT_SLACK:
            trial(codes + [code], code, bit - 1)
        if counted > trial_target - COUNT_SLACK:
            trial(codes + [code], decided, bit - 1)

    trial([], 0, CODE_BITS - 1)
    return {(merge_repeats(codes), result) for codes, result in found}


def merge_repeats(codes):
    merged = []
    for code in codes:
        if not merged or merged[-1] != code:
            merged.append(code)
    return tuple(merged)


def placement_scale(position):
    """Factor on r1 and r2 that puts 2 MHz at a code position."""
    capacitance = C_FIXED + position * C_LSB
    return LAG_FACTOR / (2 * math.pi * TARGET_HZ * NOMINAL_R * capacitance)


# ----------------------------------------------------------------------------
# Waveform reading
# ----------------------------------------------------------------------------

def read_vcd(text, names):
    """Value changes of one-bit nodes as {name: [(time_s, value), ...]}."""
    scale = None
    identifiers = {}
    changes = {}
    time = None
    body = False
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if not body:
            if line.startswith("$timescale"):
                match = re.match(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", line)
                if not match:
                    raise SimulationError(f"unread timescale on line {number}")
                per_second = {"s": 1, "ms": 1e3, "us": 1e6, "ns": 1e9, "ps": 1e12, "fs": 1e15}
                scale = (int(match.group(1)), per_second[match.group(2)])
            elif line.startswith("$var"):
                parts = line.split()
                if len(parts) < 6 or parts[2] != "1":
                    raise SimulationError(f"unread variable on line {number}")
                identifiers[parts[3]] = parts[4]
                changes[parts[4]] = []
            elif line.startswith("$enddefinitions"):
                body = True
            continue
        if line.startswith("$dumpvars"):
            time = 0.0
            continue
        if line.startswith("$"):
            continue
        if line[0] == "#":
            try:
                time = int(line[1:]) * scale[0] / scale[1]
            except (TypeError, ValueError):
                raise SimulationError(f"unread time on line {number}") from None
            continue
        value, identifier = line[0].lower(), line[1:]
        if value not in "01xz" or identifier not in identifiers or time is None:
            raise SimulationError(f"unread value change on line {number}: {line!r}")
        history = changes[identifiers[identifier]]
        if history and history[-1][0] == time:
            history[-1] = (time, value)
        else:
            history.append((time, value))
    if scale is None or not body:
        raise SimulationError("no VCD header")
    missing = [name for name in names if name not in changes or not changes[name]]
    if missing:
        raise SimulationError(f"no values of {', '.join(missing)}")
    return changes


class Trace:

    def __init__(self, changes):
        self.changes = changes

    def value(self, name, time):
        result = "x"
        for when, value in self.changes[name]:
            if when > time:
                break
            result = value
        return result

    def high(self, name, time):
        return self.value(name, time) == "1"

    def edges(self, name, rising=True):
        wanted = "1" if rising else "0"
        history = self.changes[name]
        return [when for (when, value), (_, before) in zip(history[1:], history[:-1])
                if value == wanted and before != wanted]

    def word(self, prefix, width, time):
        bits = [self.value(f"{prefix}{bit}_d", time) for bit in range(width)]
        if any(bit not in "01" for bit in bits):
            return None
        return sum(int(bit) << index for index, bit in enumerate(bits))

    def word_changes(self, prefix, width):
        """(time, value) of a bus wherever one of its bits moves."""
        times = sorted({when for bit in range(width) for when, _ in self.changes[f"{prefix}{bit}_d"]})
        result = []
        for time in times:
            value = self.word(prefix, width, time)
            if not result or result[-1][1] != value:
                result.append((time, value))
        return result


def codes_between(trace, start, end):
    """Codes on the banks from start to end, with the time each appeared."""
    held = [(start, trace.word("code", CODE_BITS, start))]
    held += [(time, value) for time, value in trace.word_changes("code", CODE_BITS)
             if start < time < end]
    return held


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

@dataclass
class Case:
    name:        str
    position:    float = None
    model:       dict  = field(default_factory=dict)
    preload:     int   = 5
    cal_us:      float = None
    stuck:       str   = None
    stuck_us:    float = 0.0
    restart_us:  tuple = None
    drop_us:     float = None
    load_us:     float = None
    load_code:   int   = 26
    stop_us:     float = STOP_US

    @property
    def parameters(self):
        values = {"vdd": VDD}
        if self.position is not None:
            scale = placement_scale(self.position)
            values.update(r1=NOMINAL_R * scale, r2=NOMINAL_R * scale)
        values.update(self.model)
        return values

    @property
    def tone_missing(self):
        return self.stuck is not None or self.model.get("c_kick") == 0


CASES = [
    # codes across the range, 2 MHz at the position
    Case("code_0", 0.0, preload=5),
    Case("code_3", 3.4, preload=20),
    Case("code_7", 7.6, preload=0),
    Case("code_11", 11.0, preload=31),
    Case("code_14", 14.5, preload=3, cal_us=10.0),
    Case("code_18", 18.3, preload=9),
    Case("code_22", 22.7, preload=1, cal_us=20.0),
    Case("code_26", 26.2, preload=12),
    Case("code_29", 29.6, preload=2),
    Case("code_31", 31.0, preload=17),

    # beyond both ends
    Case("below_0", -3.0, preload=14),
    Case("above_31", 34.5, preload=14),

    # missing tone
    Case("no_start", 11.0, model={"c_kick": 0, "gain_max": 2.5}, preload=25),
    Case("stuck_high", 11.0, stuck="high", preload=25),
    Case("stuck_mid_search", 20.0, stuck="low", stuck_us=30.0, preload=25),

    # power-down and a host write in a search
    Case("enable_drop", 20.4, preload=7, restart_us=(50.0, 70.0), drop_us=185.0, stop_us=188.0),
    Case("load_in_search", 9.3, preload=7, load_us=40.0, load_code=26),
]


def source_pwl(points):
    return "PWL(" + " ".join(f"{time:g}u {value:g}" for time, value in points) + ")"


def pulse_points(start, end, low=0.0, high=VDD):
    return [(0, low), (start, low), (start + 0.001, high), (end, high), (end + 0.001, low)]


def stimulus(case):
    lines = ["Vclk   clk   0 PULSE(0 {vdd} 25n 1n 1n 24n 50n)",
             f"Vrst   rst_n 0 {source_pwl([(0, 0), (RESET_US, 0), (RESET_US + 0.001, VDD)])}"]

    enable = [(0, 0), (ENABLE_US, 0), (ENABLE_US + 0.001, VDD)]
    if case.restart_us:
        down, up = case.restart_us
        enable += [(down, VDD), (down + 0.001, 0), (up, 0), (up + 0.001, VDD)]
    if case.drop_us:
        enable += [(case.drop_us, VDD), (case.drop_us + 0.001, 0)]
    lines.append(f"Ven    en    0 {source_pwl(enable)}")

    if case.cal_us is None:
        lines.append("Vcal   cal   0 {vdd}")
    else:
        lines.append(f"Vcal   cal   0 {source_pwl([(0, 0), (case.cal_us, 0), (case.cal_us + 0.001, VDD)])}")

    loads = pulse_points(*PRELOAD_US)
    if case.load_us is not None:
        loads += [(case.load_us, 0), (case.load_us + 0.001, VDD),
                  (case.load_us + 0.05, VDD), (case.load_us + 0.051, 0)]
    lines.append(f"Vload  load  0 {source_pwl(loads)}")

    # code_in moves from the preload to the host's code between the two loads
    for bit in range(CODE_BITS):
        first = VDD if case.preload >> bit & 1 else 0
        later = VDD if case.load_code >> bit & 1 else 0
        switch = PRELOAD_US[1] + 1.0
        lines.append(f"Vcin{bit}  cin{bit}  0 "
                     f"{source_pwl([(0, first), (switch, first), (switch + 0.001, later)])}")
    return "\n".join(lines)


def comparator(case):
    if case.stuck is None:
        return "Rosc   osc_model osc_a 1"
    level = "{vdd}" if case.stuck == "high" else "0"
    if case.stuck_us <= 0:
        return f"Vosc   osc_a 0 {level}"
    return (f"Vstuck stuck 0 {source_pwl([(0, 0), (case.stuck_us, 0), (case.stuck_us + 0.001, VDD)])}\n"
            f"Bosc   osc_a 0 V = v(stuck) > {{vdd/2}} ? {level} : v(osc_model)")


def model_card(case):
    values = " ".join(f"{name}={value:.6g}" for name, value in case.parameters.items())
    return f".model caetone_model caetone ({values})"


def law_deck(case):
    sources = "\n".join(f"Vc{bit}    c{bit}    0 0" for bit in range(CODE_BITS))
    sweep = []
    for code in LAW_CODES:
        sweep += [f"alter vc{bit} dc={VDD if code >> bit & 1 else 0}" for bit in range(CODE_BITS)]
        sweep += ["op", f"echo law{code} = $&@nmodel[frequency]"]
    body = "\n".join(sweep)
    return f"""Caetone logic bench: frequency law of case {case.name}
{model_card(case)}
Nmodel pd_n go c0 c1 c2 c3 c4 tone osc caetone_model
Vpd    pd_n  0 {VDD}
Vgo    go    0 {VDD}
{sources}

.control
pre_osdi {MODEL_OSDI}
{body}
quit
.endc
.end
"""


def run_deck(case):
    return f"""Caetone logic bench: search case {case.name}
.param vdd={VDD}
{model_card(case)}

* ---------------------------------------------------------------- inputs
{stimulus(case)}

* ---------------------------------------------------------------- model
Nmodel pd_n go c0 c1 c2 c3 c4 tone osc_model caetone_model
Cload  tone 0 1p
{comparator(case)}

* ---------------------------------------------------------------- logic
* The model's osc rests at vdd/2 without a tone, so its bridge switches
* above mid-supply and reads a dead tone as a steady 0.
Ain    [clk rst_n en cal load] [clk_d rst_n_d en_d cal_d load_d] logic_in
Acin   [cin0 cin1 cin2 cin3 cin4] [cin0_d cin1_d cin2_d cin3_d cin4_d] logic_in
Aosc   [osc_a] [osc_d] tone_in
.model logic_in adc_bridge in_low=0.8 in_high=1.0 rise_delay=0.1n fall_delay=0.1n
.model tone_in  adc_bridge in_low=1.2 in_high=1.3 rise_delay=0.1n fall_delay=0.1n

* The card names this checkout's library, because the one that make cosim
* writes can be left over from another checkout and point there.
.model caetone_ctrl_cosim d_cosim simulation="{COSIM_LIBRARY}" delay=1n

Actrl  [cal_d cin4_d cin3_d cin2_d cin1_d cin0_d load_d osc_d en_d rst_n_d clk_d]
+      [count8_d count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d
+       done_d fault_d code4_d code3_d code2_d code1_d code0_d kick_d go_d pd_n_d]
+      caetone_ctrl_cosim

Aout   [pd_n_d go_d kick_d code0_d code1_d code2_d code3_d code4_d]
+      [pd_n go kick c0 c1 c2 c3 c4] logic_out
.model logic_out dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=1n t_fall=1n

.control
pre_osdi {MODEL_OSDI}
set num_threads=1
save tone
tran 2n {case.stop_us}u 0 {MAX_STEP * 1e9:g}n
eprvcd {" ".join(VCD_NODES)} > {case.name}.vcd
quit
.endc
.end
"""


def read_law(text):
    law = {int(code): float(value) for code, value in LAW_LINE.findall(text)}
    if sorted(law) != list(LAW_CODES):
        raise SimulationError(f"the law deck printed codes {sorted(law)}")
    if any(not math.isfinite(value) or value <= 0 for value in law.values()):
        raise SimulationError("the law deck printed a frequency that is not positive")
    return [law[code] for code in LAW_CODES]


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

def period_span(first_settle):
    wanted = SETTLE_EDGES
    low = wanted - 1 if first_settle else wanted
    return low - PERIOD_SLACK, wanted + PERIOD_SLACK


def check_search(trace, law, start, end, position):
    """Checks of one search from its start to end, as {check: message}."""
    failures = {}
    cycle = 1 / CLOCK_HZ
    latency = LATENCY_CYCLES * cycle

    done = [time for time in trace.edges("done_d") if start < time <= end]
    if len(done) != 1 or any(trace.high("done_d", time) for time in (start + latency, done[0] - cycle)):
        failures["done"] = f"done rises {len(done)} times"
        return failures
    done = done[0]

    if any(start < time <= end for time in trace.edges("fault_d")):
        failures["fault"] = "fault rises with the tone running"

    # Trial codes, the pair and the kept code, each as long as it shows
    observed = merge_repeats([code for _, code in codes_between(trace, start, done + latency)[1:]])
    allowed = {merge_repeats(codes + (result,)) for codes, result in search_sequences(law)}
    if observed not in allowed:
        failures["trials"] = f"codes {list(observed)}, expected one of {sorted(allowed)}"

    chosen = trace.word("code", CODE_BITS, done + latency)
    if chosen not in nearest_codes(law):
        failures["code"] = f"kept {chosen}, nearest {sorted(nearest_codes(law))}"
    after = [code for _, code in codes_between(trace, done + latency, end)]
    if after != [chosen]:
        failures["kept"] = f"codes {after} after done"

    # Every count, read back as it ends, against the law of the code counted
    counts = [time for time, _ in trace.word_changes("count", 9) if start < time <= done + latency]
    wanted = CODE_BITS if chosen == CODE_TOP and len(observed) == CODE_BITS else CODE_BITS + 2
    if len(counts) != wanted:
        failures["count"] = f"{len(counts)} counts instead of {wanted}"
    begin = start
    for index, time in enumerate(counts):
        code = trace.word("code", CODE_BITS, time - cycle / 2)
        periods = TRIAL_PERIODS if index < CODE_BITS else FINAL_PERIODS
        value = trace.word("count", 9, time)
        expected = count_of(law[code], periods)
        if value is None or abs(value - expected) > COUNT_SLACK:
            failures["count"] = f"count {value} on code {code}, {expected:.1f} expected"
        low, high = period_span(index == 0)
        settle = (time - begin) * law[code] - periods
        if not low <= settle <= high:
            failures["lengths"] = f"count {index} on code {code} took {settle + periods:.2f} periods"
        begin = time

    if position is not None and 0 <= position <= CODE_TOP and done - start > SEARCH_LIMIT:
        failures["time"] = f"search took {(done - start) * 1e6:.1f} us"
    return failures


def check_case(case, trace, law):
    failures = {}
    cycle = 1 / CLOCK_HZ
    latency = LATENCY_CYCLES * cycle
    stop = case.stop_us * 1e-6
    go = trace.edges("go_d")
    if not go:
        return {"sequencer": "go never rises"}

    start = go[0] if case.cal_us is None else case.cal_us * 1e-6
    if trace.word("code", CODE_BITS, start) != case.preload:
        failures["preload"] = f"code {trace.word('code', CODE_BITS, start)} before the search"

    if case.tone_missing:
        done = trace.edges("done_d")
        fault = trace.edges("fault_d")
        if len(done) != 1:
            failures["done"] = f"done rises {len(done)} times"
        if len(fault) != 1 or not trace.high("fault_d", stop):
            failures["fault"] = f"fault rises {len(fault)} times"
        if trace.word("code", CODE_BITS, stop) != DEFAULT_CODE:
            failures["code"] = f"kept {trace.word('code', CODE_BITS, stop)} without a tone"
        if done:
            silent = max([start] + [time for time in trace.edges("osc_d") if time < done[0]])
            wait = done[0] - max(silent, start)
            if wait > (WATCH_CYCLES + 2 * LATENCY_CYCLES) * cycle:
                failures["time"] = f"done {wait * 1e6:.2f} us after the last tone edge"
            held = codes_between(trace, start, done[0] - latency)
            if any(code == DEFAULT_CODE for _, code in held[1:]) and case.stuck_us <= 0:
                failures["kept"] = "default code on the banks before done"
        return failures

    if case.load_us is not None:
        load = case.load_us * 1e-6
        after = codes_between(trace, load + 0.05e-6 + latency, stop)
        if [code for _, code in after] != [case.load_code]:
            failures["load"] = f"codes {[code for _, code in after]} after the load"
        if trace.edges("done_d"):
            failures["done"] = "done rises after a load ended the search"
        if trace.edges("fault_d"):
            failures["fault"] = "fault rises with the tone running"
        searched = codes_between(trace, start, load)
        if len(searched) < 3:
            failures["trials"] = "the load came before the search had begun"
        return failures

    if case.restart_us:
        down, up = (time * 1e-6 for time in case.restart_us)
        if any(start < time < down for time in trace.edges("done_d")):
            failures["setup"] = "the search ended before en fell"
        off = codes_between(trace, down + latency, up)
        if [code for _, code in off] != [case.preload]:
            failures["kept"] = f"codes {[code for _, code in off]} with en low"
        if any(trace.high("done_d", time) for time in (down + latency, up)):
            failures["done"] = "done high with en low"
        rerun = [time for time in go if time > up]
        if not rerun:
            failures["sequencer"] = "go never rises again"
            return failures
        failures.update(check_search(trace, law, rerun[0], stop, case.position))
        if case.drop_us:
            drop = case.drop_us * 1e-6
            if trace.high("done_d", drop + latency) or not trace.high("done_d", drop):
                failures["done"] = "done does not fall with en"
            if trace.word("code", CODE_BITS, stop) != trace.word("code", CODE_BITS, drop):
                failures["kept"] = "the code changes in power-down"
        return failures

    failures.update(check_search(trace, law, start, stop, case.position))
    return failures


# ----------------------------------------------------------------------------
# Reset test
# ----------------------------------------------------------------------------

def unknown_outputs(text):
    """Output bits that read X or Z at any checkpoint of the reset test."""
    seen = {}
    for line in text.splitlines():
        match = OUTPUT_LINE.match(line.strip())
        if not match:
            continue
        name, fields = match.groups()
        if name not in CHECKPOINTS or name in seen:
            raise SimulationError(f"unexpected checkpoint {name!r}")
        values = {}
        for item in fields.split():
            part = OUTPUT_FIELD.match(item)
            if not part:
                raise SimulationError(f"unread field {item!r} at {name}")
            values[part.group(1)] = part.group(2).lower()
        if set(values) != set(OUTPUT_WIDTHS):
            raise SimulationError(f"checkpoint {name} holds {sorted(values)}")
        for port, width in OUTPUT_WIDTHS.items():
            if len(values[port]) != width:
                raise SimulationError(f"{port} is {len(values[port])} bits at {name}")
        seen[name] = values
    missing = [name for name in CHECKPOINTS if name not in seen]
    if missing:
        raise SimulationError(f"no checkpoint {', '.join(missing)}")
    if not re.search(r"^finished$", text, re.MULTILINE):
        raise SimulationError("the reset test did not finish")

    unknown = set()
    for values in seen.values():
        for port, bits in values.items():
            # Bits print most significant first
            for index, bit in enumerate(reversed(bits)):
                if bit in "xz":
                    unknown.add((port, index))
    return len(unknown), sorted(unknown)


def run_reset_test(directory, sources=RTL_SOURCES):
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise SimulationError(f"{tool} is not on PATH")
    image = directory / "logic_reset.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(RESET_BENCH),
                            *map(str, sources)], capture_output=True, text=True)
    (directory / "logic_reset_build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise SimulationError(f"iverilog failed: {build.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=directory)
    (directory / "logic_reset.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise SimulationError(f"vvp exited with {run.returncode}")
    return unknown_outputs(run.stdout)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def ngspice(directory, name, text):
    deck = directory / f"{name}.sp"
    log = directory / f"{name}.log"
    deck.write_text(text)
    with log.open("w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory,
                                stdout=output, stderr=subprocess.STDOUT)
    report = log.read_text()
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode} on {deck.name}")
    failure = SPICE_FAILURE.search(report)
    if failure:
        raise SimulationError(f"ngspice reports {failure.group(0).strip()!r} on {deck.name}")
    return report


def run_case(directory, case):
    folder = directory / case.name
    folder.mkdir(parents=True, exist_ok=True)
    law = read_law(ngspice(folder, "law", law_deck(case)))
    vcd = folder / f"{case.name}.vcd"
    vcd.unlink(missing_ok=True)
    ngspice(folder, "search", run_deck(case))
    if not vcd.exists():
        raise SimulationError(f"ngspice wrote no {vcd.name}")
    trace = Trace(read_vcd(vcd.read_text(), VCD_NODES))
    return check_case(case, trace, law)


def main(environment=os.environ, workers=2):
    directory = environment.get("SIGNOFF_DIR")
    if not directory:
        print("logic: error: SIGNOFF_DIR not set", file=sys.stderr)
        return 1
    directory = Path(directory).resolve()
    for path, target in ((COSIM_LIBRARY, "cosim"), (MODEL_OSDI, "model")):
        if not path.exists():
            print(f"logic: error: {path} is missing, run make {target}", file=sys.stderr)
            return 1
    if not shutil.which("ngspice"):
        print("logic: error: ngspice is not on PATH", file=sys.stderr)
        return 1

    # Print figures only after every run has passed
    try:
        unknown, bits = run_reset_test(directory)
        with ThreadPoolExecutor(max_workers=workers) as pool:
            results = list(pool.map(lambda case: (case, run_case(directory, case)), CASES))
    except (SimulationError, OSError, ValueError) as error:
        print(f"logic: error: {error}", file=sys.stderr)
        return 1

    for port, index in bits:
        print(f"logic: {port}[{index}] unknown after reset", file=sys.stderr)
    failures = 0
    for case, found in results:
        for check, message in found.items():
            print(f"logic: {case.name}: {check}: {message}", file=sys.stderr)
        failures += len(found)
        print(f"logic: {case.name}: {'pass' if not found else f'{len(found)} failed'}", file=sys.stderr)

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
