import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from ustor_quad.benches import hybrid_sp, mirror_dc
from ustor_quad.benches.hybrid_sp import BenchError, subckt_ports
from ustor_quad.benches.mirror_dc import Legs, deck_text, figures, find_mirror, read_values
from ustor_quad.blocks import MIRROR

from spice_text import cards

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
CELL = "nmos_mirror"
SCHEMATIC = ROOT / "views" / "nmos_mirror.spice"
SUBCKT_LINE = ".subckt nmos_mirror ref out1 out2 out4 out8 outf vss"
LOG = (CASES / "mirror_dc_log.txt").read_text()
LEGS = Legs(8, (("out1", 1), ("out2", 2), ("out4", 4), ("out8", 8), ("outf", 32)))
NAMES = ("out1", "out2", "out4", "out8", "outf")
IREF_A = 50e-6
SETTINGS = ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_CORNER")


def ideal_a(leg):
    return dict(LEGS.legs)[leg] / 8 * IREF_A


def as_dict(results):
    names = [name for name, _ in results]
    assert len(set(names)) == len(names)
    return dict(results)


def test_legs_are_the_registered_mirror():
    assert Legs.of(MIRROR) == LEGS
    assert LEGS.names == NAMES
    assert MIRROR.ports == ("ref", *NAMES, "vss")
    assert LEGS.ideal_ua("out1", 50.0) == 6.25
    assert LEGS.ideal_ua("outf", 50.0) == 200.0


# READ VALUES
def test_read_values_of_a_good_log():
    values = read_values(LOG, LEGS)
    assert set(values) == set(mirror_dc.wanted_values(LEGS))
    assert len(values) == 3 * len(NAMES) + 2
    assert values["i_out1_0"] == 6.249925181307e-06
    assert values["i_outf_0"] == 1.999976058018e-04
    assert values["i_out4_low"] == 2.467606629110e-05
    assert values["i_out8_high"] == 5.060894318189e-05
    assert values["vgs_0"] == 3.925792711943e-01
    assert values["vgs_step"] == 3.935949384701e-01


def mark_lines(name):
    return [line for line in LOG.splitlines() if line.startswith(f"{mirror_dc.PREFIX}{name} = ")]


@pytest.mark.parametrize("name", ["i_out1_0", "i_outf_low", "i_out2_high", "vgs_0", "vgs_step"])
def test_read_values_refuses_a_missing_value(name):
    [line] = mark_lines(name)
    log = LOG.replace(line + "\n", "")
    assert name not in log
    with pytest.raises(BenchError, match=f"the log lacks {name}"):
        read_values(log, LEGS)


@pytest.mark.parametrize("name", ["i_out4_0", "vgs_step"])
def test_read_values_refuses_a_value_printed_twice(name):
    [line] = mark_lines(name)
    with pytest.raises(BenchError, match=f"{name} is printed twice"):
        read_values(LOG.replace(line, f"{line}\n{line}"), LEGS)
    # the same name twice is refused even when the two values agree with nothing else in the log
    with pytest.raises(BenchError, match="printed twice"):
        read_values(LOG + f"{mirror_dc.PREFIX}{name} = 1e-6\n", LEGS)


@pytest.mark.parametrize("word", ["abc", "6.2e-6A", "1,5", "--", "nan", "NaN", "-nan", "inf", "-inf"])
def test_read_values_refuses_a_value_that_is_no_finite_number(word):
    [line] = mark_lines("i_out2_0")
    with pytest.raises(BenchError, match="i_out2_0"):
        read_values(LOG.replace(line, f"{mirror_dc.PREFIX}i_out2_0 = {word}"), LEGS)


@pytest.mark.parametrize("bad", ["mirror_i_out1_0", "mirror_i_out1_0 =", "mirror_i_out1_0 = 6.25E-06 A",
                                 "mirror_i_out1_0 6.25E-06", "mirror_i_out1_0 = 1_0"])
def test_read_values_refuses_a_line_with_the_wrong_word_count(bad):
    [line] = mark_lines("i_out1_0")
    with pytest.raises(BenchError, match="unreadable line"):
        read_values(LOG.replace(line, bad), LEGS)


def test_read_values_refuses_a_name_it_does_not_print():
    with pytest.raises(BenchError, match="i_out3_0 is not a value of this bench"):
        read_values(LOG + "mirror_i_out3_0 = 1e-6\n", LEGS)


@pytest.mark.parametrize("log", ["", "\n\n", "Note: No compatibility mode selected!\nCircuit: * mirror_dc\n"])
def test_read_values_refuses_a_log_with_no_values(log):
    with pytest.raises(BenchError, match="the log lacks i_out1_0"):
        read_values(log, LEGS)


# FIGURES
def values_for(errors_pct=None, slopes_pct=None, vgs_0=0.4, vgs_step=0.401):
    """Leg currents with the given errors against their ideal, and drains whose high less low current is the
    given share of the ideal."""
    errors_pct = errors_pct or {}
    slopes_pct = slopes_pct or {}
    values = {}
    for leg in NAMES:
        current = ideal_a(leg) * (1 + errors_pct.get(leg, 0.0) / 100)
        half_step = ideal_a(leg) * slopes_pct.get(leg, 2.0) / 100 / 2
        values |= {f"i_{leg}_0": current, f"i_{leg}_low": current - half_step, f"i_{leg}_high": current + half_step}
    return values | {"vgs_0": vgs_0, "vgs_step": vgs_step}


def test_figures_names_in_order():
    assert [name for name, _ in figures(values_for(), LEGS, 50.0)] == [
        "ratio_error_pct", "error_out1_pct", "error_out2_pct", "error_out4_pct", "error_out8_pct", "error_outf_pct",
        "drain_pct_per_100mv", "vgs_v", "gm_over_id"]


def test_figures_give_the_exact_errors():
    errors = {"out1": 0.25, "out2": -0.125, "out4": 0.0, "out8": 0.375, "outf": -0.0625}
    results = as_dict(figures(values_for(errors), LEGS, 50.0))
    for leg, error in errors.items():
        assert results[f"error_{leg}_pct"] == pytest.approx(error, abs=1e-9)
    assert results["ratio_error_pct"] == pytest.approx(0.375, abs=1e-9)
    assert results["vgs_v"] == 0.4


def test_figures_errors_by_hand():
    values = values_for()
    values |= {"i_out1_0": 6.3e-6, "i_out2_0": 12.4e-6, "i_outf_0": 201e-6}
    results = as_dict(figures(values, LEGS, 50.0))
    assert results["error_out1_pct"] == pytest.approx(100 * (6.3 / 6.25 - 1), rel=1e-12)  # +0.8
    assert results["error_out2_pct"] == pytest.approx(100 * (12.4 / 12.5 - 1), rel=1e-12)  # -0.8
    assert results["error_outf_pct"] == pytest.approx(0.5, rel=1e-12)
    assert results["ratio_error_pct"] == pytest.approx(0.8, rel=1e-12)


def test_figures_ideal_follows_iref():
    # 20 uA into the diode: out4 ideally carries 10 uA
    values = values_for()
    values |= {f"i_{leg}_0": dict(LEGS.legs)[leg] / 8 * 20e-6 for leg in NAMES}
    values["i_out4_0"] = 10.1e-6
    results = as_dict(figures(values, LEGS, 20.0))
    assert results["error_out4_pct"] == pytest.approx(1.0, rel=1e-12)
    assert results["error_out1_pct"] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("errors, worst", [
    ({"out1": 0.5, "out4": -0.7}, 0.7),
    ({"out1": -0.7, "out4": 0.5}, 0.7),
    ({"out1": 0.7, "out4": -0.5}, 0.7),
    ({"out1": -0.5, "out4": 0.7}, 0.7),
    ({"out2": -0.3, "outf": -0.2}, 0.3),
])
def test_ratio_error_takes_the_largest_magnitude(errors, worst):
    results = as_dict(figures(values_for(errors), LEGS, 50.0))
    assert results["ratio_error_pct"] == pytest.approx(worst, abs=1e-9)
    assert results["ratio_error_pct"] > 0
    for leg, error in errors.items():
        assert results[f"error_{leg}_pct"] == pytest.approx(error, abs=1e-9)


@pytest.mark.parametrize("slopes, worst", [
    ({"out1": 3.0, "out4": -4.0}, -4.0),
    ({"out1": -4.0, "out4": 3.0}, -4.0),
    ({"out1": 4.0, "out4": -3.0}, 4.0),
    ({"out1": -3.0, "out4": 4.0}, 4.0),
    ({"out2": 2.5, "out8": 2.6}, 2.6),
])
def test_drain_sensitivity_takes_the_largest_magnitude_with_its_sign(slopes, worst):
    # every other leg moves 1 % between the two drain voltages
    slopes = {leg: 1.0 for leg in NAMES} | slopes
    results = as_dict(figures(values_for(slopes_pct=slopes), LEGS, 50.0))
    assert results["drain_pct_per_100mv"] == pytest.approx(worst, rel=1e-9)


def test_drain_sensitivity_by_hand():
    # the drains move 50 mV down and up, 100 mV in all: the change is the figure itself
    values = {**values_for(slopes_pct={leg: 0.0 for leg in NAMES}), "i_out8_low": 49.0e-6, "i_out8_high": 51.5e-6}
    results = as_dict(figures(values, LEGS, 50.0))
    assert results["drain_pct_per_100mv"] == pytest.approx(100 * 2.5e-6 / 50e-6, rel=1e-12)  # 5 %


@pytest.mark.parametrize("current", [0.0, -1e-9, -6.25e-6])
@pytest.mark.parametrize("leg", ["out1", "outf"])
def test_figures_refuse_a_leg_with_no_current(leg, current):
    values = values_for() | {f"i_{leg}_0": current}
    with pytest.raises(BenchError, match=f"leg {leg} carries"):
        figures(values, LEGS, 50.0)


@pytest.mark.parametrize("vgs_step", [0.4, 0.3999, 0.1])
def test_figures_refuse_a_diode_voltage_that_does_not_rise(vgs_step):
    with pytest.raises(BenchError, match="moved"):
        figures(values_for(vgs_0=0.4, vgs_step=vgs_step), LEGS, 50.0)


@pytest.mark.parametrize("vgs_0, vgs_step", [(0.4, 0.401), (0.39258, 0.393596), (0.6, 0.6026)])
def test_gm_over_id_by_hand(vgs_0, vgs_step):
    results = as_dict(figures(values_for(vgs_0=vgs_0, vgs_step=vgs_step), LEGS, 50.0))
    # the largest leg's 2 % per 100 mV of drain is its gds/Id, 0.2 /V, taken off the diode's step
    assert results["gm_over_id"] == pytest.approx(math.log(1.01) / (vgs_step - vgs_0) - 0.2, rel=1e-9)
    assert results["vgs_v"] == vgs_0


def test_figures_of_the_good_log():
    results = as_dict(figures(read_values(LOG, LEGS), LEGS, 50.0))
    assert results["error_out1_pct"] == pytest.approx(100 * (6.249925181307e-06 / 6.25e-6 - 1), rel=1e-9)
    assert results["error_outf_pct"] == pytest.approx(100 * (1.999976058018e-04 / 200e-6 - 1), rel=1e-9)
    assert results["ratio_error_pct"] == pytest.approx(0.0011971, rel=1e-4)
    slope_out1 = 100 * (6.326117897736e-06 - 6.169016572775e-06) / 6.25e-6
    assert results["drain_pct_per_100mv"] == pytest.approx(slope_out1, rel=1e-9)
    assert results["vgs_v"] == 3.925792711943e-01
    output = (2.024357727276e-04 - 1.974085303288e-04) / (0.1 * 1.999976058018e-04)
    assert results["gm_over_id"] == pytest.approx(math.log(1.01) / (3.935949384701e-01 - 3.925792711943e-01) - output,
                                                  rel=1e-9)


# DECK
def deck_cards(text):
    return [words for words in cards(text) if words[0].lower() not in ("let", "print", "set", "alter", "op")]


def test_deck_text_holds_an_ammeter_and_an_e_source_per_leg(tmp_path):
    text = deck_text("mirror_dc nmos_mirror tt", tmp_path / "header.spice", tmp_path / "cells.spice", CELL,
                     MIRROR.ports, LEGS, 50.0)
    lines = text.splitlines()
    assert lines[0] == "* mirror_dc nmos_mirror tt"
    assert f".include {tmp_path / 'header.spice'}" in lines
    assert f".include {tmp_path / 'cells.spice'}" in lines
    assert lines.index(f".include {tmp_path / 'header.spice'}") < lines.index(f".include {tmp_path / 'cells.spice'}")
    elements = deck_cards(text)

    [iref] = [words for words in elements if words[0].lower() == "iref"]
    assert iref[:4] == ["Iref", "0", "ref", "dc"] and len(iref) == 5
    assert iref[4].lower().endswith("u") and float(iref[4][:-1]) == 50.0

    [instance] = [words for words in elements if words[0].lower().startswith("x")]
    assert instance == ["Xdut", "ref", "out1", "out2", "out4", "out8", "outf", "0", CELL]

    e_sources = [words for words in elements if words[0].lower().startswith("e")]
    ammeters = [words for words in elements if words[0].lower().startswith("v")]
    assert len(e_sources) == len(ammeters) == len(NAMES)
    assert len(elements) == 2 + 2 * len(NAMES)
    for leg in NAMES:
        # the ammeter runs from the E source's output to the leg's drain, at zero volts
        [ammeter] = [words for words in ammeters if words[2] == leg]
        assert ammeter[0].lower() == f"v_{leg}" and ammeter[3:] == ["dc", "0"]
        # the E source puts the diode's voltage on that output, against ground
        [source] = [words for words in e_sources if words[1] == ammeter[1]]
        assert source[2:] == ["0", "ref", "0", "1"]
        assert ammeter[1] not in ("0", "ref", *NAMES)
    # no source holds the diode's own voltage: only iref drives it
    assert not [words for words in e_sources + ammeters if "ref" in words[1:3]]


def test_deck_text_runs_op_four_times_and_echoes_every_value(tmp_path):
    text = deck_text("t", tmp_path / "h", tmp_path / "n", CELL, MIRROR.ports, LEGS, 50.0)
    lines = text.splitlines()
    control = lines[lines.index(".control") + 1:lines.index(".endc")]
    assert sum(line == "op" for line in control) == 4
    printed = [line.split()[1] for line in control if line.startswith("print")]
    assert sorted(printed) == sorted(mirror_dc.PREFIX + name for name in mirror_dc.wanted_values(LEGS))
    assert control[0] == "set numdgt=12"
    for leg in NAMES:
        assert f"alter v_{leg} dc = 0.05" in control  # drain 50 mV below the diode
        assert f"alter v_{leg} dc = -0.05" in control  # drain 50 mV above it
        assert f"alter v_{leg} dc = 0" in control
        assert control.index(f"alter v_{leg} dc = 0") < control.index(f"alter iref dc = {50.0 * 1.01}u")
    assert text.endswith(".endc\n.end\n")


def reordered(text, ports):
    return text.replace(SUBCKT_LINE, f".subckt {CELL} {' '.join(ports)}")


def test_deck_text_maps_vss_to_ground_in_the_netlist_port_order(tmp_path):
    order = ("vss", "out8", "ref", "out1", "outf", "out2", "out4")
    netlist = reordered(SCHEMATIC.read_text(), order)
    ports = subckt_ports(netlist, CELL)
    assert ports == order
    text = deck_text("t", tmp_path / "h", tmp_path / "n", CELL, ports, LEGS, 50.0)
    [instance] = [line for line in text.splitlines() if line.startswith("Xdut")]
    assert instance.split() == ["Xdut", "0", "out8", "ref", "out1", "outf", "out2", "out4", CELL]
    assert not [words for words in deck_cards(text) if "vss" in words]


# RUN WITH A STAND-IN NGSPICE
@pytest.fixture
def settings(tmp_path, monkeypatch):
    """A complete environment: the schematic's copy, an empty header and a run folder."""
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SCHEMATIC.read_text())
    header = tmp_path / "header.spice"
    header.write_text("* no models: ngspice is not run\n")
    folder = tmp_path / "run"
    folder.mkdir()
    values = {"SIGNOFF_NETLIST": netlist, "SIGNOFF_HEADER": header, "SIGNOFF_DIR": folder, "SIGNOFF_CORNER": "typical"}
    for name, value in values.items():
        monkeypatch.setenv(name, str(value))
    return values


@pytest.fixture
def stand_in(monkeypatch):
    """ngspice replaced by one that leaves the good log; the decks it is given are kept."""
    decks = []

    def run_ngspice(folder, deck):
        decks.append(deck.read_text())
        (folder / hybrid_sp.LOG).write_text(LOG)
        return folder / hybrid_sp.OUTPUT

    monkeypatch.setattr(mirror_dc, "run_ngspice", run_ngspice)
    return decks


def test_run_with_a_stand_in(settings, stand_in):
    results = mirror_dc.run(CELL)
    assert results == figures(read_values(LOG, LEGS), LEGS, 50.0)
    [deck] = stand_in
    assert (settings["SIGNOFF_DIR"] / mirror_dc.DECK).read_text() == deck
    assert deck.splitlines()[0] == "* mirror_dc nmos_mirror typical"
    assert f".include {settings['SIGNOFF_NETLIST']}" in deck.splitlines()


def test_run_uses_the_netlist_port_order(settings, stand_in):
    netlist = settings["SIGNOFF_NETLIST"]
    netlist.write_text(reordered(netlist.read_text(), ("out4", "vss", "outf", "ref", "out8", "out2", "out1")))
    mirror_dc.run(CELL)
    [deck] = stand_in
    [instance] = [line for line in deck.splitlines() if line.startswith("Xdut")]
    assert instance.split() == ["Xdut", "out4", "0", "outf", "ref", "out8", "out2", "out1", CELL]


def test_run_includes_absolute_paths(settings, stand_in, monkeypatch):
    # ngspice runs in the run folder, so relative settings must be resolved first
    monkeypatch.chdir(settings["SIGNOFF_NETLIST"].parent)
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_DIR", "run")
    mirror_dc.run(CELL)
    [deck] = stand_in
    assert f".include {settings['SIGNOFF_HEADER'].resolve()}" in deck.splitlines()
    assert f".include {settings['SIGNOFF_NETLIST'].resolve()}" in deck.splitlines()


def test_run_passes_iref_on(settings, stand_in):
    # the stand-in's log was taken at 50 uA, so against 25 uA every leg carries twice its ideal
    results = as_dict(mirror_dc.run(CELL, 25.0))
    assert results["error_out1_pct"] == pytest.approx(100 * (6.249925181307 / 3.125 - 1), rel=1e-9)
    [deck] = stand_in
    assert "Iref 0 ref dc 25.0u" in deck.splitlines()
    assert "alter iref dc = 25.25u" in deck.splitlines()


def test_run_refuses_a_missing_log(settings, monkeypatch):
    monkeypatch.setattr(mirror_dc, "run_ngspice", lambda folder, deck: folder / hybrid_sp.OUTPUT)
    with pytest.raises(BenchError, match="ngspice left no log"):
        mirror_dc.run(CELL)


# RUN ERRORS
@pytest.mark.parametrize("name", SETTINGS)
@pytest.mark.parametrize("empty", [False, True])
def test_run_refuses_a_missing_setting(settings, stand_in, monkeypatch, name, empty):
    if empty:
        monkeypatch.setenv(name, "")
    else:
        monkeypatch.delenv(name)
    with pytest.raises(BenchError, match=f"{name} is not set"):
        mirror_dc.run(CELL)
    assert not stand_in


@pytest.mark.parametrize("name", ["SIGNOFF_NETLIST", "SIGNOFF_HEADER"])
def test_run_refuses_a_missing_file(settings, stand_in, name):
    settings[name].unlink()
    with pytest.raises(BenchError, match="no such file"):
        mirror_dc.run(CELL)
    assert not stand_in


def test_run_refuses_a_missing_folder(settings, stand_in):
    settings["SIGNOFF_DIR"].rmdir()
    with pytest.raises(BenchError, match="no such folder"):
        mirror_dc.run(CELL)
    assert not stand_in


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace(SUBCKT_LINE, ".subckt nmos_mirror_2 ref out1 out2 out4 out8 outf vss"),
     "no .subckt nmos_mirror"),
    (lambda text: "* nothing here\n", "no .subckt nmos_mirror"),
    (lambda text: text.replace(SUBCKT_LINE, ".subckt nmos_mirror ref out1 out2 out4 outf vss"), "lacks the port.*out8"),
    (lambda text: text.replace(SUBCKT_LINE, ".subckt nmos_mirror ref out1 out2 out4 out8 outf"), "lacks the port.*vss"),
    (lambda text: text.replace(SUBCKT_LINE, SUBCKT_LINE + " vdd"), "has ports"),
    (lambda text: text.replace(SUBCKT_LINE, SUBCKT_LINE.replace("out8", "out8 out8")), "has ports"),
])
def test_run_refuses_a_netlist_with_the_wrong_subckt(settings, stand_in, edit, message):
    netlist = settings["SIGNOFF_NETLIST"]
    netlist.write_text(edit(netlist.read_text()))
    with pytest.raises(BenchError, match=message):
        mirror_dc.run(CELL)
    assert not stand_in


@pytest.mark.parametrize("iref", [0.0, -50.0, float("nan")])
def test_run_refuses_a_bad_iref(settings, stand_in, iref):
    with pytest.raises(BenchError, match="iref"):
        mirror_dc.run(CELL, iref)
    assert not stand_in


def test_find_mirror():
    assert find_mirror(CELL) is MIRROR
    with pytest.raises(BenchError, match="quad_hybrid is not an NMOS mirror"):
        find_mirror("quad_hybrid")
    with pytest.raises(BenchError, match="guard_ring is not an NMOS mirror"):
        find_mirror("guard_ring")
    with pytest.raises(BenchError, match="no cell nmos_mirror_2 in the registry"):
        find_mirror("nmos_mirror_2")


@pytest.mark.parametrize("cell, message", [("quad_hybrid", "not an NMOS mirror"), ("no_such_cell", "no cell")])
def test_run_refuses_a_cell_that_is_no_mirror(settings, stand_in, cell, message):
    with pytest.raises(BenchError, match=message):
        mirror_dc.run(cell)
    assert not stand_in


# MAIN
def test_main_prints_the_figures(settings, stand_in, capsys):
    assert mirror_dc.main(["--cell", CELL]) == 0
    out, err = capsys.readouterr()
    assert err == ""
    printed = [line.split(" = ") for line in out.splitlines()]
    expected = figures(read_values(LOG, LEGS), LEGS, 50.0)
    assert [name for name, _ in printed] == [name for name, _ in expected]
    for (_, word), (_, value) in zip(printed, expected):
        assert float(word) == pytest.approx(value, rel=1e-9)


@pytest.mark.parametrize("argv, edit, message", [
    (["--cell", CELL], lambda settings, monkeypatch: monkeypatch.delenv("SIGNOFF_CORNER"), "SIGNOFF_CORNER is not set"),
    (["--cell", CELL], lambda settings, monkeypatch: settings["SIGNOFF_HEADER"].unlink(), "no such file"),
    (["--cell", "quad_hybrid"], lambda settings, monkeypatch: None, "quad_hybrid is not an NMOS mirror"),
    (["--cell", "no_such_cell"], lambda settings, monkeypatch: None, "no cell no_such_cell"),
    (["--cell", CELL, "--iref", "0"], lambda settings, monkeypatch: None, "iref 0.0 uA"),
    (["--cell", CELL], lambda settings, monkeypatch: settings["SIGNOFF_NETLIST"].write_text("* empty\n"),
     "no .subckt nmos_mirror"),
])
def test_main_reports_an_error(settings, stand_in, capsys, monkeypatch, argv, edit, message):
    edit(settings, monkeypatch)
    assert mirror_dc.main(argv) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert err.startswith("mirror_dc: ") and message in err
    assert len(err.splitlines()) == 1


def test_main_reports_an_ngspice_failure(settings, capsys, monkeypatch):
    def failing(folder, deck):
        raise BenchError("ngspice exited with 1")

    monkeypatch.setattr(mirror_dc, "run_ngspice", failing)
    assert mirror_dc.main(["--cell", CELL]) == 1
    assert capsys.readouterr().err == "mirror_dc: ngspice exited with 1\n"


def test_main_reports_a_netlist_that_is_not_text(settings, stand_in, capsys):
    settings["SIGNOFF_NETLIST"].write_bytes(b"\xff\xfe" + SCHEMATIC.read_bytes())
    assert mirror_dc.main(["--cell", CELL]) == 1
    assert capsys.readouterr().err.startswith("mirror_dc: ")


# REAL SIMULATIONS
def kit_header(folder):
    models = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models")
    header = folder / "header.spice"
    header.write_text(f".lib {models / 'cornerMOSlv.lib'} mos_tt\n.temp 27\n.param vdd=1.2\n")
    return header


def simulate(folder, netlist, monkeypatch):
    """The bench through mirror_dc.run on a netlist, in a folder of its own."""
    folder.mkdir()
    for name, value in (("SIGNOFF_NETLIST", netlist), ("SIGNOFF_HEADER", kit_header(folder)),
                        ("SIGNOFF_DIR", folder), ("SIGNOFF_CORNER", "typical")):
        monkeypatch.setenv(name, str(value))
    return as_dict(mirror_dc.run(CELL))


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    with pytest.MonkeyPatch.context() as monkeypatch:
        return simulate(tmp_path_factory.mktemp("schematic") / "run", SCHEMATIC, monkeypatch)


@pytest.fixture(scope="module")
def unit(tmp_path_factory):
    """One unit diode-connected at its share of iref, with the PSP model's own op point."""
    folder = tmp_path_factory.mktemp("unit")
    kit_header(folder)
    names = {"gm": "@n.xu.nsg13_lv_nmos[gm]", "gds": "@n.xu.nsg13_lv_nmos[gds]",
             "ids": "@n.xu.nsg13_lv_nmos[ids]", "vg": "v(g)"}
    deck = folder / "unit.sp"
    deck.write_text("\n".join([
        "* one mirror unit as a diode", f".include {folder / 'header.spice'}",
        f"I1 0 g dc {50 / 8}u", "XU g g 0 0 sg13_lv_nmos w=4u l=4u ng=1",
        ".control", "op",
        *(line for name, expression in names.items()
          for line in (f"let {name} = {expression}", f'echo "UNIT {name} $&{name}"')),
        ".endc", ".end", ""]))
    hybrid_sp.run_ngspice(folder, deck)
    values = {}
    for line in (folder / hybrid_sp.LOG).read_text().splitlines():
        words = line.split()
        if words[:1] == ["UNIT"]:
            values[words[1]] = float(words[2])
    assert set(values) == set(names)
    return values


def test_schematic_meets_its_ratios(schematic):
    for leg in NAMES:
        assert abs(schematic[f"error_{leg}_pct"]) < 0.01
    assert schematic["ratio_error_pct"] < 0.01
    assert schematic["ratio_error_pct"] == max(abs(schematic[f"error_{leg}_pct"]) for leg in NAMES)
    assert 1 < schematic["drain_pct_per_100mv"] < 5
    assert 0.3 < schematic["vgs_v"] < 0.5


def test_unit_op_point_is_sane(unit):
    assert unit["ids"] == pytest.approx(50e-6 / 8, rel=1e-3)
    assert unit["gm"] > 0 and unit["gds"] > 0
    assert 0.3 < unit["vg"] < 0.5


def test_gm_over_id_agrees_with_one_unit(schematic, unit):
    assert schematic["gm_over_id"] == pytest.approx(unit["gm"] / unit["ids"], rel=0.03)
    assert schematic["vgs_v"] == pytest.approx(unit["vg"], abs=1e-3)


def test_gm_over_id_is_the_units_gm_over_id_within_1_pct(schematic, unit):
    assert schematic["gm_over_id"] == pytest.approx(unit["gm"] / unit["ids"], rel=0.01)


def test_schematic_in_another_port_order(tmp_path, monkeypatch, schematic):
    netlist = tmp_path / "reordered.spice"
    netlist.write_text(reordered(SCHEMATIC.read_text(), ("vss", "outf", "out8", "out4", "out2", "out1", "ref")))
    results = simulate(tmp_path / "run", netlist, monkeypatch)
    assert results == pytest.approx(schematic, rel=1e-9, abs=1e-12)


def test_bench_catches_an_extra_unit(tmp_path, monkeypatch):
    text = SCHEMATIC.read_text()
    extra = "Xout1_extra out1 ref vss vss sg13_lv_nmos w=4e-06 l=4e-06 ng=1\n"
    netlist = tmp_path / "extra.spice"
    netlist.write_text(text.replace(".ends nmos_mirror", extra + ".ends nmos_mirror"))
    assert sum(line.split()[1:2] == ["out1"] for line in netlist.read_text().splitlines()) == 2
    results = simulate(tmp_path / "run", netlist, monkeypatch)
    assert results["error_out1_pct"] == pytest.approx(100, abs=3)
    assert results["ratio_error_pct"] == results["error_out1_pct"]
    for leg in ("out2", "out4", "out8", "outf"):
        assert abs(results[f"error_{leg}_pct"]) < 0.01


def test_bench_catches_swapped_legs(tmp_path, monkeypatch):
    swap = {"out2": "out4", "out4": "out2"}
    lines = []
    for line in SCHEMATIC.read_text().splitlines():
        words = line.split()
        if words and not line.startswith((".", "*")):
            line = " ".join([words[0], swap.get(words[1], words[1]), *words[2:]])
        lines.append(line)
    netlist = tmp_path / "swapped.spice"
    netlist.write_text("\n".join(lines) + "\n")
    assert subckt_ports(netlist.read_text(), CELL) == MIRROR.ports
    results = simulate(tmp_path / "run", netlist, monkeypatch)
    assert results["error_out2_pct"] == pytest.approx(100, abs=3)  # four units where two belong
    assert results["error_out4_pct"] == pytest.approx(-50, abs=1.5)  # two where four belong
    assert results["ratio_error_pct"] == pytest.approx(100, abs=3)
    for leg in ("out1", "out8", "outf"):
        assert abs(results[f"error_{leg}_pct"]) < 0.01


def test_header_without_models_fails(tmp_path, monkeypatch):
    folder = tmp_path / "run"
    folder.mkdir()
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.2\n")
    for name, value in (("SIGNOFF_NETLIST", SCHEMATIC), ("SIGNOFF_HEADER", header), ("SIGNOFF_DIR", folder),
                        ("SIGNOFF_CORNER", "typical")):
        monkeypatch.setenv(name, str(value))
    with pytest.raises(BenchError, match="ngspice"):
        mirror_dc.run(CELL)


def test_module_as_signoff_runs_it(tmp_path, schematic):
    # the command line signoff gives, in a folder of its own; the printed figures are the run's
    folder = tmp_path / "run"
    folder.mkdir()
    environment = dict(os.environ) | {
        "SIGNOFF_NETLIST": str(SCHEMATIC), "SIGNOFF_HEADER": str(kit_header(tmp_path)), "SIGNOFF_DIR": str(folder),
        "SIGNOFF_CORNER": "typical"}
    done = subprocess.run([sys.executable, "-m", "ustor_quad.benches.mirror_dc", "--cell", CELL], cwd=ROOT,
                          env=environment, capture_output=True, text=True, check=False)
    assert done.returncode == 0, done.stderr
    assert done.stderr == ""
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert list(printed) == list(schematic)
    for name, value in schematic.items():
        assert float(printed[name]) == pytest.approx(value, rel=1e-9, abs=1e-12)
    assert (folder / mirror_dc.DECK).is_file() and (folder / ".spiceinit").is_file()


# NETLIST
def test_run_refuses_a_netlist_with_an_end_card(settings, stand_in):
    settings["SIGNOFF_NETLIST"].write_text(SCHEMATIC.read_text() + ".end\n")
    with pytest.raises(BenchError, match="holds an .end card"):
        mirror_dc.run(CELL)


def test_run_refuses_a_cell_defined_twice(settings, stand_in):
    settings["SIGNOFF_NETLIST"].write_text(SCHEMATIC.read_text() * 2)
    with pytest.raises(BenchError, match="defines .subckt nmos_mirror 2 times"):
        mirror_dc.run(CELL)
