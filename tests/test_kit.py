import pytest

from fadeage.kit import KitError, kit_names, load_kit


def test_both_kits_load_with_their_facts():
    assert kit_names() == ["ihp-sg13g2", "sky130"]
    sky130 = load_kit("sky130")
    ihp = load_kit("ihp-sg13g2")
    assert sky130.signoff_kit == "sky130hd"
    assert ihp.signoff_kit == "ihp-sg13g2"
    assert (sky130.nominal_section, sky130.mismatch_section) == ("tt", "tt_mm")
    assert (ihp.nominal_section, ihp.mismatch_section) == ("mos_tt", "mos_tt_mismatch")
    assert sky130.power_ports == ("VPWR", "VPB") and sky130.ground_ports == ("VGND", "VNB")
    assert ihp.power_ports == ("VDD",) and ihp.ground_ports == ("VSS",)
    assert sky130.spiceinit is None and ihp.spiceinit.name == ".spiceinit"
    assert ihp.run_env == {"PDK": "ihp-sg13g2"}
    assert sky130.shipped_corner == "tt_025C_1v80" and ihp.shipped_corner == "typ_1p20V_25C"


def test_device_types_come_from_the_kit():
    kit = load_kit("sky130")
    assert kit.device_type(kit.device_n) == "n"
    assert kit.device_type(kit.device_p) == "p"
    with pytest.raises(KitError):
        kit.device_type(load_kit("ihp-sg13g2").device_n)


def test_unknown_kit_is_refused():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        load_kit("nokit")


def test_missing_pdk_root_is_a_clear_error(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        load_kit("sky130")


def test_missing_kit_file_is_named(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="missing files"):
        load_kit("ihp-sg13g2")
