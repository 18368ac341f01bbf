import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from ustor_quad import kit, layout_check
from ustor_quad.layout_check import TRANS, check_cell, main

ROOT = Path(__file__).resolve().parents[1]
Box = tuple[float, float, float, float]
INNER: Box = (0.0, 0.0, 10.0, 10.0)
CONT_UM = 0.16
CONT_PITCH_UM = 0.36


# DRAWING
class Drawing:
    def __init__(self, name: str = "top") -> None:
        self.layout = db.Layout()
        self.layout.dbu = kit.DBU_UM
        self.cell = self.layout.create_cell(name)

    def box(self, layer: kit.Layer, x1: float, y1: float, x2: float, y2: float) -> None:
        index = self.layout.layer(layer.number, layer.datatype)
        self.cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))

    def label(self, layer: kit.Layer, text: str, x: float, y: float) -> None:
        index = self.layout.layer(layer.number, 25)
        self.cell.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def write(self, path: Path) -> Path:
        self.layout.write(str(path))
        return path


def bars(inner: Box, width: float) -> list[Box]:
    """South, north, west and east bars of a ring around inner; south and north take the corners."""
    x1, y1, x2, y2 = inner
    return [(x1 - width, y1 - width, x2 + width, y1), (x1 - width, y2, x2 + width, y2 + width),
            (x1 - width, y1, x1, y2), (x2, y1, x2 + width, y2)]


def contacts(drawing: Drawing, bar: Box, skip: Box | None = None) -> None:
    x1, y1, x2, y2 = bar
    along_x = x2 - x1 >= y2 - y1
    start, end = (x1, x2) if along_x else (y1, y2)
    middle = (y1 + y2) / 2 if along_x else (x1 + x2) / 2
    position = start + 0.2
    while position + CONT_UM <= end - 0.2:
        if along_x:
            cut = (position, middle - CONT_UM / 2, position + CONT_UM, middle + CONT_UM / 2)
        else:
            cut = (middle - CONT_UM / 2, position, middle + CONT_UM / 2, position + CONT_UM)
        if skip is None or not (cut[0] < skip[2] and skip[0] < cut[2] and cut[1] < skip[3] and skip[1] < cut[3]):
            drawing.box(kit.CONT, *cut)
        position += CONT_PITCH_UM


def ring(drawing: Drawing, tap: str = "ptap", inner: Box = INNER, width: float = 1.0, gap: float = 0.0,
         cont: bool = True, metal: bool = True, rail: str | None = "default", well: str = "box") -> None:
    """A tap ring with a row of Cont on each bar, Metal1 over it and the rail label on its south bar.

    A gap is cut in the Activ of the north bar. An ntap ring's NWell covers the whole ring and its
    inside (well "box") or only the bars (well "ring").
    """
    x1, y1, x2, y2 = inner
    sides = bars(inner, width)
    opening = None
    if gap > 0:
        middle = (x1 + x2) / 2
        opening = (middle - gap / 2, y2, middle + gap / 2, y2 + width)
        north = sides[1]
        activ = [sides[0], (north[0], north[1], opening[0], north[3]), (opening[2], north[1], north[2], north[3]),
                 sides[2], sides[3]]
    else:
        activ = sides
    for side in activ:
        drawing.box(kit.ACTIV, *side)
    for side in sides:
        if tap == "ptap":
            drawing.box(kit.PSD, *side)
        elif well == "ring":
            drawing.box(kit.NWELL, side[0] - 0.31, side[1] - 0.31, side[2] + 0.31, side[3] + 0.31)
        if cont:
            contacts(drawing, side, opening)
        if metal:
            drawing.box(kit.METAL1, *side)
    if tap == "ntap" and well == "box":
        drawing.box(kit.NWELL, x1 - width - 0.31, y1 - width - 0.31, x2 + width + 0.31, y2 + width + 0.31)
    if rail is not None:
        name = ("vss" if tap == "ptap" else "vcc") if rail == "default" else rail
        drawing.label(kit.METAL1, name, x1 - width / 2, y1 - width / 2)


def nmos(drawing: Drawing, x: float, y: float) -> None:
    """W 1 um, L 0.13 um; the gate box is (x + 0.335, y, x + 0.465, y + 1)."""
    drawing.box(kit.ACTIV, x, y, x + 0.8, y + 1.0)
    drawing.box(kit.GATPOLY, x + 0.335, y - 0.18, x + 0.465, y + 1.18)


def pmos(drawing: Drawing, x: float, y: float, well: bool = False) -> None:
    nmos(drawing, x, y)
    drawing.box(kit.PSD, x - 0.1, y - 0.1, x + 0.9, y + 1.1)
    if well:
        drawing.box(kit.NWELL, x - 1.0, y - 1.0, x + 1.8, y + 2.0)


def npn(drawing: Drawing, x: float, y: float, substrate: bool = False) -> None:
    """TRANS outline 4.9 by 4.5 um with a base strip of Activ in pSD inside it.

    With substrate, the uncontacted Activ ring the kit's npn13G2 PCell draws 0.2 to 0.7 um outside
    TRANS is added.
    """
    drawing.box(TRANS, x, y, x + 4.9, y + 4.5)
    drawing.box(kit.ACTIV, x + 1.0, y + 1.0, x + 3.9, y + 1.5)
    drawing.box(kit.PSD, x + 0.9, y + 0.9, x + 4.0, y + 1.6)
    if substrate:
        for side in bars((x - 0.2, y - 0.2, x + 5.1, y + 4.7), 0.5):
            drawing.box(kit.ACTIV, *side)
        drawing.box(kit.PSD, x - 0.9, y - 0.9, x + 5.8, y + 5.4)


def check(drawing: Drawing, tmp_path: Path, **options: str) -> layout_check.Result:
    return check_cell(drawing.write(tmp_path / "top.gds"), "top", **options)


def passing(devices: int, rings: int) -> tuple[str, ...]:
    return (f"top: {devices} device(s) in {rings} closed, tied guard ring(s)",)


def unringed(count: int, kind: str, x: float, y: float, tap: str, other: str | None = None) -> str:
    text = f"top: {count} {kind} device(s) near ({x:.3f}, {y:.3f}) um not inside a closed {tap} guard ring"
    return text + (f" (only a {other} ring encloses it)" if other else "")


# RINGS THAT PASS
def test_tied_ptap_ring_around_nmos_passes(tmp_path: Path) -> None:
    drawing = Drawing()
    ring(drawing)
    nmos(drawing, 3.0, 4.0)
    nmos(drawing, 6.0, 4.0)
    result = check(drawing, tmp_path)
    assert result.passed
    assert result.messages == passing(2, 1)
    assert (result.devices, result.rings) == (2, 1)


def test_tied_ptap_ring_around_npn_passes(tmp_path: Path) -> None:
    drawing = Drawing()
    ring(drawing, inner=(0.0, 0.0, 12.0, 8.0))
    npn(drawing, 1.0, 2.0)
    npn(drawing, 5.9, 2.0)  # TRANS outlines abut as in an emitter array
    result = check(drawing, tmp_path)
    assert result.passed
    assert result.messages == passing(2, 1)


def test_tied_ntap_ring_around_pmos_passes(tmp_path: Path) -> None:
    drawing = Drawing()
    ring(drawing, "ntap")
    pmos(drawing, 3.0, 4.0)
    pmos(drawing, 6.0, 4.0)
    result = check(drawing, tmp_path)
    assert result.passed
    assert result.messages == passing(2, 1)


def test_pmos_ring_inside_ptap_ring_passes(tmp_path: Path) -> None:
    drawing = Drawing()
    ring(drawing, inner=(-4.0, -4.0, 24.0, 14.0))
    ring(drawing, "ntap")
    pmos(drawing, 3.0, 4.0)
    nmos(drawing, 16.0, 4.0)
    result = check(drawing, tmp_path)
    assert result.passed
    assert result.messages == passing(2, 2)


def test_ground_and_supply_names_are_options(tmp_path: Path) -> None:
    drawing = Drawing()
    ring(drawing, rail="gnd")
    ring(drawing, "ntap", inner=(20.0, 0.0, 30.0, 10.0), rail="vdd")
    nmos(drawing, 3.0, 4.0)
    pmos(drawing, 23.0, 4.0)
    assert check(drawing, tmp_path, ground="gnd", supply="vdd").messages == passing(2, 2)
    assert check(drawing, tmp_path).messages == (
        "top: ptap guard ring around 1 device(s) is not tied to vss",
        "top: ntap guard ring around 1 device(s) is not tied to vcc",
    )


def test_kit_npn_substrate_ring_inside_tied_ring_passes(tmp_path: Path) -> None:
    drawing = Drawing()
    ring(drawing, inner=(0.0, 0.0, 8.0, 8.0))
    npn(drawing, 1.5, 1.5, substrate=True)
    result = check(drawing, tmp_path)
    assert result.passed
    assert result.messages == passing(1, 1)


def test_kit_npn_substrate_ring_alone_is_not_tied(tmp_path: Path) -> None:
    drawing = Drawing()
    npn(drawing, 1.5, 1.5, substrate=True)
    result = check(drawing, tmp_path)
    assert not result.passed
    assert result.messages == ("top: ptap guard ring around 1 device(s) is not tied to vss",)


# RINGS THAT FAIL
def test_ring_with_gap_fails(tmp_path: Path) -> None:
    drawing = Drawing()
    ring(drawing, gap=0.5)
    nmos(drawing, 3.0, 4.0)
    nmos(drawing, 6.0, 4.0)
    result = check(drawing, tmp_path)
    assert not result.passed
    assert result.messages == (unringed(2, "nmos", 4.9, 4.5, "ptap"),)


def test_npn_in_ring_with_gap_fails(tmp_path: Path) -> None:
    drawing = Drawing()
    ring(drawing, gap=1.0)
    npn(drawing, 2.5, 2.5)
    assert check(drawing, tmp_path).messages == (unringed(1, "npn13G2", 4.95, 4.75, "ptap"),)


def test_nmos_inside_ntap_ring_fails(tmp_path: Path) -> None:
    drawing = Drawing()
    ring(drawing, "ntap", well="ring")
    nmos(drawing, 3.0, 4.0)
    nmos(drawing, 6.0, 4.0)
    result = check(drawing, tmp_path)
    assert not result.passed
    assert result.messages == (unringed(2, "nmos", 4.9, 4.5, "ptap", "ntap"),)


def test_pmos_inside_only_ptap_ring_fails(tmp_path: Path) -> None:
    drawing = Drawing()
    ring(drawing)
    pmos(drawing, 4.0, 4.0, well=True)
    result = check(drawing, tmp_path)
    assert not result.passed
    assert result.messages == (unringed(1, "pmos", 4.4, 4.5, "ntap", "ptap"),)


def test_device_outside_ring_fails(tmp_path: Path) -> None:
    drawing = Drawing()
    ring(drawing)
    nmos(drawing, 3.0, 4.0)
    nmos(drawing, 14.0, 4.0)
    result = check(drawing, tmp_path)
    assert not result.passed
    assert result.messages == (unringed(1, "nmos", 14.4, 4.5, "ptap"),)


def test_missing_ring_fails(tmp_path: Path) -> None:
    drawing = Drawing()
    nmos(drawing, 3.0, 4.0)
    nmos(drawing, 6.0, 4.0)
    pmos(drawing, 30.0, 4.0, well=True)
    npn(drawing, 50.0, 2.0)
    result = check(drawing, tmp_path)
    assert not result.passed
    assert result.messages == (
        unringed(2, "nmos", 4.9, 4.5, "ptap"),
        unringed(1, "pmos", 30.4, 4.5, "ntap"),
        unringed(1, "npn13G2", 52.45, 4.25, "ptap"),
    )


def test_ring_without_contacts_is_not_tied(tmp_path: Path) -> None:
    drawing = Drawing()
    ring(drawing, cont=False)
    nmos(drawing, 3.0, 4.0)
    nmos(drawing, 6.0, 4.0)
    result = check(drawing, tmp_path)
    assert not result.passed
    assert result.messages == ("top: ptap guard ring around 2 device(s) is not tied to vss",)
    assert result.untied == (layout_check.Untied("ptap", "vss", 2),)


def test_ring_metal_away_from_label_is_not_tied(tmp_path: Path) -> None:
    drawing = Drawing()
    ring(drawing, rail=None)
    drawing.box(kit.METAL1, 14.0, -1.0, 16.0, 1.0)
    drawing.label(kit.METAL1, "vss", 15.0, 0.0)
    nmos(drawing, 3.0, 4.0)
    assert check(drawing, tmp_path).messages == ("top: ptap guard ring around 1 device(s) is not tied to vss",)


def test_ring_labelled_with_other_rail_is_not_tied(tmp_path: Path) -> None:
    drawing = Drawing()
    ring(drawing, rail="vcc")
    nmos(drawing, 3.0, 4.0)
    assert check(drawing, tmp_path).messages == ("top: ptap guard ring around 1 device(s) is not tied to vss",)


def test_ntap_ring_without_contacts_is_not_tied(tmp_path: Path) -> None:
    drawing = Drawing()
    ring(drawing, "ntap", cont=False)
    pmos(drawing, 3.0, 4.0)
    assert check(drawing, tmp_path).messages == ("top: ntap guard ring around 1 device(s) is not tied to vcc",)


def test_ring_tied_through_via_to_metal2_label_passes(tmp_path: Path) -> None:
    drawing = Drawing()
    ring(drawing, rail=None)
    drawing.box(kit.VIA1, 4.905, -0.595, 5.095, -0.405)
    drawing.box(kit.METAL2, 4.8, -0.8, 16.0, -0.2)
    drawing.label(kit.METAL2, "vss", 15.5, -0.5)
    nmos(drawing, 3.0, 4.0)
    assert check(drawing, tmp_path).messages == passing(1, 1)


def test_ring_tied_up_and_down_the_stack_passes(tmp_path: Path) -> None:
    drawing = Drawing()
    ring(drawing, rail=None)
    drawing.box(kit.VIA1, 4.905, -0.595, 5.095, -0.405)
    drawing.box(kit.METAL2, 4.8, -0.8, 16.0, -0.2)
    drawing.box(kit.VIA1, 15.405, -0.595, 15.595, -0.405)
    drawing.box(kit.METAL1, 15.0, -1.0, 17.0, 1.0)
    drawing.label(kit.METAL1, "vss", 16.5, 0.5)
    nmos(drawing, 3.0, 4.0)
    assert check(drawing, tmp_path).messages == passing(1, 1)


def test_ring_tied_through_full_stack_to_topmetal2_label_passes(tmp_path: Path) -> None:
    drawing = Drawing()
    ring(drawing, rail=None)
    drawing.box(kit.METAL1, 11.0, -1.0, 16.0, 4.0)
    for rule in kit.VIA_RULES:
        drawing.box(rule.cut, 13.5 - rule.size / 2, 1.5 - rule.size / 2, 13.5 + rule.size / 2, 1.5 + rule.size / 2)
        drawing.box(rule.above, 12.0, 0.0, 15.0, 3.0)
    drawing.label(kit.TOPMETAL2, "vss", 13.5, 1.5)
    nmos(drawing, 3.0, 4.0)
    assert check(drawing, tmp_path).messages == passing(1, 1)


def test_ring_with_stack_missing_one_via_is_not_tied(tmp_path: Path) -> None:
    drawing = Drawing()
    ring(drawing, rail=None)
    drawing.box(kit.METAL1, 11.0, -1.0, 16.0, 4.0)
    for rule in kit.VIA_RULES:
        if rule.cut != kit.VIA3:
            drawing.box(rule.cut, 13.5 - rule.size / 2, 1.5 - rule.size / 2, 13.5 + rule.size / 2,
                        1.5 + rule.size / 2)
        drawing.box(rule.above, 12.0, 0.0, 15.0, 3.0)
    drawing.label(kit.TOPMETAL2, "vss", 13.5, 1.5)
    nmos(drawing, 3.0, 4.0)
    assert check(drawing, tmp_path).messages == ("top: ptap guard ring around 1 device(s) is not tied to vss",)


def test_untied_ring_and_unringed_device_both_reported(tmp_path: Path) -> None:
    drawing = Drawing()
    ring(drawing, cont=False)
    nmos(drawing, 3.0, 4.0)
    pmos(drawing, 30.0, 4.0, well=True)
    assert check(drawing, tmp_path).messages == (
        unringed(1, "pmos", 30.4, 4.5, "ntap"),
        "top: ptap guard ring around 1 device(s) is not tied to vss",
    )


# TWO GROUPS
@pytest.mark.parametrize("ringed_first", [True, False], ids=["ringed_drawn_first", "unringed_drawn_first"])
@pytest.mark.parametrize("ringed_west", [True, False], ids=["ringed_west", "ringed_east"])
def test_one_ringed_and_one_unringed_group_fails(tmp_path: Path, ringed_first: bool, ringed_west: bool) -> None:
    ringed_x, loose_x = (0.0, 30.0) if ringed_west else (30.0, 0.0)

    def ringed_group(drawing: Drawing) -> None:
        ring(drawing, inner=(ringed_x, 0.0, ringed_x + 10.0, 10.0))
        nmos(drawing, ringed_x + 3.0, 4.0)
        nmos(drawing, ringed_x + 6.0, 4.0)

    def loose_group(drawing: Drawing) -> None:
        nmos(drawing, loose_x + 3.0, 4.0)
        nmos(drawing, loose_x + 6.0, 4.0)

    drawing = Drawing()
    for draw in (ringed_group, loose_group) if ringed_first else (loose_group, ringed_group):
        draw(drawing)
    result = check(drawing, tmp_path)
    assert not result.passed
    assert result.messages == (unringed(2, "nmos", loose_x + 4.9, 4.5, "ptap"),)
    assert [(group.kind, group.count, group.enclosed_by) for group in result.unringed] == [("nmos", 2, None)]
    assert result.unringed[0].center_um == pytest.approx((loose_x + 4.9, 4.5))


def test_groups_in_two_holes_are_reported_apart(tmp_path: Path) -> None:
    drawing = Drawing()
    ring(drawing, "ntap", well="ring")
    ring(drawing, "ntap", inner=(11.0, 0.0, 21.0, 10.0), well="ring")  # on the first one's east bar
    nmos(drawing, 3.0, 4.0)
    nmos(drawing, 14.0, 4.0)
    nmos(drawing, 16.0, 4.0)
    assert check(drawing, tmp_path).messages == (
        unringed(1, "nmos", 3.4, 4.5, "ptap", "ntap"),
        unringed(2, "nmos", 15.4, 4.5, "ptap", "ntap"),
    )


# FILES AND THE COMMAND LINE
def test_missing_gds_fails(tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    path = tmp_path / "absent.gds"
    result = check_cell(path, "top")
    assert not result.passed
    assert result.messages == (f"top: no GDS file {path}",)
    assert main([f"{path}:top"]) == 1
    assert capsys.readouterr().out.splitlines() == [f"top: no GDS file {path}", "check-layout: FAIL"]


@pytest.mark.parametrize("content", [b"LAYOUT top\nbox 0 0 10 10\n" * 40, random.Random(7).randbytes(4096)],
                         ids=["text", "random"])
def test_garbled_gds_fails(tmp_path: Path, capsys: pytest.CaptureFixture[str], content: bytes) -> None:
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    result = check_cell(path, "top")
    assert not result.passed
    assert len(result.messages) == 1 and result.messages[0].startswith(f"top: cannot read {path}: ")
    assert main([f"{path}:top"]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "check-layout: FAIL"


def test_truncated_gds_fails(tmp_path: Path) -> None:
    drawing = Drawing()
    ring(drawing)
    nmos(drawing, 3.0, 4.0)
    whole = drawing.write(tmp_path / "whole.gds").read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    result = check_cell(path, "top")
    assert not result.passed
    assert result.messages[0].startswith(f"top: cannot read {path}: ")


def test_gds_without_cell_fails(tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    drawing = Drawing()
    ring(drawing)
    nmos(drawing, 3.0, 4.0)
    path = drawing.write(tmp_path / "top.gds")
    result = check_cell(path, "nmos_mirror")
    assert not result.passed
    assert result.messages == (f"nmos_mirror: {path} has no cell nmos_mirror",)
    assert main([f"{path}:nmos_mirror"]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "check-layout: FAIL"


def test_cell_without_devices_passes(tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    drawing = Drawing()
    drawing.box(kit.METAL1, 0.0, 0.0, 5.0, 5.0)
    drawing.label(kit.METAL1, "vss", 2.5, 2.5)
    path = drawing.write(tmp_path / "top.gds")
    result = check_cell(path, "top")
    assert result.passed
    assert result.messages == ("top: no MOS or npn13G2 device, nothing to ring",)
    assert main([f"{path}:top"]) == 0
    assert capsys.readouterr().out.splitlines() == ["top: no MOS or npn13G2 device, nothing to ring",
                                                    "check-layout: PASS"]


def test_command_line_passes_and_checks_every_cell(tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    good = Drawing()
    ring(good)
    nmos(good, 3.0, 4.0)
    good_path = good.write(tmp_path / "good.gds")
    bad = Drawing("bad")
    nmos(bad, 3.0, 4.0)
    bad_path = bad.write(tmp_path / "bad.gds")

    assert main([f"{good_path}:top"]) == 0
    assert capsys.readouterr().out.splitlines() == [*passing(1, 1), "check-layout: PASS"]
    assert main([f"{bad_path}:bad", f"{tmp_path / 'absent.gds'}:top", f"{good_path}:top"]) == 1
    assert capsys.readouterr().out.splitlines() == [
        "bad: 1 nmos device(s) near (3.400, 4.500) um not inside a closed ptap guard ring",
        f"top: no GDS file {tmp_path / 'absent.gds'}",
        *passing(1, 1),
        "check-layout: FAIL",
    ]


def test_command_line_options(tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    drawing = Drawing()
    ring(drawing, rail="gnd")
    nmos(drawing, 3.0, 4.0)
    path = drawing.write(tmp_path / "top.gds")
    assert main(["--ground", "gnd", f"{path}:top"]) == 0
    assert main([f"{path}:top"]) == 1
    assert capsys.readouterr().out.splitlines()[-2:] == ["top: ptap guard ring around 1 device(s) is not tied to vss",
                                                         "check-layout: FAIL"]


@pytest.mark.parametrize("argv", [[], ["build/gds/nmos_mirror.gds"], ["--rail", "a.gds:top"]],
                         ids=["no_target", "no_cell", "unknown_option"])
def test_command_line_without_usable_target_fails(argv: list[str], capsys: pytest.CaptureFixture[str]) -> None:
    assert main(argv) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "check-layout: FAIL"


def test_error_inside_check_fails(tmp_path: Path, monkeypatch: pytest.MonkeyPatch,
                                  capsys: pytest.CaptureFixture[str]) -> None:
    drawing = Drawing()
    ring(drawing)
    nmos(drawing, 3.0, 4.0)
    path = drawing.write(tmp_path / "top.gds")

    def broken(source: object, ground: str, supply: str) -> None:
        raise ValueError("planted")

    monkeypatch.setattr(layout_check, "_rings", broken)
    result = check_cell(path, "top")
    assert not result.passed
    assert result.messages == ("top: check stopped on ValueError: planted",)
    assert main([f"{path}:top"]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "check-layout: FAIL"


@pytest.mark.parametrize("tied", [True, False], ids=["pass", "fail"])
def test_module_exit_status(tmp_path: Path, tied: bool) -> None:
    drawing = Drawing()
    ring(drawing, cont=tied)
    nmos(drawing, 3.0, 4.0)
    path = drawing.write(tmp_path / "top.gds")
    run = subprocess.run([sys.executable, "-m", "ustor_quad.layout_check", f"{path}:top"], cwd=ROOT,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == (0 if tied else 1), run.stdout + run.stderr
    assert run.stdout.splitlines()[-1] == f"check-layout: {'PASS' if tied else 'FAIL'}"


# LIMITS
@pytest.mark.parametrize("gap, closed", [(0.0, True), (0.005, False)], ids=["abutting", "gap_5nm"])
def test_ring_gap_limit(tmp_path: Path, gap: float, closed: bool) -> None:
    drawing = Drawing()
    ring(drawing, gap=gap)
    nmos(drawing, 3.0, 4.0)
    expected = passing(1, 1) if closed else (unringed(1, "nmos", 3.4, 4.5, "ptap"),)
    assert check(drawing, tmp_path).messages == expected


def bent_gate_in_corner(drawing: Drawing, reach: float) -> None:
    """An L-shaped ring opening, (0, 0) to (10, 10) less the north-east quarter, and an L-shaped gate
    in its inner corner whose box reaches reach um above y = 5 at x 5 to 5.5. The gate itself stays
    in the opening."""
    ring(drawing)
    drawing.box(kit.ACTIV, 5.0, 5.0, 10.0, 10.0)
    drawing.box(kit.PSD, 5.0, 5.0, 10.0, 10.0)
    drawing.box(kit.ACTIV, 4.3, 2.805, 4.83, 5.2)
    drawing.box(kit.ACTIV, 4.3, 4.4, 5.7, 4.93)
    drawing.box(kit.GATPOLY, 4.5, 2.6, 4.63, 5.0 + reach)
    drawing.box(kit.GATPOLY, 4.5, 4.6, 5.5, 4.73)


def test_bent_gate_box_exactly_inside_hole_passes(tmp_path: Path) -> None:
    drawing = Drawing()
    bent_gate_in_corner(drawing, 0.0)
    assert check(drawing, tmp_path).messages == passing(1, 1)


def test_bent_gate_box_past_hole_by_5nm_fails(tmp_path: Path) -> None:
    drawing = Drawing()
    bent_gate_in_corner(drawing, 0.005)
    assert check(drawing, tmp_path).messages == (unringed(1, "nmos", 5.0, 3.905, "ptap"),)


@pytest.mark.parametrize("offset", [0.0, 0.005], ids=["on_edge", "over_by_5nm"])
def test_npn_outline_at_hole_edge_passes(tmp_path: Path, offset: float) -> None:
    # TRANS is taken out of the tap, so an outline over the inner edge notches the ring and the notch joins the hole
    drawing = Drawing()
    ring(drawing)
    npn(drawing, -offset, 2.0)
    assert check(drawing, tmp_path).messages == passing(1, 1)


def test_npn_outline_across_ring_opens_it(tmp_path: Path) -> None:
    drawing = Drawing()
    ring(drawing)
    npn(drawing, -1.0, 2.0)
    assert check(drawing, tmp_path).messages == (unringed(1, "npn13G2", 1.45, 4.25, "ptap"),)


def test_gate_across_ring_opens_it(tmp_path: Path) -> None:
    drawing = Drawing()
    ring(drawing)
    nmos(drawing, 3.0, 4.0)
    nmos(drawing, 6.0, 4.0)
    drawing.box(kit.GATPOLY, 5.0, 9.8, 5.13, 11.2)
    assert check(drawing, tmp_path).messages == (unringed(3, "nmos", 4.9, 7.5, "ptap"),)


@pytest.mark.parametrize("overlap, tied", [(0.005, True), (0.0, False)], ids=["over_by_5nm", "touching"])
def test_contact_overlap_limit(tmp_path: Path, overlap: float, tied: bool) -> None:
    drawing = Drawing()
    ring(drawing, cont=False)
    for x in (2.0, 5.0, 8.0):
        drawing.box(kit.CONT, x, -1.16 + overlap, x + CONT_UM, -1.0 + overlap)
    drawing.box(kit.METAL1, 0.0, -1.3, 10.0, -1.0)
    nmos(drawing, 3.0, 4.0)
    expected = passing(1, 1) if tied else ("top: ptap guard ring around 1 device(s) is not tied to vss",)
    assert check(drawing, tmp_path).messages == expected


@pytest.mark.parametrize("space, tied", [(0.0, True), (0.005, False)], ids=["abutting", "apart_5nm"])
def test_metal_space_limit(tmp_path: Path, space: float, tied: bool) -> None:
    drawing = Drawing()
    ring(drawing, rail=None)
    drawing.box(kit.METAL1, 11.0 + space, -1.0, 16.0, 1.0)
    drawing.label(kit.METAL1, "vss", 15.0, 0.0)
    nmos(drawing, 3.0, 4.0)
    expected = passing(1, 1) if tied else ("top: ptap guard ring around 1 device(s) is not tied to vss",)
    assert check(drawing, tmp_path).messages == expected


@pytest.mark.parametrize("offset, tied", [(0.0, True), (0.005, False)], ids=["on_edge", "off_by_5nm"])
def test_label_position_limit(tmp_path: Path, offset: float, tied: bool) -> None:
    drawing = Drawing()
    ring(drawing, rail=None)
    drawing.label(kit.METAL1, "vss", 5.0, -1.0 - offset)
    nmos(drawing, 3.0, 4.0)
    expected = passing(1, 1) if tied else ("top: ptap guard ring around 1 device(s) is not tied to vss",)
    assert check(drawing, tmp_path).messages == expected


@pytest.mark.parametrize("space, groups", [(5.0, 1), (5.005, 2)], ids=["at_5um", "past_5um"])
def test_cluster_distance_limit(tmp_path: Path, space: float, groups: int) -> None:
    drawing = Drawing()
    nmos(drawing, 0.0, 0.0)
    nmos(drawing, 0.13 + space, 0.0)  # the second gate starts space um east of the first
    messages = check(drawing, tmp_path).messages
    if groups == 1:
        assert messages == (unringed(2, "nmos", (0.335 + 0.595 + space) / 2, 0.5, "ptap"),)
    else:
        assert messages == (unringed(1, "nmos", 0.4, 0.5, "ptap"), unringed(1, "nmos", 0.53 + space, 0.5, "ptap"))


@pytest.mark.parametrize("overlap, kind", [(0.005, "pmos"), (0.0, "nmos")], ids=["over_by_5nm", "touching"])
def test_nwell_overlap_limit(tmp_path: Path, overlap: float, kind: str) -> None:
    drawing = Drawing()
    nmos(drawing, 3.0, 4.0)
    drawing.box(kit.NWELL, 3.465 - overlap, 2.0, 6.0, 7.0)
    tap = "ntap" if kind == "pmos" else "ptap"
    assert check(drawing, tmp_path).messages == (unringed(1, kind, 3.4, 4.5, tap),)
