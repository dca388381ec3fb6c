"""Converter start: resistor-chain node sets against hand-worked chains, on the schematic and on an
extracted-style netlist."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

from nooktrim import converter_start, design, ngspice

ROOT = Path(__file__).resolve().parent.parent
NETLIST = converter_start.CONVERTER.read_text()
EXTRACTED_PATH = ROOT / "tests" / "cases" / "vi_converter_extracted.spice"
EXTRACTED = EXTRACTED_PATH.read_text()


def ohms(kind, width, length):
    sheet, end = converter_start.SECTION_OHMS[kind]
    return (2 * end + length * sheet) / width


def without_unit(text, unit):
    """The netlist with every section of one unit left out, as a layout that lost a unit."""
    return "\n".join(line for line in text.split("\n") if not re.search(rf"\b{unit}_[ab]\b", line))


HIGH = ohms("sky130_fd_pr__res_high_po", 1.41, 1.75)
XHIGH = ohms("sky130_fd_pr__res_xhigh_po", 5.73, 0.60)


def test_chain_nodes_follow_the_unit_counts_at_code_17():
    print("node sets at trim code 17")
    voltages = converter_start.node_voltages(NETLIST, 17)
    total = design.resistor_units(17)
    assert total == pytest.approx(19.5)
    assert voltages["vres"] == pytest.approx(0.5)
    assert voltages["f1"] == pytest.approx(0.5 * (total - 1) / total, rel=1e-6)
    assert voltages["top4"] == pytest.approx(voltages["top3"], abs=1e-5)
    assert voltages["top3"] == pytest.approx(0.5 * 3.5 / total, rel=1e-4)
    assert voltages["top0"] == pytest.approx(0.0, abs=1e-5)


@pytest.mark.parametrize("code", [0, 31])
def test_end_codes_place_the_fixed_part(code):
    print(f"node sets at trim code {code}")
    voltages = converter_start.node_voltages(NETLIST, code)
    total = design.resistor_units(code)
    below_fixed = total - design.FIXED_UNITS
    assert voltages["f15"] == pytest.approx(0.5 * (below_fixed + 1) / total, rel=1e-4)
    assert voltages["top4"] == pytest.approx(0.5 * below_fixed / total, abs=1e-5)
    if code == 0:
        assert voltages["top0"] == pytest.approx(0.5 * 0.25 / total, rel=1e-6)


def test_unit_names_are_the_29_labelled_units():
    names = converter_start.unit_names()
    print(f"{len(names)} units: {' '.join(names)}")
    assert len(names) == 29 == design.FIXED_UNITS + 4 + 2 + 1 + 2 + 4
    assert names[:2] == ["fixed1", "fixed2"] and names[15] == "fixed16"
    assert names[16:] == ["seg4a", "seg4b", "seg4c", "seg4d", "seg3a", "seg3b", "seg2", "seg1a", "seg1b",
                          "seg0a", "seg0b", "seg0c", "seg0d"]


def test_inner_nodes_sit_by_section_resistance_in_both_orders():
    print("inner nodes of a three-section unit, both orders")
    assert HIGH != pytest.approx(XHIGH, rel=0.1)
    forward = [("x1", "vres", "fixed1_a", HIGH), ("x2", "fixed1_a", "fixed1_b", HIGH), ("x3", "fixed1_b", "f1", XHIGH)]
    backward = [("x1", "fixed1_a", "vres", XHIGH), ("x2", "fixed1_b", "fixed1_a", HIGH), ("x3", "f1", "fixed1_b", HIGH)]
    first, second, total, taps = converter_start.unit_path("fixed1", forward)
    assert {first, second} == {"vres", "f1"} and total == pytest.approx(2 * HIGH + XHIGH)
    from_vres = {node: share if first == "vres" else 1 - share for node, share in taps}
    assert from_vres["fixed1_a"] == pytest.approx(HIGH / total)
    assert from_vres["fixed1_b"] == pytest.approx(2 * HIGH / total)
    first, _, _, taps = converter_start.unit_path("fixed1", backward)
    from_vres = {node: share if first == "vres" else 1 - share for node, share in taps}
    assert from_vres["fixed1_a"] == pytest.approx(XHIGH / total)
    assert from_vres["fixed1_b"] == pytest.approx((XHIGH + HIGH) / total)


def test_inner_nodes_of_the_netlist_lie_inside_their_unit():
    print("inner nodes of the first fixed unit at code 17")
    voltages = converter_start.node_voltages(NETLIST, 17)
    assert voltages["f1"] < voltages["fixed1_b"] < voltages["fixed1_a"] < voltages["vres"]


def test_nodeset_lines_use_the_instance_path_and_outer_port_names():
    print("nodeset lines of a probed instance")
    lines = converter_start.nodeset_lines(NETLIST, "xdut31", 31, {"vres": "vres31"})
    assert lines[0].startswith(".nodeset ")
    assert all(line.startswith("+ ") for line in lines[1:])
    text = " ".join(lines)
    assert "v(vres31)=0.50000" in text
    assert "v(xdut31.f1)=" in text and "v(xdut31.fixed1_a)=" in text
    assert "v(xdut31.vres)" not in text
    assert not re.search(r"v\(xdut31\.(vss|0)\)", text)
    block = converter_start.start(NETLIST, [("xconverter", 17, {"vres": "resistor_node"})])
    assert ".option noopiter\n" in block
    assert "gminsteps" not in block


def test_nodeset_lines_need_a_net_for_the_vres_port():
    print("nodeset lines without the deck's net on vres")
    with pytest.raises(converter_start.StartError, match="ports vres of vi_converter at xdut"):
        converter_start.nodeset_lines(NETLIST, "xdut", 17)


@pytest.mark.parametrize("code", [-1, 32, 1.5, None])
def test_a_trim_code_outside_the_range_fails(code):
    print(f"trim code {code!r}")
    with pytest.raises((ValueError, TypeError)):
        converter_start.node_voltages(NETLIST, code)


def test_garbled_netlists_fail():
    print("netlists without a usable chain")
    with pytest.raises(converter_start.StartError, match="no vi_converter"):
        converter_start.node_voltages(NETLIST.replace("vi_converter", "other"), 17)
    with pytest.raises(converter_start.StartError, match="numeric w and l"):
        converter_start.node_voltages(NETLIST.replace("xfixed3_xhigh fixed3_b f3 vss sky130_fd_pr__res_xhigh_po w=5.73 l=0.60",
                                                      "xfixed3_xhigh fixed3_b f3 vss sky130_fd_pr__res_xhigh_po w=5.73"), 17)
    with pytest.raises(converter_start.StartError, match="unit fixed3 is no series chain"):
        converter_start.node_voltages(NETLIST.replace("xfixed3_high2 fixed3_a fixed3_b", "xfixed3_high2 fixed3_a f9"), 17)
    with pytest.raises(converter_start.StartError, match="trim switches"):
        converter_start.node_voltages(NETLIST.replace(" trim2 top1 ", " other top1 "), 17)
    with pytest.raises(converter_start.StartError, match="live resistor sections outside the 29 units: xstray"):
        converter_start.node_voltages(NETLIST.replace(".ends vi_converter",
                                                      "xstray f3 f4 vss sky130_fd_pr__res_high_po w=1.41 l=1.75\n"
                                                      ".ends vi_converter"), 17)


# Extraction: devices X0, X1 and so on, the kit generator's fixed-width resistors, labelled nets

def test_the_extracted_chain_gives_the_schematic_node_sets():
    print(f"node sets of {EXTRACTED_PATH.name} against the schematic's, trim codes 0, 17 and 31")
    for code in (0, 17, 31):
        extracted = converter_start.node_voltages(EXTRACTED, code)
        schematic = converter_start.node_voltages(NETLIST, code)
        assert sorted(extracted) == sorted(schematic)
        assert all(extracted[node] == pytest.approx(schematic[node], abs=1e-9) for node in schematic)
    assert (converter_start.start(EXTRACTED, [("xconverter", 17, {"vres": "resistor_node"})])
            == converter_start.start(NETLIST, [("xconverter", 17, {"vres": "resistor_node"})]))


def test_a_fixed_width_section_takes_its_width_from_its_name():
    print("fixed-width sections with and without w")
    _, _, _, ohms_named = converter_start.section("x5 a b vss sky130_fd_pr__res_xhigh_po_5p73 l=0.6".split())
    assert ohms_named == pytest.approx(XHIGH)
    _, _, _, ohms_given = converter_start.section("x5 a b vss sky130_fd_pr__res_high_po_1p41 l=1.75 w=1.41".split())
    assert ohms_given == pytest.approx(HIGH)
    assert converter_start.section("c3 a b 1e-15".split()) is None


@pytest.mark.parametrize("netlist", ["schematic", "extracted"])
def test_a_netlist_with_28_units_is_refused(netlist):
    print(f"{netlist} netlist without unit seg2")
    text = without_unit(NETLIST if netlist == "schematic" else EXTRACTED, "seg2")
    with pytest.raises(converter_start.StartError, match="holds 28 of the 29 composite units.*missing seg2"):
        converter_start.node_voltages(text, 17)


def test_an_unlabelled_unit_is_refused():
    print("extracted netlist whose unit fixed9 lost its labels")
    text = EXTRACTED.replace("fixed9_a", "net_41_2_88_07").replace("fixed9_b", "net_41_2_90_31")
    with pytest.raises(converter_start.StartError, match="missing fixed9"):
        converter_start.node_voltages(text, 17)


def test_the_extracted_case_matches_its_generator(tmp_path):
    print(f"{EXTRACTED_PATH.name} against a fresh copy")
    fresh = tmp_path / EXTRACTED_PATH.name
    subprocess.run([sys.executable, str(ROOT / "scripts" / "extracted_case.py"), "--out", str(fresh)], check=True)
    assert fresh.read_text() == EXTRACTED


def test_the_check_command_reads_an_extraction(capsys):
    assert converter_start.main(["--check", str(EXTRACTED_PATH)]) == 0
    assert "29 composite units" in capsys.readouterr().out


def test_committed_includes_match_the_generator(tmp_path):
    print("benches/start against a fresh copy")
    for written in converter_start.write_includes(tmp_path):
        assert written.read_text() == (converter_start.INCLUDE_FOLDER / written.name).read_text()


def test_ramp_sources_raise_every_source_that_follows_vdd():
    text = "vsupply vdd 0 {vdd}\nvtrim0 a 0 {t0*vdd}\nvgate g 0 dc {vdd*(1-s3)}\nvref r 0 0.5\nvlow l 0 0\n"
    ramped = converter_start.ramp_sources(text).split("\n")
    assert ramped[0] == "vsupply vdd 0 dc {vdd} pwl(0 0 10u {vdd})"
    assert ramped[1] == "vtrim0 a 0 dc {t0*vdd} pwl(0 0 10u {t0*vdd})"
    assert ramped[2] == "vgate g 0 dc {vdd*(1-s3)} pwl(0 0 10u {vdd*(1-s3)})"
    assert ramped[3:5] == ["vref r 0 0.5", "vlow l 0 0"]


def test_ramp_sources_need_the_supply():
    with pytest.raises(converter_start.StartError, match="vsupply"):
        converter_start.ramp_sources("vpower vdd 0 1.8\n")


def test_stepped_levels_hold_each_window_and_rise_with_the_ramp():
    window = (8.0, 2.0)
    value = converter_start.stepped(["{vdd}", "0", "{vdd}"], window)
    assert value == "pwl(0 0 10u {vdd} 40u {vdd} 40.01u 0 48u 0 48.01u {vdd})"
    assert converter_start.window_ends(3, window) == [40.0, 48.0, 56.0]


def test_window_lines_read_each_window_on_the_grid():
    lines = converter_start.window_lines(["a", "b"], [("i", "i(vx)", "1e6")], "i(vx)", (8.0, 2.0))
    assert lines[:3] == ["tran 100n 48u 0 1u", "linearize", "let check = i(vx)"]
    # the first window is checked at 30 us, later ones 2 us before their end
    assert "let a_early = check[300]" in lines and "let a_late = check[400]" in lines
    assert "let b_early = check[460]" in lines and "let b_late = check[480]" in lines
    assert "let i_b = i(vx)[480]*1e6" in lines


def test_window_times_fail_off_the_grid():
    converter_start.window_times({"a_time": 40e-6, "b_time": 48e-6}, ["a", "b"], "bench", (8.0, 2.0))
    with pytest.raises(converter_start.ngspice.SimulationError, match="window b"):
        converter_start.window_times({"a_time": 40e-6, "b_time": 48.1e-6}, ["a", "b"], "bench", (8.0, 2.0))
    with pytest.raises(converter_start.ngspice.SimulationError, match="window a"):
        converter_start.window_times({}, ["a"], "bench", (8.0, 2.0))


def test_settled_takes_agreement_within_the_limit():
    assert converter_start.settled({"p_early": 1.000005e-5, "p_late": 1e-5}, "p", "bench") == 1e-5
    with pytest.raises(converter_start.ngspice.SimulationError, match="unsettled point: bench at p"):
        converter_start.settled({"p_early": 1.00002e-5, "p_late": 1e-5}, "p", "bench")
    with pytest.raises(converter_start.ngspice.SimulationError, match="no check readings"):
        converter_start.settled({"p_late": 1e-5}, "p", "bench")


def test_same_point_fails_an_operating_point_off_the_ramp():
    converter_start.same_point({"vres_0": 0.5, "ramp_vres_0": 0.500001}, [("vres_0", "ramp_vres_0")], "loop")
    with pytest.raises(converter_start.ngspice.SimulationError, match="false operating point"):
        converter_start.same_point({"vres_0": 2.7, "ramp_vres_0": 0.5}, [("vres_0", "ramp_vres_0")], "loop")


def test_let_lines_read_each_figure_at_its_index_and_scale():
    print("let lines of an operating point and of a window")
    figures = [("i", "i(vx)", "1e6"), ("v", "v(x)", "")]
    assert converter_start.let_lines(figures) == ["let i = i(vx)*1e6", "let v = v(x)"]
    assert converter_start.let_lines(figures, 480) == ["let i = i(vx)[480]*1e6", "let v = v(x)[480]"]


# Ramp fallback of the converter decks

class Deck:
    """A fake run of one deck that returns its result or raises its failure, and counts its calls."""

    def __init__(self, result=None, failure=None):
        self.result, self.failure, self.calls = result, failure, 0

    def __call__(self):
        self.calls += 1
        if self.failure:
            raise self.failure
        return self.result


def test_fallback_keeps_good_operating_points_and_runs_no_ramp(capsys):
    print("operating points that succeed")
    points, ramps = Deck(result="points"), Deck(result="ramps")
    assert converter_start.with_ramp_fallback("bench", points, ramps) == "points"
    assert (points.calls, ramps.calls) == (1, 0)
    assert converter_start.RAMPED not in capsys.readouterr().out


@pytest.mark.parametrize("failure", [
    ngspice.SolverFailure("ngspice failed on bench.sp: Error: 3e+231, 2 out of range for ^; see bench.log"),
    converter_start.FalsePoint("bench: resistor node at 4.8000 V, outside 0.4 to 0.6 V"),
    converter_start.UnsettledPoint(f"{converter_start.UNSETTLED}: bench at m read 1 and 2"),
], ids=["solver", "false_point", "unsettled"])
def test_fallback_takes_a_ramp_after_a_failure_that_a_ramp_cures(failure, capsys):
    print(f"operating points that fail with {type(failure).__name__}")
    points, ramps = Deck(failure=failure), Deck(result="ramps")
    assert converter_start.with_ramp_fallback("bench", points, ramps) == "ramps"
    assert (points.calls, ramps.calls) == (1, 1)
    out = capsys.readouterr().out
    assert f"{converter_start.RAMPED}: bench: {failure}" in out


@pytest.mark.parametrize("failure", [
    ngspice.SimulationError("bench printed no finite ifs_c"),
    ngspice.SimulationError("ngspice failed on bench.sp: Error: no such vector ifs_c; see bench.log"),
    ngspice.SimulationError("bench: the ramp at m printed no check readings"),
], ids=["missing_figure", "missing_vector", "missing_check"])
def test_fallback_stops_at_once_on_any_other_failure(failure, capsys):
    print(f"operating points that fail with {failure}")
    points, ramps = Deck(failure=failure), Deck(result="ramps")
    with pytest.raises(ngspice.SimulationError) as raised:
        converter_start.with_ramp_fallback("bench", points, ramps)
    assert raised.value is failure
    assert (points.calls, ramps.calls) == (1, 0)
    assert converter_start.RAMPED not in capsys.readouterr().out


def test_a_failed_ramp_is_the_bench_error():
    print("ramp that fails after the operating points failed")
    unsettled = converter_start.UnsettledPoint(f"{converter_start.UNSETTLED}: bench at m")
    points, ramps = Deck(failure=ngspice.SolverFailure("Timestep too small")), Deck(failure=unsettled)
    with pytest.raises(converter_start.UnsettledPoint):
        converter_start.with_ramp_fallback("bench", points, ramps)
    assert (points.calls, ramps.calls) == (1, 1)


def test_range_and_settling_checks_raise_the_classes_a_ramp_cures():
    print("false and unsettled points from the checks")
    with pytest.raises(converter_start.FalsePoint):
        converter_start.same_point({"vres_0": 2.7, "ramp_vres_0": 0.5}, [("vres_0", "ramp_vres_0")], "loop")
    with pytest.raises(converter_start.UnsettledPoint):
        converter_start.settled({"p_early": 1.1e-5, "p_late": 1e-5}, "p", "bench")
    with pytest.raises(ngspice.SimulationError) as raised:
        converter_start.settled({"p_late": 1e-5}, "p", "bench")
    assert not isinstance(raised.value, converter_start.RAMP_CURES)


SOLVER_LOGS = [
    "Error: 3e+231, 2 out of range for ^\n",
    "Error: inf out of range for exp\n",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-05, timestep = 1.25e-20: trouble with node \"vres\"\n"
    "tran simulation(s) aborted\n",
    "Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\nNote: Transient op started\n",
    "doAnalyses: iteration limit reached\nop simulation(s) aborted\nError: no such vector i(vammeter)\n",
    "Warning: singular matrix:  check node xconverter.vres\nop simulation(s) aborted\n",
    "Error: Transient op failed, timestep too small\n",
    "magnitude overflow\nop simulation(s) aborted\n",
]

OTHER_LOGS = [
    "Error: no such vector ifs_x\n",
    "Error: Could not find include file /absent.spice\nUnable to open /absent.spice\n",
    "Error on line 12 :\nError: unknown subckt: xcore\nop simulation(s) aborted\n",
    "ERROR: N_SUBCKT_W_PARMS overflow, more than 256 subcircuits\n",
    "Warning : Nodeset on non-existent node - xconverter.xfixed1.a, ignored\n"
    "   Please check line .nodeset v(xconverter.xfixed1.a)=0.48935\n",
]


@pytest.mark.parametrize("log", SOLVER_LOGS)
def test_solver_failures_in_the_log_are_solver_failures(log):
    print(f"log {log.splitlines()[0]!r}")
    error = ngspice.failure(log, 1, "ngspice failed on bench.sp", "bench.log")
    assert isinstance(error, ngspice.SolverFailure)
    assert str(error).startswith("ngspice failed on bench.sp: ") and str(error).endswith("; see bench.log")


@pytest.mark.parametrize("log", OTHER_LOGS)
def test_other_failures_in_the_log_are_no_solver_failures(log):
    print(f"log {log.splitlines()[0]!r}")
    error = ngspice.failure(log, 1, "ngspice failed on bench.sp", "bench.log")
    assert type(error) is ngspice.SimulationError
    assert log.splitlines()[0].strip() in str(error)


def test_a_crash_without_a_message_is_no_solver_failure():
    print("ngspice exits 139 with nothing in its log")
    error = ngspice.failure("", 139, "ngspice failed on bench.sp", "bench.log")
    assert type(error) is ngspice.SimulationError and "exit code 139" in str(error)


# A node file in the form that ngspice's wrnodev writes, as read from a run of the core deck
WRNODEV = """* Intermediate Transient Solution
* Circuit: * Segment currents of the converter and the core
* Recorded at simulation time: 0
.ic v(vdd) = 1.8
.ic v(xconverter.enb) = 2.75035e-08
.ic v(xconverter.vres) = 0.504203
.ic v(xcore.net_125_6_163_99) = -1.2e-05
"""


def test_held_start_holds_every_node_of_the_file_at_the_tight_tolerance(tmp_path):
    path = tmp_path / "nodes.txt"
    path.write_text(WRNODEV)
    lines = converter_start.held_start(path).split("\n")
    assert f".option reltol={converter_start.HELD_RELTOL:g}" in lines and ".option noopiter" not in lines
    assert [line for line in lines if line.startswith(".nodeset")] == [
        ".nodeset v(vdd)=1.8", ".nodeset v(xconverter.enb)=2.75035e-08", ".nodeset v(xconverter.vres)=0.504203",
        ".nodeset v(xcore.net_125_6_163_99)=-1.2e-05"]


@pytest.mark.parametrize("text", ["", "* only comments\n", WRNODEV + ".ic v(xconverter.gate) = nan\n",
                                  WRNODEV + ".ic v(xconverter.gate) = \n", WRNODEV + "v(xconverter.gate) 0.6\n"],
                         ids=["empty", "comments", "nan", "no_value", "garbled"])
def test_held_start_refuses_a_file_without_a_finite_node_on_every_line(tmp_path, text):
    path = tmp_path / "nodes.txt"
    path.write_text(text)
    with pytest.raises(ngspice.SimulationError, match="no node voltage"):
        converter_start.held_start(path)


def test_held_start_leaves_the_skipped_nodes_free(tmp_path):
    path = tmp_path / "nodes.txt"
    path.write_text(WRNODEV + ".ic v(outdiff) = 2.851e-08\n")
    lines = converter_start.held_start(path, skip=("OUTDIFF",)).split("\n")
    assert ".nodeset v(vdd)=1.8" in lines and not any("outdiff" in line for line in lines)


def test_held_start_refuses_a_missing_file(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="missing"):
        converter_start.held_start(tmp_path / "nodes.txt")


def test_point_lines_need_a_lowercase_name_as_ngspice_writes_it():
    assert converter_start.point_lines("core_start_nodes.txt") == ["wrnodev core_start_nodes.txt"]
    with pytest.raises(converter_start.StartError, match="lowercase"):
        converter_start.point_lines("Core_nodes.txt")
