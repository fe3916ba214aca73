#!/usr/bin/env python3
# ===========================================================================
# rejection.py            Supply and common-mode rejection from AC runs
# ===========================================================================

import argparse
import re

import numpy as np

from wrdata import check_complex, check_scale, fail, read_wrdata

RUNS = ("dm", "cm", "ps")


# ---------------------------------------------------------------------------
# Transfers
# ---------------------------------------------------------------------------

def run_name(header):
    # ngspice prefixes a vector of another plot with the plot's name (ac4.dm)
    return header.rpartition(".")[2].lower()


def gain_at(path, freq, values, target, name):
    magnitude = np.abs(values)
    if np.any(magnitude == 0):
        fail(f"{path} {name} is zero at {freq[np.argmin(magnitude)]:g} Hz, so its source was never applied")
    gain_db = 20 * np.log10(magnitude)
    return np.interp(np.log10(target), np.log10(freq), gain_db)


def main():
    parser = argparse.ArgumentParser(description="Supply and common-mode rejection.")
    parser.add_argument("file", help="wrdata file: frequency, then dm, cm and ps (complex) "
                                     "for each electrode placement")
    parser.add_argument("--freq", type=float, action="append", metavar="HZ",
                        help="frequency of a set of figures (repeatable, default 50)")
    parser.add_argument("--placements", nargs="+", metavar="NAME",
                        help="names of the placements, in file order, to print each one's figures")
    parser.add_argument("--matched", metavar="NAME",
                        help="placement with equal electrodes, printed but left out of the worst")
    args = parser.parse_args()

    points = args.freq or [50.0]
    tags = [f"{point:g}".replace(".", "p") for point in points]
    if len(set(tags)) != len(tags):
        fail(f"--freq values repeat a figure name: {' '.join(tags)}")

    path, names, data = read_wrdata(args.file, "frequency", ["frequency", "re", "im"], 2)
    freq = data[:, 0]
    check_scale(path, freq, strict=True)
    if freq[0] <= 0:
        fail(f"{path} frequency must be positive")
    for point in points:
        if not freq[0] <= point <= freq[-1]:
            fail(f"--freq {point:g} Hz lies outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")

    # Three complex vectors a placement
    vectors = data.shape[1] - 1
    if vectors % (2 * len(RUNS)):
        fail(f"{path} has {vectors} data columns, not a whole number of dm, cm, ps sets (six columns each)")
    count = vectors // (2 * len(RUNS))
    if args.placements and len(args.placements) != count:
        fail(f"--placements names {len(args.placements)}, {path} holds {count}")
    for label in args.placements or []:
        if not re.fullmatch(r"[A-Za-z][A-Za-z0-9]*", label):
            fail(f"--placements name {label} must hold only letters and digits")
    if args.matched and args.matched not in (args.placements or []):
        fail(f"--matched {args.matched} is not one of the --placements names")
    if args.matched and count == 1:
        fail("--matched leaves no placement for the worst figures")

    transfers = []
    for placement in range(count):
        found = {}
        for offset, expected in enumerate(RUNS):
            first = 1 + 2 * (len(RUNS) * placement + offset)
            check_complex(path, names, first)
            if run_name(names[first]) != expected:
                fail(f"{path} column {first + 1} is {names[first]}, expected {expected} of placement "
                     f"{placement + 1}")
            found[expected] = (data[:, first] + 1j * data[:, first + 1], names[first])
        transfers.append(found)

    # Worst placement, at each frequency
    labels = args.placements or [str(placement + 1) for placement in range(count)]
    for point, tag in zip(points, tags):
        results = []
        for found in transfers:
            gains = {name: gain_at(path, freq, values, point, header)
                     for name, (values, header) in found.items()}
            results.append((gains["dm"], gains["dm"] - gains["cm"], gains["dm"] - gains["ps"]))
        judged = [result for label, result in zip(labels, results) if label != args.matched]
        gain, cmrr, psrr = (min(column) for column in zip(*judged))
        print(f"gain_{tag}hz_db = {gain:.6g}")
        print(f"cmrr_{tag}hz_db = {cmrr:.6g}")
        print(f"psrr_{tag}hz_db = {psrr:.6g}")
        for label, (_, cmrr, psrr) in zip(args.placements or [], results):
            print(f"cmrr_{label}_{tag}hz_db = {cmrr:.6g}")
            print(f"psrr_{label}_{tag}hz_db = {psrr:.6g}")


if __name__ == "__main__":
    main()
