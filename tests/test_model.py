# ----------------------------------------------------------------------------
# test_model.py    Known-answer tests of the error model
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from uvea import model
from uvea.measure import TRIM_CODES, MeasureError

MILLI = 1e-3
GAIN  = 4.0

PARAMETERS = {
    "offset": 1 * MILLI,
    "delivered": [GAIN * 2 * MILLI * units for units in model.UNITS],
    "gain": GAIN,
    "bend": (0.0, 0.0),
    "sigma": 0.6 * MILLI,
    "start": 0.5e-9,
    "tau": 30e-12,
    "reference": 0.9,
}


# ----------------------------------------------------------------------------
# Thresholds
# ----------------------------------------------------------------------------

def test_ideal_dac_gives_exact_thresholds():
    weights = model.weights([GAIN * 2 * MILLI * units for units in model.UNITS], GAIN)
    assert weights == pytest.approx([2 * MILLI * units for units in model.UNITS])
    values = model.thresholds(1 * MILLI, weights)

    # 2 mV a code about 1 mV, code 15.5 at the offset
    assert values == pytest.approx([1 * MILLI + 2 * MILLI * (code - 15.5)
                                    for code in range(TRIM_CODES)])
    assert values[0] == pytest.approx(-30 * MILLI)
    assert values[31] == pytest.approx(32 * MILLI)


def test_one_group_moves_only_its_codes():
    weights = [2 * MILLI * units for units in model.UNITS]
    weights[3] *= 7 / 8
    values = model.thresholds(0.0, weights)

    # code 8 only adds group 3 to the bits of 7, so that step is its deficit
    assert values[8] - values[7] == pytest.approx(2 * MILLI * (7 - 7))
    assert values[1] - values[0] == pytest.approx(2 * MILLI)
    assert values[16] - values[15] == pytest.approx(2 * MILLI * (16 - 1 - 2 - 4 - 7))


def test_bent_thresholds_invert_the_transfer():
    weights = [2 * MILLI * units for units in model.UNITS]
    bend = (-0.5, -10.0)
    values = model.thresholds(1 * MILLI, weights, bend)

    # the transfer of every threshold lies on the straight line of the bits
    straight = model.thresholds(float(model.transfer(1 * MILLI, bend)), weights)
    assert model.transfer(values, bend) == pytest.approx(straight, abs=1e-12)
    assert (values[15] + values[16]) / 2 == pytest.approx(1 * MILLI, abs=2e-6)

    # a pair that compresses needs more input at both ends than the line
    compressed = model.thresholds(0.0, weights, (0.0, -10.0))
    line = model.thresholds(0.0, weights)
    assert compressed[31] > line[31] and compressed[0] < line[0]
    assert compressed[31] == pytest.approx(-compressed[0])


def test_input_bend_recovered_from_local_gains():
    inputs = np.array([-30, 2, 4, 38]) * MILLI
    local = GAIN * (1 + 2 * -0.4 * inputs + 3 * 5.0 * inputs ** 2)
    small_signal, (second, third) = model.input_bend(inputs, local)
    assert small_signal == pytest.approx(GAIN)
    assert second == pytest.approx(-0.4)
    assert third == pytest.approx(5.0)
    with pytest.raises(MeasureError):
        model.input_bend(inputs[:2], local[:2])
    with pytest.raises(MeasureError):
        model.input_bend(inputs, -local)


def test_transfer_that_folds_over_fails():
    with pytest.raises(MeasureError):
        model.inverse_transfer(0.01, (0.0, -100.0))
    with pytest.raises(MeasureError):
        model.inverse_transfer(0.5, (0.0, 0.0))
    with pytest.raises(MeasureError):
        model.transfer(0.01, (0.1,))


def test_gain_from_two_levels():
    assert model.gain(-3 * MILLI, -12 * MILLI, 3 * MILLI, 12 * MILLI) == pytest.approx(4.0)
    with pytest.raises(MeasureError):
        model.gain(3 * MILLI, 12 * MILLI, -3 * MILLI, -12 * MILLI)
    with pytest.raises(MeasureError):
        model.gain(-3 * MILLI, 12 * MILLI, 3 * MILLI, -12 * MILLI)


def test_largest_step_in_both_orders():
    values = np.arange(TRIM_CODES) * 2 * MILLI
    values[10:] += 1 * MILLI
    assert model.largest_step(values) == (pytest.approx(3 * MILLI), 9)
    assert model.residual(values) == pytest.approx(1.5 * MILLI)
    flipped = -values[::-1]
    assert model.largest_step(flipped) == (pytest.approx(3 * MILLI), 21)


def test_residual_needs_a_rising_step():
    with pytest.raises(MeasureError):
        model.residual(-np.arange(TRIM_CODES) * MILLI)


def test_largest_error_in_both_orders():
    transistors = np.zeros(TRIM_CODES)
    modelled = np.zeros(TRIM_CODES)
    modelled[3], modelled[27] = 0.2 * MILLI, -0.4 * MILLI
    assert model.largest_error(modelled, transistors) == (pytest.approx(0.4 * MILLI), 27)
    modelled[3], modelled[27] = -0.4 * MILLI, 0.2 * MILLI
    assert model.largest_error(modelled, transistors) == (pytest.approx(0.4 * MILLI), 3)


# ----------------------------------------------------------------------------
# Noise and error rate
# ----------------------------------------------------------------------------

def test_noise_parts_add_in_squares():
    assert model.noise_sigma([3e-4, 4e-4]) == pytest.approx(5e-4)
    with pytest.raises(MeasureError):
        model.noise_sigma([3e-4, -4e-4])


def test_q_function_known_answer():
    assert model.q_function(0) == pytest.approx(0.5)
    assert model.q_function(7.034) == pytest.approx(1e-12, rel=0.01)


def test_error_rate_at_a_known_amplitude():
    sigma = 0.6 * MILLI
    vpp = 2 * 7.034 * sigma
    assert model.error_rate(vpp, sigma, 0.0) == pytest.approx(1e-12, rel=0.01)

    # an offset of one sigma leaves the margin of one level 6.034 sigma
    expected = (model.q_function(6.034) + model.q_function(8.034)) / 2
    assert model.error_rate(vpp, sigma, sigma) == pytest.approx(expected, rel=1e-9)
    assert model.error_rate(vpp, sigma, -sigma) == pytest.approx(expected, rel=1e-9)


def test_sensitivity_solves_the_rate():
    sigma = 0.6 * MILLI
    assert model.sensitivity(sigma, 0.0) == pytest.approx(2 * 7.034 * sigma, rel=1e-3)

    # A slow latch and an offset each widen the amplitude by their own size.
    # Only the level nearer the threshold errs then, which halves the rate.
    wider = model.sensitivity(sigma, 1 * MILLI, slowest=0.5 * MILLI)
    assert model.error_rate(wider, sigma, 1 * MILLI, 0.5 * MILLI) == pytest.approx(1e-12, rel=1e-6)
    assert wider / 2 - 1.5 * MILLI == pytest.approx(6.937 * sigma, rel=1e-3)


def test_sensitivity_must_be_bracketed():
    with pytest.raises(MeasureError):
        model.sensitivity(0.6 * MILLI, 0.0, widest=1 * MILLI)


# ----------------------------------------------------------------------------
# Decision time
# ----------------------------------------------------------------------------

def test_regeneration_recovered_from_decision_times():
    amplitudes = np.array([2, 5, 10]) * MILLI
    times = [model.decision_time(v, 0.45e-9, 25e-12, GAIN, 0.9) for v in amplitudes]

    # each halving of the amplitude costs tau ln 2
    assert times[0] - times[2] == pytest.approx(25e-12 * math.log(5))
    start, tau = model.regeneration(amplitudes, times, GAIN, 0.9)
    assert tau == pytest.approx(25e-12)
    assert start == pytest.approx(0.45e-9)


def test_regeneration_refuses_rising_times():
    with pytest.raises(MeasureError):
        model.regeneration([2 * MILLI, 5 * MILLI], [0.6e-9, 0.7e-9], GAIN, 0.9)
    with pytest.raises(MeasureError):
        model.regeneration([2 * MILLI, 2 * MILLI], [0.6e-9, 0.7e-9], GAIN, 0.9)


def test_slowest_amplitude_takes_the_available_time():
    slowest = model.slowest_amplitude(0.45e-9, 25e-12, GAIN, 0.9, available=1.0e-9)
    assert model.decision_time(slowest, 0.45e-9, 25e-12, GAIN, 0.9) == pytest.approx(1.0e-9)


# ----------------------------------------------------------------------------
# Whole model and its inputs
# ----------------------------------------------------------------------------

def test_model_of_one_corner():
    slice_model = model.Model(PARAMETERS)
    assert slice_model.thresholds[16] - slice_model.thresholds[15] == pytest.approx(2 * MILLI)
    assert slice_model.residual == pytest.approx(1 * MILLI)
    assert slice_model.slowest < 1e-9
    assert slice_model.sensitivity() == pytest.approx(2 * (6.937 * 0.6 + 1) * MILLI, rel=1e-3)


@pytest.mark.parametrize("name", sorted(PARAMETERS))
def test_missing_parameter_fails(name):
    values = {key: value for key, value in PARAMETERS.items() if key != name}
    with pytest.raises(MeasureError):
        model.Model(values)


@pytest.mark.parametrize("name, value", [
    ("gain", "four"), ("gain", -4.0), ("gain", math.nan), ("sigma", 0.0),
    ("tau", math.inf), ("offset", None), ("delivered", [1e-3] * 4),
    ("delivered", "0.008"), ("delivered", [1e-3, 2e-3, math.nan, 8e-3, 16e-3]),
    ("reference", -0.9), ("start", "soon"), ("bend", None), ("bend", (0.0, math.nan)),
])
def test_garbled_parameter_fails(name, value):
    with pytest.raises(MeasureError):
        model.Model({**PARAMETERS, name: value})


def test_unknown_parameter_fails():
    with pytest.raises(MeasureError):
        model.Model({**PARAMETERS, "gian": 4.0})


def test_functions_check_their_inputs():
    with pytest.raises(MeasureError):
        model.thresholds(0.0, [1e-3] * 4)
    with pytest.raises(MeasureError):
        model.weights([1e-3] * 5, 0.0)
    with pytest.raises(MeasureError):
        model.error_rate(-1e-3, 1e-3, 0.0)
    with pytest.raises(MeasureError):
        model.error_rate(1e-3, 1e-3, 0.0, slowest=-1e-6)
    with pytest.raises(MeasureError):
        model.largest_error(np.zeros(TRIM_CODES), np.zeros(TRIM_CODES - 1))
    with pytest.raises(MeasureError):
        model.code_bits(32)


# ----------------------------------------------------------------------------
# Delivered voltages
# ----------------------------------------------------------------------------

CODES_READ = (0, 7, 11, 13, 14, 15, 16, 31)


def test_delivered_voltages_recovered_from_code_readings():
    delivered = [8e-3, 15e-3, 33e-3, 64e-3, 130e-3]
    voltages = [-2e-3 - np.dot(delivered, model.code_bits(code) - 0.5) for code in CODES_READ]
    found, middle = model.delivered_voltages(CODES_READ, voltages)
    assert found == pytest.approx(delivered)
    assert middle == pytest.approx(-2e-3)

    # a voltage read 10 mV high at code 0 alone shares out, but stays bounded
    voltages[0] += 10e-3
    found, _ = model.delivered_voltages(CODES_READ, voltages)
    assert max(abs(np.array(found) - delivered)) < 10e-3


def test_delivered_voltages_need_every_group():
    with pytest.raises(MeasureError):
        model.delivered_voltages((0, 15, 16, 31), [0.0] * 4)
    with pytest.raises(MeasureError):
        model.delivered_voltages(CODES_READ, [0.0] * 7)
    with pytest.raises(MeasureError):
        model.delivered_voltages(CODES_READ[:-1] + (0,), [0.0] * 8)
    with pytest.raises(MeasureError):
        model.delivered_voltages(None, [0.0] * 8)


# ----------------------------------------------------------------------------
# Model from the trim search's own readings
# ----------------------------------------------------------------------------

def trim_bench():
    import os
    import sys

    sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(__file__)), "benches"))
    import trim

    return trim


def search_readings(trim, gain=6.0, bend=(2.0, 0.0), middle=3 * MILLI, latch=12 * MILLI,
                    miss=0.03 * MILLI):
    """Readings (code, input, delay, nodes) of a slice whose nodes read
    A g(x) + middle - sum V_i (b_i - 1/2), whose StrongArm decides at
    latch on the nodes, and the thresholds that follow, read miss beside
    each threshold and swing either side of it at the gain codes."""
    delivered = [gain * 2.1 * MILLI * units * (1 + 0.01 * group)
                 for group, units in enumerate(model.UNITS)]
    own = {code: middle - float(np.dot(delivered, model.code_bits(code) - 0.5))
           for code in range(TRIM_CODES)}
    thresholds = {code: float(model.inverse_transfer((latch - own[code]) / gain, bend)[0])
                  for code in range(TRIM_CODES)}

    def nodes(code, value):
        return gain * float(model.transfer(value, bend)) + own[code]

    readings = []
    for code in range(TRIM_CODES):
        for value in (thresholds[code] - miss, thresholds[code] + miss):
            readings.append((code, value, 90e-12, nodes(code, value)))
    for code in trim.FIRST:
        for sign in (-1, 1):
            value = thresholds[code] + sign * trim.SWING
            readings.append((code, value, 90e-12, nodes(code, value)))
    return readings, thresholds, delivered


def test_readings_fit_known_answer():
    trim = trim_bench()
    readings, thresholds, delivered = search_readings(trim)
    found = trim.fit_readings(readings, thresholds)
    assert found["gain"] == pytest.approx(6.0, rel=1e-6)
    assert found["bend"][0] == pytest.approx(2.0, rel=1e-4)
    assert found["bend"][1] == pytest.approx(0.0, abs=1e-3)
    assert found["delivered"] == pytest.approx(delivered, rel=1e-6)
    assert found["latch_offset"] == pytest.approx(12 * MILLI / 6.0, rel=1e-4)
    assert found["moment"] == pytest.approx(90e-12)

    # with every parameter recovered the model meets each searched threshold
    values = model.thresholds(found["offset"], model.weights(found["delivered"], found["gain"]),
                              found["bend"])
    assert values == pytest.approx([thresholds[code] for code in range(TRIM_CODES)], abs=1e-6)


def test_readings_fit_catches_a_short_group():
    # a group one unit in eight short moves its weight by an eighth
    trim = trim_bench()
    readings, thresholds, delivered = search_readings(trim)
    short = [(code, value, delay, voltage + (0.5 - model.code_bits(code)[3]) * delivered[3] / -8
              if code in trim.BALANCED else voltage)
             for code, value, delay, voltage in readings]
    found = trim.fit_readings(short, thresholds)
    assert found["delivered"][3] == pytest.approx(delivered[3] * 7 / 8, rel=0.01)


def test_readings_fit_needs_a_reading_near_each_threshold():
    trim = trim_bench()
    readings, thresholds, _ = search_readings(trim)
    kept = [reading for reading in readings if reading[0] != 7]
    with pytest.raises(MeasureError):
        trim.fit_readings(kept, thresholds)
    far = dict(thresholds)
    far[7] += 2 * trim.READ_NEAR
    with pytest.raises(MeasureError):
        trim.fit_readings(readings, far)
