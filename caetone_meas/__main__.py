# ============================================================================
# __main__.py    Command line for tone, step and wake figures
# ============================================================================
import argparse
import math
import re
import sys

from .amp import amplifier_harmonics
from .count import count_figures
from .loop import hf_margin_db
from .ripple import ripple_peaks
from .squaring import squaring_figures, trip_figures
from .tone import measure_tone, overshoot_pct, start_pct, wake_time
from .waveform import MeasurementError, read_waveform

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
TIME = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([fpnum]?)s?")


def seconds(text):
    match = TIME.fullmatch(text.strip().lower())
    if not match:
        raise argparse.ArgumentTypeError(f"{text!r} is not a time (examples: 2e-6, 2u, 2us)")
    return float(match.group(1)) * SUFFIXES[match.group(2)]


def build_parser():
    parser = argparse.ArgumentParser(prog="python3 -m caetone_meas",
                                     description="Measure a tone in an ngspice wrdata file.")
    commands = parser.add_subparsers(dest="command", required=True)

    def add(name, help_text):
        command = commands.add_parser(name, help=help_text)
        command.add_argument("file", help="wrdata file")
        command.add_argument("--column", required=True,
                             help="vector to measure, by number (1 is the first saved vector) or by name")
        command.add_argument("--prefix", default="", help="prefix for every figure name (osc gives osc.freq_mhz)")
        return command

    tone = add("tone", "frequency, amplitude, THD and start time")
    tone.add_argument("--t0", type=seconds, required=True, help="start reference for start_us")
    tone.add_argument("--settle", type=seconds, help="settled cycles begin here (default: the last 20 cycles)")
    tone.add_argument("--amp-in", help="amplifier input current, for its own harmonics (needs --amp-out)")
    tone.add_argument("--amp-out", help="amplifier output current, for its own harmonics (needs --amp-in)")

    step = add("step", "worse envelope overshoot of an up and a down step")
    step.add_argument("--t-up", type=seconds, required=True, help="time of the up step")
    step.add_argument("--t-down", type=seconds, required=True, help="time of the down step")

    wake = add("wake", "time to reach 95 percent of the final amplitude")
    wake.add_argument("--t0", type=seconds, required=True, help="wake-up reference")
    wake.add_argument("--settle", type=seconds, help="settled cycles begin here (default: the last 20 cycles)")
    wake.add_argument("--go", help="vector of go, which adds start_pct: the first cycles after its "
                                   "rising edge against the settled amplitude")

    ripple = add("ripple", "ripple at the tone frequency and twice it, in mV peak")
    ripple.add_argument("--reference", required=True, help="vector of the tone that sets the frequency")
    ripple.add_argument("--name", required=True, help="figures are NAME_f_mv and NAME_2f_mv")
    ripple.add_argument("--settle", type=seconds, help="settled cycles begin here (default: the last 20 cycles)")

    count = add("count", "first search count against the tone period of its window")
    count.add_argument("--osc", required=True, help="vector of the comparator output that the logic counts")
    count.add_argument("--bits", required=True,
                       help="vectors of the count readback, least significant first, as a pattern "
                            "with {} for the bit number")
    count.add_argument("--width", type=int, required=True, help="number of count bits")
    count.add_argument("--periods", type=int, required=True, help="tone periods in the count")
    count.add_argument("--clock", type=seconds, required=True, help="reference clock period")
    count.add_argument("--vdd", type=float, required=True, help="logic supply in V")
    count.add_argument("--rising", action="store_true",
                       help="the logic counts rising comparator edges (default: falling)")

    squaring = add("squaring", "comparator edges against tone periods in the settled window")
    squaring.add_argument("--osc", required=True, help="vector of the comparator output")
    squaring.add_argument("--settle", type=seconds, required=True,
                          help="the window begins here and ends with the run")
    squaring.add_argument("--vdd", type=float, required=True, help="logic supply in V")

    trip = add("trip", "input current at which a current comparator switches, in uA")
    trip.add_argument("--input", required=True, help="vector of the input current in A")
    trip.add_argument("--vdd", type=float, required=True, help="logic supply in V")

    loop = commands.add_parser("loop", help="gain margin of an opened loop away from the tone")
    loop.add_argument("file", help="wrdata file of an AC sweep")
    loop.add_argument("--magnitude", required=True, help="vector of the loop gain in dB")
    loop.add_argument("--phase", required=True, help="vector of the loop phase in degrees")
    loop.add_argument("--tone", type=float, required=True, help="tone frequency in Hz, to tell its crossing")
    loop.add_argument("--prefix", default="", help="prefix for every figure name")
    return parser


def measure(arguments):
    waveform = read_waveform(arguments.file)
    if arguments.command == "loop":
        return {"hf_margin_db": hf_margin_db(waveform.time, waveform.vector(arguments.magnitude),
                                             waveform.vector(arguments.phase), arguments.tone)}
    time, values = waveform.time, waveform.vector(arguments.column)
    if arguments.command == "ripple":
        peaks = ripple_peaks(time, values, waveform.vector(arguments.reference), arguments.settle)
        return {f"{arguments.name}_f_mv": 1e3 * peaks[1], f"{arguments.name}_2f_mv": 1e3 * peaks[2]}
    if arguments.command == "tone":
        figures = measure_tone(time, values, arguments.t0, arguments.settle, partial=True)
        if (arguments.amp_in is None) != (arguments.amp_out is None):
            raise MeasurementError("--amp-in and --amp-out go together")
        if arguments.amp_in is not None:
            figures.update(amplifier_harmonics(time, values, waveform.vector(arguments.amp_in),
                                               waveform.vector(arguments.amp_out), arguments.settle))
        return figures
    if arguments.command == "count":
        bits = [waveform.vector(arguments.bits.format(bit)) for bit in range(arguments.width)]
        return count_figures(time, values, waveform.vector(arguments.osc), bits, arguments.vdd,
                             arguments.periods, arguments.clock, falling=not arguments.rising)
    if arguments.command == "squaring":
        return squaring_figures(time, values, waveform.vector(arguments.osc), arguments.settle,
                                arguments.vdd)
    if arguments.command == "trip":
        return trip_figures(time, values, waveform.vector(arguments.input), arguments.vdd)
    if arguments.command == "step":
        return {"overshoot_pct": overshoot_pct(time, values, arguments.t_up, arguments.t_down)}
    figures = {"wake_us": wake_time(time, values, arguments.t0, arguments.settle) * 1e6}
    if arguments.go is not None:
        figures["start_pct"] = start_pct(time, values, waveform.vector(arguments.go), arguments.settle)
    return figures


def main(argv=None):
    arguments = build_parser().parse_args(argv)
    try:
        figures = measure(arguments)
        unmeasured = figures.pop("unmeasured", None)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasurementError(f"{name} is not finite ({value})")
    except MeasurementError as error:
        print(f"caetone_meas: error: {error}", file=sys.stderr)
        return 1

    # A start time that cannot be read is reported and left out, so its row
    # has no value and fails while the other rows are still judged.
    if unmeasured:
        print(f"caetone_meas: not measured: {unmeasured}", file=sys.stderr)

    # Print only after every figure is known, so a failure leaves stdout empty
    prefix = arguments.prefix.rstrip(".")
    for name, value in figures.items():
        label = f"{prefix}.{name}" if prefix else name
        print(f"{label} = {value + 0.0:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
