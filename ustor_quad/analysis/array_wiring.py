import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..benches.device_msg import FREQUENCY_HZ, cell_cards
from ..benches.hybrid_sp import BenchError, read_sidecar

PATHS = {"emitter": (2, "vss"), "base": (1, "b"), "collector": (0, "c")}  # device node index, port


@dataclass(frozen=True)
class PathImpedance:
    path: str
    instances: int
    resistance_ohm: float
    inductance_h: float


def read_wiring(netlist: str, sidecar_text: str, cell: str) -> tuple[list[tuple[str, str, complex]], list[list[str]]]:
    """Series branches (R + jwL) and the npn13G2 cards of one extracted cell."""
    sidecar = read_sidecar(sidecar_text)
    if sidecar.couplings:
        raise BenchError("the sidecar couples inductors, which the path impedance leaves out")
    inductance = sidecar.inductance
    branches: list[tuple[str, str, complex]] = []
    transistors: list[list[str]] = []
    omega = 2 * math.pi * FREQUENCY_HZ
    for words in cell_cards(netlist, cell):
        card = words[0].lower()
        if card.startswith("r"):
            if len(words) < 4:
                raise BenchError(f"resistor {words[0]}: cannot read {' '.join(words)!r}")
            try:
                ohms = float(words[3])
            except ValueError as error:
                raise BenchError(f"resistor {words[0]}: cannot read the value {words[3]!r}") from error
            if card not in inductance:
                raise BenchError(f"resistor {words[0]} has no L line in the sidecar")
            branches.append((words[1].lower(), words[2].lower(), complex(ohms, omega * inductance[card])))
        elif card.startswith("x") and "npn13g2" in (word.lower() for word in words):
            nodes = words[1:5]
            if len(nodes) < 4 or any("=" in node for node in nodes):
                raise BenchError(f"transistor {words[0]}: cannot read its four nodes")
            transistors.append([node.lower() for node in nodes])
    if not transistors:
        raise BenchError(f".subckt {cell} holds no npn13G2")
    return branches, transistors


def path_impedance(branches: list[tuple[str, str, complex]], terminals: set[str], port: str) -> complex:
    """Impedance from the terminals, tied together, to the port through the series branches alone."""
    neighbours: dict[str, set[str]] = {}
    for first, second, _ in branches:
        neighbours.setdefault(first, set()).add(second)
        neighbours.setdefault(second, set()).add(first)
    if port not in neighbours:
        raise BenchError(f"no wiring reaches {port}")
    reached = {port}
    todo = [port]
    while todo:
        for other in neighbours.get(todo.pop(), set()):
            if other not in reached:
                reached.add(other)
                todo.append(other)
    cut_off = sorted(terminal for terminal in terminals if terminal not in reached and terminal != port)
    if cut_off:
        raise BenchError(f"terminal(s) {' '.join(cut_off)} have no wiring to {port}")
    if port in terminals:
        return 0j

    # TIED TERMINALS AS ONE NODE
    def merged(node: str) -> str:
        return "*" if node in terminals else node

    nodes = sorted({merged(node) for node in reached} - {port})
    index = {node: number for number, node in enumerate(nodes)}
    matrix = np.zeros((len(nodes), len(nodes)), dtype=complex)
    for first, second, impedance in branches:
        a, b = merged(first), merged(second)
        if a == b or a not in reached and a != "*" or b not in reached and b != "*":
            continue
        admittance = 1 / impedance
        for node in (a, b):
            if node != port:
                matrix[index[node], index[node]] += admittance
        if a != port and b != port:
            matrix[index[a], index[b]] -= admittance
            matrix[index[b], index[a]] -= admittance
    current = np.zeros(len(nodes), dtype=complex)
    current[index["*"]] = 1.0
    return complex(np.linalg.solve(matrix, current)[index["*"]])


def array_paths(netlist: str, sidecar_text: str, cell: str) -> list[PathImpedance]:
    branches, transistors = read_wiring(netlist, sidecar_text, cell)
    omega = 2 * math.pi * FREQUENCY_HZ
    results = []
    for path, (position, port) in PATHS.items():
        impedance = path_impedance(branches, {nodes[position] for nodes in transistors}, port)
        results.append(PathImpedance(path, len(transistors), impedance.real, impedance.imag / omega))
    return results


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="array_wiring",
                                     description="series R and L of an extracted array's emitter, base and collector paths")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--netlist", type=Path, required=True)
    parser.add_argument("--sidecar", type=Path, required=True)
    arguments = parser.parse_args(argv)
    try:
        for path in (arguments.netlist, arguments.sidecar):
            if not path.is_file():
                raise BenchError(f"{path}: no such file")
        results = array_paths(arguments.netlist.read_text(), arguments.sidecar.read_text(), arguments.cell)
    except BenchError as error:
        print(f"array_wiring: {error}", file=sys.stderr)
        return 1
    for result in results:
        print(f"{result.path}_ohm = {result.resistance_ohm:.6g}")
        print(f"{result.path}_ph = {result.inductance_h * 1e12:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
