import sys
import time

# A line at most this often while jobs finish, and at least this often while none does.
QUIET_SECONDS = 15
HEARTBEAT_SECONDS = 30


def minutes(seconds):
    if seconds < 90:
        return f"{seconds:.0f} s"
    return f"{seconds / 60:.1f} min"


class Progress:
    """Progress of one pass of jobs: a count of what remains and a rough time left.

    Each job has a weight, its number of transients, and the estimate assumes that the weight
    still to come takes as long as the weight done so far. It ignores that jobs run side by side
    and that a sky130 transient costs more than an IHP one, so it can read high or low.
    """

    def __init__(self, label, total, stream=sys.stderr, clock=time.monotonic, weights=None):
        self.label = label
        self.total = total
        self.weights = list(weights) if weights is not None else [1] * total
        if len(self.weights) != total or any(weight <= 0 for weight in self.weights):
            raise ValueError(f"{label}: {total} jobs need as many positive weights, not {self.weights}")
        self.stream = stream
        self.clock = clock
        self.started = clock()
        self.printed = None
        self.done = 0
        self.weight_done = 0
        self.failed = 0

    def line(self):
        elapsed = self.clock() - self.started
        text = f"[{self.label}] {self.done} of {self.total} jobs done, {self.failed} failed, {minutes(elapsed)}"
        if 0 < self.done < self.total:
            left = elapsed * (sum(self.weights) - self.weight_done) / self.weight_done
            text += f", about {minutes(left)} left"
        elif self.done == 0 and self.total:
            text += ", no job finished yet"
        return text

    def show(self):
        print(self.line(), file=self.stream, flush=True)
        self.printed = self.clock()

    def finished(self, index, failed=False):
        self.done += 1
        self.weight_done += self.weights[index]
        self.failed += bool(failed)
        quiet = self.printed is not None and self.clock() - self.printed < QUIET_SECONDS
        if self.done == self.total or self.done == 1 or not quiet:
            self.show()

    def waiting(self):
        """Called when no job finished for a heartbeat; says so, so that no stage is silent."""
        self.show()
