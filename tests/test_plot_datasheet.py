# ----------------------------------------------------------------------------
# test_plot_datasheet.py    Reading a run for the datasheet curves
# ----------------------------------------------------------------------------

import math

import pytest

from uvea import plot_datasheet
from uvea.measure import MeasureError

PARAMETERS = {
    "model_offset_mv": 1.0, "model_gain": 4.0, "model_bend_2_per_v": 0.0, "model_bend_3_per_v2": 0.0,
    "model_noise_mv": 0.5, "model_start_ps": 600.0, "model_tau_ps": 50.0,
    **{f"model_delivered_{group}_mv": 8.0 * 2 ** group for group in range(5)},
}


def write(tmp_path, text):
    path = tmp_path / "command.log"
    path.write_text(text)
    return str(path)


def test_figures_and_notes(tmp_path):
    path = write(tmp_path, "a note without figures\nstep_mv = 2.5\ncode = 7\n")
    assert plot_datasheet.read_figures(path) == {"step_mv": 2.5, "code": 7.0}


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError):
        plot_datasheet.read_figures(str(tmp_path / "none.log"))


@pytest.mark.parametrize("line", ["step_mv = 2.5x", "step mv = 2.5", "step_mv = nan"])
def test_garbled_line_fails(tmp_path, line):
    with pytest.raises(MeasureError):
        plot_datasheet.read_figures(write(tmp_path, line + "\n"))


def test_missing_parameter_fails():
    partial = dict(PARAMETERS)
    del partial["model_tau_ps"]
    with pytest.raises(MeasureError):
        plot_datasheet.corner_model(partial, 1.8, "log")


def test_model_from_printed_parameters():
    slice_model = plot_datasheet.corner_model(PARAMETERS, 1.8, "log")

    # weights are delivered voltage over gain, 2 mV for the LSB group
    assert slice_model.weights[0] == pytest.approx(2e-3)
    assert slice_model.thresholds[16] - slice_model.thresholds[15] == pytest.approx(2e-3)

    # t = t0 + tau ln(0.9 / (4 x 5 mV))
    expected = 600e-12 + 50e-12 * math.log(0.9 / (4 * 5e-3))
    assert slice_model.decision_time(5e-3) == pytest.approx(expected)
