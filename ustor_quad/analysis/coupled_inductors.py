from __future__ import annotations

import math
from collections.abc import Callable, Sequence
from dataclasses import dataclass
from functools import cache
from typing import Any

import numpy as np
import sympy as sp
from scipy.optimize import brentq, minimize_scalar

REFERENCE_IMPEDANCE = 50.0
FREQUENCY = 94e9
TOLERANCE = 0.01  # on every entry of equation 1

Pairs = tuple[tuple[int, int], tuple[int, int]]
WINDINGS: Pairs = ((1, 2), (4, 3))  # dotted end first
MIXED_MODE_PORTS: Pairs = ((1, 4), (2, 3))  # positive port first
EVEN = (1, -1, -1, 1)  # both windings driven into the dot
ODD = (1, -1, 1, -1)  # windings driven in opposition

# SYMBOLS
k = sp.Symbol("k", positive=True)
L = sp.Symbol("L", positive=True)
L_1 = sp.Symbol("L_1", positive=True)
L_2 = sp.Symbol("L_2", positive=True)
omega = sp.Symbol("omega", positive=True)
Z_0 = sp.Symbol("Z_0", positive=True)
delta = sp.Symbol("delta", positive=True)  # 1 - k

EQUATION_1 = sp.Matrix([[1, 1, -1, 1], [1, 1, 1, -1], [-1, 1, 1, 1], [1, -1, 1, 1]]) / 2
EQUATION_2 = sp.eye(2)
EQUATION_3 = sp.Matrix([[0, 1], [1, 0]])


# INPUT CHECKS
def _check_symbolic(name: str, value: Any, upper: int | None = None) -> sp.Expr:
    """Positive (and at most upper) for a number, not known to be otherwise for an expression."""
    expression = sp.sympify(value)
    if expression.is_number:
        if expression.is_extended_real is not True or not expression.is_finite or expression <= 0 \
                or (upper is not None and expression > upper):
            limit = "positive" if upper is None else f"in (0, {upper}]"
            raise ValueError(f"{name} must be {limit}, not {expression}")
    elif expression.is_positive is False or (upper is not None and (expression - upper).is_positive):
        limit = "positive" if upper is None else f"in (0, {upper}]"
        raise ValueError(f"{name} must be {limit}, not {expression}")
    return expression


def _require_positive(name: str, value: float) -> None:
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be positive and finite, not {value}")


def _require_coupling(value: float) -> None:
    if not math.isfinite(value) or not 0 < value <= 1:
        raise ValueError(f"coupling must lie in (0, 1], not {value}")


def _check_pairs(pairs: Sequence[Sequence[int]]) -> None:
    ports = [port for pair in pairs for port in pair]
    if len(pairs) != 2 or any(len(pair) != 2 for pair in pairs) \
            or not all(isinstance(port, int) for port in ports) or sorted(ports) != [1, 2, 3, 4]:
        raise ValueError(f"pairs must split ports 1 to 4 into two pairs, not {pairs}")


# NETWORK
def _incidence() -> sp.Matrix:
    columns = []
    for dotted, other in WINDINGS:
        column = [0] * 4
        column[dotted - 1], column[other - 1] = 1, -1
        columns.append(column)
    return sp.Matrix(columns).T


def coupled_inductor_s(coupling: Any, first_inductance: Any, second_inductance: Any,
                       angular_frequency: Any, reference_impedance: Any) -> sp.Matrix:
    """S matrix in port order 1 to 4 of L1 from port 1 to port 2 and L2 from port 4 to port 3,
    dotted at ports 1 and 4, every port to ground."""
    coupling = _check_symbolic("coupling", coupling, upper=1)
    first = _check_symbolic("first_inductance", first_inductance)
    second = _check_symbolic("second_inductance", second_inductance)
    angular = _check_symbolic("angular_frequency", angular_frequency)
    reference = _check_symbolic("reference_impedance", reference_impedance)

    mutual = coupling * sp.sqrt(first * second)
    windings = sp.I * angular * sp.Matrix([[first, mutual], [mutual, second]])
    incidence = _incidence()

    # The nodal form S = (1 + Z0 Y)^-1 (1 - Z0 Y) with Y = A Zw^-1 A^T is rewritten by the Woodbury
    # identity so that Zw is never inverted, because it is singular at k = 1. A^T A is 2 times unity.
    loop = windings + 2 * reference * sp.eye(2)
    matrix = sp.eye(4) - 2 * reference * incidence * loop.adjugate() * incidence.T / loop.det()
    return matrix.applyfunc(sp.cancel)


def _limit(matrix: sp.Matrix, symbol: sp.Symbol, point: Any) -> sp.Matrix:
    return matrix.applyfunc(lambda entry: sp.cancel(sp.limit(entry, symbol, point)))


def ideal_limit(first_inductance: Any = L, second_inductance: Any = L) -> sp.Matrix:
    """Limit k -> 1 first, then omega -> infinity."""
    general = coupled_inductor_s(k, first_inductance, second_inductance, omega, Z_0)
    return _limit(_limit(general, k, 1), omega, sp.oo)


def reversed_limit() -> sp.Matrix:
    """Limit omega -> infinity at k = 1 - delta first, then delta -> 0."""
    general = coupled_inductor_s(1 - delta, L, L, omega, Z_0)
    return _limit(_limit(general, omega, sp.oo), delta, 0)


def first_order_error() -> sp.Matrix:
    """S - equation 1 to first order in Z0/(omega L) and in omega L (1 - k)/Z0, equal inductances."""
    small, leakage = sp.symbols("epsilon y", positive=True)  # Z0/(omega L), omega L (1 - k)/Z0
    exact = coupled_inductor_s(1 - leakage * small, 1, 1, 1 / small, 1) - EQUATION_1
    exact = exact.applyfunc(sp.cancel)
    origin = {small: 0, leakage: 0}
    first = exact.diff(small).subs(origin) * small + exact.diff(leakage).subs(origin) * leakage
    back = {small: Z_0 / (omega * L), leakage: omega * L * (1 - k) / Z_0}
    return first.subs(back).applyfunc(sp.factor)


# MIXED MODE
def mixed_mode(matrix: Any, pairs: Sequence[Sequence[int]] = MIXED_MODE_PORTS
               ) -> tuple[sp.Matrix, sp.Matrix, sp.Matrix, sp.Matrix]:
    """Sdd, Sdc, Scd and Scc of a 4-port, with d = (a+ - a-)/sqrt2 and c = (a+ + a-)/sqrt2 for
    each (positive, negative) pair."""
    single = sp.Matrix(matrix)
    if single.shape != (4, 4):
        raise ValueError(f"mixed-mode conversion needs a 4x4 matrix, not {single.shape[0]}x{single.shape[1]}")
    _check_pairs(pairs)

    differential, common = [], []
    for positive, negative in pairs:
        row = [0] * 4
        row[positive - 1], row[negative - 1] = 1, -1
        differential.append(row)
        common.append([abs(entry) for entry in row])
    transform = sp.Matrix(differential + common) / sp.sqrt(2)

    mixed = (transform * single * transform.T).applyfunc(sp.cancel)
    return mixed[:2, :2], mixed[:2, 2:], mixed[2:, :2], mixed[2:, 2:]


# NUMERIC
@cache
def _numeric() -> Callable[..., Any]:
    function: Callable[..., Any] = sp.lambdify((k, L_1, L_2, omega, Z_0), coupled_inductor_s(k, L_1, L_2, omega, Z_0),
                                               "numpy")
    return function


def s_matrix(coupling: float, first_inductance: float, frequency: float, second_inductance: float | None = None,
             reference_impedance: float = REFERENCE_IMPEDANCE) -> np.ndarray:
    second = first_inductance if second_inductance is None else second_inductance
    _require_coupling(coupling)
    for name, value in (("first_inductance", first_inductance), ("second_inductance", second),
                        ("frequency", frequency), ("reference_impedance", reference_impedance)):
        _require_positive(name, value)
    angular = 2 * math.pi * frequency
    return np.array(_numeric()(coupling, first_inductance, second, angular, reference_impedance), dtype=complex)


def worst_deviation(matrix: Any) -> float:
    """Largest |S_ij - equation 1| over the sixteen entries."""
    values = np.asarray(matrix, dtype=complex)
    if values.shape != (4, 4):
        raise ValueError(f"expected a 4x4 matrix, not shape {values.shape}")
    return float(np.max(np.abs(values - np.array(EQUATION_1, dtype=float))))


def deviation(coupling: float, first_inductance: float, frequency: float, second_inductance: float | None = None,
              reference_impedance: float = REFERENCE_IMPEDANCE) -> float:
    return worst_deviation(s_matrix(coupling, first_inductance, frequency, second_inductance, reference_impedance))


def _normalised_deviation(coupling: float, ratio: float) -> float:
    """Worst deviation at omega L / Z0 = ratio, equal inductances."""
    return deviation(coupling, ratio, 1 / (2 * math.pi), reference_impedance=1.0)


@dataclass(frozen=True)
class Window:
    tolerance: float
    least_ratio: float  # omega L / Z0 at k = 1
    least_coupling: float  # at the best omega L / Z0
    best_ratio: float  # omega L / Z0 at the least coupling


def best_ratio(coupling: float) -> tuple[float, float]:
    """omega L / Z0 with the smallest worst deviation at this coupling, and that deviation."""
    _require_coupling(coupling)
    result = minimize_scalar(lambda log_ratio: _normalised_deviation(coupling, math.exp(log_ratio)),
                             bounds=(-5.0, 20.0), method="bounded", options={"xatol": 1e-6})
    return math.exp(float(result.x)), float(result.fun)


def tolerance_window(tolerance: float = TOLERANCE) -> Window:
    if not math.isfinite(tolerance) or not 0 < tolerance <= 0.1:
        raise ValueError(f"tolerance must lie in (0, 0.1], not {tolerance}")
    least_ratio = brentq(lambda ratio: _normalised_deviation(1.0, ratio) - tolerance, 1e-3, 1 / tolerance,
                         xtol=1e-12, rtol=1e-14)

    # bracket well below the first-order edge 1 - k = 2 t^2
    low = 1 - 20 * tolerance ** 2
    least_coupling = brentq(lambda coupling: best_ratio(coupling)[1] - tolerance, low, 1 - 1e-12,
                            xtol=1e-13, rtol=1e-15)
    return Window(tolerance, float(least_ratio), float(least_coupling), best_ratio(least_coupling)[0])


# REPORT
def _matrix_text(matrix: sp.Matrix) -> str:
    return "\n".join("  [" + ", ".join(sp.sstr(entry) for entry in matrix.row(row)) + "]"
                     for row in range(matrix.rows))


def _bcsl_pair() -> tuple[float, float, float]:
    """k and per-strip L of the hybrid's pair, from the line model times the pair length."""
    from ..blocks.quad_hybrid import QuadHybrid
    from ..lines import Strip, line_parameters

    hybrid = QuadHybrid()
    line = line_parameters((Strip("TopMetal2", hybrid.top_width_um), Strip("TopMetal1", hybrid.bottom_width_um)))
    length = hybrid.pair_length_um * 1e-6
    return line.coupling_factor(), float(line.inductance[0, 0]) * length, float(line.inductance[1, 1]) * length


def main() -> None:
    print("k -> 1, then omega -> oo:")
    print(_matrix_text(ideal_limit()))
    print("omega -> oo at k = 1 - delta, then delta -> 0:")
    print(_matrix_text(reversed_limit()))
    print("k -> 1, then omega -> oo, L1 and L2 unequal:")
    print(_matrix_text(ideal_limit(L_1, L_2)))
    print()

    error = first_order_error()
    even, odd = sp.Matrix(EVEN), sp.Matrix(ODD)
    terms = [sp.factor((vector.T * error * vector)[0] / 16) for vector in (even, odd)]
    print(f"to first order, S - equation 1 = ({sp.sstr(terms[0])}) e e^T + ({sp.sstr(terms[1])}) o o^T, "
          f"e = {EVEN}, o = {ODD}")
    print()

    for pairs in (MIXED_MODE_PORTS, WINDINGS):
        sdd, sdc, scd, scc = mixed_mode(EQUATION_1, pairs)
        print(f"equation 1, mixed-mode ports {pairs}: Scc {sp.sstr(scc.tolist())}, Sdd {sp.sstr(sdd.tolist())}, "
              f"Sdc {sp.sstr(sdc.tolist())}, Scd {sp.sstr(scd.tolist())}")
    sdd, sdc, scd, scc = mixed_mode(coupled_inductor_s(k, L, L, omega, Z_0))
    common = sp.factor(Z_0 * (1 / scc[1, 0] - 1))  # series Z between Z0/2 ports
    differential = sp.factor(4 * Z_0 * (1 / sdd[1, 0] - 1))  # series Z between 2 Z0 ports
    print(f"any k, L1 = L2, ports {MIXED_MODE_PORTS}: common mode a series {sp.sstr(common)}, "
          f"differential mode a series {sp.sstr(differential)}, Sdc and Scd zero: "
          f"{bool(sdc.is_zero_matrix and scd.is_zero_matrix)}")
    print()

    window = tolerance_window()
    print(f"every entry within {window.tolerance} of equation 1 needs omega L / Z0 >= {window.least_ratio:.2f} "
          f"at k = 1, and k >= {window.least_coupling:.6f} (at omega L / Z0 = {window.best_ratio:.1f})")
    print()

    coupling, top, bottom = _bcsl_pair()
    angular = 2 * math.pi * FREQUENCY
    print(f"at {FREQUENCY / 1e9:g} GHz, Z0 = {REFERENCE_IMPEDANCE:g} ohm, L >= "
          f"{window.least_ratio * REFERENCE_IMPEDANCE / angular * 1e9:.2f} nH at k = 1, "
          f"{window.best_ratio * REFERENCE_IMPEDANCE / angular * 1e9:.2f} nH at the least k")
    header = f"{'case':<24} {'L1 (pH)':>8} {'L2 (pH)':>8} {'k':>8} {'wL1/Z0':>7} {'worst':>7}"
    print(header)
    print("-" * len(header))
    cases = [(name, value, value, factor) for name, value in (("illustration", 286e-12), ("illustration", 1e-9))
             for factor in (1.0, 0.9998, 0.99, coupling)]
    corner = window.best_ratio * REFERENCE_IMPEDANCE / angular
    cases += [("window corner", corner, corner, window.least_coupling),
              ("BCSL pair, line model", top, bottom, coupling)]
    for name, first, second, factor in cases:
        worst = deviation(factor, first, FREQUENCY, second)
        print(f"{name:<24} {first * 1e12:>8.0f} {second * 1e12:>8.0f} {factor:>8.4f} "
              f"{angular * first / REFERENCE_IMPEDANCE:>7.2f} {worst:>7.3f}")


if __name__ == "__main__":
    main()
