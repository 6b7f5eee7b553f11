# ----------------------------------------------------------------------------
# tables.py    gm/ID and delay tables from ngspice sweeps
# ----------------------------------------------------------------------------

import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

ROOT            = Path(__file__).resolve().parents[1]
LIMITS          = ROOT / "signoff" / "slicer.limits.toml"
COMBINED        = "$PDK_ROOT/sky130A/libs.tech/combined"
CELL_LIBRARY    = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

DEVICES         = ("nfet_01v8", "pfet_01v8")
LENGTHS         = (0.15, 0.2, 0.25, 0.5, 1.0, 2.0)
WIDTH           = 5.0
TAIL_VDS        = 0.3
VGS_STEP        = 0.01
RAMP_RATE       = 1e8                   # V/s, gate ramp for cgg
RAMP_MARGIN     = 0.1

DELAY_CORNERS   = ("tt", "ss_cold", "ss_hot")
GATES           = ("inv", "nand2_a", "nand2_b")
FANOUTS         = (1, 2, 4, 8)
EDGES           = ("rise", "fall")
INPUT_SLEW      = 30e-12
SOURCE_EDGE     = 30e-12
DRIVER_SCALES   = (0.65, 0.8, 1.0, 1.4, 2.0, 2.8, 4.0)
TRIM_FACTORS    = (0.7, 0.8, 0.9, 1.0, 1.15, 1.3, 1.5)
DRIVER_FANOUT   = 4
FLOP            = "sky130_fd_sc_hd__dfxtp_1"
FLOP_EDGE       = 100e-12

NFET_UNIT       = 0.65
PFET_UNIT       = 1.0
UNIT_LENGTH     = 0.15
DIFFUSION       = 0.29

PULSE_RISE      = 0.3e-9
PULSE_FALL      = 1.5e-9
STOP_TIME       = 2.7e-9
MAX_STEP        = 1e-12

MAX_PROCESSES   = 2

TABLE_COLUMNS = ("vds", "vgs", "vth", "vov", "id_per_um", "gm_id",
                 "gds_per_um", "gm_gds", "cgg_per_um", "ioff_per_um")
DELAY_COLUMNS = ("corner", "gate", "fanout", "edge", "delay_ps",
                 "input_slew_ps", "output_slew_ps", "driver_wp", "driver_wn")
CAP_COLUMNS   = ("corner", "cell", "pin", "clk", "edge", "cap_ff")

# ngspice often exits 0 after these, so its log is scanned as well
FAILURE_PATTERN = re.compile(
    r"error:|simulation\(s\) aborted|timestep too small|singular matrix"
    r"|no such vector|gmin stepping failed|source stepping failed"
    r"|unknown subckt|could not find",
    re.IGNORECASE)
END_MARK = "tables_end"


class SimulationError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Corners and model header
# ----------------------------------------------------------------------------

def read_corners(path=LIMITS):
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    corners = {}
    for entry in data.get("corner", []):
        for key in ("name", "process", "vdd", "temp"):
            if key not in entry:
                raise ValueError(f"{path}: corner without {key}: {entry}")
        corners[entry["name"]] = entry
    if not corners:
        raise ValueError(f"{path}: no corners")
    return corners


def _spread(corner, kind):
    level = corner.get(kind)
    if level is None:
        return "nom", "typical"
    if level in ("high", "low"):
        return level, level
    raise ValueError(f"corner {corner['name']}: unknown {kind} level {level!r}")


def model_header(corner):
    process = corner["process"]
    res_parameter, res_rescap = _spread(corner, "res")
    cap_parameter, cap_rescap = _spread(corner, "cap")
    rescap = f"res_{res_rescap}__cap_{cap_rescap}"
    includes = [
        f"continuous/parameters_fet_{process}.spice",
        f"continuous/parameters_res_{res_parameter}.spice",
        f"continuous/parameters_cap_{cap_parameter}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{process}.spice",
        f"corners/{process}/specialized_cells.spice",
        f"rescap/{rescap}.spice",
        f"rescap/{rescap}__lin.spice",
    ]
    lines = [
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    lines += [f".include {COMBINED}/{name}" for name in includes]
    lines.append(f".temp {corner['temp']}")
    return "\n".join(lines) + "\n"


def check_includes(text):
    if "PDK_ROOT" not in os.environ:
        raise SimulationError("PDK_ROOT is not set")
    for match in re.finditer(r"^\.include\s+(\S+)", text, re.MULTILINE):
        path = Path(os.path.expandvars(match.group(1)))
        if not path.is_file():
            raise SimulationError(f"missing model file {path}")


# ----------------------------------------------------------------------------
# ngspice runs and their output
# ----------------------------------------------------------------------------

def check_log(log, name="ngspice"):
    match = FAILURE_PATTERN.search(log)
    if match:
        line = log[log.rfind("\n", 0, match.start()) + 1:].split("\n", 1)[0]
        raise SimulationError(f"{name}: {line.strip()}")
    if END_MARK not in log:
        raise SimulationError(f"{name}: control block did not finish")


def run_deck(folder, deck):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    check_includes(deck)
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder,
                            capture_output=True, text=True, env=environment)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{folder.name}: ngspice exited {result.returncode}")
    check_log(log, folder.name)


def read_wrdata(path, columns):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path}: no data")
    header = lines[0]
    for name in columns:
        if name not in header:
            raise ValueError(f"{path}: no column {name}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: non-numeric line") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: non-finite value")
        rows.append(values)
    data = np.array(rows)
    return {name: data[:, header.index(name)] for name in columns}


def junction(width):
    area = DIFFUSION * width
    perimeter = 2 * (width + DIFFUSION)
    return f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"


# ----------------------------------------------------------------------------
# gm/ID sweeps
# ----------------------------------------------------------------------------

def vgs_grid(vdd):
    return np.round(np.arange(round(vdd / VGS_STEP) + 1) * VGS_STEP, 9)


def gmid_deck(corner, device, length):
    sign = 1 if device.startswith("n") else -1
    vdd = corner["vdd"]
    model = f"@m.xm1.msky130_fd_pr__{device}"
    ramp_start = -RAMP_MARGIN
    ramp_stop = vdd + RAMP_MARGIN
    ramp_time = (ramp_stop - ramp_start) / RAMP_RATE
    parameters = ("id", "gm", "gds", "vth")
    saves = " ".join(f"{model}[{name}]" for name in parameters)
    lets = "\n".join(f"let {name} = {model}[{name}]" for name in parameters)
    return f"""gm/ID sweep {device} L={length:g} W={WIDTH:g} at {corner['name']}
{model_header(corner)}
Vdrain d 0 {sign * vdd / 2:.6g}
Vgate  g 0 dc 0 pwl(0 {sign * ramp_start:.6g} {ramp_time:.6g} {sign * ramp_stop:.6g})
Xm1 d g 0 0 sky130_fd_pr__{device} w={WIDTH:g} l={length:g} nf=1 {junction(WIDTH)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save g i(vgate) i(vdrain) {saves}

* half-supply drain
dc vgate 0 {sign * vdd:.6g} {sign * VGS_STEP:.6g}
{lets}
wrdata sweep_mid.dat v(g) {' '.join(parameters)}
tran {ramp_time / 2000:.6g} {ramp_time:.6g} 0 {ramp_time / 2000:.6g}
wrdata ramp_mid.dat v(g) i(vgate)

* tail drain
alter vdrain dc = {sign * TAIL_VDS:.6g}
dc vgate 0 {sign * vdd:.6g} {sign * VGS_STEP:.6g}
{lets}
wrdata sweep_tail.dat v(g) {' '.join(parameters)}
tran {ramp_time / 2000:.6g} {ramp_time:.6g} 0 {ramp_time / 2000:.6g}
wrdata ramp_tail.dat v(g) i(vgate)

* off current at full drain
alter vdrain dc = {sign * vdd:.6g}
op
let ioff = {-sign} * i(vdrain)
wrdata ioff.dat ioff
echo {END_MARK}
.endc
.end
"""


def gmid_block(sweep, ramp, ioff, vds, vdd, sign):
    grid = vgs_grid(vdd)
    vgs = sign * sweep["v(g)"]
    if len(vgs) != len(grid) or np.max(np.abs(vgs - grid)) > 1e-6:
        raise ValueError(f"sweep has {len(vgs)} points, expected {len(grid)} from 0 to {vdd} V")

    ramp_vgs = sign * ramp["v(g)"]
    if np.any(np.diff(ramp_vgs) <= 0) or ramp_vgs[0] > 0 or ramp_vgs[-1] < vdd:
        raise ValueError("gate ramp does not rise steadily across the sweep")
    gate_current = -sign * ramp["i(vgate)"]
    cgg = np.interp(grid, ramp_vgs, gate_current) / RAMP_RATE
    if np.any(cgg <= 0):
        raise ValueError("gate capacitance not positive")

    current = np.abs(sweep["id"])
    gm = np.abs(sweep["gm"])
    gds = np.abs(sweep["gds"])
    vth = np.abs(sweep["vth"])
    if np.any(current <= 0) or np.any(gds <= 0):
        raise ValueError("drain current or output conductance not positive")
    return {
        "vds":         np.full(len(grid), vds),
        "vgs":         grid,
        "vth":         vth,
        "vov":         grid - vth,
        "id_per_um":   current / WIDTH,
        "gm_id":       gm / current,
        "gds_per_um":  gds / WIDTH,
        "gm_gds":      gm / gds,
        "cgg_per_um":  cgg / WIDTH,
        "ioff_per_um": np.full(len(grid), ioff / WIDTH),
    }


def gmid_job(runs, corner, device, length):
    name = f"{corner['name']}_{device}_l{length:g}"
    folder = runs / name
    run_deck(folder, gmid_deck(corner, device, length))

    sign = 1 if device.startswith("n") else -1
    parameters = ("v(g)", "id", "gm", "gds", "vth")
    ioff = float(read_wrdata(folder / "ioff.dat", ["ioff"])["ioff"][0])
    if ioff <= 0:
        raise ValueError(f"{name}: off current not positive")
    blocks = []
    for label, vds in (("mid", corner["vdd"] / 2), ("tail", TAIL_VDS)):
        sweep = read_wrdata(folder / f"sweep_{label}.dat", parameters)
        ramp = read_wrdata(folder / f"ramp_{label}.dat", ["v(g)", "i(vgate)"])
        try:
            blocks.append(gmid_block(sweep, ramp, ioff, vds, corner["vdd"], sign))
        except ValueError as error:
            raise ValueError(f"{name} {label}: {error}") from None
    table = {column: np.concatenate([block[column] for block in blocks])
             for column in TABLE_COLUMNS}
    return name, table


# ----------------------------------------------------------------------------
# Gate delays and flip-flop input capacitance
# ----------------------------------------------------------------------------

# The driver's pull-down is stacked because a single nfet of the smallest
# binned width (0.42 um) still gives a falling edge faster than 30 ps at tt.
def gate_cells():
    n, p, length = NFET_UNIT, PFET_UNIT, UNIT_LENGTH
    return f"""
.subckt unit_inv a y vdd vss
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={p:g} l={length:g} {junction(p)}
Xn y a vss vss sky130_fd_pr__nfet_01v8 w={n:g} l={length:g} {junction(n)}
.ends

.subckt unit_nand2 a b y vdd vss
Xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={p:g} l={length:g} {junction(p)}
Xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={p:g} l={length:g} {junction(p)}
Xna y a stack vss sky130_fd_pr__nfet_01v8 w={n:g} l={length:g} {junction(n)}
Xnb stack b vss vss sky130_fd_pr__nfet_01v8 w={n:g} l={length:g} {junction(n)}
.ends

.subckt driver a y vdd vss pscale=1 nscale=1
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={{{p:g}*pscale}} l={length:g}
+ ad={{{DIFFUSION * p:g}*pscale}} as={{{DIFFUSION * p:g}*pscale}}
+ pd={{2*({p:g}*pscale+{DIFFUSION:g})}} ps={{2*({p:g}*pscale+{DIFFUSION:g})}}
Xna y a stack vss sky130_fd_pr__nfet_01v8 w={{{n:g}*nscale}} l={length:g}
+ ad={{{DIFFUSION * n:g}*nscale}} as={{{DIFFUSION * n:g}*nscale}}
+ pd={{2*({n:g}*nscale+{DIFFUSION:g})}} ps={{2*({n:g}*nscale+{DIFFUSION:g})}}
Xnb stack a vss vss sky130_fd_pr__nfet_01v8 w={{{n:g}*nscale}} l={length:g}
+ ad={{{DIFFUSION * n:g}*nscale}} as={{{DIFFUSION * n:g}*nscale}}
+ pd={{2*({n:g}*nscale+{DIFFUSION:g})}} ps={{2*({n:g}*nscale+{DIFFUSION:g})}}
.ends
"""


def stage(label, gate, fanout, pscale, nscale):
    dut = {
        "inv":     f"Xdut_{label} in_{label} out_{label} vdd 0 unit_inv",
        "nand2_a": f"Xdut_{label} in_{label} vdd out_{label} vdd 0 unit_nand2",
        "nand2_b": f"Xdut_{label} vdd in_{label} out_{label} vdd 0 unit_nand2",
    }[gate]
    lines = [f"Xdrv_{label} src in_{label} vdd 0 driver "
             f"pscale={pscale:.4g} nscale={nscale:.4g}", dut]
    lines += [f"Xload_{label}_{index} out_{label} load_{label}_{index} vdd 0 unit_inv"
              for index in range(fanout)]
    return lines


def pulse(vdd, start, stop, edge):
    return (f"pwl(0 0 {start:.6g} 0 {start + edge:.6g} {vdd:.6g} "
            f"{stop:.6g} {vdd:.6g} {stop + edge:.6g} 0)")


def transient_deck(title, corner, body, nodes, currents=(), library=False):
    vdd = corner["vdd"]
    saves = " ".join(list(nodes) + [f"i({name})" for name in currents])
    columns = " ".join([f"v({node})" for node in nodes] + [f"i({name})" for name in currents])
    include = f".include {CELL_LIBRARY}\n" if library else ""
    return f"""{title} at {corner['name']}
{model_header(corner)}{include}{gate_cells()}
Vsupply vdd 0 {vdd:.6g}
Vsource src 0 {pulse(vdd, PULSE_RISE, PULSE_FALL, SOURCE_EDGE)}
{chr(10).join(body)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {saves}
tran {MAX_STEP:.6g} {STOP_TIME:.6g} 0 {MAX_STEP:.6g}
wrdata wave.dat {columns}
echo {END_MARK}
.endc
.end
"""


def crossing(time_axis, wave, level, rising, start, stop):
    inside = (time_axis >= start) & (time_axis <= stop)
    t, v = time_axis[inside], wave[inside]
    if rising:
        hits = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    else:
        hits = np.nonzero((v[:-1] > level) & (v[1:] <= level))[0]
    if len(hits) != 1:
        raise ValueError(f"{len(hits)} crossings of {level:.3g} V between "
                         f"{start * 1e9:.3g} and {stop * 1e9:.3g} ns, expected 1")
    k = hits[0]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def edge_times(time_axis, wave, vdd, rising, start, stop):
    """50% time and 10-90% transition time of the one edge inside the window."""
    middle = crossing(time_axis, wave, 0.5 * vdd, rising, start, stop)
    low = crossing(time_axis, wave, 0.1 * vdd, rising, start, stop)
    high = crossing(time_axis, wave, 0.9 * vdd, rising, start, stop)
    return middle, abs(high - low)


def windows():
    """Time windows by the output edge of an inverting gate behind the driver."""
    return {"rise": (PULSE_RISE - 50e-12, PULSE_FALL - 50e-12),
            "fall": (PULSE_FALL - 50e-12, STOP_TIME)}


def driver_slews(runs, corner, pairs, name):
    """10-90% times of the rising and falling driver output for each (pscale, nscale)."""
    vdd = corner["vdd"]
    body, nodes = [], []
    for index, (pscale, nscale) in enumerate(pairs):
        label = f"k{index}"
        body += stage(label, "inv", DRIVER_FANOUT, pscale, nscale)
        nodes.append(f"in_{label}")
    folder = runs / f"{corner['name']}_{name}"
    run_deck(folder, transient_deck("driver calibration", corner, body, nodes))

    wave = read_wrdata(folder / "wave.dat", ["time"] + [f"v({node})" for node in nodes])
    slews = {}
    # the driver output rises in the window of the falling gate output
    for edge, window in (("rise", "fall"), ("fall", "rise")):
        start, stop = windows()[window]
        slews[edge] = np.array([edge_times(wave["time"], wave[f"v({node})"], vdd,
                                           edge == "rise", start, stop)[1]
                                for node in nodes])
    return slews["rise"], slews["fall"]


def fit_scale(corner, device, scales, slews):
    scales = np.asarray(scales)
    if np.any(np.diff(slews) >= 0):
        raise ValueError(f"{corner['name']}: driver {device} slews do not fall "
                         f"with size: {np.round(slews * 1e12, 1)} ps")
    if not slews[-1] <= INPUT_SLEW <= slews[0]:
        raise ValueError(f"{corner['name']}: {INPUT_SLEW * 1e12:g} ps is outside the "
                         f"driver {device} range {slews[-1] * 1e12:.1f} to "
                         f"{slews[0] * 1e12:.1f} ps")
    return float(np.exp(np.interp(INPUT_SLEW, slews[::-1], np.log(scales)[::-1])))


def calibrate_driver(runs, corner):
    """Driver pfet and nfet scales that give INPUT_SLEW on each edge of a unit inverter."""
    pairs = [(scale, scale) for scale in DRIVER_SCALES]
    rise, fall = driver_slews(runs, corner, pairs, "driver")
    pscale = fit_scale(corner, "pfet", DRIVER_SCALES, rise)
    nscale = fit_scale(corner, "nfet", DRIVER_SCALES, fall)

    # Each device's drain loads the other's edge, so a second pass trims one
    # device at a time with the other held at its first estimate.
    pfet_scales = [pscale * factor for factor in TRIM_FACTORS]
    nfet_scales = [nscale * factor for factor in TRIM_FACTORS]
    pairs = [(scale, nscale) for scale in pfet_scales] + [(pscale, scale) for scale in nfet_scales]
    rise, fall = driver_slews(runs, corner, pairs, "driver_trim")
    count = len(TRIM_FACTORS)
    return (fit_scale(corner, "pfet", pfet_scales, rise[:count]),
            fit_scale(corner, "nfet", nfet_scales, fall[count:]))


def delay_job(runs, corner):
    name = corner["name"]
    vdd = corner["vdd"]
    pscale, nscale = calibrate_driver(runs, corner)

    body, nodes, chains = [], [], []
    for gate in GATES:
        for fanout in FANOUTS:
            label = f"{gate}_{fanout}"
            body += stage(label, gate, fanout, pscale, nscale)
            nodes += [f"in_{label}", f"out_{label}"]
            chains.append((gate, fanout, label))

    flops = []
    for clk, level in (("low", 0), ("high", vdd)):
        body += [
            f"Vclk_{clk} clk_{clk} 0 {level:.6g}",
            f"Vd_{clk} d_{clk} 0 {pulse(vdd, PULSE_RISE, PULSE_FALL, FLOP_EDGE)}",
            f"Xflop_{clk} clk_{clk} d_{clk} 0 0 vdd vdd q_{clk} {FLOP}",
        ]
        flops.append((clk, f"vd_{clk}"))

    folder = runs / f"{name}_delay"
    deck = transient_deck("gate delays and flop input capacitance", corner, body,
                          nodes, [source for _, source in flops], library=True)
    run_deck(folder, deck)
    columns = (["time"] + [f"v({node})" for node in nodes]
               + [f"i({source})" for _, source in flops])
    wave = read_wrdata(folder / "wave.dat", columns)
    time_axis = wave["time"]

    delays = []
    for gate, fanout, label in chains:
        for edge, (start, stop) in windows().items():
            rising = edge == "rise"
            try:
                t_in, slew_in = edge_times(time_axis, wave[f"v(in_{label})"], vdd,
                                           not rising, start, stop)
                t_out, slew_out = edge_times(time_axis, wave[f"v(out_{label})"], vdd,
                                             rising, start, stop)
            except ValueError as error:
                raise ValueError(f"{name} {label} {edge}: {error}") from None
            if t_out <= t_in:
                raise ValueError(f"{name} {label} {edge}: output leads input")
            delays.append({"corner": name, "gate": gate, "fanout": fanout, "edge": edge,
                           "delay_ps": (t_out - t_in) * 1e12,
                           "input_slew_ps": slew_in * 1e12,
                           "output_slew_ps": slew_out * 1e12,
                           "driver_wp": PFET_UNIT * pscale,
                           "driver_wn": NFET_UNIT * nscale})

    caps = []
    for clk, source in flops:
        current = wave[f"i({source})"]
        for edge, (start, stop) in windows().items():
            inside = (time_axis >= start) & (time_axis <= stop)
            # charge leaving the source's positive terminal into the D pin
            charge = -np.trapezoid(current[inside], time_axis[inside])
            if edge == "fall":
                charge = -charge
            if charge <= 0:
                raise ValueError(f"{name} {FLOP} D clk {clk} {edge}: charge not positive")
            caps.append({"corner": name, "cell": FLOP, "pin": "D", "clk": clk,
                         "edge": edge, "cap_ff": charge / vdd * 1e15})
    return name, delays, caps


# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

def table_path(folder, corner, device, length):
    return Path(folder) / f"{corner}_{device}_l{float(length):g}.csv"


def _replace(path, text):
    partial = path.with_suffix(path.suffix + ".partial")
    partial.write_text(text)
    os.replace(partial, path)


def table_text(corner, device, length, table):
    lines = [
        f"# gm/ID table {device} W={WIDTH:g} L={length:g} um at {corner['name']} "
        f"({corner['vdd']:g} V, {corner['temp']:g} C)",
        "# generated by python3 -m uvea.tables, per um of drawn width",
        ",".join(TABLE_COLUMNS),
    ]
    for index in range(len(table["vgs"])):
        lines.append(",".join(f"{table[column][index]:.6e}" for column in TABLE_COLUMNS))
    return "\n".join(lines) + "\n"


def rows_text(columns, rows, title):
    lines = [f"# {title}", "# generated by python3 -m uvea.tables", ",".join(columns)]
    for row in rows:
        fields = []
        for column in columns:
            value = row[column]
            fields.append(f"{value:.4f}" if isinstance(value, float) else str(value))
        lines.append(",".join(fields))
    return "\n".join(lines) + "\n"


def build(folder, corners=None):
    folder = Path(folder)
    runs = folder / "runs"
    runs.mkdir(parents=True, exist_ok=True)
    corners = corners or read_corners()
    for name in DELAY_CORNERS:
        if name not in corners:
            raise ValueError(f"delay corner {name} is not among the locked corners")

    sweeps = [(corner, device, length) for corner in corners.values()
              for device in DEVICES for length in LENGTHS]
    with ThreadPoolExecutor(max_workers=MAX_PROCESSES) as pool:
        delay_futures = [pool.submit(delay_job, runs, corners[name]) for name in DELAY_CORNERS]
        sweep_futures = [pool.submit(gmid_job, runs, *sweep) for sweep in sweeps]
        try:
            delay_results = [future.result() for future in delay_futures]
            sweep_results = [future.result() for future in sweep_futures]
        except BaseException:
            pool.shutdown(wait=True, cancel_futures=True)
            raise

    # nothing is written until every run has passed
    delays, caps = [], []
    for _, corner_delays, corner_caps in delay_results:
        delays += corner_delays
        caps += corner_caps
    for (corner, device, length), (_, table) in zip(sweeps, sweep_results):
        _replace(table_path(folder, corner["name"], device, length),
                 table_text(corner, device, length, table))
    _replace(folder / "delays.csv", rows_text(DELAY_COLUMNS, delays, "unit gate delays"))
    _replace(folder / "inputcap.csv",
             rows_text(CAP_COLUMNS, caps, f"{FLOP} D input capacitance from charge"))
    return len(sweeps), len(delays), len(caps)


# ----------------------------------------------------------------------------
# Loader
# ----------------------------------------------------------------------------

def _read_csv(path, columns, numeric):
    path = Path(path)
    with open(path) as handle:
        lines = [line for line in handle if line.strip() and not line.startswith("#")]
    if not lines:
        raise ValueError(f"{path}: empty")
    reader = csv.reader(lines)
    header = next(reader)
    for name in columns:
        if name not in header:
            raise ValueError(f"{path}: no column {name}")
    rows = []
    for number, fields in enumerate(reader, start=2):
        if len(fields) != len(header):
            raise ValueError(f"{path}: row {number} has {len(fields)} fields")
        row = dict(zip(header, fields))
        for name in numeric:
            try:
                row[name] = float(row[name])
            except ValueError:
                raise ValueError(f"{path}: row {number}: {name} is not a number") from None
            if not math.isfinite(row[name]):
                raise ValueError(f"{path}: row {number}: {name} is not finite")
        rows.append(row)
    if not rows:
        raise ValueError(f"{path}: no rows")
    return rows


def load(folder, corner, device, length, vds=None):
    """Columns of one table as numpy arrays, at the half-supply drain unless vds is given."""
    rows = _read_csv(table_path(folder, corner, device, length), TABLE_COLUMNS, TABLE_COLUMNS)
    data = {column: np.array([row[column] for row in rows]) for column in TABLE_COLUMNS}
    levels = np.unique(data["vds"])
    target = levels.max() if vds is None else vds
    keep = np.abs(data["vds"] - target) < 1e-3
    if not keep.any():
        raise ValueError(f"no sweep at vds = {vds} V, the table has {list(levels)}")
    return {column: values[keep] for column, values in data.items()}


def lookup(table, column, at_column, value):
    """Linear interpolation of column where at_column equals value.

    Only the last monotonic stretch of at_column is used, so gm_id is read on
    the strong-inversion side of its peak.
    """
    x = np.asarray(table[at_column], dtype=float)
    y = np.asarray(table[column], dtype=float)
    if len(x) < 2 or len(x) != len(y):
        raise ValueError(f"{at_column} and {column} do not form a table")
    step = np.sign(np.diff(x))
    if step[-1] == 0:
        raise ValueError(f"{at_column} is flat at the end of the table")
    start = len(step)
    while start > 0 and step[start - 1] == step[-1]:
        start -= 1
    x, y = x[start:], y[start:]
    if step[-1] < 0:
        x, y = x[::-1], y[::-1]
    if not (math.isfinite(value) and x[0] <= value <= x[-1]):
        raise ValueError(f"{at_column} = {value} is outside {x[0]:.6g} to {x[-1]:.6g}")
    return float(np.interp(value, x, y))


def delay(folder, corner, gate, fanout, edge):
    """Delay in ps of a unit gate driving fanout unit inverters, edge of the output."""
    if gate not in GATES or edge not in EDGES:
        raise ValueError(f"no gate {gate} or edge {edge}, the tables have {GATES} and {EDGES}")
    rows = _read_csv(Path(folder) / "delays.csv", DELAY_COLUMNS,
                     ("fanout", "delay_ps", "input_slew_ps", "output_slew_ps"))
    found = [row["delay_ps"] for row in rows
             if row["corner"] == corner and row["gate"] == gate
             and row["fanout"] == fanout and row["edge"] == edge]
    if len(found) != 1:
        raise ValueError(f"{len(found)} delays for {corner} {gate} FO{fanout} {edge}")
    return found[0]


def input_cap(folder, corner, clk=None, edge=None):
    """Flop D-pin capacitance in fF, the largest over clk level and edge unless given."""
    rows = _read_csv(Path(folder) / "inputcap.csv", CAP_COLUMNS, ("cap_ff",))
    found = [row["cap_ff"] for row in rows if row["corner"] == corner
             and clk in (None, row["clk"]) and edge in (None, row["edge"])]
    if not found:
        raise ValueError(f"no input capacitance for {corner} clk {clk} {edge}")
    return max(found)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m uvea.tables")
    parser.add_argument("folder", help="output folder, normally build/tables")
    arguments = parser.parse_args(argv)
    start = time.monotonic()
    try:
        tables, delays, caps = build(arguments.folder)
    except (SimulationError, ValueError, OSError) as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    elapsed = time.monotonic() - start
    print(f"tables: {tables} gm/ID tables, {delays} delays, {caps} capacitances "
          f"in {arguments.folder} after {elapsed:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
