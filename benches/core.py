# ----------------------------------------------------------------------------
# core.py    Core resolve time, window and headroom at its trim codes
# ----------------------------------------------------------------------------

# ckg is the low phase of clk, so it falls on the rising clk, which ends the
# window and starts the decision. The window opens when the precharge lets
# go (ckp rising), two stages after ckg rises. The clock gate leaves reset on
# the first rising clk, so cycle 0 holds no window and no evaluation.

import os
import resource
import sys

import numpy as np

sys.path.insert(0, ".")
from uvea import bench, core, measure, sweeps

OVERDRIVE   = 5e-3
OFFSET_SPAN = 20e-3
STEP_SPAN   = 0.5e-3
DUTY_SPAN   = 3e-3
PATTERN     = [1, 0, 1, 0, 0, 1, 1, 0]
START       = [1, 0, 1, 0, 1, 0]
FINE_STEP   = 5e-12
D_PIN       = 1.7e-15        # sky130_fd_sc_hd__dfxtp_1 D pin, kit Liberty at tt
CIRCUIT     = "circuit"
VECTORS     = ["v(ckg)", "v(outp)", "v(outn)"]
CLOCK_NETS  = ["ckp", "cks"]
NODE_NETS   = ["intp", "intn", "cks", "xdac.sp", "xdac.sn", "xdac.dp", "xdac.dn", "xlatch.tail"]
MODEL       = "msky130_fd_pr__nfet_01v8"

# The keepers are DAC units whose drains sit on the summing nodes, so their
# saturation voltage is the units' own at V(sp) and V(sn). ngspice saves
# vdsat and vth in the transient, so no operating point is needed.
SATURATED   = {"unit_p": "xdac.xkp0", "unit_n": "xdac.xkn0",
               "cascode_p": "xdac.xcnp", "cascode_n": "xdac.xcnn"}
THRESHOLDS  = {"latch_p": "xlatch.xinp", "latch_n": "xlatch.xinn"}
CODES       = [0, 16, 31]
DUTIES      = [0.45, 0.55]
LATE        = 1e-9
BAND        = 10e-3
PD_CYCLES   = [80, 200, 500]
SETTLED     = 10


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def _ports(path, cell):
    return core.subcircuit(path, cell)[0]


def _schematic():
    root = os.path.abspath(CIRCUIT)
    cells = ["slicer_core"] + sorted({cell for _, _, cell in
                                      core.subcircuit(os.path.join(root, "slicer_core.sp"),
                                                      "slicer_core")[1]})
    return {cell: os.path.join(root, f"{cell}.sp") for cell in cells}


def clock_line(corner, duty):
    """Clock source at a duty cycle of its own, high for duty of the period."""
    duty = measure._scalar("duty", duty, positive=True)
    if not 0.25 <= duty <= 0.75:
        raise measure.MeasureError(f"duty {duty:g} lies outside 0.25 to 0.75")
    high = duty * bench.PERIOD - bench.EDGE
    return (f"vclk   clks  0 pulse(0 {corner.vdd} {bench.PREROLL - bench.EDGE / 2:.6e} "
            f"{bench.EDGE:.3e} {bench.EDGE:.3e} {high:.6e} {bench.PERIOD:.6e})")


def trim_lines(corner, cycles, late):
    """Trim sources, each code change 1.5 ns ahead of its rising edge, or
    LATE after the rising edge before it for the cycles in late."""
    lines = []
    bits = [(f"trim{bit}", [(c.code >> bit) & 1 for c in cycles]) for bit in range(bench.TRIM_BITS)]
    bits.append(("trimh", [c.half for c in cycles]))
    for name, levels in bits:
        levels = [corner.vdd * level for level in levels]
        points, previous = [(0.0, levels[0])], levels[0]
        for index, level in enumerate(levels):
            if level == previous:
                continue
            if index in late:
                start = bench.edge_time(index - 1) + LATE - bench.EDGE / 2
            else:
                start = bench.edge_time(index) - bench.TRIM_LEAD
            points += [(start, previous), (start + bench.EDGE, level)]
            previous = level
        source = name.replace("trim", "trims")
        lines.append(f"v{name} {source} 0 {bench.pwl(points)}")
        lines.append(f"r{name} {source} {name} {bench.DRIVER_OHMS}")
    return lines


def core_deck(corner, cycles, title, step=None, saved=VECTORS, duty=None, late=(),
              initial=None):
    """Core driven through the schematic clock gate and bias, loaded by the
    schematic SR latch, one Cycle a clock period. duty sets a clock of the
    deck's own, late the cycles whose code arrives LATE after the rising
    edge, and initial the nodes held by an .ic."""
    vdd = corner.vdd
    stop = bench.edge_time(len(cycles)) - bench.EDGE
    root = os.path.abspath(CIRCUIT)
    others = ("slicer_clock", "slicer_bias", "slicer_srlatch")
    files = {cell: os.path.join(root, f"{cell}.sp") for cell in others}

    # Blocks the netlist already holds are not included again, because
    # ngspice keeps the first definition.
    listed = core.defined(corner.netlist)
    included = [path for cell, path in files.items() if cell not in listed]

    nodes = {name: name for name in ["clk", "pd", "ckg", "inp", "inn", "ntail", "ndac", "vcas",
                                     "outp", "outn", "q", "qb", "vdd", "trimh"]}
    nodes.update({f"trim{bit}": f"trim{bit}" for bit in range(bench.TRIM_BITS)})
    nodes["vss"] = "0"

    sources = [line for line in bench.sources(corner, cycles)
               if not line.startswith(("vtrim", "rtrim"))]
    if duty is not None:
        clocks = [index for index, line in enumerate(sources) if line.startswith("vclk ")]
        if len(clocks) != 1:
            raise bench.BenchError(f"slice sources hold {len(clocks)} clock lines")
        sources[clocks[0]] = clock_line(corner, duty)
    sources += trim_lines(corner, cycles, set(late))

    lines = [
        f"* {title}",
        f".include {corner.header}",
        f".include {corner.netlist}",
        *[f".include {path}" for path in included],
        ".option num_threads=1",
        "",
        f"vdd    vdd   0 {vdd}",
        "",
        *sources,
    ]

    saved = " ".join(saved)
    tran = f"tran {bench.STEP:.3e} {stop:.6e}"
    if step is not None:
        tran += f" 0 {step:.3e}"
    lines += [
        "",
        "* core, clock gate and bias",
        core.instance("xclock", "slicer_clock", _ports(_source(corner, files, "slicer_clock"),
                                                       "slicer_clock"), nodes),
        core.instance("xbias", "slicer_bias", _ports(_source(corner, files, "slicer_bias"),
                                                     "slicer_bias"), nodes),
        core.instance("xcore", "slicer_core", _ports(corner.netlist, "slicer_core"), nodes),
        "",
        "* SR latch load, each output on a flip-flop D pin",
        core.instance("xsr", "slicer_srlatch", _ports(_source(corner, files, "slicer_srlatch"),
                                                      "slicer_srlatch"), nodes),
        f"cdq    q     0 {D_PIN:.3e}",
        f"cdqb   qb    0 {D_PIN:.3e}",
        "",
        *bench.enable_reset("xclock", vdd),
    ]
    if initial:
        lines.append(".ic " + " ".join(f"v({node})={value:.4f}" for node, value in initial.items()))
    lines += [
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


def _source(corner, files, cell):
    return corner.netlist if cell in core.defined(corner.netlist) else files[cell]


def core_vectors(corner, nets):
    """Vectors of nets inside the core, named as the configuration's netlist
    holds them."""
    return [f"v(xcore.{core.net_name(corner.netlist, 'slicer_core', net)})" for net in nets]


def device_vectors(corner, devices, parameter):
    """Operating-point vectors of transistors inside the core, by the names
    that the schematic gives them."""
    schematic = _schematic()
    return {key: f"@m.xcore.{core.device_path(corner.netlist, 'slicer_core', device, schematic)}"
                 f".{MODEL}[{parameter}]"
            for key, device in devices.items()}


def simulate(corner, name, cycles, step=None, unresolved=False, saved=VECTORS, **options):
    """Waveforms and the StrongArm's evaluation of each cycle, None for a
    cycle that holds no window (cycle 0 and a cycle in power-down).

    A decision is the side to which the outputs first part by half the
    supply. Near the threshold at the slow corners that can come after ckg
    rises, while the latch is still clocked, so no fixed read time is used.
    """
    text = core_deck(corner, cycles, name, step, saved, **options)
    waves = bench.run_deck(corner, name, text)

    # Evaluations are counted from the first rising clock edge. At ff_cold
    # the operating point left the clock gate's enable latch halfway, with
    # ckg at 1.39 V in spite of its nodeset, until it fell 0.9 ns into the
    # preroll, and that edge, in no cycle of the plan, read as a 34th
    # evaluation in 33 windows on the drawn core of the second attempt at the
    # tail on its gain floor.
    kept = waves["time"] >= bench.edge_time(0)
    found = core.evaluations(waves["time"][kept], waves["v(ckg)"][kept], waves["v(outp)"][kept],
                             waves["v(outn)"][kept], corner.vdd, unresolved=unresolved)
    windows = [index for index in range(1, len(cycles)) if not cycles[index].pd]
    if len(found) != len(windows):
        raise measure.MeasureError(f"{len(found)} evaluations in {len(windows)} windows")
    aligned = [None] * len(cycles)
    for index, evaluation in zip(windows, found):
        if abs(evaluation[0] - bench.edge_time(index)) > bench.PERIOD / 4:
            raise measure.MeasureError(f"evaluation {index} starts at {evaluation[0]:g} s")
        aligned[index] = evaluation
    return waves, aligned


class Core(sweeps.Slice):
    """Decides the trials of a round on the core, from the StrongArm outputs."""

    duty = None

    def decide(self, name, plan):
        # A trial within microvolts of the threshold may not resolve before
        # the reset at the slow corners. Its sign still brackets the search.
        _, found = simulate(self.corner, name, plan, unresolved=True, duty=self.duty)
        return [None if evaluation is None else evaluation[2] for evaluation in found]


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def levels_plan(thresholds):
    """Cycles of the level run, the cycle read for each figure, and the
    cycles whose code arrives late. Code changes run at a fixed input between
    the thresholds of 15 and 16, the gain at code 16 on either side of its
    threshold, and the headroom at each code near its own threshold."""
    offset = (thresholds[15] + thresholds[16]) / 2
    step = thresholds[16] - thresholds[15]

    def near(code):
        return thresholds[16] + (code - 16) * step

    cycles, read = [], {}

    def hold(code, vd, *names):
        for name in names:
            if name:
                read[name] = len(cycles)
            cycles.append(bench.Cycle(vd=vd, code=code))

    hold(15, offset, "", "", "", "settled_15")
    hold(16, offset, "first_16", "second_16", "", "settled_16")
    hold(15, offset, "first_15", "second_15")
    hold(16, thresholds[16] + OVERDRIVE, "", "gain_high")
    hold(16, thresholds[16] - OVERDRIVE, "", "gain_low")
    hold(16, offset, "")
    late = {len(cycles)}
    hold(31, offset, "", "second_31", "", "settled_31")
    hold(31, near(31), "", "code_31")
    hold(0, near(0), "", "", "code_0")
    read["code_16"] = read["settled_16"]
    return cycles, read, late


def level_figures(corner, waves, cycles, read, devices):
    time = waves["time"]
    expected = {name: bench.edge_time(index) for name, index in read.items()}

    def nodes(names):
        return core.node_levels(time, waves["v(ckg)"], waves[devices["intp"]],
                                waves[devices["intn"]], corner.vdd,
                                [expected[name] for name in names])

    difference, common = nodes(list(read))
    at = dict(zip(read, difference))
    gain = core.integration_gain((cycles[read["gain_low"]].vd, at["gain_low"]),
                                 (cycles[read["gain_high"]].vd, at["gain_high"]))

    figures = {"gain": gain, "drop_v": corner.vdd - common[list(read).index("code_16")]}
    for name, settled in (("first_16", "settled_16"), ("second_16", "settled_16"),
                          ("first_15", "settled_15"), ("second_15", "settled_15"),
                          ("second_31", "settled_31")):
        figures[f"{name}_error_mv"] = core.referred_error(at[name], at[settled], gain) * 1e3

    # DAC headroom and the StrongArm's input floor at the end of each window
    times = [expected[f"code_{code}"] for code in CODES]
    margins = {
        "unit_p":    (devices["xdac.sp"], None),
        "unit_n":    (devices["xdac.sn"], None),
        "cascode_p": (devices["xdac.dp"], devices["xdac.sp"]),
        "cascode_n": (devices["xdac.dn"], devices["xdac.sn"]),
    }
    ground = np.zeros(time.size)
    for key, (drain, source) in margins.items():
        values = core.saturation_margin(time, waves["v(ckg)"], waves[drain],
                                        ground if source is None else waves[source],
                                        waves[devices[key]], corner.vdd, times)
        for code, value in zip(CODES, values):
            figures[f"{key}_margin_mv_{code}"] = value * 1e3

    floors, above = core.latch_floor(time, waves[devices["cks"]], waves[devices["intp"]],
                                     waves[devices["intn"]], waves[devices["xlatch.tail"]],
                                     waves[devices["latch_p"]], waves[devices["latch_n"]],
                                     corner.vdd, times)
    for code, floor, margin in zip(CODES, floors, above):
        figures[f"latch_floor_v_{code}"] = floor
        figures[f"latch_margin_mv_{code}"] = margin * 1e3
    return figures


def release_figures(corner, code, threshold):
    """vcas excursion and settling after a pd pulse of one cycle, with more
    cycles after it until vcas settles within the record."""
    simulated = 0
    for count in PD_CYCLES:
        cycles = ([bench.Cycle(vd=threshold, code=code)] * 3 + [bench.Cycle(vd=threshold,
                  code=code, pd=1)] + [bench.Cycle(vd=threshold, code=code)] * count)
        waves, _ = simulate(corner, f"release_{count}", cycles, unresolved=True,
                            saved=VECTORS + ["v(vcas)", "v(pd)"])
        simulated += len(cycles)
        # vcas ripples at the clock through the cascodes' gates, so its level
        # is the mean over each period. The running level is the last whole
        # period of the record, which must hold for the last SETTLED periods:
        # three cycles from the operating point do not reach it, and at
        # ff_cold on the drawn core vcas sat 34 mV above it there, so a
        # running level read before pd rose was never reached again.
        time, vcas = core.period_mean(waves["time"], waves["v(vcas)"], bench.PERIOD)
        running = float(vcas[-1])
        tail = time >= time[-1] - SETTLED * bench.PERIOD
        if np.ptp(vcas[tail]) > BAND / 4:
            if count == PD_CYCLES[-1]:
                raise measure.MeasureError(f"vcas still moves {np.ptp(vcas[tail]) * 1e3:.2f} mV "
                                           f"over the last {SETTLED} cycles of the release run")
            continue
        falls = measure.crossings(waves["time"], waves["v(pd)"], corner.vdd / 2, "fall")
        if falls.size != 1:
            raise measure.MeasureError(f"pd falls {falls.size} times in the release run")
        try:
            excursion, settle = core.excursion(time, vcas, float(falls[0]), running, BAND)
        except measure.MeasureError:
            if count == PD_CYCLES[-1]:
                raise
            continue
        # The level before pd, three cycles from the operating point, is
        # printed beside it: at ss_cold on the drawn core the bias did not
        # restart after the pulse and vcas settled at 0.56 V against 1.29 V
        # before it, so the settling time there is not a return.
        before = float(np.interp(bench.edge_time(2), time, vcas))
        return {"vcas_excursion_mv": excursion * 1e3, "vcas_settle_ns": settle * 1e9,
                "vcas_running_v": running, "vcas_before_v": before}, simulated


def duty_threshold(corner, code, threshold, duty):
    search = sweeps.Search([code], offset=threshold - sweeps.DESIGN_STEP * (code - sweeps.MIDDLE),
                           offset_error=DUTY_SPAN, step_error=0)
    runs = Core(corner, f"duty{round(duty * 100)}")
    runs.duty = duty
    sweeps.run_search(search, runs)
    return search.thresholds()[code], runs.cycles


def startup_figure(corner, code, threshold):
    """Cycle of the first correct decision with both integration nodes at
    vss when the run starts. Cycle 1 holds the first window. The precharge
    is on while the clock gate rests in reset, so the preroll restores the
    nodes before that window."""
    plan = [bench.Cycle(vd=threshold + (OVERDRIVE if bit else -OVERDRIVE), code=code)
            for bit in START]
    initial = {f"xcore.{core.net_name(corner.netlist, 'slicer_core', net)}": 0.0
               for net in ("intp", "intn")}
    nodes = [f"v({node})" for node in initial]
    waves, found = simulate(corner, "start", plan, unresolved=True, initial=initial,
                            saved=VECTORS + nodes)
    for node in nodes:
        if abs(waves[node][0]) > 0.05:
            raise measure.MeasureError(f"{node} starts at {waves[node][0]:g} V, not at vss")
    decisions = [decision for _, _, decision in found[1:]]
    return 1 + core.first_correct(decisions, START[1:]), len(plan)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    corner = bench.Corner.from_env()
    clocks = ["v(clk)"] + core_vectors(corner, CLOCK_NETS)

    # codes 15 and 16, then the best code and its neighbours
    search = sweeps.Search([15, 16], offset_error=OFFSET_SPAN, step_error=STEP_SPAN)
    runs = Core(corner, "search")
    sweeps.run_search(search, runs, advance=sweeps.BestCode())
    thresholds = search.thresholds()
    codes = sorted(thresholds)
    index, threshold = measure.best_code([thresholds[code] for code in codes])
    code = codes[index]
    cycles = runs.cycles

    # both signs at 5 mV beyond the best code's threshold
    bits = [0] * bench.WARMUP + PATTERN
    plan = [bench.Cycle(vd=threshold + (OVERDRIVE if bit else -OVERDRIVE), code=code)
            for bit in bits]
    waves, found = simulate(corner, "resolve", plan, step=FINE_STEP, saved=VECTORS + clocks)
    cycles += len(plan)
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
    clk, ckp, cks = (waves[vector][window] for vector in clocks)
    timing, count = core.worst_clock_timing(waves["time"][window], clk, waves["v(ckg)"][window],
                                            ckp, cks, waves["v(outp)"][window],
                                            waves["v(outn)"][window], corner.vdd)
    if count != len(PATTERN):
        raise measure.MeasureError(f"{count} windows timed, {len(PATTERN)} driven")

    figures = {
        "resolve_ns":       worst * 1e9,
        "window_start_ns":  timing["window_start"] * 1e9,
        "window_ns":        timing["window"] * 1e9,
        "dac_window_ns":    timing["dac_window"] * 1e9,
        "dac_window_ratio": timing["dac_window_ratio"],
        "latch_ns":         timing["latch"] * 1e9,
        "best_code":        code,
        "threshold_mv":     threshold * 1e3,
        "offset_mv":        (thresholds[15] + thresholds[16]) / 2 * 1e3,
    }

    # gain, code changes, DAC headroom and the latch input floor
    nets = dict(zip(NODE_NETS, core_vectors(corner, NODE_NETS)))
    devices = {**nets, **device_vectors(corner, SATURATED, "vdsat"),
               **device_vectors(corner, THRESHOLDS, "vth")}
    level_cycles, read, late = levels_plan(thresholds)
    saved = VECTORS + list(nets.values()) + [devices[key] for key in {**SATURATED, **THRESHOLDS}]
    waves, _ = simulate(corner, "levels", level_cycles, unresolved=True, saved=saved, late=late)
    cycles += len(level_cycles)
    figures.update(level_figures(corner, waves, level_cycles, read, devices))

    # vcas after a pd release
    release, count = release_figures(corner, code, threshold)
    figures.update(release)
    cycles += count

    # threshold at the best code off the nominal duty
    for duty in DUTIES:
        value, count = duty_threshold(corner, code, threshold, duty)
        figures[f"threshold_mv_duty{round(duty * 100)}"] = value * 1e3
        cycles += count

    # first correct decision from integration nodes at vss
    figures["first_correct_cycle"], count = startup_figure(corner, code, threshold)
    cycles += count

    figures["cycles"] = cycles
    figures["cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    bench.report(figures)


if __name__ == "__main__":
    main()
