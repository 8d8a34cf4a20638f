import subprocess
import sys
from pathlib import Path

import pytest
from support import figures

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "flow_figures.py"


def write_timing(path, setup, hold, cells=16, area=136.381):
    path.write_text(f"setup_slack_ns = {setup}\nhold_slack_ns = {hold}\n"
                    f"cells = {cells}\ncell_area_um2 = {area}\n")
    return path


def empty_drc(folder):
    path = folder / "5_route_drc.rpt"
    path.write_text("")
    return path


def run_script(slow, fast, drc, metrics):
    arguments = ["--timing", f"slow={slow}", "--timing", f"fast={fast}",
                 "--drc", str(drc), "--route-metrics", str(metrics)]
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True)


# KNOWN ANSWERS

def test_routed_decoder(tmp_path):
    result = run_script(CASES / "flow_timing_slow.log", CASES / "flow_timing_fast.log",
                        empty_drc(tmp_path), CASES / "flow_route_clean.json")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["setup_slack_slow_ns"] == 4.5576
    assert values["hold_slack_fast_ns"] == 4.3537
    assert values["setup_slack_ns"] == 4.5576
    assert values["hold_slack_ns"] == 4.3537
    assert values["violations"] == 0
    assert values["cells"] == 16
    assert values["cell_area_um2"] == pytest.approx(136.381)


def test_violations_add_drc_and_antenna(tmp_path):
    result = run_script(CASES / "flow_timing_slow.log", CASES / "flow_timing_fast.log",
                        CASES / "flow_drc_two.rpt", CASES / "flow_route_two.json")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["drc_violations"] == 2
    assert values["antenna_violations"] == 1
    assert values["violations"] == 3


# WORST CORNER IN BOTH ORDERS

@pytest.mark.parametrize("slow_slack, fast_slack", [(1.25, 2.5), (2.5, 1.25)])
def test_worse_setup_slack_is_taken(tmp_path, slow_slack, fast_slack):
    slow = write_timing(tmp_path / "slow.log", slow_slack, 3.0)
    fast = write_timing(tmp_path / "fast.log", fast_slack, 3.0)
    result = run_script(slow, fast, empty_drc(tmp_path), CASES / "flow_route_clean.json")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["setup_slack_ns"] == 1.25


@pytest.mark.parametrize("slow_slack, fast_slack", [(0.75, 0.3), (0.3, 0.75)])
def test_worse_hold_slack_is_taken(tmp_path, slow_slack, fast_slack):
    slow = write_timing(tmp_path / "slow.log", 5.0, slow_slack)
    fast = write_timing(tmp_path / "fast.log", 5.0, fast_slack)
    result = run_script(slow, fast, empty_drc(tmp_path), CASES / "flow_route_clean.json")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["hold_slack_ns"] == 0.3


def test_negative_slack_keeps_its_sign(tmp_path):
    slow = write_timing(tmp_path / "slow.log", -0.25, 0.4)
    fast = write_timing(tmp_path / "fast.log", 0.4, -0.125)
    result = run_script(slow, fast, empty_drc(tmp_path), CASES / "flow_route_clean.json")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["setup_slack_ns"] == -0.25
    assert values["hold_slack_ns"] == -0.125


# BAD REPORTS

def test_missing_drc_report_fails(tmp_path):
    result = run_script(CASES / "flow_timing_slow.log", CASES / "flow_timing_fast.log",
                        tmp_path / "absent.rpt", CASES / "flow_route_clean.json")
    assert result.returncode != 0
    assert result.stdout == ""


def test_garbled_drc_report_fails():
    result = run_script(CASES / "flow_timing_slow.log", CASES / "flow_timing_fast.log",
                        CASES / "flow_drc_garbled.rpt", CASES / "flow_route_clean.json")
    assert result.returncode != 0
    assert result.stdout == ""


def test_drc_report_against_metrics_fails():
    result = run_script(CASES / "flow_timing_slow.log", CASES / "flow_timing_fast.log",
                        CASES / "flow_drc_two.rpt", CASES / "flow_route_clean.json")
    assert result.returncode != 0
    assert "counts 0" in result.stderr


def test_truncated_metrics_fail(tmp_path):
    result = run_script(CASES / "flow_timing_slow.log", CASES / "flow_timing_fast.log",
                        empty_drc(tmp_path), CASES / "flow_route_truncated.json")
    assert result.returncode != 0
    assert result.stdout == ""


def test_nan_slack_fails(tmp_path):
    result = run_script(CASES / "flow_timing_nan.log", CASES / "flow_timing_fast.log",
                        empty_drc(tmp_path), CASES / "flow_route_clean.json")
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_timing_log_fails(tmp_path):
    result = run_script(tmp_path / "absent.log", CASES / "flow_timing_fast.log",
                        empty_drc(tmp_path), CASES / "flow_route_clean.json")
    assert result.returncode != 0
    assert result.stdout == ""


def test_timing_log_without_hold_fails(tmp_path):
    slow = tmp_path / "slow.log"
    slow.write_text("setup_slack_ns = 4.5\ncells = 16\ncell_area_um2 = 136.381\n")
    result = run_script(slow, CASES / "flow_timing_fast.log", empty_drc(tmp_path),
                        CASES / "flow_route_clean.json")
    assert result.returncode != 0
    assert "hold_slack_ns" in result.stderr


def test_corners_on_different_databases_fail(tmp_path):
    slow = write_timing(tmp_path / "slow.log", 4.0, 4.0, cells=16)
    fast = write_timing(tmp_path / "fast.log", 4.0, 4.0, cells=17)
    result = run_script(slow, fast, empty_drc(tmp_path), CASES / "flow_route_clean.json")
    assert result.returncode != 0
    assert result.stdout == ""
