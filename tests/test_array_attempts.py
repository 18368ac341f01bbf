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


def test_capacitance_of_a_net_adds_its_nodes() -> None:
    from ustor_quad.analysis.array_attempts import capacitance_ff

    text = "Cg0 b vss 1e-15\nCg1 b__3 vss 2.5e-15\nCg2 bias vss 4e-15\nCg3 c__1 vss 7e-15\nCc0 b c 9e-15\n"
    assert capacitance_ff(text, "b") == 3.5
    assert capacitance_ff(text, "c") == 7.0


def test_capacitance_of_a_missing_or_garbled_net_fails() -> None:
    import pytest

    from ustor_quad.analysis.array_attempts import capacitance_ff
    from ustor_quad.benches.hybrid_sp import BenchError

    with pytest.raises(BenchError, match="no capacitance on vss"):
        capacitance_ff("Cg0 b vss 1e-15\n", "vss")
    with pytest.raises(BenchError, match="cannot read"):
        capacitance_ff("Cg0 b vss x1e-15\n", "b")
    with pytest.raises(BenchError, match="cannot read"):
        capacitance_ff("Cg0 b\n", "b")
