import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from ustor_quad.analysis import mirror_matching
from ustor_quad.analysis.mirror_matching import (FACTOR, MODEL_FILE, PARAMETERS, MatchingError, Mismatch, compare,
                                                 leg_sigma_pct, model_forms_missing, read_kit, read_kit_file,
                                                 read_values, read_values_file, unit_sigma_pct, within)
from ustor_quad.blocks import MIRROR
from ustor_quad.primitives.nmos_mirror import NmosMirror

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
VALUES = CASES / "mirror_matching_values.csv"
KIT = Mismatch(0.0039, 0.005, 4e-9, 2e-9)
LEGS = tuple(name for name, _ in MIRROR.legs)
GM_OVER_ID = 9.79
HEADER = "row,where,value,unit,netlist"


def kit_path(name):
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / name


def edited(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


def hand(leg):
    units = dict(MIRROR.legs)[leg]
    return leg_sigma_pct(unit_sigma_pct(KIT, MIRROR.width_um, MIRROR.length_um, GM_OVER_ID), units,
                         MIRROR.diode_units)


def csv_text(spreads, gm=GM_OVER_ID):
    lines = [HEADER, f"mirror_gm_over_id,typical,{gm!r},1/V,layout"]
    lines += [f'mirror_spread_{leg},"typical, sigma of 30 samples",{value!r},%,layout'
              for leg, value in spreads.items()]
    return "\n".join(lines) + "\n"


def scaled(factors):
    """Every leg at the hand value, those named scaled by their factor."""
    return {leg: hand(leg) * factors.get(leg, 1.0) for leg in LEGS}


def study_of(text):
    return compare(MIRROR, KIT, read_values(text, LEGS))


def run(capsys, *arguments):
    code = mirror_matching.main(list(arguments))
    out, err = capsys.readouterr()
    return code, out, err


# THE KIT
def test_the_kits_file_gives_the_four_numbers():
    path = mirror_matching.default_kit_file()
    assert path == kit_path("libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib")
    assert read_kit_file(path) == KIT


def test_the_kits_model_uses_the_parameters_as_the_estimate_takes_them():
    text = kit_path(MODEL_FILE).read_text()
    assert model_forms_missing(text) == []
    # each form stands in all six nmos branches (rfmode, pre_layout) of sg13_lv_nmos
    nmos = text[text.index(".subckt sg13_lv_nmos"):text.index(".subckt sg13_lv_pmos")]
    for form in mirror_matching.MODEL_FORMS:
        assert "".join(nmos.split()).count("".join(form.split())) == 6, form
    broken = text.replace("sg13g2_lv_nmos_delvto_mm/sqrt(m*l*w*1e12)", "sg13g2_lv_nmos_delvto_mm/sqrt(l*w*1e12)")
    assert model_forms_missing(broken) == [mirror_matching.MODEL_FORMS[2]]


def test_the_mirror_writes_every_unit_as_an_instance_of_its_own():
    # the estimate averages n independent draws of w and l too, which holds only for m = 1 instances
    devices = MIRROR.devices("")
    assert len([device for device in devices if not device.name.startswith("dummy")]) == MIRROR.units()
    for device in devices:
        assert "m" not in dict(device.params)
        assert dict(device.params)["ng"] == 1


@pytest.mark.parametrize("name, message", [
    ("mirror_matching_kit_no_dl.lib", "no .param sg13g2_lv_nmos_dl_mm"),
    ("mirror_matching_kit_commented.lib", "no .param sg13g2_lv_nmos_delvto_mm"),
    ("mirror_matching_kit_word.lib", "sg13g2_lv_nmos_factuo_mm: 'five_milli' is not a number"),
    ("mirror_matching_kit_empty.lib", "no .param " + ", ".join(PARAMETERS)),
])
def test_a_garbled_kit_file_fails(name, message):
    with pytest.raises(MatchingError, match=message.replace(".", r"\.")):
        read_kit_file(CASES / name)


@pytest.mark.parametrize("old, new, message", [
    ("= 4e-9\n.param sg13g2_lv_nmos_dl_mm", "= 4e-9\n.param sg13g2_lv_nmos_dw_mm = 5e-9\n.param sg13g2_lv_nmos_dl_mm",
     "sg13g2_lv_nmos_dw_mm is set twice"),
    ("0.0039", "-0.0039", "sg13g2_lv_nmos_delvto_mm = -0.0039 is not above zero"),
    ("0.0039", "1e999", "'1e999' is not finite"),
    ("0.0039", "'0.003*1.3'", "is not a number"),
    ("0.0039", "", "is not a number"),
])
def test_a_kit_file_with_a_bad_number_fails(old, new, message):
    text = "\n".join([f".param {PARAMETERS[0]} = 0.0039", f".param {PARAMETERS[1]} = 0.005",
                      f".param {PARAMETERS[2]} = 4e-9", f".param {PARAMETERS[3]} = 2e-9"])
    assert read_kit(text) == KIT
    with pytest.raises(MatchingError, match=message):
        read_kit(edited(text, old, new))


def test_spice_forms_of_the_kit_numbers_are_read():
    text = (f".PARAM {PARAMETERS[0].upper()}=3.9m {PARAMETERS[1]} = 5e-3\n"
            f".param {PARAMETERS[2]} = 4n\n+ {PARAMETERS[3]} = 0.002u\n"
            f"* .param {PARAMETERS[3]} = 7\n.param other = 'sg13g2_lv_nmos_dl_mm * 2'\n")
    got = read_kit(text)
    for name in ("a_vt_v_um", "a_factuo_um", "dw_m", "dl_m"):
        assert getattr(got, name) == pytest.approx(getattr(KIT, name), rel=1e-12)


def test_a_missing_kit_file_fails(tmp_path):
    with pytest.raises(MatchingError, match="no such file"):
        read_kit_file(tmp_path / "absent.lib")


# THE HAND CHECK
def test_the_hand_check_at_4_by_4_um():
    unit = unit_sigma_pct(KIT, 4.0, 4.0, 9.79)
    assert unit == pytest.approx(0.970, abs=0.005)
    assert leg_sigma_pct(unit, 1, 8) == pytest.approx(1.029, abs=0.005)
    # term by term: 9.79 * 3.9 mV / 4 um, 0.005 / 4 um, 4 nm / 4 um, 2 nm / 4 um
    assert unit == pytest.approx(100 * math.sqrt(0.00954525 ** 2 + 0.00125 ** 2 + 0.001 ** 2 + 0.0005 ** 2), rel=1e-12)


def test_the_leg_estimate_averages_the_leg_and_the_diode():
    assert leg_sigma_pct(1.0, 8, 8) == pytest.approx(0.5)
    assert leg_sigma_pct(1.0, 32, 8) == pytest.approx(math.sqrt(5 / 32))
    with pytest.raises(MatchingError):
        leg_sigma_pct(1.0, 0, 8)
    with pytest.raises(MatchingError, match="gm/Id"):
        unit_sigma_pct(KIT, 4.0, 4.0, 0.0)


def test_the_estimate_takes_the_mirrors_own_size():
    small = NmosMirror(width_um=2.0, length_um=2.0)
    study = compare(small, KIT, read_values(csv_text(scaled({})), LEGS))
    assert study.unit_pct == pytest.approx(unit_sigma_pct(KIT, 2.0, 2.0, GM_OVER_ID))
    assert study.unit_pct > 1.9


# THE COMPARISON
@pytest.mark.parametrize("factor, passes", [
    (1.0, True), (1.49, True), (1 / 1.49, True), (1.51, False), (1 / 1.51, False), (2.0, False), (0.5, False),
])
@pytest.mark.parametrize("leg", LEGS)
def test_a_leg_passes_within_a_factor_of_1_5(leg, factor, passes):
    study = study_of(csv_text(scaled({leg: factor})))
    assert study.passes is passes
    assert [comparison.passes for comparison in study.comparisons] == [name != leg or passes for name in LEGS]
    assert dict((c.leg, c.ratio) for c in study.comparisons)[leg] == pytest.approx(factor, rel=1e-12)
    if factor != 1.0:
        assert study.worst.leg == leg


def test_every_leg_at_twice_or_half_fails():
    for factor in (2.0, 0.5):
        study = study_of(csv_text({leg: hand(leg) * factor for leg in LEGS}))
        assert not study.passes
        assert not any(comparison.passes for comparison in study.comparisons)


def test_within_is_symmetric_in_the_factor():
    assert FACTOR == 1.5
    assert within(1.49) and within(1 / 1.49) and within(1.0)
    assert not within(1.51) and not within(1 / 1.51) and not within(2.0) and not within(0.5) and not within(0.0)


@pytest.mark.parametrize("high, low, worst", [
    (1.3, 1 / 1.4, "out4"), (1.4, 1 / 1.3, "out1"),  # the low one is further, then the high one
    (1.2, 1.45, "out4"), (1.45, 1.2, "out1"),
    (1 / 1.45, 1 / 1.2, "out1"), (1 / 1.2, 1 / 1.45, "out4"),
    (1.8, 1 / 2.5, "out4"), (2.5, 1 / 1.8, "out1"),
])
def test_the_worst_leg_is_the_ratio_furthest_from_one_either_way(high, low, worst):
    study = study_of(csv_text(scaled({"out1": high, "out4": low})))
    assert study.worst.leg == worst
    # the same two ratios on the legs swapped
    swapped = study_of(csv_text(scaled({"out1": low, "out4": high})))
    assert swapped.worst.leg == ("out1" if worst == "out4" else "out4")


def test_a_zero_sampled_sigma_is_the_worst_and_fails():
    study = study_of(csv_text(scaled({"out8": 0.0, "out1": 1.4})))
    assert study.worst.leg == "out8"
    assert not study.passes


# SIGNOFF'S VALUES
def test_the_values_fixture_is_read():
    sampled = read_values_file(VALUES, LEGS)
    assert sampled.gm_over_id == 9.79  # typical, not slow_hot or fast_cold
    assert sampled.spreads["out1"] == 1.1041453055667345
    assert sampled.spreads["outf"] == 0.32253293692629104
    assert set(sampled.spreads) == set(LEGS)
    assert set(sampled.samples.values()) == {30}
    assert sampled.netlists == ("layout",)


@pytest.mark.parametrize("name, message", [
    ("mirror_matching_values_no_leg.csv", "no row mirror_spread_out4 at typical"),
    ("mirror_matching_values_twice.csv", "more than one row mirror_spread_out8"),
    ("mirror_matching_values_header.csv", "the header is"),
    ("mirror_matching_values_word.csv", "line 8: mirror_spread_out2: '0.78 %' is not a number"),
])
def test_a_garbled_values_file_fails(name, message):
    with pytest.raises(MatchingError, match=message):
        read_values_file(CASES / name, LEGS)


@pytest.mark.parametrize("old, new, message", [
    ("mirror_gm_over_id,typical,9.79", "mirror_gm_over_id,slow,9.79", "no row mirror_gm_over_id at typical"),
    ("mirror_gm_over_id,typical,9.79,1/V,layout\n", "mirror_gm_over_id,typical,9.79,1/V,layout\n"
     "mirror_gm_over_id,typical,9.81,1/V,schematic\n", "2 rows mirror_gm_over_id at typical"),
    ("typical,9.79,1/V", "typical,-9.79,1/V", "mirror_gm_over_id = -9.79 is not above zero"),
    ("typical,9.79,1/V", "typical,9.79,%", r"mirror_gm_over_id is in '%', not '1/V'"),
    ("typical,9.79,1/V", "typical,nan,1/V", "'nan' is not finite"),
    ("typical,9.79,1/V", "typical,inf,1/V", "'inf' is not finite"),
    ("1.1041453055667345,%", "1e999,%", "mirror_spread_out1: '1e999' is not finite"),
    ("1.1041453055667345,%", "-1.1041453055667345,%", "mirror_spread_out1 is a negative sigma"),
    ("1.1041453055667345,%", ",%", "mirror_spread_out1: '' is not a number"),
    ("1.1041453055667345,%", "1.1041453055667345,mV", "mirror_spread_out1 is in 'mV'"),
    ("0.32253293692629104,%,layout", "0.32253293692629104,%", "4 fields, not 5"),
    ("mirror_spread_outf,", "mirror_spread_out16,", "mirror_spread_out16 is for no leg of the mirror"),
    ("sigma of 30 samples\",1.104", "sigma of 1 samples\",1.104", "mirror_spread_out1 is the sigma of 1 samples"),
])
def test_a_bad_row_fails(old, new, message):
    with pytest.raises(MatchingError, match=message):
        read_values(edited(VALUES.read_text(), old, new), LEGS)


def test_spread_rows_elsewhere_than_typical_pass_by():
    text = VALUES.read_text() + 'mirror_spread_out1,"slow_hot, sigma of 30 samples",7.5,%,layout\n'
    assert read_values(text, LEGS).spreads["out1"] == 1.1041453055667345
    # but a leg sampled only elsewhere is missing at typical
    text = edited(VALUES.read_text(), '"typical, sigma of 30 samples",1.104', '"slow_hot, sigma of 30 samples",1.104')
    with pytest.raises(MatchingError, match="no row mirror_spread_out1 at typical"):
        read_values(text, LEGS)


def test_empty_or_missing_values_fail(tmp_path):
    with pytest.raises(MatchingError, match="the header is None"):
        read_values("", LEGS)
    with pytest.raises(MatchingError, match="values line 2: unexpected end of data"):
        read_values(VALUES.read_text()[:VALUES.read_text().index("0.0416")] + '"0.0416', LEGS)
    with pytest.raises(MatchingError, match=r"header is \['row', 'where', 'value', 'unit'\]"):
        read_values(edited(VALUES.read_text(), "unit,netlist", "unit"), LEGS)
    with pytest.raises(MatchingError, match="no such file"):
        read_values_file(tmp_path / "values.csv", LEGS)


# THE COMMAND
def test_command_prints_the_table_and_passes(capsys):
    code, out, err = run(capsys, "--values", str(VALUES))
    assert (code, err) == (0, "")
    lines = out.splitlines()
    assert "A_VT = 0.0039 V um, A_factuo = 0.005 um, dw = 4e-09 m, dl = 2e-09 m" in out
    assert "gm/Id = 9.79 /V (typical, layout netlist); sampled sigma of 30 samples" in out
    assert "unit sigma = 0.9691 %" in out
    header = lines.index("leg    units   hand % sampled %  ratio")
    table = [line.split() for line in lines[header + 1:header + 6]]
    assert [row[:2] for row in table] == [["out1", "1"], ["out2", "2"], ["out4", "4"], ["out8", "8"], ["outf", "32"]]
    for row in table:
        assert float(row[2]) == pytest.approx(hand(row[0]), abs=1e-4)
        assert float(row[4]) == pytest.approx(float(row[3]) / float(row[2]), abs=2e-3)
    assert table[0][2:] == ["1.0279", "1.1041", "1.074"]
    assert "worst leg outf: ratio 0.842, within 1/1.5 to 1.5: yes" in out
    quarter = [line for line in lines if line.startswith("quarter code step:")]
    assert len(quarter) == 1
    assert "out1 (1 unit) sigma 1.1041 % sampled, 1.0279 % hand, against 25 % of its current" in quarter[0]


def test_command_fails_on_a_leg_outside_the_factor(capsys, tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(csv_text(scaled({"out2": 2.0, "outf": 1 / 1.6})))
    code, out, err = run(capsys, "--values", str(values))
    assert code == 1
    assert "worst leg out2: ratio 2.000, within 1/1.5 to 1.5: no" in out
    assert "outside x1.5" in out
    assert err == "mirror_matching: legs out2, outf are outside a factor of 1.5 of the hand estimate\n"


@pytest.mark.parametrize("values, kit_file, message", [
    ("mirror_matching_values_no_leg.csv", None, "no row mirror_spread_out4 at typical with a sampled sigma"),
    ("mirror_matching_values_twice.csv", None, "more than one row mirror_spread_out8"),
    ("mirror_matching_values_header.csv", None, "the header is"),
    ("mirror_matching_values_word.csv", None, "'0.78 %' is not a number"),
    ("absent.csv", None, "absent.csv: no such file"),
    ("mirror_matching_values.csv", "mirror_matching_kit_no_dl.lib", "no .param sg13g2_lv_nmos_dl_mm"),
    ("mirror_matching_values.csv", "mirror_matching_kit_word.lib", "'five_milli' is not a number"),
    ("mirror_matching_values.csv", "mirror_matching_kit_empty.lib", "no .param sg13g2_lv_nmos_delvto_mm"),
    ("mirror_matching_values.csv", "absent.lib", "absent.lib: no such file"),
])
def test_command_fails_with_one_line(capsys, values, kit_file, message):
    arguments = ["--values", str(CASES / values)]
    if kit_file:
        arguments += ["--kit-file", str(CASES / kit_file)]
    code, out, err = run(capsys, *arguments)
    assert code == 1
    assert out == ""
    assert err.startswith("mirror_matching: ")
    assert message in err
    assert err.count("\n") == 1 and err.endswith("\n")


def test_command_takes_the_kit_file_given(capsys, tmp_path):
    kit = tmp_path / "kit.lib"
    values = (0.0078, 0.005, 4e-9, 2e-9)
    kit.write_text("\n".join(f".param {name} = {value}" for name, value in zip(PARAMETERS, values)))
    code, out, _ = run(capsys, "--values", str(VALUES), "--kit-file", str(kit))
    assert code == 1  # twice the threshold mismatch puts every leg near half the hand figure
    assert "A_VT = 0.0078 V um" in out


def test_command_without_pdk_root_fails(capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    code, out, err = run(capsys, "--values", str(VALUES))
    assert (code, out) == (1, "")
    assert err == "mirror_matching: PDK_ROOT is not set\n"


def test_command_runs_as_a_module():
    done = subprocess.run([sys.executable, "-m", "ustor_quad.analysis.mirror_matching", "--values", str(VALUES)],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stderr
    assert "worst leg outf" in done.stdout
