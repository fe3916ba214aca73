#!/usr/bin/env python3
# ===========================================================================
# chop_decay.py           High-pass corner from the decay after a step
# ===========================================================================

import argparse

import numpy as np

from wrdata import check_scale, fail, read_wrdata

COLUMNS = ["time", "vout"]

# A decay slower than this many windows is not told apart from a drift
LONGEST_TAU_WINDOWS = 20
SEARCH_POINTS = 400


# ---------------------------------------------------------------------------
# Fit of a exp(-t / tau) + b
# ---------------------------------------------------------------------------

def linear_part(elapsed, values, tau, level=None):
    # With the level known, only the amplitude is fitted
    if level is not None:
        shape = np.exp(-elapsed / tau)
        amplitude = shape @ (values - level) / (shape @ shape)
        residual = values - level - amplitude * shape
        return (amplitude, level), residual @ residual
    basis = np.column_stack([np.exp(-elapsed / tau), np.ones_like(elapsed)])
    coefficients = np.linalg.lstsq(basis, values, rcond=None)[0]
    residual = values - basis @ coefficients
    return coefficients, residual @ residual


def fit_decay(elapsed, values, window, level=None):
    # Coarse search in log tau, then golden section around the best point
    taus = np.logspace(np.log10(window / 1000), np.log10(LONGEST_TAU_WINDOWS * window), SEARCH_POINTS)
    costs = [linear_part(elapsed, values, tau, level)[1] for tau in taus]
    best = int(np.argmin(costs))
    if best in (0, len(taus) - 1):
        fail(f"the decay time sits at the edge of the search, {taus[best]:.3g} s, "
             f"so it is not resolved in a {window:g} s window")
    low, high = np.log(taus[best - 1]), np.log(taus[best + 1])
    ratio = (np.sqrt(5) - 1) / 2
    for _ in range(60):
        a = high - ratio * (high - low)
        b = low + ratio * (high - low)
        if linear_part(elapsed, values, np.exp(a), level)[1] < linear_part(elapsed, values, np.exp(b), level)[1]:
            high = b
        else:
            low = a
    tau = np.exp(0.5 * (low + high))
    (amplitude, level), _ = linear_part(elapsed, values, tau, level)
    return tau, amplitude, level


def period_mean(values, samples):
    kernel = np.ones(samples) / samples
    return np.convolve(values, kernel, mode="valid")


def main():
    parser = argparse.ArgumentParser(description="High-pass corner from the exponential decay of "
                                                 "the output after a small input step.")
    parser.add_argument("file", help="wrdata file on a uniform grid: time, vout")
    parser.add_argument("--step", type=float, required=True, metavar="S", help="step time")
    parser.add_argument("--start", type=float, required=True, metavar="S",
                        help="fit start, after the step")
    parser.add_argument("--stop", type=float, required=True, metavar="S", help="fit stop")
    parser.add_argument("--period", type=float, required=True, metavar="S",
                        help="chopping period, over which the output is averaged first")
    parser.add_argument("--baseline-start", type=float, metavar="S",
                        help="take the settled level as the mean output from S to the step, "
                             "instead of fitting it")
    args = parser.parse_args()

    path, _, data = read_wrdata(args.file, "time", COLUMNS, 100)
    time, vout = data[:, 0], data[:, 1]
    check_scale(path, time, strict=True)
    if not time[0] <= args.step < args.start < args.stop <= time[-1]:
        fail(f"step {args.step:g} s and fit {args.start:g} to {args.stop:g} s must lie in order "
             f"inside {path}, {time[0]:g} to {time[-1]:g} s")
    steps = np.diff(time)
    if np.max(steps) > 1.01 * np.min(steps):
        fail(f"{path} is not on a uniform time grid (linearize it)")
    samples = int(round(args.period / steps[0]))
    if samples < 4:
        fail(f"a chopping period holds {samples} samples, at least 4 are needed")

    # Average over one period, centred, so the ripple drops out
    smooth = period_mean(vout, samples)
    centre = time[:len(smooth)] + 0.5 * (samples - 1) * steps[0]
    inside = (centre >= args.start) & (centre <= args.stop)
    if np.count_nonzero(inside) < 20:
        fail(f"the fit window holds {np.count_nonzero(inside)} points")
    elapsed, values = centre[inside] - args.step, smooth[inside]

    level = None
    if args.baseline_start is not None:
        before = (centre >= args.baseline_start) & (centre <= args.step - 0.5 * args.period)
        if not time[0] <= args.baseline_start < args.step or np.count_nonzero(before) < 4:
            fail(f"the baseline from {args.baseline_start:g} s to the step holds "
                 f"{np.count_nonzero(before)} points, at least 4 are needed")
        level = np.mean(smooth[before])
    tau, amplitude, level = fit_decay(elapsed, values, args.stop - args.start, level)
    if amplitude <= 0:
        fail(f"the output does not decay after the step (amplitude {amplitude:.3g} V)")
    print(f"tau_s = {tau:.6g}")
    print(f"step_amplitude_mv = {1e3 * amplitude:.6g}")
    print(f"settled_level_mv = {1e3 * level:.6g}")
    print(f"f_low_hz = {1 / (2 * np.pi * tau):.6g}")


if __name__ == "__main__":
    main()
