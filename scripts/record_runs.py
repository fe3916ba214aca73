#!/usr/bin/env python3
# ===========================================================================
# record_runs.py          Results record of a signoff run outside CI
# ===========================================================================

import argparse
import csv
import datetime
import json
import re
import statistics
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LISTED = 24
TROUBLE = re.compile(r"timestep too small|could not be simulated|simulation\(s\) aborted", re.IGNORECASE)


def stop(message):
    print(f"record_runs.py: {message}", file=sys.stderr)
    sys.exit(2)


# ---------------------------------------------------------------------------
# Run folder
# ---------------------------------------------------------------------------

def load_run(config):
    try:
        settings = tomllib.loads(config.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        stop(f"cannot read {config}: {error}")
    name = settings.get("name", config.stem)
    folder = ROOT / "build" / "signoff" / name
    try:
        report = json.loads((folder / "report.json").read_text())
    except (OSError, json.JSONDecodeError) as error:
        stop(f"no readable report of {name} in {folder}: {error}")
    if report.get("name") != name:
        stop(f"{folder}/report.json belongs to {report.get('name')}, not {name}")
    values = defaultdict(list)
    table = folder / "spec" / "values.csv"
    if table.exists():
        with table.open(newline="") as handle:
            for line in csv.DictReader(handle):
                values[line["row"]].append(line)
    finished = datetime.datetime.fromtimestamp((folder / "report.json").stat().st_mtime,
                                               datetime.timezone.utc)
    return settings, report, values, finished, folder


def run_lines(folder, row):
    # A row with a run that gave no value has no table values, so each run
    # folder of its bench is read for what its own logs printed
    bench, _, name = row["figure"].partition(".")
    pattern = re.compile(rf"^{re.escape(name)} = (\S+)$", re.MULTILINE)
    found, missing = [], []
    for run in sorted((folder / "spec" / bench).glob("*/")):
        texts = [path.read_text(errors="replace") for path in (run / "run.log", run / "post.log")
                 if path.exists()]
        numbers = [match for text in texts for match in pattern.findall(text)]
        trouble = [line.strip() for text in texts for line in text.splitlines() if TROUBLE.search(line)]
        if numbers and not trouble:
            found.append({"where": run.name, "value": numbers[-1], "unit": row.get("unit", "")})
            continue
        missing.append(f"    {run.name:<40} {'no value':>14}   "
                       f"{trouble[0][:120] if trouble else 'no error line in its logs'}")
    return value_lines(row, found) + missing


# ---------------------------------------------------------------------------
# Text
# ---------------------------------------------------------------------------

def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    text = ", ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")
    return text + (" (stretch, gates nothing)" if row.get("stretch") else "")


def outside(row, value):
    return ("min" in row and value < row["min"]) or ("max" in row and value > row["max"])


def room(row, value):
    # Distance to the nearer limit, negative outside
    sides = [value - row["min"]] if "min" in row else []
    sides += [row["max"] - value] if "max" in row else []
    return min(sides) if sides else 0.0


def value_lines(row, lines):
    # Short lists in full, long sample lists as statistics with every miss
    out = []
    groups = defaultdict(list)
    for line in lines:
        corner = line["where"].split()[0].split("_sample_")[0]
        groups[corner].append(line)
    for corner, group in groups.items():
        numbers = [float(line["value"]) for line in group]
        if len(group) <= LISTED:
            for line, number in zip(group, numbers):
                mark = "  MISSED" if outside(row, number) else ""
                out.append(f"    {line['where']:<40} {number:>14.6g} {line['unit']}{mark}")
            continue
        sigma = statistics.stdev(numbers) if len(numbers) > 1 else 0.0
        out.append(f"    {corner:<40} {len(numbers)} runs, {min(numbers):.6g} to {max(numbers):.6g}, "
                   f"mean {statistics.mean(numbers):.6g}, sigma {sigma:.4g} {group[0]['unit']}")
        pick = min(range(len(group)), key=lambda index: room(row, numbers[index]))
        out.append(f"    {'  worst ' + group[pick]['where']:<40} {numbers[pick]:>14.6g} {group[pick]['unit']}")
        for line, number in zip(group, numbers):
            if outside(row, number):
                out.append(f"    {'  ' + line['where']:<40} {number:>14.6g} {line['unit']}  MISSED")
    return out


def record(config, settings, report, values, finished, folder):
    spec = report["checks"].get("spec", {})
    items = {item["name"]: item for item in spec.get("items", [])}
    drawn = [cell["name"] for cell in settings.get("cell", []) if cell.get("layout")]
    plain = [name for name in settings.get("library", {}).get("cells", []) if name not in drawn]
    lines = [
        f"Generated by scripts/record_runs.py from the report of `signoff run {config}`.",
        "",
        f"Configuration   {config}",
        f"Verdict         {report['verdict']}",
        f"signoff         {report['version']}",
        f"Finished        {finished:%Y-%m-%d %H:%M} UTC",
        f"Spec check      {spec.get('seconds', 0):.0f} s",
        f"Extracted       {', '.join(drawn) or 'none'}",
        f"Schematic       {', '.join(plain) or 'none'}",
        "",
        "Corners",
    ]
    for corner in settings.get("corner", []):
        passives = " ".join(f"{key} {corner[key]}" for key in ("res", "cap", "hbt") if key in corner)
        lines.append(f"    {corner['name']:<14} {corner.get('process', ''):<3} {corner['vdd']:>4} V "
                     f"{corner['temp']:>4} C  {passives or 'passives typical'}")

    lines += ["", "Inputs (sha256, first 12 digits)"]
    for path, digest in sorted(report.get("inputs", {}).items()):
        lines.append(f"    {path:<40} {digest[:12]}")

    lines += ["", "Checks"]
    for name, check in report["checks"].items():
        lines.append(f"    {name:<14} {check['status']}")
    for name in report.get("not_run", []):
        lines.append(f"    {name:<14} not run")

    lines += ["", "Rows"]
    for row in settings.get("spec", []):
        item = items.get(row["name"], {"status": "not reported", "text": ""})
        lines += ["", f"  {row['name']}: {item['status']}, {limit_text(row)}",
                  f"    {row.get('about', '')}"]
        lines += [f"    {item['text']}"] if item["text"] else []
        if values.get(row["name"]):
            lines += value_lines(row, values[row["name"]])
        elif item["status"] in ("error", "not reported"):
            lines += ["    run folders, because the row has no table values:"] + run_lines(folder, row)
    notes = sorted(set(spec.get("notes", [])))
    if notes:
        lines += ["", "Notes"] + [f"    {note}" for note in notes]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Write the results record of a signoff run.")
    parser.add_argument("config", help="configuration that was run, relative to the project")
    parser.add_argument("output", help="record to write")
    args = parser.parse_args()

    settings, report, values, finished, folder = load_run(ROOT / args.config)
    Path(args.output).write_text(record(args.config, settings, report, values, finished, folder))
    print(f"{args.output}: {report['verdict']}")
    return 0 if report["verdict"] == "PASS" else 1


if __name__ == "__main__":
    sys.exit(main())
