# ----------------------------------------------------------------------------
# test_core_bench.py    Sources, plans and release reading of the core bench
# ----------------------------------------------------------------------------

import pathlib
import re

import numpy as np
import pytest

from benches import core as core_bench
from uvea import bench
from uvea.measure import MeasureError

CORNER  = bench.Corner(name="tt", vdd=1.8, temp=27, vcm=1.2, header="", netlist="", folder="")
CIRCUIT = pathlib.Path(__file__).parent.parent / "circuit"
VDD     = 1.8
NANO    = 1e-9
PICO    = 1e-12
MILLI   = 1e-3
GRID    = 5e-12

FLAT_CORE = """\
.subckt slicer_core ckg pd inp inn ntail ndac vcas trim0 trim1 trim2 trim3 trim4 trimh outp outn vdd vss
X0 outp ckg vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends slicer_core
"""


def pwl_points(line):
    values = [float(word) for word in re.search(r"pwl\((.*)\)", line).group(1).split()]
    return list(zip(values[::2], values[1::2]))


def ramps(times, corners):
    corner_times, levels = zip(*corners)
    return np.interp(times, corner_times, levels)


# ----------------------------------------------------------------------------
# Clock, trim and deck
# ----------------------------------------------------------------------------

def low_phases(line, count):
    """Length of the low phase before each of count rising edges, and the
    rising edges' midpoints, from a PWL clock at half supply."""
    points = pwl_points(line)
    time = np.arange(0, bench.edge_time(count) + GRID / 2, 0.5 * PICO)
    level = ramps(time, points + [(time[-1], points[-1][1])])
    high = level > VDD / 2
    rises = time[1:][high[1:] & ~high[:-1]]
    falls = time[1:][~high[1:] & high[:-1]]
    phases = [rise - falls[falls < rise].max() for rise in rises[1:]]
    return np.array(phases), rises


def test_clock_line_holds_each_cycle_duty():
    duties = [0.5, 0.45, 0.45, 0.55, 0.5]
    cycles = [core_bench.Cycle(vd=0, code=16, duty=duty) for duty in duties]
    phases, rises = low_phases(core_bench.clock_line(CORNER, cycles), len(cycles))
    assert rises == pytest.approx([bench.edge_time(index) for index in range(len(cycles))],
                                  abs=PICO)
    # the window before edge i is the low phase after the fall that cycle i sets
    assert phases == pytest.approx([(1 - duty) * bench.PERIOD for duty in duties[1:]], abs=PICO)


@pytest.mark.parametrize("duty", [0.9, 0, "half"])
def test_clock_line_refuses(duty):
    cycles = [core_bench.Cycle(vd=0, code=16), core_bench.Cycle(vd=0, code=16, duty=duty)]
    with pytest.raises(MeasureError):
        core_bench.clock_line(CORNER, cycles)
    with pytest.raises(MeasureError):
        core_bench.clock_line(CORNER, [])


def test_trim_lines_move_a_late_code_to_one_nanosecond_after_the_edge():
    cycles = [bench.Cycle(vd=0, code=code) for code in (16, 16, 31, 31, 0)]
    lines = core_bench.trim_lines(CORNER, cycles, {2})
    sources = {line.split()[0]: line for line in lines if line.startswith("v")}
    assert sorted(sources) == ["vtrim0", "vtrim1", "vtrim2", "vtrim3", "vtrim4", "vtrimh"]

    # bit 0 rises late for cycle 2 and falls on time for cycle 4
    points = pwl_points(sources["vtrim0"])
    late = bench.edge_time(1) + core_bench.LATE
    assert points[1:3] == [(pytest.approx(late - bench.EDGE / 2), 0),
                           (pytest.approx(late + bench.EDGE / 2), 1.8)]
    on_time = bench.edge_time(4) - bench.TRIM_LEAD
    assert points[3:5] == [(pytest.approx(on_time), 1.8),
                           (pytest.approx(on_time + bench.EDGE), 0)]

    # bit 4 stays high until cycle 4, trimh stays low
    assert pwl_points(sources["vtrim4"])[0] == (0, 1.8)
    assert pwl_points(sources["vtrimh"]) == [(0, 0)]
    assert "rtrim4 trims4 trim4 1000" in lines


def deck_corner(folder):
    cells = ["slicer_bias", "slicer_clock", "slicer_srlatch"]
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join((CIRCUIT / f"{cell}.sp").read_text() for cell in cells)
                       + FLAT_CORE)
    return bench.Corner(name="tt", vdd=VDD, temp=27, vcm=1.2, header="header.spice",
                        netlist=str(netlist), folder=str(folder))


def test_deck_holds_the_enable_in_reset_by_an_ic(tmp_path):
    corner = deck_corner(tmp_path)
    cycles = [core_bench.Cycle(vd=0, code=16)] * 3
    text = core_bench.core_deck(corner, cycles, "core", initial={"xcore.intp": 0.0})
    assert re.search(r"^\.ic v\(xclock\.en\)=0 v\(xclock\.enb\)=1\.800$", text, re.MULTILINE)
    assert re.search(r"^\.ic v\(xcore\.intp\)=0\.0000$", text, re.MULTILINE)
    assert ".nodeset" not in text
    assert re.search(r"^vclk\s+clks\s+0\s+pulse\(", text, re.MULTILINE)

    # a duty off the nominal one takes the clock of the deck's own
    cycles = [core_bench.Cycle(vd=0, code=16), core_bench.Cycle(vd=0, code=16, duty=0.45)]
    text = core_bench.core_deck(corner, cycles, "core")
    assert len(re.findall(r"^vclk\s+clks\s+0\s+pwl\(", text, re.MULTILINE)) == 1
    assert "pulse(" not in text.split("vclk", 1)[1].splitlines()[0]


# ----------------------------------------------------------------------------
# Evaluations against the cycles
# ----------------------------------------------------------------------------

def core_waves(cycles, extra=()):
    """ckg falling at the rising edge of every cycle with a window and
    rising half a period later, outn falling 0.3 ns after each fall and back
    0.8 ns after it; extra adds falling ckg edges at other times."""
    stop = bench.edge_time(len(cycles))
    time = np.arange(0, stop + GRID / 2, GRID)
    edges = sorted([bench.edge_time(index) for index in range(1, len(cycles))
                    if not cycles[index].pd] + list(extra))
    clock, minus = [(0, 0)], [(0, VDD)]
    for fall in edges:
        clock += [(fall - bench.PERIOD / 2 - 15 * PICO, 0), (fall - bench.PERIOD / 2 + 15 * PICO, VDD),
                  (fall - 15 * PICO, VDD), (fall + 15 * PICO, 0)]
        minus += [(fall + 0.25 * NANO, VDD), (fall + 0.35 * NANO, 0), (fall + 0.8 * NANO, 0),
                  (fall + 0.9 * NANO, VDD)]
    clock.append((stop, 0))
    minus.append((stop, VDD))
    return time, ramps(time, clock), np.full(time.size, VDD), ramps(time, minus)


def test_align_places_each_evaluation_in_its_cycle():
    cycles = [core_bench.Cycle(vd=0, code=16)] * 3 + [core_bench.Cycle(vd=0, code=16, pd=1)] + \
             [core_bench.Cycle(vd=0, code=16)] * 2
    time, ckg, outp, outn = core_waves(cycles)
    found = core_bench.align(time, ckg, outp, outn, VDD, cycles)
    assert [evaluation is None for evaluation in found] == [True, False, False, True, False, False]
    for index in (1, 2, 4, 5):
        start, delay, decision = found[index]
        assert start == pytest.approx(bench.edge_time(index), abs=2 * GRID)
        assert delay == pytest.approx(0.3 * NANO, abs=2 * GRID)
        assert decision == 1


def test_align_refuses_an_evaluation_in_the_preroll():
    # the ckg edge that a halfway enable latch gave at ff_cold
    cycles = [core_bench.Cycle(vd=0, code=16)] * 4
    time, ckg, outp, outn = core_waves(cycles, extra=[0.9 * NANO + bench.PERIOD / 2])
    with pytest.raises(MeasureError):
        core_bench.align(time, ckg, outp, outn, VDD, cycles)


def test_align_refuses_a_missing_or_misplaced_evaluation():
    cycles = [core_bench.Cycle(vd=0, code=16)] * 4
    time, ckg, outp, outn = core_waves(cycles[:3])
    longer = np.arange(0, bench.edge_time(4) + GRID / 2, GRID)
    padded = [np.interp(longer, time, wave) for wave in (ckg, outp, outn)]
    with pytest.raises(MeasureError):
        core_bench.align(longer, *padded, VDD, cycles)

    shifted = np.interp(time - 0.6 * NANO, time, ckg)
    with pytest.raises(MeasureError):
        core_bench.align(time, shifted, outp, outn, VDD, cycles[:3])


# ----------------------------------------------------------------------------
# Search plans and the best code
# ----------------------------------------------------------------------------

def test_trial_plan_holds_a_window_ahead_of_each_change():
    trials = [(16, 2e-3), (15, 1e-3), (16, 1e-3), ((15, 0.45), 0.0), (15, -1e-3)]
    plan, read = core_bench.trial_plan(trials)
    conditions = [(cycle.code, cycle.duty, cycle.vd) for cycle in plan]
    assert conditions == [(15, 0.45, 0.0)] * 3 + [(15, 0.5, -1e-3)] * 2 + [(15, 0.5, 1e-3)] + \
                         [(16, 0.5, 1e-3)] * 2 + [(16, 0.5, 2e-3)]
    assert read == [8, 5, 7, 2, 4]
    assert [plan[index].vd for index in read] == [value for _, value in trials]
    with pytest.raises(MeasureError):
        core_bench.trial_plan([])


@pytest.mark.parametrize("thresholds, expected", [
    ({15: 0.19e-3, 16: 2.35e-3}, (15, None)),
    ({15: -0.19e-3, 16: 2.0e-3}, (15, None)),
    ({15: 1.0e-3, 16: 3.2e-3}, (15, 14)),
    ({16: -1.0e-3, 15: -3.2e-3}, (16, 17)),
    ({14: -1.0e-3, 15: 1.2e-3, 16: 3.4e-3}, (14, None)),
    ({15: -5e-3, 16: -2.8e-3, 17: -0.6e-3}, (17, None)),
], ids=["tt", "negative", "zero below", "zero above", "either side", "far end"])
def test_best_code_known_answer(thresholds, expected):
    assert core_bench.best_code(thresholds) == expected


class FakeRounds:
    """The core as a latch input 7.2 (input - zero) deciding 1 above 11.5 mV
    after 0.3 ns + 60 ps ln(30 mV / |latch input - 11.5 mV|), with zeros
    2.25 mV a code apart and a duty shift, cycles counted as the bench's
    plans count them."""

    def __init__(self, corner, name, zero_15=-1.46 * MILLI, offset=11.5 * MILLI):
        self.zero_15, self.offset, self.cycles = zero_15, offset, 0

    def zero(self, key):
        code, duty = core_bench.condition(key)
        return self.zero_15 + (code - 15) * 2.25 * MILLI + (0.5 - duty) * 4 * MILLI

    def threshold(self, key):
        return self.zero(key) + self.offset / 7.2

    def __call__(self, trials):
        plan, _ = core_bench.trial_plan(trials)
        self.cycles += len(plan)
        results = []
        for key, value in trials:
            difference = 7.2 * (value - self.zero(key))
            apart = abs(difference - self.offset)
            delay = 0.3 * NANO + 60 * PICO * np.log(30 * MILLI / apart) if apart > 0.05 * MILLI \
                else np.inf
            results.append((difference, int(difference > self.offset), delay))
        return results


@pytest.mark.parametrize("zero_15, best", [(-1.46 * MILLI, 15), (-3.9 * MILLI, 16),
                                           (1.2 * MILLI, 14)], ids=["tt", "above", "below"])
def test_threshold_search_on_a_linear_latch(monkeypatch, zero_15, best):
    made = []

    def rounds(corner, name):
        made.append(FakeRounds(corner, name, zero_15))
        return made[-1]

    monkeypatch.setattr(core_bench, "Rounds", rounds)
    thresholds, code, cycles = core_bench.threshold_search(CORNER)
    latch = made[0]
    assert code == best
    assert {15, 16} <= set(thresholds)
    for key, value in thresholds.items():
        assert value == pytest.approx(latch.threshold(key), abs=0.05 * MILLI)
    assert (code, 0.45) in thresholds and (code, 0.55) in thresholds
    assert cycles == latch.cycles
    assert cycles <= 70


# ----------------------------------------------------------------------------
# Release runs
# ----------------------------------------------------------------------------

RUNNING = 1.3


def release_waves(pulse, drop=0.5, tau=10 * NANO, after=40 * NANO, ripple=0.01):
    """pd high from pulse[0] to pulse[1] (pulse[0] None: high from the start),
    vcas at RUNNING with a clock ripple, falling by drop during the pulse and
    coming back with time constant tau from the release on."""
    rise, fall = pulse
    stop = fall + after
    time = np.arange(0, stop + GRID / 2, GRID)
    pd = np.zeros(time.size)
    pd[(time >= (rise if rise is not None else -1)) & (time < fall)] = VDD
    vcas = RUNNING + ripple * np.sin(2 * np.pi * time / bench.PERIOD)
    asleep = (time < fall) if rise is None else ((time >= rise) & (time < fall))
    vcas[asleep] -= drop
    later = time >= fall
    vcas[later] -= drop * np.exp(-(time[later] - fall) / tau)
    return time, vcas, pd


def test_release_figures_take_the_running_level_at_the_operating_point():
    time, vcas, pd = release_waves((20 * NANO, 22 * NANO), tau=8 * NANO)
    # a level 12 mV low before the pulse, as the code changes ahead of it leave
    vcas[(time > 10 * NANO) & (time < 20 * NANO)] -= 0.012
    figures, running = core_bench.release_figures(time, vcas, pd, VDD)
    assert running == RUNNING == figures["vcas_running_v"]
    assert figures["vcas_before_v"] == pytest.approx(RUNNING - 0.012, abs=1e-3)
    assert figures["vcas_end_v"] == pytest.approx(RUNNING - 0.5 * np.exp(-39 / 8), abs=1e-3)
    # the period mean takes out the ripple and lags the release by up to a period
    assert figures["vcas_excursion_mv"] == pytest.approx(500, abs=10)
    assert figures["vcas_settle_ns"] == pytest.approx(8 * np.log(50), abs=2.5)
    assert figures["vcas_back"] == 1
    assert figures["vcas_overshoot_mv"] == pytest.approx(0, abs=1)


def test_release_figures_give_a_lower_bound_where_vcas_is_not_back(capsys):
    time, vcas, pd = release_waves((20 * NANO, 22 * NANO), tau=20 * NANO)
    figures, _ = core_bench.release_figures(time, vcas, pd, VDD)
    assert figures["vcas_back"] == 0
    assert figures["vcas_settle_ns"] == pytest.approx(40, abs=0.01)
    assert "lower bound" in capsys.readouterr().out


def test_release_figures_from_a_settled_power_down_take_the_given_level():
    time, vcas, pd = release_waves((None, 10.5 * NANO), drop=1.0, tau=5 * NANO)
    figures, running = core_bench.release_figures(time, vcas, pd, VDD, running=RUNNING,
                                                  suffix="_settled")
    assert running == RUNNING
    assert set(figures) == {"vcas_asleep_settled_v", "vcas_excursion_settled_mv",
                            "vcas_overshoot_settled_mv", "vcas_settle_settled_ns",
                            "vcas_back_settled"}
    assert figures["vcas_asleep_settled_v"] == pytest.approx(0.3, abs=0.01)
    assert figures["vcas_excursion_settled_mv"] == pytest.approx(1000, abs=10)
    assert figures["vcas_settle_settled_ns"] == pytest.approx(5 * np.log(100), abs=2.5)
    assert figures["vcas_back_settled"] == 1

    # twice the time constant is not back by the end of 40 ns
    time, vcas, pd = release_waves((None, 10.5 * NANO), drop=1.0, tau=10 * NANO)
    slow, _ = core_bench.release_figures(time, vcas, pd, VDD, running=RUNNING, suffix="_settled")
    assert slow["vcas_back_settled"] == 0
    assert slow["vcas_settle_settled_ns"] == pytest.approx(40, abs=0.01)


def test_release_figures_refuse():
    time, vcas, pd = release_waves((20 * NANO, 22 * NANO))
    with pytest.raises(MeasureError):
        core_bench.release_figures(time, vcas, VDD - pd, VDD)
    with pytest.raises(MeasureError):
        core_bench.release_figures(time, vcas, np.zeros(time.size), VDD)
    twice = pd.copy()
    twice[(time > 30 * NANO) & (time < 31 * NANO)] = VDD
    with pytest.raises(MeasureError):
        core_bench.release_figures(time, vcas, twice, VDD)
    settled_time, settled_vcas, settled_pd = release_waves((None, 10.5 * NANO))
    with pytest.raises(MeasureError):
        core_bench.release_figures(settled_time, settled_vcas, settled_pd, VDD)
    broken = vcas.copy()
    broken[100] = np.nan
    with pytest.raises(MeasureError):
        core_bench.release_figures(time, broken, pd, VDD)


def test_release_plans_hold_the_pulse_and_the_count():
    plan = core_bench.release_plan(15, 0.2e-3)
    assert [cycle.pd for cycle in plan] == [0] * core_bench.HOLD + [1] + [0] * core_bench.AFTER
    assert {(cycle.code, cycle.vd) for cycle in plan} == {(15, 0.2e-3)}
    plan = core_bench.settled_plan(15, 0.2e-3)
    assert [cycle.pd for cycle in plan] == [1] + [0] * core_bench.AFTER
