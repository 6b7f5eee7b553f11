# ----------------------------------------------------------------------------
# trim.py    Threshold at every trim code
# ----------------------------------------------------------------------------

import sys

sys.path.insert(0, ".")
from uvea import bench, measure, sweeps

ENDS   = (0, 15, 16, 31)
MIDDLE = (15, 16)


def main():
    corner = bench.Corner.from_env()

    # ends and middle first, every other code from its neighbours
    search = sweeps.Search(range(measure.TRIM_CODES), first=ENDS)
    slice_runs = sweeps.Slice(corner, "trim")
    sweeps.run_search(search, slice_runs)
    thresholds = search.thresholds()
    values = [thresholds[code] for code in range(measure.TRIM_CODES)]
    figures = measure.trim_figures(values)

    # half-step unit at the middle codes, predicted half a step above the
    # plain thresholds, so the line passes code 15.5 at the code-16 threshold
    below, above = thresholds[MIDDLE[0]], thresholds[MIDDLE[1]]
    half = sweeps.Search(MIDDLE, offset=above, step=above - below,
                         offset_error=1.5e-3, step_error=0.5e-3)
    half_runs = sweeps.Slice(corner, "trimh", half=1)
    sweeps.run_search(half, half_runs)
    raised = half.thresholds()

    report = {
        "range_down_mv": figures["range_down"] * 1e3,
        "range_up_mv":   figures["range_up"] * 1e3,
        "monotonic":     figures["monotonic"],
        "step_min_mv":   figures["step_min"] * 1e3,
        "step_max_mv":   figures["step_max"] * 1e3,
        "untrimmed_mv":  figures["untrimmed"] * 1e3,
        "step_mean_mv":  (values[-1] - values[0]) / (len(values) - 1) * 1e3,
        "step_mid_mv":   (above - below) * 1e3,
        "threshold_15h_mv": raised[MIDDLE[0]] * 1e3,
        "threshold_16h_mv": raised[MIDDLE[1]] * 1e3,
        "half_15_mv":    (raised[MIDDLE[0]] - below) * 1e3,
        "half_16_mv":    (raised[MIDDLE[1]] - above) * 1e3,
    }
    for code, value in enumerate(values):
        report[f"threshold_{code}_mv"] = value * 1e3
    report["cycles"] = slice_runs.cycles + half_runs.cycles
    bench.report(report)


if __name__ == "__main__":
    main()
