import numpy as np
import pytest

import margins
import waves


def test_wrdata_columns_by_name(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text(" time  v(a)  i(b)\n 0 1.0 -2e-9\n 1e-6 1.5 -1e-9\n 2e-6 1.25 3e-9\n")
    table = waves.wrdata(path)
    assert list(table) == ["time", "v(a)", "i(b)"]
    assert table["v(a)"][1] == 1.5 and table["i(b)"][2] == 3e-9


@pytest.mark.parametrize("text", ["time v(a)\n0 1\n1 x\n", "time v(a)\n0 1\n1 2 3\n", "time v(a)\n0 1\n", ""])
def test_wrdata_garbled_fails(tmp_path, text):
    path = tmp_path / "w.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        waves.wrdata(path)


PRINTED = """                  * run at tt
-----------------------------------------------
Index   time            levels          deviations
-----------------------------------------------
0\t0.0e+00\t1.0e-07\t3.0e-03\t
1\t1.0e-08\t2.0e-07\t-1.5e-02\t
2\t2.0e-08\t
3\t4.0e-08\t
"""


def test_printed_table_skips_the_scale_alone(tmp_path):
    path = tmp_path / "p.txt"
    path.write_text(PRINTED)
    table = waves.printed(path)
    assert np.allclose(table["levels"], [1e-7, 2e-7])
    assert np.allclose(table["deviations"], [3e-3, -1.5e-2])


def test_printed_table_with_a_short_row_fails(tmp_path):
    path = tmp_path / "p.txt"
    path.write_text(PRINTED.replace("1\t1.0e-08\t2.0e-07\t-1.5e-02\t", "1\t1.0e-08\t2.0e-07\t"))
    with pytest.raises(ValueError):
        waves.printed(path)


def test_printed_without_a_table_fails(tmp_path):
    path = tmp_path / "p.txt"
    path.write_text("Error: no such vector levels\n")
    with pytest.raises(ValueError):
        waves.printed(path)


def test_values_of_one_row(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "phase_margin_control,tt cdl=100p iwe=1u,56.0,deg,extracted\n"
                    "phase_margin_regulation,tt cdl=100p iwe=1u,57.1,deg,extracted\n")
    assert waves.values(path, "phase_margin_control") == [("tt cdl=100p iwe=1u", 56.0)]
    with pytest.raises(ValueError):
        waves.values(path, "output_noise")


def test_margin_curves_sorted_by_capacitance_in_either_order():
    records = [("tt cdl=10n iwe=1u", 70.0), ("tt cdl=100p iwe=1u", 56.0), ("tt cdl=1n iwe=1u", 60.0)]
    for ordered in (records, records[::-1]):
        curve = margins.curves(ordered)[("tt", "1u")]
        assert [cdl for cdl, _ in curve] == pytest.approx([100e-12, 1e-9, 10e-9])
        assert [margin for _, margin in curve] == [56.0, 60.0, 70.0]


@pytest.mark.parametrize("where", ["tt cdl100p iwe=1u", "tt iwe=1u", "tt cdl=100x iwe=1u", ""])
def test_margin_places_garbled_fail(where):
    with pytest.raises(ValueError):
        margins.curves([(where, 50.0)])
