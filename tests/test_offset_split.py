# ----------------------------------------------------------------------------
# test_offset_split.py    Gate sources and kit sigma of the offset split
# ----------------------------------------------------------------------------

import pytest

from benches import offset_split as split
from uvea import bench
from uvea.measure import MeasureError

NFET = split.NFET
PFET = split.PFET

FLAT_CORE = f"""\
* flat core
.subckt slicer_core ckg inp inn intp intn vdd vss
X0 intn inp xsampler_cs vss {NFET} ad=0.3 pd=2.3 as=0.3 ps=2.3 w=2 l=0.2
X1 xsampler_cs inp intn vss {NFET} ad=0.3 pd=2.3 as=0.3 ps=2.3 w=2 l=0.2
X2 intp inn xsampler_cs vss {NFET} ad=0.3 pd=2.3 as=0.3 ps=2.3 w=2 l=0.2
X3 intp ckp vdd vdd {PFET} ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=0.15
X4 xsampler_cs ckg xsampler_tl vss {NFET} ad=0.2 pd=1.3 as=0.2 ps=1.3 w=1 l=0.15
Cw0 intp intn 0.4f
.ends
"""

PAIR = [("inp", "intn xsampler_cs")], [("inn", "intp xsampler_cs")]


# ----------------------------------------------------------------------------
# Kit sigma
# ----------------------------------------------------------------------------

def test_sigma_of_the_kit_models():
    assert split.threshold_sigma(NFET, 2, 0.2) == pytest.approx(8.623e-3, rel=1e-3)
    assert split.threshold_sigma(NFET, 1.5, 0.15) == pytest.approx(14.13e-3, rel=1e-3)
    assert split.threshold_sigma(PFET, 1, 0.15) == pytest.approx(15.12e-3, rel=1e-3)


def test_two_fingers_spread_more_than_one_device():
    assert split.threshold_sigma(NFET, 2, 0.2) / 2 ** 0.5 > 1.1 * split.threshold_sigma(NFET, 4, 0.2)


def test_unknown_model_fails():
    with pytest.raises(MeasureError):
        split.threshold_sigma("sky130_fd_pr__nfet_g5v0d10v5", 1, 0.5)


# ----------------------------------------------------------------------------
# Gate sources
# ----------------------------------------------------------------------------

def test_sides_get_opposite_shifts():
    text, counts, size = split.offset_netlist(FLAT_CORE, NFET, PAIR, 5e-3)
    assert counts == [2, 1]
    assert size == (2.0, 0.2)
    lines = text.splitlines()
    assert "voffset_0_inp offset_0_inp inp dc -5.000000e-03" in lines
    assert "voffset_1_inn offset_1_inn inn dc 5.000000e-03" in lines
    assert sum(" offset_0_inp " in line for line in lines if line.startswith("X")) == 2
    assert any(line.startswith("X2 intp offset_1_inn ") for line in lines)


def test_sources_stay_inside_the_core():
    lines = split.offset_netlist(FLAT_CORE, NFET, PAIR, 5e-3)[0].splitlines()
    ends = lines.index(".ends")
    assert all(index < ends for index, line in enumerate(lines) if line.startswith("voffset"))


def test_other_devices_are_untouched():
    text = split.offset_netlist(FLAT_CORE, NFET, PAIR, 5e-3)[0]
    assert f"X3 intp ckp vdd vdd {PFET}" in text
    assert f"X4 xsampler_cs ckg xsampler_tl vss {NFET}" in text


def test_one_sided_group():
    text, counts, _ = split.offset_netlist(FLAT_CORE, NFET, ([("ckg", "xsampler_cs xsampler_tl")], []), 2e-2)
    assert counts == [1, 0]
    assert "voffset_0_ckg offset_0_ckg ckg dc -2.000000e-02" in text.splitlines()


def test_model_must_match():
    with pytest.raises(bench.BenchError):
        split.offset_netlist(FLAT_CORE, PFET, PAIR, 5e-3)


def test_missing_side_fails():
    with pytest.raises(bench.BenchError):
        split.offset_netlist(FLAT_CORE, NFET, ([("inp", "intn xsampler_cs")], [("inn", "outp tail")]), 5e-3)


def test_mixed_sizes_fail():
    mixed = FLAT_CORE.replace("X1 xsampler_cs inp intn vss " + NFET + " ad=0.3 pd=2.3 as=0.3 ps=2.3 w=2",
                              "X1 xsampler_cs inp intn vss " + NFET + " ad=0.3 pd=2.3 as=0.3 ps=2.3 w=3")
    with pytest.raises(bench.BenchError):
        split.offset_netlist(mixed, NFET, PAIR, 5e-3)


def test_missing_core_fails():
    with pytest.raises(bench.BenchError):
        split.offset_netlist(FLAT_CORE.replace("slicer_core", "slicer_other"), NFET, PAIR, 5e-3)


def test_device_without_size_fails():
    with pytest.raises(bench.BenchError):
        split.device(f"X9 a b c d {NFET} ad=0.3")
