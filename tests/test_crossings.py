import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import crossings  # noqa: E402


def test_figures_named_error_are_not_errors():
    log = "error_pct = 0.0023\nerror30_pct = 0.0017\nNote: Dynamic gmin stepping completed\n"
    assert crossings.error_lines(log) == []


def test_reported_errors_are_found():
    log = "cell_mv = 496.1\nerror: the operating point is not the working state\nError: no such vector cell\n"
    assert crossings.error_lines(log) == ["error: the operating point is not the working state",
                                          "Error: no such vector cell"]


def test_empty_log_has_no_errors():
    assert crossings.error_lines("") == []
