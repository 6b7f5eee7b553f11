# ----------------------------------------------------------------------------
# calsim.py    Calibration of the transistor slice by slicer_cal
# ----------------------------------------------------------------------------

import os
import pathlib
import re
import resource
import subprocess
import sys

sys.path.insert(0, ".")
from uvea import bench, measure, sweeps

RTL      = "rtl/slicer_cal.sv"
TOP      = "slicer_cal"
MODELS   = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
CELLS    = ("primitives.v", "sky130_fd_sc_hd.v")
DEFINES  = ("-DFUNCTIONAL", "-DUNIT_DELAY=")

CYCLES      = 850
PD_RELEASE  = 2
START_CYCLE = 4
SETTLE      = 3
RESET_ON    = 1e-9
RESET_OFF   = 4e-9
CLOCK_TO_Q  = 0.3e-9
BRIDGE      = 1e-12
BUSY_SAMPLE = 0.8e-9
CODE_SAMPLE = 0.2e-9
SPAN        = 3e-3

COMPILE_SECONDS = 300

# d_cosim maps the ports in this order, vectors MSB first
PORTS = (("input", "clk", 1), ("input", "reset", 1), ("input", "pd", 1), ("input", "start", 1),
         ("output", "busy", 1), ("input", "q", 1), ("input", "load", 1),
         ("input", "load_code", 5), ("output", "trim", 5), ("output", "trimh", 1))


# ----------------------------------------------------------------------------
# Controller
# ----------------------------------------------------------------------------

def ports(text):
    """(direction, name, width) of each port in the controller's header."""
    header = re.search(rf"module\s+{TOP}\s*\((.*?)\);", text, re.S)
    if not header:
        raise bench.BenchError(f"no module {TOP} header in {RTL}")
    found = []
    for line in header.group(1).split(","):
        match = re.fullmatch(r"\s*(input|output)\s+logic\s*(?:\[(\d+):0\])?\s*(\w+)\s*", line)
        if not match:
            raise bench.BenchError(f"unparsed port {line.strip()!r} in {RTL}")
        direction, top, name = match.groups()
        found.append((direction, name, int(top) + 1 if top else 1))
    return tuple(found)


def compile_controller(folder):
    """Compiles the controller with the kit's cell models into a vvp image
    for d_cosim."""
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise bench.BenchError("PDK_ROOT is not set")
    sources = [pathlib.Path(kit) / MODELS / name for name in CELLS]
    sources.append(pathlib.Path(RTL).resolve())
    for source in sources:
        if not source.is_file():
            raise bench.BenchError(f"missing source {source}")
    if ports(sources[-1].read_text()) != PORTS:
        raise bench.BenchError(f"the ports of {TOP} differ from the deck's bridge order")

    # The RTL carries no timescale and d_cosim counts Icarus ticks, so the
    # command file gives every module without one a 1 ps resolution.
    folder.mkdir(parents=True, exist_ok=True)
    command_file = folder / "controller.f"
    command_file.write_text("+timescale+1ns/1ps\n" + "".join(f"{source}\n" for source in sources))
    image = folder / f"{TOP}.vvp"
    try:
        done = subprocess.run(["iverilog", "-g2012", *DEFINES, "-s", TOP, "-o", str(image),
                               "-c", str(command_file)],
                              capture_output=True, text=True, timeout=COMPILE_SECONDS)
    except FileNotFoundError:
        raise bench.BenchError("iverilog is not installed") from None
    except subprocess.TimeoutExpired:
        raise bench.BenchError(f"iverilog passed {COMPILE_SECONDS} s") from None
    (folder / "controller.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not image.is_file():
        raise bench.BenchError(f"{TOP} did not compile, see {folder / 'controller.log'}")
    return image


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def level(cycle, lead, before, after):
    """PWL source that steps from before to after ahead of an edge."""
    start = bench.edge_time(cycle) - lead
    return bench.pwl([(0.0, before), (start, before), (start + bench.EDGE, after)])


def pulse(vdd, start, stop):
    """PWL source that is high from start to stop and low otherwise."""
    return bench.pwl([(0.0, 0.0), (start, 0.0), (start + bench.EDGE, vdd),
                      (stop, vdd), (stop + bench.EDGE, 0.0)])


def calibration_deck(corner, image, cycles=CYCLES):
    vdd, vcm = corner.vdd, corner.vcm
    clock = (f"pulse(0 {vdd} {bench.PREROLL - bench.EDGE / 2:.6e} {bench.EDGE:.3e} "
             f"{bench.EDGE:.3e} {bench.PERIOD / 2 - bench.EDGE:.6e} {bench.PERIOD:.6e})")
    start = bench.edge_time(START_CYCLE) - bench.INPUT_LEAD
    stop = bench.edge_time(cycles)
    trims = " ".join(f"trims{bit}" for bit in reversed(range(bench.TRIM_BITS)))
    digital_trims = " ".join(f"dtrim{bit}" for bit in reversed(range(bench.TRIM_BITS)))
    saved = " ".join(["v(clk)", "v(pd)", "v(busy)", "v(qff)"]
                     + [f"v(trim{bit})" for bit in range(bench.TRIM_BITS)] + ["v(trimh)"])
    lines = [
        "* calibration of the slice by slicer_cal",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {pathlib.Path('circuit/slicer.sp').resolve()}",
        ".option num_threads=1",
        "",
        "* supplies, the load flip-flops on their own",
        f"vdd    vdd   0 {vdd}",
        f"vddff  vddff 0 {vdd}",
        "",
        "* clock, 30 ps edges through the driver impedance",
        f"vclk   clks  0 {clock}",
        f"rclk   clks  clk {bench.SOURCE_OHMS}",
        f"vffck  ffck  0 {clock}",
        "",
        "* input held at zero differential, 50 ohm per side",
        f"vinp   inps  0 {vcm}",
        f"vinn   inns  0 {vcm}",
        f"rinp   inps  inp {bench.SOURCE_OHMS}",
        f"rinn   inns  inn {bench.SOURCE_OHMS}",
        "",
        "* reset under power-down, then pd release and a one-cycle start. The",
        "* reset pulse rises after time zero, because d_cosim loses an edge at",
        "* time zero on some of the controller's processes.",
        f"vreset resets 0 {pulse(vdd, RESET_ON, RESET_OFF)}",
        f"vpd    pds   0 {level(PD_RELEASE, bench.PD_LEAD, vdd, 0.0)}",
        f"rpd    pds   pd {bench.DRIVER_OHMS}",
        f"vstart starts 0 {pulse(vdd, start, start + bench.PERIOD)}",
        "",
        "* controller, its ports in declaration order with vectors MSB first. The",
        "* bridges' own 1 ns default delays are replaced, and the controller's",
        "* output delay stands for its clock-to-Q.",
        "abridge [clk resets pd starts qff 0 0 0 0 0 0]",
        "+ [dclk dreset dpd dstart dq dload dcode4 dcode3 dcode2 dcode1 dcode0] tologic",
        f".model tologic adc_bridge in_low={vdd / 2} in_high={vdd / 2} "
        f"rise_delay={BRIDGE:.1e} fall_delay={BRIDGE:.1e}",
        "acal [dclk dreset dpd dstart dq dload dcode4 dcode3 dcode2 dcode1 dcode0]",
        f"+ [dbusy {digital_trims} dtrimh] controller",
        f".model controller d_cosim simulation=\"ivlng\" sim_args=[\"{image}\"] delay={CLOCK_TO_Q:.2e}",
        f"adrive [dbusy {digital_trims} dtrimh] [busy {trims} trimsh] fromlogic",
        f".model fromlogic dac_bridge out_low=0 out_high={vdd} "
        f"t_rise={bench.EDGE:.1e} t_fall={bench.EDGE:.1e}",
    ]
    for bit in range(bench.TRIM_BITS):
        lines.append(f"rtrim{bit} trims{bit} trim{bit} {bench.DRIVER_OHMS}")
    lines += [
        f"rtrimh trimsh trimh {bench.DRIVER_OHMS}",
        "",
        *bench.slice_lines("q to the controller"),
        "",
        *bench.transient_lines(saved, stop),
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Stored code
# ----------------------------------------------------------------------------

def stored_code(waves, vdd, cycles=CYCLES):
    """(code, cycle at which busy fell) once the calibration has ended."""
    time = waves["time"]
    marks = [bench.edge_time(index) + BUSY_SAMPLE for index in range(cycles)]
    busy = measure.sample(time, waves["v(busy)"], marks, vdd)
    if any(busy[:START_CYCLE]):
        raise bench.BenchError("busy is high before start")
    try:
        began = busy.index(1)
        done = busy.index(0, began)
    except ValueError:
        raise bench.BenchError(f"the calibration did not end within {cycles} cycles") from None
    if done + SETTLE >= cycles:
        raise bench.BenchError(f"busy fell at cycle {done}, too late to read the code")

    # code read just ahead of the edges after busy fell, and held to the end
    reads = [bench.edge_time(index) - CODE_SAMPLE for index in range(done + SETTLE, cycles)]
    words = []
    for read in reads:
        bits = [measure.sample(time, waves[f"v(trim{bit})"], [read], vdd)[0]
                for bit in range(bench.TRIM_BITS)]
        half = measure.sample(time, waves["v(trimh)"], [read], vdd)[0]
        if half:
            raise bench.BenchError("trimh is still high after the code is stored")
        words.append(sum(bit << index for index, bit in enumerate(bits)))
    if len(set(words)) != 1:
        raise bench.BenchError(f"the stored code moves after busy fell: {sorted(set(words))}")
    return words[0], done


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    corner = bench.Corner.from_env()
    folder = pathlib.Path(corner.folder) / "calsim"
    image = compile_controller(folder)
    waves = bench.run_deck(corner, "calsim", calibration_deck(corner, image))
    code, done = stored_code(waves, corner.vdd)

    # residual threshold at the stored code alone, centred on zero
    step = sweeps.DESIGN_STEP
    search = sweeps.Search([code], offset=-step * (code - sweeps.MIDDLE), step=step,
                           offset_error=SPAN, step_error=0.0)
    runs = sweeps.Slice(corner, "residual")
    sweeps.run_search(search, runs)
    residual = search.thresholds()[code]

    bench.report({
        "cal_code": code,
        "cal_residual_mv": residual * 1e3,
        "cal_cycles": done - START_CYCLE,
        "cycles": CYCLES + runs.cycles,
        "cpu_s": resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime,
    })


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, measure.MeasureError) as error:
        print(f"calsim: {error}", file=sys.stderr)
        sys.exit(1)
