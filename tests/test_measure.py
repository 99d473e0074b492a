import numpy as np
import pytest

from fadeage.spice.measure import (EdgeResult, MeasurementError, NotCrossed, Thresholds, internal_energy, measure_edge,
                                   node_extremes, output_crossing, ramp_for_slew, supply_energy)


def close(value, rel=1e-12):
    # pytest.approx also allows 1e-12 absolute, which would pass any picosecond or femtojoule.
    return pytest.approx(value, rel=rel, abs=0)


NS = 1e-9
VDD = 1.0

KIT_THRESHOLDS = Thresholds(
    input_threshold_pct_rise=50, input_threshold_pct_fall=50,
    output_threshold_pct_rise=50, output_threshold_pct_fall=50,
    slew_lower_threshold_pct_rise=20, slew_upper_threshold_pct_rise=80,
    slew_lower_threshold_pct_fall=20, slew_upper_threshold_pct_fall=80,
    slew_derate_from_library=1.0,
)

# Every rise and fall setting differs, so a swapped edge shows.
UNEVEN_THRESHOLDS = Thresholds(
    input_threshold_pct_rise=40, input_threshold_pct_fall=60,
    output_threshold_pct_rise=45, output_threshold_pct_fall=55,
    slew_lower_threshold_pct_rise=10, slew_upper_threshold_pct_rise=90,
    slew_lower_threshold_pct_fall=30, slew_upper_threshold_pct_fall=70,
    slew_derate_from_library=0.5,
)


def piecewise(corners, step=0.01 * NS, stop=10 * NS):
    """A piecewise-linear waveform sampled on a fine grid that holds every corner."""
    times, volts = zip(*corners)
    time = np.union1d(np.arange(0, stop + step / 2, step), times)
    return time, np.interp(time, times, volts)


def input_ramp(time, start, end, rising=True):
    ramp = np.clip((time - start) / (end - start), 0, 1)
    return VDD * (ramp if rising else 1 - ramp)


def test_crossing_inside_a_step():
    time = np.array([0.0, 1.0, 2.0, 3.0]) * NS
    voltage = np.array([0.0, 0.2, 0.6, 1.0])
    assert output_crossing(time, voltage, 0.5, True, 0) == close(1.75 * NS)


def test_crossing_past_a_feedthrough_overshoot():
    # The output of a falling edge first kicks up to 1.3 V, beyond its starting rail.
    time, voltage = piecewise([(0, 1.0), (1 * NS, 1.0), (1.5 * NS, 1.3), (2.5 * NS, 0.5),
                               (3.5 * NS, 0.0)])
    assert output_crossing(time, voltage, 0.5, False, 1 * NS) == close(2.5 * NS, rel=1e-9)
    assert output_crossing(time, voltage, 0.8, False, 1 * NS) == close(2.125 * NS, rel=1e-9)


def test_wrong_way_crossing_is_passed_over():
    # A rising kick through the level comes before the falling crossing we want.
    time, voltage = piecewise([(0, 0.45), (1 * NS, 0.45), (1.2 * NS, 0.7), (2 * NS, 0.7),
                               (3 * NS, 0.3)])
    assert output_crossing(time, voltage, 0.5, False, 0) == close(2.5 * NS, rel=1e-9)
    assert output_crossing(time, voltage, 0.5, True, 0) == close(1.04 * NS, rel=1e-9)


def test_crossing_before_the_ramp_is_ignored():
    # An earlier edge settles before the ramp at 4 ns.
    time, voltage = piecewise([(0, 1.0), (0.5 * NS, 1.0), (1 * NS, 0.0), (2 * NS, 1.0),
                               (4 * NS, 1.0), (6 * NS, 0.0)])
    assert output_crossing(time, voltage, 0.5, False, 4 * NS) == close(5 * NS, rel=1e-9)


def test_no_crossing_raises():
    time, voltage = piecewise([(0, 1.0), (1 * NS, 1.0), (3 * NS, 0.6)])
    with pytest.raises(NotCrossed):
        output_crossing(time, voltage, 0.5, False, 1 * NS)
    assert issubclass(NotCrossed, MeasurementError)


def test_negative_delay_at_a_slow_ramp():
    # The input ramp runs from 1 to 5 ns and passes 50% at 3 ns; the output crosses 50% at 2.5 ns.
    time, v_out = piecewise([(0, 1.0), (1 * NS, 1.0), (1.4 * NS, 1.1), (2 * NS, 0.8),
                             (3 * NS, 0.2), (4 * NS, 0.0)])
    v_in = input_ramp(time, 1 * NS, 5 * NS)
    edge = measure_edge(time, v_in, v_out, VDD, True, False, KIT_THRESHOLDS, 1 * NS)
    assert edge.t_input == close(3 * NS, rel=1e-9)
    assert edge.t_output == close(2.5 * NS, rel=1e-9)
    assert edge.delay == close(-0.5 * NS, rel=1e-9)
    assert edge.transition == close(1 * NS, rel=1e-9)
    assert edge.t_last == close(3 * NS, rel=1e-9)


def test_edge_on_a_linear_output_ramp():
    # Rising output from 2 to 7 ns after a falling input from 1 to 3 ns.
    time, v_out = piecewise([(0, 0.0), (2 * NS, 0.0), (7 * NS, 1.0)])
    v_in = input_ramp(time, 1 * NS, 3 * NS, rising=False)

    edge = measure_edge(time, v_in, v_out, VDD, False, True, KIT_THRESHOLDS, 1 * NS)
    assert isinstance(edge, EdgeResult)
    assert edge.transition == close(3 * NS, rel=1e-9)
    assert edge.delay == close(2.5 * NS, rel=1e-9)
    assert edge.t_last == close(6 * NS, rel=1e-9)

    # 10 to 90% over a 5 ns ramp is 4 ns, and the library holds 4 ns / 0.5.
    edge = measure_edge(time, v_in, v_out, VDD, False, True, UNEVEN_THRESHOLDS, 1 * NS)
    assert edge.t_input == close(1.8 * NS, rel=1e-9)
    assert edge.t_output == close(4.25 * NS, rel=1e-9)
    assert edge.delay == close(2.45 * NS, rel=1e-9)
    assert edge.transition == close(8 * NS, rel=1e-9)
    assert edge.t_last == close(6.5 * NS, rel=1e-9)


def test_edge_thresholds_follow_each_edge():
    # Rising input, falling output from 2 to 6 ns under the uneven thresholds.
    time, v_out = piecewise([(0, 1.0), (2 * NS, 1.0), (6 * NS, 0.0)])
    v_in = input_ramp(time, 1 * NS, 2 * NS)
    edge = measure_edge(time, v_in, v_out, VDD, True, False, UNEVEN_THRESHOLDS, 1 * NS)
    assert edge.t_input == close(1.4 * NS, rel=1e-9)
    assert edge.t_output == close(3.8 * NS, rel=1e-9)
    assert edge.transition == close(3.2 * NS, rel=1e-9)
    assert edge.t_last == close(4.8 * NS, rel=1e-9)


def test_edge_without_its_last_threshold_raises():
    # The output passes 50% and 80% but stops at 30%, short of the 20% threshold.
    time, v_out = piecewise([(0, 1.0), (2 * NS, 1.0), (6 * NS, 0.3)])
    v_in = input_ramp(time, 1 * NS, 2 * NS)
    with pytest.raises(NotCrossed):
        measure_edge(time, v_in, v_out, VDD, True, False, KIT_THRESHOLDS, 1 * NS)


def test_edge_with_an_output_already_switched_fails():
    time, v_out = piecewise([(0, 0.0), (8 * NS, 0.0)])
    v_in = input_ramp(time, 1 * NS, 2 * NS)
    with pytest.raises(MeasurementError):
        measure_edge(time, v_in, v_out, VDD, True, False, KIT_THRESHOLDS, 1 * NS)


def test_ramp_for_slew():
    assert ramp_for_slew(60e-12, 20, 80, 1.0) == close(100e-12)
    assert ramp_for_slew(10e-12, 10, 90, 0.8) == close(10e-12)


@pytest.mark.parametrize("thresholds", [KIT_THRESHOLDS, UNEVEN_THRESHOLDS])
def test_ramp_for_slew_measures_back_to_its_slew(thresholds):
    slew = 1.2 * NS
    lower, upper = thresholds.slew_levels(True)
    ramp = ramp_for_slew(slew, lower, upper, thresholds.slew_derate_from_library)
    time = np.linspace(0, 10 * NS, 2001)
    v_out = input_ramp(time, 2 * NS, 2 * NS + ramp)
    v_in = input_ramp(time, 1 * NS, 2 * NS, rising=False)
    edge = measure_edge(time, v_in, v_out, VDD, False, True, thresholds, 1 * NS)
    assert edge.transition == close(slew, rel=1e-9)


def test_thresholds_from_a_liberty_header():
    header = {name: value for name, value in vars(KIT_THRESHOLDS).items()}
    header["nom_voltage"] = 1.8
    assert Thresholds.from_header(header) == KIT_THRESHOLDS
    del header["slew_derate_from_library"]
    with pytest.raises(MeasurementError, match="slew_derate_from_library"):
        Thresholds.from_header(header)


def test_supply_energy_of_a_constant_current():
    # 2 mA from 1.8 V over 3 ns is 10.8 pJ, with window edges between samples.
    time = np.linspace(0, 5 * NS, 11)
    current = np.full(time.size, 2e-3)
    assert supply_energy(time, current, 1.8, 1.2 * NS, 4.2 * NS) == close(10.8e-12)


def test_supply_energy_of_a_current_ramp():
    # i = 1 mA/ns * t from 1 to 3 ns at 0.5 V gives 0.5 * 1e6 * (9 - 1) / 2 * 1e-18 = 2 pJ.
    time = np.linspace(0, 4 * NS, 9)
    current = 1e6 * time
    assert supply_energy(time, current, 0.5, 1 * NS, 3 * NS) == close(2e-12)


def test_supply_energy_outside_the_run_fails():
    time = np.linspace(0, 5 * NS, 11)
    with pytest.raises(MeasurementError):
        supply_energy(time, np.ones(11), 1.0, 1 * NS, 6 * NS)


@pytest.mark.parametrize("rising, expected", [(True, 0.474e-15), (False, 1.474e-15)])
def test_internal_energy(rising, expected):
    # C V^2 is 4 fF * 0.25 V^2 = 1 fJ. Leakage is 2 nW for 1 ns then 6 nW for 4 ns, 26 aJ.
    energy = internal_energy(e_supply=1.5e-15, leakage_power_before=2e-9, leakage_power_after=6e-9,
                             t_switch=1 * NS, t_from=0.0, t_to=5 * NS, c_load=4e-15, vdd=0.5,
                             output_rising=rising)
    assert energy == close(expected)


def test_internal_energy_switch_outside_the_window_fails():
    with pytest.raises(MeasurementError):
        internal_energy(1e-15, 0, 0, 6 * NS, 0.0, 5 * NS, 1e-15, 1.0, True)


def test_node_extremes():
    extremes = node_extremes({"v(y)": np.array([0.2, 1.33, -0.45]), "v(x1.net2)": np.array([0.5])})
    assert extremes == {"v(y)": (-0.45, 1.33), "v(x1.net2)": (0.5, 0.5)}
    with pytest.raises(MeasurementError):
        node_extremes({"v(y)": np.array([])})
