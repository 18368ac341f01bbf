import argparse
import sys
from collections.abc import Sequence
from dataclasses import dataclass
from itertools import combinations
from pathlib import Path
from typing import Any

import klayout.db as db

from . import kit
from .extract.layout import ExtractionError, GdsCell


TRANS = kit.TRANS
CLUSTER_UM = 5.0  # devices in no ring this close to each other are reported as one group
RING_TAP = {"nmos": "ptap", "pmos": "ntap", "npn13G2": "ptap"}


class LayoutCheckError(RuntimeError):
    pass


# RESULTS
@dataclass(frozen=True)
class Group:
    kind: str                      # nmos, pmos or npn13G2
    count: int
    center_um: tuple[float, float]
    enclosed_by: str | None        # tap of a ring of the wrong type around the group

    def message(self, cell: str) -> str:
        x, y = self.center_um
        text = (f"{cell}: {self.count} {self.kind} device(s) near ({x:.3f}, {y:.3f}) um not inside a closed "
                f"{RING_TAP[self.kind]} guard ring")
        if self.enclosed_by is not None:
            text += f" (only a {self.enclosed_by} ring encloses it)"
        return text


@dataclass(frozen=True)
class Untied:
    tap: str                       # ptap or ntap
    rail: str
    count: int                     # devices of the ring's type with no tied ring of that type around them

    def message(self, cell: str) -> str:
        return f"{cell}: {self.tap} guard ring around {self.count} device(s) is not tied to {self.rail}"


@dataclass(frozen=True)
class Result:
    gds: Path
    cell: str
    passed: bool
    messages: tuple[str, ...]
    devices: int = 0
    rings: int = 0                 # tied rings that are the innermost guard of at least one device
    unringed: tuple[Group, ...] = ()
    untied: tuple[Untied, ...] = ()


# LAYOUT
class _Source(GdsCell):
    def __init__(self, gds: Path, cell_name: str) -> None:
        if not gds.is_file():
            raise LayoutCheckError(f"no GDS file {gds}")
        try:
            super().__init__(gds, cell_name)
        except ExtractionError as error:
            raise LayoutCheckError(str(error)) from error

    def um(self, value: float) -> float:
        return value * float(self.layout.dbu)

    def dbu(self, um: float) -> int:
        return round(um / float(self.layout.dbu))


# DEVICES
@dataclass(frozen=True)
class _Device:
    kind: str
    box: Any


def _devices(source: _Source) -> list[_Device]:
    gates = (source.region(kit.GATPOLY) & source.region(kit.ACTIV)).merged()
    nwell = source.region(kit.NWELL)
    devices = [_Device("pmos", polygon.bbox()) for polygon in gates.overlapping(nwell).each()]
    devices += [_Device("nmos", polygon.bbox()) for polygon in gates.not_overlapping(nwell).each()]
    devices += [_Device("npn13G2", box) for box in source.outlines(TRANS)]
    return sorted(devices, key=lambda device: (device.box.left, device.box.bottom, device.kind))


# RINGS
@dataclass(frozen=True)
class _Ring:
    tap: str
    rail: str
    box: Any
    holes: tuple[Any, ...]         # a region for each hole
    tied: bool


def _rail_metal1(source: _Source, rail: str) -> Any:
    """Metal1 joined to a label of the rail through the metal and via stack."""
    metals = {layer.name: source.region(layer) for layer in kit.METALS}
    reached = {layer.name: metals[layer.name].interacting(source.labels(layer.text()).with_text(rail, False))
               for layer in kit.METALS}
    cuts = [(source.region(rule.cut), rule.below.name, rule.above.name) for rule in kit.VIA_RULES]

    grown = True
    while grown:
        grown = False
        for cut, below, above in cuts:
            for start, end in ((below, above), (above, below)):
                landed = cut.interacting(reached[start])
                joined = metals[end].interacting(reached[end] + landed)
                if joined.count() > reached[end].count():
                    reached[end] = joined
                    grown = True
    return reached[kit.METAL1.name]


def _rings(source: _Source, ground: str, supply: str) -> list[_Ring]:
    activ, psd, nwell = source.region(kit.ACTIV), source.region(kit.PSD), source.region(kit.NWELL)
    gatpoly, contacts = source.region(kit.GATPOLY), source.region(kit.CONT)
    taps = (
        ("ptap", ground, (activ & psd) - nwell - gatpoly - source.region(TRANS)),
        ("ntap", supply, (activ & nwell) - psd - gatpoly),
    )

    rings = []
    for tap, rail, region in taps:
        closed = [polygon for polygon in region.merged().each() if polygon.holes() > 0]
        if not closed:
            continue
        metal1 = _rail_metal1(source, rail)
        for polygon in closed:
            holes = tuple(db.Region(db.Polygon(list(polygon.each_point_hole(k)))) for k in range(polygon.holes()))
            landed = (contacts & db.Region(polygon)).interacting(metal1)
            rings.append(_Ring(tap, rail, polygon.bbox(), holes, not landed.is_empty()))
    return rings


def _inside(box: Any, hole: Any) -> bool:
    return bool(box.inside(hole.bbox()) and (db.Region(box) - hole).is_empty())


# GROUPS
def _clusters(devices: list[_Device], reach: int) -> list[list[_Device]]:
    parent = list(range(len(devices)))

    def root(index: int) -> int:
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    for first, second in combinations(range(len(devices)), 2):
        if devices[first].box.enlarged(db.Vector(reach, reach)).touches(devices[second].box):
            parent[root(first)] = root(second)
    clusters: dict[int, list[_Device]] = {}
    for index, device in enumerate(devices):
        clusters.setdefault(root(index), []).append(device)
    return list(clusters.values())


def _group(source: _Source, members: list[_Device], enclosed_by: str | None) -> Group:
    box = members[0].box
    for device in members[1:]:
        box = box + device.box
    center = box.center()
    return Group(members[0].kind, len(members), (source.um(center.x), source.um(center.y)), enclosed_by)


# CHECK
def _check(source: _Source, cell: str, gds: Path, ground: str, supply: str) -> Result:
    devices = _devices(source)
    if not devices:
        return Result(gds, cell, True, (f"{cell}: no MOS or npn13G2 device, nothing to ring",))

    rings = _rings(source, ground, supply)
    holes = sorted(((number, k, hole) for number, ring in enumerate(rings) for k, hole in enumerate(ring.holes)),
                   key=lambda entry: entry[2].area())  # innermost first

    # each device against the rings around it
    guarding: set[int] = set()
    unguarded: dict[int, int] = {}
    in_hole: dict[tuple[str, int, int], list[_Device]] = {}
    loose: dict[str, list[_Device]] = {}
    for device in devices:
        around = [(number, k) for number, k, hole in holes if _inside(device.box, hole)]
        own = [number for number, _ in around if rings[number].tap == RING_TAP[device.kind]]
        tied = [number for number in own if rings[number].tied]
        if tied:
            guarding.add(tied[0])
        elif own:
            unguarded[own[0]] = unguarded.get(own[0], 0) + 1
        elif around:
            in_hole.setdefault((device.kind, *around[0]), []).append(device)
        else:
            loose.setdefault(device.kind, []).append(device)

    # failing groups
    groups = [_group(source, members, rings[number].tap) for (_, number, _), members in in_hole.items()]
    for members in loose.values():
        groups += [_group(source, cluster, None) for cluster in _clusters(members, source.dbu(CLUSTER_UM))]
    groups.sort(key=lambda group: (group.center_um, group.kind))
    order = sorted(unguarded, key=lambda number: (rings[number].box.left, rings[number].box.bottom))
    untied = [Untied(rings[number].tap, rings[number].rail, unguarded[number]) for number in order]

    messages = [group.message(cell) for group in groups] + [ring.message(cell) for ring in untied]
    passed = not messages
    if passed:
        messages = [f"{cell}: {len(devices)} device(s) in {len(guarding)} closed, tied guard ring(s)"]
    return Result(gds, cell, passed, tuple(messages), len(devices), len(guarding), tuple(groups), tuple(untied))


def check_cell(gds: Path | str, cell: str, ground: str = "vss", supply: str = "vcc") -> Result:
    """Every MOS and npn13G2 device of the flattened cell inside a closed guard ring of its type that is
    tied to its rail."""
    path = Path(gds)
    try:
        return _check(_Source(path, cell), cell, path, ground, supply)
    except LayoutCheckError as error:
        return Result(path, cell, False, (f"{cell}: {error}",))
    except Exception as error:  # noqa: BLE001
        # a fault inside the check fails the cell, so a broken run never reads as a pass
        return Result(path, cell, False, (f"{cell}: check stopped on {type(error).__name__}: {error}",))


def check_target(target: str, ground: str = "vss", supply: str = "vcc") -> Result:
    gds, colon, cell = target.rpartition(":")
    if not colon or not gds or not cell:
        return Result(Path(target), target, False, (f"{target}: not GDS:CELL",))
    return check_cell(gds, cell, ground, supply)


def main(argv: Sequence[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="check-layout",
                                     description="Guard rings of a cell's MOS and npn13G2 devices, closed and "
                                                 "tied to their rails")
    parser.add_argument("--ground", default="vss", help="rail label of the ptap rings")
    parser.add_argument("--supply", default="vcc", help="rail label of the ntap rings")
    parser.add_argument("targets", nargs="*", metavar="GDS:CELL")
    try:
        args = parser.parse_args(argv)
    except SystemExit as stop:
        if not stop.code:
            return 0
        print("check-layout: FAIL")
        return 1

    if not args.targets:
        print("check-layout: no GDS:CELL given")
    passed = bool(args.targets)
    for target in args.targets:
        result = check_target(target, args.ground, args.supply)
        for message in result.messages:
            print(message)
        passed = passed and result.passed
    print(f"check-layout: {'PASS' if passed else 'FAIL'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
