import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import scan_core  # noqa: E402

LOG = """Circuit: * core scan typ
core_ua = 20.07
inject_ua = 0.0001
va = 0.451
vb = 0.4504
vp = 0.709
ota_tail = 0.25
r_ohm = 6810
gm_us = 174.1
gmr = 1.1856
"""


def test_parse_known_log():
    figures = scan_core.parse(LOG)
    assert figures["gmr"] == pytest.approx(1.1856)
    assert figures["va"] - figures["vb"] == pytest.approx(0.6e-3)


def test_parse_missing_or_garbled_fails():
    with pytest.raises(scan_core.ScanError):
        scan_core.parse(LOG.replace("gmr = 1.1856\n", ""))
    with pytest.raises(scan_core.ScanError):
        scan_core.parse(LOG.replace("gmr = 1.1856", "gmr = 1.18x6"))


def test_spread_in_either_order():
    assert scan_core.spread_pct([1.2, 1.176, 1.212], 1.2) == pytest.approx((-2.0, 1.0))
    assert scan_core.spread_pct([1.212, 1.2, 1.176], 1.2) == pytest.approx((-2.0, 1.0))


def test_core_variant_counts_units():
    text = (Path(__file__).resolve().parents[1] / "spice/celgm_core.spice").read_text()
    variant = scan_core.core_variant(text, 6, 9)
    m2 = [line.split() for line in variant.splitlines() if line.startswith("Xm2_")]
    assert len(m2) == 12 * 9
    assert {fields[6] for fields in m2} == {"w=1.5u"}
    assert sum(fields[1] == "b" for fields in m2) == 12 * 3
    assert sum(fields[3] == "s" for fields in m2) == 12 * 3
    resistors = [line for line in variant.splitlines() if line.startswith("Xrs")]
    assert len(resistors) == 9
    assert resistors[0].split()[1] == "s" and resistors[-1].split()[2] == "foot"


def test_unit_is_three_layers_of_three():
    lines = [line.split() for line in scan_core.unit_lines("m2", 4, "b", "a", "s", "w=1.5u l=1u")]
    assert [fields[1] for fields in lines] == ["b"] * 3 + ["m2_4x"] * 3 + ["m2_4y"] * 3
    assert [fields[3] for fields in lines] == ["m2_4x"] * 3 + ["m2_4y"] * 3 + ["s"] * 3
    assert len({fields[0] for fields in lines}) == 9


def test_m1_unit_missing_fails():
    with pytest.raises(scan_core.ScanError):
        scan_core.m1_unit(".subckt celgm_core vdd vss vp a b run run_n\n.ends\n")
