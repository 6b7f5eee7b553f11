# ----------------------------------------------------------------------------
# wake.py    Wake-up time after a settled power-down and a short pulse
# ----------------------------------------------------------------------------

import sys

import numpy as np

sys.path.insert(0, ".")
from uvea import bench, measure, sweeps

CODE       = 31
SPAN       = 8e-3
WARMUP     = 2
OVERDRIVE  = 5e-3
BITS       = 127
LIMIT      = 50
SETTLED    = 2
ASLEEP     = 21
PULSE_END  = 0.85e-9
SETTLE     = 5e-9


def pd_plan(vdd, pulse, sleep):
    """pd's PWL points: high from the operating point until the release
    before cycle SETTLED, one period high ending PULSE_END after the rising
    edge of cycle pulse, and high again from PD_LEAD ahead of cycle sleep."""
    edge = bench.EDGE
    release = bench.edge_time(SETTLED) - bench.PD_LEAD
    rise = bench.edge_time(pulse - 1) + PULSE_END
    fall = bench.edge_time(pulse) + PULSE_END
    entry = bench.edge_time(sleep) - bench.PD_LEAD
    points = [(0.0, vdd), (release, vdd), (release + edge, 0.0),
              (rise, 0.0), (rise + edge, vdd), (fall, vdd), (fall + edge, 0.0),
              (entry, 0.0), (entry + edge, vdd)]
    return points, entry + edge / 2


def pd_high(points, start, stop):
    """True where pd's PWL lies above zero anywhere from start to stop."""
    times = np.array([time for time, _ in points])
    values = np.array([value for _, value in points])
    inside = np.concatenate(([start], times[(times > start) & (times < stop)], [stop]))
    return bool(np.any(np.interp(inside, times, values) > 0))


def pin_edges(waves, vdd, edge):
    return measure.crossings(waves["time"], waves["v(pd)"], vdd / 2, edge)


def highest(waves, names, start, stop):
    time = waves["time"]
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise bench.BenchError(f"no waveform point from {start:g} to {stop:g} s")
    levels = []
    for name in names:
        ends = np.interp([start, stop], time, waves[name])
        levels.append(max(waves[name][inside].max(), ends.max()))
    return float(max(levels))


def release_wake(samples, decisions, expected, release, label):
    """Wake time of one release over its own samples, with a whole PRBS7
    behind the last error."""
    wake = measure.wake_time(samples, decisions, expected, release)
    first = int(np.argmin(np.abs(samples - (release + wake))))
    behind = len(samples) - first
    if behind < BITS:
        # Past the limit the record cannot hold a whole pattern behind the last
        # error. The figure is then a lower bound, and it fails the row anyway.
        if wake <= LIMIT * bench.PERIOD:
            raise bench.BenchError(f"{label}: only {behind} correct samples follow the last error")
        print(f"{label} wake is a lower bound: {behind} correct samples follow the last error, "
              f"{BITS} are needed", file=sys.stderr)
    return wake


def main():
    corner = bench.Corner.from_env()

    # threshold at code 31, from the design line
    search = sweeps.Timed()
    search.want(CODE, sweeps.design_line(CODE), SPAN)
    runs = sweeps.Probe(corner, "search", warmup=WARMUP)
    sweeps.run_timed(search, runs)
    threshold = search.thresholds()[CODE]

    # settled release, one-period pulse, then the sleep for the outputs' level
    awake = LIMIT + BITS
    pulse = SETTLED + awake + 1
    sleep = pulse + awake + 1
    count = sleep + ASLEEP
    pattern = measure.prbs7(count)
    points, entry = pd_plan(corner.vdd, pulse, sleep)
    plan = [bench.Cycle(vd=threshold + (OVERDRIVE if bit else -OVERDRIVE), code=CODE,
                        pd=int(pd_high(points, bench.edge_time(index) - bench.PD_LEAD,
                                       bench.edge_time(index + 1) - bench.PD_LEAD)))
            for index, bit in enumerate(pattern)]

    # A cycle whose decision edge or load sample falls in power-down must read
    # 0, so a decision held over from before entry counts as an error.
    expected = [0 if pd_high(points, bench.edge_time(index), bench.edge_time(index + 1)) else bit
                for index, bit in enumerate(pattern)]
    record = bench.run_cycles(corner, "wake", plan, pd_points=points)
    waves = record.waves

    falls, rises = pin_edges(waves, corner.vdd, "fall"), pin_edges(waves, corner.vdd, "rise")
    if falls.size != 2 or rises.size != 2:
        raise bench.BenchError(f"pd crosses half supply {falls.size} times falling and "
                               f"{rises.size} times rising, against 2 and 2")
    if rises[1] < entry - bench.PERIOD:
        raise bench.BenchError("pd enters the last power-down early")
    pd_out = highest(waves, ["v(q)", "v(qb)"], rises[1] + SETTLE, waves["time"][-1])

    # wake-up on the flip-flop samples, each release over its own stretch
    samples = np.array([bench.edge_time(index + 1) + bench.FF_SAMPLE
                        for index in range(len(plan))])
    decisions = np.array(record.decisions)
    expected = np.array(expected)
    first = (samples >= falls[0]) & (samples < rises[0])
    second = (samples >= falls[1]) & (samples < rises[1])
    settled = release_wake(samples[first], decisions[first], expected[first], falls[0],
                           "settled release")
    short = release_wake(samples[second], decisions[second], expected[second], falls[1],
                         "pulse release")

    bench.report({
        "wake_ns": max(settled, short) * 1e9,
        "wake_settled_ns": settled * 1e9,
        "wake_pulse_ns": short * 1e9,
        "pd_out_v": pd_out,
        "threshold_mv": threshold * 1e3,
        "cycles": runs.cycles + len(plan),
    })


if __name__ == "__main__":
    main()
