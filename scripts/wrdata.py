# ===========================================================================
# wrdata.py               Reader for ngspice wrdata files
# ===========================================================================

import os
import re
import sys
from pathlib import Path

import numpy as np


# ---------------------------------------------------------------------------
# Messages, paths and figure names
# ---------------------------------------------------------------------------

def fail(message):
    print(f"{Path(sys.argv[0]).name}: {message}", file=sys.stderr)
    sys.exit(1)


def resolve(name):
    path = Path(name)
    run_dir = os.environ.get("SIGNOFF_DIR")
    if run_dir and not path.is_absolute():
        path = Path(run_dir) / path
    return path


def figure_label(text):
    return re.sub(r"[^A-Za-z0-9_]+", "_", text).strip("_")


# ---------------------------------------------------------------------------
# Data file
# ---------------------------------------------------------------------------

def numeric(fields):
    try:
        return [float(field) for field in fields]
    except ValueError:
        return None


def header_names(line, count):
    # ngspice pads every name to 15 characters behind one space and lets a
    # longer one run on to the next space. An expression name can hold spaces,
    # so the fixed layout is tried before a plain split.
    names, start = [], 0
    while start < len(line) and line[start] == " " and line[start:].strip():
        end = start + 16
        if end < len(line) and line[end] != " ":
            end = line.find(" ", end)
            end = len(line) if end < 0 else end
        names.append(line[start + 1:end].strip())
        start = end
    if len(names) == count and all(names):
        return names
    names = line.split()
    return names if len(names) == count else None


def read_wrdata(name, scale, columns, minimum_points):
    path = resolve(name)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        fail(f"cannot read {path}: {error}")
    lines = [(number, line) for number, line in enumerate(lines, 1) if line.strip()]
    if not lines:
        fail(f"{path} is empty")
    if numeric(lines[0][1].split()) is not None:
        fail(f"{path} has no header line of vector names (set wr_vecnames)")

    rows = []
    for number, line in lines[1:]:
        values = numeric(line.split())
        if values is None:
            fail(f"{path} line {number} is not numeric: {line.strip()[:60]}")
        if rows and len(values) != len(rows[0]):
            fail(f"{path} line {number} has {len(values)} columns, the first data line {len(rows[0])}")
        rows.append(values)
    if len(rows) < minimum_points:
        fail(f"{path} has {len(rows)} data lines, at least {minimum_points} are needed")
    data = np.array(rows)
    bad = np.argwhere(~np.isfinite(data))
    if len(bad):
        fail(f"{path} line {lines[bad[0][0] + 1][0]} holds NaN or an infinite value")

    names = header_names(lines[0][1].rstrip(), data.shape[1])
    if names is None:
        fail(f"{path} header does not name its {data.shape[1]} columns")
    if names[0].lower() != scale:
        fail(f"{path} starts with column {names[0]}, expected {scale}")
    if scale in (name.lower() for name in names[1:]):
        fail(f"{path} repeats the {scale} column (set wr_singlescale)")
    if data.shape[1] < len(columns):
        fail(f"{path} has {data.shape[1]} columns, needs {len(columns)}: {', '.join(columns)}")
    return path, names, data


# ---------------------------------------------------------------------------
# Column checks
# ---------------------------------------------------------------------------

def check_complex(path, names, first):
    if names[first] != names[first + 1]:
        fail(f"{path} columns {first + 1} and {first + 2} ({names[first]}, {names[first + 1]}) "
             "are not the real and imaginary part of one vector")


def check_scale(path, scale, strict):
    steps = np.diff(scale)
    if np.any(steps <= 0) if strict else np.any(steps < 0):
        fail(f"{path} scale column is not increasing")
