import os
import re
import shutil
import string
import subprocess
import sys
import time
from concurrent.futures import FIRST_COMPLETED, Future, InvalidStateError, ProcessPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path

from fadeage.kit import ROOT, load_kit, pdk_root
from fadeage.progress import HEARTBEAT_SECONDS, Progress
from fadeage.spice.extract import kit_extract

DECK_DIR = Path(__file__).resolve().parent / "decks"
RUN_DIR = ROOT / "build" / "runs"
OPTIONS = "gmin=1e-15 abstol=1e-15 reltol=1e-4"
RELTOL = 1e-4


class SpiceError(RuntimeError):
    pass


@dataclass
class Job:
    """One ngspice run. Lines of ngspice.err that match a pattern of tolerated do not fail the run:
    they come back in the result, and the caller must account for every one."""

    name: str
    kit: str
    deck: str
    expects: list = field(default_factory=list)
    tolerated: tuple = ()


@dataclass
class JobResult:
    name: str
    folder: Path
    log: str
    seconds: float
    cpu_seconds: float
    tolerated: list = field(default_factory=list)


def render(template_name, **values):
    text = (DECK_DIR / template_name).read_text()
    try:
        return string.Template(text).substitute(values)
    except KeyError as missing:
        raise SpiceError(f"deck template {template_name} needs a value for {missing}") from None


def model_lines(kit, section=None, extract=False):
    """The line that loads a section of the kit's models. A caller that passes extract=True gets the
    run-time extract of the section where the kit allows one, and the whole file elsewhere."""
    section = section or kit.nominal_section
    library = kit_extract(kit, section) if extract and kit.model_extract else kit.model_file
    return f'.lib "{library}" {section}'


def spice_number(value):
    return f"{value:.9g}"


def run_folder(name, runs=None):
    folder = Path(runs or RUN_DIR) / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


# ngspice 45 took an alter line of 1003 words here and refused one of 1004 with "alter: too many args.",
# going on with the old values. It also splits "=" and brackets off as words of their own, so our count
# of words between blanks can fall short of its count, and the limit keeps a wide margin.
CONTROL_WORDS = 800

# On stdout ngspice reports failed measures and operating points it could not solve. The other words
# belong to its failure messages on stderr and are looked for here too, in case one changes stream.
OUTPUT_FAILURES = re.compile(
    r"\bfailed\b|^\s*error\b(?!\s*=)|fatal|aborted|timestep too small|singular matrix|no such"
    r"|not available|unknown subckt|could not find|too many args",
    re.IGNORECASE,
)

# Good runs on either kit print nothing on stderr but these two lines, so every other line there fails
# the run. Dynamic gmin stepping solves an operating point that plain Newton missed and ends at the
# deck's own gmin. The IHP mux2_1 at 1.20 V needs it in its leakage and arc runs. The other convergence
# aids print a warning, and that warning fails the run.
HARMLESS_ERRORS = {
    "Note: Starting dynamic gmin stepping",
    "Note: Dynamic gmin stepping completed",
}


def check_control(job, deck_path):
    inside = False
    for number, line in enumerate(deck_path.read_text().splitlines(), start=1):
        command = line.strip().lower()
        words = len(line.split())
        if command.startswith(".control"):
            inside = True
        elif command.startswith(".endc"):
            inside = False
        elif inside and words > CONTROL_WORDS:
            raise SpiceError(f"ngspice run {job.name}: line {number} of deck {deck_path} holds {words} words, "
                             f"more than the {CONTROL_WORDS} that a control line may hold")


def read_logs(job, folder):
    logs = []
    for path in (folder / "ngspice.log", folder / "ngspice.err"):
        if not path.is_file():
            raise SpiceError(f"ngspice run {job.name} left no {path.name} (deck {folder / 'deck.sp'})")
        logs.append(path.read_text(errors="replace"))
    return logs


def failed_lines(output, errors, tolerated=()):
    """Lines of a failed command, each with the name of the log that holds it, and the tolerated lines."""
    found, kept = [], []
    for line in output.splitlines():
        # the title line repeats the deck's first line, whatever words it holds
        if line.startswith("Circuit: "):
            continue
        if OUTPUT_FAILURES.search(line):
            found.append(("ngspice.log", line.strip()))
    for line in errors.splitlines():
        if any(re.search(pattern, line.strip()) for pattern in tolerated):
            kept.append(line.strip())
        elif line.strip() and line.strip() not in HARMLESS_ERRORS:
            found.append(("ngspice.err", line.strip()))
    return found, kept


def check_log(job, folder, returncode=0):
    output, errors = read_logs(job, folder)
    deck = folder / "deck.sp"
    found, kept = failed_lines(output, errors, job.tolerated)
    if found:
        log, line = found[0]
        more = f", and {len(found) - 1} more failure lines" if len(found) > 1 else ""
        raise SpiceError(f"ngspice run {job.name} failed (deck {deck}): {log} says '{line}'{more}")
    if returncode < 0:
        raise SpiceError(f"ngspice run {job.name} was stopped by signal {-returncode} (deck {deck})")
    if returncode > 0:
        raise SpiceError(f"ngspice run {job.name} exited with {returncode} (deck {deck})")
    if not output.strip():
        raise SpiceError(f"ngspice run {job.name} printed nothing to ngspice.log (deck {deck})")
    missing = [item for item in job.expects if not (folder / item).is_file()]
    if missing:
        raise SpiceError(f"ngspice run {job.name} wrote no {', '.join(missing)} (deck {deck})")
    return output, kept


def run_job(job, runs=None):
    kit = load_kit(job.kit, check_files=False)
    folder = run_folder(job.name, runs)
    deck = folder / "deck.sp"
    deck.write_text(job.deck)
    check_control(job, deck)

    # IHP's .spiceinit loads the OSDI models and must sit beside the deck
    if kit.spiceinit:
        shutil.copy(kit.spiceinit, folder / ".spiceinit")

    env = dict(os.environ, OMP_NUM_THREADS="1", PDK_ROOT=pdk_root(), **kit.run_env)
    started = time.monotonic()
    with open(folder / "ngspice.log", "w") as output, open(folder / "ngspice.err", "w") as errors:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                                   stdin=subprocess.DEVNULL, stdout=output, stderr=errors)

        # wait4 gives this child's own CPU time, which RUSAGE_CHILDREN cannot when threads share the process
        try:
            _, status, usage = os.wait4(process.pid, 0)
        except BaseException:
            process.kill()
            process.wait()
            raise
        process.returncode = os.waitstatus_to_exitcode(status)
    seconds = time.monotonic() - started

    log, kept = check_log(job, folder, process.returncode)
    return JobResult(job.name, folder, log, seconds, usage.ru_utime + usage.ru_stime, kept)


def printed_values(log):
    """Values that a deck printed as 'name = number'."""
    values = {}
    for line in log.splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w.\[\]#]*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def workers():
    # os.cpu_count() counts the whole machine, also under taskset
    if hasattr(os, "sched_getaffinity"):
        return len(os.sched_getaffinity(0))
    return os.cpu_count() or 1


# A scheduler on our own network answers well within a second. Dask's default of 30 s would only
# delay the message when the address is wrong. The same time bounds the wait for a first worker.
CONNECT_SECONDS = 15


class DaskExecutor:
    """The executor of a Dask client, which closes the client when it shuts down."""

    def __init__(self, client, address):
        self.client = client
        self.address = address

        # Dask gives identical calls one key and runs them once, so a job run again would not run.
        self.executor = client.get_executor(pure=False)

    def submit(self, function, *arguments, **keywords):
        sent = self.executor.submit(function, *arguments, **keywords)
        answer = Future()
        answer.add_done_callback(lambda _: self.cancel(answer, sent))
        sent.add_done_callback(lambda _: self.settle(answer, sent))
        return answer

    @staticmethod
    def cancel(answer, sent):
        if answer.cancelled():
            sent.cancel()

    def settle(self, answer, sent):
        # Dask cancels every job when it loses the scheduler, and the CancelledError of such a job
        # would escape run_all's count of failures, so the job fails with a SpiceError instead.
        try:
            if sent.cancelled():
                answer.set_exception(SpiceError(f"the Dask scheduler at {self.address} was lost "
                                                f"with jobs still to run"))
            elif sent.exception() is not None:
                answer.set_exception(sent.exception())
            else:
                answer.set_result(sent.result())
        except InvalidStateError:
            pass

    def shutdown(self, wait=True, cancel_futures=False):
        try:
            self.executor.shutdown(wait=wait and not cancel_futures)
        finally:
            self.client.close()


def check_scheduler_address(address):
    from distributed.comm.addressing import get_address_host_port

    try:
        _, port = get_address_host_port(address)
    except ValueError as error:
        raise SpiceError(f"'{address}' is not a Dask scheduler address like tcp://HOST:8786 ({error})") from None
    if not 0 < port < 65536:
        raise SpiceError(f"'{address}' is not a Dask scheduler address, as port {port} is out of range")


def connect_scheduler(address):
    try:
        from distributed import Client
    except ImportError:
        raise SpiceError("a Dask scheduler was given but the package 'distributed' is not installed") from None
    check_scheduler_address(address)

    started = time.monotonic()
    try:
        client = Client(address, timeout=CONNECT_SECONDS, set_as_default=False)
    except OSError:
        raise SpiceError(f"no Dask scheduler answered at {address} "
                         f"after {time.monotonic() - started:.0f} s") from None
    except ValueError as error:
        raise SpiceError(f"Dask refused the scheduler address {address} ({error})") from None

    # Jobs sent to a scheduler without workers would wait for ever.
    started = time.monotonic()
    try:
        client.wait_for_workers(1, timeout=CONNECT_SECONDS)
    except OSError:
        client.close()
        raise SpiceError(f"the Dask scheduler at {address} had no worker after "
                         f"{time.monotonic() - started:.0f} s") from None
    return DaskExecutor(client, address)


def make_executor(scheduler=None):
    if scheduler is not None:
        return connect_scheduler(scheduler)
    return ProcessPoolExecutor(max_workers=workers())


def run_all(tasks, label, executor=None, stream=sys.stderr, weights=None):
    """Run (function, argument) pairs on the executor, with progress lines; return results in order.

    weights, one a task, say how much work each is, for the estimate of the time left."""
    own = executor is None
    executor = executor or make_executor()
    progress = Progress(label, len(tasks), stream, weights=weights)
    results = [None] * len(tasks)
    failures = []
    try:
        futures = {executor.submit(function, *arguments): index for index, (function, arguments) in enumerate(tasks)}
        pending = set(futures)
        while pending:
            finished, pending = wait(pending, timeout=HEARTBEAT_SECONDS, return_when=FIRST_COMPLETED)
            if not finished:
                progress.waiting()
            for future in finished:
                index = futures[future]
                try:
                    results[index] = future.result()
                    progress.finished(index)
                except Exception as error:
                    failures.append(error)
                    progress.finished(index, failed=True)
    finally:
        if own:
            executor.shutdown()
    if failures:
        raise SpiceError(f"{len(failures)} of {len(tasks)} {label} jobs failed; first: {failures[0]}")
    return results
