#!/usr/bin/env python3
# ============================================================================
# gmid.py    gm/ID tables from ngspice sweeps, and target sizing
# ============================================================================

import argparse
import concurrent.futures
import csv
import math
import os
import pathlib
import re
import subprocess
import sys
import tempfile

import numpy as np

# ----------------------------------------------------------------------------
# Sweep conditions
# ----------------------------------------------------------------------------

HERE         = pathlib.Path(__file__).resolve().parent
TABLE_DIR    = HERE / "tables"
TARGETS      = HERE / "targets.csv"

KIT          = "sky130A"
CORNER       = "tt"
TEMP_C       = 27
WIDTH_UM     = 10.0
VDS_V        = 0.6
VGS_STOP_V   = 1.8
VGS_STEP_V   = 0.01
DIFF_EXT_UM  = 0.29
MIN_WIDTH_UM = 0.42
MAX_JOBS     = 2
LENGTHS_UM   = (0.15, 0.5, 1.0, 2.0, 4.0, 8.0)

DEVICES = {
    "sky130_fd_pr__nfet_01v8":     {"polarity": +1, "min_length_um": 0.15},
    "sky130_fd_pr__nfet_01v8_lvt": {"polarity": +1, "min_length_um": 0.15},
    "sky130_fd_pr__pfet_01v8":     {"polarity": -1, "min_length_um": 0.15},
    "sky130_fd_pr__pfet_01v8_lvt": {"polarity": -1, "min_length_um": 0.35},
}

PARAMETERS = ("id", "gm", "gds", "cgg", "vth")

COLUMNS = ("l_um", "vgs_v", "id_per_w_ua_um", "gm_id_per_v", "gm_gds",
           "ft_hz", "vth_v")

SPICE_INIT = ("set num_threads=1\n"
              "set ngbehavior=hsa\n"
              "set ng_nomodcheck\n")

# Rows below this id/W (10 pA in the 10 um sweep device) are not used for
# sizing, because leakage and convergence tolerances dominate there.
CURRENT_FLOOR_UA_UM = 1e-6


class SizingError(Exception):
    pass


def lengths_for(device):
    shortest = DEVICES[device]["min_length_um"]
    return [shortest] + [length for length in LENGTHS_UM if length > shortest]


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SizingError("PDK_ROOT is not set, so the kit's model library cannot be found")
    library = pathlib.Path(root) / KIT / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise SizingError(f"model library not found: {library}")
    return library


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def probe(device, index, parameter):
    return f"@m.xm{index}.m{device}[{parameter}]"


def build_deck(device, library, data_file):
    polarity = DEVICES[device]["polarity"]
    area = WIDTH_UM * DIFF_EXT_UM
    perimeter = 2 * (WIDTH_UM + DIFF_EXT_UM)
    lines = [
        f"* gm/ID sweep of {device}",
        f".lib {library} {CORNER}",
        f".option temp={TEMP_C} tnom={TEMP_C}",
        "",
        f"vd d 0 {polarity * VDS_V}",
        "vg g 0 0",
    ]

    for index, length in enumerate(lengths_for(device)):
        lines.append(
            f"xm{index} d g 0 0 {device} w={WIDTH_UM:g} l={length:g} "
            f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g} nf=1")

    vectors = [probe(device, index, parameter)
               for index in range(len(lengths_for(device)))
               for parameter in PARAMETERS]
    lines += [
        "",
        ".control",
        "save " + " ".join(vectors),
        f"dc vg 0 {polarity * VGS_STOP_V} {polarity * VGS_STEP_V}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"wrdata {data_file} " + " ".join(vectors),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Sweep and table
# ----------------------------------------------------------------------------

def read_wrdata(path):
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise SizingError(f"{path}:{number}: {len(fields)} fields, "
                                  f"header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError as error:
                raise SizingError(f"{path}:{number}: {error}") from None
    if not rows:
        raise SizingError(f"{path}: no data rows")
    data = np.array(rows)
    return {name: data[:, column] for column, name in enumerate(header)}


def sweep(device, library):
    points = int(round(VGS_STOP_V / VGS_STEP_V)) + 1
    with tempfile.TemporaryDirectory(prefix="gmid_") as work:
        work = pathlib.Path(work)
        (work / ".spiceinit").write_text(SPICE_INIT)
        data_file = work / "sweep.txt"
        (work / "sweep.sp").write_text(build_deck(device, library, data_file.name))
        result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=work,
                                capture_output=True, text=True)
        log = result.stdout + result.stderr
        if result.returncode != 0:
            raise SizingError(f"{device}: ngspice exited {result.returncode}\n{log}")
        if re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
            raise SizingError(f"{device}: ngspice reported an error\n{log}")
        if not data_file.is_file():
            raise SizingError(f"{device}: ngspice wrote no data\n{log}")
        vectors = read_wrdata(data_file)

    scale = vectors.get("v-sweep")
    if scale is None or len(scale) != points:
        found = 0 if scale is None else len(scale)
        raise SizingError(f"{device}: expected {points} sweep points, got {found}")
    return vectors


def tabulate(device, vectors):
    vgs = np.abs(vectors["v-sweep"])
    rows = []
    for index, length in enumerate(lengths_for(device)):
        values = {}
        for parameter in PARAMETERS:
            name = probe(device, index, parameter)
            if name not in vectors:
                raise SizingError(f"{device}: vector {name} missing from output")
            values[parameter] = vectors[name]
        if np.any(np.sign(values["id"]) != np.sign(values["id"][0])):
            raise SizingError(f"{device} L={length:g}: drain current changes sign")
        drain = np.abs(values["id"])
        gm = values["gm"]
        gds = values["gds"]
        cgg = values["cgg"]
        for array, name in ((drain, "id"), (gm, "gm"), (gds, "gds"), (cgg, "cgg")):
            if not np.all(np.isfinite(array)) or np.any(array <= 0):
                raise SizingError(f"{device} L={length:g}: {name} not positive "
                                  "and finite over the sweep")
        for step in range(len(vgs)):
            rows.append((
                length,
                vgs[step],
                drain[step] / WIDTH_UM * 1e6,
                gm[step] / drain[step],
                gm[step] / gds[step],
                gm[step] / (2 * math.pi * cgg[step]),
                abs(values["vth"][step]),
            ))
    return rows


def write_table(device, rows, directory):
    directory.mkdir(parents=True, exist_ok=True)
    path = directory / f"{device}.csv"
    banner = "# " + "=" * 76
    with open(path, "w", newline="") as handle:
        handle.write(f"{banner}\n# {device}.csv    gm/ID sweep table\n{banner}\n")
        handle.write("# Generated by sizing/gmid.py with: python3 sizing/gmid.py tables\n")
        handle.write(f"# {KIT} {CORNER} {TEMP_C} C, W = {WIDTH_UM:g} um, nf = 1, "
                     f"|VDS| = {VDS_V:g} V, VSB = 0\n")
        if DEVICES[device]["polarity"] < 0:
            handle.write("# PMOS voltages and currents are magnitudes\n")
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([f"{row[0]:g}", f"{row[1]:.2f}"] +
                            [f"{value:.6g}" for value in row[2:]])
    return path


def make_table(device, library, directory):
    rows = tabulate(device, sweep(device, library))
    return write_table(device, rows, directory)


# ----------------------------------------------------------------------------
# Table lookup
# ----------------------------------------------------------------------------

def load_table(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise SizingError(f"table missing: {path} (run: python3 sizing/gmid.py tables)")
    with open(path, newline="") as handle:
        lines = [line for line in handle if line.strip() and not line.startswith("#")]
    reader = csv.reader(lines)
    header = next(reader, None)
    if header is None or tuple(header) != COLUMNS:
        raise SizingError(f"{path}: header {header} is not {list(COLUMNS)}")
    rows = []
    for number, fields in enumerate(reader, start=2):
        if len(fields) != len(COLUMNS):
            raise SizingError(f"{path}: data line {number} has {len(fields)} fields")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise SizingError(f"{path}: data line {number}: {error}") from None
    if not rows:
        raise SizingError(f"{path}: no data rows")
    data = np.array(rows)
    return {name: data[:, column] for column, name in enumerate(COLUMNS)}


def curve(table, length):
    lengths = np.unique(table["l_um"])
    match = np.isclose(lengths, length, rtol=0, atol=1e-6)
    if not match.any():
        swept = ", ".join(f"{value:g}" for value in lengths)
        raise SizingError(f"L = {length:g} um not swept (swept: {swept})")
    select = np.isclose(table["l_um"], lengths[match][0], rtol=0, atol=1e-6)
    order = np.argsort(table["vgs_v"][select])
    return {name: values[select][order] for name, values in table.items()}


def operating_point(table, length, gm_id):
    points = curve(table, length)
    keep = points["id_per_w_ua_um"] >= CURRENT_FLOOR_UA_UM
    points = {name: values[keep] for name, values in points.items()}
    ratio = points["gm_id_per_v"]
    peak = int(np.argmax(ratio))
    if not ratio[peak] >= gm_id >= ratio.min():
        raise SizingError(f"gm/ID = {gm_id:g} /V outside {ratio.min():.3g} to "
                          f"{ratio[peak]:.3g} /V at L = {length:g} um")

    # Some model curves have a shoulder in moderate inversion where gm/ID rises
    # again, so the target can be crossed more than once. The crossing at the
    # lowest VGS above the peak is taken and the caller is told.
    below = np.nonzero(ratio[peak:] <= gm_id)[0]
    upper = peak + int(below[0])
    lower = max(upper - 1, peak)
    if upper == lower:
        fraction = 0.0
    else:
        fraction = (ratio[lower] - gm_id) / (ratio[lower] - ratio[upper])
    crossings = np.count_nonzero(np.diff(ratio[peak:] > gm_id))

    def at(name, logarithmic=False):
        low, high = points[name][lower], points[name][upper]
        if logarithmic:
            return float(math.exp(math.log(low) + fraction * (math.log(high) - math.log(low))))
        return float(low + fraction * (high - low))

    return {
        "vgs_v":          at("vgs_v"),
        "id_per_w_ua_um": at("id_per_w_ua_um", logarithmic=True),
        "gm_gds":         at("gm_gds", logarithmic=True),
        "ft_hz":          at("ft_hz", logarithmic=True),
        "ambiguous":      crossings > 1,
    }


# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------

def read_targets(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise SizingError(f"targets missing: {path}")
    with open(path, newline="") as handle:
        lines = [line for line in handle if line.strip() and not line.startswith("#")]
    reader = csv.DictReader(lines)
    expected = ["name", "device", "id_ua", "gm_id_per_v", "l_um", "note"]
    if reader.fieldnames != expected:
        raise SizingError(f"{path}: header {reader.fieldnames} is not {expected}")
    targets = []
    for number, row in enumerate(reader, start=2):
        if None in row or any(row[key] is None for key in expected):
            raise SizingError(f"{path}: data line {number} has the wrong field count")
        try:
            targets.append({
                "name":        row["name"].strip(),
                "device":      row["device"].strip(),
                "id_ua":       float(row["id_ua"]),
                "gm_id_per_v": float(row["gm_id_per_v"]),
                "l_um":        float(row["l_um"]),
            })
        except ValueError as error:
            raise SizingError(f"{path}: data line {number}: {error}") from None
    if not targets:
        raise SizingError(f"{path}: no targets")
    return targets


def size(target, table):
    point = operating_point(table, target["l_um"], target["gm_id_per_v"])
    width = round(target["id_ua"] / point["id_per_w_ua_um"], 2)
    return {
        "width_um":  max(MIN_WIDTH_UM, width),
        "clamped":   width < MIN_WIDTH_UM,
        "vgs_v":     point["vgs_v"],
        "gm_us":     target["gm_id_per_v"] * target["id_ua"],
        "gm_gds":    point["gm_gds"],
        "ft_hz":     point["ft_hz"],
        "ambiguous": point["ambiguous"],
    }


def format_frequency(hertz):
    for scale, unit in ((1e9, "GHz"), (1e6, "MHz"), (1e3, "kHz")):
        if hertz >= scale:
            return f"{hertz / scale:.3g} {unit}"
    return f"{hertz:.3g} Hz"


def print_sizes(lines):
    header = ("name", "device", "L", "W", "ID", "gm/ID", "VGS", "gm", "gm/gds", "ft")
    units = ("", "", "um", "um", "uA", "/V", "V", "uS", "", "")
    table = [header, units] + lines
    widths = [max(len(line[column]) for line in table) for column in range(len(header))]
    for line in table:
        cells = [cell.ljust(width) if column < 2 else cell.rjust(width)
                 for column, (cell, width) in enumerate(zip(line, widths))]
        print("  ".join(cells).rstrip())


def run_sizes(targets_path, table_dir):
    targets = read_targets(targets_path)
    tables = {}
    for device in sorted({target["device"] for target in targets}):
        if device not in DEVICES:
            raise SizingError(f"unknown device {device}")
        tables[device] = load_table(pathlib.Path(table_dir) / f"{device}.csv")

    lines = []
    misses = []
    notes = []
    for target in targets:
        try:
            result = size(target, tables[target["device"]])
        except SizingError as error:
            misses.append(f"{target['name']}: {error}")
            continue
        if result["ambiguous"]:
            notes.append(f"{target['name']}: gm/ID = {target['gm_id_per_v']:g} /V is "
                         f"crossed more than once at L = {target['l_um']:g} um, "
                         "the lowest VGS is used")
        if result["clamped"]:
            notes.append(f"{target['name']}: width raised to the {MIN_WIDTH_UM:g} um "
                         "minimum, so the current density is lower and gm/ID "
                         "higher than listed")
        lines.append((
            target["name"],
            target["device"],
            f"{target['l_um']:g}",
            f"{result['width_um']:.2f}",
            f"{target['id_ua']:g}",
            f"{target['gm_id_per_v']:g}",
            f"{result['vgs_v']:.3f}",
            f"{result['gm_us']:.4g}",
            f"{result['gm_gds']:.3g}",
            format_frequency(result["ft_hz"]),
        ))

    print_sizes(lines)
    for note in notes:
        print(f"note  {note}", file=sys.stderr)
    for miss in misses:
        print(f"miss  {miss}", file=sys.stderr)
    return 1 if misses else 0


def run_tables(devices, table_dir, jobs):
    library = pdk_root()
    failures = 0
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(make_table, device, library, table_dir): device
                   for device in devices}
        for future in concurrent.futures.as_completed(futures):
            device = futures[future]
            try:
                path = future.result()
            except SizingError as error:
                failures += 1
                print(f"fail  {device}: {error}", file=sys.stderr)
                continue
            print(f"wrote {path} ({path.stat().st_size} bytes)")
    return 1 if failures else 0


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="gmid.py")
    commands = parser.add_subparsers(dest="command", required=True)

    tables = commands.add_parser("tables", help="run the sweeps and write the tables")
    tables.add_argument("--device", action="append", choices=sorted(DEVICES),
                        help="sweep only this device (repeatable)")
    tables.add_argument("--tables", type=pathlib.Path, default=TABLE_DIR,
                        help="output directory")
    tables.add_argument("--jobs", type=int, default=MAX_JOBS,
                        choices=range(1, MAX_JOBS + 1), help="parallel ngspice runs")

    sizes = commands.add_parser("sizes", help="size the rows of the targets file")
    sizes.add_argument("--targets", type=pathlib.Path, default=TARGETS)
    sizes.add_argument("--tables", type=pathlib.Path, default=TABLE_DIR)

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "tables":
            devices = arguments.device or list(DEVICES)
            return run_tables(devices, arguments.tables, arguments.jobs)
        return run_sizes(arguments.targets, arguments.tables)
    except SizingError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
