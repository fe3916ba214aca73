#!/usr/bin/env python3
# ===========================================================================
# chop_noise.py           Noise estimate of the chopped channel from .noise
# ===========================================================================
# ngspice has no periodic noise analysis, so this is an estimate. The channel
# is frozen in each phase and run through .noise. Every source between the
# input chopper and the drain chopper is taken at its input-referred density
# around f_ch, where the choppers move it, and every other source at its
# baseband density.

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from model_fit import environment, simulate                # noqa: E402
from noise_total import band_power                         # noqa: E402
from wrdata import fail                                    # noqa: E402

ROOT    = Path(__file__).resolve().parent.parent
F_CH    = 16384.0
BAND    = (1.0, 1000.0)

# Between the input chopper and the drain chopper: the pairs, their tails,
# the drain and mirror switches, the chopped mirror, the input bias and the
# series resistance of the capacitors on the OTA inputs. The servo buffers'
# pairs, tails, mirrors and switches sit between their own choppers.
CHOPPED = re.compile(r"\.xdut\.xota\.x(mt[abc]|m[abc]\d|m3|m4|s\w+)\."
                     r"|\.xdut\.xrb[pn]\."
                     r"|\.xdut\.xc(inp|inn|fp|fn|dp|dn)\d*\."
                     r"|\.xdut\.xdsl\.xbuf[pn]\.x(m1|m2|ma|mb|mt|s[dm]\d|i\d)\.")

# Bench elements, reported apart and left out of the total
BENCH = re.compile(r"^onoise_r?bench|\.rbench|^rbench")

GROUPS = [
    ("pairs",         r"\.xdut\.xota\.xm[abc]\d\."),
    ("tails",         r"\.xdut\.xota\.xmt[abc]\."),
    ("drain_switch",  r"\.xdut\.xota\.xs[abc][pn]\d\."),
    ("mirror",        r"\.xdut\.xota\.x(m3|m4|sm\d+|rx)\."),
    ("second_stage",  r"\.xdut\.xota\.x(mcg|m6|m7|m8|cc)\."),
    ("input_bias",    r"\.xdut\.xrb[pn]\."),
    ("servo",         r"\.xdut\.xdsl\."),
    ("choppers",      r"\.xdut\.xch(in|fb|dsl)\."),
    ("capacitors",    r"\.xdut\.xc(inp|inn|fp|fn|dp|dn)\d*\."),
    ("electrodes",    r"^onoise_re[pn]$"),
    ("bias",          r"\.xdut\.xbias\."),
    ("reference",     r"\.xdut\.xref\."),
    ("clock",         r"\.xdut\.x(ctrl|drv|ovld)\."),
]


# ---------------------------------------------------------------------------
# ngspice ASCII raw file
# ---------------------------------------------------------------------------

def read_raw(path):
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        fail(f"cannot read {path}: {error}")
    header = {}
    index = 0
    while index < len(lines) and lines[index] != "Variables:":
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        fail(f"{path} has no variable and point counts")
    names = [line.split()[1] for line in lines[index + 1:index + 1 + count]]
    start = index + 1 + count
    if start >= len(lines) or lines[start] != "Values:":
        fail(f"{path} has no Values section after its {count} variables")
    values = [line for line in lines[start + 1:] if line.strip()]
    if len(values) != count * points:
        fail(f"{path} holds {len(values)} values, {count} variables at {points} points need "
             f"{count * points}")
    try:
        numbers = [float(line.split()[-1]) for line in values]
    except (ValueError, IndexError):
        fail(f"{path} holds a value line that is not a number")
    data = np.array(numbers).reshape(points, count)
    if not np.all(np.isfinite(data)):
        fail(f"{path} holds NaN or an infinite value")
    return names, data


def device_totals(names):
    """Columns of each device's total, leaving out its partial sources."""
    known = set(names)
    totals = {}
    for column, name in enumerate(names):
        if not name.startswith("onoise_") or name == "onoise_spectrum" or name in totals:
            continue
        parts = name.split("_")
        partial = any("_".join(parts[:cut]) in known for cut in range(2, len(parts)))
        if not partial:
            totals[name] = column
    return totals


# ---------------------------------------------------------------------------
# Input-referred power in the band
# ---------------------------------------------------------------------------

def band_powers(freq, names, data, f_ch=F_CH, band=BAND):
    if not freq[0] <= band[0] or not freq[-1] >= f_ch + band[1]:
        fail(f"the sweep {freq[0]:g} to {freq[-1]:g} Hz must cover {band[0]:g} Hz to "
             f"f_ch + {band[1]:g} Hz")
    try:
        output = data[:, names.index("onoise_spectrum")]
        referred = data[:, names.index("inoise_spectrum")]
    except ValueError:
        fail("the noise plot has no onoise_spectrum or inoise_spectrum")
    if np.any(output <= 0) or np.any(referred <= 0):
        fail("the total noise is zero at some frequency")
    gain = output / referred

    powers = {}
    for name, column in device_totals(names).items():
        power = (data[:, column] / gain) ** 2
        if CHOPPED.search(name):
            moved = 0.5 * (band_power(freq, power, f_ch + band[0], f_ch + band[1])
                           + band_power(freq, power, f_ch - band[1], f_ch - band[0]))
            powers[name] = (moved, True)
        else:
            powers[name] = (band_power(freq, power, *band), False)
    return powers


def summary(powers):
    groups = {name: 0.0 for name, _ in GROUPS}
    groups.update(other=0.0, bench=0.0, chopped=0.0)
    patterns = [(name, re.compile(pattern)) for name, pattern in GROUPS]
    for device, (power, chopped) in powers.items():
        if BENCH.search(device):
            groups["bench"] += power
            continue
        owner = next((name for name, pattern in patterns if pattern.search(device)), "other")
        groups[owner] += power
        if chopped:
            groups["chopped"] += power
    total = sum(value for key, value in groups.items() if key not in ("bench", "chopped"))
    return total, groups


def main():
    parser = argparse.ArgumentParser(description="Noise estimate of the chopped channel, frozen "
                                                 "in each phase, from 1 Hz to 1 kHz.")
    parser.parse_args()
    env = environment()
    run_dir = Path(env["SIGNOFF_DIR"])

    results = []
    for phase in (1, 2):
        folder = run_dir / f"phase{phase}"
        folder.mkdir(parents=True, exist_ok=True)
        # The servo's operating point often needs source stepping after a
        # failed gmin stepping, whose singular-matrix warnings are not
        # errors; the deck stops if the trimmed output is off the reference.
        log = simulate(ROOT / "benches/chop_noise.sp", folder, env["SIGNOFF_HEADER"],
                       env["SIGNOFF_NETLIST"], allow=r"^Warning: singular matrix:", phase=phase)
        names, data = read_raw(folder / "noise.raw")
        if names[0] != "frequency":
            fail(f"{folder / 'noise.raw'} starts with {names[0]}, expected frequency")
        results.append((phase, log, *summary(band_powers(data[:, 0], names, data))))

    for phase, log, total, groups in results:
        for line in log.splitlines():
            if line.startswith(("trim_pa = ", "out_offset_mv = ")):
                print(f"p{phase}_{line}")
        for name, power in groups.items():
            print(f"p{phase}_{name}_uvrms = {1e6 * np.sqrt(power):.6g}")
    for phase, _, total, _ in results:
        print(f"vn_uvrms = {1e6 * np.sqrt(total):.6g}")


if __name__ == "__main__":
    main()
