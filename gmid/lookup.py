#!/usr/bin/env python3
"""gm/ID look-up on the tables that gmid/sweep.py writes: width and VGS for a current at a chosen gm/ID."""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

COLUMNS = ("l_um", "vgs", "id_per_um", "gm_id", "gain", "ft_hz", "vdsat")


def load(path):
    """The table as {length: {column: array}}, each length sorted by falling gm/ID."""
    path = Path(path)
    with path.open() as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or set(COLUMNS) - set(reader.fieldnames):
            raise ValueError(f"{path}: not a gm/ID table (columns {', '.join(COLUMNS)} wanted)")
        rows = [{key: float(row[key]) for key in COLUMNS} for row in reader]
    if not rows:
        raise ValueError(f"{path}: no rows")
    table = {}
    for length in sorted({row["l_um"] for row in rows}):
        part = sorted((row for row in rows if row["l_um"] == length), key=lambda row: row["vgs"])
        table[length] = {key: np.array([row[key] for row in part]) for key in COLUMNS}
    return table


def point(table, length, gm_id):
    """Every column at one gm/ID, interpolated in VGS on the strong-inversion side of the gm/ID peak."""
    if length not in table:
        raise ValueError(f"no length {length} um in the table (have {sorted(table)})")
    part = table[length]
    peak = int(np.argmax(part["gm_id"]))
    falling = {key: values[peak:] for key, values in part.items()}
    if not falling["gm_id"][-1] <= gm_id <= falling["gm_id"][0]:
        raise ValueError(f"gm/ID {gm_id} is outside {falling['gm_id'][-1]:.2f} to {falling['gm_id'][0]:.2f} at L = {length} um")
    order = np.argsort(falling["gm_id"])
    return {key: float(np.interp(gm_id, falling["gm_id"][order], values[order])) for key, values in falling.items()}


def size(table, length, gm_id, current):
    """Width in um, VGS and the other columns for a drain current in A at a gm/ID in 1/V."""
    found = point(table, length, gm_id)
    found["w_um"] = current / found["id_per_um"]
    found["gm"] = gm_id * current
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("device", choices=("nfet", "pfet"))
    parser.add_argument("corner", nargs="?", default="tt")
    parser.add_argument("--l", type=float, required=True, help="length in um")
    parser.add_argument("--gmid", type=float, required=True)
    parser.add_argument("--id", type=float, required=True, help="drain current in A")
    parser.add_argument("--tables", default="build/gmid")
    args = parser.parse_args(argv)
    found = size(load(Path(args.tables) / f"{args.device}_{args.corner}.csv"), args.l, args.gmid, args.id)
    print(" ".join(f"{key}={value:.4g}" for key, value in found.items() if key != "l_um"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
