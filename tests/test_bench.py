# ----------------------------------------------------------------------------
# test_bench.py    Threshold search and deck writer of the testbench
# ----------------------------------------------------------------------------

import re

import numpy as np
import pytest

from uvea import bench, measure

CORNER = bench.Corner(name="tt", vdd=1.8, temp=27, vcm=1.2, header="header.spice",
                      netlist="cells.spice", folder="/nonexistent")


def fake_slicer(thresholds, blur=0.0):
    """A slicer that decides 1 above a threshold per code, optionally with a
    band of alternating decisions around it."""
    calls = []

    def run(corner, name, cycles, extra=""):
        calls.append(len(cycles))
        decisions = []
        for index, cycle in enumerate(cycles):
            offset = cycle.vd - thresholds[cycle.code]
            if abs(offset) < blur:
                decisions.append(index % 2)
            else:
                decisions.append(int(offset > 0))
        return bench.Record(waves={}, edges=np.zeros(len(cycles)), decisions=decisions)

    return run, calls


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(-3.3e-3, 7.1e-3), (7.1e-3, -3.3e-3)])
def test_search_finds_unequal_thresholds(monkeypatch, first, second):
    run, calls = fake_slicer({15: first, 16: second})
    monkeypatch.setattr(bench, "run_cycles", run)
    found, cycles = bench.search(CORNER, "s", {15: 0.0, 16: 0.0}, 20e-3)
    assert found[15] == pytest.approx(first, abs=0.1e-3)
    assert found[16] == pytest.approx(second, abs=0.1e-3)
    assert cycles == sum(calls)


def test_search_widens_past_the_span(monkeypatch):
    run, _ = fake_slicer({31: 52.0e-3, 0: -47.0e-3})
    monkeypatch.setattr(bench, "run_cycles", run)
    found, _ = bench.search(CORNER, "s", {31: 35e-3, 0: -35e-3}, 5e-3)
    assert found[31] == pytest.approx(52.0e-3, abs=0.1e-3)
    assert found[0] == pytest.approx(-47.0e-3, abs=0.1e-3)


def test_search_accepts_a_blur_under_the_resolution(monkeypatch):
    run, _ = fake_slicer({15: 1.0e-3}, blur=0.05e-3)
    monkeypatch.setattr(bench, "run_cycles", run)
    found, _ = bench.search(CORNER, "s", {15: 0.0}, 20e-3)
    assert found[15] == pytest.approx(1.0e-3, abs=0.15e-3)


def test_search_refuses_a_wide_blur(monkeypatch):
    run, _ = fake_slicer({15: 1.0e-3}, blur=2e-3)
    monkeypatch.setattr(bench, "run_cycles", run)
    with pytest.raises(measure.MeasureError):
        bench.search(CORNER, "s", {15: 0.0}, 20e-3)


def test_search_gives_up_after_its_rounds(monkeypatch):
    run, _ = fake_slicer({15: 10.0})
    monkeypatch.setattr(bench, "run_cycles", run)
    with pytest.raises(bench.BenchError):
        bench.search(CORNER, "s", {15: 0.0}, 1e-3, rounds=3)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def pwl_points(deck, source):
    line = next(line for line in deck.splitlines() if line.startswith(source + " "))
    numbers = [float(x) for x in re.search(r"pwl\((.*)\)", line).group(1).split()]
    return list(zip(numbers[0::2], numbers[1::2]))


def test_deck_steps_the_input_ahead_of_each_edge():
    cycles = [bench.Cycle(vd=0.0, code=0), bench.Cycle(vd=10e-3, code=0),
              bench.Cycle(vd=-10e-3, code=0)]
    points = pwl_points(bench.slice_deck(CORNER, cycles, "t"), "vinp")
    start = bench.edge_time(1) - bench.INPUT_LEAD
    assert (pytest.approx(start), pytest.approx(1.2)) == points[1]
    assert points[2][1] == pytest.approx(1.205)
    assert points[3][0] == pytest.approx(bench.edge_time(2) - bench.INPUT_LEAD)
    assert points[4][1] == pytest.approx(1.195)
    minus = pwl_points(bench.slice_deck(CORNER, cycles, "t"), "vinn")
    assert minus[2][1] == pytest.approx(1.195)


def test_deck_drives_trim_bits_least_significant_first():
    deck = bench.slice_deck(CORNER, [bench.Cycle(vd=0.0, code=0), bench.Cycle(vd=0.0, code=6)], "t")
    levels = [pwl_points(deck, f"vtrim{bit}")[-1][1] for bit in range(5)]
    assert levels == [0.0, 1.8, 1.8, 0.0, 0.0]


def test_corner_needs_its_environment(monkeypatch):
    for name in ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_VCM",
                 "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]:
        monkeypatch.setenv(name, "1")
    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(bench.BenchError):
        bench.Corner.from_env()
