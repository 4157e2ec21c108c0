#!/usr/bin/env python3
"""Draw the model records in build/model_records as doc/model_transfer.png, doc/model_wakeup.png and doc/model_noise.png."""

import argparse
import csv
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def columns(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"{path}: no rows")
    return {name: [float(row[name]) for row in rows] for name in rows[0]}


def figure():
    fig, axes = plt.subplots(figsize=(5.0, 3.2), dpi=110)
    axes.grid(True, which="both", linewidth=0.4, alpha=0.5)
    return fig, axes


def save(fig, path, note):
    fig.text(0.99, 0.01, note, ha="right", va="bottom", fontsize=6, color="0.4")
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    print(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("records", nargs="?", default=str(ROOT / "build" / "model_records"))
    parser.add_argument("--out", default=str(ROOT / "doc"))
    args = parser.parse_args(argv)
    records = Path(args.records)
    out = Path(args.out)
    note = "model, parameters from the extracted core, tt; drawn by model/plot.py"

    transfer = columns(records / "transfer.csv")
    fig, axes = figure()
    for name, values in transfer.items():
        if name == "iwe_na":
            continue
        _, temp, pin, _ = name.split("_")
        axes.semilogx(transfer["iwe_na"], values, linestyle="-" if pin == "0.3v" else "--",
                      label=f"{temp[:-1]} C, IOUT {pin[:-1]} V")
    axes.set_xlabel("IWE (nA)")
    axes.set_ylabel("IOUT/IWE - 1 (%)")
    axes.legend(fontsize=6, ncol=2)
    save(fig, out / "model_transfer.png", note)

    wakeup = columns(records / "wakeup.csv")
    fig, axes = figure()
    axes.loglog(wakeup["cdl_pf"], wakeup["wakeup_us"], label="EN to 2%")
    axes.loglog(wakeup["cdl_pf"], wakeup["recharge_us"], "--", label=f"recharge at {wakeup['recharge_ua'][0]:.2f} uA")
    axes.loglog(wakeup["cdl_pf"], wakeup["settle_us"], ":", label="loop settling")
    axes.set_xlabel("Cdl (pF)")
    axes.set_ylabel("time (us)")
    axes.legend(fontsize=6)
    save(fig, out / "model_wakeup.png", note)

    noise = columns(records / "noise.csv")
    fig, axes = figure()
    axes.loglog(noise["frequency_hz"], noise["total_pa_rthz"], label="IOUT")
    axes.loglog(noise["frequency_hz"], noise["cell_pa_rthz"], "--", label="cell potential through the cell")
    axes.loglog(noise["frequency_hz"], noise["core_pa_rthz"], ":", label="core")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("noise (pA/rtHz)")
    axes.legend(fontsize=6)
    save(fig, out / "model_noise.png", "model, 100 nA, 100 pF, extracted core, tt, 27 C; drawn by model/plot.py")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
