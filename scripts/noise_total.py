#!/usr/bin/env python3
# ===========================================================================
# noise_total.py          Input-referred integrated noise from .noise data
# ===========================================================================

import argparse
import re

import numpy as np

from wrdata import check_scale, fail, figure_label, read_wrdata

GAIN_COLUMNS    = ["frequency", "gain", "onoise_spectrum"]
INOISE_COLUMNS  = ["frequency", "inoise_spectrum", "onoise_spectrum"]
RESERVED        = ("vn", "other")


# ---------------------------------------------------------------------------
# Integration
# ---------------------------------------------------------------------------

def segment_power(f_start, f_stop, p_start, p_stop):
    # Each interval is taken as a power law (straight in log-log), which is
    # exact for white and 1/f noise however coarse the sweep. Intervals that
    # touch a zero density fall back to the trapezoid.
    if p_start <= 0 or p_stop <= 0:
        return 0.5 * (p_start + p_stop) * (f_stop - f_start)
    ratio = f_stop / f_start
    slope = np.log(p_stop / p_start) / np.log(ratio)
    if abs(slope + 1) < 1e-9:
        return p_start * f_start * np.log(ratio)
    return p_start * f_start * (ratio ** (slope + 1) - 1) / (slope + 1)


def density_at(freq, power, index, target):
    f_start, f_stop = freq[index], freq[index + 1]
    p_start, p_stop = power[index], power[index + 1]
    if p_start <= 0 or p_stop <= 0:
        return p_start + (p_stop - p_start) * (target - f_start) / (f_stop - f_start)
    slope = np.log(p_stop / p_start) / np.log(f_stop / f_start)
    return p_start * (target / f_start) ** slope


def band_power(freq, power, low, high):
    first = int(np.searchsorted(freq, low, side="right")) - 1
    last = int(np.searchsorted(freq, high, side="left")) - 1
    points = [(low, density_at(freq, power, first, low))]
    points += [(freq[k], power[k]) for k in range(first + 1, last + 1)]
    points.append((high, density_at(freq, power, last, high)))
    return sum(segment_power(a[0], b[0], a[1], b[1]) for a, b in zip(points, points[1:]))


# ---------------------------------------------------------------------------
# Contributor groups
# ---------------------------------------------------------------------------

def parse_groups(texts):
    groups = []
    for text in texts:
        name, separator, pattern = text.partition("=")
        if not separator or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
            fail(f"--group {text} is not NAME=REGEX, where NAME holds letters, digits and _ "
                 "and does not start with a digit")
        if name in RESERVED or name in (known for known, _ in groups):
            fail(f"--group name {name} is already in use")
        try:
            groups.append((name, re.compile(pattern)))
        except re.error as error:
            fail(f"--group {name} pattern {pattern!r} is not a regular expression: {error}")
    return groups


def assign(path, names, groups):
    # First match wins
    members = {name: [] for name, _ in groups}
    members["other"] = []
    for column, header in enumerate(names, 3):
        owner = next((name for name, pattern in groups if pattern.search(header)), "other")
        members[owner].append(column)

    # An empty group most often means a device was renamed in the netlist
    for name, pattern in groups:
        if members[name]:
            continue
        if any(pattern.search(header) for header in names):
            fail(f"--group {name} matches only columns that an earlier group already holds")
        fail(f"--group {name} matches no contributor column of {path}: {' '.join(names) or 'none'}")
    return members


def main():
    parser = argparse.ArgumentParser(description="Input-referred integrated noise.")
    parser.add_argument("file", help="wrdata file: frequency, gain, onoise_spectrum, contributors")
    parser.add_argument("--band", type=float, nargs=2, default=[1.0, 1000.0],
                        metavar=("LOW", "HIGH"), help="band in Hz (default 1 1000)")
    parser.add_argument("--group", action="append", default=[], metavar="NAME=REGEX",
                        help="sum the contributors whose names match REGEX into NAME (repeatable)")
    parser.add_argument("--rest", metavar="NAME",
                        help="print the total less every listed contributor as NAME_uvrms")
    parser.add_argument("--drop", metavar="REGEX",
                        help="leave out the contributor columns whose names match REGEX")
    parser.add_argument("--gain-from-inoise", action="store_true",
                        help="second column is inoise_spectrum, gain is onoise over inoise")
    args = parser.parse_args()
    low, high = args.band
    groups = parse_groups(args.group)
    columns = INOISE_COLUMNS if args.gain_from_inoise else GAIN_COLUMNS

    path, names, data = read_wrdata(args.file, "frequency", columns, 2)
    freq = data[:, 0]
    check_scale(path, freq, strict=True)
    if not 0 < low < high:
        fail(f"band {low:g} to {high:g} Hz is not a positive, increasing pair")
    if low < freq[0] * (1 - 1e-9) or high > freq[-1] * (1 + 1e-9):
        fail(f"band {low:g} to {high:g} Hz is not covered by the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    low, high = max(low, freq[0]), min(high, freq[-1])

    # Gain
    if args.gain_from_inoise:
        for column in (1, 2):
            if names[column].lower() != columns[column]:
                fail(f"{path} column {column + 1} is {names[column]}, expected {columns[column]}")
        if np.any(data[:, 1:] < 0):
            fail(f"{path} holds a negative noise density")
        if np.any(data[:, 1] == 0):
            fail(f"{path} inoise_spectrum is zero at {freq[np.argmin(data[:, 1])]:g} Hz")
        gain = data[:, 2] / data[:, 1]
    else:
        if names[1].lower() == "inoise_spectrum":
            fail(f"{path} holds inoise_spectrum in place of the gain (use --gain-from-inoise)")
        if np.any(data[:, 2:] < 0):
            fail(f"{path} holds a negative noise density")
        gain = np.abs(data[:, 1])
    if np.any(gain == 0):
        fail(f"{path} gain is zero at {freq[np.argmin(gain)]:g} Hz")

    # Figures and the columns summed into each
    contributors = names[3:]
    if args.drop:
        try:
            dropped = re.compile(args.drop)
        except re.error as error:
            fail(f"--drop pattern {args.drop!r} is not a regular expression: {error}")
        kept = [column for column, name in enumerate(contributors, 3) if not dropped.search(name)]
        if len(kept) == len(contributors):
            fail(f"--drop {args.drop!r} matches no contributor column of {path}")
        data = np.hstack([data[:, :3], data[:, kept]])
        contributors = [names[column] for column in kept]
    results = [("vn", [2])]
    if groups:
        members = assign(path, contributors, groups)
        results += [(name, members[name]) for name in members if members[name]]
    else:
        labels = [figure_label(name) for name in contributors]
        if len(set(labels)) != len(labels) or not all(labels):
            fail(f"{path} contributor columns need distinct names: {' '.join(contributors)}")
        results += [(label, [column]) for column, label in enumerate(labels, 3)]

    for name, indices in results:
        power = sum((data[:, column] / gain) ** 2 for column in indices)
        print(f"{name}_uvrms = {1e6 * np.sqrt(band_power(freq, power, low, high)):.6g}")

    # unlisted devices, for a block whose extracted devices have no stable names
    if args.rest:
        listed = sum(data[:, column] ** 2 for column in range(3, data.shape[1]))
        power = np.clip(data[:, 2] ** 2 - listed, 0.0, None) / gain ** 2
        print(f"{args.rest}_uvrms = {1e6 * np.sqrt(band_power(freq, power, low, high)):.6g}")


if __name__ == "__main__":
    main()
