# ============================================================================
# local_ac.py    Phase margin of a local loop by Tian's method
# ============================================================================
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

CORE    = ROOT / "cells" / "caetone_core.spice"

SUBCKT  = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
WIRE    = re.compile(r"^(Cw\d+)\s+(\S+)\s+vssa\s+(\S+)", re.IGNORECASE | re.MULTILINE)
FIGURE  = re.compile(r"^(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)", re.MULTILINE)
FAILURE = re.compile(r"^\s*(?:error|fatal)\b|singular matrix|failed!", re.IGNORECASE | re.MULTILINE)

# Each loop is opened at the gates of the devices that close it: the forward
# side keeps the driving node and its other loads, the return side takes the
# named gates, and the probe sits between them with no DC across it.
LOOPS = {
    "preset": {
        "cell":    "caetone_integ",
        "forward": "vpb",
        "gates":   ["XMbb"],
        "points":  [0.0],
    },
    "buffer": {
        "cell":    "caetone_integ",
        "forward": "vctl",
        "gates":   ["XMgb"],
        "ports":   ["vint"],
        # loop filter node against vpre, across the clamp window
        "points":  [-0.1, 0.0, 0.1],
    },
    "clamp": {
        "cell":    "caetone_cmp",
        "forward": "z",
        "gates":   ["XMfn", "XMfp"],
        # DC input current of the comparator copy, which swings about +-5 uA
        "points":  [-4e-6, -1e-6, 0.0, 1e-6, 4e-6],
    },
    "dcloop": {
        "cell":    "caetone_dcloop",
        "forward": "vtr",
        "gates":   ["XMtr"],
        # vctl against vpre, across the range where the amplitude loop settles
        "points":  [-0.1, 0.0, 0.1],
        # down to 1 Hz, so the sweep shows where the integrator flattens
        "start":   1.0,
        # With vctl held, the Wien poles sit near the jw axis and the sweep
        # reads the oscillator's own resonance at the tone, which the running
        # amplitude loop never lets build up. Crossings count below 1 MHz,
        # and the peak above it is printed.
        "ceiling": 1e6,
    },
}

TOPS = {
    "preset": """
Xfeed  ibias vref vddb caetone_feed
Xbias  ibias pd_n vbp vbn vbpc vb_div vpre vdda 0 caetone_bias
* vrect from the rectifier's output resistance at the set point
Vrect  vrect_s 0 0.9
Rrect  vrect_s vrect 270k
Xdut   vrect vref vctl vpre go vbn pd_n vdda 0 fwd ret caetone_integ_open
Vpd    pd_n 0 {vdd}
Vgo    go   0 0
* divider gates behind the gate buffer
Cctl   vctl 0 0.15p
""",
    "buffer": """
Xfeed  ibias vref vddb caetone_feed
Xbias  ibias pd_n vbp vbn vbpc vb_div vpre vdda 0 caetone_bias
Vrect  vrect_s 0 0.9
Rrect  vrect_s vrect 270k
Xdut   vrect vref vctl vpre go vbn pd_n vdda 0 fwd ret vint caetone_integ_open
Vpd    pd_n 0 {vdd}
Vgo    go   0 {vdd}
* The integrator holds no DC level of its own here, so vint is fed from
* vpre through a choke that is open at every frequency of the sweep.
Evint  vint_s 0 vpre 0 1
Vvint  vint_h vint_s {input}
Lvint  vint_h vint 1e6
* divider on the gate, with its DC tails and mirror 2 at vb_div + 0.1 V
Xdiv   steer steer_dc mid vctl vb_div vdda 0 caetone_div
Isteer steer    0 8u
Isdc   steer_dc 0 8u
Emid   mid_s 0 vb_div 0 1
Vmid   mid mid_s 0.1
Cw4    vctl 0 20f
""",
    "clamp": """
Xfeed  ibias vref vddb caetone_feed
Xbias  ibias pd_n vbp vbn vbpc vb_div vpre vdda 0 caetone_bias
* comparator copy of the amplifier: a current output with its wire load
Iin    i_cmp 0 {input}
Rin    i_cmp 0 2meg
Cin    i_cmp 0 50f
Xdut   i_cmp osc vbn pd_n vdda 0 fwd ret caetone_cmp_open
Vpd    pd_n 0 {vdd}
* kit inverter of the logic on the output
Cosc   osc 0 5f
""",
    "dcloop": """
Xfeed  ibias vref vddb caetone_feed
Xbias  ibias pd_n vbp vbn vbpc vb_div vpre vdda 0 caetone_bias
Xamp   in tone steer steer_dc mid i_rect i_cmp vbp vbn vbpc pd_n vdda 0 caetone_amp
Xdiv   steer steer_dc mid vctl vb_div vdda 0 caetone_div
Xwien  tone in c0 c1 c2 c3 c4 kick vdda 0 caetone_wien
Xrect  i_rect i_rect vrect vbp vbn pd_n vdda 0 caetone_rect
Xcmp   i_cmp osc vbn pd_n vdda 0 caetone_cmp
Xdut   tone vref mid vtgt vtr go vbp vbn pd_n vdda 0 fwd ret caetone_dcloop_open
Vpd    pd_n 0 {vdd}
Vgo    go   0 {vdd}
Vkick  kick 0 0
{wires}

* code 11
Vc0    c0 0 {vdd}
Vc1    c1 0 {vdd}
Vc2    c2 0 0
Vc3    c3 0 {vdd}
Vc4    c4 0 0

* The amplitude loop is held: vctl follows vpre at the point's offset.
Evctl  vctl vctl_s vpre 0 1
Vvctl  vctl_s 0 {input}

* The rectifier and the comparator are class B and sit in their dead zone at
* the operating point, where the copies would see a high impedance that the
* running tone never gives them. 1 F on each input shorts them for AC alone.
Crect  i_rect 0 1
Ccmp   i_cmp  0 1

* tone load
Cload  tone 0 1p
Rload  tone 0 50k
""",
}

CONTROL = """
.control
op
ac dec 40 {start} 10g
let tv = -v(fwd)/v(ret)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 {start} 10g
let iv = i(vprobe)
let ti = iv/(1 - iv)
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let gain_db = db(loop)
let phase_deg = 180/pi*cph(loop)
wrdata {name}_{number}_loop.txt gain_db phase_deg
meas ac lf_db find gain_db at={start}
print lf_db
{peak}meas ac ugf1 when gain_db=0 fall=1
meas ac phase1 find phase_deg at=ugf1
meas ac ugf2 when gain_db=0 fall=2
meas ac phase2 find phase_deg at=ugf2
meas ac ugf3 when gain_db=0 fall=3
meas ac phase3 find phase_deg at=ugf3
let pm1 = 180 + phase1
print ugf1 pm1
let pm2 = 180 + phase2
print ugf2 pm2
let pm3 = 180 + phase3
print ugf3 pm3
quit
.endc
.end
"""


class SimulationError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Opened copy of the cell
# ----------------------------------------------------------------------------

def subckt_text(text, name):
    match = re.search(rf"^\s*\.subckt\s+{name}\b.*?^\s*\.ends\b[^\n]*", text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise SimulationError(f"no subcircuit {name} in the netlist")
    return match.group(0)


def opened_copy(text, loop):
    lines = text.splitlines()
    header = lines[0].split()
    if header[1].lower() != loop["cell"]:
        raise SimulationError(f"expected {loop['cell']}, found {header[1]}")

    # join continuation lines so the port list and device lines are whole
    joined = []
    for line in lines:
        if line.lstrip().startswith("+") and joined:
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line)
    joined[0] = " ".join([".subckt", f"{loop['cell']}_open", *joined[0].split()[2:], "fwd", "ret",
                          *loop.get("ports", [])])

    found = set()
    for index, line in enumerate(joined):
        tokens = line.split()
        if tokens and tokens[0].lower() in {gate.lower() for gate in loop["gates"]}:
            if tokens[2].lower() != loop["forward"].lower():
                raise SimulationError(f"{tokens[0]} has its gate on {tokens[2]}, not {loop['forward']}")
            tokens[2] = "ret"
            joined[index] = " ".join(tokens)
            found.add(tokens[0].lower())
    missing = {gate.lower() for gate in loop["gates"]} - found
    if missing:
        raise SimulationError(f"no device {', '.join(sorted(missing))} in {loop['cell']}")

    # the forward side reaches the port through the probe alone
    joined.insert(-1, f"Vfwd_tie fwd {loop['forward']} 0")
    return "\n".join(joined)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def wire_loads(core=CORE):
    loads = WIRE.findall(core.read_text())
    if not loads:
        raise SimulationError(f"no wire loads in {core.name}")
    return "\n".join(f"{wire} {node} 0 {value}" for wire, node, value in loads)


def write_deck(path, name, number, point, environment, copy):
    vdd = float(environment["SIGNOFF_VDD"])
    includes = [environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"],
                ROOT / "benches" / "caetone_feed.inc"]
    top = TOPS[name].replace("{input}", f"{point:.6g}").replace("{vdd}", f"{vdd:.6g}")
    if "{wires}" in top:
        top = top.replace("{wires}", wire_loads())
    loop = LOOPS[name]
    peak = ""
    if "ceiling" in loop:
        peak = (f"meas ac hf_peak_db max gain_db from={loop['ceiling']:g}\n"
                f"meas ac hf_peak_hz max_at gain_db from={loop['ceiling']:g}\n"
                "print hf_peak_db hf_peak_hz\n")
    control = (CONTROL.replace("{start}", f"{loop.get('start', 1e3):g}").replace("{peak}", peak)
               .replace("{name}", name).replace("{number}", str(number)))
    text = [f"Caetone {name}_ac: local loop opened by Tian's method"]
    text += [f".include {include}" for include in includes]
    text += [copy, f"Vdda vdda 0 {vdd:.6g}", f"Vddb vddb 0 {vdd:.6g}", top,
             "Vprobe ret fwd dc 0 ac 1", "Iprobe 0 ret dc 0 ac 0", control]
    path.write_text("\n".join(text))


def run_point(directory, name, number, point, environment, copy):
    deck = directory / f"{name}_{number}.sp"
    log = directory / f"{name}_{number}.log"
    write_deck(deck, name, number, point, environment, copy)
    with log.open("w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory,
                                stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode} on {deck.name}")
    failure = FAILURE.search(text)
    figures = {key: float(value) for key, value in FIGURE.findall(text)}
    if "lf_db" not in figures:
        raise SimulationError(f"no loop gain in {log.name}" + (f": {failure.group(0)}" if failure else ""))
    if figures["lf_db"] <= 0:
        return None

    # every falling crossing counts, since the switch resistance in front of
    # C_int lifts the preset loop back above unity after its first crossing
    ceiling = LOOPS[name].get("ceiling", math.inf)
    crossings = [(figures[f"pm{index}"], figures[f"ugf{index}"]) for index in range(1, 4)
                 if f"pm{index}" in figures and f"ugf{index}" in figures
                 and figures[f"ugf{index}"] < ceiling]
    if not crossings:
        raise SimulationError(f"no unity-gain crossing in {log.name}")
    return (*min(crossings), figures["lf_db"], figures.get("hf_peak_db"), figures.get("hf_peak_hz"))


def main(argv=sys.argv[1:], environment=os.environ):
    if len(argv) != 1 or argv[0] not in LOOPS:
        print(f"local_ac: usage: local_ac.py {{{'|'.join(LOOPS)}}}", file=sys.stderr)
        return 1
    name = argv[0]
    missing = [key for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
               if not environment.get(key)]
    if missing:
        print(f"local_ac: error: {', '.join(missing)} not set", file=sys.stderr)
        return 1

    loop = LOOPS[name]
    directory = Path(environment["SIGNOFF_DIR"])
    try:
        netlist = Path(environment["SIGNOFF_NETLIST"]).read_text()
        copy = opened_copy(subckt_text(netlist, loop["cell"]), loop)
        results = []
        for number, point in enumerate(loop["points"]):
            result = run_point(directory, name, number, point, environment, copy)
            if result is None:
                print(f"local_ac: {name} at {point:.3g}: loop gain below 1, no crossing",
                      file=sys.stderr)
                continue
            margin, crossing, low, peak, peak_hz = result
            start = loop.get("start", 1e3)
            print(f"local_ac: {name} at {point:.3g}: {margin:.2f} degrees at {crossing / 1e6:.4g} MHz, "
                  f"{low:.1f} dB at {start:g} Hz", file=sys.stderr)
            if peak is not None and peak_hz is not None:
                print(f"local_ac: {name} at {point:.3g}: peak above {loop['ceiling'] / 1e6:g} MHz "
                      f"{peak:.1f} dB at {peak_hz / 1e6:.4g} MHz", file=sys.stderr)
            results.append((margin, crossing))
        if not results:
            raise SimulationError("the loop gain stays below 1 at every point")
    except (SimulationError, OSError) as error:
        print(f"local_ac: error: {error}", file=sys.stderr)
        return 1

    # Print only after every point has run, so a failure leaves stdout empty
    margin, crossing = min(results)
    print(f"pm_deg = {margin:.4f}")
    print(f"ugf_mhz = {crossing / 1e6:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
