import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def case_paths():
    paths = {"route": CASES / "flow_route.json", "final": CASES / "flow_final.json"}
    for check in ("setup", "hold"):
        for corner in flow.CORNERS:
            paths[f"{check}_{corner}"] = CASES / f"flow_{check}_{corner}.rpt"
    return paths


# KNOWN ANSWERS

def test_figures_known_answer():
    # Setup is worst at slow and hold at fast, so both orders are taken
    assert flow.figures(case_paths()) == {
        "setup_slack_ns": 1.8342,
        "hold_slack_ns": 5.9550,
        "route_violations": 3,
    }


def test_violated_slack_is_negative():
    assert flow.read_slack(CASES / "flow_violated.rpt", "fast", "max") == -0.4215


@pytest.mark.parametrize("slacks", [{"slow": 0.5, "fast": -0.25}, {"slow": -0.25, "fast": 0.5}])
def test_worst_corner_in_both_orders(slacks):
    assert flow.worst(slacks) == -0.25


def test_swapped_corners_give_the_other_worst(tmp_path):
    paths = case_paths()
    for corner, slack in (("slow", "3.1207"), ("fast", "1.8342")):
        text = (CASES / "flow_setup_slow.rpt").read_text()
        text = text.replace("Corner: slow", f"Corner: {corner}").replace("1.8342   slack", f"{slack}   slack")
        paths[f"setup_{corner}"] = tmp_path / f"setup_{corner}.rpt"
        paths[f"setup_{corner}"].write_text(text)
    assert flow.figures(paths)["setup_slack_ns"] == 1.8342


# MISSING AND GARBLED INPUT

def test_missing_report_fails(tmp_path):
    paths = case_paths()
    paths["hold_fast"] = tmp_path / "absent.rpt"
    with pytest.raises(flow.FlowError):
        flow.figures(paths)


def test_empty_report_fails(tmp_path):
    empty = tmp_path / "empty.rpt"
    empty.write_text("\n")
    with pytest.raises(flow.FlowError):
        flow.read_slack(empty, "slow", "max")


def test_garbled_slack_fails():
    with pytest.raises(flow.FlowError):
        flow.read_slack(CASES / "flow_garbled.rpt", "slow", "max")


def test_report_of_another_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.read_slack(CASES / "flow_setup_fast.rpt", "slow", "max")


def test_hold_report_read_as_setup_fails():
    with pytest.raises(flow.FlowError):
        flow.read_slack(CASES / "flow_hold_slow.rpt", "slow", "max")


def test_slack_against_its_state_fails(tmp_path):
    report = tmp_path / "state.rpt"
    report.write_text((CASES / "flow_setup_slow.rpt").read_text().replace("(MET)", "(VIOLATED)"))
    with pytest.raises(flow.FlowError):
        flow.read_slack(report, "slow", "max")


def test_missing_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst({"slow": 1.0})


def test_metric_at_twice_the_slack_fails(tmp_path):
    paths = case_paths()
    paths["final"] = tmp_path / "final.json"
    paths["final"].write_text((CASES / "flow_final.json").read_text().replace("1.83417", "3.66834"))
    with pytest.raises(flow.FlowError):
        flow.figures(paths)


def test_garbled_route_metrics_fail():
    with pytest.raises(flow.FlowError):
        flow.read_metric(CASES / "flow_route_garbled.json", "detailedroute__route__drc_errors")


@pytest.mark.parametrize("value", ["null", "\"0\"", "1.5", "-2", "true"])
def test_route_count_that_is_no_count_fails(tmp_path, value):
    paths = case_paths()
    paths["route"] = tmp_path / "route.json"
    paths["route"].write_text(f'{{"detailedroute__route__drc_errors": {value}}}\n')
    with pytest.raises(flow.FlowError):
        flow.figures(paths)


# RUNNER

@pytest.mark.parametrize("recipe", ["@exit 2", "@true"])
def test_flow_that_fails_or_writes_nothing_prints_no_figure(tmp_path, monkeypatch, capsys, recipe):
    flow_home = tmp_path / "orfs"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text(f"finish:\n\t{recipe}\n")
    stubs = tmp_path / "bin"
    stubs.mkdir()
    for tool in ("yosys", "openroad", "klayout"):
        (stubs / tool).write_text("#!/bin/sh\nexit 1\n")
        (stubs / tool).chmod(0o755)
    monkeypatch.setenv("PATH", f"{stubs}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("FLOW_HOME", str(flow_home))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "work"))
    assert flow.main() != 0
    assert "=" not in capsys.readouterr().out


def test_missing_flow_home_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nothing"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "work"))
    assert flow.main() != 0
    assert capsys.readouterr().out == ""
