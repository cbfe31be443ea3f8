import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import datasheet  # noqa: E402

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gm·R at typical | at least 1.1, at most 1.3 | 1.2304 |  | typ | 1.2304 | 1.2304 | met |
| detailed-route violations of the decoder | at most 0 |  |  |  |  |  | not measured |
"""


def test_printed_figures(tmp_path):
    (tmp_path / "post.log").write_text("gmr = 1.2304\ntester_error_pct = -0.23\nnote: none\n")
    assert datasheet.printed(tmp_path / "post.log") == {"gmr": 1.2304, "tester_error_pct": -0.23}
    (tmp_path / "post.log").write_text("nothing here\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.printed(tmp_path / "post.log")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.printed(tmp_path / "none.log")


def test_rows_table_names_the_source(tmp_path):
    (tmp_path / "table.md").write_text(TABLE)
    text = datasheet.rows_table(tmp_path, datasheet.ROOT / "signoff" / "celgm.toml")
    assert "     - 1.2304\n" in text and "     - not measured\n" in text
    assert datasheet.WHOLE_IP in text and "routed decoder, OpenROAD" in text


def test_garbled_table_fails(tmp_path):
    (tmp_path / "table.md").write_text(TABLE.replace("| met |", "| met | extra |"))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.rows_table(tmp_path, datasheet.ROOT / "signoff" / "celgm.toml")


def test_runs_in_corner_order(tmp_path):
    for run, value in (("fast_temp_125", 1.22), ("typ", 1.23), ("slow_temp_-40", 1.24)):
        (tmp_path / "gmr" / run).mkdir(parents=True)
        (tmp_path / "gmr" / run / "post.log").write_text(f"gmr = {value}\n")
    assert list(datasheet.runs(tmp_path, "gmr", "post.log")) == ["typ", "slow_temp_-40", "fast_temp_125"]
    with pytest.raises(datasheet.DatasheetError):
        datasheet.runs(tmp_path, "model", "command.log")


def test_gmr_limits_known_answer():
    low, high = datasheet.gmr_limits(1.2, (0.99, 1.01), (-0.003, 0.001))
    assert low == pytest.approx(0.94 * 1.2 * 1.001 / 0.99)
    assert high == pytest.approx(1.06 * 1.2 * 0.997 / 1.01)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.gmr_limits(1.2, (0.9, 1.1), (0, 0))


def test_record_reading(tmp_path):
    (tmp_path / "r.csv").write_text("celsius,gmr\n-40,1.22\n27,1.23\n")
    record = datasheet.csv_columns(tmp_path / "r.csv")
    assert datasheet.at(record, "celsius", "gmr", 27.0) == 1.23
    assert datasheet.at(record, "celsius", "gmr", -6.5) == pytest.approx(1.225)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.at(record, "celsius", "gmr", 30.0)
    (tmp_path / "r.csv").write_text("celsius,gmr\n-40,1.22\n27,abc\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.csv_columns(tmp_path / "r.csv")


def test_gmr_budget_known_answer():
    figures = {"spec.gmr_typical": 1.2, "spec.gmr_lowest": 1.188, "spec.gmr_highest": 1.218, "spec.gmr_mismatch": 0.01}
    text = datasheet.gmr_budget(figures)
    # -1% and +1.5% over PVT, 3% of mismatch: 0.99 x 0.97 and 1.015 x 1.03
    assert "-1.00" in text and "+1.50" in text and "-3.00" in text and "+3.00" in text
    assert "-3.97" in text and "+4.55" in text


def test_gmr_budget_without_mismatch_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.gmr_budget({"spec.gmr_typical": 1.2, "spec.gmr_lowest": 1.188, "spec.gmr_highest": 1.218})
    with pytest.raises(datasheet.DatasheetError):
        datasheet.gmr_budget({"spec.gmr_typical": 1.2, "spec.gmr_lowest": 1.188, "spec.gmr_highest": 1.218,
                              "spec.gmr_mismatch": 1.2})
