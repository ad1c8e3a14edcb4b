import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "modelbench"
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "tests"))

import modelbench  # noqa: E402
from cases import waves  # noqa: E402
from modelbench import E_UNIT, TS, X1_UNIT, BenchError  # noqa: E402
from modelsweep import TYPICAL  # noqa: E402
from sndr import SndrError  # noqa: E402

HEADER = "/corner/header.spice"
NETLIST = "/corner/netlist.spice"

A_RATE = TYPICAL["a_ts"] / TS
K_RATE = TYPICAL["k_ts"] / TS
GAIN1 = TYPICAL["gain1"]
GAIN2 = TYPICAL["gain2"]
FU1 = TYPICAL["fu1_hz"]
FU2 = TYPICAL["fu2_hz"]

# Leaks as in the model, from x1 = A1 (r - y) and e = A2 v / (4 E_UNIT) at DC
LEAK1 = A_RATE / GAIN1
LEAK2 = K_RATE * 4 * E_UNIT / GAIN2


# DECKS

def project(tmp_path):
    """A small project: a top level that names $ROOT, a fixture that includes another, a cell file."""
    (tmp_path / "spice").mkdir()
    (tmp_path / "benches" / "fixtures").mkdir(parents=True)
    (tmp_path / "spice" / "siclide.spice").write_text(
        '.subckt siclide A\n.ends\n.model seq_logic d_cosim sim_args=["$ROOT/build/rtl/seq.vvp"]\n')
    (tmp_path / "spice" / "integ1.spice").write_text(".subckt integ1 A\n.ends\n")
    (tmp_path / "benches" / "fixtures" / "loop.inc").write_text(
        "Vloop LOOP 0 1\n.include benches/fixtures/inner.inc\n")
    (tmp_path / "benches" / "fixtures" / "inner.inc").write_text("Rinner LOOP 0 1k\n")
    return str(tmp_path)


def composed(root, text=None):
    if text is None:
        text = (CASES / "deck.sp").read_text()
    return modelbench.compose(text, HEADER, NETLIST, root).splitlines()


def test_header_and_netlist_follow_the_title(tmp_path):
    assert composed(project(tmp_path))[:4] == [
        "compose case: the title line stays first",
        ".option num_threads=1",
        f".include {HEADER}",
        f".include {NETLIST}",
    ]


def test_cells_are_dropped_and_project_files_inlined_in_order(tmp_path):
    root = project(tmp_path)
    assert composed(root)[4:] == [
        "* spice/siclide.spice",
        ".subckt siclide A",
        ".ends",
        f'.model seq_logic d_cosim sim_args=["{root}/build/rtl/seq.vvp"]',
        "* benches/fixtures/loop.inc",
        "Vloop LOOP 0 1",
        "* benches/fixtures/inner.inc",
        "Rinner LOOP 0 1k",
        ".include /fixed/stab.inc",
        f'.model seq_logic d_cosim simulation="ivlng" sim_args=["{root}/build/rtl/seq.vvp"] delay=100p',
        "Vdd VDD 0 1.8",
        ".end",
    ]


def test_every_listed_cell_is_dropped(tmp_path):
    text = "\n".join(composed(project(tmp_path)))
    for cell in modelbench.CELLS:
        assert f"spice/{cell}.spice" not in text
    assert ".subckt integ1" not in text


def test_project_deck_leaves_no_relative_include():
    lines = composed(str(ROOT), (ROOT / "benches" / "model" / "integ1_ac.sp").read_text())
    assert "* benches/fixtures/loop.inc" in lines
    assert "* benches/model/ac.inc" in lines
    assert not any(line.lower().startswith(".include") and "/" not in line.split()[1][:1]
                   for line in lines)
    assert not any("$ROOT" in line for line in lines)


def test_root_in_an_include_is_replaced_once(tmp_path):
    root = project(tmp_path)
    lines = composed(root, "title\n.include $ROOT/benches/fixtures/inner.inc\n")
    assert lines[4:] == ["* " + root + "/benches/fixtures/inner.inc", "Rinner LOOP 0 1k"]


def test_missing_include_fails(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        composed(project(tmp_path), "title\n.include benches/fixtures/gone.inc\n")


def test_include_loop_fails(tmp_path):
    root = project(tmp_path)
    (tmp_path / "benches" / "fixtures" / "inner.inc").write_text(".include benches/fixtures/loop.inc\n")
    with pytest.raises(BenchError, match="includes itself"):
        composed(root, "title\n.include benches/fixtures/loop.inc\n")


def test_empty_deck_fails():
    with pytest.raises(BenchError):
        modelbench.compose("", HEADER, NETLIST, "/project")


# FIGURES

def test_figures_are_read_in_order_and_other_lines_ignored():
    figures = modelbench.parse_figures((CASES / "ngspice.log").read_text())
    finite = {name: values for name, values in figures.items() if all(map(math.isfinite, values))}
    assert finite == {
        "ota_gain": [5460.2],
        "h_re_10k": [-0.00918],
        "h_im_10k": [-12.7323],
        "u_pos": [1.28, 1.32],
        "d_pos": [0.95],
    }
    assert set(figures) - set(finite) <= {"drift", "skew", "trim", "offset"}


@pytest.mark.parametrize("value", ["abc", "1.2.3", "12mV", "-1.#IND", "nan", "-nan", "inf", "1e999"])
def test_garbled_value_is_never_a_finite_figure(value):
    figures = modelbench.parse_figures(f"a_ts = {value}\n")
    assert all(not math.isfinite(number) for number in figures.get("a_ts", []))
    with pytest.raises(BenchError):
        modelbench.one(figures, "a_ts", "deck")


@pytest.mark.parametrize("text", ["u_pos = 1.3\nu_pos = abc\n", "u_pos = abc\nu_pos = 1.3\n"],
                         ids=["garbled_last", "garbled_first"])
def test_garbled_repeat_of_a_figure_fails(text):
    with pytest.raises(BenchError):
        modelbench.one(modelbench.parse_figures(text), "u_pos", "clamp")


@pytest.mark.parametrize("values", [[1.0, 2.0], [2.0, 1.0]])
def test_repeated_values_are_averaged(values):
    assert modelbench.one({"u_pos": values}, "u_pos", "clamp") == pytest.approx(1.5, rel=1e-12)


@pytest.mark.parametrize("figures", [{}, {"u_pos": []}, {"u_neg": [1.3]}])
def test_missing_figure_fails(figures):
    with pytest.raises(BenchError, match="clamp: no 'u_pos"):
        modelbench.one(figures, "u_pos", "clamp")


@pytest.mark.parametrize("values", [[math.nan], [math.inf], [1.3, math.nan], [-math.inf, 1.3]])
def test_non_finite_figure_fails(values):
    with pytest.raises(BenchError, match="not finite"):
        modelbench.one({"u_pos": values}, "u_pos", "clamp")


# INTEGRATORS

def transfer(frequency, rate, pole_hz, leak, sign):
    omega = 2 * math.pi * frequency
    return sign * rate / (1j * omega + leak) / (1 + 1j * frequency / pole_hz)


def ac_figures(rate, pole_hz, gain, leak=0.0, sign=1):
    """Figures of an AC deck for an integrator of rate V/V/s with a leak (rad/s) and an extra pole."""
    low = transfer(modelbench.RATE_HZ, rate, pole_hz, leak, sign)
    high = transfer(modelbench.LAG_HZ, rate, pole_hz, leak, sign)
    return {
        "ota_gain": [gain],
        "h_re_10k": [low.real],
        "h_im_10k": [low.imag],
        "h_re_2meg": [high.real],
        "h_im_2meg": [high.imag],
    }


INTEGRATORS = {
    "integ1": (A_RATE * X1_UNIT, X1_UNIT, FU1, GAIN1, LEAK1),
    "integ2": (K_RATE * E_UNIT, E_UNIT, FU2, GAIN2, LEAK2),
}


@pytest.mark.parametrize("name", INTEGRATORS)
def test_integrator_without_leak_gives_rate_gain_and_bandwidth(name):
    rate, unit, pole, gain, _ = INTEGRATORS[name]
    measured = modelbench.integrator(ac_figures(rate, pole, gain), unit, name)
    assert measured[0] == pytest.approx(rate / unit, rel=0.01)
    assert measured[1] == pytest.approx(gain, rel=1e-9)
    assert measured[2] == pytest.approx(pole, rel=0.01)


# The leak adds about 0.25 degrees at 10 kHz, which is 3 % of the lag at 2 MHz.
@pytest.mark.parametrize("name", INTEGRATORS)
def test_integrator_with_leak_gives_rate_gain_and_bandwidth(name):
    rate, unit, pole, gain, leak = INTEGRATORS[name]
    measured = modelbench.integrator(ac_figures(rate, pole, gain, leak), unit, name)
    assert measured[0] == pytest.approx(rate / unit, rel=0.01)
    assert measured[1] == pytest.approx(gain, rel=1e-9)
    assert measured[2] == pytest.approx(pole, rel=0.02)


def test_double_rate_and_double_pole_are_read_as_such():
    rate, unit, pole, gain, _ = INTEGRATORS["integ1"]
    single = modelbench.integrator(ac_figures(rate, pole, gain), unit, "integ1")
    fast = modelbench.integrator(ac_figures(2 * rate, pole, gain), unit, "integ1")
    wide = modelbench.integrator(ac_figures(rate, 2 * pole, gain), unit, "integ1")
    assert fast[0] == pytest.approx(2 * single[0], rel=0.01)
    assert fast[2] == pytest.approx(single[2], rel=0.01)
    assert wide[2] == pytest.approx(2 * single[2], rel=0.02)
    assert wide[0] == pytest.approx(single[0], rel=0.01)


def test_rate_is_counted_in_the_given_unit():
    rate, _, pole, gain, _ = INTEGRATORS["integ1"]
    in_x1 = modelbench.integrator(ac_figures(rate, pole, gain), X1_UNIT, "integ1")[0]
    in_e = modelbench.integrator(ac_figures(rate, pole, gain), E_UNIT, "integ1")[0]
    assert in_e / in_x1 == pytest.approx(X1_UNIT / E_UNIT, rel=1e-9)


@pytest.mark.parametrize("name", INTEGRATORS)
def test_inverting_integrator_fails(name):
    rate, unit, pole, gain, leak = INTEGRATORS[name]
    with pytest.raises(BenchError, match="non-inverting"):
        modelbench.integrator(ac_figures(rate, pole, gain, leak, sign=-1), unit, name)


@pytest.mark.parametrize("leak", [0.0, LEAK1, LEAK2], ids=["ideal", "leak1", "leak2"])
def test_response_without_lag_fails(leak):
    rate, unit, _, gain, _ = INTEGRATORS["integ1"]
    with pytest.raises(BenchError, match="excess phase"):
        modelbench.integrator(ac_figures(rate, math.inf, gain, leak), unit, "integ1")


def test_resistive_response_fails():
    rate, unit, pole, gain, _ = INTEGRATORS["integ1"]
    leak = 20 * math.pi * modelbench.RATE_HZ
    with pytest.raises(BenchError, match="non-inverting"):
        modelbench.integrator(ac_figures(rate, pole, gain, leak), unit, "integ1")


def test_gain_below_10_fails():
    rate, unit, pole, _, _ = INTEGRATORS["integ1"]
    assert modelbench.integrator(ac_figures(rate, pole, 10.0), unit, "integ1")[1] == 10.0
    with pytest.raises(BenchError, match="OTA gain"):
        modelbench.integrator(ac_figures(rate, pole, 9.9), unit, "integ1")


@pytest.mark.parametrize("name", ["ota_gain", "h_re_10k", "h_im_10k", "h_re_2meg", "h_im_2meg"])
def test_integrator_with_a_missing_or_non_finite_figure_fails(name):
    rate, unit, pole, gain, leak = INTEGRATORS["integ1"]
    figures = ac_figures(rate, pole, gain, leak)
    del figures[name]
    with pytest.raises(BenchError, match=name):
        modelbench.integrator(figures, unit, "integ1_ac")
    figures[name] = [math.nan]
    with pytest.raises(BenchError, match=name):
        modelbench.integrator(figures, unit, "integ1_ac")


# COEFFICIENTS

NOISE_UVRMS = 15.8


def block_figures(ron=(91.0, 110.0, 77.0)):
    return {
        "integ1_ac": ac_figures(A_RATE * X1_UNIT, FU1, GAIN1, LEAK1),
        "integ2_ac": ac_figures(K_RATE * E_UNIT, FU2, GAIN2, LEAK2),
        "comp_c": {"c": [0.40]},
        "clamp": {
            "u_pos": [1.28, 1.34], "u_neg": [1.27, 1.29], "d_pos": [0.90, 1.02], "d_neg": [0.86, 0.92],
            "lock_margin": [1.29, 1.30],
        },
        "noise": {"in_uvrms": [NOISE_UVRMS], "r_floor_uvrms": [12.1], "op_fail": [0.0]},
        "dac": {"ron_ohm": list(ron), "t_settle_ns": [3.2]},
        "dac_edge": {"dac_delay_ns": [1.27], "x1_kink_ns": [11.4]},
    }


def test_coefficients_of_a_full_set():
    coefficient = modelbench.coefficients(block_figures())
    assert coefficient["a_ts"] == pytest.approx(TYPICAL["a_ts"], rel=1e-3)
    assert coefficient["k_ts"] == pytest.approx(TYPICAL["k_ts"], rel=1e-3)
    assert coefficient["gain1"] == GAIN1
    assert coefficient["gain2"] == GAIN2
    assert coefficient["fu1_hz"] == pytest.approx(FU1, rel=0.05)
    assert coefficient["fu2_hz"] == pytest.approx(FU2, rel=0.05)
    assert coefficient["c"] == pytest.approx(0.40, rel=1e-12)
    assert coefficient["u_pos"] == pytest.approx(1.31, rel=1e-12)
    assert coefficient["u_neg"] == pytest.approx(1.28, rel=1e-12)
    assert coefficient["d_pos"] == pytest.approx(0.96, rel=1e-12)
    assert coefficient["d_neg"] == pytest.approx(0.89, rel=1e-12)
    assert coefficient["level"] == pytest.approx(100e3 / 100110, rel=1e-12)
    density = NOISE_UVRMS * 1e-6 / math.sqrt(20e3 - 20)
    assert coefficient["noise_v_rthz"] == pytest.approx(density, rel=1e-9)
    assert coefficient["td_ns"] == pytest.approx(1.27, rel=1e-12)
    assert set(coefficient) == set(modelbench.PARAMETERS.values())


@pytest.mark.parametrize("ron", [(110.0, 91.0, 77.0), (91.0, 110.0, 77.0), (77.0, 91.0, 110.0)])
def test_level_takes_the_largest_switch_resistance(ron):
    level = modelbench.coefficients(block_figures(ron))["level"]
    assert level == pytest.approx(100e3 / 100110, rel=1e-12)


@pytest.mark.parametrize("ron", [(), (math.nan,), (91.0, math.nan), (math.nan, 91.0), (91.0, 1e6), (0.0,)])
def test_missing_or_failed_switch_resistance_fails(ron):
    with pytest.raises(BenchError, match="dac"):
        modelbench.coefficients(block_figures(ron))


def test_failed_noise_operating_point_fails():
    figures = block_figures()
    figures["noise"]["op_fail"] = [1.0]
    with pytest.raises(BenchError, match="operating point"):
        modelbench.coefficients(figures)


@pytest.mark.parametrize("deck, name", [
    ("integ1_ac", "h_im_10k"), ("integ2_ac", "h_re_2meg"), ("integ2_ac", "ota_gain"), ("comp_c", "c"),
    ("clamp", "u_pos"), ("clamp", "u_neg"), ("clamp", "d_pos"), ("clamp", "d_neg"),
    ("noise", "in_uvrms"), ("noise", "op_fail"), ("dac", "ron_ohm"),
])
def test_missing_deck_figure_fails(deck, name):
    figures = block_figures()
    del figures[deck][name]
    with pytest.raises(BenchError, match=deck):
        modelbench.coefficients(figures)


def test_negative_direct_term_fails():
    figures = block_figures()
    figures["comp_c"]["c"] = [-0.40]
    with pytest.raises(BenchError, match="coefficient c"):
        modelbench.coefficients(figures)


# EDGE DELAYS

def edge_record(td_ns, tau_ns, shift_ns=0.0, dac_sign=1.0, stop=6e-6):
    """CLK falling at 125 ns + k 250 ns, y flipping td (and shift) after each fall, x1 integrating -y
    through a lag.

    The lag is stepped exactly for a ramp, so the kink of x1 lies at td + tau.
    """
    step = 0.1e-9
    time = np.arange(0.0, stop, step)
    phase = np.mod(time, 250e-9)
    clk = np.where(phase < 125e-9, 1.8, 0.0)
    bit = np.floor((time - 125e-9 - td_ns * 1e-9 - shift_ns * 1e-9) / 250e-9)
    y = np.where(np.mod(bit, 2) == 0, 1.0, -1.0)
    d1 = dac_sign * y
    x1 = np.cumsum(-0.8e6 * y) * step
    decay = math.exp(-step / (tau_ns * 1e-9))
    lagged = np.empty_like(x1)
    out = x1[0]
    for index, value in enumerate(x1):
        slope_tau = (value - (x1[index - 1] if index else value)) * tau_ns * 1e-9 / step
        out = value - slope_tau + (out - (x1[index - 1] if index else value) + slope_tau) * decay
        lagged[index] = out
    return time, clk, d1, lagged


@pytest.mark.parametrize("td_ns, tau_ns", [(1.3, 10.0), (2.6, 5.0)])
def test_edge_delays_give_the_dac_edge_and_the_kink(td_ns, tau_ns):
    dac, kink = modelbench.edge_delays(*edge_record(td_ns, tau_ns))
    assert dac * 1e9 == pytest.approx(td_ns, abs=0.1)
    assert kink * 1e9 == pytest.approx(td_ns + tau_ns, abs=0.2)


def test_x1_that_turns_at_the_rising_edge_fails():
    with pytest.raises(BenchError, match="does not (turn|run straight)"):
        modelbench.edge_delays(*edge_record(1.3, 10.0, shift_ns=125.0))


def test_dac_of_the_wrong_sign_fails():
    with pytest.raises(BenchError, match="wrong way"):
        modelbench.edge_delays(*edge_record(1.3, 10.0, dac_sign=-1.0))


def test_too_short_a_record_fails():
    with pytest.raises(BenchError, match="falling edges"):
        modelbench.edge_delays(*edge_record(1.3, 10.0, stop=4.3e-6))


def test_clock_that_does_not_switch_fails():
    time, clk, d1, x1 = edge_record(1.3, 10.0)
    with pytest.raises(BenchError, match="CLK"):
        modelbench.edge_delays(time, np.zeros_like(clk), d1, x1)


def write_run(folder, figures, record):
    for name, values in figures.items():
        if name == "dac_edge":
            continue
        lines = [f"{key} = {value}" for key, items in values.items() for value in items]
        (folder / f"{name}.log").write_text("ngspice banner\n" + "\n".join(lines) + "\n")
    (folder / "dac_edge.log").write_text("ngspice banner\n")
    time, clk, d1, x1 = record
    rows = ["time clk d1 x1"] + [f"{a:.9e} {b:.6e} {c:.6e} {d:.6e}" for a, b, c, d in zip(time, clk, d1, x1)]
    (folder / "dac_edge.txt").write_text("\n".join(rows) + "\n")


def test_recorded_run_gives_the_same_coefficients(tmp_path):
    figures = block_figures()
    write_run(tmp_path, figures, edge_record(2.6, 5.0))
    recorded = modelbench.recorded_figures(str(tmp_path))
    expected = modelbench.coefficients(figures)
    measured = modelbench.coefficients(recorded)
    for key, value in expected.items():
        if key != "td_ns":
            assert measured[key] == pytest.approx(value, rel=1e-6), key
    assert measured["td_ns"] == pytest.approx(2.6, abs=0.1)
    assert recorded["dac_edge"]["x1_kink_ns"][0] == pytest.approx(7.6, abs=0.2)


@pytest.mark.parametrize("missing", ["noise.log", "dac_edge.txt"])
def test_recorded_run_with_a_missing_file_fails(tmp_path, missing):
    write_run(tmp_path, block_figures(), edge_record(1.3, 10.0))
    (tmp_path / missing).unlink()
    with pytest.raises((BenchError, modelbench.WaveError)):
        modelbench.recorded_figures(str(tmp_path))


# MODEL

@pytest.fixture(scope="module")
def model(tmp_path_factory):
    workdir = tmp_path_factory.mktemp("model")
    return modelbench.compile_model(TYPICAL, str(ROOT), str(workdir)), workdir


def test_sine_run_is_centred_and_has_its_amplitude(model):
    binary, workdir = model
    stream = modelbench.run_model(binary, workdir, "sine", 0.5, 1e3, 4096)
    assert len(stream) == 4096
    assert set(np.unique(stream)) == {-1.0, 1.0}
    assert stream[:4000].mean() == pytest.approx(0.0, abs=0.01)
    result = modelbench.sndr_of(stream, 0.5, 1e3)
    assert result.amplitude == pytest.approx(0.5, rel=0.02)
    assert result.sndr_db > 60
    with pytest.raises(SndrError):
        modelbench.sndr_of(-stream, 0.5, 1e3)


# A quarter period of 250 Hz in 4096 clocks moves the input slowly from 0 to the amplitude. The mean
# of 1024 bits can stray from the input by the swing of x1 over 1024 a Ts, near 0.007 FS.
@pytest.mark.parametrize("amplitude", [0.6, -0.6])
def test_slow_input_is_followed_by_the_bit_stream_mean(model, amplitude):
    binary, workdir = model
    stream = modelbench.run_model(binary, workdir, f"slow{amplitude:+.1f}", amplitude, 250, 4096)
    clocks = np.arange(4096)
    inputs = amplitude * np.sin(2 * np.pi * 250 * clocks * TS)
    for start in range(0, 4096, 1024):
        block = slice(start, start + 1024)
        assert stream[block].mean() == pytest.approx(inputs[block].mean(), abs=0.01)


# RESETS
# RST falls just after a rise of the clock, and RST1 three clocks later, the earliest edge at which
# the sequencer releases it.

CLOCK_RISE = 0.6e-9
RST_FALL = 3.0009e-6
RST1_FALL = RST_FALL + 3 * TS


def model_wave(model, stem, timing=None):
    binary, workdir = model
    modelbench.run_model(binary, workdir, stem, 0.5, 20e3, 40, wave=True, timing=timing)
    wave = modelbench.read_wave(str(workdir / f"{stem}.wave"))
    return np.array(wave["time"]), np.array(wave["x1d"]), np.array(wave["x2d"])


def test_each_integrator_is_held_until_its_reset_falls(model):
    timing = {"clk_rise": CLOCK_RISE, "rst": RST_FALL, "rst1": RST1_FALL}
    time, x1, x2 = model_wave(model, "staged", timing)
    assert np.all(x1[time < RST1_FALL] == 0.0)
    assert np.all(x2[time < RST_FALL] == 0.0)
    staged = (time > RST_FALL) & (time < RST1_FALL)
    assert np.max(np.abs(x2[staged])) > 0.02
    assert np.max(np.abs(x1[(time > RST1_FALL) & (time < RST1_FALL + TS)])) > 0.02


def test_without_resets_both_integrators_move_in_the_first_clock(model):
    time, x1, x2 = model_wave(model, "free")
    first = time < TS
    assert np.max(np.abs(x1[first])) > 0.02
    assert np.max(np.abs(x2[first])) > 0.02


@pytest.mark.parametrize("timing", [{"rst": -1e-9}, {"rst1": 40 * TS}, {"rst2": 1e-6}])
def test_a_reset_outside_the_run_or_of_another_name_fails(model, timing):
    binary, workdir = model
    with pytest.raises(BenchError, match="not a time within the run"):
        modelbench.run_model(binary, workdir, "bad_timing", 0.5, 20e3, 40, timing=timing)


def test_missing_binary_fails(tmp_path):
    with pytest.raises(BenchError, match="did not finish"):
        modelbench.run_model(str(tmp_path / "none.vvp"), tmp_path, "none", 0.5, 1e3, 64)


@pytest.mark.parametrize("key, value", [("a_ts", math.nan), ("c", math.inf), ("level", -math.inf)])
def test_non_finite_coefficient_fails(tmp_path, key, value):
    with pytest.raises(BenchError):
        modelbench.compile_model(dict(TYPICAL, **{key: value}), str(ROOT), str(tmp_path))


def test_missing_model_source_fails(tmp_path):
    with pytest.raises(BenchError, match="iverilog failed"):
        modelbench.compile_model(TYPICAL, str(tmp_path), str(tmp_path))


def stand_in(tmp_path, **parameters):
    binary = tmp_path / "short.vvp"
    command = ["iverilog", "-g2012", "-o", str(binary), "-s", "short_tb"]
    for name, value in parameters.items():
        command += ["-P", f"short_tb.{name}={value}"]
    subprocess.run(command + [str(CASES / "short_tb.sv")], check=True, capture_output=True)
    return str(binary)


def test_stand_in_bit_file_is_read(tmp_path):
    stream = modelbench.run_model(stand_in(tmp_path), tmp_path, "good", 0.5, 1e3, 5)
    assert stream.tolist() == [1.0, 1.0, 1.0, 1.0, -1.0]


@pytest.mark.parametrize("parameters", [{"SHORT": 1}, {"GARBLE": 1}, {"FINISH": 0}])
def test_short_or_garbled_bit_file_fails(tmp_path, parameters):
    with pytest.raises(BenchError):
        modelbench.run_model(stand_in(tmp_path, **parameters), tmp_path, "bad", 0.5, 1e3, 5)


# ENVIRONMENT

VARIABLES = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")


@pytest.fixture
def signoff_env(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/corner/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/corner/netlist.spice")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.chdir(tmp_path)
    return tmp_path


def test_environment_of_a_signoff_run(signoff_env):
    assert modelbench.environment() == {
        "header": "/corner/header.spice",
        "netlist": "/corner/netlist.spice",
        "root": str(signoff_env),
    }


@pytest.mark.parametrize("bench", ["model", "agree"])
@pytest.mark.parametrize("variable", VARIABLES)
@pytest.mark.parametrize("unset", [True, False])
def test_unset_variable_fails_in_one_line(signoff_env, monkeypatch, capsys, bench, variable, unset):
    if unset:
        monkeypatch.delenv(variable)
    else:
        monkeypatch.setenv(variable, "")
    with pytest.raises(BenchError, match=variable):
        modelbench.environment()
    assert modelbench.main([bench]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert len(captured.err.splitlines()) == 1
    assert captured.err.startswith(f"{bench}: ") and variable in captured.err


# The run folder holds no benches, so the first deck cannot be read and no simulator is started.
# Every bench but agree begins with the tuning search; agree's whole circuit searches by itself.
@pytest.mark.parametrize("argv, first", [
    (["model"], "benches/tune_search.sp"),
    (["tune"], "benches/tune_search.sp"),
    (["deck", "benches/stab1.sp"], "benches/tune_search.sp"),
    (["agree"], "benches/agree.sp"),
])
def test_missing_deck_fails_in_one_line(signoff_env, capsys, argv, first):
    assert modelbench.main(argv) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert len(captured.err.splitlines()) == 1
    assert f"cannot read {first}" in captured.err


@pytest.mark.parametrize("argv", [["deck"], ["model", "benches/stab1.sp"]])
def test_a_deck_goes_with_the_deck_bench_only(argv):
    with pytest.raises(SystemExit):
        modelbench.main(argv)


# TUNING

def test_code_sets_every_code_parameter(tmp_path):
    root = project(tmp_path)
    text = "title\n.param code = 6\nR1 a 0 1k\n.PARAM code=12\n.param codes = 6\n"
    lines = modelbench.compose(text, HEADER, NETLIST, root, 3).splitlines()
    assert lines[4:] == [".param code = 3", "R1 a 0 1k", ".param code = 3", ".param codes = 6"]
    assert modelbench.compose(text, HEADER, NETLIST, root).splitlines()[5] == "R1 a 0 1k"


@pytest.mark.parametrize("code", [-1, 16])
def test_a_code_outside_the_law_fails(tmp_path, code):
    with pytest.raises(BenchError, match="outside"):
        modelbench.compose("title\n.param code = 6\n", HEADER, NETLIST, project(tmp_path), code)


@pytest.mark.parametrize("value, code", [(0.0, 0), (7.0, 7), (15.0, 15)])
def test_code_of_a_whole_number(value, code):
    assert modelbench.code_of(value) == code


@pytest.mark.parametrize("value", [6.5, -1.0, 16.0, float("nan")])
def test_code_of_anything_else_fails(value):
    with pytest.raises((BenchError, ValueError)):
        modelbench.code_of(value)


def law(scale):
    """a Ts of an integrator whose RC is scale times tt's, over the code law."""
    return lambda code: modelbench.ATS_TARGET / scale / ((0.70 + 0.0467 * code) / 1.0)


@pytest.mark.parametrize("scale, nearest", [(1.0, 6), (1.25, 2), (0.79, 12), (0.70, 15), (1.5, 0)])
@pytest.mark.parametrize("start", [0, 6, 15])
def test_nearest_code_walks_to_the_target_from_either_side(scale, nearest, start):
    code, known = modelbench.nearest_code(law(scale), start)
    assert code == nearest
    assert start in known and code in known
    errors = {c: abs(law(scale)(c) - modelbench.ATS_TARGET) for c in modelbench.CODES}
    assert errors[code] == min(errors.values())


def test_nearest_code_stops_beside_the_best():
    calls = []

    def ats(code):
        calls.append(code)
        return law(1.0)(code)

    modelbench.nearest_code(ats, 5)
    assert sorted(set(calls)) == [4, 5, 6, 7]


# DATA VALID

@pytest.mark.parametrize("dv, expected", [
    ([0.0, 0.0, 1.8, 1.8], 2e-6),
    ([0.0, 1.8, 1.8, 1.8], 1e-6),
    ([1.8, 0.0, 0.0, 1.8], 3e-6),
])
def test_data_valid_is_the_first_rising_edge(dv, expected):
    assert modelbench.data_valid([0.0, 1e-6, 2e-6, 3e-6], dv) == pytest.approx(expected)


@pytest.mark.parametrize("dv", [[0.0, 0.0, 0.0, 0.0], [1.8, 1.8, 1.8, 1.8], [1.8, 1.8, 0.0, 0.0]])
def test_data_valid_that_never_rises_is_none(dv):
    assert modelbench.data_valid([0.0, 1e-6, 2e-6, 3e-6], dv) is None


# RELEASES

def reset_record(corners, stop=10e-6):
    """A reset through the given (time, level) corners, sampled every 5 ns and at each corner."""
    corner_times = [instant for instant, _ in corners]
    time = np.union1d(np.arange(0.0, stop, 5e-9), corner_times)
    return time.tolist(), np.interp(time, corner_times, [level for _, level in corners]).tolist()


@pytest.mark.parametrize("corners, expected", [
    ([(0.0, 0.0), (0.2e-6, 0.0), (0.201e-6, 1.8), (3.75e-6, 1.8), (3.751e-6, 0.0)], 3.7505e-6),
    ([(0.0, 1.8), (3.75e-6, 1.8), (3.751e-6, 0.0)], 3.7505e-6),
    ([(0.0, 1.8), (0.1e-6, 1.8), (0.101e-6, 0.0), (0.2e-6, 0.0), (0.201e-6, 1.8), (4.5e-6, 1.8),
      (4.501e-6, 0.0)], 4.5005e-6),
], ids=["rise_then_fall", "high_from_the_start", "dip_before_the_release"])
def test_release_is_the_last_fall_through_half_the_swing(corners, expected):
    assert modelbench.release(*reset_record(corners)) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("corners", [
    [(0.0, 0.0), (1.0, 0.0)],
    [(0.0, 1.8), (1.0, 1.8)],
    [(0.0, 0.0), (0.2e-6, 0.0), (0.201e-6, 1.8)],
    [(0.0, 1.8), (3.75e-6, 1.8), (3.751e-6, 0.0), (5e-6, 0.0), (5.001e-6, 1.8)],
    [(0.0, 0.3), (3.75e-6, 0.3), (3.751e-6, 0.0)],
], ids=["low", "high", "rises_only", "falls_and_rises_again", "small_step"])
def test_reset_that_does_not_fall_and_stay_low_has_no_release(corners):
    assert modelbench.release(*reset_record(corners)) is None


# CLOCK

def clock_record(period=waves.PERIOD, inverted=False, late=0, cycles=20):
    time = waves.timeline(cycles)
    clk = [waves.SUPPLY * waves.square(t % period, 0.0, period / 2) if t >= late else 0.0 for t in time]
    if inverted:
        clk = [waves.SUPPLY - level for level in clk]
    return time, clk


# The 1 ns edge is sampled every 5 ns, so the rise reads halfway between the samples around it.
@pytest.mark.parametrize("inverted, expected", [(False, 2.5e-9), (True, 127.5e-9)])
def test_clock_rise_is_the_first_rise_of_clk(inverted, expected):
    assert modelbench.clock_rise(*clock_record(inverted=inverted)) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("record, message", [
    (clock_record(period=2 * waves.PERIOD), "period"),
    (clock_record(late=2 * waves.PERIOD), "does not rise within"),
    ((waves.timeline(20), [waves.SUPPLY] * len(waves.timeline(20))), "does not switch"),
], ids=["double_period", "late_start", "flat"])
def test_clock_that_cannot_lead_the_model_fails(record, message):
    with pytest.raises(BenchError, match=message):
        modelbench.clock_rise(*record)


# AGREEMENT RECORD

DECK = {"code": [6.0], "vin": [0.5], "fsig": [20e3]}
RECORD_RST_FALL = 4.0e-6
RECORD_RST1_FALL = 4.75e-6
X1_AMPLITUDE = 0.1


def agree_record(path, drop=(), rst_fall=RECORD_RST_FALL, rst1_fall=RECORD_RST1_FALL):
    """75.5 us of the whole circuit, with DV rising at 8 us and a 0.1 V sine on x1."""
    time = waves.timeline(302)
    sine = [X1_AMPLITUDE / 2 * math.sin(2 * math.pi * 20e3 * t) for t in time]
    columns = {
        "time": time,
        "clk": [waves.SUPPLY * waves.clock(t) for t in time],
        "dv": [waves.SUPPLY * waves.square(t, 8e-6, 1.0) for t in time],
        "rst": [waves.SUPPLY * waves.square(t, -1.0, rst_fall) for t in time],
        "rst1": [waves.SUPPLY * waves.square(t, -1.0, rst1_fall) for t in time],
        "x1p": [0.9 + half for half in sine],
        "x1n": [0.9 - half for half in sine],
    }
    waves.write(path, {name: values for name, values in columns.items() if name not in drop})


@pytest.fixture
def agree_run(signoff_env, monkeypatch):
    workdir = signoff_env / "run"
    workdir.mkdir()
    monkeypatch.setattr(modelbench, "run_deck", lambda *args, **kwargs: {k: list(v) for k, v in DECK.items()})
    monkeypatch.setattr(modelbench, "block_figures", lambda env, folder, code: block_figures())
    return workdir


def test_agree_releases_the_model_with_the_transistors(agree_run):
    agree_record(agree_run / "agree.txt")
    figures = modelbench.bench_agree({"root": str(ROOT)}, str(agree_run))
    assert figures["x1_rms_mv"] == pytest.approx(1e3 * X1_AMPLITUDE / math.sqrt(2), rel=1e-3)
    assert figures["swing_err_pct"] == pytest.approx(
        100 * abs(figures["x1_rms_model_mv"] / figures["x1_rms_mv"] - 1), rel=1e-9)

    wave = modelbench.read_wave(str(agree_run / "agree_model.wave"))
    time, x1, x2 = (np.array(wave[name]) for name in ("time", "x1d", "x2d"))
    assert np.all(x2[time < RECORD_RST_FALL] == 0.0)
    assert np.all(x1[time < RECORD_RST1_FALL] == 0.0)
    assert np.max(np.abs(x1[(time > RECORD_RST1_FALL) & (time < RECORD_RST1_FALL + TS)])) > 0.02

    # The model's DAC turns x1 within 50 ns after CLK's fall, which lies 127.5 ns into each period
    # as read. A model clock half a period off turns it near the start of the period instead.
    steps = np.concatenate(([True], np.diff(x1) != 0))
    step_time, step_x1 = time[steps], x1[steps]
    slope = np.sign(np.diff(step_x1))
    turns = step_time[1:-1][(slope[1:] != slope[:-1]) & (step_time[1:-1] > 6e-6)]
    assert len(turns) > 50
    assert np.all((np.mod(turns, TS) > 127.5e-9) & (np.mod(turns, TS) < 177.5e-9))


@pytest.mark.parametrize("column", ["rst", "rst1", "clk"])
def test_agree_without_a_reset_or_clock_vector_fails(agree_run, capsys, column):
    agree_record(agree_run / "agree.txt", drop=(column,))
    assert modelbench.main(["agree"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert len(captured.err.splitlines()) == 1
    assert "missing vectors" in captured.err and column in captured.err


@pytest.mark.parametrize("name, falls", [("RST", {"rst_fall": 1.0}), ("RST1", {"rst1_fall": 1.0})])
def test_agree_with_a_reset_that_never_falls_fails(agree_run, name, falls):
    agree_record(agree_run / "agree.txt", **falls)
    with pytest.raises(BenchError, match=f"{name} does not fall"):
        modelbench.bench_agree({"root": str(ROOT)}, str(agree_run))


@pytest.mark.parametrize("figure", ["vin", "fsig"])
def test_agree_without_the_deck_sine_fails(agree_run, monkeypatch, figure):
    agree_record(agree_run / "agree.txt")
    figures = {name: values for name, values in DECK.items() if name != figure}
    monkeypatch.setattr(modelbench, "run_deck", lambda *args, **kwargs: figures)
    with pytest.raises(BenchError, match=f"no '{figure} = "):
        modelbench.bench_agree({"root": str(ROOT)}, str(agree_run))
