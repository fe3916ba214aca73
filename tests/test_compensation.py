# ===========================================================================
# test_compensation.py    Known-answer tests of the compensation scripts
# ===========================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

from test_measure import assert_failed, complex_pair, figures, log_sweep, run, write_wrdata

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import compensation
import compensation_record

CELLS = ["stride_ota", "stride_ota_miller", "stride_bias", "stride_prbias", "stride_ref", "stride_fb"]


# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

def schematic_netlist():
    # the cells as signoff hands them to the command
    return "".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in CELLS)


def devices(subcircuit):
    # instance name -> words without the inline comment
    found = {}
    for line in subcircuit.splitlines():
        words = line.split(";")[0].split()
        if words and not words[0].startswith((".", "*")):
            found[words[0]] = words
    return found


# ---------------------------------------------------------------------------
# compensation.py, variants
# ---------------------------------------------------------------------------

def test_committed_direct_share():
    ota = compensation.subcircuits(schematic_netlist())["stride_ota"]
    assert compensation.direct_share(ota) == pytest.approx(5 / 9)


@pytest.mark.parametrize("point, share", [("share_033", 1 / 3), ("share_078", 7 / 9), ("share_100", 1.0)])
def test_moved_units_set_the_share(point, share):
    ota = compensation.subcircuits(schematic_netlist())["stride_ota"]
    moved = compensation.steered(ota, compensation.SHARE_MOVES[point])
    assert compensation.direct_share(moved) == pytest.approx(share)
    assert compensation.direct_share(ota) == pytest.approx(5 / 9)


@pytest.mark.parametrize("moves", [{"XMb1": "x"}, {"XMq9": "o1"}, {"XMb3": "t1"}])
def test_bad_move_fails(moves):
    ota = compensation.subcircuits(schematic_netlist())["stride_ota"]
    with pytest.raises(compensation.NetlistError):
        compensation.steered(ota, moves)


def test_miller_keeps_every_device_but_the_compensation():
    cells = compensation.subcircuits(schematic_netlist())
    ota, miller = devices(cells["stride_ota"]), devices(cells["stride_ota_miller"])
    assert set(miller) - set(ota) == {"XRz", "Cpar_cc"}
    for name, words in ota.items():
        if name == "XCc":
            continue
        drain = "o1" if name in ("XMc2", "XMc3") else words[1]
        assert miller[name] == [name, drain] + words[2:], name
    assert compensation.direct_share(cells["stride_ota_miller"]) == 1.0


@pytest.mark.parametrize("capacitance", [0.73, 1.2, 1.84, 2.5])
def test_plate_side_for_capacitance(capacitance):
    ota = compensation.subcircuits(schematic_netlist())["stride_ota"]
    side = compensation.mim_side_um(capacitance)
    assert compensation.compensation_pf(compensation.with_cc(ota, side)) == pytest.approx(capacitance,
                                                                                         rel=2e-3)


def test_committed_compensation_capacitor():
    ota = compensation.subcircuits(schematic_netlist())["stride_ota"]
    assert compensation.compensation_pf(ota) == pytest.approx(1.5e-3 * 35 ** 2 + 40e-6 * 140)


@pytest.mark.parametrize("bottom, top_b, bottom_b", [(20, 29, 19), (24, 25, 23), (18, 31, 17)])
def test_reference_segments(bottom, top_b, bottom_b):
    ref = compensation.subcircuits(schematic_netlist())["stride_ref"]
    moved = compensation.with_ref(ref, bottom)
    assert compensation.divider_segments(moved) == (50 - bottom, bottom)
    assert f"b={top_b} " in compensation.instance(moved, "XRtop") + " "
    assert f"b={bottom_b} " in compensation.instance(moved, "XRbot") + " "


@pytest.mark.parametrize("bottom", [0, 50, 60])
def test_reference_out_of_range(bottom):
    ref = compensation.subcircuits(schematic_netlist())["stride_ref"]
    with pytest.raises(compensation.NetlistError):
        compensation.with_ref(ref, bottom)


def test_variants_change_only_their_own_cell():
    netlist = schematic_netlist()
    points = compensation.variants(netlist)
    assert set(points) == ({"chosen", "miller", "miller_rz"} | set(compensation.SHARE_MOVES)
                           | set(compensation.CC_POINTS) | set(compensation.REF_POINTS))
    original = compensation.subcircuits(netlist)
    assert points["chosen"][0] == netlist
    for name, (text, parameters) in points.items():
        cells = compensation.subcircuits(text)
        for cell in ("stride_bias", "stride_prbias", "stride_fb", "stride_ota_miller"):
            assert cells[cell] == original[cell], (name, cell)
        if name.startswith("ref_"):
            assert cells["stride_ota"] == original["stride_ota"]
            assert parameters["ref_design_ratio"] == pytest.approx(compensation.REF_POINTS[name] / 50)
        else:
            assert cells["stride_ref"] == original["stride_ref"]
            assert parameters["ref_design_ratio"] == pytest.approx(0.36)
    assert points["miller_rz"][1]["cc_pf"] == pytest.approx(0.73, rel=2e-3)
    assert points["miller"][1]["cc_pf"] == pytest.approx(2.41, rel=2e-3)


def test_extracted_netlist_runs_alone():
    body = ".subckt stride_ota vdd vss inp inn pb pc nc out\nX0 a b c d sg13_lv_pmos w=2u l=2u\n.ends\n"
    extracted = "* The cells of bench compensation\n* stride_ota, extracted by Magic\n" + body
    assert list(compensation.variants(extracted)) == ["extracted"]
    assert not compensation.extracted(schematic_netlist())
    with pytest.raises(compensation.NetlistError):
        compensation.extracted("* no cells\n")


def test_deck_load_only_where_the_bench_has_one(tmp_path):
    text = compensation.deck("t", tmp_path / "h", tmp_path / "c", "ota_loop", "10p")
    assert ".param cload=10p" in text and ".param cload=5p" not in text
    assert "$ROOT" not in compensation.deck("t", tmp_path / "h", tmp_path / "c", "channel_op", None)
    with pytest.raises(compensation.NetlistError):
        compensation.deck("t", tmp_path / "h", tmp_path / "c", "channel_ac", "10p")


# ---------------------------------------------------------------------------
# compensation_record.py
# ---------------------------------------------------------------------------

def run_folder(tmp_path, name, text):
    log = compensation_record.log_path(tmp_path / name)
    log.parent.mkdir(parents=True)
    log.write_text(text)
    return tmp_path / name


def complete_figures():
    names = {name for _, _, _, points in compensation_record.SWEEPS for name in points}
    names |= {point for point, _ in compensation_record.COMPARISON}
    figures = {}
    for number, name in enumerate(sorted(names)):
        for figure, _, _, _ in compensation_record.COLUMNS + compensation_record.COMPARED:
            figures[f"{name}_{figure}"] = 1.0 + number
        for _, swept, _, _ in compensation_record.SWEEPS:
            figures[f"{name}_{swept}"] = number / 8
    return figures


def test_record_complete(tmp_path):
    figures = complete_figures()
    text = "\n".join(f"{name} = {value:g}" for name, value in figures.items()) + "\n"
    run = compensation_record.read_run(run_folder(tmp_path, "schematic", text))
    assert run[0] == figures and run[1] == []
    record, clean = compensation_record.record(run, run, {"ss_cold": run})
    assert clean
    assert "no value" not in record
    assert record.splitlines()[0].startswith("Generated by scripts/compensation_record.py")


def test_record_lists_missing_figures_and_failures(tmp_path):
    figures = complete_figures()
    del figures["chosen_pm_10p_deg"]
    text = "\n".join(f"{name} = {value:g}" for name, value in figures.items())
    text += "\ncompensation.py: chosen/ota_loop_10p: ngspice exited with 1\n"
    run = compensation_record.read_run(run_folder(tmp_path, "schematic", text))
    record, clean = compensation_record.record(run, run, {"ff_hot": run})
    assert not clean
    assert "no value: chosen_pm_10p_deg" in record
    assert "chosen/ota_loop_10p: ngspice exited with 1" in record
    assert "no value: ff_hot chosen_pm_10p_deg" in record


@pytest.mark.parametrize("text", ["", "compensation.py: every run failed\n", "chosen_gain_db = high\n"])
def test_record_without_figures_fails(tmp_path, text):
    with pytest.raises(SystemExit):
        compensation_record.read_run(run_folder(tmp_path, "schematic", text))


def test_record_without_run_fails(tmp_path):
    with pytest.raises(SystemExit):
        compensation_record.read_run(tmp_path / "absent")
