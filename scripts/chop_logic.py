#!/usr/bin/env python3
# ===========================================================================
# chop_logic.py           Clock controller testbenches, RTL and gate level
# ===========================================================================

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import gates_to_spice

RTL = ROOT / "rtl" / "stride_chop_ctrl.sv"
SYNTHESIS = ROOT / "scripts" / "stride_chop_ctrl_synth.tcl"
CELL = ROOT / "cells" / "stride_chop_ctrl.spice"
TESTBENCHES = {
    "tb": ROOT / "rtl" / "tb" / "stride_chop_ctrl_tb.sv",
    "reset_tb": ROOT / "rtl" / "tb" / "stride_chop_ctrl_reset_tb.sv",
}
KIT_VERILOG = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog")
TOOLS = ["yosys", "iverilog", "vvp"]
SUMMARY = re.compile(r"^(\w+): checks = (\d+) failures = (\d+)$")
TIME_LIMIT = 600


class BenchError(Exception):
    pass


# ---------------------------------------------------------------------------
# Tools
# ---------------------------------------------------------------------------

def run(command, log, cwd, environment=None):
    try:
        result = subprocess.run(command, cwd=cwd, env=environment, capture_output=True,
                                text=True, timeout=TIME_LIMIT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} took longer than {TIME_LIMIT} s, see {log}")
    except OSError as error:
        raise BenchError(f"cannot start {command[0]}: {error}")
    Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(map(str, command[:2]))} ... exited with {result.returncode}, see {log}")
    return result.stdout


def kit_models():
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    models = [pdk / KIT_VERILOG / "sg13g2_stdcell.v", pdk / KIT_VERILOG / "sg13g2_udp.v"]
    for model in models:
        if not model.is_file():
            raise BenchError(f"kit Verilog model {model} is missing")
    return models


# ---------------------------------------------------------------------------
# Gate-level netlist
# ---------------------------------------------------------------------------

def synthesise(folder):
    netlist = folder / "stride_chop_ctrl.v"
    environment = dict(os.environ, TMPDIR="/tmp")
    run(["yosys", "-q", "-l", str(folder / "synth.log"), "-p", f"tcl {SYNTHESIS} {netlist}"],
        folder / "yosys.log", ROOT, environment)
    if not netlist.is_file():
        raise BenchError(f"Yosys wrote no netlist to {netlist}")
    return netlist


def body(text):
    # The subcircuit from its .subckt line on, without the banner
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line.lower().startswith(".subckt"):
            return lines[index:]
    return []


def netlist_current(netlist):
    # The committed subcircuit must be the one typed from today's RTL
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    try:
        name, ports, instances = gates_to_spice.convert(
            netlist.read_text(),
            gates_to_spice.read_kit_pins(pdk / gates_to_spice.KIT_SPICE),
            gates_to_spice.read_kit_outputs(pdk / gates_to_spice.KIT_VERILOG))
    except gates_to_spice.NetlistError as error:
        raise BenchError(f"{netlist}: {error}")
    fresh = body(gates_to_spice.write_subckt(name, ports, instances, "", "", ""))
    committed = body(CELL.read_text()) if CELL.is_file() else []
    return fresh == committed


# ---------------------------------------------------------------------------
# Simulations
# ---------------------------------------------------------------------------

def simulate(folder, view, name, sources):
    image = folder / f"{view}_{name}.vvp"
    run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)],
        folder / f"{view}_{name}.compile.log", folder)
    output = run(["vvp", "-n", str(image)], folder / f"{view}_{name}.log", folder)

    failed = [line for line in output.splitlines() if line.startswith("FAIL")]
    summaries = [SUMMARY.match(line.strip()) for line in output.splitlines()]
    summaries = [match for match in summaries if match]
    if len(summaries) != 1:
        raise BenchError(f"{view} {name} printed {len(summaries)} summary lines, one is expected")
    checks, failures = int(summaries[0].group(2)), int(summaries[0].group(3))
    if checks == 0:
        raise BenchError(f"{view} {name} made no check")
    if failures and not failed:
        raise BenchError(f"{view} {name} counts {failures} failures but shows none")
    return checks, failures, failed


def main():
    parser = argparse.ArgumentParser(description="Run the clock controller testbenches on RTL and gates.")
    parser.add_argument("folder", nargs="?", help="work folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args()

    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("chop_logic.py: no work folder, give one or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        missing = [tool for tool in TOOLS if shutil.which(tool) is None]
        if missing:
            raise BenchError(f"{', '.join(missing)} not found on PATH")
        models = kit_models()
        netlist = synthesise(folder)

        total, runs = 0, []
        if not netlist_current(netlist):
            print(f"FAIL {CELL.relative_to(ROOT)} differs from the netlist synthesised from "
                  f"{RTL.relative_to(ROOT)}; regenerate it")
            total += 1
        for view, design in (("rtl", [RTL]), ("gates", [netlist, *models])):
            for name, testbench in TESTBENCHES.items():
                checks, failures, failed = simulate(folder, view, name, [testbench, *design])
                for line in failed:
                    print(f"{view} {name}: {line}")
                runs.append(f"{view} {name}: {checks} checks, {failures} failed")
                total += failures
    except BenchError as error:
        print(f"chop_logic.py: {error}", file=sys.stderr)
        return 1

    for line in runs:
        print(line)
    print(f"failures = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
