# ----------------------------------------------------------------------------
# model_fits.py  fits of the model's block parameters
# ----------------------------------------------------------------------------
import math

import numpy

from tables import InputError


# ---- helpers -----------------------------------------------------------------

def interpolate(time, vector, moment):
    if not time[0] <= moment <= time[-1]:
        raise InputError(f"time {moment:.4g} s is outside the simulated {time[0]:.4g} to {time[-1]:.4g} s")
    return float(numpy.interp(moment, time, vector))


def falling_edges(time, line):
    """Times at which a line falls through the middle of its own swing."""
    threshold = 0.5 * (numpy.max(line) + numpy.min(line))
    above = line >= threshold
    edges = []
    for index in numpy.nonzero(above[:-1] & ~above[1:])[0]:
        fraction = (line[index] - threshold) / (line[index] - line[index + 1])
        edges.append(float(time[index] + fraction * (time[index + 1] - time[index])))
    return edges


def through_origin(x, y, order):
    """Least-squares coefficients c1..c_order of y = c1 x + c2 x^2 + ..."""
    x, y = numpy.asarray(x, float), numpy.asarray(y, float)
    if len(x) < order + 1:
        raise InputError(f"{len(x)} points cannot fix {order} coefficients")
    basis = numpy.vstack([x ** power for power in range(1, order + 1)]).T
    return list(numpy.linalg.lstsq(basis, y, rcond=None)[0])


# ---- pixel -------------------------------------------------------------------

def pixel_transfer(charges, photodiode_drops, storage_drops):
    """Photodiode capacitance from charge against photodiode drop, then the
    follower's gain and curvature from storage drop against photodiode drop."""
    (inverse,) = through_origin(charges, photodiode_drops, 1)
    if inverse <= 0:
        raise InputError("the photodiode node does not fall with charge")
    gain, curvature = through_origin(photodiode_drops, storage_drops, 2)
    fitted = gain * numpy.asarray(photodiode_drops) + curvature * numpy.asarray(photodiode_drops) ** 2
    residue = float(numpy.max(numpy.abs(fitted - numpy.asarray(storage_drops))))
    return {"capacitance": 1.0 / inverse, "gain": gain, "curvature": curvature, "residue": residue}


# ---- transconductor ------------------------------------------------------------

def pair_current(x, resistance, tail, slope):
    """Half the difference current of a degenerated pair at input x: the I
    that solves x = I R_S + slope ln((tail + I) / (tail - I))."""
    low, high = -0.999999 * tail, 0.999999 * tail
    for _ in range(200):
        middle = 0.5 * (low + high)
        value = middle * resistance + slope * math.log((tail + middle) / (tail - middle)) - x
        if value > 0:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def ramp_average(time, x, vectors, start, turn, points):
    """Each vector against x, averaged over a ramp up from start to turn and
    the ramp back down after it, on a grid of points inside both ramps."""
    time, x = numpy.asarray(time, float), numpy.asarray(x, float)
    rising = (time > start) & (time < turn)
    falling = time > turn
    if numpy.count_nonzero(rising) < 10 or numpy.count_nonzero(falling) < 10:
        raise InputError("the sweep has no ramp up and back down")
    low = max(numpy.min(x[rising]), numpy.min(x[falling]))
    high = min(numpy.max(x[rising]), numpy.max(x[falling]))
    margin = 0.01 * (high - low)
    grid = numpy.linspace(low + margin, high - margin, points)
    up = numpy.argsort(x[rising])
    down = numpy.argsort(x[falling])
    averaged = [grid]
    for vector in vectors:
        vector = numpy.asarray(vector, float)
        averaged.append(0.5 * (numpy.interp(grid, x[rising][up], vector[rising][up])
                               + numpy.interp(grid, x[falling][down], vector[falling][down])))
    return averaged


def pair_currents(x, resistance, tails, slope):
    """pair_current over arrays of x and tail current at once."""
    x = numpy.asarray(x, float)
    tails = numpy.broadcast_to(numpy.asarray(tails, float), x.shape)
    low, high = -0.999999 * tails, 0.999999 * tails
    for _ in range(80):
        middle = 0.5 * (low + high)
        above = middle * resistance + slope * numpy.log((tails + middle) / (tails - middle)) > x
        high = numpy.where(above, middle, high)
        low = numpy.where(above, low, middle)
    return 0.5 * (low + high)


def transconductor_fit(x, current_a, current_b, source_a, source_b, keepalive):
    """R_S from the drop across it, the tails from the common-mode current,
    and the pair's slope voltage that best matches the difference current."""
    x = numpy.asarray(x, float)
    current_a, current_b = numpy.asarray(current_a, float), numpy.asarray(current_b, float)
    half = 0.5 * (current_a - current_b)
    across = numpy.asarray(source_b, float) - numpy.asarray(source_a, float)
    if numpy.ptp(x) < 0.3:
        raise InputError("the input sweep spans less than 0.3 V")

    slope_r, _ = numpy.polyfit(across, half, 1)
    if slope_r <= 0:
        raise InputError("the current across R_S does not follow its drop")
    resistance = 1.0 / slope_r
    tail_slope, tail = numpy.polyfit(x, 0.5 * (current_a + current_b) - keepalive, 1)

    zero = float(numpy.interp(0.0, x, half)) if x[0] <= 0 <= x[-1] else 0.0
    signal = half - zero

    def mismatch(slope):
        model = pair_currents(x, resistance, tail + tail_slope * x, slope)
        return float(numpy.sqrt(numpy.mean((model - signal) ** 2)))

    low, high = 1e-3, 0.5
    for _ in range(60):
        first, second = low + (high - low) / 3, high - (high - low) / 3
        if mismatch(first) < mismatch(second):
            high = second
        else:
            low = first
    slope = 0.5 * (low + high)
    return {"resistance": resistance, "tail": tail, "tail_slope": tail_slope, "slope": slope,
            "offset": 2 * zero, "residue": mismatch(slope)}


# ---- multiplier ----------------------------------------------------------------

BITS = (0, 1, 2, 3)
SIGNS = ("pos", "neg")


def multiplier_fit(points):
    """points[(code, side)] = [(ia, ib, isink) at the base, the same with the
    step on that side]. Returns per sign and bit the direct and return
    ratios and the residue current, and the zero-weight residue per sign."""
    result = {}
    for sign_index, sign in enumerate(SIGNS):
        zero_code = 16 * sign_index
        try:
            base = points[(zero_code, "a")][0]
        except KeyError:
            raise InputError(f"no zero-weight point for sign {sign}")
        result[f"residue_{sign}"] = base[2]
        for bit in BITS:
            code = zero_code + (1 << bit)
            slopes = {}
            for side in ("a", "b"):
                try:
                    first, second = points[(code, side)]
                except (KeyError, ValueError):
                    raise InputError(f"missing points for code {code} side {side}")
                index = 0 if side == "a" else 1
                change = second[index] - first[index]
                if abs(change) < 1e-9:
                    raise InputError(f"code {code} side {side}: the step did not move the input")
                slopes[side] = (second[2] - first[2]) / change
            direct, returned = ("a", "b") if sign == "pos" else ("b", "a")
            direct_ratio, return_ratio = slopes[direct], -slopes[returned]
            first = points[(code, "a")][0]
            input_direct = first[0] if sign == "pos" else first[1]
            input_return = first[1] if sign == "pos" else first[0]
            residue = first[2] - base[2] - direct_ratio * input_direct + return_ratio * input_return
            result[f"direct_ratio_b{bit}_{sign}"] = direct_ratio
            result[f"return_ratio_b{bit}_{sign}"] = return_ratio
            result[f"residue_b{bit}_{sign}"] = residue
    return result


# ---- summer --------------------------------------------------------------------

def summer_fit(current, out, summing, zero_level, low=0.5, high=2.5, closed=5e-3):
    """Feedback resistance, open-loop gain and offset inside the output range
    low..high, and the output limits: the furthest outputs at which the loop
    still holds SUM within closed of the zero level."""
    current, out, summing = (numpy.asarray(vector, float) for vector in (current, out, summing))
    held = numpy.abs(summing - zero_level) < closed
    inside = held & (out > low) & (out < high)
    if numpy.count_nonzero(inside) < 5:
        raise InputError(f"fewer than 5 points of the sweep lie between {low} and {high} V")
    feedback, _ = numpy.polyfit(current[inside], out[inside] - summing[inside], 1)
    gain_slope, _ = numpy.polyfit(summing[inside] - zero_level, out[inside], 1)
    offset = float(numpy.interp(0.0, current, out)) - zero_level
    return {"feedback": feedback, "gain": -gain_slope, "offset": offset,
            "high": float(numpy.max(out[held])), "low": float(numpy.min(out[held]))}


def second_order_step(time, frequency, damping):
    """Unit step response of a second-order low-pass from time zero."""
    time = numpy.maximum(numpy.asarray(time, float), 0.0)
    if abs(damping - 1.0) < 1e-6:
        return 1.0 - (1.0 + frequency * time) * numpy.exp(-frequency * time)
    if damping < 1.0:
        ringing = frequency * math.sqrt(1.0 - damping ** 2)
        return 1.0 - numpy.exp(-damping * frequency * time) * (
            numpy.cos(ringing * time) + damping / math.sqrt(1.0 - damping ** 2) * numpy.sin(ringing * time))
    root = math.sqrt(damping ** 2 - 1.0)
    fast, slow = frequency * (damping + root), frequency * (damping - root)
    return 1.0 + (slow * numpy.exp(-fast * time) - fast * numpy.exp(-slow * time)) / (fast - slow)


def second_order_fit(time, response, start):
    """Natural frequency and damping of the second-order step response that
    best matches a response stepped at start, in the least-squares sense."""
    time, response = numpy.asarray(time, float), numpy.asarray(response, float)
    initial = interpolate(time, response, start)
    final = response[-1]
    if abs(final - initial) < 1e-12:
        raise InputError("the step response does not move")
    after = time >= start
    if numpy.count_nonzero(after) < 20:
        raise InputError("the step response has too few points after the step")
    elapsed = time[after] - start
    normalised = (response[after] - initial) / (final - initial)

    def cost(frequency, damping):
        return float(numpy.mean((second_order_step(elapsed, frequency, damping) - normalised) ** 2))

    frequencies = numpy.geomspace(1e6, 1e10, 81)
    dampings = numpy.linspace(0.1, 3.0, 59)
    best = min((cost(f, d), f, d) for f in frequencies for d in dampings)
    _, frequency, damping = best
    for scale in (1.05, 1.01, 1.002):
        for _ in range(20):
            candidates = [(cost(frequency * a, damping * b), frequency * a, damping * b)
                          for a in (1 / scale, 1.0, scale) for b in (1 / scale, 1.0, scale)]
            _, frequency, damping = min(candidates)
    if final != final or frequency >= 9.9e9 or frequency <= 1.01e6:
        raise InputError("the step response fits no second-order low-pass inside 1 MHz to 10 GHz")
    return {"frequency": frequency, "damping": damping, "residue": math.sqrt(cost(frequency, damping))}


# ---- converter -------------------------------------------------------------------

def hold_fit(levels, steps, zero_level):
    """Held step against the input level, as a parabola about the zero
    level: step, slope and curvature."""
    levels, steps = numpy.asarray(levels, float), numpy.asarray(steps, float)
    if len(levels) < 3:
        raise InputError("fewer than 3 converter levels")
    curvature, slope, step = numpy.polyfit(levels - zero_level, steps, 2)
    return {"step": step, "slope": slope, "curvature": curvature}


# ---- noise and mismatch --------------------------------------------------------------

def noise_split(idle, weighted, path_gain):
    """Output noise with no weight (summer and idle copies), and the rest of
    the weighted path referred to the input through its gain."""
    if idle <= 0 or weighted < idle:
        raise InputError(f"path noise {weighted:.3g} V below the idle {idle:.3g} V")
    return {"output": idle, "input": math.sqrt(weighted ** 2 - idle ** 2) / path_gain}


def mismatch_fit(lines, zero_level):
    """Sigmas over the samples of the Monte Carlo deck's "sample" lines:
    transconductor input offset and relative gain, summer offset, and the
    relative ratio of each multiplier bit."""
    x_values, transconductors, multipliers, config = None, {}, {}, None
    for words in lines:
        try:
            if words[0] == "x":
                x_values = [float(word) for word in words[1:]]
            elif words[0] == "config":
                config = int(words[1])
            elif words[0] == "gm":
                transconductors[int(words[1])] = [float(word) for word in words[2:]]
            elif words[0] in ("pa", "pb", "sink"):
                if config is None:
                    raise InputError("mismatch.log: a multiplier line before its bit")
                multipliers[(config, words[0], int(words[1]))] = [float(word) for word in words[2:]]
            else:
                raise InputError(f"mismatch.log: unknown line {' '.join(words)}")
        except (IndexError, ValueError):
            raise InputError(f"mismatch.log: garbled line {' '.join(words)}")
    if not x_values or len(x_values) != 2 or x_values[0] == x_values[1]:
        raise InputError("mismatch.log: two different x points expected")
    if len(transconductors) < 3 or any(len(values) != 6 for values in transconductors.values()):
        raise InputError("mismatch.log: too few or garbled transconductor samples")

    gains, offsets, outputs = [], [], []
    for values in transconductors.values():
        current_a, current_b, out = values[0:2], values[2:4], values[4:6]
        difference = [current_a[index] - current_b[index] for index in range(2)]
        gain = (difference[1] - difference[0]) / (x_values[1] - x_values[0])
        if gain <= 0:
            raise InputError("mismatch.log: a transconductor sample does not follow x")
        gains.append(gain)
        offsets.append(difference[0] / gain)
        outputs.append(out[0] - zero_level)

    ratio = {}
    samples = sorted({key[2] for key in multipliers})
    for bit in BITS:
        relative = {"a": [], "b": []}
        for sample in samples:
            try:
                pin_a, pin_b, sink = (multipliers[(bit, kind, sample)] for kind in ("pa", "pb", "sink"))
            except KeyError:
                raise InputError(f"mismatch.log: missing bit {bit} of sample {sample}")
            if len(pin_a) != 4 or len(pin_b) != 4 or len(sink) != 4:
                raise InputError(f"mismatch.log: bit {bit} of sample {sample} has not four points")
            relative["a"].append((sink[1] - sink[0]) / (pin_a[1] - pin_a[0]))
            relative["b"].append((sink[2] - sink[0]) / (pin_b[2] - pin_b[0]))
        if len(samples) < 3:
            raise InputError("mismatch.log: fewer than 3 multiplier samples")
        pooled = [value / numpy.mean(listed) - 1.0 for listed in relative.values() for value in listed]
        ratio[bit] = float(numpy.std(pooled, ddof=1))
    return {"offset": float(numpy.std(offsets, ddof=1)),
            "resistance": float(numpy.std(gains, ddof=1) / abs(numpy.mean(gains))),
            "summer": float(numpy.std(outputs, ddof=1)), "ratio": ratio}
