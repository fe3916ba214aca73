# ===========================================================================
# test_chop.py            Known-answer tests of the clocked-bench scripts
# ===========================================================================

import numpy as np
import pytest

from test_measure import assert_failed, figures, run, write_wrdata

F_CH = 16384.0
TONES = [1000, 1500, 2000, 2500, 3000, 3500, 4000]


def triangle(time, frequency, peak_to_peak):
    phase = (time * frequency) % 1.0
    return peak_to_peak * (2 * np.abs(phase - 0.5) - 0.5)


# ---------------------------------------------------------------------------
# chop_tones.py
# ---------------------------------------------------------------------------

def tones_case(tmp_path, corner, gain=50.0, offset=0.012, ripple=0.02, sign=1.0, step=1e-6,
               name="tran.dat"):
    time = np.arange(0, 30e-3 + step / 2, step)
    vin = np.zeros_like(time)
    vout = offset + 0.3 * (time - 15e-3) * 1e-3 + triangle(time, F_CH, ripple)
    for tone, amplitude in zip([100] + TONES, [0.5e-3] + [0.2e-3] * len(TONES)):
        response = sign * gain / (1 + 1j * tone / corner)
        vin += amplitude * np.sin(2 * np.pi * tone * time)
        vout += amplitude * abs(response) * np.sin(2 * np.pi * tone * time + np.angle(response))
    idd = np.full_like(time, 0.8e-6)
    vdd = np.full_like(time, 1.0)
    return write_wrdata(tmp_path / name, [("time", time), ("vin", vin), ("vout", vout),
                                          ("idd", idd), ("vdd", vdd)])


def tones_args(name="tran.dat"):
    return [name, "--start", 10e-3, "--stop", 30e-3, "--reference", 100, "--tones", *TONES]


@pytest.mark.parametrize("corner", [1400.0, 2500.0, 3600.0])
def test_tones_single_pole(tmp_path, corner):
    tones_case(tmp_path, corner)
    result = figures(run("chop_tones.py", *tones_args(), run_dir=tmp_path))
    # A single pole reads -3 dB at its corner; the midband tone sits 0.0 dB low
    assert result["f_high_hz"] == pytest.approx(corner, rel=0.03)
    assert result["gain_db"] == pytest.approx(20 * np.log10(50.0 / abs(1 + 1j * 100 / corner)), abs=0.01)
    assert result["out_offset_mv"] == pytest.approx(12.0, abs=0.2)
    assert result["ripple_mvpp"] == pytest.approx(20.0, rel=0.05)
    assert result["power_uw"] == pytest.approx(0.8, rel=1e-6)


def test_tones_gain_factor_two(tmp_path):
    tones_case(tmp_path, 2500.0, gain=25.0)
    result = figures(run("chop_tones.py", *tones_args(), run_dir=tmp_path))
    assert result["gain_db"] == pytest.approx(20 * np.log10(25.0 / abs(1 + 1j * 100 / 2500.0)), abs=0.01)


def test_tones_inverted_output_fails(tmp_path):
    tones_case(tmp_path, 2500.0, sign=-1.0)
    assert_failed(run("chop_tones.py", *tones_args(), run_dir=tmp_path))


@pytest.mark.parametrize("corner", [12000.0, 500.0])
def test_tones_corner_not_bracketed_fails(tmp_path, corner):
    tones_case(tmp_path, corner)
    assert_failed(run("chop_tones.py", *tones_args(), run_dir=tmp_path))


def test_tones_bad_inputs_fail(tmp_path):
    path = tones_case(tmp_path, 2500.0)
    lines = path.read_text().splitlines()
    lines[300] = lines[300].replace("e", "x", 1)
    (tmp_path / "garbled.dat").write_text("\n".join(lines) + "\n")
    (tmp_path / "uneven.dat").write_text("\n".join(lines[:20000] + lines[20001:]) + "\n")
    for name in ("garbled.dat", "uneven.dat", "absent.dat"):
        assert_failed(run("chop_tones.py", *tones_args(name), run_dir=tmp_path))
    for extra in (["--start", 40e-3], ["--tones", 4000, 3000], ["--tones", 50]):
        arguments = tones_args() + extra
        assert_failed(run("chop_tones.py", *arguments, run_dir=tmp_path))


# ---------------------------------------------------------------------------
# chop_op.py
# ---------------------------------------------------------------------------

def op_case(tmp_path, margin_p1, margin_p2, spike=-0.2, name="op.dat"):
    # Phase 1 while a 16.384 kHz square is high, phase 2 while it is low,
    # with 300 ns gaps, and a margin dip at every edge that must be ignored
    step = 50e-9
    time = np.arange(0, 2e-3 + step / 2, step)
    phase = (time * F_CH) % 1.0
    p1 = np.where((phase > 0.01) & (phase < 0.49), 1.0, 0.0)
    p2 = np.where((phase > 0.51) & (phase < 0.99), 1.0, 0.0)
    near_edge = (np.abs(phase - 0.5) < 0.015) | (phase < 0.015) | (phase > 0.985)
    columns = [("time", time), ("vout", 0.025 + 0.01 * np.sin(2 * np.pi * F_CH * time)),
               ("ref", np.full_like(time, 0.36)), ("vdd", np.full_like(time, 1.0)),
               ("p1", p1), ("p2", p2)]
    for device, (first, second) in zip(["m_ta", "m_m4"], zip(margin_p1, margin_p2)):
        values = np.where(p1 > 0.5, first, second)
        columns.append((device, np.where(near_edge, spike, values)))
    return write_wrdata(tmp_path / name, columns)


@pytest.mark.parametrize("order", [1, -1])
def test_op_least_margin_in_either_phase(tmp_path, order):
    first, second = [0.05, 0.08], [0.09, 0.03]
    op_case(tmp_path, *([first, second][::order]))
    result = figures(run("chop_op.py", "op.dat", "--start", 0.1e-3, "--stop", 1.9e-3, run_dir=tmp_path))
    assert result["sat_margin_mv"] == pytest.approx(30.0, abs=1e-6)
    assert result["m_ta_mv"] == pytest.approx(50.0, abs=1e-6)
    assert result["m_m4_mv"] == pytest.approx(30.0, abs=1e-6)
    assert result["out_offset_mv"] == pytest.approx(25.0, abs=0.5)
    assert result["ref_ratio"] == pytest.approx(0.36, abs=1e-9)


def test_op_negative_margin_shows(tmp_path):
    op_case(tmp_path, [0.05, 0.08], [-0.02, 0.03])
    result = figures(run("chop_op.py", "op.dat", "--start", 0.1e-3, "--stop", 1.9e-3, run_dir=tmp_path))
    assert result["sat_margin_mv"] == pytest.approx(-20.0, abs=1e-6)


def test_op_edges_count_with_no_guard(tmp_path):
    op_case(tmp_path, [0.05, 0.08], [0.09, 0.03])
    result = figures(run("chop_op.py", "op.dat", "--start", 0.1e-3, "--stop", 1.9e-3, "--guard", 0,
                         run_dir=tmp_path))
    assert result["sat_margin_mv"] == pytest.approx(-200.0, abs=1e-6)


def test_op_bad_inputs_fail(tmp_path):
    op_case(tmp_path, [0.05, 0.08], [0.09, 0.03])
    for extra in (["--start", 1.9e-3, "--stop", 0.1e-3], ["--start", 0.1e-3, "--stop", 3e-3],
                  ["--start", 0.1e-3, "--stop", 0.12e-3]):
        assert_failed(run("chop_op.py", "op.dat", *extra, run_dir=tmp_path))
    assert_failed(run("chop_op.py", "absent.dat", "--start", 0.1e-3, "--stop", 1.9e-3, run_dir=tmp_path))


# ---------------------------------------------------------------------------
# chop_decay.py
# ---------------------------------------------------------------------------

def decay_case(tmp_path, tau, amplitude=0.05, name="hp.dat"):
    step = 1e-6
    time = np.arange(0, 60e-3 + step / 2, step)
    vout = np.where(time < 5e-3, 0.0, amplitude * np.exp(-(time - 5e-3) / tau)) + 0.004
    vout += triangle(time, F_CH, 0.03)
    return write_wrdata(tmp_path / name, [("time", time), ("vout", vout)])


def decay_args(name="hp.dat"):
    return [name, "--step", 5e-3, "--start", 6e-3, "--stop", 55e-3, "--period", 1 / F_CH]


@pytest.mark.parametrize("f_low", [0.5, 1.0, 2.0, 4.0])
def test_decay_known_corner(tmp_path, f_low):
    decay_case(tmp_path, 1 / (2 * np.pi * f_low))
    result = figures(run("chop_decay.py", *decay_args(), run_dir=tmp_path))
    assert result["f_low_hz"] == pytest.approx(f_low, rel=0.02)
    assert result["step_amplitude_mv"] == pytest.approx(50.0, rel=0.02)
    assert result["settled_level_mv"] == pytest.approx(4.0, abs=0.5)


def test_decay_rising_output_fails(tmp_path):
    decay_case(tmp_path, 0.16, amplitude=-0.05)
    assert_failed(run("chop_decay.py", *decay_args(), run_dir=tmp_path))


def test_decay_flat_output_fails(tmp_path):
    decay_case(tmp_path, 1e3)
    assert_failed(run("chop_decay.py", *decay_args(), run_dir=tmp_path))


@pytest.mark.parametrize("f_low", [0.25, 0.5, 1.0])
def test_decay_with_baseline_known_corner(tmp_path, f_low):
    # A slow decay whose level a free fit cannot tell from a drift
    decay_case(tmp_path, 1 / (2 * np.pi * f_low))
    result = figures(run("chop_decay.py", *decay_args(), "--baseline-start", 1e-3,
                         run_dir=tmp_path))
    assert result["f_low_hz"] == pytest.approx(f_low, rel=0.02)
    assert result["settled_level_mv"] == pytest.approx(4.0, abs=0.5)


def test_decay_baseline_outside_the_record_fails(tmp_path):
    decay_case(tmp_path, 0.16)
    assert_failed(run("chop_decay.py", *decay_args(), "--baseline-start", 4.99e-3,
                      run_dir=tmp_path))
    assert_failed(run("chop_decay.py", *decay_args(), "--baseline-start", -1e-3,
                      run_dir=tmp_path))


def test_decay_bad_inputs_fail(tmp_path):
    decay_case(tmp_path, 0.16)
    assert_failed(run("chop_decay.py", "hp.dat", "--step", 7e-3, "--start", 6e-3, "--stop", 55e-3,
                      "--period", 1 / F_CH, run_dir=tmp_path))
    assert_failed(run("chop_decay.py", *decay_args("absent.dat"), run_dir=tmp_path))


# ---------------------------------------------------------------------------
# chop_noise.py
# ---------------------------------------------------------------------------

import chop_noise                                          # noqa: E402


def raw_text(names, rows):
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(names)]
    lines.append("Values:")
    for point, row in enumerate(rows):
        lines.append(f" {point}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
    return "\n".join(lines) + "\n"


def noise_case(chopped_white, baseband_white, flicker_at_1hz, gain=50.0):
    # A pair device with white and 1/f noise, a mirror device with white noise
    # only, a bench resistor, each given at the output of a flat gain
    freq = np.logspace(0, np.log10(20e3), 400)
    pair = gain * np.sqrt(chopped_white ** 2 + flicker_at_1hz ** 2 / freq)
    mirror = gain * np.full_like(freq, baseband_white)
    bench = gain * np.full_like(freq, 1e-6)
    flicker_partial = gain * flicker_at_1hz / np.sqrt(freq)
    output = np.sqrt(pair ** 2 + mirror ** 2 + bench ** 2)
    names = ["frequency", "inoise_spectrum", "onoise_n.xdut.xota.xma1.nsg13_lv_pmos",
             "onoise_n.xdut.xota.xma1.nsg13_lv_pmos_flicker", "onoise_n.xdut.xota.xmcg.nsg13_lv_nmos",
             "onoise_rbenchdcn", "onoise_spectrum"]
    rows = np.column_stack([freq, output / gain, pair, flicker_partial, mirror, bench, output])
    return names, rows


def test_noise_raw_reader(tmp_path):
    names, rows = noise_case(100e-9, 50e-9, 5e-6)
    (tmp_path / "noise.raw").write_text(raw_text(names, rows))
    read_names, data = chop_noise.read_raw(tmp_path / "noise.raw")
    assert read_names == names
    assert np.allclose(data, rows, rtol=1e-12)
    assert set(chop_noise.device_totals(names)) == {"onoise_n.xdut.xota.xma1.nsg13_lv_pmos",
                                                  "onoise_n.xdut.xota.xmcg.nsg13_lv_nmos",
                                                  "onoise_rbenchdcn"}


def test_noise_raw_reader_short_file_fails(tmp_path):
    names, rows = noise_case(100e-9, 50e-9, 5e-6)
    text = raw_text(names, rows).splitlines()
    (tmp_path / "short.raw").write_text("\n".join(text[:-3]) + "\n")
    with pytest.raises(SystemExit):
        chop_noise.read_raw(tmp_path / "short.raw")
    with pytest.raises(SystemExit):
        chop_noise.read_raw(tmp_path / "absent.raw")


def test_noise_chopped_flicker_moves_to_f_ch():
    # The pair's 5 uV/rtHz at 1 Hz flicker would give 5 uV sqrt(ln 1000) in
    # band; moved to f_ch only its white floor and a trace of flicker remain
    names, rows = noise_case(100e-9, 50e-9, 5e-6)
    powers = chop_noise.band_powers(rows[:, 0], names, rows)
    total, groups = chop_noise.summary(powers)
    pair = np.sqrt(groups["pairs"])
    flicker_left = 5e-6 ** 2 * np.log((F_CH + 1000) / (F_CH + 1))
    flicker_left = 0.5 * (flicker_left + 5e-6 ** 2 * np.log((F_CH - 1) / (F_CH - 1000)))
    assert pair == pytest.approx(np.sqrt(100e-9 ** 2 * 999 + flicker_left), rel=0.01)
    assert np.sqrt(groups["second_stage"]) == pytest.approx(50e-9 * np.sqrt(999), rel=0.01)
    assert np.sqrt(groups["bench"]) == pytest.approx(1e-6 * np.sqrt(999), rel=0.01)
    assert total == pytest.approx(groups["pairs"] + groups["second_stage"], rel=1e-9)
    assert groups["chopped"] == pytest.approx(groups["pairs"], rel=1e-9)


def test_noise_short_sweep_fails():
    names, rows = noise_case(100e-9, 50e-9, 5e-6)
    short = rows[rows[:, 0] < 16e3]
    with pytest.raises(SystemExit):
        chop_noise.band_powers(short[:, 0], names, short)


# ---------------------------------------------------------------------------
# chop_record.py
# ---------------------------------------------------------------------------

RECORD_LOG = """\
chop_op tt: out_offset_mv=-2.2772, ref_ratio=0.35989
row output_level, met on the schematic: -2.27721 mV (at least -100, at most 100) at tt
chop_hp tt: ngspice: doAnalyses: TRAN:  Timestep too small
row highpass, not measured: 1 of 1 runs gave no value
Not a sign-off.
"""


def test_record_keeps_rows_and_failures(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(RECORD_LOG)
    output = tmp_path / "record.txt"
    result = run("chop_record.py", log, output, run_dir=None)
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    assert "output_level             met on the schematic: -2.27721 mV" in text
    assert "highpass                 not measured" in text
    assert "    ref_ratio=0.35989" in text
    assert "Timestep too small" in text


def test_record_without_rows_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("chop_op tt: out_offset_mv=1\n")
    result = run("chop_record.py", log, tmp_path / "record.txt", run_dir=None)
    assert result.returncode == 2
    assert "no row verdict" in result.stderr


def test_record_missing_log_fails(tmp_path):
    result = run("chop_record.py", tmp_path / "none.log", tmp_path / "record.txt", run_dir=None)
    assert result.returncode == 2
