import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "tests"))

import swing  # noqa: E402
from cases import waves  # noqa: E402

FREQ = 20e3
START = 25e-6
STEP = 20e-9
AMPLITUDE = 0.4
OFFSET = 0.05
PHASE = 0.7


def differential(instant, amplitude=AMPLITUDE, offset=OFFSET):
    return offset + amplitude * math.sin(2 * math.pi * FREQ * instant + PHASE)


def record(path, stop, amplitude=AMPLITUDE, offset=OFFSET, step=STEP, swap=False):
    """x1p and x1n about a moving common mode, with the given differential between them."""
    count = int(round(stop / step))
    times = [index * step for index in range(count + 1)]
    common = [0.9 + 0.05 * math.sin(2 * math.pi * 3.3 * FREQ * t) for t in times]
    half = [differential(t, amplitude, offset) / 2 for t in times]
    x1p = [c + h for c, h in zip(common, half)]
    x1n = [c - h for c, h in zip(common, half)]
    if swap:
        x1p, x1n = x1n, x1p
    waves.write(path, {"time": times, "clk": [0.0] * len(times), "x1p": x1p, "x1n": x1n})


def known_mv(amplitude=AMPLITUDE, offset=OFFSET):
    return 1000 * math.sqrt(amplitude ** 2 / 2 + offset ** 2)


def run(capsys, path, *extra):
    code = swing.main([str(path), "--freq", str(FREQ), "--start", str(START), *extra])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def figure(capsys, path, *extra):
    code, out, err = run(capsys, path, *extra)
    assert code == 0, err
    name, value = out.strip().split(" = ")
    return name, float(value)


# KNOWN ANSWERS

def test_sine_with_offset_gives_its_rms(tmp_path, capsys):
    path = tmp_path / "agree.txt"
    record(path, START + 2 / FREQ)
    name, value = figure(capsys, path)
    assert name == "x1_rms_mv"
    assert value == pytest.approx(known_mv(), rel=1e-3)


def test_double_amplitude_is_caught(tmp_path, capsys):
    path = tmp_path / "agree.txt"
    record(path, START + 2 / FREQ, amplitude=2 * AMPLITUDE)
    value = figure(capsys, path)[1]
    assert value == pytest.approx(known_mv(2 * AMPLITUDE), rel=1e-3)
    assert value > 1.8 * known_mv()


def test_name_is_taken_from_the_option(tmp_path, capsys):
    path = tmp_path / "agree.txt"
    record(path, START + 2 / FREQ)
    assert figure(capsys, path, "--name", "x1_tr_mv")[0] == "x1_tr_mv"


def test_swapped_pair_gives_the_same_rms(tmp_path, capsys):
    straight, swapped = tmp_path / "straight.txt", tmp_path / "swapped.txt"
    record(straight, START + 2 / FREQ)
    record(swapped, START + 2 / FREQ, swap=True)
    assert figure(capsys, swapped)[1] == pytest.approx(figure(capsys, straight)[1], rel=1e-9)


def test_coarse_step_and_odd_start_keep_the_answer(tmp_path, capsys):
    path = tmp_path / "agree.txt"
    record(path, START + 2.3 / FREQ, step=50e-9)
    code = swing.main([str(path), "--freq", str(FREQ), "--start", "25.013e-6"])
    value = float(capsys.readouterr().out.split(" = ")[1])
    assert code == 0
    assert value == pytest.approx(known_mv(), rel=1e-3)


def test_triangle_sampled_at_its_corners():
    # A 0 to 2 V triangle of 2 s period, with the window from 0.5 to 2.5 s between samples
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    x1p = [0.9, 2.9, 0.9, 2.9, 0.9]
    x1n = [0.9] * 5
    assert swing.rms_swing(time, x1p, x1n, 0.5, 0.5) == pytest.approx(math.sqrt(4 / 3), rel=1e-9)


# WHOLE PERIODS

def test_only_whole_periods_are_measured(tmp_path, capsys):
    path = tmp_path / "agree.txt"
    stop = START + 1.5 / FREQ
    record(path, stop)
    value = figure(capsys, path)[1]
    assert value == pytest.approx(known_mv(), rel=1e-3)

    # The same record taken to its end (1.5 periods) reads more than 1 % away.
    wave = swing.read_wave(str(path))
    time = wave["time"]
    inside = [(t, p - n) for t, p, n in zip(time, wave["x1p"], wave["x1n"]) if t >= START]
    area = sum((t1 - t0) * (v0 * v0 + v1 * v1) / 2 for (t0, v0), (t1, v1) in zip(inside, inside[1:]))
    whole_record = 1000 * math.sqrt(area / (inside[-1][0] - inside[0][0]))
    assert abs(whole_record / value - 1) > 0.01


def test_exactly_one_period_is_enough(tmp_path, capsys):
    path = tmp_path / "agree.txt"
    record(path, START + 1 / FREQ)
    assert figure(capsys, path)[1] == pytest.approx(known_mv(), rel=1e-3)


def test_start_too_late_fails(tmp_path, capsys):
    path = tmp_path / "agree.txt"
    record(path, START + 2 / FREQ)
    code = swing.main([str(path), "--freq", str(FREQ), "--start", str(START + 1.2 / FREQ)])
    captured = capsys.readouterr()
    assert code == 1
    assert captured.out == ""
    assert "one whole period needed" in captured.err


def test_start_outside_the_record_fails(tmp_path, capsys):
    path = tmp_path / "agree.txt"
    record(path, START + 2 / FREQ)
    assert swing.main([str(path), "--freq", str(FREQ), "--start=-1e-6"]) == 1
    assert capsys.readouterr().out == ""


# RUN FOLDER

def test_relative_file_is_read_from_the_run_folder(tmp_path, capsys, monkeypatch):
    record(tmp_path / "agree.txt", START + 2 / FREQ)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.chdir(ROOT)
    assert figure(capsys, "agree.txt")[1] == pytest.approx(known_mv(), rel=1e-3)


def test_command_line_runs_from_the_project_root(tmp_path):
    record(tmp_path / "agree.txt", START + 2 / FREQ)
    command = [sys.executable, "tools/swing.py", str(tmp_path / "agree.txt"), "--freq", "20e3", "--start", "25e-6"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert float(done.stdout.split(" = ")[1]) == pytest.approx(known_mv(), rel=1e-3)


# BAD INPUT

def fails_in_one_line(capsys, path):
    code, out, err = run(capsys, path)
    assert code == 1
    assert out == ""
    assert len(err.strip().splitlines()) == 1
    return err


def test_missing_file_fails(tmp_path, capsys):
    assert "cannot read" in fails_in_one_line(capsys, tmp_path / "none.txt")


def test_empty_file_fails(tmp_path, capsys):
    path = tmp_path / "agree.txt"
    path.write_text("")
    assert "no data rows" in fails_in_one_line(capsys, path)


def test_garbled_line_fails(capsys):
    fails_in_one_line(capsys, ROOT / "tests" / "cases" / "garbled.txt")


def test_missing_vector_fails(tmp_path, capsys):
    path = tmp_path / "agree.txt"
    times = [index * STEP for index in range(4000)]
    waves.write(path, {"time": times, "x1p": [0.9] * len(times)})
    assert "x1n" in fails_in_one_line(capsys, path)


def test_time_running_backwards_fails(tmp_path, capsys):
    path = tmp_path / "agree.txt"
    record(path, START + 2 / FREQ)
    lines = path.read_text().splitlines()
    lines[100], lines[101] = lines[101], lines[100]
    path.write_text("\n".join(lines) + "\n")
    assert "backwards" in fails_in_one_line(capsys, path)
