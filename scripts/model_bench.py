#!/usr/bin/env python3
"""Model bench: block simulations at one corner, the model fitted to them, and
the model's 50 mV delay against the transistors."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import slodrop_model as model  # noqa: E402

DECKS = ROOT / "bench" / "model"

# overdrives at VDIV for the comparator fit, in mV; 50 mV at VCORE is about 18.5
FIT_OVERDRIVES_MV = [6, 10, 30, 60, 120]
CHECK_OVERDRIVE = 0.05
STEP_START = 1.8

# pulses at VDIV for the fit, 37 mV (100 mV at VCORE) below the trip, widths in
# ns around the shortest that trips; droops of the chain for the check
PULSE_OVERDRIVE_MV = 37
PULSE_WIDTHS_NS = [30, 36, 40, 44, 48, 52, 60]
DROOP_DEPTH = 0.1
DROOP_WIDTHS_NS = [30, 35, 40, 45, 50, 60]

# A fit worse than the agreement that the model must show is not a model of
# these runs. Once the pulses are fitted too, the steps at the ends of the
# range miss by up to 9 % (ss_cold, 6 mV).
FIT_LIMIT = 0.15
DIVIDER_FIT_LIMIT = 0.01
# the noise is taken within this of the chain's threshold
NOISE_WINDOW = 0.005

SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             "set ngbehavior=hsa"]
ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small"
                   r"|no such command|unable to open|undefined parameter", re.I | re.M)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", re.M)


class BenchError(Exception):
    pass


def agreement_pct(predicted, simulated):
    """Model error against the transistors, in percent of the transistors' figure."""
    if not simulated > 0:
        raise BenchError("the transistors' delay is %r" % simulated)
    return abs(predicted - simulated) / simulated * 100


def trip_delay(time, vdiv, rst_n, v_fall, half):
    """(crossing, delay): VDIV or VCORE falling through its level, and rst_n
    falling through half after it, or nan where rst_n never falls."""
    crossing = model.falling_crossing(time, vdiv, v_fall)
    try:
        return crossing, model.falling_crossing(time, rst_n, half, after=crossing) - crossing
    except ValueError:
        return crossing, float("nan")


def shortest(widths, delays):
    """The shortest width that tripped, where every longer one tripped too."""
    tripped = [not np.isnan(delay) for delay in delays]
    if not any(tripped) or all(tripped) or sorted(tripped) != tripped:
        raise BenchError("the droops do not bracket the shortest that trips: %s"
                         % dict(zip(widths, tripped)))
    return widths[tripped.index(True)]


def run_deck(name, folder, substitutions):
    """Fill in a deck's @NAME@ fields, run it in folder, and return its log."""
    text = (DECKS / (name + ".sp")).read_text()
    for key, value in substitutions.items():
        text = text.replace("@%s@" % key, str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise BenchError("%s: fields not filled in: %s" % (name, ", ".join(sorted(set(left)))))
    deck = folder / ("model_%s.sp" % name)
    deck.write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / ("model_%s.log" % name)).write_text(log)
    found = [line.strip() for line in log.splitlines() if ERROR.search(line)]
    if done.returncode != 0 or found:
        raise BenchError("%s: ngspice failed (exit %d): %s"
                         % (name, done.returncode, "; ".join(found[:3])))
    return log


def figures(log, names):
    """The named figures that a deck echoed, each exactly once and numeric."""
    values = {}
    for key, value in FIGURE.findall(log):
        if key in names:
            if key in values:
                raise BenchError("%s printed twice" % key)
            try:
                values[key] = float(value)
            except ValueError:
                raise BenchError("%s is not a number: %r" % (key, value)) from None
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError("missing from the log: " + ", ".join(missing))
    return values


def waveform(path, columns):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    lines = Path(path).read_text().splitlines()
    if not lines:
        raise BenchError("%s is empty" % path)
    header = lines[0].split()
    if header[1:] != columns:
        raise BenchError("%s holds %s, not %s" % (path, header[1:], columns))
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[1] != len(columns) + 1 or len(data) < 10:
        raise BenchError("%s is garbled or short" % path)
    return data.T


def start():
    """The run's folder and deck fields, with the start-up file that ngspice reads there."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    fields = {"HEADER": os.environ["SIGNOFF_HEADER"], "NETLIST": os.environ["SIGNOFF_NETLIST"],
              "ROOT": ROOT}
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    return folder, fields


def tap_ratios(folder, fields):
    """The divider's VDIV/VCORE at every trim code."""
    names = ["ratio_code%d" % code for code in range(model.TRIM_CODES)]
    values = figures(run_deck("divider", folder, fields), names)
    return np.array([values[name] for name in names])


def threshold_figures(ratios, v_fall, v_rise):
    """The model's thresholds at code 4 and its trim steps, by name, in mV."""
    vth_fall = model.thresholds(ratios, v_fall)
    vth_rise = model.thresholds(ratios, v_rise)
    code = model.UNTRIMMED_CODE
    steps = model.trim_steps(vth_fall)
    return {
        "vth_fall_mv": vth_fall[code] * 1000,
        "vth_rise_mv": vth_rise[code] * 1000,
        "hyst_mv": (v_rise - v_fall) / ratios[code] * 1000,
        "offset_mv": (v_fall - 0.6) * 1000,
        "trim_step_min_mv": steps.min() * 1000,
        "trim_step_max_mv": steps.max() * 1000,
    }


def main():
    folder, fields = start()
    half = float(os.environ["SIGNOFF_VDD"]) / 2

    # divider ratio at every code
    ratios = tap_ratios(folder, fields)
    ratio = ratios[model.UNTRIMMED_CODE]

    # divider step response
    run_deck("divider_step", folder, fields)
    time, vcore, vdiv, _ = waveform(folder / "divider_step", ["v(vcore)", "v(xdut.vdiv)", "v(rst_n)"])
    divider = model.fit_divider(time, vcore, vdiv, ratio)
    grid, vcore_grid = model.uniform_grid(time, vcore, 0.05e-9)
    _, vdiv_grid = model.uniform_grid(time, vdiv, 0.05e-9)
    divider_error = np.sqrt(np.mean((divider.response(grid, vcore_grid) - vdiv_grid) ** 2)) / np.ptp(vdiv_grid)
    if divider_error > DIVIDER_FIT_LIMIT:
        raise BenchError("the divider fit is off by %.2f %% rms of the step" % (divider_error * 100))

    # comparator trip levels, steps and pulses
    log = run_deck("comparator", folder, dict(
        fields, VDIV_HEALTHY=ratio * STEP_START, OVERDRIVES=" ".join(map(str, FIT_OVERDRIVES_MV)),
        PULSE_OVERDRIVE=PULSE_OVERDRIVE_MV, PULSE_WIDTHS=" ".join(map(str, PULSE_WIDTHS_NS))))
    trip = figures(log, ["vdiv_fall_mv", "vdiv_rise_mv"])
    v_fall, v_rise = trip["vdiv_fall_mv"] / 1000, trip["vdiv_rise_mv"] / 1000
    runs = {}
    for name in ["step_%d" % overdrive for overdrive in FIT_OVERDRIVES_MV] + \
            ["pulse_%d" % width for width in PULSE_WIDTHS_NS]:
        time, vdiv, rst_n = waveform(folder / name, ["v(vdiv)", "v(rst_n)"])
        runs[name] = (time, vdiv, trip_delay(time, vdiv, rst_n, v_fall, half)[1])
    steps = [run for name, run in runs.items() if name.startswith("step")]
    pulses = [run for name, run in runs.items() if name.startswith("pulse")]
    if any(np.isnan(delay) for _, _, delay in steps):
        raise BenchError("a step did not trip the comparator")
    shortest(PULSE_WIDTHS_NS, [delay for _, _, delay in pulses])
    comparator = model.fit_comparator(v_fall, v_rise, steps, pulses)
    fit_error, fit_agrees = model.fit_error(comparator, steps + pulses)
    if fit_error > FIT_LIMIT or not fit_agrees:
        raise BenchError("the comparator fit is off by %.1f %%, or trips where the runs did not"
                         % (fit_error * 100))

    # the model's thresholds and its 50 mV delay
    vth_fall = model.thresholds(ratios, v_fall)
    vth_rise = model.thresholds(ratios, v_rise)
    vth = vth_fall[model.UNTRIMMED_CODE]
    delay = model.step_delay(divider, comparator, vth, CHECK_OVERDRIVE, STEP_START)

    # transistors: the chain's own threshold, its 50 mV step and short droops
    log = run_deck("chain", folder, dict(fields, GUESS="%.5f" % vth,
                                         DROOP_WIDTHS=" ".join(map(str, DROOP_WIDTHS_NS))))
    chain_vth = figures(log, ["chain_vth_fall_mv"])["chain_vth_fall_mv"] / 1000
    time, vcore, rst_n = waveform(folder / "chain_step", ["v(vcore)", "v(rst_n)"])
    crossing = model.falling_crossing(time, vcore, chain_vth, after=3.9e-6)
    chain_delay = model.falling_crossing(time, rst_n, half, after=crossing) - crossing
    chain_droops, model_droops = [], []
    for width in DROOP_WIDTHS_NS:
        time, vcore, rst_n = waveform(folder / ("droop_%d" % width), ["v(vcore)", "v(rst_n)"])
        chain_droops.append(trip_delay(time, vcore, rst_n, chain_vth, half)[1])
        grid, vcore_grid = model.uniform_grid(time, vcore, 0.05e-9)
        model_droops.append(comparator.trip_time(grid, divider.response(grid, vcore_grid)))
    chain_shortest = shortest(DROOP_WIDTHS_NS, chain_droops)
    # the model's shortest is printed only where its droops bracket it too
    try:
        model_shortest = shortest(DROOP_WIDTHS_NS, model_droops)
    except BenchError:
        model_shortest = float("nan")

    # input noise at the chain's threshold
    log = run_deck("noise", folder, dict(fields, GUESS="%.5f" % chain_vth))
    operating = figures(log, ["switch_ohm", "kelvin", "ratio", "noise_vcore_mv", "noise_vlow", "fold_found"])
    if operating["fold_found"] != 1:
        raise BenchError("the noise sweep found no fold of the healthy branch")
    if operating["noise_vlow"] > half:
        raise BenchError("the noise operating point is on the tripped branch")
    if abs(operating["noise_vcore_mv"] / 1000 - chain_vth) > NOISE_WINDOW:
        raise BenchError("the noise operating point, %.1f mV, is not at the threshold"
                         % operating["noise_vcore_mv"])
    frequency, density = waveform(folder / "input_noise", ["inoise_spectrum"])
    chain_noise = model.integrated_noise(frequency, density)
    tap_switch = model.switch_noise(operating["switch_ohm"], operating["kelvin"], operating["ratio"])
    noise = float(np.hypot(chain_noise, tap_switch))

    error_pct = agreement_pct(delay, chain_delay)
    results = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "ratios": ratios.tolist(),
        "vth_fall_mv": (vth_fall * 1000).tolist(),
        "vth_rise_mv": (vth_rise * 1000).tolist(),
        "divider": vars(divider),
        "comparator": vars(comparator),
        "fit_steps": [{"overdrive_mv": overdrive, "delay_ns": step[2] * 1e9}
                      for overdrive, step in zip(FIT_OVERDRIVES_MV, steps)],
        "fit_error_pct": fit_error * 100,
        "divider_fit_error_pct": divider_error * 100,
        "chain_shortest_droop_ns": chain_shortest,
        "model_shortest_droop_ns": model_shortest,
        "delay_ns": delay * 1e9,
        "chain_vth_fall_mv": chain_vth * 1000,
        "chain_delay_ns": chain_delay * 1e9,
        "noise_uvrms": noise * 1e6,
        "noise_vcore_mv": operating["noise_vcore_mv"],
    }
    (folder / "model.json").write_text(json.dumps(results, indent=1, default=float) + "\n")

    for name, value in threshold_figures(ratios, v_fall, v_rise).items():
        print("%s = %.2f" % (name, value))
    print("chain_vth_fall_mv = %.2f" % (chain_vth * 1000))
    print("vth_error_mv = %.2f" % ((vth - chain_vth) * 1000))
    print("delay_ns = %.2f" % (delay * 1e9))
    print("chain_delay_ns = %.2f" % (chain_delay * 1e9))
    print("delay_error_pct = %.2f" % error_pct)
    print("chain_shortest_droop_ns = %d" % chain_shortest)
    if np.isnan(model_shortest):
        tripped = [width for width, trip in zip(DROOP_WIDTHS_NS, model_droops) if not np.isnan(trip)]
        print("the model's droops do not bracket its shortest that trips; of %s ns it trips at %s"
              % (DROOP_WIDTHS_NS, tripped or "none"))
    else:
        print("model_shortest_droop_ns = %d" % model_shortest)
    print("vn_uvrms = %.1f" % (noise * 1e6))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, RuntimeError, KeyError, OSError) as error:
        print("model bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
