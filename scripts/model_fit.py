#!/usr/bin/env python3
# ===========================================================================
# model_fit.py            Channel model fitted from block runs
# ===========================================================================

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ac_response import band_figures                      # noqa: E402
from ecg_gain import beat_gain                             # noqa: E402
from step_recovery import recovery                         # noqa: E402
from tian_loop import loop_gain                            # noqa: E402
from wrdata import check_complex, check_scale, fail, read_wrdata   # noqa: E402

ROOT        = Path(__file__).resolve().parent.parent
BOLTZMANN   = 1.380649e-23
CHARGE      = 1.602176634e-19

# A sub-threshold pair steers its tail as tanh(vd / (2 n UT)). The slope
# factor is not fitted, because no block run here slews the OTA.
SLOPE_FACTOR = 1.3

# Tails count as saturated while they carry 1 - exp(-4) of their current,
# the share that a weak-inversion device keeps at 4 UT of drain voltage.
SATURATED_SHARE = 1 - np.exp(-4)

MAX_ITERATIONS  = 200
RESIDUAL_LIMITS = {"open_loop": 0.1, "noise": 0.15, "pseudo_resistor": 0.25, "tail": 0.1}


# ---------------------------------------------------------------------------
# Runs through the sign-off header and netlist
# ---------------------------------------------------------------------------

def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        fail(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def compose(deck, run_dir, header, netlist, params):
    lines = Path(deck).read_text().splitlines()
    title = lines[0] if lines and lines[0].startswith("*") else f"* {Path(deck).name}"
    text = [title]
    if header:
        text.append(f".include {header}")
    if netlist:
        text.append(f".include {netlist}")
    text += [line.replace("$ROOT", str(ROOT)) for line in lines[1:]]
    text.insert(len(text) - 1 if text[-1].strip().lower() == ".end" else len(text),
                "\n".join(f".param {name}={value:.9g}" for name, value in params.items()))
    path = Path(run_dir) / Path(deck).name
    path.write_text("\n".join(text) + "\n")
    return path


def simulate(deck, run_dir, header=None, netlist=None, allow=None, **params):
    # allow: a pattern of lines that look like errors but are not, such as
    # the singular-matrix warnings of a gmin stepping that source stepping
    # then completes; the deck itself must then check its operating point
    path = compose(deck, run_dir, header, netlist, params)
    log = path.with_suffix(".log")
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=run_dir, stdout=out,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines()
              if re.search(r"\berror\b|too small|singular|could not", line, re.IGNORECASE)
              and not (allow and re.search(allow, line))]
    if result.returncode or errors:
        fail(f"{path.name} failed: {errors[0] if errors else f'exit {result.returncode}'}; see {log}")
    return text


def read_columns(name, scale, columns, minimum):
    path, names, data = read_wrdata(name, scale, columns, minimum)
    return data


# ---------------------------------------------------------------------------
# Levenberg-Marquardt on log parameters, stopped by count
# ---------------------------------------------------------------------------

def least_squares(residual, start):
    params = np.array(start, dtype=float)
    damping = 1e-3
    value = residual(params)
    cost = value @ value
    for _ in range(MAX_ITERATIONS):
        jacobian = np.empty((len(value), len(params)))
        for k in range(len(params)):
            step = np.zeros_like(params)
            step[k] = 1e-6
            jacobian[:, k] = (residual(params + step) - value) / 1e-6
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ value
        while True:
            try:
                delta = -np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), gradient)
            except np.linalg.LinAlgError:
                return params, np.sqrt(cost / len(value)), False
            trial = params + delta
            trial_value = residual(trial)
            trial_cost = trial_value @ trial_value
            if np.isfinite(trial_cost) and trial_cost < cost:
                converged = cost - trial_cost < 1e-12 * max(cost, 1e-30) or np.max(np.abs(delta)) < 1e-9
                params, value, cost = trial, trial_value, trial_cost
                damping = max(damping / 3, 1e-12)
                if converged:
                    return params, np.sqrt(cost / len(value)), True
                break
            damping *= 4
            if damping > 1e12:
                return params, np.sqrt(cost / len(value)), True
    return params, np.sqrt(cost / len(value)), False


def checked(name, converged, residual):
    print(f"fit {name}: rms residual {residual:.4g}, limit {RESIDUAL_LIMITS[name]}")
    if not converged:
        fail(f"{name} fit did not converge in {MAX_ITERATIONS} iterations")
    if not residual <= RESIDUAL_LIMITS[name]:
        fail(f"{name} fit residual {residual:.4g} is above {RESIDUAL_LIMITS[name]}")


# ---------------------------------------------------------------------------
# Open-loop response, one pole, two zeros and a pole pair
# ---------------------------------------------------------------------------

def open_loop(freq, a0, f_p1, f_z, f_rz, f_0, q):
    s = 1j * freq
    return (a0 * (1 + s / f_z) * (1 - s / f_rz)
            / ((1 + s / f_p1) * (1 + s / (q * f_0) + (s / f_0) ** 2)))


def fit_open_loop(freq, loop):
    magnitude = np.abs(loop)
    a0 = magnitude[0]
    if a0 < 10:
        fail(f"open-loop gain {a0:.4g} at {freq[0]:g} Hz is too low to fit")
    f_p1 = freq[np.nonzero(magnitude < a0 / np.sqrt(2))[0][0]]
    f_t = a0 * f_p1

    # Up to a loop gain of 0.1, beyond which the extracted parasitics, not
    # the channel's response, set the shape.
    band = magnitude >= 0.1
    freq, loop = freq[band], loop[band]

    def residual(log_params):
        with np.errstate(all="ignore"):
            ratio = open_loop(freq, *np.exp(log_params)) / loop
            return np.concatenate([np.log(np.abs(ratio)), np.angle(ratio)])

    best = None
    for zero in (0.5, 2.0, 8.0):
        for pair in (1.0, 3.0, 10.0):
            start = np.log([a0, f_p1, zero * f_t, 10 * f_t, pair * f_t, 0.7])
            params, rms, converged = least_squares(residual, start)
            if best is None or (converged, -rms) > (best[2], -best[1]):
                best = (params, rms, converged)
    params, rms, converged = best
    checked("open_loop", converged, rms)
    return dict(zip(["a0", "f_p1", "f_z", "f_rz", "f_0", "q"], np.exp(params)))


# ---------------------------------------------------------------------------
# Input noise, white plus flicker
# ---------------------------------------------------------------------------

def fit_noise(freq, density, f_start=1.0, f_stop=1e3):
    band = (freq >= f_start * 0.999) & (freq <= f_stop * 1.001)
    freq, power = freq[band], density[band] ** 2
    if len(freq) < 5:
        fail(f"noise spectrum has {len(freq)} points in {f_start:g} to {f_stop:g} Hz")
    best = None
    for alpha in np.arange(0.5, 2.0, 0.005):
        basis = np.column_stack([np.ones_like(freq), freq ** -alpha]) / power[:, None]
        coefficients = np.linalg.lstsq(basis, np.ones_like(freq), rcond=None)[0]
        coefficients = np.maximum(coefficients, 0)
        fitted = coefficients[0] + coefficients[1] * freq ** -alpha
        rms = np.sqrt(np.mean((fitted / power - 1) ** 2))
        if best is None or rms < best[0]:
            best = (rms, alpha, coefficients)
    rms, alpha, (white, flicker) = best
    checked("noise", True, rms)
    return {"s_white": white, "k_flicker": flicker, "alpha_flicker": alpha}


# ---------------------------------------------------------------------------
# Pseudo-resistor, current from g to f with both ends taken from ref
# ---------------------------------------------------------------------------

def pseudo_resistor(g, f, a_n, a_p, n_p, thermal):
    return (a_n * (np.exp(-f / thermal) - np.exp(-g / thermal))
            + a_p * np.exp(f / (n_p * thermal)) * (np.exp((g - f) / thermal) - 1))


def fit_pseudo_resistor(g_sweep, f_sweep, thermal, least_volts=0.02):
    # One law for both sweeps: g moved with f on ref, and f moved with g on
    # ref. Near zero the junction leakage outweighs the channel, so only
    # points whose current has the sign of g - f and stands clear of zero
    # count.
    g = np.concatenate([g_sweep[:, 0], np.zeros(len(f_sweep))])
    f = np.concatenate([np.zeros(len(g_sweep)), f_sweep[:, 0]])
    current = np.concatenate([g_sweep[:, 1], f_sweep[:, 1]])
    across = g - f
    use = (np.abs(across) >= least_volts) & (np.sign(current) == np.sign(across))
    for name, pick in (("g", f == 0), ("f", g == 0)):
        for sign in (1, -1):
            if np.count_nonzero(use & pick & (sign * across > 0)) < 3:
                fail(f"pseudo-resistor sweep of {name} has too few points with g - f of sign {sign:+d}")
    g, f, current = g[use], f[use], current[use]

    # Start: the nfet term from the sweep of f below ref, the pfet term from
    # the sweep of g above ref, where each dominates.
    nfet = (g == 0) & (f < -0.1)
    pfet = (f == 0) & (g > 0.1)
    a_n = np.median(np.abs(current[nfet]) / (np.exp(-f[nfet] / thermal) - 1))
    a_p = np.median(np.abs(current[pfet]) / (np.exp(g[pfet] / thermal) - 1))

    def residual(log_params):
        with np.errstate(all="ignore"):
            fitted = pseudo_resistor(g, f, *np.exp(log_params), thermal)
            return np.log(np.abs(fitted) + 1e-40) - np.log(np.abs(current))

    best = None
    for n_p in (1.1, 1.4, 2.0):
        params, rms, converged = least_squares(residual, np.log([a_n, a_p, n_p]))
        if best is None or (converged, -rms) > (best[2], -best[1]):
            best = (params, rms, converged)
    params, rms, converged = best
    checked("pseudo_resistor", converged, rms)
    return dict(zip(["a_n", "a_p", "n_p"], np.exp(params)))


def quiescent_level(law, thermal, levels, gate_current):
    """Input level above ref where the gate current equals the pseudo-resistor's.

    levels and gate_current come from a sweep of the OTA's input level; the
    current flows out of the gate into the non-inverting input, whose
    pseudo-resistor returns it to ref.
    """
    balance = pseudo_resistor(levels, 0.0, law["a_n"], law["a_p"], law["n_p"], thermal) - gate_current
    change = np.nonzero(np.sign(balance[:-1]) != np.sign(balance[1:]))[0]
    if not len(change):
        fail(f"the gate current meets the pseudo-resistor nowhere from {levels[0]:.3g} to "
             f"{levels[-1]:.3g} V about ref")
    k = change[0]
    return levels[k] - balance[k] * (levels[k + 1] - levels[k]) / (balance[k + 1] - balance[k])


# ---------------------------------------------------------------------------
# Tail current against the input common mode
# ---------------------------------------------------------------------------

def fit_tail(volts, output, supply):
    # The follower's supply current falls by the first stage's share as its
    # tails leave saturation, while the second stage keeps its share until
    # the output reaches the rail. Only points where the output still follows
    # count, and the least current among them is the second stage's.
    start = int(np.argmin(np.abs(volts - (volts[0] + 0.25 * (volts[-1] - volts[0])))))
    follows = np.abs(output - volts) < 0.02
    if not follows[start]:
        fail(f"the follower does not follow at {volts[start]:.3g} V")
    stop = start
    while stop + 1 < len(volts) and follows[stop + 1]:
        stop += 1
    volts, supply = volts[start:stop + 1], supply[start:stop + 1]
    nominal, floor = supply[0], supply.min()
    if not nominal > floor:
        fail("follower supply current does not fall over the common-mode sweep")
    share = (supply - floor) / (nominal - floor)
    use = (share > 0.05) & (share < 0.95)
    if np.count_nonzero(use) < 4:
        fail("too few common-mode points between 5% and 95% of the tail current")
    slope_inverse, offset = np.polyfit(volts[use], np.log(1 / share[use] - 1), 1)
    if not slope_inverse > 0:
        fail("tail current does not fall with the input common mode")
    v_cm_slope = 1 / slope_inverse
    centre = -offset * v_cm_slope
    fitted = 1 / (1 + np.exp((volts[use] - centre) / v_cm_slope))
    checked("tail", True, float(np.sqrt(np.mean((fitted - share[use]) ** 2))))

    # Both inputs sit at one level here, and the model's smooth minimum of
    # two equal inputs lies v_cm_slope ln 2 below it.
    return {"v_cm_knee": centre - v_cm_slope * np.log(2), "v_cm_slope": v_cm_slope}


def saturation_ceiling(params):
    """Lower input level up to which the model's tails count as saturated."""
    return params["v_cm_knee"] + params["v_cm_slope"] * np.log(1 / SATURATED_SHARE - 1)


# ---------------------------------------------------------------------------
# Block runs to parameters
# ---------------------------------------------------------------------------

def fit_blocks(env):
    run_dir, vdd, temp = env["SIGNOFF_DIR"], float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"])
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    thermal = BOLTZMANN * (temp + 273.15) / CHARGE
    params = {}

    # feedback network, pseudo-resistor and reference
    simulate(ROOT / "benches/model/fit_fb.sp", run_dir, header, netlist)
    ref_level, supply = read_columns("fb_ref.dat", "vdd", ["vdd", "ref", "vdd"], 1)[0, 1:3]
    loaded = read_columns("fb_ref_load.dat", "vdd", ["vdd", "ref"], 1)[0, 1]
    params["ref_ratio"] = ref_level / supply
    params["r_ref"] = (loaded - ref_level) / 1e-9
    z_ref = read_columns("fb_zref.dat", "frequency", ["frequency", "re", "im"], 1)[0]
    params["c_ref"] = np.imag(1 / complex(z_ref[1], z_ref[2])) / (2 * np.pi * z_ref[0])

    capacitance = {}
    for name in ("cin", "cf", "cg"):
        row = read_columns(f"fb_{name}.dat", "frequency", ["frequency", "re", "im"], 1)[0]
        capacitance[name] = abs(row[2]) / (2 * np.pi * row[0])
    params["c_in"] = capacitance["cin"]
    params["c_f"] = capacitance["cf"]
    params["c_p"] = capacitance["cg"] - capacitance["cin"] - capacitance["cf"]
    if not params["c_p"] >= 0:
        fail(f"capacitance at g ({capacitance['cg']:.5g} F) is below Cin plus Cf")

    # g swept with f on ref, and f swept with g on ref; the sources read the
    # current into g, which leaves through the pseudo-resistor towards f
    g_sweep = read_columns("fb_pr.dat", "v-sweep", ["v-sweep", "i"], 20) * [1, -1]
    f_sweep = read_columns("fb_prf.dat", "v-sweep", ["v-sweep", "i"], 20) * [1, -1]
    law = fit_pseudo_resistor(g_sweep, f_sweep, thermal)
    params.update(law)

    # OTA at the reference level, its gate current over the input level
    simulate(ROOT / "benches/model/fit_ota.sp", run_dir, header, netlist,
             v_cm=ref_level, cload=5e-12 + params["c_f"])
    op = read_columns("ota_op.dat", "vdd", ["vdd", "out", "in", "idd", "igp", "ign", "hi", "lo"], 1)[0]
    params["v_out_mid"] = op[2]
    params["v_os"] = op[2] - op[1]
    params["i_supply"] = -op[3]
    params["v_out_max"] = op[6]
    params["v_out_min"] = op[7]
    params["v_lin"] = 2 * SLOPE_FACTOR * thermal

    # Gate currents where the channel sits, not at ref: the non-inverting
    # input rises until its pseudo-resistor carries the gate current.
    gate = read_columns("ota_gate.dat", "v-sweep", ["v-sweep", "igp", "ign"], 10)
    level = quiescent_level(law, thermal, gate[:, 0] - ref_level, gate[:, 1])
    params["i_gate_p"] = float(np.interp(level, gate[:, 0] - ref_level, gate[:, 1]))
    params["i_gate_n"] = float(np.interp(level, gate[:, 0] - ref_level, -gate[:, 2]))
    print(f"quiescent_input_mv = {1e3 * level:.6g}")

    path, names, data = read_wrdata("ota_tian.dat", "frequency",
                                    ["frequency", "v1", "v1", "i1", "i1", "v2", "v2", "i2", "i2"], 20)
    for first in (1, 3, 5, 7):
        check_complex(path, names, first)
    check_scale(path, data[:, 0], strict=True)
    v1, i1, v2, i2 = (data[:, k] + 1j * data[:, k + 1] for k in (1, 3, 5, 7))
    params.update(fit_open_loop(data[:, 0], loop_gain(v1, i1, v2, i2)))

    noise = read_columns("ota_noise.dat", "frequency", ["frequency", "inoise"], 10)
    params.update(fit_noise(noise[:, 0], noise[:, 1]))

    cm = read_columns("ota_cm.dat", "v-sweep", ["v-sweep", "out", "idd", "vdd", "ta", "tb", "tc"], 20)
    params.update(fit_tail(cm[:, 0], cm[:, 1], -cm[:, 2]))
    margin = cm[:, 3] - np.max(cm[:, 4:7], axis=1) - 4 * thermal
    crossing = np.nonzero(margin < 0)[0]
    if not len(crossing):
        fail("the tails stay saturated over the whole common-mode sweep")
    return params, cm[crossing[0], 0]


def model_card(params, path, name="stride_fit"):
    order = ["c_in", "c_f", "c_p", "a_n", "a_p", "n_p", "i_gate_p", "i_gate_n",
             "a0", "f_p1", "f_z", "f_rz", "f_0", "q", "v_os", "v_lin", "v_cm_knee", "v_cm_slope",
             "v_out_min", "v_out_max", "v_out_mid", "s_white", "k_flicker", "alpha_flicker",
             "ref_ratio", "r_ref", "c_ref", "i_supply"]
    lines = [f"* {Path(path).name}   generated by scripts/model_fit.py from the block runs",
             f".model {name} stride_channel"]
    lines += [f"+ {key:<14s} = {params[key]:.7g}" for key in order]
    Path(path).write_text("\n".join(lines) + "\n")


def closed_loop(name):
    data = read_columns(name, "frequency", ["frequency", "re", "im"], 20)
    return band_figures(data[:, 0], data[:, 1] + 1j * data[:, 2], 100.0)


# ---------------------------------------------------------------------------
# Fit, then the model against the transistors or the long records
# ---------------------------------------------------------------------------

STEP_AT_S       = 1.1e-3
ECG_SECONDS     = 10.0
ECG_STEP_AT_S   = 2.0
ECG_SETTLED_S   = 6.0


def agreement(env, params, transistor_ceiling):
    run_dir, header = env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"]
    simulate(ROOT / "benches/model/model_channel_ac.sp", run_dir, header)
    model = closed_loop("model_ac.dat")
    simulate(ROOT / "benches/channel_ac.sp", run_dir, header, env["SIGNOFF_NETLIST"])
    transistors = closed_loop("ac.dat")

    print(f"model_gain_db = {model['gain_db']:.6g}")
    print(f"model_f_low_hz = {model['f_low_hz']:.6g}")
    print(f"model_f_high_hz = {model['f_high_hz']:.6g}")
    print(f"transistor_f_low_hz = {transistors['f_low_hz']:.6g}")
    print(f"transistor_f_high_hz = {transistors['f_high_hz']:.6g}")
    print(f"tail_ceiling_model_v = {saturation_ceiling(params):.6g}")
    print(f"tail_ceiling_transistor_v = {transistor_ceiling:.6g}")
    print(f"bw_error_pct = {100 * abs(model['f_high_hz'] / transistors['f_high_hz'] - 1):.6g}")
    print(f"f_low_error_pct = {100 * abs(model['f_low_hz'] / transistors['f_low_hz'] - 1):.6g}")


def step_record(env, ceiling):
    # The lower input below the level where the OTA's tails leave saturation
    # in its follower sweep stands in for the transistor bench's tail margin.
    step_p = float(os.environ.get("SIGNOFF_STEP_P", "0"))
    step_n = float(os.environ.get("SIGNOFF_STEP_N", "0"))
    simulate(ROOT / "benches/model/model_step.sp", env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"],
             step_p=step_p, step_n=step_n, ceiling=ceiling)
    dead_time, least_margin = recovery("model_step.dat", STEP_AT_S)
    print(f"dead_time_s = {dead_time:.6g}")
    print(f"least_margin_mv = {least_margin:.6g}")


def ecg_record(env):
    run_dir = env["SIGNOFF_DIR"]
    subprocess.run([sys.executable, str(ROOT / "scripts/make_ecg.py"), "--duration", str(ECG_SECONDS),
                    "--output", str(Path(run_dir) / "ecg_record.inc")], check=True)
    simulate(ROOT / "benches/model/model_ecg.sp", run_dir, env["SIGNOFF_HEADER"],
             step_at=ECG_STEP_AT_S, step_size=0.3)
    path, _, data = read_wrdata("model_ecg.dat", "time", ["time", "vin", "vout"], 100)
    time, vin, vout = data[:, 0], data[:, 1], data[:, 2]
    check_scale(path, time, strict=False)
    before, _ = beat_gain(time[time < ECG_STEP_AT_S], vin[time < ECG_STEP_AT_S],
                          vout[time < ECG_STEP_AT_S], settle=0.5)
    after, beats = beat_gain(time, vin, vout, settle=ECG_SETTLED_S)
    settled = time >= ECG_SETTLED_S
    print(f"gain_before_step_db = {before:.6g}")
    print(f"gain_after_step_db = {after:.6g}")
    print(f"beats_after_step = {beats}")
    print(f"baseline_after_step_mv = {1e3 * np.median(vout[settled]):.6g}")


def main():
    parser = argparse.ArgumentParser(description="Fit the channel model from block runs and use it.")
    parser.add_argument("--record", choices=["agreement", "step", "ecg"], default="agreement",
                        help="what to run with the fitted model (default: bandwidth agreement)")
    args = parser.parse_args()
    env = environment()

    params, transistor_ceiling = fit_blocks(env)
    model_card(params, Path(env["SIGNOFF_DIR"]) / "model_card.inc")
    for key in sorted(params):
        print(f"parameter {key:<14s} {params[key]:.6g}")

    if args.record == "agreement":
        agreement(env, params, transistor_ceiling)
    elif args.record == "step":
        step_record(env, transistor_ceiling)
    else:
        ecg_record(env)


if __name__ == "__main__":
    main()
