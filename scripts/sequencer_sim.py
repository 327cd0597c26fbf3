#!/usr/bin/env python3
"""Run the sequencer's Icarus bench and reset test on the RTL and the gate netlist, and print their figures."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = "rtl/slodrop_sequencer.sv"
GATES = "build/sequencer/slodrop_sequencer.v"
CELL_MODELS = ["sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v",
               "sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v"]

# bench, its testbench and the figure that it prints last
BENCHES = {
    "bench": ("bench/sequencer_tb.sv", "failures"),
    "reset": ("bench/sequencer_reset_tb.sv", "reset_unknowns"),
}
SEED = 1
TIMEOUT_S = 300


class RunError(Exception):
    pass


def netlists():
    kit = os.environ.get("PDK_ROOT", "")
    models = [str(Path(kit) / path) for path in CELL_MODELS]
    return {
        "rtl": ([], [RTL]),
        "gates": (["-DFUNCTIONAL", "-DUNIT_DELAY=#1"], [*models, GATES]),
    }


def read_figures(text, figure):
    """(checks, figure) from a testbench log, which must print each exactly once."""
    found = {}
    for name in ("checks", figure):
        values = re.findall(rf"(?m)^{name} = (\d+)\s*$", text)
        if len(values) != 1:
            raise RunError(f"the log prints {name} {len(values)} times, not once")
        found[name] = int(values[0])
    if found["checks"] == 0:
        raise RunError("the testbench checked nothing")
    return found["checks"], found[figure]


def run(command, log, timeout):
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=timeout, check=False)
    except FileNotFoundError:
        raise RunError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise RunError(f"{command[0]} ran over {timeout} s") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode:
        raise RunError(f"{command[0]} exited with {done.returncode}; see {log}")
    return done.stdout


def simulate(netlist, bench, out, seed, timeout):
    flags, sources = netlists()[netlist]
    testbench, figure = BENCHES[bench]
    for source in sources:
        if not (ROOT / source).is_file():
            raise RunError(f"{source} is missing")
    image = out / f"{netlist}_{bench}.vvp"
    run(["iverilog", "-g2012", *flags, "-o", str(image), *sources, testbench], out / f"{netlist}_{bench}_compile.log", timeout)
    text = run(["vvp", "-n", str(image), f"+seed={seed}"], out / f"{netlist}_{bench}.log", timeout)
    try:
        return read_figures(text, figure)
    except RunError as error:
        raise RunError(f"{error}; see {out / f'{netlist}_{bench}.log'}") from None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/sequencer_sim", help="folder for the logs")
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--timeout", type=int, default=TIMEOUT_S, help="seconds for each tool run")
    arguments = parser.parse_args()

    out = Path(arguments.out).resolve()
    out.mkdir(parents=True, exist_ok=True)

    # A netlist that does not compile or run counts as one failure, and the exit status says so.
    totals = {figure: 0 for _, figure in BENCHES.values()}
    broken = 0
    for netlist in netlists():
        for bench, (_, figure) in BENCHES.items():
            try:
                checks, count = simulate(netlist, bench, out, arguments.seed, arguments.timeout)
            except RunError as error:
                print(f"{netlist} {bench}: did not run, {error}")
                totals[figure] += 1
                broken += 1
                continue
            print(f"{netlist} {bench}: {checks} checks, {count} {figure.replace('_', ' ')}")
            totals[figure] += count

    print(f"netlists simulated: {RTL} (rtl) and {GATES} with the kit's cell models (gates), seed {arguments.seed}")
    for figure, total in totals.items():
        print(f"{figure} = {total}")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
