import os

import pytest

from fadeage import spice

# Small decks of sources and resistors need no models, so they run on sky130, which has no .spiceinit.
KIT = "sky130"
SOURCE = ["v1 a 0 pwl(0 0 1n 1)", "r1 a 0 1k"]


@pytest.fixture(autouse=True)
def runs(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "RUN_DIR", tmp_path / "runs")
    return tmp_path / "runs"


def deck(control, netlist=SOURCE):
    return "\n".join(["* spice test deck", *netlist, ".control", *control, ".endc", ".end"])


def run(name, control, netlist=SOURCE, expects=()):
    return spice.run_job(spice.Job(name, KIT, deck(control, netlist), list(expects)))


def pwl_pairs(count):
    return " ".join(f"{2 * index}n {index % 2}" for index in range(count))


# Failed commands

FAILURES = {
    "alter_unknown_device": (["alter vnone = 1", "tran 1n 10n"], SOURCE,
                             "ngspice.err says 'Error: no such device or model name vnone'"),
    "write_missing_folder": (["tran 1n 10n", "write nodir/out.raw"], SOURCE,
                             "ngspice.err says 'nodir/out.raw: No such file or directory'"),
    "print_unknown_vector": (["tran 1n 10n", "print nosuch"], SOURCE,
                             "ngspice.err says 'Warning from checkvalid: vector nosuch is not available"),
    "meas_unknown_vector": (["tran 1n 10n", "meas tran tx when v(zz)=0.5 rise=1"], SOURCE,
                            "ngspice.log says 'meas tran tx when v\\(zz\\)=0.5 rise=1 failed!'"),
    "unknown_subcircuit": (["tran 1n 10n"], SOURCE + ["x1 a b nosuchcell"],
                           "ngspice.err says 'Error: unknown subckt: x1 a b nosuchcell'"),
    # a node held by capacitors alone: the operating point is found in the end, after warnings
    "floating_node": (["op", "print v(a)"], ["v1 a 0 1", "c1 a b 1f", "c2 b c 1f"],
                      "ngspice.err says 'Warning: singular matrix:  check node c'"),
}


@pytest.mark.ngspice
@pytest.mark.parametrize("name", FAILURES)
def test_a_failed_command_fails_the_run(runs, name):
    control, netlist, quoted = FAILURES[name]
    with pytest.raises(spice.SpiceError, match=quoted) as caught:
        run(name, control, netlist)
    assert str(runs / name / "deck.sp") in str(caught.value)


@pytest.mark.ngspice
def test_an_alter_past_the_argument_limit_fails_the_run(runs, monkeypatch):
    # our own limit would refuse this line before ngspice starts
    monkeypatch.setattr(spice, "CONTROL_WORDS", 2000)
    line = f"alter @v1[pwl] = [ {pwl_pairs(500)} ]"
    with pytest.raises(spice.SpiceError, match="ngspice.err says 'alter: too many args.'"):
        run("alter_too_many", [line, "tran 1n 10n"])


@pytest.mark.ngspice
def test_a_good_deck_passes(runs):
    result = run("good", ["tran 1n 10n", "write out.raw", "meas tran t_half when v(a)=0.5 rise=1"],
                 expects=["out.raw"])
    assert spice.printed_values(result.log)["t_half"] == pytest.approx(0.5e-9, rel=1e-6)
    assert (runs / "good" / "ngspice.err").read_text() == ""


@pytest.mark.ngspice
def test_dynamic_gmin_stepping_is_harmless(runs):
    # noopiter skips plain Newton, so ngspice solves the operating point by dynamic gmin stepping
    netlist = [".model diode d is=1e-14", "v1 a 0 5", "r1 a b 1", "d1 b 0 diode", ".options noopiter"]
    result = run("gmin_stepping", ["op", "let diode_voltage = v(b)", "print diode_voltage"], netlist)
    assert "Note: Dynamic gmin stepping completed" in (runs / "gmin_stepping" / "ngspice.err").read_text()
    assert 0.8 < spice.printed_values(result.log)["diode_voltage"] < 1.0


def test_only_listed_stderr_lines_are_harmless():
    errors = "\nNote: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n\n"
    assert spice.failed_lines("v(b) = 0.87\n", errors) == ([], [])
    assert spice.failed_lines("", errors + "Note: Starting source stepping\n") == (
        [("ngspice.err", "Note: Starting source stepping")], [])


def test_tolerated_lines_come_back_and_others_still_fail():
    errors = ("doAnalyses: TRAN:  Timestep too small; time = 2e-09, timestep = 1e-23: trouble with node \"y\"\n\n"
              "tran simulation(s) aborted\n")
    tolerated = (r"^doAnalyses: TRAN:\s+Timestep too small", r"^tran simulation\(s\) aborted$")
    found, kept = spice.failed_lines("", errors, tolerated)
    assert found == [] and len(kept) == 2
    found, kept = spice.failed_lines("", errors + "Error: no such device or model name vnone\n", tolerated)
    assert found == [("ngspice.err", "Error: no such device or model name vnone")] and len(kept) == 2

    # without the patterns the same lines fail
    found, kept = spice.failed_lines("", errors)
    assert len(found) == 2 and kept == []


def test_a_missing_or_empty_log_fails(tmp_path):
    job = spice.Job("no_log", KIT, "")
    with pytest.raises(spice.SpiceError, match=r"no_log left no ngspice\.log"):
        spice.check_log(job, tmp_path)
    (tmp_path / "ngspice.log").write_text("")
    (tmp_path / "ngspice.err").write_text("")
    with pytest.raises(spice.SpiceError, match=r"no_log printed nothing to ngspice\.log"):
        spice.check_log(job, tmp_path)


# Control lines

def test_a_control_line_past_our_limit_is_refused_before_ngspice_starts(runs):
    words = ["echo"] + ["word"] * spice.CONTROL_WORDS
    with pytest.raises(spice.SpiceError, match=rf"line 5 of deck {runs / 'too_long' / 'deck.sp'} holds "
                                               rf"{spice.CONTROL_WORDS + 1} words"):
        run("too_long", [" ".join(words)])
    assert not (runs / "too_long" / "ngspice.log").exists()


@pytest.mark.ngspice
def test_a_control_line_at_our_limit_is_accepted(runs):
    # six words besides the pairs, so an even limit takes a whole number of them
    pairs = (spice.CONTROL_WORDS - 6) // 2
    line = f"alter v1 pwl = [ {pwl_pairs(pairs)} ]"
    assert len(line.split()) == spice.CONTROL_WORDS
    result = run("at_limit", [line, "tran 1n 10n", "meas tran level find v(a) at=4n"])

    # the old source sits at 1 V from 1 ns on, and the new one is back at 0 V at 4 ns
    assert spice.printed_values(result.log)["level"] == pytest.approx(0.0, abs=1e-9)


# Cost accounting

def test_the_pool_takes_its_size_from_the_allowed_cores(monkeypatch):
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 1}, raising=False)
    monkeypatch.setattr(os, "cpu_count", lambda: 8)
    assert spice.workers() == 2


@pytest.mark.ngspice
def test_a_run_records_its_own_cpu_time(runs):
    netlist = ["v1 n0 0 pwl(0 0 1n 1)"]
    for stage in range(100):
        netlist += [f"r{stage} n{stage} n{stage + 1} 1k", f"c{stage} n{stage + 1} 0 1f"]
    result = run("cpu_time", ["tran 10p 100n 0 10p", "meas tran t_half when v(n100)=0.5 rise=1"], netlist)

    # about 0.3 s of one core here; ngspice runs one thread, so its CPU time stays within its wall time
    assert result.cpu_seconds > 0.05
    assert result.cpu_seconds <= 1.05 * result.seconds + 0.01
