"""Shared set-up of the datasheet's plots."""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "#1f4e9c", "ss_cold": "#2a9d8f", "ff_hot": "#d1495b"}


def arguments(description, picture):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--spec", type=Path, default=ROOT / "build/signoff/furlet/spec",
                        help="spec folder of a sign-off run (or of signoff sim)")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / picture)
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    return parser.parse_args()


def run_folder(spec, bench, corner, suffix=""):
    folder = spec / bench / f"{corner}{suffix}"
    if not folder.is_dir():
        raise SystemExit(f"{folder}: no run of the {bench} bench at {corner}")
    return folder


def figure(rows=1, height=3.2):
    fig, axes = plt.subplots(rows, 1, figsize=(6.4, height), sharex=True, squeeze=False)
    return fig, axes[:, 0]


def save(fig, path, script):
    fig.tight_layout()
    fig.text(0.99, 0.005, f"drawn by scripts/plots/{script} from a sign-off run", ha="right", va="bottom",
             fontsize=6, color="#555555")
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=100)
    plt.close(fig)
    print(f"wrote {path}")
