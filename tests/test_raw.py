import os
import subprocess

import numpy as np
import pytest

from fadeage.spice.raw import Plot, RawError, read_raw


def close(value, rel=1e-12):
    # pytest.approx also allows 1e-12 absolute, which would pass any picosecond or femtojoule.
    return pytest.approx(value, rel=rel, abs=0)


R = 1e3
C = 1e-12
TAU = R * C
T_RISE_START = 1e-9
T_RISE_END = 2e-9

# The subcircuit hangs on the ideal source, so its inner node is a copy of the
# outer RC and does not load it.
DECK = """\
* raw reader check: rc with a ramp

* stimulus
v1 in 0 pwl(0 0 1n 0 2n 1) ac 1

* network
r1 in out 1k
c1 out 0 1p
xcopy in copy

.subckt copy a
r2 a n1 1k
c2 n1 0 1p
.ends

.control
set num_threads=1
set filetype=binary
tran 1p 10n 0 10p
write tran.raw
set filetype=ascii
write tran.txt
ac dec 5 1e6 1e10
write ac.txt
set filetype=binary
write ac.raw
write both.raw tran1.all ac1.all
.endc
.end
"""


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc")
    (folder / "rc.sp").write_text(DECK)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    finished = subprocess.run(["ngspice", "-b", "rc.sp"], cwd=folder, env=environment,
                              capture_output=True, text=True, timeout=60)
    assert finished.returncode == 0, finished.stdout + finished.stderr
    return folder


def ramp_response(time):
    """Output of the RC for the 1 V ramp from 1 ns to 2 ns."""
    slope = 1 / (T_RISE_END - T_RISE_START)
    during = np.clip(time, T_RISE_START, T_RISE_END) - T_RISE_START
    response = slope * (during - TAU * (1 - np.exp(-during / TAU)))
    settle = np.clip(time - T_RISE_END, 0, None)
    return 1 - (1 - response) * np.exp(-settle / TAU)


def test_binary_transient_matches_the_rc(runs):
    [plot] = read_raw(runs / "tran.raw")
    assert plot.plotname == "Transient Analysis"
    assert plot.names == ["time", "v(in)", "v(out)", "i(v1)", "v(xcopy.n1)"]

    time = plot.vector("time")
    assert time[0] == 0 and time[-1] == close(10e-9)
    assert np.all(np.diff(time) > 0)
    assert np.max(np.abs(plot.vector("v(out)") - ramp_response(time))) < 2e-3
    assert np.max(np.abs(plot.voltage("xcopy.n1") - plot.vector("v(out)"))) < 1e-6


def test_source_current_flows_into_the_plus_terminal(runs):
    # The source drives both copies of the RC, so ngspice reports a negative current.
    [plot] = read_raw(runs / "tran.raw")
    delivered = 2 * (plot.vector("v(in)") - plot.vector("v(out)")) / R
    assert np.max(delivered) > 1e-4
    assert np.max(np.abs(plot.vector("i(v1)") + delivered)) < 1e-8


def test_ascii_transient_equals_binary(runs):
    [binary] = read_raw(runs / "tran.raw")
    [ascii] = read_raw(runs / "tran.txt")
    assert ascii.names == binary.names
    for name in binary.names:
        assert np.allclose(ascii.vectors[name], binary.vectors[name], rtol=1e-13, atol=0)


@pytest.mark.parametrize("name", ["ac.raw", "ac.txt"])
def test_complex_ac_matches_the_rc(runs, name):
    [plot] = read_raw(runs / name)
    assert plot.plotname == "AC Analysis"
    frequency = plot.scale
    assert np.iscomplexobj(frequency) and np.all(frequency.imag == 0)
    expected = 1 / (1 + 2j * np.pi * frequency.real * TAU)
    assert np.allclose(plot.vector("v(out)"), expected, rtol=1e-6)
    assert abs(expected[-1]) < 0.05


def test_two_plots_in_one_file(runs):
    plots = read_raw(runs / "both.raw")
    assert [plot.plotname for plot in plots] == ["Transient Analysis", "AC Analysis"]
    assert not np.iscomplexobj(plots[0].scale)
    assert np.iscomplexobj(plots[1].scale)


def test_lookup_ignores_case():
    plot = Plot("t", "Transient Analysis", ["time", "v(y1)", "i(vpwr1)", "x1.net2"],
                {"time": np.zeros(2), "v(y1)": np.ones(2), "i(vpwr1)": np.full(2, 2.0),
                 "x1.net2": np.full(2, 3.0)})
    assert plot.vector("V(Y1)") is plot.vectors["v(y1)"]
    assert plot.vector("I(VPWR1)")[0] == 2.0
    assert plot.voltage("Y1")[0] == 1.0
    assert plot.voltage("X1.NET2")[0] == 3.0
    with pytest.raises(KeyError):
        plot.vector("v(y2)")


def test_missing_file_fails(tmp_path):
    with pytest.raises(RawError, match="cannot read"):
        read_raw(tmp_path / "absent.raw")


def test_empty_file_fails(tmp_path):
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawError):
        read_raw(tmp_path / "empty.raw")


@pytest.mark.parametrize("name", ["tran.raw", "ac.raw", "both.raw"])
@pytest.mark.parametrize("kept", [0.3, 0.999])
def test_truncated_binary_fails(runs, tmp_path, name, kept):
    data = (runs / name).read_bytes()
    (tmp_path / name).write_bytes(data[:int(len(data) * kept)])
    with pytest.raises(RawError):
        read_raw(tmp_path / name)


@pytest.mark.parametrize("cut", [1, 2, 200])
def test_truncated_ascii_fails(runs, tmp_path, cut):
    # One byte off cuts the final newline, two cut into the last number.
    data = (runs / "tran.txt").read_bytes().rstrip(b"\n") + b"\n"
    (tmp_path / "cut.txt").write_bytes(data[:-cut])
    with pytest.raises(RawError):
        read_raw(tmp_path / "cut.txt")


@pytest.mark.parametrize("old, new", [
    (b"No. Points:", b"No. Pints:"),
    (b"No. Variables: 5", b"No. Variables: 6"),
    (b"Flags: real", b"Flags: rea1"),
    (b"\t3\ti(v1)", b"\t9\ti(v1)"),
])
def test_garbled_header_fails(runs, tmp_path, old, new):
    data = (runs / "tran.raw").read_bytes()
    assert old in data
    (tmp_path / "bad.raw").write_bytes(data.replace(old, new, 1))
    with pytest.raises(RawError):
        read_raw(tmp_path / "bad.raw")


def test_trailing_bytes_fail(runs, tmp_path):
    data = (runs / "tran.raw").read_bytes()
    (tmp_path / "long.raw").write_bytes(data + b"\x00" * 8)
    with pytest.raises(RawError):
        read_raw(tmp_path / "long.raw")


def test_garbled_ascii_value_fails(runs, tmp_path):
    text = (runs / "tran.txt").read_text()
    position = text.index("Values:")
    garbled = text[:position] + text[position:].replace("e-", "x-", 1)
    (tmp_path / "bad.txt").write_text(garbled)
    with pytest.raises(RawError):
        read_raw(tmp_path / "bad.txt")


def test_non_finite_value_fails(runs, tmp_path):
    text = (runs / "tran.txt").read_text()
    header, values = text.split("Values:\n")
    lines = values.split("\n")
    lines[3] = "\tnan"
    (tmp_path / "nan.txt").write_text(header + "Values:\n" + "\n".join(lines))
    with pytest.raises(RawError, match="non-finite"):
        read_raw(tmp_path / "nan.txt")
