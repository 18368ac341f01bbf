import pytest

from ustor_quad.lines import EPSILON0
from ustor_quad.plates import box_capacitance, plate_capacitance, plate_terms
from ustor_quad.stack import StackError, load_stack

OXIDE_ER = 4.1  # every ITF oxide between Metal1 and Metal5


def test_metal5_area_term_against_a_parallel_plate() -> None:
    stack = load_stack()
    gap_um = stack.conductor("Metal5").bottom_um - stack.conductor("Metal1").top_um
    assert 3.0 < gap_um < 4.0
    area, _ = plate_terms("Metal5")
    assert area == pytest.approx(EPSILON0 * OXIDE_ER / (gap_um * 1e-6), rel=0.1)


@pytest.mark.parametrize("layer", ["Metal5", "TopMetal1", "TopMetal2"])
def test_terms_positive(layer: str) -> None:
    area, fringe = plate_terms(layer)
    assert area > 0 and fringe > 0


def test_layer_outside_the_stack_fails() -> None:
    with pytest.raises(StackError, match="Metal9"):
        plate_terms("Metal9")


def test_higher_plates_hold_less_per_area() -> None:
    assert plate_terms("Metal5")[0] > plate_terms("TopMetal1")[0] > plate_terms("TopMetal2")[0]


@pytest.mark.parametrize("width_um, length_um", [(3.0, 12.5), (12.5, 3.0), (16.25, 16.25)])
def test_box_is_area_and_fringe(width_um: float, length_um: float) -> None:
    area, fringe = plate_terms("TopMetal1")
    expected = area * width_um * length_um * 1e-12 + fringe * 2 * (width_um + length_um) * 1e-6
    assert box_capacitance("TopMetal1", width_um, length_um) == pytest.approx(expected, rel=1e-12)
    assert plate_capacitance("TopMetal1", width_um * length_um, 2 * (width_um + length_um)) == pytest.approx(
        expected, rel=1e-12)


@pytest.mark.parametrize("area_um2, perimeter_um", [(0.0, 4.0), (-1.0, 4.0), (1.0, 0.0), (1.0, -4.0)])
def test_plate_without_area_or_edge_fails(area_um2: float, perimeter_um: float) -> None:
    with pytest.raises(ValueError, match="Metal5 plate"):
        plate_capacitance("Metal5", area_um2, perimeter_um)


@pytest.mark.parametrize("width_um, length_um", [(0.0, 5.0), (5.0, 0.0), (-2.0, 5.0), (-2.0, -5.0)])
def test_box_without_area_or_edge_fails(width_um: float, length_um: float) -> None:
    with pytest.raises(ValueError):
        box_capacitance("Metal5", width_um, length_um)


def test_smallest_plate_passes() -> None:
    assert plate_capacitance("Metal5", 1e-6, 1e-3) > 0
