from ustor_quad.analysis.array_attempts import ATTEMPTS, CELL
from ustor_quad.blocks import ARRAYS


def test_the_drawn_array_is_a_recorded_attempt() -> None:
    drawn = next(array for array in ARRAYS if array.cell_name == CELL)
    assert {key: getattr(drawn, key) for key in ATTEMPTS["split"]} == ATTEMPTS["split"]


def test_attempts_set_only_fields_of_the_array() -> None:
    drawn = next(array for array in ARRAYS if array.cell_name == CELL)
    for values in ATTEMPTS.values():
        assert all(hasattr(drawn, key) for key in values)
    assert len(ATTEMPTS) >= 3
