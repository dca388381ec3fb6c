"""Model benches: parameter files, the converter fit and segment errors on known answers."""

import math
from pathlib import Path

import pytest

from nooktrim import converter_start, design, fullscale, layout_gradient, modelbench, ngspice, parameters

TERMS = {"r_unit": 1600.0, "k_copy": 0.998, "a1": 4.0e-4, "a2": 1.5e-6}


def write_file(tmp_path, errors=None, corner="ss_cold", sample="3", t_wake_us=12.5):
    errors = [0.001 * (k - 9) for k in range(parameters.SEGMENTS)] if errors is None else errors
    return parameters.write(tmp_path / "model.params", corner, sample, TERMS["r_unit"], TERMS["k_copy"],
                            TERMS["a1"], TERMS["a2"], t_wake_us, errors, source="test")


def test_parameter_file_reads_back_what_was_written(tmp_path):
    values = parameters.read(write_file(tmp_path))
    assert values["corner"] == "ss_cold"
    assert values["sample"] == "3"
    assert values["r_unit"] == 1600.0
    assert values["t_wake_us"] == 12.5
    assert values["e0"] == pytest.approx(-0.009)
    assert values["e18"] == pytest.approx(0.009)


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("end\n", ""), "does not close"),
    (lambda text: text[:text.index("e7 ")], "ends before e7"),
    (lambda text: text.replace("a1 ", "a2 ", 1), "where a1 was expected"),
    (lambda text: text.replace("k_copy 0.998", "k_copy 0.9x8"), "not a number"),
    (lambda text: text.replace("end\n", "end\ne19 0.0\n"), "does not close"),
    (lambda text: text.replace("t_wake_us 12.5\n", ""), "where t_wake_us was expected"),
    (lambda text: text.replace("t_wake_us 12.5", "t_wake_us soon"), "t_wake_us 'soon' is not a number"),
    (lambda text: text.replace("t_wake_us 12.5", "t_wake_us nan"), "t_wake_us 'nan' is not a finite number"),
    (lambda text: text.replace("t_wake_us 12.5", "t_wake_us 0.0"), "t_wake_us 0.0 is not positive"),
    (lambda text: text.replace("t_wake_us 12.5", "t_wake_us -3"), "t_wake_us -3.0 is not positive"),
])
def test_damaged_parameter_file_is_refused(tmp_path, damage, message):
    path = write_file(tmp_path)
    path.write_text(damage(path.read_text()))
    with pytest.raises(parameters.ParameterError, match=message):
        parameters.read(path)


def test_missing_parameter_file_is_refused(tmp_path):
    with pytest.raises(parameters.ParameterError, match="no such parameter file"):
        parameters.read(tmp_path / "absent.params")


@pytest.mark.parametrize("bad", [math.nan, math.inf, "0.1"])
def test_parameter_file_takes_only_finite_numbers(tmp_path, bad):
    errors = [0.0] * parameters.SEGMENTS
    errors[4] = bad
    with pytest.raises(parameters.ParameterError, match="e4"):
        write_file(tmp_path, errors)


@pytest.mark.parametrize("bad, message", [(0.0, "must be positive"), (-12.5, "must be positive"),
                                          (math.nan, "t_wake_us"), (math.inf, "t_wake_us"), ("12.5", "t_wake_us")])
def test_parameter_file_takes_only_a_positive_wake_time(tmp_path, bad, message):
    with pytest.raises(parameters.ParameterError, match=message):
        write_file(tmp_path, t_wake_us=bad)


def test_parameter_file_needs_nineteen_errors(tmp_path):
    with pytest.raises(parameters.ParameterError, match="18 segment errors"):
        write_file(tmp_path, [0.0] * 18)


def test_reference_current_follows_trim_and_temperature():
    values = {**TERMS, **{f"e{k}": 0.0 for k in range(parameters.SEGMENTS)}}
    at_17 = parameters.iref(values, 0.5, 17, 27.0)
    assert at_17 == pytest.approx(0.5 / (1600.0 * 19.5) * 0.998)
    assert parameters.iref(values, 0.5, 31, 27.0) == pytest.approx(at_17 * 19.5 / 16)
    assert parameters.iref(values, 0.5, 17, 127.0) == pytest.approx(at_17 / (1 + 0.04 + 0.015))
    currents = parameters.segment_currents(values, 0.5, 17, 27.0)
    assert sum(currents) == pytest.approx(255 * at_17 / 16)


def converter_readings(terms):
    """{label: (iout, ipass)} in uA that a converter obeying the model's equations would give."""
    values = {**terms, **{f"e{k}": 0.0 for k in range(parameters.SEGMENTS)}}
    found = {}
    for label, temp, code in modelbench.converter_points():
        iout = parameters.iref(values, modelbench.VREF, code, temp) * 1e6
        found[label] = (iout, iout / terms["k_copy"])
    return found


def test_converter_fit_returns_the_terms_that_made_the_readings():
    r_unit, k_copy, a1, a2, worst = modelbench.fit_converter(converter_readings(TERMS))
    assert r_unit == pytest.approx(1600.0, rel=1e-9)
    assert k_copy == pytest.approx(0.998, rel=1e-9)
    assert a1 == pytest.approx(4.0e-4, rel=1e-6)
    assert a2 == pytest.approx(1.5e-6, rel=1e-6)
    assert worst < 1e-6


def test_converter_fit_tells_apart_a_negative_slope():
    r_unit, _, a1, a2, _ = modelbench.fit_converter(converter_readings({**TERMS, "a1": -2.0e-3, "a2": 0.0}))
    assert a1 == pytest.approx(-2.0e-3, rel=1e-6)
    assert a2 == pytest.approx(0.0, abs=1e-12)


def core_values(offset=0.01, reference=16.0, vres=0.5):
    values = {"ip_off": offset, "iref_off": reference, "ip_all": 255.0}
    for label, _ in modelbench.CORE_STATES:
        values[f"vres_{label}"] = vres
    for k, units in enumerate(parameters.SEGMENT_UNITS):
        values[f"ip_s{k}"] = offset + units * (1 + 0.01 * (k == 15))
    return values


NODE_FILE = """* Intermediate Transient Solution
* Circuit: * Segment currents of the converter and the core
* Recorded at simulation time: 0
.ic v(vdd) = 1.8
.ic v(xconverter.vres) = 0.500123
.ic v(xcore.net_40_08_29_46) = -2.75035e-08
"""


def core_start(path):
    """What the first-state run leaves: its node file and its resistor node."""
    (path.parent / modelbench.CORE_POINT).write_text(NODE_FILE)
    return {"vres_start": 0.5}


def core_states(path, values):
    """What the run of all the states leaves: its log, with no gmin stepping, and its values."""
    path.with_suffix(".log").write_text("")
    return values


def test_segment_errors_come_from_currents_less_the_off_current():
    reference, currents, full = modelbench.core_readings(core_values())
    errors = modelbench.segment_errors(reference, currents)
    assert errors[15] == pytest.approx(0.01)
    assert errors[0] == pytest.approx(0.0, abs=1e-12)
    assert errors[18] == pytest.approx(0.0, abs=1e-12)
    assert full == 255.0


def test_core_run_refuses_a_false_operating_point():
    with pytest.raises(ngspice.SimulationError, match="resistor node"):
        modelbench.core_readings(core_values(vres=3.2))


def test_core_run_takes_a_failed_deck_again_from_one_ramp(tmp_path, monkeypatch, capsys):
    decks = {}
    labels = [label for label, _ in modelbench.CORE_STATES]
    ends = dict(zip(labels, converter_start.window_ends(len(labels), modelbench.GATES)))

    def run(deck, path):
        decks[path.name] = deck
        if path.name == "core_start.sp":
            return core_start(path)
        if path.name in ("core.sp", "core_gmin.sp"):
            return core_states(path, core_values(vres=3.2))
        values = core_values()
        for label in labels:
            values.update({f"{label}_time": ends[label] * 1e-6, f"{label}_early": 2e-4, f"{label}_late": 2e-4})
        return values

    monkeypatch.setattr(modelbench.ngspice, "run", run)
    reference, currents, full = modelbench.core_run(stress_environment(tmp_path))
    assert full == 255.0 and reference == 16.0
    assert converter_start.RAMPED in capsys.readouterr().out
    assert ".nodeset v(xconverter.f1)" in decks["core_start.sp"] and "wrnodev core_start_nodes.txt" in decks["core_start.sp"]
    assert ".nodeset v(xcore.net_40_08_29_46)=-2.75035e-08" in decks["core.sp"] and "alter vgatep3 dc = 0" in decks["core.sp"]
    assert ".option noopiter" not in decks["core.sp"]
    ramp = decks["core_ramp.sp"]
    assert "vsupply vdd 0 dc {vdd} pwl(0 0 10u {vdd})" in ramp and ".nodeset" not in ramp
    assert ramp.count("\ntran ") == 1


def test_core_run_takes_a_failed_held_run_again_by_gmin_stepping(tmp_path, monkeypatch, capsys):
    print("core run whose held run overflows")
    decks = {}

    def run(deck, path):
        decks[path.name] = deck
        if path.name == "core_start.sp":
            return core_start(path)
        if path.name == "core.sp":
            raise ngspice.SolverFailure("ngspice failed on core.sp: Error: 2.1e+200, 2 out of range for ^")
        return core_states(path, core_values())

    monkeypatch.setattr(modelbench.ngspice, "run", run)
    reference, currents, full = modelbench.core_run(stress_environment(tmp_path))
    out = capsys.readouterr().out
    assert sorted(decks) == ["core.sp", "core_gmin.sp", "core_start.sp"]
    assert converter_start.UNHELD in out and converter_start.RAMPED not in out
    assert ".option noopiter" in decks["core_gmin.sp"] and "alter vgatep3 dc = 0" in decks["core_gmin.sp"]
    assert full == 255.0 and reference == 16.0


def test_core_run_takes_a_false_first_state_again_from_one_ramp(tmp_path, monkeypatch, capsys):
    runs = []
    labels = [label for label, _ in modelbench.CORE_STATES]
    ends = dict(zip(labels, converter_start.window_ends(len(labels), modelbench.GATES)))

    def run(deck, path):
        runs.append(path.name)
        if path.name == "core_start.sp":
            core_start(path)
            return {"vres_start": 1.7}
        values = core_values()
        for label in labels:
            values.update({f"{label}_time": ends[label] * 1e-6, f"{label}_early": 2e-4, f"{label}_late": 2e-4})
        return values

    monkeypatch.setattr(modelbench.ngspice, "run", run)
    modelbench.core_run(stress_environment(tmp_path))
    assert runs == ["core_start.sp", "core_ramp.sp"]
    assert converter_start.RAMPED in capsys.readouterr().out


def test_core_run_stops_without_a_ramp_on_a_missing_reading(tmp_path, monkeypatch, capsys):
    print("core run whose operating points lack one segment reading")
    runs = []

    def run(deck, path):
        runs.append(path.name)
        if path.name == "core_start.sp":
            return core_start(path)
        values = core_values()
        del values["ip_s7"]
        return core_states(path, values)

    monkeypatch.setattr(modelbench.ngspice, "run", run)
    with pytest.raises(ngspice.SimulationError, match="ip_s7"):
        modelbench.core_run(stress_environment(tmp_path))
    assert runs == ["core_start.sp", "core.sp"]
    assert converter_start.RAMPED not in capsys.readouterr().out


def test_one_gate_state_holds_steady_levels_and_several_step_with_the_ramp():
    print("gate sources of the operating points and of the ramp")
    steady = modelbench.gate_lines(modelbench.CORE_STATES[:1]).split("\n")
    assert steady[:4] == ["vgatep0 gatep0 0 {vdd}", "rgatep0 gatep0 swp0 1k", "vgaten0 gaten0 0 0", "rgaten0 gaten0 swn0 1k"]
    assert len(steady) == 4 * parameters.SEGMENTS
    stepped = modelbench.gate_lines([("off", []), ("s2", [2])]).split("\n")
    assert stepped[8] == "vgatep2 gatep2 0 pwl(0 0 10u {vdd} 40u {vdd} 40.01u 0)"
    assert stepped[10] == "vgaten2 gaten2 0 pwl(0 0 10u 0 40u 0 40.01u {vdd})"
    assert stepped[0] == "vgatep0 gatep0 0 pwl(0 0 10u {vdd} 40u {vdd} 40.01u {vdd})"


def test_core_run_refuses_a_missing_segment_reading():
    values = core_values()
    del values["ip_s7"]
    with pytest.raises(ngspice.SimulationError, match="ip_s7"):
        modelbench.core_readings(values)


def test_drawn_placement_cancels_a_linear_gradient_that_rows_do_not():
    drawn = layout_gradient.segment_errors("linear", "drawn")
    rows = layout_gradient.segment_errors("linear", "rows")
    assert max(abs(error) for error in drawn[:15]) < 1e-12
    assert max(abs(error) for error in rows[:15]) > 1e-3


def test_quadratic_gradient_centre_low_and_corners_high():
    assert layout_gradient.threshold_mv("quadratic", layout_gradient.CENTRE) == 0.0
    assert layout_gradient.threshold_mv("quadratic", (0, 0)) == pytest.approx(layout_gradient.GRADIENT_MV)
    assert layout_gradient.threshold_mv("linear", (16, 15)) == pytest.approx(layout_gradient.GRADIENT_MV / 2)
    assert layout_gradient.threshold_mv("linear", (0, 0)) == pytest.approx(-layout_gradient.GRADIENT_MV / 2)


def stress_environment(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(converter_start.CONVERTER.read_text())
    return ngspice.Environment({"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(netlist),
                                "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.6", "SIGNOFF_TEMP": "-40"})


def fake_converter(monkeypatch, log="", vres=0.5, drop=None, drift=0.0, late_us=0.0):
    """A converter run whose resistor current follows 1600 Ohm a unit and whose copy gives 0.99 of it, read at
    the end of its windows; drift is how far the output moves, in parts, between each check and reading, and
    late_us how much later than its window each point was read."""
    decks = []

    def run(deck, path):
        decks.append(deck)
        path.with_suffix(".log").write_text(log)
        values = {}
        codes = [label for label, temp, _ in modelbench.converter_points() if temp == 27.0]
        ends = dict(zip(codes, converter_start.window_ends(len(codes), modelbench.TRIMS)))
        for label, _, code in modelbench.converter_points():
            resistor_ua = 0.5 / (design.resistor_units(code) * 1600.0) * 1e6
            iout = 0.99 * resistor_ua
            values.update({f"iout_{label}": iout, f"ipass_{label}": -resistor_ua, f"vres_{label}": vres,
                           f"{label}_early": iout * 1e-6 * (1 + drift), f"{label}_late": iout * 1e-6,
                           f"{label}_time": (ends.get(label, converter_start.STOP_US) + late_us) * 1e-6})
        values.pop(drop, None)
        return values

    monkeypatch.setattr(modelbench.ngspice, "run", run)
    return decks


def test_converter_stress_passes_a_clean_run_and_takes_it_from_a_ramp(tmp_path, monkeypatch, capsys):
    print("converter stress on a clean run")
    decks = fake_converter(monkeypatch)
    modelbench.converter_stress(stress_environment(tmp_path))
    out = capsys.readouterr().out
    assert "fallbacks = 0" in out
    assert "r_unit 1600.000 Ohm, k_copy 0.99000" in out
    deck = decks[0]
    assert "vsupply vdd 0 dc {vdd} pwl(0 0 10u {vdd})" in deck
    assert "method=gear" in deck
    assert ".nodeset" not in deck and " op\n" not in deck and "\nop\n" not in deck
    # one sweep through the codes at 27 C, one ramp at each other temperature of the fit
    assert deck.count("\ntran ") == 1 + len(modelbench.FIT_TEMPS)
    assert "vtrim4 trim4_source 0 pwl(0 0 10u {vdd*(sweep*0+(1-sweep)*t4)}" in deck


def test_converter_deck_reads_the_resistor_current_from_a_pass_replica(tmp_path, monkeypatch):
    print("converter deck's resistor current")
    decks = fake_converter(monkeypatch)
    modelbench.converter_stress(stress_environment(tmp_path))
    deck = decks[0]
    assert modelbench.PASS_CURRENT == "i(vreplica_pass)"
    assert f".save i(viout) v(resistor_node) {modelbench.PASS_CURRENT}" in deck
    assert "xconverter vdd 0 vref trim0 trim1 trim2 trim3 trim4 iout vdd resistor_node resistor_node vi_converter" in deck
    assert "vreplica_pass replica_pass_drain replica_pdrain 0" in deck
    for finger in range(1, 5):
        assert (f"xreplica_pass{finger} replica_pass_drain replica_gate replica_vdd replica_vdd sky130_fd_pr__pfet_01v8 "
                "w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58") in deck
    assert "ereplica_gate replica_gate 0 xconverter.gate 0 1" in deck
    assert "@m.xconverter" not in deck and "xconverter.vres" not in deck
    assert deck.index("xreplica_pass1 ") > deck.index("xmirror ")


def test_swept_trim_pins_step_through_every_code_in_its_window():
    lines = modelbench.swept_trim_pins().split("\n")
    trim0 = next(line for line in lines if line.startswith("vtrim0 "))
    points = trim0[trim0.index("pwl(") + 4:-1].split()
    assert points[:4] == ["0", "0", f"{converter_start.RAMP_US:g}u", "{vdd*(sweep*0+(1-sweep)*t0)}"]
    assert points[4] == f"{converter_start.STOP_US:g}u"
    levels = points[7::4]
    assert levels[:3] == ["{vdd*(sweep*1+(1-sweep)*t0)}", "{vdd*(sweep*0+(1-sweep)*t0)}", "{vdd*(sweep*1+(1-sweep)*t0)}"]
    assert len(levels) == design.TRIM_CODES - 1


@pytest.mark.parametrize("fault, match", [({"drift": 2e-5}, "unsettled point"),
                                          ({"late_us": 1.0}, "window c0 was read at")])
def test_converter_stress_fails_on_an_unsettled_point_or_a_window_read_late(tmp_path, monkeypatch, fault, match):
    print(f"converter stress with {fault}")
    fake_converter(monkeypatch, **fault)
    with pytest.raises(ngspice.SimulationError, match=match):
        modelbench.converter_stress(stress_environment(tmp_path))


def test_converter_stress_fails_on_a_fallback(tmp_path, monkeypatch):
    print("converter stress with source stepping failed once and a transient operating point")
    fake_converter(monkeypatch, log="Warning: source stepping failed\nNote: Transient op started\n")
    with pytest.raises(ngspice.SimulationError, match="2 steps needed a fallback"):
        modelbench.converter_stress(stress_environment(tmp_path))


@pytest.mark.parametrize("vres", [0.39, 0.61, math.nan])
def test_converter_stress_fails_on_a_resistor_node_out_of_range(tmp_path, monkeypatch, vres):
    print(f"converter stress with vres at {vres}")
    fake_converter(monkeypatch, vres=vres)
    with pytest.raises(ngspice.SimulationError):
        modelbench.converter_stress(stress_environment(tmp_path))


def test_converter_stress_fails_on_a_missing_reading(tmp_path, monkeypatch):
    print("converter stress with no resistor node at code 31")
    fake_converter(monkeypatch, drop="vres_c31")
    with pytest.raises(ngspice.SimulationError, match="vres_c31"):
        modelbench.converter_stress(stress_environment(tmp_path))


def test_a_transient_operating_point_is_a_failed_run():
    print("ngspice log lines that void a run")
    assert ngspice.ERROR.search("Warning: source stepping failed\nNote: Transient op started\n")
    assert not ngspice.ERROR.search("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    assert not ngspice.ERROR.search("Note: Transient op finished successfully\n".replace("Transient", "Tran"))


# Wake-up time from the wake deck

FAKE_WAKE = """* Wake-up from en at code 255
.include wake.inc
.include "stimulus/wake_en.inc"
.include /abs/lib/extra.spice
.param settle=5u
xclamp vdd vbp vbc en bias_clamp
.control
tran 20n 40u
echo "t_wake_us = 13.25"
quit
.endc
.end
"""


def test_wake_deck_takes_header_and_netlist_after_its_title_and_absolute_includes(tmp_path):
    print("wake deck text from a fake deck")
    folder = tmp_path / "benches"
    deck = modelbench.wake_deck(FAKE_WAKE, Path("/run/header.spice"), Path("/run/cells.spice"), folder)
    lines = deck.split("\n")
    assert lines[:3] == ["* Wake-up from en at code 255", ".include /run/header.spice", ".include /run/cells.spice"]
    assert lines[3] == f".include {(folder / 'wake.inc').resolve()}"
    assert lines[4] == f".include {(folder / 'stimulus' / 'wake_en.inc').resolve()}"
    assert lines[5] == ".include /abs/lib/extra.spice"
    assert lines[6:] == FAKE_WAKE.split("\n")[4:]


def test_wake_deck_and_core_text_share_one_include_rule():
    print("benches/core.inc through the shared helper")
    for line in fullscale.core_text().split("\n"):
        if line.lower().startswith(".include"):
            assert Path(line.split()[1]).is_absolute(), line


def test_wake_deck_with_nothing_after_its_title_is_refused():
    with pytest.raises(ngspice.SimulationError, match="nothing after its title"):
        modelbench.wake_deck("* only a title\n\n", Path("/run/header.spice"), Path("/run/cells.spice"))


def fake_wake(monkeypatch, values):
    runs = []

    def run(deck, path):
        runs.append((deck, path))
        return dict(values)

    monkeypatch.setattr(modelbench.ngspice, "run", run)
    return runs


def test_wake_time_runs_the_deck_in_the_bench_folder(tmp_path, monkeypatch):
    print("wake time from a fake run printing 13.25 us")
    runs = fake_wake(monkeypatch, {"t_wake_us": 13.25, "t_converter_us": 9.5})
    environment = stress_environment(tmp_path)
    assert modelbench.wake_time(environment, FAKE_WAKE, tmp_path) == 13.25
    deck, path = runs[0]
    assert path == tmp_path / "wake.sp"
    assert deck.split("\n")[1:3] == [f".include {environment.header}", f".include {environment.netlist}"]


@pytest.mark.parametrize("values, message", [({}, "printed no finite t_wake_us"),
                                             ({"t_wake_us": math.nan}, "printed no finite t_wake_us"),
                                             ({"t_wake_us": math.inf}, "printed no finite t_wake_us"),
                                             ({"t_wake_us": 0.0}, "not a positive time"),
                                             ({"t_wake_us": -4.0}, "not a positive time")])
def test_wake_time_fails_on_a_missing_or_unusable_figure(tmp_path, monkeypatch, values, message):
    print(f"wake time from a fake run printing {values}")
    fake_wake(monkeypatch, values)
    with pytest.raises(ngspice.SimulationError, match=message):
        modelbench.wake_time(stress_environment(tmp_path), FAKE_WAKE, tmp_path)


def test_model_fs_fails_without_the_wake_deck(tmp_path, monkeypatch):
    print("model_fs with no wake deck")
    monkeypatch.setattr(modelbench, "WAKE", tmp_path / "absent.sp")
    fake_wake(monkeypatch, {"t_wake_us": 13.25})
    with pytest.raises(ngspice.SimulationError, match="absent.sp is missing"):
        modelbench.model_fs(stress_environment(tmp_path))


def test_model_fs_writes_the_wake_time_into_every_parameter_file(tmp_path, monkeypatch, capsys):
    print("model_fs on fake converter, core and wake runs, the model in Icarus")
    wake = tmp_path / "benches" / "wake.sp"
    wake.parent.mkdir()
    wake.write_text(FAKE_WAKE)
    monkeypatch.setattr(modelbench, "WAKE", wake)
    fake_converter(monkeypatch)
    converter = modelbench.ngspice.run
    runs = []

    def run(deck, path):
        runs.append(path.name)
        if path.name == "wake.sp":
            return {"t_wake_us": 13.25}
        if path.name == "core_start.sp":
            return core_start(path)
        if path.name == "core.sp":
            return core_states(path, core_values())
        return converter(deck, path)

    monkeypatch.setattr(modelbench.ngspice, "run", run)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(converter_start.CONVERTER.read_text())
    environment = ngspice.Environment({"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(netlist),
                                       "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27",
                                       "SIGNOFF_CORNER": "tt"})
    modelbench.model_fs(environment)
    assert runs[0] == "wake.sp"
    assert "t_wake_us = 13.2500" in capsys.readouterr().out
    files = sorted(tmp_path.glob("*.params"))
    assert len(files) == 1 + len(layout_gradient.GRADIENTS) * len(layout_gradient.PLACEMENTS)
    for path in files:
        assert parameters.read(path)["t_wake_us"] == 13.25, path.name
