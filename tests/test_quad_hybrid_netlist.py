import pytest

from ustor_quad import kit
from ustor_quad.blocks import QuadHybrid
from ustor_quad.blocks.quad_hybrid import LANDING_UM, mim_side
from ustor_quad.generator import ParameterError
from ustor_quad.lines import section_count

from spice_text import subckts

STRIP_OF_PORT = {1: "strip_top", 2: "strip_top", 3: "strip_bottom", 4: "strip_bottom"}
SMALLEST_MIM_FF = kit.cmim_capacitance(kit.MIM_MIN_SIDE, kit.MIM_MIN_SIDE) * 1e15
DEFAULT = QuadHybrid()
SHORTEST_PAIR_UM = DEFAULT.arm_pitch_um + 6 * DEFAULT.bottom_tap_um  # arms of three taps
# a TopMetal2 strip 6 um wider than the TopMetal1 one, so that the room between the arms binds before the landing
WIDE_TOP = {"arm_pitch_um": 40.0, "top_width_um": 16.0, "bottom_width_um": 10.0, "stub_width_um": 6.0,
            "lead_length_um": 80.0}


def instances(body):
    """Name to (nodes, model or subckt) for every X card of a subckt body."""
    found = {}
    for line in body[1:-1]:
        words = [word for word in line.split() if "=" not in word]
        if words and words[0].startswith("X"):
            found[words[0][1:]] = (tuple(words[1:-1]), words[-1])
    return found


@pytest.fixture(scope="module")
def hybrid():
    return QuadHybrid()


@pytest.fixture(scope="module")
def circuit(hybrid):
    return hybrid.circuit()


@pytest.fixture(scope="module")
def lvs(hybrid):
    return hybrid.lvs_spice()


@pytest.fixture(scope="module")
def model(hybrid):
    return hybrid.model_spice()


# LVS VIEW
def test_lvs_ports(lvs):
    assert list(subckts(lvs)) == ["quad_hybrid"]
    assert subckts(lvs)["quad_hybrid"][0] == ".subckt quad_hybrid p1 p2 p3 p4 vss"


def test_lvs_nets_distinct(circuit):
    nets = circuit.merged_nets()
    assert {nets[f"p{port}"] for port in range(1, 5)} == {"p1", "p2", "p3", "p4"}
    assert nets["vss"] == "vss"
    assert set(nets.values()) == {"p1", "p2", "p3", "p4", "vss", "strip_top", "strip_bottom"}


def test_lvs_strips(circuit):
    nets = circuit.merged_nets()
    for node in ("n1", "ta0", "ta1", "ta2", "ta3", "n2", "ca1", "j1", "j2", "d1", "d2", "s1", "s2"):
        assert nets[node] == "strip_top", node
    for node in ("e4", "n4", "tb4", "tb3", "n3", "e3", "cb4", "cb3", "u3", "u4", "j3", "j4", "d3", "d4", "s3", "s4"):
        assert nets[node] == "strip_bottom", node


def test_lvs_has_no_lines(circuit, lvs):
    cards = instances(subckts(lvs)["quad_hybrid"])
    assert set(cards) == {device.name for device in circuit.devices}
    assert not {line.name for line in circuit.lines} & set(cards)
    assert not {plate.name for plate in circuit.plates} & set(cards)
    assert {model for _, model in cards.values()} == {"cap_cmim", "rppd"}


@pytest.mark.parametrize("port", [1, 2, 3, 4])
def test_lvs_dc_block(hybrid, lvs, port):
    cards = instances(subckts(lvs)["quad_hybrid"])
    block = {name: card for name, card in cards.items() if name.startswith(f"dc{port}_")}
    assert len(block) == hybrid.block_units
    assert set(block.values()) == {((f"p{port}", STRIP_OF_PORT[port]), "cap_cmim")}


@pytest.mark.parametrize("port", [1, 2, 3, 4])
def test_lvs_stub_end(hybrid, lvs, port):
    cards = instances(subckts(lvs)["quad_hybrid"])
    strip = STRIP_OF_PORT[port]
    bank = {name: card for name, card in cards.items() if name.startswith(f"end{port}_short_")}
    damper = {name: card for name, card in cards.items() if name.startswith(f"end{port}_damp_")}
    assert len(bank) == hybrid.short_rows * hybrid.short_columns
    assert set(bank.values()) == {((strip, "vss"), "cap_cmim")}
    assert set(damper.values()) == {((strip, "vss", "vss"), "rppd")}


def test_lvs_matches_model_devices(circuit, lvs, model):
    nets = circuit.merged_nets()
    merged = instances(subckts(lvs)["quad_hybrid"])
    for name, (nodes, kind) in instances(subckts(model)["quad_hybrid"]).items():
        if kind.startswith("quad_hybrid__"):
            continue
        assert merged[name] == (tuple(nets[node] for node in nodes), kind), name


# MODEL VIEW
def test_model_one_ladder_per_line(circuit, model):
    blocks = subckts(model)
    names = {line.name for line in circuit.lines} | {plate.name for plate in circuit.plates}
    assert set(blocks) == {f"quad_hybrid__{name}" for name in names} | {"quad_hybrid"}
    cards = instances(blocks["quad_hybrid"])
    for line in circuit.lines:
        nodes, kind = cards[line.name]
        assert kind == f"quad_hybrid__{line.name}"
        assert nodes == line.starts + line.ends + ("vss",)


def test_model_sections(circuit, model):
    blocks = subckts(model)
    for line in circuit.lines:
        body = blocks[f"quad_hybrid__{line.name}"][1:-1]
        inductors = [row for row in body if row.startswith("L")]
        couplings = [row for row in body if row.startswith("K")]
        count = section_count(line.length_um)
        assert len(inductors) == count * len(line.strips), line.name
        assert len(couplings) == (count if len(line.strips) == 2 else 0), line.name


def test_model_plates(circuit, model):
    blocks = subckts(model)
    cards = instances(blocks["quad_hybrid"])
    assert circuit.plates
    for plate in circuit.plates:
        assert cards[plate.name] == ((plate.node, "vss"), f"quad_hybrid__{plate.name}")
        body = blocks[f"quad_hybrid__{plate.name}"][1:-1]
        assert len(body) == 1 and body[0].startswith("C")
        assert float(body[0].split()[-1]) == pytest.approx(plate.farad, rel=1e-5)


def test_model_pair_sections(hybrid, circuit):
    pair = [line for line in circuit.lines if line.name.startswith("pair_")]
    step = hybrid.bottom_width_um / 2
    tap = hybrid.bottom_tap_um
    assert [line.length_um for line in pair] == pytest.approx(
        [step, tap - step, hybrid.pair_length_um - 2 * tap, tap - step, step])
    assert pair[0].starts == ("n1", "e4")
    assert pair[-1].ends == ("n2", "e3")
    # the TopMetal1 strip's ends are open, its ports step off half its width in
    assert (pair[0].ends[1], pair[-1].starts[1]) == ("n4", "n3")
    assert {line.name for line in circuit.lines if {"e3", "e4"} & set(line.starts + line.ends)} == {"pair_0", "pair_4"}


@pytest.mark.parametrize("port", [1, 2, 3, 4])
def test_model_stub_end(hybrid, model, port):
    cards = instances(subckts(model)["quad_hybrid"])
    stub_nodes, _ = cards[f"stub{port}"]
    end = stub_nodes[1]
    touching = {name for name, (nodes, _) in cards.items() if end in nodes}
    bank = {name for name in touching if name.startswith(f"end{port}_short_")}
    damper = {name for name in touching if name.startswith(f"end{port}_damp_")}

    # Nothing but the stub, its bank and its damper touches the stub end.
    assert touching == {f"stub{port}"} | bank | damper
    assert len(bank) == hybrid.short_rows * hybrid.short_columns
    assert len(damper) == 1
    assert {cards[name] for name in bank} == {((end, "vss"), "cap_cmim")}
    assert {cards[name] for name in damper} == {((end, "vss", "vss"), "rppd")}


@pytest.mark.parametrize("port", [1, 2, 3, 4])
def test_model_dc_block(hybrid, model, port):
    cards = instances(subckts(model)["quad_hybrid"])
    feed_nodes, _ = cards[f"feed{port}"]
    pad_nodes, _ = cards[f"pad{port}"]
    # the pad runs from the pin to the block's top strap
    outer, inner = pad_nodes[:2]
    assert outer == f"p{port}"
    block = {card for name, card in cards.items() if name.startswith(f"dc{port}_")}
    assert block == {((inner, feed_nodes[1]), "cap_cmim")}


# PARAMETERS
def test_coupling_mim_side():
    for target in (SMALLEST_MIM_FF, 4.6, 19.5, 200.0):
        side = mim_side(target)
        slope = 2 * 1.5 * side + 4 * 0.04  # fF per um of side
        assert kit.cmim_capacitance(side, side) * 1e15 == pytest.approx(target, abs=slope * 0.005 + 1e-9)


@pytest.mark.parametrize("changes", [
    WIDE_TOP,
    {"bottom_width_um": 40.0 - 2 * (LANDING_UM + kit.MIN_SPACE["TopMetal1"]), "arm_pitch_um": 40.0,
     "lead_length_um": 80.0},
    {"pair_length_um": SHORTEST_PAIR_UM},
    {"bottom_tap_um": 14.0},
    {"top_coupling_ff": SMALLEST_MIM_FF},
    {"bottom_coupling_ff": SMALLEST_MIM_FF},
    {"top_stub_length_um": 60.01, "top_stub_fold_um": 0.0},
    {"bottom_stub_length_um": 60.01},
])
def test_rules_inside(changes):
    QuadHybrid(**changes).circuit()


@pytest.mark.parametrize("changes, message", [
    ({**WIDE_TOP, "arm_pitch_um": 39.99}, "no room for the coupling"),
    ({**WIDE_TOP, "top_width_um": 16.01}, "no room for the coupling"),
    ({"bottom_width_um": 11.74, "arm_pitch_um": 40.0, "lead_length_um": 80.0}, "reaches the top coupling's landing"),
    ({"pair_length_um": SHORTEST_PAIR_UM - 0.02}, "arms too short"),
    ({"bottom_tap_um": 13.99}, "must clear the top one"),
    ({"top_coupling_ff": SMALLEST_MIM_FF - 0.001}, "below the smallest MIM"),
    ({"bottom_coupling_ff": 0.0}, "smallest MIM"),
    ({"top_stub_length_um": 60.0}, "stubs too short"),
    ({"bottom_stub_length_um": 60.0}, "stubs too short"),
    ({"top_width_um": 1.99}, "TopMetal2 width"),
    ({"bottom_width_um": 1.63}, "TopMetal1 width"),
    ({"block_unit_um": 2.59}, "TopVia2"),
    ({"short_unit_um": 2.59}, "TopVia2"),
    ({"damper_width_um": 0.49}, "rppd width"),
])
def test_rules_outside(changes, message):
    with pytest.raises(ParameterError, match=message):
        QuadHybrid(**changes)


# a 30 um lead needs a lead length that keeps its neighbours three widths away
@pytest.mark.parametrize("changes", [{"stub_width_um": 1.99}, {"lead_width_um": 1.99},
                                     {"lead_width_um": 30.01, "lead_length_um": 110.0, "top_stub_fold_um": 0.0}])
def test_line_widths_checked_by_circuit(changes):
    with pytest.raises(ParameterError, match="TopMetal2 width"):
        QuadHybrid(**changes).circuit()


def test_widest_lead_passes():
    QuadHybrid(lead_width_um=30.0, lead_length_um=110.0, top_stub_fold_um=0.0).circuit()


@pytest.mark.parametrize("changes", [{"stub_width_um": 1.99}, {"lead_width_um": 30.01, "lead_length_um": 110.0}])
def test_line_widths_checked_on_construction(changes):
    with pytest.raises(ParameterError):
        QuadHybrid(**changes)


def test_bottom_coupling_below_smallest_mim():
    with pytest.raises(ParameterError):
        QuadHybrid(bottom_coupling_ff=2.0)


@pytest.mark.parametrize("field", ["top_coupling_ff", "bottom_coupling_ff"])
def test_coupling_above_largest_mim(field):
    with pytest.raises(ParameterError):
        QuadHybrid(**{field: 9000.0})
