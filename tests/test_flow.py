import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


flow = load("flow_run", "flow/run.py")
bench = load("decimator_run", "benches/decimator/run.py")

VIOLATION = """  violation type: Short
    srcs: net1 net2
    bbox = ( 10.1, 2.2 ) - ( 10.3, 2.4 ) on Layer met1
"""


# route violations

def write_route(folder, listed, counted):
    (folder / "5_route_drc.rpt").write_text(VIOLATION * listed)
    (folder / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": counted}))


def test_route_violations_are_counted(tmp_path):
    write_route(tmp_path, 0, 0)
    assert flow.route_violations(tmp_path, tmp_path) == 0
    write_route(tmp_path, 2, 2)
    assert flow.route_violations(tmp_path, tmp_path) == 2


def test_route_report_and_metrics_must_agree(tmp_path):
    write_route(tmp_path, 2, 1)
    with pytest.raises(flow.FlowError):
        flow.route_violations(tmp_path, tmp_path)


def test_missing_or_garbled_route_files_fail(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.route_violations(tmp_path, tmp_path)
    write_route(tmp_path, 0, 0)
    (tmp_path / "5_2_route.json").write_text("{\"other\": 0}")
    with pytest.raises(flow.FlowError):
        flow.route_violations(tmp_path, tmp_path)
    (tmp_path / "5_2_route.json").write_text("not json")
    with pytest.raises(flow.FlowError):
        flow.route_violations(tmp_path, tmp_path)


# slacks

def test_slacks_are_read_with_their_sign():
    output = "[INFO ORD-0030] Using 2 thread(s).\nsetup_slack_ns = 327.0405\nhold_slack_ns = -0.2077\n"
    assert flow.read_slacks(output, "log") == {"setup_slack_ns": 327.0405, "hold_slack_ns": -0.2077}


@pytest.mark.parametrize("output", [
    "setup_slack_ns = 1.0\n",
    "setup_slack_ns = 1.0\nhold_slack_ns = 1e+30\n",
    "setup_slack_ns = 1.0\nhold_slack_ns = INF\n",
    "setup_slack_ns = 1.0\nhold_slack_ns = 0.5\nhold_slack_ns = 0.4\n",
])
def test_missing_infinite_or_repeated_slack_fails(output):
    with pytest.raises(flow.FlowError):
        flow.read_slacks(output, "log")


def test_worst_slack_is_taken_in_either_order():
    slow = {"setup_slack_ns": 327.0, "hold_slack_ns": 0.43}
    fast = {"setup_slack_ns": 343.3, "hold_slack_ns": 0.21}
    worst = {"setup_slack_ns": 327.0, "hold_slack_ns": 0.21}
    assert flow.worst_slacks({"slow": slow, "fast": fast}) == worst
    assert flow.worst_slacks({"fast": fast, "slow": slow}) == worst


# reset test log

def test_reset_figures_are_read():
    output = "unknown_bits = 3\nchecked_samples = 1635\ntb_reset.sv:76: $finish called\n"
    assert bench.reset_figures(output) == {"unknown_bits": 3, "checked_samples": 1635}


@pytest.mark.parametrize("output", [
    "checked_samples = 1635\n",
    "unknown_bits = 0\nchecked_samples = 0\n",
    "unknown_bits = 0\nunknown_bits = 0\nchecked_samples = 10\n",
    "unknown_bits = x\nchecked_samples = 10\n",
])
def test_missing_or_garbled_reset_log_fails(output):
    with pytest.raises(bench.BenchError):
        bench.reset_figures(output)
