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

SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             "set ngbehavior=hsa"]
ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small"
                   r"|no such command|unable to open|undefined parameter", re.I | re.M)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", re.M)


class BenchError(Exception):
    pass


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


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vaon = float(os.environ["SIGNOFF_VDD"])
    fields = {"HEADER": os.environ["SIGNOFF_HEADER"], "NETLIST": os.environ["SIGNOFF_NETLIST"],
              "ROOT": ROOT}
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    half = vaon / 2

    # divider ratio at every code
    names = ["ratio_code%d" % code for code in range(model.TRIM_CODES)]
    values = figures(run_deck("divider", folder, fields), names)
    ratios = np.array([values[name] for name in names])
    ratio = ratios[model.UNTRIMMED_CODE]

    # divider step response
    run_deck("divider_step", folder, fields)
    time, vcore, vdiv, _ = waveform(folder / "divider_step", ["v(vcore)", "v(xdut.vdiv)", "v(rst_n)"])
    divider = model.fit_divider(time, vcore, vdiv, ratio)

    # comparator trip levels and steps
    log = run_deck("comparator", folder, dict(fields, VDIV_HEALTHY=ratio * STEP_START,
                                              OVERDRIVES=" ".join(map(str, FIT_OVERDRIVES_MV))))
    trip = figures(log, ["vdiv_fall_mv", "vdiv_rise_mv"])
    v_fall, v_rise = trip["vdiv_fall_mv"] / 1000, trip["vdiv_rise_mv"] / 1000
    steps = []
    for overdrive in FIT_OVERDRIVES_MV:
        time, vdiv, rst_n = waveform(folder / ("step_%d" % overdrive), ["v(vdiv)", "v(rst_n)"])
        crossing = model.falling_crossing(time, vdiv, v_fall)
        steps.append((time, vdiv, model.falling_crossing(time, rst_n, half, after=crossing) - crossing))
    comparator = model.fit_comparator(v_fall, v_rise, steps)

    # the model's thresholds and its 50 mV delay
    vth_fall = model.thresholds(ratios, v_fall)
    vth_rise = model.thresholds(ratios, v_rise)
    vth = vth_fall[model.UNTRIMMED_CODE]
    delay = model.step_delay(divider, comparator, vth, CHECK_OVERDRIVE, STEP_START)

    # transistors: the chain's own threshold and its 50 mV step
    log = run_deck("chain", folder, dict(fields, GUESS="%.5f" % vth))
    chain_vth = figures(log, ["chain_vth_fall_mv"])["chain_vth_fall_mv"] / 1000
    time, vcore, rst_n = waveform(folder / "chain_step", ["v(vcore)", "v(rst_n)"])
    crossing = model.falling_crossing(time, vcore, chain_vth, after=2.9e-6)
    chain_delay = model.falling_crossing(time, rst_n, half, after=crossing) - crossing

    # input noise at the chain's threshold
    log = run_deck("noise", folder, dict(fields, GUESS="%.5f" % chain_vth))
    operating = figures(log, ["switch_ohm", "kelvin", "ratio", "noise_vcore_mv", "noise_vlow"])
    if operating["noise_vlow"] > half:
        raise BenchError("the noise operating point is on the tripped branch")
    frequency, density = waveform(folder / "input_noise", ["inoise_spectrum"])
    chain_noise = model.integrated_noise(frequency, density)
    tap_switch = model.switch_noise(operating["switch_ohm"], operating["kelvin"], operating["ratio"])
    noise = float(np.hypot(chain_noise, tap_switch))

    error_pct = abs(delay - chain_delay) / chain_delay * 100
    results = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "ratios": ratios.tolist(),
        "vth_fall_mv": (vth_fall * 1000).tolist(),
        "vth_rise_mv": (vth_rise * 1000).tolist(),
        "divider": vars(divider),
        "comparator": vars(comparator),
        "fit_steps": [{"overdrive_mv": overdrive, "delay_ns": step[2] * 1e9}
                      for overdrive, step in zip(FIT_OVERDRIVES_MV, steps)],
        "delay_ns": delay * 1e9,
        "chain_vth_fall_mv": chain_vth * 1000,
        "chain_delay_ns": chain_delay * 1e9,
        "noise_uvrms": noise * 1e6,
        "noise_vcore_mv": operating["noise_vcore_mv"],
    }
    (folder / "model.json").write_text(json.dumps(results, indent=1, default=float) + "\n")

    print("vth_fall_mv = %.2f" % (vth * 1000))
    print("vth_rise_mv = %.2f" % (vth_rise[model.UNTRIMMED_CODE] * 1000))
    print("hyst_mv = %.2f" % ((v_rise - v_fall) / ratio * 1000))
    print("offset_mv = %.2f" % ((v_fall - 0.6) * 1000))
    print("trim_step_min_mv = %.2f" % (model.trim_steps(vth_fall).min() * 1000))
    print("trim_step_max_mv = %.2f" % (model.trim_steps(vth_fall).max() * 1000))
    print("chain_vth_fall_mv = %.2f" % (chain_vth * 1000))
    print("vth_error_mv = %.2f" % ((vth - chain_vth) * 1000))
    print("delay_ns = %.2f" % (delay * 1e9))
    print("chain_delay_ns = %.2f" % (chain_delay * 1e9))
    print("delay_error_pct = %.2f" % error_pct)
    print("vn_uvrms = %.1f" % (noise * 1e6))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, RuntimeError, KeyError, OSError) as error:
        print("model bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
