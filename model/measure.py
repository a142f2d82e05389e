"""Measurements of the model bench: ngspice values, step response, strikes and spectrum."""

import math
import re

import numpy as np
from scipy import interpolate


class MeasureError(Exception):
    pass


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z_0-9]*)\s*=\s*(" + NUMBER + r")(?:\s*,\s*(" + NUMBER + r"))?\s*$")


def read_values(text, names):
    """Values that ngspice printed as "name = number", for each of names."""
    found = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if match and match.group(1) in names:
            if match.group(3) is not None and float(match.group(3)) != 0.0:
                raise MeasureError(f"{match.group(1)} is complex: {line.strip()}")
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError("not printed: " + ", ".join(missing))
    for name, value in found.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    return found


def read_waveform(path):
    """Time and value columns of an ngspice wrdata file."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"can't read {path}: {error}") from error
    if table.shape[0] < 10 or table.shape[1] < 2:
        raise MeasureError(f"{path} holds no waveform")
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path} is garbled")
    return table[:, 0], table[:, 1]


def hold_window(time, value, start, length):
    """Time from the start of a hold and the value over it."""
    inside = (time >= start) & (time <= start + length)
    if np.count_nonzero(inside) < 10:
        raise MeasureError(f"no waveform over the hold at {start:g} s")
    return time[inside] - start, value[inside]


def slew_rate(time, value, final, low=0.2, high=0.5):
    """Mean rate of a step between low and high shares of its way, in V/s."""
    share = value / final
    first = np.argmax(share >= low)
    second = np.argmax(share >= high)
    if share[first] < low or share[second] < high or second <= first:
        raise MeasureError("the step never passes through its slewing part")
    rate = (value[second] - value[first]) / (time[second] - time[first])
    return abs(rate)


def last_time_above(time, residual, level):
    """The last time at which the residual's size is at or above level."""
    above = np.nonzero(np.abs(residual) >= level)[0]
    if len(above) == 0:
        raise MeasureError(f"the residual never reaches {level:g} V")
    index = above[-1]
    if index + 1 >= len(time):
        raise MeasureError(f"the residual stays above {level:g} V to the end")
    before, after = abs(residual[index]), abs(residual[index + 1])
    share = (before - level) / (before - after)
    return time[index] + share * (time[index + 1] - time[index])


def dead_time(step, rate, tau, crossing_time, level):
    """Dead time that makes slewing plus one pole cross level at crossing_time."""
    size = abs(step)
    edge = rate * tau
    slewing = max(size - edge, 0.0) / rate
    start = min(size, edge)
    return crossing_time - slewing - tau * math.log(start / level)


def model_residual(step, rate, tau, dead, since):
    """Residual of slewing, dead time and one pole, since the hold began."""
    size = abs(step)
    edge = rate * tau
    slewing = max(size - edge, 0.0) / rate
    if since < slewing:
        return math.copysign(size - rate * since, step)
    start = min(size, edge)
    linear = since - slewing - dead
    if linear <= 0:
        return math.copysign(start, step)
    return math.copysign(start * math.exp(-linear / tau), step)


def worst_ratio(model, transistor, low, high):
    """Largest of model over transistor residual and its inverse where the
    transistor's residual lies between low and high; the pairs used."""
    used = []
    worst = None
    for model_value, transistor_value in zip(model, transistor):
        if not low <= abs(transistor_value) <= high:
            continue
        if model_value == 0.0:
            raise MeasureError("the model's residual is zero where the transistors' is not")
        ratio = abs(model_value / transistor_value)
        ratio = max(ratio, 1.0 / ratio)
        used.append((model_value, transistor_value))
        worst = ratio if worst is None else max(worst, ratio)
    if worst is None:
        raise MeasureError(f"no transistor residual lies between {low:g} and {high:g} V")
    return worst, used


def crossing(charges, errors, level):
    """Charge at which the error's size first reaches level, interpolated in log
    charge; None when it stays below over the sweep, and the first charge when it
    already lies above there."""
    charges = np.asarray(charges, dtype=float)
    sizes = np.abs(np.asarray(errors, dtype=float))
    if len(charges) < 2 or len(charges) != len(sizes) or np.any(np.diff(charges) <= 0):
        raise MeasureError("the sweep needs rising charges, one error each")
    if np.any(charges <= 0) or not np.all(np.isfinite(sizes)):
        raise MeasureError("the sweep holds a charge or error that is not usable")
    above = np.nonzero(sizes >= level)[0]
    if len(above) == 0:
        return None
    index = above[0]
    if index == 0:
        return float(charges[0])
    log_charge = interpolate.interp1d(sizes[index - 1:index + 1], np.log(charges[index - 1:index + 1]))
    return float(np.exp(log_charge(level)))


def spectrum_db(samples):
    """Power of each bin of a coherent record, in dB of the largest bin."""
    samples = np.asarray(samples, dtype=float)
    if len(samples) < 64 or not np.all(np.isfinite(samples)):
        raise MeasureError("the record is too short or holds a value that is not finite")
    power = np.abs(np.fft.rfft(samples - np.mean(samples))) ** 2
    power[0] = 0.0
    return 10 * np.log10(power / np.max(power) + 1e-30)


def sfdr_db(samples, signal_bin):
    """Spurious-free dynamic range of a coherent record, in dB."""
    power = np.abs(np.fft.rfft(np.asarray(samples, dtype=float))) ** 2
    if len(samples) < 64 or not np.all(np.isfinite(power)):
        raise MeasureError("the record is too short or holds a value that is not finite")
    if not 0 < signal_bin < len(power) - 1:
        raise MeasureError("the signal bin lies outside the spectrum")
    signal = power[signal_bin]
    others = np.delete(power, [0, signal_bin])
    if np.argmax(power[1:]) + 1 != signal_bin:
        raise MeasureError("the largest tone is not at the signal bin")
    return float(10 * np.log10(signal / np.max(others)))
