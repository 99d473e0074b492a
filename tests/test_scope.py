import pytest

from fadeage import cli
from fadeage.kit import KitError, load_kit, near_threshold, supply_points
from fadeage.kit.corner import SCOPE_ROOTS, CharacterisationError, Corner
from fadeage.kit.scope import CI_SAMPLE, configuration_name, corners_of, default_corners, library_name, scope_cells
from fadeage.liberty.library import liberty_path


def test_the_ci_sample_is_the_four_cells_that_abc_maps():
    kit = load_kit("sky130")
    assert scope_cells("ci", kit) == ("inv_4", "buf_8", "nor2_2", "nand3_1")
    assert scope_cells("full", kit) == kit.cells
    assert len(scope_cells("full", load_kit("ihp-sg13g2"))) == 6
    assert set(CI_SAMPLE) < set(kit.cells)


def test_chosen_cells_must_exist_once():
    kit = load_kit("ihp-sg13g2")
    assert scope_cells("cells", kit, ["inv_4"]) == ("inv_4",)
    with pytest.raises(KitError, match="no cell inv_3"):
        scope_cells("cells", kit, ["inv_3"])
    with pytest.raises(KitError, match="inv_4 is named twice"):
        scope_cells("cells", kit, ["inv_4", "inv_4"])
    with pytest.raises(KitError, match="at least one cell"):
        scope_cells("cells", kit, [])
    with pytest.raises(KitError, match="unknown scope"):
        scope_cells("release", kit)


def test_each_scope_writes_its_own_folder_and_names():
    ci = Corner("sky130", 1.8, 25)
    full = Corner("sky130", 1.8, 25, scope="full")
    chosen = Corner("sky130", 1.8, 25, scope="cells")
    assert liberty_path(ci, CI_SAMPLE) == SCOPE_ROOTS["ci"] / "liberty/sky130/fadeage_sky130_tt_1v80_25C_fresh.lib"
    assert liberty_path(full, ["inv_4"]) == SCOPE_ROOTS["full"] / "liberty/sky130/fadeage_sky130_tt_1v80_25C_fresh.lib"
    assert library_name(chosen, ["inv_4"]) == "fadeage_sky130_tt_1v80_25C_fresh_inv_4"
    assert liberty_path(chosen, ["inv_4"]).parent == SCOPE_ROOTS["cells"] / "liberty/sky130"
    assert [configuration_name(corner) for corner in (ci, full, chosen)] == [
        "fadeage-sky130", "fadeage-sky130-full", "fadeage"]
    with pytest.raises(CharacterisationError, match="unknown scope"):
        Corner("sky130", 1.8, 25, scope="release")


def test_corners_carry_their_scope():
    kit = load_kit("ihp-sg13g2")
    corners = corners_of(kit, ["shipped", "low"], "full")
    assert [corner.name for corner in corners] == ["tt_1v20_25C_fresh", "tt_0v27_25C_fresh", "tt_0v31_25C_fresh",
                                                   "tt_0v35_25C_fresh"]
    assert {corner.scope for corner in corners} == {"full"}


# the supplies of each scope, from kits/KIT.supplies.toml

def test_the_ci_scope_runs_the_middle_supply_and_the_full_scope_all_five():
    kit = load_kit("sky130")
    ci = corners_of(kit, default_corners("ci"), "ci")
    full = corners_of(kit, default_corners("full"), "full")
    assert [corner.vdd for corner in ci] == [1.8, 0.60]
    assert [corner.vdd for corner in full] == [1.8, 0.56, 0.60, 0.64, 0.85]
    assert [corner.vdd for corner in corners_of(kit, ["near"], "full")] == [near_threshold(kit)]
    with pytest.raises(KitError, match="unknown corner kind 'lowest'"):
        corners_of(kit, ["lowest"], "ci")


def supply_file(tmp_path, monkeypatch, text):
    from fadeage import kit as kit_module
    monkeypatch.setattr(kit_module, "KIT_DIR", tmp_path)
    (tmp_path / "sky130.supplies.toml").write_text(text)


@pytest.mark.parametrize("text, message", [
    ("[supplies]\nlow = [0.56, 0.60, 0.64]\n", r"\[supplies\] lacks the key near_threshold"),
    ("[supplies]\nnear_threshold = 0.85\n", r"\[supplies\] lacks the key low"),
    ("[unrounded]\nlow = [0.56]\n", r"lacks the table \[supplies\]"),
    ("[supplies]\nlow = [0.56, 0.60]\nnear_threshold = 0.85\n", "not three supplies"),
    ("[supplies]\nlow = [0.60, 0.56, 0.64]\nnear_threshold = 0.85\n", "does not rise"),
    ("[supplies]\nlow = [0.56, 0.60, 0.64]\nnear_threshold = 0.62\n", "not a supply between"),
    ("[supplies]\nlow = [0.56, 0.60, 0.64]\nnear_threshold = 1.81\n", "not a supply between"),
    ("[supplies\nlow = 1\n", "does not parse as TOML"),
])
def test_a_bad_supply_file_fails_naming_file_and_key(tmp_path, monkeypatch, text, message):
    kit = load_kit("sky130")
    supply_file(tmp_path, monkeypatch, text)
    with pytest.raises(KitError, match=message):
        supply_points(kit)


def test_a_missing_supply_file_says_what_writes_it(tmp_path, monkeypatch):
    from fadeage import kit as kit_module
    kit = load_kit("sky130")
    monkeypatch.setattr(kit_module, "KIT_DIR", tmp_path)
    with pytest.raises(KitError, match=r"sky130.supplies.toml .*python -m fadeage.fit writes it"):
        near_threshold(kit)


def test_a_near_threshold_supply_just_inside_its_bounds_is_taken(tmp_path, monkeypatch):
    kit = load_kit("sky130")
    supply_file(tmp_path, monkeypatch, "[supplies]\nlow = [0.56, 0.60, 0.64]\nnear_threshold = 0.641\n")
    assert near_threshold(kit) == 0.641
    supply_file(tmp_path, monkeypatch, "[supplies]\nlow = [0.56, 0.60, 0.64]\nnear_threshold = 1.799\n")
    assert supply_points(kit) == {"low": [0.56, 0.60, 0.64], "near_threshold": 1.799}


def test_a_run_of_chosen_cells_is_not_a_scope():
    arguments = cli.parser().parse_args(["run", "--cells", "inv_4"])
    assert cli.chosen_scope(arguments) == "cells"
    assert cli.chosen_scope(cli.parser().parse_args(["run"])) == "ci"
    assert cli.chosen_scope(cli.parser().parse_args(["run", "--scope", "full"])) == "full"
    with pytest.raises(KitError, match="either --scope or --cells"):
        cli.chosen_scope(cli.parser().parse_args(["run", "--scope", "full", "--cells", "inv_4"]))


def test_a_garbled_kit_file_names_itself(tmp_path, monkeypatch, capsys):
    from fadeage import kit as kit_module
    (tmp_path / "sky130.toml").write_text('name = "sky130"\ncells = ["inv_4"\n')
    monkeypatch.setattr(kit_module, "KIT_DIR", tmp_path)
    with pytest.raises(KitError, match=r"sky130\.toml does not parse as TOML"):
        load_kit("sky130")
    assert cli.main(["liberty", "--kits", "sky130"]) == 1
    assert "sky130.toml does not parse as TOML" in capsys.readouterr().err


def test_two_scopes_never_share_a_run_folder():
    prefixes = [Corner("sky130", 1.8, 25, scope=scope).run_prefix for scope in ("ci", "full", "cells")]
    assert prefixes == ["", "full_", "cells_"]


def test_kits_that_name_a_scope_differently_fail():
    from types import SimpleNamespace
    first = SimpleNamespace(name="sky130", cells=("nand3_1", "inv_4"))
    second = SimpleNamespace(name="ihp-sg13g2", cells=("inv_4", "nand3_1"))
    assert cli.kit_cells("full", [first, first], []) == ("nand3_1", "inv_4")
    with pytest.raises(KitError, match="name the cells of the full scope differently"):
        cli.kit_cells("full", [first, second], [])
