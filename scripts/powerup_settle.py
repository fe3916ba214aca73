#!/usr/bin/env python3
# ===========================================================================
# powerup_settle.py       Settling time after the supply ramps from zero
# ===========================================================================

import argparse

import numpy as np

from wrdata import check_scale, fail, read_wrdata

COLUMNS = ["time", "vdd", "out", "ref", "gp", "gn", "margin"]
OUTPUT_LIMIT = 0.2
START_LIMIT = 1e-3
START_SHARE = 0.05
SUPPLY_SHARE = 0.99


# ---------------------------------------------------------------------------
# Start from zero
# ---------------------------------------------------------------------------

def start_level(path, supply, nodes):
    # ngspice writes no sample at zero under uic, so the first sample must
    # still lie on the supply edge with no node above the supply. A record
    # from a converged operating point, or one that a .nodeset seeded, has
    # nodes up at once.
    final = supply[-1]
    if final <= 0:
        fail(f"supply in {path} never rises")
    if supply[0] > START_SHARE * final:
        fail(f"record in {path} starts with the supply at {supply[0]:g} V, not from zero")
    level = float(np.max(np.abs(nodes[0])))
    if level > supply[0] + START_LIMIT:
        fail(f"record in {path} starts with a node at {level:g} V and the supply "
             f"at {supply[0]:g} V, not from zero")
    return level


# ---------------------------------------------------------------------------
# Settling
# ---------------------------------------------------------------------------

def crossing(time, value, index, limit):
    # Time between samples index and index + 1 where value falls to limit
    if value[index] <= limit:
        return time[index]
    fraction = (value[index] - limit) / (value[index] - value[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def settle(path, time, supply, out, ref, margin):
    risen = np.nonzero(supply >= SUPPLY_SHARE * supply[-1])[0]
    rise_time = time[risen[0]]

    error = np.abs(out - ref)
    dead = (error > OUTPUT_LIMIT) | (margin < 0)
    if dead[-1]:
        fail(f"channel is still dead at the end of {path} ({time[-1]:g} s), "
             "so the power-up time is unknown")
    last = np.nonzero(dead)[0]
    if not len(last):
        fail(f"channel in {path} is alive at its first sample, so the supply did not start at zero")
    last = last[-1]
    settled = max(crossing(time, error, last, OUTPUT_LIMIT), crossing(time, -margin, last, 0.0))
    return rise_time, settled


def main():
    parser = argparse.ArgumentParser(description="Power-up settling time of the channel.")
    parser.add_argument("file", help="wrdata file: time, vdd, out, ref, gp, gn, margin")
    args = parser.parse_args()

    path, _, data = read_wrdata(args.file, "time", COLUMNS, 3)
    time = data[:, 0]
    check_scale(path, time, strict=False)
    supply, out, ref, margin = data[:, 1], data[:, 2], data[:, 3], data[:, 6]

    level = start_level(path, supply, data[:, 2:6])
    rise_time, settled = settle(path, time, supply, out, ref, margin)

    print(f"start_supply_mv = {1e3 * supply[0]:.6g}")
    print(f"start_node_mv = {1e3 * level:.6g}")
    print(f"supply_rise_s = {rise_time:.6g}")
    print(f"power_up_time_s = {settled:.6g}")
    print(f"final_offset_mv = {1e3 * (out[-1] - ref[-1]):.6g}")
    print(f"final_margin_mv = {1e3 * margin[-1]:.6g}")


if __name__ == "__main__":
    main()
