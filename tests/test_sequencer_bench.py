from pathlib import Path

import pytest

import sequencer_bench

CASES = Path(__file__).resolve().parent / "cases"


def log(name):
    return (CASES / name).read_text()


def test_counts_are_read_from_the_testbench_log():
    text = log("sequencer_check.log")
    assert sequencer_bench.figure(text, "failures") == 3
    assert sequencer_bench.figure(text, "checks") == 21761


def test_reset_count_is_not_taken_from_a_neighbouring_line():
    text = log("sequencer_reset.log")
    assert sequencer_bench.figure(text, "reset_unknowns") == 1254
    assert sequencer_bench.figure(text, "reset_samples") == 990


def test_run_cut_short_fails():
    with pytest.raises(sequencer_bench.BenchError, match=r"\$finish"):
        sequencer_bench.figure(log("sequencer_truncated.log"), "failures")


def test_unreadable_count_fails():
    with pytest.raises(sequencer_bench.BenchError, match="not a count"):
        sequencer_bench.figure(log("sequencer_garbled.log"), "failures")


def test_count_printed_twice_fails():
    with pytest.raises(sequencer_bench.BenchError, match="2 times"):
        sequencer_bench.figure(log("sequencer_twice.log"), "failures")


def test_missing_count_fails():
    with pytest.raises(sequencer_bench.BenchError, match="0 times"):
        sequencer_bench.figure(log("sequencer_reset.log"), "failures")


def test_empty_log_fails():
    with pytest.raises(sequencer_bench.BenchError):
        sequencer_bench.figure("", "failures")


@pytest.mark.parametrize("rtl, gates", [(0, 5), (5, 0), (2, 3)])
def test_reset_unknowns_count_both_netlists(rtl, gates):
    assert sequencer_bench.reset_unknowns(rtl, gates) == 5


def test_missing_kit_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(sequencer_bench.BenchError, match="PDK_ROOT"):
        sequencer_bench.main(["--out", "unused"])


def test_missing_source_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.chdir(tmp_path)
    with pytest.raises(sequencer_bench.BenchError, match="missing"):
        sequencer_bench.main(["--out", str(tmp_path / "out")])
