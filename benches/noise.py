# ----------------------------------------------------------------------------
# noise.py    Input-referred noise estimate over the integration window
# ----------------------------------------------------------------------------

import sys

sys.path.insert(0, ".")
from uvea import bench, noise


def main():
    corner = bench.Corner.from_env()
    parts = noise.estimate(corner)
    print(noise.LABEL)
    bench.report({
        "input_mv":        parts["input"] * 1e3,
        "sampler_mv":      parts["sampler"] * 1e3,
        "pair_mv":         parts["pair"] * 1e3,
        "precharge_mv":    parts["precharge"] * 1e3,
        "latch_mv":        parts["latch"] * 1e3,
        "window_ps":       parts["window"] * 1e12,
        "integration_ps":  parts["integration"] * 1e12,
        "latch_window_ps": parts["latch_window"] * 1e12,
        "gain":            parts["gain"],
        "drop_v":          corner.vdd - parts["latch_input"],
        "cks_lead_ps":     parts["lead"] * 1e12,
        "capacitance_ff":  parts["capacitance"] * 1e15,
    })


if __name__ == "__main__":
    main()
