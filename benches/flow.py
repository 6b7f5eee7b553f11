# ----------------------------------------------------------------------------
# flow.py    OpenROAD flow and routed slack of slicer_cal
# ----------------------------------------------------------------------------

import math
import os
import re
import shutil
import signal
import subprocess
import sys

CONFIG       = "flow/config.mk"
CORNERS      = ("slow", "fast")
FLOW_MINUTES = 25
STA_MINUTES  = 2
DUMMY_LOAD   = re.compile(r"clkload\d+/[XY]")


class FlowError(RuntimeError):
    """A flow step that failed, or a report that is missing or unreadable."""


# ----------------------------------------------------------------------------
# Report parsing
# ----------------------------------------------------------------------------

def route_violations(log, report):
    """Violations left by the last pass of the detailed router, from its log
    and its DRC report; the larger count where the two differ."""
    counts = []
    for line in log.splitlines():
        if "DRT-0199" not in line:
            continue
        match = re.fullmatch(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", line.strip())
        if not match:
            raise FlowError(f"unparsed router line: {line.strip()!r}")
        counts.append(int(match.group(1)))
    if not counts:
        raise FlowError("the router log holds no violation count")
    finished = log.rfind("DRT-0198")
    if finished < 0 or finished < log.rfind("DRT-0199"):
        raise FlowError("the router log does not end in a completed detailed route")

    listed = sum(1 for line in report.splitlines() if line.startswith("violation type:"))
    return max(counts[-1], listed)


def sections(text):
    """Lines of each '=== name' section of the timing report."""
    found, name = {}, None
    for line in text.splitlines():
        if line.startswith("=== "):
            name = line[4:].strip()
            if name in found:
                raise FlowError(f"section {name} appears twice")
            found[name] = []
        elif name is not None and line.strip():
            found[name].append(line.strip())
    if "end" not in found:
        raise FlowError("the timing report stops before its end")
    return found


def worst_slack(lines, kind):
    """Least slack of the 'worst slack max|min' lines, in ns."""
    values = []
    for line in lines:
        match = re.fullmatch(rf"worst slack {kind} (\S+)", line)
        if not match:
            raise FlowError(f"unparsed slack line: {line!r}")
        try:
            value = float(match.group(1))
        except ValueError:
            raise FlowError(f"slack is not a number: {line!r}") from None
        if not math.isfinite(value):
            raise FlowError(f"slack is not finite, so nothing is timed: {line!r}")
        values.append(value)
    if not values:
        raise FlowError(f"no {kind} slack reported")
    return min(values)


def check_annotation(lines):
    """Every driver but the tree's dummy loads must have its parasitics."""
    summary = [line for line in lines if line.startswith("Found ")]
    if len(summary) != 2:
        raise FlowError(f"unparsed annotation report: {lines!r}")
    for line in lines:
        if line.startswith("Found "):
            match = re.fullmatch(r"Found (\d+) (partially )?unannotated drivers\.", line)
            if not match:
                raise FlowError(f"unparsed annotation line: {line!r}")
            if match.group(2) and int(match.group(1)):
                raise FlowError(line)
        elif not DUMMY_LOAD.fullmatch(line):
            raise FlowError(f"driver {line} has no parasitics")


def corner_slacks(text):
    """(setup, hold) worst slack in ns from one corner's timing report."""
    found = sections(text)
    for name in ("annotation", "checks", "setup", "hold"):
        if name not in found:
            raise FlowError(f"the timing report has no {name} section")
    check_annotation(found["annotation"])
    if found["checks"]:
        raise FlowError("check_setup: " + "; ".join(found["checks"]))
    return worst_slack(found["setup"], "max"), worst_slack(found["hold"], "min")


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run(command, log, seconds, env=None):
    """Runs a command into a log file and fails on a non-zero exit or at
    the time limit, where its whole process group is ended."""
    with open(log, "w") as handle:
        try:
            process = subprocess.Popen(command, stdout=handle, stderr=subprocess.STDOUT,
                                       env=env, start_new_session=True)
        except OSError as error:
            raise FlowError(f"{command[0]}: {error}") from None
        try:
            status = process.wait(timeout=seconds)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"{' '.join(command)} passed its limit of {seconds:g} s") from None
    if status != 0:
        raise FlowError(f"{' '.join(command)} exited {status}, see {log}")


def flow_variables(make, names):
    """Values that the flow's makefiles give to the names, from print-NAME."""
    result = subprocess.run(make + [f"print-{name}" for name in names],
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        raise FlowError(f"make could not read {CONFIG}:\n{result.stdout}")
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"{CONFIG} sets no {', '.join(missing)}")
    return values


def present(path):
    if not os.path.isfile(path):
        raise FlowError(f"missing flow output {path}")
    return path


def read(path):
    with open(present(path)) as handle:
        return handle.read()


def main():
    root = os.path.realpath(os.getcwd())
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    if shutil.which("sta") is None:
        raise FlowError("OpenSTA (sta) is not on the path")

    env = dict(os.environ, TMPDIR="/tmp")
    make = ["make", "-s", "-f", os.path.join(flow_home, "Makefile"), f"DESIGN_CONFIG={CONFIG}"]
    names = ["WORK_HOME", "RESULTS_DIR", "LOG_DIR", "REPORTS_DIR", "CAL_SDC_FILE"]
    names += [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    where = flow_variables(make, names)

    # every run starts from synthesis
    work = os.path.realpath(where["WORK_HOME"])
    if not work.startswith(os.path.join(root, "build") + os.sep):
        raise FlowError(f"WORK_HOME {work} lies outside the project's build folder")
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    logs = os.environ.get("SIGNOFF_DIR") or work
    run(make, os.path.join(logs, "flow.log"), FLOW_MINUTES * 60, env)

    results = where["RESULTS_DIR"]
    violations = route_violations(read(os.path.join(where["LOG_DIR"], "5_2_route.log")),
                                  read(os.path.join(where["REPORTS_DIR"], "5_route_drc.rpt")))

    # each corner alone on the routed netlist and its extraction
    figures = {"route_violations": violations}
    for corner in CORNERS:
        libraries = where[f"{corner.upper()}_LIB_FILES"].split()
        if len(libraries) != 1:
            raise FlowError(f"{corner} corner names {len(libraries)} Liberty files, not one")
        session = dict(env, LIBERTY=libraries[0], SDC=where["CAL_SDC_FILE"],
                       NETLIST=present(os.path.join(results, "6_final.v")),
                       SPEF=present(os.path.join(results, "6_final.spef")))
        log = os.path.join(logs, f"sta_{corner}.log")
        run(["sta", "-no_init", "-no_splash", "-exit", os.path.join(root, "flow", "final_sta.tcl")],
            log, STA_MINUTES * 60, session)
        setup, hold = corner_slacks(read(log))
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold

    print(f"route_violations = {figures['route_violations']}")
    for corner in CORNERS:
        for kind in ("setup", "hold"):
            print(f"{kind}_slack_{corner}_ns = {figures[f'{kind}_slack_{corner}_ns']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
