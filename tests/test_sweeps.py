# ----------------------------------------------------------------------------
# test_sweeps.py    Known-answer tests of the trim searches and noise sums
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from uvea.measure import TRIM_CODES, MeasureError
from uvea.sweeps import (TOLERANCE, BestCode, Beside, Every, Nearest, Outward, Search, Timed,
                         boxcar_rms, ktc_rms, predicted_code, run_search, run_timed)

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


# ----------------------------------------------------------------------------
# Timed search
# ----------------------------------------------------------------------------

CONSTANT = 460e-12
TAU      = 58e-12


class TimedOracle:
    """A noise-free slice whose StrongArm parts its outputs at
    CONSTANT - TAU ln(|x - t| / 1 mV), with a seeded jitter, counting the
    cycles of each run as a Probe plans them."""

    def __init__(self, thresholds, jitter=2e-12, warmup=2, seed=1):
        self.thresholds = thresholds
        self.jitter = jitter
        self.warmup = warmup
        self.random = np.random.default_rng(seed)
        self.rounds = 0
        self.cycles = 0

    def __call__(self, trials):
        order = sorted(trials)
        changes = sum(1 for first, second in zip(order, order[1:]) if first[0] != second[0])
        self.cycles += self.warmup + len(order) + changes
        self.rounds += 1
        decisions = [int(value > self.thresholds[code]) for code, value in trials]
        times = []
        for code, value in trials:
            distance = max(abs(value - self.thresholds[code]), 1e-9)
            time = CONSTANT - TAU * math.log(distance / MILLI) + self.random.normal(0, self.jitter)
            times.append(time if time < 1e-9 else None)
        return decisions, times


def nearest_of(truth, error=3 * MILLI):
    search = Timed()
    oracle = TimedOracle(truth)
    nearest = Nearest(error=error)
    run_timed(search, oracle, advance=nearest)
    return nearest.code, search.thresholds(), oracle


def beside_of(truth, seed=1):
    search = Timed()
    oracle = TimedOracle(truth, seed=seed)
    run_timed(search, oracle, advance=Beside())
    return search.thresholds(), oracle


def test_timed_law_known_answer():
    # four trials on the law put the threshold where they meet
    search = Timed()
    search.want(15, 0.0, 3 * MILLI)
    trials = [(15, value * MILLI) for value in (-2, -0.5, 0.5, 2)]
    oracle = TimedOracle({15: 0.3 * MILLI}, jitter=0.0)
    search.update(trials, *oracle(trials))
    centre, error = search.estimate(15)
    assert centre == pytest.approx(0.3 * MILLI, abs=0.01 * MILLI)
    assert error == pytest.approx(max(Timed.NEAREST, Timed.SHARE * 0.2 * MILLI))


def test_timed_regeneration_from_a_resolved_code():
    search = Timed()
    search.want(15, 0.0, 3 * MILLI)
    trials = [(15, value * MILLI) for value in (-3, -1, 0.25, 0.33, 1, 3)]
    oracle = TimedOracle({15: 0.3 * MILLI}, jitter=0.0)
    search.update(trials, *oracle(trials))
    assert search.resolved(15)
    constant, tau = search.regeneration()
    assert tau == pytest.approx(TAU, rel=0.05)
    assert constant - tau * math.log(MILLI) == pytest.approx(CONSTANT, rel=0.01)


def test_timed_one_trial_predicts_once_the_law_is_known():
    search = Timed()
    search.want(15, 0.0, 3 * MILLI)
    truth = {15: 0.3 * MILLI, 16: 2.6 * MILLI}
    trials = [(15, value * MILLI) for value in (-3, -1, 0.25, 0.33, 1, 3)] + [(16, 1.5 * MILLI)]
    search.probe(16, 1.5 * MILLI)
    search.update(trials, *TimedOracle(truth, jitter=0.0)(trials))
    centre, _ = search.estimate(16)
    assert centre == pytest.approx(2.6 * MILLI, abs=0.03 * MILLI)


def test_timed_ladder_spacing_within_tolerance():
    search = Timed()
    search.want(15, 0.0, 0.3 * MILLI)
    levels = [value for _, value in search.plan()]
    assert max(np.diff(levels)) <= TOLERANCE
    assert levels[0] == pytest.approx(-0.3 * MILLI) and levels[-1] == pytest.approx(0.3 * MILLI)


def test_timed_misses_widen_the_next_round():
    search = Timed()
    search.want(15, 0.0, 0.1 * MILLI)
    trials = search.plan()
    search.update(trials, [0] * len(trials), [None] * len(trials))
    assert not search.closed(15)
    later = [value for _, value in search.plan()]
    assert min(later) > 0.1 * MILLI
    assert max(later) == pytest.approx(0.2 * MILLI)


def test_timed_refuses_garbled_input():
    search = Timed()
    search.want(15, 0.0, MILLI)
    with pytest.raises(MeasureError):
        search.update([(15, 0.0)], [1], [])
    with pytest.raises(MeasureError):
        search.update([(15, 0.0)], [2], [None])
    with pytest.raises(MeasureError):
        search.update([(15, -2 * MILLI), (15, 2 * MILLI)], [1, 0], [None, None])
    with pytest.raises(MeasureError):
        Timed(tolerance=0.0)
    with pytest.raises(MeasureError):
        Timed().want(32, 0.0, MILLI)


@pytest.mark.parametrize("offset, step, code", [(1.23 * MILLI, 2.16 * MILLI, 15),
                                                (2.51 * MILLI, 2.44 * MILLI, 15),
                                                (-1.5 * MILLI, 2.2 * MILLI, 16),
                                                (3.6 * MILLI, 2.2 * MILLI, 14)])
def test_nearest_known_answer(offset, step, code):
    truth = binary_thresholds(offset, step, weights=(1.01, 0.99, 1.02, 0.98, 1.01))
    found_code, found, oracle = nearest_of(truth)
    assert found_code == code == int(np.abs(truth).argmin())
    assert sorted(found) == [code]
    assert abs(found[code] - truth[code]) <= 0.05 * MILLI
    assert found[code] - truth[code] != 0


def test_nearest_within_its_count_on_the_corners_untrimmed_thresholds():
    # decide's budget leaves 30 cycles before the PRBS
    for offset, step in [(1.23, 2.21), (2.51, 2.34), (1.47, 2.21), (0.99, 2.26), (0.33, 2.08)]:
        _, _, oracle = nearest_of(binary_thresholds(offset * MILLI, step * MILLI))
        assert oracle.cycles <= 30


def test_nearest_goes_outwards_past_a_far_prediction():
    # zero lies at code 11.5, beyond codes 14 to 16 of the first round
    truth = binary_thresholds(9 * MILLI, 2.25 * MILLI)
    code, found, _ = nearest_of(truth)
    assert code in (11, 12) and abs(abs(found[code]) - np.abs(truth).min()) < 0.1 * MILLI


def test_beside_known_answer():
    truth = binary_thresholds(7 * MILLI, STEP)
    found, _ = beside_of(truth)
    assert {11, 12, 13, 15, 16} <= set(found)
    best = min(found, key=lambda code: abs(found[code]))
    assert best == 12
    for code, value in found.items():
        assert abs(value - truth[code]) <= 0.05 * MILLI


def test_beside_count_on_thirty_samples():
    # the mismatch budget is 60 cycles a sample, here on the mean of 30
    random = np.random.default_rng(7)
    counts = []
    for sample in range(30):
        truth = binary_thresholds(random.normal(0, 7.7 * MILLI), random.uniform(2.0, 2.5) * MILLI,
                                  weights=random.normal(1, 0.02, 5))
        found, oracle = beside_of(truth, seed=sample)
        best = min(found, key=lambda code: abs(found[code]))
        assert best == int(np.abs(truth).argmin())
        assert best - 1 in found or best == 0
        assert best + 1 in found or best == TRIM_CODES - 1
        counts.append(oracle.cycles)
    assert np.mean(counts) <= 60


# ----------------------------------------------------------------------------
# Regeneration times and node readings on synthetic waveforms
# ----------------------------------------------------------------------------

def synthetic_cycles(tmp_path, delays, differences, vdd=1.8):
    """Waveforms of len(delays) cycles: cks rising 120 ps after each edge,
    the outputs parting by delay after it (None keeps them together), the
    inner nodes' mean falling through the reading level 90 ps after cks, and
    the integration nodes apart by difference."""
    from uvea import bench, sweeps

    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt slicer_core a b\nX1 xlatch_dp xlatch_dn a b nfet\n.ends\n")
    corner = bench.Corner(name="tt", vdd=vdd, temp=27, vcm=1.2, header="", netlist=str(netlist),
                          folder=str(tmp_path))
    time = np.arange(0, bench.edge_time(len(delays) + 1), 1e-12)
    waves = {name: np.zeros_like(time) for name in ("cks", "outp", "outn", "mean", "intp", "intn")}
    waves["outp"][:] = waves["outn"][:] = vdd
    waves["mean"][:] = vdd
    for index, (delay, difference) in enumerate(zip(delays, differences)):
        clock = bench.edge_time(index) + 120e-12
        high = (time >= clock) & (time < clock + 0.8e-9)
        waves["cks"][high] = vdd
        fall = (time >= clock) & (time < clock + 0.8e-9)
        waves["mean"][fall] = vdd - (time[fall] - clock) * (vdd - sweeps.LATCH_LEVEL) / 90e-12
        if delay is not None:
            parted = fall & (time >= clock + delay)
            waves["outn"][parted] = 0.0
        window = (time > bench.edge_time(index)) & (time < bench.edge_time(index) + bench.PERIOD)
        waves["intp"][window] = 1.0 + difference / 2
        waves["intn"][window] = 1.0 - difference / 2
    mean = np.clip(waves["mean"], 0.0, vdd)
    named = {
        "time": time,
        "v(xdut.xcore.cks)": waves["cks"],
        "v(xdut.outp)": waves["outp"],
        "v(xdut.outn)": waves["outn"],
        "v(xdut.xcore.xlatch_dp)": mean + 0.01,
        "v(xdut.xcore.xlatch_dn)": mean - 0.01,
        "v(xdut.xcore.intp)": waves["intp"],
        "v(xdut.xcore.intn)": waves["intn"],
    }
    return corner, named


def test_regeneration_times_known_answer(tmp_path):
    from uvea import sweeps

    corner, waves = synthetic_cycles(tmp_path, [300e-12, None, 450e-12], [0.0, 0.0, 0.0])
    found = sweeps.regeneration_times(corner, waves, [0, 1, 2])
    assert found[0] == pytest.approx(300e-12, abs=1.5e-12)
    assert found[1] is None
    assert found[2] == pytest.approx(450e-12, abs=1.5e-12)


def test_node_moments_known_answer(tmp_path):
    from uvea import sweeps

    corner, waves = synthetic_cycles(tmp_path, [300e-12] * 3, [5e-3, -2e-3, 0.0])
    found = sweeps.node_moments(corner, waves, [0, 1, 2], "synthetic")
    for (delay, difference), expected in zip(found, [5e-3, -2e-3, 0.0]):
        assert delay == pytest.approx(90e-12, abs=1.5e-12)
        assert difference == pytest.approx(expected, abs=1e-9)


def test_regeneration_times_need_one_latch_clock(tmp_path):
    from uvea import sweeps

    corner, waves = synthetic_cycles(tmp_path, [300e-12] * 2, [0.0, 0.0])
    waves["v(xdut.xcore.cks)"][:] = 0.0
    with pytest.raises(MeasureError):
        sweeps.regeneration_times(corner, waves, [0])
    with pytest.raises(MeasureError):
        sweeps.node_moments(corner, waves, [0], "synthetic")


def resolved_gain_codes(readings):
    """A Timed search with codes 0, 15, 16 and 31 bracketed to 0.04 mV about
    their thresholds, each with the timed trials given."""
    search = Timed()
    for code, (threshold, inputs) in readings.items():
        search.want(code)
        search.low[code], search.high[code] = threshold - 0.04 * MILLI, threshold + 0.04 * MILLI
        search.timed[code] = [(x, 400e-12, int(x > threshold)) for x in inputs]
    return search


def test_every_reads_a_missed_gain_code_again():
    swing = 3 * MILLI
    readings = {code: (code * MILLI, [code * MILLI - swing, code * MILLI + swing])
                for code in (0, 15, 16)}
    readings[31] = (41.8 * MILLI, [38.0 * MILLI, 44.6 * MILLI])
    search = resolved_gain_codes(readings)
    every = Every(swing=swing)
    every.stage = 2
    every(search)
    assert list(search.probes) == [31]
    assert search.probes[31] == [pytest.approx(38.8 * MILLI)]
    assert every.stage == 3


def test_every_adds_nothing_when_the_readings_hold():
    swing = 3 * MILLI
    readings = {code: (code * MILLI, [code * MILLI - swing + 0.4 * MILLI, code * MILLI + swing])
                for code in (0, 15, 16, 31)}
    search = resolved_gain_codes(readings)
    every = Every(swing=swing)
    every.stage = 2
    every(search)
    assert search.probes == {}
    assert search.done
