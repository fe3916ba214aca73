# ===========================================================================
# test_model_fit.py       Known-answer tests of the model fits
# ===========================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import model_fit                                           # noqa: E402


def log_sweep(start, stop, per_decade):
    count = int(round(np.log10(stop / start) * per_decade)) + 1
    return np.logspace(np.log10(start), np.log10(stop), count)


def close(value, expected, tolerance):
    return abs(value / expected - 1) <= tolerance


# ---------------------------------------------------------------------------
# Open-loop response
# ---------------------------------------------------------------------------

OPEN_LOOP = {"a0": 1.2e4, "f_p1": 14.0, "f_z": 4.0e5, "f_rz": 2.0e6, "f_0": 1.2e6, "q": 1.25}


def test_open_loop_known_answer(capsys):
    freq = log_sweep(1, 1e8, 20)
    fitted = model_fit.fit_open_loop(freq, model_fit.open_loop(freq, **OPEN_LOOP))
    for name, value in OPEN_LOOP.items():
        assert close(fitted[name], value, 0.02), (name, fitted[name], value)
    assert "fit open_loop" in capsys.readouterr().out


def test_open_loop_pair_below_zero():
    expected = dict(OPEN_LOOP, f_z=3.0e6, f_rz=8.0e5, f_0=5.0e5, q=0.6)
    freq = log_sweep(1, 1e8, 20)
    fitted = model_fit.fit_open_loop(freq, model_fit.open_loop(freq, **expected))
    for name, value in expected.items():
        assert close(fitted[name], value, 0.02), (name, fitted[name], value)


def test_open_loop_inverted_sign_fails():
    # A loop gain of the wrong sign has no fit of this form
    freq = log_sweep(1, 1e8, 20)
    with pytest.raises(SystemExit):
        model_fit.fit_open_loop(freq, -model_fit.open_loop(freq, **OPEN_LOOP))


def test_open_loop_too_low_fails():
    freq = log_sweep(1, 1e8, 20)
    with pytest.raises(SystemExit):
        model_fit.fit_open_loop(freq, model_fit.open_loop(freq, **dict(OPEN_LOOP, a0=3.0)))


# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("alpha", [0.9, 1.0, 1.2])
def test_noise_known_answer(alpha):
    freq = log_sweep(1, 1e5, 10)
    density = np.sqrt(3.0e-14 + 2.8e-9 / freq ** alpha)
    fitted = model_fit.fit_noise(freq, density)
    assert close(fitted["s_white"], 3.0e-14, 0.02)
    assert close(fitted["k_flicker"], 2.8e-9, 0.02)
    assert abs(fitted["alpha_flicker"] - alpha) < 0.01


def test_noise_garbled_spectrum_fails():
    freq = log_sweep(1, 1e5, 10)
    density = np.where(np.arange(len(freq)) % 2, 1e-3, 1e-9)
    with pytest.raises(SystemExit):
        model_fit.fit_noise(freq, density)


def test_noise_outside_band_fails():
    freq = log_sweep(2e3, 1e5, 10)
    with pytest.raises(SystemExit):
        model_fit.fit_noise(freq, np.full_like(freq, 1e-7))


# ---------------------------------------------------------------------------
# Pseudo-resistor law
# ---------------------------------------------------------------------------

THERMAL = 0.02585


def law_sweeps(a_n, a_p, n_p):
    volts = np.arange(-0.35, 0.3501, 0.005)
    g_sweep = np.column_stack([volts, model_fit.pseudo_resistor(volts, 0.0, a_n, a_p, n_p, THERMAL)])
    f_sweep = np.column_stack([volts, model_fit.pseudo_resistor(0.0, volts, a_n, a_p, n_p, THERMAL)])
    return g_sweep, f_sweep


@pytest.mark.parametrize("a_n, a_p", [(1.1e-14, 3.0e-15), (3.0e-15, 1.1e-14)])
def test_pseudo_resistor_unequal_devices(a_n, a_p):
    fitted = model_fit.fit_pseudo_resistor(*law_sweeps(a_n, a_p, 1.6), THERMAL)
    assert close(fitted["a_n"], a_n, 0.02)
    assert close(fitted["a_p"], a_p, 0.02)
    assert close(fitted["n_p"], 1.6, 0.02)


def test_pseudo_resistor_sweeps_in_either_order():
    # The two sweeps are not interchangeable: swapped, the pfet's body term
    # sits on the wrong terminal and the fit lands elsewhere or fails.
    g_sweep, f_sweep = law_sweeps(1.1e-14, 3.0e-15, 1.6)
    try:
        fitted = model_fit.fit_pseudo_resistor(f_sweep, g_sweep, THERMAL)
    except SystemExit:
        return
    assert not close(fitted["a_p"], 3.0e-15, 0.02) or not close(fitted["n_p"], 1.6, 0.02)


def test_pseudo_resistor_reversed_sign_fails():
    # A sweep read with the wrong current sign has no point of either sign
    g_sweep, f_sweep = law_sweeps(1.1e-14, 3.0e-15, 1.6)
    g_sweep[:, 1] *= -1
    with pytest.raises(SystemExit):
        model_fit.fit_pseudo_resistor(g_sweep, f_sweep, THERMAL)


def test_quiescent_level_known_answer():
    # With the nfet alone, a_n (1 - exp(-v / UT)) = i has v = -UT ln(1 - i / a_n)
    law = {"a_n": 1e-14, "a_p": 1e-30, "n_p": 1.5}
    levels = np.arange(-0.05, 0.2, 0.002)
    level = model_fit.quiescent_level(law, THERMAL, levels, np.full_like(levels, 5e-15))
    assert level == pytest.approx(-THERMAL * np.log(1 - 0.5), abs=2e-4)


def test_quiescent_level_out_of_reach_fails():
    law = {"a_n": 1e-14, "a_p": 1e-30, "n_p": 1.5}
    levels = np.arange(-0.05, 0.2, 0.002)
    with pytest.raises(SystemExit):
        model_fit.quiescent_level(law, THERMAL, levels, np.full_like(levels, 2e-14))


# ---------------------------------------------------------------------------
# Tail current against the input common mode
# ---------------------------------------------------------------------------

def tail_sweep(centre, slope, rail=0.9):
    volts = np.arange(0.1, 0.98, 0.002)
    supply = 455e-9 + 150e-9 / (1 + np.exp((volts - centre) / slope))
    output = np.where(volts < rail, volts, 1.0)
    supply = np.where(volts < rail, supply, 1e-10)
    return volts, output, supply


@pytest.mark.parametrize("centre, slope", [(0.68, 0.030), (0.55, 0.045)])
def test_tail_known_answer(centre, slope):
    fitted = model_fit.fit_tail(*tail_sweep(centre, slope))
    assert close(fitted["v_cm_slope"], slope, 0.03)
    assert abs(fitted["v_cm_knee"] - (centre - slope * np.log(2))) < 2e-3


def test_tail_rail_points_left_out():
    # Past the rail the supply collapses; those points must not set the floor
    volts, output, supply = tail_sweep(0.68, 0.03, rail=0.8)
    fitted = model_fit.fit_tail(volts, output, supply)
    assert close(fitted["v_cm_slope"], 0.03, 0.05)


def test_tail_flat_current_fails():
    volts, output, _ = tail_sweep(0.68, 0.03)
    with pytest.raises(SystemExit):
        model_fit.fit_tail(volts, output, np.full_like(volts, 6e-7))


# ---------------------------------------------------------------------------
# Deck assembly and environment
# ---------------------------------------------------------------------------

def test_compose_keeps_title_and_sets_params(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("* bench.sp   title\n.include $ROOT/cells/x.spice\nR1 a 0 1k\n.end\n")
    path = model_fit.compose(deck, tmp_path, "header.spice", "cells.spice", {"step_p": 0.3})
    lines = path.read_text().splitlines()
    assert lines[0] == "* bench.sp   title"
    assert lines[1:3] == [".include header.spice", ".include cells.spice"]
    assert f".include {ROOT}/cells/x.spice" in lines
    assert lines[-2] == ".param step_p=0.3" and lines[-1] == ".end"


def test_environment_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit):
        model_fit.environment()


# ---------------------------------------------------------------------------
# Step comparison
# ---------------------------------------------------------------------------

import compare_steps                                       # noqa: E402


@pytest.mark.parametrize("first, second, expected", [
    (1.0, 2.0, True), (1.0, 2.1, False), (0.0, 0.0, True), (0.0, 0.1, False), (0.3, 0.1, False),
])
def test_step_agreement_either_order(first, second, expected):
    assert compare_steps.agree(first, second) is expected
    assert compare_steps.agree(second, first) is expected
