import json
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from ustor_quad import kit
from ustor_quad.blocks import QuadHybrid
from ustor_quad.blocks.quad_hybrid import LANDING_UM
from ustor_quad.generator import ParameterError

ROOT = Path(__file__).resolve().parents[1]


def run_klayout(script: Path, *definitions: str) -> subprocess.CompletedProcess[str]:
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH"
    environment = dict(os.environ)
    environment["KLAYOUT_PATH"] = str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout")
    command = [klayout, "-zz", "-r", str(script)]
    for definition in definitions:
        command += ["-rd", definition]
    return subprocess.run(command, capture_output=True, text=True, env=environment, timeout=300)


@pytest.fixture(scope="module")
def primitives(tmp_path_factory: pytest.TempPathFactory) -> dict[str, dict[str, object]]:
    out = tmp_path_factory.mktemp("primitives")
    result = run_klayout(ROOT / "tests" / "cases" / "draw_primitives.py", f"root={ROOT}", f"out={out}")
    assert result.returncode == 0, result.stdout + result.stderr
    summary: dict[str, dict[str, object]] = json.loads((out / "summary.json").read_text())
    summary["_folder"] = {"path": str(out)}
    return summary


def test_microstrip_draws_strip_ground_and_pins(primitives: dict[str, dict[str, object]]) -> None:
    cell = primitives["ms"]
    assert cell["counts"] == {"Metal1": 1, "Metal5": 0, "TopMetal1": 0, "TopMetal2": 1, "MIM": 0, "TopVia2": 0}
    assert cell["labels"] == ["a", "b", "vss"]


def test_broadside_pair_draws_both_strips(primitives: dict[str, dict[str, object]]) -> None:
    counts = primitives["bp"]["counts"]
    assert isinstance(counts, dict)
    assert counts["TopMetal1"] == 1 and counts["TopMetal2"] == 1
    assert primitives["bp"]["labels"] == ["bottom_a", "bottom_b", "top_a", "top_b", "vss"]


def test_broadside_ground_opening_is_cut_under_the_pair(primitives: dict[str, dict[str, object]]) -> None:
    solid = primitives["bp"]["ground_um2"]
    opened = primitives["bp_open"]["ground_um2"]
    assert isinstance(solid, float) and isinstance(opened, float)
    assert solid - opened == pytest.approx(6.0 * 40.0, abs=0.01)  # 6 um opening along the 40 um pair


def test_mim_bank_places_every_unit(primitives: dict[str, dict[str, object]]) -> None:
    counts = primitives["bank"]["counts"]
    assert isinstance(counts, dict)
    assert counts["MIM"] == 6
    assert counts["Metal5"] == 1  # one merged bottom plate
    assert counts["TopVia2"] == 6 * 1 or counts["TopVia2"] >= 6


def test_resistor_terminals_and_lef(primitives: dict[str, dict[str, object]]) -> None:
    assert primitives["res"]["labels"] == ["a", "b", "vss"]
    folder = Path(str(primitives["_folder"]["path"]))
    lef = (folder / "res.lef").read_text()
    for pin in ("PIN a", "PIN b", "PIN vss", "OBS"):
        assert pin in lef


@pytest.fixture(scope="module")
def hybrid(tmp_path_factory: pytest.TempPathFactory) -> Path:
    out = tmp_path_factory.mktemp("hybrid")
    result = run_klayout(ROOT / "scripts" / "draw.py", f"root={ROOT}", f"build={out}", "cells=quad_hybrid")
    assert result.returncode == 0, result.stdout + result.stderr
    return out


def test_hybrid_lef_has_four_rf_pins_and_ground(hybrid: Path) -> None:
    lef = (hybrid / "lef" / "quad_hybrid.lef").read_text()
    for port in ("p1", "p2", "p3", "p4"):
        block = lef.split(f"PIN {port}\n")[1].split(f"END {port}")[0]
        assert "LAYER TopMetal2" in block
    assert "LAYER Metal1" in lef.split("PIN vss\n")[1].split("END vss")[0]
    assert "ORIGIN 0.000 0.000" in lef


def test_hybrid_committed_views_match_generator() -> None:
    assert (ROOT / "views" / "quad_hybrid.spice").read_text() == QuadHybrid().lvs_spice()


def smallest_pitch(hybrid: QuadHybrid) -> float:
    landing = 2 * (hybrid.bottom_width_um / 2 + LANDING_UM + kit.MIN_SPACE["TopMetal1"])
    return max(landing, max(hybrid.top_width_um, hybrid.bottom_width_um) + 24.0)


@pytest.mark.parametrize("change", [
    {"arm_pitch_um": smallest_pitch(QuadHybrid()) - 0.1},
    {"bottom_tap_um": 13.9},
    {"top_coupling_ff": 1.0},
    {"bottom_coupling_ff": 0.0},
    {"top_stub_length_um": 60.0},
])
def test_hybrid_rejects_parameters_past_its_rules(change: dict[str, float]) -> None:
    with pytest.raises(ParameterError):
        QuadHybrid(**change)  # type: ignore[arg-type]


@pytest.mark.parametrize("change", [
    {"arm_pitch_um": smallest_pitch(QuadHybrid())},
    {"bottom_tap_um": 14.0},
    {"top_coupling_ff": 2.4},
    {"top_stub_length_um": 60.1, "top_stub_fold_um": 0.0},
])
def test_hybrid_accepts_parameters_at_its_rules(change: dict[str, float]) -> None:
    QuadHybrid(**change)  # type: ignore[arg-type]


def test_ground_width_check(tmp_path: Path) -> None:
    out = tmp_path / "ground.json"
    result = run_klayout(ROOT / "tests" / "cases" / "ground_check.py", f"root={ROOT}", f"out={out}")
    assert result.returncode == 0, result.stdout + result.stderr
    results = json.loads(out.read_text())
    assert results["at_limit"] == "pass"
    assert results["narrow"] == "pass"
    assert "wider than 30" in results["past_limit"]
    assert results["garbled"] != "pass"


def test_hybrid_footprint_is_the_drawn_box(hybrid: Path) -> None:
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(hybrid / "gds" / "quad_hybrid.gds"))
    box = layout.cell("quad_hybrid").dbbox()
    assert QuadHybrid().footprint_um2() == pytest.approx(box.width() * box.height(), rel=1e-4)


# EMITTER ARRAY
def test_array_places_every_instance_unturned(primitives: dict[str, dict[str, object]]) -> None:
    instances = primitives["array"]["instances"]
    assert isinstance(instances, list)
    transistors = [entry for entry in instances if entry[0].startswith("npn13G2")]
    assert len(transistors) == 4
    assert all(entry[1] == 0 and entry[2] is False for entry in transistors)


def test_array_pins_and_feed_sides(primitives: dict[str, dict[str, object]]) -> None:
    for name, collector_north in (("array", True), ("array_south", False)):
        pins = primitives[name]["pins"]
        assert isinstance(pins, dict)
        assert sorted(pins) == ["b", "bias", "c", "vss"]
        assert pins["c"][0] == pins["b"][0] == "TopMetal2" and pins["bias"][0] == pins["vss"][0] == "Metal1"
        assert (pins["c"][2] > pins["b"][2]) == collector_north
        assert pins["c"][1] == pytest.approx(pins["b"][1])


def test_array_south_is_the_mirror_image(primitives: dict[str, dict[str, object]]) -> None:
    north, south = primitives["array"], primitives["array_south"]
    assert north["counts"] == south["counts"]
    assert north["ground_um2"] == pytest.approx(south["ground_um2"])
    first, second = north["bbox"], south["bbox"]
    assert isinstance(first, list) and isinstance(second, list)
    assert first[2] - first[0] == second[2] - second[0] and first[3] - first[1] == second[3] - second[1]
