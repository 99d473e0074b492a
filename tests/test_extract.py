import os
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from fadeage import spice
from fadeage.kit import load_kit
from fadeage.kit.cell import read_cell
from fadeage.kit.netlist import write_cell_netlist
from fadeage.spice import extract, raw
from fadeage.spice.extract import ExtractError, write_extract

KIT = "sky130"
SEED = 4711
VDD = 0.6
TEMP = 25
RAW_FILES = ("dc.raw", "ac.raw", "tran.raw")

# the n-type and p-type geometries of sky130 inv_4
GEOMETRY = {"n": "w=650000u l=150000u", "p": "w=1e+06u l=150000u"}


@pytest.fixture(autouse=True)
def folders(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "RUN_DIR", tmp_path / "runs")
    monkeypatch.setattr(extract, "EXTRACT_DIR", tmp_path / "models")


# the decks run both ways

def device_lines(kit):
    """One instance of each device type, each terminal through an ammeter, biased as a table session biases
    it. The p-type biases are the n-type ones mirrored."""
    lines = []
    for kind, model, sign in (("n", kit.device_n, 1), ("p", kit.device_p, -1)):
        for terminal in "dgsb":
            lines.append(f"vm{terminal}_{kind} {terminal}_{kind} {terminal}i_{kind} dc 0")
        lines += [f"vd_{kind} di_{kind} 0 dc {0.3 * sign}",
                  f"vg_{kind} gi_{kind} 0 dc {0.25 * sign} ac 1",
                  f"vs_{kind} si_{kind} 0 dc 0",
                  f"vb_{kind} bi_{kind} 0 dc {-0.2 * sign}",
                  f"x{kind} d_{kind} g_{kind} s_{kind} b_{kind} {model} {GEOMETRY[kind]}"]
    return lines


def inverter_lines(kit, netlist):
    """The kit's inv_4 from our netlist writer, a straight input ramp up and down, and 5 fF on its output."""
    cell = read_cell(kit, "inv_4")
    write_cell_netlist(cell, kit, netlist)
    levels = kit.supply_port_voltages(VDD)
    nodes = {port: port.lower() for port in cell.ports}
    sources = [f"v{port.lower()} {port.lower()} 0 dc {levels[port]}" for port in levels]
    return [f'.include "{netlist}"', *sources,
            f"va a 0 pwl(0 0 1n 0 1.2n {VDD} 200n {VDD} 200.2n 0)",
            f"xinv {' '.join(nodes[port] for port in cell.ports)} {cell.name}",
            "cload y 0 5f"]


def deck(kit, section, extracted, netlist):
    seed = [f".options seed={SEED}"] if section == kit.mismatch_section else []
    control = [".control", "set num_threads=1", "set filetype=binary", "set appendwrite",
               "dc vd_n 0 0.6 0.02 vb_n -0.6 0 0.1", "write dc.raw", "destroy all",
               "dc vd_p 0 -0.6 -0.02 vb_p 0.6 0 -0.1", "write dc.raw", "destroy all",
               "ac lin 1 1e6 1e6", "write ac.raw", "destroy all",
               "tran 0.1n 400n", "write tran.raw", "quit", ".endc"]
    return "\n".join([f"* {section} models, {'extract' if extracted else 'whole file'}",
                      spice.model_lines(kit, section, extract=extracted), *seed, f".temp {TEMP}",
                      f".options {spice.OPTIONS}", *device_lines(kit), *inverter_lines(kit, netlist),
                      *control, ".end"])


def first_difference(name, whole, extracted):
    """The first vector of two raw files that is not bit-identical, or None."""
    if len(whole) != len(extracted):
        return f"{name} holds {len(whole)} plots with the whole file and {len(extracted)} with the extract"
    for number, (first, second) in enumerate(zip(whole, extracted), start=1):
        if first.names != second.names:
            return f"{name}, plot {number}: the vectors differ in name: {first.names} and {second.names}"
        for vector in first.names:
            a, b = first.vectors[vector], second.vectors[vector]
            if a.shape != b.shape:
                return f"{name}, plot {number}, {vector}: {a.shape[0]} points against {b.shape[0]}"
            unequal = np.flatnonzero(a != b)
            if unequal.size:
                index = unequal[0]
                return (f"{name}, plot {number}, {vector}: point {index} is {a[index].item()!r} with the "
                        f"whole file and {b[index].item()!r} with the extract")
    return None


def run_deck(kit, section, extracted, folder):
    name = f"extract_{section}_{'extract' if extracted else 'whole'}"
    job = spice.Job(name, kit.name, deck(kit, section, extracted, folder / f"{name}.sp"), list(RAW_FILES))
    result = spice.run_job(job)
    return {file: raw.read_raw(result.folder / file) for file in RAW_FILES}, result


@pytest.mark.ngspice
def test_the_extract_gives_bit_identical_waveforms_in_both_sections(tmp_path):
    kit = load_kit(KIT)
    assert kit.model_extract, f"kit {KIT} no longer allows an extract, so this test checks nothing"
    for section in (kit.nominal_section, kit.mismatch_section):
        assert str(extract.EXTRACT_DIR) in spice.model_lines(kit, section, extract=True)

    cases = [(section, extracted) for section in (kit.nominal_section, kit.mismatch_section)
             for extracted in (False, True)]
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = dict(zip(cases, pool.map(lambda case: run_deck(kit, *case, tmp_path), cases)))

    for section in (kit.nominal_section, kit.mismatch_section):
        whole, extracted = runs[section, False][0], runs[section, True][0]
        for file in RAW_FILES:
            difference = first_difference(file, whole[file], extracted[file])
            assert difference is None, f"section {section}: {difference}"

    # Two runs that drew no mismatch at all would agree as well, so the draws must show.
    nominal, mismatch = runs[kit.nominal_section, True][0], runs[kit.mismatch_section, True][0]
    assert first_difference("tran.raw", nominal["tran.raw"], mismatch["tran.raw"]) is not None

    # the load time that the extract is for
    whole_seconds = runs[kit.nominal_section, False][1].cpu_seconds
    extract_seconds = runs[kit.nominal_section, True][1].cpu_seconds
    assert extract_seconds < whole_seconds / 3, (extract_seconds, whole_seconds)


def test_a_kit_without_extract_loads_the_whole_file():
    kit = load_kit("ihp-sg13g2")
    assert not kit.model_extract
    assert spice.model_lines(kit, extract=True) == spice.model_lines(kit)
    assert not extract.EXTRACT_DIR.exists()


def test_the_sessions_of_the_characterisation_load_the_whole_file():
    kit = load_kit(KIT)
    assert spice.model_lines(kit) == f'.lib "{kit.model_file}" {kit.nominal_section}'


# a made-up library

LIBRARY = """\
* made-up model library
.lib tt
.param corner = 1
.include parts/models.spice
.endl tt

.lib ff
.param corner = 2
.include parts/models.spice
.endl ff
"""

MODELS = """\
.option scale=1.0u
.param
* between continuation lines
+ shift = {corner*0.01}
.subckt nfet_made d g s b
m1 d g s b shared_model l=1 w=1
.ends nfet_made

* a header comment that stays behind
.subckt pfet_made d g s b
.model local_model.1 pmos level=1
m1 d g s b local_model l=1 w=1
.ends pfet_made
.subckt other_made d g s b
m1 d g s b other_model l=1 w=1
.ends other_made
.model shared_model nmos level=1 vto={0.4+shift}
.model other_model nmos level=1
"""

DEVICES = ("nfet_made", "pfet_made")


@pytest.fixture
def library(tmp_path):
    (tmp_path / "parts").mkdir()
    (tmp_path / "parts" / "models.spice").write_text(MODELS)
    path = tmp_path / "made.lib"
    path.write_text(LIBRARY)
    return path


def body_of(path):
    return [line for line in path.read_text().splitlines() if line and not line.startswith("*")]


def test_the_extract_keeps_parameters_options_and_the_devices_in_order(library, tmp_path):
    path = write_extract(library, "ff", DEVICES, tmp_path / "extracts")
    assert path == tmp_path / "extracts" / "ff.spice"
    assert body_of(path) == [
        ".lib ff", ".param corner = 2", ".option scale=1.0u", ".param", "+ shift = {corner*0.01}",
        ".subckt nfet_made d g s b", "m1 d g s b shared_model l=1 w=1", ".ends nfet_made",
        ".subckt pfet_made d g s b", ".model local_model.1 pmos level=1", "m1 d g s b local_model l=1 w=1",
        ".ends pfet_made", ".model shared_model nmos level=1 vto={0.4+shift}", ".endl ff"]
    assert "* between continuation lines" in path.read_text()


def test_a_section_the_library_lacks_fails_with_the_file_named(library, tmp_path):
    with pytest.raises(ExtractError, match=rf"{library} has no section 'ss'; its sections are tt, ff"):
        write_extract(library, "ss", DEVICES, tmp_path / "extracts")


def test_a_missing_library_fails(tmp_path):
    missing = tmp_path / "absent.lib"
    with pytest.raises(ExtractError, match=rf"model library {missing} does not exist"):
        write_extract(missing, "tt", DEVICES, tmp_path / "extracts")


def test_a_missing_include_fails_with_both_files_named(library, tmp_path):
    (tmp_path / "parts" / "models.spice").unlink()
    with pytest.raises(ExtractError, match=rf"{library}, line 4: included file .*models.spice does not exist"):
        write_extract(library, "tt", DEVICES, tmp_path / "extracts")


def test_a_device_the_section_lacks_fails(library, tmp_path):
    with pytest.raises(ExtractError, match=rf"section tt of {library} defines no subcircuit or model missing_fet"):
        write_extract(library, "tt", ("nfet_made", "missing_fet"), tmp_path / "extracts")


@pytest.mark.parametrize("line", ["r1 a b 1k", ".func twice(x) {2*x}", ".ends", "+ orphan = 1"])
def test_a_line_the_extract_cannot_place_fails_with_its_place(library, tmp_path, line):
    models = tmp_path / "parts" / "models.spice"
    models.write_text(line + "\n" + MODELS)
    with pytest.raises(ExtractError, match=rf"{models}, line 1: "):
        write_extract(library, "tt", DEVICES, tmp_path / "extracts")


def test_an_extract_is_reused_until_its_sources_change(library, tmp_path):
    folder = tmp_path / "extracts"
    path = write_extract(library, "tt", DEVICES, folder)
    written = path.stat().st_ino
    assert write_extract(library, "tt", DEVICES, folder).stat().st_ino == written

    # An edit of the same size and modification time still counts, as the stamp hashes the contents.
    models = tmp_path / "parts" / "models.spice"
    times = models.stat()
    models.write_text(MODELS.replace("vto={0.4+shift}", "vto={0.5+shift}"))
    os.utime(models, ns=(times.st_atime_ns, times.st_mtime_ns))
    path = write_extract(library, "tt", DEVICES, folder)
    assert path.stat().st_ino != written
    assert "vto={0.5+shift}" in path.read_text()
    assert [item.name for item in folder.iterdir()] == ["tt.spice"]


def test_workers_writing_one_extract_at_once_leave_one_whole_file(library, tmp_path):
    folder = tmp_path / "extracts"
    with ThreadPoolExecutor(max_workers=8) as pool:
        paths = set(pool.map(lambda _: write_extract(library, "tt", DEVICES, folder), range(16)))
    assert paths == {folder / "tt.spice"}
    assert [item.name for item in folder.iterdir()] == ["tt.spice"]
    assert body_of(folder / "tt.spice")[-1] == ".endl tt"


def test_an_extract_of_other_devices_is_not_reused(library, tmp_path):
    folder = tmp_path / "extracts"
    write_extract(library, "tt", DEVICES, folder)
    path = write_extract(library, "tt", ("other_made",), folder)
    assert "other_model" in path.read_text()
    assert "nfet_made" not in "\n".join(body_of(path))
