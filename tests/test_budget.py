# ----------------------------------------------------------------------------
# test_budget.py    Decision-time chain budget
# ----------------------------------------------------------------------------

import pytest

from uvea import budget, tables


def write_delays(folder, scale=1.0):
    rows = ["# unit gate delays",
            "corner,gate,fanout,edge,delay_ps,input_slew_ps,output_slew_ps,driver_wp,driver_wn"]
    for corner in budget.CORNERS:
        for gate in tables.GATES:
            for count in budget.FANOUTS:
                for edge in ("rise", "fall"):
                    delay = scale * (10 * count + (5 if edge == "rise" else 0))
                    rows.append(f"{corner},{gate},{count},{edge},{delay},30,30,1,1")
    (folder / "delays.csv").write_text("\n".join(rows) + "\n")


def test_fanout_counts_gate_and_wire():
    assert budget.fanout(2, 3.3, 0) == pytest.approx(1.0)
    assert budget.fanout(1, 0, budget.GATE_FF_UM * budget.UNIT_GATE) == pytest.approx(1.0)
    with pytest.raises(ValueError):
        budget.fanout(0, 1, 0)


def test_stage_delay_interpolates_each_edge(tmp_path):
    write_delays(tmp_path)
    assert budget.stage_delay(tmp_path, "ss_cold", "inv", "fall", 3) == pytest.approx(30)
    assert budget.stage_delay(tmp_path, "ss_hot", "inv", "rise", 1.5) == pytest.approx(20)
    with pytest.raises(ValueError):
        budget.stage_delay(tmp_path, "ss_cold", "inv", "rise", 9)


def test_chain_total_follows_the_tables(tmp_path):
    write_delays(tmp_path, scale=2.0)
    rows = budget.chain(tmp_path, [("one", "inv", "fall", 1, budget.UNIT_GATE * 2, 0)])
    assert rows[0][2]["ss_cold"] == pytest.approx(40)


def test_missing_tables_fail(tmp_path):
    with pytest.raises(OSError):
        budget.chain(tmp_path, budget.CLOCK_PATH)
