# ----------------------------------------------------------------------------
# core.py    Core resolve time at its best trim code
# ----------------------------------------------------------------------------

# The evaluation starts on the falling edge of ckg. The clock gate is a NAND,
# so ckg falls when clk rises, and the window, the precharge release and cks
# all follow that edge. The rising ckg starts the reset, so the delay is taken
# from the falling one.

import os
import resource
import sys

sys.path.insert(0, ".")
from uvea import bench, core, measure, sweeps

OVERDRIVE   = 5e-3
OFFSET_SPAN = 20e-3
STEP_SPAN   = 0.5e-3
PATTERN     = [1, 0, 1, 0, 0, 1, 1, 0]
FINE_STEP   = 5e-12
D_PIN       = 1.7e-15        # sky130_fd_sc_hd__dfxtp_1 D pin, kit Liberty at tt
CIRCUIT     = "circuit"
VECTORS     = ["v(ckg)", "v(outp)", "v(outn)"]
CLOCK_NETS  = ["win", "winb", "cks"]


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def _ports(path, cell):
    return core.subcircuit(path, cell)[0]


def core_deck(corner, cycles, title, step=None, saved=VECTORS):
    """Core driven through the schematic clock gate and bias, loaded by the
    schematic SR latch, one Cycle a clock period."""
    vdd = corner.vdd
    stop = bench.edge_time(len(cycles)) - bench.EDGE
    root = os.path.abspath(CIRCUIT)
    files = {cell: os.path.join(root, f"{cell}.sp")
             for cell in ("slicer_clock", "slicer_bias", "slicer_srlatch")}

    nodes = {name: name for name in ["clk", "pd", "ckg", "inp", "inn", "ntail", "ndac",
                                     "outp", "outn", "q", "qb", "vdd", "trimh"]}
    nodes.update({f"trim{bit}": f"trim{bit}" for bit in range(bench.TRIM_BITS)})
    nodes["vss"] = "0"

    lines = [
        f"* {title}",
        f".include {corner.header}",
        f".include {corner.netlist}",
        *[f".include {path}" for path in files.values()],
        ".option num_threads=1",
        "",
        f"vdd    vdd   0 {vdd}",
        "",
        *bench.sources(corner, cycles),
    ]

    saved = " ".join(saved)
    tran = f"tran {bench.STEP:.3e} {stop:.6e}"
    if step is not None:
        tran += f" 0 {step:.3e}"
    lines += [
        "",
        "* core, clock gate and bias",
        core.instance("xclock", "slicer_clock", _ports(files["slicer_clock"], "slicer_clock"),
                      nodes),
        core.instance("xbias", "slicer_bias", _ports(files["slicer_bias"], "slicer_bias"), nodes),
        core.instance("xcore", "slicer_core", _ports(corner.netlist, "slicer_core"), nodes),
        "",
        "* SR latch load, each output on a flip-flop D pin",
        core.instance("xsr", "slicer_srlatch", _ports(files["slicer_srlatch"], "slicer_srlatch"),
                      nodes),
        f"cdq    q     0 {D_PIN:.3e}",
        f"cdqb   qb    0 {D_PIN:.3e}",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {saved}",
        tran,
        f"wrdata waves.dat {saved}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def clock_vectors(corner):
    """Vectors of the window and latch clocks inside the core, named as the
    configuration's netlist holds them."""
    return [f"v(xcore.{core.net_name(corner.netlist, 'slicer_core', net)})"
            for net in CLOCK_NETS]


def simulate(corner, name, cycles, step=None, unresolved=False, saved=VECTORS):
    """Waveforms and the StrongArm's evaluations, one a cycle.

    A decision is the side to which the outputs first part by half the
    supply. Near the threshold at the slow corners that can come after ckg
    rises, while the latch is still clocked, so no fixed read time is used.
    """
    waves = bench.run_deck(corner, name, core_deck(corner, cycles, name, step, saved))
    found = core.evaluations(waves["time"], waves["v(ckg)"], waves["v(outp)"],
                             waves["v(outn)"], corner.vdd, unresolved=unresolved)
    if len(found) != len(cycles):
        raise measure.MeasureError(f"{len(found)} evaluations in {len(cycles)} cycles")
    for index, (start, _, _) in enumerate(found):
        if abs(start - bench.edge_time(index)) > bench.PERIOD / 4:
            raise measure.MeasureError(f"evaluation {index} starts at {start:g} s")
    return waves, found


class Core(sweeps.Slice):
    """Decides the trials of a round on the core, from the StrongArm outputs."""

    def decide(self, name, plan):
        # A trial within microvolts of the threshold may not resolve before
        # the reset at the slow corners. Its sign still brackets the search.
        _, found = simulate(self.corner, name, plan, unresolved=True)
        return [decision for _, _, decision in found]


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    corner = bench.Corner.from_env()
    clocks = clock_vectors(corner)

    # codes 15 and 16, then the best code and its neighbours
    search = sweeps.Search([15, 16], offset_error=OFFSET_SPAN, step_error=STEP_SPAN)
    runs = Core(corner, "search")
    sweeps.run_search(search, runs, advance=sweeps.BestCode())
    thresholds = search.thresholds()
    codes = sorted(thresholds)
    index, threshold = measure.best_code([thresholds[code] for code in codes])
    code = codes[index]

    # both signs at 5 mV beyond the best code's threshold
    bits = [0] * bench.WARMUP + PATTERN
    plan = [bench.Cycle(vd=threshold + (OVERDRIVE if bit else -OVERDRIVE), code=code)
            for bit in bits]
    waves, found = simulate(corner, "resolve", plan, step=FINE_STEP, saved=VECTORS + clocks)
    errors = measure.count_errors([decision for _, _, decision in found[bench.WARMUP:]], PATTERN)
    if errors:
        raise measure.MeasureError(f"{errors} wrong decisions at 5 mV beyond the threshold")

    start = bench.edge_time(bench.WARMUP) - bench.INPUT_LEAD
    window = waves["time"] >= start
    worst, count = core.resolve_time(waves["time"][window], waves["v(ckg)"][window],
                                     waves["v(outp)"][window], waves["v(outn)"][window],
                                     corner.vdd)
    if count != len(PATTERN):
        raise measure.MeasureError(f"{count} evaluations timed, {len(PATTERN)} driven")

    # window and latch clocks over the same evaluations
    timing, count = core.worst_clock_timing(
        waves["time"][window], waves["v(ckg)"][window],
        *[waves[vector][window] for vector in clocks],
        waves["v(outp)"][window], waves["v(outn)"][window], corner.vdd)
    if count != len(PATTERN):
        raise measure.MeasureError(f"{count} windows timed, {len(PATTERN)} driven")

    bench.report({
        "resolve_ns":       worst * 1e9,
        "window_start_ns":  timing["window_start"] * 1e9,
        "window_ns":        timing["window"] * 1e9,
        "dac_window_ns":    timing["dac_window"] * 1e9,
        "dac_window_ratio": timing["dac_window_ratio"],
        "latch_ns":         timing["latch"] * 1e9,
        "best_code":        code,
        "threshold_mv":     threshold * 1e3,
        "offset_mv":        (thresholds[15] + thresholds[16]) / 2 * 1e3,
        "cycles":           runs.cycles + len(plan),
        "cpu_s":            resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime,
    })


if __name__ == "__main__":
    main()
