#!/usr/bin/env python3
# ===========================================================================
# chop_record.py          Record of the chopped channel's runs at tt
# ===========================================================================

import argparse
import datetime
import re
import sys
from pathlib import Path

BENCH = re.compile(r"^(chop_\w+) (tt\S*): (.+)$")
ROW = re.compile(r"^row (\w+), (.+)$")


def stop(message):
    print(f"chop_record.py: {message}", file=sys.stderr)
    sys.exit(2)


def parse(text):
    benches, rows = [], []
    for line in text.splitlines():
        match = BENCH.match(line)
        if match:
            benches.append(match.groups())
            continue
        match = ROW.match(line)
        if match:
            rows.append(match.groups())
    if not rows:
        stop("the log holds no row verdict")
    return benches, rows


def render(benches, rows, source, date, note=None):
    lines = [
        "Chopped channel at tt",
        "=====================",
        "",
        f"Written by scripts/chop_record.py from {source} on {date}, the output of",
        "signoff sim of verify/chop.toml at tt with no mismatch samples, on the",
        "schematic transistors, as make chop-records runs it. Every row and bench",
        "line is kept, failures too.",
        "",
    ]
    if note:
        lines += [note, ""]
    lines += [
        "Rows",
        "----",
        "",
    ]
    lines += [f"{name:<24} {verdict}" for name, verdict in rows]
    lines += ["", "Bench figures", "-------------", ""]
    for bench, corner, figures in benches:
        lines.append(f"{bench} {corner}")
        for item in figures.split(", "):
            lines.append(f"    {item}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Record the chopped channel's runs at tt.")
    parser.add_argument("log", help="printed output of signoff sim")
    parser.add_argument("output", help="record to write")
    parser.add_argument("--note", help="a sentence on how the runs were made, placed under the header")
    args = parser.parse_args()
    try:
        text = Path(args.log).read_text()
    except (OSError, UnicodeDecodeError) as error:
        stop(f"cannot read {args.log}: {error}")
    benches, rows = parse(text)
    date = datetime.datetime.now(datetime.timezone.utc).date().isoformat()
    Path(args.output).write_text(render(benches, rows, args.log, date, args.note))
    return 0


if __name__ == "__main__":
    sys.exit(main())
