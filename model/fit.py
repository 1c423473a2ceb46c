# ----------------------------------------------------------------------------
# fit.py   stage model parameters from block simulations
# ----------------------------------------------------------------------------

import math
import re

import numpy as np
from numpy.polynomial import polynomial
from scipy import optimize

BOLTZMANN = 1.380649e-23
GAIN_DEGREE = 8
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FitError(Exception):
    """A simulation result that can't be read or fitted."""


# ----------------------------------------------------------------------------
# Reading simulation output
# ----------------------------------------------------------------------------

def finite_numbers(words, what):
    """An array of the words as numbers, every one finite."""
    try:
        values = np.array(words, dtype=float)
    except ValueError:
        raise FitError(f"{what}: a value is not a number") from None
    if not np.all(np.isfinite(values)):
        raise FitError(f"{what}: a value is not finite")
    return values


def read_table(path, columns):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise FitError(f"{path}: {error.strerror}") from None
    if len(lines) < 3:
        raise FitError(f"{path}: no data rows, or only one")
    header, rows = lines[0], lines[1:]
    if len(header) != columns or any(len(row) != columns for row in rows):
        raise FitError(f"{path}: expected {columns} columns in every line")
    data = finite_numbers(rows, path)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise FitError(f"{path}: the time column does not rise")
    return data.T


def read_values(text, name):
    """Every number that ngspice printed as 'name = number', in order."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
    if not found:
        raise FitError(f"no value of {name} was printed")
    return finite_numbers(found, name)


def value_at(time, signal, when):
    """Linear interpolation of a waveform, inside its time span only."""
    if not time[0] <= when <= time[-1]:
        raise FitError(f"no waveform at {when:.4g} s")
    return float(np.interp(when, time, signal))


# ----------------------------------------------------------------------------
# OTA gain against output level
# ----------------------------------------------------------------------------

def fit_inverse_gain(levels, gains_db, degree=GAIN_DEGREE):
    """Polynomial in Vod of 1/a, the inverse incremental gain, and the worst misfit in dB."""
    levels, gains_db = np.asarray(levels, float), np.asarray(gains_db, float)
    if len(levels) != len(gains_db) or len(levels) <= degree + 2:
        raise FitError(f"{len(levels)} gain points can't carry a fit of degree {degree}")
    inverse = 10 ** (-gains_db / 20)
    coefficients = polynomial.polyfit(levels, inverse, degree)
    fitted = polynomial.polyval(levels, coefficients)
    if np.any(fitted <= 0):
        raise FitError("the fitted gain is not positive over the sweep")
    return coefficients, float(np.max(np.abs(20 * np.log10(inverse / fitted))))


def inverse_secant_gain(coefficients, vod):
    """1/A(v) = (1/v) integral from 0 to v of dv'/a(v'), so term k is divided by k + 1."""
    return polynomial.polyval(vod, np.asarray(coefficients) / np.arange(1, len(coefficients) + 1))


def closed_loop_gain(coefficients, beta, gain_ideal, vod):
    """G(v) = G0 / (1 + 1/(A(v) beta))."""
    return gain_ideal / (1 + inverse_secant_gain(coefficients, vod) / beta)


def settled_output(coefficients, beta, gain_ideal, vin):
    """The output that solves v = G(v) vin."""
    vod = gain_ideal * vin
    for _ in range(50):
        vod = closed_loop_gain(coefficients, beta, gain_ideal, vod) * vin
    return vod


# ----------------------------------------------------------------------------
# Settling: a limited rate toward the target
# ----------------------------------------------------------------------------

# The output moves at SR tanh(e/(SR tau)), with e = target - v, which is e/tau
# for small errors and never faster than SR. With a fixed target the error
# follows sinh(e/a) = sinh(e0/a) exp(-t/tau), a = SR tau, in closed form.

def settling_error(error, elapsed, slew, tau):
    """Error left after elapsed seconds, from an error of error volts."""
    scale = slew * tau
    start = np.abs(error) / scale
    log_sinh = start + math.log(-math.expm1(-2 * start)) - math.log(2) if start > 0 else -np.inf
    log_left = log_sinh - np.asarray(elapsed, float) / tau
    left = np.where(log_left > 30, log_left + math.log(2), np.arcsinh(np.exp(np.minimum(log_left, 30))))
    return math.copysign(1.0, error) * scale * left


def step_response(time, start, slew, tau, target):
    """Output from 0 toward target from time start."""
    elapsed = np.maximum(np.asarray(time, float) - start, 0.0)
    return target - settling_error(target, elapsed, slew, tau)


def fit_step(steps, window):
    """start, slew and tau from full-scale steps, with the worst misfit in volts.

    steps holds (time, vod, edge, target) for each step, where edge is the
    falling clock edge that starts the amplify phase and target the settled
    output. The fit covers window seconds from each edge.
    """
    pieces = []
    for time, vod, edge, target in steps:
        inside = (time >= edge) & (time <= edge + window)
        if np.count_nonzero(inside) < 20:
            raise FitError("too few points in the settling window")
        if abs(vod[inside][0]) > 0.1 * abs(target):
            raise FitError(f"the output starts at {vod[inside][0]:.4g} V, not from the shorted level")
        pieces.append((time[inside] - edge, vod[inside], target))

    def misfit(guess):
        start, slew, tau = guess[0] * 1e-9, guess[1] * 1e6, guess[2] * 1e-9
        return np.concatenate([step_response(t, start, slew, tau, target) - v for t, v, target in pieces])

    # A rough slew rate from the steepest part of the first step seeds the fit.
    t, v, target = pieces[0]
    rising = np.abs(np.gradient(v, t))
    lower, upper = [0.0, 1e-3, 0.1], [window * 1e9, 1e4, window * 1e9]
    guess = np.clip([20.0, float(np.percentile(rising, 90)) / 1e6, window / 10 * 1e9],
                    np.multiply(lower, 1.01) + 1e-6, np.multiply(upper, 0.99))
    try:
        found = optimize.least_squares(misfit, guess, bounds=(lower, upper))
    except ValueError as error:
        raise FitError(f"the step fit can't start: {error}") from None
    if not found.success:
        raise FitError(f"the step fit did not converge: {found.message}")
    start, slew, tau = found.x[0] * 1e-9, found.x[1] * 1e6, found.x[2] * 1e-9
    worst = float(np.max(np.abs(found.fun)))
    if worst > 0.2 * max(abs(target) for _, _, target in pieces):
        raise FitError(f"the step fit misses the waveform by {worst:.4g} V")
    return start, slew, tau, worst


# ----------------------------------------------------------------------------
# Capacitors of the netlist
# ----------------------------------------------------------------------------

def subcircuit(netlist, name):
    """Element lines of one .subckt, with continuation lines joined."""
    found = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s+(.*?)^\.ends", netlist)
    if not found:
        raise FitError(f"the netlist has no subcircuit {name}")
    return re.sub(r"\n\+", " ", found[1]).splitlines()[1:]


def capacitor_value(words):
    """Value in farads of a capacitor line split into words."""
    value = words[3].split("=")[-1] if len(words) > 3 else ""
    if not re.fullmatch(NUMBER + r"[fpn]?", value, re.I):
        raise FitError(f"can't read the value of capacitor {words[0]}")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9}.get(value[-1].lower(), 1.0)
    return float(value.rstrip("fFpPnN")) * scale


def summing_node_capacitors(lines, node="sump", output="outp", other="outn", sense="sensep", other_sense="sensen",
                            other_node="sumn", skip=()):
    """Capacitance from one summing node to its own output, to the other output, and to the rest.

    Capacitors to a net in skip are left out, since they are counted with a
    sampler unit. Returns (to_output, to_other_output, to_other_summing_node,
    to_fixed).
    """
    joined = {output: "own", sense: "own", other: "cross", other_sense: "cross", other_node: "pair"}
    totals = {"own": 0.0, "cross": 0.0, "pair": 0.0, "fixed": 0.0}
    for line in lines:
        words = line.split()
        if len(words) < 4 or not words[0].lower().startswith("c"):
            continue
        ends = [words[1].lower(), words[2].lower()]
        if node not in ends or ends[0] == ends[1]:
            continue
        far = ends[1] if ends[0] == node else ends[0]
        if far in skip:
            continue
        totals[joined.get(far, "fixed")] += capacitor_value(words)
    return totals["own"], totals["cross"], totals["pair"], totals["fixed"]


def gate_devices(lines, node="sump"):
    """Instance and model of every transistor whose gate is the node."""
    found = []
    for line in lines:
        words = line.split()
        if len(words) >= 6 and words[0].lower().startswith("x") and words[2].lower() == node \
                and re.search(r"_[np]fet_", words[5]):
            found.append((words[0].lower(), words[5].lower()))
    return found


# ----------------------------------------------------------------------------
# Sampler units by their nets
# ----------------------------------------------------------------------------

MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"

# summing node and bottom plate of each group, by side
SIDES = {
    "p": ("sump", {"cs": "bsp", "cf1": "bf1p", "cf2": "bf2p"}),
    "n": ("sumn", {"cs": "bsn", "cf1": "bf1n", "cf2": "bf2n"}),
}

# groups in the feedback at each gain
FEEDBACK_GROUPS = {2: ("cf1", "cf2"), 4: ("cf1",)}


def sampler_units(lines, side="p"):
    """MIM instances of each group of one side, and the plain capacitance beside them.

    A group is every MIM device between the summing node and the group's
    bottom plate, in either order. Returns ({group: [instance]}, {group:
    farads}), the second from the plain capacitors between the same two nets.
    """
    if side not in SIDES:
        raise FitError(f"the sampler has no side {side}")
    node, plates = SIDES[side]
    groups = {plate: group for group, plate in plates.items()}
    devices = {group: [] for group in plates}
    beside = dict.fromkeys(plates, 0.0)
    for line in lines:
        words = line.split()
        if len(words) < 4 or node not in (words[1].lower(), words[2].lower()):
            continue
        name = words[0].lower()
        ends = [words[1].lower(), words[2].lower()]
        far = ends[1] if ends[0] == node else ends[0]
        if name.startswith("x") and any(word.lower() == MIM_MODEL for word in words[3:]):
            if far not in groups:
                raise FitError(f"MIM device {name} joins {node} to {far}, which is no bottom plate")
            # ngspice can drop m on a subcircuit, so a multiplied unit is refused
            multiplier = [word.split("=")[1] for word in words[4:] if word.lower().startswith("m=")]
            if multiplier and float(multiplier[0]) != 1:
                raise FitError(f"MIM device {name} carries m={multiplier[0]}")
            devices[groups[far]].append(name)
        elif name.startswith("c") and far in groups:
            beside[groups[far]] += capacitor_value(words)
    empty = [group for group, found in devices.items() if not found]
    if empty:
        raise FitError(f"no MIM device between {node} and {plates[empty[0]]}")
    return devices, beside


def group_capacitance(devices, beside, values):
    """Capacitance of each group: its devices as simulated, with what lies beside them."""
    missing = [name for found in devices.values() for name in found if name not in values]
    if missing:
        raise FitError(f"no simulated capacitance of MIM device {missing[0]}")
    return {group: sum(values[name] for name in found) + beside[group] for group, found in devices.items()}


def split_units(groups, gain):
    """Sampling and feedback capacitance of one side at a gain, from the capacitance of each group.

    At gain 4 the second feedback unit goes to vcm in amplify, so it joins
    the sampling side.
    """
    if gain not in FEEDBACK_GROUPS:
        raise FitError(f"the sampler has no setting for a gain of {gain}")
    missing = [group for group in SIDES["p"][1] if group not in groups]
    if missing:
        raise FitError(f"no capacitance of sampler group {missing[0]}")
    sampling = sum(value for group, value in groups.items() if group not in FEEDBACK_GROUPS[gain])
    return sampling, sum(groups[group] for group in FEEDBACK_GROUPS[gain])


def listed_capacitors(log, prefix="c.xsampler."):
    """Capacitance of each MIM instance under prefix, from ngspice's 'show c : capacitance'.

    The listing comes in blocks of columns, a 'device' line of names over a
    'capacitance' line of values. The capacitor c1 inside a MIM instance is
    keyed by that instance, so c.xsampler.x3.c1 gives x3.
    """
    values, names = {}, None
    for line in log.splitlines():
        words = line.split()
        if words[:1] == ["device"]:
            names = words[1:]
        elif words[:1] == ["capacitance"] and names is not None:
            if len(words) - 1 != len(names):
                raise FitError("a capacitance line of the device listing does not match its names")
            for name, word in zip(names, words[1:]):
                name = name.lower()
                if name.startswith(prefix) and name.endswith(".c1"):
                    values[name[len(prefix):-3]] = finite_numbers([word], f"capacitance of {name}")[0]
            names = None
    if not values:
        raise FitError(f"the log lists no capacitor under {prefix}")
    return values


def feedback(sampling, feedback_cap, to_output, to_other_output, to_other_summing_node, to_fixed):
    """G0 and beta of one side of the differential half circuit.

    A capacitor to the other output counts as a negative feedback capacitor
    and twice its value to ground, and one to the other summing node as twice
    its value to ground.
    """
    own = feedback_cap + to_output - to_other_output
    total = sampling + own + to_fixed + 2 * to_other_output + 2 * to_other_summing_node
    return (sampling + feedback_cap) / own, own / total


def sampled_noise_rms(sampling, feedback_cap, summing_total, kelvin):
    """Input-referred differential kT/C noise of both sides."""
    gain = (sampling + feedback_cap) / feedback_cap
    output_variance = 2 * BOLTZMANN * kelvin * summing_total / feedback_cap ** 2
    return math.sqrt(output_variance) / gain


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def worst_difference(first, second):
    first, second = np.asarray(first, float), np.asarray(second, float)
    if first.shape != second.shape or first.size == 0:
        raise FitError("the two sets of outputs differ in length or are empty")
    return float(np.max(np.abs(first - second)))


def gain_error_pct(vod_positive, vod_negative, vin, gain=2):
    """Gain error against the nominal gain from outputs at +vin and -vin."""
    return 100 * ((vod_positive - vod_negative) / (2 * vin) / gain - 1)


def sfdr_db(samples):
    """Spurious-free dynamic range of a coherently sampled sine, no window."""
    samples = np.asarray(samples, float)
    if samples.size < 16 or not np.all(np.isfinite(samples)):
        raise FitError("the spectrum needs at least 16 finite samples")
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    power[0] = 0.0
    fundamental = int(np.argmax(power))
    spurs = np.delete(power, [0, fundamental])
    if power[fundamental] <= 0 or spurs.size == 0:
        raise FitError("the spectrum holds no sine")
    return float(10 * np.log10(power[fundamental] / max(spurs.max(), 1e-300)))
