import json
import math
import os
import re
import shutil
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
PLATFORM = "ihp-sg13g2"
DESIGN = "celgm_decode"
CORNERS = ("slow", "fast")
TOOLS = ("make", "bash", "time", "python3", "yosys", "openroad", "klayout")
TIME_LIMIT_S = 900
CORES = 2
AGREEMENT_NS = 0.001  # report_checks prints 4 digits, the metrics 5

SLACK_LINE = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$", re.MULTILINE)


class FlowError(Exception):
    """A flow step that failed, or a report that is missing or unreadable."""


# READING

def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no such report")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise FlowError(f"{path}: empty report")
    return text


def read_slack(path, corner, delay):
    """Slack in ns of the one path that report_checks wrote for a corner and a delay (max or min)."""
    text = read_text(path)
    if not re.search(rf"^Path Type: {delay}\s*$", text, re.MULTILINE):
        raise FlowError(f"{path}: no path of type {delay}")
    if not re.search(rf"^Corner: {corner}\s*$", text, re.MULTILINE):
        raise FlowError(f"{path}: no path at corner {corner}")
    found = SLACK_LINE.findall(text)
    if len(found) != 1:
        raise FlowError(f"{path}: {len(found)} slack lines where one was expected")
    word, state = found[0]
    try:
        slack = float(word)
    except ValueError:
        raise FlowError(f"{path}: unparsed slack '{word}'") from None
    if not math.isfinite(slack):
        raise FlowError(f"{path}: slack '{word}' is not finite")
    if (slack < 0) != (state == "VIOLATED"):
        raise FlowError(f"{path}: slack {word} marked {state}")
    return slack


def read_metric(path, key):
    text = read_text(path)
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: not JSON ({error})") from None
    value = metrics.get(key) if isinstance(metrics, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{path}: no number under {key}")
    return value


def worst(slacks):
    """Least slack over the corners, from a dict of corner to slack."""
    missing = [corner for corner in CORNERS if corner not in slacks]
    if missing:
        raise FlowError(f"no slack at corner {', '.join(missing)}")
    return min(slacks[corner] for corner in CORNERS)


# FIGURES

def report_paths(work):
    reports = Path(work) / "reports" / PLATFORM / DESIGN / "base"
    logs = Path(work) / "logs" / PLATFORM / DESIGN / "base"
    paths = {"route": logs / "5_2_route.json", "final": logs / "6_report.json"}
    for corner in CORNERS:
        paths[f"setup_{corner}"] = reports / f"6_setup_{corner}.rpt"
        paths[f"hold_{corner}"] = reports / f"6_hold_{corner}.rpt"
    return paths


def figures(paths):
    """setup_slack_ns, hold_slack_ns and route_violations from the flow's reports."""
    values = {}
    for check, delay in (("setup", "max"), ("hold", "min")):
        slacks = {corner: read_slack(paths[f"{check}_{corner}"], corner, delay) for corner in CORNERS}
        least = worst(slacks)
        # The flow's own metric is the worst over all corners in one run, so
        # a report of the wrong corner or check shows as a disagreement.
        metric = read_metric(paths["final"], f"finish__timing__{check}__ws")
        if abs(metric - least) > AGREEMENT_NS:
            raise FlowError(f"{check} slack {least} ns from the corner reports, {metric} ns in {paths['final']}")
        values[f"{check}_slack_ns"] = least

    violations = read_metric(paths["route"], "detailedroute__route__drc_errors")
    if violations != int(violations) or violations < 0:
        raise FlowError(f"{paths['route']}: route violations {violations} is not a count")
    values["route_violations"] = int(violations)
    return values


# FLOW

def tool_paths():
    found = {tool: shutil.which(tool) for tool in TOOLS}
    missing = [tool for tool, path in found.items() if path is None]
    if missing:
        raise FlowError(f"not on PATH: {' '.join(missing)}")
    return found


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME", "")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError(f"FLOW_HOME ('{flow_home}') holds no ORFS Makefile")
    tools = tool_paths()

    # Every run starts from nothing, because ORFS's make does not see a
    # changed configuration.
    work.mkdir(parents=True, exist_ok=True)
    for folder in ("logs", "objects", "reports", "results", "home"):
        shutil.rmtree(work / folder, ignore_errors=True)

    # KLayout writes its settings under HOME, which is empty in CI. A parent make's job
    # server (make -j results) would run ORFS's steps out of order, so its flags are dropped.
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEFILES")}
    home = environment.get("HOME", "")
    if not home or not os.access(home, os.W_OK):
        environment["HOME"] = str(work / "home")
        (work / "home").mkdir()

    command = [
        tools["make"], "-f", str(Path(flow_home) / "Makefile"),
        f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={CORES}",
        f"PYTHON_EXE={tools['python3']}", f"YOSYS_EXE={tools['yosys']}",
        f"OPENROAD_EXE={tools['openroad']}", f"KLAYOUT_CMD={tools['klayout']}",
        "finish",
    ]
    log = work / "flow.log"
    with open(log, "w") as stream:
        process = subprocess.Popen(command, cwd=work, env=environment, stdout=stream,
                                   stderr=subprocess.STDOUT, start_new_session=True)
        try:
            status = process.wait(timeout=TIME_LIMIT_S)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"flow ran past {TIME_LIMIT_S} s, see {log}") from None
    if status != 0:
        tail = log.read_text(errors="replace").splitlines()[-15:]
        raise FlowError(f"flow stopped with status {status}, see {log}:\n" + "\n".join(tail))


def main():
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    work = Path(signoff_dir).resolve() if signoff_dir else ROOT / "build" / "flow"
    try:
        run_flow(work)
        values = figures(report_paths(work))
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")
    print(f"route_violations = {values['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
