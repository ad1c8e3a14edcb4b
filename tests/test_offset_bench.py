"""Known answers of benches/offset.sp, on a copy of the schematic with an offset planted at one
side of the first integrator's input pair. A source of v in series with one side's gates makes
the summing nodes settle v apart, so on the SP side the input offset is -2 v and the zero-input
mean +2 v over full scale, and on the SN side the opposite."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def run_offset(tmp_path, side, volts):
    tree = tmp_path / "tree"
    for folder in ("signoff", "spice", "benches"):
        shutil.copytree(ROOT / folder, tree / folder)
    integ1 = tree / "spice" / "integ1.spice"
    text = integ1.read_text()
    pair = {"P": ("D1P", "SP"), "N": ("D1N", "SN")}[side]
    drain, gate = pair
    planted = re.subn(rf"^(XMI{side}\d {drain}) {gate} TAIL", rf"\1 {gate}G TAIL", text, flags=re.M)
    assert planted[1] == 4
    text = planted[0].replace("* INPUT PAIR\n", f"* INPUT PAIR\nVPLANT {gate}G {gate} {volts}\n", 1)
    integ1.write_text(text)
    out = tmp_path / "run"
    subprocess.run(["signoff", "sim", "signoff/siclide.toml", "offset", "--corner", "tt",
                    "--samples", "0", "--schematic", "--out", str(out)],
                   cwd=tree, check=True, capture_output=True, text=True, timeout=600)
    log = (out / "spec" / "offset" / "tt" / "run.log").read_text()
    figures = dict(re.findall(r"^(\w+) = (\S+)$", log, flags=re.M))
    return {name: float(value) for name, value in figures.items()}


@pytest.mark.parametrize("side, mean", [("P", 0.8), ("N", -0.8)])
def test_planted_offset_reads_twice_its_voltage(tmp_path, side, mean):
    figures = run_offset(tmp_path, side, "4m")
    assert figures["mean_pct"] == pytest.approx(mean, abs=0.02)
    assert figures["err_pct"] == pytest.approx(abs(mean), abs=0.02)
    assert figures["in_offset_mv"] == pytest.approx(-10 * mean, abs=0.2)


def test_offset_beyond_the_servo_fails(tmp_path):
    figures = run_offset(tmp_path, "P", "60m")
    assert figures["err_pct"] == 1e6
