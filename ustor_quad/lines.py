import math
from dataclasses import dataclass
from functools import lru_cache

import numpy as np

from .stack import Stack, StackError, load_stack

EPSILON0 = 8.8541878128e-12
MU0 = 4e-7 * math.pi
LIGHT = 299792458.0
SKIN_FREQUENCY = 94e9
SECTION_MAX_UM = 29.6  # a twentieth of the wavelength in oxide at 250 GHz
GROUND_LAYER = "Metal1"


@dataclass(frozen=True)
class Strip:
    layer: str
    width_um: float
    center_um: float = 0.0


@dataclass(frozen=True)
class LineParameters:
    """Per-unit-length matrices of an n-conductor line over the Metal1 ground (SI units)."""
    conductors: tuple[Strip, ...]
    capacitance: np.ndarray
    inductance: np.ndarray
    resistance: np.ndarray

    @property
    def size(self) -> int:
        return len(self.conductors)

    def ground_capacitance(self) -> np.ndarray:
        return np.asarray(self.capacitance.sum(axis=1))

    def coupling_capacitance(self, first: int, second: int) -> float:
        return float(-self.capacitance[first, second])

    def coupling_factor(self) -> float:
        if self.size != 2:
            raise ValueError("the coupling factor needs exactly two conductors")
        l_matrix = self.inductance
        return float(l_matrix[0, 1] / math.sqrt(l_matrix[0, 0] * l_matrix[1, 1]))

    def impedance(self) -> float:
        if self.size != 1:
            raise ValueError("a single impedance needs exactly one conductor")
        return math.sqrt(float(self.inductance[0, 0] / self.capacitance[0, 0]))

    def effective_permittivity(self) -> float:
        if self.size != 1:
            raise ValueError("a single permittivity needs exactly one conductor")
        velocity = 1.0 / math.sqrt(float(self.inductance[0, 0] * self.capacitance[0, 0]))
        return (LIGHT / velocity) ** 2


# 2D FIELD SOLUTION
def _grid_permittivity(stack: Stack, heights: np.ndarray) -> np.ndarray:
    values = np.ones_like(heights)
    for layer in stack.dielectrics:
        inside = (heights >= layer.bottom_um) & (heights < layer.bottom_um + layer.thickness_um)
        values[inside] = layer.permittivity
    return values


def _solve_energy(free: np.ndarray, potential: np.ndarray, eps_x: np.ndarray, eps_y: np.ndarray) -> float:
    from scipy.sparse import csr_matrix
    from scipy.sparse.linalg import spsolve

    count = int(free.sum())
    index = -np.ones(free.shape, dtype=int)
    index[free] = np.arange(count)
    rows_i, cols_j = np.nonzero(free)
    unknown = index[rows_i, cols_j]
    diagonal = np.zeros(count)
    rhs = np.zeros(count)
    entries: list[tuple[np.ndarray, np.ndarray, np.ndarray]] = []
    size_i, size_j = free.shape
    for step_i, step_j in ((1, 0), (-1, 0), (0, 1), (0, -1)):
        # a neighbour outside the box is an open (zero-flux) wall
        valid = ((rows_i + step_i >= 0) & (rows_i + step_i < size_i)
                 & (cols_j + step_j >= 0) & (cols_j + step_j < size_j))
        here, i, j = unknown[valid], rows_i[valid], cols_j[valid]
        ni, nj = i + step_i, j + step_j
        if step_i == 1:
            edge = eps_x[i, j]
        elif step_i == -1:
            edge = eps_x[i - 1, j]
        elif step_j == 1:
            edge = eps_y[i, j]
        else:
            edge = eps_y[i, j - 1]
        np.add.at(diagonal, here, edge)
        neighbour = index[ni, nj]
        inner = neighbour >= 0
        entries.append((here[inner], neighbour[inner], -edge[inner]))
        np.add.at(rhs, here[~inner], edge[~inner] * potential[ni[~inner], nj[~inner]])
    rows = np.concatenate([entry[0] for entry in entries] + [np.arange(count)])
    cols = np.concatenate([entry[1] for entry in entries] + [np.arange(count)])
    data = np.concatenate([entry[2] for entry in entries] + [diagonal])
    matrix = csr_matrix((data, (rows, cols)), shape=(count, count))
    solved = potential.copy()
    solved[free] = spsolve(matrix, rhs)
    energy = 0.5 * EPSILON0 * (np.sum(eps_x * np.diff(solved, axis=0) ** 2)
                               + np.sum(eps_y * np.diff(solved, axis=1) ** 2))
    return float(energy)


def capacitance_matrix(stack: Stack, strips: tuple[Strip, ...], ground_opening_um: float = 0.0,
                       in_air: bool = False, step_um: float = 0.25) -> np.ndarray:
    """Maxwell capacitance matrix (F/m) by finite differences on the cross-section.

    The Metal1 ground is a plane with an optional opening centred under the strips, and the
    substrate surface is at ground potential too. The side walls and the lid are open (zero flux).
    """
    if not strips:
        raise ValueError("no conductor")
    for strip in strips:
        if strip.width_um <= 0:
            raise ValueError(f"strip width {strip.width_um} um")
    ground = stack.conductor(GROUND_LAYER)
    half_span = max(abs(s.center_um) + s.width_um / 2 for s in strips) + 60.0
    top = max(stack.conductor(s.layer).top_um for s in strips) + 60.0
    xs = np.arange(-half_span, half_span + step_um / 2, step_um)
    ys = np.arange(0.0, top + step_um / 2, step_um)
    grid_x, grid_y = np.meshgrid(xs, ys, indexing="ij")
    permittivity = np.ones_like(grid_y) if in_air else _grid_permittivity(stack, grid_y)
    eps_x = 0.5 * (permittivity[1:, :] + permittivity[:-1, :])
    eps_y = 0.5 * (permittivity[:, 1:] + permittivity[:, :-1])

    fixed = np.zeros(grid_x.shape, dtype=bool)
    fixed[:, 0] = True
    fixed |= (grid_y >= ground.bottom_um) & (grid_y <= ground.top_um) & (np.abs(grid_x) >= ground_opening_um / 2)
    masks = []
    for strip in strips:
        layer = stack.conductor(strip.layer)
        mask = ((grid_y >= layer.bottom_um) & (grid_y <= layer.top_um)
                & (np.abs(grid_x - strip.center_um) <= strip.width_um / 2))
        if not mask.any():
            raise StackError(f"{strip.layer} strip of {strip.width_um} um falls between grid points")
        masks.append(mask)
        fixed |= mask
    free = ~fixed

    count = len(strips)
    energies: dict[tuple[int, ...], float] = {}
    patterns = [tuple(int(i == k) for i in range(count)) for k in range(count)]
    patterns += [tuple(int(i in (a, b)) for i in range(count)) for a in range(count) for b in range(a + 1, count)]
    for pattern in patterns:
        potential = np.zeros(grid_x.shape)
        for mask, volts in zip(masks, pattern):
            potential[mask] = volts
        energies[pattern] = _solve_energy(free, potential, eps_x, eps_y)
    matrix = np.zeros((count, count))
    for k in range(count):
        matrix[k, k] = 2 * energies[patterns[k]]
    for a in range(count):
        for b in range(a + 1, count):
            pair = tuple(int(i in (a, b)) for i in range(count))
            matrix[a, b] = matrix[b, a] = (2 * energies[pair] - matrix[a, a] - matrix[b, b]) / 2
    return matrix


# LOSS
def skin_resistance(stack: Stack, strip: Strip, frequency: float = SKIN_FREQUENCY) -> float:
    """Series resistance per metre of the strip and its share of the ground return."""
    def sheet(layer_name: str) -> float:
        layer = stack.conductor(layer_name)
        resistivity = layer.sheet_ohm * layer.thickness_um * 1e-6
        depth = math.sqrt(resistivity / (math.pi * frequency * MU0))
        return resistivity / min(depth, layer.thickness_um * 1e-6)
    width = strip.width_um * 1e-6
    return sheet(strip.layer) / width + sheet(GROUND_LAYER) / (3.0 * width)


@lru_cache(maxsize=64)
def line_parameters(strips: tuple[Strip, ...], ground_opening_um: float = 0.0) -> LineParameters:
    stack = load_stack()
    capacitance = capacitance_matrix(stack, strips, ground_opening_um)
    in_air = capacitance_matrix(stack, strips, ground_opening_um, in_air=True)
    inductance = MU0 * EPSILON0 * np.linalg.inv(in_air)
    resistance = np.diag([skin_resistance(stack, strip) for strip in strips])
    return LineParameters(strips, capacitance, inductance, resistance)


def section_count(length_um: float) -> int:
    if length_um <= 0:
        raise ValueError(f"line length {length_um} um")
    return max(1, math.ceil(length_um / SECTION_MAX_UM - 1e-9))
