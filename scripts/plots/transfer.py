#!/usr/bin/env python3
"""Copy error against WE current at each corner and both ends of the output range, as doc/datasheet_transfer.png."""

import numpy as np

import common
import waves


def main():
    args = common.arguments(__doc__, "datasheet_transfer.png")
    fig, (axis,) = common.figure()
    for corner in args.corners:
        for vout, style in (("0.3", "-"), ("0.9", "--")):
            table = waves.printed(common.run_folder(args.spec, "transfer", corner, f"_vout_{vout}")
                                  / "transfer_levels.txt")
            current, deviation = table["levels"], table["deviations"]
            if np.any(current <= 0):
                raise SystemExit(f"transfer levels at {corner}, vout {vout} hold a current that is not positive")
            order = np.argsort(current)
            axis.semilogx(1e9 * current[order], deviation[order], style, marker=".",
                          color=common.COLOURS[corner], label=f"{corner}, IOUT at {vout} V")
    axis.set_xlabel("IWE (nA)")
    axis.set_ylabel("IOUT/IWE - 1 (%)")
    axis.set_title("Copy error on the transfer bench's staircase (extracted core), limit 3%", fontsize=9)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    common.save(fig, args.out, "transfer.py")


if __name__ == "__main__":
    main()
