#!/usr/bin/env python3
"""Phase margins from the loop bench's complex loop gains, written by ngspice's wrdata with vector names."""

import math
import os
import sys
from pathlib import Path

import numpy as np

LOOPS = {"control": "pm_control_deg", "regulation": "pm_regulation_deg"}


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


def margin(frequency, gain):
    """Phase margin in degrees and the crossover in Hz of a loop gain that is positive for negative feedback.

    The crossover is the first fall of |T| through 1, and the margin is wrapped into (-180, 180] degrees. A loop whose gain never reaches 1 has no crossover and
    gets 180 degrees; one still above 1 at the last frequency cannot be judged.
    """
    magnitude = np.abs(gain)
    if not np.all(np.isfinite(magnitude)):
        raise ValueError("loop gain holds a value that is not finite")
    if magnitude[-1] >= 1:
        raise ValueError(f"loop gain is still {magnitude[-1]:.3g} at {frequency[-1]:.3g} Hz, so the sweep ends before the crossover")
    if magnitude[0] < 1:
        return 180.0, math.nan
    index = int(np.argmax(magnitude < 1))
    phase = np.unwrap(np.angle(gain))
    low, high = np.log10(frequency[index - 1]), np.log10(frequency[index])
    share = (0 - np.log10(magnitude[index - 1])) / (np.log10(magnitude[index]) - np.log10(magnitude[index - 1]))
    crossing = 10 ** (low + share * (high - low))
    phase_at = phase[index - 1] + share * (phase[index] - phase[index - 1])
    # wrapped into (-180, 180], so a loop whose sign is wrong shows a negative margin
    degrees = (180.0 + math.degrees(phase_at) + 180.0) % 360.0 - 180.0
    return degrees, crossing


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = Path(argv[0]) if argv else Path(os.environ["SIGNOFF_DIR"], "loop.txt")
    frequency, vectors = read(path)
    for loop, figure in LOOPS.items():
        if loop not in vectors:
            raise ValueError(f"{path}: no vector {loop}")
        degrees, crossing = margin(frequency, vectors[loop])
        print(f"{figure} = {degrees:.6g}")
        print(f"crossover_{loop}_hz = {crossing:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
