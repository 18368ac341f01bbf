import itertools
import math

import numpy as np
import pytest
import skrf as rf
import sympy as sp

from ustor_quad.analysis import coupled_inductors as ci
from ustor_quad.analysis.coupled_inductors import EQUATION_1, EQUATION_2, EQUATION_3, L, L_1, L_2, Z_0, k, omega

TOLERANCE = 0.01


def is_zero(matrix: sp.Matrix) -> bool:
    return bool(matrix.applyfunc(sp.simplify).is_zero_matrix)


def series_two_port(normalised: sp.Expr) -> sp.Matrix:
    """S of a series impedance between two equal references, impedance over reference given."""
    return sp.Matrix([[normalised, 2], [2, normalised]]) / (2 + normalised)


def at_ratio(coupling: float, ratio: float) -> float:
    """Worst deviation at omega L / Z0 = ratio, equal inductances, 50 ohm, 94 GHz."""
    inductance = ratio * 50.0 / (2 * math.pi * 94e9)
    return ci.deviation(coupling, inductance, 94e9)


# LIMIT
@pytest.fixture(scope="module")
def general() -> sp.Matrix:
    return ci.coupled_inductor_s(k, L, L, omega, Z_0)


def test_closed_form_for_equal_inductances(general: sp.Matrix) -> None:
    even, odd = sp.Matrix(ci.EVEN), sp.Matrix(ci.ODD)
    ratio = omega * L / Z_0
    closed = sp.eye(4) - even * even.T / (2 + sp.I * ratio * (1 + k)) - odd * odd.T / (2 + sp.I * ratio * (1 - k))
    assert is_zero(general - closed)


def test_limit_is_equation_1() -> None:
    assert ci.ideal_limit() == EQUATION_1


def test_k_limit_is_the_tight_network(general: sp.Matrix) -> None:
    limit = general.applyfunc(lambda entry: sp.limit(entry, k, 1))
    assert is_zero(limit - ci.coupled_inductor_s(1, L, L, omega, Z_0))


def test_other_order_opens_every_port() -> None:
    assert ci.reversed_limit() == sp.eye(4)


def test_unequal_inductances_miss_equation_1() -> None:
    limit = ci.ideal_limit(L_1, L_2)
    assert is_zero(limit.subs(L_2, L_1) - EQUATION_1)
    assert is_zero(limit.subs(L_2, 4 * L_1) - sp.Matrix([[1, 4, -2, 2], [4, 1, 2, -2],
                                                         [-2, 2, 4, 1], [2, -2, 1, 4]]) / 5)


def test_only_these_windings_give_equation_1() -> None:
    matches = set()
    for order in itertools.permutations(range(4)):
        incidence = np.zeros((4, 2))
        for column in range(2):
            incidence[order[2 * column], column] = 1
            incidence[order[2 * column + 1], column] = -1
        windings = 1j * 1e8 * np.ones((2, 2))  # k = 1, omega L / Z0 = 1e8
        matrix = np.eye(4) - 2 * incidence @ np.linalg.inv(windings + 2 * np.eye(2)) @ incidence.T
        if np.allclose(matrix, np.array(EQUATION_1, dtype=float), atol=1e-6):
            matches.add(frozenset((order[2 * column] + 1, order[2 * column + 1] + 1) for column in range(2)))
    assert matches == {frozenset({(1, 2), (4, 3)}), frozenset({(2, 1), (3, 4)}),
                       frozenset({(1, 4), (2, 3)}), frozenset({(4, 1), (3, 2)})}


def test_first_order_error() -> None:
    even, odd = sp.Matrix(ci.EVEN), sp.Matrix(ci.ODD)
    expected = sp.I * Z_0 / (2 * omega * L) * even * even.T + sp.I * omega * L * (1 - k) / (4 * Z_0) * odd * odd.T
    assert is_zero(ci.first_order_error() - expected)


@pytest.mark.parametrize("coupling, ratio", [(1.0, 1000.0), (1 - 1e-7, 300.0), (1 - 1e-6, 30.0)])
def test_first_order_error_follows_the_exact_one(coupling: float, ratio: float) -> None:
    values = {k: coupling, L: ratio, omega: 1.0, Z_0: 1.0}
    estimate = np.array(ci.first_order_error().evalf(subs=values), dtype=complex)
    exact = ci.s_matrix(coupling, ratio, 1 / (2 * math.pi), reference_impedance=1.0) - np.array(EQUATION_1, dtype=float)
    scale = 1 / ratio + ratio * (1 - coupling)
    assert np.max(np.abs(exact - estimate)) < scale ** 2


# MIXED MODE
@pytest.mark.parametrize("pairs", [ci.MIXED_MODE_PORTS, ci.WINDINGS, ((4, 1), (3, 2))])
def test_equations_2_and_3(pairs: ci.Pairs) -> None:
    sdd, sdc, scd, scc = ci.mixed_mode(EQUATION_1, pairs)
    assert scc == EQUATION_2
    assert sdd == EQUATION_3
    assert sdc.is_zero_matrix and scd.is_zero_matrix


def test_reversed_pair_flips_sdd21() -> None:
    sdd, _, _, scc = ci.mixed_mode(EQUATION_1, ((1, 4), (3, 2)))
    assert scc == EQUATION_2
    assert sdd == -EQUATION_3


def test_diagonal_pairs_swap_the_modes() -> None:
    sdd, sdc, scd, scc = ci.mixed_mode(EQUATION_1, ((1, 3), (2, 4)))
    assert sdd == EQUATION_2
    assert scc == EQUATION_3
    assert sdc.is_zero_matrix and scd.is_zero_matrix


def test_modes_at_any_coupling(general: sp.Matrix) -> None:
    sdd, sdc, scd, scc = ci.mixed_mode(general)
    assert sdc.is_zero_matrix and scd.is_zero_matrix
    assert is_zero(scc - series_two_port(sp.I * omega * L * (1 + k) / 2 / (Z_0 / 2)))
    assert is_zero(sdd - series_two_port(2 * sp.I * omega * L * (1 - k) / (2 * Z_0)))


def test_mixed_mode_matches_scikit_rf() -> None:
    single = ci.s_matrix(0.7, 286e-12, 94e9, 1e-9)
    sdd, sdc, scd, scc = ci.mixed_mode(single)
    ours = np.array(sp.Matrix(sp.BlockMatrix([[sdd, sdc], [scd, scc]]).as_explicit()), dtype=complex)
    assert np.max(np.abs(sdc)) > 0.1

    # scikit-rf pairs its ports 0 and 1, then 2 and 3
    order = [0, 3, 1, 2]
    network = rf.Network(frequency=rf.Frequency(94, 94, 1, unit="GHz"), s=single[np.ix_(order, order)][None], z0=50)
    network.se2gmm(p=2)
    assert np.allclose(ours, network.s[0], rtol=0, atol=1e-12)


# CROSS-CHECK
def nodal_s(coupling: float, first: float, second: float, frequency: float, reference: float) -> np.ndarray:
    """Nodal solution with L1 from port 1 to port 2 and L2 from port 4 to port 3, dots at 1 and 4."""
    w = 2 * math.pi * frequency
    mutual = coupling * math.sqrt(first * second)
    branch = np.linalg.inv(1j * w * np.array([[first, mutual], [mutual, second]]))
    nodes = [(0, 1), (3, 2)]
    admittance = np.zeros((4, 4), dtype=complex)
    for row, (dotted_a, other_a) in enumerate(nodes):
        for column, (dotted_b, other_b) in enumerate(nodes):
            value = branch[row, column]
            admittance[dotted_a, dotted_b] += value
            admittance[other_a, other_b] += value
            admittance[dotted_a, other_b] -= value
            admittance[other_a, dotted_b] -= value
    identity = np.eye(4)
    result: np.ndarray = np.linalg.solve(identity + reference * admittance, identity - reference * admittance)
    return result


def test_symbolic_matches_nodal_solution() -> None:
    coupling, first, second, frequency = 0.7, 286e-12, 1e-9, 94e9
    values = {k: sp.Rational(7, 10), L_1: sp.Rational(286, 10 ** 12), L_2: sp.Rational(1, 10 ** 9),
              omega: 2 * sp.pi * 94 * 10 ** 9, Z_0: 50}
    symbolic = np.array(ci.coupled_inductor_s(k, L_1, L_2, omega, Z_0).evalf(30, subs=values), dtype=complex)
    nodal = nodal_s(coupling, first, second, frequency, 50.0)
    assert np.max(np.abs(symbolic - nodal)) < 1e-9
    assert np.max(np.abs(ci.s_matrix(coupling, first, frequency, second) - nodal)) < 1e-9
    assert np.allclose(nodal.conj().T @ nodal, np.eye(4), atol=1e-12)


# TOLERANCE
@pytest.fixture(scope="module")
def window() -> ci.Window:
    return ci.tolerance_window(TOLERANCE)


def test_window_at_tight_coupling(window: ci.Window) -> None:
    assert window.least_ratio == pytest.approx(math.sqrt(1 / (4 * TOLERANCE ** 2) - 1), rel=1e-9)
    assert at_ratio(1.0, window.least_ratio * 1.005) < TOLERANCE
    assert at_ratio(1.0, window.least_ratio * 0.995) > TOLERANCE


def test_window_at_least_coupling(window: ci.Window) -> None:
    assert 1 - window.least_coupling == pytest.approx(2 * TOLERANCE ** 2, rel=0.01)
    assert window.best_ratio == pytest.approx(math.sqrt(2 / (1 - window.least_coupling)), rel=0.01)
    inside = 1 - (1 - window.least_coupling) * 0.99
    assert at_ratio(inside, window.best_ratio) < TOLERANCE
    past = 1 - (1 - window.least_coupling) * 1.01
    assert ci.best_ratio(past)[1] > TOLERANCE
    for ratio in (30.0, 70.0, 100.0, 150.0, 300.0):
        assert at_ratio(past, ratio) > TOLERANCE


@pytest.mark.parametrize("coupling, ratio, inside", [
    (0.9999, 100.0, True),
    (1.0, 10.0, False),
    (0.9, 100.0, False),
    (0.999, 100.0, False),
    pytest.param(0.999, 1000.0, True, marks=pytest.mark.xfail(
        strict=True, reason="suggested as inside 0.01, but omega L (1 - k) is Z0 here and S11 is 0.22 off")),
])
def test_named_cases(coupling: float, ratio: float, inside: bool) -> None:
    assert (at_ratio(coupling, ratio) <= TOLERANCE) is inside


def test_leakage_dominates_at_large_reactance() -> None:
    assert at_ratio(0.999, 1000.0) == pytest.approx(0.224, abs=0.001)


# WORST VALUE
def test_worst_deviation_picks_the_largest_in_either_order() -> None:
    ideal = np.array(EQUATION_1, dtype=complex)
    for first, second in (((0, 1), (2, 3)), ((2, 3), (0, 1))):
        matrix = ideal.copy()
        matrix[first] += 0.02
        matrix[second] -= 0.03j
        assert ci.worst_deviation(matrix) == pytest.approx(0.03, abs=1e-15)


def test_deviation_is_the_same_with_the_windings_swapped() -> None:
    forward = ci.deviation(0.9, 286e-12, 94e9, 1e-9)
    backward = ci.deviation(0.9, 1e-9, 94e9, 286e-12)
    assert forward == pytest.approx(backward, rel=1e-12)
    nodal = nodal_s(0.9, 286e-12, 1e-9, 94e9, 50.0)
    assert forward == pytest.approx(np.max(np.abs(nodal - np.array(EQUATION_1, dtype=float))), rel=1e-9)


# INPUT CHECKS
@pytest.mark.parametrize("coupling", [0.0, 1.1, -0.5, math.nan])
def test_bad_coupling_raises(coupling: float) -> None:
    with pytest.raises(ValueError, match="coupling"):
        ci.s_matrix(coupling, 286e-12, 94e9)
    with pytest.raises(ValueError, match="coupling"):
        ci.coupled_inductor_s(coupling, L, L, omega, Z_0)


@pytest.mark.parametrize("arguments", [
    (0.9, -286e-12, 94e9, None, 50.0),
    (0.9, 286e-12, 94e9, 0.0, 50.0),
    (0.9, 286e-12, -94e9, None, 50.0),
    (0.9, 286e-12, 94e9, None, 0.0),
    (0.9, math.inf, 94e9, None, 50.0),
])
def test_bad_values_raise(arguments: tuple[float, float, float, float | None, float]) -> None:
    with pytest.raises(ValueError):
        ci.deviation(*arguments)


def test_bad_symbolic_values_raise() -> None:
    with pytest.raises(ValueError, match="first_inductance"):
        ci.coupled_inductor_s(k, -L, L, omega, Z_0)
    with pytest.raises(ValueError, match="reference_impedance"):
        ci.coupled_inductor_s(k, L, L, omega, 0)
    with pytest.raises(ValueError, match="coupling"):
        ci.coupled_inductor_s(1 + k, L, L, omega, Z_0)


@pytest.mark.parametrize("pairs", [((1, 2), (2, 3)), ((1, 2),), ((1, 2), (3, 5)), ((1, 2, 3), (4,)),
                                   ((1, 2), (3, 4), (1, 2))])
def test_bad_pairing_raises(pairs: tuple[tuple[int, ...], ...]) -> None:
    with pytest.raises(ValueError, match="pairs"):
        ci.mixed_mode(EQUATION_1, pairs)


def test_wrong_size_raises() -> None:
    with pytest.raises(ValueError, match="4x4"):
        ci.mixed_mode(sp.eye(3))
    with pytest.raises(ValueError, match="4x4"):
        ci.worst_deviation(np.eye(3))


@pytest.mark.parametrize("tolerance", [0.0, 0.2, math.nan])
def test_bad_tolerance_raises(tolerance: float) -> None:
    with pytest.raises(ValueError, match="tolerance"):
        ci.tolerance_window(tolerance)
