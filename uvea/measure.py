# ----------------------------------------------------------------------------
# measure.py    Waveform measurements for the slicer benches
# ----------------------------------------------------------------------------

import math
import os
import re

import numpy as np

TRIM_CODES     = 32
HIGH_FRACTION  = 0.7
LOW_FRACTION   = 0.3
FINAL_FRACTION = 0.05

_NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
_FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


class MeasureError(ValueError):
    """A measurement that cannot give a trustworthy answer.

    side is "below" or "above" when a threshold lies outside the levels tried,
    and None otherwise.
    """

    def __init__(self, message, side=None):
        super().__init__(message)
        self.side = side


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def _vector(name, values, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional")
    if array.size < minimum:
        raise MeasureError(f"{name} has {array.size} values, needs {minimum}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds a value that is not finite")
    return array


def _scalar(name, value, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name} is not finite")
    if positive and number <= 0:
        raise MeasureError(f"{name} must be positive, got {number}")
    return number


def _bits(name, values):
    array = np.asarray(values)
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{name} must be a non-empty list of bits")
    if array.dtype.kind not in "biuf" or not np.all((array == 0) | (array == 1)):
        raise MeasureError(f"{name} holds a value other than 0 and 1")
    return array.astype(int)


def _waveform(t, *signals):
    time = _vector("time", t, minimum=2)
    if np.any(np.diff(time) < 0):
        raise MeasureError("time decreases")
    if time[-1] <= time[0]:
        raise MeasureError("time does not advance")
    arrays = []
    for index, signal in enumerate(signals):
        array = _vector(f"signal {index}", signal, minimum=2)
        if array.size != time.size:
            raise MeasureError(
                f"signal {index} has {array.size} points, time has {time.size}")
        arrays.append(array)
    return (time, *arrays)


def _interpolate(t, y, times):
    # A repeated time point (an ngspice breakpoint) takes the later value.
    index = np.searchsorted(t, times, side="right")
    index = np.clip(index, 1, t.size - 1)
    t0, t1 = t[index - 1], t[index]
    y0, y1 = y[index - 1], y[index]
    span = t1 - t0
    weight = np.divide(times - t0, span, out=np.ones_like(span), where=span > 0)
    return y0 + weight * (y1 - y0)


# ----------------------------------------------------------------------------
# Waveform files
# ----------------------------------------------------------------------------

def read_wrdata(path):
    """Read an ngspice wrdata file (wr_singlescale, wr_vecnames) into arrays."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None

    # Leading comment lines are allowed so that generated cases can say so.
    rows = [(number, line.split()) for number, line in enumerate(lines, 1)]
    rows = [(number, fields) for number, fields in rows if fields]
    while rows and rows[0][1][0].startswith("#"):
        rows.pop(0)
    if not rows:
        raise MeasureError(f"{path} is empty")

    names = rows[0][1]
    if any(_NUMBER.fullmatch(name) for name in names):
        raise MeasureError(f"{path} has no header of vector names")
    if len(names) < 2:
        raise MeasureError(f"{path} holds a scale and no vector")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise MeasureError(
            f"{path} repeats {', '.join(repeated)} (wr_singlescale not set?)")

    data = []
    for number, fields in rows[1:]:
        if len(fields) != len(names):
            raise MeasureError(
                f"{path}:{number} has {len(fields)} columns, header has {len(names)}")
        for field in fields:
            if not _NUMBER.fullmatch(field):
                raise MeasureError(f"{path}:{number} holds {field!r}")
        data.append([float(field) for field in fields])
    if len(data) < 2:
        raise MeasureError(f"{path} has {len(data)} data rows, needs 2")

    table = np.array(data)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value out of range")
    scale = table[:, 0]
    backwards = np.flatnonzero(np.diff(scale) < 0)
    if backwards.size:
        raise MeasureError(f"{path}: {names[0]} decreases after {scale[backwards[0]]:g}")
    if scale[-1] <= scale[0]:
        raise MeasureError(f"{path}: {names[0]} does not advance")
    return {name: table[:, column].copy() for column, name in enumerate(names)}


# ----------------------------------------------------------------------------
# Bench logs
# ----------------------------------------------------------------------------

def parse_figures(text, where="log", *, names=(), strict=False):
    """Figures printed as "name = number" by a command bench, each once.

    Lines without " = " are notes and are passed over, or refused if strict.
    Every name in names must be present.
    """
    found = {}
    first_line = {}
    for number, line in enumerate(text.splitlines(), start=1):
        entry = line.strip()
        if not entry:
            continue
        # A figure whose value is missing ends in " =" once stripped, so the
        # raw line is tested.
        if " = " not in line:
            if strict:
                raise MeasureError(f"{where}:{number}: not a figure line {entry!r}")
            continue

        match = _FIGURE.match(entry)
        if not match:
            raise MeasureError(f"{where}:{number}: garbled figure line {entry!r}")
        name, field = match.groups()
        try:
            value = float(field)
        except ValueError:
            value = None
        if value is not None and not math.isfinite(value):
            raise MeasureError(f"{where}:{number}: {name} is {field}, not finite")
        # float() alone would take 1_5 as 15, so the field must also be a plain number.
        if value is None or not _NUMBER.fullmatch(field):
            raise MeasureError(f"{where}:{number}: garbled number {field!r}")
        if name in found:
            raise MeasureError(
                f"{where}:{number}: {name} printed twice, first on line {first_line[name]}")
        found[name] = value
        first_line[name] = number

    missing = [name for name in names if name not in found]
    if missing:
        plural = "s" if len(missing) > 1 else ""
        raise MeasureError(f"{where}: no {', '.join(missing)} line{plural}")
    return found


def read_figures(path, *, names=(), strict=False):
    """Figures of a command bench's log file, read as parse_figures reads text."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing log {path}")
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    return parse_figures(text, str(path), names=names, strict=strict)


# ----------------------------------------------------------------------------
# Edges and levels
# ----------------------------------------------------------------------------

def _edges(time, signal, level):
    # A sample exactly at the level counts as above it.
    above = signal >= level
    change = np.flatnonzero(above[1:] != above[:-1])
    t0, t1 = time[change], time[change + 1]
    v0, v1 = signal[change], signal[change + 1]
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0), above[change + 1]


def crossings(t, v, level, edge):
    """Times at which v crosses level, linearly interpolated, in time order."""
    if edge not in ("rise", "fall", "both"):
        raise MeasureError(f"edge must be rise, fall or both, got {edge!r}")
    time, signal = _waveform(t, v)
    times, rising = _edges(time, signal, _scalar("level", level))
    if edge == "rise":
        return times[rising]
    if edge == "fall":
        return times[~rising]
    return times


def sample(t, v, times, vdd):
    """Logic level (0 or 1) of v at each of times, refusing undecided values."""
    time, signal = _waveform(t, v)
    vdd = _scalar("vdd", vdd, positive=True)
    points = _vector("sample times", np.atleast_1d(times))
    if points.min() < time[0] or points.max() > time[-1]:
        raise MeasureError(
            f"sample times {points.min():g} to {points.max():g} leave the record "
            f"{time[0]:g} to {time[-1]:g}")

    values = _interpolate(time, signal, points)
    high = values > HIGH_FRACTION * vdd
    low = values < LOW_FRACTION * vdd
    undecided = np.flatnonzero(~(high | low))
    if undecided.size:
        first = undecided[0]
        raise MeasureError(
            f"output undecided at {points[first]:g} s ({values[first]:.3f} V), "
            f"{undecided.size} samples in all")
    return [int(bit) for bit in high]


# ----------------------------------------------------------------------------
# Bit patterns
# ----------------------------------------------------------------------------

def prbs7(count, seed=0x7F):
    """PRBS7 (x^7 + x^6 + 1) as a list of count bits."""
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 1:
        raise MeasureError(f"count must be a positive integer, got {count!r}")
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)):
        raise MeasureError(f"seed must be an integer, got {seed!r}")
    if not 0 < seed <= 0x7F:
        raise MeasureError(f"seed must be 1 to 127, got {seed}")

    state = int(seed)
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def count_errors(bits, expected):
    """Number of positions where bits and expected differ."""
    received = _bits("bits", bits)
    reference = _bits("expected", expected)
    if received.size != reference.size:
        raise MeasureError(f"{received.size} bits against {reference.size} expected")
    return int(np.count_nonzero(received != reference))


# ----------------------------------------------------------------------------
# Decision time
# ----------------------------------------------------------------------------

def decision_time(t, clk, q, qb, vdd):
    """Worst delay from a rising clk edge to the later of the q and qb edges.

    Returns (worst delay, number of changes), all crossings taken at vdd/2.
    """
    time, clock, true, complement = _waveform(t, clk, q, qb)
    vdd = _scalar("vdd", vdd, positive=True)
    half = vdd / 2

    clock_times, clock_rising = _edges(time, clock, half)
    edges = clock_times[clock_rising]
    if edges.size == 0:
        raise MeasureError("clk has no rising edge")
    true_times, true_rising = _edges(time, true, half)
    complement_times, complement_rising = _edges(time, complement, half)

    # The last cycle runs to the end of the record.
    ends = np.append(edges[1:], np.inf)
    worst = None
    changes = 0
    for start, end in zip(edges, ends):
        in_true = (true_times >= start) & (true_times < end)
        in_complement = (complement_times >= start) & (complement_times < end)
        count_true = np.count_nonzero(in_true)
        count_complement = np.count_nonzero(in_complement)
        if count_true == 0 and count_complement == 0:
            continue
        if count_true != 1 or count_complement != 1:
            raise MeasureError(
                f"cycle at {start:g} s: q crosses {count_true} times, "
                f"qb {count_complement} times")
        if true_rising[in_true][0] == complement_rising[in_complement][0]:
            raise MeasureError(f"cycle at {start:g} s: q and qb move the same way")

        delay = max(true_times[in_true][0], complement_times[in_complement][0]) - start
        worst = delay if worst is None else max(worst, delay)
        changes += 1

    if changes == 0:
        raise MeasureError("the decision never changes")
    return float(worst), changes


# ----------------------------------------------------------------------------
# Threshold and trim
# ----------------------------------------------------------------------------

def threshold(levels, decisions):
    """Midpoint between the highest level that decided 0 and the lowest that decided 1."""
    inputs = _vector("levels", levels)
    outputs = _bits("decisions", decisions)
    if inputs.size != outputs.size:
        raise MeasureError(f"{inputs.size} levels against {outputs.size} decisions")

    if np.all(outputs == 1):
        raise MeasureError("every level decided 1", side="below")
    if np.all(outputs == 0):
        raise MeasureError("every level decided 0", side="above")
    highest_zero = inputs[outputs == 0].max()
    lowest_one = inputs[outputs == 1].min()
    if highest_zero >= lowest_one:
        raise MeasureError(
            f"decisions not monotonic: 0 at {highest_zero:g}, 1 at {lowest_one:g}")
    return float((highest_zero + lowest_one) / 2)


def band(levels, decisions):
    """Span of input over which a staircase up and then down keeps the previous
    decision: the level of the first 1 on the way up less the level of the
    first 0 on the way down. A slicer with no memory reads one step."""
    inputs = _vector("levels", levels, minimum=4)
    outputs = _bits("decisions", decisions)
    if inputs.size != outputs.size:
        raise MeasureError(f"{inputs.size} levels against {outputs.size} decisions")
    peak = int(np.argmax(inputs))
    rising, falling = np.diff(inputs[:peak + 1]), np.diff(inputs[peak:])
    if peak == 0 or peak == inputs.size - 1 or np.any(rising <= 0) or np.any(falling >= 0):
        raise MeasureError("levels must rise to one peak and then fall")

    found = []
    for part, target in ((slice(0, peak + 1), 1), (slice(peak + 1, None), 0)):
        bits = outputs[part]
        hits = np.flatnonzero(bits == target)
        if hits.size == 0:
            raise MeasureError(f"no decision of {target} on the way {'up' if target else 'down'}",
                               side="above" if target else "below")
        if np.any(bits[hits[0]:] != target):
            raise MeasureError(f"decisions on the way {'up' if target else 'down'} are not monotonic")
        found.append(inputs[part][hits[0]])
    return float(found[0] - found[1])


def trim_figures(thresholds):
    """Range, steps and monotonicity of the thresholds at codes 0 to 31."""
    values = _vector("thresholds", thresholds)
    if values.size != TRIM_CODES:
        raise MeasureError(f"{values.size} thresholds, needs {TRIM_CODES}")

    untrimmed = (values[15] + values[16]) / 2
    steps = np.diff(values)
    return {
        "untrimmed":  float(untrimmed),
        "range_down": float(untrimmed - values[0]),
        "range_up":   float(values[-1] - untrimmed),
        "monotonic":  int(np.all(steps > 0)),
        "step_min":   float(steps.min()),
        "step_max":   float(steps.max()),
    }


def best_code(thresholds):
    """(code, threshold) of the least threshold magnitude, ties to the lower code."""
    values = _vector("thresholds", thresholds)
    code = int(np.argmin(np.abs(values)))
    return code, float(values[code])


# ----------------------------------------------------------------------------
# Averages and settling
# ----------------------------------------------------------------------------

def average(t, y, t0, t1):
    """Time average of y over [t0, t1] by trapezoidal integration."""
    time, signal = _waveform(t, y)
    start = _scalar("t0", t0)
    stop = _scalar("t1", t1)
    if stop <= start:
        raise MeasureError(f"empty interval {start:g} to {stop:g}")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(
            f"interval {start:g} to {stop:g} leaves the record {time[0]:g} to {time[-1]:g}")

    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate((_interpolate(time, signal, np.array([start])),
                             signal[inside],
                             _interpolate(time, signal, np.array([stop]))))
    area = np.sum((values[1:] + values[:-1]) / 2 * np.diff(points))
    return float(area / (stop - start))


def settling_time(t, y, t0, tolerance):
    """Time from t0 until y last leaves final x (1 +- tolerance).

    The final value is the mean over the last 5% of the record.
    """
    time, signal = _waveform(t, y)
    start = _scalar("t0", t0)
    tolerance = _scalar("tolerance", tolerance, positive=True)
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"t0 {start:g} lies outside the record")

    tail = time[-1] - FINAL_FRACTION * (time[-1] - time[0])
    final = average(time, signal, tail, time[-1])
    if final == 0:
        raise MeasureError("final value is zero, so a relative band has no width")
    upper = final + tolerance * abs(final)
    lower = final - tolerance * abs(final)

    # Check the tail including its interpolated first point.
    in_tail = time > tail
    tail_values = np.concatenate((_interpolate(time, signal, np.array([tail])),
                                  signal[in_tail]))
    if np.any((tail_values > upper) | (tail_values < lower)):
        raise MeasureError("not settled within the last 5% of the record")

    after = time > start
    points = np.concatenate(([start], time[after]))
    values = np.concatenate((_interpolate(time, signal, np.array([start])),
                             signal[after]))
    outside = np.flatnonzero((values > upper) | (values < lower))
    if outside.size == 0:
        return 0.0

    last = outside[-1]
    bound = upper if values[last] > upper else lower
    t_out, t_in = points[last], points[last + 1]
    v_out, v_in = values[last], values[last + 1]
    exit_time = t_out + (bound - v_out) / (v_in - v_out) * (t_in - t_out)
    return float(exit_time - start)


# ----------------------------------------------------------------------------
# Wake-up
# ----------------------------------------------------------------------------

def wake_time(sample_times, bits, expected, t_release):
    """Time from t_release to the first sample from which every sample is right."""
    times = _vector("sample times", sample_times)
    received = _bits("bits", bits)
    reference = _bits("expected", expected)
    release = _scalar("t_release", t_release)
    if not times.size == received.size == reference.size:
        raise MeasureError(
            f"{times.size} sample times, {received.size} bits, {reference.size} expected")
    if np.any(np.diff(times) <= 0):
        raise MeasureError("sample times must increase")

    after = np.flatnonzero(times >= release)
    if after.size == 0:
        raise MeasureError(f"no sample at or after release at {release:g} s")
    if received[-1] != reference[-1]:
        raise MeasureError("the last sample is wrong, so the slice never woke")

    wrong = after[received[after] != reference[after]]
    first = after[0] if wrong.size == 0 else wrong[-1] + 1
    return float(times[first] - release)
