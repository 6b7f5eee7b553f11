# ----------------------------------------------------------------------------
# test_sweeps.py    Known-answer tests of the trim searches and noise sums
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from uvea.measure import TRIM_CODES, MeasureError
from uvea.sweeps import (BestCode, Outward, Search, boxcar_rms, ktc_rms, predicted_code,
                         run_search)

MILLI = 1e-3
STEP  = 2.25e-3


def binary_thresholds(offset, step, weights=(1, 1, 1, 1, 1)):
    """Thresholds of an offset-binary DAC whose groups carry the given share
    of their nominal weight."""
    codes = np.arange(TRIM_CODES)
    bits = (codes[:, None] >> np.arange(5)) & 1
    return offset + step * ((bits - 0.5) * 2.0 ** np.arange(5) * np.array(weights)).sum(axis=1)


class Oracle:
    """A noise-free slice: decides 1 above the threshold of the code."""

    def __init__(self, thresholds):
        self.thresholds = thresholds
        self.rounds = 0
        self.trials = 0

    def __call__(self, trials):
        self.rounds += 1
        self.trials += len(trials)
        return [int(value > self.thresholds[code]) for code, value in trials]


def search_all(thresholds):
    search = Search(range(TRIM_CODES), first=(0, 15, 16, 31))
    oracle = Oracle(thresholds)
    run_search(search, oracle)
    found = search.thresholds()
    return np.array([found[code] for code in range(TRIM_CODES)]), oracle


# ----------------------------------------------------------------------------
# predicted_code
# ----------------------------------------------------------------------------

def test_code_known_answer():
    # 10 mV over 2.25 mV is 4.44 codes below the middle, 15.5
    assert predicted_code(10 * MILLI, STEP) == 11
    assert predicted_code(-10 * MILLI, STEP) == 20


def test_code_catches_a_step_off_by_two():
    assert predicted_code(10 * MILLI, 2 * STEP) == 13
    assert predicted_code(10 * MILLI, STEP / 2) == 7


def test_code_saturates_at_the_ends():
    assert predicted_code(80 * MILLI, STEP) == 0
    assert predicted_code(-80 * MILLI, STEP) == TRIM_CODES - 1


@pytest.mark.parametrize("offset, step", [(0.0, 0.0), (0.0, -STEP), ("x", STEP),
                                          (math.nan, STEP), (0.0, None)])
def test_code_refuses_garbled_input(offset, step):
    with pytest.raises(MeasureError):
        predicted_code(offset, step)


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("offset, step", [(0.0, STEP), (1.5 * MILLI, 0.63 * MILLI),
                                          (-2 * MILLI, 2.9 * MILLI)])
def test_search_finds_every_code(offset, step):
    truth = binary_thresholds(offset, step, weights=(1.01, 0.99, 1.02, 0.98, 1.01))
    found, oracle = search_all(truth)
    assert np.max(np.abs(found - truth)) <= 0.05 * MILLI
    assert oracle.rounds <= 8
    assert oracle.trials <= 230


def test_search_catches_a_factor_of_two():
    truth = binary_thresholds(0.3 * MILLI, 2 * STEP)
    found, _ = search_all(truth)
    assert found[31] - found[0] == pytest.approx(31 * 2 * STEP, abs=0.1 * MILLI)


def test_search_sign_follows_the_code():
    truth = -binary_thresholds(0.0, STEP)[::-1]
    found, _ = search_all(truth)
    assert found[0] < found[15] < found[16] < found[31]


def test_search_takes_a_narrow_blur_whole():
    search = Search([15])
    search.update([(15, -0.10 * MILLI), (15, 0.10 * MILLI)], [1, 0])
    assert search.done
    assert search.thresholds()[15] == pytest.approx(0.0)


def test_search_refuses_a_wide_contradiction():
    search = Search([15])
    with pytest.raises(MeasureError):
        search.update([(15, -2 * MILLI), (15, 2 * MILLI)], [1, 0])


@pytest.mark.parametrize("trials, decisions", [([(15, 0.0)], []),
                                               ([(15, 0.0)], [2]),
                                               ([(15, 0.0), (16, 0.1)], [1])])
def test_search_refuses_garbled_decisions(trials, decisions):
    search = Search([15, 16])
    with pytest.raises(MeasureError):
        search.update(trials, decisions)


@pytest.mark.parametrize("codes", [[], [32], [-1], [15.0], [True]])
def test_search_refuses_bad_codes(codes):
    with pytest.raises(MeasureError):
        Search(codes)


def test_search_unresolved_raises():
    search = Search([15])
    with pytest.raises(MeasureError):
        search.thresholds()
    with pytest.raises(MeasureError):
        run_search(search, Oracle({15: 0.0}), rounds=1)


# ----------------------------------------------------------------------------
# BestCode
# ----------------------------------------------------------------------------

def best_of(truth, step=STEP):
    search = Search([15, 16], offset_error=20 * MILLI, step_error=0.5 * MILLI)
    run_search(search, Oracle(truth), advance=BestCode(step))
    found = search.thresholds()
    code = min(found, key=lambda code: (abs(found[code]), code))
    return code, found


@pytest.mark.parametrize("offset, step, best", [(7 * MILLI, STEP, 12), (-7 * MILLI, STEP, 19),
                                                (5 * MILLI, 0.63 * MILLI, 8)])
def test_best_code_known_answer(offset, step, best):
    truth = binary_thresholds(offset, step)
    code, found = best_of(truth)
    assert code == best
    assert code - 1 in found and code + 1 in found
    assert abs(found[code] - truth[code]) <= 0.05 * MILLI


def test_best_code_at_the_end_of_the_range():
    truth = binary_thresholds(50 * MILLI, STEP)
    code, found = best_of(truth)
    assert code == 0
    assert 1 in found


# ----------------------------------------------------------------------------
# Outward
# ----------------------------------------------------------------------------

def outward_of(truth, step_error=0.5 * MILLI):
    search = Search([15, 16], offset_error=20 * MILLI)
    oracle = Oracle(truth)
    run_search(search, oracle, rounds=64, advance=Outward(step_error=step_error))
    found = search.thresholds()
    code = min(found, key=lambda code: (abs(found[code]), code))
    return code, found, oracle


@pytest.mark.parametrize("offset, best, codes", [(7 * MILLI, 12, range(12, 17)),
                                                 (-7 * MILLI, 19, range(15, 20))],
                         ids=["below", "above"])
def test_outward_known_answer(offset, best, codes):
    # zero lies at code 12.39 or 18.61, so the search stops one code past it
    truth = binary_thresholds(offset, STEP)
    code, found, _ = outward_of(truth)
    assert code == best
    assert sorted(found) == list(codes)
    assert abs(found[code] - truth[code]) <= 0.05 * MILLI


def test_outward_stays_at_the_middle_codes():
    # 15 and 16 lie either side of zero
    _, found, oracle = outward_of(binary_thresholds(1 * MILLI, STEP))
    assert sorted(found) == [15, 16]
    assert oracle.rounds == 4


def test_outward_catches_a_step_off_by_two():
    # the same offset reaches zero two codes earlier at twice the step
    assert outward_of(binary_thresholds(3 * MILLI, STEP / 2))[0] == 13
    assert outward_of(binary_thresholds(3 * MILLI, STEP))[0] == 14
    assert outward_of(binary_thresholds(3 * MILLI, 2 * STEP))[0] == 15


def test_outward_checks_the_code_past_a_nearer_end():
    # code 15 is the nearer, and 14 lies on the other side of zero
    code, found, _ = outward_of(binary_thresholds(3 * MILLI, 2 * STEP))
    assert code == 15
    assert sorted(found) == [14, 15, 16]


def test_outward_stops_at_the_ends_of_the_range():
    code, found, _ = outward_of(binary_thresholds(50 * MILLI, STEP))
    assert code == 0
    assert sorted(found) == list(range(0, 17))
    code, found, _ = outward_of(binary_thresholds(-50 * MILLI, STEP))
    assert code == TRIM_CODES - 1
    assert sorted(found) == list(range(15, TRIM_CODES))


def test_outward_stops_before_a_falling_step():
    # the largest group falls short, so code 16 lies below code 15 and both
    # lie below zero. Code 15 is the nearer but zero does not lie below it.
    truth = binary_thresholds(-1 * MILLI, STEP, weights=(1, 1, 1, 1, 0.9))
    assert truth[16] < truth[15] < 0
    code, found, _ = outward_of(truth)
    assert (code, sorted(found)) == (15, [15, 16])


def test_outward_costs_two_rounds_a_code():
    _, _, near = outward_of(binary_thresholds(1 * MILLI, STEP))
    _, _, far = outward_of(binary_thresholds(7 * MILLI, STEP))
    assert far.rounds - near.rounds == 2 * 3
    assert far.trials - near.trials <= 10 * 3


def test_outward_waits_for_the_search():
    search = Search([15, 16])
    Outward()(search)
    assert search.codes == [15, 16]


@pytest.mark.parametrize("step, step_error", [(0.0, 0.5 * MILLI), (-STEP, 0.5 * MILLI),
                                              (STEP, -0.5 * MILLI), ("x", 0.5 * MILLI),
                                              (STEP, math.nan), (None, 0.5 * MILLI)])
def test_outward_refuses_garbled_input(step, step_error):
    with pytest.raises(MeasureError):
        Outward(step, step_error)


# ----------------------------------------------------------------------------
# Noise sums
# ----------------------------------------------------------------------------

FREQUENCY = np.logspace(3, 13, 401)
WINDOW    = 100e-12


def test_boxcar_white_known_answer():
    density = np.full(FREQUENCY.size, 10e-9)
    assert boxcar_rms(FREQUENCY, density, WINDOW) == pytest.approx(
        10e-9 / math.sqrt(2 * WINDOW), rel=0.01)


def test_boxcar_catches_a_window_off_by_two():
    density = np.full(FREQUENCY.size, 10e-9)
    ratio = boxcar_rms(FREQUENCY, density, WINDOW) / boxcar_rms(FREQUENCY, density, 2 * WINDOW)
    assert ratio == pytest.approx(math.sqrt(2), rel=0.01)


def test_boxcar_flicker_known_answer():
    # 1/f power from 1 kHz: the integral of sin(x)^2 / x^3 from pi T 1 kHz on
    # is ln(1 / x0) + 3/2 - Euler's constant - ln 2
    density = 1e-6 / np.sqrt(FREQUENCY)
    area = math.log(1 / (math.pi * WINDOW * 1e3)) + 1.5 - 0.5772157 - math.log(2)
    assert boxcar_rms(FREQUENCY, density, WINDOW) == pytest.approx(math.sqrt(1e-12 * area), rel=0.02)


@pytest.mark.parametrize("frequency, density, window", [
    (FREQUENCY[::-1], np.ones(FREQUENCY.size), WINDOW),
    (FREQUENCY, np.ones(FREQUENCY.size - 1), WINDOW),
    (FREQUENCY, -np.ones(FREQUENCY.size), WINDOW),
    (FREQUENCY, np.ones(FREQUENCY.size), 0.0),
    (FREQUENCY, np.full(FREQUENCY.size, np.nan), WINDOW),
    ([0.0, 1.0], [1.0, 1.0], WINDOW),
    ("garbled", [1.0], WINDOW),
])
def test_boxcar_refuses_garbled_input(frequency, density, window):
    with pytest.raises(MeasureError):
        boxcar_rms(frequency, density, window)


def test_ktc_known_answer():
    # 2 kT/C at 27 C on 50 fF
    assert ktc_rms(50e-15, 27) == pytest.approx(0.4071e-3, rel=1e-3)
    assert ktc_rms(100e-15, 27) == pytest.approx(0.4071e-3 / math.sqrt(2), rel=1e-3)


@pytest.mark.parametrize("capacitance, temperature", [(0.0, 27), (-1e-15, 27), (50e-15, -300),
                                                      ("x", 27)])
def test_ktc_refuses_garbled_input(capacitance, temperature):
    with pytest.raises(MeasureError):
        ktc_rms(capacitance, temperature)


def test_best_code_past_a_falling_step():
    # the largest group falls short, so code 16 lies below code 15
    truth = binary_thresholds(-3 * MILLI, STEP, weights=(1, 1, 1, 1, 0.9))
    assert truth[16] < truth[15]
    code, found = best_of(truth)
    assert code == int(abs(truth).argmin())
    assert code - 1 in found and code + 1 in found
