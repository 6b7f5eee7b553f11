# ----------------------------------------------------------------------------
# plot_datasheet.py    Main curves of the datasheet from a sign-off run
# ----------------------------------------------------------------------------

import os
import sys
import tomllib

import numpy as np

from uvea import model
from uvea.measure import TRIM_CODES, MeasureError, read_figures

CORNERS  = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
LIMITS   = "signoff/slicer.limits.toml"
COLOURS  = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red",
            "ff_cold": "tab:cyan", "ff_hot": "tab:orange"}
AMPLITUDES_MV = np.logspace(-1, 2, 200)
SWING_MVPP    = np.linspace(2, 20, 200)


# ----------------------------------------------------------------------------
# Logs of the run
# ----------------------------------------------------------------------------

def need(figures, name, where):
    if name not in figures:
        raise MeasureError(f"{where} prints no {name}")
    return figures[name]


def corner_supplies(limits=LIMITS):
    with open(limits, "rb") as handle:
        table = tomllib.load(handle)
    supplies = {corner["name"]: float(corner["vdd"]) for corner in table.get("corner", [])}
    missing = [name for name in CORNERS if name not in supplies]
    if missing:
        raise MeasureError(f"{limits} has no corners {missing}")
    return supplies


def corner_model(figures, vdd, where):
    """The error model of one corner, from the parameters that the trim
    bench printed."""
    value = lambda name: need(figures, name, where)
    return model.Model({
        "offset":    value("model_offset_mv") * 1e-3,
        "delivered": [value(f"model_delivered_{group}_mv") * 1e-3 for group in range(model.GROUPS)],
        "gain":      value("model_gain"),
        "bend":      (value("model_bend_2_per_v"), value("model_bend_3_per_v2")),
        "sigma":     value("model_noise_mv") * 1e-3,
        "start":     value("model_start_ps") * 1e-12,
        "tau":       value("model_tau_ps") * 1e-12,
        "reference": vdd / 2,
    })


def read_run(folder, limits=LIMITS):
    """Per corner: transistor and model thresholds, the model, and the decide
    bench's decision time at 5 mV beyond the trimmed threshold."""
    supplies = corner_supplies(limits)
    run = {}
    for corner in CORNERS:
        trim_log = os.path.join(folder, "spec", "trim", corner, "command.log")
        decide_log = os.path.join(folder, "spec", "decide", corner, "command.log")
        trim = read_figures(trim_log)
        decide = read_figures(decide_log)
        run[corner] = {
            "transistors": [need(trim, f"threshold_{code}_mv", trim_log) for code in range(TRIM_CODES)],
            "modelled":    [need(trim, f"model_threshold_{code}_mv", trim_log) for code in range(TRIM_CODES)],
            "model":       corner_model(trim, supplies[corner], trim_log),
            "decision_ns": need(decide, "decision_time_ns", decide_log),
        }
    return run


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def plot_thresholds(run, path):
    import matplotlib.pyplot as plt

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5.2), sharex=True,
                                          gridspec_kw={"height_ratios": [3, 1]})
    codes = np.arange(TRIM_CODES)
    for corner, data in run.items():
        colour = COLOURS[corner]
        upper.plot(codes, data["transistors"], "o", markersize=3, color=colour, label=f"{corner} transistors")
        upper.plot(codes, data["modelled"], "-", linewidth=0.8, color=colour)
        lower.plot(codes, np.array(data["modelled"]) - np.array(data["transistors"]), "-",
                   linewidth=0.8, color=colour)
    upper.set_ylabel("threshold (mV)")
    upper.legend(fontsize=7, ncol=2, title="lines: model", title_fontsize=7)
    upper.grid(True, linewidth=0.3)
    lower.axhline(0.5, color="grey", linewidth=0.5, linestyle="--")
    lower.axhline(-0.5, color="grey", linewidth=0.5, linestyle="--")
    lower.set_ylabel("model error (mV)")
    lower.set_xlabel("trim code")
    lower.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def plot_decision_time(run, path):
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.8))
    for corner, data in run.items():
        colour = COLOURS[corner]
        times = [data["model"].decision_time(amplitude * 1e-3) * 1e9 for amplitude in AMPLITUDES_MV]
        axes.semilogx(AMPLITUDES_MV, times, "-", linewidth=0.9, color=colour, label=f"{corner} model")
        axes.semilogx([5.0], [data["decision_ns"]], "o", markersize=4, color=colour)
    axes.axhline(0.8, color="grey", linewidth=0.5, linestyle="--")
    axes.set_xlabel("input beyond the threshold (mV)")
    axes.set_ylabel("clock to later of q, qb (ns)")
    axes.legend(fontsize=7, ncol=2, title="dots: decide bench at 5 mV", title_fontsize=7)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def plot_error_rate(run, path):
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.8))
    for corner, data in run.items():
        rates = [max(data["model"].error_rate(swing * 1e-3), 1e-30) for swing in SWING_MVPP]
        axes.semilogy(SWING_MVPP, rates, "-", linewidth=0.9, color=COLOURS[corner], label=corner)
    axes.axhline(1e-12, color="grey", linewidth=0.5, linestyle="--")
    axes.set_ylim(1e-20, 1)
    axes.set_xlabel("input (mV peak to peak, differential)")
    axes.set_ylabel("bit error rate (model)")
    axes.legend(fontsize=7, ncol=2)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def main(arguments):
    if len(arguments) != 2:
        raise SystemExit("usage: python3 -m uvea.plot_datasheet RUN_FOLDER PLOT_FOLDER")
    folder, plots = arguments
    run = read_run(folder)
    os.makedirs(plots, exist_ok=True)
    plot_thresholds(run, os.path.join(plots, "threshold_code.png"))
    plot_decision_time(run, os.path.join(plots, "decision_time.png"))
    plot_error_rate(run, os.path.join(plots, "error_rate.png"))


if __name__ == "__main__":
    main(sys.argv[1:])
