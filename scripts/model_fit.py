"""Fits of the channel's real-number model (model/olecs_model.sv) to its block benches."""

import math
import re

# The model's own fixed step; the fit runs the same updates on the same grid.
STEP_NS = 10.0
# Ma has one of its four fingers on csa_in, so the fast reset is a quarter of the pair's swing.
FAST_SHARE = 0.25

CORE_NAMES = ("cf_ff", "tau_rise_ns", "tau_settle_ns", "tail_na", "mirror", "tau_mirror_ns", "tau_fast_ns")
LEAKAGES = (0.0, 5.0, 50.0)
FAST_KEYS = ("tau_fast_0na_ns", "tau_fast_ns", "tau_fast_50na_ns")
GAIN_KEYS = ("gain_0na", "gain_5na", "gain_50na")
# The shaped peak depends on the first microseconds of csa_out, so they weigh more in the core fit.
EARLY_STEPS = 400
EARLY_WEIGHT = 4.0
SHAPER_NAMES = ("tau_diff_ns", "tau_int1_ns", "tau_int2_ns")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FitError(Exception):
    pass


# reading ngspice output

def read_figures(text, names):
    """{name: value} from `name = number` lines; every name must appear with a finite number."""
    found = {}
    for name in names:
        lines = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.M | re.I)
        if not lines:
            raise FitError(f"no figure {name} in the log")
        if not re.fullmatch(NUMBER, lines[-1]):
            raise FitError(f"figure {name} is not a number: {lines[-1]}")
        value = float(lines[-1])
        if not math.isfinite(value):
            raise FitError(f"figure {name} is not finite: {lines[-1]}")
        found[name] = value
    return found


def read_waveform(text, signals):
    """Time and one list per signal from wrdata text, whose columns are time and value pairs."""
    times, values = [], [[] for _ in range(signals)]
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * signals or not all(re.fullmatch(NUMBER, word) for word in words):
            raise FitError(f"waveform line {number} is not {signals} time and value pairs: {line.strip()}")
        row = [float(word) for word in words]
        if times and row[0] <= times[-1]:
            raise FitError(f"waveform time does not increase at line {number}")
        times.append(row[0])
        for index in range(signals):
            values[index].append(row[2 * index + 1])
    if len(times) < 10:
        raise FitError("waveform is empty or too short")
    return times, values


def resample(times, values, start, count, step=STEP_NS * 1e-9):
    """Linear interpolation of values at start + k * step for k = 0 .. count - 1."""
    if start < times[0] or start + (count - 1) * step > times[-1] * (1 + 1e-9):
        raise FitError(f"waveform from {times[0]:g} to {times[-1]:g} s does not cover the fit window")
    result, index = [], 0
    for k in range(count):
        moment = start + k * step
        while index < len(times) - 2 and times[index + 1] < moment:
            index += 1
        fraction = (moment - times[index]) / (times[index + 1] - times[index])
        result.append(values[index] + min(max(fraction, 0.0), 1.0) * (values[index + 1] - values[index]))
    return result


def average(times, values, start, stop):
    window = [value for moment, value in zip(times, values) if start <= moment <= stop]
    if not window:
        raise FitError(f"no samples between {start:g} and {stop:g} s")
    return sum(window) / len(window)


# model equations, step by step as in the SystemVerilog model

def lowpass(state, previous, present, tau_ns):
    """Exact update of tau y' = u - y over one step, u linear between samples."""
    decay = math.exp(-STEP_NS / tau_ns)
    return decay * state + (1 - decay) * previous + (1 - tau_ns / STEP_NS * (1 - decay)) * (present - previous)


def pair_share(leak_na, tail_na, mirror):
    """Quiescent share of the tail in Mb, where the mirror sinks Ma's quarter plus the leakage."""
    share = (FAST_SHARE * tail_na + leak_na) / (tail_na * (mirror + FAST_SHARE))
    if not 0 < share < 1:
        raise FitError(f"pair share {share:g} outside 0 to 1 at {leak_na:g} nA")
    return share


def by_leakage(core, keys, leak_na):
    """Piecewise linear in the leakage between the fits at 0, 5 and 50 nA, held outside; missing fits take the 5 nA value."""
    middle = core.get(keys[1], 1.0)
    values = [core.get(key, middle) for key in keys]
    if leak_na <= LEAKAGES[0]:
        return values[0]
    for low, high, below, above in zip(LEAKAGES, LEAKAGES[1:], values, values[1:]):
        if leak_na <= high:
            return below + (above - below) * (leak_na - low) / (high - low)
    return values[-1]


def logistic(value):
    if value >= 0:
        return 1 / (1 + math.exp(-value))
    exponent = math.exp(value)
    return exponent / (1 + exponent)


class Channel:
    """The model's states and its step: CSA with Krummenacher reset, rise, and the CR-RC^2 shaper."""

    def __init__(self, core, taus=None, gain=1.0):
        self.core, self.taus, self.gain = core, taus, gain
        self.held = self.sink = self.rising = self.swing = 0.0
        self.slow = self.first = self.second = self.previous_swing = self.previous_diff = 0.0

    def step(self, charge_fc, leak_na):
        core = self.core
        cf, tail, mirror = core["cf_ff"], core["tail_na"], core["mirror"]
        tau_fast = by_leakage(core, FAST_KEYS, leak_na)
        share = pair_share(leak_na, tail, mirror)
        # pair slope voltage that gives tau_fast at this leakage
        pair_mv = tail * share * (1 - share) * FAST_SHARE * tau_fast / cf
        start = self.held + 1000 * charge_fc * by_leakage(core, GAIN_KEYS, leak_na) / cf
        pair = tail * (logistic(start / pair_mv + math.log(share / (1 - share))) - share)
        conductance = FAST_SHARE * pair / start if abs(start) > 1e-9 else cf / tau_fast
        target = -mirror * self.sink / conductance
        held = target + (start - target) * math.exp(-STEP_NS * conductance / cf)
        decay = math.exp(-STEP_NS / core["tau_mirror_ns"])
        self.sink = decay * self.sink + (1 - decay) * pair
        rising = lowpass(self.rising, self.held, held, core["tau_rise_ns"])
        self.swing = lowpass(self.swing, self.rising, rising, core["tau_settle_ns"])
        self.rising, self.held = rising, held
        if self.taus is None:
            return self.swing
        return self.shape(self.swing)

    def shape(self, present):
        tau_diff, tau_int1, tau_int2 = self.taus
        self.slow = lowpass(self.slow, self.previous_swing, present, tau_diff)
        diff = present - self.slow
        first = lowpass(self.first, self.previous_diff, diff, tau_int1)
        self.second = lowpass(self.second, self.first, first, tau_int2)
        self.previous_swing, self.previous_diff, self.first = present, diff, first
        return self.gain * self.second


def simulate_core(core, charge_fc, leak_na, count):
    """csa_out deviation in mV (positive for positive charge) after each step; the charge lands in the first."""
    channel = Channel(core)
    return [channel.step(charge_fc if k == 0 else 0.0, leak_na) for k in range(count)]


def simulate_shaper(taus, gain, drive):
    """shout in mV for the csa_out deviation drive (positive for a falling csa_out), one sample a step."""
    channel = Channel(None, taus, gain)
    return [channel.shape(present) for present in drive]


def simulate_channel(core, taus, gain, charge_fc, leak_na, count):
    channel = Channel(core, taus, gain)
    return [channel.step(charge_fc if k == 0 else 0.0, leak_na) for k in range(count)]


# fitting

def nelder_mead(cost, start, spread=0.1, tolerance=1e-7, evaluations=4000):
    """Minimum of cost near start; FitError when the simplex has not shrunk within the evaluations."""
    size = len(start)
    simplex = [list(start)] + [[value + (spread if index == axis else 0.0) for index, value in enumerate(start)]
                               for axis in range(size)]
    scores = [cost(point) for point in simplex]
    used = len(simplex)
    while True:
        order = sorted(range(size + 1), key=scores.__getitem__)
        simplex, scores = [simplex[i] for i in order], [scores[i] for i in order]
        width = max(abs(a - b) for point in simplex[1:] for a, b in zip(point, simplex[0]))
        if width < 1e-5 and scores[-1] - scores[0] <= tolerance * abs(scores[0]) + 1e-24:
            return simplex[0], scores[0]
        if used >= evaluations:
            raise FitError(f"fit did not converge in {evaluations} evaluations (simplex width {width:.2g})")
        centre = [sum(point[i] for point in simplex[:-1]) / size for i in range(size)]

        def toward(factor):
            return [c + factor * (w - c) for c, w in zip(centre, simplex[-1])]

        reflected = toward(-1.0)
        reflected_score = cost(reflected)
        used += 1
        if reflected_score < scores[0]:
            expanded = toward(-2.0)
            expanded_score = cost(expanded)
            used += 1
            simplex[-1], scores[-1] = (expanded, expanded_score) if expanded_score < reflected_score else (reflected, reflected_score)
        elif reflected_score < scores[-2]:
            simplex[-1], scores[-1] = reflected, reflected_score
        else:
            contracted = toward(-0.5) if reflected_score < scores[-1] else toward(0.5)
            contracted_score = cost(contracted)
            used += 1
            if contracted_score < min(scores[-1], reflected_score):
                simplex[-1], scores[-1] = contracted, contracted_score
            else:
                simplex = [simplex[0]] + [[b + 0.5 * (p - b) for p, b in zip(point, simplex[0])] for point in simplex[1:]]
                scores = [scores[0]] + [cost(point) for point in simplex[1:]]
                used += size


def fit_shaper(drive, shout):
    """Time constants and gain of the shaper from its input deviation and its output, both in mV on the grid."""
    peak = max(abs(value) for value in shout)
    if peak <= 0:
        raise FitError("shaper output never leaves its baseline")

    def solved(logs):
        taus = [math.exp(value) for value in logs]
        unit = simulate_shaper(taus, 1.0, drive)
        power = sum(value * value for value in unit)
        gain = sum(a * b for a, b in zip(unit, shout)) / power if power > 0 else 0.0
        error = sum((gain * a - b) ** 2 for a, b in zip(unit, shout)) / (len(shout) * peak * peak)
        return taus, gain, error

    logs, _ = nelder_mead(lambda logs: solved(logs)[2], [math.log(1000.0), math.log(500.0), math.log(150.0)], spread=0.3)
    taus, gain, error = solved(logs)
    taus[1:] = sorted(taus[1:], reverse=True)
    return {"tau_diff_ns": taus[0], "tau_int1_ns": taus[1], "tau_int2_ns": taus[2], "shaper_gain": gain,
            "shaper_fit_rms_pct": 100 * math.sqrt(error)}


def core_guess(samples, charge_fc):
    """Starting point from one run: charge over peak, and the fall to 1/e of the peak."""
    peak = max(samples, key=abs)
    if peak == 0 or (peak > 0) != (charge_fc > 0):
        raise FitError("csa_out does not move with the sign of the charge")
    top = samples.index(peak)
    fall = next((k for k in range(top, len(samples)) if abs(samples[k]) < abs(peak) / math.e), None)
    if fall is None:
        raise FitError("csa_out does not fall to 1/e of its peak in the fit window")
    return {"cf_ff": 1000 * charge_fc / peak * 0.92, "tau_rise_ns": 100.0, "tau_settle_ns": 20.0, "tail_na": 100.0,
            "mirror": 1.0, "tau_mirror_ns": 50000.0, "tau_fast_ns": (fall - top) * STEP_NS}


def run_error(core, runs, weights):
    total = 0.0
    try:
        for (charge, leak, samples), weight in zip(runs, weights):
            scale = max(abs(value) for value in samples)
            model = simulate_core(core, charge, leak, len(samples))
            squares = [(a - b) ** 2 for a, b in zip(model, samples)]
            early = squares[:EARLY_STEPS]
            total += weight * (EARLY_WEIGHT * sum(early) + sum(squares[EARLY_STEPS:])) / (
                (EARLY_WEIGHT * len(early) + len(squares) - len(early)) * scale * scale)
    except (FitError, OverflowError, ZeroDivisionError):
        return 1e30
    return total / sum(weights)


def fit_core(runs, weights=None, start=None):
    """Core parameters at 5 nA from runs of (charge in fC, 5 nA, csa_out deviation in mV on the grid)."""
    if not runs or any(leak != 5.0 for _, leak, _ in runs):
        raise FitError("the core fit needs runs at 5 nA")
    weights = weights or [1.0] * len(runs)
    first = start or core_guess(runs[0][2], runs[0][0])
    logs, error = nelder_mead(lambda logs: run_error(dict(zip(CORE_NAMES, map(math.exp, logs))), runs, weights),
                              [math.log(first[name]) for name in CORE_NAMES], spread=0.2, evaluations=8000)
    core = dict(zip(CORE_NAMES, map(math.exp, logs)))
    core["core_fit_rms_pct"] = 100 * math.sqrt(error)
    return core


def fit_leakage(core, run):
    """tau_fast and the gain at another leakage, the rest of the core held."""
    charge, leak, samples = run
    index = LEAKAGES.index(leak)
    if index == 1:
        raise FitError("the 5 nA run belongs to the core fit")

    def trial(logs):
        trial_core = dict(core)
        trial_core[FAST_KEYS[index]], trial_core[GAIN_KEYS[index]] = math.exp(logs[0]), math.exp(logs[1])
        return trial_core

    logs, error = nelder_mead(lambda logs: run_error(trial(logs), [run], [1.0]),
                              [math.log(core["tau_fast_ns"]), 0.0], spread=0.1)
    fitted = trial(logs)
    return {FAST_KEYS[index]: fitted[FAST_KEYS[index]], GAIN_KEYS[index]: fitted[GAIN_KEYS[index]],
            f"leakage_fit_{leak:g}na_rms_pct": 100 * math.sqrt(error)}


# from the block figures to the model's parameters

MODEL_KEYS = CORE_NAMES + ("tau_fast_0na_ns", "tau_fast_50na_ns", "gain_0na", "gain_50na",
                           "shaper_gain", "tau_diff_ns", "tau_int1_ns", "tau_int2_ns",
                           "cinj_ff", "strobe_fc", "enc_e", "uv_per_e", "trip_offset_mv", "hysteresis_mv", "delay_ns")


def injection(diode_mv, inject_mv, strobe_mv, charge_fc, step_v):
    """Cinj and the strobe's own charge from shout amplitudes of the diode charge, a strobe step and a zero step."""
    if diode_mv <= 0 or step_v <= 0:
        raise FitError("the diode run or the injection step is not positive")
    strobe_fc = charge_fc * strobe_mv / diode_mv
    return {"cinj_ff": (charge_fc * inject_mv / diode_mv - strobe_fc) / step_v, "strobe_fc": strobe_fc}


def model_parameters(*groups):
    """The model's parameters from the fitted groups, every one of them present and finite."""
    merged = {}
    for group in groups:
        merged.update(group)
    missing = [key for key in MODEL_KEYS if key not in merged or not math.isfinite(merged[key])]
    if missing:
        raise FitError(f"no fitted value for {', '.join(missing)}")
    return {key: merged[key] for key in MODEL_KEYS}


def override_text(parameters, corner):
    """Include file with the macro OLECS_MODEL_FIT, the model's parameter override list."""
    pairs = ",\\\n    ".join(f".{key.upper()}({parameters[key]:.9g})" for key in MODEL_KEYS)
    return f"// olecs_model parameters fitted at {corner} by benches/model.py\n`define OLECS_MODEL_FIT #(\\\n    {pairs})\n"


def peak_error_pct(model_mv, transistor_mv):
    if not transistor_mv > 0 or not model_mv > 0:
        raise FitError(f"peaks must be positive: model {model_mv:g} mV, transistors {transistor_mv:g} mV")
    return 100 * (model_mv / transistor_mv - 1)
