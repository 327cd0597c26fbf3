#!/usr/bin/env python3
"""Model threshold bench: the divider's tap ratios and the comparator's trip levels at one corner."""

import sys

import model_bench as bench
from model_bench import BenchError, figures, model, run_deck


def main():
    folder, fields = bench.start()
    ratios = bench.tap_ratios(folder, fields)

    # the trip levels as the model bench's comparator deck finds them first
    healthy = ratios[model.UNTRIMMED_CODE] * bench.STEP_START
    trip = figures(run_deck("trip", folder, dict(fields, VDIV_HEALTHY=healthy)), ["vdiv_fall_mv", "vdiv_rise_mv"])

    for name, value in bench.threshold_figures(ratios, trip["vdiv_fall_mv"] / 1000,
                                               trip["vdiv_rise_mv"] / 1000).items():
        print("%s = %.2f" % (name, value))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, KeyError, OSError) as error:
        print("model threshold bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
