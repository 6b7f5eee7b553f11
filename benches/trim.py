# ----------------------------------------------------------------------------
# trim.py    Threshold at every trim code
# ----------------------------------------------------------------------------

import sys

sys.path.insert(0, ".")
from uvea import bench, measure, sweeps

ENDS = (0, 15, 16, 31)


def main():
    corner = bench.Corner.from_env()

    # ends and middle first, every other code from its neighbours
    search = sweeps.Search(range(measure.TRIM_CODES), first=ENDS)
    slice_runs = sweeps.Slice(corner, "trim")
    sweeps.run_search(search, slice_runs)
    thresholds = search.thresholds()
    values = [thresholds[code] for code in range(measure.TRIM_CODES)]
    figures = measure.trim_figures(values)

    report = {
        "range_down_mv": figures["range_down"] * 1e3,
        "range_up_mv":   figures["range_up"] * 1e3,
        "monotonic":     figures["monotonic"],
        "step_min_mv":   figures["step_min"] * 1e3,
        "step_max_mv":   figures["step_max"] * 1e3,
        "untrimmed_mv":  figures["untrimmed"] * 1e3,
    }
    for code, value in enumerate(values):
        report[f"threshold_{code}_mv"] = value * 1e3
    report["cycles"] = slice_runs.cycles
    bench.report(report)


if __name__ == "__main__":
    main()
