from itertools import product

import numpy as np
import pytest

from fadeage.device.hermite import Hermite, SpanError, weights

# Non-uniform axes shaped like the device tables: Vds is dense near zero.
VGS = np.array([0.0, 0.1, 0.2, 0.3, 0.45, 0.6, 0.8, 1.0])
VDS = np.array([0.0, 0.02, 0.05, 0.1, 0.2, 0.35, 0.5, 0.7, 0.9, 1.2])
VBS = np.array([-0.9, -0.6, -0.4, -0.2, -0.1, 0.0, 0.15, 0.3])
NAMES = ("Vgs", "Vds", "Vbs")

# Sigma points of the IHP channel-length axis
LENGTHS = np.array([-4.0, -2.0, 0.0, 2.0, 4.0])

# At the points tested on these axes a cubic misses the function by at most 3.1e-3 and its gradient
# by at most 1.7e-2, while multilinear interpolation misses the function by 1.5e-2 or more.
VALUE_BOUND = 1e-2
GRADIENT_BOUND = 3e-2


def smooth(x, y, z):
    return np.exp(0.7 * x) * np.sin(1.3 * y) + x * y * z**2 + 0.2 * z**3


def smooth_gradient(x, y, z):
    return np.stack([0.7 * np.exp(0.7 * x) * np.sin(1.3 * y) + y * z**2,
                     1.3 * np.exp(0.7 * x) * np.cos(1.3 * y) + x * z**2,
                     2 * x * y * z + 0.6 * z**2], axis=-1)


# Tables of one, two and three axes, the smaller ones at fixed Vgs and Vbs
CASES = {
    1: ((VDS,), lambda y: smooth(0.5, y, -0.5), lambda y: smooth_gradient(0.5, y, -0.5)[..., 1:2]),
    2: ((VGS, VDS), lambda x, y: smooth(x, y, -0.5), lambda x, y: smooth_gradient(x, y, -0.5)[..., :2]),
    3: ((VGS, VDS, VBS), smooth, smooth_gradient),
}


def table(ndim, function=None):
    axes, exact, _ = CASES[ndim]
    function = function or exact
    return Hermite(axes, function(*np.meshgrid(*axes, indexing="ij")), NAMES[:ndim])


def inside_cells(axes, fraction):
    """One point in every cell, the last interval of each axis included."""
    return np.meshgrid(*(points[:-1] + fraction * np.diff(points) for points in axes), indexing="ij")


def multilinear(axes, values, *coordinates):
    lower, fractions = [], []
    for points, x in zip(axes, coordinates):
        cell = np.minimum(np.searchsorted(points, x, side="right") - 1, points.size - 2)
        lower.append(cell)
        fractions.append((x - points[cell]) / (points[cell + 1] - points[cell]))
    result = 0.0
    for corner in product((0, 1), repeat=len(axes)):
        weight = 1.0
        for upper, fraction in zip(corner, fractions):
            weight = weight * (fraction if upper else 1 - fraction)
        result = result + weight * values[tuple(cell + upper for cell, upper in zip(lower, corner))]
    return result


def quadratic(x, y=0.0, z=0.0):
    return x**2 * y**2 * z**2 - 2 * x**2 * y + 3 * y * z**2 + x - 0.5 * z + 1.0


def quadratic_gradient(x, y=0.0, z=0.0):
    return np.stack([2 * x * y**2 * z**2 - 4 * x * y + 1,
                     2 * x**2 * y * z**2 - 2 * x**2 + 3 * z**2,
                     2 * x**2 * y**2 * z + 6 * y * z - 0.5], axis=-1)


@pytest.mark.parametrize("ndim", [1, 2, 3])
@pytest.mark.parametrize("fraction", [0.37, 0.5, 0.83])
def test_smooth_function_within_cubic_bound(ndim, fraction):
    axes, exact, gradient = CASES[ndim]
    points = inside_cells(axes, fraction)
    value, slope = table(ndim)(*points)

    assert np.abs(value - exact(*points)).max() < VALUE_BOUND
    assert np.abs(slope - gradient(*points)).max() < GRADIENT_BOUND

    # The bound is one a linear method does not meet.
    values = exact(*np.meshgrid(*axes, indexing="ij"))
    assert np.abs(multilinear(axes, values, *points) - exact(*points)).max() > VALUE_BOUND


@pytest.mark.parametrize("ndim", [1, 2, 3])
def test_gradient_is_derivative_of_interpolant(ndim):
    axes, _, _ = CASES[ndim]
    points = inside_cells(axes, 0.41)
    interpolant = table(ndim)
    _, slope = interpolant(*points)

    step = 1e-6
    for axis in range(ndim):
        above = [x + step * (k == axis) for k, x in enumerate(points)]
        below = [x - step * (k == axis) for k, x in enumerate(points)]
        central = (interpolant(*above)[0] - interpolant(*below)[0]) / (2 * step)
        assert np.abs(central - slope[..., axis]).max() < 1e-8


def test_gradient_continuous_across_cells():
    interpolant = table(3)
    step = 1e-10
    for axis, points in enumerate(CASES[3][0]):
        for node in points[1:-1]:
            centre = [0.33, 0.61, -0.27]
            centre[axis] = node - step
            _, below = interpolant(*centre)
            centre[axis] = node + step
            _, above = interpolant(*centre)
            assert np.abs(above - below).max() < 1e-7


@pytest.mark.parametrize("ndim", [1, 2, 3])
def test_node_values_reproduced(ndim):
    axes, exact, _ = CASES[ndim]
    nodes = np.meshgrid(*axes, indexing="ij")
    value, _ = table(ndim)(*nodes)
    assert value == pytest.approx(exact(*nodes), rel=1e-12, abs=0)


@pytest.mark.parametrize("ndim", [1, 2, 3])
@pytest.mark.parametrize("uniform", [True, False])
def test_quadratic_in_each_axis_reproduced(ndim, uniform):
    if uniform:
        axes = (np.linspace(-1.0, 1.0, 5), np.linspace(0.0, 1.2, 7), np.linspace(-0.9, 0.3, 4))[:ndim]
    else:
        axes = (VGS, VDS, VBS)[:ndim]
    interpolant = Hermite(axes, quadratic(*np.meshgrid(*axes, indexing="ij")), NAMES[:ndim])

    # Every cell, the last interval and the last point included
    for fraction in (0.29, 0.71, 1.0):
        points = inside_cells(axes, fraction)
        value, slope = interpolant(*points)
        assert np.abs(value - quadratic(*points)).max() < 1e-12
        assert np.abs(slope - quadratic_gradient(*points)[..., :ndim]).max() < 1e-11


def test_two_point_axis_is_linear():
    interpolant = Hermite(([0.0, 0.4],), [1.0, 3.0], ("Vds",))
    value, slope = interpolant([0.0, 0.1, 0.4])
    assert value == pytest.approx([1.0, 1.5, 3.0], rel=1e-14, abs=0)
    assert slope[:, 0] == pytest.approx([5.0, 5.0, 5.0], rel=1e-14, abs=0)


def test_coordinates_broadcast():
    interpolant = table(3)
    x = np.array([[0.05], [0.5], [0.95]])
    y = np.array([0.01, 0.3, 0.75, 1.1])
    value, slope = interpolant(x, y, -0.35)
    assert value.shape == (3, 4)
    assert slope.shape == (3, 4, 3)
    single, single_slope = interpolant(0.5, 0.75, -0.35)
    assert single.shape == () and single_slope.shape == (3,)
    assert value[1, 2] == single
    assert np.array_equal(slope[1, 2], single_slope)


@pytest.mark.parametrize("axis", [0, 1, 2])
@pytest.mark.parametrize("side", ["low", "high"])
def test_just_outside_span_is_refused(axis, side):
    axes = CASES[3][0]
    points = axes[axis]
    width = points[-1] - points[0]
    centre = [VGS[3], VDS[5], VBS[2]]
    interpolant = table(3)

    # The first and last points are inside and give their node values.
    centre[axis] = points[0] if side == "low" else points[-1]
    value, _ = interpolant(*centre)
    assert value == pytest.approx(smooth(*centre), rel=1e-12, abs=0)

    centre[axis] = points[0] - 1e-9 * width if side == "low" else points[-1] + 1e-9 * width
    with pytest.raises(SpanError, match=NAMES[axis]):
        interpolant(*centre)


def test_span_message():
    interpolant = Hermite((VBS,), VBS**2, ("Vbs",))
    with pytest.raises(SpanError) as raised:
        interpolant(np.array([-0.5, -0.93, 0.1]))
    assert str(raised.value) == "Vbs = -0.93 V is outside the table span -0.9 V to 0.3 V"

    lengths = Hermite((LENGTHS,), LENGTHS, ("L",), unit="sigma")
    with pytest.raises(SpanError, match="L = 4.5 sigma is outside the table span -4 sigma to 4 sigma"):
        lengths(4.5)


def test_nan_coordinate_is_refused():
    with pytest.raises(SpanError, match="Vds is NaN"):
        table(3)(0.5, np.array([0.2, np.nan]), -0.3)


def test_table_with_nan_is_refused():
    values = smooth(*np.meshgrid(VGS, VDS, VBS, indexing="ij"))
    values[2, 3, 1] = np.nan
    with pytest.raises(ValueError, match=r"1 non-finite values, the first at index \(2, 3, 1\)"):
        Hermite((VGS, VDS, VBS), values, NAMES)


@pytest.mark.parametrize("points", [[0.0, 0.1, 0.1, 0.3], [0.0, 0.2, 0.1, 0.3], [0.3, 0.2, 0.1, 0.0],
                                    [0.0, np.nan, 0.2, 0.3]])
def test_axis_not_increasing_is_refused(points):
    with pytest.raises(ValueError, match="axis Vds is not finite and strictly increasing"):
        Hermite((VGS, points), np.zeros((VGS.size, 4)), ("Vgs", "Vds"))


def test_shape_mismatch_is_refused():
    with pytest.raises(ValueError, match=r"shape \(8, 9\) does not fit axes Vgs, Vds of \(8, 10\) points"):
        Hermite((VGS, VDS), np.zeros((8, 9)), ("Vgs", "Vds"))
    with pytest.raises(ValueError, match="shape"):
        Hermite((VGS, VDS), np.zeros((10, 8)), ("Vgs", "Vds"))


def test_axis_of_one_point_is_refused():
    with pytest.raises(ValueError, match="axis Vbs needs two points or more, not 1"):
        Hermite((VGS, [0.0]), np.zeros((VGS.size, 1)), ("Vgs", "Vbs"))


def test_weights_sum_to_one():
    x = np.array([-4.0, -3.1, -0.2, 0.0, 1.7, 3.99, 4.0])
    assert weights(LENGTHS, x).sum(axis=-1) == pytest.approx(np.ones(x.size), rel=1e-14, abs=0)


def test_weights_reproduce_quadratic():
    values = 0.3 * LENGTHS**2 - 1.1 * LENGTHS + 2.0
    assert weights(LENGTHS, 1.3) @ values == pytest.approx(0.3 * 1.3**2 - 1.1 * 1.3 + 2.0, rel=1e-13, abs=0)


def test_weights_agree_with_one_axis_table():
    values = np.sin(VDS * 3.0)
    x = np.array([0.013, 0.4, 1.05, 1.2])
    value, _ = Hermite((VDS,), values, ("Vds",))(x)
    assert weights(VDS, x) @ values == pytest.approx(value, rel=1e-13, abs=0)


def four_axes(x, y, z, length):
    return smooth(x, y, z) * np.exp(0.05 * length) + 0.02 * length * x


def test_weights_combine_tables_along_length():
    stack = four_axes(*np.meshgrid(VGS, VDS, VBS, LENGTHS, indexing="ij"))
    stack = np.moveaxis(stack, -1, 0)
    length = 1.3
    combined = Hermite((VGS, VDS, VBS), np.tensordot(weights(LENGTHS, length, "L", "sigma"), stack, axes=1),
                       NAMES)
    points = inside_cells((VGS, VDS, VBS), 0.45)
    value, _ = combined(*points)
    assert np.abs(value - four_axes(*points, length)).max() < VALUE_BOUND

    # The tensor product makes this the four-axis interpolant to rounding.
    whole = Hermite((VGS, VDS, VBS, LENGTHS), np.moveaxis(stack, 0, -1), NAMES + ("L",))
    expected, _ = whole(*points, length)
    assert np.abs(value - expected).max() < 1e-12


@pytest.mark.parametrize("length", [-4.0 - 8e-9, 4.0 + 8e-9, np.nan])
def test_weights_outside_axis_are_refused(length):
    with pytest.raises(SpanError, match="L"):
        weights(LENGTHS, length, "L", "sigma")
