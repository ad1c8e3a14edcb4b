import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PARTS = ["rtl", "model", "tools", "benches/logic"]


def project_copy(tmp_path):
    copy = tmp_path / "project"
    for part in PARTS:
        shutil.copytree(ROOT / part, copy / part)
    return copy


def bench(copy):
    environment = dict(os.environ, SIGNOFF_DIR=str(copy / "run"))
    result = subprocess.run(["bash", "benches/logic/seq_tb.sh"], cwd=copy, env=environment,
                            capture_output=True, text=True, timeout=300)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return result.returncode, {name: int(value) for name, value in figures.items()}


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_sequencer_as_it_stands_passes(tmp_path):
    assert bench(project_copy(tmp_path)) == (0, {"failures": 0, "unknown_outputs": 0})


@pytest.mark.parametrize("fault", ["seq_short_settle", "seq_trial_order"])
def test_planted_fault_is_caught(tmp_path, fault):
    copy = project_copy(tmp_path)
    patch = ROOT / "tests" / "faults" / f"{fault}.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True, capture_output=True)
    code, figures = bench(copy)
    assert code == 0
    assert figures["failures"] > 0
    assert figures["unknown_outputs"] == 0


# Slips in the sequencer, each an edit of rtl/seq.sv that the testbench must catch.
SLIPS = {
    "data_valid_a_cycle_late": ("N_SETTLE = 16", "N_SETTLE = 17"),
    "first_integrator_at_a_fixed_third_edge": (
        "rst1 && count + 1 < N_BIAS + N_JOIN\n               && !(count + 1 >= N_BIAS + N_STAGE && bs != bs_last);",
        "count + 1 < N_BIAS + N_STAGE;"),
    "first_integrator_without_its_latest_edge": ("rst1 && count + 1 < N_BIAS + N_JOIN\n", "rst1\n"),
    "first_integrator_on_the_bit_at_reset_fall": (
        "count + 1 >= N_BIAS + N_STAGE && bs != bs_last", "bs != bs_last"),
}


@pytest.mark.parametrize("slip", sorted(SLIPS))
def test_slip_is_caught(tmp_path, slip):
    copy = project_copy(tmp_path)
    edit(copy / "rtl" / "seq.sv", *SLIPS[slip])
    assert bench(copy)[1]["failures"] > 0


def test_data_valid_left_out_of_the_reset_is_unknown(tmp_path):
    copy = project_copy(tmp_path)
    edit(copy / "rtl" / "seq.sv", "      dv    <= 1'b0;\n", "")
    assert bench(copy)[1]["unknown_outputs"] > 0


def test_tune_left_out_of_the_reset_is_unknown(tmp_path):
    copy = project_copy(tmp_path)
    edit(copy / "rtl" / "seq.sv", "      tune    <= 4'b1000;\n", "")
    assert bench(copy)[1]["unknown_outputs"] > 0


def test_reading_cmp_a_cycle_late_is_caught(tmp_path):
    copy = project_copy(tmp_path)
    edit(copy / "rtl" / "seq.sv", "  assign next = count + 1'b1;\n",
         "  assign next = count + 1'b1;\n  logic cmp_late;\n  always_ff @(posedge clk) cmp_late <= cmp;\n")
    edit(copy / "rtl" / "seq.sv", "{cmp, 3'b100", "{cmp_late, 3'b100")
    assert bench(copy)[1]["failures"] > 0


def test_missing_source_fails(tmp_path):
    copy = project_copy(tmp_path)
    (copy / "model" / "siclide.sv").unlink()
    code, figures = bench(copy)
    assert code != 0
    assert figures == {}


def test_bench_stopped_by_its_cycle_guard_fails(tmp_path):
    copy = project_copy(tmp_path)
    edit(copy / "rtl" / "seq_tb.sv", "MAX_CYCLES = 3000", "MAX_CYCLES = 100")
    code, figures = bench(copy)
    assert code != 0
    assert "failures" not in figures
