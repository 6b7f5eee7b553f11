# ----------------------------------------------------------------------------
# test_core_bench.py    Clock and trim sources of the core bench
# ----------------------------------------------------------------------------

import re

import pytest

from benches import core as core_bench
from uvea import bench
from uvea.measure import MeasureError

CORNER = bench.Corner(name="tt", vdd=1.8, temp=27, vcm=1.2, header="", netlist="", folder="")


def pwl_points(line):
    values = [float(word) for word in re.search(r"pwl\((.*)\)", line).group(1).split()]
    return list(zip(values[::2], values[1::2]))


@pytest.mark.parametrize("duty, high", [(0.45, 0.87e-9), (0.55, 1.07e-9)])
def test_clock_line_holds_the_duty(duty, high):
    words = re.search(r"pulse\((.*)\)", core_bench.clock_line(CORNER, duty)).group(1).split()
    low, top, delay, rise, fall, width, period = (float(word) for word in words)
    assert (low, top) == (0, 1.8)
    assert delay == pytest.approx(bench.PREROLL - bench.EDGE / 2)
    assert width == pytest.approx(high, abs=1e-15)
    assert period == pytest.approx(bench.PERIOD)
    assert (width + rise) / period == pytest.approx(duty, abs=1e-6)


@pytest.mark.parametrize("duty", [0.9, 0, "half"])
def test_clock_line_refuses(duty):
    with pytest.raises(MeasureError):
        core_bench.clock_line(CORNER, duty)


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
