from dataclasses import dataclass, fields

import numpy as np


class MeasurementError(ValueError):
    pass


class NotCrossed(MeasurementError):
    """A waveform never crossed a level it had to cross, so a longer run may still see it."""


@dataclass(frozen=True)
class Thresholds:
    """Trip points in percent of the supply, under the names of the Liberty header."""

    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_upper_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float

    def __post_init__(self):
        for edge in ("rise", "fall"):
            lower = getattr(self, f"slew_lower_threshold_pct_{edge}")
            upper = getattr(self, f"slew_upper_threshold_pct_{edge}")
            if not 0 <= lower < upper <= 100:
                raise MeasurementError(f"slew thresholds {lower} and {upper} % for {edge} are not in order")
            for kind in ("input", "output"):
                value = getattr(self, f"{kind}_threshold_pct_{edge}")
                if not 0 < value < 100:
                    raise MeasurementError(f"{kind}_threshold_pct_{edge} of {value} % is outside 0 to 100")
        if not self.slew_derate_from_library > 0:
            raise MeasurementError(
                f"slew_derate_from_library of {self.slew_derate_from_library} is not positive")

    @classmethod
    def from_header(cls, attributes):
        """Build from the attributes of a Liberty library group, ignoring every other attribute."""
        missing = [item.name for item in fields(cls) if item.name not in attributes]
        if missing:
            raise MeasurementError(f"Liberty header lacks {', '.join(missing)}")
        return cls(**{item.name: float(attributes[item.name]) for item in fields(cls)})

    def input_level(self, rising):
        return self.input_threshold_pct_rise if rising else self.input_threshold_pct_fall

    def output_level(self, rising):
        return self.output_threshold_pct_rise if rising else self.output_threshold_pct_fall

    def slew_levels(self, rising):
        if rising:
            return self.slew_lower_threshold_pct_rise, self.slew_upper_threshold_pct_rise
        return self.slew_lower_threshold_pct_fall, self.slew_upper_threshold_pct_fall


@dataclass(frozen=True)
class EdgeResult:
    delay: float
    transition: float
    t_input: float
    t_output: float
    t_last: float
    t_lower: float
    t_upper: float


def waveform(time, *signals):
    time = np.asarray(time, dtype=float)
    arrays = [np.asarray(signal, dtype=float) for signal in signals]
    if time.ndim != 1 or time.size < 2:
        raise MeasurementError("a waveform needs a time vector of two points or more")
    for array in arrays:
        if array.shape != time.shape:
            raise MeasurementError(f"a signal of {array.shape} points does not match time of {time.shape}")
    if not all(np.all(np.isfinite(array)) for array in (time, *arrays)):
        raise MeasurementError("a waveform holds non-finite values")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time runs backwards")
    return time, *arrays


def output_crossing(time, voltage, level, rising, t_start):
    """First crossing of level in the expected direction at or after t_start.

    A feedthrough excursion the wrong way never crosses in the expected direction, so it is
    passed over. The crossing may come before the input's own threshold, giving a negative delay.
    """
    time, voltage = waveform(time, voltage)
    if rising:
        hits = np.flatnonzero((voltage[:-1] < level) & (voltage[1:] >= level))
    else:
        hits = np.flatnonzero((voltage[:-1] > level) & (voltage[1:] <= level))

    # interpolate inside the step
    before = time[hits]
    after = time[hits + 1]
    crossings = before + (level - voltage[hits]) * (after - before) / (voltage[hits + 1] - voltage[hits])

    # A crossing in the step that holds t_start counts only from t_start on.
    crossings = crossings[crossings >= t_start]
    if crossings.size == 0:
        direction = "rising" if rising else "falling"
        raise NotCrossed(f"no {direction} crossing of {level:.4g} V after {t_start:.4g} s "
                         f"in a run to {time[-1]:.4g} s")
    return float(crossings[0])


def measure_edge(time, v_in, v_out, vdd, input_rising, output_rising, thresholds, t_start):
    """Delay and transition of one output edge against the input ramp that starts at t_start."""
    time, v_in, v_out = waveform(time, v_in, v_out)
    delay_level = thresholds.output_level(output_rising) / 100 * vdd
    lower, upper = (pct / 100 * vdd for pct in thresholds.slew_levels(output_rising))

    # The output must not have passed a threshold before the ramp starts.
    start = float(np.interp(t_start, time, v_out))
    if output_rising and start >= min(delay_level, lower):
        raise MeasurementError(f"rising output already at {start:.4g} V when the input ramp starts")
    if not output_rising and start <= max(delay_level, upper):
        raise MeasurementError(f"falling output already at {start:.4g} V when the input ramp starts")

    input_level = thresholds.input_level(input_rising) / 100 * vdd
    try:
        t_input = output_crossing(time, v_in, input_level, input_rising, t_start)
    except NotCrossed as failure:
        raise NotCrossed(f"input: {failure}") from None

    t_output = output_crossing(time, v_out, delay_level, output_rising, t_start)
    t_lower = output_crossing(time, v_out, lower, output_rising, t_start)
    t_upper = output_crossing(time, v_out, upper, output_rising, t_start)

    # A table transition times slew_derate_from_library is the time between the slew thresholds.
    between = t_upper - t_lower if output_rising else t_lower - t_upper
    if between <= 0:
        raise MeasurementError(f"output crosses its slew thresholds out of order ({between:.4g} s)")
    transition = between / thresholds.slew_derate_from_library

    return EdgeResult(
        delay=t_output - t_input,
        transition=transition,
        t_input=t_input,
        t_output=t_output,
        t_last=max(t_output, t_lower, t_upper),
        t_lower=t_lower,
        t_upper=t_upper,
    )


def ramp_for_slew(slew, lower_pct, upper_pct, derate):
    """Full 0 to 100 % duration of the straight ramp whose table slew is slew."""
    if not 0 <= lower_pct < upper_pct <= 100:
        raise MeasurementError(f"slew thresholds {lower_pct} and {upper_pct} % are not in order")
    return slew * derate / ((upper_pct - lower_pct) / 100)


def supply_energy(time, current, vdd, t_from, t_to):
    """Energy delivered by a supply of vdd between t_from and t_to.

    current is the current the supply delivers, out of its + terminal into the cell. ngspice's
    i(vsource) is the current into the + terminal, so pass -i(vpwr) for a supply source.
    """
    time, current = waveform(time, current)
    if not time[0] <= t_from < t_to <= time[-1]:
        raise MeasurementError(f"energy window {t_from:.4g} to {t_to:.4g} s is not inside "
                               f"the run from {time[0]:.4g} to {time[-1]:.4g} s")

    inside = (time > t_from) & (time < t_to)
    window = np.concatenate(([t_from], time[inside], [t_to]))
    samples = np.concatenate(([np.interp(t_from, time, current)], current[inside],
                              [np.interp(t_to, time, current)]))
    return float(vdd * np.trapezoid(samples, window))


def internal_energy(e_supply, leakage_power_before, leakage_power_after, t_switch, t_from, t_to,
                    c_load, vdd, output_rising):
    """Switching energy of the cell itself, as Liberty's internal power holds it.

    Leakage of the start state runs up to t_switch and leakage of the end state after it. A rising
    output also draws c_load vdd^2 from the supply to charge the load, which the timer adds back
    as switching power, so that part is taken out here. A falling output discharges the load into
    ground and nothing of it passes through the supply.
    """
    if not t_from <= t_switch <= t_to:
        raise MeasurementError(f"switching time {t_switch:.4g} s lies outside the window "
                               f"{t_from:.4g} to {t_to:.4g} s")
    leakage = leakage_power_before * (t_switch - t_from) + leakage_power_after * (t_to - t_switch)
    load = c_load * vdd**2 if output_rising else 0.0
    return e_supply - leakage - load


def node_extremes(vectors):
    """Lowest and highest value of every vector, by name."""
    extremes = {}
    for name, values in vectors.items():
        values = np.asarray(values)
        if values.size == 0:
            raise MeasurementError(f"vector {name} is empty")
        if np.iscomplexobj(values) or not np.all(np.isfinite(values)):
            raise MeasurementError(f"vector {name} is not a finite real waveform")
        extremes[name] = (float(values.min()), float(values.max()))
    return extremes
