"""Calibration logic in Icarus."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def make(target):
    print(f"make {target}", flush=True)
    return subprocess.run(
        ["make", "-f", "mk/logic.mk", target],
        cwd=ROOT, capture_output=True, text=True, timeout=600,
    )


def test_logic_bench_passes():
    result = make("logic-test")
    print(result.stdout[-2000:])
    assert result.returncode == 0, result.stderr
    lines = (ROOT / "build/logic/cal_ctrl_tb.log").read_text().splitlines()
    assert re.fullmatch(r"[1-9][0-9]* passed, 0 failed", lines[-1])
    assert "failures = 0" in lines
    assert "reset_unknown = 0" in lines


def test_cosim_images_build():
    result = make("cosim")
    assert result.returncode == 0, result.stderr
    for name in ("cal_ctrl", "pilot_source", "cal_bench"):
        image = ROOT / f"build/cosim/{name}.vvp"
        assert image.is_file(), image
        assert image.read_text().startswith("#!")


def test_reset_bench_passes():
    result = make("logic-reset")
    print(result.stdout[-2000:])
    assert result.returncode == 0, result.stderr
    lines = (ROOT / "build/logic/cal_ctrl_reset_tb.log").read_text().splitlines()
    assert re.fullmatch(r"[1-9][0-9]* passed, 0 failed", lines[-1])
    assert "reset_unknown = 0" in lines


def run_bench_on(source, tmp_path, bench="cal_ctrl_tb"):
    design = tmp_path / "cal_ctrl.sv"
    design.write_text(source)
    image = tmp_path / "tb.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-s", bench, "-o", str(image),
         str(design), str(ROOT / "rtl/cal_clock_gate.sv"), str(ROOT / f"tests/logic/{bench}.sv")],
        check=True, timeout=120,
    )
    return subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)


def mutated(*edits):
    source = (ROOT / "rtl/cal_ctrl.sv").read_text()
    for old, new in edits:
        assert source.count(old) == 1, old
        source = source.replace(old, new)
    return source


MUTATIONS = [
    ("comparator read directly at the slot end",
     [("    logic        decision;\n", "    wire         decision = above;\n"),
      ("        if (!reset_n)\n            decision <= 1'b0;\n"
       "        else if (!slot)\n            decision <= above;\n", "        begin end\n")],
     "normal run"),
    ("comparator captured on the rising edge",
     [("always_ff @(negedge clk or negedge reset_n)", "always_ff @(posedge clk or negedge reset_n)")],
     "decision inside the clock insertion delay"),
    ("acknowledge not awaited low",
     [("if (!ack_seen) begin\n                        pilot_up <= 1'b1;",
       "if (1'b1) begin\n                        pilot_up <= 1'b1;")],
     "acknowledge held 10 clocks"),
    ("stride ends without walking back",
     [("state <= S_CLIMB;", "state <= S_FINE;")],
     "normal run"),
]


@pytest.mark.parametrize("name, edits, failing_case", MUTATIONS, ids=[m[0] for m in MUTATIONS])
def test_bench_catches_mutation(name, edits, failing_case, tmp_path):
    print(name, flush=True)
    result = run_bench_on(mutated(*edits), tmp_path)
    assert result.returncode != 0
    assert f"check(s) failed in {failing_case}" in result.stdout


def test_reset_bench_catches_missing_reset_value(tmp_path):
    print("code2 left without a reset value", flush=True)
    result = run_bench_on(mutated(("            code2       <= 5'd31;\n", "")), tmp_path, "cal_ctrl_reset_tb")
    assert result.returncode != 0
    counts = re.findall(r"^reset_unknown = ([0-9]+)$", result.stdout, re.M)
    assert len(counts) == 1 and int(counts[0]) > 0, result.stdout[-2000:]
    assert re.search(r"^[0-9]+ passed, [1-9][0-9]* failed$", result.stdout, re.M)
