import dataclasses

import pytest

from ustor_quad import kit
from ustor_quad.blocks.branch_amplifier import PORTS, BranchAmplifier, Stage, resistor_bank
from ustor_quad.generator import ParameterError

from spice_text import subckts

SMALLEST_MIM_FF = kit.cmim_capacitance(kit.MIM_MIN_SIDE, kit.MIM_MIN_SIDE) * 1e15


def devices(text):
    """(name, nodes, model, parameters) of every X card in the branch's own subckt."""
    found = []
    for line in subckts(text)["branch_amplifier"][1:-1]:
        words = line.split()
        if words and words[0].startswith("X"):
            params = dict(word.split("=") for word in words if "=" in word)
            plain = [word for word in words if "=" not in word]
            found.append((plain[0][1:], tuple(plain[1:-1]), plain[-1], params))
    return found


def transistors(cards, number):
    return [card for card in cards if card[2] == "npn13G2" and card[0].startswith(f"q{number}_")]


@pytest.fixture(scope="module")
def branch():
    return BranchAmplifier()


@pytest.fixture(scope="module")
def lvs(branch):
    return devices(branch.lvs_spice())


# TRANSISTORS
def test_each_transistor_is_parallel_instances(branch, lvs):
    for number, stage in enumerate(branch.stages, 1):
        found = transistors(lvs, number)
        assert len(found) == stage.instances
        assert {params["Nx"] for _, _, _, params in found} == {"1"}
        assert {nodes[2:] for _, nodes, _, _ in found} == {("vss", "vss")}
        assert len({nodes for _, nodes, _, _ in found}) == 1


def test_stage_nets_are_apart(branch, lvs):
    named = set(PORTS)
    for number in range(1, len(branch.stages) + 1):
        collector, base = transistors(lvs, number)[0][1][:2]
        named |= {collector, base}
    assert len(named) == len(PORTS) + 2 * len(branch.stages)


@pytest.mark.parametrize("count", [2, 3])
def test_stage_count(count):
    branch = BranchAmplifier(stages=(Stage(),) * count)
    cards = devices(branch.lvs_spice())
    assert [len(transistors(cards, number)) for number in range(1, count + 2)] == [8] * count + [0]
    assert len(branch.transistor_nodes()) == count


def test_instance_count_rule():
    with pytest.raises(ParameterError):
        BranchAmplifier(stages=(Stage(instances=3), Stage()))
    with pytest.raises(ParameterError):
        BranchAmplifier(stages=(Stage(), Stage(instances=3)))
    cards = devices(BranchAmplifier(stages=(Stage(instances=4), Stage())).lvs_spice())
    assert len(transistors(cards, 1)) == 4


@pytest.mark.parametrize("nx, allowed", [(0, False), (1, True), (10, True), (11, False)])
def test_nx_range(nx, allowed):
    if allowed:
        BranchAmplifier(nx=nx)
    else:
        with pytest.raises(ParameterError):
            BranchAmplifier(nx=nx)


# FEEDS
def test_ballast_only_in_the_dc_feed(branch, lvs):
    """Each ballast joins the bias input to a base stub's end, which holds the RF short."""
    ballast = [card for card in lvs if card[0].startswith("ballast")]
    assert {nodes[1] for _, nodes, _, _ in ballast} == {"bias"}
    ends = {nodes[0] for _, nodes, _, _ in ballast}
    assert len(ends) == len(branch.stages)
    shorts = {nodes[0] for name, nodes, _, _ in lvs if "_short_" in name}
    assert ends <= shorts


def test_base_rppd_in_series_where_asked():
    plain = BranchAmplifier(stages=(Stage(), Stage()))
    damped = BranchAmplifier(stages=(Stage(base_ohm=6.0), Stage()))
    base_plain = transistors(devices(plain.lvs_spice()), 1)[0][1][1]
    cards = devices(damped.lvs_spice())
    base_damped = transistors(cards, 1)[0][1][1]
    assert base_plain == "q1_base_feed"
    assert base_damped != "q1_base_feed"
    series = [nodes for name, nodes, model, _ in cards if name.startswith("rq1_base") and model == "rppd"]
    assert series and {nodes[1] for nodes in series} == {base_damped}


def test_collector_feeds_are_low_rppd_to_vcc(branch, lvs):
    loads = [card for card in lvs if card[0].startswith("load")]
    assert {nodes[1] for _, nodes, _, _ in loads} == {"vcc"}
    assert all(model == "rppd" for _, _, model, _ in loads)
    assert resistor_bank(branch.collector_feed_ohm, "x").resistance() == pytest.approx(branch.collector_feed_ohm,
                                                                                       rel=1e-3)


def test_every_stub_end_has_a_damper(branch, lvs):
    for number in range(1, len(branch.stages) + 1):
        for end in (f"fb{number}", f"fc{number}"):
            assert any(name.startswith(f"end_{end}_damp_") for name, _, _, _ in lvs)
            assert any(name.startswith(f"end_{end}_dampc_") for name, _, _, _ in lvs)


def test_model_view_holds_only_kit_devices_and_lines(branch):
    text = branch.model_spice()
    for _, _, model, _ in devices(text):
        assert model in ("npn13G2", "cap_cmim", "rppd") or model.startswith("branch_amplifier__")
    body = subckts(text)["branch_amplifier"]
    assert not any(line.split()[0][0] in "RLCVIEGFH" for line in body[1:-1] if line.strip())


# PARAMETERS
@pytest.mark.parametrize("field", ["base_stub_um", "collector_stub_um"])
def test_stubs_must_be_drawn(field):
    with pytest.raises(ParameterError):
        BranchAmplifier(stages=(Stage(**{field: 0.0}), Stage()))


def test_a_zero_line_joins_its_nodes():
    branch = BranchAmplifier(stages=(Stage(base_line_um=0.0), Stage()))
    text = branch.model_spice()
    assert "branch_amplifier__q1_base_line" not in text
    assert branch.transistor_nodes()[0][0] == "mb1"


def test_emitter_line():
    branch = BranchAmplifier(stages=(Stage(emitter_um=20.0), Stage()))
    model = devices(branch.model_spice())
    assert {nodes[2] for _, nodes, _, _ in transistors(model, 1)} == {"e1"}
    assert {nodes[2] for _, nodes, _, _ in transistors(devices(branch.lvs_spice()), 1)} == {"vss"}


@pytest.mark.parametrize("field", ["base_line_um", "collector_line_um", "emitter_um", "base_ohm"])
def test_negative_values_refused(field):
    with pytest.raises(ParameterError):
        BranchAmplifier(stages=(Stage(**{field: -1.0}), Stage()))


def test_caps_must_be_a_mim():
    BranchAmplifier(output_cap_ff=SMALLEST_MIM_FF + 0.01)
    with pytest.raises(ParameterError):
        BranchAmplifier(output_cap_ff=SMALLEST_MIM_FF - 0.01)
    with pytest.raises(ParameterError):
        BranchAmplifier(stages=(Stage(input_cap_ff=SMALLEST_MIM_FF - 0.01), Stage()))


def test_frozen(branch):
    with pytest.raises(dataclasses.FrozenInstanceError):
        branch.nx = 2  # type: ignore[misc]


# RESISTORS
@pytest.mark.parametrize("ohms", [2.0, 4.0, 8.0, 20.0, 50.0, 200.0, 1000.0, 5000.0])
def test_resistor_bank_values(ohms):
    bank = resistor_bank(ohms, "r")
    assert bank.resistance() == pytest.approx(ohms, rel=2e-3)
    assert bank.resistor.length_um >= kit.RPPD_MIN_LENGTH
    assert bank.resistor.length_um <= 20.0


def test_resistor_bank_goes_parallel_below_one_unit():
    unit = kit.rppd_resistance(10.0, kit.RPPD_MIN_LENGTH)
    assert resistor_bank(unit * 1.01, "r").parallel == 1
    assert resistor_bank(unit * 0.99, "r").parallel == 2
    assert len(resistor_bank(2.0, "r").devices("r", "a", "b", "vss")) == 10


@pytest.mark.parametrize("ohms", [0.0, -5.0])
def test_resistor_bank_refuses(ohms):
    with pytest.raises(ParameterError):
        resistor_bank(ohms, "r")
