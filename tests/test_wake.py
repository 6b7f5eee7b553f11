# ----------------------------------------------------------------------------
# test_wake.py    Power-down plan and release reading of the wake bench
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from benches import wake
from uvea import bench
from uvea.measure import MeasureError

VDD  = 1.8
NANO = 1e-9


# ----------------------------------------------------------------------------
# pd plan
# ----------------------------------------------------------------------------

def test_plan_edges_at_their_times():
    points, entry = wake.pd_plan(VDD, pulse=10, sleep=20)
    times = [time for time, _ in points]
    assert times == sorted(times)
    release = bench.edge_time(wake.SETTLED) - bench.PD_LEAD
    assert points[0] == (0.0, VDD)
    assert points[1] == (release, VDD)
    assert points[2] == (pytest.approx(release + bench.EDGE), 0.0)

    # one period high, ending late in the high phase of the pulse cycle
    rise, fall = points[4][0], points[6][0]
    assert fall - rise == pytest.approx(bench.PERIOD, abs=1e-15)
    assert fall - bench.edge_time(10) == pytest.approx(wake.PULSE_END + bench.EDGE, abs=1e-15)
    assert wake.PULSE_END < bench.PERIOD / 2

    # last entry and high to the end
    assert entry == pytest.approx(bench.edge_time(20) - bench.PD_LEAD + bench.EDGE / 2)
    assert points[-1][1] == VDD


def test_pd_high_reads_the_pulse_alone():
    points, _ = wake.pd_plan(VDD, pulse=10, sleep=20)

    # asleep from the operating point, awake after the release
    assert wake.pd_high(points, 0.0, bench.edge_time(1))
    assert not wake.pd_high(points, bench.edge_time(2), bench.edge_time(3))

    # the decision edge of cycle 9 and the load sample of cycle 9 and 10 see the pulse
    assert wake.pd_high(points, bench.edge_time(9), bench.edge_time(10))
    assert wake.pd_high(points, bench.edge_time(10), bench.edge_time(11))
    assert not wake.pd_high(points, bench.edge_time(11), bench.edge_time(12))
    assert not wake.pd_high(points, bench.edge_time(7), bench.edge_time(8))


def test_pd_high_inside_a_stretch():
    points = [(0.0, 0.0), (5 * NANO, 0.0), (5.01 * NANO, VDD), (5.5 * NANO, VDD), (5.51 * NANO, 0.0)]
    assert wake.pd_high(points, 4 * NANO, 6 * NANO)
    assert not wake.pd_high(points, 6 * NANO, 8 * NANO)
    assert not wake.pd_high(points, 0.0, 4.9 * NANO)


# ----------------------------------------------------------------------------
# Release reading
# ----------------------------------------------------------------------------

def samples_after(release, count):
    return release + (np.arange(count) + 1) * bench.PERIOD


def test_release_wake_counts_from_release():
    release = 100 * NANO
    samples = samples_after(release, 200)
    expected = np.array([index % 2 for index in range(200)])
    decisions = expected.copy()
    decisions[:10] = 1 - decisions[:10]
    value = wake.release_wake(samples, decisions, expected, release, "test")
    assert value == pytest.approx(11 * bench.PERIOD)


def test_release_wake_short_record_fails_within_the_limit():
    release = 100 * NANO
    samples = samples_after(release, 140)
    expected = np.zeros(140, dtype=int)
    decisions = expected.copy()
    decisions[20] = 1
    with pytest.raises(bench.BenchError):
        wake.release_wake(samples, decisions, expected, release, "test")


def test_release_wake_lower_bound_past_the_limit(capsys):
    release = 100 * NANO
    samples = samples_after(release, 177)
    expected = np.zeros(177, dtype=int)
    decisions = expected.copy()
    decisions[70] = 1
    value = wake.release_wake(samples, decisions, expected, release, "test")
    assert value == pytest.approx(72 * bench.PERIOD)
    assert "lower bound" in capsys.readouterr().err


def test_release_wake_never_woke():
    release = 100 * NANO
    samples = samples_after(release, 177)
    expected = np.zeros(177, dtype=int)
    decisions = np.ones(177, dtype=int)
    with pytest.raises(MeasureError):
        wake.release_wake(samples, decisions, expected, release, "test")
