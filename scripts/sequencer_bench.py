#!/usr/bin/env python3
"""Run the sequencer's self-checking testbench and its reset test in Icarus, and print their figures."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd"
LIBERTY = "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
RTL = "rtl/furlet_seq.sv"
BENCHES = Path("benches/sequencer")


class BenchError(Exception):
    pass


def figure(text, name):
    """The one integer that a log prints as 'name = N', from a run that reached $finish."""
    if not re.search(r"^\S+: \$finish called at \d+", text, re.M):
        raise BenchError(f"{name}: the simulation did not reach $finish")
    lines = re.findall(rf"^{re.escape(name)}\s*=\s*(.*?)\s*$", text, re.M)
    if len(lines) != 1:
        raise BenchError(f"{name}: printed {len(lines)} times, expected once")
    if not re.fullmatch(r"\d+", lines[0]):
        raise BenchError(f"{name}: '{lines[0]}' is not a count")
    return int(lines[0])


def reset_unknowns(rtl_count, gate_count):
    return rtl_count + gate_count


def run(command, log, env=None):
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, env=env)
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def compile_and_run(kit, sources, top, out, name):
    image = out / f"{name}.vvp"
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-s", top, "-o", str(image),
         str(kit / "verilog/primitives.v"), str(kit / "verilog/sky130_fd_sc_hd.v"), *map(str, sources)],
        out / f"{name}.compile.log")
    return run(["vvp", "-n", str(image)], out / f"{name}.log")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR") or "build/sequencer")
    args = parser.parse_args(argv)

    if not os.environ.get("PDK_ROOT"):
        raise BenchError("PDK_ROOT is not set")
    kit = Path(os.environ["PDK_ROOT"]) / KIT_CELLS
    for needed in (Path(RTL), BENCHES / "model.sv", BENCHES / "check.sv", BENCHES / "reset.sv", kit / LIBERTY):
        if not needed.is_file():
            raise BenchError(f"{needed} is missing")
    out = Path(args.out)
    gates = out / "gates"
    gates.mkdir(parents=True, exist_ok=True)

    # mapped netlist, as flow/synth.tcl writes it for the transistor-level benches
    env = dict(os.environ, TMPDIR="/tmp", LIBERTY=str(kit / LIBERTY), OUT=str(gates))
    run(["yosys", "-q", "-c", "flow/synth.tcl"], out / "synth.log", env)
    netlist = gates / "furlet_seq.v"
    if not netlist.is_file():
        raise BenchError(f"yosys wrote no {netlist}")

    check = compile_and_run(kit, [RTL, BENCHES / "model.sv", BENCHES / "check.sv"], "sequencer_check", out, "check")
    reset_rtl = compile_and_run(kit, [RTL, BENCHES / "reset.sv"], "sequencer_reset", out, "reset_rtl")
    reset_gates = compile_and_run(kit, [netlist, BENCHES / "reset.sv"], "sequencer_reset", out, "reset_gates")

    failures = figure(check, "failures")
    checks = figure(check, "checks")
    rtl_unknowns = figure(reset_rtl, "reset_unknowns")
    gate_unknowns = figure(reset_gates, "reset_unknowns")
    if checks == 0:
        raise BenchError("the testbench compared nothing")

    for line in check.splitlines():
        if line.startswith("mismatch") or line.startswith("the model"):
            print(line)
    print(f"checks = {checks}")
    print(f"failures = {failures}")
    print(f"reset_unknowns_rtl = {rtl_unknowns}")
    print(f"reset_unknowns_gates = {gate_unknowns}")
    print(f"reset_unknowns = {reset_unknowns(rtl_unknowns, gate_unknowns)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
