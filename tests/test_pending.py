import pytest

from fadeage.pending import PendingError, accuracy_rows, main, read_pending


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_rows_are_read_with_their_reasons(tmp_path):
    path = write(tmp_path, "# open items\n\nfadeage:solver  not built yet\n"
                           "fadeage-sky130:liberty:sky130_fd_sc_hd__nor2_2/*/present  not characterised yet\n")
    rows = read_pending(path)
    assert [row.key for row in rows] == ["fadeage:solver", "fadeage-sky130:liberty:sky130_fd_sc_hd__nor2_2/*/present"]
    assert rows[1].check == "liberty"
    assert accuracy_rows(rows) == []
    assert main([str(path)]) == 0


@pytest.mark.parametrize("key", ["fadeage-sky130:arcs", "fadeage-ihp-sg13g2:reference:tt_1v20_25C_fresh",
                                 "fadeage:unseen_points", "fadeage:solver_sigma", "fadeage:timed_paths"])
def test_an_accuracy_gate_on_the_list_fails(tmp_path, key):
    path = write(tmp_path, f"fadeage:solver  not built yet\n{key}  some reason\n")
    assert [row.key for row in accuracy_rows(read_pending(path))] == [key]
    assert main([str(path)]) == 1


def test_a_row_without_reason_or_check_is_refused(tmp_path):
    with pytest.raises(PendingError):
        read_pending(write(tmp_path, "fadeage:solver\n"))
    with pytest.raises(PendingError):
        read_pending(write(tmp_path, "solver  no check named\n"))


def test_a_repeated_row_is_refused(tmp_path):
    with pytest.raises(PendingError, match="repeated"):
        read_pending(write(tmp_path, "fadeage:fit  a\nfadeage:fit  b\n"))


def test_a_missing_list_fails(tmp_path):
    with pytest.raises(PendingError, match="missing"):
        read_pending(tmp_path / "pending")
    assert main([str(tmp_path / "pending")]) == 1
