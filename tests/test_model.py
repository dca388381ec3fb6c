"""Real-number model: its parameter-file reader, the code sweep and the logic bench."""

import os
import re
import subprocess
import sys

import pytest

from nooktrim import design, icarus, logic

NOMINAL = logic.ROOT / "tests" / "cases" / "nominal.params"
GOOD = {"r_unit": 1500.0, "k_copy": 1.25, "a1": 0.000514, "a2": 1.2e-06, "t_wake_us": 12.5}


def params_lines(corner="tt", sample="3", mismatch=None, **values):
    values = {**GOOD, **values}
    mismatch = mismatch or [0.0] * 19
    lines = ["# Nooktrim IDAC model parameters", f"corner {corner}", f"sample {sample}"]
    lines += [f"{name} {values[name]!r}" for name in ("r_unit", "k_copy", "a1", "a2", "t_wake_us")]
    lines += [f"e{k} {value!r}" for k, value in enumerate(mismatch)]
    return lines + ["end"]


def replaced(name, line):
    """The lines of the test parameter set with the line of this name replaced."""
    return [line if current.split()[0] == name else current for current in params_lines()]


def write(folder, lines, name="sample.params"):
    path = folder / name
    path.write_text("\n".join(lines) + "\n")
    return path


def iref(trim, temp, vref=0.5, r_unit=GOOD["r_unit"], k_copy=GOOD["k_copy"], a1=GOOD["a1"], a2=GOOD["a2"]):
    drift = 1 + a1 * (temp - 27) + a2 * (temp - 27) ** 2
    return vref / (r_unit * design.resistor_units(trim) * drift) * k_copy


@pytest.fixture(scope="module")
def sweep(tmp_path_factory):
    """The code-sweep bench, compiled once; call it with plusargs to get its output."""
    folder = tmp_path_factory.mktemp("model_codes")
    program = icarus.compile_bench([*logic.MODEL_SOURCES, logic.ROOT / "benches" / "model_codes.sv"], "model_codes", folder)
    return lambda *plusargs: icarus.simulate(program, folder, ["+trim=17", *plusargs])


# Rejected runs

def test_missing_params_plusarg_stops_the_run(sweep):
    with pytest.raises(icarus.SimulationError, match=r"no parameter file given, use \+params="):
        sweep("+corner=tt")


def test_missing_file_stops_the_run(sweep, tmp_path):
    absent = tmp_path / "absent.params"
    with pytest.raises(icarus.SimulationError, match=f"cannot open parameter file {re.escape(str(absent))}"):
        sweep(f"+params={absent}", "+corner=tt")


def test_short_file_stops_the_run(sweep, tmp_path):
    path = write(tmp_path, params_lines()[:12])
    with pytest.raises(icarus.SimulationError, match=f"{re.escape(str(path))} ends before 'end', at line 12 where 'e4' was due"):
        sweep(f"+params={path}", "+corner=tt")


def test_file_without_end_stops_the_run(sweep, tmp_path):
    path = write(tmp_path, params_lines()[:-1])
    with pytest.raises(icarus.SimulationError, match=f"{re.escape(str(path))} ends before 'end'"):
        sweep(f"+params={path}", "+corner=tt")


def test_name_out_of_order_stops_the_run(sweep, tmp_path):
    lines = params_lines()
    lines[5], lines[6] = lines[6], lines[5]
    path = write(tmp_path, lines)
    with pytest.raises(icarus.SimulationError, match=f"{re.escape(str(path))} line 6: 'a2' where 'a1' was due"):
        sweep(f"+params={path}", "+corner=tt")


@pytest.mark.parametrize("value", ["1.6e3x", "abc", "nan", "inf", "1e", "1,5", "--2", "."])
def test_value_that_is_not_a_number_stops_the_run(sweep, tmp_path, value):
    path = write(tmp_path, replaced("r_unit", f"r_unit {value}"))
    with pytest.raises(icarus.SimulationError, match=f"{re.escape(str(path))} line 4: r_unit value '{re.escape(value)}' is not a number"):
        sweep(f"+params={path}", "+corner=tt")


@pytest.mark.parametrize("line, message", [
    ("k_copy 1 2", "line 5: 'k_copy' takes one value, found 3 tokens"),
    ("k_copy", "line 5: 'k_copy' takes one value, found 1 tokens"),
    ("end now", "line 28: extra token after 'end'"),
    ("sample 3.5", "line 3: sample '3.5' is neither a whole number nor 'nominal'"),
])
def test_extra_or_missing_token_stops_the_run(sweep, tmp_path, line, message):
    path = write(tmp_path, replaced(line.split()[0], line))
    with pytest.raises(icarus.SimulationError, match=f"{re.escape(str(path))} {re.escape(message)}"):
        sweep(f"+params={path}", "+corner=tt")


def test_file_without_wake_time_stops_the_run(sweep, tmp_path):
    print("model on a file of the format before t_wake_us")
    path = write(tmp_path, [line for line in params_lines() if not line.startswith("t_wake_us ")])
    with pytest.raises(icarus.SimulationError, match=f"{re.escape(str(path))} line 8: 'e0' where 't_wake_us' was due"):
        sweep(f"+params={path}", "+corner=tt")


@pytest.mark.parametrize("value, message", [
    ("soon", "t_wake_us value 'soon' is not a number"),
    ("nan", "t_wake_us value 'nan' is not a number"),
    ("12us", "t_wake_us value '12us' is not a number"),
    ("0", "t_wake_us 0 is not positive"),
    ("-0.0", "t_wake_us -0.0 is not positive"),
    ("-12.5", "t_wake_us -12.5 is not positive"),
])
def test_garbled_wake_time_stops_the_run(sweep, tmp_path, value, message):
    print(f"model on t_wake_us {value}")
    path = write(tmp_path, replaced("t_wake_us", f"t_wake_us {value}"))
    with pytest.raises(icarus.SimulationError, match=f"{re.escape(str(path))} line 8: {re.escape(message)}"):
        sweep(f"+params={path}", "+corner=tt")


def test_text_after_end_stops_the_run(sweep, tmp_path):
    path = write(tmp_path, params_lines() + ["# trailing comment", "e0 0.1"])
    with pytest.raises(icarus.SimulationError, match=f"{re.escape(str(path))} line 30: text after 'end'"):
        sweep(f"+params={path}", "+corner=tt")


def test_corner_that_differs_stops_the_run(sweep, tmp_path):
    path = write(tmp_path, params_lines(corner="ss_cold"))
    with pytest.raises(icarus.SimulationError, match=f"{re.escape(str(path))} is for corner 'ss_cold', but \\+corner=tt"):
        sweep(f"+params={path}", "+corner=tt")


def test_missing_corner_plusarg_stops_the_run(sweep, tmp_path):
    path = write(tmp_path, params_lines())
    with pytest.raises(icarus.SimulationError, match=f"no \\+corner=<name> given to check {re.escape(str(path))}"):
        sweep(f"+params={path}")


def test_temperature_that_is_not_a_number_stops_the_run(sweep, tmp_path):
    path = write(tmp_path, params_lines())
    with pytest.raises(icarus.SimulationError, match=r"\+temp=hot is not a number"):
        sweep(f"+params={path}", "+corner=tt", "+temp=hot")


# Currents

def test_good_file_gives_full_scale_at_code_255(tmp_path):
    path = write(tmp_path, params_lines())
    currents = logic.model_currents(path, "tt", 5, 85.0, tmp_path)
    assert currents[255] == pytest.approx(255 * iref(5, 85.0) / 16, rel=1e-9)
    assert currents[0] == 0.0


def test_comments_and_blank_lines_anywhere_are_skipped(tmp_path):
    lines = params_lines(corner="ff_hot", sample="nominal")
    lines = [lines[0], "", lines[1], "  # after the corner", *lines[2:8], "#", *lines[8:], "# closing note"]
    path = write(tmp_path, lines)
    currents = logic.model_currents(path, "ff_hot", 17, 27, tmp_path)
    assert currents[255] == pytest.approx(255 * iref(17, 27) / 16, rel=1e-9)


def test_each_segment_carries_its_own_mismatch(tmp_path):
    mismatch = [0.001 * (k + 1) * (-1) ** k for k in range(19)]
    path = write(tmp_path, params_lines(mismatch=mismatch))
    currents = logic.model_currents(path, "tt", 31, -40.0, tmp_path)
    units = [16] * 15 + [8, 4, 2, 1]
    lsb = iref(31, -40.0) / 16
    for code in range(design.CODES):
        on = design.segment_bits(code)
        expected = sum(lsb * n * (1 + e) for n, e, bit in zip(units, mismatch, on) if bit)
        assert currents[code] == pytest.approx(expected, rel=1e-9, abs=1e-18), f"code {code}"


def test_nominal_file_gives_one_microampere_a_code(tmp_path):
    currents = logic.model_currents(NOMINAL, "tt", design.TRIM_MEASURE_CODE, 27, tmp_path)
    assert len(currents) == design.CODES
    for code, current in enumerate(currents):
        assert current == pytest.approx(code * 1e-6, rel=1e-9, abs=1e-18), f"code {code}"


# Logic bench

def test_logic_bench_passes_on_the_decoder(tmp_path):
    done = subprocess.run([sys.executable, "-m", "nooktrim.logic_bench"], cwd=logic.ROOT, capture_output=True,
                          text=True, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 0, done.stderr
    figures = icarus.figures(done.stdout)
    assert figures["failures"] == 0
    assert figures["codes_checked"] >= 256
    assert figures["en_checks"] > 0
    assert (tmp_path / "logic_bench.log").is_file()


@pytest.mark.parametrize("in_file, given, failures", [(3.25, 3.25, 0), (21.0, 21.0, 0), (12.5, 12.0, None)])
def test_logic_bench_follows_the_wake_time_of_its_file(tmp_path, in_file, given, failures):
    print(f"logic bench on t_wake_us {in_file} in the file, {given} given to the bench")
    path = write(tmp_path, [f"t_wake_us {in_file!r}" if line.startswith("t_wake_us ") else line for line in params_lines()])
    figures = icarus.run([*logic.MODEL_SOURCES, logic.ROOT / "benches" / "logic_bench.sv"], "logic_bench", tmp_path,
                         [f"+params={path}", "+corner=tt", f"+t_wake_us={given!r}"],
                         figures=("failures", "codes_checked", "en_checks"))
    if failures is None:
        assert figures["failures"] > 0
    else:
        assert figures["failures"] == failures
    assert figures["codes_checked"] >= 256


# Enable

UNKNOWN_ENABLE = """`timescale 1ns / 1ps
module unknown_enable;
    real        vdd = 1.8;
    real        vss = 0.0;
    real        vref = 0.5;
    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic [7:0] code = 8'd255;
    logic [4:0] trim = 5'd17;
    logic       en = 1'bx;
    real        outp;
    real        outn;

    nooktrim_idac_model dut (.*);

    initial begin
        #2 clk = 1'b1;
        #2 clk = 1'b0;
        #6 $display("outp_nan = %0d", outp != outp);
        $display("outn_nan = %0d", outn != outn);
        en = 1'b1;
        #10 $display("outp_waking = %g", outp);
        #(dut.t_wake_us * 1.0e3) $display("outp_awake = %g", outp);
        en = 1'b0;
        #10 $display("outp_low = %g", outp);
        $finish;
    end
endmodule
"""


def test_unknown_enable_gives_nan_and_its_rise_a_wake_up(tmp_path):
    print("model with en unknown, then high, then low")
    bench = tmp_path / "unknown_enable.sv"
    bench.write_text(UNKNOWN_ENABLE)
    values = icarus.run([*logic.MODEL_SOURCES, bench], "unknown_enable", tmp_path, [f"+params={NOMINAL}", "+corner=tt"],
                        figures=("outp_nan", "outn_nan", "outp_waking", "outp_awake", "outp_low"))
    assert values["outp_nan"] == 1
    assert values["outn_nan"] == 1
    assert values["outp_waking"] == 0.0
    assert values["outp_awake"] == pytest.approx(255e-6, rel=1e-9)
    assert values["outp_low"] == 0.0
