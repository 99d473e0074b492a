import re
import sys
from dataclasses import dataclass
from pathlib import Path

# signoff checks that judge accuracy, and our own gates of the architecture's gate table
SIGNOFF_ACCURACY_CHECKS = {"arcs", "reference"}
OWN_ACCURACY_GATES = {
    "unseen_points", "solver_accuracy", "solver_sigma", "solver_leakage", "timed_paths", "mapping",
    "sdf", "nand3_stress", "drawn_mismatch", "repeated_draws", "kit_median",
}
KEY = re.compile(r"^[A-Za-z0-9_.*\-]+:[A-Za-z0-9_\-]+(:\S+)?$")


class PendingError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    key: str
    reason: str
    line: int

    @property
    def name(self):
        return self.key.split(":")[0]

    @property
    def check(self):
        return self.key.split(":")[1]


def read_pending(path):
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path} is missing")
    rows = []
    for number, text in enumerate(path.read_text().splitlines(), start=1):
        stripped = text.strip()
        if not stripped or stripped.startswith("#"):
            continue
        parts = stripped.split(None, 1)
        if len(parts) < 2 or not KEY.match(parts[0]):
            raise PendingError(f"{path}:{number}: a row is NAME:CHECK[:ITEM] and a reason, not '{stripped}'")
        rows.append(Row(parts[0], parts[1].strip(), number))
    keys = [row.key for row in rows]
    repeated = sorted({key for key in keys if keys.count(key) > 1})
    if repeated:
        raise PendingError(f"{path}: rows repeated: {', '.join(repeated)}")
    return rows


def accuracy_rows(rows):
    """Rows that would hold an accuracy gate open, which the project never allows."""
    bad = []
    for row in rows:
        if row.check in SIGNOFF_ACCURACY_CHECKS or row.check in OWN_ACCURACY_GATES:
            bad.append(row)
    return bad


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = argv[0] if argv else "signoff/pending"
    try:
        rows = read_pending(path)
    except PendingError as error:
        print(f"pending: {error}", file=sys.stderr)
        return 1
    print(f"{path}: {len(rows)} open rows")
    for row in rows:
        print(f"  {row.key}  {row.reason}")
    bad = accuracy_rows(rows)
    if bad:
        for row in bad:
            print(f"pending: line {row.line} holds the accuracy gate {row.key} open", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
