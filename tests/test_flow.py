# ----------------------------------------------------------------------------
# test_flow.py    Flow reports and the calibration run's reading
# ----------------------------------------------------------------------------

import re
import sys

import numpy as np
import pytest

from benches import calsim, flow
from benches.flow import FlowError
from uvea import bench
from uvea.measure import MeasureError

ROUTE_LOG = """\
[INFO DRT-0195] Start 1st optimization iteration.
    Completing 100% with 78 violations.
[INFO DRT-0199]   Number of violations = 78.
Viol/Layer        met1   met2
Short               67      0
[INFO DRT-0195] Start 3rd guides tiles iteration.
    Completing 100% with 3 violations.
[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0198] Complete detail routing.
"""

DRC_REPORT = """\
violation type: Short
	srcs: net12 net40
	bbox = ( 10.2, 4.1 ) - ( 10.4, 4.3 ) on Layer met1
violation type: Metal Spacing
	srcs: net7
	bbox = ( 2.0, 8.1 ) - ( 2.1, 8.2 ) on Layer met2
"""

ANNOTATION = """\
=== annotation
Found 2 unannotated drivers.
 clkload0/X
 clkload1/Y
Found 0 partially unannotated drivers.
"""


def timing_report(setup=("0.1234",), hold=("0.0567",), checks=(), annotation=ANNOTATION):
    lines = ["OpenSTA 3.1.0", annotation.rstrip("\n"), "=== checks", *checks, "=== setup"]
    lines += [f"worst slack max {value}" for value in setup]
    lines += ["=== hold"]
    lines += [f"worst slack min {value}" for value in hold]
    lines += ["=== end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Router
# ----------------------------------------------------------------------------

def test_last_router_pass_gives_the_count():
    assert flow.route_violations(ROUTE_LOG, "") == 3


def test_clean_route_gives_zero():
    log = "[INFO DRT-0199]   Number of violations = 0.\n[INFO DRT-0198] Complete detail routing.\n"
    assert flow.route_violations(log, "") == 0


def test_drc_report_larger_than_log_wins():
    log = "[INFO DRT-0199]   Number of violations = 0.\n[INFO DRT-0198] Complete detail routing.\n"
    assert flow.route_violations(log, DRC_REPORT) == 2


def test_log_larger_than_drc_report_wins():
    assert flow.route_violations(ROUTE_LOG, DRC_REPORT) == 3


def test_garbled_router_count_fails():
    log = ROUTE_LOG.replace("= 3.", "= 3x.")
    with pytest.raises(FlowError, match="unparsed"):
        flow.route_violations(log, "")


def test_router_log_without_count_fails():
    with pytest.raises(FlowError, match="no violation count"):
        flow.route_violations("[INFO DRT-0198] Complete detail routing.\n", "")


def test_unfinished_route_fails():
    log = ROUTE_LOG.replace("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(FlowError, match="completed"):
        flow.route_violations(log, "")


# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------

def test_known_report_gives_its_slacks():
    assert flow.corner_slacks(timing_report()) == (pytest.approx(0.1234), pytest.approx(0.0567))


def test_negative_slack_keeps_its_sign():
    setup, hold = flow.corner_slacks(timing_report(setup=("-2.5750",), hold=("-0.0100",)))
    assert setup == pytest.approx(-2.575)
    assert hold == pytest.approx(-0.01)


@pytest.mark.parametrize("order", [("0.3000", "-0.2000"), ("-0.2000", "0.3000")])
def test_worst_of_unequal_setup_slacks(order):
    assert flow.corner_slacks(timing_report(setup=order))[0] == pytest.approx(-0.2)


@pytest.mark.parametrize("order", [("0.0400", "0.0100"), ("0.0100", "0.0400")])
def test_worst_of_unequal_hold_slacks(order):
    assert flow.corner_slacks(timing_report(hold=order))[1] == pytest.approx(0.01)


def test_setup_and_hold_are_not_swapped():
    setup, hold = flow.corner_slacks(timing_report(setup=("0.9000",), hold=("0.1000",)))
    assert (setup, hold) == (pytest.approx(0.9), pytest.approx(0.1))


@pytest.mark.parametrize("section", ["annotation", "checks", "setup", "hold", "end"])
def test_missing_section_fails(section):
    text = timing_report().replace(f"=== {section}\n", "")
    with pytest.raises(FlowError):
        flow.corner_slacks(text)


def test_empty_slack_section_fails():
    with pytest.raises(FlowError, match="no max slack"):
        flow.corner_slacks(timing_report(setup=()))


@pytest.mark.parametrize("value", ["0.12.3", "abc", "INF", "nan"])
def test_garbled_or_infinite_slack_fails(value):
    with pytest.raises(FlowError):
        flow.corner_slacks(timing_report(hold=(value,)))


def test_stray_line_in_slack_section_fails():
    text = timing_report().replace("=== hold\n", "=== hold\nWarning: no paths\n")
    with pytest.raises(FlowError, match="unparsed"):
        flow.corner_slacks(text)


def test_setup_check_warning_fails():
    report = timing_report(checks=("Warning: There is 1 unconstrained endpoint.", "  pd_meta/D"))
    with pytest.raises(FlowError, match="check_setup"):
        flow.corner_slacks(report)


def test_unannotated_logic_driver_fails():
    annotation = ANNOTATION.replace(" clkload1/Y", " _411_/Y")
    with pytest.raises(FlowError, match="parasitics"):
        flow.corner_slacks(timing_report(annotation=annotation))


def test_partially_annotated_driver_fails():
    annotation = ANNOTATION.replace("Found 0 partially", "Found 1 partially")
    with pytest.raises(FlowError):
        flow.corner_slacks(timing_report(annotation=annotation))


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def test_failed_command_fails(tmp_path):
    with pytest.raises(FlowError, match="exited 3"):
        flow.run([sys.executable, "-c", "raise SystemExit(3)"], tmp_path / "log", 60)


def test_command_past_its_limit_fails(tmp_path):
    with pytest.raises(FlowError, match="limit"):
        flow.run([sys.executable, "-c", "import time; time.sleep(30)"], tmp_path / "log", 0.5)


def test_missing_output_fails(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        flow.read(str(tmp_path / "6_final.spef"))


# ----------------------------------------------------------------------------
# Calibration run
# ----------------------------------------------------------------------------

VDD = 1.8
STEP = 50e-12


def calibration_waves(code, done, cycles=40, before=16, half_from=None, moved=None):
    """Bridge outputs of a calibration that raises busy at the start cycle,
    stores code on the rising edge two cycles ahead of done and drops busy
    at cycle done."""
    time = np.arange(0.0, bench.edge_time(cycles) + 1e-9, STEP)
    busy = np.zeros_like(time)
    for index in range(calsim.START_CYCLE, done):
        busy[(time >= bench.edge_time(index) + 0.3e-9)
             & (time < bench.edge_time(index + 1) + 0.3e-9)] = VDD
    stored = time >= bench.edge_time(done - 2) + 0.3e-9
    words = np.where(stored, code, before)
    if moved is not None:
        words = np.where(time >= bench.edge_time(moved) + 0.3e-9, code ^ 1, words)
    waves = {"time": time, "v(busy)": busy}
    for bit in range(bench.TRIM_BITS):
        waves[f"v(trim{bit})"] = VDD * ((words >> bit) & 1)
    half = np.zeros_like(time)
    if half_from is not None:
        half[time >= bench.edge_time(half_from) + 0.3e-9] = VDD
    waves["v(trimh)"] = half
    return waves


def test_stored_code_and_end_cycle():
    assert calsim.stored_code(calibration_waves(13, 30), VDD, 40) == (13, 30)


@pytest.mark.parametrize("code", [0, 1, 16, 30, 31])
def test_every_bit_of_the_code_is_read(code):
    assert calsim.stored_code(calibration_waves(code, 25), VDD, 40)[0] == code


def test_calibration_that_never_ends_fails():
    waves = calibration_waves(13, 40, cycles=40)
    with pytest.raises(bench.BenchError, match="did not end"):
        calsim.stored_code(waves, VDD, 40)


def test_busy_before_start_fails():
    waves = calibration_waves(13, 30)
    waves["v(busy)"][waves["time"] < bench.edge_time(1) + 1e-9] = VDD
    with pytest.raises(bench.BenchError, match="before start"):
        calsim.stored_code(waves, VDD, 40)


def test_trimh_left_high_fails():
    with pytest.raises(bench.BenchError, match="trimh"):
        calsim.stored_code(calibration_waves(13, 30, half_from=20), VDD, 40)


def test_code_that_moves_after_busy_fell_fails():
    with pytest.raises(bench.BenchError, match="moves"):
        calsim.stored_code(calibration_waves(13, 30, moved=35), VDD, 40)


def test_undecided_trim_level_fails():
    waves = calibration_waves(13, 30)
    waves["v(trim2)"] = np.full_like(waves["time"], VDD / 2)
    with pytest.raises(MeasureError):
        calsim.stored_code(waves, VDD, 40)


def test_deck_orders_the_controller_ports_and_sets_delays():
    corner = bench.Corner(name="tt", vdd=VDD, temp=27, vcm=1.2, header="header.spice",
                          netlist="cells.spice", folder="/nonexistent")
    deck = calsim.calibration_deck(corner, "/run/slicer_cal.vvp", cycles=20)
    assert "[clk resets pd starts qff 0 0 0 0 0 0]" in deck
    assert "+ [dbusy dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 dtrimh] controller" in deck
    assert "[busy trims4 trims3 trims2 trims1 trims0 trimsh] fromlogic" in deck
    assert 'sim_args=["/run/slicer_cal.vvp"] delay=3.00e-10' in deck
    assert "rise_delay=1.0e-12 fall_delay=1.0e-12" in deck
    assert f"tran {bench.STEP:.3e} {bench.edge_time(20):.6e}" in deck


def test_deck_raises_reset_after_time_zero():
    corner = bench.Corner(name="tt", vdd=VDD, temp=27, vcm=1.2, header="header.spice",
                          netlist="cells.spice", folder="/nonexistent")
    deck = calsim.calibration_deck(corner, "image.vvp", cycles=20)
    line = next(line for line in deck.splitlines() if line.startswith("vreset "))
    numbers = [float(x) for x in re.search(r"pwl\((.*)\)", line).group(1).split()]
    points = list(zip(numbers[0::2], numbers[1::2]))
    assert points[0] == (0.0, 0.0)
    rising = next(time for time, value in points if value == pytest.approx(VDD))
    assert 0 < rising < bench.PREROLL
    assert points[-1][1] == 0.0


HEADER = """\
module slicer_cal (
    input  logic       clk,
    input  logic       reset,
    input  logic       pd,
    input  logic       start,
    output logic       busy,
    input  logic       q,
    input  logic       load,
    input  logic [4:0] load_code,
    output logic [4:0] trim,
    output logic       trimh
);
"""


def test_controller_ports_match_the_bridge_order():
    assert calsim.ports(HEADER) == calsim.PORTS


def test_swapped_ports_are_seen():
    swapped = HEADER.replace("input  logic       pd,\n    input  logic       start,",
                             "input  logic       start,\n    input  logic       pd,")
    assert calsim.ports(swapped) != calsim.PORTS


def test_narrower_code_port_is_seen():
    narrow = HEADER.replace("[4:0] trim,", "[3:0] trim,")
    assert calsim.ports(narrow) != calsim.PORTS


def test_unparsed_port_fails():
    with pytest.raises(bench.BenchError, match="unparsed"):
        calsim.ports(HEADER.replace("input  logic       q,", "input wire q,"))
