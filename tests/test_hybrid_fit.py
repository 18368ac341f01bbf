import math

import numpy as np
import pytest

from ustor_quad.analysis.hybrid_fit import coupled_admittance, hybrid_s, shorted_stub_length_um
from ustor_quad.lines import LIGHT, EPSILON0, MU0, LineParameters, Strip, line_parameters

IMPEDANCE = 50.0
PERMITTIVITY = 4.0


def single_line() -> LineParameters:
    velocity = LIGHT / math.sqrt(PERMITTIVITY)
    inductance = IMPEDANCE / velocity
    capacitance = 1.0 / (IMPEDANCE * velocity)
    return LineParameters((Strip("TopMetal2", 10.0),), np.array([[capacitance]]), np.array([[inductance]]),
                          np.zeros((1, 1)))


def pair() -> LineParameters:
    capacitance = np.array([[200e-12, -150e-12], [-150e-12, 280e-12]])
    in_air = capacitance / 4.1
    return LineParameters((Strip("TopMetal2", 10.0), Strip("TopMetal1", 10.0)), capacitance,
                          MU0 * EPSILON0 * np.linalg.inv(in_air), np.zeros((2, 2)))


def test_single_line_admittance_matches_the_line_equations() -> None:
    frequency, length = 95e9, 300e-6
    omega = 2 * math.pi * frequency
    beta_l = omega * math.sqrt(PERMITTIVITY) / LIGHT * length
    y = coupled_admittance(single_line(), length, omega)
    assert y[0, 0] == pytest.approx(-1j / (IMPEDANCE * math.tan(beta_l)), rel=1e-9)
    assert y[0, 1] == pytest.approx(1j / (IMPEDANCE * math.sin(beta_l)), rel=1e-9)
    assert y[1, 0] == pytest.approx(y[0, 1], rel=1e-9)
    assert y[1, 1] == pytest.approx(y[0, 0], rel=1e-9)


@pytest.mark.parametrize("frequency", [90e9, 100e9])
def test_lossless_hybrid_is_reciprocal_and_lossless(frequency: float) -> None:
    s = hybrid_s(pair(), frequency, 270.0, 2.2, 19.3, 0.8, -6.5)
    assert np.allclose(s, s.T, atol=1e-12)
    assert np.allclose(s.conj().T @ s, np.eye(4), atol=1e-9)


def test_port_order_puts_the_far_end_of_the_top_strip_second() -> None:
    # with no coupling capacitors or stubs, a tiny pair is a near short from port 1 to port 2
    s = hybrid_s(pair(), 95e9, 1.0, 0.0, 0.0, 0.0, 0.0)
    assert abs(s[1, 0]) > 0.99
    assert abs(s[3, 0]) < 0.1


@pytest.fixture(scope="module")
def stub_line() -> LineParameters:
    return line_parameters((Strip("TopMetal2", 6.0),))


def test_stub_lengths_against_the_closed_form(stub_line: LineParameters) -> None:
    wavelength_um = LIGHT / 95e9 / math.sqrt(stub_line.effective_permittivity()) * 1e6
    impedance = stub_line.impedance()
    assert shorted_stub_length_um(0.0, 6.0) == pytest.approx(wavelength_um / 4, rel=1e-9)
    reactance = 150.0  # an inductive stub of 150 ohm
    expected = math.atan(reactance / impedance) / (2 * math.pi) * wavelength_um
    assert shorted_stub_length_um(-1e3 / reactance, 6.0) == pytest.approx(expected, rel=1e-9)


def test_stub_length_orders_with_susceptance(stub_line: LineParameters) -> None:
    inductive = shorted_stub_length_um(-5.0, 6.0)
    open_at_f0 = shorted_stub_length_um(0.0, 6.0)
    capacitive = shorted_stub_length_um(+5.0, 6.0)
    assert inductive < open_at_f0 < capacitive
    assert shorted_stub_length_um(+5.0, 6.0) > shorted_stub_length_um(+1.0, 6.0)
