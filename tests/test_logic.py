# ----------------------------------------------------------------------------
# test_logic.py    Log parsing of the logic bench runner
# ----------------------------------------------------------------------------

import importlib.util
import pathlib

import pytest

BENCHES = pathlib.Path(__file__).parent.parent / "benches"

spec = importlib.util.spec_from_file_location("logic_bench", BENCHES / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

BENCH_LOG = """\
case start: wait 65.5 cycles, codes 16 8 12 14 15 14h 14, stored 14
MISS tie: 1 of 20 calibrations kept the larger residual
residual_worst_mv = 1.3364
residual_over = 2
misses = 1
failures = 3
slicer_cal_tb.sv:751: $finish called at 84845000 (1ps)
"""


def test_figures_of_a_finished_log():
    found = logic.counts(logic.figures(BENCH_LOG, logic.BENCH_FIGURES), ("residual_over", "misses", "failures"))
    assert found == {"residual_worst_mv": pytest.approx(1.3364), "residual_over": 2, "misses": 1, "failures": 3}


@pytest.mark.parametrize("name", logic.BENCH_FIGURES)
def test_missing_line_fails(name):
    text = "\n".join(line for line in BENCH_LOG.splitlines() if not line.startswith(name))
    with pytest.raises(logic.LogicError, match="did not run to its end"):
        logic.figures(text, logic.BENCH_FIGURES)


@pytest.mark.parametrize("value", ["3x", "nan", "inf", "-"])
def test_garbled_number_fails(value):
    text = BENCH_LOG.replace("failures = 3", f"failures = {value}")
    with pytest.raises(logic.LogicError):
        logic.figures(text, logic.BENCH_FIGURES)


def test_repeated_line_fails():
    with pytest.raises(logic.LogicError, match="twice"):
        logic.figures(BENCH_LOG + "failures = 0\n", logic.BENCH_FIGURES)


@pytest.mark.parametrize("value", [-1.0, 0.5])
def test_count_must_be_whole(value):
    with pytest.raises(logic.LogicError, match="not a count"):
        logic.counts({"reset_unknown": value}, ("reset_unknown",))


def test_reset_figure():
    text = "checks = 4\nreset_unknown = 0\n"
    assert logic.counts(logic.figures(text, logic.RESET_FIGURES), logic.RESET_FIGURES) == {
        "reset_unknown": 0}
    with pytest.raises(logic.LogicError):
        logic.figures("checks = 4\n", logic.RESET_FIGURES)


def test_compile_error_fails(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module broken; initial begin $display(\"x\") end endmodule\n")
    with pytest.raises(logic.LogicError):
        logic.compile_bench("broken", [source], tmp_path)


def test_missing_source_fails(tmp_path):
    with pytest.raises(logic.LogicError, match="missing source"):
        logic.compile_bench("absent", [tmp_path / "absent.sv"], tmp_path)


def test_no_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main([]) == 2


def test_missing_kit_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(logic.LogicError, match="PDK_ROOT"):
        logic.cell_models()
