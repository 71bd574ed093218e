import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

import numpy
from numpy.polynomial import polynomial

AGREEMENT = 0.02

# Keep points at the window edges, whose Vgs carries float drift from the sweep
WINDOW_MARGIN_V = 1e-9
VDS_MATCH_V = 1e-6
DEVICES = ("nfet_01v8", "pfet_01v8")
FITS_HEADER = [
    "device",
    "width_um",
    "length_um",
    "sweep",
    "vds_v",
    "density_a_per_m",
    "vgs_v",
    "id_a",
    "gm_s",
    "gm2_a_per_v2",
    "gm3_a_per_v3",
]
TEXT_COLUMNS = ("device", "sweep")


class InputError(Exception):
    pass


# INPUTS

def read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except OSError as error:
        raise InputError(f"{path}: cannot read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path}: not valid TOML ({error})") from None


def read_corners(path):
    corners = read_toml(path).get("corner")
    if not isinstance(corners, list) or not corners:
        raise InputError(f"{path}: no [[corner]] tables")

    names = []
    for index, corner in enumerate(corners, start=1):
        name = corner.get("name") if isinstance(corner, dict) else None
        if not isinstance(name, str) or not name:
            raise InputError(f"{path}: corner {index} has no name")
        names.append(name)
    return names


def read_fit_settings(path):
    summary = read_toml(path)
    for key in ("fit_window_v", "fit_order"):
        if key not in summary:
            raise InputError(f"{path}: missing key {key}")

    window = summary["fit_window_v"]
    if not is_real(window) or not math.isfinite(window) or window <= 0:
        raise InputError(f"{path}: fit_window_v must be a positive number of volts, found {window!r}")

    # gm2 needs order 2 or more
    order = summary["fit_order"]
    if isinstance(order, bool) or not isinstance(order, int) or order < 2:
        raise InputError(f"{path}: fit_order must be an integer of at least 2, found {order!r}")

    return float(window), order


def is_real(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def parse_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise InputError(f"{where}: {text!r} is not finite")
    return value


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_sweep(path):
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise InputError(f"{path}: cannot read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise InputError(f"{path}: not a text file") from None
    if not lines:
        raise InputError(f"{path}: empty file")

    # Header from wr_vecnames
    names = lines[0].split()
    if len(names) != 3 or any(is_number(name) for name in names):
        raise InputError(f"{path}:1: expected a header of three vector names, found {lines[0].strip()!r}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != 3:
            raise InputError(f"{path}:{number}: {len(fields)} columns, expected 3")
        rows.append([parse_number(field, f"{path}:{number}") for field in fields])
    if not rows:
        raise InputError(f"{path}: no data rows")

    return numpy.array(rows)


def read_fits(path):
    try:
        with open(path, newline="") as stream:
            reader = csv.reader(stream)
            header = next(reader, None)
            if header is None:
                raise InputError(f"{path}: empty file")
            if header != FITS_HEADER:
                raise InputError(f"{path}:1: header differs from {','.join(FITS_HEADER)}")

            rows = []
            for fields in reader:
                where = f"{path}:{reader.line_num}"
                if len(fields) != len(FITS_HEADER):
                    raise InputError(f"{where}: {len(fields)} columns, expected {len(FITS_HEADER)}")
                row = {"where": where}
                for name, text in zip(FITS_HEADER, fields):
                    if name in TEXT_COLUMNS:
                        row[name] = text.strip()
                    else:
                        row[name] = parse_number(text, f"{where} {name}")
                if row["device"] not in DEVICES:
                    raise InputError(f"{where}: unknown device {row['device']!r}")
                if not row["sweep"] or Path(row["sweep"]).name != row["sweep"]:
                    raise InputError(f"{where}: sweep {row['sweep']!r} is not a file name in the corner folder")
                rows.append(row)
    except OSError as error:
        raise InputError(f"{path}: cannot read ({error.strerror})") from None
    except (csv.Error, UnicodeDecodeError) as error:
        raise InputError(f"{path}: not readable as CSV ({error})") from None

    if not rows:
        raise InputError(f"{path}: no bias points")
    return rows


# FIT

def fit_at_bias(sweep, sweep_path, row, window, order):
    where = f"{row['where']} ({sweep_path})"
    vds = row["vds_v"]
    bias = row["vgs_v"]

    # Curve at the wanted Vds
    curve = sweep[numpy.abs(sweep[:, 1] - vds) < VDS_MATCH_V]
    if len(curve) == 0:
        raise InputError(f"{where}: no curve at vds {vds:g} V")
    vgs = curve[:, 0]
    current = curve[:, 2]

    # Window inside the sweep
    lowest = vgs.min() - WINDOW_MARGIN_V
    highest = vgs.max() + WINDOW_MARGIN_V
    if not lowest <= bias <= highest:
        raise InputError(f"{where}: bias vgs {bias:g} V lies outside the sweep, {vgs.min():g} to {vgs.max():g} V")
    if bias - window < lowest or bias + window > highest:
        raise InputError(
            f"{where}: window {bias - window:g} to {bias + window:g} V runs past the sweep,"
            f" {vgs.min():g} to {vgs.max():g} V"
        )

    inside = numpy.abs(vgs - bias) <= window + WINDOW_MARGIN_V
    if inside.sum() < order + 1:
        raise InputError(f"{where}: {inside.sum()} points in the window, order {order} needs {order + 1}")

    coefficients = polynomial.polyfit(vgs[inside] - bias, current[inside], order)
    return coefficients[1], coefficients[2]


def agrees(tool, reference):
    return abs(tool - reference) <= AGREEMENT * max(abs(tool), abs(reference))


def percent_apart(tool, reference):
    scale = max(abs(tool), abs(reference))
    return 0.0 if scale == 0 else 100 * abs(tool - reference) / scale


def check_corner(corner, folder, window, order, failures):
    if not folder.is_dir():
        raise InputError(f"{folder}: corner folder missing")
    fits_path = folder / "fits.csv"
    rows = read_fits(fits_path)

    sweeps = {}
    worst = {device: None for device in DEVICES}
    for row in rows:
        sweep_path = folder / row["sweep"]
        if sweep_path not in sweeps:
            sweeps[sweep_path] = read_sweep(sweep_path)
        gm, gm2 = fit_at_bias(sweeps[sweep_path], sweep_path, row, window, order)

        count, gm_worst, gm2_worst = worst[row["device"]] or (0, 0.0, 0.0)
        worst[row["device"]] = (
            count + 1,
            max(gm_worst, percent_apart(row["gm_s"], gm)),
            max(gm2_worst, percent_apart(row["gm2_a_per_v2"], gm2)),
        )

        label = (
            f"{corner}: {row['where']} {row['device']} w {row['width_um']:g} um l {row['length_um']:g} um,"
            f" {row['sweep']} at vds {row['vds_v']:g} V vgs {row['vgs_v']:g} V"
        )
        if not agrees(row["gm_s"], gm):
            failures.append(
                f"{label}: gm {row['gm_s']:.6e} S from the tool, {gm:.6e} S from numpy,"
                f" {percent_apart(row['gm_s'], gm):.2f} % apart"
            )
        if not agrees(row["gm2_a_per_v2"], gm2):
            failures.append(
                f"{label}: gm2 {row['gm2_a_per_v2']:.6e} A/V2 from the tool, {gm2:.6e} A/V2 from numpy,"
                f" {percent_apart(row['gm2_a_per_v2'], gm2):.2f} % apart"
            )

    # Summary per device
    for device in DEVICES:
        if worst[device] is None:
            failures.append(f"{corner}: {fits_path} has no {device} rows")
            continue
        count, gm_worst, gm2_worst = worst[device]
        print(f"{corner} {device}: {count} bias points, largest difference gm {gm_worst:.3f} %, gm2 {gm2_worst:.3f} %")


# MAIN

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--limits", type=Path, required=True)
    parser.add_argument("--sweeps", type=Path, required=True)
    arguments = parser.parse_args()

    failures = []
    try:
        corners = read_corners(arguments.limits)
        window, order = read_fit_settings(arguments.sweeps / "summary.toml")
        for corner in corners:
            check_corner(corner, arguments.sweeps / corner, window, order, failures)
    except InputError as error:
        print(error, file=sys.stderr)
        print("numpy fit check: ERROR")
        return 2

    if failures:
        for failure in failures:
            print(failure)
        print("numpy fit check: FAIL")
        return 1
    print("numpy fit check: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
