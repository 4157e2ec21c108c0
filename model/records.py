#!/usr/bin/env python3
"""Model records outside CI: transfer error over current and temperature, wake-up against Cdl, output noise."""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import furlet_model as model  # noqa: E402


def load(runs):
    """Parameters of every run under RUNS, by temperature; a folder without parameters fails."""
    folders = sorted(path for path in Path(runs).iterdir() if path.is_dir())
    if not folders:
        raise SystemExit(f"{runs}: no runs")
    found = {}
    for folder in folders:
        path = folder / "parameters.json"
        if not path.is_file():
            raise SystemExit(f"{folder}: no parameters.json, so its run failed")
        parameters = model.Parameters.from_json(json.loads(path.read_text()))
        found[parameters.temp] = parameters
    return dict(sorted(found.items()))


def write(path, header, rows):
    lines = [",".join(header)] + [",".join(f"{value:.6g}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    print(f"\n{path}")
    print("  ".join(f"{name:>14}" for name in header))
    for row in rows:
        print("  ".join(f"{value:>14.5g}" for value in row))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="folder of the model bench's runs, one a temperature")
    parser.add_argument("out", help="folder for the tables")
    args = parser.parse_args(argv)
    found = load(args.runs)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    typical = found.get(27.0) or next(iter(found.values()))
    sources = {parameters.temp: "extracted" if parameters.extracted else "schematic" for parameters in found.values()}
    print(f"corner {typical.corner}, core " + ", ".join(f"{source} at {temp:g} C" for temp, source in sources.items()))

    # transfer error, 10 nA to 1 uA at 40 points a decade
    current = np.logspace(-8, -6, 81)
    header = ["iwe_na"] + [f"err_{temp:g}c_{pin:g}v_pct" for temp in found for pin in model.PIN_RANGE]
    rows = []
    for value in current:
        row = [1e9 * value]
        for parameters in found.values():
            row += [100 * float(model.transfer_error(parameters, value, pin)) for pin in model.PIN_RANGE]
        rows.append(row)
    write(out / "transfer.csv", header, rows)

    # wake-up against Cdl
    cdl = np.logspace(-10, -8, 21)
    charging = model.charging_current(typical)
    rows = [[1e12 * value, 1e6 * charging, 1e6 * float(model.recharge_time(typical, value)),
             1e6 * float(model.settle_time(typical, value)), 1e6 * float(model.wakeup_time(typical, value))]
            for value in cdl]
    write(out / "wakeup.csv", ["cdl_pf", "recharge_ua", "recharge_us", "settle_us", "wakeup_us"], rows)

    # output noise at 100 nA with 100 pF
    frequency = typical.noise_frequency
    total = model.output_noise(typical, frequency)
    through_cell = model.through_cell(typical, frequency, typical.cell_noise)
    rows = [[f, 1e12 * core, 1e12 * cell, 1e12 * both]
            for f, core, cell, both in zip(frequency, typical.core_noise, through_cell, total)]
    write(out / "noise.csv", ["frequency_hz", "core_pa_rthz", "cell_pa_rthz", "total_pa_rthz"], rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
