# ----------------------------------------------------------------------------
# bench.py    Whole-slice transient testbench
# ----------------------------------------------------------------------------

import os
import subprocess
from dataclasses import dataclass, field

import numpy as np

from uvea import measure

PERIOD       = 2e-9
EDGE         = 30e-12
PREROLL      = 10e-9
INPUT_LEAD   = 1.5e-9
PD_LEAD      = 1.5e-9
TRIM_LEAD    = 1.5e-9
FF_SAMPLE    = 1.2e-9
SOURCE_OHMS  = 50
DRIVER_OHMS  = 1000
TRIM_BITS    = 5
WARMUP       = 3
STEP         = 20e-12
SAVED        = "v(clk) v(q) v(qb) v(qff) v(pd) i(vdd)"


class BenchError(RuntimeError):
    """A simulation that did not run to the end or wrote no waveforms."""


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    vcm: float
    header: str
    netlist: str
    folder: str
    seed: str = ""

    @classmethod
    def from_env(cls):
        try:
            return cls(name=os.environ["SIGNOFF_CORNER"],
                       vdd=float(os.environ["SIGNOFF_VDD"]),
                       temp=float(os.environ["SIGNOFF_TEMP"]),
                       vcm=float(os.environ["SIGNOFF_VCM"]),
                       header=os.environ["SIGNOFF_HEADER"],
                       netlist=os.environ["SIGNOFF_NETLIST"],
                       folder=os.environ["SIGNOFF_DIR"],
                       seed=os.environ.get("SIGNOFF_SEED", ""))
        except KeyError as missing:
            raise BenchError(f"environment variable {missing} is not set") from None


@dataclass
class Cycle:
    vd: float
    code: int
    pd: int = 0
    half: int = 0


@dataclass
class Record:
    waves: dict
    edges: np.ndarray
    decisions: list = field(default_factory=list)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def edge_time(index):
    return PREROLL + index * PERIOD


def pwl(points):
    text = []
    for time, value in points:
        text.append(f"{time:.6e} {value:.6f}")
    return "pwl(" + " ".join(text) + ")"


def steps(values, lead, initial):
    """PWL points that hold each cycle's value from its lead time on."""
    points = [(0.0, initial)]
    previous = initial
    for index, value in enumerate(values):
        if value == previous:
            continue
        start = edge_time(index) - lead
        points.append((start, previous))
        points.append((start + EDGE, value))
        previous = value
    return points


def sources(corner, cycles, load_clock=False, pd_points=None):
    """Clock, data, power-down and trim sources of the slice testbench, one
    Cycle a clock period, each through its real source impedance, with the
    load flip-flops' own clock where load_clock is set. pd_points, where
    given, are the pd source's own PWL points in place of the cycles' pd."""
    vdd, vcm = corner.vdd, corner.vcm
    vp = [vcm + c.vd / 2 for c in cycles]
    vn = [vcm - c.vd / 2 for c in cycles]
    pd = [vdd * c.pd for c in cycles]
    lines = [
        "* clock, 30 ps edges through the driver impedance",
        f"vclk   clks  0 pulse(0 {vdd} {PREROLL - EDGE / 2:.6e} {EDGE:.3e} {EDGE:.3e} "
        f"{PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})",
        f"rclk   clks  clk {SOURCE_OHMS}",
    ]
    if load_clock:
        lines.append(f"vffck  ffck  0 pulse(0 {vdd} {PREROLL - EDGE / 2:.6e} {EDGE:.3e} {EDGE:.3e} "
                     f"{PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})")
    lines += [
        "",
        "* data from a 50 ohm source per side",
        f"vinp   inps  0 {pwl(steps(vp, INPUT_LEAD, vp[0]))}",
        f"vinn   inns  0 {pwl(steps(vn, INPUT_LEAD, vn[0]))}",
        f"rinp   inps  inp {SOURCE_OHMS}",
        f"rinn   inns  inn {SOURCE_OHMS}",
        "",
        "* power-down and trim from CMOS drivers",
        f"vpd    pds   0 {pwl(pd_points or steps(pd, PD_LEAD, pd[0]))}",
        f"rpd    pds   pd {DRIVER_OHMS}",
    ]
    for bit in range(TRIM_BITS):
        levels = [vdd * ((c.code >> bit) & 1) for c in cycles]
        lines.append(f"vtrim{bit} trims{bit} 0 {pwl(steps(levels, TRIM_LEAD, levels[0]))}")
        lines.append(f"rtrim{bit} trims{bit} trim{bit} {DRIVER_OHMS}")
    half = [vdd * c.half for c in cycles]
    lines.append(f"vtrimh trimsh 0 {pwl(steps(half, TRIM_LEAD, half[0]))}")
    lines.append(f"rtrimh trimsh trimh {DRIVER_OHMS}")
    return lines


def slice_deck(corner, cycles, title, stop=None, extra="", saved=SAVED, pd_points=None):
    vdd = corner.vdd
    stop = stop or edge_time(len(cycles)) + FF_SAMPLE + 0.2e-9
    lines = [
        f"* {title}",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {_root()}/circuit/slicer.sp",
        ".option num_threads=1",
        "",
        "* supplies, the load flip-flops on their own",
        f"vdd    vdd   0 {vdd}",
        f"vddff  vddff 0 {vdd}",
        "",
        *sources(corner, cycles, load_clock=True, pd_points=pd_points),
    ]
    lines += ["", *slice_lines("q read back"), "", *enable_reset("xdut.xclock", vdd), extra, "",
              *transient_lines(saved, stop)]
    return "\n".join(lines) + "\n"


def slice_lines(q_role):
    """The slice and its two load flip-flops, on the bench's own nets."""
    return [
        "* slice",
        "xdut   inp inn clk pd trim0 trim1 trim2 trim3 trim4 trimh q qb vdd 0 slicer",
        "",
        f"* load flip-flops, {q_role}, qb for a balanced load",
        "xffq   ffck q  0 0 vddff vddff qff  sky130_fd_sc_hd__dfxtp_1",
        "xffqb  ffck qb 0 0 vddff vddff qbff sky130_fd_sc_hd__dfxtp_1",
    ]


def enable_reset(clock, vdd):
    """Operating point with the clock gate's enable in its reset state, the
    state that pd leaves. Set with clk low, the enable would hold the window
    open through the preroll and discharge the integration nodes."""
    return ["* clock gate enable from its reset state",
            f".nodeset v({clock}.en)=0 v({clock}.enb)={vdd:.3f}"]


def transient_lines(saved, stop):
    """Control block of one transient that writes the saved vectors."""
    return [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {saved}",
        f"tran {STEP:.3e} {stop:.6e}",
        f"wrdata waves.dat {saved}",
        "quit",
        ".endc",
        ".end",
    ]


def _root():
    return os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run_deck(corner, name, text):
    folder = os.path.join(corner.folder, name)
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, "deck.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    waves = os.path.join(folder, "waves.dat")
    if os.path.exists(waves):
        os.remove(waves)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with open(os.path.join(folder, "ngspice.log"), "w") as handle:
        handle.write(result.stdout)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited {result.returncode} in {folder}")
    for line in result.stdout.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "timestep too small" in lowered:
            raise BenchError(f"ngspice: {line.strip()} in {folder}")
    return measure.read_wrdata(waves)


def run_cycles(corner, name, cycles, extra="", saved=SAVED, pd_points=None):
    """Simulates the slice over the given cycles and reads each decision
    from the load flip-flop one cycle later."""
    padded = list(cycles) + [cycles[-1]]
    waves = run_deck(corner, name, slice_deck(corner, padded, name, extra=extra, saved=saved,
                                              pd_points=pd_points))
    times = np.array([edge_time(index + 1) + FF_SAMPLE for index in range(len(cycles))])
    decisions = measure.sample(waves["time"], waves["v(qff)"], times, corner.vdd)
    edges = np.array([edge_time(index) for index in range(len(cycles))])
    return Record(waves=waves, edges=edges, decisions=list(decisions))


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
