"""Full-scale command benches: loaded readings on printed values with known answers."""

import math
import re
from pathlib import Path

import pytest

from nooktrim import converter_start, design, fullscale, ngspice, trim

POINT = [("c", 1.6, 125.0, 17)]


def printed(ifs=250.0, iload=247.35, vres=0.5, vresload=0.5, vout=0.58, repeat=255.0):
    return {"ifs_c": ifs, "vres_c": vres, "iload_c": iload, "vout_c": vout, "vresload_c": vresload,
            "ifs_r": repeat, "vres_r": 0.5, "iload_r": repeat, "vout_r": 0.5, "vresload_r": 0.5}


def test_error_is_signed_percent_from_full_scale():
    assert fullscale.error_pct(255.0) == pytest.approx(0.0)
    assert fullscale.error_pct(270.3) == pytest.approx(6.0)
    assert fullscale.error_pct(239.7) == pytest.approx(-6.0)


@pytest.mark.parametrize("current", [0.0, -255.0, math.nan, math.inf])
def test_error_rejects_a_current_that_is_no_reading(current):
    with pytest.raises(ngspice.SimulationError):
        fullscale.error_pct(current)


def test_loaded_reading_is_kept_apart_from_the_ammeter():
    found, into_load = fullscale.readings(printed(), "fs", POINT, loaded=True)
    assert found == {"c": pytest.approx(250.0)}
    assert into_load == {"c": pytest.approx(247.35)}
    found, into_load = fullscale.readings(printed(ifs=247.35, iload=250.0), "fs", POINT, loaded=True)
    assert found["c"] == pytest.approx(247.35)
    assert into_load["c"] == pytest.approx(250.0)


def test_ammeter_only_reading_needs_no_load_figures():
    values = {"ifs_c": 250.0, "vres_c": 0.5}
    found, into_load = fullscale.readings(values, "fs", POINT)
    assert found["c"] == pytest.approx(250.0)
    assert into_load == {}


@pytest.mark.parametrize("missing", ["iload_c", "vout_c", "vresload_c", "ifs_c"])
def test_missing_loaded_figure_fails(missing):
    values = printed()
    del values[missing]
    with pytest.raises(ngspice.SimulationError, match=missing):
        fullscale.readings(values, "fs", POINT, loaded=True)


@pytest.mark.parametrize("vresload", [0.39, 0.61, 120.0])
def test_false_operating_point_in_the_loaded_run_fails(vresload):
    with pytest.raises(ngspice.SimulationError, match="false operating point"):
        fullscale.readings(printed(vresload=vresload), "fs", POINT, loaded=True)


def test_loaded_steps_open_the_ammeter_and_close_it_again_at_the_next_point():
    lines = fullscale.step_lines([("a", 1.8, 27.0, 17), ("b", 1.6, 125.0, 20)], loaded=True).split("\n")
    opens = [index for index, line in enumerate(lines) if line == f"alter rammeter = {fullscale.OPEN_OHMS:g}"]
    closes = [index for index, line in enumerate(lines) if line == f"alter rammeter = {fullscale.AMMETER_OHMS:g}"]
    assert len(opens) == 2 and len(closes) == 2
    assert closes[0] < opens[0] < closes[1] < opens[1]
    assert lines.index("let iload_a = i(vload_p)*1e6") > opens[0]
    assert "let iload_a" not in fullscale.step_lines([("a", 1.8, 27.0, 17)])


def test_a_point_alters_every_element_that_follows_its_parameters():
    print("elements of the deck and of benches/core.inc whose values are expressions of vdd, t0 to t4 or meter_ohms")
    text = fullscale.DECK + fullscale.CORE.read_text()
    found = {}
    for line in text.replace("\n+", " ").split("\n"):
        words = line.split()
        if words and words[0][0].lower() in "vrbei" and re.search(r"\{\{?[^}]*\b(vdd|t\d|meter_ohms)\b", line):
            found[words[0].lower()] = words[-1].replace("{{", "{").replace("}}", "}")
    assert found == fullscale.PARAMETER_ELEMENTS
    lines = fullscale.parameter_lines(1.6, 17, 0.001)
    assert lines == ["alter vsupply dc = 1.6", "alter vgate_off dc = 1.6", "alter rammeter = 0.001", "alter vtrim0 dc = 1.6",
                     "alter vtrim1 dc = 0", "alter vtrim2 dc = 0", "alter vtrim3 dc = 0", "alter vtrim4 dc = 1.6"]


def test_each_point_is_one_operating_point():
    lines = fullscale.step_lines([("a", 1.8, 27.0, 17)]).split("\n")
    assert lines[-4:] == ["op", "let ifs_a = i(vammeter)*1e6", "let vres_a = v(resistor_node)", "print ifs_a vres_a"]
    assert not any(line.startswith("tran") for line in lines)


def test_ramp_steps_read_each_point_at_the_end_of_a_ramp():
    lines = fullscale.step_lines([("a", 1.8, 27.0, 17)], loaded=True, ramp=True).split("\n")
    assert not any(line == "op" for line in lines)
    assert sum(line.startswith("tran ") for line in lines) == 2
    assert "let m_a_early = i(vammeter)[0]" in lines and "let l_a_late = i(vload_p)[length(time) - 1]" in lines
    assert "let ifs_a = i(vammeter)[length(time) - 1]*1e6" in lines


@pytest.fixture
def environment(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(converter_start.CONVERTER.read_text())
    monkeypatch.setattr(fullscale, "kit_tc_resistor", lambda header, widths=(): "* kit copy\n")
    return ngspice.Environment({"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(netlist),
                                "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.6", "SIGNOFF_TEMP": "125"})


def figures(text):
    found = {}
    for line in text.split("\n"):
        if " = " in line:
            name, value = line.split(" = ")
            found[name.strip()] = float(value)
    return found


def fake_runs(check_values):
    def run(deck_text, path, minutes=20):
        if path.stem.endswith("_measure"):
            return {"ifs_m": 255.0, "vres_m": 0.5}
        return dict(check_values)
    return run


def test_fs_trimmed_prints_the_loaded_error(environment, monkeypatch, capsys):
    monkeypatch.setattr(fullscale.ngspice, "run", fake_runs(printed()))
    fullscale.fs_trimmed(environment)
    found = figures(capsys.readouterr().out)
    assert found["error_pct"] == pytest.approx(100 * (250.0 / 255 - 1), abs=1e-4)
    assert found["error_loaded_pct"] == pytest.approx(-3.0, abs=1e-4)
    assert found["error_loaded_kit_pct"] == pytest.approx(-3.0, abs=1e-4)
    assert found["ifs_loaded_ua"] == pytest.approx(247.35)


def test_fs_trimmed_fails_without_the_loaded_reading(environment, monkeypatch):
    values = printed()
    del values["iload_c"]
    monkeypatch.setattr(fullscale.ngspice, "run", fake_runs(values))
    monkeypatch.setattr(fullscale.ngspice, "Environment", lambda: environment)
    assert fullscale.main(["fs_trimmed"]) == 1


def test_a_check_run_on_another_die_is_void(environment, monkeypatch):
    monkeypatch.setattr(fullscale.ngspice, "run", fake_runs(printed(repeat=255.01)))
    with pytest.raises(fullscale.ngspice.SimulationError, match="same die"):
        fullscale.fs_trimmed(environment)


def test_a_failed_operating_point_runs_the_deck_again_from_ramps(environment, monkeypatch, capsys):
    decks = {}

    def run(deck_text, path, minutes=20):
        decks[path.name] = deck_text
        if path.stem == "fs_trimmed_check":
            raise fullscale.ngspice.SolverFailure("ngspice failed on fs_trimmed_check.sp: Error: 3e+231, 2 out of range for ^")
        values = fake_runs(printed())(deck_text, path, minutes)
        for label in ("m_r", "m_c", "l_r", "l_c", "m_m"):
            values.update({f"{label}_early": 1e-4, f"{label}_late": 1e-4})
        return values

    monkeypatch.setattr(fullscale.ngspice, "run", run)
    fullscale.fs_trimmed(environment)
    out = capsys.readouterr().out
    assert out.count(converter_start.RAMPED) == 1 and "out of range for ^" in out
    ramp = decks["fs_trimmed_check_ramp.sp"]
    assert "vsupply vdd 0 dc {vdd} pwl(0 0 10u {vdd})" in ramp
    assert "vgate_off gate_off 0 dc {vdd} pwl(0 0 10u {vdd})" in ramp
    assert ".nodeset" not in ramp and "method=gear" in ramp
    assert ".nodeset" in decks["fs_trimmed_check.sp"]


def test_a_false_point_alone_is_taken_again_from_a_ramp(environment, monkeypatch, capsys):
    decks = {}
    points = [("a", 1.6, -40.0, 17), ("b", 2.0, 125.0, 17)]

    def run(deck_text, path, minutes=20):
        decks[path.name] = deck_text
        if path.stem == "drift":
            return {"ifs_a": 255.0, "vres_a": 0.5, "ifs_b": 250.0, "vres_b": 5.3}
        return {"ifs_b": 251.0, "vres_b": 0.5, "m_b_early": 1e-4, "m_b_late": 1e-4}

    monkeypatch.setattr(fullscale.ngspice, "run", run)
    found = fullscale.measure(environment, "drift", points)
    out = capsys.readouterr().out
    assert found == {"a": 255.0, "b": 251.0}
    assert out.count(fullscale.RAMPED_POINT) == 1 and converter_start.RAMPED not in out
    assert sorted(decks) == ["drift.sp", "drift_ramp.sp"]
    assert "alterparam vdd=2.0" in decks["drift_ramp.sp"] and "alterparam vdd=1.6" not in decks["drift_ramp.sp"]


@pytest.mark.parametrize("failure", ["missing_figure", "deck_error"])
def test_a_run_that_no_ramp_cures_stops_without_one(environment, monkeypatch, capsys, failure):
    print(f"check run with a {failure.replace('_', ' ')}")
    runs = []

    def run(deck_text, path, minutes=20):
        runs.append(path.name)
        if path.stem == "fs_trimmed_check" and failure == "deck_error":
            raise fullscale.ngspice.SimulationError("ngspice failed on fs_trimmed_check.sp: Error: no such vector i(vload_p)")
        values = fake_runs(printed())(deck_text, path, minutes)
        if path.stem == "fs_trimmed_check":
            del values["iload_c"]
        return values

    monkeypatch.setattr(fullscale.ngspice, "run", run)
    with pytest.raises(fullscale.ngspice.SimulationError, match="iload_c" if failure == "missing_figure" else "no such"):
        fullscale.fs_trimmed(environment)
    assert runs == ["fs_trimmed_measure.sp", "fs_trimmed_check.sp"]
    assert converter_start.RAMPED not in capsys.readouterr().out


def test_check_run_repeats_the_trim_point_before_the_trimmed_code(environment, monkeypatch, capsys):
    decks = []

    def run(deck_text, path, minutes=20):
        decks.append(deck_text)
        return fake_runs(printed())(deck_text, path, minutes)

    monkeypatch.setattr(fullscale.ngspice, "run", run)
    fullscale.fs_trimmed(environment)
    circuit = [circuit_text(text) for text in decks]
    assert len(decks) == 4 and circuit[0] == circuit[1] and circuit[2] == circuit[3]
    check = decks[1].split(".control")[1]
    assert check.index("let ifs_r") < check.index("let ifs_c")
    assert check.count("alter vsupply dc = 1.8") == 2 and check.count("alter vsupply dc = 1.6") == 2
    assert "reset" not in check.split("\n") and "alterparam" not in check


def circuit_text(deck_text):
    """A deck's text before its control block, less the start's options, node sets and comments, which draw no
    sample."""
    lines = deck_text.split(".control")[0].replace("\n+", " ").split("\n")
    return [line for line in lines if not line.startswith((".option", ".nodeset", "*"))]


def test_the_check_run_starts_from_the_point_that_the_measurement_kept(environment, monkeypatch, capsys):
    decks = {}

    def run(deck_text, path, minutes=20):
        decks[path.name] = deck_text
        if path.stem.endswith("_measure"):
            (path.parent / f"{path.stem[:-len('_measure')]}_nodes.txt").write_text(".ic v(xconverter.vres) = 0.500123\n")
        return fake_runs(printed())(deck_text, path, minutes)

    monkeypatch.setattr(fullscale.ngspice, "run", run)
    fullscale.fs_trimmed(environment)
    for kind in ("fs_trimmed", "fs_trimmed_kit"):
        measure, check = decks[f"{kind}_measure.sp"], decks[f"{kind}_check.sp"]
        assert f"wrnodev {kind}_nodes.txt" in measure and ".option noopiter" in measure
        assert ".nodeset v(xconverter.vres)=0.500123" in check and ".option noopiter" not in check
        assert f".option reltol={converter_start.HELD_RELTOL:g}" in check and "wrnodev" not in check
        assert circuit_text(measure) == circuit_text(check)


def test_a_measurement_taken_from_a_ramp_leaves_no_point_to_start_from(environment, monkeypatch, capsys):
    decks = {}

    def run(deck_text, path, minutes=20):
        decks[path.name] = deck_text
        if path.stem == "fs_trimmed_measure":
            (path.parent / "fs_trimmed_nodes.txt").write_text(".ic v(xconverter.vres) = 0.9\n")
            raise fullscale.ngspice.SolverFailure("ngspice failed on fs_trimmed_measure.sp: gmin stepping failed")
        if path.stem == "fs_trimmed_measure_ramp":
            return {"ifs_m": 255.0, "vres_m": 0.5, "m_m_early": 1e-4, "m_m_late": 1e-4}
        values = fake_runs(printed())(deck_text, path, minutes)
        values.update({"m_m_early": 1e-4, "m_m_late": 1e-4})
        return values

    monkeypatch.setattr(fullscale.ngspice, "run", run)
    fullscale.fs_trimmed(environment)
    assert not (environment.folder / "fs_trimmed_nodes.txt").exists()
    assert ".option noopiter" in decks["fs_trimmed_check.sp"] and "0.9" not in decks["fs_trimmed_check.sp"]


def test_a_false_point_leaves_no_point_to_start_from(environment, monkeypatch, capsys):
    def run(deck_text, path, minutes=20):
        if path.stem == "drift":
            (path.parent / "drift_nodes.txt").write_text(".ic v(xconverter.vres) = 5.3\n")
            return {"ifs_a": 255.0, "vres_a": 5.3}
        return {"ifs_a": 251.0, "vres_a": 0.5, "m_a_early": 1e-4, "m_a_late": 1e-4}

    monkeypatch.setattr(fullscale.ngspice, "run", run)
    assert fullscale.measure(environment, "drift", [("a", 1.6, -40.0, 17)], keep="drift_nodes.txt") == {"a": 251.0}
    assert fullscale.kept(environment, "drift_nodes.txt") is None


def law(scale):
    """Full scale at every code from the 1/R law, scaled so that code 17 reads 255 x scale."""
    return {code: 255.0 * scale * design.resistor_units(17) / design.resistor_units(code) for code in range(32)}


def test_real_code_between_neighbouring_codes_is_exact_on_the_law():
    currents = law(0.9)
    expected = trim.real_code(currents[17])
    low = int(expected)
    code, estimate = fullscale.real_code_from_points({k: currents[k] for k in (0, low, low + 1, 31)})
    assert estimate is None and code == pytest.approx(expected, abs=1e-9)
    assert code > 17


def test_real_code_from_codes_far_apart_is_only_an_estimate():
    currents = law(1.1)
    code, estimate = fullscale.real_code_from_points({k: currents[k] for k in (0, 17, 31)})
    assert code is None and estimate == pytest.approx(trim.real_code(currents[17]), abs=1e-9)
    assert estimate < 17


def test_real_code_beyond_the_ends_extends_the_end_step():
    low, high = law(1.3), law(0.75)
    code, _ = fullscale.real_code_from_points({k: low[k] for k in (0, 1, 31)})
    assert code == pytest.approx(trim.real_code(low[17]), abs=1e-9) and code < 0
    code, _ = fullscale.real_code_from_points({k: high[k] for k in (0, 30, 31)})
    assert code == pytest.approx(trim.real_code(high[17]), abs=1e-9) and code > 31
    assert fullscale.real_code_from_points({k: low[k] for k in (0, 31)}) == (None, 0.0)


@pytest.mark.parametrize("change", [{5: 100.0}, {31: -1.0}])
def test_real_code_needs_a_rising_positive_sweep(change):
    currents = {k: value for k, value in law(1.0).items() if k in (0, 5, 17, 31)}
    currents.update(change)
    with pytest.raises(fullscale.ngspice.SimulationError):
        fullscale.real_code_from_points(currents)


def test_real_code_needs_both_end_codes():
    currents = law(1.0)
    with pytest.raises(fullscale.ngspice.SimulationError, match="end codes"):
        fullscale.real_code_from_points({k: currents[k] for k in (3, 17, 31)})


def untrimmed_runs(currents, asked):
    def run(deck_text, path, minutes=20):
        control = deck_text.split(".control")[1]
        codes = []
        values = {}
        labels = re.findall(r"(?m)^let ifs_(\w+) = ", control)
        params = re.findall(r"alter vtrim0 dc = (\S+)\nalter vtrim1 dc = (\S+)\nalter vtrim2 dc = (\S+)\n"
                            r"alter vtrim3 dc = (\S+)\nalter vtrim4 dc = (\S+)\noption temp", control)
        for label, bits in zip(labels, params):
            code = sum((float(bit) > 0) << index for index, bit in enumerate(bits))
            codes.append(code)
            values[f"ifs_{label}"] = currents[code]
            values[f"vres_{label}"] = 0.5
        asked.append(codes)
        return values
    return run


def test_fs_untrimmed_measures_few_codes_and_finds_the_law_code(environment, monkeypatch, capsys):
    currents = {code: value * (1 + 0.004 * (code - 17) ** 2 / 289) for code, value in law(0.93).items()}
    asked = []
    monkeypatch.setattr(fullscale.ngspice, "run", untrimmed_runs(currents, asked))
    fullscale.fs_untrimmed(environment)
    found = figures(capsys.readouterr().out)
    assert asked[0] == [17] and all(codes[0] == 17 for codes in asked[1:])
    assert found["codes_measured"] <= 6
    ordered = sorted(currents, key=lambda code: abs(currents[code] - 255.0))[:2]
    assert min(ordered) <= found["code_real"] <= max(ordered)
    assert found["spare_steps"] == pytest.approx(min(found["code_real"], 31 - found["code_real"]))


def test_fs_untrimmed_fails_on_another_die(environment, monkeypatch):
    currents = law(1.0)
    calls = []

    def run(deck_text, path, minutes=20):
        calls.append(path)
        values = untrimmed_runs(currents, [])(deck_text, path, minutes)
        if len(calls) > 1:
            values["ifs_r"] *= 1.001
        return values

    monkeypatch.setattr(fullscale.ngspice, "run", run)
    with pytest.raises(fullscale.ngspice.SimulationError, match="same die"):
        fullscale.fs_untrimmed(environment)


def test_drift_writes_both_curves(environment, monkeypatch, capsys):
    def run(deck_text, path, minutes=20):
        if path.stem.endswith("_measure"):
            return {"ifs_m": 255.0, "vres_m": 0.5}
        offset = 1.0 if "kit copy" in deck_text else 0.0
        return {name: value for index in range(len(fullscale.DRIFT_TEMPS))
                for name, value in ((f"ifs_t{index}", 250.0 + index + offset), (f"vres_t{index}", 0.5))}

    monkeypatch.setattr(fullscale.ngspice, "run", run)
    fullscale.drift(environment)
    found = figures(capsys.readouterr().out)
    assert set(found) == {"ppm_per_c", "ppm_per_c_kit"}
    lines = (environment.folder / "drift.csv").read_text().splitlines()
    assert lines[0] == "temp_c,fs_ua,fs_kit_ua"
    assert lines[1:] == [f"{temp:g},{250.0 + index:.4f},{251.0 + index:.4f}"
                         for index, temp in enumerate(fullscale.DRIFT_TEMPS)]


def test_the_probes_are_the_nodes_of_core_inc_that_only_a_voltage_source_drives():
    lines = [line.split() for line in fullscale.CORE.read_text().replace("\n+", " ").split("\n")
             if line.strip() and line.strip()[0] not in "*."]
    touched = {}
    for words in lines:
        nodes = words[1:3] if words[0][0].lower() in "vbe" else [word for word in words[1:] if "=" not in word]
        for node in nodes:
            touched.setdefault(node.lower(), set()).add(words[0][0].lower())
    driven = {node for node, kinds in touched.items() if kinds <= set("vbe") and node != "0"}
    assert driven == set(fullscale.PROBES)


# Kit coefficients of res_xhigh_po, on the schematic and on an extracted-style netlist

EXTRACTED = (Path(__file__).resolve().parent / "cases" / "vi_converter_extracted.spice").read_text()


def test_the_schematic_renames_one_section_of_each_unit(capsys):
    print("kit-coefficient rename of the schematic")
    renamed, widths = fullscale.kit_tc_netlist(converter_start.CONVERTER.read_text())
    assert widths == []
    dummies = converter_start.CONVERTER.read_text().count("\nxdummyxhigh")
    assert dummies == 6
    assert renamed.count(f" {fullscale.KIT_TC_NAME} w=5.73 l=0.60") == 29 + dummies
    assert "sky130_fd_pr__res_xhigh_po" not in renamed
    assert "renamed 29 live res_xhigh_po sections" in capsys.readouterr().out


def test_the_extraction_renames_the_fixed_width_name_and_its_dummy():
    print("kit-coefficient rename of the extracted-style netlist")
    renamed, widths = fullscale.kit_tc_netlist(EXTRACTED)
    assert widths == ["_5p73"]
    assert "sky130_fd_pr__res_xhigh_po" not in renamed
    dummies = EXTRACTED.count(" vss vss vss sky130_fd_pr__res_xhigh_po_5p73 l=0.6")
    assert dummies >= 1
    assert renamed.count(f" {fullscale.KIT_TC_NAME}_5p73 l=0.6") == 29 + dummies
    assert renamed.count("sky130_fd_pr__res_high_po_1p41") == EXTRACTED.count("sky130_fd_pr__res_high_po_1p41")


@pytest.mark.parametrize("netlist", ["schematic", "extracted"])
def test_a_netlist_with_28_units_stops_the_kit_coefficient_decks(netlist):
    print(f"{netlist} netlist without unit seg1b")
    text = converter_start.CONVERTER.read_text() if netlist == "schematic" else EXTRACTED
    text = "\n".join(line for line in text.split("\n") if not re.search(r"\bseg1b_[ab]\b", line))
    with pytest.raises(ngspice.SimulationError, match="renamed 28 live res_xhigh_po sections"):
        fullscale.kit_tc_netlist(text)


def test_a_section_left_under_another_name_stops_the_kit_coefficient_decks():
    print("extracted-style netlist with one section under a name that the rename misses")
    live = next(line for line in EXTRACTED.split("\n")
                if line.endswith(" sky130_fd_pr__res_xhigh_po_5p73 l=0.6") and not line.split()[1:4] == ["vss"] * 3)
    text = EXTRACTED.replace(live, live.replace("_5p73 l=0.6", "_5p73_x l=0.6"))
    with pytest.raises(ngspice.SimulationError, match=f"renamed 28 live .* and left {live.split()[0].lower()}"):
        fullscale.kit_tc_netlist(text)


KIT_MODELS = """.subckt  sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1
+ w=1 l=1
+ rbody0 = {sw_sky130_fd_pr__res_xhigh_po_rs*l/w}
rbody t1 t2 resbody r = {rbody*(1-bp2)}
.model resbody r tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 2.7e-6 tnom = 25
.ends sky130_fd_pr__res_xhigh_po
"""
KIT_WIDTHS = """.subckt sky130_fd_pr__res_xhigh_po_5p73 r0 r1 sub mult=1 l=1
x0 r0 r1 sub sky130_fd_pr__res_xhigh_po l=l w=5.73 mult=mult
.ends sky130_fd_pr__res_xhigh_po_5p73
"""


def test_the_kit_copy_restores_the_body_coefficients_and_the_fixed_width_wrapper(tmp_path):
    print("kit res_xhigh_po and its _5p73 wrapper from a header's nested includes")
    (tmp_path / "models_resistors.spice").write_text(KIT_MODELS)
    (tmp_path / "rescap").mkdir()
    (tmp_path / "rescap" / "widths.spice").write_text(KIT_WIDTHS)
    (tmp_path / "rescap" / "corner.spice").write_text('.include "widths.spice"\n')
    header = tmp_path / "header.spice"
    header.write_text(f".include {tmp_path / 'models_resistors.spice'}\n.include {tmp_path / 'rescap' / 'corner.spice'}\n")
    text = fullscale.kit_tc_resistor(header, ["_5p73"])
    name = fullscale.KIT_TC_NAME
    assert f".subckt  {name} r0 r1 sub mult=1" in text and f".ends {name}\n" in text
    assert "rbody t1 t2 resbody r = {rbody*(1+(-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs)*(temper-25)" in text
    assert f".subckt {name}_5p73 r0 r1 sub mult=1 l=1\nx0 r0 r1 sub {name} l=l w=5.73 mult=mult" in text
    assert " sky130_fd_pr__res_xhigh_po " not in text
    with pytest.raises(ngspice.SimulationError, match="defines sky130_fd_pr__res_xhigh_po_0p69"):
        fullscale.kit_tc_resistor(header, ["_0p69"])


def test_a_failed_held_deck_is_taken_again_by_gmin_stepping_before_any_ramp(environment, monkeypatch, capsys):
    print("drift deck held at the measurement's point, which overflows")
    decks = {}
    (environment.folder / "drift_nodes.txt").write_text(".ic v(xconverter.f1) = 0.47\n")

    def run(deck_text, path, minutes=20):
        decks[path.name] = deck_text
        if path.stem == "drift":
            raise fullscale.ngspice.SolverFailure("ngspice failed on drift.sp: Error: 2.1e+200, 2 out of range for ^")
        return {"ifs_a": 251.0, "vres_a": 0.5}

    monkeypatch.setattr(fullscale.ngspice, "run", run)
    found = fullscale.measure(environment, "drift", [("a", 2.0, -40.0, 5)], start=environment.folder / "drift_nodes.txt")
    out = capsys.readouterr().out
    assert found == {"a": 251.0}
    assert sorted(decks) == ["drift.sp", "drift_gmin.sp"]
    assert ".nodeset v(xconverter.f1)=0.47" in decks["drift.sp"] and ".option noopiter" in decks["drift_gmin.sp"]
    assert converter_start.UNHELD in out and converter_start.RAMPED not in out
