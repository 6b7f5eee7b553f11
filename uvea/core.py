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
