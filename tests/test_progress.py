import io

import pytest

from fadeage.progress import QUIET_SECONDS, Progress, minutes


class Clock:
    def __init__(self):
        self.now = 0.0

    def __call__(self):
        return self.now


def make(total=4, weights=None):
    clock, stream = Clock(), io.StringIO()
    return Progress("round1 pass 1", total, stream, clock, weights), clock, stream


def test_the_first_and_last_jobs_always_print():
    progress, clock, stream = make(total=3)
    for index in range(3):
        clock.now += 1
        progress.finished(index)
    lines = stream.getvalue().splitlines()
    assert lines[0].startswith("[round1 pass 1] 1 of 3 jobs done, 0 failed, 1 s, about 2 s left")
    assert lines[-1] == "[round1 pass 1] 3 of 3 jobs done, 0 failed, 3 s"
    assert len(lines) == 2


def test_a_line_is_held_back_inside_the_quiet_time_and_printed_just_past_it():
    progress, clock, stream = make(total=4)
    progress.finished(0)
    clock.now = QUIET_SECONDS - 0.1
    progress.finished(1)
    assert len(stream.getvalue().splitlines()) == 1
    clock.now = QUIET_SECONDS + 0.1
    progress.finished(2)
    assert len(stream.getvalue().splitlines()) == 2


def test_time_left_follows_the_mean_of_finished_jobs():
    progress, clock, _ = make(total=10)
    clock.now = 120
    progress.finished(0)
    progress.finished(1)
    assert "2 of 10 jobs done" in progress.line()
    assert progress.line().endswith("about 8.0 min left")


def test_time_left_follows_the_weight_of_the_jobs_done():
    progress, clock, _ = make(total=3, weights=[200, 100, 100])
    clock.now = 120
    progress.finished(0)
    assert progress.line().endswith("about 2.0 min left")

    progress, clock, _ = make(total=3, weights=[200, 100, 100])
    clock.now = 120
    progress.finished(2)
    assert progress.line().endswith("about 6.0 min left")


def test_weights_must_fit_the_jobs():
    with pytest.raises(ValueError, match="3 jobs need as many positive weights"):
        make(total=3, weights=[1, 2])
    with pytest.raises(ValueError):
        make(total=2, weights=[1, 0])


def test_failures_are_counted_and_a_wait_is_reported():
    progress, clock, stream = make(total=2)
    clock.now = 30
    progress.waiting()
    assert stream.getvalue().splitlines()[-1].endswith("no job finished yet")
    progress.finished(0, failed=True)
    assert "1 failed" in stream.getvalue().splitlines()[-1]


def test_minutes():
    assert minutes(89) == "89 s"
    assert minutes(91) == "1.5 min"
