# ----------------------------------------------------------------------------
# test_gates.py    Netlist checks of the gate-level logic bench
# ----------------------------------------------------------------------------

import importlib.util
import json
import pathlib

import pytest

BENCHES = pathlib.Path(__file__).parent.parent / "benches"

spec = importlib.util.spec_from_file_location("gates_bench", BENCHES / "gates.py")
gates = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gates)

BENCH = """\
module slicer_cal_tb;
    // dut.comment is not read
    slicer_cal dut (.clk (clk), .trim (trim));
    slicer_cal #(.WAIT (4)) spare (.clk (clk));
    always @(posedge dut.gclk) count = count + 1;
    initial $display("dut.quoted %b", dut.running);
    assign seen = spare.phase[0] && dut . busy;
endmodule
"""

NETLIST = """\
module slicer_cal(clk, busy, trim);
  wire _012_;
  input clk;
  output busy;
  output [4:0] trim;
  wire gclk;
  wire [1:0] phase;
  wire running;
  wire \\held[3] ;
  sky130_fd_sc_hd__dlclkp_1 clock_gate (
    .CLK(clk),
    .GATE(_012_),
    .GCLK(gclk)
  );
  sky130_fd_sc_hd__dfrtp_1 \\chain_select[1].one  (
    .CLK(gclk),
    .Q(_012_)
  );
  sky130_fd_sc_hd__nand2_1 _301_ (
    .A(clk),
    .Y(busy)
  );
  assign trim[3] = \\held[3] ;
endmodule
"""

RTL = """\
    sky130_fd_sc_hd__dlclkp_1 clock_gate (.GATE (enable), .CLK (clk), .GCLK (gclk));
    for (genvar index = 0; index < 3; index++) begin : chain_select
        sky130_fd_sc_hd__dfrtp_1 one (.CLK (gclk), .D (d), .RESET_B (!reset), .Q (q[index]));
    end
"""

LIBERTY = """\
library ("sky130_fd_sc_hd__ss_100C_1v60") {
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        area : 25.024;
        ff ("IQ", "IQ_N") { clocked_on : "CLK"; }
        pin ("Q") { timing () { cell_rise ("del_1_7_7") { } } }
    }
    cell ("sky130_fd_sc_hd__dlrtn_1") {
        latch ("IQ", "IQ_N") { enable : "!GATE_N"; }
    }
    cell ("sky130_fd_sc_hd__dlclkp_1") {
        clock_gating_integrated_cell : "latch_posedge";
        statetable ("CLK GATE", "IQ") { }
    }
    cell ("sky130_fd_sc_hd__nand2_1") {
        pin ("Y") { function : "(!A) | (!B)"; }
    }
}
"""


def stat_json(types, cells=None, area=5635.4048):
    module = {"num_cells": sum(types.values()) if cells is None else cells, "area": area,
              "sequential_area": 3678.528, "num_cells_by_type": types}
    return json.dumps({"creator": "Yosys", "modules": {"\\slicer_cal": module}})


# ----------------------------------------------------------------------------
# Hierarchical names
# ----------------------------------------------------------------------------

def test_references_of_every_instance():
    assert gates.references(BENCH) == {"gclk", "running", "phase", "busy"}


def test_reset_bench_reads_no_internal_name():
    text = "slicer_cal resting_low (.clk (clock_low), .busy (busy_low));\n"
    assert gates.references(text) == set()


def test_declared_nets_and_cells():
    names = gates.declared(NETLIST)
    assert {"gclk", "phase", "running", "held[3]", "clk", "trim", "clock_gate",
            "chain_select[1].one", "_301_"} <= names
    assert "assign" not in names and "module" not in names


def test_present_names_pass():
    gates.check_references({"slicer_cal_tb.sv": {"gclk", "running", "phase"}}, NETLIST)


def test_missing_name_fails():
    with pytest.raises(gates.GateError, match=r"no dut\.going, dut\.step, which slicer_cal_tb\.sv"):
        gates.check_references({"slicer_cal_tb.sv": {"gclk", "step", "going"}}, NETLIST)


def test_kit_cells_kept():
    gates.check_kit_cells(RTL, NETLIST)


def test_lost_kit_cell_fails():
    rtl = RTL + "    sky130_fd_sc_hd__mux2i_1 abort_pick (.A0 (a), .A1 (b), .S (q), .Y (y));\n"
    with pytest.raises(gates.GateError, match="mux2i_1 abort_pick"):
        gates.check_kit_cells(rtl, NETLIST)


def test_kit_cell_of_another_type_fails():
    rtl = RTL.replace("dlclkp_1", "sdlclkp_1")
    with pytest.raises(gates.GateError, match="sdlclkp_1 clock_gate"):
        gates.check_kit_cells(rtl, NETLIST)


# ----------------------------------------------------------------------------
# Synthesis script
# ----------------------------------------------------------------------------

def test_script_keeps_bench_names(tmp_path):
    text = gates.script("slicer_cal.sv", "cells.lib", {"gclk", "running", "phase"}, tmp_path)
    assert "setattr -set keep 1 w:gclk w:phase w:running\n" in text
    assert "splitnets w:* w:gclk w:phase w:running %u %u %d\n" in text
    assert text.index("setattr -set keep") < text.index("synth -flatten")
    assert "hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO" in text


def test_script_without_names(tmp_path):
    text = gates.script("slicer_cal.sv", "cells.lib", set(), tmp_path)
    assert "keep" not in text
    assert "\nsplitnets\n" in text


# ----------------------------------------------------------------------------
# Statistics
# ----------------------------------------------------------------------------

def test_sequential_cells():
    kinds, known = gates.sequential_cells(LIBERTY)
    assert kinds == {"sky130_fd_sc_hd__dfrtp_1": "ff", "sky130_fd_sc_hd__dlrtn_1": "latch"}
    assert len(known) == 4


def test_statistics():
    types = {"sky130_fd_sc_hd__dfrtp_1": 147, "sky130_fd_sc_hd__dlrtn_1": 6,
             "sky130_fd_sc_hd__dlclkp_1": 1, "sky130_fd_sc_hd__nand2_1": 41}
    found = gates.statistics("\n" + stat_json(types), LIBERTY)
    assert found == {"cells": 195, "area_um2": pytest.approx(5635.4048), "flip_flops": 147,
                     "latches": 6}


def test_unknown_cell_fails():
    types = {"sky130_fd_sc_hd__dfrtp_1": 2, "$_AND_": 1}
    with pytest.raises(gates.GateError, match=r"outside the Liberty file: \$_AND_"):
        gates.statistics(stat_json(types), LIBERTY)


def test_cell_total_must_match():
    with pytest.raises(gates.GateError, match="by type"):
        gates.statistics(stat_json({"sky130_fd_sc_hd__nand2_1": 3}, cells=4), LIBERTY)


@pytest.mark.parametrize("area", [0.0, float("nan")])
def test_bad_area_fails(area):
    with pytest.raises(gates.GateError, match="area"):
        gates.statistics(stat_json({"sky130_fd_sc_hd__nand2_1": 3}, area=area), LIBERTY)


@pytest.mark.parametrize("text", ["", "stat ended early", '{"modules": {}}', '{"modules": {"\\\\slicer_cal": {}}}',
                                  '{"modules": {"\\\\slicer_cal": {"num_cells": 1, "area": 2.0, '
                                  '"num_cells_by_type": [1]}}}'])
def test_unreadable_statistics_fail(text):
    with pytest.raises(gates.GateError, match="unreadable"):
        gates.statistics(text, LIBERTY)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def run_main(monkeypatch, capsys, **changes):
    result = {name: 0 for name in (*gates.logic.BENCH_FIGURES, *gates.logic.RESET_FIGURES)}
    result.update(residual_worst_mv=1.1335, cells=303, area_um2=3149.2704, flip_flops=68, latches=0)
    result.update(changes)
    monkeypatch.setattr(gates, "measure", lambda folder: result)
    status = gates.main(["unused"])
    return status, capsys.readouterr()


def test_figures_printed_once_each(monkeypatch, capsys):
    status, printed = run_main(monkeypatch, capsys)
    assert status == 0
    lines = printed.out.splitlines()
    assert lines[:2] == ["failures = 0", "reset_unknown = 0"]
    assert "residual_worst_mv = 1.1335" in lines and "area_um2 = 3149.2704" in lines
    names = [line.split(" = ")[0] for line in lines]
    assert sorted(names) == sorted({*gates.logic.BENCH_FIGURES, *gates.logic.RESET_FIGURES,
                                    "cells", "area_um2", "flip_flops", "latches"})


@pytest.mark.parametrize("name", ["failures", "reset_unknown"])
def test_failed_check_fails(monkeypatch, capsys, name):
    status, printed = run_main(monkeypatch, capsys, **{name: 2})
    assert status == 1
    assert f"{name} = 2" in printed.out.splitlines()
    assert "on the netlist" in printed.err


def test_bench_error_fails(monkeypatch, capsys):
    def broken(folder):
        raise gates.GateError("Yosys wrote no slicer_cal_gates.v")
    monkeypatch.setattr(gates, "measure", broken)
    assert gates.main(["unused"]) == 1
    assert "wrote no" in capsys.readouterr().err


def test_no_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert gates.main([]) == 2


# ----------------------------------------------------------------------------
# Whole run
# ----------------------------------------------------------------------------

def test_netlist_passes_both_benches(tmp_path, capsys):
    assert gates.main([str(tmp_path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert figures["failures"] == "0" and figures["reset_unknown"] == "0"
