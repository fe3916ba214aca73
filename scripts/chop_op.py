#!/usr/bin/env python3
# ===========================================================================
# chop_op.py              Output level and saturation margins, clocked
# ===========================================================================

import argparse

import numpy as np

from wrdata import check_scale, fail, figure_label, read_wrdata

COLUMNS = ["time", "vout", "ref", "vdd", "p1", "p2"]


# ---------------------------------------------------------------------------
# Phases
# ---------------------------------------------------------------------------

def settled_phases(time, p1, p2, vdd, guard):
    """Masks of the samples in phase 1 and phase 2, away from every edge.

    A sample counts when its phase gate is above half the supply, the other
    is below, and no gate crosses half the supply within guard seconds.
    """
    high1, high2 = p1 > vdd / 2, p2 > vdd / 2
    edges = np.concatenate((time[1:][high1[1:] != high1[:-1]], time[1:][high2[1:] != high2[:-1]]))
    near = np.zeros(len(time), dtype=bool)
    for edge in edges:
        near |= np.abs(time - edge) < guard
    return high1 & ~high2 & ~near, high2 & ~high1 & ~near


def main():
    parser = argparse.ArgumentParser(description="Output level, reference ratio and saturation "
                                                 "margins over a clocked window.")
    parser.add_argument("file", help="wrdata file: time, vout, ref, vdd, p1, p2, then one margin "
                                     "column a device (V)")
    parser.add_argument("--start", type=float, required=True, metavar="S", help="window start")
    parser.add_argument("--stop", type=float, required=True, metavar="S", help="window stop")
    parser.add_argument("--guard", type=float, default=2e-6, metavar="S",
                        help="time left out on either side of every phase edge (default 2 us)")
    args = parser.parse_args()

    path, names, data = read_wrdata(args.file, "time", COLUMNS + ["margin"], 100)
    time = data[:, 0]
    check_scale(path, time, strict=True)
    if not time[0] <= args.start < args.stop <= time[-1]:
        fail(f"window {args.start:g} to {args.stop:g} s lies outside {path}, "
             f"{time[0]:g} to {time[-1]:g} s")
    labels = [figure_label(name) for name in names[len(COLUMNS):]]
    if len(set(labels)) != len(labels) or not all(labels):
        fail(f"{path} margin columns need distinct names: {' '.join(names[len(COLUMNS):])}")

    inside = (time >= args.start) & (time <= args.stop)
    time, vout, ref, vdd, p1, p2 = (data[inside, k] for k in range(len(COLUMNS)))
    margins = data[inside, len(COLUMNS):]
    steps = np.diff(time)
    if np.max(steps) > 1.01 * np.min(steps):
        fail(f"{path} is not on a uniform time grid (linearize it)")

    phase1, phase2 = settled_phases(time, p1, p2, vdd, args.guard)
    for name, mask in (("phase 1", phase1), ("phase 2", phase2)):
        if np.count_nonzero(mask) < 10:
            fail(f"the window holds {np.count_nonzero(mask)} settled samples of {name}")

    print(f"out_offset_mv = {1e3 * np.mean(vout):.6g}")
    print(f"ref_ratio = {np.mean(ref / vdd):.6g}")
    least = []
    for label, column in zip(labels, margins.T):
        worst = min(np.min(column[phase1]), np.min(column[phase2]))
        least.append(worst)
        print(f"{label}_mv = {1e3 * worst:.6g}")
    print(f"sat_margin_mv = {1e3 * min(least):.6g}")


if __name__ == "__main__":
    main()
