# ----------------------------------------------------------------------------
# core.py    Latch measurements and subcircuit wiring
# ----------------------------------------------------------------------------

import math
import re

import numpy as np

from uvea import measure
from uvea.measure import MeasureError
from uvea.sweeps import TOLERANCE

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


def clock_timing(t, clk, ckg, ckp, cks, outp, outn, vdd):
    """Window and latch timing of each evaluation, one a falling ckg edge, as
    a dict of times (window_start, window, dac_window, latch, latch_margin)
    and dac_window_ratio, every crossing taken at vdd/2.

    The window runs from the precharge release (ckp rising) to the falling
    ckg, and starts that long after the falling clk. The DAC's window is the
    high phase of ckg. The latch time runs from the rising cks after the
    falling ckg until |outp - outn| reaches vdd/2, and the latch margin from
    then until cks falls and resets the latch. Every edge is looked for
    between the previous falling ckg and this one, so the record must hold
    the falling clk ahead of its first evaluation.
    """
    time, clock, gate, release, latch, plus, minus = measure._waveform(t, clk, ckg, ckp, cks,
                                                                       outp, outn)
    vdd = measure._scalar("vdd", vdd, positive=True)
    half = vdd / 2

    starts = measure.crossings(time, gate, half, "fall")
    if starts.size == 0:
        raise MeasureError("ckg has no falling edge")
    clock_falls = measure.crossings(time, clock, half, "fall")
    gate_rises = measure.crossings(time, gate, half, "rise")
    releases = measure.crossings(time, release, half, "rise")
    fires = measure.crossings(time, latch, half, "rise")
    resets = measure.crossings(time, latch, half, "fall")
    apart = np.abs(plus - minus)
    parted = measure.crossings(time, apart, half, "rise")

    previous = np.insert(starts[:-1], 0, -np.inf)
    ends = np.append(starts[1:], np.inf)
    found = []
    for before, start, end in zip(previous, starts, ends):
        fell = _once(clock_falls, before, start, "clk falls")
        rose = _once(gate_rises, before, start, "ckg rises")
        released = _once(releases, before, start, "ckp rises")
        fired = _once(fires, start, end, "cks rises")
        reset = _once(resets, fired, end, "cks falls")
        if not fell < rose < released:
            raise MeasureError(f"evaluation at {start:g} s: clk, ckg and ckp out of order")
        if np.interp(fired, time, apart) >= half:
            raise MeasureError(f"evaluation at {start:g} s: outputs apart before cks rises")
        resolved = parted[(parted > fired) & (parted < reset)]
        if resolved.size == 0:
            raise MeasureError(f"evaluation at {start:g} s: outputs not half a supply apart before cks falls")
        window = float(start) - released
        found.append({
            "window_start":     released - fell,
            "window":           window,
            "dac_window":       float(start) - rose,
            "dac_window_ratio": (float(start) - rose) / window,
            "latch":            float(resolved[0]) - fired,
            "latch_margin":     reset - float(resolved[0]),
        })
    return found


def worst_clock_timing(t, clk, ckg, ckp, cks, outp, outn, vdd):
    """Largest of each time over the evaluations in the record, the least
    latch margin, the ratio farthest from 1, and the number of evaluations."""
    found = clock_timing(t, clk, ckg, ckp, cks, outp, outn, vdd)
    worst = {name: max(cycle[name] for cycle in found) for name in TIMES}
    worst["latch_margin"] = min(cycle["latch_margin"] for cycle in found)
    worst["dac_window_ratio"] = max((cycle["dac_window_ratio"] for cycle in found),
                                    key=lambda ratio: abs(ratio - 1))
    return worst, len(found)


# ----------------------------------------------------------------------------
# Integration nodes
# ----------------------------------------------------------------------------

NEAR = 0.5e-9


def _edges_near(time, signal, level, edge, expected, tolerance, name):
    """The one edge of signal within tolerance of each expected time."""
    expected = measure._vector("expected times", expected)
    tolerance = measure._scalar("tolerance", tolerance, positive=True)
    edges = measure.crossings(time, signal, level, edge)
    found = []
    for at in expected:
        near = edges[np.abs(edges - at) <= tolerance]
        if near.size != 1:
            raise MeasureError(f"{name} has {near.size} {edge} edges within "
                               f"{tolerance:g} s of {at:g} s")
        found.append(float(near[0]))
    return np.array(found)


def _at(time, signal, times):
    if np.any(times < time[0]) or np.any(times > time[-1]):
        raise MeasureError("a read time lies outside the record")
    return measure._interpolate(time, signal, np.asarray(times, dtype=float))


def node_levels(t, ckg, intp, intn, vdd, expected, tolerance=NEAR):
    """Difference (intp - intn) and common mode of the integration nodes at
    the falling ckg nearest each expected time, as two arrays."""
    time, gate, plus, minus = measure._waveform(t, ckg, intp, intn)
    vdd = measure._scalar("vdd", vdd, positive=True)
    closes = _edges_near(time, gate, vdd / 2, "fall", expected, tolerance, "ckg")
    high, low = _at(time, plus, closes), _at(time, minus, closes)
    return high - low, (high + low) / 2


def latch_inputs(t, cks, intp, intn, vdd, expected, delay=0.0, tolerance=NEAR):
    """Difference (intp - intn) at the rising cks nearest each expected time,
    or delay after it."""
    time, latch, plus, minus = measure._waveform(t, cks, intp, intn)
    vdd = measure._scalar("vdd", vdd, positive=True)
    delay = measure._scalar("delay", delay)
    if delay < 0:
        raise MeasureError(f"delay {delay:g} s is negative")
    rises = _edges_near(time, latch, vdd / 2, "rise", expected, tolerance, "cks")
    return _at(time, plus, rises + delay) - _at(time, minus, rises + delay)


def integration_gain(low, high):
    """Node difference per input volt from two (input, difference) pairs,
    which must lie either side of the threshold and give a positive gain."""
    low_input, low_difference = (measure._scalar("input", value) for value in low)
    high_input, high_difference = (measure._scalar("difference", value) for value in high)
    if high_input == low_input:
        raise MeasureError("the two inputs are equal")
    if low_difference * high_difference >= 0:
        raise MeasureError("the two node differences do not lie either side of the threshold")
    gain = (high_difference - low_difference) / (high_input - low_input)
    if gain <= 0:
        raise MeasureError(f"integration gain {gain:g} is not positive")
    return gain


def referred_error(difference, settled, gain):
    """Node difference against its settled value, referred to the input."""
    difference = measure._scalar("difference", difference)
    settled = measure._scalar("settled", settled)
    gain = measure._scalar("gain", gain, positive=True)
    return (difference - settled) / gain


def saturation_margin(t, ckg, drain, source, vdsat, vdd, expected, tolerance=NEAR):
    """Drain-source voltage less the saturation voltage of one device at the
    falling ckg nearest each expected time."""
    time, gate, high, low, saturation = measure._waveform(t, ckg, drain, source, vdsat)
    vdd = measure._scalar("vdd", vdd, positive=True)
    closes = _edges_near(time, gate, vdd / 2, "fall", expected, tolerance, "ckg")
    values = _at(time, saturation, closes)
    if np.any(values <= 0):
        raise MeasureError(f"saturation voltage {values.min():g} V is not positive")
    return _at(time, high, closes) - _at(time, low, closes) - values


def latch_floor(t, cks, intp, intn, tail, vth_p, vth_n, vdd, expected, tolerance=NEAR):
    """Lower level of the integration nodes during the cks pulse that rises
    nearest each expected time, and its margin above the threshold of the
    StrongArm input device on that node, vth above the device's source
    (tail) at the same time. Two arrays, levels and margins."""
    time, latch, plus, minus, source, threshold_p, threshold_n = measure._waveform(
        t, cks, intp, intn, tail, vth_p, vth_n)
    vdd = measure._scalar("vdd", vdd, positive=True)
    rises = _edges_near(time, latch, vdd / 2, "rise", expected, tolerance, "cks")
    falls = measure.crossings(time, latch, vdd / 2, "fall")

    levels, margins = [], []
    for rise in rises:
        later = falls[falls > rise]
        if later.size == 0:
            raise MeasureError(f"cks pulse at {rise:g} s does not end in the record")
        span = (time >= rise) & (time <= later[0])
        if np.count_nonzero(span) < 2:
            raise MeasureError(f"cks pulse at {rise:g} s holds too few points")
        candidates = []
        for node, threshold in ((plus, threshold_p), (minus, threshold_n)):
            index = np.flatnonzero(span)[np.argmin(node[span])]
            candidates.append((node[index], node[index] - source[index] - threshold[index]))
        level, margin = min(candidates)
        levels.append(float(level))
        margins.append(float(margin))
    return np.array(levels), np.array(margins)


def period_mean(t, v, period, step=1e-12):
    """Running mean of v over one period, on a uniform grid of step, as
    (times, means), each mean over the period that ends at its time."""
    time, signal = measure._waveform(t, v)
    period = measure._scalar("period", period, positive=True)
    step = measure._scalar("step", step, positive=True)
    count = int(round(period / step))
    grid = np.arange(time[0], time[-1] + step / 2, step)
    if count < 2 or grid.size <= count:
        raise MeasureError(f"record of {time[-1] - time[0]:g} s is not longer than a period")
    values = measure._interpolate(time, signal, grid)

    # trapezoid sums over each window of count steps
    areas = np.concatenate(([0.0], np.cumsum((values[1:] + values[:-1]) / 2 * step)))
    return grid[count:], (areas[count:] - areas[:-count]) / (count * step)


def running_level(t, v, end, period):
    """Mean of v over the period that ends at end."""
    time, signal = measure._waveform(t, v)
    end = measure._scalar("end", end)
    period = measure._scalar("period", period, positive=True)
    return measure.average(time, signal, end - period, end)


def release_settling(t, v, release, running, band):
    """Settling of v from release on against its running level, as a dict:
    excursion, the largest |v - running|; overshoot, the largest rise above
    running (0 where v stays below it); settle, the time after release from
    which v stays within band of running; and back, whether v is within band
    at the record's end. Where it is not, settle is the record's length
    after release, a lower bound."""
    time, signal = measure._waveform(t, v)
    release = measure._scalar("release", release)
    running = measure._scalar("running", running)
    band = measure._scalar("band", band, positive=True)
    if not time[0] <= release < time[-1]:
        raise MeasureError(f"release at {release:g} s lies outside the record")

    after = time > release
    points = np.concatenate(([release], time[after]))
    values = np.concatenate((_at(time, signal, np.array([release])), signal[after]))
    away = np.abs(values - running)
    found = {"excursion": float(away.max()),
             "overshoot": float(max(0.0, (values - running).max())),
             "back": bool(away[-1] <= band)}
    outside = np.flatnonzero(away > band)
    if not found["back"]:
        found["settle"] = float(points[-1] - release)
    elif outside.size == 0:
        found["settle"] = 0.0
    else:
        # back inside on the band crossing after the last point outside it
        last = outside[-1]
        t0, t1, a0, a1 = points[last], points[last + 1], away[last], away[last + 1]
        found["settle"] = float(t0 + (a0 - band) / (a0 - a1) * (t1 - t0) - release)
    return found


def first_correct(decisions, expected):
    """Index of the first decision from which every decision matches."""
    decisions = measure._bits("decisions", decisions)
    expected = measure._bits("expected", expected)
    if len(decisions) != len(expected):
        raise MeasureError(f"{len(decisions)} decisions against {len(expected)} expected")
    wrong = [index for index, (got, want) in enumerate(zip(decisions, expected)) if got != want]
    if not wrong:
        return 0
    if wrong[-1] == len(decisions) - 1:
        raise MeasureError("the last decision is still wrong")
    return wrong[-1] + 1


# ----------------------------------------------------------------------------
# Threshold search on the latch input
# ----------------------------------------------------------------------------

class LatchSearch:
    """Thresholds of several conditions (trim codes, clock duties) to
    TOLERANCE, searched side by side, one run a round, from the decision and
    the latch input (the node difference at the rising cks) of every read.

    The latch input is linear in the input over a few millivolts, so the
    reads of a condition give its zero and gain. The latch decides 1 where
    its input exceeds an offset of its own, so a threshold is predicted as
    zero + offset / gain. A condition whose own reads do not bound the offset
    on both sides takes the bound from the reads of a family of conditions,
    within an input-referred error (shared): the codes at one duty differ by
    about 0.07 mV, a duty moves it further. Each round reads a ladder about
    the prediction, inside the condition's own bracket. A condition that has
    no fit yet reads count levels over prior +- spread.
    """

    SPAN         = 5e-3
    SHARED       = 0.1e-3
    FIT          = 0.02e-3
    REGENERATION = 0.1e-3
    FAR          = 20e-3
    SCAN         = 401
    LADDER       = 4
    BLUR         = 0.5e-3

    def __init__(self, tolerance=TOLERANCE):
        self.tolerance = measure._scalar("tolerance", tolerance, positive=True)
        self.keys, self.reads, self.priors, self.families = [], {}, {}, {}
        self.delays = {}

    def add(self, key, prior, spread, count=2, zero=None, gain=None, family=None, source=None,
            shared=SHARED):
        """Adds a condition. zero and gain, where given, predict its latch
        input until reads of its own do. Its reads join the offset bounds of
        family (by default its own), and its prediction takes missing bounds
        from those of source (by default family) within shared."""
        if key in self.reads:
            raise MeasureError(f"condition {key!r} is searched already")
        prior = measure._scalar("prior", prior)
        spread = measure._scalar("spread", spread, positive=True)
        shared = measure._scalar("shared", shared)
        if shared < 0:
            raise MeasureError(f"shared error {shared:g} is negative")
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise MeasureError(f"count must be a positive integer, got {count!r}")
        fit = None
        if zero is not None or gain is not None:
            fit = (measure._scalar("zero", zero), measure._scalar("gain", gain, positive=True))
        family = key if family is None else family
        self.keys.append(key)
        self.reads[key], self.delays[key] = [], []
        self.priors[key] = (prior, spread, count, fit)
        self.families[key] = (family, family if source is None else source, shared)

    def record(self, key, value, difference, decision, delay=np.inf):
        """Adds a read: the input, the latch input, the decision and its
        delay from the clock edge, infinite where the outputs never parted."""
        if key not in self.reads:
            raise MeasureError(f"condition {key!r} is not searched")
        value = measure._scalar("input", value)
        difference = measure._scalar("latch input", difference)
        if decision not in (0, 1):
            raise MeasureError(f"condition {key!r} holds a decision other than 0 and 1")
        try:
            delay = float(delay)
        except (TypeError, ValueError):
            raise MeasureError(f"condition {key!r}: delay {delay!r} is not a number") from None
        if np.isnan(delay) or delay <= 0:
            raise MeasureError(f"condition {key!r}: delay {delay!r} is not positive")
        self.reads[key].append((value, difference, int(decision)))
        self.delays[key].append(delay)

    # fits and brackets
    def fit(self, key):
        """(zero, gain) of the latch input at key, None before two inputs."""
        reads = self.reads[key]
        values = np.array([value for value, _, _ in reads])
        if np.unique(values).size < 2:
            return self.priors[key][3]
        differences = np.array([difference for _, difference, _ in reads])
        gain, intercept = np.polyfit(values, differences, 1)
        if gain <= 0:
            raise MeasureError(f"condition {key!r}: latch input falls with the input")
        return float(-intercept / gain), float(gain)

    def offset(self, family=None, key=None):
        """(lower, upper) bound of the latch's own offset at its input, from
        the reads of one key, of a family, or of every condition; infinite
        where no read bounds it."""
        reads = [read for other in self.keys for read in self.reads[other]
                 if (key is None or other == key)
                 and (family is None or self.families[other][0] == family)]
        lower = max([difference for _, difference, bit in reads if bit == 0], default=-np.inf)
        upper = min([difference for _, difference, bit in reads if bit == 1], default=np.inf)
        return float(lower), float(upper)

    def _crossing(self, key):
        """(low, high, blurred) of the reads of key."""
        reads = self.reads[key]
        low = max([value for value, _, bit in reads if bit == 0], default=-np.inf)
        high = min([value for value, _, bit in reads if bit == 1], default=np.inf)
        if low < high:
            return float(low), float(high), False
        # A crossing blurred by less than BLUR is taken whole and resolved, as
        # the trim-code search takes it.
        if low - high > self.BLUR:
            raise MeasureError(f"condition {key!r}: decided 0 at {low:g} and 1 at {high:g}")
        return float(high), float(low), True

    def bracket(self, key):
        low, high, _ = self._crossing(key)
        return low, high

    def resolved(self, key):
        low, high, blurred = self._crossing(key)
        return blurred or high - low <= self.tolerance * (1 + 1e-9)

    @property
    def done(self):
        return all(self.resolved(key) for key in self.keys)

    def thresholds(self):
        open_keys = [key for key in self.keys if not self.resolved(key)]
        if open_keys:
            raise MeasureError(f"threshold search not resolved at {open_keys}")
        return {key: sum(self.bracket(key)) / 2 for key in self.keys}

    # prediction
    def regeneration(self, keys, bounds, slope=None):
        """(offset, slope) of the delays of the reads of keys as
        a - slope ln |latch input - offset|, the offset searched within
        bounds, and the slope fitted unless it is given; None where fewer
        than three reads (two with the slope given) resolved within FAR of
        the bounds, or the fit does not fall with |latch input - offset|."""
        points = [(difference, delay) for key in keys
                  for (_, difference, _), delay in zip(self.reads[key], self.delays[key])
                  if np.isfinite(delay)]
        lower, upper = bounds
        points = [(difference, delay) for difference, delay in points
                  if lower - self.FAR < difference < upper + self.FAR]
        if len(points) < (2 if slope is not None else 3) or not upper > lower:
            return None
        differences, delays = (np.array(values) for values in zip(*points))
        best = None
        for offset in np.linspace(lower, upper, self.SCAN)[1:-1]:
            logs = np.log(np.maximum(np.abs(differences - offset), 1e-6))
            if slope is None:
                if np.ptp(logs) == 0:
                    continue
                gradient, intercept = np.polyfit(logs, delays, 1)
                fitted = -gradient
            else:
                fitted, intercept = slope, float(np.mean(delays + slope * logs))
            if fitted <= 0:
                continue
            residual = float(np.sum((delays - intercept + fitted * logs) ** 2))
            if best is None or residual < best[0]:
                best = (residual, float(offset), float(fitted))
        return None if best is None else best[1:]

    def _bounds(self, key, gain):
        """(lower, upper, borrowed) offset bounds of key: its own reads',
        the source family's where its own leave a side open, and SPAN past
        that."""
        _, source, _ = self.families[key]
        own, pooled = self.offset(key=key), self.offset(family=source)
        bounds, borrowed = [], False
        for side, sign in ((0, -1), (1, 1)):
            other = own[1 - side]
            if np.isfinite(own[side]):
                bounds.append(own[side])
            elif np.isfinite(pooled[side]) and not (np.isfinite(other) and sign * (pooled[side] - other) <= 0):
                bounds.append(pooled[side])
                borrowed = True
            else:
                # A family bound that the key's own reads have passed is no
                # bound of its own offset, so the side opens by SPAN from them.
                base = other if np.isfinite(other) else 0.0
                bounds.append(sign * max(self.SPAN * gain, sign * base + self.SPAN * gain))
        return min(bounds), max(bounds), borrowed

    def predict(self, key):
        """(centre, error) of the threshold at key."""
        prior, spread, _, _ = self.priors[key]
        fit = self.fit(key)
        if fit is None:
            return prior, spread
        zero, gain = fit
        _, source, shared = self.families[key]
        lower, upper, borrowed = self._bounds(key, gain)
        centre, half = (lower + upper) / 2, (upper - lower) / 2
        error = half / gain + shared * borrowed + self.FIT
        if error <= self.REGENERATION:
            return zero + centre / gain, error

        # The delay grows as the log of the latch input's distance from the
        # offset, which the delays of a few reads place well inside bounds
        # that decisions alone leave wide. Each condition has an offset of its
        # own, so a condition with too few reads of its own takes only the
        # slope from the others of its source family.
        found = self.regeneration([key], (lower, upper))
        if found is None:
            slopes = []
            for other in self.keys:
                if other == key or self.families[other][0] != source or self.fit(other) is None:
                    continue
                other_lower, other_upper, _ = self._bounds(other, self.fit(other)[1])
                other_found = self.regeneration([other], (other_lower, other_upper))
                if other_found is not None:
                    slopes.append(other_found[1])
            if slopes:
                found = self.regeneration([key], (lower, upper), float(np.median(slopes)))
        if found is None:
            return zero + centre / gain, error
        return zero + found[0] / gain, self.REGENERATION

    def plan(self):
        """Trials (key, input) of the next round."""
        waiting = [key for key in self.keys if not self.resolved(key)]
        trials = []
        for index, key in enumerate(waiting):
            prior, spread, count, _ = self.priors[key]
            if self.fit(key) is None:
                trials += [(key, prior + spread * (2 * (level + 0.5) / count - 1))
                           for level in range(count)]
                continue
            centre, error = self.predict(key)
            low, high = self.bracket(key)
            start, stop = max(low, centre - error), min(high, centre + error)
            if stop <= start:
                start, stop = ((low, min(high, low + 2 * error)) if centre <= low
                               else (max(low, high - 2 * error), high))
            width = stop - start
            cells = max(2, math.ceil(width / self.tolerance * (1 - 1e-9)))
            if cells <= self.LADDER:
                # a ladder that leaves no step wider than the tolerance
                points = [point for point in np.linspace(start, stop, cells + 1)
                          if point not in (low, high)]
            else:
                # Ladders of the conditions interleave, so that together they
                # bracket the shared offset finer than each one alone.
                phase = (index + 1) / (len(waiting) + 1)
                points = start + width * (np.arange(self.LADDER) + phase) / self.LADDER
            trials += [(key, float(point)) for point in points]
        return trials


def latch_round(search, decide):
    """One round of the search. decide takes its trials and returns for
    each the latch input, the decision and, where known, its delay."""
    trials = search.plan()
    results = decide(trials)
    if len(results) != len(trials):
        raise MeasureError(f"{len(trials)} trials against {len(results)} results")
    for (key, value), result in zip(trials, results):
        search.record(key, value, *result)


def run_latch_search(search, decide, rounds):
    """Rounds of the search until it is done."""
    for _ in range(rounds):
        if search.done:
            return
        latch_round(search, decide)
    if not search.done:
        raise MeasureError(f"threshold search not resolved in {rounds} rounds")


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


def flatten(path, cell, nodes, expand, prefix="", capacitors=None):
    """Leaf instances of cell as (name, nodes, subcircuit), with the
    subcircuits named in expand (cell to file) opened in place. Nets inside
    an opened instance take its name as a prefix, as extraction names them.
    Where capacitors is a list, the capacitors of opened cells (their wire
    estimates) are added to it as lines on the same nets."""
    ports, instances, devices = subcircuit(path, cell)
    wires = [line for line in devices if line[0].lower() == "c"]
    if capacitors is None or len(wires) != len(devices):
        if devices:
            raise MeasureError(f"{cell} holds devices outside its instances: {devices}")
    missing = [port for port in ports if port not in nodes]
    if missing:
        raise MeasureError(f"{cell} has ports that the bench does not connect: {missing}")

    def net(name):
        return nodes[name] if name in ports else prefix + name

    # An opened capacitor keeps its leading c, or ngspice would read it as an
    # instance.
    for line in wires:
        name, first, second, *value = line.split()
        if prefix:
            name = name[0] + prefix + name
        capacitors.append(" ".join([name, net(first), net(second), *value]))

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
                          f"{prefix}{name}_", capacitors)
    return leaves


def net_name(path, cell, net):
    """Name below an instance of cell of a net that cell's schematic calls
    net, its own (ckp) or one inside an instance (xwindow.dly), as the netlist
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


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

def _schematic_device(schematic, cell, device):
    """(hierarchical nets, model) of a transistor that cell's schematic calls
    device (xdac.xkp0), each net named at the level of cell (xdac.sp, ndac).
    schematic gives the file of every cell on the way down."""
    names = device.lower().split(".")
    owners, current = [], cell
    for name in names[:-1]:
        if current not in schematic:
            raise MeasureError(f"no schematic file for {current}")
        found = [entry for entry in subcircuit(schematic[current], current)[1]
                 if entry[0].lower() == name]
        if len(found) != 1:
            raise MeasureError(f"{current} holds instance {name} {len(found)} times")
        owners.append((current, name, found[0][1]))
        current = found[0][2]
    if current not in schematic:
        raise MeasureError(f"no schematic file for {current}")
    ports, instances, _ = subcircuit(schematic[current], current)
    found = [entry for entry in instances if entry[0].lower() == names[-1]]
    if len(found) != 1:
        raise MeasureError(f"{current} holds device {names[-1]} {len(found)} times")
    _, nets, model = found[0]

    def lifted(net, depth, ports):
        # a port of the block is the net that the level above connects to it
        net = net.lower()
        while depth > 0:
            _, _, connected = owners[depth - 1]
            lowered = [port.lower() for port in ports]
            if net not in lowered:
                return ".".join([entry[1] for entry in owners[:depth]] + [net])
            net = connected[lowered.index(net)].lower()
            depth -= 1
            ports = subcircuit(schematic[owners[depth][0]], owners[depth][0])[0] if depth else []
        return net

    return [lifted(net, len(owners), ports) for net in nets], model.lower()


def device_path(path, cell, device, schematic):
    """Name below an instance of cell, as the netlist at path holds it, of a
    transistor that cell's schematic calls device (xdac.xkp0). A hierarchical
    netlist keeps the schematic's path. In a flat extraction the device is
    found by its model and its drain, gate and source nets (either way round),
    and the first of several parallel ones is taken."""
    names = device.lower().split(".")
    current = cell
    for depth, name in enumerate(names):
        found = [entry for entry in subcircuit(path, current)[1] if entry[0].lower() == name]
        if len(found) != 1:
            break
        if depth == len(names) - 1:
            return ".".join(names)
        child = found[0][2]
        if child.lower() not in defined(path):
            break
        current = child

    nets, model = _schematic_device(schematic, cell, device)
    drain, gate, source = (net.replace(".", "_") for net in nets[:3])
    for name, connected, child in subcircuit(path, cell)[1]:
        lowered = [net.lower() for net in connected]
        if child.lower() != model or len(lowered) < 3:
            continue
        if lowered[1] == gate and {lowered[0], lowered[2]} == {drain, source}:
            return name.lower()
    raise MeasureError(f"{cell} in {path} holds no {model} like {device} "
                       f"(d {drain}, g {gate}, s {source})")
