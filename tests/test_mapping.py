import json
import os
import re
import shutil
import time
from collections import Counter
from pathlib import Path

import pytest

from fadeage.liberty import group_end, mapping
from fadeage.liberty.mapping import (ABC_WRAPPER, TIMEOUT, MappingError, foreign_cells, library_cells, main,
                                     map_library, mapped_counts, sta_failure, yosys_failure)

SAMPLES = Path(__file__).resolve().parents[1] / "liberty"
CI_CELLS = ("inv_4", "buf_8", "nor2_2", "nand3_1")
FULL = {
    "fadeage_sky130_tt_1v80_25C_fresh": "sky130_fd_sc_hd__",
    "fadeage_ihp-sg13g2_tt_1v20_25C_fresh": "sg13g2_",
}
IHP = "fadeage_ihp-sg13g2_tt_1v20_25C_fresh"

GOOD_STA_LOG = """\
Startpoint: a[1] (input port)
Endpoint: less (output port)
Path Group: unconstrained
Path Type: max

  Delay    Time   Description
---------------------------------------------------------
   0.0000    0.0000 ^ a[1] (in)
   0.0712    0.0712 v _12_/Y (sg13g2_nand3_1)
   0.0000    0.1403 v less (out)
             0.1403   data arrival time
---------------------------------------------------------
(Path is unconstrained)
"""


def sample(library):
    return SAMPLES / f"{library}.lib"


def without_cell(source, cell, destination):
    """A copy of a Liberty file with one cell group cut out."""
    text = source.read_text()
    match = re.search(rf'^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*\{{', text, re.MULTILINE)
    assert match, f"{source} holds no cell {cell}"
    end = group_end(text, match.end() - 1)
    destination.write_text(text[: match.start()] + text[end:])
    return destination


# full libraries

@pytest.mark.parametrize("library", sorted(FULL))
def test_a_full_library_maps_and_reads_in_opensta(tmp_path, library):
    name, cells = library_cells(sample(library))
    assert name == library
    assert cells == {FULL[library] + cell for cell in CI_CELLS}

    result = map_library(sample(library), tmp_path / library)
    assert result.reason == ""
    assert set(result.cells) <= cells and sum(result.cells.values()) > 0
    assert "assign" not in (tmp_path / library / "mapped.v").read_text()
    assert "data arrival time" in (tmp_path / library / "sta.log").read_text()


def test_the_command_prints_counts_and_writes_the_report(tmp_path, capsys):
    assert main([str(sample(IHP)), "--out", str(tmp_path / "out")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith(f"{IHP}: pass, ") and "sg13g2_nand3_1 " in lines[0]
    assert lines[-1] == "mapping: 1 libraries, 1 pass, 0 failures, 0 tool runs timed out"

    entry = json.loads((tmp_path / "out" / "mapping.json").read_text())["libraries"][IHP]
    assert entry["status"] == "pass" and entry["total"] == sum(entry["cells"].values()) > 0
    assert entry["timed_out"] is False
    for name in ("yosys.ys", "yosys.log", "mapped.v", "run.tcl", "sta.log"):
        assert (tmp_path / "out" / IHP / name).is_file()



def test_a_relative_output_folder_maps_as_make_gives_it(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert main([str(sample(IHP)), "--out", "out"]) == 0
    data = json.loads((tmp_path / "out" / "mapping.json").read_text())
    assert data["libraries"][IHP]["status"] == "pass"
    assert data["command"].startswith("python -m fadeage.liberty.mapping ") and data["commit"]


def test_a_library_maps_with_term_unset_and_a_pytest_folder_as_tmpdir(tmp_path, monkeypatch):
    # When Yosys drove yosys-abc through a pipe with TERM unset, as under env -i, readline in ABC cut
    # short its echo of a source line of 79 columns or more, which a TMPDIR of 36 characters or more
    # gives, and Yosys kept waiting on the pipe until the time-out.
    monkeypatch.delenv("TERM", raising=False)
    temporary = tmp_path / "temporary_folder_of_yosys_and_abc"
    temporary.mkdir()
    monkeypatch.setenv("TMPDIR", str(temporary))

    result = map_library(sample(IHP), tmp_path / "out", timeout=TIMEOUT)
    assert not result.reason, result.reason
    assert result.cells and not result.timed_out

    # one ABC process per call, started on its script file with no prompt
    script = (tmp_path / "out" / "yosys.ys").read_text()
    assert "synth -top compare_add -flatten -noabc\n" in script
    assert f'abc -exe "{ABC_WRAPPER}" -liberty ' in script
    log = (tmp_path / "out" / "yosys.log").read_text()
    assert log.count('ABC: ======== ABC command line "source <abc-temp-dir>/abc.script"') == 1
    assert not re.search(r"^ABC: abc \d+> ", log, re.MULTILINE)


def test_the_abc_wrapper_names_a_missing_yosys_abc(tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "yosys").symlink_to(shutil.which("yosys"))
    monkeypatch.setenv("PATH", str(tools))
    result = map_library(sample(IHP), tmp_path / "out")
    assert result.reason == "ABC fails: run-abc: yosys-abc not found on PATH"


# libraries that must fail

# A known miss of the test, kept in: NOR2 and an inverter cover any logic, and ABC
# maps the design onto inv_4, buf_8 and nor2_2 alone in both kits.
NAND3_MISS = pytest.mark.xfail(strict=True, reason="ABC maps the design without nand3_1")


@pytest.mark.parametrize("cell", ["inv_4", "buf_8", "nor2_2", pytest.param("nand3_1", marks=NAND3_MISS)])
def test_a_library_without_one_cell_fails(tmp_path, cell):
    prefix = FULL[IHP]
    path = without_cell(sample(IHP), prefix + cell, tmp_path / f"{IHP}.lib")
    assert len(library_cells(path)[1]) == 3

    result = map_library(path, tmp_path / "out")
    assert result.reason, f"the library without {cell} maps: {result.cells}"


@pytest.mark.parametrize("damage", ["truncated", "empty", "no cells", "missing"])
def test_a_garbled_or_missing_library_fails(tmp_path, damage, capsys):
    text = sample(IHP).read_text()
    path = tmp_path / f"{IHP}.lib"
    if damage == "truncated":
        path.write_text(text[: len(text) // 2])
    elif damage == "empty":
        path.write_text("")
    elif damage == "no cells":
        path.write_text(f'library ("{IHP}") {{\n  time_unit : "1ns";\n}}\n')

    with pytest.raises(MappingError):
        library_cells(path)
    assert map_library(path, tmp_path / "out").reason
    assert main([str(path), "--out", str(tmp_path / "out")]) == 1
    assert f"{IHP}: FAIL, " in capsys.readouterr().out


def test_abc_refusing_the_library_is_named(tmp_path):
    path = without_cell(sample(IHP), "sg13g2_buf_8", tmp_path / "three.lib")
    path = without_cell(path, "sg13g2_nor2_2", tmp_path / "two.lib")
    result = map_library(path, tmp_path / "out")
    assert result.reason == "ABC refuses the library: Library with only 2 cell classes cannot be used."


# the checks on Yosys's result

def write_netlist(tmp_path, types, top="compare_add"):
    cells = {f"_{index}_": {"type": name, "connections": {}} for index, name in enumerate(types)}
    path = tmp_path / "mapped.json"
    path.write_text(json.dumps({"modules": {top: {"ports": {}, "cells": cells}}}))
    return path


def test_an_internal_or_foreign_cell_fails():
    library = {"sg13g2_inv_4", "sg13g2_nand3_1"}
    assert foreign_cells(Counter({"sg13g2_inv_4": 3, "sg13g2_nand3_1": 1}), library) == []
    assert foreign_cells(Counter({"sg13g2_inv_4": 3, "$_AND_": 1}), library) == ["$_AND_"]
    assert foreign_cells(Counter({"sky130_fd_sc_hd__inv_4": 1, "sg13g2_nand3_1": 2}), library) == [
        "sky130_fd_sc_hd__inv_4"]
    assert foreign_cells(Counter({"$_OR_": 1, "$_AND_": 1}), library) == ["$_AND_", "$_OR_"]


def test_mapped_cells_are_counted_from_the_json(tmp_path):
    path = write_netlist(tmp_path, ["sg13g2_inv_4", "$_XOR_", "sg13g2_inv_4"])
    assert mapped_counts(path, "compare_add") == Counter({"sg13g2_inv_4": 2, "$_XOR_": 1})


@pytest.mark.parametrize("text", [None, "", "{}", '{"modules": {"other": {"cells": {}}}}', "[1, 2]"])
def test_a_missing_or_garbled_netlist_fails(tmp_path, text):
    path = tmp_path / "mapped.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MappingError):
        mapped_counts(path, "compare_add")


def test_a_foreign_cell_fails_the_library(tmp_path, monkeypatch):
    def counts_with_internal_cell(path, top):
        return Counter({"sg13g2_inv_4": 4, "$_AND_": 2})
    monkeypatch.setattr(mapping, "mapped_counts", counts_with_internal_cell)
    result = map_library(sample(IHP), tmp_path / "out")
    assert result.reason == "mapped cells not in the library: $_AND_ 2"


def test_the_yosys_reason_prefers_abc():
    log = ("ABC: + &nf \nABC: Error: Current library is not available.\nERROR: ABC script did not complete successfully\n"
           "Library with only 2 cell classes cannot be used.\n")
    assert yosys_failure(log) == "ABC refuses the library: Library with only 2 cell classes cannot be used."
    prefixed = log.replace("Library with only", "ABC: Library with only")
    assert yosys_failure(prefixed) == "ABC refuses the library: Library with only 2 cell classes cannot be used."
    log = log.replace("Library with only 2 cell classes cannot be used.\n", "")
    assert yosys_failure(log) == "ABC fails: Error: Current library is not available."
    log = ("ABC: Warning: The network is combinational.\nERROR: ABC script did not complete successfully\n"
           "ABC: Template cannot be found in the template library\n")
    assert yosys_failure(log) == "ABC fails: Template cannot be found in the template library"
    log = ("ABC: Warnings: genlib library reader cannot detect the AND2, NAND2, OR2, and NOR2 gate.\n"
           "ABC: yosys-abc: giaNf.c:1330: Assertion `pDp->D < SCL_INFINITY' failed.\nABC: Aborted\n")
    assert yosys_failure(log) == "ABC fails: yosys-abc: giaNf.c:1330: Assertion `pDp->D < SCL_INFINITY' failed."
    log = "4.1. Extracting gate netlist\nERROR: ABC failed with status B\n"
    assert yosys_failure(log) == "Yosys stops: ABC failed with status B"
    log = "2. Executing Verilog-2005 frontend\nERROR: Can't open input file `design.v' for reading\n"
    assert yosys_failure(log) == "Yosys stops: Can't open input file `design.v' for reading"
    assert yosys_failure("") == "Yosys stops without an ERROR line"


# the checks on OpenSTA's log

def test_a_clean_opensta_log_passes():
    assert sta_failure(GOOD_STA_LOG) is None


@pytest.mark.parametrize("line", [
    "Warning: mapped.v line 12, module sg13g2_buf_8 not found. Creating black box for _08_.",
    "Error: mapped.v line 3, syntax error",
    "warning: extrapolated",
])
def test_an_opensta_warning_or_error_fails(line):
    assert sta_failure(f"{line}\n{GOOD_STA_LOG}") == f"OpenSTA: {line}"
    assert sta_failure(f"{GOOD_STA_LOG}{line}\n") == f"OpenSTA: {line}"


@pytest.mark.parametrize("log", ["No paths found.\n", "", GOOD_STA_LOG.replace("data arrival time", "")])
def test_opensta_without_a_path_fails(log):
    assert sta_failure(log) == "OpenSTA reports no path"


# tools that cannot run

def test_a_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert map_library(sample(IHP), tmp_path / "out").reason == "yosys is not on PATH"


def test_a_tool_that_times_out_fails(tmp_path, monkeypatch):
    stalling = tmp_path / "bin" / "yosys"
    stalling.parent.mkdir()
    stalling.write_text("#!/bin/sh\nsleep 30\n")
    stalling.chmod(0o755)
    monkeypatch.setenv("PATH", f"{stalling.parent}:{os.environ['PATH']}")

    start = time.monotonic()
    result = map_library(sample(IHP), tmp_path / "out", timeout=0.5)
    assert result.reason == "yosys timed out after 0.5 s" and result.timed_out
    assert time.monotonic() - start < 10


def test_a_time_out_is_counted_as_a_failure(tmp_path, monkeypatch, capsys):
    stalling = tmp_path / "bin" / "sta"
    stalling.parent.mkdir()
    stalling.write_text("#!/bin/sh\nsleep 30\n")
    stalling.chmod(0o755)
    monkeypatch.setenv("PATH", f"{stalling.parent}:{os.environ['PATH']}")

    assert main([str(sample(IHP)), "--out", str(tmp_path / "out"), "--timeout", "0.5"]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == f"{IHP}: FAIL, sta timed out after 0.5 s"
    assert lines[-1] == "mapping: 1 libraries, 0 pass, 1 failures, 1 tool runs timed out"
    entry = json.loads((tmp_path / "out" / "mapping.json").read_text())["libraries"][IHP]
    assert entry["status"] == "fail" and entry["timed_out"] is True


# the pending list, which the gate no longer reads (design review DR20)

def pending_list(folder, rows):
    """A pending list where the gate once read it, signoff/pending under the working folder."""
    path = folder / "signoff" / "pending"
    path.parent.mkdir()
    path.write_text(f"# open items\nfadeage:fit  not built yet\n{rows}")
    return path


def test_a_library_without_a_cell_abc_needs_fails_even_when_a_pending_row_names_it(tmp_path, monkeypatch, capsys):
    path = without_cell(sample(IHP), "sg13g2_nor2_2", tmp_path / f"{IHP}.lib")
    monkeypatch.chdir(tmp_path)
    pending_list(tmp_path, f"fadeage:mapping:{IHP}  ABC refuses the library\n")

    assert main([str(path), "--out", "out"]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith(f"{IHP}: FAIL, ")
    assert lines[-1] == "mapping: 1 libraries, 0 pass, 1 failures, 0 tool runs timed out"
    entry = json.loads((tmp_path / "out" / "mapping.json").read_text())["libraries"][IHP]
    assert entry["status"] == "fail" and entry["reason"]


def test_a_listed_library_that_maps_passes(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    pending_list(tmp_path, f"fadeage:mapping:{IHP}  ABC refuses the library\n")
    assert main([str(sample(IHP)), "--out", "out"]) == 0


def test_the_command_takes_no_pending_list(tmp_path):
    with pytest.raises(SystemExit):
        main([str(sample(IHP)), "--out", str(tmp_path / "out"), "--pending", str(tmp_path / "pending")])
