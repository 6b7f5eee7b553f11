# ----------------------------------------------------------------------------
# wake.py    Wake-up time through power-down entry and release
# ----------------------------------------------------------------------------

import sys

import numpy as np

sys.path.insert(0, ".")
from uvea import bench, measure, sweeps

CODE       = 31
CENTRE     = 35e-3
SPAN       = 28e-3
OVERDRIVE  = 5e-3
ACTIVE     = 20
ASLEEP     = 21
BITS       = 127
LIMIT      = 50
SETTLE     = 5e-9
ASLEEP_MIN = 40e-9


def pin_edge(waves, vdd, edge):
    times = measure.crossings(waves["time"], waves["v(pd)"], vdd / 2, edge)
    if times.size != 1:
        raise bench.BenchError(f"pd crosses half supply {times.size} times on its {edge} edge")
    return float(times[0])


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


def main():
    corner = bench.Corner.from_env()

    # threshold at code 31
    search = sweeps.Search([CODE], offset=CENTRE - sweeps.DESIGN_STEP * (CODE - sweeps.MIDDLE),
                           offset_error=SPAN)
    runs = sweeps.Slice(corner, "search")
    sweeps.run_search(search, runs)
    thresholds, searched = search.thresholds(), runs.cycles
    threshold = thresholds[CODE]

    # PRBS7 through entry, power-down and release
    # LIMIT cycles after release leave BITS samples behind any wake within the limit.
    awake = LIMIT + BITS
    pattern = measure.prbs7(ACTIVE + ASLEEP + awake)
    asleep = [bench.WARMUP + ACTIVE <= index < bench.WARMUP + ACTIVE + ASLEEP
              for index in range(bench.WARMUP + len(pattern))]
    bits = [0] * bench.WARMUP + pattern
    plan = [bench.Cycle(vd=threshold + (OVERDRIVE if bit else -OVERDRIVE), code=CODE, pd=int(low))
            for bit, low in zip(bits, asleep)]

    # A cycle in power-down must read 0, so that a decision held over from
    # before entry and shown again at release counts as an error.
    expected = [0 if low else bit for bit, low in zip(bits, asleep)]
    record = bench.run_cycles(corner, "wake", plan)
    waves = record.waves

    entry = pin_edge(waves, corner.vdd, "rise")
    release = pin_edge(waves, corner.vdd, "fall")
    if release - entry < ASLEEP_MIN:
        raise bench.BenchError(f"pd high for only {(release - entry) * 1e9:.1f} ns")
    pd_out = highest(waves, ["v(q)", "v(qb)"], entry + SETTLE, release)

    # wake-up on the flip-flop samples
    samples = np.array([bench.edge_time(index + 1) + bench.FF_SAMPLE
                        for index in range(len(plan))])
    wake = measure.wake_time(samples, record.decisions, expected, release)
    first = int(np.argmin(np.abs(samples - (release + wake))))
    behind = len(samples) - first
    if behind < BITS:
        # Past the limit the record cannot hold a whole pattern behind the last
        # error. The figure is then a lower bound, and it fails the row anyway.
        if wake <= LIMIT * bench.PERIOD:
            raise bench.BenchError(f"only {behind} correct samples follow the last error")
        print(f"wake_ns is a lower bound: {behind} correct samples follow the last error, "
              f"{BITS} are needed", file=sys.stderr)

    # active stretch before entry, the last cycle being read in power-down
    start = bench.WARMUP
    stop = bench.WARMUP + ACTIVE - 1
    active_errors = measure.count_errors(record.decisions[start:stop], expected[start:stop])

    bench.report({
        "wake_ns": wake * 1e9,
        "pd_out_v": pd_out,
        "threshold_mv": threshold * 1e3,
        "active_errors": active_errors,
        "cycles": searched + len(plan),
    })


if __name__ == "__main__":
    main()
