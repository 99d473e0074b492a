import numpy as np
import pytest

from fadeage import characterise
from fadeage import arcs
from fadeage.arcs import hint_times, padded, pwl_ramp
from fadeage.corner import Corner


def test_hints_start_fine_and_grow_after_the_ramp():
    times = np.array(hint_times(start=1e-9, ramp=1e-9, first=1e-12, stop=1e-6, growth=1.05))
    assert times[0] == 0.0 and times[1] == 1e-9 and times[-1] == 1e-6
    assert np.all(np.diff(times) > 0)
    steps = np.diff(times[1:-1])
    assert steps[0] == pytest.approx(1e-12, rel=1e-9, abs=0)
    assert steps[1] == pytest.approx(1.05e-12, rel=1e-9, abs=0)
    # far beyond the ramp the spacing keeps growing by the same factor
    assert steps[-1] / steps[-2] == pytest.approx(1.05, rel=1e-9, abs=0)


def test_hints_along_a_slow_ramp_stay_within_its_share():
    ramp = 100e-6
    times = np.array(hint_times(start=5e-6, ramp=ramp, first=1e-9, stop=400e-6, growth=1.05))
    inside = times[(times >= 5e-6) & (times <= 5e-6 + ramp)]
    assert np.max(np.diff(inside)) <= ramp / arcs.RAMP_POINTS * (1 + 1e-9)
    # just past the ramp end the spacing is free to grow again
    after = np.diff(times[times > 5e-6 + ramp])
    assert after.max() > 2 * ramp / arcs.RAMP_POINTS


def test_corner_names_follow_the_liberty_file_names():
    assert Corner("sky130", 0.6, 25).name == "tt_0v60_25C_fresh"
    assert Corner("ihp-sg13g2", 1.2, 25).library_name == "fadeage_ihp-sg13g2_tt_1v20_25C_fresh"
    assert Corner("sky130", 0.55, 25, age="10y").name == "tt_0v55_25C_10y"


def test_a_run_holds_one_to_seven_loads():
    assert padded([1e-15, 2e-15]) == [1e-15, 2e-15] + [2e-15] * 5
    with pytest.raises(arcs.CharacterisationError):
        padded([])
    with pytest.raises(arcs.CharacterisationError):
        padded([1e-15] * 8)


def test_ramps_run_the_right_way():
    assert pwl_ramp(1e-9, 2e-9, True, 0.6) == "[ 0 0 1e-09 0 3e-09 0.6 ]"
    assert pwl_ramp(1e-9, 2e-9, False, 0.6) == "[ 0 0.6 1e-09 0.6 3e-09 0 ]"


def test_a_fast_ramp_takes_no_breakpoints_finer_than_the_first():
    times = np.array(hint_times(start=1e-12, ramp=10e-12, first=1e-12, stop=1e-9, growth=1.05))
    assert np.min(np.diff(times[1:-1])) >= 1e-12 * (1 - 1e-9)


def test_sessions_deal_out_every_run_once():
    runs = list(range(44))
    parts = characterise.sessions(runs)
    assert len(parts) == 5 and max(len(part) for part in parts) <= characterise.RUNS_PER_SESSION
    assert sorted(run for part in parts for run in part) == runs
    # neighbouring runs, which share a slew, go to different sessions
    assert parts[0][:2] == [0, 5]
    assert characterise.sessions([7]) == [[7]]


def test_no_hint_falls_a_hair_from_a_ramp_corner():
    # this start, ramp and first put a hint 1e-24 s from the ramp end before the filter
    start, ramp, first = 1e-11, 3e-11, 1e-12
    times = np.array(hint_times(start=start, ramp=ramp, first=first, stop=2e-10, growth=1.0))
    assert start + ramp in times and start in times and times[-1] == 2e-10
    assert np.min(np.diff(times)) >= first / 2 * (1 - 1e-9)
