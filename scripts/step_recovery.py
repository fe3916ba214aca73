#!/usr/bin/env python3
# ===========================================================================
# step_recovery.py        Dead time and headroom after an input step
# ===========================================================================

import argparse
from pathlib import Path

import numpy as np

from wrdata import check_scale, fail, figure_label, read_wrdata

COLUMNS = ["time", "vout", "margin"]
OUTPUT_LIMIT = 0.1     # V, the 100 mV of the row output_level


# ---------------------------------------------------------------------------
# Recovery
# ---------------------------------------------------------------------------

def recovery_fraction(dead, alive, limit):
    # Position between two samples where a value falling from dead to alive
    # reaches its limit
    if dead <= limit:
        return 0.0
    return (dead - limit) / (dead - alive)


def recovery(name, step):
    path, _, data = read_wrdata(name, "time", COLUMNS, 2)
    time, vout, margin = data[:, 0], data[:, 1], data[:, 2]
    check_scale(path, time, strict=False)
    if not time[0] <= step < time[-1]:
        fail(f"step at {step:g} s lies outside {path}, {time[0]:g} to {time[-1]:g} s")
    after = np.nonzero(time >= step)[0]

    dead = (np.abs(vout) > OUTPUT_LIMIT) | (margin < 0)
    if dead[-1]:
        fail(f"channel is still dead at the end of {path} ({time[-1]:g} s), "
             "so the dead time is unknown")
    dead_after = after[dead[after]]
    if len(dead_after):
        last = dead_after[-1]
        fraction = max(recovery_fraction(abs(vout[last]), abs(vout[last + 1]), OUTPUT_LIMIT),
                       recovery_fraction(-margin[last], -margin[last + 1], 0.0))
        dead_time = time[last] + fraction * (time[last + 1] - time[last]) - step
    else:
        dead_time = 0.0
    return dead_time, 1e3 * np.min(margin[after])


def main():
    parser = argparse.ArgumentParser(description="Dead time and headroom after an input step.")
    parser.add_argument("files", nargs="+", metavar="FILE", help="wrdata file: time, vout, margin")
    parser.add_argument("--step", type=float, required=True, metavar="S", help="step time in s")
    args = parser.parse_args()

    # Figure names from the file names
    stems = [figure_label(Path(name).stem) for name in args.files]
    for name, stem in zip(args.files, stems):
        if not stem or stem[0].isdigit():
            fail(f"file name {name} must start with a letter to name its figures")
    if len(set(stems)) != len(stems):
        fail(f"files {' '.join(args.files)} give the same figure name twice")

    results = [recovery(name, args.step) for name in args.files]
    for stem, (dead_time, least_margin) in zip(stems, results):
        print(f"{stem}_dead_time_s = {dead_time:.6g}")
        print(f"{stem}_least_margin_mv = {least_margin:.6g}")
    print(f"dead_time_s = {max(dead_time for dead_time, _ in results):.6g}")
    print(f"least_margin_mv = {min(least_margin for _, least_margin in results):.6g}")


if __name__ == "__main__":
    main()
