#!/usr/bin/env python3
# ===========================================================================
# ac_response.py          Closed-loop gain and corners from an AC sweep
# ===========================================================================

import argparse

import numpy as np

from wrdata import check_complex, check_scale, fail, read_wrdata

DROP_DB = 3.01


# ---------------------------------------------------------------------------
# Response
# ---------------------------------------------------------------------------

def level_crossing(log_freq, gain_db, below, above, level):
    fraction = (gain_db[below] - level) / (gain_db[below] - gain_db[above])
    return 10 ** (log_freq[below] + fraction * (log_freq[above] - log_freq[below]))


def band_figures(freq, transfer, at):
    """Gain at one frequency, the peak and the -3 dB corners either side."""
    if freq[0] <= 0:
        fail("frequency must be positive")
    log_freq = np.log10(freq)
    gain_db = 20 * np.log10(np.maximum(np.abs(transfer), 1e-300))

    # Gain at the reference point
    if not freq[0] <= at <= freq[-1]:
        fail(f"--at {at:g} Hz lies outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    gain = np.interp(np.log10(at), log_freq, gain_db)

    # Corners below and above the peak
    peak = int(np.argmax(gain_db))
    level = gain_db[peak] - DROP_DB
    lower = np.nonzero(gain_db[:peak] < level)[0]
    upper = np.nonzero(gain_db[peak:] < level)[0] + peak
    if not len(lower):
        fail(f"no -3 dB crossing below the peak at {freq[peak]:g} Hz inside the sweep")
    if not len(upper):
        fail(f"no -3 dB crossing above the peak at {freq[peak]:g} Hz inside the sweep")
    return {"gain_db": gain,
            "peak_db": gain_db[peak],
            "f_low_hz": level_crossing(log_freq, gain_db, lower[-1], lower[-1] + 1, level),
            "f_high_hz": level_crossing(log_freq, gain_db, upper[0], upper[0] - 1, level)}


def main():
    parser = argparse.ArgumentParser(description="Closed-loop gain and -3 dB corners.")
    parser.add_argument("file", help="wrdata file: frequency, re and im of the transfer")
    parser.add_argument("--at", type=float, default=100.0, metavar="HZ",
                        help="frequency of the gain figure (default 100)")
    args = parser.parse_args()

    path, names, data = read_wrdata(args.file, "frequency", ["frequency", "re", "im"], 3)
    check_complex(path, names, 1)
    freq = data[:, 0]
    check_scale(path, freq, strict=True)
    if freq[0] <= 0:
        fail(f"{path} frequency must be positive")
    figures = band_figures(freq, data[:, 1] + 1j * data[:, 2], args.at)
    for name in ("gain_db", "peak_db", "f_low_hz", "f_high_hz"):
        print(f"{name} = {figures[name]:.6g}")


if __name__ == "__main__":
    main()
