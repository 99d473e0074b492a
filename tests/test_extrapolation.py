import pytest

from fadeage.fit import extrapolation
from fadeage.fit.extrapolation import ExtrapolationError, ShippedCorner
from fadeage.kit import load_kit

# k/q in V/K, written out so that the windows below do not lean on the module's own constant
BOLTZMANN_OVER_CHARGE = 8.617333262e-5

# square-law Vt, first-fit n and the two fit ranges per type and temperature
DEVICES = {"n": {25.0: (0.40, 1.40, (0.0, 0.35)), 75.0: (0.38, 1.42, (0.0, 0.33))},
           "p": {25.0: (0.45, 1.60, (0.05, 0.30)), 75.0: (0.42, 1.62, (0.04, 0.29))}}
SECOND = (0.27, 0.35)
NEAR = 0.53
STEP = 1e-4
SHIPPED = [ShippedCorner("slow.lib", 1.08, 125.0), ShippedCorner("typ.lib", 1.2, 25.0),
           ShippedCorner("fast.lib", 1.65, -40.0)]


def phi(temperature):
    return BOLTZMANN_OVER_CHARGE * (temperature + 273.15)


def window(vt, n, temperature=25.0):
    return vt - 4.6 * n * phi(temperature), vt


def fit_data():
    devices = {}
    for kind, temperatures in DEVICES.items():
        fits = {}
        for temperature, (vt, n, first) in temperatures.items():
            fits[f"{temperature:g}C"] = {
                "temperature": temperature, "thermal_voltage": phi(temperature),
                "square_law": {"vt": vt, "mu_cox": 3e-4, "vgs": [0.5, 0.9]},
                "exponential": {"n": n, "i0": 1e-7, "vgs": list(first)},
                "middle": {"n": n + 0.3, "i0": 5e-8, "vgs": list(SECOND)}}
        devices[kind] = {"model": kind, "width": 1e-6, "length": 1.3e-7, "fits": fits}
    return {"kit": "ihp-sg13g2", "devices": devices}


def rows(points, shipped=SHIPPED):
    return extrapolation.rows_of(points, shipped, fit_data(), "fit.json", NEAR, 25.0)


def reasons(vdd, temp=25.0, source="fit"):
    return rows([(vdd, temp)])[0].reasons(source)


def named(found, words):
    return any(words in reason for reason in found)


# the fit

WINDOWS = {"equivalent device's": window((0.40 + 0.45) / 2, (1.40 + 1.60) / 2), "n-type": window(0.40, 1.40),
           "p-type": window(0.45, 1.60)}


@pytest.mark.parametrize("name", WINDOWS)
def test_each_window_holds_supplies_just_inside_and_names_those_just_outside(name):
    low, high = WINDOWS[name]
    words = f"outside the {name} window"
    assert not named(reasons(low + STEP), words) and not named(reasons(high - STEP), words)
    assert named(reasons(low - STEP), words) and named(reasons(high + STEP), words)
    assert named(reasons(high), words)


@pytest.mark.parametrize("kind", DEVICES)
def test_each_fit_range_holds_its_ends_and_names_supplies_just_past_them(kind):
    for fit, span in (("first", DEVICES[kind][25.0][2]), ("second", SECOND)):
        words = f"outside the {kind}-type {fit} fit"
        assert not named(reasons(span[0]), words) and not named(reasons(span[1]), words)
        assert named(reasons(span[0] - STEP), words) and named(reasons(span[1] + STEP), words)


def test_the_windows_are_those_of_the_corner_temperature():
    words = "outside the n-type window"
    assert not named(reasons(0.39, 25.0), words)
    assert named(reasons(0.39, 75.0), words)
    assert not named(reasons(0.41, 25.0), "outside the equivalent device's window")
    assert named(reasons(0.41, 75.0), "outside the equivalent device's window")
    # the lower bound moves with phi_t: 0.20 V lies below the 25 C bound of the 75 C figures, not the 75 C one
    assert not named(reasons(0.20, 75.0), "outside the equivalent device's window")
    assert named(reasons(window(0.38, 1.42, 75.0)[0] - STEP, 75.0), words)
    assert not named(reasons(window(0.38, 1.42, 75.0)[0] + STEP, 75.0), words)


def test_a_temperature_not_fitted_is_named():
    assert reasons(0.31, 50.0) == ("temperature not fitted (fitted at 25 and 75 C)",)
    assert not named(reasons(0.31, 75.0), "not fitted")


# the kit's Liberty and the device tables

@pytest.mark.parametrize("order", [1, -1])
def test_the_shipped_span_in_both_orders(order):
    shipped = SHIPPED[::order]
    inside = rows([(1.08, 125.0), (1.65, -40.0)], shipped)
    assert all(row.kit == () for row in inside)
    outside = rows([(1.08 - STEP, 25.0), (1.65 + STEP, 25.0), (1.2, 125.1), (1.2, -40.1)], shipped)
    assert [len(row.kit) for row in outside] == [1, 1, 1, 1]
    assert outside[0].kit == ("supply outside the shipped 1.08 to 1.65 V",)
    assert outside[2].kit == ("temperature outside the shipped -40 to 125 C",)


def test_the_tables_end_at_the_near_threshold_supply_and_their_temperature():
    assert reasons(NEAR, source="tables") == ()
    assert reasons(NEAR + STEP, source="tables") == ("above the near-threshold supply of 0.53 V",)
    assert reasons(0.31, 25.1, source="tables") == ("temperature other than the tables' 25 C",)


def test_rows_follow_supply_and_temperature():
    found = rows([(1.2, 25.0), (0.31, 25.0), (0.31, 75.0)])
    assert [(row.vdd, row.temp) for row in found] == [(0.31, 25.0), (0.31, 75.0), (1.2, 25.0)]


# the shipped Liberty headers

def test_the_header_gives_the_nominal_corner(tmp_path):
    path = tmp_path / "a.lib"
    path.write_text('library (a) {\n  nom_process : 1;\n  nom_temperature : -40;\n  nom_voltage : 1.65;\n'
                    '  operating_conditions (a) {\n    voltage : 1.1;\n    temperature : 7;\n  }\n'
                    '  cell (x) {\n  }\n}\n')
    assert extrapolation.liberty_corner(path) == ShippedCorner("a.lib", 1.65, -40.0)


def test_operating_conditions_serve_where_no_nominal_is_given(tmp_path):
    path = tmp_path / "b.lib"
    path.write_text('library (b) {\n  voltage_unit : "1V";\n  operating_conditions ("b") {\n'
                    '    voltage : 1.4000;\n    process : 1.0;\n    temperature : 100.0;\n  }\n  cell ("x") {\n}\n')
    assert extrapolation.liberty_corner(path) == ShippedCorner("b.lib", 1.4, 100.0)


def test_a_header_without_a_corner_or_with_a_garbled_one_fails(tmp_path):
    late = tmp_path / "late.lib"
    late.write_text("library (late) {\n  cell (x) {\n  }\n  nom_voltage : 1.2;\n  nom_temperature : 25;\n}\n")
    with pytest.raises(ExtrapolationError, match="late.lib: the header before the first cell gives no voltage"):
        extrapolation.liberty_corner(late)

    garbled = tmp_path / "garbled.lib"
    garbled.write_text("library (g) {\n  nom_voltage : high;\n  nom_temperature : 25;\n  cell (x) {\n}\n")
    with pytest.raises(ExtrapolationError, match="garbled.lib, line 2: nom_voltage is 'high'"):
        extrapolation.liberty_corner(garbled)

    with pytest.raises(ExtrapolationError, match="cannot read the shipped Liberty file"):
        extrapolation.liberty_corner(tmp_path / "missing.lib")


@pytest.mark.parametrize("kit_name, supplies, temperatures", [
    ("sky130", (1.28, 1.95), (-40.0, 100.0)),
    ("ihp-sg13g2", (1.08, 1.65), (-40.0, 125.0)),
])
def test_the_kit_libraries_cover_the_shipped_corner(kit_name, supplies, temperatures):
    kit = load_kit(kit_name)
    corners = extrapolation.shipped_corners(kit)
    assert (min(corner.vdd for corner in corners), max(corner.vdd for corner in corners)) == supplies
    assert (min(corner.temp for corner in corners), max(corner.temp for corner in corners)) == temperatures
    assert ShippedCorner(kit.shipped_liberty.name, kit.shipped_vdd, kit.shipped_temp) in corners


def test_a_missing_fit_file_fails_naming_it(tmp_path):
    kit = load_kit("ihp-sg13g2")
    with pytest.raises(ExtrapolationError, match="nothing/ihp-sg13g2.json is missing"):
        extrapolation.extrapolation(kit, [(0.31, 25.0)], tmp_path / "nothing" / "ihp-sg13g2.json")


def test_a_garbled_fit_range_fails_naming_it():
    data = fit_data()
    data["devices"]["p"]["fits"]["25C"]["middle"]["vgs"] = [0.35]
    with pytest.raises(ExtrapolationError, match=r"fit.json: devices.p.fits.25C.middle.vgs is \[0.35\]"):
        extrapolation.rows_of([(0.31, 25.0)], SHIPPED, data, "fit.json", NEAR, 25.0)
