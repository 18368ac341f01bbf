from __future__ import annotations

from dataclasses import dataclass
from typing import Callable

import klayout.db as db

from .. import kit
from .layout import ExtractionError, _Layout, _um
from .lines import Piece
from .nets import Key

RPPD_BODY = kit.Layer("PolyRes", 128)
NWELL = kit.Layer("NWell", 31)
UNSUPPORTED = (NWELL, kit.Layer("EmWind", 33), kit.Layer("EmWiHV", 156))

PieceAt = Callable[[kit.Layer, float, float], Piece | None]


@dataclass
class Device:
    name: str
    model: str
    nodes: tuple[Key, ...]
    params: tuple[tuple[str, float], ...]


def read_devices(source: _Layout, cell_name: str, piece_at: PieceAt) -> list[Device]:
    for layer in UNSUPPORTED:
        if not source.region(layer).is_empty():
            raise ExtractionError(f"{cell_name} holds {layer.name}, a device this extraction does not read")
    return read_mims(source, piece_at) + read_resistors(source, cell_name, piece_at)


# CAP_CMIM
def read_mims(source: _Layout, piece_at: PieceAt) -> list[Device]:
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
def read_resistors(source: _Layout, cell_name: str, piece_at: PieceAt) -> list[Device]:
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


def substrate_tap(source: _Layout, cell_name: str, piece_at: PieceAt) -> Key:
    taps = (source.region(kit.ACTIV) & source.region(kit.PSD)) - source.region(kit.GATPOLY)
    contacts = source.region(kit.CONT) & taps
    if contacts.is_empty():
        raise ExtractionError(f"{cell_name} has a resistor but no substrate tap")
    center = next(iter(contacts.each())).bbox().center()
    piece = piece_at(kit.METAL1, _um(center.x), _um(center.y))
    if piece is None:
        raise ExtractionError("substrate tap without Metal1")
    return (piece.index, 0.0)
