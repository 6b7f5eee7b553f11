# ----------------------------------------------------------------------------
# trim.py    Threshold at every trim code, and the error model
# ----------------------------------------------------------------------------

import os
import resource
import sys

import numpy as np

sys.path.insert(0, ".")
from uvea import bench, measure, model, noise, sweeps

ENDS   = (0, 15, 16, 31)
MIDDLE = (15, 16)

# block runs of the model
BALANCED     = (0, 7, 11, 13, 14, 15, 16, 17, 18, 20, 24, 31)
FIRST        = (0, 15, 16, 31)
SWING        = 3e-3
LEAD         = 5e-3
AMPLITUDES   = (2e-3, 5e-3, 10e-3)
LATCH_LEVEL  = sweeps.LATCH_LEVEL
CORE         = "xdut.xcore"
READ_NEAR    = 0.5e-3

# search
SPAN         = 3e-3
HALF_ERROR   = 1e-3
WARMUP       = 2


# ----------------------------------------------------------------------------
# Block deck
# ----------------------------------------------------------------------------

def latch_nodes(corner):
    """StrongArm inner nodes as ngspice names them."""
    return sweeps.latch_nodes(corner)


def block_deck(corner, cycles, title):
    """The slice testbench of the trim search, saving the integration nodes,
    the latch clock and the StrongArm's inner nodes as well."""
    inner = latch_nodes(corner)
    saved = " ".join(["v(clk)", "v(q)", "v(qb)", "v(qff)", f"v({CORE}.intp)", f"v({CORE}.intn)",
                      f"v({CORE}.cks)", *inner])
    return bench.slice_deck(corner, cycles, title, saved=saved)


# ----------------------------------------------------------------------------
# Readings of the integration nodes
# ----------------------------------------------------------------------------

class Readings:
    """One block run, a state (code, input) a cycle after warm-up cycles at
    the first state, each new code held one window before it is read, with
    the differential voltage of the integration nodes read in every read
    cycle at the StrongArm's own sampling moment.

    The DAC's window switches open and close one inverter after the tail's
    switch, the input pair goes on passing the charge of its source node
    after the window, and the StrongArm integrates the nodes until its
    cross-coupled pair takes over. The moment is therefore taken when the
    mean of the inner nodes has fallen to LATCH_LEVEL above vss. Once the
    integration capacitors' bottom plates moved onto cks, the level of
    0.7 V read the searched thresholds at ss_cold up to 0.51 mV off. Scratch
    replays of the trim bench's saved search rounds at levels of 0.3 to
    1.2 V (run trim_k1 of branch kick-a1 at tt, ss_cold and ff_hot,
    2026-12-22) read them within 0.21, 0.36 and 0.18 mV at 1.0 V, flat
    within 0.05 mV from 0.95 to 1.1 V at ss_cold. The level was chosen on
    those three corners, so the model's agreement there is not an
    independent check of it; ss_hot and ff_cold were not used to choose it.
    """

    def __init__(self, corner, name, states, tail=()):
        self.corner = corner
        self.states = [(sweeps._code(code), measure._scalar("input", value))
                       for code, value in list(states) + list(tail)]
        self.read = len(self.states) - len(tail)
        if self.read == 0:
            raise measure.MeasureError(f"{name} has no state to read")
        cycles = [bench.Cycle(vd=value, code=code) for code, value in self.states]
        plan, self.positions = sweeps.held(cycles, bench.WARMUP)
        waves = bench.run_deck(corner, name, block_deck(corner, plan + [plan[-1]], name))
        self.waves = waves
        self.cycles = len(plan)

        time, half = waves["time"], corner.vdd / 2
        inner = latch_nodes(corner)
        mean = (waves[inner[0]] + waves[inner[1]]) / 2
        rises = measure.crossings(time, waves[f"v({CORE}.cks)"], half, "rise")
        falls = measure.crossings(time, mean, LATCH_LEVEL, "fall")
        difference = waves[f"v({CORE}.intp)"] - waves[f"v({CORE}.intn)"]
        self.delays, self.voltages = [], []
        for index in self.positions:
            start = bench.edge_time(index)
            clock = rises[(rises > start) & (rises < start + bench.PERIOD / 2)]
            if clock.size != 1:
                raise measure.MeasureError(f"{name}: cks rises {clock.size} times in cycle {index}")
            moment = falls[(falls > clock[0]) & (falls < clock[0] + bench.PERIOD / 2)]
            if moment.size == 0:
                raise measure.MeasureError(f"{name}: the StrongArm's inner nodes never fall "
                                           f"in cycle {index}")
            self.delays.append(float(moment[0] - clock[0]))
            self.voltages.append(float(np.interp(moment[0], time, difference)))

    def voltage(self, code, value):
        """Reading of the last state (code, value) before the tail."""
        found = [voltage for (state, level), voltage
                 in zip(self.states[:self.read], self.voltages[:self.read])
                 if state == code and abs(level - value) < 1e-9]
        if not found:
            raise measure.MeasureError(f"no state at code {code} and {value * 1e3:.3f} mV")
        return found[-1]

    def decision_time(self, position):
        """Delay from the clock pin to the later of q and qb in the state at
        position, which must change the decision."""
        start = bench.edge_time(self.positions[position]) - bench.PERIOD / 4
        span = (self.waves["time"] >= start) & (self.waves["time"] < start + bench.PERIOD)
        delay, _ = measure.decision_time(self.waves["time"][span], self.waves["v(clk)"][span],
                                         self.waves["v(q)"][span], self.waves["v(qb)"][span],
                                         self.corner.vdd)
        return delay


def balance(corner, name, predicted, codes, gain_codes, tail=()):
    """Readings at each code's predicted threshold, with the gain codes also
    SWING either side of it, in order of rising input, then the tail states.

    The slice keeps a share of the previous cycle, which at the ends of the
    trim range moves a reading by up to 0.3 mV after a long jump of the
    input. A state more than LEAD from the one before it is therefore led in
    by a cycle of its own, as the trim search's trials are led by their
    neighbours.
    """
    states = [(code, predicted[code]) for code in codes]
    states += [(code, predicted[code] + sign * SWING) for code in gain_codes for sign in (-1, 1)]
    states.sort(key=lambda state: (state[1], state[0]))
    led = []
    for state in states:
        if led and abs(state[1] - led[-1][1]) > LEAD:
            led.append(state)
        led.append(state)
    return Readings(corner, name, led, tail)


def fit_nodes(readings, predicted, codes, gain_codes):
    """Small-signal gain, the input pair's bend, each code's own voltage on
    the nodes, and the transfer values that the integration nodes alone
    imply, g(t(k)) = -own(k) / A."""
    inputs = [predicted[code] for code in gain_codes]
    local = [model.gain(predicted[code] - SWING, readings.voltage(code, predicted[code] - SWING),
                        predicted[code] + SWING, readings.voltage(code, predicted[code] + SWING))
             for code in gain_codes]
    if len(gain_codes) >= 3:
        gain, bend = model.input_bend(inputs, local)
    else:
        gain, bend = float(np.mean(local)), (0.0, 0.0)

    # the code's own voltage, with the input pair's share taken off
    own = {code: readings.voltage(code, predicted[code])
           - gain * float(model.transfer(predicted[code], bend)) for code in codes}
    implied = {code: -voltage / gain for code, voltage in own.items()}
    return gain, bend, own, implied


# ----------------------------------------------------------------------------
# Model from block runs
# ----------------------------------------------------------------------------

def first_prediction(implied):
    """Threshold at every balanced code, interpolated in each half of the
    range between the codes of the first run."""
    predicted = {}
    for code in BALANCED:
        low, high = (0, 15) if code <= 15 else (16, 31)
        share = (code - low) / (high - low)
        predicted[code] = implied[low] + share * (implied[high] - implied[low])
    return predicted


def fit_blocks(corner, searched=None, noise_parts=True):
    """Parameters of the model from block runs of its own.

    The first run reads the codes of FIRST on the design line. The second
    reads every balanced code at the threshold that the first predicts, so
    that the nodes are nearly balanced where they are read, and the codes of
    FIRST also SWING either side of it. Their local gains give the
    small-signal gain and the input pair's bend, without which the end
    codes at ss_cold came out 0.5 mV short, and the delivered voltages
    follow by least squares. The trim search's thresholds at codes 15 and
    16, given in searched, add the StrongArm's own offset, which the nodes
    cannot show, and decision times are taken beyond the searched code-16
    threshold. Without them only the node figures are fitted.
    """
    line = {code: sweeps.DESIGN_STEP * (code - sweeps.MIDDLE) for code in range(measure.TRIM_CODES)}
    first = balance(corner, "model_design", line, FIRST, gain_codes=(15,))
    _, _, _, rough = fit_nodes(first, line, FIRST, gain_codes=(15,))
    predicted = first_prediction(rough)

    second = balance(corner, "model_balanced", predicted, BALANCED, gain_codes=FIRST)
    gain, bend, own, implied = fit_nodes(second, predicted, BALANCED, gain_codes=FIRST)
    delivered, middle_voltage = model.delivered_voltages(list(own), list(own.values()))
    found = {
        "gain": gain,
        "bend": bend,
        "delivered": delivered,
        "nodes_offset": float(model.inverse_transfer(-middle_voltage / gain, bend)[0]),
        "implied": implied,
        "moment": float(np.mean(second.delays)),
        "cycles": first.cycles + second.cycles,
    }
    if searched is None:
        return found

    # The StrongArm's own offset, which the nodes cannot show, from the
    # trim search's thresholds at the middle codes. It adds to the transfer
    # value of every code. A search of the model's own at those codes read
    # code 15 at ff_hot 0.43 mV from the trim search's figure on the drawn
    # core, with the history of its runs (second attempt at the tail on its
    # gain floor), and moved every code of the model with it.
    shift = np.mean([float(model.transfer(searched[code], bend)) - implied[code] for code in MIDDLE])
    found["latch_offset"] = float(shift)
    found["offset"] = float(model.inverse_transfer(-middle_voltage / gain + shift, bend)[0])

    # Decision times beyond the searched code-16 threshold, in a run of their
    # own that starts below it and alternates in sign, so that every
    # decision changes. Placed about the nodes' prediction, as they were up
    # to the first attempt at the tail on its gain floor, they never changed
    # the decision at ss_hot, where the searched threshold lay more than the
    # smallest amplitude from that prediction.
    found["start"], found["tau"], cycles = decision_times(corner, searched, gain)
    found["cycles"] += cycles

    if noise_parts:
        schematic = noise.schematic_corner(corner, os.path.join(corner.folder, "model_noise"))
        parts = noise.estimate(schematic)
        found["sigma"] = model.noise_sigma([parts["sampler"], parts["precharge"], parts["latch"]])
    return found


def fit_readings(readings, searched, balanced=BALANCED, gain_codes=FIRST, swing=SWING,
                 near=READ_NEAR):
    """Parameters of the model from the node readings of the trim search,
    each (code, input, sampling delay, node difference), and its searched
    thresholds.

    Each balanced code is read at the search's trial nearest its threshold,
    and each gain code also at the trials nearest swing either side of it.
    The local gains give the small-signal gain and the input pair's bend,
    the balanced codes' own voltages give the delivered voltages by least
    squares, and the thresholds at codes 15 and 16 add the StrongArm's own
    offset, as in fit_blocks.
    """
    def nearest(code, value):
        found = [(abs(x - value), x, voltage, delay) for who, x, delay, voltage in readings
                 if who == code]
        if not found:
            raise measure.MeasureError(f"no reading at code {code}")
        distance, x, voltage, delay = min(found)
        if distance > near:
            raise measure.MeasureError(f"no reading within {near * 1e3:g} mV of "
                                       f"{value * 1e3:.3f} mV at code {code}")
        return x, voltage, delay

    centres, local = [], []
    for code in gain_codes:
        low_input, low_voltage, _ = nearest(code, searched[code] - swing)
        high_input, high_voltage, _ = nearest(code, searched[code] + swing)
        centres.append((low_input + high_input) / 2)
        local.append(model.gain(low_input, low_voltage, high_input, high_voltage))
    if len(gain_codes) >= 3:
        gain, bend = model.input_bend(centres, local)
    else:
        gain, bend = float(np.mean(local)), (0.0, 0.0)

    own, delays = {}, []
    for code in balanced:
        x, voltage, delay = nearest(code, searched[code])
        own[code] = voltage - gain * float(model.transfer(x, bend))
        delays.append(delay)
    implied = {code: -voltage / gain for code, voltage in own.items()}
    delivered, middle_voltage = model.delivered_voltages(list(own), list(own.values()))
    shift = np.mean([float(model.transfer(searched[code], bend)) - implied[code] for code in MIDDLE])
    return {
        "gain": gain,
        "bend": bend,
        "delivered": delivered,
        "nodes_offset": float(model.inverse_transfer(-middle_voltage / gain, bend)[0]),
        "implied": implied,
        "moment": float(np.mean(delays)),
        "latch_offset": float(shift),
        "offset": float(model.inverse_transfer(-middle_voltage / gain + shift, bend)[0]),
    }


def decision_times(corner, searched, gain):
    """(t_0, tau, cycles) from decision times beyond the searched code-16
    threshold, in a run that starts below it and alternates in sign, so
    that every decision changes."""
    lead = (16, searched[16] - AMPLITUDES[0])
    tail = [(16, searched[16] + (-1) ** index * amplitude) for index, amplitude in enumerate(AMPLITUDES)]
    timed = Readings(corner, "model_decision", [lead], tail)
    amplitudes, times = [], []
    for position in range(timed.read, len(timed.states)):
        _, value = timed.states[position]
        amplitudes.append(abs(value - searched[16]))
        times.append(timed.decision_time(position))
    start, tau = model.regeneration(amplitudes, times, gain, corner.vdd / 2)
    return start, tau, timed.cycles


def model_report(corner, found, transistors):
    """Figures of the model, and its agreement with the transistors'
    thresholds where they are given."""
    slice_model = model.Model({
        "offset": found["offset"],
        "delivered": found["delivered"],
        "gain": found["gain"],
        "bend": found["bend"],
        "sigma": found["sigma"],
        "start": found["start"],
        "tau": found["tau"],
        "reference": corner.vdd / 2,
    })
    report = {}
    if transistors is not None:
        error, code = model.largest_error(slice_model.thresholds, transistors)
        report["model_error_mv"] = error * 1e3
        report["model_error_code"] = code
    report["model_sensitivity_mvpp"] = slice_model.sensitivity() * 1e3
    report["model_residual_mv"] = slice_model.residual * 1e3
    report["model_offset_mv"] = found["offset"] * 1e3
    report["model_latch_offset_mv"] = found["latch_offset"] * 1e3
    for group, weight in enumerate(slice_model.weights):
        report[f"model_weight_{group}_mv"] = weight * 1e3
    for group, voltage in enumerate(found["delivered"]):
        report[f"model_delivered_{group}_mv"] = voltage * 1e3
    report["model_gain"] = found["gain"]
    report["model_bend_2_per_v"] = found["bend"][0]
    report["model_bend_3_per_v2"] = found["bend"][1]
    report["model_moment_ps"] = found["moment"] * 1e12
    report["model_tau_ps"] = found["tau"] * 1e12
    report["model_start_ps"] = found["start"] * 1e12
    report["model_decision_5mv_ns"] = slice_model.decision_time(5e-3) * 1e9
    report["model_slowest_uv"] = slice_model.slowest * 1e6
    report["model_noise_mv"] = found["sigma"] * 1e3
    for code, value in enumerate(slice_model.thresholds):
        report[f"model_threshold_{code}_mv"] = value * 1e3
    if transistors is not None:
        for code, value in enumerate(slice_model.thresholds - np.asarray(transistors)):
            report[f"model_difference_{code}_mv"] = value * 1e3
    report["model_cycles"] = found["cycles"]
    return report


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    corner = bench.Corner.from_env()

    # every code from its prediction, the nodes read in every trial
    search = sweeps.Timed()
    slice_runs = sweeps.Probe(corner, "trim", warmup=WARMUP)
    sweeps.run_timed(search, slice_runs, advance=sweeps.Every(error=SPAN, swing=SWING,
                                                             gain_codes=FIRST, near=READ_NEAR))
    thresholds = search.thresholds()
    values = [thresholds[code] for code in range(measure.TRIM_CODES)]
    figures = measure.trim_figures(values)

    # half-step unit at the middle codes, predicted half a step above the
    # plain thresholds, with the regeneration law of the search above
    below, above = thresholds[MIDDLE[0]], thresholds[MIDDLE[1]]
    predicted = {code: value + (above - below) / 2 for code, value in zip(MIDDLE, (below, above))}
    half = sweeps.Timed(law=search.regeneration())
    for code in MIDDLE:
        half.probe(code, predicted[code])

    def searched_after_probe(search):
        if search.low and not search.wanted and not search.probes:
            for code in MIDDLE:
                search.want(code, predicted[code], HALF_ERROR)

    half_runs = sweeps.Probe(corner, "trimh", half=1, warmup=WARMUP)
    sweeps.run_timed(half, half_runs, advance=searched_after_probe)
    raised = half.thresholds()

    # model from the search's node readings, its decision times and the
    # noise estimate, compared with the thresholds above
    used = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    found = fit_readings(slice_runs.readings, thresholds)
    found["start"], found["tau"], timed_cycles = decision_times(corner, thresholds, found["gain"])
    schematic = noise.schematic_corner(corner, os.path.join(corner.folder, "model_noise"))
    parts = noise.estimate(schematic)
    found["sigma"] = model.noise_sigma([parts["sampler"], parts["precharge"], parts["latch"]])
    found["cycles"] = timed_cycles
    model_cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - used
    print(noise.LABEL.replace("Schematic estimate", "model_noise_mv is a schematic estimate"))

    report = {
        "range_down_mv": figures["range_down"] * 1e3,
        "range_up_mv":   figures["range_up"] * 1e3,
        "monotonic":     figures["monotonic"],
        "step_min_mv":   figures["step_min"] * 1e3,
        "step_max_mv":   figures["step_max"] * 1e3,
        "untrimmed_mv":  figures["untrimmed"] * 1e3,
        "step_mean_mv":  (values[-1] - values[0]) / (len(values) - 1) * 1e3,
        "step_mid_mv":   (above - below) * 1e3,
        "threshold_15h_mv": raised[MIDDLE[0]] * 1e3,
        "threshold_16h_mv": raised[MIDDLE[1]] * 1e3,
        "half_15_mv":    (raised[MIDDLE[0]] - below) * 1e3,
        "half_16_mv":    (raised[MIDDLE[1]] - above) * 1e3,
    }
    for code, value in enumerate(values):
        report[f"threshold_{code}_mv"] = value * 1e3
    report["cycles"] = slice_runs.cycles + half_runs.cycles + timed_cycles
    report["search_cycles"] = slice_runs.cycles + half_runs.cycles
    report.update(model_report(corner, found, values))
    report["model_cpu_s"] = model_cpu
    report["cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    bench.report(report)


if __name__ == "__main__":
    main()
