# ----------------------------------------------------------------------------
# power.py    Supply power of each block of the slice
# ----------------------------------------------------------------------------

# The slice testbench's deck is kept whole, except that the slice is opened
# into its blocks and each block gets its own supply source. Where the bench
# does not list slicer_core, the core's blocks are included from their
# schematics and the core is opened too. Where it does, the core is kept whole
# as the configuration's netlist gives it, which is the extraction once a
# layout is listed, because the flat extraction cannot be split.

import os
import re
import resource
import sys

sys.path.insert(0, ".")
from uvea import bench, core, measure, sweeps

# near the code-16 threshold of the schematic at tt
CODE        = 16
THRESHOLD   = 0.5e-3
OVERDRIVE   = 5e-3
SPAN        = 20e-3
BITS        = 127
CIRCUIT     = "circuit"
TOP         = "slicer"
OPENED      = "slicer_core"
SCHEMATIC   = "slicer_core.sp"
ESTIMATED   = "slicer_core_estimated.sp"


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def _replace(text, pattern, replacement, count):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != count:
        raise bench.BenchError(f"slice deck holds {len(found)} lines like {pattern!r}, "
                               f"expected {count}")
    if isinstance(replacement, str):
        return re.sub(pattern, lambda _: replacement, text, flags=re.MULTILINE)
    return re.sub(pattern, replacement, text, flags=re.MULTILINE)


def netlist_cells(corner):
    if not os.path.isfile(corner.netlist):
        raise bench.BenchError(f"cannot read the netlist {corner.netlist}")
    return core.defined(corner.netlist)


def netlist_core(corner, cells=None):
    """None where the configuration's netlist leaves the core out, else
    "schematic" or "extraction" by whether it holds the core's blocks. cells
    are the netlist's subcircuits where the caller has read them already."""
    if cells is None:
        cells = netlist_cells(corner)
    if OPENED not in cells:
        return None
    blocks = {cell.lower() for _, _, cell in core.subcircuit(corner.netlist, OPENED)[1]}
    return "schematic" if blocks & cells else "extraction"


def core_files():
    """The core's schematic and its copy with wire estimates, after a check
    that the copy holds exactly the schematic's instances."""
    root = os.path.abspath(CIRCUIT)
    schematic, estimated = (os.path.join(root, name) for name in (SCHEMATIC, ESTIMATED))
    plain, wired = (core.subcircuit(path, OPENED)[:2] for path in (schematic, estimated))
    if plain != wired:
        raise measure.MeasureError(f"{OPENED} in {ESTIMATED} differs from {SCHEMATIC} in its "
                                   f"ports or instances")
    return schematic, estimated


def core_blocks():
    return sorted({cell for _, _, cell in core.subcircuit(core_files()[0], OPENED)[1]})


def block_deck(corner, cycles, title):
    """Slice deck with each block on its own supply, and the names of the
    blocks' supply sources."""
    text = bench.slice_deck(corner, cycles, title)
    root = os.path.abspath(CIRCUIT)
    expand, blocks = {}, []
    cells = netlist_cells(corner)
    if netlist_core(corner, cells) is None:
        expand = {OPENED: core_files()[1]}
        blocks = core_blocks()
        for cell in blocks:
            if cell.lower() in cells:
                raise measure.MeasureError(f"the netlist already defines {cell}, which the "
                                           f"power bench takes from {CIRCUIT}/")

    # slice opened into its blocks, on the nodes of the testbench
    found = re.findall(rf"^xdut\s+(.*)\s+{TOP}$", text, re.MULTILINE)
    if len(found) != 1:
        raise bench.BenchError(f"slice deck holds {len(found)} instances of {TOP}")
    path = os.path.join(root, f"{TOP}.sp")
    ports = core.subcircuit(path, TOP)[0]
    wired = found[0].split()
    if len(wired) != len(ports):
        raise bench.BenchError(f"{TOP} has {len(ports)} ports, the deck wires {len(wired)}")
    nodes = dict(zip(ports, wired))
    supply = nodes["vdd"]
    wires = []
    leaves = core.flatten(path, TOP, nodes, expand, capacitors=wires)

    sources, lines = [], []
    for name, connected, cell in leaves:
        block = cell.removeprefix("slicer_")
        source = f"vdd_{block}"
        if source in sources:
            raise bench.BenchError(f"two instances of {cell} in the slice")
        sources.append(source)
        lines.append(f"{source} {source} 0 {corner.vdd}")
        wired = [source if node == supply else node for node in connected]
        lines.append(" ".join([name] + wired + [cell]))
    if wires:
        lines += ["* wire estimates of the opened core", *wires]

    # the clock gate's enable nodeset follows the clock gate out of the slice
    text = _replace(text, r"v\(xdut\.xclock\.", "v(xclock.", 2)

    includes = "\n".join(f".include {os.path.join(root, cell)}.sp" for cell in blocks)
    text = _replace(text, rf"^\.include \S*/circuit/{TOP}\.sp$", includes, 1)
    text = _replace(text, rf"^{supply}\s+{supply}\s+0\s+\S+$\n", "", 1)
    text = _replace(text, rf"^xdut\s+.*\s+{TOP}$", "\n".join(lines), 1)
    currents = " ".join(f"i({source})" for source in sources)
    text = _replace(text, rf"^((save|wrdata) .*) i\({supply}\)",
                    lambda found: f"{found.group(1)} {currents}", 2)
    return text, sources


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    corner = bench.Corner.from_env()
    whole = netlist_core(corner)

    # The fixed threshold holds for the schematic only, so a whole core is
    # searched at the same code first.
    threshold, searched = THRESHOLD, 0
    if whole is not None:
        search = sweeps.Search([CODE], offset_error=SPAN)
        runs = sweeps.Slice(corner, "search")
        sweeps.run_search(search, runs)
        threshold, searched = search.thresholds()[CODE], runs.cycles

    pattern = measure.prbs7(BITS)
    plan = [bench.Cycle(vd=threshold + (OVERDRIVE if bit else -OVERDRIVE), code=CODE)
            for bit in [0] * bench.WARMUP + list(pattern)]
    padded = plan + [plan[-1]]
    text, sources = block_deck(corner, padded, "power")
    waves = bench.run_deck(corner, "power", text)

    # decisions from the load flip-flop, one cycle late
    times = [bench.edge_time(index + 1) + bench.FF_SAMPLE for index in range(len(plan))]
    decisions = measure.sample(waves["time"], waves["v(qff)"], times, corner.vdd)
    errors = measure.count_errors(decisions[bench.WARMUP:], pattern)
    if errors:
        raise measure.MeasureError(f"{errors} wrong decisions, so the threshold is "
                                   f"not within {OVERDRIVE * 1e3:g} mV of the slice's")

    start = bench.edge_time(bench.WARMUP) - bench.INPUT_LEAD
    stop = bench.edge_time(len(plan)) - bench.INPUT_LEAD
    figures = {}
    for source in sources:
        current = measure.average(waves["time"], -waves[f"i({source})"], start, stop)
        figures[source.removeprefix("vdd_") + "_uw"] = current * corner.vdd * 1e6
    figures["total_mw"] = sum(figures.values()) * 1e-3

    # core as one block beside the others
    if whole is None:
        parts = [cell.removeprefix("slicer_") + "_uw" for cell in core_blocks()]
        figures["core_uw"] = sum(figures[part] for part in parts)
        print("Split of the schematic blocks, each on its own supply, core_uw the sum of the "
              "core's blocks.")
    else:
        figures["threshold_mv"] = threshold * 1e3
        print(f"Split with the core whole, its {whole} from the configuration's netlist, "
              f"each block on its own supply.")
    figures["cycles"] = searched + len(padded)
    figures["cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    bench.report(figures)


if __name__ == "__main__":
    main()
