import pytest

from ustor_quad import kit
from ustor_quad.blocks import ARRAYS, registry
from ustor_quad.generator import ParameterError
from ustor_quad.primitives import EmitterArray
from ustor_quad.primitives.emitter_array import PITCH_NX1_UM, PITCH_PER_NX_UM


# PARAMETER RULES
@pytest.mark.parametrize("instances", [2, 8, 16])
def test_instances_inside(instances: int) -> None:
    assert EmitterArray(instances=instances, feed_um=4.0).instances == instances


def test_one_instance_is_no_array() -> None:
    with pytest.raises(ParameterError, match="at least 2"):
        EmitterArray(instances=1)


@pytest.mark.parametrize("nx", [1, 10])
def test_nx_inside(nx: int) -> None:
    assert EmitterArray(nx=nx, pitch_um=PITCH_NX1_UM + PITCH_PER_NX_UM * (nx - 1)).nx == nx


@pytest.mark.parametrize("nx", [0, 11])
def test_nx_outside(nx: int) -> None:
    with pytest.raises(ParameterError, match="model's range"):
        EmitterArray(nx=nx, pitch_um=30.0)


@pytest.mark.parametrize("nx, pitch", [(1, 4.9), (2, 6.75), (3, 8.6)])
def test_pitch_at_the_outlines(nx: int, pitch: float) -> None:
    assert EmitterArray(nx=nx, pitch_um=pitch).pitch_um == pitch


@pytest.mark.parametrize("nx, pitch", [(1, 4.89), (2, 6.74), (3, 8.59)])
def test_pitch_below_the_outlines(nx: int, pitch: float) -> None:
    with pytest.raises(ParameterError, match="pitch"):
        EmitterArray(nx=nx, pitch_um=pitch)


@pytest.mark.parametrize("field", ["collector_strap_um", "base_strap_um"])
def test_strap_holds_the_pad_vias(field: str) -> None:
    assert getattr(EmitterArray(**{field: 1.0}), field) == 1.0
    with pytest.raises(ParameterError, match="Via1 rows"):
        EmitterArray(**{field: 0.99})


def test_feed_width_limits() -> None:
    assert EmitterArray(feed_um=2.0).feed_um == 2.0
    with pytest.raises(ParameterError, match="TopMetal2 width"):
        EmitterArray(feed_um=1.99)
    row = EmitterArray(instances=2, feed_um=4.0).row_length_um()
    assert row == pytest.approx(4.9 + 1.85)
    assert EmitterArray(instances=2, feed_um=row).feed_um == row
    with pytest.raises(ParameterError, match="wider than the strap"):
        EmitterArray(instances=2, feed_um=row + 0.01)


@pytest.mark.parametrize("side", ["north", "south"])
def test_collector_side_inside(side: str) -> None:
    assert EmitterArray(collector_side=side).collector_side == side


@pytest.mark.parametrize("side", ["east", "North", ""])
def test_collector_side_outside(side: str) -> None:
    with pytest.raises(ParameterError, match="collector side"):
        EmitterArray(collector_side=side)


def test_ballast_limits() -> None:
    shortest = kit.rppd_resistance(1.0, kit.RPPD_MIN_LENGTH)
    assert EmitterArray(ballast_ohm=shortest + 1.0).ballast_ohm == shortest + 1.0
    with pytest.raises(ParameterError, match="shortest rppd"):
        EmitterArray(ballast_ohm=shortest - 1.0)


# NETLISTS
def test_ballast_is_drawn_close_to_its_value() -> None:
    half_grid = kit.RPPD_SHEET_OHM * 0.0025 / 1.006  # the length snaps to 5 nm
    for ohms in (200.0, 1600.0, 5000.0):
        assert EmitterArray(ballast_ohm=ohms).ballast().resistance() == pytest.approx(ohms, abs=half_grid)


def test_lvs_view_holds_every_instance_and_the_ballast() -> None:
    text = EmitterArray(instances=8, name="a8").lvs_spice()
    cards = [line.split() for line in text.splitlines() if line.startswith("X")]
    transistors = [card for card in cards if card[5] == "npn13G2"]
    assert len(transistors) == 8
    assert all(card[1:5] == ["c", "b", "vss", "vss"] and card[6] == "Nx=1" for card in transistors)
    resistors = [card for card in cards if card[4] == "rppd"]
    assert [card[1:4] for card in resistors] == [["b", "bias", "vss"]]
    assert ".subckt a8 c b bias vss" in text


def test_nx_reaches_the_netlist() -> None:
    text = EmitterArray(instances=4, nx=2, pitch_um=6.75).lvs_spice()
    assert text.count("npn13G2 Nx=2") == 4


def test_registry_signs_off_the_branch_size_and_a_smaller_one() -> None:
    names = [generator.cell_name for generator in registry()]
    assert "emitter_array_8" in names and "emitter_array_4" in names
    assert [array.instances for array in ARRAYS] == [8, 4]
    assert all(array.nx == 1 for array in ARRAYS)


def test_pins() -> None:
    layers = EmitterArray().pin_layers()
    assert layers == {"c": kit.TOPMETAL2, "b": kit.TOPMETAL2, "bias": kit.METAL1, "vss": kit.METAL1}


def test_feeds_one_or_two() -> None:
    assert EmitterArray(feeds=2).feed_positions() == pytest.approx([3.5 * 4.9 / 2, 3.5 * 4.9 * 1.5])
    assert EmitterArray(feeds=1).feed_positions() == pytest.approx([3.5 * 4.9])
    for feeds in (0, 3):
        with pytest.raises(ParameterError, match="one or two"):
            EmitterArray(feeds=feeds)


def test_split_feeds_stand_apart() -> None:
    # four instances: the stacks sit 7.35 um apart, so a 5.35 um stack is the widest that keeps 2 um between
    assert EmitterArray(instances=4, feeds=2, feed_um=5.35).feeds == 2
    with pytest.raises(ParameterError, match="too close"):
        EmitterArray(instances=4, feeds=2, feed_um=5.36)
    with pytest.raises(ParameterError, match="too close"):
        EmitterArray(instances=4, feeds=2)


@pytest.mark.parametrize("layers", [1, 2, 3])
def test_strap_layers_inside(layers: int) -> None:
    assert EmitterArray(strap_layers=layers).strap_layers == layers


@pytest.mark.parametrize("layers", [0, 4])
def test_strap_layers_outside(layers: int) -> None:
    with pytest.raises(ParameterError, match="strap layers"):
        EmitterArray(strap_layers=layers)
