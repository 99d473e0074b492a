import argparse
import json
import os
import re
import shlex
import shutil
import signal
import subprocess
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty

from fadeage.kit import ROOT
from fadeage.kit.scope import source_commit
from fadeage.liberty import plain

DESIGN = ROOT / "tests" / "cases" / "mapping_design.v"
TOP = "compare_add"
STA_SCRIPT = ROOT / "sta" / "mapping.tcl"
ABC_WRAPPER = ROOT / "sta" / "run-abc"
TIMEOUT = 120

ABC_TROUBLE = re.compile(r"error|cannot|not found|assertion", re.IGNORECASE)
STA_PROBLEM = re.compile(r"\b(warning|error)\b", re.IGNORECASE)
STA_PATH_LINES = ("Startpoint:", "data arrival time")


class MappingError(Exception):
    pass


class ToolTimeout(MappingError):
    pass


@dataclass
class Result:
    library: str
    path: Path
    folder: Path
    cells: Counter = field(default_factory=Counter)
    reason: str = ""
    timed_out: bool = False

    @property
    def mapped(self):
        return not self.reason

    @property
    def status(self):
        return "pass" if self.mapped else "fail"


def library_cells(path):
    """The library's name and the names of its cells, from our own Liberty file."""
    path = Path(path)
    if not path.is_file():
        raise MappingError(f"{path} is missing")
    text = path.read_text(encoding="utf-8", errors="replace")
    try:
        library = parse_liberty(text)
    except Exception as error:
        first = str(error).splitlines()[0] if str(error) else type(error).__name__
        raise MappingError(f"{path} does not parse: {first}") from None
    if library.group_name != "library" or not library.args:
        raise MappingError(f"{path} holds no named library group")

    cells = {plain(cell.args[0]) for cell in library.get_groups("cell") if cell.args}
    if not cells:
        raise MappingError(f"{path} holds no cell")
    return plain(library.args[0]), cells


def yosys_script(liberty, design, top):
    liberty = Path(liberty).resolve()
    return "\n".join([
        f'read_liberty -lib "{liberty}"',
        f'read_verilog "{Path(design).resolve()}"',
        f"synth -top {top} -flatten -noabc",
        # ABC reads the Liberty file itself. Yosys would otherwise convert it once into an SCL
        # file under TMPDIR and reuse that while it is no older than the library to the second.
        "libcache -scl -disable",
        # Named by -exe, ABC runs once per call from its script file. Yosys drives its own
        # yosys-abc through a pipe instead, and that hung with TERM unset.
        f'abc -exe "{ABC_WRAPPER}" -liberty "{liberty}"',
        "opt_clean -purge",
        f'stat -liberty "{liberty}"',
        "write_json mapped.json",
        "write_verilog -noattr -noexpr -nohex -nodec mapped.v",
        "",
    ])


def sta_script(liberty, netlist, top):
    return "\n".join([
        f"set liberty {{{Path(liberty).resolve()}}}",
        f"set netlist {{{Path(netlist).resolve()}}}",
        f"set top {top}",
        f"source {{{STA_SCRIPT}}}",
        "",
    ])


def run_tool(command, folder, log_name, timeout):
    """Run a tool in folder with its output in log_name. Returns the exit code and the log text."""
    log_path = Path(folder) / log_name
    with open(log_path, "w") as log:
        try:
            process = subprocess.Popen(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                       stdin=subprocess.DEVNULL, start_new_session=True)
        except FileNotFoundError:
            raise MappingError(f"{command[0]} is not on PATH") from None
        try:
            code = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            # Yosys runs ABC as a child, so the whole session goes.
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise ToolTimeout(f"{command[0]} timed out after {timeout} s") from None
    return code, log_path.read_text(errors="replace")


def yosys_failure(log):
    """One line saying why Yosys stopped, preferring ABC's reason for refusing the library."""
    lines = [line.strip() for line in log.splitlines() if line.strip()]
    for line in lines:
        if "cannot be used" in line:
            return f"ABC refuses the library: {line.removeprefix('ABC: ')}"
    # ABC's warnings come before its failure, and some of them say "cannot".
    said = [line.removeprefix("ABC: ") for line in lines if line.startswith("ABC: ")]
    for line in said:
        if ABC_TROUBLE.search(line) and not line.lower().startswith("warning"):
            return f"ABC fails: {line}"
    for line in lines:
        if line.startswith("ERROR:"):
            return f"Yosys stops: {line.removeprefix('ERROR: ')}"
    return "Yosys stops without an ERROR line"


def mapped_counts(json_path, top):
    """Instances per cell type in the top module of Yosys's JSON netlist."""
    json_path = Path(json_path)
    if not json_path.is_file():
        raise MappingError(f"Yosys wrote no {json_path.name}")
    try:
        modules = json.loads(json_path.read_text())["modules"]
        cells = modules[top]["cells"]
        return Counter(cell["type"] for cell in cells.values())
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise MappingError(f"{json_path.name} holds no cells of module {top}: {error!r}") from None


def foreign_cells(counts, cells):
    """Mapped cell types that are not cells of the library, Yosys's internal cells among them."""
    return sorted(name for name in counts if name not in cells)


def sta_failure(log):
    for line in log.splitlines():
        if STA_PROBLEM.search(line):
            return f"OpenSTA: {line.strip()}"
    if not all(mark in log for mark in STA_PATH_LINES):
        return "OpenSTA reports no path"
    return None


def describe(counts):
    total = sum(counts.values())
    listing = ", ".join(f"{name} {counts[name]}" for name in sorted(counts))
    return f"{total} cells: {listing}"


def map_library(path, folder, design=DESIGN, top=TOP, timeout=TIMEOUT):
    """Map the design onto one library and read the result in OpenSTA. Never raises for the library's faults."""
    path = Path(path)
    folder = Path(folder).resolve()
    result = Result(path.stem, path, folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    try:
        result.library, cells = library_cells(path)

        # Yosys and ABC
        # Yosys keeps the TMPDIR of our environment, however long. Its length mattered only on the pipe
        # to yosys-abc, where readline with TERM unset cut the echo of the source line short.
        (folder / "yosys.ys").write_text(yosys_script(path, design, top))
        code, log = run_tool(["yosys", "-s", "yosys.ys"], folder, "yosys.log", timeout)
        if code != 0:
            raise MappingError(yosys_failure(log))

        result.cells = mapped_counts(folder / "mapped.json", top)
        if not result.cells:
            raise MappingError("Yosys mapped no cell")
        foreign = foreign_cells(result.cells, cells)
        if foreign:
            listing = ", ".join(f"{name} {result.cells[name]}" for name in foreign)
            raise MappingError(f"mapped cells not in the library: {listing}")

        # OpenSTA
        (folder / "run.tcl").write_text(sta_script(path, folder / "mapped.v", top))
        code, log = run_tool(["sta", "-no_init", "-no_splash", "-exit", "run.tcl"], folder, "sta.log", timeout)
        failure = sta_failure(log)
        if failure:
            raise MappingError(failure)
        if code != 0:
            raise MappingError(f"OpenSTA exits with {code}")
    except ToolTimeout as error:
        result.reason = str(error)
        result.timed_out = True
    except MappingError as error:
        result.reason = str(error)
    return result


def summary_line(result):
    if result.mapped:
        return f"{result.library}: pass, {describe(result.cells)}"
    return f"{result.library}: FAIL, {result.reason}"


def command_text(argv):
    return " ".join(["python -m fadeage.liberty.mapping", *(shlex.quote(str(item)) for item in argv)])


def report(results, command):
    return {
        "command": command,
        "commit": source_commit(),
        "design": str(DESIGN.relative_to(ROOT)),
        "top": TOP,
        "libraries": {
            result.library: {
                "file": str(result.path),
                "status": result.status,
                "cells": dict(sorted(result.cells.items())),
                "total": sum(result.cells.values()),
                "reason": result.reason,
                "timed_out": result.timed_out,
            }
            for result in results
        },
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fadeage.liberty.mapping",
                                     description="Map a small design onto each library with Yosys and read it in OpenSTA.")
    parser.add_argument("libraries", nargs="+", type=Path, metavar="LIB.lib")
    parser.add_argument("--out", required=True, type=Path, metavar="FOLDER")
    parser.add_argument("--timeout", type=float, default=TIMEOUT, help="seconds for each tool run")
    argv = sys.argv[1:] if argv is None else list(argv)
    arguments = parser.parse_args(argv)

    stems = Counter(path.stem for path in arguments.libraries)
    repeated = sorted(stem for stem, count in stems.items() if count > 1)
    if repeated:
        print(f"mapping: more than one library file is named {', '.join(repeated)}", file=sys.stderr)
        return 1

    results = []
    for path in arguments.libraries:
        result = map_library(path, arguments.out / path.stem, timeout=arguments.timeout)
        print(summary_line(result), flush=True)
        results.append(result)

    arguments.out.mkdir(parents=True, exist_ok=True)
    (arguments.out / "mapping.json").write_text(json.dumps(report(results, command_text(argv)), indent=2) + "\n")

    failures = sum(not result.mapped for result in results)
    timeouts = sum(result.timed_out for result in results)
    print(f"mapping: {len(results)} libraries, {len(results) - failures} pass, {failures} failures, "
          f"{timeouts} tool runs timed out")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
