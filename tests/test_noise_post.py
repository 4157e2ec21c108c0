import math

import pytest

import noise


def totals(path, total, devices, extra=""):
    lines = [f"onoise_total = {total:.10e}", "inoise_total = 1.0e-05"]
    for name, value in devices.items():
        lines.append(f"onoise_total.{name} = {value:.10e}")
        lines.append(f"onoise_total.{name}.1overf = {0.9 * value:.10e}")
        lines.append(f"onoise_total.{name}.id = {0.3 * value:.10e}")
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


DEVICES = {"m.xdut.xctrl.xmnbl1.msky130_fd_pr__nfet_01v8": 6e-3,
           "m.xdut.xctrl.xmpre.msky130_fd_pr__pfet_01v8": 8e-3,
           "m.xdut.xcore.xreg.xmm1.msky130_fd_pr__nfet_01v8": 3e-3}


def test_blocks_add_in_power(tmp_path):
    total = math.sqrt(6e-3 ** 2 + 8e-3 ** 2 + 3e-3 ** 2)
    blocks, ranked = noise.breakdown(*noise.read(totals(tmp_path / "n.txt", total, DEVICES)))
    assert blocks["ctrl"] == pytest.approx(10e-3)
    assert blocks["core"] == pytest.approx(3e-3)
    assert ranked[0][0] == "m.xdut.xctrl.xmpre.msky130_fd_pr__pfet_01v8"


def test_largest_first_in_either_order(tmp_path):
    for values in ((1e-3, 5e-3), (5e-3, 1e-3)):
        devices = {"m.xdut.xctrl.xa.m": values[0], "m.xdut.xctrl.xb.m": values[1]}
        total = math.hypot(*values)
        _, ranked = noise.breakdown(*noise.read(totals(tmp_path / "n.txt", total, devices)))
        assert ranked[0][1] == 5e-3 and ranked[1][1] == 1e-3


def test_resistor_thermal_part_is_not_a_device():
    parts = {"r.xcell.rct": 4e-3, "r.xcell.rct_thermal": 4e-3, "rref": 1e-3}
    assert set(noise.devices(parts)) == {"r.xcell.rct", "rref"}
    assert noise.block("r.xcell.rct") == "cell"
    assert noise.block("rref") == "bench"


def test_similar_names_stay_separate_devices():
    parts = {"m.xdut.xctrl.xmnbl1.m": 1e-3, "m.xdut.xctrl.xmnbl10.m": 2e-3}
    assert len(noise.devices(parts)) == 2


def test_devices_that_miss_the_total_fail(tmp_path):
    with pytest.raises(ValueError):
        noise.breakdown(*noise.read(totals(tmp_path / "n.txt", 2 * 10.4e-3, DEVICES)))


def test_garbled_value_fails(tmp_path):
    path = totals(tmp_path / "n.txt", 1e-2, DEVICES, extra="onoise_total.m.xdut.xctrl.xq.m = nan\n")
    with pytest.raises(ValueError):
        noise.read(path)


def test_no_device_totals_fail(tmp_path):
    path = tmp_path / "n.txt"
    path.write_text("onoise_total = 2.4e-02\n")
    with pytest.raises(ValueError):
        noise.read(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        noise.read(tmp_path / "absent.txt")


def test_figures_are_in_picoamperes(tmp_path, capsys):
    total = math.sqrt(6e-3 ** 2 + 8e-3 ** 2 + 3e-3 ** 2)
    noise.main([str(totals(tmp_path / "n.txt", total, DEVICES))])
    out = capsys.readouterr().out
    assert "ctrl_pa = 10\n" in out
    assert "core_pa = 3\n" in out
