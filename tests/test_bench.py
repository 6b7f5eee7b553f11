# ----------------------------------------------------------------------------
# test_bench.py    Deck writer of the testbench
# ----------------------------------------------------------------------------

import re

import numpy as np
import pytest

from uvea import bench

CORNER = bench.Corner(name="tt", vdd=1.8, temp=27, vcm=1.2, header="header.spice",
                      netlist="cells.spice", folder="/nonexistent")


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


def test_deck_runs_one_thread_on_sparse_at_tstep():
    # KLU let the clock gate's enable settle set and open the window
    # through the preroll, so the deck names no solver.
    deck = bench.slice_deck(CORNER, [bench.Cycle(vd=0.0, code=0)] * 2, "t")
    options = [line for line in deck.splitlines() if line.startswith(".option")]
    assert options == [".option num_threads=1"]
    tran = next(line for line in deck.splitlines() if line.startswith("tran "))
    assert tran.split()[1] == f"{bench.STEP:.3e}" and len(tran.split()) == 3


def test_run_cycles_saves_the_vectors_asked(monkeypatch):
    decks = []

    def fake_run(corner, name, text):
        decks.append(text)
        time = np.linspace(0, bench.edge_time(3) + 2e-9, 200)
        return {"time": time, "v(qff)": np.zeros_like(time)}

    monkeypatch.setattr(bench, "run_deck", fake_run)
    record = bench.run_cycles(CORNER, "t", [bench.Cycle(vd=0.0, code=0)] * 2, saved="v(qff) v(x)")
    assert "save v(qff) v(x)" in decks[0]
    assert record.decisions == [0, 0]
