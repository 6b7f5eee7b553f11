# ----------------------------------------------------------------------------
# mismatch.py    Untrimmed threshold and trimmed residual of one sample
# ----------------------------------------------------------------------------

import sys

sys.path.insert(0, ".")
from uvea import bench, measure, sweeps

OFFSET_SPAN = 20e-3
WARMUP      = 2


def main():
    corner = bench.Corner.from_env()

    # codes 15 and 16, then the predicted best code and its neighbours
    search = sweeps.Timed()
    slice_runs = sweeps.Probe(corner, "mismatch", warmup=WARMUP)
    sweeps.run_timed(search, slice_runs, advance=sweeps.Beside(error=OFFSET_SPAN))
    thresholds = search.thresholds()

    codes = sorted(thresholds)
    index, residual = measure.best_code([thresholds[code] for code in codes])
    best = codes[index]

    # steps on either side of the best code, where the calibration must land
    beside = [abs(thresholds[high] - thresholds[low])
              for low, high in ((best - 1, best), (best, best + 1))
              if low in thresholds and high in thresholds]
    if not beside:
        raise measure.MeasureError(f"best code {best} has no searched neighbour")

    bench.report({
        "offset_mv":      (thresholds[15] + thresholds[16]) / 2 * 1e3,
        "residual_mv":    abs(residual) * 1e3,
        "best_code":      best,
        "step_beside_mv": max(beside) * 1e3,
        "cycles":         slice_runs.cycles,
        **{f"threshold_{code}_mv": thresholds[code] * 1e3 for code in codes},
    })


if __name__ == "__main__":
    main()
