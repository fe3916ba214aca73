# ===========================================================================
# test_measure.py         Known-answer tests of the measurement scripts
# ===========================================================================

import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPTS = ROOT / "scripts"
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")

# The scripts find wrdata.py in their own folder
sys.path.insert(0, str(SCRIPTS))
import wrdata


# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

def write_wrdata(path, columns):
    # Same layout as ngspice wrdata with wr_singlescale and wr_vecnames
    names = [name for name, _ in columns]
    values = np.column_stack([np.asarray(column, dtype=float) for _, column in columns])
    lines = ["".join(f" {name:<15}" for name in names)]
    lines += ["".join(f"{value: .8e} " for value in row) for row in values]
    path.write_text("\n".join(lines) + "\n")
    return path


def complex_pair(name, values):
    return [(name, np.real(values)), (name, np.imag(values))]


def run(script, *args, run_dir, cwd=ROOT):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if run_dir is not None:
        environment["SIGNOFF_DIR"] = str(run_dir)
    return subprocess.run([sys.executable, str(SCRIPTS / script), *map(str, args)],
                          cwd=cwd, env=environment, capture_output=True, text=True, timeout=60)


def run_many(script, argument_lists, run_dir):
    # Two processes at a time
    with ThreadPoolExecutor(max_workers=2) as pool:
        return list(pool.map(lambda arguments: run(script, *arguments, run_dir=run_dir),
                             argument_lists))


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"not a figure line: {line!r}"
        values[match[1]] = float(match[2])
    return values


def assert_failed(result):
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.strip() and "Traceback" not in result.stderr, result.stderr


def simulate(tmp_path, deck):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    shutil.copy(CASES / deck, tmp_path / deck)
    simulation = subprocess.run([ngspice, "-b", deck], cwd=tmp_path, capture_output=True,
                                text=True, timeout=120)
    assert simulation.returncode == 0, simulation.stdout + simulation.stderr


def log_sweep(start, stop, per_decade):
    count = round(np.log10(stop / start) * per_decade)
    return start * 10 ** (np.arange(count + 1) / per_decade)


# ---------------------------------------------------------------------------
# ac_response.py
# ---------------------------------------------------------------------------

def band_pass(freq, gain, f_low, f_high, order):
    # Poles placed so that the -3.01 dB points of each skirt land on f_low and f_high
    spread = np.sqrt(10 ** (3.01 / (10 * order)) - 1)
    s = 1j * freq
    high_pass = (s / (f_low * spread)) / (1 + s / (f_low * spread))
    low_pass = 1 / (1 + s / (f_high / spread))
    return gain * high_pass ** order * low_pass ** order


def ac_case(tmp_path, transfer, freq, name="ac.dat", vector="h"):
    return write_wrdata(tmp_path / name, [("frequency", freq)] + complex_pair(vector, transfer))


@pytest.mark.parametrize("order", [1, 2])
@pytest.mark.parametrize("per_decade", [10, 20])
def test_ac_corners(tmp_path, order, per_decade):
    freq = log_sweep(0.01, 1e6, per_decade)
    transfer = band_pass(freq, 50.0, 1.5, 1800.0, order)
    ac_case(tmp_path, transfer, freq)
    result = figures(run("ac_response.py", "ac.dat", run_dir=tmp_path))

    exact_100 = 20 * np.log10(abs(band_pass(np.array([100.0]), 50.0, 1.5, 1800.0, order)[0]))
    assert result["gain_db"] == pytest.approx(exact_100, abs=0.02)
    assert result["peak_db"] == pytest.approx(20 * np.log10(np.max(np.abs(transfer))), abs=0.005)
    assert result["f_low_hz"] == pytest.approx(1.5, rel=0.02)
    assert result["f_high_hz"] == pytest.approx(1800.0, rel=0.02)


def test_ac_inverting_transfer_judged_by_magnitude(tmp_path):
    freq = log_sweep(0.01, 1e6, 20)
    ac_case(tmp_path, -band_pass(freq, 50.0, 1.5, 1800.0, 1), freq)
    result = figures(run("ac_response.py", "ac.dat", run_dir=tmp_path))
    assert result["gain_db"] == pytest.approx(20 * np.log10(50.0), abs=0.02)
    assert result["f_low_hz"] == pytest.approx(1.5, rel=0.02)
    assert result["f_high_hz"] == pytest.approx(1800.0, rel=0.02)


def test_ac_gain_at_other_frequency(tmp_path):
    freq = log_sweep(0.01, 1e6, 20)
    ac_case(tmp_path, band_pass(freq, 50.0, 1.5, 1800.0, 1), freq)
    result = figures(run("ac_response.py", "ac.dat", "--at", 1800, run_dir=tmp_path))
    assert result["gain_db"] == pytest.approx(20 * np.log10(50.0) - 3.01, abs=0.03)


def test_ac_expression_names_with_spaces(tmp_path):
    freq = log_sweep(0.01, 1e6, 20)
    ac_case(tmp_path, band_pass(freq, 50.0, 1.5, 1800.0, 1), freq, vector="v(out) - v(ref)")
    result = figures(run("ac_response.py", "ac.dat", run_dir=tmp_path))
    assert result["f_high_hz"] == pytest.approx(1800.0, rel=0.02)


@pytest.mark.parametrize("start, stop, extra", [
    (100.0, 1e6, []),
    (0.01, 1000.0, []),
    (0.01, 1e6, ["--at", 2e6]),
])
def test_ac_figure_not_in_sweep(tmp_path, start, stop, extra):
    freq = log_sweep(start, stop, 20)
    ac_case(tmp_path, band_pass(freq, 50.0, 1.5, 1800.0, 1), freq)
    assert_failed(run("ac_response.py", "ac.dat", *extra, run_dir=tmp_path))


def test_ac_real_column_in_place_of_complex(tmp_path):
    freq = log_sweep(0.01, 1e6, 20)
    transfer = band_pass(freq, 50.0, 1.5, 1800.0, 1)
    write_wrdata(tmp_path / "ac.dat", [("frequency", freq), ("vdb(out)", 20 * np.log10(abs(transfer))),
                                       ("vp(out)", np.angle(transfer))])
    assert_failed(run("ac_response.py", "ac.dat", run_dir=tmp_path))


# ---------------------------------------------------------------------------
# tian_loop.py
# ---------------------------------------------------------------------------

def probe_runs(freq, elements, probe):
    # Nodal analysis in SPICE conventions. Elements are ("Y", a, b, admittance)
    # or ("G", out+, out-, ctl+, ctl-, gm) with the current leaving out+. The
    # probe is Vprobe from x (+) to y and Iprobe from ground into x. Returns
    # v(x) and i(Vprobe) of the voltage and the current injection runs.
    x, y = probe
    nodes = sorted({node for element in elements for node in element[1:5]
                    if isinstance(node, str) and node != "0"} | {x, y})
    index = {node: k for k, node in enumerate(nodes)}
    size = len(nodes) + 1
    runs = []
    for v_ac, i_ac in ((1.0, 0.0), (0.0, 1.0)):
        voltage, current = [], []
        for k, f in enumerate(freq):
            matrix = np.zeros((size, size), dtype=complex)
            source = np.zeros(size, dtype=complex)

            def stamp(row, column, value):
                if row != "0" and column != "0":
                    matrix[index[row], index[column]] += value

            for element in elements:
                if element[0] == "Y":
                    _, a, b, admittance = element
                    value = admittance(f) if callable(admittance) else admittance
                    stamp(a, a, value), stamp(b, b, value)
                    stamp(a, b, -value), stamp(b, a, -value)
                else:
                    _, plus, minus, control_plus, control_minus, gm = element
                    value = gm[k] if np.ndim(gm) else gm
                    stamp(plus, control_plus, value), stamp(plus, control_minus, -value)
                    stamp(minus, control_plus, -value), stamp(minus, control_minus, value)

            branch = size - 1
            matrix[index[x], branch] += 1
            matrix[index[y], branch] -= 1
            matrix[branch, index[x]] += 1
            matrix[branch, index[y]] -= 1
            source[branch] = v_ac
            source[index[x]] += i_ac
            solution = np.linalg.solve(matrix, source)
            voltage.append(solution[index[x]])
            current.append(solution[branch])
        runs += [np.array(voltage), np.array(current)]
    return runs


def tian_case(tmp_path, freq, runs, name="loop.dat"):
    v1, i1, v2, i2 = runs
    columns = [("frequency", freq)]
    for label, values in (("ac1.v(x)", v1), ("ac1.i(vprobe)", i1),
                          ("ac2.v(x)", v2), ("ac2.i(vprobe)", i2)):
        columns += complex_pair(label, values)
    return write_wrdata(tmp_path / name, columns)


def loop_from_gain(freq, loop):
    # 1 S on each side of the probe and a transconductance of 2T between them
    # give a return ratio of exactly T
    elements = [("Y", "a", "0", 1.0), ("Y", "o", "0", 1.0), ("G", "o", "0", "a", "0", 2 * loop)]
    return probe_runs(freq, elements, ("a", "o"))


def unity_crossing(loop, low, high):
    for _ in range(200):
        middle = np.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    return np.sqrt(low * high)


# Transconductor loop: inverting gm into RL || CL, fed back through Rf to the
# input node, which holds Rn || Cn. The return ratio by hand is
# T = gm * Zout * Zn / (Rf + Zn), Zout = RL || CL || (Rf + Zn).
GM, RL, CL, RF, RN, CN = 1e-3, 1e6, 10e-12, 100e3, 1e6, 0.1e-12


def transconductor_loop(f):
    s = 2j * np.pi * f
    z_n = 1 / (1 / RN + s * CN)
    z_out = 1 / (1 / RL + s * CL + 1 / (RF + z_n))
    return GM * z_out * z_n / (RF + z_n)


@pytest.mark.parametrize("probe", [("o", "f"), ("f", "o")])
def test_tian_transconductor_loop(tmp_path, probe):
    freq = log_sweep(1.0, 1e9, 20)
    elements = [("G", "o", "0", "n", "0", GM), ("Y", "o", "0", lambda f: 1 / RL + 2j * np.pi * f * CL),
                ("Y", "f", "n", 1 / RF), ("Y", "n", "0", lambda f: 1 / RN + 2j * np.pi * f * CN)]
    tian_case(tmp_path, freq, probe_runs(freq, elements, probe))
    result = figures(run("tian_loop.py", "loop.dat", run_dir=tmp_path))

    crossing = unity_crossing(transconductor_loop, 1.0, 1e9)
    margin = 180 + np.degrees(np.angle(transconductor_loop(crossing)))
    assert 20 < margin < 80
    assert result["dc_loop_db"] == pytest.approx(20 * np.log10(abs(transconductor_loop(1.0))), abs=0.01)
    assert result["f_cross_hz"] == pytest.approx(crossing, rel=0.01)
    assert result["pm_deg"] == pytest.approx(margin, abs=1.0)
    assert "gm_db" not in result


def two_pole(freq, dc=1000.0, first=100.0, second=1e5):
    return dc / ((1 + 1j * freq / first) * (1 + 1j * freq / second))


def two_pole_margin(dc=1000.0, first=100.0, second=1e5):
    # |T| = 1 is a quadratic in f^2
    a, b = 1 / first ** 2 * 1 / second ** 2, 1 / first ** 2 + 1 / second ** 2
    square = (-b + np.sqrt(b * b - 4 * a * (1 - dc ** 2))) / (2 * a)
    crossing = np.sqrt(square)
    return crossing, 180 - np.degrees(np.arctan(crossing / first) + np.arctan(crossing / second))


def test_tian_two_pole_loop(tmp_path):
    freq = log_sweep(1.0, 1e8, 20)
    tian_case(tmp_path, freq, loop_from_gain(freq, two_pole(freq)))
    result = figures(run("tian_loop.py", "loop.dat", run_dir=tmp_path))
    crossing, margin = two_pole_margin()
    assert result["dc_loop_db"] == pytest.approx(60.0, abs=0.01)
    assert result["f_cross_hz"] == pytest.approx(crossing, rel=0.01)
    assert result["pm_deg"] == pytest.approx(margin, abs=1.0)
    assert "gm_db" not in result


def test_tian_inverted_loop(tmp_path):
    freq = log_sweep(1.0, 1e8, 20)
    tian_case(tmp_path, freq, loop_from_gain(freq, -two_pole(freq)))
    result = figures(run("tian_loop.py", "loop.dat", run_dir=tmp_path))
    _, margin = two_pole_margin()
    assert result["pm_deg"] == pytest.approx(margin - 180, abs=1.0)


def test_tian_three_pole_gain_margin(tmp_path):
    # Three equal poles at 10 kHz and a DC loop gain of 4: the phase reaches
    # -180 at sqrt(3) * 10 kHz, where |T| = 4 / 8
    pole, dc = 1e4, 4.0
    freq = log_sweep(1.0, 1e8, 20)
    tian_case(tmp_path, freq, loop_from_gain(freq, dc / (1 + 1j * freq / pole) ** 3))
    result = figures(run("tian_loop.py", "loop.dat", run_dir=tmp_path))
    ratio = np.sqrt(dc ** (2 / 3) - 1)
    assert result["f_cross_hz"] == pytest.approx(pole * ratio, rel=0.01)
    assert result["pm_deg"] == pytest.approx(180 - 3 * np.degrees(np.arctan(ratio)), abs=1.0)
    assert result["gm_db"] == pytest.approx(20 * np.log10(2.0), abs=0.1)


@pytest.mark.parametrize("phase, worst_hz, worst_margin", [
    (lambda u: -40 * (u - 2), 10 ** 4.5, 80.0),
    (lambda u: -170 + 40 * (u - 2.5), 10 ** 2.5, 10.0),
])
def test_tian_worst_of_two_crossings(tmp_path, phase, worst_hz, worst_margin):
    # |T| peaks at 40 dB at 3.16 kHz and crosses unity at 316 Hz and 31.6 kHz
    freq = log_sweep(10.0, 1e7, 40)
    u = np.log10(freq)
    loop = 10 ** ((40 - 40 * abs(u - 3.5)) / 20) * np.exp(1j * np.radians(phase(u)))
    tian_case(tmp_path, freq, loop_from_gain(freq, loop))
    result = figures(run("tian_loop.py", "loop.dat", run_dir=tmp_path))
    assert result["f_cross_hz"] == pytest.approx(worst_hz, rel=0.01)
    assert result["pm_deg"] == pytest.approx(worst_margin, abs=1.0)


def test_tian_no_crossover(tmp_path):
    freq = log_sweep(1.0, 1e8, 20)
    tian_case(tmp_path, freq, loop_from_gain(freq, two_pole(freq, dc=0.5)))
    assert_failed(run("tian_loop.py", "loop.dat", run_dir=tmp_path))


def test_tian_ngspice_deck(tmp_path):
    simulate(tmp_path, "tian_two_pole.sp")

    crossing, margin = two_pole_margin()
    for name in ("tian_a.dat", "tian_b.dat"):
        result = figures(run("tian_loop.py", name, run_dir=tmp_path))
        assert result["dc_loop_db"] == pytest.approx(60.0, abs=0.01)
        assert result["f_cross_hz"] == pytest.approx(crossing, rel=0.01)
        assert result["pm_deg"] == pytest.approx(margin, abs=1.0)


# ---------------------------------------------------------------------------
# noise_total.py
# ---------------------------------------------------------------------------

def noise_case(tmp_path, freq, gain, densities, name="noise.dat"):
    total = np.sqrt(sum(density ** 2 for _, density in densities))
    columns = [("frequency", freq), ("gain", gain), ("onoise_spectrum", total)]
    return write_wrdata(tmp_path / name, columns + list(densities))


def test_noise_white(tmp_path):
    freq = log_sweep(0.3, 3e5, 7)
    gain = np.abs(band_pass(freq, 50.0, 0.05, 1e5, 1))
    noise_case(tmp_path, freq, gain, [("onoise_r1", gain * 20e-9)])
    result = figures(run("noise_total.py", "noise.dat", run_dir=tmp_path))
    assert result["vn_uvrms"] == pytest.approx(20e-3 * np.sqrt(999), rel=0.002)
    assert result["onoise_r1_uvrms"] == pytest.approx(20e-3 * np.sqrt(999), rel=0.002)


def test_noise_flicker_on_coarse_grid(tmp_path):
    # 1 uV/sqrt(Hz) at 1 Hz falling as 1/f in power integrates to ln(1000) uV^2
    freq = log_sweep(0.3, 3e5, 7)
    noise_case(tmp_path, freq, np.full(len(freq), 50.0), [("onoise_m1", 50.0 * 1e-6 / np.sqrt(freq))])
    result = figures(run("noise_total.py", "noise.dat", run_dir=tmp_path))
    assert result["vn_uvrms"] == pytest.approx(np.sqrt(np.log(1000)), rel=0.002)


def test_noise_contributors_and_band(tmp_path):
    freq = log_sweep(0.3, 3e5, 10)
    gain = np.full(len(freq), 50.0)
    white = ("onoise_r.x1.rb", gain * 20e-9)
    flicker = ("onoise_m.x1.m1", gain * 1e-6 / np.sqrt(freq))
    noise_case(tmp_path, freq, gain, [white, flicker])
    result = figures(run("noise_total.py", "noise.dat", "--band", 10, 100, run_dir=tmp_path))
    white_uv, flicker_uv = 20e-3 * np.sqrt(90), np.sqrt(np.log(10))
    assert result["onoise_r_x1_rb_uvrms"] == pytest.approx(white_uv, rel=0.002)
    assert result["onoise_m_x1_m1_uvrms"] == pytest.approx(flicker_uv, rel=0.002)
    assert result["vn_uvrms"] == pytest.approx(np.hypot(white_uv, flicker_uv), rel=0.002)


def test_noise_band_outside_sweep(tmp_path):
    freq = log_sweep(10.0, 1e5, 10)
    noise_case(tmp_path, freq, np.full(len(freq), 50.0), [("onoise_r1", np.full(len(freq), 1e-6))])
    assert_failed(run("noise_total.py", "noise.dat", run_dir=tmp_path))


# Contributor names of the grouping cases
INPUT_PAIR = ["onoise_n.xdut.xota.xin.xma1.nsg13_lv_pmos", "onoise_n.xdut.xota.xin.xma2.nsg13_lv_pmos"]
OUTPUT_DEVICE = "onoise_n.xdut.xota.xout.xma5.nsg13_lv_nmos"
REFERENCE = "onoise_r.xdut.xref.xr1.r1"
FEEDBACK = "onoise_r.xdut.xfb.xr2.r2"


def grouping_case(tmp_path):
    freq = log_sweep(0.3, 3e5, 10)
    gain = np.full(len(freq), 50.0)
    densities = [(INPUT_PAIR[0], gain * 30e-9), (INPUT_PAIR[1], gain * 40e-9),
                 (OUTPUT_DEVICE, gain * 10e-9), (REFERENCE, gain * 1e-6 / np.sqrt(freq)),
                 (FEEDBACK, gain * 20e-9)]
    noise_case(tmp_path, freq, gain, densities)


def white_uv(density):
    return 1e6 * density * np.sqrt(999)


def test_noise_groups(tmp_path):
    grouping_case(tmp_path)
    result = figures(run("noise_total.py", "noise.dat", "--group", r"input=xota\.xin\.",
                         "--group", "reference=xref", run_dir=tmp_path))
    flicker_uv = np.sqrt(np.log(1000))
    assert set(result) == {"vn_uvrms", "input_uvrms", "reference_uvrms", "other_uvrms"}
    assert result["input_uvrms"] == pytest.approx(white_uv(50e-9), rel=0.002)
    assert result["reference_uvrms"] == pytest.approx(flicker_uv, rel=0.002)
    assert result["other_uvrms"] == pytest.approx(white_uv(np.hypot(10e-9, 20e-9)), rel=0.002)
    total = np.sqrt(white_uv(50e-9) ** 2 + flicker_uv ** 2 + white_uv(np.hypot(10e-9, 20e-9)) ** 2)
    assert result["vn_uvrms"] == pytest.approx(total, rel=0.002)


def test_noise_rest_of_total(tmp_path):
    # the total holds a 30 nV/sqrt(Hz) device that no column lists
    freq = log_sweep(0.3, 3e5, 10)
    gain = np.full(len(freq), 50.0)
    listed = [(REFERENCE, gain * 20e-9)]
    total = gain * np.hypot(20e-9, 30e-9)
    write_wrdata(tmp_path / "noise.dat", [("frequency", freq), ("gain", gain),
                                          ("onoise_spectrum", total)] + listed)
    result = figures(run("noise_total.py", "noise.dat", "--rest", "ota",
                         "--group", "reference=xref", run_dir=tmp_path))
    assert result["ota_uvrms"] == pytest.approx(white_uv(30e-9), rel=0.002)
    assert result["reference_uvrms"] == pytest.approx(white_uv(20e-9), rel=0.002)


def test_noise_group_first_match_wins(tmp_path):
    grouping_case(tmp_path)
    result = figures(run("noise_total.py", "noise.dat", "--group", "pair=xin",
                         "--group", "ota=xota", "--group", "resistors=onoise_r", run_dir=tmp_path))
    assert set(result) == {"vn_uvrms", "pair_uvrms", "ota_uvrms", "resistors_uvrms"}
    assert result["pair_uvrms"] == pytest.approx(white_uv(50e-9), rel=0.002)
    assert result["ota_uvrms"] == pytest.approx(white_uv(10e-9), rel=0.002)


def test_noise_drop_leaves_out_columns(tmp_path):
    grouping_case(tmp_path)
    result = figures(run("noise_total.py", "noise.dat", "--drop", "xref|xfb",
                         "--group", r"input=xota\.xin\.", run_dir=tmp_path))
    assert set(result) == {"vn_uvrms", "input_uvrms", "other_uvrms"}
    assert result["input_uvrms"] == pytest.approx(white_uv(50e-9), rel=0.002)
    assert result["other_uvrms"] == pytest.approx(white_uv(10e-9), rel=0.002)


@pytest.mark.parametrize("pattern, reason", [
    ("nothing_matches_this", "matches no contributor column"),
    ("xref(", "is not a regular expression"),
])
def test_noise_bad_drop(tmp_path, pattern, reason):
    grouping_case(tmp_path)
    result = run("noise_total.py", "noise.dat", "--drop", pattern, run_dir=tmp_path)
    assert result.returncode != 0
    assert reason in result.stderr
    assert "=" not in result.stdout


@pytest.mark.parametrize("groups, reason", [
    (["input=xin", "bias=xbias"], "bias matches no contributor"),
    (["ota=xota", "pair=xin"], "pair matches only columns that an earlier group"),
    (["input"], "is not NAME=REGEX"),
    (["1st=xin"], "is not NAME=REGEX"),
    (["other=xin"], "name other is already in use"),
    (["vn=xin"], "name vn is already in use"),
    (["input=xin", "input=xref"], "name input is already in use"),
    (["input=xin("], "is not a regular expression"),
])
def test_noise_bad_group(tmp_path, groups, reason):
    grouping_case(tmp_path)
    arguments = [item for group in groups for item in ("--group", group)]
    result = run("noise_total.py", "noise.dat", *arguments, run_dir=tmp_path)
    assert_failed(result)
    assert reason in result.stderr


def inoise_case(tmp_path, freq, gain, densities, name="noise.dat"):
    total = np.sqrt(sum(density ** 2 for _, density in densities))
    columns = [("frequency", freq), ("inoise_spectrum", total / gain), ("onoise_spectrum", total)]
    return write_wrdata(tmp_path / name, columns + list(densities))


def test_noise_gain_from_inoise(tmp_path):
    freq = log_sweep(0.3, 3e5, 10)
    gain = np.abs(band_pass(freq, 50.0, 0.05, 1e5, 1))
    densities = [(REFERENCE, gain * 20e-9), (INPUT_PAIR[0], gain * 1e-6 / np.sqrt(freq))]
    inoise_case(tmp_path, freq, gain, densities)
    noise_case(tmp_path, freq, -gain, densities, name="gain.dat")
    arguments = ["--band", 10, 100, "--group", "pmos=pmos"]
    result = figures(run("noise_total.py", "noise.dat", "--gain-from-inoise", *arguments, run_dir=tmp_path))
    expected = figures(run("noise_total.py", "gain.dat", *arguments, run_dir=tmp_path))
    assert result == pytest.approx(expected, rel=1e-6)
    assert result["pmos_uvrms"] == pytest.approx(np.sqrt(np.log(10)), rel=0.002)
    assert result["other_uvrms"] == pytest.approx(20e-3 * np.sqrt(90), rel=0.002)


def test_noise_inoise_and_option_must_agree(tmp_path):
    freq = log_sweep(0.3, 3e5, 10)
    gain = np.full(len(freq), 50.0)
    inoise_case(tmp_path, freq, gain, [(REFERENCE, gain * 20e-9)])
    noise_case(tmp_path, freq, gain, [(REFERENCE, gain * 20e-9)], name="gain.dat")
    silent = [("frequency", freq), ("inoise_spectrum", np.where(freq > 1e3, 20e-9, 0.0)),
              ("onoise_spectrum", np.full(len(freq), 1e-6))]
    write_wrdata(tmp_path / "silent.dat", silent)
    cases = {"in place of the gain": ["noise.dat"],
             "expected inoise_spectrum": ["gain.dat", "--gain-from-inoise"],
             "inoise_spectrum is zero": ["silent.dat", "--gain-from-inoise"]}
    for reason, result in zip(cases, run_many("noise_total.py", cases.values(), tmp_path)):
        assert_failed(result)
        assert reason in result.stderr


def test_noise_ngspice_deck(tmp_path):
    simulate(tmp_path, "noise_groups.sp")

    result = figures(run("noise_total.py", "noise.dat", "--gain-from-inoise", "--group", "divider=xdivider",
                         "--group", "series=rseries", run_dir=tmp_path))
    four_kt = 4 * 1.380649e-23 * 300.15
    divider_uv = 1e6 * np.sqrt(2 * four_kt * 10e3 * 999)
    output_uv = 1e6 * 0.2 * np.sqrt(four_kt * 1e3 * 999)
    assert result["divider_uvrms"] == pytest.approx(divider_uv, rel=0.002)
    assert result["series_uvrms"] == pytest.approx(output_uv, rel=0.002)
    assert result["other_uvrms"] == pytest.approx(output_uv, rel=0.002)
    assert result["vn_uvrms"] == pytest.approx(np.hypot(divider_uv, np.sqrt(2) * output_uv), rel=0.002)


# ---------------------------------------------------------------------------
# sine_gain.py
# ---------------------------------------------------------------------------

def uneven_time(stop, seed=1):
    # Coarse steps with dense clusters, as a transient with breakpoints gives
    generator = np.random.default_rng(seed)
    coarse = np.arange(0, stop, 2e-4)
    clusters = np.concatenate([centre + np.linspace(0, 1e-4, 40)
                               for centre in generator.uniform(0, stop, 60)])
    return np.unique(np.concatenate((coarse, clusters, [stop])))


@pytest.mark.parametrize("gain, phase", [(50.0, -20.0), (-50.0, -20.0), (0.5, 35.0)])
def test_sine_gain_and_phase(tmp_path, gain, phase):
    time = uneven_time(0.05)
    omega = 2 * np.pi * 100
    vin = 1e-3 * np.sin(omega * time + 0.3)
    vout = (gain * 1e-3 * np.sin(omega * time + 0.3 + np.radians(phase))
            + 0.2 * abs(gain) * 1e-3 * np.sin(2 * omega * time) + 0.45
            + 0.3 * np.exp(-time / 1e-3))
    write_wrdata(tmp_path / "tran.dat", [("time", time), ("v(inp)-v(inn)", vin), ("v(out)-v(ref)", vout)])
    result = figures(run("sine_gain.py", "tran.dat", "--freq", 100, run_dir=tmp_path))
    assert result["gain_db"] == pytest.approx(20 * np.log10(abs(gain)), abs=0.01)
    expected = phase + 180 if gain < 0 else phase
    assert (result["phase_deg"] - expected + 180) % 360 - 180 == pytest.approx(0, abs=0.1)


def test_sine_more_cycles(tmp_path):
    time = uneven_time(0.1)
    vin = 1e-3 * np.sin(2 * np.pi * 50 * time)
    write_wrdata(tmp_path / "tran.dat", [("time", time), ("vin", vin), ("vout", -10 * vin)])
    result = figures(run("sine_gain.py", "tran.dat", "--freq", 50, "--cycles", 4, run_dir=tmp_path))
    assert result["gain_db"] == pytest.approx(20.0, abs=0.01)
    assert abs(result["phase_deg"]) == pytest.approx(180, abs=0.1)


@pytest.mark.parametrize("extra", [["--freq", 100, "--cycles", 6], ["--freq", 137]])
def test_sine_unusable_request(tmp_path, extra):
    time = uneven_time(0.05)
    vin = 1e-3 * np.sin(2 * np.pi * 100 * time)
    write_wrdata(tmp_path / "tran.dat", [("time", time), ("vin", vin), ("vout", 50 * vin)])
    assert_failed(run("sine_gain.py", "tran.dat", *extra, run_dir=tmp_path))


# ---------------------------------------------------------------------------
# ecg_gain.py and make_ecg.py
# ---------------------------------------------------------------------------

def ecg_record():
    numbers = []
    for line in (CASES / "ecg_record.inc").read_text().splitlines():
        if line.startswith("*"):
            continue
        line = line.split("PWL(", 1)[-1].lstrip("+").replace(")", "")
        numbers += [float(field) for field in line.split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def transient_grid(pwl_time, stop, seed=2):
    extra = np.random.default_rng(seed).uniform(0, stop, 3000)
    return np.unique(np.concatenate((pwl_time[pwl_time <= stop], extra, [stop])))


def test_make_ecg_is_deterministic_and_committed(tmp_path):
    output = tmp_path / "ecg.inc"
    subprocess.run([sys.executable, str(SCRIPTS / "make_ecg.py"), "--output", str(output)],
                   cwd=ROOT, check=True, timeout=60)
    committed = (CASES / "ecg_record.inc").read_text()
    assert output.read_text() == committed

    lines = committed.splitlines()
    assert lines[0].startswith("*") and "scripts/make_ecg.py" in lines[0]
    assert [line for line in lines if not line.startswith(("*", "+"))] == ["Vecg ecgp ecgn PWL("]
    time, level = ecg_record()
    assert len(time) == 2001
    assert np.allclose(np.diff(time), 0.5e-3)
    assert np.max(level) == pytest.approx(1e-3, rel=1e-4)
    assert time[np.argmax(level)] == pytest.approx(0.5 * 60 / 72, abs=0.5e-3)


@pytest.mark.parametrize("gain", [50.0, -50.0])
def test_ecg_gain(tmp_path, gain):
    pwl_time, pwl_level = ecg_record()
    time = transient_grid(pwl_time, 1.0)
    vin = np.interp(time, pwl_time, pwl_level)
    write_wrdata(tmp_path / "ecg.dat", [("time", time), ("v(ecgp)-v(ecgn)", vin),
                                        ("v(out)-v(ref)", gain * vin + 0.02)])
    result = figures(run("ecg_gain.py", "ecg.dat", run_dir=tmp_path))
    assert result["gain_db"] == pytest.approx(20 * np.log10(abs(gain)), abs=0.01)
    assert result["beats"] == 1


def test_ecg_median_over_beats(tmp_path):
    # Three beats repeated from the record, each with its own gain
    pwl_time, pwl_level = ecg_record()
    period = 60 / 72
    beat = pwl_time < period
    pwl_time = np.concatenate([pwl_time[beat] + k * period for k in range(3)])
    pwl_level = np.tile(pwl_level[beat], 3)
    time = transient_grid(pwl_time, pwl_time[-1])
    vin = np.interp(time, pwl_time, pwl_level)
    gains = np.array([40.0, 100.0, 50.0])[np.minimum((time // period).astype(int), 2)]
    write_wrdata(tmp_path / "ecg.dat", [("time", time), ("vin", vin), ("vout", gains * vin - 0.1)])
    result = figures(run("ecg_gain.py", "ecg.dat", run_dir=tmp_path))
    assert result["gain_db"] == pytest.approx(20 * np.log10(50.0), abs=0.01)
    assert result["beats"] == 3


def test_ecg_beat_inside_settling_time(tmp_path):
    pwl_time, pwl_level = ecg_record()
    keep = pwl_time >= 0.2665
    pwl_time, pwl_level = pwl_time[keep] - pwl_time[keep][0], pwl_level[keep]
    time = transient_grid(pwl_time, pwl_time[-1])
    vin = np.interp(time, pwl_time, pwl_level)
    write_wrdata(tmp_path / "ecg.dat", [("time", time), ("vin", vin), ("vout", 50 * vin)])
    assert_failed(run("ecg_gain.py", "ecg.dat", run_dir=tmp_path))


def test_ecg_excerpt_is_committed(tmp_path):
    output = tmp_path / "excerpt.inc"
    subprocess.run([sys.executable, str(SCRIPTS / "make_ecg.py"), "--start", "0.3467", "--duration",
                    "0.1", "--delay-param", "ecg_delay", "--output", str(output)],
                   cwd=ROOT, check=True, timeout=60)
    committed = (CASES / "ecg_excerpt.inc").read_text()
    assert output.read_text() == committed
    assert committed.splitlines()[-1] == "+ ) td={ecg_delay}"

    # The R wave of the full record lies 70 ms into the excerpt
    numbers = []
    for line in committed.splitlines()[3:-1]:
        numbers += [float(field) for field in line.lstrip("+").split()]
    time, level = np.array(numbers[0::2]), np.array(numbers[1::2])
    assert time[np.argmax(level)] == pytest.approx(0.5 * 60 / 72 - 0.3467, abs=0.5e-3)


@pytest.mark.parametrize("settle, gain", [(0.05, 50.0), (0.02, 25.0)])
def test_ecg_gain_settle_option(tmp_path, settle, gain):
    # The excerpt's one beat, played 30 ms late, counts with any settle time before it
    pwl_time, pwl_level = ecg_record()
    keep = (pwl_time >= 0.3467) & (pwl_time <= 0.4467)
    pwl_time, pwl_level = pwl_time[keep] - 0.3467 + 0.03, pwl_level[keep]
    time = np.linspace(0, 0.13, 5000)
    vin = np.interp(time, pwl_time, pwl_level)
    write_wrdata(tmp_path / "ecg.dat", [("time", time), ("vin", vin), ("vout", gain * vin)])
    result = figures(run("ecg_gain.py", "ecg.dat", "--settle", settle, run_dir=tmp_path))
    assert result["gain_db"] == pytest.approx(20 * np.log10(gain), abs=0.01)
    assert result["beats"] == 1
    assert_failed(run("ecg_gain.py", "ecg.dat", "--settle", 0.11, run_dir=tmp_path))
    assert_failed(run("ecg_gain.py", "ecg.dat", "--settle", 0.5, run_dir=tmp_path))


# ---------------------------------------------------------------------------
# step_recovery.py
# ---------------------------------------------------------------------------

STEP = 1e-3


def step_case(tmp_path, vout, margin, stop=20e-3, name="step.dat"):
    time = uneven_time(stop, seed=3)
    write_wrdata(tmp_path / name, [("time", time), ("v(out)-v(ref)", vout(time)),
                                   ("margin", margin(time))])


def decay(peak, tau):
    return lambda t: np.where(t < STEP, 0.0, peak * np.exp(-(t - STEP) / tau))


def ramp(start, stop, begin, end):
    return lambda t: np.interp(t, [begin, end], [start, stop])


@pytest.mark.parametrize("vout, margin, dead, least", [
    (decay(0.8, 2e-3), ramp(0.1, 0.1, 0, 1), 2e-3 * np.log(8), 100.0),
    (decay(-0.8, 2e-3), ramp(0.1, 0.1, 0, 1), 2e-3 * np.log(8), 100.0),
    (decay(0.05, 2e-3), ramp(-0.05, 0.05, STEP, STEP + 10e-3), 5e-3, -50.0),
    (decay(0.8, 4e-3), ramp(-0.05, 0.05, STEP, STEP + 4e-3), 4e-3 * np.log(8), -50.0),
    (decay(0.15, 2e-3), ramp(0.1, 0.1, 0, 1), 2e-3 * np.log(1.5), 100.0),
    (lambda t: np.where(t < 0.5e-3, 0.5, 0.0), ramp(0.08, 0.08, 0, 1), 0.0, 80.0),
])
def test_step_recovery(tmp_path, vout, margin, dead, least):
    step_case(tmp_path, vout, margin)
    result = figures(run("step_recovery.py", "step.dat", "--step", STEP, run_dir=tmp_path))
    assert result["dead_time_s"] == pytest.approx(dead, rel=0.01, abs=1e-6)
    assert result["least_margin_mv"] == pytest.approx(least, abs=0.5)
    assert result["step_dead_time_s"] == result["dead_time_s"]
    assert result["step_least_margin_mv"] == result["least_margin_mv"]
    assert len(result) == 4


@pytest.mark.parametrize("vout, step", [(decay(0.8, 20e-3), STEP), (decay(0.8, 2e-3), 0.5)])
def test_step_dead_time_unknown(tmp_path, vout, step):
    step_case(tmp_path, vout, ramp(0.1, 0.1, 0, 1))
    assert_failed(run("step_recovery.py", "step.dat", "--step", step, run_dir=tmp_path))


@pytest.mark.parametrize("order", [1, -1])
def test_step_worst_of_several_files(tmp_path, order):
    # The slow record has the longer dead time, the shallow one the lower margin
    step_case(tmp_path, decay(0.8, 4e-3), ramp(0.1, 0.1, 0, 1), name="step-slow.pos.dat")
    step_case(tmp_path, decay(0.05, 2e-3), ramp(-0.05, 0.05, STEP, STEP + 2e-3), name="step_shallow.dat")
    names = ["step-slow.pos.dat", "step_shallow.dat"][::order]
    result = figures(run("step_recovery.py", "--step", STEP, *names, run_dir=tmp_path))
    assert set(result) == {"step_slow_pos_dead_time_s", "step_slow_pos_least_margin_mv",
                           "step_shallow_dead_time_s", "step_shallow_least_margin_mv",
                           "dead_time_s", "least_margin_mv"}
    assert result["step_slow_pos_dead_time_s"] == pytest.approx(4e-3 * np.log(8), rel=0.01)
    assert result["step_slow_pos_least_margin_mv"] == pytest.approx(100.0, abs=0.5)
    assert result["step_shallow_dead_time_s"] == pytest.approx(1e-3, rel=0.01)
    assert result["step_shallow_least_margin_mv"] == pytest.approx(-50.0, abs=0.5)
    assert result["dead_time_s"] == result["step_slow_pos_dead_time_s"]
    assert result["least_margin_mv"] == result["step_shallow_least_margin_mv"]


def test_step_unusable_file_among_several(tmp_path):
    step_case(tmp_path, decay(0.8, 2e-3), ramp(0.1, 0.1, 0, 1), name="good.dat")
    step_case(tmp_path, decay(0.8, 20e-3), ramp(0.1, 0.1, 0, 1), name="stuck.dat")
    step_case(tmp_path, decay(0.8, 2e-3), ramp(0.1, 0.1, 0, 1), name="1v.dat")
    cases = [("still dead at the end of", "stuck.dat", ["good.dat", "stuck.dat"]),
             ("still dead at the end of", "stuck.dat", ["stuck.dat", "good.dat"]),
             ("must start with a letter", "1v.dat", ["good.dat", "1v.dat"]),
             ("same figure name", "good.dat", ["good.dat", "good.dat"])]
    arguments = [["--step", STEP, *names] for _, _, names in cases]
    for (reason, name, _), result in zip(cases, run_many("step_recovery.py", arguments, tmp_path)):
        assert_failed(result)
        assert reason in result.stderr and name in result.stderr


# ---------------------------------------------------------------------------
# Shared reader
# ---------------------------------------------------------------------------

def test_reader_is_not_copied():
    helpers = re.compile(r"^def (fail|resolve|figure_label|numeric|header_names|read_wrdata|check_\w+)\(",
                         re.MULTILINE)
    for script in SCRIPTS.glob("*.py"):
        if script.name != "wrdata.py":
            assert not helpers.search(script.read_text()), f"{script.name} defines its own reader"


@pytest.mark.parametrize("names", [
    ["frequency", "onoise_n.xdut.xota.xin.xma1.nsg13_lv_pmos", "onoise_r.xdut.xref.xr1.r1"],
    ["frequency", "abcdefghijklmno", "abcdefghijklmnop", "x"],
    ["time", "v(out) - v(ref)", "v(xdut.xota.outp)", "i(vdd)"],
])
def test_header_names(names):
    line = "".join(f" {name:<15}" for name in names).rstrip()
    assert wrdata.header_names(line, len(names)) == names


def test_long_dotted_names_as_figures(tmp_path):
    grouping_case(tmp_path)
    result = figures(run("noise_total.py", "noise.dat", run_dir=tmp_path))
    assert result["onoise_n_xdut_xota_xin_xma1_nsg13_lv_pmos_uvrms"] == pytest.approx(white_uv(30e-9),
                                                                                     rel=0.002)
    assert result["onoise_r_xdut_xfb_xr2_r2_uvrms"] == pytest.approx(white_uv(20e-9), rel=0.002)
    assert len(result) == 6


# ---------------------------------------------------------------------------
# Broken input, every script
# ---------------------------------------------------------------------------

def minimal_ac():
    freq = log_sweep(0.01, 1e6, 10)
    return [("frequency", freq)] + complex_pair("h", band_pass(freq, 50.0, 1.5, 1800.0, 1)), []


def minimal_tian():
    freq = log_sweep(1.0, 1e8, 10)
    v1, i1, v2, i2 = loop_from_gain(freq, two_pole(freq))
    columns = [("frequency", freq)]
    for label, values in (("v1", v1), ("i1", i1), ("v2", v2), ("i2", i2)):
        columns += complex_pair(label, values)
    return columns, []


def minimal_noise():
    freq = log_sweep(0.1, 1e4, 10)
    return [("frequency", freq), ("gain", np.full(len(freq), 50.0)),
            ("onoise_spectrum", np.full(len(freq), 1e-6))], []


def minimal_sine():
    time = np.linspace(0, 0.03, 601)
    vin = 1e-3 * np.sin(2 * np.pi * 100 * time)
    return [("time", time), ("vin", vin), ("vout", 50 * vin)], ["--freq", 100]


def minimal_ecg():
    time, level = ecg_record()
    return [("time", time), ("vin", level), ("vout", 50 * level)], []


def minimal_step():
    time = np.linspace(0, 10e-3, 201)
    return [("time", time), ("vout", np.where(time > 2e-3, 0.01, 0.5)),
            ("margin", np.full(len(time), 0.1))], ["--step", 1e-3]


MINIMAL = {
    "ac_response.py": minimal_ac,
    "tian_loop.py": minimal_tian,
    "noise_total.py": minimal_noise,
    "sine_gain.py": minimal_sine,
    "ecg_gain.py": minimal_ecg,
    "step_recovery.py": minimal_step,
}


def garble(text):
    lines = text.splitlines()
    fields = lines[len(lines) // 2].split()
    fields[1] = fields[1][:-3] + "x01"
    lines[len(lines) // 2] = " ".join(fields)
    return "\n".join(lines) + "\n"


def with_nan(text):
    lines = text.splitlines()
    fields = lines[len(lines) // 2].split()
    fields[-1] = "nan"
    lines[len(lines) // 2] = " ".join(fields)
    return "\n".join(lines) + "\n"


def ragged(text):
    lines = text.splitlines()
    lines[len(lines) // 2] = " ".join(lines[len(lines) // 2].split()[:-1])
    return "\n".join(lines) + "\n"


BROKEN = {
    "empty": lambda text: "",
    "blank": lambda text: "\n\n",
    "header_only": lambda text: text.splitlines()[0] + "\n",
    "no_header": lambda text: "\n".join(text.splitlines()[1:]) + "\n",
    "garbled_line": garble,
    "nan": with_nan,
    "ragged_line": ragged,
    "truncated": lambda text: "\n".join(text.splitlines()[:3]) + "\n 1.0000",
}


@pytest.mark.parametrize("script", MINIMAL)
def test_broken_input_fails(tmp_path, script):
    columns, extra = MINIMAL[script]()
    text = write_wrdata(tmp_path / "intact.dat", columns).read_text()
    write_wrdata(tmp_path / "missing_column.dat", columns[:-1])
    for damage, change in BROKEN.items():
        (tmp_path / f"{damage}.dat").write_text(change(text))
    names = ["intact.dat", "missing_column.dat", "absent.dat"] + [f"{damage}.dat" for damage in BROKEN]

    results = dict(zip(names, run_many(script, [[name, *extra] for name in names], tmp_path)))
    assert figures(results.pop("intact.dat"))
    for name, result in results.items():
        assert result.returncode != 0, f"{name} passed"
        assert result.stdout == "", f"{name} printed figures"
        assert result.stderr.startswith(f"{script}: "), f"{name} gave no message of {script}"
        assert "Traceback" not in result.stderr, f"{name} crashed: {result.stderr}"


# ---------------------------------------------------------------------------
# Path resolution
# ---------------------------------------------------------------------------

def test_relative_path_without_run_folder(tmp_path):
    columns, _ = minimal_ac()
    write_wrdata(tmp_path / "data.dat", columns)
    assert figures(run("ac_response.py", "data.dat", run_dir=None, cwd=tmp_path))
    assert_failed(run("ac_response.py", "data.dat", run_dir=None, cwd=ROOT))


def test_absolute_path_ignores_run_folder(tmp_path):
    columns, _ = minimal_ac()
    path = write_wrdata(tmp_path / "data.dat", columns)
    assert figures(run("ac_response.py", path, run_dir=ROOT))
