#!/usr/bin/env python3
"""Output noise of the noise bench split by block and by device, from ngspice's integrated noise totals."""

import math
import os
import re
import sys
from pathlib import Path

# the bench's sense node carries 1 V per nA of IOUT
PA_PER_VOLT = 1e3
BLOCKS = ("xctrl", "xcore", "xbias")
LINE = re.compile(r"^\s*onoise_total([._]\S+)?\s*=\s*(\S+)\s*$")


def read(path):
    """The total and {device or component: rms} from lines 'onoise_total... = value'."""
    total, parts = None, {}
    for line in Path(path).read_text().splitlines():
        if not line.strip().startswith("onoise_total"):
            continue
        found = LINE.match(line)
        if not found:
            raise ValueError(f"{path}: unreadable line: {line.strip()}")
        try:
            value = float(found.group(2))
        except ValueError:
            raise ValueError(f"{path}: unreadable value: {line.strip()}") from None
        if not math.isfinite(value) or value < 0:
            raise ValueError(f"{path}: noise of {value} in: {line.strip()}")
        if found.group(1) is None:
            total = value
        else:
            parts[found.group(1)[1:]] = value
    if total is None or not parts:
        raise ValueError(f"{path}: no total and device noise; was the noise run given points per summary?")
    return total, parts


def devices(parts):
    """Device totals: entries that are not a component ('.1overf', '_thermal' and the like) of another."""
    return {name: value for name, value in parts.items()
            if not any(name[:cut] in parts for cut, mark in enumerate(name) if mark in "._")}


def block(device):
    path = device.split(".")
    if "xdut" in path and path.index("xdut") + 1 < len(path):
        inner = path[path.index("xdut") + 1]
        if inner in BLOCKS:
            return inner[1:]
    if "xcell" in path:
        return "cell"
    return "bench"


def breakdown(total, parts, tolerance=0.1):
    """{block: rms}, the devices sorted by rms, largest first; fails when they do not add up to the total."""
    found = devices(parts)
    power = sum(value ** 2 for value in found.values())
    if total <= 0 or abs(math.sqrt(power) / total - 1) > tolerance:
        raise ValueError(f"devices add to {math.sqrt(power):.4g} against a total of {total:.4g}")
    blocks = {}
    for name, value in found.items():
        blocks[block(name)] = blocks.get(block(name), 0.0) + value ** 2
    ranked = sorted(found.items(), key=lambda item: item[1], reverse=True)
    return {name: math.sqrt(value) for name, value in blocks.items()}, ranked


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = Path(argv[0]) if argv else Path(os.environ["SIGNOFF_DIR"], "noise_totals.txt")
    total, parts = read(path)
    blocks, ranked = breakdown(total, parts)
    for name in ("ctrl", "core", "bias", "cell", "bench"):
        print(f"{name}_pa = {PA_PER_VOLT * blocks.get(name, 0.0):.4g}")
    print("largest devices (pA rms, share of the noise power):")
    for name, value in ranked[:8]:
        print(f"  {PA_PER_VOLT * value:7.3f}  {100 * value ** 2 / total ** 2:5.1f}%  {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
