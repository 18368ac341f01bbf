import json
import os
import shutil
import subprocess
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest

from ustor_quad import kit
from ustor_quad.blocks import MIRROR, RINGS, registry
from ustor_quad.generator import ParameterError
from ustor_quad.layout_check import check_cell
from ustor_quad.primitives import GuardRing, NmosMirror
from ustor_quad.primitives.nmos_mirror import GATE, GROUND

from test_layout import ROOT, run_klayout

SMALL = (("a", 1), ("b", 2))


# PARAMETERS
@pytest.mark.parametrize("width", [0.5, 4.0])
def test_width_at_and_above_the_least(width: float) -> None:
    NmosMirror(width_um=width)


def test_width_below_the_least() -> None:
    with pytest.raises(ParameterError, match="width 0.49"):
        NmosMirror(width_um=0.49)


@pytest.mark.parametrize("length", [1.0, 8.0])
def test_length_at_and_above_the_least(length: float) -> None:
    NmosMirror(length_um=length)


def test_length_below_the_least() -> None:
    with pytest.raises(ParameterError, match="length 0.99"):
        NmosMirror(length_um=0.99)


def test_size_on_the_grid() -> None:
    NmosMirror(width_um=4.01)
    with pytest.raises(ParameterError, match="off the 0.01 um grid"):
        NmosMirror(width_um=4.005)
    with pytest.raises(ParameterError, match="off the 0.01 um grid"):
        NmosMirror(length_um=4.015)


def test_diode_units() -> None:
    NmosMirror(diode_units=1, legs=(("a", 2),), rows=1)
    with pytest.raises(ParameterError, match="0 diode units"):
        NmosMirror(diode_units=0, legs=(("a", 2),), rows=1)


def test_legs_must_be_named_once_and_apart_from_the_rails() -> None:
    with pytest.raises(ParameterError, match="needs an output leg"):
        NmosMirror(legs=(), diode_units=4, rows=1)
    with pytest.raises(ParameterError, match="repeat"):
        NmosMirror(diode_units=2, legs=(("a", 2), ("a", 2)), rows=1)
    for name in (GATE, GROUND):
        with pytest.raises(ParameterError, match="may not be called"):
            NmosMirror(diode_units=2, legs=((name, 2),), rows=1)
    with pytest.raises(ParameterError, match="has 0 units"):
        NmosMirror(diode_units=2, legs=(("a", 0),), rows=1)


def test_units_must_fill_the_rows() -> None:
    NmosMirror(rows=5)
    NmosMirror(rows=11)
    with pytest.raises(ParameterError, match="do not fill 4 rows"):
        NmosMirror(rows=4)
    with pytest.raises(ParameterError, match="0 rows"):
        NmosMirror(rows=0)


def test_one_odd_leg_at_most() -> None:
    NmosMirror(diode_units=2, legs=SMALL, rows=1)
    with pytest.raises(ParameterError, match="only one can take the centre"):
        NmosMirror(diode_units=2, legs=(("a", 1), ("b", 3)), rows=1)
    with pytest.raises(ParameterError, match="only one can take the centre"):
        NmosMirror(diode_units=1, legs=(("a", 1), ("b", 2)), rows=2)


def test_an_odd_leg_sits_in_an_odd_grid() -> None:
    # one odd leg makes the total odd, so only an odd number of rows divides it and the grid has a centre
    NmosMirror(diode_units=2, legs=(("a", 1), ("b", 6)), rows=3)
    with pytest.raises(ParameterError, match="do not fill 2 rows"):
        NmosMirror(diode_units=2, legs=(("a", 1), ("b", 6)), rows=2)


# PLACEMENT
@pytest.mark.parametrize("mirror", [MIRROR, NmosMirror(diode_units=2, legs=SMALL, rows=1),
                                    NmosMirror(diode_units=4, legs=(("a", 2), ("b", 4), ("c", 2)), rows=2),
                                    NmosMirror(rows=11)])
def test_every_leg_is_centred_on_the_grid(mirror: NmosMirror) -> None:
    grid = mirror.grid()
    assert len(grid) == mirror.rows and all(len(row) == mirror.columns for row in grid)
    centre = ((mirror.rows - 1) / 2, (mirror.columns - 1) / 2)
    for leg, units in mirror.counts():
        cells = [(r, c) for r, row in enumerate(grid) for c, name in enumerate(row) if name == leg]
        assert len(cells) == units
        assert sum(r for r, _ in cells) / units == pytest.approx(centre[0])
        assert sum(c for _, c in cells) / units == pytest.approx(centre[1])
    for r, row in enumerate(grid):
        for c, name in enumerate(row):
            assert grid[mirror.rows - 1 - r][mirror.columns - 1 - c] == name


def test_the_one_unit_leg_takes_the_centre() -> None:
    assert MIRROR.grid()[2][5] == "out1"


def test_legs_are_spread_over_the_rows() -> None:
    for leg, units in MIRROR.counts():
        rows = {r for r, row in enumerate(MIRROR.grid()) if leg in row}
        assert len(rows) >= min(units, MIRROR.rows) - 1, leg


# VIEWS
def test_registry_holds_the_mirror_and_both_rings() -> None:
    names = [generator.cell_name for generator in registry()]
    assert {"nmos_mirror", "guard_ring", "guard_ring_ntap"} <= set(names)
    assert [ring.kind for ring in RINGS] == ["ptap", "ntap"]


def test_trim_law_units() -> None:
    # code 8 is 40 steps of one unit, so the fixed leg holds 32 and each code is 2.5 % of nominal
    assert dict(MIRROR.legs) == {"out1": 1, "out2": 2, "out4": 4, "out8": 8, "outf": 32}
    assert (dict(MIRROR.legs)["outf"] + 8) * 0.025 == pytest.approx(1.0)
    assert MIRROR.ratio("out8") == pytest.approx(1.0)
    assert MIRROR.ratio("outf") == pytest.approx(4.0)


def test_lvs_view_holds_every_unit_and_the_dummies() -> None:
    text = MIRROR.lvs_spice()
    cards = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert len(cards) == MIRROR.units() + 2 * MIRROR.rows
    assert text.splitlines()[1] == ".subckt nmos_mirror ref out1 out2 out4 out8 outf vss"
    dummies = [card for card in cards if card[0].startswith("Xdummy")]
    assert len(dummies) == 10 and all(card[1:5] == ["vss"] * 4 for card in dummies)
    diodes = [card for card in cards if card[0].startswith("Xref")]
    assert len(diodes) == 8 and all(card[1:5] == ["ref", "ref", "vss", "vss"] for card in diodes)
    for leg, units in MIRROR.legs:
        legs = [card for card in cards if card[1] == leg]
        assert len(legs) == units and all(card[2:5] == ["ref", "vss", "vss"] for card in legs)
    assert all(card[5:] == ["sg13_lv_nmos", "w=4e-06", "l=4e-06", "ng=1"] for card in cards)


def test_pins() -> None:
    assert MIRROR.pin_layers() == {**{port: kit.METAL4 for port in MIRROR.ports if port != GROUND},
                                   GROUND: kit.METAL1}


# GUARD RING
def test_ring_kind() -> None:
    assert GuardRing(kind="ptap").rail == "vss"
    assert GuardRing(kind="ntap").rail == "vcc"
    with pytest.raises(ParameterError, match="not one of"):
        GuardRing(kind="nokit")


def test_ring_width() -> None:
    GuardRing(width_um=1.0)
    with pytest.raises(ParameterError, match="0.99 um wide"):
        GuardRing(width_um=0.99)


def test_ring_opening() -> None:
    GuardRing((0.0, 0.0, 1.0, 1.0), 1.0)
    with pytest.raises(ParameterError, match="narrower than the ring"):
        GuardRing((0.0, 0.0, 0.99, 5.0), 1.0)
    with pytest.raises(ParameterError, match="narrower than the ring"):
        GuardRing((0.0, 0.0, 5.0, 0.99), 1.0)


def test_ring_geometry() -> None:
    ring = GuardRing((0.0, 0.0, 10.0, 6.0), 1.5)
    assert ring.outer() == (-1.5, -1.5, 11.5, 7.5)
    south, north, west, east = ring.sides()
    assert south == (-1.5, -1.5, 11.5, 0.0) and north == (-1.5, 6.0, 11.5, 7.5)
    assert west == (-1.5, 0.0, 0.0, 6.0) and east == (10.0, 0.0, 11.5, 6.0)
    x1, y1, x2, y2 = ring.pin_box()
    assert (y1, y2) == (-1.5, 0.0) and (x1 + x2) / 2 == pytest.approx(5.0)


def test_ring_netlist_is_its_rail() -> None:
    for ring in RINGS:
        text = ring.lvs_spice()
        assert f".subckt {ring.cell_name} {ring.rail}" in text
        assert not [line for line in text.splitlines() if line.startswith("X")]


# DRAWN CELLS
@pytest.fixture(scope="module")
def drawn(tmp_path_factory: pytest.TempPathFactory) -> Path:
    out = tmp_path_factory.mktemp("bias_cells")
    result = run_klayout(ROOT / "tests" / "cases" / "draw_bias_cells.py", f"root={ROOT}", f"out={out}")
    assert result.returncode == 0, result.stdout + result.stderr
    return out


def test_drawn_cells_have_their_pins_and_gates(drawn: Path) -> None:
    summary = json.loads((drawn / "summary.json").read_text())
    assert summary["mirror_small"]["pins"] == {"ref": "Metal4", "a": "Metal4", "b": "Metal4", "vss": "Metal1"}
    assert summary["mirror_small"]["gates"] == 5 + 2
    assert summary["mirror_two_rows"]["gates"] == 12 + 4
    assert summary["ring_p"]["pins"] == {"vss": "Metal1"}
    assert summary["ring_n"]["pins"] == {"vcc": "Metal1"}


@pytest.mark.parametrize("cell", ["mirror_small", "mirror_two_rows"])
def test_drawn_mirrors_pass_the_layout_check(drawn: Path, cell: str) -> None:
    result = check_cell(drawn / f"{cell}.gds", cell)
    assert result.passed, result.messages
    assert result.rings == 1


def kit_drc(gds: Path, cell: str, folder: Path) -> list[str]:
    """Rule names of every violation the kit's KLayout deck finds."""
    # the kit's deck needs a Python with the klayout module and NumPy; the machine names it PYTHON_EXE
    python = os.environ.get("PYTHON_EXE") or shutil.which("python3") or ""
    assert python, "no Python for the kit's DRC deck (PYTHON_EXE or python3)"
    deck = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
    result = subprocess.run([python, str(deck), f"--path={gds}", f"--topcell={cell}", f"--run_dir={folder}",
                             "--no_density"], capture_output=True, text=True)
    databases = list(folder.glob("*.lyrdb"))
    assert len(databases) == 1, result.stdout + result.stderr
    root = ElementTree.parse(databases[0]).getroot()
    return [item.findtext("category", "").strip("'") for item in root.iter("item")]


@pytest.mark.parametrize("cell", ["mirror_small", "mirror_two_rows", "ring_p", "ring_n"])
def test_drawn_cells_pass_the_kit_drc(drawn: Path, cell: str, tmp_path: Path) -> None:
    assert kit_drc(drawn / f"{cell}.gds", cell, tmp_path) == []
