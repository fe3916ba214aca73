#!/usr/bin/env python3
# ===========================================================================
# ecg_gain.py             R-wave gain of the channel for an ECG record
# ===========================================================================

import argparse

import numpy as np

from wrdata import check_scale, fail, read_wrdata

COLUMNS = ["time", "vin", "vout"]

SETTLE_S      = 0.200
BASELINE_S    = 0.060
BASELINE_LEN  = 0.040
SEARCH_S      = 0.005
REFRACTORY_S  = 0.200


# ---------------------------------------------------------------------------
# Beats
# ---------------------------------------------------------------------------

def mean_over(time, values, start, stop):
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside],
                              [np.interp(stop, time, values)]))
    return np.sum(np.diff(times) * (samples[1:] + samples[:-1]) / 2) / (stop - start)


def r_peaks(time, vin):
    baseline = np.median(vin)
    threshold = baseline + 0.5 * (np.max(vin) - baseline)
    middle = vin[1:-1]
    candidates = np.nonzero((middle > threshold) & (middle >= vin[:-2]) & (middle > vin[2:]))[0] + 1

    # One peak per beat, the highest within the refractory time
    peaks = []
    for index in candidates:
        if peaks and time[index] - time[peaks[-1]] < REFRACTORY_S:
            if vin[index] > vin[peaks[-1]]:
                peaks[-1] = index
        else:
            peaks.append(index)
    return peaks


def beat_gain(time, vin, vout, settle=None):
    """Median R-wave gain over the beats after settle, and the beat count."""
    settle = time[0] + SETTLE_S if settle is None else settle
    ratios = []
    for index in r_peaks(time, vin):
        instant = time[index]
        start = instant - BASELINE_S
        if instant < settle or start < time[0] or instant + SEARCH_S > time[-1]:
            continue
        amplitude_in = vin[index] - mean_over(time, vin, start, start + BASELINE_LEN)

        # Output extremum near the input peak, either polarity
        near = np.nonzero(np.abs(time - instant) <= SEARCH_S)[0]
        base_out = mean_over(time, vout, start, start + BASELINE_LEN)
        amplitude_out = np.max(np.abs(vout[near] - base_out))
        if amplitude_in > 0:
            ratios.append(amplitude_out / amplitude_in)

    if not ratios:
        fail(f"no usable R wave after {settle:g} s")
    if np.median(ratios) <= 0:
        fail("output shows no R waves")
    return 20 * np.log10(np.median(ratios)), len(ratios)


def main():
    parser = argparse.ArgumentParser(description="R-wave gain for an ECG record.")
    parser.add_argument("file", help="wrdata file: time, vin, vout")
    parser.add_argument("--settle", type=float, metavar="S",
                        help=f"beats from this time on count (default {SETTLE_S:g} s into the record)")
    args = parser.parse_args()

    path, _, data = read_wrdata(args.file, "time", COLUMNS, 3)
    time, vin, vout = data[:, 0], data[:, 1], data[:, 2]
    check_scale(path, time, strict=False)
    if np.max(vin) <= np.median(vin):
        fail(f"{path} input carries no R waves")
    if args.settle is not None and not time[0] <= args.settle < time[-1]:
        fail(f"--settle {args.settle:g} s lies outside {path}, {time[0]:g} to {time[-1]:g} s")
    gain_db, beats = beat_gain(time, vin, vout, settle=args.settle)
    print(f"gain_db = {gain_db:.6g}")
    print(f"beats = {beats}")


if __name__ == "__main__":
    main()
