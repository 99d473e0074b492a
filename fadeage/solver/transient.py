from dataclasses import dataclass, field

import numpy as np

from fadeage.solver.circuit import SolverError, SpanFailure

# Step control and Newton limits of the architecture
RELTOL = 1e-3
CHGTOL = 1e-18
VOLTAGE_RELTOL = 1e-3
VOLTAGE_ABSTOL = 1e-6
CURRENT_RELTOL = 1e-3
CURRENT_ABSTOL = 1e-15
ITERATIONS = 20
HALVINGS = 20
STEPS = 200_000
SETTLED = 0.01

# Newton moves no node by more than this in one iteration, which keeps it on the exponential's
# near side in subthreshold.
LARGEST_UPDATE = 0.1

GROWTH = 2.0

# halvings of a backtracked Newton step at an operating point, and of the source step
BACKTRACKS = 10
SOURCE_HALVINGS = 10


@dataclass
class Ramp:
    """A piecewise-linear source: times and voltages, held after the last point."""

    times: tuple
    values: tuple

    def __call__(self, time):
        return float(np.interp(time, self.times, self.values))


@dataclass
class Trace:
    time: list = field(default_factory=list)
    voltages: list = field(default_factory=list)
    steps: int = 0
    rejected: int = 0
    halvings: int = 0
    iterations: int = 0

    def node(self, index):
        return np.array([values[index] for values in self.voltages])


@dataclass
class Limits:
    iterations: int = ITERATIONS
    halvings: int = HALVINGS
    steps: int = STEPS


class Failure(SolverError):
    pass


def fixed_voltages(circuit, supply, sources, time):
    values = []
    for node in circuit.fixed:
        if node in circuit.supplies:
            values.append(supply if node in circuit.kit.power_ports else 0.0)
        else:
            values.append(sources[node](time))
    return np.array(values)


def converged(update, voltages, residual, scale):
    return (np.all(np.abs(update) <= VOLTAGE_RELTOL * np.abs(voltages) + VOLTAGE_ABSTOL)
            and np.all(np.abs(residual) <= CURRENT_RELTOL * scale + CURRENT_ABSTOL))


def residual_of(circuit, voltages, history):
    """The node residuals, their Jacobian and the scale of the branch currents that meet at each node."""
    first = circuit.first_unknown
    found = circuit.evaluate(voltages, charges=history is not None)
    residual = found.current[first:].copy()
    jacobian = found.conductance[first:, first:].copy()
    scale = found.scale[first:].copy()
    if history is not None:
        factor, charge_history, voltage_history = history
        flow = factor * found.charge + charge_history
        slope = factor * voltages + voltage_history
        displacement = flow + found.remainder @ slope
        residual += displacement[first:]
        scale += np.abs(flow[first:]) + np.abs(found.remainder @ slope)[first:]
        jacobian += factor * (found.capacitance[first:, first:] + found.remainder[first:, first:])
    return residual, jacobian, scale


def merit(residual, scale):
    return float(np.max(np.abs(residual) / (CURRENT_RELTOL * scale + CURRENT_ABSTOL)))


def newton(circuit, fixed, guess, history=None, limits=None, where=""):
    """Node voltages that solve the cell at one time point, or None when Newton does not converge
    within the iteration limit. history is None for an operating point, else (a0/h, charge history,
    voltage history) of the integration formula: dq/dt = (a0 q + charge history) / h.

    At an operating point a node between two off devices can sit where its current barely moves with
    its voltage, and full Newton steps then swing across it for ever. There each step is halved until
    the largest residual falls, at most BACKTRACKS times. A step that leaves the tables is halved the
    same way, at an operating point and in a transient, and SpanFailure is raised when none stays inside.
    """
    limits = limits or Limits()
    first = circuit.first_unknown
    voltages = np.concatenate([fixed, guess])
    residual, jacobian, scale = residual_of(circuit, voltages, history)
    for iteration in range(1, limits.iterations + 1):
        try:
            update = np.linalg.solve(jacobian, -residual)
        except np.linalg.LinAlgError:
            return None, iteration
        if not np.all(np.isfinite(update)):
            return None, iteration
        largest = np.max(np.abs(update))
        if largest > LARGEST_UPDATE:
            update *= LARGEST_UPDATE / largest
        if largest <= LARGEST_UPDATE and converged(update, voltages[first:] + update, residual, scale):
            voltages[first:] += update
            return voltages, iteration

        before = merit(residual, scale)
        found, outside = None, None
        for attempt in range(BACKTRACKS + 1):
            trial = voltages.copy()
            trial[first:] += update
            try:
                found = residual_of(circuit, trial, history)
            except SpanFailure as error:
                found, outside = None, error
            if found is not None and (history is not None or merit(found[0], found[2]) < before):
                break
            if attempt < BACKTRACKS:
                update = update / 2
        if found is None:
            raise outside
        voltages = trial
        residual, jacobian, scale = found
    return None, limits.iterations


def settled(circuit, fixed, guess, limits, where):
    """Newton at an operating point, None when it does not converge or leaves the tables."""
    try:
        return newton(circuit, fixed, guess, limits=limits, where=where)[0]
    except SpanFailure:
        return None


def operating_point(circuit, fixed, guess=None, limits=None, where=""):
    """A DC operating point by Newton, from the guess when it converges and else by source stepping.
    The sources rise in quarters, and a fraction that does not converge is approached in steps half
    as large, at most SOURCE_HALVINGS times in a row."""
    limits = limits or Limits()
    guess = np.zeros(len(circuit.unknowns)) if guess is None else np.asarray(guess, dtype=float)
    found = settled(circuit, fixed, guess, limits, where)
    if found is not None:
        return found
    reached, increment, halvings = 0.0, 0.25, 0
    while reached < 1.0:
        fraction = min(1.0, reached + increment)
        found = settled(circuit, fraction * fixed, guess, limits, where)
        if found is None:
            halvings += 1
            if halvings > SOURCE_HALVINGS:
                raise Failure(f"{where}: no operating point with the sources at {fraction:.3%} of their values "
                              f"after {limits.iterations} Newton iterations and {SOURCE_HALVINGS} halvings "
                              f"of the source step")
            increment /= 2
            continue
        halvings = 0
        reached, guess = fraction, found[circuit.first_unknown:]
    return found


def coefficients(order, step, previous):
    """a0, a1, a2 of dy/dt = (a0 y_n + a1 y_n-1 + a2 y_n-2) / h: backward Euler or variable-step BDF2."""
    if order == 1:
        return 1.0, -1.0, 0.0
    ratio = step / previous
    return (1 + 2 * ratio) / (1 + ratio), -(1 + ratio), ratio**2 / (1 + ratio)


def predicted(times, values, time, order):
    """The polynomial through the last order + 1 points, at time."""
    count = min(order + 1, len(times))
    if count == 1:
        return values[-1]
    known = times[-count:]
    result = np.zeros_like(values[-1])
    for i in range(count):
        weight = 1.0
        for j in range(count):
            if j != i:
                weight *= (time - known[j]) / (known[i] - known[j])
        result = result + weight * values[-count + i]
    return result


def truncation_ratio(charge, guess):
    """The largest predictor-corrector difference of the node charges over its allowance. A step is
    kept at 1 or below."""
    difference = np.abs(charge - guess)
    allowed = RELTOL * np.maximum(np.abs(charge), np.abs(guess)) + CHGTOL
    return float(np.max(difference / allowed))


class Integrator:
    """Variable-step BDF2 from an operating point, started and restarted at breakpoints with backward Euler."""

    def __init__(self, circuit, supply, sources, limits=None, where=""):
        self.circuit = circuit
        self.supply = supply
        self.sources = sources
        self.limits = limits or Limits()
        self.where = where
        first = circuit.first_unknown
        fixed = fixed_voltages(circuit, supply, sources, 0.0)
        start = operating_point(circuit, fixed, limits=self.limits, where=f"{where}, at time 0")
        self.trace = Trace(time=[0.0], voltages=[start])
        self.charges = [circuit.evaluate(start).charge]
        self.first = first

    def attempt(self, target, order):
        """Solve the step to target. Gives (voltages, charges, truncation ratio, iterations), with None
        for the voltages when Newton did not converge."""
        trace, first = self.trace, self.first
        h = target - trace.time[-1]
        previous = trace.time[-1] - trace.time[-2] if len(trace.time) > 1 else None
        if order == 2 and previous is None:
            raise ValueError("BDF2 needs two earlier points")
        a0, a1, a2 = coefficients(order, h, previous)
        voltage_history = a1 * trace.voltages[-1]
        charge_history = a1 * self.charges[-1]
        if order == 2:
            voltage_history = voltage_history + a2 * trace.voltages[-2]
            charge_history = charge_history + a2 * self.charges[-2]
        fixed = fixed_voltages(self.circuit, self.supply, self.sources, target)
        guess = predicted(trace.time, trace.voltages, target, order)[first:]
        solved, iterations = newton(self.circuit, fixed, guess, (a0 / h, charge_history / h, voltage_history / h),
                                    self.limits)
        if solved is None:
            return None, None, None, iterations
        charge = self.circuit.evaluate(solved).charge
        ratio = 0.0
        if len(trace.time) > order:
            ratio = truncation_ratio(charge[first:], predicted(trace.time, self.charges, target, order)[first:])
        return solved, charge, ratio, iterations

    def accept(self, target, voltages, charge):
        self.trace.time.append(target)
        self.trace.voltages.append(voltages)
        self.charges.append(charge)
        self.trace.steps += 1


def simulate(circuit, supply, sources, breakpoints, done, first_step, stop_limit, limits=None, where=""):
    """Integrate from the operating point at time 0 until done(trace) is true.

    sources maps each input to a Ramp, breakpoints lists the ramp corners, and stop_limit is the
    simulated time past which a run that is still not done fails.
    """
    integrator = Integrator(circuit, supply, sources, limits, where)
    limits, trace = integrator.limits, integrator.trace
    pending = sorted(point for point in set(breakpoints) if point > 0)
    time, step, order = 0.0, first_step, 1
    halvings, rejections = 0, 0
    while not done(trace):
        if trace.steps >= limits.steps:
            raise Failure(f"{where}: {limits.steps} steps reached at {time:.6g} s")
        if time >= stop_limit:
            raise Failure(f"{where}: not done at {time:.6g} s, the limit of this run")

        # land on the next breakpoint, or stop well short of it
        target = time + step
        landing = False
        if pending and target >= pending[0] * (1 - 1e-12):
            target, landing = pending[0], True
        elif pending and target + 0.1 * step > pending[0]:
            target = time + 0.5 * (pending[0] - time)
        h = target - time

        outside = None
        try:
            solved, charge, ratio, iterations = integrator.attempt(target, order)
        except SpanFailure as error:
            solved, iterations, outside = None, 0, error
        trace.iterations += iterations
        if solved is None:
            halvings += 1
            trace.halvings += 1
            if halvings > limits.halvings:
                reason = (f"the step left the tables, {outside}" if outside else
                          f"Newton did not converge in {limits.iterations} iterations")
                raise Failure(f"{where}: {reason} at {target:.6g} s after {limits.halvings} halvings of the "
                              f"step, the last {h:.4g} s")
            step = h / 2
            continue
        halvings = 0

        if ratio > 1.0:
            rejections += 1
            trace.rejected += 1
            if rejections > limits.halvings:
                raise Failure(f"{where}: the step was cut {limits.halvings} times in a row for its truncation "
                              f"error at {target:.6g} s, the last {h:.4g} s")
            step = h * max(0.25, 0.9 * ratio ** (-1.0 / (order + 1)))
            continue
        rejections = 0

        integrator.accept(target, solved, charge)
        time = target
        grow = GROWTH if ratio == 0.0 else min(GROWTH, 0.9 * ratio ** (-1.0 / (order + 1)))
        step = h * max(grow, 0.5)
        if landing:
            pending.pop(0)
            step = min(step, first_step)
            order = 1
        else:
            order = 2
    return trace
