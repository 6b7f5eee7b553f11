# ----------------------------------------------------------------------------
# test_power.py    Block split of the power bench's deck
# ----------------------------------------------------------------------------

import pathlib
import re

import pytest

from benches import power
from uvea import bench
from uvea.measure import MeasureError

CIRCUIT = pathlib.Path(__file__).parent.parent / "circuit"
CYCLES  = [bench.Cycle(vd=5e-3, code=16), bench.Cycle(vd=-5e-3, code=16)]
OTHERS  = ["slicer_bias", "slicer_clock", "slicer_srlatch"]
BLOCKS  = ["slicer_window", "slicer_sampler", "slicer_dac", "slicer_strongarm"]

FLAT_CORE = """\
.subckt slicer_core ckg pd inp inn ntail ndac vcas trim0 trim1 trim2 trim3 trim4 trimh outp outn vdd vss
X0 outp ckg vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 cks vss 1.2f
.ends slicer_core
"""


def corner_with(folder, cells, extra=""):
    text = "\n".join((CIRCUIT / f"{cell}.sp").read_text() for cell in cells) + extra
    netlist = folder / "cells.spice"
    netlist.write_text(text)
    return bench.Corner(name="tt", vdd=1.8, temp=27, vcm=1.2, header="header.spice",
                        netlist=str(netlist), folder=str(folder))


def supplies(text):
    return re.findall(r"^(vdd_\w+) vdd_\w+ 0 1.8$", text, re.MULTILINE)


def test_schematic_core_is_opened(tmp_path):
    corner = corner_with(tmp_path, OTHERS)
    assert power.netlist_core(corner) is None
    text, sources = power.block_deck(corner, CYCLES, "power")
    assert sorted(sources) == sorted(f"vdd_{cell.removeprefix('slicer_')}"
                                     for cell in OTHERS + BLOCKS)
    assert supplies(text) == sources
    for cell in BLOCKS:
        assert f"circuit/{cell}.sp" in text
    assert "circuit/slicer.sp" not in text
    assert re.search(r"^vdd\s", text, re.MULTILINE) is None

    # wire estimates stay capacitors on the opened core's nets
    assert re.search(r"^cxcore_cw_intp xcore_intp 0 \S+f$", text, re.MULTILINE)
    assert re.search(r"^cxcore_cw_ckg ckg 0 \S+f$", text, re.MULTILINE)
    assert re.search(r"^xcore_cw", text, re.MULTILINE) is None


def test_extracted_core_is_kept_whole(tmp_path):
    corner = corner_with(tmp_path, OTHERS, FLAT_CORE)
    assert power.netlist_core(corner) == "extraction"
    text, sources = power.block_deck(corner, CYCLES, "power")
    assert sources == ["vdd_bias", "vdd_clock", "vdd_core", "vdd_srlatch"]
    assert re.search(r"^xcore ckg .* vdd_core 0 slicer_core$", text, re.MULTILINE)
    assert "circuit/" not in text.replace(str(corner.netlist), "")
    saved = re.search(r"^save (.*)$", text, re.MULTILINE).group(1)
    assert saved.endswith("i(vdd_bias) i(vdd_clock) i(vdd_core) i(vdd_srlatch)")


def test_schematic_core_in_the_netlist_is_kept_whole(tmp_path):
    corner = corner_with(tmp_path, OTHERS + ["slicer_core"] + BLOCKS)
    assert power.netlist_core(corner) == "schematic"
    _, sources = power.block_deck(corner, CYCLES, "power")
    assert "vdd_core" in sources and "vdd_window" not in sources


@pytest.mark.parametrize("cells, extra", [(OTHERS, ""), (OTHERS, FLAT_CORE)],
                         ids=["opened core", "whole core"])
def test_enable_nodeset_follows_the_clock_gate(tmp_path, cells, extra):
    text, _ = power.block_deck(corner_with(tmp_path, cells, extra), CYCLES, "power")
    assert re.search(r"^xclock clk pd ckg vdd_clock 0 slicer_clock$", text, re.MULTILINE)
    assert re.search(r"^\.nodeset v\(xclock\.en\)=0 v\(xclock\.enb\)=1\.800$", text,
                     re.MULTILINE)
    assert "xdut." not in text


def test_netlist_with_loose_blocks_is_refused(tmp_path):
    # a block of the core defined twice would run on the netlist's copy
    corner = corner_with(tmp_path, OTHERS + ["slicer_window"])
    with pytest.raises(MeasureError):
        power.block_deck(corner, CYCLES, "power")


def test_missing_netlist_is_refused(tmp_path):
    corner = corner_with(tmp_path, OTHERS)
    corner.netlist = str(tmp_path / "absent.spice")
    with pytest.raises(bench.BenchError):
        power.netlist_core(corner)


def test_estimated_core_holds_the_schematic_instances():
    schematic, estimated = power.core_files()
    assert pathlib.Path(schematic).name == "slicer_core.sp"
    assert pathlib.Path(estimated).name == "slicer_core_estimated.sp"


@pytest.mark.parametrize("old, new", [("xlatch   cks intp intn", "xlatch   cks intn intp"),
                                      ("xdac     ndac vcas", "xdac2    ndac vcas")],
                         ids=["swapped nets", "renamed instance"])
def test_estimated_core_that_drifts_is_refused(tmp_path, monkeypatch, old, new):
    for name in ("slicer.sp", "slicer_core.sp"):
        (tmp_path / name).write_text((CIRCUIT / name).read_text())
    text = (CIRCUIT / "slicer_core_estimated.sp").read_text()
    assert old in text
    (tmp_path / "slicer_core_estimated.sp").write_text(text.replace(old, new))
    monkeypatch.setattr(power, "CIRCUIT", str(tmp_path))
    corner = corner_with(tmp_path, OTHERS)
    with pytest.raises(MeasureError):
        power.block_deck(corner, CYCLES, "power")
