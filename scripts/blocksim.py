#!/usr/bin/env python3
"""Run one block deck at one corner outside sign-off: kit models, temperature and supply are put in front of it."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = {
    "tt": ("tt", 1.80, 27, "nom"),
    "ss_cold": ("ss", 1.62, 0, "high"),
    "ff_hot": ("ff", 1.98, 70, "low"),
}


def header(corner, temp=None, vdd=None, passives=None):
    process, supply, default_temp, corner_passives = CORNERS[corner]
    passives = passives or corner_passives
    library = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
    section = re.search(rf"^\.lib {process}\s*$(.*?)^\.endl", library.read_text(), re.S | re.M)[1]
    lines = []
    for line in section.strip().split("\n"):
        words = line.split()
        if line.startswith(".lib ") or line.startswith(".include "):
            target = library.parent / words[1].strip("\"'")
            line = f"{words[0]} {target} {' '.join(words[2:])}"
            if passives != "nom":
                line = line.replace("res_nom", f"res_{passives}").replace("cap_nom", f"cap_{passives}")
                line = line.replace("res_typical__cap_typical", f"res_{passives}__cap_{passives}")
        if line.startswith("."):
            lines.append(line)
    supply = vdd if vdd is not None else supply
    lines += [f".temp {default_temp if temp is None else temp}", f".param vdd={supply} vccd={supply}"]
    return "\n".join(lines) + "\n"


def run_folder(deck, corner, temp=None, vdd=None, passives=None):
    tag = "_".join(filter(None, [corner, temp is not None and f"t{temp:g}", vdd is not None and f"v{vdd:g}",
                                 passives and f"rc_{passives}"]))
    return ROOT / "build" / "blocks" / f"{Path(deck).stem}_{tag}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--passives", choices=("nom", "low", "high"), help="resistors and capacitors, in place of the corner's")
    parser.add_argument("--include", action="append", default=[],
                        help="netlist the deck leaves to sign-off, such as build/core/furlet_core.spice")
    parser.add_argument("--quiet", action="store_true", help="keep the log in the run folder only")
    args = parser.parse_args(argv)
    deck = Path(args.deck).resolve()
    folder = run_folder(deck, args.corner, args.temp, args.vdd, args.passives)
    folder.mkdir(parents=True, exist_ok=True)
    lines = deck.read_text().replace("$ROOT", str(ROOT)).split("\n")
    body = "\n".join(lines[1:])
    includes = "".join(f".include {(ROOT / name).resolve()}\n" for name in args.include)
    (folder / "run.sp").write_text(f"{lines[0]}\n{header(args.corner, args.temp, args.vdd, args.passives)}{includes}{body}\n")
    # same simulator mode as the sign-off runs, which read the kit in HSPICE-compatible mode
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if not args.quiet:
        print(done.stdout + done.stderr)
    return done.returncode


if __name__ == "__main__":
    sys.exit(main())
