#!/usr/bin/env python3
# ============================================================================
# dc_shares.py    Tone DC of mismatch samples split by current mirror
# ============================================================================
"""Rerun each sample of an osc run folder as an operating point with vctl
held, and split the change of the tone DC current among the mirrors.

The logic stays placed and the core's logic pins are driven by sources
instead, so every device keeps the draw of its sample.
"""
import glob
import os
import re
import subprocess
import sys

import numpy as np

GROUPS = {
    "input_bias": ("in", "vbp", "vdda"),
    "mirror1_diode": ("d1c", "n1", "vssa"),
    "mid_diode": ("a1", "mid", "vdda"),
    "mirror2_out": ("casc", "mid", "vdda"),
    "sink": ("out", "vbn", "vssa"),
}
CODE_11 = {"c0": "{vdd}", "c1": "{vdd}", "c2": "0", "c3": "{vdd}", "c4": "0"}


def group_currents(cells):
    amp = re.search(r"^\.subckt caetone_amp\b.*?^\.ends", cells, re.S | re.M).group(0)
    devices = [line.split() for line in amp.splitlines() if line.startswith("X")]
    lets = []
    for name, pins in GROUPS.items():
        terms = [f"@m.xcore.xamp.{d[0].lower()}.m{d[5]}[id]" for d in devices if tuple(d[1:4]) == pins]
        if not terms:
            raise SystemExit(f"dc_shares: no device of {name} in caetone_amp")
        lets.append(f"let {name} = " + " + ".join(terms))
    return lets


def operating_deck(deck, lets, vctl):
    core_pins = "Xcore  ibias vref pd_n go c0 c1 c2 c3 c4 tone osc vdda 0 caetone_core"
    if core_pins not in deck or ".ends caetone_core" not in deck:
        raise SystemExit("dc_shares: the deck has no caetone_core in the expected form")
    held = ["Xcore  ibias vref hpd hgo hc0 hc1 hc2 hc3 hc4 tone osc vdda 0 caetone_core",
            "Vhpd hpd 0 {vdd}", "Vhgo hgo 0 {vdd}"]
    held += [f"Vh{pin} h{pin} 0 {level}" for pin, level in CODE_11.items()]
    deck = deck.replace(core_pins, "\n".join(held))
    deck = deck.replace(".ends caetone_core", f"Vhold vctl vssa {vctl}\n.ends caetone_core")
    deck = re.sub(r"PWL\(0 0 1u \{vdd\}\)", "{vdd}", deck)
    control = "\n".join([".control", "op", *lets,
                         "print v(tone) " + " ".join(GROUPS), ".endc", ".end", ""])
    return deck[: deck.index(".control")] + control


def run(folder, lets, vctl, work):
    os.makedirs(work, exist_ok=True)
    deck = open(os.path.join(folder, "run.sp")).read()
    with open(os.path.join(work, "op.sp"), "w") as handle:
        handle.write(operating_deck(deck, lets, vctl))
    subprocess.run(["cp", os.path.join(folder, "cells.spice"), work], check=True)
    with open(os.path.join(work, ".spiceinit"), "w") as handle:
        handle.write("set ngbehavior=hsa\nset num_threads=1\n")
    out = subprocess.run(["ngspice", "-b", "op.sp"], cwd=work, capture_output=True,
                         text=True, timeout=600).stdout
    values = {}
    for key in ["v(tone)", *GROUPS]:
        found = re.search(r"^" + re.escape(key) + r" = (\S+)", out, re.M)
        if not found:
            raise SystemExit(f"dc_shares: {work} printed no {key}")
        values[key] = float(found.group(1))
    return values


def main():
    runs, corner, work = sys.argv[1], sys.argv[2], sys.argv[3]
    vctl = float(sys.argv[4]) if len(sys.argv) > 4 else 1.09
    nominal_dir = os.path.join(runs, corner)
    samples = sorted(glob.glob(os.path.join(runs, corner + "_sample_*")),
                     key=lambda path: int(path.rsplit("_", 1)[1]))
    if len(samples) < 3:
        raise SystemExit(f"dc_shares: fewer than 3 samples in {runs}")
    lets = group_currents(open(os.path.join(nominal_dir, "cells.spice")).read())
    nominal = run(nominal_dir, lets, vctl, os.path.join(work, corner))
    rows = [run(path, lets, vctl, os.path.join(work, os.path.basename(path))) for path in samples]

    out_nominal = nominal["mirror2_out"]
    shares = {"input bias": [], "mirror 1 and steering": [], "mirror 2": [], "sink": []}
    tone = []
    for row in rows:
        bias = row["input_bias"] / nominal["input_bias"]
        mid = (row["mid_diode"] / row["input_bias"]) / (nominal["mid_diode"] / nominal["input_bias"])
        ratio = (row["mirror2_out"] / row["mid_diode"]) / (nominal["mirror2_out"] / nominal["mid_diode"])
        shares["input bias"].append(out_nominal * (bias - 1))
        shares["mirror 1 and steering"].append(out_nominal * (mid - 1))
        shares["mirror 2"].append(out_nominal * (ratio - 1))
        shares["sink"].append(nominal["sink"] - row["sink"])
        tone.append(row["v(tone)"])
    total = np.sum([np.array(v) for v in shares.values()], axis=0)
    print(f"dc_shares {corner}: samples={len(rows)}, vctl={vctl:g}, "
          f"tone_dc_nominal_v={nominal['v(tone)']:.4f}, tone_dc_sigma_mv={np.std(tone, ddof=1) * 1e3:.1f}, "
          f"current_sigma_ua={np.std(total, ddof=1) * 1e6:.2f}")
    for name, values in shares.items():
        values = np.array(values)
        share = np.cov(values, total)[0, 1] / np.var(total, ddof=1)
        print(f"dc_shares {corner} {name}: sigma_ua={np.std(values, ddof=1) * 1e6:.2f}, "
              f"variance_share_pct={share * 100:.0f}")


if __name__ == "__main__":
    main()
