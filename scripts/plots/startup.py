#!/usr/bin/env python3
"""The startup bench's second macro through a 1 ms supply ramp and a dip, as doc/datasheet_startup.png."""

import numpy as np

import common
import waves


def main():
    args = common.arguments(__doc__, "datasheet_startup.png")
    fig, axes = common.figure(rows=3, height=5.4)
    for corner in args.corners:
        table = waves.wrdata(common.run_folder(args.spec, "startup", corner) / "startup_wave.txt")
        time_ms = 1e3 * table["time"]
        cell_mv = 1e3 * (table["v(we_ramp)"] - table["v(re_ramp)"])
        iwe = table["i(vwe_ramp)"]
        # the copy's error means nothing while the cell draws almost no current
        error = np.where(np.abs(iwe) > 20e-9, 100 * (table["i(viout_ramp)"] / np.where(iwe == 0, 1, iwe) - 1), np.nan)
        colour = common.COLOURS[corner]
        axes[0].plot(time_ms, table["v(ramp)"], color=colour, label=corner)
        axes[1].plot(time_ms, cell_mv, color=colour)
        axes[2].plot(time_ms, np.clip(error, -10, 10), color=colour)
    axes[0].set_ylabel("supply (V)")
    axes[1].set_ylabel("V(WE) - V(RE) (mV)")
    axes[1].set_ylim(-50, 600)
    axes[2].set_ylabel("IOUT/IWE - 1 (%)")
    axes[2].set_xlabel("time (ms)")
    axes[0].set_title("Start-up on a 1 ms supply ramp with the enables tied to the supply, "
                      "dip to 0.9 V at 3.2 ms", fontsize=9)
    axes[0].legend(fontsize=8)
    for axis in axes:
        axis.grid(True, alpha=0.3)
    common.save(fig, args.out, "startup.py")


if __name__ == "__main__":
    main()
