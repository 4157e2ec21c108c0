#!/usr/bin/env python3
"""Model bench: block decks at the sign-off corner, the model fitted to them, and its figures."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import furlet_model as model  # noqa: E402
from measure import (MeasureError, check_log, copy_ratio, corner_frequency, output_conductance,  # noqa: E402
                     read_figures, read_shown, read_table, rms, white_and_flicker, worst)

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
# the sink bench's deck, a plain sign-off deck, gives the model its CE sink
SINK_DECK = ROOT / "benches" / "sink.sp"
# the simulator mode of the sign-off runs, which read the kit in HSPICE-compatible mode
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset num_threads=1\n"
SETTLE_CDL = {"100p": 100e-12, "330p": 330e-12, "1n": 1e-9, "3.3n": 3.3e-9, "10n": 10e-9}
CHECK_CURRENT = 100e-9
RUNS = ("core_fit", "core_limits", "ctrl_limits", "macro", "sink")


def core_is_extracted(netlist):
    """True when furlet_core is flat devices, as extracted, and not calls of its two blocks."""
    match = re.search(r"^\.subckt\s+furlet_core\b(.*?)^\.ends", netlist, re.S | re.M | re.I)
    if not match:
        raise MeasureError("the netlist has no furlet_core")
    calls = re.findall(r"^x\S*\s.*\b(furlet_reg|furlet_mirror)\s*$", match[1], re.M | re.I)
    return not calls


def deck_text(name, header, netlist):
    """A model deck with its includes filled in, or the sink bench's deck with them put after its title."""
    if name == "sink":
        title, _, body = SINK_DECK.read_text().partition("\n")
        return f"{title}\n.include {header}\n.include {netlist}\n{body}"
    text = (DECKS / f"{name}.sp").read_text()
    return text.replace("$SIGNOFF_HEADER", header).replace("$SIGNOFF_NETLIST", netlist).replace("$ROOT", str(ROOT))


def run_deck(name, folder, header, netlist):
    text = deck_text(name, header, netlist)
    run = folder / name
    run.mkdir(parents=True, exist_ok=True)
    (run / "run.sp").write_text(text)
    (run / ".spiceinit").write_text(SPICEINIT)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (run / "run.log").write_text(log)
    if done.returncode:
        raise MeasureError(f"{name}: ngspice exited with {done.returncode}")
    check_log(log)
    return run, log


def fit(corner, temp, extracted, runs):
    """Parameters from the three runs' folders and logs."""
    core, core_log = runs["core_fit"]
    limits, _ = runs["core_limits"]
    macro, macro_log = runs["macro"]
    _, ctrl_log = runs["ctrl_limits"]
    _, sink_log = runs["sink"]
    read_figures(core_log, ["core_iwe_na", "core_we_v"])
    ctrl = read_figures(ctrl_log, ["ctrl_branch_pf", "ctrl_branch_kohm"]) | read_figures(sink_log, ["sink_ua"])
    if min(ctrl.values()) <= 0:
        raise MeasureError("the control amplifier's sink or branch is not positive")

    # leakage in power-down against temperature
    leak = read_table(limits / "core_leak.txt", ["temp-sweep", "we_leak", "out_low_leak", "out_high_leak"])
    recharge = read_table(limits / "core_recharge.txt", ["v-sweep", "source"])

    # copy ratio and output conductance
    low = read_table(core / "core_low.txt", ["v(we)", "i(vwe)", "i(viout)"])
    high = read_table(core / "core_high.txt", ["v(we)", "i(vwe)", "i(viout)"])
    if len(low["i(vwe)"]) != len(high["i(vwe)"]) or not np.allclose(low["i(vwe)"], high["i(vwe)"], rtol=1e-3):
        raise MeasureError("the two fit sweeps do not share their WE currents")
    conductance = output_conductance(low["i(viout)"], high["i(viout)"], *model.FIT_PINS)
    leak_we = np.interp(temp, leak["temp-sweep"], leak["we_leak"])
    out_low = np.interp(temp, leak["temp-sweep"], leak["out_low_leak"])
    out_high = np.interp(temp, leak["temp-sweep"], leak["out_high_leak"])
    span = model.PIN_RANGE[1] - model.PIN_RANGE[0]
    leak_out = out_low + (out_high - out_low) * (low["v(we)"] - model.PIN_RANGE[0]) / span
    ratio = copy_ratio(low["i(vwe)"], low["i(viout)"], conductance, model.FIT_PINS[0], low["v(we)"], leak_we, leak_out)

    # regulation bandwidth, settling against Cdl
    core_ac = read_table(core / "core_ac.txt", ["frequency", "gain"])
    settle_hz = []
    for name in SETTLE_CDL:
        response = read_table(macro / f"macro_ac_{name}.txt", ["frequency", "response"])
        if abs(response["response"][0] - 1) > 0.1:
            raise MeasureError(f"Cdl {name}: IOUT/IFAR at {response['frequency'][0]:g} Hz is "
                               f"{response['response'][0]:.4g}, so the AC run left the working state")
        settle_hz.append(corner_frequency(response["frequency"], response["response"]))

    # noise
    core_noise = read_table(core / "core_noise.txt", ["frequency", "onoise_spectrum"])
    cell_noise = read_table(macro / "macro_cell_noise.txt", ["frequency", "onoise_spectrum"])
    if not np.allclose(core_noise["frequency"], cell_noise["frequency"]):
        raise MeasureError("the noise runs do not share their frequencies")

    # control amplifier
    figures = read_figures(macro_log, ["macro_cell_error_mv"])
    gm = read_shown(macro_log, model.GM_DEVICES)
    if min(gm.values()) <= 0:
        raise MeasureError("a control amplifier device shows no gm")

    return model.Parameters(
        corner=corner, temp=temp, extracted=extracted,
        current=low["i(vwe)"], copy_ratio=ratio, conductance=conductance, we_level=low["v(we)"],
        leak_temp=leak["temp-sweep"], leak_we=leak["we_leak"],
        leak_out=np.vstack([leak["out_low_leak"], leak["out_high_leak"]]),
        recharge=float(np.interp(model.RECHARGE_LEVEL, recharge["v-sweep"], recharge["source"])),
        sink=1e-6 * ctrl["sink_ua"], branch_c=1e-12 * ctrl["ctrl_branch_pf"], branch_r=1e3 * ctrl["ctrl_branch_kohm"],
        regulation_hz=corner_frequency(core_ac["frequency"], core_ac["gain"]),
        settle_cdl=np.array(list(SETTLE_CDL.values())), settle_hz=np.array(settle_hz),
        noise_frequency=core_noise["frequency"], core_noise=core_noise["onoise_spectrum"] * 1e-9,
        cell_noise=cell_noise["onoise_spectrum"], gm=gm, offset_systematic=figures["macro_cell_error_mv"])


def transistors(macro_log):
    """IOUT/IWE - 1 of the whole macro and its WE current, at each end of the pin range."""
    names = [f"macro_{quantity}_{end}_{unit}" for end in ("low", "high") for quantity, unit in (("iwe", "na"), ("error", "ppm"))]
    figures = read_figures(macro_log, names)
    return {pin: (1e-9 * figures[f"macro_iwe_{end}_na"], 1e-6 * figures[f"macro_error_{end}_ppm"])
            for pin, end in zip(model.PIN_RANGE, ("low", "high"))}


def agreement(parameters, measured):
    """Signed model and transistor errors at each pin level; the worst gap in percentage points."""
    gaps = {pin: 100 * (float(model.transfer_error(parameters, current, pin)) - error)
            for pin, (current, error) in measured.items()}
    return worst(gaps)


def figures(parameters, measured, macro_folder):
    pins = model.PIN_RANGE
    sweep = np.logspace(-8, -6, 201)
    _, gap = agreement(parameters, measured)
    model_100n = {pin: 100 * float(model.transfer_error(parameters, CHECK_CURRENT, pin)) for pin in pins}
    transistor_100n = {pin: 100 * error for pin, (_, error) in measured.items()}
    worst_sweep = {pin: 100 * float(np.max(np.abs(model.transfer_error(parameters, sweep, pin)))) for pin in pins}
    ratio_100n = float(model.along(parameters, parameters.copy_ratio, CHECK_CURRENT))
    conductance_100n = float(model.along(parameters, parameters.conductance, CHECK_CURRENT))
    leak_we, leak_out = model.leakage(parameters, 70, pins[0])
    noise = model.output_noise(parameters)
    through_cell = model.through_cell(parameters, parameters.noise_frequency, parameters.cell_noise)
    white, flicker_corner = white_and_flicker(parameters.noise_frequency, parameters.core_noise)
    out_noise = read_table(macro_folder / "macro_out_noise.txt", ["frequency", "onoise_spectrum"])
    return {
        "agreement_pp": abs(gap),
        "transfer_100n_pct": abs(worst(model_100n)[1]),
        "transistor_100n_pct": abs(worst(transistor_100n)[1]),
        "transfer_pct": max(worst_sweep.values()),
        "copy_error_pct": 100 * abs(ratio_100n - 1),
        "out_conductance_pct_per_v": -100 * conductance_100n / CHECK_CURRENT,
        "leak_we_70c_pa": 1e12 * leak_we,
        "leak_out_70c_pa": 1e12 * leak_out,
        "cell_offset_mv": parameters.offset_systematic,
        "cell_offset_3sigma_mv": 3 * model.offset_sigma(parameters),
        "recharge_ua": 1e6 * parameters.recharge,
        "sink_ua": 1e6 * parameters.sink,
        "branch_pf": 1e12 * parameters.branch_c,
        "regulation_khz": 1e-3 * parameters.regulation_hz,
        "wakeup_100p_us": 1e6 * float(model.wakeup_time(parameters, 100e-12)),
        "wakeup_100p_10n_us": 1e6 * float(model.wakeup_time(parameters, 100e-12, 10e-9)),
        "wakeup_100p_1u_us": 1e6 * float(model.wakeup_time(parameters, 100e-12, 1e-6)),
        "wakeup_10n_us": 1e6 * float(model.wakeup_time(parameters, 10e-9)),
        "noise_pa_rms": 1e12 * rms(parameters.noise_frequency, noise),
        "noise_core_pa_rms": 1e12 * rms(parameters.noise_frequency, parameters.core_noise),
        "noise_cell_pa_rms": 1e12 * rms(parameters.noise_frequency, through_cell),
        "core_white_fa_rthz": 1e15 * white,
        "core_flicker_corner_hz": flicker_corner,
        "noise_transistors_pa_rms": 1e3 * rms(out_noise["frequency"], out_noise["onoise_spectrum"]),
    }


def main():
    try:
        corner = os.environ["SIGNOFF_CORNER"]
        temp = float(os.environ["SIGNOFF_TEMP"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except (KeyError, ValueError) as missing:
        print(f"model bench: SIGNOFF_ environment incomplete ({missing})", file=sys.stderr)
        return 2
    try:
        extracted = core_is_extracted(Path(netlist).read_text())
        runs = {name: run_deck(name, folder, header, netlist) for name in RUNS}
        parameters = fit(corner, temp, extracted, runs)
        results = figures(parameters, transistors(runs["macro"][1]), runs["macro"][0])
    except (MeasureError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    (folder / "parameters.json").write_text(json.dumps(parameters.to_json(), indent=1) + "\n")
    print(f"# corner {corner}, {temp:g} C, core {'extracted' if extracted else 'schematic'}")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
