#!/usr/bin/env python3
# ===========================================================================
# compensation.py         Compensation sweeps and the Miller reference
# ===========================================================================

import contextlib
import importlib
import io
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPTS = ROOT / "scripts"
sys.path.insert(0, str(SCRIPTS))

# post steps as the sign-off runs them, then this run's own benches
CONFIGS = [ROOT / "signoff" / "stride.toml", ROOT / "verify" / "compensation.toml"]

LOADS = ["2p", "5p", "10p"]
REF_SEGMENTS = 50
MIM_AREA_PF = 1.5e-3        # per um2
MIM_PERIMETER_PF = 40e-6    # per um
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
TROUBLE = re.compile(r"^\s*error\b|timestep too small|simulation\(s\) aborted|singular matrix",
                     re.IGNORECASE | re.MULTILINE)
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

# ---------------------------------------------------------------------------
# Sweep points
# ---------------------------------------------------------------------------
# The chosen point is the committed netlist and stands in every sweep. Share
# points move inp units of stride_ota between o1 and x, Cc points resize the
# square plate, and reference points move divider segments from top to
# bottom at 50 segments in all.

SHARE_MOVES = {
    "share_033": {"XMb3": "x"},
    "share_078": {"XMc2": "o1"},
    "share_100": {"XMc2": "o1", "XMc3": "o1"},
}
CC_POINTS = {"cc_1p20": 1.2, "cc_1p50": 1.5, "cc_2p50": 2.5}
REF_POINTS = {"ref_040": 20, "ref_044": 22, "ref_048": 24}

# away from tt only the chosen point and the Miller points run
SWEEP_CORNER = "tt"
COMPARED = ["chosen", "miller", "miller_rz"]

# Miller with a large Rz that cancels the output pole, from a coarse search
# at tt for 45 degrees at 2 and 10 pF
MILLER_RZ = {"side_um": 22.0, "segments": 12}

# bench, load, figures kept as (printed name, name in this run)
BENCHES = [("ota_loop", load, [("f_cross_hz", f"f_unity_{load}_hz"), ("pm_deg", f"pm_{load}_deg"),
                               ("ota_supply_na", "ota_supply_na")])
           for load in LOADS]
BENCHES += [
    ("channel_ac", None, [("gain_db", "gain_db"), ("f_high_hz", "f_high_hz"), ("f_low_hz", "f_low_hz")]),
    ("channel_noise", None, [("vn_uvrms", "vn_uvrms"), ("ota_uvrms", "ota_uvrms")]),
    ("channel_op", None, [("out_offset_mv", "out_offset_mv"), ("ref_ratio", "ref_ratio"),
                          ("sat_margin_mv", "sat_margin_mv"), ("tail_mv", "tail_mv")]),
    ("channel_rejection", None, [("psrr_equal_50hz_db", "psrr_50hz_db"),
                                 ("psrr_equal_1000hz_db", "psrr_1khz_db"), ("supply_na", "supply_na")]),
]


class NetlistError(Exception):
    pass


# ---------------------------------------------------------------------------
# Netlist text
# ---------------------------------------------------------------------------

def spice_number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?\w*", text.strip().lower())
    if not match:
        raise NetlistError(f"{text!r} is not a SPICE number")
    return float(match[1]) * SUFFIX.get(match[2], 1.0)


def subcircuits(text):
    found, name, body = {}, None, []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            name, body = words[1], []
        if name:
            body.append(line)
        if words and words[0].lower() == ".ends" and name:
            found[name] = "\n".join(body) + "\n"
            name = None
    if name:
        raise NetlistError(f"subcircuit {name} has no .ends")
    return found


def replace_subcircuit(text, name, new):
    old = subcircuits(text).get(name)
    if old is None:
        raise NetlistError(f"no subcircuit {name} in the netlist")
    return text.replace(old, new, 1)


def renamed(subcircuit, old, new):
    lines = subcircuit.splitlines()
    first, last = lines[0].split(), lines[-1].split()
    if first[1] != old or last[0].lower() != ".ends":
        raise NetlistError(f"subcircuit is not {old}")
    lines[0] = " ".join([first[0], new] + first[2:])
    lines[-1] = f".ends {new}"
    return "\n".join(lines) + "\n"


def instance(subcircuit, name):
    lines = [line for line in subcircuit.splitlines() if line.split()[:1] == [name]]
    if len(lines) != 1:
        raise NetlistError(f"{len(lines)} instances named {name}")
    return lines[0]


def parameter(line, key):
    match = re.search(rf"\b{key}=(\S+)", line)
    if not match:
        raise NetlistError(f"no {key}= on {line.strip()}")
    return match[1]


def with_parameters(subcircuit, name, **values):
    line = instance(subcircuit, name)
    new = line
    for key, value in values.items():
        parameter(line, key)
        new = re.sub(rf"\b{key}=\S+", f"{key}={value}", new)
    return subcircuit.replace(line, new, 1)


# ---------------------------------------------------------------------------
# Direct share, Cc and reference ratio
# ---------------------------------------------------------------------------

def input_units(ota):
    # pfet units whose gate is an input, as (name, drain, gate, tail, w, l)
    units = []
    for line in ota.splitlines():
        words = line.split()
        if len(words) > 5 and words[0].upper().startswith("X") and words[5] == "sg13_lv_pmos" \
                and words[2] in ("inp", "inn"):
            units.append((words[0], words[1], words[2], words[3],
                          parameter(line, "w"), parameter(line, "l")))
    return units


def direct_share(ota):
    # Share of the inp current that lands on o1. The tails are equal, and the
    # units of one tail are equal, so each carries its tail over their count.
    units = input_units(ota)
    tails = {}
    for name, drain, gate, tail, width, length in units:
        tails.setdefault(tail, set()).add((width, length))
    if not units or any(len(sizes) != 1 for sizes in tails.values()):
        raise NetlistError("input units are missing or unequal within a tail")
    count = {tail: sum(unit[3] == tail for unit in units) for tail in tails}
    inp = [(drain, 1 / count[tail]) for _, drain, gate, tail, _, _ in units if gate == "inp"]
    if any(drain not in ("o1", "x") for drain, _ in inp):
        raise NetlistError("an inp unit lands neither on o1 nor on x")
    return sum(part for drain, part in inp if drain == "o1") / sum(part for _, part in inp)


def steered(ota, moves):
    for name, node in moves.items():
        line = instance(ota, name)
        words = line.split()
        if words[2] != "inp" or node not in ("o1", "x"):
            raise NetlistError(f"{name} is not an inp unit, or {node} is neither o1 nor x")
        ota = ota.replace(line, " ".join([words[0], node] + words[2:]), 1)
    return ota


def mim_pf(side_um):
    return MIM_AREA_PF * side_um ** 2 + MIM_PERIMETER_PF * 4 * side_um


def mim_side_um(capacitance_pf):
    a, b = MIM_AREA_PF, 4 * MIM_PERIMETER_PF
    return round((-b + math.sqrt(b * b + 4 * a * capacitance_pf)) / (2 * a), 2)


def compensation_pf(ota):
    line = instance(ota, "XCc")
    width, length = (spice_number(parameter(line, key)) * 1e6 for key in ("w", "l"))
    return MIM_AREA_PF * width * length + MIM_PERIMETER_PF * 2 * (width + length)


def with_cc(ota, side_um):
    return with_parameters(ota, "XCc", w=f"{side_um:g}u", l=f"{side_um:g}u")


def divider_segments(ref):
    top, bottom = (int(parameter(instance(ref, name), "b")) + 1 for name in ("XRtop", "XRbot"))
    return top, bottom


def with_ref(ref, bottom):
    if sum(divider_segments(ref)) != REF_SEGMENTS or not 0 < bottom < REF_SEGMENTS:
        raise NetlistError(f"divider is not {REF_SEGMENTS} segments, or {bottom} can't be its bottom")
    ref = with_parameters(ref, "XRtop", b=REF_SEGMENTS - bottom - 1)
    return with_parameters(ref, "XRbot", b=bottom - 1)


def extracted(netlist):
    # signoff names an extracted cell in the comment line above it
    lines = netlist.splitlines()
    for index, line in enumerate(lines):
        if line.split()[:2] == [".subckt", "stride_ota"]:
            return index > 0 and "extracted" in lines[index - 1]
    raise NetlistError("no subcircuit stride_ota in the netlist")


def variants(netlist):
    # name -> (cells text, parameters printed beside the figures)
    if extracted(netlist):
        return {"extracted": (netlist, {})}
    cells = subcircuits(netlist)
    ota, ref = cells["stride_ota"], cells["stride_ref"]

    points = {"chosen": (ota, ref)}
    points.update({name: (steered(ota, moves), ref) for name, moves in SHARE_MOVES.items()})
    points.update({name: (with_cc(ota, mim_side_um(value)), ref) for name, value in CC_POINTS.items()})
    points.update({name: (ota, with_ref(ref, bottom)) for name, bottom in REF_POINTS.items()})
    miller = renamed(cells["stride_ota_miller"], "stride_ota_miller", "stride_ota")
    points["miller"] = (miller, ref)
    tuned = with_cc(miller, MILLER_RZ["side_um"])
    points["miller_rz"] = (with_parameters(tuned, "XRz", b=MILLER_RZ["segments"] - 1), ref)

    result = {}
    for name, (variant_ota, variant_ref) in points.items():
        text = replace_subcircuit(netlist, "stride_ota", variant_ota)
        text = replace_subcircuit(text, "stride_ref", variant_ref)
        top, bottom = divider_segments(variant_ref)
        result[name] = (text, {"direct_share": direct_share(variant_ota),
                               "cc_pf": compensation_pf(variant_ota),
                               "ref_design_ratio": bottom / (top + bottom)})
    return result


# ---------------------------------------------------------------------------
# Decks and runs
# ---------------------------------------------------------------------------

def posts():
    found = {}
    for config in CONFIGS:
        for bench in tomllib.loads(config.read_text()).get("bench", []):
            if "deck" in bench:
                found.setdefault(bench["name"], bench.get("post"))
    return found


def deck(title, header, cells, bench, load):
    lines = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()[1:]
    body = "\n".join(lines).replace("$ROOT", str(ROOT))
    if load is not None:
        body, count = re.subn(r"^\.param cload=\S+$", f".param cload={load}", body, flags=re.MULTILINE)
        if count != 1:
            raise NetlistError(f"{bench}.sp has {count} .param cload lines, needs one")
    return f"* {title}\n.include {header}\n.include {cells}\n{body}\n"


def simulate(folder):
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    trouble = TROUBLE.search(text)
    if result.returncode:
        return f"ngspice exited with {result.returncode}"
    return f"ngspice reported: {trouble[0].strip()}" if trouble else None


def printed(text):
    return {match[1]: match[2] for match in map(FIGURE.match, text.splitlines()) if match}


def measure(post, folder):
    # The post step runs in this process, through the script's own main
    words = shlex.split(post)
    if words[:1] != ["python3"] or not words[1].startswith("scripts/"):
        return None, f"post step {post!r} is not a project script"
    module = importlib.import_module(Path(words[1]).stem)
    os.environ["SIGNOFF_DIR"] = str(folder)
    sys.argv = [words[1]] + words[2:]
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        try:
            code = module.main()
        except SystemExit as exit:
            code = exit.code
    (folder / "post.log").write_text(output.getvalue())
    if code:
        return None, f"{words[1]} failed"
    return printed(output.getvalue()), None


def stop(message):
    print(f"compensation.py: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        run_dir = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        stop(f"{missing} is not set; run this through signoff")
    jobs = int(os.environ.get("COMPENSATION_JOBS", "3"))
    post_steps = posts()

    try:
        points = variants(netlist.read_text())
    except (OSError, KeyError, NetlistError) as error:
        stop(f"cannot make the variants: {error}")
    if os.environ.get("SIGNOFF_CORNER") != SWEEP_CORNER and "extracted" not in points:
        points = {name: points[name] for name in COMPARED}

    # decks
    runs = []
    for name, (cells, _) in points.items():
        folder = run_dir / name
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(cells)
        for bench, load, kept in BENCHES:
            place = folder / (f"{bench}_{load}" if load else bench)
            place.mkdir()
            (place / "run.sp").write_text(deck(f"{name} {bench} {load or ''}".strip(), header,
                                               folder / "cells.spice", bench, load))
            runs.append((name, bench, place, kept))

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        troubles = list(pool.map(lambda run: simulate(run[2]), runs))

    # figures
    failures = []
    values = {name: dict(parameters) for name, (_, parameters) in points.items()}
    for (name, bench, place, kept), trouble in zip(runs, troubles):
        if trouble:
            failures.append(f"{place.relative_to(run_dir)}: {trouble}")
            continue
        figures = printed((place / "run.log").read_text(errors="replace"))
        if post_steps.get(bench):
            more, trouble = measure(post_steps[bench], place)
            if trouble:
                failures.append(f"{place.relative_to(run_dir)}: {trouble}")
                continue
            figures.update(more)
        for source, target in kept:
            try:
                values[name][target] = float(figures[source])
            except (KeyError, ValueError):
                failures.append(f"{place.relative_to(run_dir)}: no figure {source}")

    # bandwidth per uA of OTA supply current
    for name, figures in values.items():
        if "f_high_hz" in figures and figures.get("ota_supply_na", 0) > 0:
            figures["f_high_hz_per_ua"] = figures["f_high_hz"] / (figures["ota_supply_na"] / 1000)

    for name, figures in values.items():
        for key, value in figures.items():
            print(f"{name}_{key} = {value:.6g}")
    for failure in failures:
        print(f"compensation.py: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
