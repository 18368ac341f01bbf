from __future__ import annotations

import math
from collections.abc import Sequence
from dataclasses import dataclass
from typing import Literal

import numpy as np
import sympy as sp

Mode = Literal["even", "odd"]
Branch = Literal["broadband", "narrowband"]

CENTRE_FREQUENCY = 95e9
REFERENCE_IMPEDANCE = 50.0
CHECK_FREQUENCIES = (90e9, 95e9, 100e9)
REFLECTION_LIMIT_DB = -20.0  # S11 and S31
PHASE_TOLERANCE_DEG = 2.0  # about 90 deg

# SYMBOLS
omega = sp.Symbol("omega", positive=True)
C = sp.Symbol("C", positive=True)
C_dc = sp.Symbol("C_dc", positive=True)
Z_e = sp.Symbol("Z_e", positive=True)
Z_o = sp.Symbol("Z_o", positive=True)
Z_0 = sp.Symbol("Z_0", positive=True)
Z_s = sp.Symbol("Z_s", positive=True)
B_s = sp.Symbol("B_s", positive=True)  # stub susceptance magnitude, cot(theta_s)/Z_s
theta = sp.Symbol("theta", positive=True)
theta_s = sp.Symbol("theta_s", positive=True)


# HALF CIRCUITS
def _abcd_from_y(y11: sp.Expr, y12: sp.Expr) -> sp.Matrix:
    return sp.Matrix([[-y11 / y12, -1 / y12],
                      [-(y11 ** 2 - y12 ** 2) / y12, -y11 / y12]])


def _series(impedance: sp.Expr) -> sp.Matrix:
    return sp.Matrix([[1, impedance], [0, 1]])


def half_circuit_abcd(mode: Mode, blocks: bool = False) -> sp.Matrix:
    """ABCD matrix from port 1 to port 2 with the symmetry plane between the strips an open (even)
    or a short (odd)."""
    if mode not in ("even", "odd"):
        raise ValueError(f"mode must be 'even' or 'odd', not {mode!r}")
    impedance = Z_e if mode == "even" else Z_o
    j = sp.I

    # line, C across the strip and a shorted stub at each end, as Y parameters
    y11 = -j * sp.cot(theta) / impedance + j * omega * C - j * sp.cot(theta_s) / Z_s
    y12 = j / (impedance * sp.sin(theta)) - j * omega * C
    matrix = _abcd_from_y(y11, y12)

    if blocks:
        block = _series(1 / (j * omega * C_dc))
        matrix = block * matrix * block
    return matrix


def _split(matrix: sp.Matrix) -> tuple[sp.Expr, sp.Expr, sp.Expr]:
    """A, B/j and C/j of a lossless symmetric half circuit, all real."""
    return matrix[0, 0], sp.im(matrix[0, 1]), sp.im(matrix[1, 0])


# CONDITIONS
A_e, A_o = sp.symbols("A_e A_o", real=True)
b_e, b_o = sp.symbols("b_e b_o", real=True)  # B/j
c_e, c_o = sp.symbols("c_e c_o", real=True)  # C/j


def quadrature_conditions() -> dict[sp.Symbol, sp.Expr]:
    """Conditions on two lossless symmetric half circuits for S11 = S31 = 0, solved for A_e, b_e and b_o."""

    def reflection_and_transmission(a: sp.Symbol, b: sp.Symbol, c: sp.Symbol) -> tuple[sp.Expr, sp.Expr]:
        denominator = 2 * a * Z_0 + sp.I * b + sp.I * c * Z_0 ** 2
        return (sp.I * b - sp.I * c * Z_0 ** 2) / denominator, 2 * Z_0 / denominator

    s11_even, s21_even = reflection_and_transmission(A_e, b_e, c_e)
    s11_odd, s21_odd = reflection_and_transmission(A_o, b_o, c_o)
    equations: list[sp.Expr] = []
    for target in (s11_even + s11_odd, s21_even - s21_odd):  # 2 S11 and 2 S31
        numerator = sp.expand(sp.numer(sp.together(target)))
        equations += [sp.re(numerator), sp.im(numerator)]
    solutions = sp.solve(equations, [A_e, b_e, b_o], dict=True)
    if len(solutions) != 1:
        raise ArithmeticError(f"expected one solution of the quadrature conditions, got {solutions}")
    return dict(solutions[0])


@dataclass(frozen=True)
class BranchSolution:
    capacitance: sp.Expr  # C
    stub_susceptance: sp.Expr  # B_s
    odd_impedance: sp.Expr  # Z_o
    through_over_coupled: sp.Expr  # S21/S41 at f0
    equations: tuple[sp.Eq, sp.Eq, sp.Eq]


@dataclass(frozen=True)
class DesignSolution:
    conditions: tuple[sp.Expr, ...]  # each vanishes at theta = 90 deg
    branches: dict[str, BranchSolution]
    rejected: tuple[dict[sp.Symbol, sp.Expr], ...]  # Z_o above Z_e


def design_equations() -> DesignSolution:
    """Hybrid conditions of the topology at theta = 90 deg and their solutions for C, B_s and Z_o."""
    at_quarter_wave = {theta: sp.pi / 2}
    stub = {sp.cot(theta_s): B_s * Z_s}
    even = half_circuit_abcd("even").subs(at_quarter_wave).xreplace(stub)
    odd = half_circuit_abcd("odd").subs(at_quarter_wave).xreplace(stub)
    a_even, b_even, c_even = _split(even)
    a_odd, b_odd, c_odd = _split(odd)

    # conditions
    generic = quadrature_conditions()
    topology = {A_o: a_odd, c_e: c_even, c_o: c_odd}
    matches = [a_even - generic[A_e].xreplace(topology),
               b_even - generic[b_e].xreplace(topology),
               b_odd - generic[b_o].xreplace(topology)]
    split_power = 2 * (b_even - Z_0 ** 2 * c_even) ** 2 \
        - ((2 * a_even * Z_0) ** 2 + (b_even + Z_0 ** 2 * c_even) ** 2)  # |S11e|^2 = 1/2
    conditions = (sp.factor(sp.together(matches[0])), sp.cancel(sp.together(matches[1])),
                  sp.cancel(sp.together(matches[2])), sp.factor(sp.together(split_power)))

    # A_e = A_o, then |S11e|, then b_e = Z_0^2 c_o
    resonance = _roots(conditions[0], B_s)
    if len(resonance) != 1:
        raise ArithmeticError(f"expected one stub resonance, got {resonance}")
    stub_value = resonance[0]
    solutions: list[dict[sp.Symbol, sp.Expr]] = []
    for capacitance in _roots(conditions[3].subs(B_s, stub_value), C):
        for odd_impedance in _roots(conditions[1].subs(B_s, stub_value).subs(C, capacitance), Z_o):
            point = {C: capacitance, B_s: stub_value.subs(C, capacitance), Z_o: odd_impedance}
            if not _is_zero(conditions[2].subs(point)):
                raise ArithmeticError(f"solution {point} misses b_o = Z_0^2 c_e")
            solutions.append(point)

    # keep Z_o below Z_e, as for any pair of coupled strips
    kept = [point for point in solutions if _tidy(1 / point[Z_o] - 1 / Z_e).is_positive]
    rejected = tuple(point for point in solutions if point not in kept)
    if len(kept) != 2:
        raise ArithmeticError(f"expected two branches with Z_o below Z_e, got {kept}")
    if _tidy(kept[0][C] - kept[1][C]).is_positive:
        kept.reverse()

    branches: dict[str, BranchSolution] = {}
    for name, point in zip(("broadband", "narrowband"), kept):
        even_point, odd_point = even.subs(point), odd.subs(point)
        through = _transmission(even_point) + _transmission(odd_point)
        coupled = _reflection(even_point) - _reflection(odd_point)
        equations = (
            sp.Eq(stub_value, B_s),
            sp.Eq(1 / Z_o - 1 / Z_e, _tidy(1 / point[Z_o] - 1 / Z_e)),
            sp.Eq(omega * C * Z_0, sp.expand(omega * point[C] * Z_0)),
        )
        branches[name] = BranchSolution(point[C], point[B_s], point[Z_o], _tidy(through / coupled), equations)
    return DesignSolution(conditions, branches, rejected)


def _tidy(expression: sp.Expr) -> sp.Expr:
    return sp.radsimp(sp.cancel(sp.together(expression)))


def _is_zero(expression: sp.Expr) -> bool:
    return bool(sp.expand(_tidy(expression)) == 0)


def _roots(expression: sp.Expr, symbol: sp.Symbol) -> list[sp.Expr]:
    """Roots of a fraction in one symbol, less those where its denominator vanishes too."""
    numerator, denominator = sp.fraction(sp.cancel(sp.together(expression)))
    return [root for root in sp.solve(numerator, symbol, check=False)
            if not _is_zero(denominator.subs(symbol, root))]


def _reflection(matrix: sp.Matrix) -> sp.Expr:
    a, b, c, d = matrix
    return (a * Z_0 + b - c * Z_0 ** 2 - d * Z_0) / (a * Z_0 + b + c * Z_0 ** 2 + d * Z_0)


def _transmission(matrix: sp.Matrix) -> sp.Expr:
    a, b, c, d = matrix
    return 2 * Z_0 / (a * Z_0 + b + c * Z_0 ** 2 + d * Z_0)


# ELEMENT VALUES
@dataclass(frozen=True)
class HybridElements:
    even_impedance: float  # ohm
    odd_impedance: float  # ohm
    capacitance: float  # F, across each strip
    stub_impedance: float  # ohm
    stub_degrees: float  # at the centre frequency
    block_capacitance: float | None = None  # F, in series at every port
    reference_impedance: float = REFERENCE_IMPEDANCE
    centre_frequency: float = CENTRE_FREQUENCY

    def __post_init__(self) -> None:
        for name in ("even_impedance", "odd_impedance", "stub_impedance", "reference_impedance",
                     "centre_frequency"):
            _require_positive(name, getattr(self, name))
        if not math.isfinite(self.capacitance) or self.capacitance < 0:
            raise ValueError(f"capacitance must be zero or positive, not {self.capacitance}")
        if not 0 < self.stub_degrees < 180:
            raise ValueError(f"stub length must lie between 0 and 180 deg, not {self.stub_degrees}")
        if self.block_capacitance is not None:
            _require_positive("block_capacitance", self.block_capacitance)


def _require_positive(name: str, value: float) -> None:
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be positive and finite, not {value}")


def broadband_limit(reference_impedance: float = REFERENCE_IMPEDANCE) -> float:
    """Largest Z_e for which the broadband branch keeps C at or above zero."""
    _require_positive("reference_impedance", reference_impedance)
    return reference_impedance * (1 + math.sqrt(2))


def branch_elements(even_impedance: float, branch: Branch = "broadband",
                    reference_impedance: float = REFERENCE_IMPEDANCE,
                    centre_frequency: float = CENTRE_FREQUENCY, stub_impedance: float = 90.0,
                    block_capacitance: float | None = None) -> HybridElements:
    for name, value in (("even_impedance", even_impedance), ("reference_impedance", reference_impedance),
                        ("centre_frequency", centre_frequency), ("stub_impedance", stub_impedance)):
        _require_positive(name, value)
    if branch == "broadband":
        offset = 1 - math.sqrt(2)
        limit = broadband_limit(reference_impedance)
        if even_impedance > limit * (1 + 1e-12):
            raise ValueError(f"Z_e = {even_impedance:.1f} ohm is above {limit:.1f} ohm, "
                             "where the broadband branch needs a negative C")
    elif branch == "narrowband":
        offset = 1 + math.sqrt(2)
    else:
        raise ValueError(f"branch must be 'broadband' or 'narrowband', not {branch!r}")

    # closed forms of the branches from design_equations, which takes seconds to solve
    w0 = 2 * math.pi * centre_frequency
    normalised = max(reference_impedance / even_impedance + offset, 0.0)   # omega C Z_0
    capacitance = normalised / (w0 * reference_impedance)
    odd_impedance = 1 / (1 / even_impedance + 2 / reference_impedance)
    stub_degrees = math.degrees(math.atan2(1.0, stub_impedance * w0 * capacitance))
    return HybridElements(even_impedance, odd_impedance, capacitance, stub_impedance, stub_degrees,
                          block_capacitance, reference_impedance, centre_frequency)


def broadband_elements(even_impedance: float, reference_impedance: float = REFERENCE_IMPEDANCE,
                       centre_frequency: float = CENTRE_FREQUENCY, stub_impedance: float = 90.0,
                       block_capacitance: float | None = None) -> HybridElements:
    return branch_elements(even_impedance, "broadband", reference_impedance, centre_frequency,
                           stub_impedance, block_capacitance)


# NUMERIC NETWORK
def half_circuit_matrix(elements: HybridElements, frequency: float, mode: Mode) -> np.ndarray:
    """Numeric ABCD matrix of the even or odd half circuit, DC blocks included."""
    _require_positive("frequency", frequency)
    if mode not in ("even", "odd"):
        raise ValueError(f"mode must be 'even' or 'odd', not {mode!r}")
    impedance = elements.even_impedance if mode == "even" else elements.odd_impedance
    w = 2 * math.pi * frequency
    scale = frequency / elements.centre_frequency
    line = math.pi / 2 * scale
    stub = math.radians(elements.stub_degrees) * scale

    y11 = -1j / (impedance * math.tan(line)) + 1j * w * elements.capacitance \
        - 1j / (elements.stub_impedance * math.tan(stub))
    y12 = 1j / (impedance * math.sin(line)) - 1j * w * elements.capacitance
    matrix = np.array([[-y11 / y12, -1 / y12], [-(y11 ** 2 - y12 ** 2) / y12, -y11 / y12]])

    if elements.block_capacitance is not None:
        block = np.array([[1, 1 / (1j * w * elements.block_capacitance)], [0, 1]])
        matrix = block @ matrix @ block
    return matrix


def _abcd_to_s(matrix: np.ndarray, reference: float) -> np.ndarray:
    a, b, c, d = matrix.ravel()
    denominator = a + b / reference + c * reference + d
    scattering: np.ndarray = np.array([[a + b / reference - c * reference - d, 2 * (a * d - b * c)],
                                       [2, -a + b / reference - c * reference + d]]) / denominator
    return scattering


def s_matrix(elements: HybridElements, frequency: float) -> np.ndarray:
    """4x4 S matrix in port order 1, 2, 3, 4."""
    reference = elements.reference_impedance
    even = _abcd_to_s(half_circuit_matrix(elements, frequency, "even"), reference)
    odd = _abcd_to_s(half_circuit_matrix(elements, frequency, "odd"), reference)
    same, mirror = (even + odd) / 2, (even - odd) / 2
    by_strip = np.block([[same, mirror], [mirror, same]])   # ports 1, 2, 4, 3
    order = [0, 1, 3, 2]
    return np.asarray(by_strip[np.ix_(order, order)])


# FIGURES
def quadrature_phase(through: complex, coupled: complex) -> float:
    """Magnitude of the phase of through/coupled, wrapped to (-180, 180] deg first."""
    if coupled == 0:
        raise ValueError("the coupled wave is zero, so the phase is undefined")
    return abs(math.degrees(float(np.angle(complex(through) / complex(coupled)))))


def _db(value: complex) -> float:
    return 20 * math.log10(max(abs(value), 1e-300))


@dataclass(frozen=True)
class Figures:
    frequency: float
    s11_db: float
    s31_db: float
    imbalance_db: float  # 20 log10 |S21/S41|
    phase_deg: float

    @property
    def passes(self) -> bool:
        return (self.s11_db < REFLECTION_LIMIT_DB and self.s31_db < REFLECTION_LIMIT_DB
                and abs(self.phase_deg - 90) <= PHASE_TOLERANCE_DEG)


def check_hybrid(elements: HybridElements, frequencies: Sequence[float] = CHECK_FREQUENCIES) -> list[Figures]:
    figures = []
    for frequency in frequencies:
        s = s_matrix(elements, frequency)
        s11, s21, s31, s41 = s[0, 0], s[1, 0], s[2, 0], s[3, 0]
        figures.append(Figures(frequency, _db(s11), _db(s31), _db(s21) - _db(s41), quadrature_phase(s21, s41)))
    return figures


def meets_limits(figures: Sequence[Figures]) -> bool:
    return bool(figures) and all(figure.passes for figure in figures)


# REPORT
def _level(value: float) -> str:
    return "< -100" if value < -100 else f"{value:.1f}"


def _table(cases: Sequence[tuple[str, HybridElements]]) -> str:
    header = f"{'case':<22} {'f (GHz)':>8} {'S11 (dB)':>9} {'S31 (dB)':>9} {'S21/S41 (dB)':>13} " \
             f"{'phase (deg)':>12} {'pass':>5}"
    rows = [header, "-" * len(header)]
    for name, elements in cases:
        for figure in check_hybrid(elements):
            imbalance = round(figure.imbalance_db, 3) + 0.0   # no -0.000
            rows.append(f"{name:<22} {figure.frequency / 1e9:>8.0f} {_level(figure.s11_db):>9} "
                        f"{_level(figure.s31_db):>9} {imbalance:>13.3f} {figure.phase_deg:>12.2f} "
                        f"{'yes' if figure.passes else 'no':>5}")
    return "\n".join(rows)


def _describe(name: str, elements: HybridElements) -> str:
    block = "none" if elements.block_capacitance is None else f"{elements.block_capacitance * 1e15:.0f} fF"
    return (f"{name:<22} Ze {elements.even_impedance:.1f} ohm, Zo {elements.odd_impedance:.2f} ohm, "
            f"C {elements.capacitance * 1e15:.2f} fF, stub {elements.stub_impedance:.0f} ohm "
            f"{elements.stub_degrees:.2f} deg, DC block {block}")


def main() -> None:
    solution = design_equations()
    for name, branch in solution.branches.items():
        print(f"{name}: " + ", ".join(f"{sp.sstr(equation.lhs)} = {sp.sstr(equation.rhs)}"
                                      for equation in branch.equations))
    print()

    cases = [
        ("broadband", broadband_elements(89.0)),
        ("broadband, Cdc 400 fF", broadband_elements(89.0, block_capacitance=400e-15)),
        ("narrowband", branch_elements(89.0, "narrowband")),
    ]
    for name, elements in cases:
        print(_describe(name, elements))
    print()
    print(_table(cases))


if __name__ == "__main__":
    main()
