# ----------------------------------------------------------------------------
# model.py    Error model of the slice
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass, fields

import numpy as np

from uvea import bench
from uvea.measure import TRIM_CODES, MeasureError, _scalar

GROUPS      = 5
UNITS       = tuple(2 ** group for group in range(GROUPS))
TARGET_RATE = 1e-12
WIDEST_VPP  = 0.6
# The input transfer is a cubic fitted to local gains at the ends and the
# middle of the trim range, about +-40 mV, so it is asked to rise only over
# that range with half as much again beyond it. Asked to rise over +-0.1 V,
# the fit at ss_cold on the low-phase core, whose cubic term is about
# -35 per V^2, turned over at 97 mV and stopped the model.
SPAN        = 0.06

# The load flip-flop samples one clock period after the decision's own edge,
# so the decision must reach q that much less the flip-flop's setup. SETUP is
# the largest D setup of sky130_fd_sc_hd__dfxtp_1 over its table in the kit's
# sky130_fd_sc_hd__ss_n40C_1v76 Liberty, the slow library nearest the 1.71 V
# of the slow corners, and serves every corner.
PERIOD      = bench.PERIOD
SETUP       = 0.301e-9
AVAILABLE   = PERIOD - SETUP


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def _positive(name, value):
    return _scalar(name, value, positive=True)


def _finite(name, value):
    return _scalar(name, value)


def _bend(bend):
    if bend is None or isinstance(bend, (str, bytes)):
        raise MeasureError(f"bend is missing: {bend!r}")
    values = _values("bend", bend, count=2)
    return float(values[0]), float(values[1])


def _values(name, values, count=None, positive=False):
    if values is None or isinstance(values, (str, bytes)):
        raise MeasureError(f"{name} is missing or not a list of numbers: {values!r}")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not numeric: {values!r}") from None
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{name} must be a non-empty list of numbers")
    if count is not None and array.size != count:
        raise MeasureError(f"{name} has {array.size} values, needs {count}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds a value that is not finite")
    if positive and np.any(array <= 0):
        raise MeasureError(f"{name} holds a value that is not positive")
    return array


# ----------------------------------------------------------------------------
# Threshold at each code
# ----------------------------------------------------------------------------

def code_bits(code):
    """Bits b_i of a trim code, trim0 first."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)):
        raise MeasureError(f"a trim code must be an integer, got {code!r}")
    if not 0 <= code < TRIM_CODES:
        raise MeasureError(f"trim code {code} is outside 0 to {TRIM_CODES - 1}")
    return np.array([(int(code) >> group) & 1 for group in range(GROUPS)])


def gain(low_input, low_voltage, high_input, high_voltage):
    """Integration gain A, the differential voltage on the integration nodes
    per volt of differential input, from two input levels."""
    low_input, high_input = _finite("low input", low_input), _finite("high input", high_input)
    low_voltage = _finite("low voltage", low_voltage)
    high_voltage = _finite("high voltage", high_voltage)
    if high_input <= low_input:
        raise MeasureError(f"input levels {low_input:g} and {high_input:g} do not rise")
    slope = (high_voltage - low_voltage) / (high_input - low_input)
    if slope <= 0:
        raise MeasureError(f"integration gain {slope:g} is not positive")
    return slope


def delivered_voltages(codes, voltages):
    """(V_i, middle) from each code's own differential voltage on the
    integration nodes, by least squares over voltage(k) = middle -
    sum_i V_i (b_i(k) - 1/2). The codes must tell every group apart."""
    if codes is None or isinstance(codes, (str, bytes)):
        raise MeasureError(f"codes are missing: {codes!r}")
    bits = np.array([code_bits(code) for code in codes], dtype=float) - 0.5
    voltages = _values("code voltages", voltages, count=len(bits))
    if len(set(int(code) for code in codes)) != len(bits):
        raise MeasureError("a code is read twice")
    design = np.hstack([np.ones((len(bits), 1)), -bits])
    if np.linalg.matrix_rank(design) < GROUPS + 1:
        raise MeasureError(f"codes {list(codes)} do not tell every DAC group apart")
    solution, *_ = np.linalg.lstsq(design, voltages, rcond=None)
    return [float(value) for value in solution[1:]], float(solution[0])


def weights(delivered, integration_gain):
    """Input-referred weight of each DAC group, w_i = V_i / A, where V_i is
    the differential voltage that group i takes off the integration nodes
    when its bit is set."""
    delivered = _values("delivered voltages", delivered, count=GROUPS)
    return delivered / _positive("integration gain", integration_gain)


def transfer(value, bend=(0.0, 0.0)):
    """g(v) = v + a v^2 + b v^3, the input pair's charge per unit of its
    small-signal gain, with bend = (a, b)."""
    second, third = _bend(bend)
    value = np.asarray(value, dtype=float)
    return value + second * value ** 2 + third * value ** 3


def inverse_transfer(target, bend=(0.0, 0.0), span=SPAN):
    """The input v within +-span at which g(v) reaches each target."""
    second, third = _bend(bend)
    target = np.atleast_1d(np.asarray(target, dtype=float))
    if not np.all(np.isfinite(target)):
        raise MeasureError("transfer target is not finite")
    grid = np.linspace(-span, span, 4001)
    slopes = 1 + 2 * second * grid + 3 * third * grid ** 2
    if np.any(slopes <= 0):
        raise MeasureError(f"input transfer with bend {bend} does not rise over +-{span:g} V")
    values = np.interp(target, transfer(grid, bend), grid, left=np.nan, right=np.nan)
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"transfer target outside +-{span:g} V")

    # Newton steps from the tabulated guess
    for _ in range(4):
        values = values - (transfer(values, bend) - target) / (1 + 2 * second * values
                                                               + 3 * third * values ** 2)
    return values


def input_bend(inputs, local_gains):
    """(A, (a, b)) from the local gain dV/dv at several inputs, fitted to
    A (1 + 2 a v + 3 b v^2). A is the small-signal integration gain."""
    inputs = _values("inputs", inputs)
    local_gains = _values("local gains", local_gains, count=inputs.size, positive=True)
    if np.unique(np.round(inputs, 9)).size < 3:
        raise MeasureError("the input bend needs local gains at three inputs or more")
    design = np.column_stack([np.ones_like(inputs), 2 * inputs, 3 * inputs ** 2])
    solution, *_ = np.linalg.lstsq(design, local_gains, rcond=None)
    small_signal = solution[0]
    if small_signal <= 0:
        raise MeasureError(f"small-signal gain {small_signal:g} is not positive")
    return float(small_signal), (float(solution[1] / small_signal), float(solution[2] / small_signal))


def thresholds(offset, group_weights, bend=(0.0, 0.0)):
    """Threshold at every code k, g(t(k)) = g(t_u) + sum_i w_i (b_i(k) - 1/2).
    With no bend, t(k) = t_u + sum_i w_i (b_i(k) - 1/2)."""
    offset = _finite("untrimmed offset", offset)
    group_weights = _values("weights", group_weights, count=GROUPS)
    bits = np.array([code_bits(code) for code in range(TRIM_CODES)])
    linear = transfer(offset, bend) + (bits - 0.5) @ group_weights
    if tuple(_bend(bend)) == (0.0, 0.0):
        return offset + (bits - 0.5) @ group_weights
    return inverse_transfer(linear, bend)


def largest_step(values):
    """(step, code) of the largest rise from code to code + 1."""
    values = _values("thresholds", values, count=TRIM_CODES)
    steps = np.diff(values)
    code = int(np.argmax(steps))
    return float(steps[code]), code


def residual(values):
    """Residual offset that a step-wise calibration can leave at worst, half
    the largest step."""
    step, _ = largest_step(values)
    if step <= 0:
        raise MeasureError("no step rises, so the calibration has no residual bound")
    return step / 2


def largest_error(modelled, transistors):
    """(error, code) of the largest |model - transistor| threshold difference."""
    modelled = _values("model thresholds", modelled, count=TRIM_CODES)
    transistors = _values("transistor thresholds", transistors, count=TRIM_CODES)
    differences = np.abs(modelled - transistors)
    code = int(np.argmax(differences))
    return float(differences[code]), code


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def noise_sigma(parts):
    """Input-referred noise sigma, the root sum of squares of its parts, each
    an estimate from .noise over the integration window."""
    return float(math.sqrt(np.sum(_values("noise parts", parts, positive=True) ** 2)))


# ----------------------------------------------------------------------------
# Decision time
# ----------------------------------------------------------------------------

def decision_time(amplitude, start, tau, integration_gain, reference):
    """t_d(v) = t_0 + tau ln(V_ref / (A v)), the time from the clock pin to
    a decision at an input v beyond the threshold."""
    amplitude = _positive("amplitude", amplitude)
    start = _finite("t_0", start)
    tau = _positive("tau", tau)
    integration_gain = _positive("integration gain", integration_gain)
    reference = _positive("reference voltage", reference)
    return start + tau * math.log(reference / (integration_gain * amplitude))


def regeneration(amplitudes, times, integration_gain, reference):
    """(t_0, tau) fitted to decision times at two or more amplitudes."""
    amplitudes = _values("amplitudes", amplitudes, positive=True)
    times = _values("decision times", times, positive=True)
    integration_gain = _positive("integration gain", integration_gain)
    reference = _positive("reference voltage", reference)
    if amplitudes.size != times.size:
        raise MeasureError(f"{amplitudes.size} amplitudes against {times.size} decision times")
    logs = np.log(reference / (integration_gain * amplitudes))
    if np.ptp(logs) <= 0:
        raise MeasureError("decision times need two different amplitudes")
    tau, start = np.polyfit(logs, times, 1)
    if tau <= 0:
        raise MeasureError(f"decision time does not fall with amplitude (tau {tau:g})")
    return float(start), float(tau)


def slowest_amplitude(start, tau, integration_gain, reference, available=AVAILABLE):
    """Amplitude beyond the threshold whose decision takes all the available
    time, v = (V_ref / A) exp(-(T - t_0) / tau)."""
    start = _finite("t_0", start)
    tau = _positive("tau", tau)
    integration_gain = _positive("integration gain", integration_gain)
    reference = _positive("reference voltage", reference)
    available = _positive("available time", available)
    return reference / integration_gain * math.exp(-(available - start) / tau)


# ----------------------------------------------------------------------------
# Error rate
# ----------------------------------------------------------------------------

def q_function(x):
    """Gaussian tail probability Q(x)."""
    return 0.5 * math.erfc(_finite("x", x) / math.sqrt(2))


def error_rate(vpp, sigma, offset, slowest=0.0):
    """Bit error rate of an NRZ input of vpp peak to peak, with the threshold
    offset from zero. A bit is wrong when noise of the given sigma leaves its
    margin, vpp/2 less the offset on one level and plus it on the other,
    short of the slowest amplitude that is still decided in time."""
    vpp = _finite("vpp", vpp)
    if vpp < 0:
        raise MeasureError(f"vpp must not be negative, got {vpp:g}")
    sigma = _positive("sigma", sigma)
    offset = _finite("offset", offset)
    slowest = _finite("slowest amplitude", slowest)
    if slowest < 0:
        raise MeasureError(f"slowest amplitude must not be negative, got {slowest:g}")
    margins = (vpp / 2 - offset, vpp / 2 + offset)
    return sum(q_function((margin - slowest) / sigma) for margin in margins) / 2


def sensitivity(sigma, offset, slowest=0.0, rate=TARGET_RATE, widest=WIDEST_VPP):
    """Peak-to-peak amplitude at which the error rate falls to rate, by
    bisection between zero and widest."""
    rate = _positive("rate", rate)
    widest = _positive("widest vpp", widest)
    low, high = 0.0, widest
    if not error_rate(low, sigma, offset, slowest) > rate >= error_rate(high, sigma, offset, slowest):
        raise MeasureError(f"error rate {rate:g} is not bracketed by 0 and {widest:g} Vpp")
    for _ in range(200):
        middle = (low + high) / 2
        if error_rate(middle, sigma, offset, slowest) > rate:
            low = middle
        else:
            high = middle
        if high - low < 1e-12:
            break
    return (low + high) / 2


# ----------------------------------------------------------------------------
# Model of one corner
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Parameters:
    """Block-run parameters of one corner, in volts and seconds."""
    offset: float
    delivered: tuple
    gain: float
    bend: tuple
    sigma: float
    start: float
    tau: float
    reference: float

    @classmethod
    def from_dict(cls, values):
        if not isinstance(values, dict):
            raise MeasureError(f"parameters must be a dict, got {type(values).__name__}")
        names = [field.name for field in fields(cls)]
        missing = [name for name in names if name not in values]
        unknown = [name for name in values if name not in names]
        if missing or unknown:
            raise MeasureError(f"parameters missing {missing}, unknown {unknown}")
        return cls(**{name: values[name] for name in names})

    def __post_init__(self):
        _finite("untrimmed offset", self.offset)
        object.__setattr__(self, "delivered",
                           tuple(_values("delivered voltages", self.delivered, count=GROUPS)))
        object.__setattr__(self, "bend", _bend(self.bend))
        for name in ("gain", "sigma", "tau", "reference"):
            _positive(name, getattr(self, name))
        _finite("t_0", self.start)


class Model:
    """Threshold, noise, decision time and error rate of the slice at one corner."""

    def __init__(self, parameters):
        if not isinstance(parameters, Parameters):
            parameters = Parameters.from_dict(parameters)
        self.parameters = parameters
        self.weights = weights(parameters.delivered, parameters.gain)
        self.thresholds = thresholds(parameters.offset, self.weights, parameters.bend)
        self.residual = residual(self.thresholds)
        self.slowest = slowest_amplitude(parameters.start, parameters.tau, parameters.gain,
                                         parameters.reference)

    def decision_time(self, amplitude):
        p = self.parameters
        return decision_time(amplitude, p.start, p.tau, p.gain, p.reference)

    def error_rate(self, vpp):
        return error_rate(vpp, self.parameters.sigma, self.residual, self.slowest)

    def sensitivity(self, rate=TARGET_RATE):
        return sensitivity(self.parameters.sigma, self.residual, self.slowest, rate)
