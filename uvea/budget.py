# ----------------------------------------------------------------------------
# budget.py    Decision-time chain budget from the delay tables
# ----------------------------------------------------------------------------

import sys

import numpy as np

from uvea import tables

CORNERS     = ("ss_cold", "ss_hot")
UNIT_GATE   = tables.NFET_UNIT + tables.PFET_UNIT
GATE_FF_UM  = 1.26
FANOUTS     = (1, 2, 4, 8)


# Each stage is a gate of the delay tables, the edge of its output, its drive
# as a multiple of the unit gate, and its load in um of gate plus wire in fF.
# A NOR rising through series devices is taken as an inverter of the series
# width, which is the usual first-order equivalent.
CLOCK_PATH = [
    ("clock gate NAND2, ckg falls",           "nand2_a", "fall", 4 / tables.NFET_UNIT, 10.26, 4),
    ("window NOR2, win rises",                "inv",     "rise", 4 / 2 / tables.PFET_UNIT, 8.70, 3),
]

LATCH_PATH = [
    ("input inverter, sn rises",              "inv",     "rise", 2 / tables.PFET_UNIT, 5.65, 1),
    ("latch pull-down, a falls",              "inv",     "fall", 2 / tables.NFET_UNIT, 5.07, 1),
    ("output NOR3, q rises into the D pin",   "inv",     "rise", 3 / 3 / tables.PFET_UNIT, 1.35, 3),
]


def fanout(drive, load_um, wire_ff):
    if drive <= 0:
        raise ValueError("drive must be positive")
    return (load_um + wire_ff / GATE_FF_UM) / (UNIT_GATE * drive)


def stage_delay(folder, corner, gate, edge, effort):
    """Delay in ps at a fan-out between the table's points, linear in fan-out."""
    if not FANOUTS[0] <= effort <= FANOUTS[-1]:
        raise ValueError(f"fan-out {effort:.2f} is outside the table")
    delays = [tables.delay(folder, corner, gate, count, edge) for count in FANOUTS]
    return float(np.interp(effort, FANOUTS, delays))


def chain(folder, stages):
    rows = []
    for name, gate, edge, drive, load_um, wire_ff in stages:
        effort = fanout(drive, load_um, wire_ff)
        delays = {corner: stage_delay(folder, corner, gate, edge, effort) for corner in CORNERS}
        rows.append((name, effort, delays))
    return rows


def table(rows):
    lines = ["| Stage | Fan-out | " + " | ".join(f"{c} (ps)" for c in CORNERS) + " |",
             "|---|---|" + "---|" * len(CORNERS)]
    for name, effort, delays in rows:
        lines.append(f"| {name} | {effort:.2f} | " + " | ".join(f"{delays[c]:.0f}" for c in CORNERS) + " |")
    totals = {c: sum(delays[c] for _, _, delays in rows) for c in CORNERS}
    lines.append("| total | | " + " | ".join(f"{totals[c]:.0f}" for c in CORNERS) + " |")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m uvea.budget TABLE_FOLDER")
    folder = argv[1]
    print("Clock path, clk pin to win\n")
    print(table(chain(folder, CLOCK_PATH)))
    print("\nSR latch and buffer, StrongArm output to the later of q and qb\n")
    print(table(chain(folder, LATCH_PATH)))


if __name__ == "__main__":
    main(sys.argv)
