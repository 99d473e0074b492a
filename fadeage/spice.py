import os
import re
import shutil
import string
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from fadeage.kit import ROOT, load_kit, pdk_root

DECK_DIR = Path(__file__).resolve().parent / "decks"
RUN_DIR = ROOT / "build" / "runs"
OPTIONS = "gmin=1e-15 abstol=1e-15 reltol=1e-4"


class SpiceError(RuntimeError):
    pass


@dataclass
class Job:
    name: str
    kit: str
    deck: str
    expects: list = field(default_factory=list)


@dataclass
class JobResult:
    name: str
    folder: Path
    log: str
    seconds: float


def render(template_name, **values):
    text = (DECK_DIR / template_name).read_text()
    try:
        return string.Template(text).substitute(values)
    except KeyError as missing:
        raise SpiceError(f"deck template {template_name} needs a value for {missing}") from None


def model_lines(kit, section=None):
    section = section or kit.nominal_section
    return f'.lib "{kit.model_file}" {section}'


def spice_number(value):
    return f"{value:.9g}"


def run_folder(name, runs=None):
    folder = Path(runs or RUN_DIR) / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


# ngspice prints these on a failed parse or analysis and still exits 0 in batch mode.
FAILURES = re.compile(
    r"^(error|.*\berror:|.*fatal|.*singular matrix|.*timestep too small|.*no such vector|.*unknown subckt"
    r"|.*could not find|.*measure.*failed|.*run simulation\(s\) aborted)",
    re.IGNORECASE,
)


def check_log(job, folder, log):
    bad = [line for line in log.splitlines() if FAILURES.match(line.strip())]
    if bad:
        raise SpiceError(f"ngspice run {job.name} failed (deck {folder / 'deck.sp'}): {bad[0].strip()}")
    missing = [item for item in job.expects if not (folder / item).is_file()]
    if missing:
        raise SpiceError(f"ngspice run {job.name} wrote no {', '.join(missing)} (deck {folder / 'deck.sp'})")


def run_job(job, runs=None):
    kit = load_kit(job.kit, check_files=False)
    folder = run_folder(job.name, runs)
    (folder / "deck.sp").write_text(job.deck)

    # IHP's .spiceinit loads the OSDI models and must sit beside the deck
    if kit.spiceinit:
        shutil.copy(kit.spiceinit, folder / ".spiceinit")

    env = dict(os.environ, OMP_NUM_THREADS="1", PDK_ROOT=pdk_root(), **kit.run_env)
    started = time.monotonic()
    completed = subprocess.run(
        ["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True, text=True
    )
    log = completed.stdout + completed.stderr
    (folder / "ngspice.log").write_text(log)
    if completed.returncode != 0:
        raise SpiceError(
            f"ngspice run {job.name} exited with {completed.returncode} (deck {folder / 'deck.sp'})"
        )
    check_log(job, folder, log)
    return JobResult(job.name, folder, log, time.monotonic() - started)


def printed_values(log):
    """Values that a deck printed as 'name = number'."""
    values = {}
    for line in log.splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w.\[\]#]*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def workers():
    return os.cpu_count() or 1


def make_executor(scheduler=None):
    if scheduler:
        try:
            from distributed import Client
        except ImportError:
            raise SpiceError("a Dask scheduler was given but the package 'distributed' is not installed") from None
        return Client(scheduler).get_executor()
    return ProcessPoolExecutor(max_workers=workers())


def run_all(tasks, label, executor=None, stream=sys.stderr):
    """Run (function, argument) pairs on the executor, with a progress line; return results in order."""
    own = executor is None
    executor = executor or make_executor()
    started = time.monotonic()
    results = [None] * len(tasks)
    failures = []
    try:
        futures = {executor.submit(function, *arguments): index for index, (function, arguments) in enumerate(tasks)}
        for done, future in enumerate(as_completed(futures), start=1):
            index = futures[future]
            try:
                results[index] = future.result()
            except Exception as error:
                failures.append(error)
            print(
                f"[{label}] {done}/{len(tasks)} done, {len(failures)} failed, "
                f"{time.monotonic() - started:.0f} s",
                file=stream,
                flush=True,
            )
    finally:
        if own:
            executor.shutdown()
    if failures:
        raise SpiceError(f"{len(failures)} of {len(tasks)} {label} jobs failed; first: {failures[0]}")
    return results
