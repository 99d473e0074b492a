from dataclasses import dataclass, field

import numpy as np

from fadeage.characterise import grid

AXIS_LIMIT = 17
PERCENT = 5.0
FLOOR = 2e-12
SHARE = 0.5

GROW, CHECK, PROBE, PASSED, MISSED = "grow", "check", "probe", "passed", "missed"


class RefineError(RuntimeError):
    pass


def cell_key(slews, loads, i, j):
    return (slews[i], slews[i + 1], loads[j], loads[j + 1])


def centre(key):
    return ((key[0] + key[1]) / 2, (key[2] + key[3]) / 2)


@dataclass
class TableGrid:
    """The index of one Liberty table and where its refinement stands.

    A table grows where its second differences predict a miss, is then checked by one run at the
    middle of every cell not yet checked, and a cell that misses is probed at its edge midpoints to
    learn which axis needs the point. Cells are named by their corner values, so a cell keeps its
    check until a new point splits it.
    """

    name: str
    slews: list
    loads: list
    limit: int = AXIS_LIMIT
    phase: str = GROW
    measured: bool = False
    checked: dict = field(default_factory=dict)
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

        # Once the table has grown, the centres of its open cells are run with the new grid points.
        if self.phase == CHECK or (self.phase == GROW and self.measured):
            points |= {centre(key) for _, _, key in self.unchecked()}
        if self.phase == PROBE:
            for miss in self.misses:
                low_s, high_s, low_l, high_l = miss["cell"]
                middle_s, middle_l = centre(miss["cell"])
                points |= {(middle_s, low_l), (middle_s, high_l), (low_s, middle_l), (high_s, middle_l)}
        return points

    def values(self, value):
        return np.array([[value(slew, load) for load in self.loads] for slew in self.slews])

    def advance(self, value):
        """One step, once value(slew, load) can give every point that wanted() named."""
        if self.phase == GROW:
            self.grow(value)
        elif self.phase == CHECK:
            self.check(value)
        elif self.phase == PROBE:
            self.probe(value)
        else:
            raise RefineError(f"{self.name} is already {self.phase}")

    def grow(self, value):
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

        # The centres were measured with this round's grid points, so the check needs no round of its own.
        self.phase = CHECK
        if speculated:
            self.check(value)

    def check(self, value):
        values = self.values(value)
        self.misses = []
        for i, j, key in self.unchecked():
            slew, load = centre(key)
            run = value(slew, load)
            table = grid.bilinear(self.slews, self.loads, values, slew, load)
            allowed = grid.allowed_error(run, PERCENT, FLOOR)
            record = {"cell": key, "slew": slew, "load": load, "run": run, "table": table,
                      "error": table - run, "allowed": allowed}
            if abs(table - run) > allowed:
                self.misses.append(record)
            else:
                self.checked[key] = record
        self.notes.append(f"{len(self.slews)}x{len(self.loads)}: {len(self.misses)} of "
                          f"{len(self.misses) + len(self.checked)} checked cells miss")
        self.phase = PROBE if self.misses else PASSED

    def probe(self, value):
        values = self.values(value)
        wanted_s, wanted_l = {}, {}
        for miss in self.misses:
            low_s, high_s, low_l, high_l = miss["cell"]
            i, j = self.slews.index(low_s), self.loads.index(low_l)
            middle_s, middle_l = centre(miss["cell"])
            located = grid.Miss(i, j, middle_s, middle_l, miss["run"], miss["table"], miss["error"],
                                miss["allowed"])
            along_s, along_l = grid.probed_axes(
                located, values,
                (value(middle_s, low_l), value(middle_s, high_l)),
                (value(low_s, middle_l), value(high_s, middle_l)), PERCENT, FLOOR)
            weight = abs(miss["error"]) / miss["allowed"]
            if along_s:
                wanted_s[middle_s] = max(weight, wanted_s.get(middle_s, 0.0))
            if along_l:
                wanted_l[middle_l] = max(weight, wanted_l.get(middle_l, 0.0))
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
                "checked": len(self.checked), "misses": self.misses, "notes": self.notes}
