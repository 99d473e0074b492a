import dataclasses
import math

import numpy as np
import pytest

from fadeage import fit
from fadeage.fit import FitError, sweep
from fadeage.fit.sweep import SweepError, column, columns_of, read_sweep, write_sweep
from fadeage.kit import KitError, load_kit

KITS = ("sky130", "ihp-sg13g2")

# k/q in V/K, written out so that the hand checks do not lean on the module's own constant
BOLTZMANN_OVER_CHARGE = 8.617333262e-5


def phi(temperature):
    return BOLTZMANN_OVER_CHARGE * (temperature + 273.15)


def synthetic(vt, n, i0, temperature=25.0, stop=1.2):
    """I_d(Vgs) on a 1 mV grid from 0 to stop, with (mu Cox) W/L: equation (2) up to Vt, a bridge of half
    its ln slope up to Vt + 3 n phi_t, and the square law of equation (1) above, which meets the bridge
    there. Neither bridge nor square law comes within 10% of the exponential's ln slope, and neither
    exponential nor bridge within 10% of the square law's sqrt slope, so both fits see their own part alone."""
    thermal = phi(temperature)
    vgs = np.round(np.arange(0.0, stop + 5e-4, 1e-3), 9)
    knee = vt + 3 * n * thermal
    half_gain = i0 * math.exp(1.5) / (3 * n * thermal) ** 2
    current = np.where(vgs <= vt, i0 * np.exp((vgs - vt) / (n * thermal)),
                       np.where(vgs <= knee, i0 * np.exp((vgs - vt) / (2 * n * thermal)),
                                half_gain * (vgs - vt) ** 2))
    return vgs, current, 2 * half_gain


# the fits on a synthetic device

def test_the_fits_return_the_synthetic_device():
    vgs, current, gain = synthetic(vt=0.45, n=1.35, i0=2e-7)
    aspect = 0.74 / 0.13

    law = fit.square_law(vgs, current, aspect, "synthetic")
    assert law.vt == pytest.approx(0.45, abs=1e-9)
    assert law.mu_cox == pytest.approx(gain / aspect, rel=1e-9)
    knee = 0.45 + 3 * 1.35 * phi(25.0)
    assert knee < law.vgs[0] <= knee + 2e-3 and law.vgs[1] == pytest.approx(1.2)

    exponential = fit.exponential(vgs, current, 25.0, "synthetic")
    assert exponential.n == pytest.approx(1.35, rel=1e-9)
    assert exponential.vgs == pytest.approx((0.0, 0.449))
    assert fit.current_at_threshold(exponential, law.vt, 25.0) == pytest.approx(2e-7, rel=1e-9)

    # equation (3) by hand
    assert fit.equation_3_current(law.mu_cox, aspect, exponential.n, 25.0) == pytest.approx(
        gain * 0.35 * phi(25.0) ** 2, rel=1e-9)


# Vt and n of the synthetic devices at 25 and 75 C, and n and I0 at the middle Vds, where n is larger
DEVICES = {"n": {25.0: (0.47, 1.35, 3e-7), 75.0: (0.46, 1.38, 3.3e-7)},
           "p": {25.0: (0.42, 1.50, 1e-7), 75.0: (0.41, 1.53, 1.2e-7)}}
MIDDLE = {"n": (0.10, 0.5), "p": (0.15, 0.6)}


def synthetic_sweep(path, drains):
    columns = {}
    for kind, temperatures in DEVICES.items():
        for temperature, (vt, n, i0) in temperatures.items():
            vgs, nominal, _ = synthetic(vt, n, i0, temperature, stop=drains["nominal"])
            extra, share = MIDDLE[kind]
            middle = synthetic(vt, n + extra, i0 * share, temperature, stop=drains["nominal"])[1]
            columns["vgs"] = vgs
            columns[column(kind, temperature, drains["nominal"])] = nominal
            columns[column(kind, temperature, drains["middle"])] = middle
    write_sweep(path, {name: columns[name] for name in columns_of(drains)})
    return path


@pytest.fixture
def synthetic_fit(tmp_path):
    kit = load_kit("ihp-sg13g2")
    drains = {"nominal": kit.nominal_supply, "middle": 0.31}
    path = synthetic_sweep(tmp_path / "sweep.csv", drains)
    devices, supplies = fit.fit_sweep(kit, path, drains)
    return kit, path, devices, supplies


def test_a_synthetic_sweep_file_gives_both_fits_and_the_supplies(synthetic_fit):
    _, _, devices, supplies = synthetic_fit
    for kind, temperatures in DEVICES.items():
        for temperature, (vt, n, i0) in temperatures.items():
            found = devices[kind]["fits"][f"{temperature:g}C"]
            assert found["square_law"]["vt"] == pytest.approx(vt, abs=1e-9)
            assert found["exponential"]["n"] == pytest.approx(n, rel=1e-9)
            assert found["exponential"]["i0"] == pytest.approx(i0, rel=1e-9)
            extra, share = MIDDLE[kind]
            assert found["middle"]["n"] == pytest.approx(n + extra, rel=1e-9)
            assert found["middle"]["i0"] == pytest.approx(i0 * share, rel=1e-9)
            assert found["middle"]["vgs"] == pytest.approx([min(supplies.rounded_low), max(supplies.rounded_low)])

    # the supplies by hand, from the 25 C values
    vt, n = (0.47 + 0.42) / 2, (1.35 + 1.50) / 2
    low = vt - 4.6 * n * phi(25.0)
    assert supplies.low == pytest.approx([low + share * (vt - low) for share in (0.25, 0.5, 0.75)], abs=1e-12)
    assert supplies.near_threshold == pytest.approx(0.57, abs=1e-12)


# the window and the equivalent device

def test_the_window_holds_supplies_just_inside_and_refuses_those_just_outside():
    low, high = fit.window(0.60, 1.40)
    assert low == pytest.approx(0.60 - 4.6 * 1.40 * phi(25.0), abs=1e-12) and high == 0.60
    assert fit.inside(low + 1e-6, (low, high)) and fit.inside(high - 1e-6, (low, high))
    assert not fit.inside(low - 1e-6, (low, high)) and not fit.inside(high + 1e-6, (low, high))
    assert not fit.inside(low, (low, high)) and not fit.inside(high, (low, high))


@pytest.mark.parametrize("order", ["n higher", "p higher"])
def test_the_equivalent_device_and_near_threshold_supply_in_both_orders(order):
    higher, lower = (0.75, 1.30), (0.62, 1.52)
    devices = {"n": higher, "p": lower} if order == "n higher" else {"n": lower, "p": higher}
    assert fit.equivalent(devices["n"], devices["p"]) == pytest.approx((0.685, 1.41), abs=1e-12)
    assert fit.equivalent(devices["p"], devices["n"]) == pytest.approx((0.685, 1.41), abs=1e-12)

    supplies = fit.supply_points(devices)
    assert supplies.near_threshold == pytest.approx(0.85, abs=1e-12)
    assert supplies.windows["equivalent"] == pytest.approx(fit.window(0.685, 1.41), abs=1e-12)
    assert supplies.windows["n"] == pytest.approx(fit.window(*devices["n"]), abs=1e-12)
    assert supplies.windows["p"] == pytest.approx(fit.window(*devices["p"]), abs=1e-12)


# rounding

@pytest.mark.parametrize("value, rounded", [(0.5249, 0.52), (0.525, 0.53), (0.5250039, 0.53), (0.52499999, 0.52),
                                            (0.345, 0.35), (0.3449999, 0.34), (0.6415, 0.64), (0.85, 0.85)])
def test_supplies_round_to_10_mV_with_halves_upward(value, rounded):
    assert fit.round_supply(value) == rounded


@pytest.mark.parametrize("value", [math.nan, math.inf, 0.0, -0.3])
def test_a_supply_that_is_not_a_positive_number_does_not_round(value):
    with pytest.raises(FitError, match="cannot be rounded"):
        fit.round_supply(value)


# bad input

DRAINS = {"nominal": 1.2, "middle": 0.31}


def test_a_sweep_file_without_a_column_fails_naming_file_and_column(tmp_path):
    path = synthetic_sweep(tmp_path / "sweep.csv", DRAINS)
    lines = path.read_text().splitlines()
    dropped = columns_of(DRAINS).index("id_p_75C_0.31V")
    path.write_text("\n".join(",".join(field for index, field in enumerate(line.split(",")) if index != dropped)
                              for line in lines) + "\n")
    with pytest.raises(SweepError, match=r"sweep.csv lacks the column id_p_75C_0.31V"):
        read_sweep(path, columns_of(DRAINS))


@pytest.mark.parametrize("text", ["nan", "inf", "-", ""])
def test_a_sweep_file_with_a_value_that_is_not_a_finite_number_fails(tmp_path, text):
    path = synthetic_sweep(tmp_path / "sweep.csv", DRAINS)
    lines = path.read_text().splitlines()
    fields = lines[300].split(",")
    fields[columns_of(DRAINS).index("id_n_25C_1.2V")] = text
    lines[300] = ",".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SweepError, match=r"sweep.csv, line 301, column id_n_25C_1.2V: '.*' is not a"):
        read_sweep(path, columns_of(DRAINS))


def test_a_fit_range_of_five_points_fits_and_one_of_four_fails():
    vgs, current, _ = synthetic(vt=0.45, n=1.35, i0=2e-7)
    assert fit.exponential(vgs, current, 25.0, "synthetic", span=(0.300, 0.304)).points == 5
    with pytest.raises(FitError, match="synthetic, exponential: the fit range, 0.3000 to 0.3030 V, holds 4 points"):
        fit.exponential(vgs, current, 25.0, "synthetic", span=(0.300, 0.303))


def test_a_slope_range_of_two_points_fails():
    vgs = np.round(np.arange(0.0, 1.2005, 1e-3), 9)
    current = np.where(vgs < 0.5, 1e-12, 1e-6)
    with pytest.raises(FitError, match="holds 2 points, fewer than the 5"):
        fit.exponential(vgs, current, 25.0, "step")


def test_a_current_that_is_not_positive_fails():
    vgs, current, _ = synthetic(vt=0.45, n=1.35, i0=2e-7)
    current[10] = 0.0
    with pytest.raises(FitError, match="the current at point 11 of the sweep is 0 A, not positive"):
        fit.exponential(vgs, current, 25.0, "synthetic")


def without(kit, table, key=None):
    raw = {name: dict(value) if isinstance(value, dict) else value for name, value in kit.raw.items()}
    if key is None:
        del raw[table]
    else:
        del raw[table][key]
    return dataclasses.replace(kit, raw=raw)


def test_a_kit_without_the_fit_table_or_a_key_fails_naming_file_and_key():
    kit = load_kit("sky130")
    with pytest.raises(KitError, match=r"kits/sky130.toml lacks the table \[fit\]"):
        sweep.fit_geometry(without(kit, "fit"), "n")
    with pytest.raises(KitError, match=r"kits/sky130.toml: \[fit\] lacks the key p"):
        sweep.fit_geometry(without(kit, "fit", "p"), "p")


def test_the_fit_geometries_are_the_cells_own():
    expected = {("sky130", "n"): (0.65e-6, 0.15e-6), ("sky130", "p"): (1e-6, 0.15e-6),
                ("ihp-sg13g2", "n"): (0.74e-6, 0.13e-6), ("ihp-sg13g2", "p"): (1.12e-6, 0.13e-6)}
    for (name, kind), (width, length) in expected.items():
        kit = load_kit(name)
        found = sweep.width_and_length(kit, sweep.fit_geometry(kit, kind))
        assert found == pytest.approx((width, length), rel=1e-12)


# the supply file

def shifted(supplies, index, change):
    low = list(supplies.low)
    if index < len(low):
        low[index] += change
        return dataclasses.replace(supplies, low=low)
    return dataclasses.replace(supplies, near_threshold=supplies.near_threshold + change)


def test_a_supply_file_holds_its_unrounded_values_to_a_fresh_fit_within_1_mV(synthetic_fit, tmp_path):
    _, path, _, supplies = synthetic_fit
    target = tmp_path / "kit.supplies.toml"
    fit.write_supplies(target, "python -m fadeage.fit --kits ihp-sg13g2", path, supplies)
    assert target.read_text().startswith("# Generated by python -m fadeage.fit")
    fit.check_supplies(target, supplies)

    for index in range(4):
        for change in (0.9e-3, -0.9e-3):
            fit.write_supplies(target, "python -m fadeage.fit", path, shifted(supplies, index, change))
            fit.check_supplies(target, supplies)
        for change in (1.1e-3, -1.1e-3):
            fit.write_supplies(target, "python -m fadeage.fit", path, shifted(supplies, index, change))
            with pytest.raises(FitError, match="and a fresh fit gives .* more than 1 mV"):
                fit.check_supplies(target, supplies)


def test_a_supply_file_whose_rounding_or_keys_are_wrong_fails(synthetic_fit, tmp_path):
    _, path, _, supplies = synthetic_fit
    target = tmp_path / "kit.supplies.toml"
    fit.write_supplies(target, "python -m fadeage.fit", path, supplies)
    text = target.read_text()

    rounded = f"near_threshold = {supplies.rounded_near_threshold:.2f}\n"
    assert text.count(rounded) == 1
    target.write_text(text.replace(rounded, f"near_threshold = {supplies.rounded_near_threshold + 0.01:.2f}\n"))
    with pytest.raises(FitError, match="the near_threshold supply is .* but its unrounded"):
        fit.check_supplies(target, supplies)

    target.write_text(text.replace(rounded, ""))
    with pytest.raises(FitError, match=r"kit.supplies.toml: \[supplies\] lacks the key near_threshold"):
        fit.check_supplies(target, supplies)

    target.write_text(text.split("\n", 1)[1])
    with pytest.raises(FitError, match="does not begin with '# Generated by python -m fadeage.fit'"):
        fit.check_supplies(target, supplies)

    with pytest.raises(FitError, match="cannot read the supply file"):
        fit.check_supplies(tmp_path / "absent.supplies.toml", supplies)


# against ngspice

@pytest.fixture(scope="module", params=KITS)
def fresh(request, tmp_path_factory):
    """One fit session of a kit in folders of its own, and its fits."""
    kit = load_kit(request.param)
    folder = tmp_path_factory.mktemp(f"fit_{kit.name}")
    record, supplies = fit.fit_session(kit, "pytest", folder=folder / "fit", runs=folder / "runs")
    return kit, record, supplies


@pytest.mark.ngspice
def test_i0_gives_the_swept_current_by_hand_at_one_point(fresh):
    kit, record, _ = fresh
    drains = {"nominal": record["nominal_supply"], "middle": record["middle_supply"]}
    columns = read_sweep(record["sweep"], columns_of(drains))
    for kind in sweep.KINDS:
        for temperature in sweep.TEMPERATURES:
            found = record["devices"][kind]["fits"][f"{temperature:g}C"]
            vt = found["square_law"]["vt"]
            for name, drain in (("exponential", "nominal"), ("middle", "middle")):
                item = found[name]
                index = int(np.argmin(np.abs(columns["vgs"] - sum(item["vgs"]) / 2)))
                vgs = columns["vgs"][index]
                measured = columns[column(kind, temperature, drains[drain])][index]

                # equation (2) at that point. 5% catches a factor of 2, a swapped type and the other
                # temperature's phi_t, each of which moves the current 1.5 to 4 times.
                by_hand = item["i0"] * math.exp((vgs - vt) / (item["n"] * phi(temperature)))
                assert by_hand == pytest.approx(measured, rel=0.05), (
                    f"{kit.name} {kind} {temperature:g} C {name} at {vgs:.3f} V")


@pytest.mark.ngspice
def test_the_committed_supply_file_agrees_with_a_fresh_fit(fresh):
    kit, _, supplies = fresh
    fit.check_supplies(fit.supplies_path(kit.name), supplies)


@pytest.mark.ngspice
def test_the_second_sweep_runs_at_the_middle_supply_the_first_one_sets(fresh):
    _, record, supplies = fresh
    assert record["middle_supply"] == supplies.rounded_low[1]
    assert record["nominal_supply"] > record["middle_supply"]


@pytest.mark.ngspice
def test_the_second_temperature_matches_a_deck_of_its_own(fresh, tmp_path, monkeypatch):
    kit, record, _ = fresh
    drains = {"nominal": record["nominal_supply"], "middle": record["middle_supply"]}
    monkeypatch.setattr(sweep, "TEMPERATURES", (75.0,))

    # Each drain voltage runs alone, as in the fit, since a session of more instances converges to
    # other currents within reltol.
    names = [name for name in columns_of(drains) if name == "vgs" or "_75C_" in name]
    first = read_sweep(record["sweep"], names)
    for drain, vds in drains.items():
        alone, result = sweep.run_session(kit, {drain: vds}, tmp_path / "runs")
        deck = (result.folder / "deck.sp").read_text()
        assert ".temp 75" in deck and "option temp" not in deck
        for name in alone:
            assert np.allclose(first[name], alone[name], rtol=1e-9, atol=0), name


def test_a_session_with_an_unknown_drain_voltage_fails():
    with pytest.raises(SweepError, match="knows no drain voltage 'supply'"):
        sweep.run_session(load_kit("sky130"), {"supply": 0.6})


@pytest.mark.ngspice
def test_the_check_fails_on_a_supply_file_1_mV_off_and_leaves_it_alone(tmp_path, monkeypatch, capsys):
    committed = fit.supplies_path("ihp-sg13g2").read_text()
    near = "near_threshold = 0.525004\n"
    assert committed.count(near) == 1
    target = tmp_path / "ihp-sg13g2.supplies.toml"
    target.write_text(committed.replace(near, "near_threshold = 0.526104\n"))
    monkeypatch.setattr(fit, "supplies_path", lambda name: tmp_path / f"{name}.supplies.toml")
    monkeypatch.setattr(fit, "FIT_DIR", tmp_path / "fit")
    monkeypatch.setattr(fit.sweep, "FIT_DIR", tmp_path / "fit")

    assert fit.main(["--check", "--kits", "ihp-sg13g2"]) == 1
    assert "more than 1 mV" in capsys.readouterr().err
    assert target.read_text() == committed.replace(near, "near_threshold = 0.526104\n")
