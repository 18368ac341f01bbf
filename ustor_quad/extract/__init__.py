import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import kit
from ..stack import load_stack
from .devices import Device, read_devices
from .layout import ExtractionError, GdsCell
from .lines import Conductors, Coupling, Ladders, Piece, cut_lines, find_couplings, ground_region, place_nodes
from .nets import Circuit, Element, Extraction, Key, Nets, read_labels
from .wiring import (Wiring, add_lumps, capacitance_to_ground, connect_vias, is_inside, mark_lines, mesh_bars,
                     outlines_of, shape_key, via_stacks)


@dataclass
class _Reading:
    conductors: Conductors
    labels: dict[str, list[Key]]
    devices: list[Device]
    couplings: list[Coupling]
    nets: Nets
    circuit: Circuit
    wiring: Wiring | None


class Extractor:
    def __init__(self, gds: Path, cell: str, ports: tuple[str, ...], ground: str = "vss") -> None:
        self.cell_name = cell
        self.ports = ports
        self.ground = ground
        self.source = GdsCell(gds, cell)
        self.stack = load_stack()
        self.conductors = Conductors()

    @property
    def pieces(self) -> list[Piece]:
        return self.conductors.pieces

    def run(self) -> Extraction:
        reading = self._read(None)
        if any(device.model == "npn13G2" for device in reading.devices):
            # The transistors' straps, vias and emitter metal are read again as wiring once their nets are known
            reading = self._read(self._wiring(reading))
        return self._write(reading)

    def _read(self, wiring: Wiring | None) -> _Reading:
        # Keep the order of these steps. It fixes the piece numbers, the netN names and the order in which
        # the C of a node is summed, so a swap changes the netlist in its last digits.
        conductors = Conductors()
        self.conductors = conductors
        circuit = Circuit()
        cut_lines(self.source, conductors)
        mark_lines(conductors, wiring)
        add_lumps(self.source, conductors, wiring)
        hops = connect_vias(self.source, conductors)
        labels = read_labels(self.source, conductors, self.cell_name, self.ports)
        devices = read_devices(self.source, self.cell_name, conductors.at)
        via_stacks(hops, conductors, labels, devices, self.stack, circuit)
        couplings = find_couplings(conductors)
        place_nodes(conductors, couplings)
        bridges = [(element.first, element.second) for element in circuit.elements if element.second is not None]
        nets = Nets(self.cell_name, self.ports, conductors, labels, devices, bridges)
        return _Reading(conductors, labels, devices, couplings, nets, circuit, wiring)

    def _wiring(self, reading: _Reading) -> Wiring:
        nets = reading.nets
        ground_net = nets.of_label(self.ground)
        device_nets = {nets.net_of[reading.conductors.nodes.find(node)] for device in reading.devices
                       if device.model == "npn13G2" for node in device.nodes[:2]}
        wiring = Wiring(outlines=outlines_of(self.source))
        for piece in reading.conductors.pieces:
            if piece.layer == kit.MIM:
                continue
            net = nets.of_piece(piece)
            if net in device_nets:
                wiring.device_shapes.add(shape_key(piece.layer, piece.polygon))
            elif net == ground_net and piece.layer == kit.METAL1 and piece.kind == "lump":
                wiring.ground_shapes.add(shape_key(piece.layer, piece.polygon))
        return wiring

    def _write(self, reading: _Reading) -> Extraction:
        nets, circuit = reading.nets, reading.circuit
        ground_net = nets.of_label(self.ground)
        on_ground = nets.pieces_on(ground_net)
        wiring = reading.wiring
        ground_pieces = {index for index in on_ground if wiring is None
                         or (self.pieces[index].role != "mesh" and not is_inside(self.pieces[index], wiring.outlines))}
        ground = ground_region(reading.conductors, on_ground)

        # ELEMENTS
        ladders = Ladders(reading.conductors, reading.couplings, ground, circuit)
        for piece in self.pieces:
            if piece.index in ground_pieces:
                continue
            if piece.role == "mesh":
                if piece.is_run:
                    mesh_bars(piece, reading.conductors, self.stack, circuit)
            elif piece.is_run:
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
