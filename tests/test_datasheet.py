import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import datasheet  # noqa: E402

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gm·R at typical | at least 1.1, at most 1.3 | 1.2304 |  | typ | 1.2304 | 1.2304 | met |
| detailed-route violations of the decoder | at most 0 |  |  |  |  |  | not measured |
| phase margin of the OTA loop around the core, every one of 30 mismatch samples at fast, -40 C | at least 45 | 48.609 | deg | fast temp=-40 sample 8 | 48.609 | 53.118 | met |
"""
LOOP_ROW = "| phase margin of the OTA loop around the core, every one of 30 mismatch samples"
LOOP_CONFIG = """[[spec]]
name = "loop_mismatch"
figure = "loop_mismatch.pm_deg"
samples = 3
min = 45
about = "phase margin over mismatch"
"""


def test_printed_figures(tmp_path):
    (tmp_path / "post.log").write_text("gmr = 1.2304\ntester_error_pct = -0.23\nnote: none\n")
    assert datasheet.printed(tmp_path / "post.log") == {"gmr": 1.2304, "tester_error_pct": -0.23}
    (tmp_path / "post.log").write_text("nothing here\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.printed(tmp_path / "post.log")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.printed(tmp_path / "none.log")


CELLS = """* The cells of bench gmr
* celgm_core, extracted by Magic
.subckt celgm_core vdd vss vp a b run run_n
.ends
* celgm_test
.subckt celgm_test vdd vss
.ends
* celgm_servo, extracted by Magic
.subckt celgm_servo vdd vss
.ends
* sg13g2_inv_1
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
"""


def cell_runs(folder):
    for bench, text in (("gmr", CELLS), ("loop_mismatch", CELLS.split("* celgm_test")[0])):
        (folder / bench / "typ").mkdir(parents=True)
        (folder / bench / "typ" / "cells.spice").write_text(text)


def test_rows_table_names_the_source(tmp_path):
    (tmp_path / "table.md").write_text(TABLE)
    cell_runs(tmp_path)
    text = datasheet.rows_table(tmp_path, datasheet.ROOT / "signoff" / "celgm.toml")
    assert "     - 1.2304\n" in text and "     - not measured\n" in text and "     - 48.609 deg\n" in text
    assert ("     - transistors: extracted core and servo; schematic test block; the kit's SPICE netlists of 1 standard"
            " cell\n" in text)
    assert "     - transistors: extracted core, without the rest of the IP\n" in text
    assert "routed decoder, OpenROAD" in text


def test_cells_used_reads_each_kind(tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS)
    kinds, kit = datasheet.cells_used(tmp_path / "cells.spice")
    assert kinds == {"extracted": ["core", "servo"], "schematic": ["test block"]} and kit == 1


def test_garbled_or_missing_cells_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no such netlist"):
        datasheet.cells_used(tmp_path / "cells.spice")
    (tmp_path / "cells.spice").write_text(CELLS.replace("* celgm_test\n", ""))
    with pytest.raises(datasheet.DatasheetError, match="celgm_test is not under its name line"):
        datasheet.cells_used(tmp_path / "cells.spice")
    (tmp_path / "cells.spice").write_text(CELLS.replace("* sg13g2_inv_1", "* sg13g2_inv_1, extracted by Magic"))
    with pytest.raises(datasheet.DatasheetError, match="none of the project's cells"):
        datasheet.cells_used(tmp_path / "cells.spice")
    (tmp_path / "cells.spice").write_text("* The cells of bench gmr\n")
    with pytest.raises(datasheet.DatasheetError, match="no subcircuit"):
        datasheet.cells_used(tmp_path / "cells.spice")


def test_bench_without_a_run_fails(tmp_path):
    (tmp_path / "table.md").write_text(TABLE)
    with pytest.raises(datasheet.DatasheetError, match="no run with a cells.spice"):
        datasheet.rows_table(tmp_path, datasheet.ROOT / "signoff" / "celgm.toml")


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


def test_rows_table_without_the_loop_figure_fails(tmp_path):
    config = datasheet.ROOT / "signoff" / "celgm.toml"
    lines = TABLE.splitlines(keepends=True)
    (tmp_path / "table.md").write_text("".join(line for line in lines if not line.startswith(LOOP_ROW)))
    with pytest.raises(datasheet.DatasheetError, match="loop_mismatch"):
        datasheet.rows_table(tmp_path, config)
    (tmp_path / "table.md").write_text(TABLE.replace("| 48.609 | deg | fast temp=-40 sample 8 | 48.609 | 53.118 | met |",
                                                     "|  |  |  |  |  | not measured |"))
    with pytest.raises(datasheet.DatasheetError, match="loop_mismatch"):
        datasheet.rows_table(tmp_path, config)


def loop_run(folder, margins, corner="fast_temp_-40.0"):
    for sample, margin in enumerate(margins, start=1):
        run = folder / "loop_mismatch" / f"{corner}_sample_{sample}"
        run.mkdir(parents=True)
        (run / "post.log").write_text(f"dc_gain_db = 69.04\ncrossover_mhz = 2.61\npm_deg = {margin}\n")


def loop_config(folder):
    (folder / "loop.toml").write_text(LOOP_CONFIG)
    return folder / "loop.toml"


def cells(text):
    return [line.removeprefix("     - ").removeprefix("   * - ") for line in text.splitlines()[-7:]]


def test_loop_table_known_answer(tmp_path):
    loop_run(tmp_path, [50.0, 47.0, 53.0])
    text = datasheet.loop_table(tmp_path, loop_config(tmp_path))
    # mean 50, sample standard deviation sqrt((9 + 9) / 2) = 3
    assert cells(text) == ["fast, -40 °C", "3", "47.00", "2", "50.00", "53.00", "3.00"]


def test_loop_table_lowest_in_either_order(tmp_path):
    loop_run(tmp_path / "first", [47.0, 50.0, 53.0])
    loop_run(tmp_path / "last", [53.0, 50.0, 47.0])
    config = loop_config(tmp_path)
    assert cells(datasheet.loop_table(tmp_path / "first", config))[2:4] == ["47.00", "1"]
    assert cells(datasheet.loop_table(tmp_path / "last", config))[2:4] == ["47.00", "3"]


def test_loop_table_orders_samples_by_number(tmp_path):
    (tmp_path / "loop.toml").write_text(LOOP_CONFIG.replace("samples = 3", "samples = 11"))
    loop_run(tmp_path, [50.0] * 9 + [46.0, 52.0])
    assert cells(datasheet.loop_table(tmp_path, tmp_path / "loop.toml"))[2:4] == ["46.00", "10"]


def test_loop_table_with_a_sample_missing_fails(tmp_path):
    loop_run(tmp_path, [50.0, 47.0])
    with pytest.raises(datasheet.DatasheetError, match="2 samples"):
        datasheet.loop_table(tmp_path, loop_config(tmp_path))


def test_loop_table_without_samples_fails(tmp_path):
    (tmp_path / "loop_mismatch" / "fast_temp_-40").mkdir(parents=True)
    with pytest.raises(datasheet.DatasheetError, match="no mismatch sample"):
        datasheet.loop_table(tmp_path, loop_config(tmp_path))


def test_loop_table_with_a_garbled_log_fails(tmp_path):
    loop_run(tmp_path, [50.0, 47.0, 53.0])
    (tmp_path / "loop_mismatch" / "fast_temp_-40.0_sample_2" / "post.log").write_text("pm_deg = nan\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.loop_table(tmp_path, loop_config(tmp_path))
    (tmp_path / "loop_mismatch" / "fast_temp_-40.0_sample_2" / "post.log").write_text("crossover_mhz = 2.61\n")
    with pytest.raises(datasheet.DatasheetError, match="no pm_deg"):
        datasheet.loop_table(tmp_path, loop_config(tmp_path))
    (tmp_path / "loop_mismatch" / "fast_temp_-40.0_sample_2" / "post.log").unlink()
    with pytest.raises(datasheet.DatasheetError, match="no such log"):
        datasheet.loop_table(tmp_path, loop_config(tmp_path))


def test_loop_table_without_its_row_fails(tmp_path):
    loop_run(tmp_path, [50.0, 47.0, 53.0])
    (tmp_path / "loop.toml").write_text(LOOP_CONFIG.replace('"loop_mismatch"', '"loop_other"', 1))
    with pytest.raises(datasheet.DatasheetError, match="no row loop_mismatch"):
        datasheet.loop_table(tmp_path, tmp_path / "loop.toml")


def test_write_one_table(tmp_path):
    loop_run(tmp_path / "spec", [50.0, 47.0, 53.0])
    tables = datasheet.write(tmp_path, loop_config(tmp_path), "a test run", only="datasheet_loop.rst")
    assert list(tables) == ["datasheet_loop.rst"]
    assert tables["datasheet_loop.rst"].startswith(".. Generated by scripts/datasheet.py from a test run;")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.write(tmp_path, loop_config(tmp_path), "a test run", only="datasheet_none.rst")
