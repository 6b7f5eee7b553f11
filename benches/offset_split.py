# ----------------------------------------------------------------------------
# offset_split.py    Untrimmed offset split by device group
# ----------------------------------------------------------------------------

# Every group's threshold shift at code 16 is read with a gate source in
# series with its devices, +dvt on one side and -dvt on the other, on the core
# that the configuration's netlist gives (the extraction once a layout is
# listed). The kit's continuous FET models draw mismatch only as a threshold
# shift (delvto), so a gate source stands in for it exactly.

import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace

sys.path.insert(0, ".")
from uvea import bench, measure, sweeps

CODE      = 16
PRIOR     = 8e-3
TOLERANCE = 0.03e-3
WARMUP    = 2
WORKERS   = 2
CORE      = "slicer_core"

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"


# ----------------------------------------------------------------------------
# Device groups
# ----------------------------------------------------------------------------

# Each side is a list of (gate, drain and source) on the flat core, and dvt
# is the threshold shift applied to every device of a side. A group with one
# side only is common to both integration nodes.
GROUPS = [
    ("input_pair",     NFET, [("inp", "intn xsampler_cs")],
                             [("inn", "intp xsampler_cs")],                               5e-3),
    ("latch_inputs",   NFET, [("intp", "xlatch_dp xlatch_tail")],
                             [("intn", "xlatch_dn xlatch_tail")],                         10e-3),
    ("latch_cross_n",  NFET, [("outp", "outn xlatch_dp")],
                             [("outn", "outp xlatch_dn")],                                10e-3),
    ("latch_cross_p",  PFET, [("outp", "outn vdd")],
                             [("outn", "outp vdd")],                                      10e-3),
    ("latch_reset",    PFET, [("cks", "outp vdd"), ("cks", "xlatch_dp vdd")],
                             [("cks", "outn vdd"), ("cks", "xlatch_dn vdd")],             20e-3),
    ("precharge",      PFET, [("ckp", "intp vdd")],
                             [("ckp", "intn vdd")],                                       20e-3),
    ("equaliser",      PFET, [("ckp", "intp intn")], [],                                  20e-3),
    ("dac_window",     PFET, [("ckgb", "intp xdac_dp")],
                             [("ckgb", "intn xdac_dn")],                                  20e-3),
    ("dac_vdd_path",   PFET, [("ckgd", "xdac_dp vdd")],
                             [("ckgd", "xdac_dn vdd")],                                   20e-3),
    ("dac_narrow",     NFET, [("vcas", "xdac_dp xdac_sp")],
                             [("vcas", "xdac_dn xdac_sn")],                               5e-3),
    ("dac_wide",       NFET, [("vcas", "vdd xdac_sp")],
                             [("vcas", "vdd xdac_sn")],                                   5e-3),
    ("dac_units",      NFET, [("ndac", "xdac_g4 vss"), ("ndac", "xdac_sp vss")],
                             [("ndac", f"xdac_g{group} vss") for group in range(4)]
                             + [("ndac", "xdac_sn vss")],                                 5e-3),
    ("tail_switch",    NFET, [("ckg", "xsampler_cs xsampler_tl")], [],                    20e-3),
]


# ----------------------------------------------------------------------------
# Kit mismatch
# ----------------------------------------------------------------------------

def threshold_sigma(model, width, length):
    """Threshold sigma in V of one device, from the delvto mismatch term of
    the kit's continuous nfet_01v8 and pfet_01v8 models (W and L in um)."""
    if model == NFET:
        return (3.356e-3 / math.sqrt(width * length) * (0.008 * 8 / length + 0.992)
                * (0.035 * 7 / width + 0.965) * (0.001 * 56 / (width * length) + 0.999))
    if model == PFET:
        return 5.856e-3 / math.sqrt(width * length)
    raise measure.MeasureError(f"no mismatch term for {model}")


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def core_span(lines):
    start = [index for index, line in enumerate(lines)
             if re.match(rf"\.subckt\s+{CORE}\s", line, re.IGNORECASE)]
    if len(start) != 1:
        raise bench.BenchError(f"the netlist defines {CORE} {len(start)} times")
    for index in range(start[0] + 1, len(lines)):
        if re.match(r"\.ends", lines[index], re.IGNORECASE):
            return start[0], index
    raise bench.BenchError(f"{CORE} has no .ends")


def device(line):
    """(drain, gate, source, model, width, length) of a flat FET line, or None."""
    fields = line.split()
    if len(fields) < 6 or not fields[0].lower().startswith("x") or fields[5] not in (NFET, PFET):
        return None
    values = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
    try:
        width, length = float(values["w"]), float(values["l"])
    except (KeyError, ValueError):
        raise bench.BenchError(f"no W or L on {line.strip()}") from None
    return fields[1], fields[2], fields[3], fields[5], width, length


def matches(found, model, side):
    drain, gate, source, kind, _, _ = found
    return kind == model and any(gate == want and sorted((drain, source)) == sorted(pair.split())
                                 for want, pair in side)


def offset_netlist(text, model, sides, dvt):
    """The netlist with every device of side a shifted by +dvt and of side b
    by -dvt, and (count a, count b, width, length) of the devices."""
    lines = text.splitlines()
    start, stop = core_span(lines)
    counts, sizes, added = [0, 0], set(), []
    for index in range(start + 1, stop):
        found = device(lines[index])
        if found is None:
            continue
        for number, (side, sign) in enumerate(zip(sides, (1, -1))):
            if not side or not matches(found, model, side):
                continue
            fields = lines[index].split()
            node = f"offset_{number}_{fields[2]}"
            if all(node not in line for line in added):
                # V(node) - V(gate) = -dvt lowers the overdrive as a higher threshold does
                added.append(f"voffset_{number}_{fields[2]} {node} {fields[2]} dc {-sign * dvt:.6e}")
            fields[2] = node
            lines[index] = " ".join(fields)
            counts[number] += 1
            sizes.add(found[4:])
    if counts[0] == 0 or (sides[1] and counts[1] == 0):
        raise bench.BenchError(f"device group matched {counts[0]} and {counts[1]} devices")
    if len(sizes) != 1:
        raise bench.BenchError(f"device group holds more than one size: {sorted(sizes)}")
    lines[stop:stop] = added
    return "\n".join(lines) + "\n", counts, sizes.pop()


# ----------------------------------------------------------------------------
# Threshold at code 16
# ----------------------------------------------------------------------------

class Single:
    """Searches code 16 alone from a prior."""

    def __init__(self, centre, error):
        self.centre, self.error = centre, error

    def __call__(self, search):
        if not search.low:
            search.want(CODE, self.centre, self.error)


def threshold(corner, name, centre, error):
    search = sweeps.Timed(tolerance=TOLERANCE)
    probe = sweeps.Probe(corner, name, warmup=WARMUP)
    sweeps.run_timed(search, probe, advance=Single(centre, error))
    return search.thresholds()[CODE], probe.cycles


def shifted(corner, group, text, baseline):
    name, model, side_a, side_b, dvt = group
    netlist, counts, (width, length) = offset_netlist(text, model, (side_a, side_b), dvt)
    path = os.path.join(corner.folder, f"{name}.spice")
    with open(path, "w") as handle:
        handle.write(netlist)
    moved = replace(corner, netlist=path)
    value, cycles = threshold(moved, name, baseline, 2.2 * dvt + 1e-3)

    # both sides move the threshold by the same share of their shift, so one
    # side's sensitivity is half the joint one
    sides = 2 if side_b else 1
    sensitivity = (value - baseline) / (sides * dvt)
    device_sigma = threshold_sigma(model, width, length)
    sigma = abs(sensitivity) * device_sigma * math.sqrt(sum(1 / count for count in counts if count))
    return name, {"shift_mv": (value - baseline) * 1e3, "sensitivity": sensitivity,
                  "device_sigma_mv": device_sigma * 1e3, "sigma_mv": sigma * 1e3,
                  "devices": sum(counts), "cycles": cycles}


def main():
    corner = bench.Corner.from_env()
    with open(corner.netlist) as handle:
        text = handle.read()

    baseline, cycles = threshold(corner, "baseline", sweeps.design_line(CODE), PRIOR)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = dict(pool.map(lambda group: shifted(corner, group, text, baseline), GROUPS))

    figures = {"threshold_16_mv": baseline * 1e3}
    for name, result in results.items():
        for key in ("shift_mv", "sensitivity", "device_sigma_mv", "sigma_mv", "devices"):
            figures[f"{name}_{key}"] = result[key]
        cycles += result["cycles"]
    figures["rss_sigma_mv"] = math.sqrt(sum(result["sigma_mv"] ** 2 for result in results.values()))
    figures["cycles"] = cycles
    bench.report(figures)


if __name__ == "__main__":
    main()
