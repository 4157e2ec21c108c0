#!/usr/bin/env python3
"""Each block's shortest deck at the crossings of the specification's ranges, outside sign-off, as one table."""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import blocksim  # noqa: E402

# name: blocksim corner, temperature, supply and passives
CROSSINGS = {
    "ff_low_hot": ("ff_hot", 70, 1.62, None),
    "ss_low_hot": ("ss_cold", 70, 1.62, None),
    "ss_rc_low": ("ss_cold", None, None, "low"),
    "ff_rc_high": ("ff_hot", None, None, "high"),
}
DECKS = {
    "furlet_bias": "benches/blocks/bias_startup.sp",
    "furlet_ctrl": "benches/blocks/ctrl_offset.sp",
    "furlet_core": "benches/core_transfer.sp",
    "furlet_seq": "benches/blocks/seq_wake_fast.sp",
}
# the sign-off deck of the core leaves its netlist to sign-off
INCLUDES = {"furlet_core": ["build/core/furlet_core.spice"]}
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
ERROR = re.compile(r"^error\b", re.I)


def error_lines(text):
    """Lines in which ngspice or a deck reports an error; a figure such as error_pct is not one."""
    return [line for line in text.split("\n") if ERROR.match(line)]


def run(block, crossing):
    corner, temp, vdd, passives = CROSSINGS[crossing]
    deck = ROOT / DECKS[block]
    extra = [*(["--temp", str(temp)] if temp is not None else []), *(["--vdd", str(vdd)] if vdd is not None else []),
             *(["--passives", passives] if passives else [])]
    extra += [argument for name in INCLUDES.get(block, []) for argument in ("--include", name)]
    status = blocksim.main([str(deck), "--corner", corner, "--quiet", *extra])
    log = blocksim.run_folder(deck, corner, temp, vdd, passives) / "run.log"
    text = log.read_text() if log.exists() else ""
    figures = {match[1]: match[2] for match in map(FIGURE.match, text.split("\n")) if match}
    errors = error_lines(text)
    return block, crossing, status, figures, errors


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    jobs = [(block, crossing) for block in DECKS for crossing in CROSSINGS]
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda job: run(*job), jobs))
    lines = ["| Block | Deck | Crossing | Result | Figures |", "|---|---|---|---|---|"]
    failed = 0
    for block, crossing, status, figures, errors in results:
        result = "ran" if status == 0 and figures and not errors else "failed"
        failed += result == "failed"
        shown = ", ".join(f"{name} {value}" for name, value in figures.items()) or "; ".join(errors) or "no figure"
        lines.append(f"| {block} | {Path(DECKS[block]).name} | {crossing} | {result} | {shown} |")
    table = "\n".join(lines) + "\n"
    out = ROOT / "build/crossings"
    out.mkdir(parents=True, exist_ok=True)
    (out / "table.md").write_text(table)
    print(table)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
