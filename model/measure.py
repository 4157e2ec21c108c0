"""Readers and fits for the ngspice runs of the model bench."""

import math
import re
from pathlib import Path

import numpy as np
from scipy.optimize import nnls

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^\s*error\b", re.I)


class MeasureError(RuntimeError):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{where}: {text!r} is not finite")
    return value


def check_log(text):
    for line in text.splitlines():
        if ERROR.match(line):
            raise MeasureError(line.strip())


def read_figures(text, names):
    """The figures a deck echoed as 'name = value'; any error line or missing name fails."""
    check_log(text)
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match[1]] = number(match[2], match[1])
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError("not printed: " + ", ".join(missing))
    return {name: values[name] for name in names}


def read_shown(text, devices, parameter="gm"):
    """Values that 'show DEVICE : gm' printed after each 'device NAME' line."""
    check_log(text)
    values = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == "device" and words[1] in devices:
            current = words[1]
        elif current and len(words) == 2 and words[0] == parameter:
            values[current] = number(words[1], f"{current} {parameter}")
            current = None
    missing = [device for device in devices if device not in values]
    if missing:
        raise MeasureError(f"no {parameter} shown for " + ", ".join(missing))
    return values


def read_table(path, columns):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name}: not written")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path.name}: fewer than two rows")
    header = lines[0]
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasureError(f"{path.name}: no column " + ", ".join(missing))
    rows = []
    for count, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise MeasureError(f"{path.name}: line {count} has {len(words)} values for {len(header)} columns")
        rows.append([number(word, f"{path.name} line {count}") for word in words])
    table = np.array(rows)
    return {name: table[:, header.index(name)] for name in columns}


def output_conductance(iout_low, iout_high, pin_low, pin_high):
    """dIOUT/dV(IOUT) between two pin levels, in S; negative when IOUT falls as the pin rises."""
    if pin_high == pin_low:
        raise MeasureError("pin levels must differ")
    return (np.asarray(iout_high) - np.asarray(iout_low)) / (pin_high - pin_low)


def copy_ratio(iwe, iout_low, conductance, pin_low, we_level, leak_we=0.0, leak_out=0.0):
    """IOUT/IWE with the pin moved to the WE level, the pins' leakage taken out of both currents."""
    iwe = np.asarray(iwe)
    iout = np.asarray(iout_low) + conductance * (np.asarray(we_level) - pin_low)
    return (iout - leak_out) / (iwe - leak_we)


def corner_frequency(frequency, gain):
    """First frequency where the gain falls to 1/sqrt(2) of its value at the lowest frequency."""
    frequency = np.asarray(frequency)
    gain = np.asarray(gain)
    level = gain[0] / math.sqrt(2)
    below = np.nonzero(gain < level)[0]
    if gain[0] <= 0 or not len(below):
        raise MeasureError("the gain never falls 3 dB")
    index = below[0]
    if index == 0:
        raise MeasureError("the gain is already 3 dB down at the first point")
    x0, x1 = np.log(frequency[index - 1]), np.log(frequency[index])
    y0, y1 = gain[index - 1], gain[index]
    return float(np.exp(x0 + (level - y0) * (x1 - x0) / (y1 - y0)))


def white_and_flicker(frequency, density):
    """S(f)^2 = white^2 (1 + corner/f), fitted in relative terms; returns (white, corner in Hz)."""
    frequency = np.asarray(frequency)
    power = np.asarray(density) ** 2
    if np.any(power <= 0):
        raise MeasureError("noise density must be positive")
    basis = np.column_stack([np.ones_like(frequency), 1 / frequency]) / power[:, None]
    (white_power, flicker_power), _ = nnls(basis, np.ones_like(frequency))
    if white_power <= 0:
        raise MeasureError("no white floor in the noise fit")
    return math.sqrt(white_power), flicker_power / white_power


def rms(frequency, density):
    """sqrt of the integral of density^2 over frequency, trapezoids."""
    frequency = np.asarray(frequency)
    power = np.asarray(density) ** 2
    return math.sqrt(float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(frequency))))


def worst(values):
    """(key, value) of the entry of largest magnitude."""
    if not values:
        raise MeasureError("nothing to pick from")
    key = max(values, key=lambda name: abs(values[name]))
    return key, values[key]


def sum_of_squares(contributions):
    return math.sqrt(sum(value ** 2 for value in contributions))
