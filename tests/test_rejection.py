# ===========================================================================
# test_rejection.py       Known-answer tests of rejection.py
# ===========================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from test_measure import assert_failed, figures

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "rejection.py"
CASES = ROOT / "tests" / "cases"
RUNS = ("dm", "cm", "ps")


# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

def sweep(start=10.0, stop=1000.0, per_decade=20):
    count = round(np.log10(stop / start) * per_decade)
    return start * 10 ** (np.arange(count + 1) / per_decade)


def write_case(path, freq, placements, names=RUNS):
    # Same layout as ngspice wrdata with wr_singlescale and wr_vecnames
    headers, columns = ["frequency"], [freq]
    plot = 1
    for placement in placements:
        for name in names:
            values = np.broadcast_to(np.asarray(placement[name], dtype=complex), freq.shape)
            headers += [f"ac{plot}.{name}"] * 2
            columns += [values.real, values.imag]
            plot += 1
    lines = ["".join(f" {header:<15}" for header in headers)]
    lines += ["".join(f"{value: .8e} " for value in row) for row in np.column_stack(columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


def placement(gain_db, cmrr_db, psrr_db, phase=0.0):
    gain = 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase))
    return {"dm": gain,
            "cm": -abs(gain) * 10 ** (-cmrr_db / 20),
            "ps": 1j * abs(gain) * 10 ** (-psrr_db / 20)}


def run(*args, cwd):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], cwd=cwd,
                          env=environment, capture_output=True, text=True, timeout=60)


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_flat_transfers(tmp_path):
    write_case(tmp_path / "rejection.dat", sweep(), [placement(34.0, 73.0, 80.0, phase=-5)])
    result = figures(run("rejection.dat", cwd=tmp_path))
    assert result["gain_50hz_db"] == pytest.approx(34.0, abs=0.01)
    assert result["cmrr_50hz_db"] == pytest.approx(73.0, abs=0.01)
    assert result["psrr_50hz_db"] == pytest.approx(80.0, abs=0.01)


def test_sloped_transfer_read_between_points(tmp_path):
    # Common mode rising 20 dB a decade, 1 mV/V at exactly 50 Hz, which lies
    # between two points of a 20-a-decade sweep from 10 Hz
    freq = sweep()
    case = placement(20 * np.log10(50.0), 90.0, 90.0)
    case["cm"] = 1e-3 * freq / 50.0
    write_case(tmp_path / "rejection.dat", freq, [case])
    result = figures(run("rejection.dat", cwd=tmp_path))
    assert result["cmrr_50hz_db"] == pytest.approx(20 * np.log10(50.0 / 1e-3), abs=0.01)

    result = figures(run("rejection.dat", "--freq", 100, cwd=tmp_path))
    assert result["cmrr_100hz_db"] == pytest.approx(20 * np.log10(50.0 / 2e-3), abs=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_placement_in_either_order(tmp_path, order):
    # The worst common-mode and the worst supply figure come from different placements
    cases = [placement(34.0, 70.0, 85.0), placement(33.9, 76.0, 79.0)][::order]
    labels = ["inn", "inp"][::order]
    write_case(tmp_path / "rejection.dat", sweep(), cases)
    result = figures(run("rejection.dat", "--placements", *labels, cwd=tmp_path))
    assert result["gain_50hz_db"] == pytest.approx(33.9, abs=0.01)
    assert result["cmrr_50hz_db"] == pytest.approx(70.0, abs=0.01)
    assert result["psrr_50hz_db"] == pytest.approx(79.0, abs=0.01)
    assert result["cmrr_inn_50hz_db"] == pytest.approx(70.0, abs=0.01)
    assert result["psrr_inp_50hz_db"] == pytest.approx(79.0, abs=0.01)


def test_matched_placement_left_out_of_worst(tmp_path):
    cases = [placement(34.0, 74.0, 80.0), placement(34.0, 60.0, 70.0), placement(34.0, 75.0, 81.0)]
    write_case(tmp_path / "rejection.dat", sweep(), cases)
    result = figures(run("rejection.dat", "--placements", "inn", "equal", "inp",
                         "--matched", "equal", cwd=tmp_path))
    assert result["cmrr_50hz_db"] == pytest.approx(74.0, abs=0.01)
    assert result["psrr_50hz_db"] == pytest.approx(80.0, abs=0.01)
    assert result["cmrr_equal_50hz_db"] == pytest.approx(60.0, abs=0.01)


def test_ngspice_controlled_sources(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    shutil.copy(CASES / "rejection_sources.sp", tmp_path)
    simulation = subprocess.run([ngspice, "-b", "rejection_sources.sp"], cwd=tmp_path,
                                capture_output=True, text=True, timeout=120)
    assert simulation.returncode == 0, simulation.stdout + simulation.stderr
    result = figures(run("rejection.dat", "--placements", "one", "two", cwd=tmp_path))
    assert result["gain_50hz_db"] == pytest.approx(20 * np.log10(50.0), abs=0.01)
    assert result["cmrr_one_50hz_db"] == pytest.approx(20 * np.log10(50.0 / 0.01), abs=0.01)
    assert result["cmrr_50hz_db"] == pytest.approx(20 * np.log10(50.0 / 0.02), abs=0.01)
    assert result["psrr_50hz_db"] == pytest.approx(20 * np.log10(50.0 / 0.001), abs=0.01)


def test_several_frequencies(tmp_path):
    # A low-pass signal path against a supply path rising above 200 Hz: the
    # rejection at 1 kHz sits below that at 50 Hz by the known amount.
    freq = sweep(1.0, 10e3)
    signal = 50.0 / (1 + 1j * freq / 2000.0)
    supply = 1e-3 * (1 + 1j * freq / 200.0)
    case = {"dm": signal, "cm": 1e-4 * np.ones_like(freq), "ps": supply}
    write_case(tmp_path / "rejection.dat", freq, [case])
    result = figures(run("rejection.dat", "--freq", 50, "--freq", 1000, cwd=tmp_path))

    def expected(at):
        return 20 * np.log10(abs(50.0 / (1 + 1j * at / 2000.0)) / abs(1e-3 * (1 + 1j * at / 200.0)))
    assert result["psrr_50hz_db"] == pytest.approx(expected(50.0), abs=0.05)
    assert result["psrr_1000hz_db"] == pytest.approx(expected(1000.0), abs=0.05)
    assert result["psrr_50hz_db"] - result["psrr_1000hz_db"] > 10
    assert len(result) == 6


# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------

def test_missing_file(tmp_path):
    assert_failed(run("rejection.dat", cwd=tmp_path))


def test_garbled_line(tmp_path):
    path = write_case(tmp_path / "rejection.dat", sweep(), [placement(34.0, 73.0, 80.0)])
    lines = path.read_text().splitlines()
    lines[5] = lines[5][:40] + " garbled"
    path.write_text("\n".join(lines) + "\n")
    assert_failed(run("rejection.dat", cwd=tmp_path))


def test_runs_in_wrong_order(tmp_path):
    write_case(tmp_path / "rejection.dat", sweep(), [placement(34.0, 73.0, 80.0)],
               names=("dm", "ps", "cm"))
    assert_failed(run("rejection.dat", cwd=tmp_path))


def test_incomplete_placement(tmp_path):
    write_case(tmp_path / "rejection.dat", sweep(), [placement(34.0, 73.0, 80.0)],
               names=("dm", "cm"))
    assert_failed(run("rejection.dat", cwd=tmp_path))


def test_source_never_applied(tmp_path):
    case = placement(34.0, 73.0, 80.0)
    case["cm"] = 0.0
    write_case(tmp_path / "rejection.dat", sweep(), [case])
    assert_failed(run("rejection.dat", cwd=tmp_path))


@pytest.mark.parametrize("extra", [
    ["--freq", 5],
    ["--freq", 2000],
    ["--freq", 50, "--freq", 2000],
    ["--freq", 50, "--freq", 50.0],
    ["--placements", "inn", "inp"],
    ["--placements", "in-n"],
    ["--placements", "inn", "--matched", "inp"],
    ["--placements", "inn", "--matched", "inn"],
])
def test_bad_arguments(tmp_path, extra):
    write_case(tmp_path / "rejection.dat", sweep(), [placement(34.0, 73.0, 80.0)])
    assert_failed(run("rejection.dat", *extra, cwd=tmp_path))
