"""Channel measurements

Figures taken from simulated waveforms: settling time, the amplitude of a slow
tail, codes read from logic outputs, the ideal code of an amplifier voltage, and
the validity of a code.
"""
import numpy as np

FULL_SCALE_CODES = 1024
MID_CODE = 512


def _finite_pair(first, second, shape_message, value_message):
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.ndim != 1 or first.shape != second.shape or first.size < 2:
        raise ValueError(shape_message)
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise ValueError(value_message)
    return first, second


def _checked(t, v):
    t, v = _finite_pair(t, v, "time and value must be equal 1-D arrays of two or more samples",
                        "waveform holds a value that is not finite")
    if np.any(np.diff(t) < 0):
        raise ValueError("time must not decrease")
    return t, v


def settling_time(t, v, tolerance, start, final=None):
    """Time from start until v enters final +/- tolerance for good.

    final defaults to the last sample. The answer is measured on linear
    interpolation between samples.
    """
    t, v = _checked(t, v)
    if tolerance <= 0:
        raise ValueError("tolerance must be positive")
    if not t[0] <= start < t[-1]:
        raise ValueError("start lies outside the waveform")
    if final is None:
        final = v[-1]
    error = np.abs(v - final) - tolerance
    if error[-1] > 0:
        raise ValueError("waveform has not settled by its end")

    # Find the last sample outside the band
    outside = np.nonzero((error > 0) & (t >= start))[0]
    if outside.size == 0:
        return 0.0
    k = outside[-1]

    # Interpolate the crossing into the band
    t0, t1, e0, e1 = t[k], t[k + 1], error[k], error[k + 1]
    crossing = t0 + (t1 - t0) * e0 / (e0 - e1)
    return crossing - start


def tail_amplitude(t, v, start):
    """Largest distance of v from its last sample, from start to the end.

    The value at start is interpolated, so a tail is read from that instant even
    between samples.
    """
    t, v = _checked(t, v)
    if not t[0] <= start < t[-1]:
        raise ValueError("start lies outside the waveform")
    later = t > start
    window = np.concatenate(([np.interp(start, t, v)], v[later]))
    return float(np.abs(window - v[-1]).max())


def first_crossing(t, v, level, rising=True, after=None):
    """Time of the first crossing of level in the given direction."""
    t, v = _checked(t, v)
    above = v > level
    edges = np.nonzero(above[1:] != above[:-1])[0]
    for k in edges:
        if above[k + 1] != rising:
            continue
        crossing = t[k] + (t[k + 1] - t[k]) * (level - v[k]) / (v[k + 1] - v[k])
        if after is None or crossing >= after:
            return crossing
    raise ValueError(f"no {'rising' if rising else 'falling'} crossing of {level}")


def crossings(t, v, level, rising=True):
    """Times of every crossing of level in the given direction."""
    t, v = _checked(t, v)
    above = v > level
    edges = np.nonzero(above[1:] != above[:-1])[0]
    times = []
    for k in edges:
        if above[k + 1] == rising:
            times.append(float(t[k] + (t[k + 1] - t[k]) * (level - v[k]) / (v[k + 1] - v[k])))
    return times


def value_at(t, v, when):
    """Linearly interpolated value at one instant."""
    t, v = _checked(t, v)
    if not t[0] <= when <= t[-1]:
        raise ValueError("instant lies outside the waveform")
    return float(np.interp(when, t, v))


def code_from_bits(levels, vdd):
    """Code of logic output voltages, most significant bit first.

    A level between 30 % and 70 % of the supply is no logic level and fails.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size == 0 or not np.all(np.isfinite(levels)):
        raise ValueError("bit levels must be a non-empty list of numbers")
    if vdd <= 0:
        raise ValueError("supply must be positive")
    share = levels / vdd
    if np.any((share > 0.3) & (share < 0.7)):
        raise ValueError("a bit level lies between logic levels")
    if np.any((share < -0.1) | (share > 1.1)):
        raise ValueError("a bit level lies outside the rails")
    code = 0
    for high in share >= 0.5:
        code = 2 * code + int(high)
    return code


def ideal_code(vout, vrefa, refp, refn):
    """Code that an ideal converter gives for an amplifier voltage, unrounded."""
    span = refp - refn
    if span <= 0:
        raise ValueError("REFP must lie above REFN")
    return MID_CODE + FULL_SCALE_CODES * (vout - vrefa) / span


def channel_code(sensor_current, zero_adjust, unit_current, feedback_resistance,
                 vrefa, refp, refn):
    """Ideal channel code for a sensor current and a ZeroAdj setting."""
    if not 0 <= zero_adjust <= 255:
        raise ValueError("ZeroAdj is an 8-bit code")
    vout = vrefa - (sensor_current - zero_adjust * unit_current) * feedback_resistance
    return ideal_code(vout, vrefa, refp, refn)


def code_is_valid(code, vout_sampled, vrefa, refp, refn, window=8):
    """A code is valid within window LSB of the sampled amplifier voltage."""
    return abs(code - ideal_code(vout_sampled, vrefa, refp, refn)) <= window


def worst(values, larger_is_worse=True):
    """Worst of several figures; a missing one fails."""
    values = [float(value) for value in values]
    if not values or not all(np.isfinite(values)):
        raise ValueError("every figure must be a finite number")
    return max(values) if larger_is_worse else min(values)


def converter_error(codes, ideals):
    """Mean error of a converter and its worst error about that mean, in LSB.

    Each code is compared with the unrounded ideal code of its own input.
    """
    codes, ideals = _finite_pair(codes, ideals,
                                 "codes and ideal codes must be equal lists of two or more",
                                 "every code and ideal code must be a finite number")
    errors = codes - ideals
    offset = float(errors.mean())
    return offset, float(np.abs(errors - offset).max())


def decision(t, out, plus, minus, strobe, read, vdd, high):
    """Time from a strobe until the comparator holds a decision, and whether it is right.

    plus and minus are the latch's output pair, reset to the same rail, and plus
    ends up above minus when the decision is high. The latch has decided once
    the expected one stands half the supply above the other, and
    the output is read at the instant read, as the logic reads it. A decision
    is right when the latch resolved to the expected side before the read and
    the output then lies on that side of half the supply. Its time runs from
    the strobe until both have happened. A wrong decision has no time.
    """
    t, out = _checked(t, out)
    t, plus = _checked(t, plus)
    t, minus = _checked(t, minus)
    if not t[0] <= strobe < read <= t[-1]:
        raise ValueError("strobe and read must lie in order inside the waveform")
    level = vdd / 2
    window = (t >= strobe) & (t <= read)
    start = np.nonzero(window)[0][0]
    split = (plus - minus) if high else (minus - plus)

    # Find when the latch pair resolved to the expected side
    resolved = np.nonzero(split[window] > level)[0]
    if resolved.size == 0 or (value_at(t, out, read) > level) != high:
        return False, None
    k = start + resolved[0]
    if k == start:
        settled = t[k]
    else:
        settled = t[k - 1] + (t[k] - t[k - 1]) * (level - split[k - 1]) / (split[k] - split[k - 1])

    # Find the output's last crossing before the read
    above = out[window] > level
    edges = np.nonzero(above[1:] != above[:-1])[0]
    if edges.size:
        j = start + edges[-1]
        crossing = t[j] + (t[j + 1] - t[j]) * (level - out[j]) / (out[j + 1] - out[j])
        settled = max(settled, crossing)
    return True, settled - strobe


def incremental_gain(output_a, input_a, output_b, input_b):
    """Gain between two operating points, from the change of output over the change of input."""
    values = np.array([output_a, input_a, output_b, input_b], dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError("every input and output must be a finite number")
    if input_a == input_b:
        raise ValueError("the two inputs must differ")
    return float((output_a - output_b) / (input_a - input_b))
