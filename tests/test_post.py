"""Whole-macro figures from logs with known answers."""

import math

import pytest

from nooktrim import linearity, post, waveform

LSB = 4e-3


def log(codes, errors=None):
    errors = errors or {}
    return "\n".join(f"level_{index:03d}_c{code:03d}         =  {(code - 127.5 + errors.get(index, 0.0)) * LSB:.9e}"
                     for index, code in enumerate(codes))


def figures(capsys):
    found = {}
    for line in capsys.readouterr().out.split("\n"):
        if " = " in line:
            name, value = line.split(" = ")
            found[name.strip()] = float(value)
    return found


def test_whole_reports_worst_code_error(capsys):
    post.whole(log([0, 255, 16, 32, 128, 127], {3: -0.3, 4: 0.2}), ".")
    assert figures(capsys)["code_error_lsb"] == pytest.approx(0.3)


def test_whole_catches_a_code_one_period_late(capsys):
    codes = [0, 255, 16, 32, 48, 64]
    late = [0, 0, 255, 16, 32, 48, 64][:len(codes)]
    text = "\n".join(f"level_{index:03d}_c{code:03d} = {(shown - 127.5) * LSB:.9e}"
                     for index, (code, shown) in enumerate(zip(codes, late)))
    with pytest.raises(linearity.LevelError):
        post.whole(text, ".")
    text = "\n".join(f"level_{index:03d}_c{code:03d} = {(shown - 127.5) * LSB:.9e}"
                     for index, (code, shown) in enumerate(zip(codes + [255, 0], late + [64, 255])))
    post.whole(text, ".")
    assert figures(capsys)["code_error_lsb"] > 10


def test_dnl_mid_known_step(capsys):
    codes = [0, 0, 127, 127, 128, 128, 255, 255, 0, 0]
    post.dnl_mid(log(codes, {5: 0.4}), ".")
    found = figures(capsys)
    assert found["dnl_lsb"] == pytest.approx(0.4)
    assert found["zero_shift_lsb"] == pytest.approx(0.0)


def test_dnl_mid_negative_step_is_a_magnitude(capsys):
    post.dnl_mid(log([0, 127, 128, 255, 0], {2: 0.3}), ".")
    assert figures(capsys)["dnl_lsb"] == pytest.approx(0.3)


def test_dnl_mid_fails_when_zero_moves():
    with pytest.raises(post.PostError, match="code-0 levels"):
        post.dnl_mid(log([0, 127, 128, 255, 0], {4: 0.06}), ".")


def test_wrong_sequence_or_garbled_log_fails():
    with pytest.raises(post.PostError):
        post.dnl_mid(log([0, 127, 255, 0]), ".")
    with pytest.raises(post.PostError):
        post.levels("level_000_c000 = failed\n")
    with pytest.raises(post.PostError):
        post.levels("nothing here\n")
    with pytest.raises(post.PostError):
        post.levels("level_000_c000 = 1.0\nlevel_002_c255 = 2.0\n")


def settle_files(folder, dip, rise, tau=5e-9):
    """Output and low-level waveforms of the 0, 255, 0 sequence, steps from the falling edges at 550.5 and 850.5 ns."""
    full = 255 * LSB / 2
    output, low = [], []
    for k in range(12001):
        time = k * 0.1e-9
        if time < 550.5e-9:
            level = -full
        elif time < 850.5e-9:
            level = full - 2 * full * math.exp(-(time - 550.5e-9) / tau)
        else:
            level = -full + 2 * full * math.exp(-(time - 850.5e-9) / tau)
        output.append(f" {time:.6e} {level:.9e}")
        bump = dip if abs(time - 560e-9) < 5e-9 else rise if abs(time - 860e-9) < 5e-9 else 0.0
        low.append(f" {time:.6e} {0.37 + bump:.9e}")
    (folder / "settle_wave.txt").write_text("\n".join(output) + "\n")
    (folder / "settle_vlow.txt").write_text("\n".join(low) + "\n")


@pytest.mark.parametrize("dip, rise, expected", [(-0.025, 0.015, 25.0), (-0.015, 0.025, 25.0), (0.030, -0.010, 30.0)])
def test_settle_reports_the_largest_low_level_excursion(tmp_path, capsys, dip, rise, expected):
    settle_files(tmp_path, dip, rise)
    post.settle(log([0, 0, 255, 255, 255, 0, 0, 0]), tmp_path)
    found = figures(capsys)
    assert found["vlow_bump_mv"] == pytest.approx(expected, rel=1e-6)
    assert found["t_settle_ns"] == pytest.approx(5 * math.log(255 * LSB / (0.5 * LSB)), rel=0.01)


def test_settle_fails_without_a_readable_low_level(tmp_path):
    settle_files(tmp_path, -0.02, 0.01)
    (tmp_path / "settle_vlow.txt").write_text("0.0 0.37\n1e-9 nan\n")
    with pytest.raises(waveform.WaveformError):
        post.settle(log([0, 0, 255, 255, 255, 0, 0, 0]), tmp_path)
    (tmp_path / "settle_vlow.txt").unlink()
    with pytest.raises(OSError):
        post.settle(log([0, 0, 255, 255, 255, 0, 0, 0]), tmp_path)


# Node sets on nodes that the circuit lacks, as ngspice reports them

MISSING = """Warning : Nodeset on non-existent node - xconverter.xfixed1.a, ignored
   Please check line .nodeset v(xconverter.xfixed1.a)=0.48935 v(xconverter.f1)=0.47436

Warning : IC on non-existent node - xdut.xconverter.vres, ignored
   Please check line .ic v(xdut.xconverter.vres)=0.5
"""


def test_a_node_set_on_a_missing_node_fails_the_run(capsys):
    print("log with node sets on missing nodes")
    with pytest.raises(post.PostError, match="sets 2 nodes that the circuit lacks: xconverter.xfixed1.a, xdut.xconverter.vres"):
        post.every_node_set(MISSING + log([0, 255]), ".")
    post.every_node_set(log([0, 255]), ".")
    assert "every node set of the deck exists" in capsys.readouterr().out


def test_the_node_check_runs_before_every_post_step(tmp_path, capsys):
    print("post nodes and post whole on a run folder with a missing node")
    (tmp_path / "run.log").write_text(MISSING)
    assert post.main(["nodes", "--folder", str(tmp_path)]) == 1
    assert post.main(["whole", "--folder", str(tmp_path)]) == 1
    assert "circuit lacks" in capsys.readouterr().err
    (tmp_path / "run.log").write_text("ngspice-45 done\n")
    assert post.main(["nodes", "--folder", str(tmp_path)]) == 0
