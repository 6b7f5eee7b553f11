# ----------------------------------------------------------------------------
# sweeps.py    Trim-code searches and noise integration
# ----------------------------------------------------------------------------

import math
import re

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

class Brackets:
    """Decision brackets of a threshold search, one a code, with the codes
    blurred at a crossing taken whole."""

    def closed(self, code):
        return math.isfinite(self.low[code]) and math.isfinite(self.high[code])

    def resolved(self, code):
        return code in self.blurred or self.high[code] - self.low[code] <= self.tolerance

    def thresholds(self):
        open_codes = [code for code in self.codes if not self.resolved(code)]
        if open_codes:
            raise MeasureError(f"threshold search not resolved at codes {open_codes}")
        return {code: (self.low[code] + self.high[code]) / 2 for code in self.codes}


class Search(Brackets):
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

    @property
    def done(self):
        return all(self.resolved(code) for code in self.codes)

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
            self.low[code], self.high[code], blurred = bracket(code, self.low[code], self.high[code],
                                                               mine, self.BLUR)
            if blurred:
                self.blurred.add(code)
            if not self.closed(code):
                self.grow[code] *= 2


def bracket(code, low, high, decisions, blur):
    """(low, high, blurred) of a code's bracket after its (input, decision)
    pairs. Near the ends of the trim range the slice can repeat its previous
    decision over a narrow band of inputs, so a crossing blurred by less than
    blur is taken whole."""
    if any(bit not in (0, 1) for _, bit in decisions):
        raise MeasureError(f"code {code} holds a decision other than 0 and 1")
    low = max([low] + [value for value, bit in decisions if bit == 0])
    high = min([high] + [value for value, bit in decisions if bit == 1])
    if low < high:
        return low, high, False
    if low - high > blur:
        raise MeasureError(f"code {code}: decided 0 at {low:g} and 1 at {high:g}")
    return high, low, True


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
# Search on decisions and regeneration times
# ----------------------------------------------------------------------------

class Timed(Brackets):
    """Thresholds searched from predictions, with the StrongArm's
    regeneration timed in every trial beside its decision.

    The latch's outputs part by half a supply s = c - tau ln|x - t| after cks
    rises, for an input x a few millivolts either side of the threshold t,
    with the same c and tau at every code of one corner. A code's timed
    trials therefore predict its threshold, to a few percent of their
    distance from it, and a code with one timed trial is predicted from c
    and tau of the codes already bracketed. Each round places levels across
    the predicted interval no more than the tolerance apart, so a code whose
    prediction holds is resolved in that round. A code with no timed trial
    starts from the prior that the bench gives it.
    """

    LADDER   = 8
    BLUR     = 0.5e-3
    SPAN     = 12e-3
    CLOSE    = 0.15e-3
    NEAREST  = 0.049e-3
    SHARE    = 0.06
    MARGIN   = 0.98
    GRID     = 400

    def __init__(self, tolerance=TOLERANCE, ladder=None, law=None):
        self.tolerance = _number("tolerance", tolerance)
        if self.tolerance <= 0:
            raise MeasureError(f"tolerance must be positive, got {self.tolerance}")
        self.law = None if law is None else (_number("c", law[0]), _number("tau", law[1]))
        self.ladder = self.LADDER if ladder is None else int(ladder)
        if self.ladder < 2:
            raise MeasureError(f"a ladder needs two levels or more, got {self.ladder}")
        self.low, self.high, self.grow = {}, {}, {}
        self.prior, self.timed, self.probes = {}, {}, {}
        self.wanted, self.blurred = set(), set()

    def _enter(self, code):
        if code not in self.low:
            self.low[code], self.high[code], self.grow[code] = -math.inf, math.inf, 1.0
            self.timed[code] = []

    def want(self, code, centre=None, error=None):
        """Searches code from the next round on, from the prior (centre,
        error) until its own trials predict it."""
        code = _code(code)
        self._enter(code)
        self.wanted.add(code)
        if centre is not None:
            self.prior[code] = (_number("centre", centre), _number("error", error))

    def drop(self, code):
        self.wanted.discard(_code(code))

    def probe(self, code, centre):
        """One timed trial at code in the next round, at centre."""
        code = _code(code)
        self._enter(code)
        self.probes.setdefault(code, []).append(_number("centre", centre))

    @property
    def codes(self):
        return sorted(self.wanted)

    @property
    def done(self):
        return all(self.resolved(code) for code in self.wanted) and not self.probes

    # regeneration
    def _usable(self, code):
        return [(x, time, bit) for x, time, bit in self.timed[code] if time is not None]

    def _joint(self, code):
        """Threshold of a bracketed code with three timed trials or more,
        with c and tau fitted at each candidate, or None."""
        if not self.closed(code):
            return None
        low, high = self.low[code], self.high[code]
        middle = (low + high) / 2
        found = [(x, time) for x, time, _ in self._usable(code) if abs(x - middle) <= self.SPAN]
        if len(found) < 3:
            return None
        inputs = np.array([x for x, _ in found])
        times = np.array([time for _, time in found])
        candidates = low + (high - low) * (np.arange(self.GRID) + 0.5) / self.GRID
        best, score = None, math.inf
        for candidate in candidates:
            design = np.column_stack([np.ones(inputs.size),
                                      -np.log(np.maximum(np.abs(inputs - candidate), 1e-7))])
            solution, *_ = np.linalg.lstsq(design, times, rcond=None)
            if solution[1] <= 0:
                continue
            total = float(np.sum((times - design @ solution) ** 2))
            if total < score:
                best, score = float(candidate), total
        return best

    def regeneration(self):
        """(c, tau) from the timed trials of the bracketed codes, or the law
        given, or None."""
        distances, times = [], []
        for code in self.low:
            if self.resolved(code):
                centre = (self.low[code] + self.high[code]) / 2
            else:
                centre = self._joint(code)
                if centre is None:
                    continue
            for x, time, _ in self._usable(code):
                if 1.5 * self.tolerance <= abs(x - centre) <= self.SPAN:
                    distances.append(abs(x - centre))
                    times.append(time)
        if len(distances) < 3 or np.ptp(np.log(distances)) <= 0:
            return self.law
        design = np.column_stack([np.ones(len(distances)), -np.log(distances)])
        (constant, tau), *_ = np.linalg.lstsq(design, np.array(times), rcond=None)
        return (float(constant), float(tau)) if tau > 0 else self.law

    def estimate(self, code):
        """(threshold, error) of code from its own timed trials, or None.

        With c and tau known, each trial puts the threshold at its own
        distance on the side that its decision gives, and the trials are
        weighted by the inverse square of that distance. A trial whose outputs
        never part lies within CLOSE of the threshold, and its decision gives
        the side. Without c and tau the code needs three timed trials and a
        closed bracket."""
        known = self.regeneration()
        if known is None and self.law is None and not self._usable(code):
            return None
        if known is None:
            centre = self._joint(code)
            if centre is None:
                return None
            nearest = min(abs(x - centre) for x, _, _ in self._usable(code))
            return centre, max(self.NEAREST, self.SHARE * nearest)
        constant, tau = known
        places, weights = [], []
        for x, time, bit in self.timed[code]:
            distance = self.CLOSE / 2 if time is None else math.exp((constant - time) / tau)
            if distance > self.SPAN:
                continue
            places.append(x + distance if bit == 0 else x - distance)
            weights.append(1 / max(distance, self.NEAREST) ** 2)
        if not places:
            return None
        centre = float(np.average(places, weights=weights))
        centre = min(max(centre, self.low[code]), self.high[code])
        nearest = 1 / math.sqrt(max(weights))
        return centre, max(self.NEAREST, self.SHARE * nearest)

    def predict(self, code):
        """(low, high) that the threshold at code is expected to lie in."""
        found = self.estimate(code)
        if found is not None:
            centre, error = found
        elif code in self.prior:
            centre, error = self.prior[code]
        elif self.closed(code):
            centre, error = (self.low[code] + self.high[code]) / 2, (self.high[code] - self.low[code]) / 2
        else:
            raise MeasureError(f"code {code} has no prediction")
        error *= self.grow[code]
        return centre - error, centre + error

    # rounds
    def _interval(self, code):
        low, high = self.predict(code)
        width = high - low
        if high <= self.low[code]:
            low, high = self.low[code], self.low[code] + width
        elif low >= self.high[code]:
            low, high = self.high[code] - width, self.high[code]
        return max(low, self.low[code]), min(high, self.high[code])

    def plan(self):
        trials = []
        for code in self.codes:
            if self.resolved(code):
                continue
            start, stop = self._interval(code)
            if stop - start < self.MARGIN * self.tolerance:
                middle = (start + stop) / 2
                start, stop = (middle - self.MARGIN * self.tolerance / 2,
                               middle + self.MARGIN * self.tolerance / 2)
            count = math.ceil((stop - start) / (self.MARGIN * self.tolerance) - 1e-6) + 1
            found = self.estimate(code)
            tried = [x for x, _, _ in self.timed[code]]
            if count > self.ladder and found is not None and \
                    min([abs(found[0] - x) for x in tried] + [math.inf]) > 1e-9:
                # One timed trial at the prediction narrows it more than a
                # ladder too coarse to resolve the code.
                trials.append((code, float(found[0])))
                continue
            levels = np.linspace(start, stop, max(2, min(self.ladder, count)))
            levels = [level for level in levels if self.low[code] < level < self.high[code]]
            trials += [(code, float(level)) for level in levels]
        for code, centres in self.probes.items():
            trials += [(code, centre) for centre in centres]
        return sorted(trials)

    def update(self, trials, decisions, times):
        if not len(trials) == len(decisions) == len(times):
            raise MeasureError(f"{len(trials)} trials against {len(decisions)} decisions "
                               f"and {len(times)} times")
        for (code, value), time, bit in zip(trials, times, decisions):
            self.timed[code].append((value, None if time is None else _number("time", time), bit))
        for code in list(self.low):
            mine = [(value, bit) for (who, value), bit in zip(trials, decisions) if who == code]
            if not mine:
                continue
            self.low[code], self.high[code], blurred = bracket(code, self.low[code], self.high[code],
                                                               mine, self.BLUR)
            if blurred:
                self.blurred.add(code)
            if code in self.wanted and not self.resolved(code):
                self.grow[code] *= 2
        self.probes = {}


def run_timed(search, probe, rounds=ROUNDS, advance=None):
    """Runs rounds of a Timed search until it is done. probe takes the
    trials of a round and returns their decisions and regeneration times."""
    for _ in range(rounds):
        if advance is not None:
            advance(search)
        if search.done:
            return
        trials = search.plan()
        search.update(trials, *probe(trials))
    if advance is not None:
        advance(search)
    if not search.done:
        raise MeasureError(f"threshold search not resolved in {rounds} rounds")


def design_line(code, offset=0.0, step=DESIGN_STEP):
    return offset + step * (code - MIDDLE)


class Nearest:
    """Picks the code predicted nearest zero for a Timed search and searches
    that code alone.

    Code 15 is searched from the design line within error, and codes 14 and
    16 get one timed trial each on the same line. Once code 15 is predicted,
    the code of least predicted magnitude is taken, after more codes
    outwards while that code is an end of the timed codes and the
    predictions there do not change sign.
    """

    def __init__(self, error=3e-3, step=DESIGN_STEP):
        self.error = _number("error", error)
        self.step = _number("step", step)
        if self.error <= 0 or self.step <= 0:
            raise MeasureError("error and step must be positive")
        self.code = None

    def __call__(self, search):
        if not search.low:
            search.want(15, design_line(15, step=self.step), self.error)
            for code in (14, 16):
                search.probe(code, design_line(code, step=self.step))
            return
        if self.code is not None:
            return
        predicted = predictions(search, self.step)
        if predicted is None:
            return
        code = min(predicted, key=lambda code: (abs(predicted[code]), code))
        outward = outward_code(predicted, code)
        if outward is not None:
            search.probe(outward, predicted[code] + self.step * (outward - code))
            return
        self.code = code
        for other in list(search.wanted):
            if other != code:
                search.drop(other)
        search.want(code)


class Beside:
    """Searches codes 15 and 16 and the code predicted nearest zero with its
    two neighbours, for a Timed search.

    Code 15 is searched from the design line within error and code 16 gets
    one timed trial on the same line. Once both are predicted, the codes
    about the one of least predicted magnitude get a timed trial each, and
    once those are predicted every one of them is searched. When the least
    searched magnitude then lies at an end of the searched codes, the next
    code outwards is added.
    """

    STEP_ERROR = 1e-3

    def __init__(self, error=20e-3, step=DESIGN_STEP):
        self.error = _number("error", error)
        self.step = _number("step", step)
        if self.error <= 0 or self.step <= 0:
            raise MeasureError("error and step must be positive")
        self.stage = 0

    def __call__(self, search):
        if not search.low:
            search.want(15, design_line(15, step=self.step), self.error)
            search.probe(16, design_line(16, step=self.step))
            return
        predicted = predictions(search, self.step)
        if predicted is None:
            return
        if self.stage == 0:
            above = predicted.get(16, predicted[15] + self.step)
            search.want(16, above, self.STEP_ERROR)
            step = above - predicted[15] if above > predicted[15] else self.step
            best = predicted_code((predicted[15] + above) / 2, step)
            for code in (best - 1, best, best + 1):
                if 0 <= code < TRIM_CODES and code not in predicted:
                    search.probe(code, predicted[15] + step * (code - 15))
            self.stage = 1
            return
        if self.stage == 1:
            code = min(predicted, key=lambda code: (abs(predicted[code]), code))
            for near in (code - 1, code, code + 1):
                if 0 <= near < TRIM_CODES:
                    search.want(near, predicted.get(near, predicted[code] + self.step * (near - code)),
                                self.STEP_ERROR)
            self.stage = 2
            return
        if not search.done:
            return
        thresholds = search.thresholds()
        code = min(thresholds, key=lambda code: (abs(thresholds[code]), code))
        for near in (code - 1, code + 1):
            if 0 <= near < TRIM_CODES and near not in thresholds:
                search.want(near, predicted.get(near, thresholds[code] + self.step * (near - code)),
                            self.STEP_ERROR)


class Every:
    """Searches every code for a Timed search.

    Code 15 is searched from the design line within error, and code 0, the
    codes of a single DAC group (1, 2, 4, 8 and 16) and code 31 get one
    timed trial each on the same line. Once those are predicted, every other
    code gets one timed trial at the sum of the group weights that they
    give, with the misfit at code 31 spread along the range, the gain codes
    get one more reading swing either side of their prediction, and every
    code is then searched from its own prediction. A gain code whose
    threshold lies more than near from its prediction gets its two readings
    again at swing either side of the threshold found.
    """

    FIRST = (0, 1, 2, 4, 8, 16, 31)

    def __init__(self, error=3e-3, step=DESIGN_STEP, swing=3e-3, gain_codes=(0, 15, 16, 31),
                 near=0.5e-3):
        self.error = _number("error", error)
        self.step = _number("step", step)
        self.swing = _number("swing", swing)
        self.near = _number("near", near)
        if self.error <= 0 or self.step <= 0 or self.swing <= 0 or self.near <= 0:
            raise MeasureError("error, step, swing and near must be positive")
        self.gain_codes = [_code(code) for code in gain_codes]
        self.stage = 0

    def __call__(self, search):
        if not search.low:
            search.want(15, design_line(15, step=self.step), self.error)
            for code in self.FIRST:
                search.probe(code, design_line(code, step=self.step))
            return
        if self.stage == 2:
            if search.done:
                self._read_again(search)
            return
        predicted = predictions(search, self.step)
        if predicted is None:
            return
        missing = [code for code in self.FIRST if code not in predicted]
        if missing:
            for code in missing:
                search.probe(code, predicted[15] + self.step * (code - 15))
            return
        if self.stage == 0:
            line = binary_line(predicted)
            for code in range(TRIM_CODES):
                if code in self.FIRST or code == 15:
                    search.want(code)
                else:
                    search.probe(code, line[code])
            self.stage = 1
            return
        if self.stage == 1:
            line = binary_line(predicted)
            for code in range(TRIM_CODES):
                if code in predicted:
                    search.want(code)
                else:
                    search.want(code, line[code], self.error)
            for code in self.gain_codes:
                for sign in (-1, 1):
                    search.probe(code, predicted[code] + sign * self.swing)
            self.stage = 2

    def _read_again(self, search):
        for code in self.gain_codes:
            found = (search.low[code] + search.high[code]) / 2
            tried = [x for x, _, _ in search.timed[code]]
            for sign in (-1, 1):
                level = found + sign * self.swing
                if not any(abs(x - level) <= self.near for x in tried):
                    search.probe(code, level)
        self.stage = 3


def binary_line(predicted):
    """Threshold of every code from codes 0, 1, 2, 4, 8 and 16 as group
    weights, with the misfit at code 31 spread in proportion to the code."""
    weights = [predicted[1 << group] - predicted[0] for group in range(5)]
    line = [predicted[0] + sum(weight for group, weight in enumerate(weights) if code >> group & 1)
            for code in range(TRIM_CODES)]
    misfit = predicted[TRIM_CODES - 1] - line[-1]
    return [value + misfit * code / (TRIM_CODES - 1) for code, value in enumerate(line)]


def predictions(search, step):
    """Predicted threshold of every timed code, once code 15 is predicted,
    or None."""
    if search.estimate(15) is None:
        return None
    predicted = {}
    for code in search.low:
        found = search.estimate(code)
        if found is not None:
            predicted[code] = found[0]
    return predicted


def outward_code(predicted, code):
    """The next code outwards from code where code is an end of the
    predicted codes and zero lies beyond it, or None."""
    codes = sorted(predicted)
    if code == codes[-1] and all(value < 0 for value in predicted.values()):
        outward = code + 1
    elif code == codes[0] and all(value > 0 for value in predicted.values()):
        outward = code - 1
    else:
        return None
    return outward if 0 <= outward < TRIM_CODES else None


class Probe:
    """Decides the trials of a round on the whole slice in one ngspice run,
    and times the StrongArm's regeneration in each trial's cycle.

    The trials run code by code in rising order of code, each code's trials
    in order of rising input, after warm-up cycles at the first of them. The
    integration nodes are read in every trial as well and kept in readings,
    as (code, input, sampling delay, node difference).
    """

    def __init__(self, corner, name, half=0, warmup=None):
        from uvea import bench

        self.corner = corner
        self.name = name
        self.half = half
        self.warmup = bench.WARMUP if warmup is None else warmup
        self.cycles = 0
        self.runs = 0
        self.readings = []

    def __call__(self, trials):
        from uvea import bench

        order = sorted(range(len(trials)), key=lambda index: trials[index])
        cycles = [bench.Cycle(vd=trials[index][1], code=trials[index][0], half=self.half)
                  for index in order]
        plan, read = held(cycles, self.warmup)
        name = f"{self.name}_round{self.runs}"
        record = bench.run_cycles(self.corner, name, plan, saved=probe_vectors(self.corner))
        times = regeneration_times(self.corner, record.waves, read)
        moments = node_moments(self.corner, record.waves, read, name)
        self.cycles += len(plan)
        self.runs += 1
        decisions, regenerations = [None] * len(trials), [None] * len(trials)
        for position, index in enumerate(order):
            code, value = trials[index]
            decisions[index] = record.decisions[read[position]]
            regenerations[index] = times[position]
            self.readings.append((code, value, *moments[position]))
        return decisions, regenerations


# ----------------------------------------------------------------------------
# Integration nodes at the StrongArm's sampling moment
# ----------------------------------------------------------------------------

CORE        = "xdut.xcore"
LATCH_LEVEL = 1.0


def latch_nodes(corner):
    """StrongArm inner nodes as ngspice names them, flat in an extraction
    and hierarchical in the schematic."""
    with open(corner.netlist) as handle:
        text = handle.read()
    if re.search(r"^\.subckt\s+slicer_core\s", text, re.MULTILINE | re.IGNORECASE) is None:
        raise MeasureError(f"{corner.netlist} does not define slicer_core")
    if re.search(r"\bxlatch_dp\b", text):
        return f"v({CORE}.xlatch_dp)", f"v({CORE}.xlatch_dn)"
    return f"v({CORE}.xlatch.dp)", f"v({CORE}.xlatch.dn)"


def probe_vectors(corner):
    from uvea import bench

    return " ".join([bench.SAVED, f"v({CORE}.intp)", f"v({CORE}.intn)", f"v({CORE}.cks)",
                     *latch_nodes(corner), "v(xdut.outp)", "v(xdut.outn)"])


def regeneration_times(corner, waves, positions):
    """Delay from cks rising to the StrongArm's outputs half a supply apart
    in each plan cycle of positions, or None where they never part that far
    within half a period."""
    from uvea import bench
    from uvea import measure

    time = waves["time"]
    rises = measure.crossings(time, waves[f"v({CORE}.cks)"], corner.vdd / 2, "rise")
    apart = np.abs(waves["v(xdut.outp)"] - waves["v(xdut.outn)"])
    parted = measure.crossings(time, apart, corner.vdd / 2, "rise")
    found = []
    for index in positions:
        start = bench.edge_time(index)
        clock = rises[(rises > start) & (rises < start + bench.PERIOD / 2)]
        if clock.size != 1:
            raise MeasureError(f"cks rises {clock.size} times in cycle {index}")
        after = parted[(parted > clock[0]) & (parted < clock[0] + bench.PERIOD / 2)]
        found.append(float(after[0] - clock[0]) if after.size else None)
    return found


def node_moments(corner, waves, positions, name):
    """(moment, difference) in each plan cycle of positions: the moment
    when the mean of the StrongArm's inner nodes has fallen to LATCH_LEVEL
    after cks rises, and intp - intn then."""
    from uvea import bench
    from uvea import measure

    time, half = waves["time"], corner.vdd / 2
    inner = latch_nodes(corner)
    mean = (waves[inner[0]] + waves[inner[1]]) / 2
    rises = measure.crossings(time, waves[f"v({CORE}.cks)"], half, "rise")
    falls = measure.crossings(time, mean, LATCH_LEVEL, "fall")
    difference = waves[f"v({CORE}.intp)"] - waves[f"v({CORE}.intn)"]
    found = []
    for index in positions:
        start = bench.edge_time(index)
        clock = rises[(rises > start) & (rises < start + bench.PERIOD / 2)]
        if clock.size != 1:
            raise MeasureError(f"{name}: cks rises {clock.size} times in cycle {index}")
        moment = falls[(falls > clock[0]) & (falls < clock[0] + bench.PERIOD / 2)]
        if moment.size == 0:
            raise MeasureError(f"{name}: the StrongArm's inner nodes never fall in cycle {index}")
        found.append((float(moment[0] - clock[0]), float(np.interp(moment[0], time, difference))))
    return found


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
