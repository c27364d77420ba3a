import os

import pytest

from tetra_sizer import kit


def test_kit_found():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    found = kit.find()
    assert found.name == "sky130A"
    assert found.library.name == "sky130.lib.spice"
    assert found.lib_line("ss") == f".lib {found.library} ss"
    assert found.lib_line("tt", mismatch=True).endswith(" tt_mm")


def test_other_kit_name_fails(tmp_path):
    with pytest.raises(kit.KitError, match="kit nokit: tetra-sizer characterises sky130A only"):
        kit.find(name="nokit", pdk_root=tmp_path)


def test_missing_kit_folder_fails(tmp_path):
    with pytest.raises(kit.KitError, match="sky130A does not exist"):
        kit.find(pdk_root=tmp_path)


def test_missing_library_fails(tmp_path):
    (tmp_path / "sky130A" / "libs.tech" / "combined").mkdir(parents=True)
    with pytest.raises(kit.KitError, match="combined/sky130.lib.spice is missing"):
        kit.find(pdk_root=tmp_path)


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.find()


def test_unknown_process_fails(tmp_path):
    library = tmp_path / "sky130A" / kit.LIBRARY
    library.parent.mkdir(parents=True)
    library.write_text("* empty\n")
    with pytest.raises(kit.KitError, match="no process corner 'xx'"):
        kit.find(pdk_root=tmp_path).lib_line("xx")
