# ----------------------------------------------------------------------------
# noise.py    Input-referred noise estimate over the integration window
# ----------------------------------------------------------------------------

# ngspice has no periodic noise analysis and its devices are silent in a
# transient, so the figure is an estimate. The core's blocks are included as
# schematics, because the integration nodes must be held apart from the latch,
# so the figure is a schematic estimate even where the core is drawn. The
# sampler, DAC and bias are held at their operating point halfway through the
# integration, and their .noise current into the integration nodes is averaged
# over the integration. The precharge kT/C and the StrongArm's own .noise over
# its input phase are added, both divided by the integration gain that the
# transient measures.

import dataclasses
import math
import os
import re

import numpy as np

from uvea import bench, measure, sweeps

LABEL       = ("Schematic estimate from .noise at the operating point halfway through the "
               "integration, not a periodic noise analysis.")

CODE        = 15
PROBE       = 5e-3
FIRST_HZ    = 1e3
LAST_HZ     = 1e12
PER_DECADE  = 20
LATCH_HOLD  = 0.75
STEP        = 5e-12
PAIR        = ["xpa", "xpb", "xna", "xnb"]
CORE        = "xcore"
SCHEMATIC   = ["circuit/slicer_core_estimated.sp", "circuit/slicer_window.sp", "circuit/slicer_sampler.sp",
               "circuit/slicer_dac.sp", "circuit/slicer_strongarm.sp"]
KNOWN       = {"vdd", "vss", "pd", "ntail", "ndac", "vcas", "inp", "inn", "intp", "intn", "ckg",
               "ckgb", "ckgd", "ends", "cks", "ckp", "outp", "outn", "trim0", "trim1", "trim2", "trim3",
               "trim4", "trimh"}
NODES       = ["v(ckg)", f"v({CORE}.ckp)", f"v({CORE}.cks)", f"v({CORE}.intp)",
               f"v({CORE}.intn)", f"v({CORE}.xlatch.dp)", f"v({CORE}.xlatch.dn)"]


# ----------------------------------------------------------------------------
# Window from a transient of the core
# ----------------------------------------------------------------------------

def core_deck(corner, inputs):
    """Core and bias clocked on ckg, one input a cycle, code CODE throughout."""
    vdd, vcm = corner.vdd, corner.vcm

    def side(sign):
        levels = [vcm + sign * value / 2 for value in inputs]
        return bench.pwl(bench.steps(levels, bench.INPUT_LEAD, levels[0]))

    saved = " ".join(NODES)
    start = bench.PREROLL - bench.EDGE / 2
    high = bench.PERIOD / 2 - bench.EDGE
    bits = [f"vtrim{bit} trims{bit} 0 {vdd * ((CODE >> bit) & 1)}\n"
            f"rtrim{bit} trims{bit} trim{bit} {bench.DRIVER_OHMS}" for bit in range(5)]
    bits.append("vtrimh trimh 0 0")
    return "\n".join([
        "* noise window",
        f".include {corner.header}",
        f".include {corner.netlist}",
        *schematic_includes(),
        ".option num_threads=1",
        f"vdd    vdd   0 {vdd}",
        "vpd    pd    0 0",
        "* ckg is the inverted clock that the clock gate drives",
        f"vckg   ckgs  0 pulse({vdd} 0 {start:.6e} {bench.EDGE:.3e} {bench.EDGE:.3e} "
        f"{high:.6e} {bench.PERIOD:.6e})",
        f"rckg   ckgs  ckg {bench.SOURCE_OHMS}",
        f"vinp   inps  0 {side(1)}",
        f"vinn   inns  0 {side(-1)}",
        f"rinp   inps  inp {bench.SOURCE_OHMS}",
        f"rinn   inns  inn {bench.SOURCE_OHMS}",
        *bits,
        instance(corner, "xbias", "slicer_bias", {"vss": "0"}),
        instance(corner, "xcore", "slicer_core", {"vss": "0"}),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {saved}",
        f"tran {STEP:.3e} {bench.edge_time(len(inputs)):.6e} 0 {STEP:.3e}",
        f"wrdata waves.dat {saved}",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"


def window(corner):
    """Window, integration gain and node voltages from cycles at +PROBE,
    -PROBE and zero input."""
    # A 5 ps step resolves the window edges.
    text = core_deck(corner, [0.0] * bench.WARMUP + [PROBE, -PROBE, 0.0, 0.0])
    waves = bench.run_deck(corner, "window", text)
    time, half = waves["time"], corner.vdd / 2

    def inside(name, edge, start, stop, index):
        times = measure.crossings(time, waves[name], half, edge)
        times = times[(times > start) & (times < stop)]
        if times.size != 1:
            raise measure.MeasureError(
                f"{name} crosses half supply {times.size} times ({edge}) in cycle {index}")
        return float(times[0])

    # Each cycle's window lies in the low phase of clk before its rising edge,
    # from the precharge release to the falling ckg.
    def opening(index):
        edge = bench.edge_time(index)
        return inside(f"v({CORE}.ckp)", "rise", edge - bench.PERIOD / 2, edge, index)

    def closing(index):
        edge = bench.edge_time(index)
        return inside("v(ckg)", "fall", edge - bench.PERIOD / 4, edge + bench.PERIOD / 4, index)

    def decision(index):
        closed = closing(index)
        return inside(f"v({CORE}.cks)", "rise", closed, closed + bench.PERIOD / 4, index)

    def level(name, at):
        return float(np.interp(at, time, waves[name]))

    def difference(at):
        return level(f"v({CORE}.intp)", at) - level(f"v({CORE}.intn)", at)

    plus, minus, zero = bench.WARMUP, bench.WARMUP + 1, bench.WARMUP + 2
    opens = opening(zero)
    closes = closing(zero)
    decides = decision(zero)

    # The integration ends with the falling ckg, ahead of cks, so the gain is
    # read there.
    gain = (difference(closing(plus)) - difference(closing(minus))) / (2 * PROBE)
    middle = (opens + closes) / 2

    # StrongArm input phase, from cks to the mean of dp and dn at half supply
    inner = (waves[f"v({CORE}.xlatch.dp)"] + waves[f"v({CORE}.xlatch.dn)"]) / 2
    falls = measure.crossings(time, inner, half, "fall")
    falls = falls[(falls > decides) & (falls < decides + bench.PERIOD / 2)]
    if falls.size == 0:
        raise measure.MeasureError("dp and dn never fall to half supply after cks")

    return {
        "window": closes - opens,
        "integration": closes - opens,
        "gain": abs(gain),
        "held_p": level(f"v({CORE}.intp)", middle),
        "held_n": level(f"v({CORE}.intn)", middle),
        "latch_window": float(falls[0]) - decides,
        "latch_input": (level(f"v({CORE}.intp)", decides) + level(f"v({CORE}.intn)", decides)) / 2,
        "lead": closes - decides,
    }


# ----------------------------------------------------------------------------
# .noise decks
# ----------------------------------------------------------------------------

def schematic_includes():
    return [f".include {os.path.abspath(path)}" for path in SCHEMATIC]


def netlist_text(corner):
    texts = []
    for path in [corner.netlist] + SCHEMATIC:
        with open(path) as handle:
            texts.append(handle.read())
    return "\n".join(texts)


def instance(corner, name, cell, nodes):
    """Instance line of cell with its ports read from the netlist or the core's
    schematics, each port on the node of its own name unless nodes says
    otherwise."""
    found = re.search(rf"^\.subckt\s+{cell}\s+([^\n]+)$", netlist_text(corner),
                      re.MULTILINE | re.IGNORECASE)
    if found is None:
        raise measure.MeasureError(f"{cell} is not in the netlist")
    ports = found.group(1).split()
    unknown = [port for port in ports if port not in KNOWN and port not in nodes]
    if unknown:
        raise measure.MeasureError(f"{cell} has ports the noise bench does not drive: {unknown}")
    return " ".join([name] + [nodes.get(port, port) for port in ports] + [cell])


def _deck(corner, title, body, output, source, vectors):
    listed = " ".join(vectors)
    return "\n".join([
        f"* {title}",
        f".include {corner.header}",
        f".include {corner.netlist}",
        *schematic_includes(),
        ".option num_threads=1",
        f"vdd    vdd   0 {corner.vdd}",
        *body,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        "print i(vholdp) i(vholdn)",
        f"noise {output} {source} dec {PER_DECADE} {FIRST_HZ:g} {LAST_HZ:g} 1",
        "setplot noise1",
        f"wrdata waves.dat inoise_spectrum onoise_spectrum {listed}",
        "setplot noise2",
        "print all",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"


def sampler_noise(corner, held_p, held_n):
    """Input-referred density of everything that feeds the integration nodes."""
    bits = [f"vtrim{bit} trim{bit} 0 {corner.vdd * ((CODE >> bit) & 1)}" for bit in range(5)]
    bits.append("vtrimh trimh 0 0")
    ground = {"vss": "0"}
    body = [
        instance(corner, "xbias", "slicer_bias", ground),
        instance(corner, "xsampler", "slicer_sampler", ground),
        instance(corner, "xdac", "slicer_dac", ground),
        "vpd    pd    0 0",
        "* window on, precharge, evaluation and DAC vdd paths off",
        f"vckg   ckg   0 {corner.vdd}",
        "vckgb  ckgb  0 0",
        f"vckgd  ckgd  0 {corner.vdd}",
        "vends  ends  0 0",
        "vcks   cks   0 0",
        f"vckp   ckp   0 {corner.vdd}",
        *bits,
        "* data source, its 50 ohm kept but noiseless",
        f"vinp   inps  0 dc {corner.vcm} ac 1",
        f"vinn   inns  0 dc {corner.vcm}",
        "rinp   inps  inp 50 noisy=0",
        "rinn   inns  inn 50 noisy=0",
        "* integration nodes held halfway through the integration, current read as voltage",
        f"vholdp intp  0 {held_p:.6f}",
        f"vholdn intn  0 {held_n:.6f}",
        "hsensp sensp 0 vholdp 1",
        "hsensn sensn 0 vholdn 1",
    ]
    pair = [f"onoise.m.xsampler.{name}.msky130_fd_pr__nfet_01v8" for name in PAIR]
    text = _deck(corner, "sampler noise", body, "v(sensp, sensn)", "vinp", pair)
    waves = bench.run_deck(corner, "sampler", text)
    _check_log(corner, "sampler", resistors=True)
    return waves, pair


def latch_noise(corner, latch_input):
    """Input-referred density of the StrongArm in its input phase."""
    held = LATCH_HOLD * corner.vdd
    body = [
        instance(corner, "xlatch", "slicer_strongarm", {"vss": "0", "intp": "lp", "intn": "ln"}),
        f"vcks   cks   0 {corner.vdd}",
        f"vlp    lp    0 dc {latch_input:.6f} ac 1",
        f"vln    ln    0 {latch_input:.6f}",
        "* outputs still at their reset level, inner nodes held mid-phase",
        f"voutp  outp  0 {corner.vdd}",
        f"voutn  outn  0 {corner.vdd}",
        f"vholdp xlatch.dp 0 {held:.6f}",
        f"vholdn xlatch.dn 0 {held:.6f}",
        "hsensp sensp 0 vholdp 1",
        "hsensn sensn 0 vholdn 1",
    ]
    text = _deck(corner, "StrongArm noise", body, "v(sensp, sensn)", "vlp", [])
    waves = bench.run_deck(corner, "latch", text)
    _check_log(corner, "latch", resistors=False)
    return waves


def _check_log(corner, name, resistors):
    with open(f"{corner.folder}/{name}/ngspice.log") as handle:
        log = handle.read()

    # KLU gives wrong .noise results, so only the Sparse solver is accepted.
    if "Using SPARSE" not in log:
        raise measure.MeasureError(f"{name}: .noise did not run on the Sparse solver")

    # A hold on a node name that the cell no longer has would float and read
    # no current, so both holds must carry the operating current.
    currents = re.findall(r"^i\(vhold[pn]\)\s*=\s*(\S+)", log, re.MULTILINE)
    if len(currents) != 2 or min(abs(float(value)) for value in currents) < 1e-9:
        raise measure.MeasureError(f"{name}: a held node carries no current {currents}")

    # A poly resistor that makes no noise would leave the bias quiet, so every
    # resistor in the summary must show thermal noise.
    if not resistors:
        return
    listed = re.findall(r"sky130_fd_pr__res_\w+", netlist_text(corner))
    values = [float(value) for value in
              re.findall(r"^inoise_total_r\.\S+_thermal\s*=\s*(\S+)", log, re.MULTILINE)]
    if listed and (not values or min(values) <= 0):
        raise measure.MeasureError(f"{name}: a poly resistor makes no thermal noise")


# ----------------------------------------------------------------------------
# Estimate
# ----------------------------------------------------------------------------

def estimate(corner):
    """Parts of the input-referred noise in volts rms, with the window figures."""
    timing = window(corner)
    integration, gain = timing["integration"], timing["gain"]

    waves, pair = sampler_noise(corner, timing["held_p"], timing["held_n"])
    frequency = waves["frequency"]
    density = waves["inoise_spectrum"]
    transfer = waves["onoise_spectrum"] / density
    pair_density = np.sqrt(sum(waves[name] ** 2 for name in pair)) / transfer
    sampler = sweeps.boxcar_rms(frequency, density, integration)
    pair_only = sweeps.boxcar_rms(frequency, pair_density, integration)

    # Each node keeps its own kT/C when the precharge opens. The capacitance
    # follows from the gain, A = gm T / C.
    transconductance = float(transfer[0])
    capacitance = transconductance * integration / gain
    precharge = sweeps.ktc_rms(capacitance, corner.temp) / gain

    latch = latch_noise(corner, timing["latch_input"])
    latch_rms = sweeps.boxcar_rms(latch["frequency"], latch["inoise_spectrum"],
                                  timing["latch_window"]) / gain

    return {
        "input": math.sqrt(sampler ** 2 + precharge ** 2 + latch_rms ** 2),
        "sampler": sampler,
        "pair": pair_only,
        "precharge": precharge,
        "latch": latch_rms,
        "capacitance": capacitance,
        **timing,
    }


def schematic_corner(corner, folder):
    """Copy of corner that runs in folder on a netlist without the drawn
    core, whose extraction would otherwise stand in for the schematic core
    that the window transient instantiates."""
    os.makedirs(folder, exist_ok=True)
    with open(corner.netlist) as handle:
        text = handle.read()
    kept, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == "slicer_core":
            inside = True
        if not inside:
            kept.append(line)
        if inside and words and words[0].lower() == ".ends":
            inside = False
    if inside:
        raise measure.MeasureError(f"slicer_core has no .ends in {corner.netlist}")
    netlist = os.path.join(folder, "cells.spice")
    with open(netlist, "w") as handle:
        handle.write("\n".join(kept) + "\n")
    return dataclasses.replace(corner, netlist=netlist, folder=folder)
