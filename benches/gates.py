# ----------------------------------------------------------------------------
# gates.py    Logic benches on the synthesised netlist
# ----------------------------------------------------------------------------

import importlib.util
import json
import math
import os
import pathlib
import re
import sys

TOP      = "slicer_cal"
NETLIST  = "slicer_cal_gates.v"
LIBERTY  = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib"
TIE_CELL = "sky130_fd_sc_hd__conb_1"
DONT_USE = ("*probe*", "*lpflow*")
SLANG    = ("-D", "SYNTHESIS", "--compat=vcs", "--ignore-assertions")

SYNTH_SECONDS = 600

spec = importlib.util.spec_from_file_location("logic_bench", pathlib.Path(__file__).with_name("logic.py"))
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


class GateError(logic.LogicError):
    """A synthesis that failed, or a netlist that the benches cannot use."""


# ----------------------------------------------------------------------------
# Hierarchical names
# ----------------------------------------------------------------------------

NOISE     = re.compile(r'//[^\n]*|/\*.*?\*/|"(?:\\.|[^"\\])*"', re.S)
INSTANCE  = re.compile(rf"\b{TOP}\s+(?:#\s*\([^;]*?\)\s*)?([A-Za-z_]\w*)\s*\(")
NAME      = r"(\\\S+|[A-Za-z_]\w*)"
NET       = re.compile(rf"^\s*(?:wire|reg|input|output|inout)\s+(?:signed\s+)?(?:\[[^\]]*\]\s*)?{NAME}\s*;",
                       re.M)
CELL      = re.compile(rf"^\s*([A-Za-z_]\w*)\s+{NAME}\s*\(", re.M)
KIT_CELL  = re.compile(r"\b(sky130_fd_sc_hd__\w+)\s+([A-Za-z_]\w*)\s*\(")
KEYWORDS  = {"module", "wire", "reg", "input", "output", "inout", "assign"}


def references(text):
    """Names inside the controller that a testbench reads through its
    instances, such as gclk for dut.gclk."""
    code = NOISE.sub(" ", text)
    found = set()
    for instance in set(INSTANCE.findall(code)):
        found.update(re.findall(rf"\b{instance}\s*\.\s*([A-Za-z_]\w*)", code))
    return found


def declared(netlist):
    """Nets and cell instances of a netlist written by Yosys."""
    nets = {name.lstrip("\\") for name in NET.findall(netlist)}
    cells = {name.lstrip("\\") for kind, name in CELL.findall(netlist) if kind not in KEYWORDS}
    return nets | cells


def check_references(benches, netlist):
    """Fails on a name that a testbench reads and the netlist lacks."""
    names = declared(netlist)
    for bench, wanted in benches.items():
        missing = sorted(wanted - names)
        if missing:
            listed = ", ".join(f"dut.{name}" for name in missing)
            raise GateError(f"the netlist has no {listed}, which {bench} reads")


def check_kit_cells(rtl, netlist):
    """Every kit cell placed in the RTL must stay an instance of its own type.
    Cells in generate blocks are matched on the last part of their name."""
    placed = {}
    for kind, name in CELL.findall(netlist):
        placed.setdefault(kind, set()).add(name.lstrip("\\"))
    for kind, name in KIT_CELL.findall(NOISE.sub(" ", rtl)):
        if not any(found == name or found.endswith("." + name) for found in placed.get(kind, ())):
            raise GateError(f"the netlist lost the {kind} {name} of the RTL")


# ----------------------------------------------------------------------------
# Statistics
# ----------------------------------------------------------------------------

LIBERTY_CELL = re.compile(r'\bcell\s*\(\s*"?([\w$]+)"?\s*\)\s*\{')


def sequential_cells(liberty):
    """'ff' or 'latch' for each Liberty cell with such a group."""
    parts = LIBERTY_CELL.split(liberty)
    kinds = {}
    for name, body in zip(parts[1::2], parts[2::2]):
        for kind in ("ff", "latch"):
            if re.search(rf"\b{kind}\s*\(", body):
                kinds[name] = kind
    return kinds, set(parts[1::2])


def statistics(text, liberty):
    """Cell count, area and sequential counts from 'stat -json'."""
    try:
        report = json.loads(text[text.index("{"):])
        module = report["modules"][f"\\{TOP}"]
        cells = int(module["num_cells"])
        area = float(module["area"])
        types = {name: int(count) for name, count in module["num_cells_by_type"].items()}
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise GateError(f"unreadable statistics: {error!r}") from None
    if sum(types.values()) != cells:
        raise GateError(f"the statistics list {sum(types.values())} cells by type of {cells}")
    if not math.isfinite(area) or area <= 0:
        raise GateError(f"the statistics give an area of {area}")

    kinds, known = sequential_cells(liberty)
    unknown = sorted(set(types) - known)
    if unknown:
        raise GateError(f"cells outside the Liberty file: {', '.join(unknown)}")
    return {
        "cells":      cells,
        "area_um2":   area,
        "flip_flops": sum(count for name, count in types.items() if kinds.get(name) == "ff"),
        "latches":    sum(count for name, count in types.items() if kinds.get(name) == "latch"),
    }


# ----------------------------------------------------------------------------
# Synthesis
# ----------------------------------------------------------------------------

def liberty_file():
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise GateError("PDK_ROOT is not set")
    path = pathlib.Path(kit) / LIBERTY
    if not path.is_file():
        raise GateError(f"missing Liberty file {path}")
    return path


def script(rtl, liberty, names, folder):
    """Yosys script of the flat netlist. The kit cells read from the Liberty
    file are black boxes, so they stay as placed."""
    avoid = " ".join(f"-dont_use {pattern}" for pattern in DONT_USE)
    wires = " ".join(f"w:{name}" for name in sorted(names))
    lines = [
        f"read_liberty -lib {liberty}",
        f"read_slang {' '.join(SLANG)} --top {TOP} {rtl}",
        "setattr -unset init",
        f"hierarchy -check -top {TOP}",
    ]
    # The benches read these nets by name, so they are kept through
    # synthesis and left whole by splitnets.
    if names:
        lines.append(f"setattr -set keep 1 {wires}")
    lines += [
        f"synth -flatten -top {TOP}",
        f"dfflibmap -liberty {liberty} {avoid}",
        "opt",
        "setundef -zero",
        f"abc -liberty {liberty} {avoid}",
        f"splitnets w:* {wires} {'%u ' * (len(names) - 1)}%d" if names else "splitnets",
        "opt_clean -purge",
        f"hilomap -singleton -hicell {TIE_CELL} HI -locell {TIE_CELL} LO",
        "check -assert -mapped",
        f"tee -q -o {folder / 'stat.txt'} stat -liberty {liberty}",
        f"tee -q -o {folder / 'stat.json'} stat -json -liberty {liberty}",
        f"write_verilog -noattr -nohex -nodec {folder / NETLIST}",
    ]
    return "\n".join(lines) + "\n"


def synthesise(folder, names):
    rtl = pathlib.Path(logic.RTL).resolve()
    if not rtl.is_file():
        raise GateError(f"missing source {rtl}")
    liberty = liberty_file()
    commands = folder / "synth.ys"
    commands.write_text(script(rtl, liberty, names, folder))
    for stale in (NETLIST, "stat.txt", "stat.json"):
        (folder / stale).unlink(missing_ok=True)

    # ABC hangs where TMPDIR is a long path, so Yosys runs with /tmp.
    os.environ["TMPDIR"] = "/tmp"
    logic.run(["yosys", "-s", str(commands)], folder / "synth.log", SYNTH_SECONDS)

    for output in (NETLIST, "stat.json"):
        if not (folder / output).is_file():
            raise GateError(f"Yosys wrote no {output}, see {folder / 'synth.log'}")
    netlist = folder / NETLIST
    check_kit_cells(rtl.read_text(), netlist.read_text())
    return netlist, statistics((folder / "stat.json").read_text(), liberty.read_text())


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def measure(folder):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    benches = {}
    for bench in (logic.BENCH, logic.RESET):
        if not pathlib.Path(bench).is_file():
            raise GateError(f"missing testbench {bench}")
        benches[bench] = references(pathlib.Path(bench).read_text())

    netlist, result = synthesise(folder, set().union(*benches.values()))
    check_references(benches, netlist.read_text())

    # logic.measure reads its design from RTL, so the netlist takes its place.
    logic.RTL = str(netlist)
    result.update(logic.measure(folder))
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("gates: give a folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        result = measure(folder)
    except logic.LogicError as error:
        print(f"gates: {error}", file=sys.stderr)
        return 1
    order = ("failures", "reset_unknown", *logic.BENCH_FIGURES, *logic.RESET_FIGURES,
             "cells", "area_um2", "flip_flops", "latches")
    for name in dict.fromkeys(order):
        value = result[name]
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    if result["failures"] or result["reset_unknown"]:
        print(f"gates: {result['failures']} failed checks and {result['reset_unknown']} unknown "
              "output bits after reset on the netlist", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
