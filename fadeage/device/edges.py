from dataclasses import dataclass

import numpy as np

from fadeage import spice
from fadeage.device import geometry as shapes
from fadeage.kit import KitError, load_kit
from fadeage.spice import raw

# Every edge of the charge grid is one leg of half a cosine, so each node is passed at zero speed and the
# trapezoid sum of a leg's current converges fast. On three chunks of the sky130 pfet w=1 um, legs of 0.1 ns
# in 20 steps moved no edge by more than 0.07 aC from legs of 1 ns in 40 steps, and 10 steps moved one by
# 0.35 aC.
LEG = 1e-10
STEPS = 20

TERMINALS = ("d", "g", "s", "b")
MOVED = {"vgs": "g", "vds": "d", "vbs": "b"}
KINDS = ("capacitance", "transient")


class EdgeError(RuntimeError):
    pass


def charge_edges(kit):
    """How the kit's charge-grid edges are integrated: 'capacitance', by cubic Hermite quadrature of the
    AC capacitances, or 'transient', by a transient that drives each grid line up and down."""
    try:
        kind = kit.raw["tables"]["charge_edges"]
    except (KeyError, TypeError):
        raise KitError(f"kits/{kit.name}.toml: [tables] lacks the key charge_edges") from None
    if kind not in KINDS:
        raise KitError(f"kits/{kit.name}.toml: [tables] charge_edges is '{kind}', not one of {', '.join(KINDS)}")
    return kind


@dataclass(frozen=True)
class Chunk:
    """One ngspice run: every line of the charge grid along axis at one value of the outer axis, the
    lines running over the inner axis."""

    axis: str
    inner: str
    outer: str
    outer_index: int

    def lines(self, charges):
        """(Vgs, Vds, Vbs) of each line, None on the moving axis."""
        found = []
        for value in charges[self.inner]:
            line = {self.axis: None, self.inner: float(value), self.outer: float(charges[self.outer][self.outer_index])}
            found.append(tuple(line[axis] for axis in shapes.AXES))
        return found


def chunks_of(charges):
    chunks = []
    for axis in shapes.AXES:
        inner, outer = [other for other in shapes.AXES if other != axis]
        chunks += [Chunk(axis, inner, outer, index) for index in range(len(charges[outer]))]
    return chunks


def waveform(points, sign):
    """A B-source expression that moves from node to node of points, one leg of half a cosine each."""
    terms = [spice.spice_number(sign * points[0])]
    for index in range(len(points) - 1):
        change = sign * (points[index + 1] - points[index])
        begin = spice.spice_number(index * LEG)
        terms.append(f"{spice.spice_number(change / 2)}*(1-cos(pi*min(max((time-{begin})/{spice.spice_number(LEG)},0),1)))")
    return " + ".join(terms)


def tag_of(line, length, direction):
    return f"{line}_{length}_{direction}"


def chunk_deck(kit, geometry, lengths, charges, chunk, temp):
    sign = geometry.sign
    unit = shapes.kit_length_unit(kit)
    points = [float(value) for value in charges[chunk.axis]]
    moved = MOVED[chunk.axis]
    drives = [f"bup up 0 v = {waveform(points, sign)}", f"bdown down 0 v = {waveform(points[::-1], sign)}"]

    lines = chunk.lines(charges)
    fixed, nodes = [], {}
    for line in lines:
        for terminal, value in zip(("g", "d", "b"), line):
            if terminal == moved or (terminal, value) in nodes:
                continue
            node = f"{terminal}{sum(1 for item in nodes if item[0] == terminal)}"
            nodes[terminal, value] = node
            fixed.append(f"v{node} {node} 0 dc {spice.spice_number(sign * value)}")

    instances, saves = [], []
    for line_index, line in enumerate(lines):
        values = dict(zip(("g", "d", "b"), line))
        for length_index, length in enumerate(lengths):
            for direction in ("up", "down"):
                tag = tag_of(line_index, length_index, direction[0])
                for terminal in TERMINALS:
                    if terminal == moved:
                        node = direction
                    elif terminal == "s":
                        node = "0"
                    else:
                        node = nodes[terminal, values[terminal]]
                    instances.append(f"vm{terminal}_{tag} {node} {terminal}_{tag} dc 0")
                instances.append(f"x_{tag} d_{tag} g_{tag} s_{tag} b_{tag} {geometry.model} "
                                 f"{geometry.instance_parameters(length if len(lengths) > 1 else None, unit)}")
                saves.append(".save " + " ".join(f"i(vm{terminal}_{tag})" for terminal in TERMINALS))

    return spice.render("edges.sp", title=f"{geometry.key}, lines along {chunk.axis} at {chunk.outer} = "
                                          f"{charges[chunk.outer][chunk.outer_index]:g} V",
                        temp=f"{temp:g}", models=spice.model_lines(kit, extract=True), options=spice.OPTIONS,
                        drives="\n".join(drives), fixed="\n".join(fixed), instances="\n".join(instances),
                        saves="\n".join(saves), step=spice.spice_number(LEG / STEPS),
                        stop=spice.spice_number((len(points) - 1) * LEG))


def leg_charges(current, time, legs):
    """The charge that a current carries in each leg, from the trapezoid sum between leg boundaries."""
    total = np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))])
    return np.diff(np.interp(np.arange(legs + 1) * LEG, time, total))


def read_chunk(plots, line_count, length_count, legs, sign, where):
    """Edge integrals of every line of a chunk, as an array (line, length, terminal, edge) in table units.

    An edge crossed upward and then downward carries the same conduction charge both times, since the
    two legs pass the same voltages at the same speeds, so half their difference is the edge integral of
    the capacitance alone."""
    plot, time = raw.transient_plot(plots, legs * LEG, "edges.raw", where, EdgeError)
    names = {name.lower(): name for name in plot.names}
    found = np.empty((line_count, length_count, len(TERMINALS), legs))
    for line in range(line_count):
        for length in range(length_count):
            for position, terminal in enumerate(TERMINALS):
                charges = {}
                for direction in ("u", "d"):
                    name = names.get(f"i(vm{terminal}_{tag_of(line, length, direction)})")
                    if name is None:
                        raise EdgeError(f"{where}: edges.raw lacks the current of vm{terminal}_"
                                        f"{tag_of(line, length, direction)}")
                    current = np.real(plot.vectors[name])
                    if not np.all(np.isfinite(current)):
                        raise EdgeError(f"{where}: the current of vm{terminal}_{tag_of(line, length, direction)} "
                                        f"is not finite")
                    charges[direction] = leg_charges(current, time, legs)

                # the downward run crosses the last edge first
                found[line, length, position] = sign * (charges["u"] - charges["d"][::-1]) / 2
    return found


def place(edges, chunk, block):
    """Put a chunk's (line, length, terminal, edge) block into the axis array (length, terminal, Vgs, Vds, Vbs)."""
    target = edges[chunk.axis]
    for line in range(block.shape[0]):
        index = [slice(None), slice(None), None, None, None]
        index[2 + shapes.AXES.index(chunk.axis)] = slice(None)
        index[2 + shapes.AXES.index(chunk.inner)] = line
        index[2 + shapes.AXES.index(chunk.outer)] = chunk.outer_index
        target[tuple(index)] = block[line]


def measure(kit_name, geometry, lengths, charges, temp, name):
    """The edge integrals of every row of the capacitance along every edge of the charge grid, as
    {axis: array (length, terminal, Vgs, Vds, Vbs) with one point fewer along axis}, from one transient
    per chunk, run one after another in this worker. Returns the integrals with the runs' seconds."""
    kit = load_kit(kit_name)
    sizes = [len(charges[axis]) for axis in shapes.AXES]
    edges = {}
    for position, axis in enumerate(shapes.AXES):
        shape = [len(lengths), len(TERMINALS)] + [size - (1 if index == position else 0) for index, size in enumerate(sizes)]
        edges[axis] = np.full(shape, np.nan)

    seconds = cpu_seconds = 0.0
    first_deck = None
    for chunk in chunks_of(charges):
        deck = chunk_deck(kit, geometry, lengths, charges, chunk, temp)
        result = spice.run_job(spice.Job(f"{name}_{chunk.axis}_{chunk.outer_index}", kit_name, deck,
                                         expects=["edges.raw"]))
        where = f"charge edges of {geometry.key} (deck {result.folder / 'deck.sp'})"
        try:
            block = read_chunk(raw.read_raw(result.folder / "edges.raw"), len(charges[chunk.inner]), len(lengths),
                               len(charges[chunk.axis]) - 1, geometry.sign, where)
        except (raw.RawError, KeyError) as error:
            raise EdgeError(f"{where}: {error}") from None
        (result.folder / "edges.raw").unlink()
        place(edges, chunk, block)
        seconds += result.seconds
        cpu_seconds += result.cpu_seconds
        first_deck = first_deck or result.folder / "deck.sp"

    for axis, values in edges.items():
        if not np.all(np.isfinite(values)):
            raise EdgeError(f"charge edges of {geometry.key}: {int(np.sum(~np.isfinite(values)))} edges along "
                            f"{axis} were not measured")
    return {"edges": edges, "runs": len(chunks_of(charges)), "deck": first_deck, "seconds": seconds,
            "cpu_seconds": cpu_seconds}


def coarse(edges, picks, position):
    """Edge integrals along one axis between the kept nodes picks, summed from the fine edges, with the
    other axes taken at their own kept nodes. The last three axes of edges are Vgs, Vds and Vbs, and picks
    holds one list of node indices per axis."""
    along = position - 3
    total = np.concatenate([np.zeros_like(np.take(edges, [0], axis=along)), np.cumsum(edges, axis=along)], axis=along)
    summed = np.diff(np.take(total, picks[position], axis=along), axis=along)
    for other, chosen in enumerate(picks):
        if other != position:
            summed = np.take(summed, chosen, axis=other - 3)
    return summed
