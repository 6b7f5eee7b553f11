# ----------------------------------------------------------------------------
# modelcheck.py    Model's own DAC weights against the trim rows
# ----------------------------------------------------------------------------

import sys

import numpy as np

sys.path.insert(0, ".")
sys.path.insert(0, "benches")
import trim
from uvea import bench, measure, model

PHRASE    = "model DAC weight error"
STEP_MIN  = 0.5e-3
STEP_MAX  = 3e-3

# The clean schematic at tt puts every group within 1.0% of its binary share
# of the whole DAC, and a group of eight units one unit short sits near 10%
# off, so the tolerance keeps five times the clean spread.
TOLERANCE = 0.05


def main():
    corner = bench.Corner.from_env()
    found = trim.fit_blocks(corner)
    weights = model.weights(found["delivered"], found["gain"])
    values = model.thresholds(found["nodes_offset"], weights, found["bend"])
    figures = measure.trim_figures(values)

    # each group against its binary share of the whole DAC
    unit = weights.sum() / sum(model.UNITS)
    ratios = weights / (unit * np.array(model.UNITS))
    group = int(np.argmax(np.abs(ratios - 1)))

    report = {
        "monotonic":   figures["monotonic"],
        "step_min_mv": figures["step_min"] * 1e3,
        "step_max_mv": figures["step_max"] * 1e3,
        "range_mv":    (values[-1] - values[0]) / 2 * 1e3,
        "gain":        found["gain"],
    }
    for index, ratio in enumerate(ratios):
        report[f"weight_{index}_mv"] = weights[index] * 1e3
        report[f"ratio_{index}"] = ratio
    report["worst_group"] = group
    report["cycles"] = found["cycles"]
    bench.report(report)

    failures = []
    if not figures["monotonic"]:
        failures.append("thresholds not monotonic")
    if figures["step_min"] < STEP_MIN:
        failures.append(f"step of {figures['step_min'] * 1e3:.3f} mV under {STEP_MIN * 1e3:g} mV")
    if figures["step_max"] > STEP_MAX:
        failures.append(f"step of {figures['step_max'] * 1e3:.3f} mV over {STEP_MAX * 1e3:g} mV")
    if abs(ratios[group] - 1) > TOLERANCE:
        failures.append(f"group {group} at {ratios[group]:.3f} of its binary weight")
    if failures:
        print(f"{PHRASE}: " + "; ".join(failures))
        sys.exit(1)


if __name__ == "__main__":
    main()
