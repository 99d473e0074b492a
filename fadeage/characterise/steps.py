import math
from dataclasses import dataclass, replace

import numpy as np

from fadeage.characterise import grid
from fadeage.characterise.refine import FLOOR, PERCENT

# Every output edge crosses its thresholds on steps of at most an eighth of its transition. On the sky130
# buf_8 at 1.80 V with a 4.194 ns slew into 1.41 fF, steps of a quarter, an eighth and a sixteenth read the
# transition 0.20%, 0.09% and 0.03% above a run on 1 ps steps.
STEPS_PER_TRANSITION = 8

# A pilot knows no neighbour, and at the kit's fastest slew a light load switches up to four times faster
# than the input ramp, so a pilot's first spacing is this share of the ramp.
PILOT_SPACING = 1 / (4 * STEPS_PER_TRANSITION)

# Each window reaches this many transitions before and after the expected crossings.
EDGE_SPAN = 1.5

# A delay whose bound is less than this share of its transition is a small difference of two long times,
# and the run's largest step is held to DELAY_STEP times the geometric mean of bound and transition.
# Breakpoints alone do not serve there: ngspice restarts its integration at first order after each one,
# and on the IHP nand3_1 at 0.31 V the error this left grew with the spacing, at about 0.2% of it. Edge
# windows alone thus leave about 2.3e-4 of a transition, 4.5% of the bound at this share.
SMALL_DELAY = 5e-3
DELAY_STEP = 0.5

# Such a run also takes a reltol of 1e-5. At the project's 1e-4 the IHP nand3_1 at 0.31 V read its A to Y
# rise at 9723 ns into 1 fF up to 23 ps early on largest steps of 1 to 5 ns, a third of its 76 ps bound,
# and 0.8 ps early at 1e-5 on 5 ns.
SMALL_DELAY_RELTOL = 1e-5

# A run whose grid is up to this much coarser than the rule asks on its own figures stands. The rule
# plans from neighbouring points, whose transitions differ a little from the run's own.
SLACK = 1.5


@dataclass(frozen=True)
class Window:
    """A span of a run in which no step is longer than spacing."""

    start: float
    end: float
    spacing: float


def delay_step(smallest, transition):
    """The largest step for a delay of magnitude smallest on an output transition, or None where the
    delay is no small difference and the edge windows serve."""
    if not (transition > 0 and math.isfinite(smallest)):
        raise ValueError(f"no delay step for a delay of {smallest} s and a transition of {transition} s")
    bound = grid.allowed_error(smallest, PERCENT, FLOOR)
    if bound >= SMALL_DELAY * transition:
        return None
    return DELAY_STEP * math.sqrt(bound * transition)


def planned_grid(t_input, start, stop, expected, hints=None):
    """Windows and largest step for a run, from the expected delay and transition of each copy.

    hints are the breakpoints that the run takes without windows. A copy whose edge they already step
    finely enough takes no window, because each breakpoint costs ngspice several steps.
    """
    windows, largest = [], None
    for delay, transition in expected:
        begin = max(start, t_input + delay - EDGE_SPAN * transition)
        end = min(stop, t_input + delay + EDGE_SPAN * transition)
        spacing = transition / STEPS_PER_TRANSITION
        if begin < end and (hints is None or widest_gap(hints, begin, end) > spacing):
            windows.append(Window(begin, end, spacing))
        step = delay_step(abs(delay), transition)
        if step is not None:
            largest = step if largest is None else min(largest, step)
    return tuple(windows), largest


def widest_gap(times, begin, end):
    """The longest step between the sorted times that overlaps the span from begin to end."""
    times = np.asarray(times, dtype=float)
    first = max(int(np.searchsorted(times, begin, side="right")) - 1, 0)
    last = min(int(np.searchsorted(times, end, side="left")), len(times) - 1)
    if last <= first:
        return math.inf
    return float(np.max(np.diff(times[first:last + 1])))


def step_at(time, instant):
    """The length of the step of the time grid that holds instant."""
    index = int(np.searchsorted(time, instant, side="left"))
    if not 0 < index < len(time):
        return math.inf
    return float(time[index] - time[index - 1])


def grid_misses(time, result, start):
    """What the time grid of a run leaves unresolved of one measured edge, as text; empty when resolved."""
    time = np.asarray(time, dtype=float)
    misses = []
    limit = SLACK * result.transition / STEPS_PER_TRANSITION
    for name, instant in (("delay", result.t_output), ("lower slew", result.t_lower),
                          ("upper slew", result.t_upper)):
        length = step_at(time, instant)
        if length > limit:
            misses.append(f"a step of {length:.4g} s across the {name} threshold, where the transition of "
                          f"{result.transition:.4g} s allows {limit:.4g} s")

    step = delay_step(abs(result.delay), result.transition)
    if step is not None:
        inside = time[(time >= start) & (time <= result.t_last)]
        edges = np.concatenate(([start], inside, [result.t_last]))
        widest = float(np.max(np.diff(edges)))
        if widest > SLACK * step:
            misses.append(f"a step of {widest:.4g} s before the output crossed, where a delay of "
                          f"{result.delay:.4g} s on a transition of {result.transition:.4g} s allows "
                          f"{SLACK * step:.4g} s")
    return misses


def finer_run(run, missed, start, tail):
    """The run again for the loads whose edges its grid missed, on a grid from their measured edges.

    missed holds (load, measured edge) pairs, and tail is the largest step that the run had. The first
    spacing also follows the fastest measured edge, so that inner nodes that move along the ramp are
    stepped as the rule asks of a run planned from its neighbours.
    """
    windows, largest, spacing = [], tail, run.step
    for _, result in missed:
        spacing = min(spacing, result.transition / STEPS_PER_TRANSITION)
        begin = max(start, min(result.t_output, result.t_lower, result.t_upper) - EDGE_SPAN * result.transition)
        end = min(run.stop, result.t_last + EDGE_SPAN * result.transition)
        windows.append(Window(begin, end, result.transition / STEPS_PER_TRANSITION))
        step = delay_step(abs(result.delay), result.transition)
        if step is not None:
            largest = min(largest, step)
    return replace(run, loads=[load for load, _ in missed], step=spacing, windows=tuple(windows),
                   largest_step=largest, halvings=0,
                   reltol=SMALL_DELAY_RELTOL if largest < tail else run.reltol)
