#!/usr/bin/env python3
# ===========================================================================
# compensation_psrr.py    Supply rejection from two AC sweeps
# ===========================================================================

import argparse

import numpy as np

from wrdata import check_complex, check_scale, fail, read_wrdata

COLUMNS = ["frequency", "re signal", "im signal", "re supply", "im supply"]


# ---------------------------------------------------------------------------
# Rejection
# ---------------------------------------------------------------------------

def frequency_label(freq):
    if freq >= 1000 and freq % 1000 == 0:
        return f"{freq / 1000:g}khz"
    return f"{freq:g}hz".replace(".", "p")


def psrr_db(freq, signal, supply, at):
    # Ratio of the signal gain to the gain from the supply, both magnitudes
    # interpolated straight in log-log between the two nearest points
    if not freq[0] <= at <= freq[-1]:
        fail(f"{at:g} Hz lies outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    if np.any(np.abs(supply) == 0):
        fail(f"supply gain is zero at {freq[np.argmin(np.abs(supply))]:g} Hz")
    if np.any(np.abs(signal) == 0):
        fail(f"signal gain is zero at {freq[np.argmin(np.abs(signal))]:g} Hz")
    ratio_db = 20 * np.log10(np.abs(signal) / np.abs(supply))
    return float(np.interp(np.log10(at), np.log10(freq), ratio_db))


def main():
    parser = argparse.ArgumentParser(description="Supply rejection from a signal and a supply sweep.")
    parser.add_argument("file", help="wrdata file: frequency, signal and supply transfers (complex)")
    parser.add_argument("--at", type=float, action="append", metavar="HZ",
                        help="frequency of a figure (repeatable, default 50 and 1000)")
    args = parser.parse_args()
    points = args.at or [50.0, 1000.0]

    path, names, data = read_wrdata(args.file, "frequency", COLUMNS, 3)
    check_complex(path, names, 1)
    check_complex(path, names, 3)
    freq = data[:, 0]
    check_scale(path, freq, strict=True)
    if freq[0] <= 0:
        fail(f"{path} frequency must be positive")
    signal = data[:, 1] + 1j * data[:, 2]
    supply = data[:, 3] + 1j * data[:, 4]

    labels = [frequency_label(point) for point in points]
    if len(set(labels)) != len(labels):
        fail(f"--at values repeat a figure name: {' '.join(labels)}")
    for point, label in zip(points, labels):
        print(f"psrr_{label}_db = {psrr_db(freq, signal, supply, point):.6g}")


if __name__ == "__main__":
    main()
