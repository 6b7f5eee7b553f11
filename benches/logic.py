# ----------------------------------------------------------------------------
# logic.py    Calibration bench and reset test in Icarus
# ----------------------------------------------------------------------------

import os
import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from uvea.measure import MeasureError, parse_figures

RTL     = "rtl/slicer_cal.sv"
BENCH   = "tests/logic/slicer_cal_tb.sv"
RESET   = "tests/logic/slicer_cal_reset_tb.sv"
CASES   = "tests/cases/cal_thresholds.csv"
MODELS  = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
CELLS   = ("primitives.v", "sky130_fd_sc_hd.v")

# The kit's functional models leave UNIT_DELAY undefined, so it is set empty.
DEFINES = ("-DFUNCTIONAL", "-DUNIT_DELAY=")

BENCH_FIGURES = ("residual_worst_mv", "residual_over", "misses", "failures")
RESET_FIGURES = ("reset_unknown",)

# Both benches end themselves by cycle count; these only catch a simulator
# that hangs without advancing time.
COMPILE_SECONDS = 300
RUN_SECONDS     = 900


class LogicError(RuntimeError):
    """A bench that did not compile, crashed, timed out or left out a figure."""


# ----------------------------------------------------------------------------
# Log parsing
# ----------------------------------------------------------------------------

def figures(text, names):
    """The named figures of a bench log, each exactly once and finite."""
    try:
        found = parse_figures(text, "bench log")
    except MeasureError as error:
        raise LogicError(str(error)) from None
    missing = [name for name in names if name not in found]
    if missing:
        raise LogicError(f"no {', '.join(missing)} line, so the bench did not run to its end")
    return {name: found[name] for name in names}


def counts(found, names):
    """Figures that must be whole counts of zero or more."""
    for name in names:
        value = found[name]
        if value < 0 or value != int(value):
            raise LogicError(f"{name} = {value} is not a count")
        found[name] = int(value)
    return found


# ----------------------------------------------------------------------------
# Icarus
# ----------------------------------------------------------------------------

def cell_models():
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise LogicError("PDK_ROOT is not set")
    paths = [pathlib.Path(kit) / MODELS / name for name in CELLS]
    for path in paths:
        if not path.is_file():
            raise LogicError(f"missing cell model {path}")
    return paths


def run(command, log, seconds):
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=seconds)
    except FileNotFoundError:
        raise LogicError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise LogicError(f"{' '.join(map(str, command))} timed out after {seconds} s") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise LogicError(f"{command[0]} exited with {done.returncode}, see {log}")
    return done.stdout


def compile_bench(top, sources, folder):
    image = folder / f"{top}.vvp"
    log = folder / f"{top}.compile.log"
    for source in sources:
        if not pathlib.Path(source).is_file():
            raise LogicError(f"missing source {source}")
    run(["iverilog", "-g2012", *DEFINES, "-s", top, "-o", str(image), *map(str, sources)],
        log, COMPILE_SECONDS)
    errors = [line for line in log.read_text().splitlines()
              if "error" in line.lower() or "unknown module" in line.lower()]
    if errors or not image.is_file():
        raise LogicError(f"{top} did not compile: {errors[:1]}")
    return image


def simulate(image, folder, arguments=()):
    log = folder / f"{image.stem}.log"
    return run(["vvp", "-n", str(image), *arguments], log, RUN_SECONDS)


def measure(folder):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    models = cell_models()
    rtl = pathlib.Path(RTL).resolve()
    cases = pathlib.Path(CASES).resolve()
    if not cases.is_file():
        raise LogicError(f"missing test cases {cases}")

    image = compile_bench("slicer_cal_tb", [*models, rtl, pathlib.Path(BENCH).resolve()], folder)
    text = simulate(image, folder, [f"+cases={cases}"])
    result = counts(figures(text, BENCH_FIGURES), ("residual_over", "misses", "failures"))
    for line in text.splitlines():
        if line.startswith(("FAIL", "MISS", "OVER")):
            print(line, file=sys.stderr)

    image = compile_bench("slicer_cal_reset_tb", [*models, rtl, pathlib.Path(RESET).resolve()], folder)
    text = simulate(image, folder)
    result.update(counts(figures(text, RESET_FIGURES), RESET_FIGURES))
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("logic: give a folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        result = measure(folder)
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print(f"failures = {result['failures']}")
    print(f"reset_unknown = {result['reset_unknown']}")
    print(f"residual_worst_mv = {result['residual_worst_mv']:.4f}")
    print(f"residual_over = {result['residual_over']}")
    print(f"misses = {result['misses']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
