# ------------------------------------------------------------------
# test_flowreport.py   figures from the logic flow's reports
# ------------------------------------------------------------------

import shutil
import subprocess
import sys

import pytest

from conftest import CASES, ROOT
from petalyn.data import DataError
from petalyn.flowreport import flow_figures, read_overflow, read_slacks

FLOW_CASE = CASES / "flow"


@pytest.fixture
def flow_folder(tmp_path):
    shutil.copytree(FLOW_CASE, tmp_path / "flow")
    return tmp_path / "flow"


def run_report(folder):
    return subprocess.run([sys.executable, "-m", "petalyn.flowreport", str(folder), str(folder)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


# ------------------------------------------------------------------ known answers

def test_figures_of_the_case():
    figures = flow_figures(FLOW_CASE, FLOW_CASE)
    assert figures["setup_slack_slow_ns"] == pytest.approx(9.4035)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.7857)
    assert figures["setup_slack_fast_ns"] == pytest.approx(9.8183)
    assert figures["hold_slack_fast_ns"] == pytest.approx(0.0944)
    assert figures["drc_count"] == 3
    assert figures["antenna_violations"] == 2
    assert figures["route_violations"] == 7
    assert figures["cell_area_um2"] == pytest.approx(7706.14)
    assert figures["cell_count"] == 965


def test_slack_lines_in_any_order(tmp_path):
    path = tmp_path / "slacks.rpt"
    path.write_text("hold fast -0.2000\nsetup fast 3.0000\nhold slow 0.5000\nsetup slow 1.0000\n")
    slacks = read_slacks(path)
    assert slacks["hold", "fast"] == -0.2
    assert slacks["setup", "slow"] == 1.0
    assert slacks["setup", "fast"] == 3.0


def test_overflow_takes_the_final_report(tmp_path):
    text = (FLOW_CASE / "5_1_grt.log").read_text()
    earlier = text.replace("Final congestion", "Congestion").replace("4 /  3 /  7", "9 /  9 / 18")
    path = tmp_path / "5_1_grt.log"
    path.write_text(earlier + text)
    assert read_overflow(path) == 7


def test_command_prints_every_figure(flow_folder):
    result = run_report(flow_folder)
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["setup_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_slow_ns",
                     "hold_slack_fast_ns", "drc_count", "antenna_violations",
                     "route_violations", "cell_area_um2", "cell_count"]


# ------------------------------------------------------------------ damaged inputs

@pytest.mark.parametrize("name", ["slacks.rpt", "5_2_route.json", "5_1_grt.log", "6_report.json"])
def test_missing_file_stops(flow_folder, name):
    (flow_folder / name).unlink()
    result = run_report(flow_folder)
    assert result.returncode == 2
    assert result.stdout == ""
    assert name in result.stderr


@pytest.mark.parametrize("name, text", [
    ("slacks.rpt", "setup slow 9.4\nhold slow 0.7\nsetup fast 9.8\n"),
    ("slacks.rpt", "setup slow 9.4\nhold slow n/a\nsetup fast 9.8\nhold fast 0.1\n"),
    ("slacks.rpt", "setup slow 9.4\nsetup slow 9.4\nhold slow 0.7\nsetup fast 9.8\nhold fast 0.1\n"),
    ("5_2_route.json", '{"detailedroute__route__drc_errors": 0}'),
    ("5_2_route.json", '{"detailedroute__route__drc_errors": 0, '),
    ("6_report.json", '{"finish__design__instance__area": "N/A", "finish__design__instance__count": 9}'),
    ("5_1_grt.log", "[INFO GRT-0018] Total wirelength: 22335 um\n"),
    ("5_1_grt.log", "Final congestion report:\nTotal 9523 1811 19.02% 0 / 0\n"),
])
def test_garbled_file_stops(flow_folder, name, text):
    (flow_folder / name).write_text(text)
    result = run_report(flow_folder)
    assert result.returncode == 2
    assert result.stdout == ""
    assert name in result.stderr


def test_reader_error_names_the_file(tmp_path):
    with pytest.raises(DataError, match="slacks.rpt"):
        read_slacks(tmp_path / "slacks.rpt")
