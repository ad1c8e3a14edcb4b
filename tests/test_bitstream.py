import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "tests"))

import bitstream  # noqa: E402
from cases import waves  # noqa: E402


def figures(capsys, *argv):
    code = bitstream.main(list(argv))
    out = capsys.readouterr().out
    values = dict(line.split(" = ") for line in out.splitlines())
    return code, {name: float(value) for name, value in values.items()}


# KNOWN ANSWERS

def test_sinc2_weights_are_a_triangle():
    assert bitstream.sinc2_weights(6) == [1, 2, 3, 3, 2, 1]
    assert sum(bitstream.sinc2_weights(200)) == 10100


def test_dc_mean_of_a_known_stream(tmp_path, capsys):
    wave = tmp_path / "wave.txt"
    waves.dc_wave(wave, 0.3)
    code, found = figures(capsys, "dc", "--input", "0.3", "--wave", str(wave))
    assert code == 0
    assert found["mean"] == pytest.approx(0.3, abs=2e-3)
    assert found["err_pct"] < 0.2


def test_dc_error_catches_half_and_sign(tmp_path, capsys):
    wave = tmp_path / "wave.txt"
    waves.dc_wave(wave, -0.6)
    assert figures(capsys, "dc", "--input", "-0.6", "--wave", str(wave))[1]["err_pct"] < 0.2
    assert figures(capsys, "dc", "--input", "-0.3", "--wave", str(wave))[1]["err_pct"] == pytest.approx(30, abs=0.3)
    assert figures(capsys, "dc", "--input", "0.6", "--wave", str(wave))[1]["err_pct"] == pytest.approx(120, abs=0.3)


def test_dc_window_starts_at_reset_fall(tmp_path, capsys):
    wave = tmp_path / "wave.txt"
    # Every bit before the release is -1; a window taken from the start of the run reads low.
    waves.dc_wave(wave, 0.5, release_cycle=100, cycles=370, before=-1)
    assert figures(capsys, "dc", "--input", "0.5", "--wave", str(wave))[1]["err_pct"] < 0.2


def test_power_is_the_mean_over_the_window(tmp_path, capsys):
    wave = tmp_path / "wave.txt"
    waves.dc_wave(wave, 0.3, power=1.25e-3)
    assert figures(capsys, "dc", "--input", "0.3", "--wave", str(wave))[1]["power_mw"] == pytest.approx(1.25)


def test_time_mean_of_a_ramp():
    time = [0.0, 1.0, 3.0, 4.0]
    value = [0.0, 1.0, 3.0, 4.0]
    assert bitstream.time_mean(time, value, 1.0, 3.0) == pytest.approx(2.0)
    assert bitstream.time_mean(time, value, 0.5, 1.5) == pytest.approx(1.0)


def test_wake_time_from_last_pd_fall_to_dv(tmp_path, capsys):
    wave = tmp_path / "wave.txt"
    waves.wake_wave(wave, 0.3, release=2e-6, valid=9.5e-6)
    code, found = figures(capsys, "wake", "--input", "0.3", "--wave", str(wave))
    assert code == 0
    assert found["t_valid_us"] == pytest.approx(7.5, abs=0.01)
    assert found["err_pct"] < 0.2


def test_wake_with_a_wrong_stream_gives_no_time(tmp_path, capsys):
    wave = tmp_path / "wave.txt"
    waves.wake_wave(wave, -0.3)
    code, found = figures(capsys, "wake", "--input", "0.3", "--wave", str(wave))
    assert code == 0
    assert "t_valid_us" not in found
    assert found["err_pct"] == pytest.approx(60, abs=0.3)


# WORST OF SEVERAL

@pytest.mark.parametrize("order", [("x1p", "x2n"), ("x2n", "x1p")])
def test_headroom_takes_the_closest_node_in_either_order(tmp_path, capsys, order):
    wave = tmp_path / "wave.txt"
    near_top, near_bottom = order
    waves.dc_wave(wave, 0.3, nodes={near_top: 1.6, near_bottom: 0.25})
    assert figures(capsys, "dc", "--input", "0.3", "--wave", str(wave))[1]["headroom_mv"] == pytest.approx(200)
    waves.dc_wave(wave, 0.3, nodes={near_top: 1.7, near_bottom: 0.35})
    assert figures(capsys, "dc", "--input", "0.3", "--wave", str(wave))[1]["headroom_mv"] == pytest.approx(100)


def test_crossings_tell_edges_apart():
    time = [0, 1, 2, 3, 4]
    value = [0, 2, 2, 0, 2]
    assert bitstream.crossings(time, value, 1, "rise") == [0.5, 3.5]
    assert bitstream.crossings(time, value, 1, "fall") == [2.5]


# BAD INPUT

def test_missing_file_fails(tmp_path, capsys):
    assert bitstream.main(["dc", "--input", "0.3", "--wave", str(tmp_path / "none.txt")]) == 1
    assert capsys.readouterr().out == ""


def test_garbled_file_fails(capsys):
    garbled = ROOT / "tests" / "cases" / "garbled.txt"
    assert bitstream.main(["dc", "--input", "0.3", "--wave", str(garbled)]) == 1
    assert capsys.readouterr().out == ""


def test_missing_vector_fails(tmp_path, capsys):
    wave = tmp_path / "wave.txt"
    waves.write(wave, {"time": [0, 1, 2], "clk": [0, 1, 0]})
    assert bitstream.main(["dc", "--input", "0.3", "--wave", str(wave)]) == 1
    assert "missing vectors" in capsys.readouterr().err


def test_short_run_fails(tmp_path, capsys):
    wave = tmp_path / "wave.txt"
    waves.dc_wave(wave, 0.3, cycles=200)
    assert bitstream.main(["dc", "--input", "0.3", "--wave", str(wave)]) == 1
    assert capsys.readouterr().out == ""


def test_wake_without_data_valid_fails(tmp_path, capsys):
    wave = tmp_path / "wave.txt"
    waves.wake_wave(wave, 0.3, valid=1e-6)
    assert bitstream.main(["wake", "--input", "0.3", "--wave", str(wave)]) == 1
