from pathlib import Path

import pytest

from fadeage.pending import PendingError, accuracy_rows, main, read_pending, unknown_configuration_rows

COMMITTED = Path(__file__).resolve().parents[1] / "signoff" / "pending"
NOR2 = "sky130_fd_sc_hd__nor2_2"


def write(tmp_path, text):
    for name in ("fadeage-sky130", "fadeage-ihp-sg13g2"):
        (tmp_path / f"{name}.toml").write_text("")
        (tmp_path / f"{name}.limits.toml").write_text("")
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def judged(tmp_path, key):
    path = write(tmp_path, f"fadeage:fault_shift_sign  waits for the ageing step\n{key}  some reason\n")
    return path, read_pending(path)


def test_rows_are_read_with_their_reasons(tmp_path):
    path = write(tmp_path, "# open items\n\nfadeage:replay  not built yet\n"
                           f"fadeage-sky130:liberty:{NOR2}/*/present  not characterised yet\n")
    rows = read_pending(path)
    assert [row.key for row in rows] == ["fadeage:replay", f"fadeage-sky130:liberty:{NOR2}/*/present"]
    assert (rows[1].name, rows[1].check, rows[1].item) == ("fadeage-sky130", "liberty", f"{NOR2}/*/present")
    assert rows[1].reason == "not characterised yet"
    assert main([str(path)]) == 0


# Each pair is a key just past a rule and one just inside it.
ACCURACY_PAIRS = [
    ("fadeage:aged_delay", "fadeage:ageing"),
    ("fadeage:slew_axis", "fadeage:supplies"),
    ("fadeage:fall_transition", "fadeage:fit"),
    ("fadeage:midpoint_misses", "fadeage:tables"),
    ("fadeage:between_points", "fadeage:report"),
    ("fadeage:densification", "fadeage:full_scope"),
    ("fadeage-sky130:goals:kit_median_error_tt_1v80_25C_fresh_constraints_pct", "fadeage-sky130:goals:core_area_um2"),
    ("fadeage-sky130:arcs", "fadeage-sky130:liberty"),
    ("fadeage-ihp-sg13g2:reference:tt_1v20_25C_fresh", "fadeage-ihp-sg13g2:liberty:tt_1v20_25C_fresh/present"),
    (f"fadeage-sky130:liberty:{NOR2}/tt_0v60_25C_fresh/cell_rise",
     f"fadeage-sky130:liberty:{NOR2}/tt_0v60_25C_fresh/present"),
    (f"fadeage-sky130-full:liberty:{NOR2}/*/present/slew", f"fadeage-sky130-full:liberty:{NOR2}/*/present"),
    ("fadeage:unseen_points", "fadeage:unseen"),
    ("fadeage:solver_accuracy", "fadeage:replay"),
    ("fadeage:solver:sky130", "fadeage:sampler:sky130"),
    ("fadeage:solver_sigma", "fadeage:replay"),
    ("fadeage:solver_leakage", "fadeage:leakage_tables"),
    ("fadeage:timed_paths", "fadeage:timing_scripts"),
    ("fadeage:sta:timed_paths", "fadeage:sta:scripts"),
    ("fadeage:mapping:fadeage_sky130_tt_0v60_25C_fresh", "fadeage:mapped_area:fadeage_sky130_tt_0v60_25C_fresh"),
    ("fadeage:paths:sky130", "fadeage:path_designs:sky130"),
    ("fadeage:sdf", "fadeage:sta_scripts"),
    ("fadeage:nand3_stress", "fadeage:nand3"),
    ("fadeage:drawn_mismatch", "fadeage:mismatch_draws"),
    ("fadeage:repeated_draws", "fadeage:montecarlo"),
    ("fadeage:DR13:sdf", "fadeage:DR13:abc"),
]


@pytest.mark.parametrize("past, inside", ACCURACY_PAIRS)
def test_a_row_naming_an_accuracy_figure_fails(tmp_path, past, inside):
    path, rows = judged(tmp_path, past)
    assert [row.key for row in accuracy_rows(rows)] == [past]
    assert main([str(path)]) == 1

    path, rows = judged(tmp_path, inside)
    assert accuracy_rows(rows) == []
    assert main([str(path)]) == 0


def test_the_reason_may_name_a_figure(tmp_path):
    path = write(tmp_path, "fadeage:lvf  sigma at a slew midpoint within 5% of the delay\n")
    assert main([str(path)]) == 0


@pytest.mark.parametrize("past, inside", [
    ("fadeage-sky130-fast:liberty", "fadeage-sky130:liberty"),
    ("fadeage-sky130-full-full:liberty", "fadeage-sky130-full:liberty"),
    ("fadeage-sky130.limits:liberty", "fadeage-ihp-sg13g2-full:liberty"),
    ("fadeage-gf180*:liberty", "fadeage-*-full:liberty"),
    ("fadeage-:rebuilt", "fadeage:rebuilt"),
])
def test_a_row_names_a_configuration_that_exists(tmp_path, past, inside):
    path, rows = judged(tmp_path, past)
    assert [row.key for row in unknown_configuration_rows(rows, tmp_path)] == [past]
    assert main([str(path)]) == 1

    path, rows = judged(tmp_path, inside)
    assert unknown_configuration_rows(rows, tmp_path) == []
    assert main([str(path)]) == 0


@pytest.mark.parametrize("line", [
    "fadeage:solver", "solver  no check named", "fadeage::solver  empty check", "fadeage:solver:  empty item",
    "fadeage:solver/arcs  slash in the check", "\x00\x7f garbled",
])
def test_a_malformed_row_fails_with_file_and_line(tmp_path, line, capsys):
    path = write(tmp_path, f"# open items\nfadeage:fit  not built yet\n{line}\n")
    with pytest.raises(PendingError, match=f"{path}:3:"):
        read_pending(path)
    assert main([str(path)]) == 1
    assert f"{path}:3:" in capsys.readouterr().err


def test_a_repeated_row_fails_with_both_lines(tmp_path):
    path = write(tmp_path, "fadeage:fit  a\nfadeage:tables  b\nfadeage:fit  c\n")
    with pytest.raises(PendingError, match=f"{path}:3: fadeage:fit repeats the row of line 1"):
        read_pending(path)


def test_a_missing_list_fails(tmp_path):
    with pytest.raises(PendingError, match="missing"):
        read_pending(tmp_path / "pending")
    assert main([str(tmp_path / "pending")]) == 1


def test_the_committed_list_passes():
    rows = read_pending(COMMITTED)
    assert accuracy_rows(rows) == []
    assert unknown_configuration_rows(rows, COMMITTED.parent) == []
    assert main([str(COMMITTED)]) == 0
