# ===========================================================================
# test_layout_rules.py    Known-answer tests of the layout rule check
# ===========================================================================

import os
import struct
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LAYOUT = ROOT / "layout"

sys.path.insert(0, str(LAYOUT))
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import check_rules
import layout_png
import rule_layouts

CLEAN, VIOLATION, UNDECIDED = 0, 1, 2

# ---------------------------------------------------------------------------
# Expected answers
# ---------------------------------------------------------------------------

#   case                          exit code    rule flagged
LU_B_CASES = [
    ("lu_tap_19",                  CLEAN,       None),
    ("lu_tap_21",                  VIOLATION,   "LU.b at (0.500, 1.000) um"),
    ("lu_tap_diagonal_13",         CLEAN,       None),
    ("lu_tap_diagonal_15",         VIOLATION,   "LU.b"),
    ("lu_tap_at_185_7",            CLEAN,       None),
    ("lu_tap_at_19_8",             VIOLATION,   "LU.b"),
    ("lu_ring_38",                 CLEAN,       None),
    ("lu_ring_42",                 VIOLATION,   "LU.b at (1.000, 1.000) um"),
    ("lu_tap_21_subcell",          VIOLATION,   "LU.b at (0.500, 1.000) um"),
    ("lu_long_strip",              VIOLATION,   "LU.b at (24.000, 1.000) um"),
    ("lu_tap_in_nwell",            VIOLATION,   "LU.b"),
    ("lu_tap_under_pwell_block",   VIOLATION,   "LU.b"),
    ("lu_tap_without_psd",         VIOLATION,   "LU.b"),
    ("lu_nplus_in_nwell",          CLEAN,       None),
    ("lu_nplus_under_nsd_block",   CLEAN,       None),
    ("lu_tap_only",                UNDECIDED,   None),
]

WIDE_CASES = [
    ("m1_space_022",               CLEAN,       None),
    ("m1_space_021",               VIOLATION,   "M1.e"),
    ("m1_width_030",               CLEAN,       None),
    ("m1_width_032",               VIOLATION,   "M1.e"),
    ("m1_width_035_space_023",     CLEAN,       None),
    ("m2_space_024",               CLEAN,       None),
    ("m2_space_023",               VIOLATION,   "M2.e at (1.115, 4.500) um"),
    ("m2_width_035",               CLEAN,       None),
    ("m2_width_039",               CLEAN,       None),
    ("m2_width_040",               VIOLATION,   "M2.e"),
    ("m2_run_100",                 CLEAN,       None),
    ("m2_run_110",                 VIOLATION,   "M2.e"),
    ("m2_split_wide_line",         VIOLATION,   "M2.e"),
    ("m2_two_wide_024",            CLEAN,       None),
    ("m2_two_wide_023",            VIOLATION,   "M2.e"),
    ("m2_beside_m3",               CLEAN,       None),
    ("m3_space_023",               VIOLATION,   "M3.e"),
    ("m4_space_023",               VIOLATION,   "M4.e"),
    ("m5_space_023",               VIOLATION,   "M5.e"),
    ("m3_notch_024",               CLEAN,       None),
    ("m3_notch_023",               VIOLATION,   "M3.e"),
    ("m3_huge_space_050",          VIOLATION,   "M3.f"),
    ("m3_huge_space_060",          CLEAN,       None),
    ("m3_huge_width_10",           CLEAN,       None),
    ("m3_huge_run_10",             CLEAN,       None),
    ("m1_huge_space_050",          VIOLATION,   "M1.f"),
    ("tm2_space_49",               VIOLATION,   "TM2.bR"),
    ("tm2_space_50",               CLEAN,       None),
    ("tm2_width_5",                CLEAN,       None),
    ("tm2_run_50",                 CLEAN,       None),
    ("tm2_over_inductor",          CLEAN,       None),
]


# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

def check(case, folder, capsys, *options):
    path = rule_layouts.build(case, folder)
    code = check_rules.main([str(path), *options])
    return code, capsys.readouterr().out


def places(output):
    return [line.strip() for line in output.splitlines() if line.startswith("  ")]


def assert_answer(code, output, expected, flagged):
    assert code == expected, output
    found = places(output)
    if expected == VIOLATION:
        assert found and all(line.startswith(flagged.split()[0] + " ") for line in found), output
        assert any(line.startswith(flagged) for line in found), output
    else:
        assert not found, output
    if expected == UNDECIDED:
        assert "cannot decide" in output


# ---------------------------------------------------------------------------
# Rules
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("case, expected, flagged", LU_B_CASES)
def test_lu_b(case, expected, flagged, tmp_path, capsys):
    code, output = check(case, tmp_path, capsys, "--check", "lu_b")
    assert_answer(code, output, expected, flagged)


@pytest.mark.parametrize("case, expected, flagged", WIDE_CASES)
def test_wide_space(case, expected, flagged, tmp_path, capsys):
    code, output = check(case, tmp_path, capsys, "--check", "wide_space")
    assert_answer(code, output, expected, flagged)


def test_rule_values_from_kit(tmp_path, capsys):
    code, output = check("cell_clean", tmp_path, capsys)
    assert code == CLEAN, output
    assert "LU.b    N+ within 20 um of a substrate tie" in output
    assert "M1.e    0.22 um beside Metal1 wider than 0.3 um over a run above 1 um" in output
    assert "M4.f    0.6 um beside Metal4 wider than 10 um over a run above 10 um" in output
    assert "TM2.bR  5 um beside TopMetal2 wider than 5 um over a run above 50 um" in output


def test_both_rules_in_one_cell(tmp_path, capsys):
    code, output = check("cell_with_both", tmp_path, capsys)
    assert code == VIOLATION, output
    assert {line.split()[0] for line in places(output)} == {"LU.b", "M2.e"}


# ---------------------------------------------------------------------------
# Inputs that cannot be judged
# ---------------------------------------------------------------------------

def run_script(*arguments, environment=None):
    return subprocess.run([sys.executable, str(LAYOUT / "check_rules.py"), *map(str, arguments)],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def test_missing_gds_fails(tmp_path):
    result = run_script(tmp_path / "absent.gds")
    assert result.returncode == UNDECIDED, result.stdout + result.stderr
    assert "not found" in result.stdout


def test_unreadable_gds_fails(tmp_path):
    path = tmp_path / "garbage.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 8)
    code = check_rules.main([str(path)])
    assert code == UNDECIDED


def test_unknown_layer_fails(tmp_path, capsys):
    code, output = check("cell_unknown_layer", tmp_path, capsys)
    assert code == UNDECIDED, output
    assert "250/0" in output


def test_missing_kit_fails(tmp_path):
    path = rule_layouts.build("cell_clean", tmp_path)
    environment = dict(os.environ)
    environment["PDK_ROOT"] = str(tmp_path / "nokit")
    result = run_script(path, environment=environment)
    assert result.returncode == UNDECIDED, result.stdout + result.stderr
    assert "not found" in result.stdout


def test_two_top_cells_fail(tmp_path, capsys):
    path = rule_layouts.build("cell_clean", tmp_path)
    layout = check_rules.db.Layout()
    layout.read(str(path))
    layout.create_cell("SPARE")
    layout.write(str(path))
    assert check_rules.main([str(path)]) == UNDECIDED
    assert check_rules.main([str(path), "--top", "TOP"]) == CLEAN


# ---------------------------------------------------------------------------
# Layout picture
# ---------------------------------------------------------------------------

def test_layout_png(tmp_path):
    gds = rule_layouts.build("plot_sample", tmp_path)
    png = tmp_path / "figures" / "plot_sample.png"
    assert layout_png.main([str(gds), "--output", str(png)]) == 0
    data = png.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    width, height = struct.unpack(">II", data[16:24])
    assert width == layout_png.WIDTH_PX and 0 < height
    assert len(data) < layout_png.LIMIT_BYTES
    assert b"tEXt" not in data


def test_layout_png_missing_gds_fails(tmp_path):
    assert layout_png.main([str(tmp_path / "absent.gds"), "--output",
                            str(tmp_path / "absent.png")]) != 0
    assert not (tmp_path / "absent.png").exists()
