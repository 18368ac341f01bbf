import pytest

from ustor_quad.generator import ParameterError
from ustor_quad.netlist import NetlistError
from ustor_quad.primitives import BroadsidePair, MimBank, Microstrip, PolyResistor

STRAIGHT = ((0.0, 0.0), (100.0, 0.0))
FOLDED = ((0.0, -20.0), (115.0, -20.0), (115.0, 20.0), (0.0, 20.0))  # 270 um


# MICROSTRIP
@pytest.mark.parametrize("width_um", [2.0, 30.0])
def test_microstrip_width_inside(width_um):
    assert Microstrip(width_um, STRAIGHT).width_um == width_um


@pytest.mark.parametrize("width_um, message", [(1.99, "below the rule"), (30.01, "needs slits")])
def test_microstrip_width_outside(width_um, message):
    with pytest.raises(ParameterError, match=message):
        Microstrip(width_um, STRAIGHT)


@pytest.mark.parametrize("points, message", [
    (((0.0, 0.0),), "two points"),
    (((0.0, 0.0), (10.0, 0.01)), "Manhattan"),
    (((0.0, 0.0), (10.0, 0.0), (20.0, 5.0)), "Manhattan"),
    (((5.0, 5.0), (5.0, 5.0)), "zero-length"),
])
def test_microstrip_bad_points(points, message):
    with pytest.raises(ParameterError, match=message):
        Microstrip(6.0, points)


def test_microstrip_line():
    strip = Microstrip(6.0, ((0.0, 0.0), (0.0, 30.0), (-25.5, 30.0)))
    assert strip.length_um == pytest.approx(55.5)
    line = strip.line("stub", "j", "s")
    assert line.length_um == pytest.approx(55.5)
    assert [(s.layer, s.width_um) for s in line.strips] == [("TopMetal2", 6.0)]
    assert (line.starts, line.ends) == (("j",), ("s",))


def test_microstrip_alone_has_no_lvs_view():
    # Both ends are ports and the line is their only link.
    circuit = Microstrip(6.0, STRAIGHT).circuit()
    assert circuit.ports == ("a", "b", "vss")
    with pytest.raises(NetlistError, match="joined by lines alone"):
        circuit.lvs_spice()


# BROADSIDE PAIR
@pytest.mark.parametrize("top_um, bottom_um", [(2.0, 10.0), (10.0, 1.64), (30.0, 30.0)])
def test_pair_widths_inside(top_um, bottom_um):
    pair = BroadsidePair(top_um, bottom_um, STRAIGHT)
    assert [(s.layer, s.width_um) for s in pair.strips()] == [("TopMetal2", top_um), ("TopMetal1", bottom_um)]


@pytest.mark.parametrize("top_um, bottom_um, message", [
    (1.99, 10.0, "TopMetal2 width"),
    (10.0, 1.63, "TopMetal1 width"),
    (30.01, 10.0, "slits"),
    (10.0, 30.01, "slits"),
])
def test_pair_widths_outside(top_um, bottom_um, message):
    with pytest.raises(ParameterError, match=message):
        BroadsidePair(top_um, bottom_um, STRAIGHT)


def test_pair_ground_opening():
    assert BroadsidePair(10.0, 10.0, STRAIGHT, ground_opening_um=0.0).ground_opening_um == 0.0
    with pytest.raises(ParameterError, match="negative ground opening"):
        BroadsidePair(10.0, 10.0, STRAIGHT, ground_opening_um=-0.01)


@pytest.mark.parametrize("points, message", [
    (((0.0, 0.0),), "Manhattan"),
    (((0.0, 0.0), (10.0, 10.0)), "Manhattan"),
    (((1.0, 1.0), (1.0, 1.0)), "zero-length"),
])
def test_pair_bad_points(points, message):
    with pytest.raises(ParameterError, match=message):
        BroadsidePair(10.0, 10.0, points)


@pytest.mark.parametrize("cuts", [(), (17.0,), (17.0, 253.0), (0.01, 269.99)])
def test_pair_sections_add_up(cuts):
    pair = BroadsidePair(10.0, 8.0, FOLDED, ground_opening_um=4.0)
    count = len(cuts) + 1
    tops = tuple(f"t{k}" for k in range(count + 1))
    bottoms = tuple(f"b{k}" for k in range(count + 1))
    lines = pair.sections("bcsl", tops, bottoms, cuts)

    assert pair.length_um == pytest.approx(270.0)
    assert len(lines) == count
    assert sum(line.length_um for line in lines) == pytest.approx(270.0)
    assert [line.name for line in lines] == [f"bcsl_{k}" for k in range(count)]
    for k, line in enumerate(lines):
        assert line.starts == (tops[k], bottoms[k])
        assert line.ends == (tops[k + 1], bottoms[k + 1])
        assert line.strips == pair.strips()
        assert line.ground_opening_um == 4.0


def test_pair_section_lengths():
    lines = BroadsidePair(10.0, 10.0, FOLDED).sections("p", ("a", "b", "c", "d"), ("e", "f", "g", "h"),
                                                       (17.0, 253.0))
    assert [line.length_um for line in lines] == pytest.approx([17.0, 236.0, 17.0])


@pytest.mark.parametrize("cuts, message", [
    ((253.0, 17.0), "rising order"),
    ((0.0, 253.0), "outside the pair"),
    ((17.0, 270.0), "outside the pair"),
    ((17.0, 270.5), "outside the pair"),
    ((-1.0, 253.0), "outside the pair"),
])
def test_pair_bad_cuts(cuts, message):
    pair = BroadsidePair(10.0, 10.0, FOLDED)
    with pytest.raises(ParameterError, match=message):
        pair.sections("p", ("a", "b", "c", "d"), ("e", "f", "g", "h"), cuts)


def test_pair_repeated_cut():
    pair = BroadsidePair(10.0, 10.0, FOLDED)
    with pytest.raises(ParameterError, match="rising order"):
        pair.sections("p", ("a", "b", "c", "d"), ("e", "f", "g", "h"), (100.0, 100.0))


@pytest.mark.parametrize("tops, bottoms", [
    (("a", "b"), ("e", "f", "g")),
    (("a", "b", "c"), ("e", "f")),
    (("a", "b", "c", "d"), ("e", "f", "g", "h")),
])
def test_pair_node_count(tops, bottoms):
    pair = BroadsidePair(10.0, 10.0, FOLDED)
    with pytest.raises(ParameterError, match="one node per cut"):
        pair.sections("p", tops, bottoms, (100.0,))


# MIM BANK
def cmim(width_um, length_um):
    return 1.5e-15 * width_um * length_um + 40e-18 * 2 * (width_um + length_um)


@pytest.mark.parametrize("rows, columns", [(1, 1), (2, 3), (3, 2)])
def test_mim_capacitance(rows, columns):
    bank = MimBank(rows, columns, 12.0, 10.0)
    assert bank.units == rows * columns
    assert bank.capacitance() == pytest.approx(rows * columns * cmim(12.0, 10.0), rel=1e-12)


def test_mim_unit_value():
    # 12 x 12 um: 216 fF of area and 1.92 fF of edge
    assert MimBank(1, 1, 12.0, 12.0).capacitance() == pytest.approx(217.92e-15, rel=1e-12)


def test_mim_devices():
    devices = MimBank(2, 2, 11.5, 11.5).devices("dc1", "p1", "d1")
    assert [d.name for d in devices] == ["dc1_0", "dc1_1", "dc1_2", "dc1_3"]
    assert {d.nodes for d in devices} == {("p1", "d1")}
    assert {d.model for d in devices} == {"cap_cmim"}
    assert devices[0].params == (("w", pytest.approx(11.5e-6)), ("l", pytest.approx(11.5e-6)))


@pytest.mark.parametrize("rows, columns", [(0, 1), (1, 0)])
def test_mim_needs_a_unit(rows, columns):
    with pytest.raises(ParameterError, match="at least one unit"):
        MimBank(rows, columns, 12.0, 12.0)


# The kit allows 1.14 um sides, but a unit needs 2.6 um to hold one TopVia2 on its top plate.
@pytest.mark.parametrize("width_um, length_um", [(2.6, 10.0), (10.0, 2.6), (2.6, 2.6)])
def test_mim_side_inside(width_um, length_um):
    MimBank(1, 1, width_um, length_um)


@pytest.mark.parametrize("width_um, length_um, message", [
    (2.59, 10.0, "no room for its TopVia2"),
    (10.0, 2.59, "no room for its TopVia2"),
    (1.13, 10.0, "MIM side below 1.14"),
    (10.0, 1.13, "MIM side below 1.14"),
])
def test_mim_side_outside(width_um, length_um, message):
    with pytest.raises(ParameterError, match=message):
        MimBank(1, 1, width_um, length_um)


def test_mim_area_inside():
    MimBank(1, 1, 75.0, 75.0)


@pytest.mark.parametrize("width_um, length_um", [(75.0, 75.1), (75.1, 75.0)])
def test_mim_area_outside(width_um, length_um):
    with pytest.raises(ParameterError, match="area rule"):
        MimBank(1, 1, width_um, length_um)


def test_mim_spacing():
    MimBank(2, 2, 12.0, 12.0, spacing_um=0.6)
    with pytest.raises(ParameterError, match="spacing 0.59"):
        MimBank(2, 2, 12.0, 12.0, spacing_um=0.59)


def test_mim_feed():
    MimBank(1, 1, 12.0, 12.0, feed_um=0.0)
    with pytest.raises(ParameterError, match="negative feed"):
        MimBank(1, 1, 12.0, 12.0, feed_um=-0.01)


def test_mim_geometry():
    bank = MimBank(2, 3, 12.0, 10.0, spacing_um=2.0, feed_um=6.0)
    assert bank.mim_extent() == pytest.approx((0.0, 0.0, 40.0, 22.0))
    assert bank.bottom_plate() == pytest.approx((-6.6, -0.6, 40.6, 22.6))
    assert bank.feed() == pytest.approx((-6.6, -0.6, -0.6, 22.6))


# POLY RESISTOR
def rppd(width_um, length_um):
    return 260.0 * length_um / (width_um + 0.006) + 2 * 35e-6 / (width_um * 1e-6)


@pytest.mark.parametrize("width_um, length_um, segments", [(6.0, 1.0, 1), (0.5, 10.0, 3), (2.0, 0.5, 2)])
def test_rppd_resistance(width_um, length_um, segments):
    resistor = PolyResistor(width_um, length_um, segments)
    assert resistor.resistance() == pytest.approx(segments * rppd(width_um, length_um), rel=1e-12)


def test_rppd_damper_value():
    # 6 x 1 um: 43.29 ohm of body and 11.67 ohm of contacts
    assert PolyResistor(6.0, 1.0).resistance() == pytest.approx(54.96, abs=0.01)


@pytest.mark.parametrize("width_um, length_um", [(0.5, 0.5), (0.5, 5.0), (5.0, 0.5)])
def test_rppd_size_inside(width_um, length_um):
    PolyResistor(width_um, length_um)


@pytest.mark.parametrize("width_um, length_um, message", [
    (0.49, 5.0, "width 0.49"),
    (5.0, 0.49, "length 0.49"),
])
def test_rppd_size_outside(width_um, length_um, message):
    with pytest.raises(ParameterError, match=message):
        PolyResistor(width_um, length_um)


def test_rppd_segments():
    PolyResistor(2.0, 2.0, segments=1)
    with pytest.raises(ParameterError, match="at least one segment"):
        PolyResistor(2.0, 2.0, segments=0)


def test_rppd_devices_in_series():
    devices = PolyResistor(2.0, 3.0, segments=3).devices("r", "a", "b", "vss")
    assert [d.nodes for d in devices] == [("a", "r_j1", "vss"), ("r_j1", "r_j2", "vss"), ("r_j2", "b", "vss")]
    assert {d.model for d in devices} == {"rppd"}


def test_rppd_single_segment():
    devices = PolyResistor(6.0, 1.0).devices("end1_damp", "s1", "vss", "vss")
    assert [(d.name, d.nodes) for d in devices] == [("end1_damp_0", ("s1", "vss", "vss"))]
