# ----------------------------------------------------------------------------
# sweeps.py    Trim-code searches and noise integration
# ----------------------------------------------------------------------------

import math

import numpy as np

from uvea.measure import TRIM_CODES, MeasureError
from uvea.measure import _scalar as _number

DESIGN_STEP = 2.25e-3
MIDDLE      = (TRIM_CODES - 1) / 2
TOLERANCE   = 0.1e-3
ROUNDS      = 16
BOLTZMANN   = 1.380649e-23


# ----------------------------------------------------------------------------
# Code prediction
# ----------------------------------------------------------------------------

def predicted_code(offset, step):
    """Trim code whose threshold is predicted nearest zero, from the untrimmed
    threshold and the step."""
    offset = _number("offset", offset)
    step = _number("step", step)
    if step <= 0:
        raise MeasureError(f"step must be positive, got {step}")
    code = math.floor(MIDDLE - offset / step + 0.5)
    return min(max(code, 0), TRIM_CODES - 1)


# ----------------------------------------------------------------------------
# Side-by-side threshold search
# ----------------------------------------------------------------------------

class Search:
    """Thresholds at several trim codes, searched side by side, one run a round.

    A code is predicted from the nearest bracketed codes on either side, as the
    threshold of one plus the step between them (or the design step when only
    one side is known). The codes in first start at once from the design line.
    Every other code waits until its prediction is good to WAIT, so that it
    starts from a narrow interval. An interval is split by interior levels, at
    most one per SPACING and never more than LADDER.
    """

    WAIT    = 0.4e-3
    SPACING = 0.3e-3
    LEVELS  = 2
    LADDER  = 8
    DNL     = 0.3e-3
    BLUR    = 0.5e-3

    def __init__(self, codes, first=None, offset=0.0, step=DESIGN_STEP,
                 offset_error=3e-3, step_error=0.85 * DESIGN_STEP, tolerance=TOLERANCE):
        self.codes = sorted(set(_code(code) for code in codes))
        if not self.codes:
            raise MeasureError("no code to search")
        self.first = set(self.codes if first is None else [_code(code) for code in first])
        self.offset = _number("offset", offset)
        self.step = _number("step", step)
        self.offset_error = _number("offset_error", offset_error)
        self.step_error = _number("step_error", step_error)
        self.tolerance = _number("tolerance", tolerance)
        if self.step <= 0 or self.tolerance <= 0 or self.offset_error < 0 or self.step_error < 0:
            raise MeasureError("step and tolerance must be positive, errors not negative")
        self.low, self.high, self.grow = {}, {}, {}
        self.started, self.blurred = set(), set()
        for code in self.codes:
            self._enter(code)

    def _enter(self, code):
        self.low[code], self.high[code], self.grow[code] = -math.inf, math.inf, 1.0

    def add(self, code):
        """Adds a code that starts in the next round."""
        code = _code(code)
        if code not in self.low:
            self.codes = sorted(self.codes + [code])
            self._enter(code)
        self.first.add(code)

    # brackets
    def closed(self, code):
        return math.isfinite(self.low[code]) and math.isfinite(self.high[code])

    def resolved(self, code):
        return code in self.blurred or self.high[code] - self.low[code] <= self.tolerance

    @property
    def done(self):
        return all(self.resolved(code) for code in self.codes)

    def thresholds(self):
        open_codes = [code for code in self.codes if not self.resolved(code)]
        if open_codes:
            raise MeasureError(f"threshold search not resolved at codes {open_codes}")
        return {code: (self.low[code] + self.high[code]) / 2 for code in self.codes}

    def _middle(self, code):
        return (self.low[code] + self.high[code]) / 2

    def _half(self, code):
        return (self.high[code] - self.low[code]) / 2

    # prediction
    def predict(self, code):
        """(centre, error) of the threshold at code, from the other codes."""
        closed = [other for other in self.codes if other != code and self.closed(other)]
        below = [other for other in closed if other < code]
        above = [other for other in closed if other > code]
        if below and above:
            lower, upper = max(below), min(above)
            weight = (code - lower) / (upper - lower)
            centre = self._middle(lower) + weight * (self._middle(upper) - self._middle(lower))
            error = (1 - weight) * self._half(lower) + weight * self._half(upper)
            return centre, error + self.DNL
        if below or above:
            near = max(below) if below else min(above)
            distance = code - near
            return (self._middle(near) + self.step * distance,
                    self._half(near) + self.DNL + self.step_error * abs(distance))
        distance = code - MIDDLE
        return (self.offset + self.step * distance,
                self.offset_error + self.DNL + self.step_error * abs(distance))

    # rounds
    def _interval(self, code):
        low, high = self.low[code], self.high[code]
        if self.closed(code):
            return low, high
        centre, error = self.predict(code)
        error *= self.grow[code]
        if code not in self.first and code not in self.started and error > self.WAIT:
            return None
        start, stop = max(low, centre - error), min(high, centre + error)
        if stop <= start:
            start, stop = (low, low + 2 * error) if centre <= low else (high - 2 * error, high)
        return start, stop

    def plan(self):
        trials = []
        for code in self.codes:
            if self.resolved(code):
                continue
            interval = self._interval(code)
            if interval is None:
                continue
            start, stop = interval
            width = stop - start
            count = min(self.LADDER, max(self.LEVELS, math.ceil(width / self.SPACING)))
            if self.closed(code):
                count = min(count, max(1, math.ceil(width / self.tolerance) - 1))
            values = start + width * np.arange(1, count + 1) / (count + 1)
            trials += [(code, float(value)) for value in values]
            self.started.add(code)
        if not trials and not self.done:
            waiting = [code for code in self.codes if not self.resolved(code)]
            self.first.add(min(waiting, key=lambda code: self.predict(code)[1]))
            return self.plan()
        return trials

    def update(self, trials, decisions):
        if len(trials) != len(decisions):
            raise MeasureError(f"{len(trials)} trials against {len(decisions)} decisions")
        for code in self.codes:
            mine = [(value, bit) for (who, value), bit in zip(trials, decisions) if who == code]
            if not mine:
                continue
            if any(bit not in (0, 1) for _, bit in mine):
                raise MeasureError(f"code {code} holds a decision other than 0 and 1")
            low = max([self.low[code]] + [value for value, bit in mine if bit == 0])
            high = min([self.high[code]] + [value for value, bit in mine if bit == 1])
            if low >= high:
                # Near the ends of the trim range the slice can repeat its
                # previous decision over a narrow band of inputs. A crossing
                # blurred by less than BLUR is taken whole.
                if low - high > self.BLUR:
                    raise MeasureError(f"code {code}: decided 0 at {low:g} and 1 at {high:g}")
                low, high = high, low
                self.blurred.add(code)
            self.low[code], self.high[code] = low, high
            if not self.closed(code):
                self.grow[code] *= 2


def run_search(search, decide, rounds=ROUNDS, advance=None):
    """Runs rounds of the search until it is done. decide takes the trials of
    a round and returns their decisions. advance may add codes before each
    round."""
    for _ in range(rounds):
        if advance is not None:
            advance(search)
        if search.done:
            return
        trials = search.plan()
        search.update(trials, decide(trials))
    if advance is not None:
        advance(search)
    if not search.done:
        raise MeasureError(f"threshold search not resolved in {rounds} rounds")


class Slice:
    """Decides the trials of a round on the whole slice, one ngspice run a round,
    with trimh at half throughout.

    The trials run in order of rising input, after warm-up cycles at the first
    of them, because the slice keeps a small share of the previous input.
    """

    def __init__(self, corner, name, half=0):
        self.corner = corner
        self.name = name
        self.half = half
        self.cycles = 0
        self.runs = 0

    def decide(self, name, plan):
        """Decisions of every cycle of the plan, from one ngspice run."""
        from uvea import bench

        return bench.run_cycles(self.corner, name, plan).decisions

    def __call__(self, trials):
        from uvea import bench

        order = sorted(range(len(trials)), key=lambda index: (trials[index][1], trials[index][0]))
        cycles = [bench.Cycle(vd=trials[index][1], code=trials[index][0], half=self.half)
                  for index in order]
        plan, read = held(cycles, bench.WARMUP)
        decided = self.decide(f"{self.name}_round{self.runs}", plan)
        self.cycles += len(plan)
        self.runs += 1
        decisions = [None] * len(trials)
        for position, index in enumerate(order):
            decisions[index] = decided[read[position]]
        return decisions


def held(cycles, warmup):
    """The plan of a run, warm-up cycles at the first cycle and then each
    cycle, with a cycle of its own ahead of every one whose code differs from
    the cycle before, and the plan position of each cycle's decision. A new
    code's first window is not read, because its summing nodes are still
    moving."""
    plan = [cycles[0]] * warmup
    read = []
    for cycle in cycles:
        if not plan or plan[-1].code != cycle.code or plan[-1].half != cycle.half:
            plan.append(cycle)
        plan.append(cycle)
        read.append(len(plan) - 1)
    return plan, read


class BestCode:
    """Adds the predicted best code and its neighbours to a search of codes 15
    and 16 once the untrimmed threshold is known to READY, then the codes
    beyond until the least threshold magnitude has a searched code either side."""

    READY = 0.5e-3

    def __init__(self, step=DESIGN_STEP):
        self.step = _number("step", step)
        self.offset = None

    def __call__(self, search):
        if self.offset is None:
            widths = [search.high[code] - search.low[code] for code in (15, 16)]
            if not all(search.closed(code) for code in (15, 16)) or max(widths) > 2 * self.READY:
                return
            self.offset = (search.low[15] + search.high[15] + search.low[16] + search.high[16]) / 4
            self._around(search, predicted_code(self.offset, self.step))
            return
        if not search.done:
            return
        thresholds = search.thresholds()
        code = min(thresholds, key=lambda code: (abs(thresholds[code]), code))
        below, above = code - 1, code + 1
        if below >= 0 and below not in thresholds:
            direction, inner = -1, above
        elif above < TRIM_CODES and above not in thresholds:
            direction, inner = 1, below
        else:
            return
        if inner not in thresholds:
            raise MeasureError(f"code {code} has no searched neighbour")

        # The zero crossing is extrapolated with the step beside the best code,
        # or with the design step where that step does not rise.
        slope = (thresholds[code] - thresholds[inner]) / (code - inner)
        if slope <= 0:
            slope = self.step
        search.step = slope
        target = math.floor(code - thresholds[code] / slope + 0.5)
        target = max(target, code + 1) if direction > 0 else min(target, code - 1)
        self._around(search, min(max(target, 0), TRIM_CODES - 1))

    @staticmethod
    def _around(search, code):
        for neighbour in (code - 1, code, code + 1):
            if 0 <= neighbour < TRIM_CODES:
                search.add(neighbour)


class Outward:
    """Adds the next code outwards, within 0 to 31, while the least threshold
    magnitude lies at an end of the searched codes and every searched
    threshold has the same sign. The thresholds rise with the code, so zero
    then lies beyond that end.

    The new code is predicted with the step beside the end, or with the design
    step where that step does not rise, to within step_error.
    """

    def __init__(self, step=DESIGN_STEP, step_error=0.5e-3):
        self.step = _number("step", step)
        self.step_error = _number("step_error", step_error)
        if self.step <= 0 or self.step_error < 0:
            raise MeasureError("step must be positive and step_error not negative")

    def __call__(self, search):
        if not search.done:
            return
        thresholds = search.thresholds()
        codes = sorted(thresholds)
        code = min(codes, key=lambda code: (abs(thresholds[code]), code))
        if code == codes[-1] and all(value < 0 for value in thresholds.values()):
            direction = 1
        elif code == codes[0] and all(value > 0 for value in thresholds.values()):
            direction = -1
        else:
            return
        if not 0 <= code + direction < TRIM_CODES:
            return

        inner = code - direction
        slope = 0.0
        if inner in thresholds:
            slope = (thresholds[code] - thresholds[inner]) / (code - inner)
        search.step = slope if slope > 0 else self.step
        search.step_error = self.step_error
        search.add(code + direction)


# ----------------------------------------------------------------------------
# Noise over a window
# ----------------------------------------------------------------------------

def boxcar_rms(frequency, density, window):
    """rms of the average over a window of a noise with the given one-sided
    density, weighted by the window's sinc squared response."""
    frequency = _positive_vector("frequency", frequency)
    density = _positive_vector("density", density, zero=True)
    window = _number("window", window)
    if window <= 0:
        raise MeasureError(f"window must be positive, got {window}")
    if frequency.size != density.size or frequency.size < 2:
        raise MeasureError(f"{frequency.size} frequencies against {density.size} densities")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency must increase")

    # Trapezoids on log frequency follow a power-law density closely.
    weighted = density ** 2 * np.sinc(frequency * window) ** 2 * frequency
    logs = np.log(frequency)
    return float(math.sqrt(np.sum((weighted[1:] + weighted[:-1]) / 2 * np.diff(logs))))


def ktc_rms(capacitance, temperature):
    """Differential kT/C noise of two precharged nodes sampled apart."""
    capacitance = _number("capacitance", capacitance)
    kelvin = _number("temperature", temperature) + 273.15
    if capacitance <= 0 or kelvin <= 0:
        raise MeasureError("capacitance and absolute temperature must be positive")
    return math.sqrt(2 * BOLTZMANN * kelvin / capacitance)


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def _code(value):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise MeasureError(f"a trim code must be an integer, got {value!r}")
    if not 0 <= value < TRIM_CODES:
        raise MeasureError(f"trim code {value} is outside 0 to {TRIM_CODES - 1}")
    return int(value)


def _positive_vector(name, values, zero=False):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not numeric") from None
    if array.ndim != 1 or not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} must be a finite one-dimensional array")
    if np.any(array < 0) or (not zero and np.any(array == 0)):
        raise MeasureError(f"{name} holds a value that is not positive")
    return array
