import pytest

from dovik.kit import KIT, KitError, kit_root, magicrc


def test_kit_files_found():
    assert kit_root().name == KIT
    assert magicrc().name == f"{KIT}.magicrc"


def test_unknown_kit_refused():
    with pytest.raises(KitError, match="nokit"):
        magicrc("nokit")


def test_missing_pdk_root_refused(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        kit_root()


def test_kit_without_magic_files_refused(tmp_path, monkeypatch):
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="no Magic startup file"):
        magicrc("nokit")
