#!/usr/bin/env python3
"""Write and run the gm/ID sweep decks, one ngspice run a device and corner, and store the tables as CSV."""

import argparse
import concurrent.futures
import csv
import os
import subprocess
import sys
from pathlib import Path

LENGTHS_UM = [0.5, 1, 2, 4, 8]
WIDTH_UM = 10
VDS = 0.9
CORNERS = {"tt": ("tt", 27), "ss_cold": ("ss", 0), "ff_hot": ("ff", 70)}
DEVICES = ("nfet", "pfet")
QUANTITIES = ("id", "gm", "gds", "cgg", "vdsat")


def deck(device, corner):
    section, temp = CORNERS[corner]
    library = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
    sign = 1 if device == "nfet" else -1
    model = f"sky130_fd_pr__{device}_01v8"
    lines = [f"* gm/ID sweep, {model} at {corner}", f".lib {library} {section}", f".temp {temp}",
             f"vd d 0 {sign * VDS}", "vg g 0 0"]
    saves = []
    for index, length in enumerate(LENGTHS_UM):
        area, perimeter = WIDTH_UM * 0.29, 2 * (WIDTH_UM + 0.29)
        lines.append(f"xm{index} d g 0 0 {model} w={WIDTH_UM} l={length} nf=1 ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}")
        saves += [f"@m.xm{index}.m{model}[{quantity}]" for quantity in QUANTITIES]
    lines += [".control", "set num_threads=1", "save " + " ".join(saves),
              f"dc vg 0 {sign * 1.8} {sign * 0.005}", "set wr_singlescale", "wrdata table.txt " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep(device, corner, folder):
    work = folder / f"{device}_{corner}"
    work.mkdir(parents=True, exist_ok=True)
    (work / "sweep.sp").write_text(deck(device, corner))
    done = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=work, capture_output=True, text=True)
    if done.returncode != 0 or not (work / "table.txt").exists():
        raise RuntimeError(f"ngspice failed on {device} at {corner}: {done.stdout[-500:]}{done.stderr[-500:]}")
    rows = []
    for line in (work / "table.txt").read_text().split("\n"):
        values = [float(word) for word in line.split()]
        if not values:
            continue
        vgs = abs(values[0])
        for index, length in enumerate(LENGTHS_UM):
            current, gm, gds, cgg, vdsat = (abs(value) for value in values[1 + index * 5:6 + index * 5])
            if current < 1e-13:
                continue
            rows.append({"l_um": length, "vgs": round(vgs, 4), "id_per_um": current / WIDTH_UM, "gm_id": gm / current,
                         "gain": gm / gds, "ft_hz": gm / (2 * 3.141592653589793 * cgg), "vdsat": vdsat})
    out = folder / f"{device}_{corner}.csv"
    with out.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        runs = [pool.submit(sweep, device, corner, folder) for device in DEVICES for corner in CORNERS]
        for run in runs:
            print(run.result())
    return 0


if __name__ == "__main__":
    sys.exit(main())
