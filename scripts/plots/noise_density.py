#!/usr/bin/env python3
"""Output current noise density of the noise bench at each corner, as doc/datasheet_noise.png."""

import numpy as np

import common
import waves


def main():
    args = common.arguments(__doc__, "datasheet_noise.png")
    fig, (axis,) = common.figure()
    for corner in args.corners:
        table = waves.wrdata(common.run_folder(args.spec, "noise", corner) / "noise_spectrum.txt")
        # the sense node carries 1 V per nA, so V/rtHz times 1e3 is pA/rtHz
        density = 1e3 * table["onoise_spectrum"]
        if np.any(~np.isfinite(density)) or np.any(density <= 0):
            raise SystemExit(f"noise spectrum at {corner} holds a value that is not a positive number")
        axis.loglog(table["frequency"], density, color=common.COLOURS[corner], label=corner)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("IOUT noise (pA/rtHz)")
    axis.set_title("Output noise at 100 nA, 100 pF cell (.noise, extracted core)", fontsize=9)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    common.save(fig, args.out, "noise_density.py")


if __name__ == "__main__":
    main()
