#!/usr/bin/env python3
# ===========================================================================
# chop_clock.py           Phase gaps, chopping rate and settle time
# ===========================================================================

import argparse

import numpy as np

from wrdata import check_scale, fail, read_wrdata

COLUMNS = ["time", "supply", "clk", "rst_n", "chop", "settle", "p1", "p1b", "p2", "p2b"]
MINIMUM_EDGES = 4


# ---------------------------------------------------------------------------
# Crossings at half the supply
# ---------------------------------------------------------------------------

def crossings(time, value, level):
    # Times where value crosses level, each with +1 rising or -1 falling
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    times = time[index] + fraction * (time[index + 1] - time[index])
    return times, np.where(above[index + 1], 1, -1)


def rising(time, value, level):
    times, senses = crossings(time, value, level)
    return times[senses > 0]


def falling(time, value, level):
    times, senses = crossings(time, value, level)
    return times[senses < 0]


# ---------------------------------------------------------------------------
# Switch states
# ---------------------------------------------------------------------------

def switch_events(time, gate, gate_b, level, start):
    # A transmission gate conducts while its nmos gate is above half the
    # supply or its pmos gate below it. The crossings of both lines are
    # merged and the switch state is followed from one to the next.
    events = []
    for line, (value, on_sense) in enumerate(((gate, 1), (gate_b, -1))):
        times, senses = crossings(time, value, level)
        events += [(when, line, sense == on_sense) for when, sense in zip(times, senses) if when > start]
    events.sort()

    index = int(np.searchsorted(time, start))
    state = [bool(gate[index] > level), bool(gate_b[index] < level)]
    initial = on = any(state)
    changes = []
    for when, line, line_on in events:
        state[line] = line_on
        if any(state) != on:
            on = any(state)
            changes.append((when, on))
    return initial, changes


def gaps(phase1, phase2):
    # Gap from one switch opening to the other closing, negative for the time
    # both conduct
    (on1, changes1), (on2, changes2) = phase1, phase2
    events = sorted([(when, 0, on) for when, on in changes1] + [(when, 1, on) for when, on in changes2])
    on = [on1, on2]
    if on1 and on2:
        fail("both phases conduct when the record starts")
    last_off = [None, None]
    overlap_from = None
    result = []
    for when, phase, now_on in events:
        other = 1 - phase
        if now_on:
            if on[other]:
                overlap_from = when
            elif last_off[other] is not None:
                result.append(when - last_off[other])
        else:
            last_off[phase] = when
            if overlap_from is not None:
                result.append(overlap_from - when)
                overlap_from = None
        on[phase] = now_on
    return np.array(result)


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def measure(path, data):
    time = data[:, 0]
    supply = data[:, 1]
    clk, rst_n, chop, settle, p1, p1b, p2, p2b = data[:, 2:10].T
    level = 0.5 * float(np.median(supply))

    release = rising(time, rst_n, level)
    if len(release) != 1:
        fail(f"rst_n in {path} rises {len(release)} times, once is expected")
    release = release[0]

    chop_edges = rising(time, chop, level)
    chop_edges = chop_edges[chop_edges > release]
    if len(chop_edges) < MINIMUM_EDGES:
        fail(f"chop in {path} rises {len(chop_edges)} times after reset")
    chop_hz = (len(chop_edges) - 1) / (chop_edges[-1] - chop_edges[0])

    settle_fall = falling(time, settle, level)
    settle_fall = settle_fall[settle_fall > release]
    if len(settle_fall) != 1:
        fail(f"settle in {path} falls {len(settle_fall)} times after reset, once is expected")
    if np.any(rising(time, settle, level) > release):
        fail(f"settle in {path} rises again after reset")
    clock_edges = rising(time, clk, level)
    settle_edges = int(np.count_nonzero((clock_edges > release) & (clock_edges < settle_fall[0])))

    phase1 = switch_events(time, p1, p1b, level, release)
    phase2 = switch_events(time, p2, p2b, level, release)
    gap = gaps(phase1, phase2)
    changes = len(phase1[1]) + len(phase2[1])
    chop_changes = int(np.count_nonzero(crossings(time, chop, level)[0] > release))
    if changes != 2 * chop_changes or len(gap) != chop_changes:
        fail(f"the phases in {path} change {changes} times for {chop_changes} edges of chop")

    return {
        "gap_min_ns": 1e9 * float(np.min(gap)),
        "gap_max_ns": 1e9 * float(np.max(gap)),
        "chop_hz": chop_hz,
        "settle_ms": 1e3 * (settle_fall[0] - release),
        "settle_edges": settle_edges,
        "phase_gaps": len(gap),
    }


def main():
    parser = argparse.ArgumentParser(description="Non-overlap gaps, chopping rate and settle time.")
    parser.add_argument("file", help="wrdata file: time, supply, clk, rst_n, chop, settle, p1, p1b, p2, p2b")
    args = parser.parse_args()

    path, _, data = read_wrdata(args.file, "time", COLUMNS, 100)
    check_scale(path, data[:, 0], strict=False)
    for name, value in measure(path, data).items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
