#!/usr/bin/env python3
"""Phase and gain margins from the loop bench's complex loop gains, written by ngspice's wrdata with vector names."""

import os
import sys
from pathlib import Path

import numpy as np

LOOPS = ("control", "regulation")


def read(path):
    """{vector name: complex array} and the frequency array, from a wrdata file with wr_vecnames and wr_singlescale."""
    lines = [line.split() for line in Path(path).read_text().split("\n") if line.strip()]
    if len(lines) < 3 or lines[0][0] != "frequency":
        raise ValueError(f"{path}: not an AC table with vector names")
    names = lines[0][1:]
    if len(names) % 2 or any(names[index] != names[index + 1] for index in range(0, len(names), 2)):
        raise ValueError(f"{path}: columns are not real and imaginary pairs")
    try:
        data = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise ValueError(f"{path}: unreadable number ({error})") from None
    if data.shape[1] != len(names) + 1:
        raise ValueError(f"{path}: rows do not match the header")
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{path}: frequencies do not rise")
    vectors = {names[index]: data[:, 1 + index] + 1j * data[:, 2 + index] for index in range(0, len(names), 2)}
    return frequency, vectors


def wrap(degrees):
    """Into (-180, 180]."""
    return 180.0 - (180.0 - degrees) % 360.0


def crossings(level):
    """(index, share) of every crossing of zero by level between neighbouring points."""
    found = []
    for index in range(1, len(level)):
        low, high = level[index - 1], level[index]
        if (low >= 0) != (high >= 0):
            found.append((index, low / (low - high)))
    return found


def at(values, index, share):
    return values[index - 1] + share * (values[index] - values[index - 1])


def margins(frequency, gain):
    """Worst phase margin, its frequency, and the worst gain margin, of a loop gain that is positive for
    negative feedback.

    The phase margin is 180 degrees plus the phase at each unity crossing, wrapped into (-180, 180], and the
    worst is the least over every crossing, rising or falling. The gain margin is -20 log|T| at each phase
    crossing of -180 degrees where |T| is below 1, and None where the phase never gets there below unity.
    """
    magnitude = np.abs(gain)
    if not np.all(np.isfinite(magnitude)) or np.any(magnitude == 0):
        raise ValueError("loop gain holds a value that is zero or not finite")
    if magnitude[-1] >= 1:
        raise ValueError(f"loop gain is still {magnitude[-1]:.3g} at {frequency[-1]:.3g} Hz, so the sweep ends before the crossover")
    decibels = 20 * np.log10(magnitude)
    unity = crossings(decibels)
    if not unity:
        raise ValueError("loop gain never reaches 1, so the loop holds nothing")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    log_frequency = np.log10(frequency)
    found = [(wrap(180.0 + at(phase, *place)), 10 ** at(log_frequency, *place)) for place in unity]
    phase_margin, crossover = min(found)

    # phase crossings: 180 + phase passes a multiple of 360
    turns = np.floor((phase + 180.0) / 360.0)
    gain_margins = []
    for index in range(1, len(phase)):
        if turns[index] != turns[index - 1]:
            edge = 360.0 * max(turns[index], turns[index - 1]) - 180.0
            share = (edge - phase[index - 1]) / (phase[index] - phase[index - 1])
            level = at(decibels, index, share)
            if level < 0:
                gain_margins.append(-level)
    return phase_margin, crossover, min(gain_margins) if gain_margins else None


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = Path(argv[0]) if argv else Path(os.environ["SIGNOFF_DIR"], "loop.txt")
    frequency, vectors = read(path)
    for name in argv[1:] or LOOPS:
        if name not in vectors:
            raise ValueError(f"{path}: no vector {name}")
        phase_margin, crossover, gain_margin = margins(frequency, vectors[name])
        print(f"pm_{name}_deg = {phase_margin:.6g}")
        print(f"crossover_{name}_hz = {crossover:.6g}")
        if gain_margin is None:
            print(f"gain margin of the {name} loop: the phase does not reach -180 degrees below unity gain")
        else:
            print(f"gm_{name}_db = {gain_margin:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
