import collections
import math
import re
from pathlib import Path

import klayout.db as db
import pytest

from ustor_quad import kit
from ustor_quad.blocks import ARRAYS
from ustor_quad.extract import ExtractionError, extract, schematic_ports
from ustor_quad.extract.devices import EMITTER, NSD_BLOCK, TRANS
from ustor_quad.extract.wiring import bar_inductance, via_stack_inductance
from ustor_quad.primitives.emitter_array import WIDE_SPACE_UM

from test_layout import ROOT, run_klayout

MU0_OVER_2PI = 2e-7


@pytest.fixture(scope="module")
def arrays(tmp_path_factory: pytest.TempPathFactory) -> dict[str, tuple[object, Path, Path]]:
    out = tmp_path_factory.mktemp("array_pex")
    names = ",".join(array.cell_name for array in ARRAYS)
    result = run_klayout(ROOT / "scripts" / "draw.py", f"root={ROOT}", f"build={out}", f"cells={names}")
    assert result.returncode == 0, result.stdout + result.stderr
    found = {}
    for array in ARRAYS:
        schematic = out / f"{array.cell_name}.spice"
        schematic.write_text(array.lvs_spice())
        gds = out / "gds" / f"{array.cell_name}.gds"
        found[array.cell_name] = (extract(gds, array.cell_name, schematic_ports(schematic, array.cell_name)),
                                  schematic, gds)
    return found


def device_cards(text: str) -> collections.Counter[tuple[str, ...]]:
    """Devices with their nets, a node's __N suffix dropped, and their sizes."""
    found: collections.Counter[tuple[str, ...]] = collections.Counter()
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].startswith("X"):
            continue
        model = next(word for word in words if word in ("npn13G2", "rppd", "cap_cmim"))
        nodes = tuple(re.sub(r"__\d+$", "", word) for word in words[1:words.index(model)])
        if model == "rppd":
            nodes = (*sorted(nodes[:2]), *nodes[2:])  # a resistor reads the same either way round
        sizes = tuple(sorted(f"{key}={float(value):.4g}" for key, value in
                             (word.split("=") for word in words if "=" in word and not word.startswith("b="))))
        found[(model, *nodes, *sizes)] += 1
    return found


def sidecar(text: str) -> dict[str, float]:
    return {words[1]: float(words[2]) for words in (line.split() for line in text.splitlines())
            if words and words[0] == "L"}


def resistors(text: str) -> dict[str, tuple[str, str, float]]:
    return {words[0]: (words[1], words[2], float(words[3])) for words in (line.split() for line in text.splitlines())
            if words and words[0].startswith("R")}


# DEVICES
@pytest.mark.parametrize("cell", ["emitter_array_8", "emitter_array_4"])
def test_extracted_devices_equal_the_lvs_view(arrays, cell: str) -> None:  # type: ignore[no-untyped-def]
    extraction, schematic, _ = arrays[cell]
    assert device_cards(extraction.spice) == device_cards(schematic.read_text())


def test_every_emitter_has_a_node_of_its_own(arrays) -> None:  # type: ignore[no-untyped-def]
    extraction = arrays["emitter_array_8"][0]
    emitters = [line.split()[3] for line in extraction.spice.splitlines() if "npn13G2" in line]
    assert len(emitters) == len(set(emitters)) == 8
    assert all(re.fullmatch(r"vss__\d+", node) for node in emitters)


def test_every_resistor_has_its_inductance(arrays) -> None:  # type: ignore[no-untyped-def]
    for extraction, _, _ in arrays.values():
        assert set(resistors(extraction.spice)) == set(sidecar(extraction.sidecar))


# INDUCTANCE AGAINST HAND CALCULATIONS
def test_bar_formula_against_a_hand_calculation() -> None:
    # 10 um by 2 um by 0.42 um: ln(20/2.42) = 2.1122, 0.2235 * 2.42 / 10 = 0.0541,
    # 2e-7 H/m * 10e-6 m * (2.1122 + 0.5 + 0.0541) = 5.333 pH
    assert bar_inductance(10.0, 2.0, 0.42) == pytest.approx(5.333e-12, rel=0.10)
    assert bar_inductance(10.0, 2.0, 0.42) == pytest.approx(5.333e-12, rel=1e-3)


def test_via_stack_formula_against_a_hand_calculation() -> None:
    # 8.74 um high (Metal2 top at 2.89 um to TopMetal2 bottom at 11.63 um) on 2.86 by 2.86 um (2 by 2
    # TopVia2 cuts): r = 0.2235 * 5.72 = 1.2784 um, asinh(6.8367) = 2.6214,
    # 8.74 * 2.6214 - hypot(8.74, 1.2784) + 1.2784 = 22.911 - 8.833 + 1.278 = 15.356 um, times 2e-7 H/m
    assert via_stack_inductance(8.74, 2.86, 2.86) == pytest.approx(3.071e-12, rel=0.10)
    assert via_stack_inductance(8.74, 2.86, 2.86) == pytest.approx(3.071e-12, rel=2e-3)


def test_long_via_stack_tends_to_the_thin_wire() -> None:
    height, side = 1000.0, 1.0
    radius = 0.2235 * 2 * side
    thin = MU0_OVER_2PI * height * 1e-6 * (math.log(2 * height / radius) - 1)
    assert via_stack_inductance(height, side, side) == pytest.approx(thin, rel=1e-3)


@pytest.mark.parametrize("arguments", [(0.0, 1.0, 0.4), (1.0, 0.0, 0.4), (1.0, 1.0, -0.1)])
def test_bar_formula_refuses_an_empty_bar(arguments: tuple[float, float, float]) -> None:
    with pytest.raises(ValueError):
        bar_inductance(*arguments)


@pytest.mark.parametrize("arguments", [(0.0, 1.0, 1.0), (1.0, 0.0, 1.0), (1.0, 1.0, -1.0)])
def test_via_formula_refuses_an_empty_stack(arguments: tuple[float, float, float]) -> None:
    with pytest.raises(ValueError):
        via_stack_inductance(*arguments)


def test_emitter_bar_in_the_sidecar_against_a_hand_calculation(arrays) -> None:  # type: ignore[no-untyped-def]
    # Between two neighbouring emitter fingers the emitter metal is a Metal1 bar 2.45 um long and
    # 1.43 um wide (the holes' 0.3 um clearance) and 0.42 um thick: ln(4.9/1.85) = 0.9741,
    # 0.2235 * 1.85 / 2.45 = 0.1688, 2e-7 H/m * 2.45e-6 m * (0.9741 + 0.5 + 0.1688) = 0.805 pH.
    extraction = arrays["emitter_array_8"][0]
    values = [value for name, value in sidecar(extraction.sidecar).items() if name.startswith("Rm")]
    assert max(set(round(v, 16) for v in values), key=values.count) == pytest.approx(0.805e-12, rel=0.10)


def test_feed_stack_in_the_sidecar_against_a_hand_calculation(arrays) -> None:  # type: ignore[no-untyped-def]
    # An 8 um feed holds 4 by 4 TopVia2 cuts, 6.78 um across, the narrowest landing of the stack:
    # r = 0.2235 * 13.56 = 3.0307 um, asinh(8.74 / 3.0307) = 1.7811,
    # 8.74 * 1.7811 - hypot(8.74, 3.0307) + 3.0307 = 15.567 - 9.251 + 3.031 = 9.347 um, times 2e-7 H/m.
    # The cuts: 3 * 9/289 + 2.2/81 + 1.1/16 = 0.1893 ohm.
    extraction = arrays["emitter_array_8"][0]
    stacks = {name: values for name, values in resistors(extraction.spice).items()
              if values[2] == pytest.approx(0.1893, abs=1e-3)}
    assert len(stacks) == 4  # two feeds on each strap
    inductance = sidecar(extraction.sidecar)
    for name in stacks:
        assert inductance[name] == pytest.approx(1.869e-12, rel=0.10)
        assert inductance[name] == pytest.approx(1.869e-12, rel=2e-3)
    assert stacks[min(stacks)][2] == pytest.approx(3 * 9 / 289 + 2.2 / 81 + 1.1 / 16, rel=1e-6)


# METAL2 BESIDE THE EMITTERS
def emitter_space_um(gds: Path, cell: str) -> float:
    """Least space from the straps' Metal2 to an emitter's Metal2, the PCell's pad over its EmWind."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    metal = db.Region(top.begin_shapes_rec(layout.layer(kit.METAL2.number, kit.METAL2.datatype))).merged()
    windows = db.Region(top.begin_shapes_rec(layout.layer(EMITTER.number, EMITTER.datatype)))
    emitters = metal.interacting(windows)
    straps = metal - emitters
    if emitters.is_empty() or straps.is_empty():
        raise ValueError(f"{cell}: {emitters.count()} emitter pads and {straps.count()} straps on Metal2")
    pairs = list(straps.separation_check(emitters, 1000).each())
    if not pairs:
        raise ValueError(f"{cell}: no strap within 1 um of an emitter pad")
    return min(pair.distance() for pair in pairs) * layout.dbu


@pytest.mark.parametrize("cell", ["emitter_array_8", "emitter_array_4"])
def test_straps_keep_the_wide_space_from_the_emitters(arrays, cell: str) -> None:  # type: ignore[no-untyped-def]
    assert emitter_space_um(arrays[cell][2], cell) == pytest.approx(WIDE_SPACE_UM, abs=1e-6)


@pytest.mark.parametrize("side", ["base", "collector"])
def test_strap_grown_past_the_wide_space_is_measured(arrays, tmp_path: Path,  # type: ignore[no-untyped-def]
                                                     side: str) -> None:
    def grown(layout: db.Layout, cell: db.Cell) -> None:
        shapes = layer_shapes(layout, cell, kit.METAL2)
        region = db.Region(shapes).merged()
        windows = db.Region(layer_shapes(layout, cell, EMITTER))
        middle = windows.bbox().center().y
        for strap in (region - region.interacting(windows)).each():
            if (strap.bbox().center().y < middle) == (side == "base"):
                shapes.insert(db.Region(strap).sized(0, 5, 2))

    path = copy_with(arrays["emitter_array_4"][2], tmp_path, "emitter_array_4", grown)
    assert emitter_space_um(path, "emitter_array_4") == pytest.approx(WIDE_SPACE_UM - 0.005, abs=1e-6)


def test_emitter_space_refuses_a_layout_without_windows(arrays, tmp_path: Path) -> None:  # type: ignore[no-untyped-def]
    def no_windows(layout: db.Layout, cell: db.Cell) -> None:
        layer_shapes(layout, cell, EMITTER).clear()

    path = copy_with(arrays["emitter_array_4"][2], tmp_path, "emitter_array_4", no_windows)
    with pytest.raises(ValueError, match="0 emitter pads"):
        emitter_space_um(path, "emitter_array_4")


# REFUSED LAYOUTS
def copy_with(gds: Path, tmp_path: Path, cell: str, edit) -> Path:  # type: ignore[no-untyped-def]
    layout = db.Layout()
    layout.read(str(gds))
    layout.flatten(layout.cell(cell).cell_index(), -1, True)
    edit(layout, layout.cell(cell))
    path = tmp_path / "edited.gds"
    layout.write(str(path))
    return path


def layer_shapes(layout: db.Layout, cell: db.Cell, layer: kit.Layer) -> db.Shapes:
    return cell.shapes(layout.layer(layer.number, layer.datatype))


def extract_edited(arrays, tmp_path: Path, edit) -> None:  # type: ignore[no-untyped-def]
    """The four-instance array, flattened, edited and extracted again."""
    _, schematic, gds = arrays["emitter_array_4"]
    path = copy_with(gds, tmp_path, "emitter_array_4", edit)
    extract(path, "emitter_array_4", schematic_ports(schematic, "emitter_array_4"))


def test_emitter_outside_an_outline_fails(arrays, tmp_path: Path) -> None:  # type: ignore[no-untyped-def]
    def stray(layout: db.Layout, cell: db.Cell) -> None:
        layer_shapes(layout, cell, EMITTER).insert(db.Box(-60000, 0, -59930, 900))

    with pytest.raises(ExtractionError, match="outside any TRANS outline"):
        extract_edited(arrays, tmp_path, stray)


def test_outline_without_emitter_fails(arrays, tmp_path: Path) -> None:  # type: ignore[no-untyped-def]
    def empty(layout: db.Layout, cell: db.Cell) -> None:
        layer_shapes(layout, cell, TRANS).insert(db.Box(-70000, 0, -65000, 5000))

    with pytest.raises(ExtractionError, match="holds no emitter"):
        extract_edited(arrays, tmp_path, empty)


def test_turned_emitter_fails(arrays, tmp_path: Path) -> None:  # type: ignore[no-untyped-def]
    def turned(layout: db.Layout, cell: db.Cell) -> None:
        shapes = layer_shapes(layout, cell, EMITTER)
        first = next(iter(shapes.each()))
        box = first.bbox()
        centre = box.center()
        shapes.erase(first)
        shapes.insert(db.Box(centre.x - box.height() // 2, centre.y - box.width() // 2,
                             centre.x + box.height() // 2, centre.y + box.width() // 2))

    with pytest.raises(ExtractionError, match="is turned"):
        extract_edited(arrays, tmp_path, turned)


def test_missing_collector_contact_fails(arrays, tmp_path: Path) -> None:  # type: ignore[no-untyped-def]
    def no_collector(layout: db.Layout, cell: db.Cell) -> None:
        block = db.Region(layer_shapes(layout, cell, NSD_BLOCK))
        first = min((shape.bbox() for shape in layer_shapes(layout, cell, TRANS).each()), key=lambda box: box.left)
        shapes = layer_shapes(layout, cell, kit.CONT)
        for shape in list(shapes.each()):
            inside = first.contains(shape.bbox().center())
            if inside and not (db.Region(shape.bbox()) - block).is_empty():
                shapes.erase(shape)

    with pytest.raises(ExtractionError, match="no collector contact"):
        extract_edited(arrays, tmp_path, no_collector)


def test_unknown_device_layer_fails_in_an_array(arrays, tmp_path: Path) -> None:  # type: ignore[no-untyped-def]
    def high_voltage(layout: db.Layout, cell: db.Cell) -> None:
        layer_shapes(layout, cell, kit.Layer("EmWiHV", 156)).insert(db.Box(0, 0, 70, 900))

    with pytest.raises(ExtractionError, match="EmWiHV"):
        extract_edited(arrays, tmp_path, high_voltage)


def test_mos_gate_fails_in_an_array(arrays, tmp_path: Path) -> None:  # type: ignore[no-untyped-def]
    def gate(layout: db.Layout, cell: db.Cell) -> None:
        layer_shapes(layout, cell, kit.ACTIV).insert(db.Box(-80000, 0, -78000, 2000))
        layer_shapes(layout, cell, kit.GATPOLY).insert(db.Box(-79500, -200, -78500, 2200))

    with pytest.raises(ExtractionError, match="MOS gates"):
        extract_edited(arrays, tmp_path, gate)


def test_poly_beside_activ_is_no_gate(arrays, tmp_path: Path) -> None:  # type: ignore[no-untyped-def]
    def apart(layout: db.Layout, cell: db.Cell) -> None:
        layer_shapes(layout, cell, kit.ACTIV).insert(db.Box(-80000, 0, -78000, 2000))
        layer_shapes(layout, cell, kit.GATPOLY).insert(db.Box(-77995, -200, -77000, 2200))

    extract_edited(arrays, tmp_path, apart)
