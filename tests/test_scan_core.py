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
    assert sum(line.startswith("Xm2_") for line in variant.splitlines()) == 12
    resistors = [line for line in variant.splitlines() if line.startswith("Xrs")]
    assert len(resistors) == 9
    assert resistors[0].split()[1] == "s" and resistors[-1].split()[2] == "foot"
