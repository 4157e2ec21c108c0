import os
import stat
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
SCRIPT = ROOT / "flow/run_flow.sh"

# Stand-ins for the flow's Makefile and for openroad, so that only the script's own checks run
FAKE_MAKEFILE = """\
all:
\t@test "$(FAKE_FLOW)" = pass
\t@mkdir -p $(WORK_HOME)/results/sky130hd/furlet_seq/base
\t@for file in $(FAKE_RESULTS); do echo x > $(WORK_HOME)/results/sky130hd/furlet_seq/base/$$file; done
"""
FAKE_OPENROAD = """\
#!/bin/bash
case $FIGURE_CORNER in
  slow) cp "$FAKE_SLOW" "$FIGURE_OUT" ;;
  fast) cp "$FAKE_FAST" "$FIGURE_OUT" ;;
  *) exit 1 ;;
esac
"""


def run(tmp_path, slow="flow_figures_slow.txt", fast="flow_figures_fast.txt", flow="pass",
        results="6_final.odb 6_final.spef 6_final.gds"):
    home = tmp_path / "orfs"
    home.mkdir()
    (home / "Makefile").write_text(FAKE_MAKEFILE)
    tools = tmp_path / "bin"
    tools.mkdir()
    openroad = tools / "openroad"
    openroad.write_text(FAKE_OPENROAD)
    openroad.chmod(openroad.stat().st_mode | stat.S_IXUSR)
    env = dict(os.environ,
               PATH=f"{tools}:{os.environ['PATH']}",
               FLOW_HOME=str(home),
               PDK_ROOT=os.environ.get("PDK_ROOT", "/nonexistent"),
               SIGNOFF_DIR=str(tmp_path / "run"),
               FAKE_FLOW=flow,
               FAKE_RESULTS=results,
               FAKE_SLOW=str(CASES / slow),
               FAKE_FAST=str(CASES / fast))
    return subprocess.run(["bash", str(SCRIPT)], cwd=ROOT, env=env, capture_output=True, text=True)


def test_figures_are_printed_as_read(tmp_path):
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert figures == {
        "setup_slack_slow_ns": "9.4493",
        "hold_slack_slow_ns": "0.9198",
        "route_violations": "0",
        "setup_slack_fast_ns": "9.7957",
        "hold_slack_fast_ns": "-0.2602",
    }


def test_corners_are_not_swapped(tmp_path):
    result = run(tmp_path, slow="flow_figures_fast.txt", fast="flow_figures_slow.txt")
    assert result.returncode != 0


@pytest.mark.parametrize("fast", ["flow_figures_garbled.txt", "flow_figures_short.txt",
                                  "flow_figures_extra.txt", "missing.txt"])
def test_garbled_or_missing_figures_fail(tmp_path, fast):
    result = run(tmp_path, fast=fast)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_failed_flow_fails(tmp_path):
    result = run(tmp_path, flow="fail")
    assert result.returncode != 0
    assert "the flow failed" in result.stderr


def test_missing_routed_database_fails(tmp_path):
    result = run(tmp_path, results="6_final.spef 6_final.gds")
    assert result.returncode != 0
    assert "6_final.odb is missing" in result.stderr


def test_unset_run_folder_fails(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run(["bash", str(SCRIPT)], cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode != 0
