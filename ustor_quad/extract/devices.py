from __future__ import annotations

from dataclasses import dataclass
from typing import Callable

import klayout.db as db

from .. import kit
from .layout import ExtractionError, GdsCell, _um
from .lines import Piece
from .nets import Key

RPPD_BODY = kit.Layer("PolyRes", 128)
NWELL = kit.Layer("NWell", 31)
EMITTER = kit.Layer("EmWind", 33)
TRANS = kit.TRANS
NSD_BLOCK = kit.Layer("nSD.block", 7, 21)  # over the base contact, not the collector's
UNSUPPORTED = (NWELL, kit.Layer("EmWiHV", 156))

PieceAt = Callable[[kit.Layer, float, float], Piece | None]


@dataclass
class Device:
    name: str
    model: str
    nodes: tuple[Key, ...]
    params: tuple[tuple[str, float], ...]


def read_devices(source: GdsCell, cell_name: str, piece_at: PieceAt) -> list[Device]:
    for layer in UNSUPPORTED:
        if not source.region(layer).is_empty():
            raise ExtractionError(f"{cell_name} holds {layer.name}, a device this extraction does not read")
    if not (source.region(kit.GATPOLY) & source.region(kit.ACTIV)).is_empty():
        raise ExtractionError(f"{cell_name} holds MOS gates, which this extraction does not read")
    return (read_mims(source, piece_at) + read_resistors(source, cell_name, piece_at)
            + read_npns(source, cell_name, piece_at))


# CAP_CMIM
def read_mims(source: GdsCell, piece_at: PieceAt) -> list[Device]:
    devices = []
    for count, polygon in enumerate(source.region(kit.MIM).each()):
        if not polygon.is_box():
            raise ExtractionError(f"MIM near {polygon.bbox().center()} is not a rectangle")
        box = polygon.bbox()
        x, y = _um(box.center().x), _um(box.center().y)
        top = piece_at(kit.MIM, x, y)
        bottom = piece_at(kit.METAL5, x, y)
        if top is None or bottom is None:
            raise ExtractionError(f"MIM at ({x:.2f}, {y:.2f}) um has no Metal5 bottom plate")
        devices.append(Device(f"C{count}", "cap_cmim", ((top.index, 0.0), (bottom.index, 0.0)),
                              (("w", _um(box.width()) * 1e-6), ("l", _um(box.height()) * 1e-6))))
    return devices


# RPPD
def read_resistors(source: GdsCell, cell_name: str, piece_at: PieceAt) -> list[Device]:
    devices = []
    contacts = source.region(kit.CONT)
    for count, polygon in enumerate(source.region(RPPD_BODY).each()):
        if not polygon.is_box():
            raise ExtractionError(f"rppd body near {polygon.bbox().center()} is not a rectangle")
        body = polygon.bbox()
        reach = round(1.0 / kit.DBU_UM)
        below = contacts & db.Region(db.Box(body.left, body.bottom - reach, body.right, body.bottom))
        above = contacts & db.Region(db.Box(body.left, body.top, body.right, body.top + reach))
        west = contacts & db.Region(db.Box(body.left - reach, body.bottom, body.left, body.top))
        east = contacts & db.Region(db.Box(body.right, body.bottom, body.right + reach, body.top))
        if not below.is_empty() and not above.is_empty():
            heads, length, width = (below, above), body.height(), body.width()
        elif not west.is_empty() and not east.is_empty():
            heads, length, width = (west, east), body.width(), body.height()
        else:
            raise ExtractionError(f"rppd at {body.center()} has no contacts on two opposite sides")
        terminals = []
        for head in heads:
            center = head.bbox().center()
            piece = piece_at(kit.METAL1, _um(center.x), _um(center.y))
            if piece is None:
                raise ExtractionError(f"rppd head at {center} has no Metal1")
            terminals.append((piece.index, 0.0))
        substrate = substrate_tap(source, cell_name, piece_at)
        devices.append(Device(f"R{count}", "rppd", (terminals[0], terminals[1], substrate),
                              (("w", _um(width) * 1e-6), ("l", _um(length) * 1e-6), ("b", 0.0))))
    return devices


def substrate_tap(source: GdsCell, cell_name: str, piece_at: PieceAt) -> Key:
    # an npn13G2 lies in pSD over Activ as well, so its own contacts are kept out
    taps = (source.region(kit.ACTIV) & source.region(kit.PSD)) - source.region(kit.GATPOLY) - source.region(TRANS)
    contacts = source.region(kit.CONT) & taps
    if contacts.is_empty():
        raise ExtractionError(f"{cell_name} has a resistor or a transistor but no substrate tap")
    center = next(iter(contacts.each())).bbox().center()
    piece = piece_at(kit.METAL1, _um(center.x), _um(center.y))
    if piece is None:
        raise ExtractionError("substrate tap without Metal1")
    return (piece.index, 0.0)


# NPN13G2
def read_npns(source: GdsCell, cell_name: str, piece_at: PieceAt) -> list[Device]:
    """One npn13G2 for each TRANS outline, with Nx the emitter windows inside it.

    The collector contact lies outside nSD.block and the base contact inside it, which holds for an
    unturned PCell and its mirror image. A turned one is refused, because the kit's LVS reads its le and
    we wrongly.
    """
    windows = source.region(EMITTER)
    if windows.is_empty():
        return []
    contacts = source.region(kit.CONT)
    block = source.region(NSD_BLOCK)
    devices: list[Device] = []
    found = 0
    for outline in source.outlines(TRANS):
        inside = windows & db.Region(outline)
        emitters = list(inside.each())
        if not emitters:
            raise ExtractionError(f"npn13G2 outline at {outline.center()} holds no emitter")
        for emitter in emitters:
            if emitter.bbox().width() > emitter.bbox().height():
                raise ExtractionError(f"npn13G2 emitter at {emitter.bbox().center()} is turned")
        found += len(emitters)
        here = contacts & db.Region(outline)
        terminals = []
        for role, region in (("collector", here - block), ("base", here & block)):
            if region.is_empty():
                raise ExtractionError(f"npn13G2 at {outline.center()} has no {role} contact")
            pieces = {_metal1(piece_at, polygon.bbox().center(), role) for polygon in region.each()}
            if len(pieces) != 1:
                raise ExtractionError(f"npn13G2 at {outline.center()}: its {role} contacts lie on "
                                      f"{len(pieces)} Metal1 shapes")
            terminals.append(pieces.pop())
        centre = emitters[0].bbox().center()
        emitter_piece = piece_at(kit.METAL1, _um(centre.x), _um(centre.y))
        if emitter_piece is None:
            raise ExtractionError(f"npn13G2 emitter at {centre} has no Metal1")
        emitter_key = (emitter_piece.index, round(emitter_piece.position(_um(centre.x), _um(centre.y)), 3))
        if emitter_piece.is_run:
            emitter_piece.positions.add(emitter_key[1])
        substrate = substrate_tap(source, cell_name, piece_at)
        devices.append(Device(f"Q{len(devices)}", "npn13G2",
                              ((terminals[0], 0.0), (terminals[1], 0.0), emitter_key, substrate),
                              (("Nx", float(len(emitters))),)))
    if found != windows.count():
        raise ExtractionError(f"{cell_name}: {windows.count() - found} npn13G2 emitter(s) outside any TRANS outline")
    return devices


def _metal1(piece_at: PieceAt, point: db.Point, role: str) -> int:
    piece = piece_at(kit.METAL1, _um(point.x), _um(point.y))
    if piece is None:
        raise ExtractionError(f"npn13G2 {role} contact at {point} has no Metal1")
    if piece.is_run:
        raise ExtractionError(f"npn13G2 {role} contact at {point} lies on a Metal1 run, not a pad")
    return piece.index
