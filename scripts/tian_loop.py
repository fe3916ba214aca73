#!/usr/bin/env python3
# ===========================================================================
# tian_loop.py            Loop gain and margins from a Tian probe
# ===========================================================================

import argparse

import numpy as np

from wrdata import check_complex, check_scale, fail, read_wrdata

COLUMNS = ["frequency", "re v1", "im v1", "re i1", "im i1",
           "re v2", "im v2", "re i2", "im i2"]


# ---------------------------------------------------------------------------
# Loop gain
# ---------------------------------------------------------------------------

def loop_gain(v1, i1, v2, i2):
    # Probe: Vprobe from x (+) to the far side of the cut, Iprobe from ground
    # into x, v = v(x) and i = i(Vprobe) in the SPICE sense (into the + node).
    # Writing the cut loop as a two-port, the two runs give v1, i1, v2 and i2
    # in its four admittances, and eliminating them leaves T as the return
    # ratio (M. Tian, V. Visvanathan, J. Hantgan and K. Kundert, "Striving for
    # small-signal stability", IEEE Circuits and Devices Magazine, 2001). T is
    # positive at DC for negative feedback, so pm = 180 + phase(T). The probe
    # node may sit on either side of the cut.
    with np.errstate(divide="ignore", invalid="ignore"):
        return -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))


def interpolate(values, index, fraction):
    return values[index] + fraction * (values[index + 1] - values[index])


def main():
    parser = argparse.ArgumentParser(description="Loop gain and margins from a Tian probe.")
    parser.add_argument("files", nargs="+",
                        help="wrdata files: frequency, v1, i1, v2, i2 (complex), one a loop state "
                             "(for example one a frozen chopper phase); each prints its own figures")
    args = parser.parse_args()
    for name in args.files:
        margins(name)


def margins(name):
    path, names, data = read_wrdata(name, "frequency", COLUMNS, 3)
    for first in (1, 3, 5, 7):
        check_complex(path, names, first)
    freq = data[:, 0]
    check_scale(path, freq, strict=True)
    if freq[0] <= 0:
        fail(f"{path} frequency must be positive")
    v1, i1, v2, i2 = (data[:, k] + 1j * data[:, k + 1] for k in (1, 3, 5, 7))
    loop = loop_gain(v1, i1, v2, i2)
    singular = np.nonzero(~np.isfinite(loop))[0]
    if len(singular):
        fail(f"probe data give no finite loop gain at {freq[singular[0]]:g} Hz")

    log_freq = np.log10(freq)
    gain_db = 20 * np.log10(np.maximum(np.abs(loop), 1e-300))
    phase = np.degrees(np.unwrap(np.angle(loop)))

    # A loop that starts in the left half plane has positive feedback at the
    # lowest frequency. Put it on the -180 branch so that its margin comes out
    # negative rather than 180 degrees too high.
    if phase[0] > 90:
        phase -= 360

    # Unity crossings, worst margin wins
    above = gain_db >= 0
    crossings = np.nonzero(above[:-1] != above[1:])[0]
    if not len(crossings):
        fail(f"no unity-gain crossover: |T| runs from {gain_db[0]:.4g} to {gain_db[-1]:.4g} dB "
             f"over {freq[0]:g} to {freq[-1]:g} Hz")
    fractions = gain_db[crossings] / (gain_db[crossings] - gain_db[crossings + 1])
    margins = 180 + interpolate(phase, crossings, fractions)
    worst = int(np.argmin(margins))
    f_cross = 10 ** interpolate(log_freq, crossings[worst], fractions[worst])

    # Phase crossings of -180 (mod 360) above the crossover
    turns = np.floor((phase + 180) / 360)
    steps = np.nonzero(turns[:-1] != turns[1:])[0]
    gain_margins = []
    for index in steps:
        target = 360 * max(turns[index], turns[index + 1]) - 180
        fraction = (target - phase[index]) / (phase[index + 1] - phase[index])
        if 10 ** interpolate(log_freq, index, fraction) > f_cross:
            gain_margins.append(-interpolate(gain_db, index, fraction))

    print(f"dc_loop_db = {gain_db[0]:.6g}")
    print(f"f_cross_hz = {f_cross:.6g}")
    print(f"pm_deg = {margins[worst]:.6g}")
    if gain_margins:
        print(f"gm_db = {min(gain_margins):.6g}")


if __name__ == "__main__":
    main()
