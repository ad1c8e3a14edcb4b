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


# DC RECORD WITH THE WAKE-UP FIGURES

def dc_wake_wave(path, mean, **settings):
    """A wake run that also carries RST, falling 3 cycles before DV, and the power of a dc record."""
    waves.wake_wave(path, mean, cycles=320, **settings)
    wave = bitstream.read_wave(path)
    valid = settings.get("valid", 9.5e-6)
    wave["rst"] = [waves.SUPPLY * waves.square(t, -1.0, valid - 3 * waves.PERIOD) for t in wave["time"]]
    wave["power"] = [1e-3] * len(wave["time"])
    waves.write(path, wave)


def test_dc_record_gives_both_sets_of_figures(tmp_path, capsys):
    wave = tmp_path / "wave.txt"
    dc_wake_wave(wave, 0.3, release=2e-6, valid=9.5e-6)
    code, found = figures(capsys, "dc", "--input", "0.3", "--wake", "--wave", str(wave))
    assert code == 0
    assert found["err_pct"] < 0.2
    assert found["power_mw"] == pytest.approx(1.0)
    assert found["wake_t_valid_us"] == pytest.approx(7.5, abs=0.01)
    assert found["wake_err_pct"] < 0.2
    assert "t_valid_us" not in found


def test_dc_record_with_a_wrong_stream_gives_no_wake_time(tmp_path, capsys):
    wave = tmp_path / "wave.txt"
    dc_wake_wave(wave, -0.3)
    assert bitstream.main(["dc", "--input", "0.3", "--wake", "--wave", str(wave)]) == 0
    printed = capsys.readouterr()
    found = {name: float(value) for name, value in (line.split(" = ") for line in printed.out.splitlines())}
    assert "wake_t_valid_us" not in found
    assert found["wake_err_pct"] == pytest.approx(60, abs=0.3)
    assert found["err_pct"] == pytest.approx(60, abs=0.3)
    assert "no valid time" in printed.err


def test_dc_record_without_data_valid_fails_with_wake(tmp_path, capsys):
    wave = tmp_path / "wave.txt"
    waves.dc_wave(wave, 0.3)
    assert figures(capsys, "dc", "--input", "0.3", "--wave", str(wave))[0] == 0
    assert bitstream.main(["dc", "--input", "0.3", "--wake", "--wave", str(wave)]) == 1
    assert "missing vectors" in capsys.readouterr().err


def test_wake_figures_go_with_dc_only(tmp_path):
    wave = tmp_path / "wave.txt"
    waves.wake_wave(wave, 0.3)
    with pytest.raises(SystemExit):
        bitstream.main(["wake", "--input", "0.3", "--wake", "--wave", str(wave)])


# VALIDITY ON THE FIRST CYCLES AFTER DATA-VALID

def wake_valid(tmp_path, capsys, bits, mean, **settings):
    wave = tmp_path / "wave.txt"
    waves.wake_wave(wave, mean, bits=bits, **settings)
    code, found = figures(capsys, "wake", "--input", str(mean), "--wave", str(wave))
    assert code == 0
    return found


def stuck(bits, level, count):
    return [level] * count + bits[count:]


def test_lead_excess_known_answers():
    alternating = [1, -1] * 58
    assert bitstream.lead_excess(alternating, 16, 100) == 0
    # One wrong bit moves the band by 2 against the start, whichever its sign; two move it by 4.
    assert bitstream.lead_excess(stuck(alternating, -1, 1), 16, 100) == pytest.approx(1.0)
    assert bitstream.lead_excess(stuck([-1, 1] * 58, 1, 1), 16, 100) == pytest.approx(1.0)
    twice = alternating[:]
    twice[0] = twice[2] = -1
    assert bitstream.lead_excess(twice, 16, 100) == pytest.approx(3.0)


def test_a_right_second_order_stream_is_valid(tmp_path, capsys):
    for mean in (0.3, -0.3, 0.9):
        found = wake_valid(tmp_path, capsys, waves.second_order(mean, 240), mean)
        assert found["lead_excess"] == pytest.approx(0, abs=1e-9)
        assert found["t_valid_us"] == pytest.approx(7.5, abs=0.01)


# Every stream stuck for 1 to 16 cycles that differs from the right one in two bits or more must lose
# its valid time. One wrong bit moves the band by 2 units, which the tolerance of 1 and the band's
# own slack can absorb, so those streams are listed below as misses.
SINGLE_WRONG_BIT = {(0.3, 503, 1): (1, 2, 3), (-0.3, 505, -1): (1, 2, 3)}


STUCK = [(mean, skip, level, count) for mean, skip in ((0.3, 503), (-0.3, 505)) for level in (1, -1)
         for count in range(1, 17) if count not in SINGLE_WRONG_BIT.get((mean, skip, level), ())]


@pytest.mark.parametrize("mean, skip, level, count", STUCK)
def test_a_stream_stuck_after_data_valid_is_invalid(tmp_path, capsys, mean, skip, level, count):
    right = waves.second_order(mean, 240, skip=skip)
    wrong = stuck(right, level, count)
    found = wake_valid(tmp_path, capsys, wrong, mean)
    if wrong == right:
        assert "t_valid_us" in found
    else:
        assert found["lead_excess"] > bitstream.LEAD_TOLERANCE
        assert "t_valid_us" not in found


# Listed misses: a single wrong bit where the band has slack for it.
@pytest.mark.xfail(strict=True, reason="a single wrong bit within the tolerance and the band's slack")
@pytest.mark.parametrize("mean, skip, level, count",
                         [(mean, skip, level, count) for (mean, skip, level), counts in SINGLE_WRONG_BIT.items()
                          for count in counts])
def test_single_wrong_bit_within_the_slack(tmp_path, capsys, mean, skip, level, count):
    right = waves.second_order(mean, 240, skip=skip)
    wrong = stuck(right, level, count)
    assert sum(a != b for a, b in zip(wrong, right)) == 1
    assert "t_valid_us" not in wake_valid(tmp_path, capsys, wrong, mean)


@pytest.mark.parametrize("held", [0.2, -0.2])
def test_a_state_outside_its_later_range_is_invalid(tmp_path, capsys, held):
    found = wake_valid(tmp_path, capsys, None, 0.3, x1_at_valid=held)
    assert found["x1_excess_mv"] == pytest.approx(150, abs=1)
    assert found["x1_range_mv"] == pytest.approx(100, abs=1)
    assert found["x2_excess_mv"] == 0
    assert "t_valid_us" not in found


# The later range is 100 mV, so 10 mV outside it is within the 25 % and 30 mV is not, on either side.
@pytest.mark.parametrize("held, valid", [(0.06, True), (-0.06, True), (0.08, False), (-0.08, False)])
def test_state_tolerance_is_a_quarter_of_the_range(tmp_path, capsys, held, valid):
    found = wake_valid(tmp_path, capsys, None, 0.3, x1_at_valid=held)
    assert found["x1_excess_mv"] == pytest.approx(abs(held) * 1000 - 50, abs=1)
    assert ("t_valid_us" in found) == valid


def test_wake_needs_the_states(tmp_path, capsys):
    wave = tmp_path / "wave.txt"
    waves.wake_wave(wave, 0.3)
    lines = wave.read_text().splitlines()
    wave.write_text("\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")
    assert bitstream.main(["wake", "--input", "0.3", "--wave", str(wave)]) == 1
    assert "missing vectors: x2n" in capsys.readouterr().err


def test_wake_needs_the_following_cycles(tmp_path, capsys):
    wave = tmp_path / "wave.txt"
    waves.wake_wave(wave, 0.3, cycles=150)
    assert bitstream.main(["wake", "--input", "0.3", "--wave", str(wave)]) == 1
    assert "after data-valid" in capsys.readouterr().err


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


@pytest.mark.parametrize("mode", [["dc", "--input", "0.3"], ["step"], ["headroom", "--from-us", "0"],
                                  ["current", "--vector", "power", "--from-us", "0"]])
def test_garbled_file_fails(capsys, mode):
    garbled = ROOT / "tests" / "cases" / "garbled.txt"
    assert bitstream.main(mode + ["--wave", str(garbled)]) == 1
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


# STEP AND RECOVERY

# From -1 to +0.5 the error of a window that still holds m old bits at its start is
# 1.5 m (m + 1) / 2 / 10100, which is within 2% FS for m <= 15. With the new bits 60 cycles after
# the step the first such window starts 45 cycles (11.25 us) after it.
def test_step_recovery_known_answer(tmp_path, capsys):
    wave = tmp_path / "wave.txt"
    waves.step_wave(wave, -1.0, 0.5)
    code, found = figures(capsys, "step", "--wave", str(wave))
    assert code == 0
    assert found["input_before"] == pytest.approx(-1.0)
    assert found["input_after"] == pytest.approx(0.5)
    assert found["t_step_us"] == pytest.approx(10.03, abs=0.01)
    assert found["t_recover_us"] == pytest.approx(11.25, abs=0.3)
    assert found["err_end_pct"] < 0.2


def test_step_down_recovers_alike(tmp_path, capsys):
    wave = tmp_path / "wave.txt"
    waves.step_wave(wave, 1.0, -0.5)
    found = figures(capsys, "step", "--wave", str(wave))[1]
    assert found["input_after"] == pytest.approx(-0.5)
    assert found["t_recover_us"] == pytest.approx(11.25, abs=0.3)


def test_recovery_counts_from_the_step(tmp_path, capsys):
    wave = tmp_path / "wave.txt"
    waves.step_wave(wave, -1.0, 0.5, step_cycle=80, lag=20)
    assert figures(capsys, "step", "--wave", str(wave))[1]["t_recover_us"] == pytest.approx(1.25, abs=0.3)


def test_recovery_waits_for_a_late_glitch(tmp_path, capsys):
    wave = tmp_path / "wave.txt"
    waves.step_wave(wave, -1.0, 0.5, lag=20, late_glitch=(150, 30))
    found = figures(capsys, "step", "--wave", str(wave))[1]
    assert found["t_recover_us"] > 150 * 0.25 - 10


def test_stream_against_the_input_never_recovers(tmp_path, capsys):
    wave = tmp_path / "wave.txt"
    waves.step_wave(wave, 1.0, 0.5, lag=10)
    waves.step_wave(wave, -1.0, -0.5, lag=10)
    text = wave.read_text().splitlines()
    names = text[0].split()
    column = names.index("vin")
    rows = [line.split() for line in text[1:]]
    for row in rows:
        row[column] = f"{-float(row[column]):.9e}"
    wave.write_text("\n".join([text[0]] + [" ".join(row) for row in rows]) + "\n")
    code, found = figures(capsys, "step", "--wave", str(wave))
    assert code == 0
    assert "t_recover_us" not in found
    assert found["err_end_pct"] == pytest.approx(100, abs=0.5)


def test_step_headroom_over_the_run(tmp_path, capsys):
    wave = tmp_path / "wave.txt"
    waves.step_wave(wave, -1.0, 0.5)
    text = wave.read_text().replace(" 9.000000000e-01", " 1.700000000e+00", 1)
    wave.write_text(text)
    found = figures(capsys, "step", "--wave", str(wave))[1]
    assert found["headroom_mv"] == pytest.approx(900)


def test_outputs_clear_the_rails_after_the_step(tmp_path, capsys):
    wave = tmp_path / "wave.txt"
    waves.step_wave(wave, -1.0, 0.5, railed=("x1p", 0.1, 100))
    found = figures(capsys, "step", "--wave", str(wave))[1]
    # 100 cycles less the step at 40.125 cycles
    assert found["t_clear_us"] == pytest.approx(14.97, abs=0.01)
    assert found["headroom_mv"] == pytest.approx(100)
    waves.step_wave(wave, -1.0, 0.5, railed=("x2n", 1.7, 100))
    assert figures(capsys, "step", "--wave", str(wave))[1]["t_clear_us"] == pytest.approx(14.97, abs=0.01)
    assert figures(capsys, "step", "--margin-mv", "75", "--wave", str(wave))[1]["t_clear_us"] == 0


def test_outputs_on_a_rail_at_the_end_never_clear(tmp_path, capsys):
    wave = tmp_path / "wave.txt"
    waves.step_wave(wave, -1.0, 0.5, railed=("x1n", 0.02, 1000))
    code, found = figures(capsys, "step", "--wave", str(wave))
    assert code == 0
    assert "t_clear_us" not in found
    assert found["headroom_mv"] == pytest.approx(20)


@pytest.mark.parametrize("before, after", [(0.3, 0.3), (0.3, 0.35)])
def test_no_step_fails(tmp_path, capsys, before, after):
    wave = tmp_path / "wave.txt"
    waves.step_wave(wave, before, after)
    assert bitstream.main(["step", "--wave", str(wave)]) == 1
    assert "no input step" in capsys.readouterr().err


def test_step_before_release_fails(tmp_path, capsys):
    wave = tmp_path / "wave.txt"
    waves.step_wave(wave, -1.0, 0.5, step_cycle=4, release_cycle=8)
    assert bitstream.main(["step", "--wave", str(wave)]) == 1


def test_short_run_after_step_fails(tmp_path, capsys):
    wave = tmp_path / "wave.txt"
    waves.step_wave(wave, -1.0, 0.5, step_cycle=40, lag=5, cycles=230)
    assert bitstream.main(["step", "--wave", str(wave)]) == 1
    assert capsys.readouterr().out == ""


def test_step_without_input_vector_fails(tmp_path, capsys):
    wave = tmp_path / "wave.txt"
    waves.dc_wave(wave, 0.3)
    assert bitstream.main(["step", "--wave", str(wave)]) == 1
    assert "missing vectors: vin" in capsys.readouterr().err


# CURRENTS AND HEADROOM OVER A WINDOW

def test_current_signed_mean_and_peak(tmp_path, capsys):
    wave = tmp_path / "wave.txt"
    # +2 uA over the first half of the window and -6 uA over the second; a 50 uA spike lies outside
    waves.level_wave(wave, {"irefp": [(0, 50e-6), (1e-6, 2e-6), (3e-6, -6e-6)],
                            "irefn": [(0, 0.0), (1e-6, -1e-6)]})
    code, found = figures(capsys, "current", "--vector", "irefp", "--vector", "irefn",
                          "--from-us", "1", "--to-us", "5", "--label", "ramp", "--wave", str(wave))
    assert code == 0
    assert found["irefp_ramp_mean_ua"] == pytest.approx(-2.0, abs=0.01)
    assert found["irefp_ramp_peak_ua"] == pytest.approx(-6.0)
    assert found["irefn_ramp_mean_ua"] == pytest.approx(-1.0, abs=0.01)
    assert found["irefn_ramp_peak_ua"] == pytest.approx(-1.0)


def test_current_peak_keeps_the_larger_magnitude_in_either_order(tmp_path, capsys):
    wave = tmp_path / "wave.txt"
    waves.level_wave(wave, {"irefp": [(0, 3e-6), (5e-6, -4e-6)]})
    assert figures(capsys, "current", "--vector", "irefp", "--from-us", "0", "--wave", str(wave))[1]["irefp_window_peak_ua"] == pytest.approx(-4.0)
    waves.level_wave(wave, {"irefp": [(0, -4e-6), (5e-6, 3e-6)]})
    assert figures(capsys, "current", "--vector", "irefp", "--from-us", "0", "--wave", str(wave))[1]["irefp_window_peak_ua"] == pytest.approx(-4.0)
    waves.level_wave(wave, {"irefp": [(0, 4e-6), (5e-6, -3e-6)]})
    assert figures(capsys, "current", "--vector", "irefp", "--from-us", "0", "--wave", str(wave))[1]["irefp_window_peak_ua"] == pytest.approx(4.0)


def test_current_of_a_missing_vector_fails(tmp_path, capsys):
    wave = tmp_path / "wave.txt"
    waves.level_wave(wave, {"irefp": [(0, 1e-6)]})
    assert bitstream.main(["current", "--vector", "irefn", "--from-us", "0", "--wave", str(wave)]) == 1
    assert "missing vectors: irefn" in capsys.readouterr().err


def test_window_outside_the_run_fails(tmp_path, capsys):
    wave = tmp_path / "wave.txt"
    waves.level_wave(wave, {"irefp": [(0, 1e-6)]})
    assert bitstream.main(["current", "--vector", "irefp", "--from-us", "5", "--to-us", "50",
                           "--wave", str(wave)]) == 1


def test_window_modes_need_a_start(tmp_path):
    with pytest.raises(SystemExit):
        bitstream.main(["headroom", "--wave", str(tmp_path / "wave.txt")])
    with pytest.raises(SystemExit):
        bitstream.main(["current", "--from-us", "0", "--wave", str(tmp_path / "wave.txt")])


@pytest.mark.parametrize("low, high", [("x2n", "x1p"), ("x1p", "x2n")])
def test_headroom_over_a_window(tmp_path, capsys, low, high):
    wave = tmp_path / "wave.txt"
    # One node sits 50 mV above VSS until 2 us, the other 120 mV below VDD from 4 us
    waves.level_wave(wave, {}, nodes={low: [(0, 0.05), (2e-6, 0.9)], high: [(0, 0.9), (4e-6, 1.68)]})
    early = figures(capsys, "headroom", "--from-us", "0", "--to-us", "3", "--wave", str(wave))[1]
    assert early["headroom_mv"] == pytest.approx(50)
    assert early[f"{low}_min_v"] == pytest.approx(0.05)
    late = figures(capsys, "headroom", "--from-us", "3", "--wave", str(wave))[1]
    assert late["headroom_mv"] == pytest.approx(120)
    assert late[f"{high}_max_v"] == pytest.approx(1.68)
