from dataclasses import replace
from typing import Any, Callable

import pytest

from ustor_quad import kit
from ustor_quad.blocks import QuadHybrid
from ustor_quad.blocks.quad_hybrid import (FOLD_CLEARANCE_UM, LANDING_UM, NEIGHBOUR_WIDTHS, PAD_OVERLAP_UM, PIN_UM,
                                           STEP_UM, _end_orientation, _turned)
from ustor_quad.generator import ParameterError

from spice_text import subckts

Point = tuple[float, float]

# every field the floor plan's rules read, so that the cases below hold whatever the defaults are
BASE: dict[str, Any] = dict(top_width_um=10.0, bottom_width_um=10.0, arm_pitch_um=40.0, pair_length_um=300.0,
                            bottom_tap_um=14.0, stub_width_um=6.0, lead_width_um=10.0, lead_length_um=60.0,
                            feed_length_um=20.0, pad_length_um=20.0, block_unit_um=14.0, block_units=1)
OTHER = dict(BASE, top_width_um=8.0, bottom_width_um=6.0, stub_width_um=4.5, lead_width_um=7.0, lead_length_um=55.0,
             feed_length_um=13.0, pad_length_um=9.0, block_unit_um=18.0)


def hybrid(**changes: Any) -> QuadHybrid:
    return QuadHybrid(**{**BASE, **changes})


def mirrored(point: Point) -> Point:
    return (point[0], -point[1])


def distance(first: Point, second: Point) -> float:
    return float(abs(first[0] - second[0]) + abs(first[1] - second[1]))


@pytest.fixture(scope="module", params=["default", "base", "other"])
def plan_of(request: pytest.FixtureRequest) -> QuadHybrid:
    return {"default": QuadHybrid(), "base": hybrid(), "other": QuadHybrid(**OTHER)}[str(request.param)]


# FLOOR PLAN
@pytest.mark.parametrize("south, north", [(1, 2), (4, 3)])
def test_ports_mirror_about_the_axis(plan_of: QuadHybrid, south: int, north: int) -> None:
    ports = plan_of._layout().ports
    first, second = ports[south], ports[north]
    assert first.junction[1] < 0 < second.junction[1]
    for point in ("junction", "block", "pin"):
        assert getattr(first, point) == pytest.approx(mirrored(getattr(second, point)), abs=1e-9), point
    for direction in ("stub", "feed"):
        assert getattr(first, direction) == pytest.approx(mirrored(getattr(second, direction)), abs=1e-9), direction


@pytest.mark.parametrize("south, north", [(1, 2), (4, 3)])
def test_lines_mirror_about_the_axis(plan_of: QuadHybrid, south: int, north: int) -> None:
    lines = plan_of._layout().lines
    for kind in ("lead", "stub", "feed", "pad"):
        first, second = lines[f"{kind}{south}"], lines[f"{kind}{north}"]
        assert first.width_um == second.width_um
        assert len(first.points) == len(second.points), kind
        for point, image in zip(first.points, second.points):
            assert mirrored(point) == pytest.approx(image, abs=1e-9), kind


def unit(start: Point, end: Point) -> Point:
    size = distance(start, end)
    return ((end[0] - start[0]) / size, (end[1] - start[1]) / size)


def test_port_directions(plan_of: QuadHybrid) -> None:
    plan = plan_of._layout()
    ports = plan.ports
    assert (ports[1].feed, ports[2].feed) == ((-1.0, 0.0), (-1.0, 0.0))
    assert (ports[4].feed, ports[3].feed) == ((0.0, -1.0), (0.0, 1.0))
    leaving = {port: unit(*plan.lines[f"stub{port}"].points[:2]) for port in ports}
    assert leaving == {1: (0.0, -1.0), 2: (0.0, 1.0), 3: (1.0, 0.0), 4: (1.0, 0.0)}
    for port in ports.values():
        assert port.stub == unit(*plan.lines[f"stub{port.number}"].points[-2:])


def test_every_lead_has_the_same_length(plan_of: QuadHybrid) -> None:
    lines = plan_of._layout().lines
    half = plan_of.arm_pitch_um / 2
    lengths = {}
    for port in (1, 2):
        lead = lines[f"lead{port}"]
        assert lead.points[0] == pytest.approx((0.0, -half if port == 1 else half), abs=1e-9)  # the strip's end
        lengths[port] = lead.length_um
    for port in (3, 4):
        lead = lines[f"lead{port}"]
        step = abs(lead.points[0][1]) - half  # TopMetal1 from the strip's centreline to the TopVia2 step's end
        assert step == pytest.approx(plan_of.bottom_width_um / 2 + STEP_UM, abs=1e-9)
        lengths[port] = step + lead.length_um
    assert lengths == pytest.approx({port: plan_of.lead_length_um for port in range(1, 5)}, abs=1e-9)


def test_every_port_has_the_same_feed_block_and_pad(plan_of: QuadHybrid) -> None:
    plan = plan_of._layout()
    for port in plan.ports.values():
        feed, pad = plan.lines[f"feed{port.number}"], plan.lines[f"pad{port.number}"]
        assert feed.length_um == pytest.approx(plan_of.feed_length_um, abs=1e-9)
        assert distance(port.junction, port.block) == pytest.approx(plan_of.feed_length_um, abs=1e-9)
        assert pad.length_um == pytest.approx(plan_of.pad_length_um, abs=1e-9)
        assert pad.points[0] == pytest.approx(port.pin, abs=1e-9)
        assert {line.width_um for line in (feed, pad, plan.lines[f"lead{port.number}"])} == {plan_of.lead_width_um}
    spans = [distance(port.block, port.pin) for port in plan.ports.values()]
    assert spans == pytest.approx([spans[0]] * 4, abs=1e-9)


# LANDING RULE
LANDING = "the TopMetal1 strip reaches the top coupling's landing"


def smallest_pitch(bottom_width_um: float) -> float:
    return 2 * (bottom_width_um / 2 + LANDING_UM + kit.MIN_SPACE["TopMetal1"])


def test_widest_topmetal1_strip_at_40_um() -> None:
    hybrid(bottom_width_um=11.72)
    with pytest.raises(ParameterError, match=LANDING):
        hybrid(bottom_width_um=11.74)


def test_34_um_pitch_too_narrow_for_10_um_strips() -> None:
    with pytest.raises(ParameterError, match=LANDING):
        hybrid(arm_pitch_um=34.0)


def test_smallest_pitch_for_10_um_strips() -> None:
    pitch = smallest_pitch(10.0)
    assert 34.0 < pitch < 40.0
    hybrid(arm_pitch_um=pitch)
    with pytest.raises(ParameterError, match=LANDING):
        hybrid(arm_pitch_um=pitch - 0.02)


# LEAD AND NEIGHBOUR RULES
def lead_edge(cell: QuadHybrid) -> float:
    return cell.bottom_width_um / 2 + STEP_UM + cell.stub_width_um / 2 + 2 * cell.lead_width_um


def arms_edge(cell: QuadHybrid) -> float:
    widest = max(cell.top_width_um, cell.bottom_width_um, cell.stub_width_um)
    return cell.stub_width_um / 2 + max(cell.top_width_um, cell.bottom_width_um) / 2 + NEIGHBOUR_WIDTHS * widest


def feeds_edge(cell: QuadHybrid) -> float:
    column = max(cell.lead_width_um, cell.block_depth_um) / 2
    return (NEIGHBOUR_WIDTHS * max(cell.stub_width_um, cell.lead_width_um) - cell.bottom_width_um / 2
            + cell.stub_width_um / 2 + column)


LEAD = "the lead of ports 3 and 4 is too short after its step"
ARMS = "the stubs of ports 3 and 4 run too close to the arms"
FEEDS = "the stubs of ports 1 and 2 run too close to the feeds of ports 4 and 3"


@pytest.mark.parametrize("changes, edge, message", [
    ({}, lead_edge, LEAD),
    ({"lead_width_um": 14.0}, lead_edge, LEAD),
    ({"stub_width_um": 12.0}, arms_edge, ARMS),          # the stub widest
    ({"top_width_um": 14.0}, arms_edge, ARMS),           # the TopMetal2 strip widest
    ({"bottom_width_um": 11.72}, arms_edge, ARMS),       # the TopMetal1 strip widest
    ({"bottom_width_um": 4.0, "lead_width_um": 12.0}, feeds_edge, FEEDS),                        # block deeper
    ({"bottom_width_um": 4.0, "lead_width_um": 24.0}, feeds_edge, FEEDS),                        # lead wider
    ({"bottom_width_um": 4.0, "stub_width_um": 12.0, "lead_width_um": 6.0}, feeds_edge, FEEDS),  # stub widest
], ids=["lead", "lead_wide", "arms_stub", "arms_top", "arms_bottom", "feeds_block", "feeds_lead", "feeds_stub"])
def test_lead_length_rules(changes: dict[str, float], edge: Callable[[QuadHybrid], float], message: str) -> None:
    limit = edge(hybrid(**changes, lead_length_um=200.0))
    hybrid(**changes, lead_length_um=limit)
    with pytest.raises(ParameterError, match=message):
        hybrid(**changes, lead_length_um=limit - 0.01)


def test_feed_column_takes_the_deeper_of_lead_and_block() -> None:
    assert hybrid(lead_width_um=12.0, lead_length_um=200.0).block_depth_um > 12.0
    assert hybrid(lead_width_um=24.0, lead_length_um=200.0).block_depth_um < 24.0


# FEED AND PAD
def test_shortest_feed() -> None:
    for stub in (6.0, 12.0):
        shortest = stub / 2 + 2.0
        hybrid(stub_width_um=stub, lead_length_um=80.0, feed_length_um=shortest)
        with pytest.raises(ParameterError, match="the feed leaves no room beside the stub"):
            hybrid(stub_width_um=stub, lead_length_um=80.0, feed_length_um=shortest - 0.01)


def test_shortest_pad() -> None:
    # the pad must keep its pin once its run onto the block's strap is taken off
    shortest = PIN_UM + PAD_OVERLAP_UM - kit.MIM_BOTTOM_ENCLOSURE
    hybrid(pad_length_um=shortest)
    with pytest.raises(ParameterError, match="the pad is shorter than its pin"):
        hybrid(pad_length_um=shortest - 0.01)


def test_shortest_feed_builds_its_circuit() -> None:
    hybrid(feed_length_um=BASE["stub_width_um"] / 2 + 2.0).circuit()


def test_shortest_pad_builds_its_circuit() -> None:
    hybrid(pad_length_um=PIN_UM + PAD_OVERLAP_UM - kit.MIM_BOTTOM_ENCLOSURE).circuit()


# FOLD OF THE STUBS OF PORTS 1 AND 2
def test_fold_turns_the_stubs_west_and_keeps_their_length() -> None:
    plan = QuadHybrid(top_stub_fold_um=95.0)._layout()
    for port, sign in ((1, -1.0), (2, 1.0)):
        points = plan.lines[f"stub{port}"].points
        assert len(points) == 3
        assert points[1][0] == points[0][0] and points[1][1] == pytest.approx(points[0][1] + sign * 95.0)
        assert points[2][1] == points[1][1] and points[2][0] < points[1][0]
        assert plan.lines[f"stub{port}"].length_um == pytest.approx(QuadHybrid().top_stub_length_um)
        assert plan.ports[port].stub == (-1.0, 0.0)


def test_no_fold_leaves_the_stubs_straight() -> None:
    plan = QuadHybrid(top_stub_fold_um=0.0)._layout()
    assert len(plan.lines["stub1"].points) == 2 and plan.ports[1].stub == (0.0, -1.0)
    assert len(plan.lines["stub2"].points) == 2 and plan.ports[2].stub == (0.0, 1.0)


def test_fold_clears_the_feed() -> None:
    base = QuadHybrid()
    side = max(base.lead_width_um, base.block_depth_um) / 2
    shortest = side + base.stub_width_um / 2 + NEIGHBOUR_WIDTHS * max(base.stub_width_um, base.lead_width_um)
    QuadHybrid(top_stub_fold_um=shortest)
    with pytest.raises(ParameterError, match="folded stubs of ports 1 and 2 run too close to their feeds"):
        QuadHybrid(top_stub_fold_um=shortest - 0.01)


def test_fold_leaves_a_leg() -> None:
    base = QuadHybrid()
    QuadHybrid(top_stub_fold_um=base.top_stub_length_um - 2 * FOLD_CLEARANCE_UM)
    with pytest.raises(ParameterError, match="no length left after the fold"):
        QuadHybrid(top_stub_fold_um=base.top_stub_length_um - 2 * FOLD_CLEARANCE_UM + 0.01)


@pytest.mark.parametrize("direction", [(0.0, 1.0), (0.0, -1.0), (1.0, 0.0), (-1.0, 0.0)])
def test_stub_ends_of_the_north_half_mirror_the_south(direction: tuple[float, float]) -> None:
    # a point off every axis of the end cell lands mirrored about y = 0 for the mirrored stub direction
    point = (3.0, 7.0)
    south = _turned(point, *_end_orientation(direction, False))
    north = _turned(point, *_end_orientation((direction[0], -direction[1]), True))
    assert north == pytest.approx((south[0], -south[1]))


@pytest.mark.parametrize("direction", [(0.0, 1.0), (0.0, -1.0), (1.0, 0.0), (-1.0, 0.0)])
def test_stub_ends_turn_onto_their_stub(direction: tuple[float, float]) -> None:
    # the end cell's stub arrives from -y: its +y axis must point along the stub
    for north in (False, True):
        assert _turned((0.0, 1.0), *_end_orientation(direction, north)) == pytest.approx(direction)


# PLATES
def test_plates_positive(plan_of: QuadHybrid) -> None:
    port_side, strip_side = plan_of.block_plates()
    assert port_side > 0 and strip_side > 0
    couplings = plan_of.coupling_plates()
    assert couplings and all(value > 0 for value in couplings.values())


@pytest.mark.parametrize("smaller, larger", [(10.0, 10.25), (14.0, 20.0)])
def test_block_plates_grow_with_the_unit(smaller: float, larger: float) -> None:
    small = hybrid(block_unit_um=smaller).block_plates()
    large = hybrid(block_unit_um=larger).block_plates()
    assert large[0] > small[0] and large[1] > small[1]


def test_block_plates_grow_with_the_units() -> None:
    one = hybrid(block_units=1).block_plates()
    two = hybrid(block_units=2).block_plates()
    assert two[0] > one[0] and two[1] > one[1]


def test_one_plate_subckt_per_plate() -> None:
    cell = QuadHybrid()
    circuit = cell.circuit()
    names = [plate.name for plate in circuit.plates]
    assert len(names) == len(set(names)) == 4 * 2 + len(cell.coupling_plates())
    model = subckts(circuit.model_spice())
    assert sorted(name for name in model if "plate" in name) == sorted(f"quad_hybrid__{name}" for name in names)
    instances = [line for line in model["quad_hybrid"] if line.split()[0][1:] in names]
    assert len(instances) == len(names)
    lvs = circuit.lvs_spice()
    assert list(subckts(lvs)) == ["quad_hybrid"]
    assert "plate" not in lvs


def test_plates_follow_the_block() -> None:
    base = hybrid()
    wider = replace(base, block_unit_um=base.block_unit_um + 2.0)
    plates = {plate.name: plate.farad for plate in wider.circuit().plates}
    port_side, strip_side = wider.block_plates()
    for port in range(1, 5):
        assert plates[f"plate_o{port}"] == pytest.approx(port_side, rel=1e-12)
        assert plates[f"plate_d{port}"] == pytest.approx(strip_side, rel=1e-12)
    for node, farad in wider.coupling_plates().items():
        assert plates[f"plate_{node}"] == pytest.approx(farad, rel=1e-12)
