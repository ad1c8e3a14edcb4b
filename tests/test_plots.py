import math
import struct
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "tests"))

import plots  # noqa: E402
from cases import waves  # noqa: E402

SPACING = 4e6 / 2 ** 15


def spectrum_csv(path, rows=None):
    if rows is None:
        rows = []
        for index in range(2 ** 14 + 1):
            frequency = index * SPACING
            noise = -120 + 40 * math.log10(1 + frequency / 1e4)
            level = -10.0 if abs(frequency - 1e3) < 8 * SPACING else noise
            rows.append(f"{frequency:.6f},{level:.3f}")
    path.write_text("frequency_hz,power_dbfs\n" + "\n".join(rows) + "\n")
    return path


def amplitude_csv(path, rows=None):
    if rows is None:
        rows = []
        for amplitude in (0.01, 0.1, 0.5012, 0.8, 1.0, 1.2):
            level = 20 * math.log10(amplitude)
            noclamp = (level + 84, 1.0) if amplitude < 0.9 else (-3.0, 0.2)
            rows.append(f"{amplitude},{level:.2f},{level + 85:.2f},1.0,{noclamp[0]:.2f},{noclamp[1]}")
    header = "amplitude_fs,amplitude_dbfs,sndr_clamp_db,gain_clamp,sndr_noclamp_db,gain_noclamp\n"
    path.write_text(header + "\n".join(rows) + "\n")
    return path


def wake_txt(path, **settings):
    waves.wake_wave(path, 0.3, **settings)
    return path


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


INPUTS = {"spectrum": spectrum_csv, "amplitude": amplitude_csv, "wake": wake_txt}


# PLOTS WRITTEN

@pytest.mark.parametrize("plot", list(INPUTS))
def test_plot_is_a_png_of_the_datasheet_size(tmp_path, capsys, plot):
    source = INPUTS[plot](tmp_path / "input")
    picture = tmp_path / "plot.png"
    assert plots.main([plot, str(source), str(picture)]) == 0
    assert png_size(picture) == (640, 400)
    assert picture.stat().st_size < 100_000
    assert capsys.readouterr().err == ""


def test_wake_interval_runs_from_the_last_pd_fall_to_the_next_dv_rise(tmp_path):
    source = wake_txt(tmp_path / "wave.txt", release=2e-6, valid=9.5e-6)
    _, release, valid = plots.read_digital(source)
    assert release == pytest.approx(2e-6, abs=5e-9)
    assert valid - release == pytest.approx(7.5e-6, abs=1e-8)
    labels = [text.get_text() for text in plots.wake_plot(source).axes[0].texts]
    assert "7.50 µs" in labels


@pytest.mark.parametrize("reverse", [False, True])
def test_points_off_in_gain_are_hollow_in_either_row_order(tmp_path, reverse):
    source = amplitude_csv(tmp_path / "input")
    header, *rows = source.read_text().splitlines()
    source.write_text("\n".join([header] + (rows[::-1] if reverse else rows)) + "\n")
    lines = plots.amplitude_plot(source).axes[0].lines
    hollow = [line for line in lines if line.get_markerfacecolor() == "white" and len(line.get_xdata())]
    assert len(hollow) == 1
    assert list(hollow[0].get_xdata()) == pytest.approx([0.0, 1.58])
    curves = [line for line in lines if len(line.get_xdata()) == 6]
    assert len(curves) == 2
    assert all(list(line.get_xdata()) == sorted(line.get_xdata()) for line in curves)


def test_command_line_exit_status(tmp_path):
    missing = [sys.executable, str(ROOT / "tools" / "plots.py"), "wake", str(tmp_path / "none.txt"),
               str(tmp_path / "wake.png")]
    result = subprocess.run(missing, capture_output=True, text=True)
    assert result.returncode == 1
    assert len(result.stderr.splitlines()) == 1
    assert not (tmp_path / "wake.png").exists()


# BAD INPUT

def fails(capsys, tmp_path, plot, source, reason):
    picture = tmp_path / "plot.png"
    assert plots.main([plot, str(source), str(picture)]) == 1
    error = capsys.readouterr().err
    assert len(error.splitlines()) == 1
    assert reason in error
    assert not picture.exists()


@pytest.mark.parametrize("plot", list(INPUTS))
def test_missing_file_fails(tmp_path, capsys, plot):
    fails(capsys, tmp_path, plot, tmp_path / "none", "cannot read")


@pytest.mark.parametrize("plot, reason", [("spectrum", "empty"), ("amplitude", "empty"), ("wake", "no data")])
def test_empty_file_fails(tmp_path, capsys, plot, reason):
    source = tmp_path / "input"
    source.write_text("")
    fails(capsys, tmp_path, plot, source, reason)


@pytest.mark.parametrize("plot, row, reason", [
    ("spectrum", "1000.0,-1o.5", "not a number"),
    ("spectrum", "1000.0", "1 values"),
    ("spectrum", "1000.0,nan", "power_dbfs is nan"),
    ("amplitude", "0.5,-6.02,80,1.0,79", "5 values"),
    ("amplitude", "0.5,-6.02,80,one,79,1.0", "not a number"),
])
def test_garbled_row_fails(tmp_path, capsys, plot, row, reason):
    source = INPUTS[plot](tmp_path / "input")
    lines = source.read_text().splitlines()
    lines.insert(3, row)
    source.write_text("\n".join(lines) + "\n")
    fails(capsys, tmp_path, plot, source, reason)


@pytest.mark.parametrize("row, reason", [("7.5e-9 0.0 1,8 0.0 0.0 1.8 0.9 0.9 0.9 0.9", "not a number"),
                                         ("7.5e-9 0.0 1.8 0.0 1.8", "5 values"),
                                         ("7.5e-9 0.0 1.8 0.0 inf 1.8 0.9 0.9 0.9 0.9", "dv is inf")])
def test_garbled_wave_fails(tmp_path, capsys, row, reason):
    source = wake_txt(tmp_path / "wave.txt")
    lines = source.read_text().splitlines()
    lines.insert(3, row)
    source.write_text("\n".join(lines) + "\n")
    fails(capsys, tmp_path, "wake", source, reason)


def test_binary_file_fails(tmp_path, capsys):
    source = tmp_path / "input"
    source.write_bytes(b"\x89PNG\r\n\x1a\n\xff\xfe")
    for plot in INPUTS:
        fails(capsys, tmp_path, plot, source, "not a")


def test_wrong_header_fails(tmp_path, capsys):
    source = spectrum_csv(tmp_path / "input")
    source.write_text(source.read_text().replace("power_dbfs", "power_db", 1))
    fails(capsys, tmp_path, "spectrum", source, "header")


def test_spectrum_of_the_amplitude_sweep_fails(tmp_path, capsys):
    fails(capsys, tmp_path, "spectrum", amplitude_csv(tmp_path / "input"), "header")


def test_falling_frequency_fails(tmp_path, capsys):
    source = spectrum_csv(tmp_path / "input", ["0,-200", "244.1,-120", "122.0,-110", "366.2,-115"])
    fails(capsys, tmp_path, "spectrum", source, "rise")


def test_swapped_amplitude_columns_fail(tmp_path, capsys):
    source = amplitude_csv(tmp_path / "input", ["-6.02,0.5,80,1.0,79,1.0", "-1.94,0.8,70,1.0,69,1.0"])
    fails(capsys, tmp_path, "amplitude", source, "amplitude_fs must be positive")
    source = amplitude_csv(tmp_path / "input", ["0.5,-3.01,80,1.0,79,1.0", "0.8,-0.97,70,1.0,69,1.0"])
    fails(capsys, tmp_path, "amplitude", source, "does not match")
    source = amplitude_csv(tmp_path / "input", ["0.5,-6.02,80,1.0,79,1.0", "0.8,-1.91,70,1.0,69,1.0"])
    fails(capsys, tmp_path, "amplitude", source, "does not match")


def test_pd_that_never_falls_fails(tmp_path, capsys):
    source = tmp_path / "wave.txt"
    waves.level_wave(source, {"pd": [(0, 1.8)], "dv": [(0, 0.0), (5e-6, 1.8)], "bs": [(0, 0.0)]})
    fails(capsys, tmp_path, "wake", source, "pd never falls")


def test_dv_that_never_rises_fails(tmp_path, capsys):
    source = tmp_path / "wave.txt"
    waves.level_wave(source, {"pd": [(0, 1.8), (2e-6, 0.0)], "dv": [(0, 0.0)], "bs": [(0, 0.0)]})
    fails(capsys, tmp_path, "wake", source, "dv never rises")


def test_dv_before_the_release_is_not_taken(tmp_path, capsys):
    fails(capsys, tmp_path, "wake", wake_txt(tmp_path / "wave.txt", valid=1e-6), "dv never rises")


def test_wave_without_dv_fails(tmp_path, capsys):
    source = tmp_path / "wave.txt"
    waves.level_wave(source, {"pd": [(0, 1.8), (2e-6, 0.0)], "bs": [(0, 0.0)]})
    fails(capsys, tmp_path, "wake", source, "missing vectors: dv")


def test_unwritable_output_fails(tmp_path, capsys):
    source = spectrum_csv(tmp_path / "input")
    assert plots.main(["spectrum", str(source), str(tmp_path / "none" / "plot.png")]) == 1
    assert "cannot write" in capsys.readouterr().err
