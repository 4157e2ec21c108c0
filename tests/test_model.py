import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402
import furlet_model as model  # noqa: E402
from measure import (MeasureError, copy_ratio, corner_frequency, output_conductance, read_figures,  # noqa: E402
                     read_shown, read_table, rms, sum_of_squares, white_and_flicker, worst)

CASES = ROOT / "tests" / "cases"


def flat_parameters(ratio=1.0, conductance=0.0, we_level=1.0, leak_we=0.0, leak_out=(0.0, 0.0), gm=None,
                    sink=5.1e-6, branch_c=0.0, branch_r=5e3):
    """Parameters that hold the same values at every current and temperature."""
    current = np.logspace(-8, -6, 5)
    frequency = np.logspace(0, 3, 31)
    return model.Parameters(
        corner="tt", temp=27.0, extracted=True,
        current=current, copy_ratio=np.full(5, ratio), conductance=np.full(5, conductance),
        we_level=np.full(5, we_level),
        leak_temp=np.array([0.0, 70.0]), leak_we=np.full(2, leak_we),
        leak_out=np.array([[leak_out[0]] * 2, [leak_out[1]] * 2]),
        recharge=5e-6, sink=sink, branch_c=branch_c, branch_r=branch_r, regulation_hz=50e3,
        settle_cdl=np.array([100e-12, 10e-9]), settle_hz=np.array([10e3, 100.0]),
        noise_frequency=frequency, core_noise=np.full(31, 1e-12), cell_noise=np.full(31, 1e-6),
        gm=gm or {name: 2e-6 for name in model.GM_DEVICES}, offset_systematic=0.2)


# readers

def test_figures_are_read_by_name():
    figures = read_figures((CASES / "model_macro.log").read_text(), ["macro_iwe_low_na", "macro_error_high_ppm"])
    assert figures == {"macro_iwe_low_na": 100.071, "macro_error_high_ppm": -12.5}


def test_error_line_fails():
    with pytest.raises(MeasureError, match="no such device"):
        read_figures((CASES / "model_error.log").read_text(), ["macro_cell_error_mv"])


def test_garbled_figure_fails():
    with pytest.raises(MeasureError, match="not a number"):
        read_figures((CASES / "model_garbled.log").read_text(), ["macro_cell_error_mv"])


def test_empty_figure_fails():
    with pytest.raises(MeasureError, match="not printed: macro_iwe_low_na"):
        read_figures("macro_iwe_low_na =\n", ["macro_iwe_low_na"])


def test_missing_figure_fails():
    with pytest.raises(MeasureError, match="macro_error_low_ppm"):
        read_figures("macro_iwe_low_na = 100\n", ["macro_iwe_low_na", "macro_error_low_ppm"])


def test_shown_gm_is_read_after_its_device_line():
    shown = read_shown((CASES / "model_macro.log").read_text(), ["xmpre", "xmptl1[0]"])
    assert shown == {"xmpre": 2.1793e-06, "xmptl1[0]": 6.73907e-07}


def test_device_not_shown_fails():
    with pytest.raises(MeasureError, match="xmpset"):
        read_shown((CASES / "model_macro.log").read_text(), ["xmpre", "xmpset"])


def test_table_columns_by_name():
    table = read_table(CASES / "model_table.txt", ["i(vwe)", "i(viout)"])
    assert table["i(vwe)"].tolist() == [1e-8, 1e-7, 1e-6]
    assert table["i(viout)"][2] == pytest.approx(1.003e-6)


@pytest.mark.parametrize("name, message", [
    ("model_table_missing.txt", "not written"),
    ("model_table_short.txt", "line 3 has 3 values"),
    ("model_table_garbled.txt", "not finite"),
])
def test_bad_table_fails(name, message):
    with pytest.raises(MeasureError, match=message):
        read_table(CASES / name, ["i(vwe)"])


def test_missing_column_fails():
    with pytest.raises(MeasureError, match="no column onoise_spectrum"):
        read_table(CASES / "model_table.txt", ["onoise_spectrum"])


# fits

def test_output_conductance_keeps_its_sign():
    # IOUT falls by 3 pA as the pin rises by 0.3 V
    assert output_conductance(100e-9, 100e-9 - 3e-12, 0.45, 0.75) == pytest.approx(-1e-11)
    assert output_conductance(100e-9 - 3e-12, 100e-9, 0.45, 0.75) == pytest.approx(1e-11)


def test_output_conductance_needs_two_levels():
    with pytest.raises(MeasureError):
        output_conductance(1.0, 2.0, 0.6, 0.6)


def test_copy_ratio_moves_the_pin_and_takes_out_leakage():
    # at 0.45 V the copy gives 101 nA, g = -10 nS lowers it by 5.5 nA at 1.0 V, leakage 1 nA on each pin
    ratio = copy_ratio(101e-9, 101e-9, -10e-9, 0.45, 1.0, leak_we=1e-9, leak_out=1e-9)
    assert ratio == pytest.approx((101e-9 - 5.5e-9 - 1e-9) / 100e-9)


def test_corner_of_one_pole():
    frequency = np.logspace(1, 7, 121)
    gain = 1 / np.abs(1 + 1j * frequency / 20e3)
    assert corner_frequency(frequency, gain) == pytest.approx(20e3, rel=0.01)


def test_corner_needs_a_fall():
    frequency = np.logspace(1, 3, 11)
    with pytest.raises(MeasureError, match="never falls"):
        corner_frequency(frequency, np.ones(11))


def test_white_and_flicker_fit():
    frequency = np.logspace(0, 3, 31)
    density = 2e-12 * np.sqrt(1 + 40 / frequency)
    white, corner = white_and_flicker(frequency, density)
    assert white == pytest.approx(2e-12, rel=1e-3)
    assert corner == pytest.approx(40, rel=1e-3)


def test_rms_of_white_noise():
    frequency = np.linspace(1, 1001, 101)
    assert rms(frequency, np.full(101, 1e-12)) == pytest.approx(1e-12 * math.sqrt(1000))


@pytest.mark.parametrize("values, expected", [
    ({"a": 0.1, "b": -0.3}, ("b", -0.3)),
    ({"b": -0.3, "a": 0.1}, ("b", -0.3)),
    ({"a": 0.3, "b": -0.1}, ("a", 0.3)),
    ({"b": -0.1, "a": 0.3}, ("a", 0.3)),
])
def test_worst_in_either_order(values, expected):
    assert worst(values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        worst({})


def test_sum_of_squares():
    assert sum_of_squares([3, -4]) == pytest.approx(5)


# model

def test_transfer_error_known_answer():
    # K 1.01, g -1 nS: at 100 nA and 0.3 V, 1% plus 1 nS x 0.7 V / 100 nA = 0.7%
    parameters = flat_parameters(ratio=1.01, conductance=-1e-9)
    assert model.transfer_error(parameters, 100e-9, 0.3) == pytest.approx(0.017)
    assert model.transfer_error(parameters, 100e-9, 0.9) == pytest.approx(0.011)


def test_transfer_error_from_leakage():
    # 1 nA out of WE that the sense array does not source, 2 nA more out of IOUT at 0.3 V
    parameters = flat_parameters(leak_we=1e-9, leak_out=(2e-9, 0.0))
    assert model.transfer_error(parameters, 100e-9, 0.3) == pytest.approx(0.01)
    assert model.transfer_error(parameters, 100e-9, 0.9) == pytest.approx(-0.01)


def test_agreement_takes_the_worse_pin_in_either_order():
    parameters = flat_parameters(ratio=1.01)
    first = {0.3: (100e-9, 0.012), 0.9: (100e-9, 0.007)}
    second = {0.9: (100e-9, 0.007), 0.3: (100e-9, 0.012)}
    for measured in (first, second):
        pin, gap = bench.agreement(parameters, measured)
        assert pin == 0.9
        assert gap == pytest.approx(0.3)


def test_offset_sigma_with_equal_gm():
    # every referral is 1, except the follower sinks (gm_sink / gm_follower = 1 too) and the top pairs (2)
    expected = 0.0
    for name, kind, area in model.OFFSET_DEVICES:
        factor = 2 if name in ("xmptl", "xmptr") else 1
        expected += (model.MATCHING[kind] / math.sqrt(area) * factor) ** 2
    assert model.offset_sigma(flat_parameters()) == pytest.approx(math.sqrt(expected))


def test_offset_sigma_scales_with_the_re_pair():
    gm = {name: 2e-6 for name in model.GM_DEVICES}
    halved = dict(gm, xmpre=4e-6, xmpset=4e-6)
    base = model.offset_sigma(flat_parameters(gm=gm))
    assert model.offset_sigma(flat_parameters(gm=halved)) < base


def test_wakeup_parts():
    parameters = flat_parameters()
    # 100 pF x 0.5 V at 5 uA, less the 100 nA reading
    assert model.recharge_time(parameters, 100e-12) == pytest.approx(50e-12 / 4.9e-6)
    assert model.settle_time(parameters, 100e-12) == pytest.approx(math.log(50) / (2 * math.pi * 10e3))
    assert model.settle_time(parameters, 1e-9) == pytest.approx(math.log(50) / (2 * math.pi * 1e3))
    assert model.wakeup_time(parameters, 100e-12) == pytest.approx(
        25e-6 + 50e-12 / 4.9e-6 + math.log(50) / (2 * math.pi * 10e3))


def test_recharge_takes_the_smaller_limit_in_either_order_and_not_the_held_branch():
    # the CE sink below the sense array's 5 uA, then above it; 1 uA of reading runs alongside
    assert model.recharge_time(flat_parameters(sink=3e-6), 100e-12, 1e-6) == pytest.approx(50e-12 / 2e-6)
    assert model.recharge_time(flat_parameters(sink=7e-6), 100e-12, 1e-6) == pytest.approx(50e-12 / 4e-6)
    # the branch keeps its charge through a short sleep, so 50 pF of it adds nothing to a 100 pF cell
    assert model.recharge_time(flat_parameters(branch_c=50e-12), 100e-12, 0.0) == pytest.approx(50e-12 / 5e-6)


def test_recharge_with_no_current_left_fails():
    with pytest.raises(ValueError):
        model.recharge_time(flat_parameters(sink=1e-6), 100e-12, 1e-6)


def test_branch_admittance_known_answers():
    parameters = flat_parameters(branch_c=50e-12, branch_r=5e3)
    # 50 pF is 3.18 Mohm at 1 kHz, and the branch is flat at 5 kohm far above its zero
    assert abs(model.branch_admittance(parameters, 1e3)) == pytest.approx(2 * math.pi * 1e3 * 50e-12, rel=1e-5)
    assert abs(model.branch_admittance(parameters, 1e10)) == pytest.approx(1 / 5e3, rel=1e-3)


def test_noise_adds_the_branch_beside_the_cell():
    parameters = flat_parameters(branch_c=50e-12)
    frequency = np.array([1000.0])
    admittance = model.cell_admittance(frequency, 100e-12) + model.branch_admittance(parameters, frequency)
    assert model.output_noise(parameters, frequency) == pytest.approx(np.sqrt(1e-24 + (1e-6 * np.abs(admittance)) ** 2))
    assert model.output_noise(parameters, frequency) > model.output_noise(flat_parameters(), frequency)


def test_noise_adds_the_cell_path():
    parameters = flat_parameters()
    frequency = np.array([1.0, 1000.0])
    through_cell = 1e-6 * np.abs(model.cell_admittance(frequency, 100e-12))
    expected = np.sqrt(1e-24 + through_cell ** 2)
    assert model.output_noise(parameters, frequency) == pytest.approx(expected)
    # at 1 Hz the cell is about 1 Mohm, so 1 uV/rtHz gives about 1.2 pA/rtHz
    assert through_cell[0] == pytest.approx(1.19e-12, rel=0.02)


def test_cell_admittance_at_dc_and_high_frequency():
    assert abs(model.cell_admittance(0.0, 100e-12)) == pytest.approx(1 / (1e3 + 1e6))
    assert abs(model.cell_admittance(1e9, 100e-12)) == pytest.approx(1e-3, rel=1e-3)


def test_parameters_survive_json():
    parameters = flat_parameters(ratio=1.002)
    again = model.Parameters.from_json(json.loads(json.dumps(parameters.to_json())))
    assert again.copy_ratio.tolist() == parameters.copy_ratio.tolist()
    assert again.gm == parameters.gm


# bench

def test_extracted_core_is_told_from_its_schematic():
    assert bench.core_is_extracted((CASES / "model_netlist_extracted.spice").read_text())
    assert not bench.core_is_extracted((CASES / "model_netlist_schematic.spice").read_text())


def test_netlist_without_core_fails():
    with pytest.raises(MeasureError, match="no furlet_core"):
        bench.core_is_extracted(".subckt furlet_ctrl A B\n.ends\n")


def test_sink_deck_gets_the_includes_after_its_title():
    lines = bench.deck_text("sink", "/run/header.spice", "/run/cells.spice").splitlines()
    assert lines[0] == bench.SINK_DECK.read_text().splitlines()[0]
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert not any("$SIGNOFF" in line for line in lines)


def test_model_deck_gets_its_includes_in_place():
    text = bench.deck_text("ctrl_limits", "/run/header.spice", "/run/cells.spice")
    assert ".include /run/header.spice\n.include /run/cells.spice" in text
    assert "$SIGNOFF" not in text


def test_bench_without_environment_fails(monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main() == 2


def test_transistor_errors_from_the_log():
    measured = bench.transistors((CASES / "model_macro.log").read_text())
    assert measured[0.3] == pytest.approx((100.071e-9, 27.4e-6))
    assert measured[0.9] == pytest.approx((100.071e-9, -12.5e-6))


def empty_runs(folder, branch_pf):
    """Every deck's folder with nothing written, and one log that prints the figures fit() reads first."""
    log = f"core_iwe_na = 100\ncore_we_v = 1.0\nsink_ua = 3.3\nctrl_branch_pf = {branch_pf}\nctrl_branch_kohm = 5\n"
    for name in bench.RUNS:
        (folder / name).mkdir()
    return {name: (folder / name, log) for name in bench.RUNS}


def test_fit_with_missing_outputs_fails(tmp_path):
    with pytest.raises(MeasureError, match="core_leak.txt: not written"):
        bench.fit("tt", 27.0, True, empty_runs(tmp_path, 51))


def test_fit_without_the_branch_fails(tmp_path):
    with pytest.raises(MeasureError, match="not positive"):
        bench.fit("tt", 27.0, True, empty_runs(tmp_path, 0))


def test_fit_with_a_failed_deck_fails(tmp_path):
    runs = {name: (tmp_path, "Error: no such vector onoise_spectrum\n") for name in bench.RUNS}
    with pytest.raises(MeasureError, match="no such vector"):
        bench.fit("tt", 27.0, True, runs)
