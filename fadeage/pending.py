import fnmatch
import re
import sys
from dataclasses import dataclass
from pathlib import Path

PROJECT = "fadeage"
KEY = re.compile(r"^[A-Za-z0-9_.*\-]+:[A-Za-z0-9_\-]+(:\S+)?$")

# Accuracy figures and gates. The mapping and path gates never stand on the list either (DR20), so a ci
# cell left out of a library fails CI through them.
SIGNOFF_ACCURACY_CHECKS = {"arcs", "reference"}
FIGURE_STEMS = ("delay", "slew", "transition", "midpoint", "between", "densif", "median")
LIBERTY_TABLES = ("cell_rise", "cell_fall")
OWN_ACCURACY_GATES = (
    "unseen_points", "solver_accuracy", "solver_sigma", "solver_leakage", "timed_paths", "sdf",
    "nand3_stress", "drawn_mismatch", "repeated_draws", "mapping", "paths", "solver",
)

# A cell left out of a library may stand with its measured error in the reason.
LEFT_OUT_CELL = re.compile(r"^[^/]+/[^/]+/present$")


class PendingError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    key: str
    reason: str
    line: int

    @property
    def name(self):
        return self.key.split(":", 2)[0]

    @property
    def check(self):
        return self.key.split(":", 2)[1]

    @property
    def item(self):
        parts = self.key.split(":", 2)
        return parts[2] if len(parts) == 3 else ""


def read_pending(path):
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path} is missing")

    rows = []
    for number, text in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        stripped = text.strip()
        if not stripped or stripped.startswith("#"):
            continue
        parts = stripped.split(None, 1)
        if len(parts) < 2 or not KEY.match(parts[0]):
            raise PendingError(f"{path}:{number}: a row is NAME:CHECK[:ITEM] and a reason, not '{stripped}'")
        rows.append(Row(parts[0], parts[1].strip(), number))

    first = {}
    for row in rows:
        if row.key in first:
            raise PendingError(f"{path}:{row.line}: {row.key} repeats the row of line {first[row.key]}")
        first[row.key] = row.line
    return rows


def listed_items(path, check):
    """The items of the project's own rows of one check, such as the libraries of fadeage:mapping:LIBRARY."""
    return {row.item for row in read_pending(path) if row.name == PROJECT and row.check == check and row.item}


def words(text):
    return [word for word in re.split(r"[^a-z0-9]+", text.lower()) if word]


def holds_phrase(tokens, phrase):
    wanted = words(phrase)
    return any(tokens[start:start + len(wanted)] == wanted for start in range(len(tokens)))


def names_accuracy_figure(row):
    if row.check in SIGNOFF_ACCURACY_CHECKS:
        return True
    if row.name != PROJECT and row.check == "liberty" and LEFT_OUT_CELL.match(row.item):
        return False

    tokens = words(row.check) + words(row.item)
    if any(token.startswith(stem) for token in tokens for stem in FIGURE_STEMS):
        return True
    return any(holds_phrase(tokens, phrase) for phrase in LIBERTY_TABLES + OWN_ACCURACY_GATES)


def accuracy_rows(rows):
    """Rows that would hold an accuracy figure open, which the project never allows."""
    return [row for row in rows if names_accuracy_figure(row)]


def configuration_names(directory):
    names = {path.name[:-len(".toml")] for path in Path(directory).glob("*.toml")
             if not path.name.endswith(".limits.toml")}
    return names | {f"{name}-full" for name in names}


def unknown_configuration_rows(rows, directory):
    """Rows under a NAME that is neither the project nor a configuration or its -full counterpart."""
    names = configuration_names(directory)
    return [row for row in rows
            if row.name != PROJECT and not any(fnmatch.fnmatchcase(name, row.name) for name in names)]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = Path(argv[0] if argv else "signoff/pending")
    try:
        rows = read_pending(path)
    except PendingError as error:
        print(f"pending: {error}", file=sys.stderr)
        return 1

    print(f"{path}: {len(rows)} open rows")
    for row in rows:
        print(f"  {row.key}  {row.reason}")

    failed = False
    for row in accuracy_rows(rows):
        print(f"pending: {path}:{row.line}: {row.key} names an accuracy figure, which never stands on the list",
              file=sys.stderr)
        failed = True
    for row in unknown_configuration_rows(rows, path.parent):
        print(f"pending: {path}:{row.line}: {row.name} is no configuration in {path.parent} "
              f"nor the -full counterpart of one", file=sys.stderr)
        failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
