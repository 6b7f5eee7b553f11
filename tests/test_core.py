# ----------------------------------------------------------------------------
# test_core.py    Known-answer tests of the core measurements
# ----------------------------------------------------------------------------

import pathlib

import numpy as np
import pytest

from uvea.core import (clock_timing, defined, evaluations, flatten, instance, net_name,
                       resolve_time, subcircuit, worst_clock_timing)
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

TIMING = {"window_start": 0.10 * NANO, "window": 0.25 * NANO, "dac_window": 0.30 * NANO,
          "latch": 0.20 * NANO}
CKS     = 0.33 * NANO
OUTPUTS = 100e-12


def edge(level, at, width=EDGE):
    """Corners of a ramp to level whose midpoint lies at at."""
    return [(at - width / 2, VDD - level), (at + width / 2, level)]


def clock_waves(cycles):
    """ckg, win, winb, cks, outp and outn over one cycle a period, each cycle
    a dict of the times in TIMING, with outn falling unless its "side" is
    "outp". winb falls "dac_fall" after win rises (30 ps unless given), cks
    rises at "cks" (CKS unless given), and every crossing lies at the
    midpoint of its ramp."""
    stop = FIRST + len(cycles) * PERIOD
    time = np.arange(0, stop + GRID / 2, GRID)
    ckg, cks = [(0, VDD)], [(0, 0)]
    win, winb = [(0, 0)], [(0, VDD)]
    plus, minus = [(0, VDD)], [(0, VDD)]
    for index, cycle in enumerate(cycles):
        start = FIRST + index * PERIOD
        opened = start + cycle["window_start"]
        fired = start + cycle.get("cks", CKS)
        ckg += edge(0, start) + edge(VDD, start + PERIOD / 2)
        win += edge(VDD, opened) + edge(0, opened + cycle["window"])
        winb += (edge(0, opened + cycle.get("dac_fall", 30 * PICO))
                 + edge(VDD, opened + cycle["dac_window"]))
        cks += edge(VDD, fired) + edge(0, start + PERIOD / 2 + 50 * PICO)
        moving, steady = (plus, minus) if cycle.get("side") == "outp" else (minus, plus)
        moving += (edge(0, fired + cycle["latch"], OUTPUTS)
                   + edge(VDD, start + 0.6 * PERIOD, OUTPUTS))
        steady += [(start + 0.6 * PERIOD + OUTPUTS, VDD)]
    for wave in (ckg, cks, win, winb, plus, minus):
        wave.append((stop, wave[-1][1]))
    return time, *[ramps(time, wave) for wave in (ckg, win, winb, cks, plus, minus)]


def test_clock_timing_known_answer():
    found = clock_timing(*clock_waves([TIMING]), VDD)
    assert len(found) == 1
    for name, value in TIMING.items():
        assert found[0][name] == pytest.approx(value, abs=PICO), name
    assert found[0]["dac_window_ratio"] == pytest.approx(1.2, abs=0.01)


def test_clock_timing_takes_either_output():
    cycles = [dict(TIMING, latch=0.18 * NANO), dict(TIMING, latch=0.26 * NANO, side="outp")]
    found = clock_timing(*clock_waves(cycles), VDD)
    assert [cycle["latch"] for cycle in found] == pytest.approx([0.18 * NANO, 0.26 * NANO],
                                                               abs=PICO)


def test_clock_timing_starts_from_the_falling_ckg_edge():
    # Timed from the rising edge, every window would start a period late.
    time, ckg, *rest = clock_waves([TIMING, TIMING])
    with pytest.raises(MeasureError):
        clock_timing(time, VDD - ckg, *rest, VDD)


def test_clock_timing_ends_the_dac_window_on_the_rising_winb():
    time, ckg, win, winb, cks, outp, outn = clock_waves([TIMING])
    found = clock_timing(time, ckg, win, VDD - winb, cks, outp, outn, VDD)
    assert found[0]["dac_window"] == pytest.approx(30 * PICO, abs=PICO)


LATE   = {"window_start": 0.14 * NANO, "window": 0.30 * NANO, "dac_window": 0.36 * NANO,
          "latch": 0.28 * NANO}
SHORT  = {"window_start": 0.10 * NANO, "window": 0.30 * NANO, "dac_window": 0.21 * NANO,
          "latch": 0.20 * NANO}
WIDE   = {"window_start": 0.12 * NANO, "window": 0.24 * NANO, "dac_window": 0.312 * NANO,
          "latch": 0.22 * NANO}
NARROW = {"window_start": 0.09 * NANO, "window": 0.30 * NANO, "dac_window": 0.27 * NANO,
          "latch": 0.19 * NANO}


@pytest.mark.parametrize("cycles", [[TIMING, LATE], [LATE, TIMING]],
                         ids=["worst last", "worst first"])
def test_worst_clock_timing_takes_the_largest(cycles):
    worst, count = worst_clock_timing(*clock_waves(cycles), VDD)
    assert count == 2
    for name in TIMING:
        assert worst[name] == pytest.approx(LATE[name], abs=PICO), name


@pytest.mark.parametrize("cycles, ratio", [([TIMING, SHORT], 0.7), ([SHORT, TIMING], 0.7),
                                           ([WIDE, NARROW], 1.3), ([NARROW, WIDE], 1.3)],
                         ids=["low last", "low first", "high first", "high last"])
def test_worst_clock_timing_takes_the_ratio_farthest_from_one(cycles, ratio):
    # 1.2 against 0.7, and 1.3 against 0.9
    worst, _ = worst_clock_timing(*clock_waves(cycles), VDD)
    assert worst["dac_window_ratio"] == pytest.approx(ratio, abs=0.01)


def test_clock_timing_refuses_a_missing_or_extra_edge():
    time, ckg, win, winb, cks, outp, outn = clock_waves([TIMING, TIMING])
    for broken in (np.zeros(time.size), np.full(time.size, VDD)):
        with pytest.raises(MeasureError):
            clock_timing(time, ckg, broken, winb, cks, outp, outn, VDD)
        with pytest.raises(MeasureError):
            clock_timing(time, ckg, win, winb, broken, outp, outn, VDD)
    glitch = win.copy()
    glitch[(time > FIRST + 0.5 * NANO) & (time < FIRST + 0.55 * NANO)] = VDD
    with pytest.raises(MeasureError):
        clock_timing(time, ckg, glitch, winb, cks, outp, outn, VDD)
    with pytest.raises(MeasureError):
        clock_timing(time, np.full(time.size, VDD), win, winb, cks, outp, outn, VDD)


def test_clock_timing_refuses_edges_out_of_order():
    early = dict(TIMING, dac_fall=-0.08 * NANO, dac_window=-0.04 * NANO)
    with pytest.raises(MeasureError):
        clock_timing(*clock_waves([early]), VDD)
    time, ckg, win, winb, cks, outp, outn = clock_waves([TIMING])
    with pytest.raises(MeasureError):
        clock_timing(time, ckg, VDD - win, winb, cks, outp, outn, VDD)
    # cks after the outputs have parted
    with pytest.raises(MeasureError):
        clock_timing(*clock_waves([dict(TIMING, cks=0.6 * NANO, latch=-0.2 * NANO)]), VDD)


def test_clock_timing_refuses_outputs_that_never_part():
    time, ckg, win, winb, cks, outp, outn = clock_waves([TIMING])
    with pytest.raises(MeasureError):
        clock_timing(time, ckg, win, winb, cks, outp, outp, VDD)


def test_clock_timing_refuses_damaged_input():
    time, ckg, win, winb, cks, outp, outn = clock_waves([TIMING])
    broken = win.copy()
    broken[50] = np.nan
    with pytest.raises(MeasureError):
        clock_timing(time, ckg, broken, winb, cks, outp, outn, VDD)
    with pytest.raises(MeasureError):
        clock_timing(time, ckg, win, winb[:-1], cks, outp, outn, VDD)
    with pytest.raises(MeasureError):
        clock_timing(time, ckg, win, winb, cks, outp, outn, "1.8 V")
    with pytest.raises(MeasureError):
        worst_clock_timing(time, ckg, win, winb, None, outp, outn, VDD)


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
xwindow ckg WIN cks vdd vss window
xlatch  cks WIN OUT vdd vss latch
.ends core
.subckt window ckg win cks vdd vss
xd1 dly ckg vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xw  win dly vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xc  cks dly vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends window
"""

FLAT = """\
.subckt core ckg out vdd vss
X0 xwindow_dly ckg vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 win xwindow_dly vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 cks vss 1.2f
.ends core
"""


@pytest.mark.parametrize("text, net, name", [
    (HIERARCHICAL, "win", "win"),
    (HIERARCHICAL, "xwindow.win", "win"),
    (HIERARCHICAL, "xwindow.dly", "xwindow.dly"),
    (HIERARCHICAL, "cks", "cks"),
    (FLAT, "win", "win"),
    (FLAT, "xwindow.dly", "xwindow_dly"),
    (FLAT, "cks", "cks"),
], ids=["own net", "port followed", "inner net", "own net cks", "flat own net", "flat inner net",
        "flat net on a capacitor"])
def test_net_name_in_either_netlist(tmp_path, text, net, name):
    assert net_name(write(tmp_path, text), "core", net) == name


@pytest.mark.parametrize("text, net", [
    (HIERARCHICAL, "wim"),
    (HIERARCHICAL, "xwindow.d9"),
    (HIERARCHICAL, "xlatch.dp"),
    (FLAT, "xwindow.d9"),
    (FLAT, "xwindow.win"),
    (FLAT, "dly"),
], ids=["no such net", "no such inner net", "undefined instance cell", "flat no such net",
        "flat port of an instance", "flat inner net by its own name"])
def test_net_name_refuses_a_net_in_neither_form(tmp_path, text, net):
    with pytest.raises(MeasureError):
        net_name(write(tmp_path, text), "core", net)


def test_net_name_refuses_a_missing_cell(tmp_path):
    with pytest.raises(MeasureError):
        net_name(write(tmp_path, FLAT), "slicer_core", "win")
    with pytest.raises(MeasureError):
        net_name(tmp_path / "absent.spice", "core", "win")


def test_net_name_finds_the_core_clocks(tmp_path):
    cells = ["slicer_core", "slicer_window", "slicer_sampler", "slicer_dac", "slicer_strongarm"]
    text = "\n".join((CIRCUIT / f"{cell}.sp").read_text() for cell in cells)
    path = write(tmp_path, text)
    assert [net_name(path, "slicer_core", net) for net in ("win", "winb", "cks")] == \
        ["win", "winb", "cks"]
    assert net_name(path, "slicer_core", "xwindow.dly") == "xwindow.dly"
