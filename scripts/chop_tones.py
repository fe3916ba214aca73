#!/usr/bin/env python3
# ===========================================================================
# chop_tones.py           Tone gains, bandwidth and ripple of a clocked run
# ===========================================================================

import argparse

import numpy as np

from wrdata import check_scale, fail, read_wrdata

COLUMNS = ["time", "vin", "vout", "idd", "vdd"]


# ---------------------------------------------------------------------------
# Tones
# ---------------------------------------------------------------------------

def tone_fit(time, values, tones):
    """Least-squares amplitudes of the tones over a straight-line baseline.

    Returns the complex amplitude of each tone (cosine minus j sine), the
    baseline's mean over the window and the residual.
    """
    centre = time - time.mean()
    columns = [np.ones_like(time), centre]
    for tone in tones:
        columns += [np.cos(2 * np.pi * tone * time), np.sin(2 * np.pi * tone * time)]
    basis = np.column_stack(columns)
    coefficients, _, rank, _ = np.linalg.lstsq(basis, values, rcond=None)
    if rank < basis.shape[1]:
        fail("tones and baseline are not independent over the window")
    amplitudes = coefficients[2::2] - 1j * coefficients[3::2]
    return amplitudes, coefficients[0], values - basis @ coefficients


def upper_corner(tones, relative_db):
    """First -3 dB crossing of the gain relative to the reference tone, log in frequency."""
    below = np.nonzero(relative_db <= -3.0)[0]
    if not len(below):
        fail(f"gain stays within 3 dB up to the highest tone, {tones[-1]:g} Hz, "
             f"({relative_db[-1]:.3g} dB there), so the upper corner is not bracketed")
    k = below[0]
    if k == 0:
        fail(f"gain is already {relative_db[0]:.3g} dB down at the lowest tone, {tones[0]:g} Hz")
    fraction = (-3.0 - relative_db[k - 1]) / (relative_db[k] - relative_db[k - 1])
    return 10 ** (np.log10(tones[k - 1]) + fraction * (np.log10(tones[k]) - np.log10(tones[k - 1])))


def main():
    parser = argparse.ArgumentParser(description="Tone gains, bandwidth, offset, ripple and power "
                                                 "from a clocked transient on a uniform grid.")
    parser.add_argument("file", help="wrdata file: time, vin, vout, idd, vdd")
    parser.add_argument("--start", type=float, required=True, metavar="S", help="window start")
    parser.add_argument("--stop", type=float, required=True, metavar="S", help="window stop")
    parser.add_argument("--reference", type=float, required=True, metavar="HZ",
                        help="tone of the midband gain")
    parser.add_argument("--tones", type=float, nargs="+", required=True, metavar="HZ",
                        help="tones above the reference, rising, for the upper corner")
    args = parser.parse_args()

    path, _, data = read_wrdata(args.file, "time", COLUMNS, 100)
    time = data[:, 0]
    check_scale(path, time, strict=True)
    if not time[0] <= args.start < args.stop <= time[-1]:
        fail(f"window {args.start:g} to {args.stop:g} s lies outside {path}, "
             f"{time[0]:g} to {time[-1]:g} s")
    tones = np.array(args.tones)
    if np.any(np.diff(tones) <= 0) or tones[0] <= args.reference:
        fail("--tones must rise and lie above --reference")
    span = args.stop - args.start
    if args.reference * span < 2 - 1e-6:
        fail(f"the window holds {args.reference * span:.3g} periods of {args.reference:g} Hz, "
             "at least 2 are needed")

    inside = (time >= args.start) & (time <= args.stop)
    time, vin, vout, idd, vdd = (data[inside, k] for k in range(5))
    steps = np.diff(time)
    if np.max(steps) > 1.01 * np.min(steps):
        fail(f"{path} is not on a uniform time grid (linearize it)")
    every = np.concatenate(([args.reference], tones))
    if np.max(every) >= 0.5 / steps[0]:
        fail(f"tone {np.max(every):g} Hz is above half the sample rate")

    amplitude_in, _, _ = tone_fit(time, vin, every)
    amplitude_out, level, residual = tone_fit(time, vout, every)
    if np.any(np.abs(amplitude_in) == 0):
        fail("a tone is missing from the input")
    transfer = amplitude_out / amplitude_in
    if np.real(transfer[0]) <= 0:
        fail(f"the output is inverted at {args.reference:g} Hz (phase "
             f"{np.degrees(np.angle(transfer[0])):.1f} deg)")

    gain_db = 20 * np.log10(np.abs(transfer))
    relative_db = gain_db[1:] - gain_db[0]
    f_high = upper_corner(tones, relative_db)
    print(f"gain_db = {gain_db[0]:.6g}")
    for tone, value in zip(tones, relative_db):
        print(f"tone_{tone:g}hz_rel_db = {value:.6g}")
    print(f"f_high_hz = {f_high:.6g}")
    print(f"out_offset_mv = {1e3 * level:.6g}")
    print(f"ripple_mvpp = {1e3 * (np.max(residual) - np.min(residual)):.6g}")
    print(f"power_uw = {1e6 * np.mean(idd * vdd):.6g}")


if __name__ == "__main__":
    main()
