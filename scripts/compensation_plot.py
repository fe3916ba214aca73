#!/usr/bin/env python3
# ===========================================================================
# compensation_plot.py    Plots of the compensation sweeps
# ===========================================================================

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from compensation_record import SWEEPS, point_figures, read_run

SOURCE = "schematic OTA, tt, make compensation"
LOADS = [("2p", "2 pF"), ("5p", "5 pF"), ("10p", "10 pF")]


def stop(message):
    print(f"compensation_plot.py: {message}", file=sys.stderr)
    sys.exit(1)


def series(figures, names, swept, figure):
    points = [point_figures(figures, name) for name in names]
    pairs = sorted((point[swept], point[figure]) for point in points if swept in point and figure in point)
    if len(pairs) != len(names):
        stop(f"{figure} against {swept} lacks {len(names) - len(pairs)} of {len(names)} points")
    return [x for x, _ in pairs], [y for _, y in pairs]


def margin_and_bandwidth(figures, sweep, label, output, miller=False):
    _, swept, _, names = sweep
    chosen = point_figures(figures, "chosen")
    figure, (left, right) = plt.subplots(1, 2, figsize=(7.5, 3.0), dpi=100)
    for load, text in LOADS:
        left.plot(*series(figures, names, swept, f"pm_{load}_deg"), "o-", label=text)
    right.plot(*series(figures, names, swept, "f_high_hz"), "o-", label="stride_ota")
    if miller:
        for name, text, marker in (("miller", "Miller", "s"), ("miller_rz", "Miller, large Rz", "^")):
            point = point_figures(figures, name)
            if swept in point and "f_high_hz" in point and "pm_10p_deg" in point:
                left.plot(point[swept], point["pm_10p_deg"], marker, color="black",
                          label=f"{text}, 10 pF")
                right.plot(point[swept], point["f_high_hz"], marker, color="black", label=text)
        right.legend(fontsize=7)
    left.axhline(45, color="grey", linestyle=":", linewidth=1)
    left.set_xlabel(label)
    left.set_ylabel("phase margin (deg)")
    left.legend(fontsize=7)
    right.axhline(1000, color="grey", linestyle=":", linewidth=1)
    right.set_xlabel(label)
    right.set_ylabel("channel bandwidth into 5 pF (Hz)")
    for axis in (left, right):
        axis.axvline(chosen[swept], color="grey", linewidth=0.8)
        axis.grid(alpha=0.3)
    figure.suptitle(SOURCE, fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def reference(figures, sweep, output):
    _, swept, _, names = sweep
    figure, (left, right) = plt.subplots(1, 2, figsize=(7.5, 3.0), dpi=100)
    left.plot(*series(figures, names, swept, "tail_mv"), "o-", label="least tail margin")
    left.plot(*series(figures, names, swept, "sat_margin_mv"), "s-", label="least saturation margin")
    left.plot(*series(figures, names, swept, "out_offset_mv"), "^-", label="out less ref")
    left.set_xlabel("reference over supply")
    left.set_ylabel("mV")
    left.legend(fontsize=7)
    right.plot(*series(figures, names, swept, "psrr_50hz_db"), "o-", label="50 Hz")
    right.plot(*series(figures, names, swept, "psrr_1khz_db"), "s-", label="1 kHz")
    right.set_xlabel("reference over supply")
    right.set_ylabel("supply rejection (dB)")
    right.legend(fontsize=7)
    for axis in (left, right):
        axis.axvline(point_figures(figures, "chosen")[swept], color="grey", linewidth=0.8)
        axis.grid(alpha=0.3)
    figure.suptitle(SOURCE, fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Plot the compensation sweeps.")
    parser.add_argument("schematic", help="--out folder of the schematic run")
    parser.add_argument("folder", help="folder of the PNG files")
    args = parser.parse_args()

    figures, _, _ = read_run(args.schematic)
    share, capacitor, ratio = SWEEPS
    folder = Path(args.folder)
    margin_and_bandwidth(figures, share, "direct share", folder / "compensation_share.png")
    margin_and_bandwidth(figures, capacitor, "Cc (pF)", folder / "compensation_cc.png", miller=True)
    reference(figures, ratio, folder / "compensation_ref.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
