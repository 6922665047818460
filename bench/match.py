import copy
import math
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import fits  # noqa: E402
import linear_loop  # noqa: E402
import pump_decks  # noqa: E402
import sim  # noqa: E402

F_REF = 200e6
T_REF = 1.0 / F_REF
F_TARGET = 6.4e9
BANDS = 8
SOURCES = ("model_params.sv", "model_vco.sv", "model_pump.sv", "model_lpf.sv", "tally_match.sv")
# VP and VI are read 1 ns after each sampling edge, inside the hold, as the loop bench reads them.
READ_DELAY = 1e-9
# A run's sampling edges alternate between the banks and lie one reference period apart, less the banks' skew.
SPACING_TOLERANCE = 0.02
# The preset's first error is the run's first edge, so the two must agree to the digits the run prints.
PRESET_TOLERANCE_DEG = 0.01
# The run's oscillator line reaches this far either side of the preset VI, well beyond what ten or 80 cycles move.
LINE_SPAN_V = 0.5
# The final offset is the model's error less the run's, averaged over the run's last edges.
FINAL_EDGES = 5

EDGE_KEYS = ("edge", "time_s", "bank", "error_deg")
PRESET_KEYS = ("error_deg", "ferr_hz", "vp_v", "vi_v", "vb_v", "vreg_v")
PLANT_KEYS = (["sampler_a_s", "sampler_memory", "pump_tau_p", "pump_tau_i", "lpf_r_p", "lpf_c_p", "lpf_c_i",
               "lpf_r_z", "lpf_c_2", "lpf_r_pre", "osc_k_p", "osc_k_i"]
              + ["pump_g_p_%d" % trim for trim in range(linear_loop.TRIMS)]
              + ["pump_g_i_%d" % trim for trim in range(linear_loop.TRIMS)])


# INPUTS
def finite(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise sim.SimulationError("%s = %r is not a number" % (name, value))
    if not math.isfinite(number):
        raise sim.SimulationError("%s is not finite" % name)
    return number


def checked_edges(edges):
    """The run's edges as (edge, time_s, bank, error_deg) dicts, numbered from 0, one reference period apart and
    alternating between the banks; anything else fails."""
    if not edges or len(edges) < 2:
        raise sim.SimulationError("match: the run has %d edges, need two or more" % len(edges or []))
    found = []
    for index, row in enumerate(edges):
        missing = [key for key in EDGE_KEYS if key not in row]
        if missing:
            raise sim.SimulationError("match: edge %d has no %s" % (index, ", ".join(missing)))
        entry = {key: finite(row[key], "edge %d %s" % (index, key)) for key in EDGE_KEYS}
        if entry["edge"] != index:
            raise sim.SimulationError("match: edge %g listed in place %d" % (entry["edge"], index))
        if entry["bank"] not in (0, 1):
            raise sim.SimulationError("match: edge %d on bank %g" % (index, entry["bank"]))
        found.append(entry)
    for before, after in zip(found, found[1:]):
        spacing = after["time_s"] - before["time_s"]
        if abs(spacing - T_REF) > SPACING_TOLERANCE * T_REF:
            raise sim.SimulationError("match: edges %d and %d lie %.4g s apart, not one reference period"
                                      % (before["edge"], after["edge"], spacing))
        if after["bank"] == before["bank"]:
            raise sim.SimulationError("match: edges %d and %d both on bank %d" % (before["edge"], after["edge"],
                                                                                 before["bank"]))
    return found


def checked_preset(preset, edges):
    """The preset's error, free-running error, VP, VI, V_B and VREG; its error must be the run's first."""
    missing = [key for key in PRESET_KEYS if key not in (preset or {})]
    if missing:
        raise sim.SimulationError("match: the preset has no %s" % ", ".join(missing))
    values = {key: finite(preset[key], "preset " + key) for key in PRESET_KEYS}
    if not 0.0 < values["vreg_v"] < 2 * pump_decks.VREG:
        raise sim.SimulationError("match: preset VREG %g V" % values["vreg_v"])
    for key in ("vp_v", "vi_v", "vb_v"):
        if not 0.0 < values[key] < values["vreg_v"]:
            raise sim.SimulationError("match: preset %s = %g V outside the filter's supply" % (key, values[key]))
    if abs(values["error_deg"] - edges[0]["error_deg"]) > PRESET_TOLERANCE_DEG:
        raise sim.SimulationError("match: the preset's error %.3f deg is not the run's first, %.3f deg"
                                  % (values["error_deg"], edges[0]["error_deg"]))
    return values


def plant_values(params, preset):
    """The testbench's parameter file: the fitted blocks, and an oscillator linearised at the run's start.

    The tank runs at 6.4 GHz plus the preset's free-running error with VP and VI at the preset, and moves by K_I and
    K_P from there. Every band carries that line, since the bank is held. VREG and V_B are the run's own at its
    operating point, where the lpf fit's V_B is that of a 2.5 V supply; VREG is held, so K_VREG does not enter."""
    missing = [key for key in PLANT_KEYS if key not in (params or {})]
    if missing:
        raise sim.SimulationError("match: the parameters have no %s" % ", ".join(missing))
    values = {key: finite(params[key], key) for key in PLANT_KEYS}
    for key in ("osc_k_p", "osc_k_i"):
        if values[key] <= 0:
            raise sim.SimulationError("match: %s = %g Hz/V, a higher voltage must raise the frequency"
                                      % (key, values[key]))
    centre = F_TARGET + preset["ferr_hz"]
    for band in range(BANDS):
        values["osc_points_%d" % band] = 2
        for point, side in enumerate((-1, 1)):
            values["osc_vi_%d_%d" % (band, point)] = preset["vi_v"] + side * LINE_SPAN_V
            values["osc_f_%d_%d" % (band, point)] = centre + side * LINE_SPAN_V * values["osc_k_i"]
    values["osc_vp0"] = preset["vp_v"]
    values["osc_vreg0"] = preset["vreg_v"]
    values["osc_k_vreg"] = 0.0
    values["lpf_v_b"] = preset["vb_v"]
    return values


# MODEL RUN
def build(folder):
    """Compile the testbench around the plant's blocks into folder; the image's path."""
    os.makedirs(folder, exist_ok=True)
    image = os.path.join(folder, "match.vvp")
    log = os.path.join(folder, "iverilog.log")
    sources = [os.path.join(sim.ROOT, "model", "sv", name) for name in SOURCES]
    with open(log, "w") as out:
        if subprocess.call(["iverilog", "-g2012", "-Wall", "-o", image] + sources, stdout=out,
                           stderr=subprocess.STDOUT) != 0:
            raise sim.SimulationError("match: iverilog failed, see %s" % log)
    return image


def parse_edges(text, count):
    """The testbench's `edge N time_ns error_deg vp_v vi_v` lines; exactly count of them, numbered from 0."""
    found = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "edge":
            continue
        if len(fields) != 6:
            raise sim.SimulationError("match: unreadable line '%s'" % line)
        try:
            index, at_ns, error, vp, vi = int(fields[1]), *[float(f) for f in fields[2:]]
        except ValueError:
            raise sim.SimulationError("match: unreadable line '%s'" % line)
        if index != len(found):
            raise sim.SimulationError("match: model edge %d in place %d" % (index, len(found)))
        found.append({"edge": index, "time_s": at_ns * 1e-9, "error_deg": error, "vp_v": vp, "vi_v": vi})
    if len(found) != count:
        raise sim.SimulationError("match: the model gave %d edges of %d" % (len(found), count))
    return found


def model_run(folder, edges, preset, params, trim=linear_loop.TRIM, read_delay=READ_DELAY):
    """The plant's sampled loop started from a run's preset: one dict a run edge, with the model's error_deg at the
    same edge index, time_s from the first edge, and VP and VI read_delay after the edge.

    edges: the run's (edge, time_s, bank, error_deg) rows from its first edge in SS mode. preset: error_deg (that
    edge's error), ferr_hz (the tank's frequency less 6.4 GHz with VP and VI at the preset), vp_v and vi_v at the
    start. params: the fitted blocks (PLANT_KEYS)."""
    edges = checked_edges(edges)
    preset = checked_preset(preset, edges)
    folder = os.path.abspath(folder)
    path = os.path.join(folder, "match.params")
    os.makedirs(folder, exist_ok=True)
    fits.write_params(path, plant_values(params, preset))
    image = build(folder)
    command = ["vvp", "-n", image, "+params=" + path, "+trim=%d" % trim, "+edges=%d" % len(edges),
               "+error_deg=%.9g" % preset["error_deg"], "+vp=%.9g" % preset["vp_v"], "+vi=%.9g" % preset["vi_v"],
               "+read_ns=%.9g" % (read_delay * 1e9)]
    log = os.path.join(folder, "match.log")
    with open(log, "w") as out:
        code = subprocess.call(command, cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    if code != 0 or "FATAL" in text.upper():
        raise sim.SimulationError("match: the model run stopped (exit %d), see %s" % (code, log))
    return parse_edges(text, len(edges))


# COMPARISON
def model_err_pct(transistor_errors, model_errors, preset_step_deg):
    """100 times the rms difference of the two error lists (deg), over the magnitude of the preset's step."""
    if not transistor_errors or len(transistor_errors) != len(model_errors):
        raise sim.SimulationError("model_err_pct: %d transistor errors against %d model errors"
                                  % (len(transistor_errors or []), len(model_errors or [])))
    step = finite(preset_step_deg, "preset step")
    if step == 0.0:
        raise sim.SimulationError("model_err_pct: the preset step is zero")
    differences = [finite(a, "transistor error") - finite(b, "model error")
                   for a, b in zip(transistor_errors, model_errors)]
    return 100.0 * math.sqrt(sum(d * d for d in differences) / len(differences)) / abs(step)


def comparison_lines(name, edges, found):
    """One line an edge: the run's and the model's error, their difference, and the model's VP and VI."""
    if len(edges) != len(found):
        raise sim.SimulationError("comparison: %d run edges against %d model edges" % (len(edges), len(found)))
    lines = []
    for run, fitted in zip(edges, found):
        lines.append("%s: edge %2d  t = %8.3f ns  bank %s  error %8.3f deg  model %8.3f deg  difference %7.3f deg  "
                     "model VP %.4f V  VI %.4f V"
                     % (name, run["edge"], run["time_s"] * 1e9, "AB"[int(run["bank"])], run["error_deg"],
                        fitted["error_deg"], run["error_deg"] - fitted["error_deg"], fitted["vp_v"],
                        fitted["vi_v"]))
    return lines


def final_offset(transistor_errors, model_errors, count=FINAL_EDGES):
    """The model's error less the run's (deg), averaged over the last count edges."""
    if len(transistor_errors) != len(model_errors) or len(transistor_errors) < count or count < 1:
        raise sim.SimulationError("final offset: %d run and %d model errors, need %d or more of each"
                                  % (len(transistor_errors), len(model_errors), count))
    pairs = list(zip(transistor_errors, model_errors))[-count:]
    return sum(finite(b, "model error") - finite(a, "run error") for a, b in pairs) / count


def compare(folder, name, edges, preset, params, trim=linear_loop.TRIM, stream=sys.stderr):
    """Run the model for a run, print the comparison edge by edge on stream; model_err_pct, the final offset (deg)
    and the model's edges."""
    found = model_run(folder, edges, preset, params, trim)
    for line in comparison_lines(name, checked_edges(edges), found):
        print(line, file=stream)
    run_errors, model_errors = [row["error_deg"] for row in edges], [row["error_deg"] for row in found]
    pct = model_err_pct(run_errors, model_errors, preset["error_deg"])
    offset = final_offset(run_errors, model_errors)
    print("%s: model against the run, rms difference %.1f %% of the %.2f deg preset; final offset %+.2f deg (model "
          "less run, last %d edges)" % (name, pct, preset["error_deg"], offset, FINAL_EDGES), file=stream)
    return pct, offset, found


# LOOP GAINS OF A RUN
# The run's sampled errors against the model's plant with G_P and G_I scaled: Levenberg-Marquardt on the two scale
# factors from 1, with a forward-difference Jacobian.
SCALE_STEP = 1e-4
SCALE_RANGE = (0.1, 10.0)
FIT_ITERATIONS = 60
FIT_TOLERANCE = 1e-7
# Above this the two paths' effects on the errors are too alike to tell apart.
FIT_CONDITION = 1e6


def trajectory_preset(preset):
    """linear_loop.trajectory's preset from a comparison's preset."""
    return {"error_deg": preset["error_deg"], "ferr_hz": preset["ferr_hz"], "vp_v": preset["vp_v"],
            "vi_v": preset["vi_v"], "v_b": preset["vb_v"]}


def fit_scales(edges, preset, params, trim=linear_loop.TRIM):
    """The scale factors on G_P and G_I that bring the model's sampled loop, started from the run's preset, nearest
    the run's errors in the least-squares sense: scale_p, scale_i, the rms of what is left (deg) and the symbols
    with both scaled. Fails on a fit that does not converge, leaves SCALE_RANGE or cannot tell the paths apart."""
    rows = checked_edges(edges)
    start = trajectory_preset(checked_preset(preset, rows))
    try:
        symbols = linear_loop.gains(dict(params), trim)
    except linear_loop.LoopError as error:
        raise sim.SimulationError("scale fit: %s" % error)
    target = np.array([row["error_deg"] for row in rows])

    def residual(scales):
        found = linear_loop.trajectory(symbols, start, len(rows), scale_p=scales[0], scale_i=scales[1])
        return np.array([row["error_deg"] for row in found]) - target

    scales = np.array([1.0, 1.0])
    left = residual(scales)
    cost = float(left @ left)
    damping = 1e-3
    for _ in range(FIT_ITERATIONS):
        jacobian = np.column_stack([(residual(scales + SCALE_STEP * scales[k] * np.eye(2)[k]) - left)
                                    / (SCALE_STEP * scales[k]) for k in range(2)])
        normal = jacobian.T @ jacobian
        if np.linalg.cond(normal) > FIT_CONDITION ** 2:
            raise sim.SimulationError("scale fit: the run does not tell the P path from the I path")
        step = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), -jacobian.T @ left)
        trial = scales + step
        if np.all(trial > 0):
            trial_left = residual(trial)
            trial_cost = float(trial_left @ trial_left)
            if trial_cost <= cost:
                scales, left, cost = trial, trial_left, trial_cost
                damping = max(damping / 10, 1e-12)
                if np.max(np.abs(step / scales)) < FIT_TOLERANCE:
                    break
                continue
        # No step lowers the cost any more: the fit sits at its minimum.
        damping *= 10
        if damping > 1e8:
            break
    else:
        raise sim.SimulationError("scale fit: no convergence in %d iterations" % FIT_ITERATIONS)
    if not all(SCALE_RANGE[0] <= value <= SCALE_RANGE[1] for value in scales):
        raise sim.SimulationError("scale fit: P %.3g and I %.3g outside %g to %g" % (scales[0], scales[1],
                                                                                  *SCALE_RANGE))
    scaled = dict(symbols, G_P=symbols["G_P"] * scales[0], G_I=symbols["G_I"] * scales[1])
    return {"scale_p": float(scales[0]), "scale_i": float(scales[1]), "rms_deg": math.sqrt(cost / len(rows)),
            "symbols": scaled}


# FIT SUBSET
def fit_params(corner, band, preset, oscillator):
    """The plant's fitted values at this corner, in a folder of its own: the model bench's loop fits at the preset
    deck's operating point on band (varactors, gmpump, R_P and C_P, the filter, A_s at the preset's swing), with
    oscillator's osc_k_p and osc_k_i (Hz/V) measured on the band the loop runs."""
    spent = sim.cpu_seconds()
    fitting = copy.copy(corner)
    fitting.folder = os.path.join(corner.folder, "match_fit")
    os.makedirs(fitting.folder, exist_ok=True)
    values = fits.loop_fits(fitting, band, preset, replica=False)
    values.update({key: finite((oscillator or {}).get(key), key) for key in ("osc_k_p", "osc_k_i")})
    print("match fit at %s: %.0f s CPU; %s" % (corner.name, sim.cpu_seconds() - spent, ", ".join(
        "%s %.6g" % (key, values[key]) for key in sorted(values))), file=sys.stderr)
    return values
