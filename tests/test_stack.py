from pathlib import Path

import pytest

from ustor_quad import kit
from ustor_quad.stack import ITF_PATH, StackError, load_stack, parse_itf

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def stack():
    return load_stack()


# KIT STACK
def test_kit_heights(stack):
    assert stack.conductor("Metal1").top_um == pytest.approx(1.90, abs=1e-9)
    assert stack.conductor("TopMetal1").bottom_um == pytest.approx(6.83, abs=1e-9)
    assert stack.conductor("TopMetal2").bottom_um == pytest.approx(11.63, abs=1e-9)


def test_kit_spacings(stack):
    metal1 = stack.conductor("Metal1")
    top1 = stack.conductor("TopMetal1")
    top2 = stack.conductor("TopMetal2")
    assert top1.bottom_um - metal1.top_um == pytest.approx(4.93, abs=1e-9)
    assert top2.bottom_um - top1.top_um == pytest.approx(2.80, abs=1e-9)


def test_kit_top_metals(stack):
    top1 = stack.conductor("TopMetal1")
    top2 = stack.conductor("TopMetal2")
    assert (top1.thickness_um, top1.sheet_ohm) == (2.0, 0.018)
    assert (top2.thickness_um, top2.sheet_ohm) == (3.0, 0.011)


def test_kit_oxide_between_top_metal2_and_ground(stack):
    low = stack.conductor("Metal1").top_um
    high = stack.conductor("TopMetal2").bottom_um
    assert stack.permittivity_between(low, high) == pytest.approx(4.1)


def test_unknown_conductor(stack):
    with pytest.raises(StackError, match="Metal9"):
        stack.conductor("Metal9")


# HAND-MADE STACK
def test_small_stack_heights():
    stack = parse_itf((CASES / "itf_small.itf").read_text())
    ground = stack.conductor("ground")
    top = stack.conductor("top")
    assert (ground.bottom_um, ground.top_um, ground.sheet_ohm) == (1.0, 1.5, 0.1)
    assert (top.bottom_um, top.top_um, top.sheet_ohm) == (6.0, 7.0, 0.02)
    assert [(d.name, d.bottom_um, d.thickness_um) for d in stack.dielectrics] == [
        ("base", 0.0, 1.0), ("spacer", 1.0, 5.0), ("cover", 6.0, 2.0)]


def test_small_stack_series_permittivity():
    stack = parse_itf((CASES / "itf_small.itf").read_text())
    assert stack.permittivity_between(2.0, 4.0) == pytest.approx(4.0)
    # 0.5 um of base (8) in series with 1.5 um of spacer (4)
    assert stack.permittivity_between(0.5, 2.5) == pytest.approx(2.0 / (0.5 / 8.0 + 1.5 / 4.0))
    assert stack.permittivity_between(5.0, 7.0) == pytest.approx(2.0 / (1.0 / 4.0 + 1.0 / 3.0))


@pytest.mark.parametrize("low, high", [(3.0, 3.0), (3.0, 2.99), (-1.0, -2.0)])
def test_empty_interval(low, high):
    stack = parse_itf((CASES / "itf_small.itf").read_text())
    with pytest.raises(StackError, match="empty interval"):
        stack.permittivity_between(low, high)


@pytest.mark.parametrize("low, high", [(7.0, 10.0), (20.0, 30.0)])
def test_interval_outside_the_stack(low, high):
    stack = parse_itf((CASES / "itf_small.itf").read_text())
    with pytest.raises(StackError):
        stack.permittivity_between(low, high)


# GARBLED INPUT
@pytest.mark.parametrize("case, message", [
    ("itf_open_brace.itf", "unparsed ITF line"),
    ("itf_misspelt_keyword.itf", "unparsed ITF line"),
    ("itf_bad_number.itf", "top: no usable THICKNESS"),
    ("itf_word_for_number.itf", "cover: no usable ER"),
    ("itf_no_thickness.itf", "top: no usable THICKNESS"),
    ("itf_no_er.itf", "spacer: no usable ER"),
    ("itf_no_rpsq.itf", "top: no usable RPSQ"),
    ("itf_empty.itf", "holds no layer"),
    ("itf_comments_only.itf", "holds no layer"),
])
def test_garbled_itf(case, message):
    with pytest.raises(StackError, match=message):
        load_stack(CASES / case)


@pytest.mark.parametrize("case", ["itf_negative_thickness.itf", "itf_zero_er.itf"])
def test_unphysical_itf(case):
    with pytest.raises(StackError):
        load_stack(CASES / case)


# MISSING INPUT
def test_missing_itf_file():
    with pytest.raises(FileNotFoundError):
        load_stack(CASES / "no_such.itf")


def test_wrong_kit_path():
    with pytest.raises(kit.KitError, match="kit file missing"):
        kit.kit_file(ITF_PATH.replace("sg13g2_typ", "sg13g2_nokit"))


def test_pdk_root_without_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="no ihp-sg13g2 under PDK_ROOT"):
        load_stack()


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        load_stack()


def test_wrong_kit_name(monkeypatch):
    monkeypatch.setattr(kit, "KIT_NAME", "nokit")
    with pytest.raises(kit.KitError, match="no nokit under PDK_ROOT"):
        load_stack()


# VIAS
def test_kit_via_resistance(stack):
    assert (stack.via("Via1").lower, stack.via("Via1").upper, stack.via("Via1").ohm) == ("Metal1", "Metal2", 9.0)
    assert stack.via("TopVia2").ohm == 1.1 and stack.via("TopVia2").area_um2 == 0.81
    with pytest.raises(StackError, match="no via Via9"):
        stack.via("Via9")


SMALL_WITH_VIA = """
DIELECTRIC top {THICKNESS=1.0 ER=4.0}
CONDUCTOR upper {THICKNESS=0.5 RPSQ=0.1}
DIELECTRIC middle {THICKNESS=1.0 ER=4.0}
CONDUCTOR lower {THICKNESS=0.5 RPSQ=0.1}
DIELECTRIC base {THICKNESS=1.0 ER=4.0}
"""


def test_small_stack_via():
    stack = parse_itf(SMALL_WITH_VIA + "VIA cut { FROM=lower TO=upper AREA=0.04 RPV=5 }\n")
    assert stack.via("cut") == stack.vias["cut"]
    assert (stack.via("cut").area_um2, stack.via("cut").ohm) == (0.04, 5.0)


@pytest.mark.parametrize("line, message", [
    ("VIA cut { FROM=lower TO=upper AREA=0.04 }", "needs FROM, TO, AREA and RPV"),
    ("VIA cut { FROM=lower TO=upper AREA=x RPV=5 }", "needs FROM, TO, AREA and RPV"),
    ("VIA cut { FROM=lower TO=nowhere AREA=0.04 RPV=5 }", "not both conductors"),
    ("VIA cut { FROM=lower TO=upper AREA=0 RPV=5 }", "AREA 0.0"),
    ("VIA cut { FROM=lower TO=upper AREA=0.04 RPV=-1 }", "RPV -1.0"),
    ("VIA cut { FROM=lower TO=upper AREA=0.04 RPV=5 }\nVIA cut { FROM=lower TO=upper AREA=0.04 RPV=5 }",
     "listed twice"),
    ("VIA cut FROM=lower", "unparsed"),
])
def test_garbled_via(line, message):
    with pytest.raises(StackError, match=message):
        parse_itf(SMALL_WITH_VIA + line + "\n")
