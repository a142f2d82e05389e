"""Measurements of the model bench: ngspice values, step response, strikes and spectrum."""

import math
import re

import numpy as np
from scipy import interpolate, optimize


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


# hold equation, as haush_model integrates it
HOLD_STEP = 50e-12


def hold_residuals(steps, slew_up, slew_down, f_loop, f_second, heads, tails, tail_time, times):
    """Residuals of holds of the given steps at times from the rise of ph2, one
    column a step. The output moves at slew * tanh(omega_loop * x / slew), x follows
    the residual through the second pole, the motion starts head before ph2 and
    the folding nodes' recovery adds tail * exp(-t / tail_time)."""
    steps = np.asarray(steps, dtype=float)
    heads = np.asarray(heads, dtype=float)
    tails = np.asarray(tails, dtype=float)
    times = np.asarray(times, dtype=float)
    if not (len(steps) == len(heads) == len(tails)) or len(times) == 0 or np.any(np.diff(times) <= 0):
        raise MeasureError("the hold equation needs one head and tail per step and rising times")
    if min(slew_up, slew_down, f_loop, f_second, tail_time) <= 0 or np.any(steps == 0):
        raise MeasureError("the hold equation needs positive rates and nonzero steps")
    slews = np.where(steps > 0, slew_up, slew_down)[None, :]
    return _hold_batch(steps, slews, np.array([f_loop]), np.array([f_second]), heads[None, :], tails[None, :],
                       np.array([tail_time]), times)[0]


def _hold_batch(steps, slews, f_loops, f_seconds, heads, tails, tail_times, times):
    """The hold equation for several parameter sets at once, a row each."""
    sets, columns = heads.shape
    size = np.broadcast_to(np.abs(steps), (sets, columns)).copy()
    omega = (2 * math.pi * f_loops)[:, None]
    follow = (1 - np.exp(-2 * math.pi * f_seconds * HOLD_STEP))[:, None]
    count = int(math.ceil((times[-1] + max(np.max(heads), 0.0)) / HOLD_STEP)) + 2
    moved = np.zeros((count, sets, columns))
    filtered = size.copy()
    for index in range(1, count):
        filtered += follow * (size - moved[index - 1] - filtered)
        moved[index] = moved[index - 1] + HOLD_STEP * slews * np.tanh(omega * filtered / slews)
    residual = np.empty((sets, len(times), columns))
    for row in range(sets):
        for column in range(columns):
            grid = -heads[row, column] + HOLD_STEP * np.arange(count)
            residual[row, :, column] = size[row, column] - np.interp(times, grid, moved[:, row, column], left=0.0)
    residual += tails[:, None, :] * np.exp(-np.clip(times, 0, None)[None, :, None] / tail_times[:, None, None])
    return residual * np.sign(steps)[None, None, :]


# Residuals are compared on a scale that is linear below 0.1 mV and logarithmic
# above, so that the first tens of ns and the end of the hold weigh alike.
FIT_SCALE = 1e-4
FIT_ITERATIONS = 60


def fit_hold(steps, times, residuals, sizes, slew_guess, f_guess):
    """Hold equation fitted to measured residuals (a column a step) by least
    squares, with heads and tails shared by the two signs of each size; the
    fitted values and the rms mismatch on the fit's scale."""
    steps = np.asarray(steps, dtype=float)
    times = np.asarray(times, dtype=float)
    residuals = np.asarray(residuals, dtype=float)
    if residuals.shape != (len(times), len(steps)) or not np.all(np.isfinite(residuals)):
        raise MeasureError("the residuals to fit are garbled")
    if any(abs(step) not in sizes for step in steps) or np.any(np.diff(times) <= 0):
        raise MeasureError("each step must have one of the sizes, and times must rise")
    which = np.array([sizes.index(abs(step)) for step in steps])
    count = len(sizes)
    target = np.arcsinh(residuals / FIT_SCALE).ravel()

    # values in MHz, V/us, ns and mV, so that they are of one order
    def responses(values):
        values = np.atleast_2d(values)
        slews = np.where(steps > 0, values[:, [0]], values[:, [1]]) * 1e6
        heads = values[:, 5 + which] * 1e-9
        tails = values[:, 5 + count + which] * 1e-3
        found = _hold_batch(steps, slews, values[:, 2] * 1e6, values[:, 3] * 1e6, heads, tails,
                            values[:, 4] * 1e-9, times)
        return np.arcsinh(found / FIT_SCALE).reshape(len(values), -1) - target

    def jacobian(values):
        shifts = 1e-4 * np.maximum(np.abs(values), 1.0)
        shifted = values[None, :] + np.diag(shifts)
        found = responses(np.vstack([values, shifted]))
        return ((found[1:] - found[0]) / shifts[:, None]).T

    start = np.array([slew_guess / 1e6, slew_guess / 1e6, 0.8 * f_guess / 1e6, 2.5 * f_guess / 1e6, 10.0]
                     + [2.0] * count + [0.0] * count)
    low = [0.2 * start[0], 0.2 * start[0], 0.1 * start[2], 0.3 * start[2], 1.0] + [-5.0] * count + [-300.0] * count
    high = [5 * start[0], 5 * start[0], 5 * start[2], 50 * start[2], 100.0] + [15.0] * count + [300.0] * count
    result = optimize.least_squares(lambda values: responses(values)[0], start, jac=jacobian, bounds=(low, high),
                                    max_nfev=FIT_ITERATIONS)
    if result.status < 0 or not np.all(np.isfinite(result.x)):
        raise MeasureError(f"the hold equation could not be fitted: {result.message}")
    values = result.x
    fitted = {"slew_up": values[0] * 1e6, "slew_down": values[1] * 1e6, "f_loop": values[2] * 1e6,
              "f_second": values[3] * 1e6, "tail_time": values[4] * 1e-9}
    for index in range(count):
        fitted[f"head_{index + 1}"] = values[5 + index] * 1e-9
        fitted[f"tail_{index + 1}"] = values[5 + count + index] * 1e-3
    return fitted, float(np.sqrt(np.mean(result.fun ** 2)))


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


def bin_power(samples):
    """Power of each bin of a coherent record, with the DC bin cleared."""
    samples = np.asarray(samples, dtype=float)
    if len(samples) < 64 or not np.all(np.isfinite(samples)):
        raise MeasureError("the record is too short or holds a value that is not finite")
    power = np.abs(np.fft.rfft(samples)) ** 2
    power[0] = 0.0
    return power


def spectrum_db(samples):
    """Power of each bin of a coherent record, in dB of the largest bin."""
    power = bin_power(samples)
    return 10 * np.log10(power / np.max(power) + 1e-30)


def sfdr_db(samples, signal_bin):
    """Spurious-free dynamic range of a coherent record, in dB."""
    power = bin_power(samples)
    if not 0 < signal_bin < len(power) - 1:
        raise MeasureError("the signal bin lies outside the spectrum")
    signal = power[signal_bin]
    others = np.delete(power, [0, signal_bin])
    if np.argmax(power) != signal_bin:
        raise MeasureError("the largest tone is not at the signal bin")
    return float(10 * np.log10(signal / np.max(others)))
