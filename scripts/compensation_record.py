#!/usr/bin/env python3
# ===========================================================================
# compensation_record.py  Record of the compensation runs
# ===========================================================================

import argparse
import datetime
import hashlib
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["ss_cold", "ss_hot", "ff_hot"]
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
COMMAND = "signoff sim verify/compensation.toml compensation --corner tt"

INPUTS = [
    "cells/stride_ota.spice", "cells/stride_ota_miller.spice", "cells/stride_bias.spice",
    "cells/stride_prbias.spice", "cells/stride_ref.spice", "cells/stride_fb.spice",
    "cells/stride_channel.spice", "benches/ota_loop.sp", "benches/channel_ac.sp",
    "benches/channel_noise.sp", "benches/channel_op.sp", "benches/ota_probes.inc",
    "benches/channel_rejection.sp", "build/gds/stride_ota.gds", "scripts/compensation.py",
]

# sweeps, each with its swept figure, format and points in order
SWEEPS = [
    ("Direct share", "direct_share", "{:.2f}", ["share_033", "chosen", "share_078", "share_100"]),
    ("Compensation capacitor (pF)", "cc_pf", "{:.2f}", ["cc_1p20", "cc_1p50", "chosen", "cc_2p50"]),
    ("Reference ratio (design)", "ref_design_ratio", "{:.2f}", ["chosen", "ref_040", "ref_044", "ref_048"]),
]

HEADINGS = {"direct_share": "share", "cc_pf": "Cc pF", "ref_design_ratio": "ref/vdd"}

# sweep table columns: figure, heading, scale, format
COLUMNS = [
    ("f_unity_2p_hz", "fu 2p kHz", 1e-3, "{:.0f}"),
    ("f_unity_10p_hz", "fu 10p kHz", 1e-3, "{:.0f}"),
    ("pm_2p_deg", "PM 2p", 1, "{:.1f}"),
    ("pm_5p_deg", "PM 5p", 1, "{:.1f}"),
    ("pm_10p_deg", "PM 10p", 1, "{:.1f}"),
    ("f_high_hz", "BW Hz", 1, "{:.0f}"),
    ("vn_uvrms", "vn uV", 1, "{:.1f}"),
    ("out_offset_mv", "out-ref mV", 1, "{:.1f}"),
    ("tail_mv", "tail mV", 1, "{:.0f}"),
    ("psrr_50hz_db", "PSRR 50", 1, "{:.1f}"),
    ("psrr_1khz_db", "PSRR 1k", 1, "{:.1f}"),
]

# comparison rows: figure, label, scale, format
COMPARED = [
    ("cc_pf", "Cc (pF)", 1, "{:.2f}"),
    ("direct_share", "direct share", 1, "{:.2f}"),
    ("f_unity_10p_hz", "unity-gain frequency at 10 pF (kHz)", 1e-3, "{:.1f}"),
    ("pm_2p_deg", "phase margin at 2 pF (deg)", 1, "{:.1f}"),
    ("pm_5p_deg", "phase margin at 5 pF (deg)", 1, "{:.1f}"),
    ("pm_10p_deg", "phase margin at 10 pF (deg)", 1, "{:.1f}"),
    ("psrr_50hz_db", "supply rejection at 50 Hz (dB)", 1, "{:.1f}"),
    ("psrr_1khz_db", "supply rejection at 1 kHz (dB)", 1, "{:.1f}"),
    ("f_high_hz", "channel bandwidth into 5 pF (Hz)", 1, "{:.0f}"),
    ("ota_supply_na", "OTA supply current (nA)", 1, "{:.0f}"),
    ("f_high_hz_per_ua", "bandwidth per uA of OTA current (Hz/uA)", 1, "{:.0f}"),
    ("vn_uvrms", "input noise, 1 Hz to 1 kHz (uVrms)", 1, "{:.1f}"),
    ("out_offset_mv", "output level less the reference (mV)", 1, "{:.1f}"),
]
COMPARISON = [("chosen", "stride_ota"), ("extracted", "stride_ota"), ("miller", "Miller"),
              ("miller_rz", "Miller, large Rz")]
AT_CORNERS = [("chosen", "stride_ota"), ("miller", "Miller"), ("miller_rz", "Miller, large Rz")]
CORNER_ROWS = ["pm_2p_deg", "pm_5p_deg", "pm_10p_deg", "psrr_50hz_db", "psrr_1khz_db", "f_high_hz",
               "f_high_hz_per_ua", "out_offset_mv"]


def stop(message):
    print(f"compensation_record.py: {message}", file=sys.stderr)
    sys.exit(2)


# ---------------------------------------------------------------------------
# Run output
# ---------------------------------------------------------------------------

def log_path(folder, corner="tt"):
    return Path(folder) / "spec" / "compensation" / corner / "command.log"


def read_run(folder, corner="tt"):
    # Figures, failure lines and finishing time of one signoff sim run
    path = log_path(folder, corner)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        stop(f"cannot read {path}: {error}")
    figures, failures = {}, []
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                failures.append(f"unreadable figure: {line.strip()}")
        elif line.strip():
            failures.append(line.strip())
    if not figures:
        stop(f"{path} holds no figure")
    finished = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
    return figures, failures, finished


def point_figures(figures, point):
    prefix = f"{point}_"
    return {name[len(prefix):]: value for name, value in figures.items() if name.startswith(prefix)}


def cell(values, figure, scale, style):
    return style.format(values[figure] * scale) if figure in values else "no value"


# ---------------------------------------------------------------------------
# Text
# ---------------------------------------------------------------------------

def sweep_table(points, swept, heading, style):
    widths = [12] + [11] * len(COLUMNS)
    lines = ["".join(f"{text:>{width}}" for text, width in
                     zip([heading] + [title for _, title, _, _ in COLUMNS], widths))]
    for name, values in points:
        texts = [cell(values, swept, 1, style) + ("*" if name == "chosen" else " ")]
        texts += [cell(values, figure, scale, form) for figure, _, scale, form in COLUMNS]
        lines.append("".join(f"{text:>{width}}" for text, width in zip(texts, widths)))
    return lines


def record(schematic, extracted, corners):
    figures, failures, finished = schematic
    extracted_figures, extracted_failures, extracted_finished = extracted
    figures = {**figures, **extracted_figures}
    corner_list = ",".join(corners)

    lines = [
        "Generated by scripts/compensation_record.py from the output of three runs made",
        "by `make compensation`:",
        f"    schematic run   {COMMAND} --schematic",
        f"    extracted run   {COMMAND}",
        f"    corner run      {COMMAND.replace('tt', corner_list)} --schematic",
        "",
        "Sections 1 to 4 are at tt, 1.0 V, 27 C, passives typical. The corners of",
        "section 5 are those of the sign-off.",
        f"Schematic run   finished {finished:%Y-%m-%d %H:%M} UTC",
        f"Extracted run   finished {extracted_finished:%Y-%m-%d %H:%M} UTC",
        "",
        "Inputs when the record was written (sha256, first 12 digits)",
    ]
    for name in INPUTS:
        path = ROOT / name
        digest = hashlib.sha256(path.read_bytes()).hexdigest()[:12] if path.exists() else "missing"
        lines.append(f"    {name:<36} {digest}")

    lines += ["", "Columns: fu is the unity-gain frequency of the OTA follower and PM its phase",
              "margin (Tian probe) at 2, 5 and 10 pF; BW is the channel's upper -3 dB frequency",
              "into 5 pF; vn is the input-referred noise from 1 Hz to 1 kHz; out-ref is the",
              "output quiescent level less the reference; tail is the least tail saturation",
              "margin; PSRR is the signal gain over the gain from vdd to out-ref, in dB, at",
              "50 Hz and 1 kHz. * marks the committed design."]

    for number, (title, swept, style, names) in enumerate(SWEEPS, 1):
        lines += ["", f"{number} {title}, schematic OTA", ""]
        lines += sweep_table([(name, point_figures(figures, name)) for name in names],
                             swept, HEADINGS[swept], style)

    lines += ["", f"{len(SWEEPS) + 1} stride_ota against the Miller reference at equal current", ""]
    headings = [f"{label}" for _, label in COMPARISON]
    sources = ["schematic", "extracted", "schematic", "schematic"]
    lines.append(f"{'':<42}" + "".join(f"{text:>18}" for text in headings))
    lines.append(f"{'':<42}" + "".join(f"{text:>18}" for text in sources))
    for figure, label, scale, style in COMPARED:
        texts = []
        for point, _ in COMPARISON:
            values = point_figures(figures, point)
            if point == "extracted" and figure in ("cc_pf", "direct_share"):
                values = point_figures(figures, "chosen")
            texts.append(cell(values, figure, scale, style))
        lines.append(f"{label:<42}" + "".join(f"{text:>18}" for text in texts))

    number = len(SWEEPS) + 2
    lines += ["", f"{number} stride_ota and the Miller reference at the other corners, schematic"]
    labels = {figure: label for figure, label, _, _ in COMPARED}
    styles = {figure: (scale, style) for figure, _, scale, style in COMPARED}
    corner_problems = []
    for corner, (corner_figures, corner_failures, corner_finished) in corners.items():
        lines += ["", f"{corner}, finished {corner_finished:%Y-%m-%d %H:%M} UTC"]
        lines.append(f"{'':<42}" + "".join(f"{label:>18}" for _, label in AT_CORNERS))
        for figure in CORNER_ROWS:
            texts = [cell(point_figures(corner_figures, point), figure, *styles[figure])
                     for point, _ in AT_CORNERS]
            lines.append(f"{labels[figure]:<42}" + "".join(f"{text:>18}" for text in texts))
            corner_problems += [f"no value: {corner} {point}_{figure}" for point, _ in AT_CORNERS
                                if f"{point}_{figure}" not in corner_figures]
        corner_problems += [f"{corner} run: {line}" for line in corner_failures]

    missing = [f"{point}_{figure}" for _, _, _, names in SWEEPS for point in names
               for figure, _, _, _ in COLUMNS if f"{point}_{figure}" not in figures]
    missing += [f"{point}_{figure}" for figure, _, _, _ in COMPARED for point, _ in COMPARISON
                if point != "extracted" or figure not in ("cc_pf", "direct_share")
                if f"{point}_{figure}" not in figures]
    problems = [f"schematic run: {line}" for line in failures]
    problems += [f"extracted run: {line}" for line in extracted_failures]
    problems += [f"no value: {name}" for name in dict.fromkeys(missing)]
    problems += corner_problems
    lines += ["", "Failures"] + [f"    {line}" for line in problems or ["none"]]
    return "\n".join(lines) + "\n", not problems


def main():
    parser = argparse.ArgumentParser(description="Write the record of the compensation runs.")
    parser.add_argument("schematic", help="--out folder of the schematic run")
    parser.add_argument("extracted", help="--out folder of the extracted run")
    parser.add_argument("corners", help=f"--out folder of the run at {', '.join(CORNERS)}")
    parser.add_argument("output", help="record to write")
    args = parser.parse_args()

    corners = {corner: read_run(args.corners, corner) for corner in CORNERS}
    text, clean = record(read_run(args.schematic), read_run(args.extracted), corners)
    Path(args.output).write_text(text)
    print(f"{args.output}: {'complete' if clean else 'with failures'}")
    return 0 if clean else 1


if __name__ == "__main__":
    sys.exit(main())
