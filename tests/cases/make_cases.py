#!/usr/bin/env python3
# ============================================================================
# make_cases.py    Generator of the measurement test waveforms
# ============================================================================
import math
import sys
from pathlib import Path

import numpy as np

HERE        = Path(__file__).resolve().parent
PROVENANCE  = "# Written by tests/cases/make_cases.py"
SEED        = 20240

FREQUENCY   = 2.0e6
AMPLITUDE   = 0.3
OFFSET      = 0.75
HARMONIC_DB = -46.0

GROW_T0     = 2e-6
GROW_TAU    = 2e-6
STEP_UP     = 0.03
STEP_TIMES  = (10e-6, 40e-6)
STEP_PEAK   = 4e-6


# ---------------------------------------------------------------- signals
def time_grid(stop, points_per_cycle, seed, frequency=FREQUENCY):
    # Every 37th step is cut to a thousandth, as ngspice does at breakpoints,
    # to keep the tiny intervals that trouble interpolation in the cases.
    rng = np.random.default_rng(seed)
    nominal = 1.0 / (frequency * points_per_cycle)
    count = int(math.ceil(stop / nominal * 1.1)) + 2
    steps = nominal * rng.uniform(0.5, 1.5, count)
    steps[::37] *= 1e-3
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time < stop]
    return np.append(time, stop)


def tone(time, amplitude=AMPLITUDE, offset=OFFSET, frequency=FREQUENCY, harmonics=()):
    phase = 2 * math.pi * frequency * time
    values = offset + amplitude * np.sin(phase)
    for order, level_db, shift in harmonics:
        values = values + np.asarray(amplitude) * 10 ** (level_db / 20) * np.sin(order * phase + shift)
    return values


def growth(time, t0=GROW_T0, tau=GROW_TAU, final=AMPLITUDE):
    return np.where(time >= t0, final * (1 - np.exp(-np.clip(time - t0, 0, None) / tau)), 0.0)


def second_order_step(time, overshoot, peak_time):
    damped = math.pi / peak_time
    decay = -math.log(overshoot) / peak_time
    late = np.clip(time, 0, None)
    response = 1 - np.exp(-decay * late) * (np.cos(damped * late) + decay / damped * np.sin(damped * late))
    return np.where(time >= 0, response, 0.0)


def stepped_envelope(time, base, steps, peak_time=STEP_PEAK):
    envelope = np.full_like(time, base)
    for when, change, overshoot in steps:
        envelope = envelope + change * second_order_step(time - when, overshoot, peak_time)
    return envelope


def exponential_step(time, tau):
    late = np.clip(time, 0, None)
    return np.where(time >= 0, 1 - np.exp(-late / tau), 0.0)


def step_scenario(order, up_overshoot, down_overshoot, times=STEP_TIMES):
    first, second = times
    if order == "up_first":
        return AMPLITUDE, [(first, STEP_UP, up_overshoot), (second, -STEP_UP, down_overshoot)]
    return AMPLITUDE + STEP_UP, [(first, -STEP_UP, down_overshoot), (second, STEP_UP, up_overshoot)]


# ---------------------------------------------------------------- wrdata text
def field(value):
    return f"{value: .8e} "


def pairs_text(time, vectors, names=None):
    lines = [PROVENANCE]
    if names:
        lines.append("".join(f" {label:<15}" for name in names for label in ("time", name)))
    for row in range(time.size):
        lines.append("".join(field(time[row]) + field(vector[row]) for vector in vectors))
    return "\n".join(lines) + "\n"


def single_scale_text(time, vectors, names):
    lines = [PROVENANCE, "".join(f" {name:<15}" for name in ["time", *names])]
    for row in range(time.size):
        lines.append(field(time[row]) + "".join(field(vector[row]) for vector in vectors))
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- cases
def cases():
    files = {}

    time = time_grid(40e-6, 20, SEED)
    files["tone.txt"] = pairs_text(time, [tone(time, amplitude=growth(time))])

    time = time_grid(12e-6, 16, SEED + 1)
    shaped = tone(time, harmonics=[(2, HARMONIC_DB, 0.7), (3, HARMONIC_DB, 2.1)])
    files["harmonics.txt"] = pairs_text(time, [shaped], names=["v(tone)"])

    time = time_grid(70e-6, 12, SEED + 2)
    up_first = stepped_envelope(time, *step_scenario("up_first", 0.07, 0.12))
    down_first = stepped_envelope(time, *step_scenario("down_first", 0.12, 0.07))
    vectors = [tone(time, amplitude=up_first), tone(time, amplitude=down_first)]
    files["step.txt"] = single_scale_text(time, vectors, ["v(up_first)", "v(down_first)"])

    time = time_grid(4e-6, 16, SEED + 3)
    files["flat.txt"] = pairs_text(time, [np.full_like(time, OFFSET)])
    time = time_grid(2.5e-6, 16, SEED + 4)
    files["short.txt"] = pairs_text(time, [tone(time)])

    files["empty.txt"] = PROVENANCE + "\n"
    files["garbled.txt"] = PROVENANCE + "\n" + field(0.0) + field(0.75) + "\n" + field(1e-9) + " 7.5x-01 \n"
    files["nan.txt"] = PROVENANCE + "\n" + field(0.0) + field(0.75) + "\n" + field(1e-9) + " nan \n"
    return files


def write_cases(folder=HERE):
    folder = Path(folder)
    for name, text in cases().items():
        (folder / name).write_text(text)


if __name__ == "__main__":
    write_cases(sys.argv[1] if len(sys.argv) > 1 else HERE)
