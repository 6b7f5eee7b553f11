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
from dataclasses import dataclass

import numpy as np

sys.path.insert(0, ".")
from uvea import bench, core, measure, sweeps

OVERDRIVE   = 5e-3
SPREAD      = 4e-3
FIRST_READS = 4
DUTY_SPREAD = 1e-3
DUTY_SHARED = 0.4e-3
CODES_FAMILY = "codes"
MARGIN      = 0.3e-3
ROUNDS      = 8
WARMUP      = 2
PATTERN     = [1, 0, 1, 0, 0, 1, 1, 0]
START       = [1, 0, 1, 0, 1, 0]
FINE_STEP   = 5e-12
KICK        = 100e-12
D_PIN       = 1.7e-15        # sky130_fd_sc_hd__dfxtp_1 D pin, kit Liberty at tt
CIRCUIT     = "circuit"
VECTORS     = ["v(ckg)", "v(outp)", "v(outn)"]
CLOCK_NETS  = ["ckp", "cks"]
LATCH_NETS  = ["intp", "intn", "cks"]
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
NOMINAL     = 0.5
LATE        = 1e-9
BAND        = 10e-3
HOLD        = 3
AFTER       = 20


@dataclass
class Cycle(bench.Cycle):
    duty: float = NOMINAL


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


def clock_line(corner, cycles):
    """Clock source whose high phase before each cycle's window lasts that
    cycle's duty of the period, every rising edge on the bench's grid."""
    duties = [measure._scalar("duty", getattr(cycle, "duty", NOMINAL), positive=True)
              for cycle in cycles]
    if not duties:
        raise measure.MeasureError("no cycle to clock")
    for duty in duties:
        if not 0.25 <= duty <= 0.75:
            raise measure.MeasureError(f"duty {duty:g} lies outside 0.25 to 0.75")
    half = bench.EDGE / 2
    points = [(0.0, 0.0)]
    for index in range(len(cycles)):
        rise = bench.edge_time(index)
        fall = rise + duties[min(index + 1, len(cycles) - 1)] * bench.PERIOD
        points += [(rise - half, 0.0), (rise + half, corner.vdd),
                   (fall - half, corner.vdd), (fall + half, 0.0)]
    return f"vclk   clks  0 {bench.pwl(points)}"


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


def enable_state(vdd):
    """Clock gate's enable held in its reset state through the operating
    point. A nodeset of the same state let go at ff_cold: the operating point
    left the enable latch halfway with ckg at 1.39 V, the window stayed open
    for 0.9 ns of the preroll, and vcas took some 60 ns to come back from the
    kick, so the .ic holds it."""
    return [f".ic v(xclock.en)=0 v(xclock.enb)={vdd:.3f}"]


def core_deck(corner, cycles, title, step=None, saved=VECTORS, late=(), initial=None):
    """Core driven through the schematic clock gate and bias, loaded by the
    schematic SR latch, one Cycle a clock period. late gives the cycles whose
    code arrives LATE after the rising edge, and initial the nodes held by an
    .ic."""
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
    if any(getattr(cycle, "duty", NOMINAL) != NOMINAL for cycle in cycles):
        clocks = [index for index, line in enumerate(sources) if line.startswith("vclk ")]
        if len(clocks) != 1:
            raise bench.BenchError(f"slice sources hold {len(clocks)} clock lines")
        sources[clocks[0]] = clock_line(corner, cycles)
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
        "* clock gate enable from its reset state",
        *enable_state(vdd),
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


def align(time, ckg, outp, outn, vdd, cycles, unresolved=False):
    """The StrongArm's evaluation of each cycle as (start, delay, decision),
    None for a cycle that holds no window (cycle 0 and a cycle in
    power-down). Every evaluation of the record must start within a quarter
    period of its cycle's rising edge, so an extra one (a ckg edge in the
    preroll) or a missing one fails."""
    found = core.evaluations(time, ckg, outp, outn, vdd, unresolved=unresolved)
    windows = [index for index in range(1, len(cycles)) if not cycles[index].pd]
    if len(found) != len(windows):
        raise measure.MeasureError(f"{len(found)} evaluations in {len(windows)} windows")
    aligned = [None] * len(cycles)
    for index, evaluation in zip(windows, found):
        if abs(evaluation[0] - bench.edge_time(index)) > bench.PERIOD / 4:
            raise measure.MeasureError(f"evaluation {index} starts at {evaluation[0]:g} s")
        aligned[index] = evaluation
    return aligned


def simulate(corner, name, cycles, step=None, unresolved=False, saved=VECTORS, **options):
    """Waveforms and the StrongArm's evaluation of each cycle.

    A decision is the side to which the outputs first part by half the
    supply. Near the threshold at the slow corners that can come after ckg
    rises, while the latch is still clocked, so no fixed read time is used.
    """
    text = core_deck(corner, cycles, name, step, saved, **options)
    waves = bench.run_deck(corner, name, text)
    found = align(waves["time"], waves["v(ckg)"], waves["v(outp)"], waves["v(outn)"], corner.vdd,
                  cycles, unresolved=unresolved)
    return waves, found


# ----------------------------------------------------------------------------
# Threshold search
# ----------------------------------------------------------------------------

def condition(key):
    """(code, duty) of a search key, a code alone at the nominal duty."""
    return (key, NOMINAL) if isinstance(key, int) else key


def trial_plan(trials, warmup=WARMUP):
    """Cycles of one search run and the plan position of each trial's read.
    The trials run by condition and by rising input, after warm-up cycles
    at the first of them, and a cycle of its own is held ahead of every
    change of code or duty, because the summing nodes are still moving in
    the first window after a code change."""
    if not trials:
        raise measure.MeasureError("no trial to run")
    order = sorted(range(len(trials)), key=lambda index: (condition(trials[index][0])[::-1],
                                                          trials[index][1]))
    plan, read = [], [None] * len(trials)
    for index in order:
        code, duty = condition(trials[index][0])
        cycle = Cycle(vd=trials[index][1], code=code, duty=duty)
        if not plan:
            plan += [cycle] * warmup
        elif (plan[-1].code, plan[-1].duty) != (code, duty):
            plan.append(cycle)
        plan.append(cycle)
        read[index] = len(plan) - 1
    return plan, read


class Rounds:
    """Runs the trials of a search round on the core, one ngspice run a
    round, and returns each trial's latch input, decision and delay."""

    def __init__(self, corner, name):
        self.corner = corner
        self.name = name
        self.nets = core_vectors(corner, LATCH_NETS)
        self.cycles = 0
        self.runs = 0

    def __call__(self, trials):
        plan, read = trial_plan(trials)
        # A trial within microvolts of the threshold may not resolve before
        # the reset at the slow corners. Its sign still brackets the search.
        waves, found = simulate(self.corner, f"{self.name}_round{self.runs}", plan,
                                unresolved=True, saved=VECTORS + self.nets)
        self.cycles += len(plan)
        self.runs += 1
        intp, intn, cks = (waves[vector] for vector in self.nets)
        inputs = core.latch_inputs(waves["time"], cks, intp, intn, self.corner.vdd,
                                   [bench.edge_time(index) for index in read])
        return [(float(value), found[index][2], found[index][1])
                for value, index in zip(inputs, read)]


def _step(thresholds):
    codes = sorted(thresholds)
    if len(codes) < 2:
        return sweeps.DESIGN_STEP
    slope = (thresholds[codes[-1]] - thresholds[codes[0]]) / (codes[-1] - codes[0])
    return slope if slope > 0 else sweeps.DESIGN_STEP


def best_code(thresholds):
    """(code, neighbour) for searched thresholds of codes: the code of least
    threshold magnitude, and the code beside it towards zero where that one
    is not searched and its threshold, predicted with the step, could lie
    within MARGIN of as near zero; None otherwise."""
    code = min(thresholds, key=lambda code: (abs(thresholds[code]), code))
    threshold = thresholds[code]
    towards = code - 1 if threshold > 0 else code + 1
    if towards in thresholds or not 0 <= towards < measure.TRIM_CODES:
        return code, None
    if _step(thresholds) - abs(threshold) < abs(threshold) + MARGIN:
        return code, towards
    return code, None


def code_estimates(search):
    """Threshold of every searched code, the bracket's middle where it is
    resolved and the prediction otherwise."""
    return {key: (sum(search.bracket(key)) / 2 if search.resolved(key) else search.predict(key)[0])
            for key in search.keys if isinstance(key, int)}


def threshold_search(corner):
    """Thresholds of codes 15 and 16, of the best code and of the best code
    at each duty of DUTIES, and the best code, from side-by-side searches on
    the latch input. The cycles of every run are counted."""
    search = core.LatchSearch()
    for code in (15, 16):
        search.add(code, (code - sweeps.MIDDLE) * sweeps.DESIGN_STEP, SPREAD, FIRST_READS,
                   family=CODES_FAMILY)
    runs = Rounds(corner, "search")
    core.latch_round(search, runs)

    # the best code predicted from the two fits, its latch input from theirs
    predicted = {code: search.predict(code)[0] for code in (15, 16)}
    step = predicted[16] - predicted[15]
    if step <= 0:
        raise measure.MeasureError(f"threshold falls from code 15 to 16 by {-step * 1e3:.3f} mV")
    code = sweeps.predicted_code((predicted[15] + predicted[16]) / 2, step)

    def add_code(code):
        (zero_15, _), (zero_16, gain_16) = search.fit(15), search.fit(16)
        search.add(code, predicted[16] + (code - 16) * step, SPREAD, FIRST_READS,
                   zero=zero_16 + (code - 16) * (zero_16 - zero_15), gain=gain_16,
                   family=CODES_FAMILY)

    if code not in search.keys:
        add_code(code)

    # codes alone until the best one is settled on their predictions
    for _ in range(ROUNDS):
        if not search.done:
            core.latch_round(search, runs)
        code, neighbour = best_code(code_estimates(search))
        if neighbour is None:
            break
        add_code(neighbour)

    # duties at the best code, from the codes' latch offset
    for _ in range(ROUNDS):
        for duty in DUTIES:
            if (code, duty) not in search.keys:
                search.add((code, duty), search.predict(code)[0], DUTY_SPREAD, source=CODES_FAMILY,
                           shared=DUTY_SHARED)
        core.run_latch_search(search, runs, ROUNDS)
        code, neighbour = best_code(code_estimates(search))
        if neighbour is not None:
            add_code(neighbour)
        elif all((code, duty) in search.keys for duty in DUTIES):
            break
    else:
        raise measure.MeasureError(f"the best code was not settled in {ROUNDS} searches")
    return search.thresholds(), code, runs.cycles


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
            cycles.append(Cycle(vd=vd, code=code))

    hold(15, offset, "", "", "settled_15")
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


def release_plan(code, threshold):
    """Cycles of a pd pulse of one cycle at code, HOLD cycles after the code
    reaches it and AFTER cycles after release."""
    cycle = Cycle(vd=threshold, code=code)
    return [cycle] * HOLD + [Cycle(vd=threshold, code=code, pd=1)] + [cycle] * AFTER


def settled_plan(code, threshold):
    """Cycles of a release from a settled power-down: the operating point is
    taken with pd high, and pd falls in the high phase after the first edge."""
    cycle = Cycle(vd=threshold, code=code)
    return [Cycle(vd=threshold, code=code, pd=1)] + [cycle] * AFTER


def pd_edges(time, pd, vdd):
    """(rise, fall) of the one pd pulse of a record, rise None where pd is
    high from the start."""
    rises = measure.crossings(time, pd, vdd / 2, "rise")
    falls = measure.crossings(time, pd, vdd / 2, "fall")
    if falls.size != 1 or rises.size > 1:
        raise measure.MeasureError(f"pd rises {rises.size} and falls {falls.size} times")
    if rises.size == 0:
        if pd[0] < vdd / 2:
            raise measure.MeasureError("pd falls without rising or starting high")
        return None, float(falls[0])
    if rises[0] >= falls[0]:
        raise measure.MeasureError("pd falls before it rises")
    return float(rises[0]), float(falls[0])


def release_figures(time, vcas, pd, vdd, running=None, suffix=""):
    """vcas against its running level after the release in a record. The
    running level is vcas at the operating point, with pd low, unless it is
    given. Where vcas is not back within BAND by the record's end, the
    settling time is a lower bound, and vcas_back says so."""
    rise, fall = pd_edges(time, pd, vdd)

    # vcas ripples at the clock through the cascodes' gates, so its level is
    # the mean over each period
    times, levels = core.period_mean(time, vcas, bench.PERIOD)
    figures = {}
    if running is None:
        if rise is None:
            raise measure.MeasureError("no running level before a power-down from the start")
        running = float(vcas[0])
        figures["vcas_running_v"] = running
        figures["vcas_before_v"] = core.running_level(time, vcas, rise, bench.PERIOD)
        figures["vcas_end_v"] = float(levels[-1])
    else:
        figures[f"vcas_asleep{suffix}_v"] = float(np.interp(fall, times, levels))
    found = core.release_settling(times, levels, fall, running, BAND)
    figures.update({
        f"vcas_excursion{suffix}_mv": found["excursion"] * 1e3,
        f"vcas_overshoot{suffix}_mv": found["overshoot"] * 1e3,
        f"vcas_settle{suffix}_ns":    found["settle"] * 1e9,
        f"vcas_back{suffix}":         int(found["back"]),
    })
    if not found["back"]:
        away = abs(float(levels[-1]) - running)
        print(f"vcas_settle{suffix}_ns is a lower bound: vcas is {away * 1e3:.1f} mV from its "
              f"running level of {running:.4f} V at the end of the record")
    return figures, running


def resolve_figures(corner, waves, found, clocks, latch, first):
    """Resolve time, window and latch timing and the latch input over the
    evaluations of the pattern, which starts at cycle first."""
    time = waves["time"]
    decisions = [evaluation[2] for evaluation in found[first:]]
    errors = measure.count_errors(decisions, PATTERN)
    if errors:
        raise measure.MeasureError(f"{errors} wrong decisions at 5 mV beyond the threshold")

    window = time >= bench.edge_time(first) - bench.INPUT_LEAD
    ckg, outp, outn = (waves[vector][window] for vector in VECTORS)
    worst, count = core.resolve_time(time[window], ckg, outp, outn, corner.vdd)
    if count != len(PATTERN):
        raise measure.MeasureError(f"{count} evaluations timed, {len(PATTERN)} driven")

    # window and latch clocks over the same evaluations
    clk, ckp, cks = (waves[vector][window] for vector in clocks)
    timing, count = core.worst_clock_timing(time[window], clk, ckg, ckp, cks, outp, outn,
                                            corner.vdd)
    if count != len(PATTERN):
        raise measure.MeasureError(f"{count} windows timed, {len(PATTERN)} driven")

    # latch input on the side of the decision, at cks and KICK later
    intp, intn, rising = (waves[vector] for vector in latch)
    edges = [bench.edge_time(first + index) for index in range(len(PATTERN))]
    signs = np.array([1 if bit else -1 for bit in PATTERN])
    held = [signs * core.latch_inputs(time, rising, intp, intn, corner.vdd, edges, delay)
            for delay in (0.0, KICK)]
    return {
        "resolve_ns":       worst * 1e9,
        "window_start_ns":  timing["window_start"] * 1e9,
        "window_ns":        timing["window"] * 1e9,
        "dac_window_ns":    timing["dac_window"] * 1e9,
        "dac_window_ratio": timing["dac_window_ratio"],
        "latch_ns":         timing["latch"] * 1e9,
        "latch_margin_ns":  timing["latch_margin"] * 1e9,
        "latch_input_mv":   float(held[0].min()) * 1e3,
        "latch_input_late_mv": float(held[1].min()) * 1e3,
    }


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    corner = bench.Corner.from_env()
    vdd = corner.vdd

    # thresholds of 15, 16 and the best code, the best code at each duty
    thresholds, code, cycles = threshold_search(corner)
    threshold = thresholds[code]
    figures = {"best_code": code, "threshold_mv": threshold * 1e3,
               "offset_mv": (thresholds[15] + thresholds[16]) / 2 * 1e3}
    for duty in DUTIES:
        figures[f"threshold_mv_duty{round(duty * 100)}"] = thresholds[(code, duty)] * 1e3

    # first correct decision from integration nodes at vss, then both signs
    # at 5 mV beyond the best code's threshold. The precharge is on while the
    # clock gate rests in reset, so the preroll restores the nodes before
    # the first window.
    bits = START + PATTERN
    plan = [Cycle(vd=threshold + (OVERDRIVE if bit else -OVERDRIVE), code=code) for bit in bits]
    clocks = ["v(clk)"] + core_vectors(corner, CLOCK_NETS)
    latch = core_vectors(corner, LATCH_NETS)
    initial = {vector[2:-1]: 0.0 for vector in latch[:2]}
    waves, found = simulate(corner, "resolve", plan, step=FINE_STEP, unresolved=True,
                            initial=initial, saved=VECTORS + clocks + latch[:2])
    cycles += len(plan)
    for vector in latch[:2]:
        if abs(waves[vector][0]) > 0.05:
            raise measure.MeasureError(f"{vector} starts at {waves[vector][0]:g} V, not at vss")
    decisions = [evaluation[2] for evaluation in found[1:len(START)]]
    figures["first_correct_cycle"] = 1 + core.first_correct(decisions, START[1:])
    figures.update(resolve_figures(corner, waves, found, clocks, latch, len(START)))

    # gain, code changes, DAC headroom and the latch input floor, then a pd
    # pulse of one cycle at the best code
    nets = dict(zip(NODE_NETS, core_vectors(corner, NODE_NETS)))
    devices = {**nets, **device_vectors(corner, SATURATED, "vdsat"),
               **device_vectors(corner, THRESHOLDS, "vth")}
    level_cycles, read, late = levels_plan(thresholds)
    plan = level_cycles + release_plan(code, threshold)
    saved = (VECTORS + list(nets.values()) + [devices[key] for key in {**SATURATED, **THRESHOLDS}]
             + ["v(vcas)", "v(pd)"])
    waves, _ = simulate(corner, "levels", plan, unresolved=True, saved=saved, late=late)
    cycles += len(plan)
    figures.update(level_figures(corner, waves, level_cycles, read, devices))
    release, running = release_figures(waves["time"], waves["v(vcas)"], waves["v(pd)"], vdd)
    figures.update(release)

    # release from a settled power-down against the same running level
    plan = settled_plan(code, threshold)
    waves, _ = simulate(corner, "settled", plan, unresolved=True,
                        saved=VECTORS + ["v(vcas)", "v(pd)"])
    cycles += len(plan)
    release, _ = release_figures(waves["time"], waves["v(vcas)"], waves["v(pd)"], vdd,
                                 running=running, suffix="_settled")
    figures.update(release)

    figures["cycles"] = cycles
    figures["cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    bench.report(figures)


if __name__ == "__main__":
    main()
