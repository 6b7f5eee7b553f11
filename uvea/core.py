# ----------------------------------------------------------------------------
# core.py    Latch measurements and subcircuit wiring
# ----------------------------------------------------------------------------

import re

import numpy as np

from uvea import measure
from uvea.measure import MeasureError

_SUBCKT = re.compile(r"\.subckt\s+(\S+)(.*)", re.IGNORECASE)
_ENDS   = re.compile(r"\.ends\b", re.IGNORECASE)


# ----------------------------------------------------------------------------
# StrongArm outputs
# ----------------------------------------------------------------------------

def evaluations(t, ckg, outp, outn, vdd, unresolved=False):
    """Each evaluation of the StrongArm as (start, delay, decision).

    An evaluation starts on a falling ckg edge and ends when |outp - outn|
    first reaches vdd/2. Its decision is 1 where outn fell and 0 where outp
    fell. Every falling edge must find the outputs in reset and see them part
    before the next falling edge, or before the end of the record. With
    unresolved set, an evaluation whose outputs never part takes the sign of
    outp - outn where they come furthest apart, with an infinite delay.
    """
    time, clock, plus, minus = measure._waveform(t, ckg, outp, outn)
    vdd = measure._scalar("vdd", vdd, positive=True)
    half = vdd / 2

    starts = measure.crossings(time, clock, half, "fall")
    if starts.size == 0:
        raise MeasureError("ckg has no falling edge")
    apart = np.abs(plus - minus)
    parted = measure.crossings(time, apart, half, "rise")

    ends = np.append(starts[1:], np.inf)
    found = []
    for start, end in zip(starts, ends):
        if np.interp(start, time, apart) >= half:
            raise MeasureError(f"evaluation at {start:g} s: outputs not in reset")
        inside = parted[(parted > start) & (parted < end)]
        if inside.size == 0 and unresolved:
            span = (time > start) & (time < end)
            difference = (plus - minus)[span]
            widest = difference[np.argmax(np.abs(difference))]
            found.append((float(start), np.inf, int(widest > 0)))
            continue
        if inside.size == 0:
            raise MeasureError(f"evaluation at {start:g} s: outputs never half a supply apart")
        sign = np.interp(inside[0], time, plus - minus)
        found.append((float(start), float(inside[0] - start), int(sign > 0)))
    return found


def resolve_time(t, ckg, outp, outn, vdd):
    """Worst delay of the evaluations in the record, and their number."""
    found = evaluations(t, ckg, outp, outn, vdd)
    return max(delay for _, delay, _ in found), len(found)


# ----------------------------------------------------------------------------
# Window and latch clocks
# ----------------------------------------------------------------------------

TIMES = ("window_start", "window", "dac_window", "latch")


def _once(times, start, end, what):
    inside = times[(times > start) & (times < end)]
    if inside.size != 1:
        raise MeasureError(f"evaluation at {start:g} s: {what} {inside.size} times")
    return float(inside[0])


def clock_timing(t, ckg, win, winb, cks, outp, outn, vdd):
    """Window and latch timing of each evaluation, from a falling ckg edge to
    the next, as a dict of times (window_start, window, dac_window, latch)
    and dac_window_ratio, every crossing taken at vdd/2.

    The window runs from the rising to the falling edge of win, and the DAC's
    from the rising edge of win to the rising edge of winb. The latch time
    runs from the rising edge of cks until |outp - outn| reaches vdd/2.
    """
    time, clock, tail, dac, latch, plus, minus = measure._waveform(t, ckg, win, winb, cks,
                                                                   outp, outn)
    vdd = measure._scalar("vdd", vdd, positive=True)
    half = vdd / 2

    starts = measure.crossings(time, clock, half, "fall")
    if starts.size == 0:
        raise MeasureError("ckg has no falling edge")
    opens = measure.crossings(time, tail, half, "rise")
    closes = measure.crossings(time, tail, half, "fall")
    dac_closes = measure.crossings(time, dac, half, "rise")
    fires = measure.crossings(time, latch, half, "rise")
    apart = np.abs(plus - minus)
    parted = measure.crossings(time, apart, half, "rise")

    ends = np.append(starts[1:], np.inf)
    found = []
    for start, end in zip(starts, ends):
        opened = _once(opens, start, end, "win rises")
        closed = _once(closes, start, end, "win falls")
        dac_closed = _once(dac_closes, start, end, "winb rises")
        fired = _once(fires, start, end, "cks rises")
        if closed <= opened:
            raise MeasureError(f"evaluation at {start:g} s: win falls before it rises")
        if dac_closed <= opened:
            raise MeasureError(f"evaluation at {start:g} s: winb rises before win")
        if np.interp(fired, time, apart) >= half:
            raise MeasureError(f"evaluation at {start:g} s: outputs apart before cks rises")
        resolved = parted[(parted > fired) & (parted < end)]
        if resolved.size == 0:
            raise MeasureError(f"evaluation at {start:g} s: outputs never half a supply apart")
        found.append({
            "window_start":     opened - float(start),
            "window":           closed - opened,
            "dac_window":       dac_closed - opened,
            "dac_window_ratio": (dac_closed - opened) / (closed - opened),
            "latch":            float(resolved[0]) - fired,
        })
    return found


def worst_clock_timing(t, ckg, win, winb, cks, outp, outn, vdd):
    """Largest of each time over the evaluations in the record, the ratio
    farthest from 1, and the number of evaluations."""
    found = clock_timing(t, ckg, win, winb, cks, outp, outn, vdd)
    worst = {name: max(cycle[name] for cycle in found) for name in TIMES}
    worst["dac_window_ratio"] = max((cycle["dac_window_ratio"] for cycle in found),
                                    key=lambda ratio: abs(ratio - 1))
    return worst, len(found)


# ----------------------------------------------------------------------------
# Subcircuit files
# ----------------------------------------------------------------------------

def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[;$]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def defined(path):
    """Names, in lower case, of the subcircuits that the SPICE file at path
    defines."""
    try:
        with open(path) as handle:
            lines = _logical_lines(handle.read())
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    return {found.group(1).lower() for line in lines if (found := _SUBCKT.match(line))}


def subcircuit(path, cell):
    """(ports, instances, devices) of cell in the SPICE file at path, each
    instance as (name, nodes, subcircuit) and each other device as its line."""
    try:
        with open(path) as handle:
            lines = _logical_lines(handle.read())
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None

    headers = [index for index, line in enumerate(lines)
               if (found := _SUBCKT.match(line)) and found.group(1).lower() == cell.lower()]
    if len(headers) != 1:
        raise MeasureError(f"{path} defines {cell} {len(headers)} times")
    first = headers[0]
    ports = [word for word in _SUBCKT.match(lines[first]).group(2).split() if "=" not in word]
    if not ports:
        raise MeasureError(f"{cell} in {path} has no ports")

    instances, devices = [], []
    for line in lines[first + 1:]:
        if _ENDS.match(line):
            return ports, instances, devices
        if _SUBCKT.match(line):
            raise MeasureError(f"{cell} in {path} holds a nested .subckt")
        first, *rest = line.split()
        words = [first] + [word for word in rest if "=" not in word]
        if first[0].lower() == "x":
            if len(words) < 3:
                raise MeasureError(f"{cell} in {path}: instance {words[0]} has no nodes")
            instances.append((words[0], words[1:-1], words[-1]))
        elif not line.startswith("."):
            devices.append(line)
    raise MeasureError(f"{cell} in {path} has no .ends")


def instance(name, cell, ports, nodes):
    """Instance line of cell, each port on the node that nodes gives it."""
    missing = [port for port in ports if port not in nodes]
    if missing:
        raise MeasureError(f"{cell} has ports that the bench does not connect: {missing}")
    return " ".join([name] + [nodes[port] for port in ports] + [cell])


def flatten(path, cell, nodes, expand, prefix=""):
    """Leaf instances of cell as (name, nodes, subcircuit), with the
    subcircuits named in expand (cell to file) opened in place. Nets inside
    an opened instance take its name as a prefix, as extraction names them."""
    ports, instances, devices = subcircuit(path, cell)
    if devices:
        raise MeasureError(f"{cell} holds devices outside its instances: {devices}")
    missing = [port for port in ports if port not in nodes]
    if missing:
        raise MeasureError(f"{cell} has ports that the bench does not connect: {missing}")

    def net(name):
        return nodes[name] if name in ports else prefix + name

    leaves = []
    for name, connected, child in instances:
        wired = [net(node) for node in connected]
        if child not in expand:
            leaves.append((prefix + name, wired, child))
            continue
        inner = subcircuit(expand[child], child)[0]
        if len(inner) != len(wired):
            raise MeasureError(f"{name} connects {len(wired)} nodes to the {len(inner)} "
                               f"ports of {child}")
        leaves += flatten(expand[child], child, dict(zip(inner, wired)), expand,
                          f"{prefix}{name}_")
    return leaves


def net_name(path, cell, net):
    """Name below an instance of cell of a net that cell's schematic calls
    net, its own (win) or one inside an instance (xwindow.dly), as the netlist
    at path holds it. A hierarchical netlist follows the instance's ports and
    keeps the dot, a flat extraction joins the names with an underscore."""
    ports, instances, devices = subcircuit(path, cell)
    nodes = {name.lower() for name in ports}
    for _, connected, _ in instances:
        nodes.update(name.lower() for name in connected)
    for line in devices:
        nodes.update(word.lower() for word in line.split()[1:] if "=" not in word)

    wanted = net.lower()
    if "." not in wanted:
        if wanted in nodes:
            return wanted
        raise MeasureError(f"{cell} in {path} has no net {net}")

    name, inner = wanted.split(".", 1)
    for instance_name, connected, child in instances:
        if instance_name.lower() != name:
            continue
        child_ports = [port.lower() for port in subcircuit(path, child)[0]]
        if inner in child_ports:
            return connected[child_ports.index(inner)].lower()
        return f"{name}.{net_name(path, child, inner)}"

    flat = wanted.replace(".", "_")
    if flat in nodes:
        return flat
    raise MeasureError(f"{cell} in {path} holds net {net} neither as {wanted} nor as {flat}")
