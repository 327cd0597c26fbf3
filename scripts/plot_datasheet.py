#!/usr/bin/env python3
"""Write the datasheet's curves from the sweeps, the model bench and a wakeup run."""

import argparse
import csv
import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import slodrop_model as model  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:purple", "ff_hot": "tab:red"}
SIZE = (6.4, 3.6)
OVERDRIVES_MV = [10.0, 20.0, 50.0, 100.0, 200.0]


def read_csv(path):
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    if not rows:
        raise SystemExit("%s holds no rows" % path)
    return rows


def read_models(paths):
    models = {}
    for path in paths:
        results = json.loads(Path(path).read_text())
        models[results["corner"]] = results
    if missing := [corner for corner in CORNERS if corner not in models]:
        raise SystemExit("no model bench result for " + ", ".join(missing))
    return models


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print("wrote", path)


def plot_trim(rows, models, path):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        mine = sorted((int(row["code"]), float(row["vth_fall_mv"]), float(row["vth_rise_mv"]))
                      for row in rows if row["corner"] == corner)
        if len(mine) != model.TRIM_CODES:
            raise SystemExit("trim sweep at %s has %d codes" % (corner, len(mine)))
        codes, fall, rise = np.array(mine).T
        axis.plot(codes, fall, "o-", color=COLOURS[corner], label="%s falling" % corner)
        axis.plot(codes, rise, "^--", color=COLOURS[corner], alpha=0.6, label="%s rising" % corner)
        axis.plot(codes, models[corner]["vth_fall_mv"], "x", color="black", markersize=5)
    axis.plot([], [], "x", color="black", label="model, falling")
    axis.axhspan(1600, 1640, color="grey", alpha=0.15)
    axis.set_xlabel("trim code")
    axis.set_ylabel("VCORE threshold (mV)")
    axis.legend(fontsize=7, ncol=2)
    axis.grid(alpha=0.3)
    save(figure, path)


def plot_overdrive(rows, models, path):
    figure, axis = plt.subplots(figsize=SIZE)
    overdrives = np.geomspace(0.008, 0.25, 40)
    for corner in CORNERS:
        mine = sorted((float(row["overdrive_mv"]), float(row["delay_ns"]))
                      for row in rows if row["corner"] == corner)
        if [value for value, _ in mine] != OVERDRIVES_MV:
            raise SystemExit("overdrive sweep at %s has %s mV, not %s" % (corner, [v for v, _ in mine], OVERDRIVES_MV))
        overdrive, delay = np.array(mine).T
        axis.plot(overdrive, delay, "o", color=COLOURS[corner], label="%s transistors" % corner)
        results = models[corner]
        divider = model.Divider(**results["divider"])
        comparator = model.Comparator(**results["comparator"])
        vth = results["vth_fall_mv"][model.UNTRIMMED_CODE] / 1000
        predicted = [model.step_delay(divider, comparator, vth, value) * 1e9 for value in overdrives]
        axis.plot(overdrives * 1000, predicted, "-", color=COLOURS[corner], label="%s model" % corner)
    axis.axhline(100, color="grey", linestyle="--", linewidth=0.8)
    axis.axvline(50, color="grey", linestyle=":", linewidth=0.8)
    axis.set_xscale("log")
    axis.set_xlabel("overdrive below the falling threshold (mV)")
    axis.set_ylabel("delay, VCORE to rst_n (ns)")
    axis.legend(fontsize=7, ncol=2)
    axis.grid(alpha=0.3, which="both")
    save(figure, path)


def plot_records(rows, path):
    corner = "tt"
    mine = [row for row in rows if row["corner"] == corner]
    widths = sorted({int(row["width_ns"]) for row in mine})
    margins = sorted({int(row["margin_mv"]) for row in mine})
    figure, axis = plt.subplots(figsize=SIZE)
    for width in widths:
        share = []
        for margin in margins:
            found = [int(row["trips"]) / int(row["droops"]) for row in mine
                     if int(row["width_ns"]) == width and int(row["margin_mv"]) == margin]
            if len(found) != 1:
                raise SystemExit("record at %s has %d rows for %d mV, %d ns"
                                 % (corner, len(found), margin, width))
            share.append(found[0])
        axis.plot(range(len(margins)), share, "o-", label="%d ns" % width)
    axis.set_xticks(range(len(margins)), [str(margin) for margin in margins])
    axis.axvline(margins.index(min(m for m in margins if m > 0)) - 0.5, color="grey", linewidth=0.8)
    axis.set_xlabel("droop bottom above the falling threshold (mV)")
    axis.set_ylabel("share of droops that trip")
    axis.set_title("model at %s, by droop width at the bottom" % corner, fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    save(figure, path)


def plot_wakeup(wave, path):
    data = np.loadtxt(wave)
    if data.ndim != 2 or data.shape[1] != 4:
        raise SystemExit("%s: expected time, pd, vcore and rst_n" % wave)
    time, pd, vcore, rst_n = data.T
    figure, axes = plt.subplots(2, 1, sharex=True, figsize=SIZE)
    axes[0].plot(time * 1e6, pd, color="tab:green", label="PD")
    axes[0].plot(time * 1e6, vcore, color="tab:blue", label="VCORE")
    axes[0].set_ylabel("V")
    axes[0].legend(fontsize=7)
    axes[1].plot(time * 1e6, rst_n, color="tab:red")
    axes[1].set_ylabel("RST_N (V)")
    axes[1].set_xlabel("time (us)")
    for axis in axes:
        axis.grid(alpha=0.3)
    save(figure, path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--trim", required=True)
    parser.add_argument("--overdrive", required=True)
    parser.add_argument("--records", required=True)
    parser.add_argument("--wakeup", required=True)
    parser.add_argument("--models", nargs="+", required=True)
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args()

    out = Path(arguments.out)
    models = read_models(arguments.models)
    plot_trim(read_csv(arguments.trim), models, out / "threshold_trim.png")
    plot_overdrive(read_csv(arguments.overdrive), models, out / "delay_overdrive.png")
    plot_records(read_csv(arguments.records), out / "droop_record.png")
    plot_wakeup(arguments.wakeup, out / "wakeup.png")


if __name__ == "__main__":
    main()
