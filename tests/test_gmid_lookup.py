import pytest

import lookup

from conftest import ROOT

TABLE = ROOT / "tests/cases/gmid_peak.csv"


@pytest.fixture
def table():
    return lookup.load(TABLE)


def test_interpolates_on_the_strong_inversion_side(table):
    found = lookup.point(table, 1, 20)
    # 20 lies between 22 at 0.3 V and 15 at 0.4 V; the 20 at 0.1 V is below the peak and must be passed over
    assert found["vgs"] == pytest.approx(0.3 + 0.1 * 2 / 7)
    assert found["id_per_um"] == pytest.approx(1e-7 + (5e-7 - 1e-7) * 2 / 7)


def test_rows_in_any_order(tmp_path, table):
    lines = TABLE.read_text().strip().split("\n")
    reversed_table = tmp_path / "reversed.csv"
    reversed_table.write_text("\n".join([lines[0]] + lines[:0:-1]) + "\n")
    assert lookup.point(lookup.load(reversed_table), 1, 12) == pytest.approx(lookup.point(table, 1, 12))


def test_width_and_gm_from_current(table):
    found = lookup.size(table, 4, 12, 100e-9)
    assert found["w_um"] == pytest.approx(100e-9 / 4.0e-7)
    assert found["gm"] == pytest.approx(1.2e-6)
    assert found["vgs"] == pytest.approx(0.5)


def test_lengths_are_kept_apart(table):
    assert lookup.point(table, 4, 24)["vgs"] == pytest.approx(0.3)
    assert lookup.point(table, 1, 22)["vgs"] == pytest.approx(0.3)
    assert lookup.point(table, 1, 22)["id_per_um"] != lookup.point(table, 4, 24)["id_per_um"]


@pytest.mark.parametrize("length, gm_id", [(2, 15), (1, 30), (1, 5)])
def test_outside_the_table_fails(table, length, gm_id):
    with pytest.raises(ValueError):
        lookup.point(table, length, gm_id)


def test_missing_column_fails(tmp_path):
    broken = tmp_path / "broken.csv"
    broken.write_text("l_um,vgs,id_per_um,gm_id\n1,0.3,1e-7,22\n")
    with pytest.raises(ValueError):
        lookup.load(broken)


def test_empty_or_garbled_table_fails(tmp_path):
    empty = tmp_path / "empty.csv"
    empty.write_text("l_um,vgs,id_per_um,gm_id,gain,ft_hz,vdsat\n")
    with pytest.raises(ValueError):
        lookup.load(empty)
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("l_um,vgs,id_per_um,gm_id,gain,ft_hz,vdsat\n1,0.3,abc,22,60,3e7,0.08\n")
    with pytest.raises(ValueError):
        lookup.load(garbled)
