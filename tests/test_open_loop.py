import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import open_loop  # noqa: E402

CELL = ".subckt amp vdd vss inp out\nM1 out inp vss vss nmos\n.ends\n"
TOP = """.subckt top vdd vss in
+ result
Xfirst vdd vss in mid amp
Xsecond vdd vss mid
+ result amp
.ends
"""


def test_pin_moves_to_its_own_net():
    text = open_loop.open_loop(TOP, CELL, "Xsecond", "out", "top_open")
    lines = text.splitlines()
    assert lines[0] == ".subckt top_open vdd vss in result xsecond_out result"
    assert "Xsecond vdd vss mid xsecond_out amp" in lines
    assert "Xfirst vdd vss in mid amp" in lines


def test_other_port_and_instance():
    text = open_loop.open_loop(TOP, CELL, "Xfirst", "inp", "top_open")
    assert text.splitlines()[0].endswith("xfirst_inp in")
    assert "Xfirst vdd vss xfirst_inp mid amp" in text.splitlines()


def test_missing_instance_fails():
    with pytest.raises(open_loop.OpenLoopError, match="Xthird"):
        open_loop.open_loop(TOP, CELL, "Xthird", "out", "top_open")


def test_missing_port_fails():
    with pytest.raises(open_loop.OpenLoopError, match="no port"):
        open_loop.open_loop(TOP, CELL, "Xsecond", "drain", "top_open")


def test_instance_of_another_cell_fails():
    other = TOP.replace("+ result amp", "+ result buffer")
    with pytest.raises(open_loop.OpenLoopError, match="not an instance"):
        open_loop.open_loop(other, CELL, "Xsecond", "out", "top_open")


def test_garbled_cell_fails():
    with pytest.raises(open_loop.OpenLoopError, match="no subcircuit"):
        open_loop.open_loop(TOP, "M1 out inp vss vss nmos\n", "Xsecond", "out", "top_open")
