# ----------------------------------------------------------------------------
# test_tables.py    Parser and lookup tests of the sizing tables
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from uvea import tables

CASES = Path(__file__).parent / "cases" / "tables"


# ----------------------------------------------------------------------------
# Lookup
# ----------------------------------------------------------------------------

def test_lookup_known_answer():
    table = tables.load(CASES, "tt", "nfet_01v8", 0.15)
    assert tables.lookup(table, "id_per_um", "gm_id", 12.0) == pytest.approx(5.5e-6)
    assert tables.lookup(table, "vgs", "id_per_um", 5.5e-7) == pytest.approx(0.25)


def test_lookup_uses_strong_inversion_side_of_peak():
    table = tables.load(CASES, "tt", "nfet_01v8", 0.15)
    assert tables.lookup(table, "vgs", "gm_id", 17.0) == pytest.approx(0.225)


@pytest.mark.parametrize("value", [21.0, 5.0, float("nan")])
def test_lookup_outside_table_raises(value):
    table = tables.load(CASES, "tt", "nfet_01v8", 0.15)
    with pytest.raises(ValueError):
        tables.lookup(table, "id_per_um", "gm_id", value)


def test_load_selects_drain_voltage():
    assert np.all(tables.load(CASES, "tt", "nfet_01v8", 0.15)["vds"] == 0.9)
    tail = tables.load(CASES, "tt", "nfet_01v8", 0.15, vds=0.3)
    assert tail["gm_id"][3] == 13.0
    with pytest.raises(ValueError):
        tables.load(CASES, "tt", "nfet_01v8", 0.15, vds=0.5)


def test_delay_known_answer():
    assert tables.delay(CASES, "tt", "inv", 4, "rise") == 66.0
    with pytest.raises(ValueError):
        tables.delay(CASES, "tt", "inv", 8, "rise")


# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------

def test_missing_table_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        tables.load(tmp_path, "tt", "nfet_01v8", 0.15)
    with pytest.raises(FileNotFoundError):
        tables.delay(tmp_path, "tt", "inv", 1, "rise")


def test_non_numeric_table_row_raises():
    with pytest.raises(ValueError, match="not a number"):
        tables.load(CASES, "tt", "pfet_01v8", 0.15)


def test_wrdata_parses():
    sweep = tables.read_wrdata(CASES / "sweep.dat", ["v(g)", "id", "gm"])
    assert sweep["gm"][2] == pytest.approx(7.69019013e-11)


@pytest.mark.parametrize("name, message", [
    ("sweep_garbled.dat", "non-finite"),
    ("sweep_truncated.dat", "fields"),
    ("sweep_no_gm.dat", "no column gm"),
])
def test_garbled_wrdata_raises(name, message):
    with pytest.raises(ValueError, match=message):
        tables.read_wrdata(CASES / name, ["v(g)", "id", "gm", "gds", "vth"])


def test_short_sweep_never_becomes_table():
    sweep = tables.read_wrdata(CASES / "sweep.dat", ["v(g)", "id", "gm", "gds", "vth"])
    ramp = tables.read_wrdata(CASES / "ramp.dat", ["v(g)", "i(vgate)"])
    with pytest.raises(ValueError, match="expected 181"):
        tables.gmid_block(sweep, ramp, 1e-12, 0.9, 1.8, 1)


def test_ngspice_log_checks():
    tables.check_log((CASES / "ngspice_clean.log").read_text())
    for name in ("ngspice_error.log", "ngspice_unfinished.log"):
        with pytest.raises(tables.SimulationError):
            tables.check_log((CASES / name).read_text())


def test_failed_run_writes_nothing(tmp_path, monkeypatch):
    def failing_sweep(runs, corner, device, length):
        raise tables.SimulationError("nokit: ngspice exited 1")

    monkeypatch.setattr(tables, "gmid_job", failing_sweep)
    monkeypatch.setattr(tables, "delay_job", lambda runs, corner: (corner["name"], [], []))
    with pytest.raises(tables.SimulationError):
        tables.build(tmp_path)
    assert not list(tmp_path.glob("*.csv"))


# ----------------------------------------------------------------------------
# Model header
# ----------------------------------------------------------------------------

def test_header_matches_signoff_pattern():
    corners = tables.read_corners()
    assert tables.model_header(corners["tt"]) == (CASES / "header_tt.spice").read_text()
    slow = tables.model_header(corners["ss_cold"])
    for name in ("parameters_fet_ss", "parameters_res_high", "parameters_cap_high",
                 "corners/ss.spice", "corners/ss/specialized_cells",
                 "res_high__cap_high.spice", "res_high__cap_high__lin.spice"):
        assert name in slow
    assert ".temp -40" in slow
