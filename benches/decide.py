# ----------------------------------------------------------------------------
# decide.py    Trimmed threshold, then PRBS7 at 5 mV beyond it
# ----------------------------------------------------------------------------

import resource
import sys

sys.path.insert(0, ".")
from uvea import bench, measure, sweeps

OVERDRIVE  = 5e-3
BITS       = 127
SPAN       = 3e-3
WARMUP     = 2
BAND_SPAN  = 4e-3
BAND_STEP  = 0.5e-3


def main():
    corner = bench.Corner.from_env()

    # code predicted nearest zero, then its threshold from the prediction
    search = sweeps.Timed()
    runs = sweeps.Probe(corner, "search", warmup=WARMUP)
    nearest = sweeps.Nearest(error=SPAN)
    sweeps.run_timed(search, runs, advance=nearest)
    code = nearest.code
    threshold, searched = search.thresholds()[code], runs.cycles

    # PRBS7 either side of the threshold, then a staircase up and down about it
    pattern = measure.prbs7(BITS)
    plan = [bench.Cycle(vd=threshold + (OVERDRIVE if bit else -OVERDRIVE), code=code)
            for bit in [0] * bench.WARMUP + list(pattern)]
    steps = round(BAND_SPAN / BAND_STEP)
    rising = [BAND_STEP * step for step in range(-steps, steps + 1)]
    levels = rising + rising[-2::-1]
    plan += [bench.Cycle(vd=threshold + level, code=code) for level in levels]
    record = bench.run_cycles(corner, "prbs", plan)
    decisions = record.decisions[bench.WARMUP:bench.WARMUP + BITS]
    errors = measure.count_errors(decisions, pattern)

    # A band wider than the staircase reads as the staircase's span and one step,
    # more than any band that it can resolve.
    try:
        band = measure.band(levels, record.decisions[-len(levels):])
    except measure.MeasureError as error:
        if error.side is None:
            raise
        band = 2 * BAND_SPAN + BAND_STEP

    waves = record.waves
    start = bench.edge_time(bench.WARMUP) - bench.INPUT_LEAD
    stop = bench.edge_time(bench.WARMUP + BITS) - bench.INPUT_LEAD
    window = (waves["time"] >= start) & (waves["time"] <= stop)
    worst, changes = measure.decision_time(waves["time"][window], waves["v(clk)"][window],
                                           waves["v(q)"][window], waves["v(qb)"][window],
                                           corner.vdd)
    current = measure.average(waves["time"], -waves["i(vdd)"], start, stop)

    bench.report({
        "errors": errors,
        "decision_time_ns": worst * 1e9,
        "power_mw": current * corner.vdd * 1e3,
        "threshold_mv": threshold * 1e3,
        "band_mv": band * 1e3,
        "code": code,
        "changes": changes,
        "cycles": searched + len(plan),
        "cpu_s": resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime,
    })


if __name__ == "__main__":
    main()
