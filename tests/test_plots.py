import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import plots  # noqa: E402


def test_printed_figure(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("gm_us = 164.2\ngmr = 1.2304\n")
    assert plots.printed(log, "gmr") == pytest.approx(1.2304)
    with pytest.raises(plots.datasheet.DatasheetError):
        plots.printed(log, "tester")
    with pytest.raises(plots.datasheet.DatasheetError):
        plots.printed(tmp_path / "none.log", "gmr")


def test_record(tmp_path):
    record = tmp_path / "model.csv"
    record.write_text("celsius,gmr\n-40,1.23\n27,1.24\n")
    assert list(plots.read_csv(record)["gmr"]) == [1.23, 1.24]
    record.write_text("celsius,gmr\n-40,1.23\n27,x\n")
    with pytest.raises(plots.datasheet.DatasheetError):
        plots.read_csv(record)
    record.write_text("celsius,gmr\n-40,1.23\n27\n")
    with pytest.raises(plots.datasheet.DatasheetError):
        plots.read_csv(record)
