import math
from dataclasses import dataclass, field

import numpy as np

from fadeage.characterise import grid

AXIS_LIMIT = 17
PERCENT = 5.0
FLOOR = 2e-12
SHARE = 0.5

# A check accepts a cell only within this share of its bound. The rest is left for the error of the check's
# run and of the entries it is held to. On the sky130 buf_8 at 1.80 V and the IHP nand3_1 at 0.31 V, runs
# on the step rule read within 5% of the bound of a converged run.
CHECK_SHARE = 0.9

# A cell is also run where its share of the bound is predicted to peak, once that peak is estimated over
# this share. The estimate scales the table's own curvature by what the log mean read. On the IHP nand3_1
# A rise delay at 0.31 V of commit 94535c6 it came to 1.18 of the bound, where a converged run read 1.30 at
# 9723 ns and 1.1 fF. An estimate that falls 22% short of the truth still runs a peak over the check's share.
PEAK_SHARE = 0.7

# The peak is sought on a lattice of this many parts of each interval.
PEAK_LATTICE = 32

GROW, CHECK, PROBE, PASSED, MISSED = "grow", "check", "probe", "passed", "missed"


class RefineError(RuntimeError):
    pass


def cell_key(slews, loads, i, j):
    return (slews[i], slews[i + 1], loads[j], loads[j + 1])


def centre(key):
    return ((key[0] + key[1]) / 2, (key[2] + key[3]) / 2)


def log_mean(low, high):
    """Where straight interpolation of a quantity that grows with the logarithm of its index misses most.

    It lies between the geometric and the arithmetic middle of the interval, and nearer the small end
    the longer the interval is. A table that bends near the small end of a long interval misses there
    more than at its arithmetic middle: the IHP nor2_2 A rise transition at 1.20 V read +7.8% at 3.8 fF
    and +3.1% at 12.2 fF in the interval from 1 to 23.4 fF, whose log mean is 7.1 fF.
    """
    if not 0 < low < high:
        raise RefineError(f"no log mean of the interval from {low} to {high}")
    return (high - low) / math.log(high / low)


def check_points(key):
    """Where the check runs a cell: the log mean of each axis interval."""
    low_s, high_s, low_l, high_l = key
    return {(log_mean(low_s, high_s), log_mean(low_l, high_l))}


def peak_point(slews, loads, values, i, j):
    """The point of cell (i, j) where the table's own curvature predicts the greatest share of the
    bound, with that share. The cell's edges count, its corners do not."""
    fractions = np.arange(PEAK_LATTICE + 1) / PEAK_LATTICE
    low_s, high_s, low_l, high_l = slews[i], slews[i + 1], loads[j], loads[j + 1]
    along_s = [low_s] + [low_s + fraction * (high_s - low_s) for fraction in fractions[1:-1]] + [high_s]
    along_l = [low_l] + [low_l + fraction * (high_l - low_l) for fraction in fractions[1:-1]] + [high_l]
    points = [(slew, load) for slew in along_s for load in along_l
              if not (slew in (low_s, high_s) and load in (low_l, high_l))]
    shares = grid.predicted_shares(slews, loads, values, i, j, points, PERCENT, FLOOR)
    best = int(np.argmax(shares))
    return points[best], float(shares[best])


def between(key, point):
    """Whether a point lies in the cell and off its corners."""
    low_s, high_s, low_l, high_l = key
    slew, load = point
    return (low_s <= slew <= high_s and low_l <= load <= high_l
            and not (slew in (low_s, high_s) and load in (low_l, high_l)))


def split(low, high, value):
    """Where a probe of a miss at value splits the interval from low to high: at the miss when it lies
    inside, at the middle when it lies on an end."""
    return value if low < value < high else (low + high) / 2


@dataclass
class TableGrid:
    """The index of one Liberty table and where its refinement stands.

    A table grows where its second differences predict a miss, and is then checked in every cell not
    yet checked, at the cell's check points and at every point of the arc already measured inside it.
    A cell whose share of the bound may peak over PEAK_SHARE elsewhere is run there in the next round
    and judged again. A cell that misses is probed on its edges through its worst point, to learn which
    axis needs the point there. Cells are named by their corner values, so a cell keeps its check until
    a new point splits it.
    """

    name: str
    slews: list
    loads: list
    limit: int = AXIS_LIMIT
    phase: str = GROW
    measured: bool = False
    checked: dict = field(default_factory=dict)
    peaks: dict = field(default_factory=dict)
    misses: list = field(default_factory=list)
    notes: list = field(default_factory=list)

    def __post_init__(self):
        self.slews = [float(value) for value in grid.axis(self.slews, f"{self.name} slews")]
        self.loads = [float(value) for value in grid.axis(self.loads, f"{self.name} loads")]
        if len(self.slews) < 3 or len(self.loads) < 3:
            raise RefineError(f"{self.name}: a table starts with three points or more on each axis")
        if len(self.slews) > self.limit or len(self.loads) > self.limit:
            raise RefineError(f"{self.name}: a table of {len(self.slews)} by {len(self.loads)} "
                              f"exceeds the limit of {self.limit} points an axis")

    @property
    def done(self):
        return self.phase in (PASSED, MISSED)

    def cells(self):
        return [(i, j, cell_key(self.slews, self.loads, i, j))
                for i in range(len(self.slews) - 1) for j in range(len(self.loads) - 1)]

    def unchecked(self):
        return [(i, j, key) for i, j, key in self.cells() if key not in self.checked]

    def wanted(self):
        """Every (slew, load) that the next step of this table reads."""
        points = {(slew, load) for slew in self.slews for load in self.loads}
        points |= set(self.peaks.values())

        # Once the table has grown, the check points of its open cells are run with the new grid points.
        if self.phase == CHECK or (self.phase == GROW and self.measured):
            for _, _, key in self.unchecked():
                points |= check_points(key)
        if self.phase == PROBE:
            for miss in self.misses:
                low_s, high_s, low_l, high_l = miss["cell"]
                split_s, split_l = miss["split"]
                points |= {(split_s, low_l), (split_s, high_l), (low_s, split_l), (high_s, split_l)}
        return points

    def values(self, value):
        return np.array([[value(slew, load) for load in self.loads] for slew in self.slews])

    def advance(self, value, known=()):
        """One step, once value(slew, load) can give every point that wanted() named. known holds the
        other points of the arc already measured, which the check also judges."""
        if self.phase == GROW:
            self.grow(value, known)
        elif self.phase == CHECK:
            self.check(value, known)
        elif self.phase == PROBE:
            self.probe(value)
        else:
            raise RefineError(f"{self.name} is already {self.phase}")

    def grow(self, value, known=()):
        values = self.values(value)
        open_cells = {(i, j) for i, j, _ in self.unchecked()}
        predicted = grid.predicted_misses(self.slews, self.loads, values, open_cells, PERCENT, FLOOR, SHARE)
        # One midpoint a cell and axis each round: a coarse grid's curvature placed several halvings
        # where the table later proved straight, and an axis then ran out of points (B10).
        wanted_s, wanted_l = {}, {}
        for i, j, ratio_s, ratio_l in predicted:
            for ratio, index, wanted, position in ((ratio_s, self.slews, wanted_s, i),
                                                   (ratio_l, self.loads, wanted_l, j)):
                if ratio > SHARE:
                    middle = (index[position] + index[position + 1]) / 2
                    wanted[middle] = max(ratio, wanted.get(middle, 0.0))
        speculated = self.measured
        self.measured = True
        if self.add(wanted_s, wanted_l, f"{len(predicted)} cells predicted to miss"):
            return

        # The check points were measured with this round's grid points, so the check needs no round of its own.
        self.phase = CHECK
        if speculated:
            self.check(value, known)

    def check(self, value, known=()):
        values = self.values(value)
        self.misses = []
        waiting = {}
        for i, j, key in self.unchecked():
            points = check_points(key) | {point for point in known if between(key, point)}
            if key in self.peaks:
                points.add(self.peaks[key])
            record = self.worst_of(values, value, key, points)
            record["judged"] = sorted(points)
            if abs(record["error"]) > CHECK_SHARE * record["allowed"]:
                self.misses.append(record)
                continue
            peak = self.peak_to_run(values, value, i, j, key)
            if peak is not None and peak not in points:
                waiting[key] = peak
            else:
                self.checked[key] = record
        self.peaks = waiting
        self.notes.append(f"{len(self.slews)}x{len(self.loads)}: {len(self.misses)} of "
                          f"{len(self.misses) + len(self.checked) + len(waiting)} checked cells miss"
                          + (f", {len(waiting)} wait for their peaks" if waiting else ""))
        self.phase = PROBE if self.misses else CHECK if waiting else PASSED

    def peak_to_run(self, values, value, i, j, key):
        """Where the cell's share of the bound is estimated to peak over PEAK_SHARE, or None.

        The predicted peak is scaled by what the log mean read over what was predicted there, when
        that is more, since the curvature of the table's neighbours can understate a cell's own.
        """
        point, predicted = peak_point(self.slews, self.loads, values, i, j)
        if predicted == 0:
            return None
        (mean,) = check_points(key)
        at_mean = float(grid.predicted_shares(self.slews, self.loads, values, i, j, [mean], PERCENT, FLOOR)[0])
        run = value(*mean)
        table = grid.bilinear(self.slews, self.loads, values, *mean)
        read = abs(table - run) / grid.allowed_error(run, PERCENT, FLOOR)
        estimate = predicted * max(1.0, read / at_mean)
        return point if estimate > PEAK_SHARE else None

    def worst_of(self, values, value, key, points):
        """The record of the point of a cell that misses most by its share of the bound."""
        records = []
        for slew, load in sorted(points):
            run = value(slew, load)
            table = grid.bilinear(self.slews, self.loads, values, slew, load)
            records.append({"cell": key, "slew": slew, "load": load, "run": run, "table": table,
                            "error": table - run, "allowed": grid.allowed_error(run, PERCENT, FLOOR),
                            "split": (split(key[0], key[1], slew), split(key[2], key[3], load))})
        return max(records, key=lambda item: abs(item["error"]) / item["allowed"])

    def recheck(self, value, known):
        """Judge the points of the arc measured since the table passed. A cell that one of them misses
        reopens the table for a probe."""
        if self.phase != PASSED:
            raise RefineError(f"{self.name} can be judged again only once it passed, not in {self.phase}")
        values = self.values(value)
        for key, record in list(self.checked.items()):
            fresh = {point for point in known if between(key, point)} - set(record["judged"])
            if not fresh:
                continue
            worst = self.worst_of(values, value, key, fresh)
            worst["judged"] = sorted(set(record["judged"]) | fresh)
            if abs(worst["error"]) > CHECK_SHARE * worst["allowed"]:
                del self.checked[key]
                self.misses.append(worst)
            else:
                record["judged"] = worst["judged"]
        if self.misses:
            self.notes.append(f"{len(self.slews)}x{len(self.loads)}: {len(self.misses)} passed cells miss at "
                              f"points measured later")
            self.phase = PROBE

    def probe(self, value):
        values = self.values(value)
        wanted_s, wanted_l = {}, {}
        for miss in self.misses:
            low_s, high_s, low_l, high_l = miss["cell"]
            i, j = self.slews.index(low_s), self.loads.index(low_l)
            split_s, split_l = miss["split"]
            located = grid.Miss(i, j, split_s, split_l, miss["run"], miss["table"], miss["error"],
                                miss["allowed"])
            along_s, along_l = grid.probed_axes(
                located, values,
                (value(split_s, low_l), value(split_s, high_l)),
                (value(low_s, split_l), value(high_s, split_l)), PERCENT, FLOOR,
                ((split_s - low_s) / (high_s - low_s), (split_l - low_l) / (high_l - low_l)))
            weight = abs(miss["error"]) / miss["allowed"]
            if along_s:
                wanted_s[split_s] = max(weight, wanted_s.get(split_s, 0.0))
            if along_l:
                wanted_l[split_l] = max(weight, wanted_l.get(split_l, 0.0))
        if self.add(wanted_s, wanted_l, f"{len(self.misses)} cells probed"):
            self.phase = GROW
            return
        self.phase = MISSED
        self.notes.append(f"{len(self.misses)} cells still miss with no room for a point")

    def add(self, wanted_s, wanted_l, reason):
        """Add the wanted midpoints within the axis limit; True when the grid changed."""
        slews, limited_s = grid.choose_points(self.slews, wanted_s, self.limit)
        loads, limited_l = grid.choose_points(self.loads, wanted_l, self.limit)
        changed = slews != self.slews or loads != self.loads
        if changed:
            self.notes.append(f"{len(self.slews)}x{len(self.loads)}: {reason}, "
                              f"now {len(slews)}x{len(loads)}")
        if limited_s or limited_l:
            self.notes.append(f"{len(slews)}x{len(loads)}: the {self.limit}-point limit kept a point out")
        self.slews, self.loads = slews, loads
        return changed

    def stop(self, reason):
        """End a table whose cells missed and were probed, a count limit of the caller having run out."""
        if self.phase != PROBE:
            raise RefineError(f"{self.name} can stop only with measured misses, not in {self.phase}")
        self.notes.append(f"stopped with {len(self.misses)} cells missing: {reason}")
        self.phase = MISSED

    def worst(self):
        """The miss of largest error over its bound, or None."""
        if not self.misses:
            return None
        return max(self.misses, key=lambda miss: abs(miss["error"]) / miss["allowed"])

    def to_json(self):
        return {"name": self.name, "slews": self.slews, "loads": self.loads, "phase": self.phase,
                "checked": len(self.checked),
                "misses": [{name: item for name, item in miss.items() if name != "judged"} for miss in self.misses],
                "notes": self.notes}
