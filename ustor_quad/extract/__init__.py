import argparse
import sys
from pathlib import Path

from .. import kit
from ..stack import load_stack
from .devices import read_devices
from .layout import ExtractionError, _Layout
from .lines import Conductors, Ladders, Piece, cut_lines, find_couplings, ground_region, place_nodes
from .nets import Circuit, Element, Extraction, Nets, read_labels
from .wiring import add_lumps, capacitance_to_ground, connect_vias


class Extractor:
    def __init__(self, gds: Path, cell: str, ports: tuple[str, ...], ground: str = "vss") -> None:
        self.cell_name = cell
        self.ports = ports
        self.ground = ground
        self.source = _Layout(gds, cell)
        self.stack = load_stack()
        self.conductors = Conductors()

    @property
    def pieces(self) -> list[Piece]:
        return self.conductors.pieces

    def run(self) -> Extraction:
        # Keep the order of these steps. It fixes the piece numbers, the netN names and the order in which
        # the C of a node is summed, so a swap changes the netlist in its last digits.

        # READING
        cut_lines(self.source, self.conductors)
        add_lumps(self.source, self.conductors)
        connect_vias(self.source, self.conductors)
        labels = read_labels(self.source, self.conductors, self.cell_name, self.ports)
        devices = read_devices(self.source, self.cell_name, self.conductors.at)
        couplings = find_couplings(self.conductors)
        place_nodes(self.conductors, couplings)

        # NETS AND GROUND
        nets = Nets(self.cell_name, self.ports, self.conductors, labels, devices)
        ground_net = nets.of_label(self.ground)
        ground_pieces = nets.pieces_on(ground_net)
        ground = ground_region(self.conductors, ground_pieces)

        # ELEMENTS
        circuit = Circuit()
        ladders = Ladders(self.conductors, couplings, ground, circuit)
        for piece in self.pieces:
            if piece.index in ground_pieces:
                continue
            if piece.is_run:
                ladders.add(piece)
            elif piece.layer != kit.MIM:
                circuit.elements.append(Element("C", "C", (piece.index, 0.0), None,
                                                capacitance_to_ground(piece, self.stack)))
        return nets.write(ground_net, ground_pieces, circuit)


def schematic_ports(path: Path, cell: str) -> tuple[str, ...]:
    if not path.is_file():
        raise ExtractionError(f"no schematic {path}")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return tuple(words[2:])
    raise ExtractionError(f"{path} has no .subckt {cell}")


def extract(gds: Path, cell: str, ports: tuple[str, ...]) -> Extraction:
    return Extractor(gds, cell, ports).run()


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog="ustor_quad.extract")
    parser.add_argument("cell")
    parser.add_argument("--gds", type=Path, required=True)
    parser.add_argument("--schematic", type=Path, required=True)
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        result = extract(args.gds, args.cell, schematic_ports(args.schematic, args.cell))
    except ExtractionError as error:
        print(f"extract: {error}", file=sys.stderr)
        return 1
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / f"{args.cell}.spice").write_text(result.spice)
    (args.out / f"{args.cell}.lk").write_text(result.sidecar)
    print(f"extracted {args.cell}: {args.out / (args.cell + '.spice')} and {args.out / (args.cell + '.lk')}")
    return 0


__all__ = ["Extraction", "ExtractionError", "Extractor", "Piece", "extract", "main", "schematic_ports"]
