import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import spiceinit  # noqa: E402


def kit(tmp_path, names=spiceinit.OSDI_MODELS):
    folder = tmp_path / "kit" / "ihp-sg13g2/libs.tech/ngspice/osdi"
    folder.mkdir(parents=True)
    for name in names:
        (folder / name).write_text("")
    return tmp_path / "kit"


def test_one_thread_and_every_model(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(kit(tmp_path)))
    lines = spiceinit.write(tmp_path).read_text().splitlines()
    assert lines[0] == "set num_threads=1"
    osdi = [line for line in lines if line.startswith("osdi ")]
    assert [Path(line.split()[1]).name for line in osdi] == list(spiceinit.OSDI_MODELS)


def test_missing_model_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(kit(tmp_path, spiceinit.OSDI_MODELS[1:])))
    with pytest.raises(spiceinit.SpiceinitError, match="psp103.osdi"):
        spiceinit.write(tmp_path)


def test_unset_kit_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spiceinit.SpiceinitError, match="PDK_ROOT"):
        spiceinit.write(tmp_path)
