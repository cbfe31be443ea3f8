import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import logic  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
CLEAN = (CASES / "logic_clean.log").read_text()


# PARSING

def test_clean_run():
    figures = logic.parse(CLEAN)
    assert figures == {"failures": 0, "mismatches": 0, "unknowns": 0, "vectors": 2338, "transitions": 1024}


def test_failures_add_mismatches_and_unknowns():
    figures = logic.parse((CASES / "logic_counts.log").read_text())
    assert (figures["failures"], figures["mismatches"], figures["unknowns"]) == (5, 3, 2)


def test_missing_end_marker_fails():
    with pytest.raises(logic.LogicError, match="end marker"):
        logic.parse(CLEAN.replace(logic.END, ""))


@pytest.mark.parametrize("line", ["mismatches = 0x", "mismatches =", "mismatches = -1", "Segmentation fault"])
def test_garbled_line_fails(line):
    with pytest.raises(logic.LogicError):
        logic.parse(CLEAN.replace("mismatches = 0", line))


def test_line_after_end_marker_fails():
    with pytest.raises(logic.LogicError, match="follows"):
        logic.parse(CLEAN + "unknowns = 0\n")


def test_repeated_count_fails():
    with pytest.raises(logic.LogicError, match="repeats"):
        logic.parse(CLEAN.replace("unknowns = 0", "unknowns = 0\nunknowns = 0"))


def test_failure_lines_without_counts_fail():
    with pytest.raises(logic.LogicError, match="failure lines"):
        logic.parse("FAIL table: pd 0 tsel 1000, rev is 0, expected 1\n" + CLEAN)


def test_no_vectors_fails():
    with pytest.raises(logic.LogicError, match="no vector"):
        logic.parse(CLEAN.replace("reset_vectors = 274", "reset_vectors = 0"))


# RUNNING

def run(tmp_path, capsys, *argv):
    status = logic.main([*argv, "--out", str(tmp_path), "--netlist", str(tmp_path / "unbuilt.v")])
    return status, capsys.readouterr().out


def test_clean_rtl(tmp_path, capsys):
    status, out = run(tmp_path, capsys)
    assert status == 0
    assert "failures = 0\n" in out


def test_missing_tool_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    status, out = run(tmp_path, capsys)
    assert status != 0
    assert "failures" not in out


@pytest.mark.parametrize("case", ["logic_broken.sv", "logic_fatal.sv"])
def test_compile_error_or_crash_fails(tmp_path, capsys, case):
    status, out = run(tmp_path, capsys, "--rtl", str(CASES / case))
    assert status != 0
    assert "failures" not in out
