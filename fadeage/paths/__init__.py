import argparse
import json
import shlex
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty

from fadeage import spice
from fadeage.characterise.arcs import header_thresholds, ramp_of, ramp_start
from fadeage.kit import ROOT, KitError, kit_names, load_kit
from fadeage.kit.corner import CharacterisationError
from fadeage.kit.scope import SCOPES, corners_of, default_corners, scope_cells, source_commit
from fadeage.liberty import LibertyError, plain, read_header
from fadeage.liberty.library import liberty_path
from fadeage.paths.design import DesignError, read_design
from fadeage.paths.timing import EDGES, TimingError, read_report, run_tcl
from fadeage.paths.transistor import RERUNS, TransistorError, simulate_path
from fadeage.spice import SpiceError

DESIGNS = ROOT / "tests" / "cases" / "paths"

# The specification's bounds: the worst endpoint arrival against ngspice, and SDF read back.
ARRIVAL_BOUND = 0.10
READ_BACK_BOUND = 0.001

# The ngspice run lasts this many STA arrivals past the ramp, and four times longer when the
# endpoint has not crossed.
STOP_ARRIVALS = 4.0


class PathError(RuntimeError):
    pass


@dataclass
class PathCase:
    kit: str
    corner: object
    design: object
    library: Path
    folder: Path
    transition: float = 0.0
    load: float = 0.0
    sta: dict = field(default_factory=dict)
    sdf: dict = field(default_factory=dict)
    spice: dict = field(default_factory=dict)
    failure: str = ""
    cpu_seconds: float = 0.0

    @property
    def label(self):
        return f"{self.kit} {self.corner.name} {self.design.name}"


# judging

def relative_error(value, reference):
    if not reference > 0:
        raise PathError(f"a reference arrival of {reference:.4g} s cannot bound an error")
    return (value - reference) / reference


def worst(errors):
    """The error of largest size among (name, error) pairs, the first of a tie."""
    if not errors:
        raise PathError("no error to judge")
    return max(errors, key=lambda item: abs(item[1]))


def within(error, bound):
    return abs(error) <= bound


# inputs of a case

def library_groups(path):
    try:
        library = parse_liberty(Path(path).read_text())
    except Exception as error:
        first = str(error).splitlines()[0] if str(error) else type(error).__name__
        raise PathError(f"{path} does not parse: {first}") from None
    return {plain(cell.args[0]): cell for cell in library.get_groups("cell")}


def delay_index(cells, cell_name, pin, which):
    """One index of the first delay table of the cell's timing groups related to pin."""
    if cell_name not in cells:
        raise PathError(f"the library holds no {cell_name}")
    for output in cells[cell_name].get_groups("pin"):
        for group in output.get_groups("timing"):
            if plain(group["related_pin"]) == pin:
                table = group.get_group("cell_rise")
                return [float(value) for value in table.get_array(which)[0]]
    raise PathError(f"{cell_name} has no timing group related to {pin}")


def stimulus(case, cells, header):
    """The input transition and the endpoint load, in seconds and farads: the middle slew index of the
    first stage's arc and the middle load index of the last stage's arc."""
    stages = case.design.stages()
    slews = delay_index(cells, stages[0].cell, stages[0].input_pin, "index_1")
    loads = delay_index(cells, stages[-1].cell, stages[-1].input_pin, "index_2")
    return slews[len(slews) // 2] / header.time_scale, loads[len(loads) // 2] / header.capacitance_scale


def settings(case, header, **more):
    values = {"liberty": case.library.resolve(), "design": case.design.path.resolve(), "top": case.design.top,
              "start": case.design.start, "end": case.design.end,
              "transition": f"{case.transition * header.time_scale:.9g}",
              "load": f"{case.load * header.capacitance_scale:.9g}"}
    values.update(more)
    return values


def time_case(case, header):
    """OpenSTA's arrivals, the SDF it writes, and the arrivals of a second session that reads that SDF."""
    sdf = case.folder / f"{case.design.name}.sdf"
    text = run_tcl(case.folder / "sta", settings(case, header, sdf_out=sdf.resolve()))
    case.sta = read_report(text, case.design.start, case.design.end, header.time_scale)
    if not sdf.is_file():
        raise TimingError(f"OpenSTA wrote no {sdf}")
    text = run_tcl(case.folder / "sdf", settings(case, header, sdf_in=sdf.resolve()))
    case.sdf = read_report(text, case.design.start, case.design.end, header.time_scale)


def stage_delays(report, design):
    delays = {}
    for stage in design.stages():
        into = report.time_at(f"{stage.instance}/{stage.input_pin}")
        out = report.time_at(f"{stage.instance}/{stage.output_pin}")
        delays[stage.instance] = out - into
    return delays


def judge(case):
    """Figures of a case with both tools' results; sets case.failure for a miss."""
    figures = {"edges": {}}
    failures = []
    for edge in EDGES:
        sta, sdf, run = case.sta[edge], case.sdf[edge], case.spice[edge]
        error = relative_error(sta.arrival, run.arrival)
        read_back = relative_error(sdf.arrival, sta.arrival)
        sta_stages = stage_delays(sta, case.design)
        stages = []
        for instance, delay, transition in run.stages:
            stages.append({"instance": instance, "sta": sta_stages[instance], "ngspice": delay,
                           "ngspice_transition": transition,
                           "error": relative_error(sta_stages[instance], delay) if delay > 0 else None})
        figures["edges"][edge] = {"sta": sta.arrival, "ngspice": run.arrival, "error": error,
                                  "sdf": sdf.arrival, "read_back": read_back, "stages": stages,
                                  "input_rising": run.input_rising}
        if not within(error, ARRIVAL_BOUND):
            failures.append(f"{edge} arrival {sta.arrival * 1e12:.6g} ps against ngspice "
                            f"{run.arrival * 1e12:.6g} ps, {error * 100:+.2f}%, past {ARRIVAL_BOUND * 100:g}%")
        if not within(read_back, READ_BACK_BOUND):
            failures.append(f"{edge} arrival read back from SDF as {sdf.arrival * 1e12:.6g} ps against "
                            f"{sta.arrival * 1e12:.6g} ps, {read_back * 100:+.3f}%, past {READ_BACK_BOUND * 100:g}%")
    case.failure = "; ".join(failures)
    return figures


# ngspice

def stops_for(case, thresholds):
    longest = max(report.arrival for report in case.sta.values())
    stops = {}
    for rising in (True, False):
        ramp = ramp_of(thresholds, case.transition, rising)
        stops[rising] = ramp_start(ramp) + ramp + STOP_ARRIVALS * max(longest, ramp)
    return stops


def simulate(cases, executor):
    """Both input edges of every case, rerunning an edge that never crossed with four times the stop."""
    thresholds = {id(case): header_thresholds(case.library) for case in cases}
    wanted = {id(case): stops_for(case, thresholds[id(case)]) for case in cases}
    for attempt in range(RERUNS + 1):
        work = [case for case in cases if wanted.get(id(case))]
        if not work:
            return
        tasks = [(simulate_path, (case.design, case.corner, thresholds[id(case)], case.transition, case.load,
                                  wanted[id(case)], f"{case.corner.run_prefix}path_{case.kit}_{case.corner.name}_"
                                                    f"{case.design.name}_{attempt}"))
                 for case in work]
        results = spice.run_all(tasks, f"paths pass {attempt + 1}", executor)
        for case, (measured, uncrossed, job) in zip(work, results):
            case.cpu_seconds += job.cpu_seconds
            for run in measured:
                case.spice[run.edge] = run
            wanted[id(case)] = {rising: wanted[id(case)][rising] * 4 for rising, _ in uncrossed}
            if uncrossed and attempt == RERUNS:
                raise PathError(f"{case.label}: the endpoint never crossed after {RERUNS} reruns: {uncrossed[0][1]}")


# the gate

def cases_of(scope, kits, build_folder=None):
    cases = []
    for kit in kits:
        cells = scope_cells(scope, kit)
        names = {kit.cell_name(short) for short in cells}
        folder = DESIGNS / kit.name
        designs = sorted(folder.glob("*.v"))
        if not designs:
            raise PathError(f"no path design in {folder}")
        for corner in corners_of(kit, default_corners(scope), scope):
            for path in designs:
                design = read_design(path, kit)
                if not set(design.cells()) <= names:
                    continue
                out = (build_folder or corner.root / "paths") / kit.name / corner.name / design.name
                cases.append(PathCase(kit.name, corner, design, liberty_path(corner, cells), out))
    return cases


def prepare(case):
    if not case.library.is_file():
        raise PathError(f"{case.label}: no library {case.library}")
    header = read_header(case.library)
    case.transition, case.load = stimulus(case, library_groups(case.library), header)
    time_case(case, header)


def summary(case, figures):
    if case.failure and not figures:
        return f"{case.label}: FAIL, {case.failure}"
    parts = []
    for edge in EDGES:
        item = figures["edges"][edge]
        parts.append(f"{edge} {item['sta'] * 1e12:.5g} ps against {item['ngspice'] * 1e12:.5g} ps "
                     f"({item['error'] * 100:+.2f}%)")
    verdict = f"FAIL, {case.failure}" if case.failure else "pass"
    return f"{case.label}: {verdict}; " + ", ".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fadeage.paths",
                                     description="Time the path designs in OpenSTA and ngspice, and read "
                                                 "back the SDF that OpenSTA writes.")
    parser.add_argument("--scope", choices=SCOPES, default="ci")
    parser.add_argument("--kits", nargs="+", default=kit_names())
    parser.add_argument("--out", type=Path, help="folder of the results (default: the scope's build folder)")
    argv = sys.argv[1:] if argv is None else list(argv)
    arguments = parser.parse_args(argv)
    started = time.monotonic()

    try:
        kits = [load_kit(name) for name in arguments.kits]
        cases = cases_of(arguments.scope, kits, arguments.out)
    except (KitError, DesignError, PathError) as error:
        print(f"paths: {error}", file=sys.stderr)
        return 1

    # OpenSTA first, which also sets each ngspice run's length
    ready = []
    for case in cases:
        try:
            prepare(case)
            ready.append(case)
        except (PathError, TimingError, LibertyError, DesignError) as error:
            case.failure = str(error)
    executor = spice.make_executor()
    try:
        simulate(ready, executor)
    except (PathError, TransistorError, SpiceError, CharacterisationError) as error:
        print(f"paths: {error}", file=sys.stderr)
        return 1
    finally:
        executor.shutdown()

    records = []
    for case in cases:
        figures = {}
        if not case.failure:
            try:
                figures = judge(case)
            except (PathError, TimingError) as error:
                case.failure = str(error)
        print(summary(case, figures), flush=True)
        records.append({"kit": case.kit, "corner": case.corner.name, "vdd": case.corner.vdd,
                        "design": case.design.name, "library": str(case.library),
                        "transition": case.transition, "load": case.load,
                        "ngspice_cpu_seconds": case.cpu_seconds,
                        "status": "fail" if case.failure else "pass", "reason": case.failure, **figures})

    # worst arrival error per kit and corner
    worst_errors = {}
    for record in records:
        for edge, item in record.get("edges", {}).items():
            worst_errors.setdefault((record["kit"], record["corner"]), []).append(
                (f"{record['design']} {edge}", item["error"]))
    for (kit, corner), errors in worst_errors.items():
        name, error = worst(errors)
        print(f"paths: {kit} {corner}: worst arrival error {error * 100:+.2f}% ({name})")

    out = arguments.out or (cases[0].corner.root / "paths" if cases else Path("build/paths"))
    out.mkdir(parents=True, exist_ok=True)
    command = " ".join(["python -m fadeage.paths", *(shlex.quote(item) for item in argv)])
    (out / "paths.json").write_text(json.dumps({"command": command, "commit": source_commit(),
                                                "bound": ARRIVAL_BOUND, "read_back_bound": READ_BACK_BOUND,
                                                "cases": records}, indent=1) + "\n")
    failures = sum(bool(case.failure) for case in cases)
    print(f"paths: {len(cases)} path designs and corners, {len(cases) - failures} pass, {failures} fail, "
          f"{(time.monotonic() - started) / 60:.1f} min")
    return 1 if failures or not cases else 0


if __name__ == "__main__":
    sys.exit(main())
