# ----------------------------------------------------------------------------
# test_core.py    Known-answer tests of the core measurements
# ----------------------------------------------------------------------------

import pathlib

import numpy as np
import pytest

from uvea.core import evaluations, flatten, instance, resolve_time, subcircuit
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


def test_flatten_refuses_loose_devices_and_wrong_counts(tmp_path):
    loose = write(tmp_path, ".subckt top a vss\nxone a vss leaf\ncw a vss 1f\n.ends\n", "a.sp")
    with pytest.raises(MeasureError):
        flatten(loose, "top", {"a": "a", "vss": "0"}, {})
    short = write(tmp_path, TWO_LEVELS.replace("xpair  mid b", "xpair  mid"), "b.sp")
    with pytest.raises(MeasureError):
        flatten(short, "top", {"a": "a", "b": "b", "vdd": "vdd", "vss": "0"}, {"pair": short})
    with pytest.raises(MeasureError):
        flatten(write(tmp_path, TWO_LEVELS, "c.sp"), "top", {"a": "a"}, {})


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
