# ===========================================================================
# test_powerup.py         Known-answer tests of the power-up settling script
# ===========================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from test_measure import assert_failed, figures

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "powerup_settle.py"
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
NAMES = ["time", "v(vdd)", "v(out)", "v(ref)", "gp", "gn", "margin"]


# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

def write_record(path, columns):
    # Same layout as ngspice wrdata with wr_singlescale and wr_vecnames
    values = np.column_stack([np.asarray(column, dtype=float) for column in columns])
    lines = ["".join(f" {name:<15}" for name in NAMES[:values.shape[1]])]
    lines += ["".join(f"{value: .8e} " for value in row) for row in values]
    path.write_text("\n".join(lines) + "\n")
    return path


def record(time, error, margin, supply_final=1.0, rise=10e-6, start=0.0):
    # Supply ramp from zero, ref at 0.36 of the supply, out = ref + error
    supply = supply_final * np.clip(time / rise, 0.0, 1.0)
    supply[0] = start
    error = np.array(error, dtype=float)
    error[0] = 0.0
    ref = 0.36 * supply
    gate = 0.42 * supply
    return [time, supply, ref + error, ref, gate, gate, margin]


def time_grid(stop=10.0, step=1e-3):
    return np.concatenate([[0.0, 5e-6, 10e-6], np.arange(step, stop + step / 2, step)])


def run(path):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_output_settles_last(tmp_path, sign):
    # Output error falls linearly through 0.2 V at 2 s, tails saturate at 1 s
    time = time_grid()
    error = sign * np.clip(0.6 * (1 - time / 3), 0.0, None)
    margin = -0.1 + 0.1 * time
    values = figures(run(write_record(tmp_path / "powerup.dat", record(time, error, margin))))
    assert values["power_up_time_s"] == pytest.approx(2.0, abs=1e-6)
    assert values["start_supply_mv"] == pytest.approx(0.0, abs=1e-9)
    assert values["start_node_mv"] == pytest.approx(0.0, abs=1e-9)
    assert values["supply_rise_s"] == pytest.approx(10e-6, rel=1e-6)


def test_tails_settle_last(tmp_path):
    # Output error through 0.2 V at 2 s, tails saturate at 4 s
    time = time_grid()
    error = np.clip(0.6 * (1 - time / 3), 0.0, None)
    margin = -0.1 + 0.025 * time
    values = figures(run(write_record(tmp_path / "powerup.dat", record(time, error, margin))))
    assert values["power_up_time_s"] == pytest.approx(4.0, abs=1e-6)
    assert values["final_margin_mv"] == pytest.approx(150.0, rel=1e-6)


def test_output_leaves_window_again(tmp_path):
    # A second excursion, back through 0.2 V at 5.5 s, sets the answer
    time = time_grid()
    error = np.clip(0.6 * (1 - time / 3), 0.0, None)
    bump = (time >= 5.0) & (time <= 6.0)
    error[bump] = 0.3 - 0.2 * (time[bump] - 5.0)
    margin = np.full_like(time, 0.05)
    margin[0] = -0.2
    values = figures(run(write_record(tmp_path / "powerup.dat", record(time, error, margin))))
    assert values["power_up_time_s"] == pytest.approx(5.5, abs=1e-6)


def test_final_offset_sign(tmp_path):
    time = time_grid()
    error = np.where(time < 1.0, -0.5, -0.03)
    margin = np.where(time < 1.0, -0.1, 0.1)
    values = figures(run(write_record(tmp_path / "powerup.dat", record(time, error, margin))))
    assert values["final_offset_mv"] == pytest.approx(-30.0, rel=1e-6)
    assert 0.999 < values["power_up_time_s"] < 1.001


# ---------------------------------------------------------------------------
# Records that must be refused
# ---------------------------------------------------------------------------

def test_record_from_converged_operating_point(tmp_path):
    # Every node already up at the first sample, as after a silent op
    time = time_grid()
    columns = record(time, np.zeros_like(time), np.full_like(time, 0.1))
    for column in columns[1:6]:
        column[0] = column[-1]
    assert_failed(run(write_record(tmp_path / "powerup.dat", columns)))


def test_supply_not_from_zero(tmp_path):
    time = time_grid()
    error = np.clip(0.6 * (1 - time / 3), 0.0, None)
    columns = record(time, error, -0.1 + 0.1 * time, start=0.2)
    assert_failed(run(write_record(tmp_path / "powerup.dat", columns)))


def test_first_sample_on_the_edge(tmp_path):
    # ngspice writes no sample at zero under uic, its first one is on the edge
    time = time_grid()[1:]
    time[0] = 1e-7
    error = np.clip(0.6 * (1 - time / 3), 0.0, None)
    columns = record(time, error, -0.1 + 0.1 * time, start=0.01)
    columns[2][0] = columns[3][0] + 0.002
    values = figures(run(write_record(tmp_path / "powerup.dat", columns)))
    assert values["power_up_time_s"] == pytest.approx(2.0, abs=1e-6)
    assert values["start_supply_mv"] == pytest.approx(10.0, rel=1e-6)


def test_record_after_the_edge(tmp_path):
    time = time_grid()[3:]
    columns = record(time, np.clip(0.6 * (1 - time / 3), 0.0, None), -0.1 + 0.1 * time,
                     start=1.0)
    assert_failed(run(write_record(tmp_path / "powerup.dat", columns)))


def test_output_seeded_at_start(tmp_path):
    # Output near its quiescent level while the supply is at 10 mV
    time = time_grid()[1:]
    time[0] = 1e-7
    error = np.clip(0.6 * (1 - time / 3), 0.0, None)
    columns = record(time, error, -0.1 + 0.1 * time, start=0.01)
    columns[2][0] = 0.37
    assert_failed(run(write_record(tmp_path / "powerup.dat", columns)))


def test_still_dead_at_end(tmp_path):
    time = time_grid()
    error = np.clip(0.6 * (1 - time / 30), 0.0, None)
    assert_failed(run(write_record(tmp_path / "powerup.dat",
                                   record(time, error, -0.1 + 0.1 * time))))


def test_missing_file(tmp_path):
    assert_failed(run(tmp_path / "powerup.dat"))


def test_garbled_file(tmp_path):
    path = tmp_path / "powerup.dat"
    path.write_text(" time v(vdd)\n 0 0\n 1e-3 oops\n")
    assert_failed(run(path))


def test_missing_column(tmp_path):
    time = time_grid()
    columns = record(time, np.clip(0.6 * (1 - time / 3), 0.0, None), -0.1 + 0.1 * time)
    assert_failed(run(write_record(tmp_path / "powerup.dat", columns[:6])))
