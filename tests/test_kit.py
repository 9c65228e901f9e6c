# ==============================================================================
# test_kit.py   kit paths from PDK_ROOT
# ==============================================================================
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from squedge import kit  # noqa: E402

KIT_ROOT = CASES / "kit_root"
NETLIST = KIT_ROOT / "ihp-sg13g2" / kit.STDCELL_NETLIST


def test_folder_from_pdk_root(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(KIT_ROOT))
    assert kit.folder() == str(KIT_ROOT / "ihp-sg13g2")


def test_folder_through_link(monkeypatch, tmp_path):
    link = tmp_path / "pdk"
    link.symlink_to(KIT_ROOT)
    monkeypatch.setenv("PDK_ROOT", str(link))
    assert kit.folder() == str(link / "ihp-sg13g2")
    assert Path(kit.STDCELLS).read_text() == NETLIST.read_text()


def test_unset_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.folder()


def test_empty_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "")
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.folder()


def test_missing_kit_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(CASES))
    with pytest.raises(kit.KitError, match="holds no ihp-sg13g2"):
        kit.folder()


def test_paths_follow_pdk_root(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(KIT_ROOT))
    assert f".include {kit.STDCELLS}" == f".include {NETLIST}"
    assert os.path.join(kit.PDK, "libs.tech") == str(KIT_ROOT / "ihp-sg13g2" / "libs.tech")

    link = tmp_path / "other"
    link.symlink_to(KIT_ROOT)
    monkeypatch.setenv("PDK_ROOT", str(link))
    assert str(kit.STDCELLS) == str(link / "ihp-sg13g2" / kit.STDCELL_NETLIST)


def test_paths_fail_without_kit(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError):
        open(kit.STDCELLS)
    with pytest.raises(kit.KitError):
        f"{kit.PDK}"
