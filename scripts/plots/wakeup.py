#!/usr/bin/env python3
"""The timed wake-up of the wakeup bench, as doc/datasheet_wakeup.png (IOUT and the cell) and
doc/datasheet_timing.png (EN and the sequencer's outputs)."""

import numpy as np

import common
import waves

WAKE_US = 1205.53
FINAL_US = 1950 - WAKE_US     # the bench's final window, 1950 to 2000 us


def trace(table, name, start):
    window = table["time"] >= start
    return 1e6 * table["time"][window] - WAKE_US, table[name][window]


def main():
    args = common.arguments(__doc__, "datasheet_wakeup.png")
    tables = {corner: waves.wrdata(common.run_folder(args.spec, "wakeup", corner) / "wakeup_wave.txt")
              for corner in args.corners}

    fig, axes = common.figure(rows=2, height=4.6)
    for corner, table in tables.items():
        start = (WAKE_US - 10) * 1e-6
        time, iout = trace(table, "i(viout)", start)
        final = np.mean(iout[time > FINAL_US])
        if not np.isfinite(final) or final <= 0:
            raise SystemExit(f"no settled IOUT at {corner}")
        time, layer = trace(table, "v(xcell.interface)", start)
        _, we = trace(table, "v(we)", start)
        colour = common.COLOURS[corner]
        axes[0].plot(time, 100 * (iout / final - 1), color=colour, label=corner)
        axes[1].plot(time, 1e3 * (we - layer), color=colour)
    axes[0].axhspan(-2, 2, color="#e0e0e0", zorder=0)
    axes[0].set_ylim(-20, 20)
    axes[0].set_ylabel("IOUT/final - 1 (%)")
    axes[1].set_ylabel("double layer (mV)")
    axes[1].set_xlabel("time from EN (us)")
    axes[0].set_title("Wake-up at 100 nA after a 1 uA reading and a 1 ms sleep, 100 pF cell", fontsize=9)
    axes[0].legend(fontsize=8)
    for axis in axes:
        axis.grid(True, alpha=0.3)
        axis.set_xlim(-10, 290)
    common.save(fig, args.out, "wakeup.py")

    table = tables[args.corners[0]]
    names = ("v(en)", "v(bias_en)", "v(ce_en)", "v(ready)")
    fig, axes = common.figure(rows=len(names), height=3.4)
    for axis, name in zip(axes, names):
        time, level = trace(table, name, (WAKE_US - 10) * 1e-6)
        axis.plot(time, level, color="black")
        axis.set_ylabel(name[2:-1].upper(), rotation=0, ha="right", va="center", fontsize=8)
        axis.set_yticks([])
        axis.set_xlim(-10, 110)
    axes[-1].set_xlabel(f"time from EN (us), CLK 1 MHz, DELAY = 2, {args.corners[0]}")
    axes[0].set_title("Sequencer outputs on a wake-up (wakeup bench, RTL in d_cosim)", fontsize=9)
    common.save(fig, args.out.with_name("datasheet_timing.png"), "wakeup.py")


if __name__ == "__main__":
    main()
