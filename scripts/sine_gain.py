#!/usr/bin/env python3
# ===========================================================================
# sine_gain.py            Transient sine gain by least-squares fit
# ===========================================================================

import argparse

import numpy as np

from wrdata import check_scale, fail, read_wrdata

COLUMNS = ["time", "vin", "vout"]
POINTS_PER_CYCLE = 8
INPUT_RESIDUE = 0.1


# ---------------------------------------------------------------------------
# Sine fit
# ---------------------------------------------------------------------------

def window(time, start):
    # Cut at the window start with an interpolated sample and weight every
    # sample by its trapezoid share, so that dense steps around edges of the
    # uneven transient grid do not dominate the fit.
    keep = time > start
    times = np.concatenate(([start], time[keep]))
    widths = np.diff(times)
    weights = np.zeros(len(times))
    weights[:-1] += widths / 2
    weights[1:] += widths / 2
    return keep, times, weights


def fit(times, weights, values, omega):
    basis = np.column_stack((np.sin(omega * times), np.cos(omega * times), np.ones(len(times))))
    root = np.sqrt(weights)
    (sine, cosine, offset), *_ = np.linalg.lstsq(basis * root[:, None], values * root, rcond=None)
    residue = np.sqrt(np.sum(weights * (values - basis @ [sine, cosine, offset]) ** 2) / np.sum(weights))
    return np.hypot(sine, cosine), np.arctan2(cosine, sine), residue


def main():
    parser = argparse.ArgumentParser(description="Transient sine gain.")
    parser.add_argument("file", help="wrdata file: time, vin, vout")
    parser.add_argument("--freq", type=float, required=True, metavar="HZ", help="sine frequency")
    parser.add_argument("--cycles", type=int, default=2, metavar="N",
                        help="whole cycles fitted at the end of the record (default 2)")
    args = parser.parse_args()
    if args.freq <= 0 or args.cycles < 1:
        fail("--freq must be positive and --cycles at least 1")

    path, _, data = read_wrdata(args.file, "time", COLUMNS, 2)
    time = data[:, 0]
    check_scale(path, time, strict=False)
    start = time[-1] - args.cycles / args.freq
    if start < time[0] - 1e-12 * max(abs(time[-1]), 1.0):
        fail(f"record of {time[-1] - time[0]:g} s holds fewer than {args.cycles} cycles "
             f"of {args.freq:g} Hz")
    start = max(start, time[0])
    keep, times, weights = window(time, start)
    if np.count_nonzero(keep) < POINTS_PER_CYCLE * args.cycles:
        fail(f"only {np.count_nonzero(keep)} samples in the last {args.cycles} cycles, "
             f"at least {POINTS_PER_CYCLE} a cycle are needed")

    # Fit input and output
    omega = 2 * np.pi * args.freq
    results = []
    for column in (1, 2):
        values = np.concatenate(([np.interp(start, time, data[:, column])], data[keep, column]))
        results.append(fit(times, weights, values, omega))
    (a_in, phase_in, residue_in), (a_out, phase_out, _) = results
    if a_in <= 0 or residue_in > INPUT_RESIDUE * a_in:
        fail(f"input is no sine of {args.freq:g} Hz over the last {args.cycles} cycles "
             f"(amplitude {a_in:.4g} V, residue {residue_in:.4g} V rms)")
    if a_out <= 0:
        fail("output carries no component at the sine frequency")

    phase = (np.degrees(phase_out - phase_in) + 180) % 360 - 180
    if phase == -180:
        phase = 180.0
    print(f"gain_db = {20 * np.log10(a_out / a_in):.6g}")
    print(f"phase_deg = {phase:.6g}")


if __name__ == "__main__":
    main()
