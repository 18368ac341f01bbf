import cmath
import dataclasses
import math

import numpy as np
import pytest
import sympy as sp
from scipy.optimize import brentq

from ustor_quad.analysis import hybrid_modes as hm
from ustor_quad.analysis.hybrid_modes import Figures, HybridElements

BLOCK = 400e-15


@pytest.fixture(scope="module")
def solution() -> hm.DesignSolution:
    return hm.design_equations()


def worst_db(elements: HybridElements) -> float:
    return max(max(figure.s11_db, figure.s31_db) for figure in hm.check_hybrid(elements))


# DERIVATION
def test_generic_conditions() -> None:
    assert hm.quadrature_conditions() == {hm.A_e: hm.A_o, hm.b_e: hm.Z_0 ** 2 * hm.c_o,
                                          hm.b_o: hm.Z_0 ** 2 * hm.c_e}


def test_design_equations(solution: hm.DesignSolution) -> None:
    root2 = sp.sqrt(2)
    expected = {
        "broadband": hm.Z_0 / hm.Z_e - (root2 - 1),
        "narrowband": hm.Z_0 / hm.Z_e + (root2 + 1),
    }
    assert set(solution.branches) == set(expected)
    for name, right in expected.items():
        branch = solution.branches[name]
        resonance, odd, capacitor = branch.equations
        assert sp.simplify(resonance.lhs - resonance.rhs - (hm.omega * hm.C - hm.B_s)) == 0
        assert sp.simplify(odd.lhs - odd.rhs - (1 / hm.Z_o - 1 / hm.Z_e - 2 / hm.Z_0)) == 0
        assert sp.simplify(capacitor.rhs - right) == 0
        assert sp.simplify(hm.omega * branch.capacitance * hm.Z_0 - right) == 0
        assert sp.simplify(branch.stub_susceptance - hm.omega * branch.capacitance) == 0
        assert sp.simplify(branch.through_over_coupled + sp.I) == 0

    # the other two roots need Z_o above Z_e
    assert len(solution.rejected) == 2
    for point in solution.rejected:
        assert sp.simplify(1 / point[hm.Z_o] - 1 / hm.Z_e + 2 / hm.Z_0) == 0


@pytest.mark.parametrize("even", [70.0, 110.0])
def test_elements_follow_sympy(solution: hm.DesignSolution, even: float) -> None:
    branch = solution.branches["broadband"]
    w0 = 2 * math.pi * hm.CENTRE_FREQUENCY
    values = {hm.Z_e: even, hm.Z_0: 50.0, hm.omega: w0}
    elements = hm.broadband_elements(even, stub_impedance=90.0)
    assert elements.capacitance == pytest.approx(float(branch.capacitance.subs(values)), rel=1e-12)
    assert elements.odd_impedance == pytest.approx(float(branch.odd_impedance.subs(values)), rel=1e-12)
    susceptance = math.tan(math.pi / 2 - math.radians(elements.stub_degrees)) / elements.stub_impedance
    assert susceptance == pytest.approx(float(branch.stub_susceptance.subs(values)), rel=1e-9)


@pytest.mark.parametrize("mode", ["even", "odd"])
def test_sympy_and_numeric_half_circuits_agree(mode: hm.Mode) -> None:
    elements = hm.broadband_elements(89.0, block_capacitance=BLOCK)
    frequency = 92e9
    scale = frequency / elements.centre_frequency
    values = {
        hm.Z_e: elements.even_impedance, hm.Z_o: elements.odd_impedance, hm.C: elements.capacitance,
        hm.C_dc: BLOCK, hm.Z_s: elements.stub_impedance, hm.omega: 2 * math.pi * frequency,
        hm.theta: math.pi / 2 * scale, hm.theta_s: math.radians(elements.stub_degrees) * scale,
    }
    symbolic = np.array(hm.half_circuit_abcd(mode, blocks=True).evalf(subs=values), dtype=complex)
    assert np.allclose(symbolic, hm.half_circuit_matrix(elements, frequency, mode), rtol=1e-9, atol=1e-12)


# IDEAL NETWORK
@pytest.mark.parametrize("block", [None, BLOCK])
def test_broadband_meets_limits(block: float | None) -> None:
    figures = hm.check_hybrid(hm.broadband_elements(89.0, block_capacitance=block))
    assert [figure.frequency for figure in figures] == [90e9, 95e9, 100e9]
    for figure in figures:
        assert figure.s11_db < -20 and figure.s31_db < -20
        assert abs(figure.phase_deg - 90) <= 2
    assert hm.meets_limits(figures)


@pytest.mark.parametrize("block", [None, BLOCK])
@pytest.mark.parametrize("name", ["capacitance", "stub_degrees"])
def test_detuned_just_past_limit_fails(block: float | None, name: str) -> None:
    base = hm.broadband_elements(89.0, block_capacitance=block)

    def detuned(factor: float) -> HybridElements:
        return dataclasses.replace(base, **{name: getattr(base, name) * factor})

    edge = brentq(lambda factor: worst_db(detuned(factor)) + 20, 1.0, 2.0, xtol=1e-6)
    assert hm.meets_limits(hm.check_hybrid(detuned(edge * 0.995)))
    past = detuned(edge * 1.005)
    assert not hm.meets_limits(hm.check_hybrid(past))
    assert -20 < worst_db(past) < -19.5


def test_narrowband_misses_at_90_ghz() -> None:
    elements = hm.branch_elements(89.0, "narrowband")
    assert elements.capacitance == pytest.approx(99.7e-15, rel=1e-3)
    assert elements.stub_degrees == pytest.approx(10.57, abs=0.01)
    low = hm.check_hybrid(elements, [90e9])
    assert low[0].s11_db > -20
    assert not hm.meets_limits(low)


def test_plain_coupler_at_limit() -> None:
    elements = hm.broadband_elements(hm.broadband_limit())
    assert elements.capacitance == pytest.approx(0.0, abs=1e-21)
    assert elements.even_impedance * elements.odd_impedance == pytest.approx(50.0 ** 2)
    assert elements.stub_degrees == pytest.approx(90.0)


# INPUT CHECKS
@pytest.mark.parametrize("even", [125.0, 1e4])
def test_even_impedance_above_broadband_limit_raises(even: float) -> None:
    with pytest.raises(ValueError, match="negative C"):
        hm.broadband_elements(even)


@pytest.mark.parametrize("arguments", [
    {"even_impedance": -89.0},
    {"even_impedance": 0.0},
    {"even_impedance": 89.0, "reference_impedance": -50.0},
    {"even_impedance": 89.0, "stub_impedance": 0.0},
    {"even_impedance": 89.0, "block_capacitance": -1e-15},
])
def test_non_physical_input_raises(arguments: dict[str, float]) -> None:
    with pytest.raises(ValueError):
        hm.broadband_elements(**arguments)


def test_non_physical_elements_raise() -> None:
    base = hm.broadband_elements(89.0)
    for change in ({"odd_impedance": -19.5}, {"capacitance": -1e-15}, {"stub_degrees": 0.0}):
        with pytest.raises(ValueError):
            dataclasses.replace(base, **change)
    with pytest.raises(ValueError):
        hm.s_matrix(base, -95e9)


# PHASE FIGURE
def at(degrees: float) -> complex:
    return cmath.rect(1.0, math.radians(degrees))


@pytest.mark.parametrize("through, coupled", [
    (at(-90), at(0)),
    (at(90), at(0)),
    (at(170), at(-100)),
    (at(-135), at(135)),
])
def test_phase_reads_90(through: complex, coupled: complex) -> None:
    assert hm.quadrature_phase(through, coupled) == pytest.approx(90.0)


@pytest.mark.parametrize("through, coupled, phase, passes", [
    (at(10), at(10), 0.0, False),
    (at(0), at(180), 180.0, False),
    (at(-91.9), at(0), 91.9, True),
    (at(92.1), at(0), 92.1, False),
    (at(-87.9), at(0), 87.9, False),
])
def test_phase_band(through: complex, coupled: complex, phase: float, passes: bool) -> None:
    reading = hm.quadrature_phase(through, coupled)
    assert reading == pytest.approx(phase, abs=1e-9)
    assert Figures(95e9, -40.0, -40.0, 0.0, reading).passes is passes


# CROSS-CHECK
def nodal_s_matrix(elements: HybridElements, frequency: float) -> np.ndarray:
    """Four-port nodal analysis of the hybrid with the coupled pair in conductor form."""
    w = 2 * math.pi * frequency
    scale = frequency / elements.centre_frequency
    line = math.pi / 2 * scale
    stub = math.radians(elements.stub_degrees) * scale
    even, odd = 1 / elements.even_impedance, 1 / elements.odd_impedance
    characteristic = np.array([[even + odd, even - odd], [even - odd, even + odd]]) / 2

    # strip ends 1, 2, 3, 4 are nodes 0 to 3, ports behind the blocks nodes 4 to 7
    count = 8 if elements.block_capacitance is not None else 4
    nodal = np.zeros((count, count), dtype=complex)
    near, far = [0, 3], [1, 2]   # strip A then strip B at each end
    nodal[np.ix_(near, near)] += -1j * characteristic / math.tan(line)
    nodal[np.ix_(far, far)] += -1j * characteristic / math.tan(line)
    nodal[np.ix_(near, far)] += 1j * characteristic / math.sin(line)
    nodal[np.ix_(far, near)] += 1j * characteristic / math.sin(line)

    def branch(first: int, second: int, admittance: complex) -> None:
        nodal[first, first] += admittance
        nodal[second, second] += admittance
        nodal[first, second] -= admittance
        nodal[second, first] -= admittance

    branch(0, 1, 1j * w * elements.capacitance)
    branch(3, 2, 1j * w * elements.capacitance)
    for node in range(4):
        nodal[node, node] += -1j / (elements.stub_impedance * math.tan(stub))
    if elements.block_capacitance is not None:
        for node in range(4):
            branch(node, node + 4, 1j * w * elements.block_capacitance)
        ports, inner = list(range(4, 8)), list(range(4))
        ports_y = nodal[np.ix_(ports, ports)] - nodal[np.ix_(ports, inner)] @ np.linalg.solve(
            nodal[np.ix_(inner, inner)], nodal[np.ix_(inner, ports)])
    else:
        ports_y = nodal
    normalised = elements.reference_impedance * ports_y
    identity = np.eye(4)
    result: np.ndarray = np.linalg.solve(identity + normalised, identity - normalised)
    return result


@pytest.mark.parametrize("block", [None, BLOCK])
def test_evaluator_matches_nodal_analysis(block: float | None) -> None:
    elements = dataclasses.replace(hm.broadband_elements(89.0, block_capacitance=block),
                                   capacitance=6e-15)
    frequency = 92e9
    modal = hm.s_matrix(elements, frequency)
    nodal = nodal_s_matrix(elements, frequency)
    assert np.allclose(20 * np.log10(abs(modal)), 20 * np.log10(abs(nodal)), atol=0.01)
    phase_error = np.degrees(np.angle(modal / nodal))
    assert np.max(abs(phase_error)) < 0.1
