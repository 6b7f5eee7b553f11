# ----------------------------------------------------------------------------
# test_core.py    Known-answer tests of the core measurements
# ----------------------------------------------------------------------------

import math
import pathlib

import numpy as np
import pytest

from uvea.core import (LatchSearch, clock_timing, defined, device_path, evaluations,
                       first_correct, flatten, instance, integration_gain, latch_floor,
                       latch_inputs, latch_round, net_name, node_levels, period_mean,
                       referred_error, release_settling, resolve_time, run_latch_search,
                       running_level, saturation_margin, subcircuit, worst_clock_timing)
from uvea.measure import MeasureError

VDD     = 1.8
NANO    = 1e-9
PICO    = 1e-12
EDGE    = 30e-12
PERIOD  = 2e-9
FIRST   = 1e-9
GRID    = 5e-12
CIRCUIT = pathlib.Path(__file__).parent.parent / "circuit"


# ----------------------------------------------------------------------------
# Core waveforms
# ----------------------------------------------------------------------------

def ramps(times, edges):
    """Piecewise-linear signal from (time, level) corners."""
    corner_times, levels = zip(*edges)
    return np.interp(times, corner_times, levels)


def core_waves(delays, falling, reset=0.8 * NANO):
    """ckg falling at the start of each cycle and rising half a period on, and
    the StrongArm outputs parting after each delay, outn falling where the
    cycle's entry of falling is "outn", outp otherwise. The outputs part
    linearly over 100 ps, so |outp - outn| reaches half the supply halfway."""
    stop = FIRST + len(delays) * PERIOD
    time = np.arange(0, stop + GRID / 2, GRID)
    clock = [(0, VDD)]
    plus, minus = [(0, VDD)], [(0, VDD)]
    for index, (delay, side) in enumerate(zip(delays, falling)):
        start = FIRST + index * PERIOD
        clock += [(start - EDGE / 2, VDD), (start + EDGE / 2, 0),
                  (start + PERIOD / 2 - EDGE / 2, 0), (start + PERIOD / 2 + EDGE / 2, VDD)]
        moving = minus if side == "outn" else plus
        steady = plus if side == "outn" else minus
        moving += [(start + delay - 50 * PICO, VDD), (start + delay + 50 * PICO, 0),
                   (start + reset, 0), (start + reset + 100 * PICO, VDD)]
        steady += [(start + reset + 100 * PICO, VDD)]
    clock.append((stop, VDD))
    plus.append((stop, VDD))
    minus.append((stop, VDD))
    return time, ramps(time, clock), ramps(time, plus), ramps(time, minus)


# ----------------------------------------------------------------------------
# resolve_time
# ----------------------------------------------------------------------------

def test_resolve_known_answer():
    time, ckg, outp, outn = core_waves([0.35 * NANO], ["outn"])
    worst, count = resolve_time(time, ckg, outp, outn, VDD)
    assert worst == pytest.approx(0.35 * NANO, abs=1 * PICO)
    assert count == 1


@pytest.mark.parametrize("delays", [[0.42 * NANO, 0.30 * NANO], [0.30 * NANO, 0.42 * NANO]],
                         ids=["worst first", "worst last"])
def test_resolve_takes_the_worst(delays):
    time, ckg, outp, outn = core_waves(delays, ["outn", "outp"])
    worst, count = resolve_time(time, ckg, outp, outn, VDD)
    assert worst == pytest.approx(0.42 * NANO, abs=1 * PICO)
    assert count == 2


def test_resolve_times_either_output():
    # A difference taken with its sign would miss the cycles where outp falls.
    time, ckg, outp, outn = core_waves([0.30 * NANO, 0.45 * NANO], ["outn", "outp"])
    assert resolve_time(time, ckg, outp, outn, VDD)[0] == pytest.approx(0.45 * NANO, abs=PICO)
    assert resolve_time(time, ckg, outn, outp, VDD)[0] == pytest.approx(0.45 * NANO, abs=PICO)


def test_resolve_counts_from_the_falling_edge():
    # From the rising edge the outputs are still apart and would not be in reset.
    time, ckg, outp, outn = core_waves([0.30 * NANO], ["outn"], reset=1.3 * NANO)
    assert resolve_time(time, ckg, outp, outn, VDD)[0] == pytest.approx(0.30 * NANO, abs=PICO)
    with pytest.raises(MeasureError):
        resolve_time(time, VDD - ckg, outp, outn, VDD)


def test_resolve_supply_sets_the_level():
    # At a supply of 0.9 V the outputs reach 0.45 V apart a quarter of the way
    # into their 100 ps edge, and ckg crosses 0.45 V three quarters of the way
    # into its 30 ps edge.
    time, ckg, outp, outn = core_waves([0.30 * NANO], ["outn"])
    worst, _ = resolve_time(time, ckg, outp, outn, VDD / 2)
    assert worst == pytest.approx(0.275 * NANO - 7.5 * PICO, abs=PICO)


def test_resolve_refuses_an_evaluation_that_never_parts():
    time, ckg, outp, outn = core_waves([0.30 * NANO, 0.30 * NANO], ["outn", "outp"])
    second = time > FIRST + PERIOD - EDGE
    outp[second] = VDD
    with pytest.raises(MeasureError):
        resolve_time(time, ckg, outp, outn, VDD)


def test_resolve_refuses_outputs_out_of_reset():
    time, ckg, outp, outn = core_waves([0.30 * NANO], ["outn"])
    outn[time < FIRST] = 0.0
    with pytest.raises(MeasureError):
        resolve_time(time, ckg, outp, outn, VDD)


def test_resolve_refuses_a_clock_that_never_falls():
    time, _, outp, outn = core_waves([0.30 * NANO], ["outn"])
    with pytest.raises(MeasureError):
        resolve_time(time, np.full(time.size, VDD), outp, outn, VDD)


def test_resolve_refuses_damaged_input():
    time, ckg, outp, outn = core_waves([0.30 * NANO], ["outn"])
    broken = outp.copy()
    broken[100] = np.nan
    with pytest.raises(MeasureError):
        resolve_time(time, ckg, broken, outn, VDD)
    with pytest.raises(MeasureError):
        resolve_time(time, ckg, outp[:-1], outn, VDD)
    with pytest.raises(MeasureError):
        resolve_time(time[::-1], ckg, outp, outn, VDD)
    with pytest.raises(MeasureError):
        resolve_time(time, ckg, ["high"] * time.size, outn, VDD)
    with pytest.raises(MeasureError):
        resolve_time(time, ckg, outp, outn, "1.8 V")


# ----------------------------------------------------------------------------
# evaluations
# ----------------------------------------------------------------------------

def test_evaluations_follow_the_output_that_falls():
    time, ckg, outp, outn = core_waves([0.30 * NANO, 0.45 * NANO], ["outn", "outp"])
    found = evaluations(time, ckg, outp, outn, VDD)
    assert [decision for _, _, decision in found] == [1, 0]
    assert [start for start, _, _ in found] == pytest.approx([FIRST, FIRST + PERIOD], abs=PICO)
    assert [delay for _, delay, _ in found] == pytest.approx([0.30 * NANO, 0.45 * NANO],
                                                             abs=PICO)
    assert [decision for _, _, decision in evaluations(time, ckg, outn, outp, VDD)] == [0, 1]


def test_evaluations_count_a_decision_after_ckg_rises():
    # A slow evaluation still counts while the latch is clocked.
    time, ckg, outp, outn = core_waves([1.10 * NANO], ["outp"], reset=1.4 * NANO)
    found = evaluations(time, ckg, outp, outn, VDD)
    assert found[0][1:] == (pytest.approx(1.10 * NANO, abs=PICO), 0)


def test_evaluations_take_the_sign_of_an_unresolved_cycle():
    # outn droops by 0.3 V in the second cycle and never parts by half the
    # supply, so the strict reading refuses and the search reading takes the
    # sign where the outputs come furthest apart.
    time, ckg, outp, outn = core_waves([0.30 * NANO, 0.30 * NANO, 0.30 * NANO],
                                       ["outp", "outn", "outp"])
    second = (time > FIRST + PERIOD - EDGE) & (time < FIRST + 2 * PERIOD - EDGE)
    outn[second] = np.maximum(outn[second], VDD - 0.3)
    with pytest.raises(MeasureError):
        evaluations(time, ckg, outp, outn, VDD)
    found = evaluations(time, ckg, outp, outn, VDD, unresolved=True)
    assert [decision for _, _, decision in found] == [0, 1, 0]
    assert found[1][1] == np.inf
    assert found[0][1] == pytest.approx(0.30 * NANO, abs=PICO)
    outp[second], outn[second] = outn[second].copy(), outp[second].copy()
    found = evaluations(time, ckg, outp, outn, VDD, unresolved=True)
    assert found[1][2] == 0


# ----------------------------------------------------------------------------
# Window and latch clocks
# ----------------------------------------------------------------------------

TIMING  = {"window_start": 0.08 * NANO, "window": 0.85 * NANO, "dac_window": 0.88 * NANO,
           "latch": 0.20 * NANO}
BEGIN   = 2 * NANO
CKS     = 50 * PICO
ENDS    = 0.4 * NANO
OUTPUTS = 100e-12


def edge(level, at, width=EDGE):
    """Corners of a ramp to level whose midpoint lies at at."""
    return [(at - width / 2, VDD - level), (at + width / 2, level)]


def clock_waves(cycles):
    """clk, ckg, ckp, cks, outp and outn, one cycle a period from BEGIN, each
    cycle a dict of the times in TIMING, with outn falling unless its "side"
    is "outp" and cks rising "cks" after the falling ckg (CKS unless given).
    Every crossing lies at the midpoint of its ramp."""
    stop = BEGIN + len(cycles) * PERIOD
    time = np.arange(0, stop + GRID / 2, GRID)
    clk, ckg, ckp, cks = [(0, VDD)], [(0, 0)], [(0, 0)], [(0, 0)]
    plus, minus = [(0, VDD)], [(0, VDD)]
    for index, cycle in enumerate(cycles):
        start = BEGIN + index * PERIOD
        released = start - cycle["window"]
        clk += edge(0, released - cycle["window_start"]) + edge(VDD, start - 20 * PICO)
        ckg += edge(VDD, start - cycle["dac_window"]) + edge(0, start)
        ckp += edge(VDD, released) + edge(0, start + ENDS)
        fired = start + cycle.get("cks", CKS)
        cks += edge(VDD, fired) + edge(0, start + ENDS)
        moving, steady = (plus, minus) if cycle.get("side") == "outp" else (minus, plus)
        moving += (edge(0, fired + cycle["latch"], OUTPUTS)
                   + edge(VDD, start + 0.5 * NANO, OUTPUTS))
        steady += [(start + 0.5 * NANO + OUTPUTS, VDD)]
    for wave in (clk, ckg, ckp, cks, plus, minus):
        wave.append((stop, wave[-1][1]))
    return time, *[ramps(time, wave) for wave in (clk, ckg, ckp, cks, plus, minus)]


def test_clock_timing_known_answer():
    found = clock_timing(*clock_waves([TIMING]), VDD)
    assert len(found) == 1
    for name, value in TIMING.items():
        assert found[0][name] == pytest.approx(value, abs=PICO), name
    assert found[0]["latch_margin"] == pytest.approx(ENDS - CKS - TIMING["latch"], abs=PICO)
    assert found[0]["dac_window_ratio"] == pytest.approx(0.88 / 0.85, abs=1e-3)


def test_clock_timing_takes_either_output():
    cycles = [dict(TIMING, latch=0.18 * NANO), dict(TIMING, latch=0.26 * NANO, side="outp")]
    found = clock_timing(*clock_waves(cycles), VDD)
    assert [cycle["latch"] for cycle in found] == pytest.approx([0.18 * NANO, 0.26 * NANO],
                                                               abs=PICO)


def test_clock_timing_refuses_a_latch_reset_before_it_resolves():
    with pytest.raises(MeasureError):
        clock_timing(*clock_waves([dict(TIMING, latch=ENDS)]), VDD)


def test_clock_timing_starts_from_the_falling_ckg_edge():
    # Timed from the rising edge, every window would end before it opens.
    time, clk, ckg, *rest = clock_waves([TIMING, TIMING])
    with pytest.raises(MeasureError):
        clock_timing(time, clk, VDD - ckg, *rest, VDD)


def test_clock_timing_starts_the_window_on_the_rising_ckp():
    # An inverted ckp rises after the falling ckg, outside the window.
    time, clk, ckg, ckp, *rest = clock_waves([TIMING, TIMING])
    with pytest.raises(MeasureError):
        clock_timing(time, clk, ckg, VDD - ckp, *rest, VDD)


LATE   = {"window_start": 0.12 * NANO, "window": 0.90 * NANO, "dac_window": 0.95 * NANO,
          "latch": 0.28 * NANO}
HIGH   = {"window_start": 0.20 * NANO, "window": 0.70 * NANO, "dac_window": 0.84 * NANO,
          "latch": 0.20 * NANO}


@pytest.mark.parametrize("cycles", [[TIMING, LATE], [LATE, TIMING]],
                         ids=["worst last", "worst first"])
def test_worst_clock_timing_takes_the_largest(cycles):
    worst, count = worst_clock_timing(*clock_waves(cycles), VDD)
    assert count == 2
    for name in TIMING:
        assert worst[name] == pytest.approx(LATE[name], abs=PICO), name
    assert worst["latch_margin"] == pytest.approx(ENDS - CKS - LATE["latch"], abs=PICO)


@pytest.mark.parametrize("cycles", [[TIMING, HIGH], [HIGH, TIMING]],
                         ids=["farthest last", "farthest first"])
def test_worst_clock_timing_takes_the_ratio_farthest_from_one(cycles):
    # 1.2 against 1.035. ckg rises before ckp, so no ratio lies under 1.
    worst, _ = worst_clock_timing(*clock_waves(cycles), VDD)
    assert worst["dac_window_ratio"] == pytest.approx(1.2, abs=0.005)


def test_clock_timing_refuses_a_missing_or_extra_edge():
    time, clk, ckg, ckp, cks, outp, outn = clock_waves([TIMING, TIMING])
    for broken in (np.zeros(time.size), np.full(time.size, VDD)):
        with pytest.raises(MeasureError):
            clock_timing(time, clk, ckg, broken, cks, outp, outn, VDD)
        with pytest.raises(MeasureError):
            clock_timing(time, clk, ckg, ckp, broken, outp, outn, VDD)
        with pytest.raises(MeasureError):
            clock_timing(time, broken, ckg, ckp, cks, outp, outn, VDD)
    glitch = ckp.copy()
    glitch[(time > BEGIN + PERIOD - 0.6 * NANO) & (time < BEGIN + PERIOD - 0.55 * NANO)] = 0
    with pytest.raises(MeasureError):
        clock_timing(time, clk, ckg, glitch, cks, outp, outn, VDD)
    with pytest.raises(MeasureError):
        clock_timing(time, clk, np.full(time.size, VDD), ckp, cks, outp, outn, VDD)


def test_clock_timing_refuses_edges_out_of_order():
    # ckg rising before clk falls, and ckp released before ckg rises
    with pytest.raises(MeasureError):
        clock_timing(*clock_waves([dict(TIMING, dac_window=0.95 * NANO)]), VDD)
    with pytest.raises(MeasureError):
        clock_timing(*clock_waves([dict(TIMING, dac_window=0.80 * NANO)]), VDD)
    # cks after the outputs have parted
    with pytest.raises(MeasureError):
        clock_timing(*clock_waves([dict(TIMING, cks=0.3 * NANO, latch=-0.2 * NANO)]), VDD)


def test_clock_timing_refuses_outputs_that_never_part():
    time, clk, ckg, ckp, cks, outp, outn = clock_waves([TIMING])
    with pytest.raises(MeasureError):
        clock_timing(time, clk, ckg, ckp, cks, outp, outp, VDD)


def test_clock_timing_refuses_damaged_input():
    time, clk, ckg, ckp, cks, outp, outn = clock_waves([TIMING])
    broken = ckp.copy()
    broken[50] = np.nan
    with pytest.raises(MeasureError):
        clock_timing(time, clk, ckg, broken, cks, outp, outn, VDD)
    with pytest.raises(MeasureError):
        clock_timing(time, clk, ckg, ckp[:-1], cks, outp, outn, VDD)
    with pytest.raises(MeasureError):
        clock_timing(time, clk, ckg, ckp, cks, outp, outn, "1.8 V")
    with pytest.raises(MeasureError):
        worst_clock_timing(time, clk, ckg, ckp, None, outp, outn, VDD)


# ----------------------------------------------------------------------------
# Integration nodes
# ----------------------------------------------------------------------------

CLOSES = [3 * NANO, 5 * NANO]


def window_waves():
    """ckg falling at CLOSES and rising 1 ns before each, intp falling from
    vdd at 0.2 V/ns and intn at 0.3 V/ns over each window, both back at vdd
    1 ns after it. At each falling ckg intp is 1.6 V and intn 1.5 V."""
    time = np.arange(0, 6 * NANO + GRID / 2, GRID)
    ckg, plus, minus = [(0, 0)], [(0, VDD)], [(0, VDD)]
    for close in CLOSES:
        ckg += edge(VDD, close - NANO) + edge(0, close)
        plus += [(close - NANO, VDD), (close, VDD - 0.2), (close + 0.1 * NANO, VDD - 0.2),
                 (close + 0.2 * NANO, VDD)]
        minus += [(close - NANO, VDD), (close, VDD - 0.3), (close + 0.1 * NANO, VDD - 0.3),
                  (close + 0.2 * NANO, VDD)]
    for wave in (ckg, plus, minus):
        wave.append((time[-1], wave[-1][1]))
    return time, *[ramps(time, wave) for wave in (ckg, plus, minus)]


def test_node_levels_known_answer():
    time, ckg, intp, intn = window_waves()
    difference, common = node_levels(time, ckg, intp, intn, VDD, CLOSES)
    assert difference == pytest.approx([0.1, 0.1], abs=2e-3)
    assert common == pytest.approx([1.55, 1.55], abs=2e-3)
    difference, _ = node_levels(time, ckg, intn, intp, VDD, [CLOSES[1]])
    assert difference == pytest.approx([-0.1], abs=2e-3)


def test_node_levels_read_the_falling_ckg_only():
    time, ckg, intp, intn = window_waves()
    with pytest.raises(MeasureError):
        node_levels(time, VDD - ckg, intp, intn, VDD, CLOSES)
    with pytest.raises(MeasureError):
        node_levels(time, ckg, intp, intn, VDD, [CLOSES[0] + NANO])
    with pytest.raises(MeasureError):
        node_levels(time, np.zeros(time.size), intp, intn, VDD, CLOSES)


def test_node_levels_refuse_damaged_input():
    time, ckg, intp, intn = window_waves()
    broken = intp.copy()
    broken[10] = np.nan
    with pytest.raises(MeasureError):
        node_levels(time, ckg, broken, intn, VDD, CLOSES)
    with pytest.raises(MeasureError):
        node_levels(time, ckg, intp, intn[:-1], VDD, CLOSES)
    with pytest.raises(MeasureError):
        node_levels(time, ckg, intp, intn, VDD, [])


def latch_waves():
    """cks rising 50 ps after each of CLOSES, intp held at 1.6 V and intn at
    1.5 V until 50 ps after it, then intn falling at 1 V/ns."""
    time = np.arange(0, 6 * NANO + GRID / 2, GRID)
    cks, plus, minus = [(0, 0)], [(0, VDD)], [(0, VDD)]
    for close in CLOSES:
        rise = close + 50 * PICO
        cks += edge(VDD, rise) + edge(0, rise + 0.4 * NANO)
        plus += [(close - NANO, VDD), (close, 1.6), (rise + 0.4 * NANO, 1.6),
                 (rise + 0.5 * NANO, VDD)]
        minus += [(close - NANO, VDD), (close, 1.5), (rise + 50 * PICO, 1.5),
                  (rise + 0.4 * NANO, 1.15), (rise + 0.5 * NANO, VDD)]
    for wave in (cks, plus, minus):
        wave.append((time[-1], wave[-1][1]))
    return time, *[ramps(time, wave) for wave in (cks, plus, minus)]


def test_latch_inputs_known_answer():
    time, cks, intp, intn = latch_waves()
    assert latch_inputs(time, cks, intp, intn, VDD, CLOSES) == pytest.approx([0.1, 0.1],
                                                                             abs=1e-3)
    assert latch_inputs(time, cks, intp, intn, VDD, CLOSES, 100 * PICO) == pytest.approx(
        [0.15, 0.15], abs=1e-3)
    assert latch_inputs(time, cks, intn, intp, VDD, [CLOSES[1]]) == pytest.approx([-0.1],
                                                                                  abs=1e-3)


def test_latch_inputs_refuse():
    time, cks, intp, intn = latch_waves()
    with pytest.raises(MeasureError):
        latch_inputs(time, cks, intp, intn, VDD, CLOSES, -10 * PICO)
    with pytest.raises(MeasureError):
        latch_inputs(time, np.zeros(time.size), intp, intn, VDD, CLOSES)
    with pytest.raises(MeasureError):
        latch_inputs(time, cks, intp, intn, VDD, [CLOSES[0] + NANO])
    broken = intn.copy()
    broken[3] = np.nan
    with pytest.raises(MeasureError):
        latch_inputs(time, cks, intp, broken, VDD, CLOSES)


def test_integration_gain_known_answer():
    assert integration_gain((-5e-3, -0.04), (5e-3, 0.04)) == pytest.approx(8)
    assert integration_gain((5e-3, 0.04), (-5e-3, -0.04)) == pytest.approx(8)
    assert integration_gain((-4e-3, -0.01), (6e-3, 0.07)) == pytest.approx(8)


@pytest.mark.parametrize("low, high", [
    ((-5e-3, 0.04), (5e-3, -0.04)),
    ((5e-3, -0.04), (5e-3, 0.04)),
    ((-5e-3, 0.01), (5e-3, 0.04)),
    ((-5e-3, "x"), (5e-3, 0.04)),
    ((-5e-3, np.nan), (5e-3, 0.04)),
], ids=["sign swapped", "equal inputs", "same side", "garbled", "not finite"])
def test_integration_gain_refuses(low, high):
    with pytest.raises(MeasureError):
        integration_gain(low, high)


def test_referred_error_known_answer():
    assert referred_error(0.012, 0.010, 8) == pytest.approx(0.25e-3)
    assert referred_error(0.010, 0.012, 8) == pytest.approx(-0.25e-3)
    for gain in (0, -8, np.nan):
        with pytest.raises(MeasureError):
            referred_error(0.012, 0.010, gain)
    with pytest.raises(MeasureError):
        referred_error(None, 0.010, 8)


def margin_waves():
    """At each falling ckg of window_waves the drain sits at 0.55 V over a
    source at 0.05 V, with 0.20 V of saturation voltage. Between the edges
    the drain sits 0.3 V higher and the saturation voltage 0.1 V lower."""
    time, ckg, _, _ = window_waves()
    drain = np.full(time.size, 0.85)
    saturation = np.full(time.size, 0.10)
    for close in CLOSES:
        near = np.abs(time - close) < 0.1 * NANO
        drain[near] = 0.55
        saturation[near] = 0.20
    return time, ckg, drain, np.full(time.size, 0.05), saturation


def test_saturation_margin_known_answer():
    time, ckg, drain, source, saturation = margin_waves()
    margins = saturation_margin(time, ckg, drain, source, saturation, VDD, CLOSES)
    assert margins == pytest.approx([0.30, 0.30], abs=1e-6)
    ground = saturation_margin(time, ckg, drain, np.zeros(time.size), saturation, VDD, CLOSES)
    assert ground == pytest.approx([0.35, 0.35], abs=1e-6)


def test_saturation_margin_refuses():
    time, ckg, drain, source, saturation = margin_waves()
    with pytest.raises(MeasureError):
        saturation_margin(time, VDD - ckg, drain, source, saturation, VDD, CLOSES)
    with pytest.raises(MeasureError):
        saturation_margin(time, ckg, drain, source, np.zeros(time.size), VDD, CLOSES)
    broken = saturation.copy()
    broken[3] = np.inf
    with pytest.raises(MeasureError):
        saturation_margin(time, ckg, drain, source, broken, VDD, CLOSES)
    with pytest.raises(MeasureError):
        saturation_margin(time, ckg, drain, source, saturation[1:], VDD, CLOSES)


RISE = 3 * NANO


def floor_waves(low_p, low_n):
    """One cks pulse from RISE to RISE + 0.35 ns. Inside it intp dips to
    low_p and intn to low_n at RISE + 0.1 ns, both dip to 0.9 V before it
    and 0.8 V after it. The tail sits at 0.3 V at the dip, vth is 0.5 V on
    xinp and 0.45 V on xinn."""
    time = np.arange(0, 4 * NANO + GRID / 2, GRID)
    cks = ramps(time, [(0, 0)] + edge(VDD, RISE) + edge(0, RISE + 0.35 * NANO) + [(4 * NANO, 0)])

    def node(low):
        return ramps(time, [(0, VDD), (RISE - 0.3 * NANO, 0.9), (RISE - 0.1 * NANO, VDD),
                            (RISE + 0.1 * NANO, low), (RISE + 0.3 * NANO, VDD),
                            (RISE + 0.5 * NANO, 0.8), (RISE + 0.7 * NANO, VDD), (4 * NANO, VDD)])

    tail = ramps(time, [(0, 0), (RISE, 0.4), (RISE + 0.1 * NANO, 0.3), (RISE + 0.3 * NANO, 0.1),
                        (4 * NANO, 0.1)])
    return (time, cks, node(low_p), node(low_n), tail, np.full(time.size, 0.5),
            np.full(time.size, 0.45))


@pytest.mark.parametrize("low_p, low_n, level, margin", [
    (1.10, 1.05, 1.05, 0.30), (1.05, 1.10, 1.05, 0.25)],
    ids=["intn lower", "intp lower"])
def test_latch_floor_takes_the_lower_node_inside_the_pulse(low_p, low_n, level, margin):
    levels, margins = latch_floor(*floor_waves(low_p, low_n), VDD, [RISE])
    assert levels == pytest.approx([level], abs=1e-6)
    assert margins == pytest.approx([margin], abs=1e-6)


def test_latch_floor_refuses():
    time, cks, intp, intn, tail, vth_p, vth_n = floor_waves(1.1, 1.05)
    with pytest.raises(MeasureError):
        latch_floor(time, VDD - cks, intp, intn, tail, vth_p, vth_n, VDD, [RISE])
    with pytest.raises(MeasureError):
        latch_floor(time, cks, intp, intn, tail, vth_p, vth_n, VDD, [RISE + NANO])
    endless = np.where(time > RISE, VDD, 0.0)
    with pytest.raises(MeasureError):
        latch_floor(time, endless, intp, intn, tail, vth_p, vth_n, VDD, [RISE])
    broken = vth_n.copy()
    broken[0] = np.nan
    with pytest.raises(MeasureError):
        latch_floor(time, cks, intp, intn, tail, vth_p, broken, VDD, [RISE])


def test_period_mean_removes_the_clock_ripple():
    time = np.arange(0, 40 * NANO, 5 * PICO)
    phase = 2 * np.pi * time / PERIOD
    ripple = 0.6 + 0.01 * np.sin(phase) + 0.004 * np.sin(2 * phase)
    times, means = period_mean(time, ripple, PERIOD)
    assert times[0] == pytest.approx(PERIOD, abs=PICO)
    assert means == pytest.approx(0.6, abs=1e-5)


def test_period_mean_ramps_over_exactly_one_period():
    # a 0.1 V step at 10 ns reads half of it half a period later
    time = np.arange(0, 20 * NANO, 5 * PICO)
    step = np.where(time >= 10 * NANO, 0.7, 0.6)
    times, means = period_mean(time, step, PERIOD)
    for at, level in ((10 * NANO, 0.6), (10 * NANO + PERIOD / 2, 0.65), (10 * NANO + PERIOD, 0.7)):
        assert np.interp(at, times, means) == pytest.approx(level, abs=1e-3)


def test_period_mean_refuses():
    time = np.arange(0, 20 * NANO, 5 * PICO)
    wave = np.full(time.size, 0.6)
    with pytest.raises(MeasureError):
        period_mean(time, wave, 30 * NANO)
    with pytest.raises(MeasureError):
        period_mean(time, wave, 0)
    wave[7] = np.nan
    with pytest.raises(MeasureError):
        period_mean(time, wave, PERIOD)


RELEASE = 10 * NANO
TAU     = 20 * NANO


def release_wave(size, level=0.6):
    """level before RELEASE, then level + size exp(-(t - RELEASE) / TAU)."""
    time = np.arange(0, 200 * NANO, 0.1 * NANO)
    wave = level + size * np.exp(-np.clip(time - RELEASE, 0, None) / TAU)
    wave[time < RELEASE] = level
    return time, wave


@pytest.mark.parametrize("size", [-0.08, 0.05], ids=["droop", "overshoot"])
def test_release_settling_known_answer(size):
    time, wave = release_wave(size)
    found = release_settling(time, wave, RELEASE, 0.6, 10e-3)
    assert found["excursion"] == pytest.approx(abs(size), rel=1e-3)
    assert found["overshoot"] == pytest.approx(max(size, 0), abs=1e-6)
    assert found["settle"] == pytest.approx(TAU * np.log(abs(size) / 10e-3), rel=1e-2)
    assert found["back"]


@pytest.mark.parametrize("first, second", [(-0.08, 0.05), (0.05, -0.08)],
                         ids=["larger first", "larger second"])
def test_release_settling_takes_the_larger_side(first, second):
    time, wave = release_wave(first)
    wave += second * np.exp(-((time - 100 * NANO) / (3 * NANO)) ** 2)
    found = release_settling(time, wave, RELEASE, 0.6, 10e-3)
    assert found["excursion"] == pytest.approx(0.08, rel=0.02)
    assert found["overshoot"] == pytest.approx(0.05, rel=0.02)
    assert found["settle"] > 100 * NANO - RELEASE


def test_release_settling_gives_a_lower_bound_where_not_back():
    # 80 mV down with a 20 ns time constant is 10 mV out 41.6 ns on
    time, wave = release_wave(-0.08)
    short = time <= RELEASE + 40 * NANO
    found = release_settling(time[short], wave[short], RELEASE, 0.6, 10e-3)
    assert not found["back"]
    assert found["settle"] == pytest.approx(40 * NANO, abs=0.1 * NANO)
    found = release_settling(time, wave, RELEASE, 0.5, 10e-3)
    assert not found["back"]
    assert found["settle"] == pytest.approx(time[-1] - RELEASE)
    assert found["overshoot"] == pytest.approx(0.1, abs=1e-4)


def test_release_settling_refuses():
    time, wave = release_wave(-0.08)
    with pytest.raises(MeasureError):
        release_settling(time, wave, 300 * NANO, 0.6, 10e-3)
    with pytest.raises(MeasureError):
        release_settling(time, wave, RELEASE, 0.6, 0)
    broken = wave.copy()
    broken[-1] = np.nan
    with pytest.raises(MeasureError):
        release_settling(time, broken, RELEASE, 0.6, 10e-3)
    with pytest.raises(MeasureError):
        release_settling(time, wave[:-1], RELEASE, 0.6, 10e-3)


def test_running_level_is_the_mean_of_the_period_before():
    time = np.arange(0, 40 * NANO, 5 * PICO)
    phase = 2 * np.pi * time / PERIOD
    wave = np.where(time < 30 * NANO, 1.3, 1.1) + 0.02 * np.sin(phase)
    assert running_level(time, wave, 30 * NANO, PERIOD) == pytest.approx(1.3, abs=1e-5)
    assert running_level(time, wave, 31 * NANO, PERIOD) == pytest.approx(1.2, abs=1e-3)
    assert running_level(time, wave, 40 * NANO - 5 * PICO, PERIOD) == pytest.approx(1.1, abs=1e-4)
    with pytest.raises(MeasureError):
        running_level(time, wave, 1 * NANO, PERIOD)
    with pytest.raises(MeasureError):
        running_level(time, wave, 30 * NANO, 0)
    with pytest.raises(MeasureError):
        running_level(time, wave, np.nan, PERIOD)


@pytest.mark.parametrize("decisions, expected, index", [
    ([1, 0, 1, 0], [1, 0, 1, 0], 0),
    ([0, 0, 1, 0], [1, 0, 1, 0], 1),
    ([0, 1, 0, 0], [1, 0, 1, 0], 3),
    ([1, 1, 1, 0], [1, 0, 1, 0], 2),
], ids=["all correct", "first wrong", "all but last wrong", "correct then wrong"])
def test_first_correct_known_answer(decisions, expected, index):
    assert first_correct(decisions, expected) == index


@pytest.mark.parametrize("decisions, expected", [
    ([1, 0, 1, 1], [1, 0, 1, 0]),
    ([1, 0, 1], [1, 0, 1, 0]),
    ([1, 0, 2, 0], [1, 0, 1, 0]),
    ([], []),
], ids=["last wrong", "short", "not a bit", "empty"])
def test_first_correct_refuses(decisions, expected):
    with pytest.raises(MeasureError):
        first_correct(decisions, expected)


# ----------------------------------------------------------------------------
# Subcircuit files
# ----------------------------------------------------------------------------

TWO_LEVELS = """\
* two levels
.subckt top a b vdd vss
xleft  a mid vdd vss  leaf
xpair  mid b
+      vdd vss        pair  w=2
.ends top

.subckt pair x y vdd vss
xone   x inner vdd vss leaf
xtwo   inner y vdd vss leaf   ; second stage
.ends pair
"""


def write(folder, text, name="cells.sp"):
    path = folder / name
    path.write_text(text)
    return path


def test_subcircuit_ports_and_instances(tmp_path):
    ports, instances, devices = subcircuit(write(tmp_path, TWO_LEVELS), "top")
    assert ports == ["a", "b", "vdd", "vss"]
    assert instances == [("xleft", ["a", "mid", "vdd", "vss"], "leaf"),
                         ("xpair", ["mid", "b", "vdd", "vss"], "pair")]
    assert devices == []


def test_flatten_opens_the_named_levels(tmp_path):
    path = write(tmp_path, TWO_LEVELS)
    leaves = flatten(path, "top", {"a": "in", "b": "out", "vdd": "vdd", "vss": "0"},
                     {"pair": path})
    assert leaves == [("xleft", ["in", "mid", "vdd", "0"], "leaf"),
                      ("xpair_xone", ["mid", "xpair_inner", "vdd", "0"], "leaf"),
                      ("xpair_xtwo", ["xpair_inner", "out", "vdd", "0"], "leaf")]


@pytest.mark.parametrize("text", [
    "",
    ".subckt top a\n",
    ".subckt top a\nxone a leaf\n.ends\n.subckt top a\n.ends\n",
    ".subckt top\n.ends\n",
    ".subckt top a\n.subckt inner b\n.ends\n.ends\n",
    "+ a\n.subckt top a\n.ends\n",
    ".subckt top a\nxone\n.ends\n",
], ids=["empty", "no ends", "twice", "no ports", "nested", "loose continuation",
        "bare instance"])
def test_subcircuit_refuses(tmp_path, text):
    with pytest.raises(MeasureError):
        subcircuit(write(tmp_path, text), "top")


def test_subcircuit_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        subcircuit(tmp_path / "absent.sp", "top")


def test_defined_lists_every_subcircuit_in_lower_case(tmp_path):
    path = write(tmp_path, ".SUBCKT Top a\n+ b\nxone a b leaf\n.ends\n* .subckt commented a\n"
                           ".subckt leaf a b\nr1 a b 1k\n.ends\n", "a.sp")
    assert defined(path) == {"top", "leaf"}


def test_defined_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        defined(tmp_path / "absent.sp")


def test_flatten_refuses_loose_devices_and_wrong_counts(tmp_path):
    loose = write(tmp_path, ".subckt top a vss\nxone a vss leaf\ncw a vss 1f\n.ends\n", "a.sp")
    with pytest.raises(MeasureError):
        flatten(loose, "top", {"a": "a", "vss": "0"}, {})
    short = write(tmp_path, TWO_LEVELS.replace("xpair  mid b", "xpair  mid"), "b.sp")
    with pytest.raises(MeasureError):
        flatten(short, "top", {"a": "a", "b": "b", "vdd": "vdd", "vss": "0"}, {"pair": short})
    with pytest.raises(MeasureError):
        flatten(write(tmp_path, TWO_LEVELS, "c.sp"), "top", {"a": "a"}, {})


def test_flatten_carries_wire_estimates_when_asked(tmp_path):
    path = write(tmp_path, ".subckt top a vss\nxone a mid leaf\ncw_mid mid vss 2f\n"
                           "cw_a a vss 1f\n.ends\n")
    wires = []
    leaves = flatten(path, "top", {"a": "in", "vss": "0"}, {}, capacitors=wires)
    assert leaves == [("xone", ["in", "mid"], "leaf")]
    assert wires == ["cw_mid mid 0 2f", "cw_a in 0 1f"]

    opened = write(tmp_path, ".subckt outer p vss\nxcore p vss top\n.ends\n", "outer.sp")
    wires = []
    flatten(opened, "outer", {"p": "n1", "vss": "0"}, {"top": path}, capacitors=wires)
    assert wires == ["cxcore_cw_mid xcore_mid 0 2f", "cxcore_cw_a n1 0 1f"]


def test_flatten_refuses_other_devices_even_with_wire_estimates(tmp_path):
    path = write(tmp_path, ".subckt top a vss\nxone a vss leaf\nrw a vss 1k\n.ends\n")
    with pytest.raises(MeasureError):
        flatten(path, "top", {"a": "a", "vss": "0"}, {}, capacitors=[])


def test_instance_needs_every_port():
    assert instance("xa", "leaf", ["a", "vss"], {"a": "n1", "vss": "0"}) == "xa n1 0 leaf"
    with pytest.raises(MeasureError):
        instance("xa", "leaf", ["a", "vss"], {"a": "n1"})


def test_slice_flattens_to_its_blocks():
    ports = subcircuit(CIRCUIT / "slicer.sp", "slicer")[0]
    leaves = flatten(CIRCUIT / "slicer.sp", "slicer", {port: port for port in ports},
                     {"slicer_core": CIRCUIT / "slicer_core.sp"})
    cells = sorted(cell for _, _, cell in leaves)
    assert cells == sorted(["slicer_bias", "slicer_clock", "slicer_window", "slicer_sampler",
                            "slicer_dac", "slicer_strongarm", "slicer_srlatch"])
    for _, nodes, cell in leaves:
        assert len(nodes) == len(subcircuit(CIRCUIT / f"{cell}.sp", cell)[0]), cell


# ----------------------------------------------------------------------------
# Net names
# ----------------------------------------------------------------------------

HIERARCHICAL = """\
.subckt core ckg OUT vdd vss
xwindow ckg CKP cks vdd vss window
xlatch  cks CKP OUT vdd vss latch
.ends core
.subckt window ckg ckp cks vdd vss
xd1 dly ckg vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xw  ckp dly vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xc  cks dly vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends window
"""

FLAT = """\
.subckt core ckg out vdd vss
X0 xwindow_dly ckg vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 ckp xwindow_dly vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 cks vss 1.2f
.ends core
"""


@pytest.mark.parametrize("text, net, name", [
    (HIERARCHICAL, "ckp", "ckp"),
    (HIERARCHICAL, "xwindow.ckp", "ckp"),
    (HIERARCHICAL, "xwindow.dly", "xwindow.dly"),
    (HIERARCHICAL, "cks", "cks"),
    (FLAT, "ckp", "ckp"),
    (FLAT, "xwindow.dly", "xwindow_dly"),
    (FLAT, "cks", "cks"),
], ids=["own net", "port followed", "inner net", "own net cks", "flat own net", "flat inner net",
        "flat net on a capacitor"])
def test_net_name_in_either_netlist(tmp_path, text, net, name):
    assert net_name(write(tmp_path, text), "core", net) == name


@pytest.mark.parametrize("text, net", [
    (HIERARCHICAL, "ckq"),
    (HIERARCHICAL, "xwindow.d9"),
    (HIERARCHICAL, "xlatch.dp"),
    (FLAT, "xwindow.d9"),
    (FLAT, "xwindow.ckp"),
    (FLAT, "dly"),
], ids=["no such net", "no such inner net", "undefined instance cell", "flat no such net",
        "flat port of an instance", "flat inner net by its own name"])
def test_net_name_refuses_a_net_in_neither_form(tmp_path, text, net):
    with pytest.raises(MeasureError):
        net_name(write(tmp_path, text), "core", net)


def test_net_name_refuses_a_missing_cell(tmp_path):
    with pytest.raises(MeasureError):
        net_name(write(tmp_path, FLAT), "slicer_core", "ckp")
    with pytest.raises(MeasureError):
        net_name(tmp_path / "absent.spice", "core", "ckp")


def test_net_name_finds_the_core_clocks(tmp_path):
    cells = ["slicer_core", "slicer_window", "slicer_sampler", "slicer_dac", "slicer_strongarm"]
    text = "\n".join((CIRCUIT / f"{cell}.sp").read_text() for cell in cells)
    path = write(tmp_path, text)
    assert [net_name(path, "slicer_core", net) for net in ("ckp", "cks", "ckgb", "ends")] == \
        ["ckp", "cks", "ckgb", "ends"]
    assert net_name(path, "slicer_core", "xdac.sp") == "xdac.sp"
    assert net_name(path, "slicer_core", "xdac.vcas") == "vcas"
    with pytest.raises(MeasureError):
        net_name(path, "slicer_core", "win")


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

SCHEMATIC = {cell: CIRCUIT / f"{cell}.sp" for cell in
             ["slicer_core", "slicer_window", "slicer_sampler", "slicer_dac", "slicer_strongarm"]}

FLAT_DEVICES = """\
.subckt slicer_core ckg pd inp inn ntail ndac vcas trim0 trim1 trim2 trim3 trim4 trimh outp outn vdd vss
X0 xdac_sp ndac vss vss sky130_fd_pr__pfet_01v8 w=0.42 l=8
X1 xdac_sn ndac vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8
X2 vss ndac xdac_sp vss sky130_fd_pr__nfet_01v8 w=0.42 l=8
X3 xdac_sp ndac vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8
X4 xdac_sp vcas xdac_dp vss sky130_fd_pr__nfet_01v8 w=2 l=1
X5 xlatch_dp intp xlatch_tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
C0 intp vss 7f
.ends slicer_core
"""


def test_device_path_keeps_the_hierarchical_path(tmp_path):
    path = write(tmp_path, "\n".join(file.read_text() for file in SCHEMATIC.values()))
    assert device_path(path, "slicer_core", "xdac.xkp0", SCHEMATIC) == "xdac.xkp0"
    assert device_path(path, "slicer_core", "xlatch.xinp", SCHEMATIC) == "xlatch.xinp"


@pytest.mark.parametrize("device, name", [
    ("xdac.xkp0", "x2"), ("xdac.xkn0", "x1"), ("xdac.xcnp", "x4"), ("xlatch.xinp", "x5")],
    ids=["keeper, source first", "other side", "cascode, drain and source swapped",
         "latch input"])
def test_device_path_finds_a_flat_device_by_its_nets(tmp_path, device, name):
    path = write(tmp_path, FLAT_DEVICES)
    assert device_path(path, "slicer_core", device, SCHEMATIC) == name


def test_device_path_refuses_a_device_in_neither_form(tmp_path):
    path = write(tmp_path, FLAT_DEVICES)
    for device in ("xdac.xcnn", "xlatch.xinn", "xdac.xnone", "xnone.xkp0"):
        with pytest.raises(MeasureError):
            device_path(path, "slicer_core", device, SCHEMATIC)


# ----------------------------------------------------------------------------
# Threshold search on the latch input
# ----------------------------------------------------------------------------

MILLI = 1e-3


class Latch:
    """Latch input gain (input - zero) for each key, deciding 1 above an
    offset of the key's own, and the number of trials it has run."""

    def __init__(self, zeros, gain=7.2, offset=11.5 * MILLI, offsets=None, timed=False):
        self.zeros, self.gain = zeros, gain
        self.offsets = offsets or {key: offset for key in zeros}
        self.timed = timed
        self.trials = 0

    def threshold(self, key):
        return self.zeros[key] + self.offsets[key] / self.gain

    def __call__(self, trials):
        self.trials += len(trials)
        results = []
        for key, value in trials:
            difference = self.gain * (value - self.zeros[key])
            result = (difference, int(difference > self.offsets[key]))
            if self.timed:
                # regeneration of 50 ps a neper from 1 V
                apart = max(abs(difference - self.offsets[key]), 1e-9)
                result += (0.1e-9 - 50e-12 * math.log(apart),)
            results.append(result)
        return results


def searched(latch, keys=(15, 16), rounds=8):
    search = LatchSearch()
    for key in keys:
        search.add(key, (key - 15.5) * 2.25 * MILLI, 4 * MILLI, 4)
    run_latch_search(search, latch, rounds)
    return search


@pytest.mark.parametrize("offset", [-20 * MILLI, 0.0, 11.5 * MILLI, 30 * MILLI],
                         ids=["below", "none", "tt", "above"])
def test_latch_search_finds_each_threshold(offset):
    latch = Latch({15: -1.46 * MILLI, 16: 0.78 * MILLI}, offset=offset)
    search = searched(latch)
    for key, value in search.thresholds().items():
        low, high = search.bracket(key)
        assert low < latch.threshold(key) < high
        assert high - low <= 0.1 * MILLI * (1 + 1e-9)
        assert value == pytest.approx(latch.threshold(key), abs=0.05 * MILLI)
    assert latch.trials <= 30


def test_latch_search_borrows_the_offset_of_a_family():
    # the duties of code 16 start from the codes' offset, and keep their own
    zeros = {15: -1.46 * MILLI, 16: 0.78 * MILLI, (16, 0.45): 1.1 * MILLI, (16, 0.55): 0.4 * MILLI}
    latch = Latch(zeros, offsets={15: 11.9 * MILLI, 16: 11.4 * MILLI, (16, 0.45): 10.0 * MILLI,
                                  (16, 0.55): 12.8 * MILLI})
    search = LatchSearch()
    for key in (15, 16):
        search.add(key, (key - 15.5) * 2.25 * MILLI, 4 * MILLI, 4, family="codes")
    run_latch_search(search, latch, 8)
    before = latch.trials
    prior = search.thresholds()[16]
    for key in ((16, 0.45), (16, 0.55)):
        search.add(key, prior, 1 * MILLI, source="codes", shared=0.4 * MILLI)
    codes = search.offset(family="codes")
    run_latch_search(search, latch, 4)
    for key, value in search.thresholds().items():
        assert value == pytest.approx(latch.threshold(key), abs=0.05 * MILLI)
    assert latch.trials - before <= 20

    # the duties' reads stay out of the codes' offset
    assert search.offset(family="codes") == codes


@pytest.mark.parametrize("shift", [+7 * MILLI, -7 * MILLI], ids=["above", "below"])
def test_latch_search_leaves_a_family_offset_that_its_reads_pass(shift):
    # a duty whose offset lies beyond the codes' by more than the shared error
    zeros = {15: -1.46 * MILLI, 16: 0.78 * MILLI, (16, 0.55): 0.4 * MILLI}
    latch = Latch(zeros, gain=5.3, offsets={15: 26.5 * MILLI, 16: 26.0 * MILLI,
                                            (16, 0.55): 26.0 * MILLI + shift}, timed=True)
    search = LatchSearch()
    for key in (15, 16):
        search.add(key, (key - 15.5) * 2.25 * MILLI, 4 * MILLI, 4, family="codes")
    run_latch_search(search, latch, 8)
    search.add((16, 0.55), search.thresholds()[16], 1 * MILLI, source="codes", shared=0.4 * MILLI)
    run_latch_search(search, latch, 8)
    value = search.thresholds()[(16, 0.55)]
    assert value == pytest.approx(latch.threshold((16, 0.55)), abs=0.05 * MILLI)


def test_latch_search_reads_the_prior_before_a_fit():
    search = LatchSearch()
    search.add(16, 1 * MILLI, 4 * MILLI, 4)
    assert search.fit(16) is None
    assert search.predict(16) == (pytest.approx(1 * MILLI), pytest.approx(4 * MILLI))
    assert [value for _, value in search.plan()] == pytest.approx(
        [-2 * MILLI, 0, 2 * MILLI, 4 * MILLI])


def test_latch_search_predicts_from_a_given_fit():
    # zero 2 mV and gain 8 with the offset bracketed between 8 and 9.6 mV
    search = LatchSearch()
    search.add(15, 0, 4 * MILLI, 4, family="codes")
    for value, difference, decision in ((-4e-3, 8e-3, 0), (-2e-3, 9.6e-3, 1)):
        search.record(15, value, difference, decision)
    search.add(17, 0, 1 * MILLI, zero=2 * MILLI, gain=8, family="codes")
    centre, error = search.predict(17)
    assert centre == pytest.approx(2 * MILLI + 8.8 * MILLI / 8)
    assert error == pytest.approx(0.8 * MILLI / 8 + LatchSearch.SHARED + LatchSearch.FIT)
    trials = [value for key, value in search.plan() if key == 17]
    assert len(trials) >= 2 and all(abs(value - centre) <= error for value in trials)


def test_latch_search_brackets_and_offset_known_answer():
    search = LatchSearch()
    search.add(16, 0, 4 * MILLI)
    for value, difference, decision in ((1e-3, -2e-3, 0), (2e-3, 5e-3, 0), (3e-3, 12e-3, 1),
                                        (4e-3, 19e-3, 1)):
        search.record(16, value, difference, decision)
    assert search.bracket(16) == (pytest.approx(2e-3), pytest.approx(3e-3))
    assert search.offset() == (pytest.approx(5e-3), pytest.approx(12e-3))
    assert search.fit(16) == (pytest.approx(1.2857e-3, rel=1e-4), pytest.approx(7))
    assert not search.resolved(16) and not search.done
    with pytest.raises(MeasureError):
        search.thresholds()


def test_latch_search_takes_a_blurred_crossing_whole():
    search = LatchSearch()
    search.add(16, 0, 4 * MILLI)
    search.record(16, 1.0e-3, 1e-3, 1)
    search.record(16, 1.04e-3, 2e-3, 0)
    assert search.bracket(16) == (pytest.approx(1.0e-3), pytest.approx(1.04e-3))
    assert search.resolved(16)

    # wider than the tolerance, still within the blur
    search.record(16, 1.3e-3, 2.5e-3, 0)
    assert search.bracket(16) == (pytest.approx(1.0e-3), pytest.approx(1.3e-3))
    assert search.resolved(16) and search.done
    assert search.thresholds()[16] == pytest.approx(1.15e-3)
    search.record(16, 2e-3, 3e-3, 0)
    with pytest.raises(MeasureError):
        search.bracket(16)


@pytest.mark.parametrize("value, difference, decision", [
    (1e-3, 2e-3, 2), (1e-3, 2e-3, None), (np.nan, 2e-3, 1), (1e-3, "x", 0),
], ids=["decision two", "no decision", "input not finite", "garbled"])
def test_latch_search_refuses_a_damaged_read(value, difference, decision):
    search = LatchSearch()
    search.add(16, 0, 4 * MILLI)
    with pytest.raises(MeasureError):
        search.record(16, value, difference, decision)


def test_latch_search_refuses():
    search = LatchSearch()
    search.add(16, 0, 4 * MILLI)
    with pytest.raises(MeasureError):
        search.add(16, 0, 4 * MILLI)
    with pytest.raises(MeasureError):
        search.record(15, 1e-3, 1e-3, 1)
    for count in (0, True, "two"):
        with pytest.raises(MeasureError):
            LatchSearch().add(16, 0, 4 * MILLI, count)
    with pytest.raises(MeasureError):
        LatchSearch().add(16, 0, 0)

    # a latch input that falls with the input, swapped intp and intn
    search.record(16, 1e-3, 2e-3, 1)
    search.record(16, 2e-3, -5e-3, 1)
    with pytest.raises(MeasureError):
        search.fit(16)


def test_latch_round_refuses_a_short_answer():
    search = LatchSearch()
    search.add(16, 0, 4 * MILLI, 4)
    with pytest.raises(MeasureError):
        latch_round(search, lambda trials: [(0.0, 0)] * (len(trials) - 1))


def test_run_latch_search_stops_at_its_rounds():
    latch = Latch({15: -1.46 * MILLI, 16: 0.78 * MILLI})
    with pytest.raises(MeasureError):
        searched(latch, rounds=1)
