import math
import subprocess
import sys
from functools import lru_cache
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import sndr  # noqa: E402

FS = 4e6
BAND = 20e3
LONG = 2 ** 20
SETTLE = 2048


def second_order(inputs):
    """Bits of a discrete-time second-order modulator, NTF (1 - z^-1)^2 and STF z^-1."""
    first = second = 0.0
    bits = np.empty(len(inputs))
    for index, value in enumerate(inputs):
        bit = 1.0 if second >= 0 else -1.0
        bits[index] = bit
        first += value - bit
        second += first - bit
    return bits


@lru_cache(maxsize=None)
def modulated(amplitude, fin, count):
    clocks = np.arange(count)
    return second_order(amplitude * np.sin(2 * np.pi * fin * clocks / FS))


def write_bits(path, bits):
    path.write_text("".join("1\n" if bit > 0 else "0\n" for bit in bits))
    return path


def run(capsys, *argv):
    code = sndr.main([str(arg) for arg in argv])
    captured = capsys.readouterr()
    figures = dict(line.split(" = ") for line in captured.out.splitlines())
    return code, {name: float(value) for name, value in figures.items()}, captured.err


def tone(amplitude, fin, count, phase=0.0):
    return amplitude * np.sin(2 * np.pi * fin * np.arange(count) / FS + phase)


def expected_sndr(amplitude, sigma, band=BAND):
    return 10 * math.log10((amplitude ** 2 / 2) / (sigma ** 2 * band / (FS / 2)))


# WHITE NOISE KNOWN ANSWER

@pytest.fixture(scope="module")
def white():
    return np.random.default_rng(1).normal(0.0, 1e-3, LONG)


# 2^20 samples keep the spread of the in-band noise estimate near 0.1 dB; in 2^15 samples it is
# about 0.5 dB, which would leave a 0.5 dB tolerance to the luck of the seed.
def test_white_noise_gives_its_known_sndr(white):
    result = sndr.measure(tone(0.5, 1000, LONG) + white, FS, 1000)
    assert result.sndr_db == pytest.approx(expected_sndr(0.5, 1e-3), abs=0.5)
    assert result.amplitude == pytest.approx(0.5, rel=1e-4)


def test_double_amplitude_reads_6_db_higher(white):
    known = expected_sndr(0.5, 1e-3)
    result = sndr.measure(tone(1.0, 1000, LONG) + white, FS, 1000)
    assert result.sndr_db == pytest.approx(known + 6.02, abs=0.5)
    assert abs(result.sndr_db - known) > 5
    assert result.amplitude == pytest.approx(1.0, rel=1e-4)


def test_double_noise_power_reads_3_db_lower(white):
    known = expected_sndr(0.5, 1e-3)
    result = sndr.measure(tone(0.5, 1000, LONG) + math.sqrt(2) * white, FS, 1000)
    assert result.sndr_db == pytest.approx(known - 3.01, abs=0.5)
    assert abs(result.sndr_db - known) > 2.5


def test_band_fraction_scales_the_noise(white):
    record = tone(0.5, 1000, LONG) + white
    wide = sndr.measure(record, FS, 1000, band=200e3)
    assert wide.sndr_db == pytest.approx(expected_sndr(0.5, 1e-3, 200e3), abs=0.5)
    assert wide.sndr_db == pytest.approx(sndr.measure(record, FS, 1000).sndr_db - 10, abs=0.5)


# BIN RULES

@pytest.mark.parametrize("fin", [997.0, 1000.0, 1061.0, 1500.0])
def test_leakage_floor_of_a_noncoherent_tone(fin):
    assert sndr.measure(tone(0.5, fin, 2 ** 15, phase=0.3), FS, fin).sndr_db > 140


# In 2^15 samples the band holds bins 0 to 163 (band / df = 163.84). At 1 kHz the signal takes bins
# 2 to 15 and DC bins 0 and 1, which leaves 148 noise bins.
def test_spur_on_a_bin_is_scaled_to_the_band():
    spacing = FS / 2 ** 15
    record = tone(0.5, 1000, 2 ** 15) + tone(1e-3, 100 * spacing, 2 ** 15)
    noise = (1e-3 ** 2 / 2) * 163.84 / 148
    assert sndr.measure(record, FS, 1000).sndr_db == pytest.approx(10 * math.log10(0.125 / noise), abs=0.01)


def test_spur_beyond_the_band_is_not_counted():
    record = tone(0.5, 1000, 2 ** 15) + tone(0.1, 25e3, 2 ** 15)
    assert sndr.measure(record, FS, 1000).sndr_db > 140


def test_offset_adds_nothing(white):
    record = tone(0.5, 1000, 2 ** 15) + white[:2 ** 15]
    plain = sndr.measure(record, FS, 1000)
    shifted = sndr.measure(record + 0.2, FS, 1000)
    assert shifted.sndr_db == pytest.approx(plain.sndr_db, abs=1e-6)
    assert shifted.amplitude == pytest.approx(plain.amplitude, abs=1e-9)


# At 10 kHz the signal takes bins 75 to 88 and DC bins 0 to 6, which leaves 143 noise bins.
@pytest.mark.parametrize("spur", [3e3, 17e3])
def test_louder_spur_on_either_side_is_not_the_signal(spur):
    record = tone(0.5, 10e3, 2 ** 15) + tone(0.6, spur, 2 ** 15, phase=1.0)
    result = sndr.measure(record, FS, 10e3)
    noise = (0.6 ** 2 / 2) * 163.84 / 143
    assert result.sndr_db == pytest.approx(10 * math.log10(0.125 / noise), abs=0.01)
    assert result.amplitude == pytest.approx(0.5, rel=1e-6)


def test_amplitude_is_the_in_phase_part():
    count = 2 ** 15
    assert sndr.measure(tone(0.5, 1000, count), FS, 1000).amplitude == pytest.approx(0.5, rel=1e-6)
    assert sndr.measure(-tone(0.5, 1000, count), FS, 1000).amplitude == pytest.approx(-0.5, rel=1e-6)
    assert sndr.measure(tone(0.5, 1000, count, math.pi / 2), FS, 1000).amplitude == pytest.approx(0, abs=1e-6)


def test_phase_counts_from_the_first_clock():
    record = tone(0.5, 1000, 2 ** 15 + 1000)
    assert sndr.measure(record[1000:], FS, 1000, start=1000).amplitude == pytest.approx(0.5, rel=1e-6)
    assert sndr.measure(record[1000:], FS, 1000).amplitude == pytest.approx(0, abs=1e-6)


def test_spectrum_bins_sum_to_the_tone_power():
    result = sndr.measure(tone(0.5, 1000, 2 ** 15), FS, 1000)
    assert len(result.frequency) == 2 ** 14 + 1
    assert result.frequency[1] == pytest.approx(FS / 2 ** 15)
    assert np.sum(result.power) == pytest.approx(0.125, rel=1e-6)


# MODULATOR STREAM

def test_second_order_stream(tmp_path, capsys):
    path = write_bits(tmp_path / "bits.txt", modulated(0.5, 1000.0, SETTLE + 2 ** 15))
    code, figures, _ = run(capsys, path, "--fin", 1000, "--amplitude", 0.5, "--skip", SETTLE,
                           "--name", "sndr_m6dbfs_db")
    assert code == 0
    assert 70 < figures["sndr_m6dbfs_db"] < 90
    assert figures["sndr_m6dbfs_db_amplitude"] == pytest.approx(0.5, rel=0.01)


def test_inverted_stream_fails(tmp_path, capsys):
    path = write_bits(tmp_path / "bits.txt", -modulated(0.5, 1000.0, SETTLE + 2 ** 15))
    code, figures, error = run(capsys, path, "--fin", 1000, "--amplitude", 0.5, "--skip", SETTLE)
    assert code == 1
    assert figures == {}
    assert "inverted" in error


def test_stream_half_a_period_late_fails(tmp_path, capsys):
    half = int(FS / 1000 / 2)
    path = write_bits(tmp_path / "bits.txt", modulated(0.5, 1000.0, half + SETTLE + 2 ** 15)[half:])
    code, figures, error = run(capsys, path, "--fin", 1000, "--amplitude", 0.5, "--skip", SETTLE)
    assert code == 1
    assert figures == {}
    assert "-0.5" in error


@pytest.mark.parametrize("amplitude, passes", [(0.54, True), (0.57, False), (0.46, True), (0.45, False),
                                               (0.25, False), (1.0, False)])
def test_amplitude_tolerance_on_both_sides(tmp_path, capsys, amplitude, passes):
    path = write_bits(tmp_path / "bits.txt", modulated(0.5, 1000.0, SETTLE + 2 ** 15))
    code, figures, _ = run(capsys, path, "--fin", 1000, "--amplitude", amplitude, "--skip", SETTLE)
    assert (code == 0) == passes
    assert bool(figures) == passes


def test_spectrum_file(tmp_path, capsys):
    path = write_bits(tmp_path / "bits.txt", modulated(0.5, 1000.0, SETTLE + 2 ** 15))
    table = tmp_path / "spectrum.csv"
    code, _, _ = run(capsys, path, "--fin", 1000, "--amplitude", 0.5, "--skip", SETTLE, "--spectrum", table)
    assert code == 0
    lines = table.read_text().splitlines()
    assert lines[0] == "frequency_hz,power_dbfs"
    rows = np.array([[float(value) for value in line.split(",")] for line in lines[1:]])
    assert len(rows) == 2 ** 14 + 1
    spacing = FS / 2 ** 15
    lobe = np.abs(rows[:, 0] - 1000) <= 7 * spacing
    assert 10 * math.log10(np.sum(10 ** (rows[lobe, 1] / 10))) == pytest.approx(-6.02, abs=0.05)
    assert np.all(rows[~lobe & (rows[:, 0] > 7 * spacing) & (rows[:, 0] < 5e3), 1] < -100)


def test_command_line(tmp_path):
    path = write_bits(tmp_path / "bits.txt", modulated(0.5, 1000.0, SETTLE + 2 ** 15))
    command = [sys.executable, str(ROOT / "tools" / "sndr.py"), str(path), "--fin", "1000",
               "--amplitude", "0.5", "--skip", str(SETTLE), "--name", "sndr_m6dbfs_db"]
    done = subprocess.run(command, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0
    assert [line.split(" = ")[0] for line in done.stdout.splitlines()] == ["sndr_m6dbfs_db",
                                                                            "sndr_m6dbfs_db_amplitude"]
    done = subprocess.run(command[:2] + [str(tmp_path / "none.txt")] + command[3:],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 1
    assert done.stdout == ""
    assert len(done.stderr.splitlines()) == 1


# BAD INPUT

def test_missing_file_fails(tmp_path, capsys):
    code, figures, error = run(capsys, tmp_path / "none.txt", "--fin", 1000, "--amplitude", 0.5)
    assert code == 1
    assert figures == {}
    assert "cannot read" in error


def test_empty_file_fails(tmp_path, capsys):
    path = tmp_path / "bits.txt"
    path.write_text("")
    code, figures, error = run(capsys, path, "--fin", 1000, "--amplitude", 0.5)
    assert code == 1
    assert "no bits" in error


def test_directory_and_binary_files_fail(tmp_path, capsys):
    assert run(capsys, tmp_path, "--fin", 1000, "--amplitude", 0.5)[0] == 1
    path = tmp_path / "bits.bin"
    path.write_bytes(b"\xff\xfe\x00\x01" * 10000)
    assert run(capsys, path, "--fin", 1000, "--amplitude", 0.5)[0] == 1


@pytest.mark.parametrize("line", ["2", "0.5", "", "1 0", "x", "-1", "nan"])
def test_garbled_line_fails(tmp_path, capsys, line):
    bits = ["1" if bit > 0 else "0" for bit in modulated(0.5, 1000.0, SETTLE + 2 ** 15)]
    bits[SETTLE + 5000] = line
    path = tmp_path / "bits.txt"
    path.write_text("\n".join(bits) + "\n")
    code, figures, error = run(capsys, path, "--fin", 1000, "--amplitude", 0.5, "--skip", SETTLE)
    assert code == 1
    assert figures == {}
    assert f":{SETTLE + 5001}:" in error


@pytest.mark.parametrize("skip, passes", [(100, True), (101, False), (20000, False)])
def test_short_record_fails(tmp_path, capsys, skip, passes):
    path = write_bits(tmp_path / "bits.txt", modulated(0.5, 1000.0, 2 ** 14 + 100))
    code, figures, _ = run(capsys, path, "--fin", 1000, "--amplitude", 0.5, "--skip", skip)
    assert (code == 0) == passes
    assert bool(figures) == passes


def test_stuck_stream_fails(tmp_path, capsys):
    path = tmp_path / "bits.txt"
    path.write_text("1\n" * 2 ** 15)
    assert run(capsys, path, "--fin", 1000, "--amplitude", 0.5)[0] == 1


def test_signal_outside_the_band_fails(tmp_path, capsys):
    path = write_bits(tmp_path / "bits.txt", modulated(0.5, 1000.0, SETTLE + 2 ** 15))
    code, _, error = run(capsys, path, "--fin", 19.5e3, "--amplitude", 0.5, "--skip", SETTLE)
    assert code == 1
    assert "band" in error


def test_unwritable_spectrum_fails(tmp_path, capsys):
    path = write_bits(tmp_path / "bits.txt", modulated(0.5, 1000.0, SETTLE + 2 ** 15))
    code, figures, _ = run(capsys, path, "--fin", 1000, "--amplitude", 0.5, "--skip", SETTLE,
                           "--spectrum", tmp_path / "none" / "spectrum.csv")
    assert code == 1
    assert figures == {}


@pytest.mark.parametrize("sndr_db, amplitude", [(math.inf, 0.5), (math.nan, 0.5), (80.0, math.nan)])
def test_non_finite_result_fails(sndr_db, amplitude):
    with pytest.raises(sndr.SndrError):
        sndr.verdict(sndr.Measure(sndr_db, amplitude, None, None), 0.5)


def test_non_finite_samples_fail():
    record = tone(0.5, 1000, 2 ** 15)
    record[100] = math.nan
    with pytest.raises(sndr.SndrError):
        sndr.measure(record, FS, 1000)


@pytest.mark.parametrize("option", [["--skip", "-1"], ["--amplitude", "0"], ["--name", "two words"]])
def test_bad_options_are_refused(tmp_path, option):
    argv = [str(tmp_path / "bits.txt"), "--fin", "1000", "--amplitude", "0.5"] + option
    with pytest.raises(SystemExit):
        sndr.main(argv)
