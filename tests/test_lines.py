import math

import numpy as np
import pytest

from ustor_quad.lines import (EPSILON0, MU0, LIGHT, SKIN_FREQUENCY, Strip, capacitance_matrix, line_parameters,
                              section_count, skin_resistance)
from ustor_quad.stack import StackError, load_stack

WIDE_UM = 30.0  # widest TopMetal2 strip without slits


@pytest.fixture(scope="module")
def stack():
    return load_stack()


@pytest.fixture(scope="module")
def wide():
    return line_parameters((Strip("TopMetal2", WIDE_UM),))


@pytest.fixture(scope="module")
def pair():
    return line_parameters((Strip("TopMetal2", 10.0), Strip("TopMetal1", 10.0)))


def hammerstad_jensen(width_um, height_um, permittivity):
    """Thin-strip microstrip: impedance (ohm) and effective permittivity."""
    u = width_um / height_um
    a = (1 + math.log((u ** 4 + (u / 52) ** 2) / (u ** 4 + 0.432)) / 49
         + math.log(1 + (u / 18.1) ** 3) / 18.7)
    b = 0.564 * ((permittivity - 0.9) / (permittivity + 3)) ** 0.053
    effective = (permittivity + 1) / 2 + (permittivity - 1) / 2 * (1 + 10 / u) ** (-a * b)
    f = 6 + (2 * math.pi - 6) * math.exp(-(30.666 / u) ** 0.7528)
    impedance_air = 60 * math.log(f / u + math.sqrt(1 + 4 / u ** 2))
    return impedance_air / math.sqrt(effective), effective


# SINGLE STRIP
def test_wide_strip_capacitance(stack, wide):
    height = stack.conductor("TopMetal2").bottom_um - stack.conductor("Metal1").top_um
    plate = EPSILON0 * 4.1 * WIDE_UM / height
    assert plate < wide.capacitance[0, 0] < 2 * plate


def test_microstrip_against_hammerstad_jensen(stack, wide):
    height = stack.conductor("TopMetal2").bottom_um - stack.conductor("Metal1").top_um
    impedance, effective = hammerstad_jensen(WIDE_UM, height, 4.1)

    # The 3 um strip thickness and the grounded lid of the solver box both pull the field
    # solution below the thin-strip impedance, so the margin left here is small.
    assert wide.impedance() == pytest.approx(impedance, rel=0.15)
    assert wide.effective_permittivity() == pytest.approx(effective, rel=0.15)


def test_single_strip_matrices(wide):
    assert wide.size == 1
    assert wide.ground_capacitance()[0] == pytest.approx(wide.capacitance[0, 0])
    velocity = 1 / math.sqrt(wide.inductance[0, 0] * wide.capacitance[0, 0])
    assert LIGHT / math.sqrt(4.1) < velocity < LIGHT
    with pytest.raises(ValueError, match="two conductors"):
        wide.coupling_factor()


# COUPLED PAIR
def test_pair_matrices_symmetric(pair):
    for matrix in (pair.capacitance, pair.inductance):
        assert matrix.shape == (2, 2)
        assert matrix[0, 1] == pytest.approx(matrix[1, 0], rel=1e-9)
    assert np.all(np.diag(pair.capacitance) > 0)
    assert pair.capacitance[0, 1] < 0
    assert pair.coupling_capacitance(0, 1) == pytest.approx(-pair.capacitance[0, 1])
    assert np.all(pair.ground_capacitance() > 0)
    assert np.all(np.linalg.eigvalsh(pair.inductance) > 0)


def test_pair_coupling_factor(pair):
    factor = pair.coupling_factor()
    assert 0.0 < factor < 1.0
    assert factor == pytest.approx(pair.inductance[0, 1] / math.sqrt(pair.inductance[0, 0] * pair.inductance[1, 1]))


def test_pair_has_no_single_impedance(pair):
    with pytest.raises(ValueError, match="one conductor"):
        pair.impedance()
    with pytest.raises(ValueError, match="one conductor"):
        pair.effective_permittivity()


def test_pair_order(stack):
    # A coarse grid keeps both orders cheap. Only the permutation is checked.
    top, bottom = Strip("TopMetal2", 10.0), Strip("TopMetal1", 10.0)
    forward = capacitance_matrix(stack, (top, bottom), step_um=0.5)
    backward = capacitance_matrix(stack, (bottom, top), step_um=0.5)
    np.testing.assert_allclose(backward, forward[::-1, ::-1], rtol=1e-9)


# LOSS
def test_skin_resistance_thinner_than_metal(stack):
    # At 94 GHz the skin depth is below the thickness of both TopMetal2 and Metal1.
    strip = Strip("TopMetal2", 10.0)

    def sheet(name):
        layer = stack.conductor(name)
        resistivity = layer.sheet_ohm * layer.thickness_um * 1e-6
        depth = math.sqrt(resistivity / (math.pi * SKIN_FREQUENCY * MU0))
        assert depth < layer.thickness_um * 1e-6
        return resistivity / depth

    expected = sheet("TopMetal2") / 10e-6 + sheet("Metal1") / 30e-6
    assert skin_resistance(stack, strip) == pytest.approx(expected)


def test_skin_resistance_thicker_than_metal(stack):
    # At 1 MHz the skin depth exceeds both metals, so the DC sheet resistance holds.
    strip = Strip("TopMetal2", 10.0)
    expected = 0.011 / 10e-6 + 0.110 / 30e-6
    assert skin_resistance(stack, strip, frequency=1e6) == pytest.approx(expected)


def test_pair_resistance(stack, pair):
    assert pair.resistance[0, 1] == pair.resistance[1, 0] == 0.0
    for k, strip in enumerate(pair.conductors):
        assert pair.resistance[k, k] == pytest.approx(skin_resistance(stack, strip))


# SECTIONS
@pytest.mark.parametrize("length_um, count", [
    (0.001, 1), (29.6, 1), (29.7, 2), (59.2, 2), (59.3, 3), (296.0, 10), (296.1, 11)])
def test_section_count(length_um, count):
    assert section_count(length_um) == count


@pytest.mark.parametrize("length_um", [0.0, -1.0])
def test_section_count_needs_length(length_um):
    with pytest.raises(ValueError, match="line length"):
        section_count(length_um)


# BAD STRIPS
@pytest.mark.parametrize("width_um", [0.0, -2.0])
def test_strip_without_width(stack, width_um):
    with pytest.raises(ValueError, match="strip width"):
        capacitance_matrix(stack, (Strip("TopMetal2", width_um),))
    with pytest.raises(ValueError, match="strip width"):
        line_parameters((Strip("TopMetal2", 10.0), Strip("TopMetal1", width_um)))


def test_no_strip(stack):
    with pytest.raises(ValueError, match="no conductor"):
        capacitance_matrix(stack, ())


def test_unknown_layer(stack):
    with pytest.raises(StackError, match="Metal9"):
        capacitance_matrix(stack, (Strip("Metal9", 10.0),))


def test_strip_between_grid_rows(stack):
    # GatPoly spans 0.80 to 0.96 um, between the 0.75 and 1.00 um grid rows.
    with pytest.raises(StackError, match="between grid points"):
        capacitance_matrix(stack, (Strip("GatPoly", 10.0),))
