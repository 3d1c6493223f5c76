"""Calibration logic bench around the model's table"""

import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import search, table_file  # noqa: E402


def stage_db(code, ratio):
    return 20 * math.log10((1 + code * (ratio - 1) / 31) / ratio)


def made_up_table(tap0_dbm=-25.3, gain_max_db=16.0, offset_v=0.0):
    """A square-law detector behind an amplifier whose stages share their width evenly."""
    rise = []
    for level in range(table_file.LEVELS):
        pilot = -56.0 + 4.0 * level
        rise.append([[0.15 * 10 ** ((pilot + gain_max_db + stage_db(code1, 6.0) + stage_db(code2, 2.1)
                                     - tap0_dbm) / 10) for code2 in range(32)] for code1 in range(32)])
    threshold = [0.15 * 10 ** (-0.05 * tap) + offset_v for tap in range(8)]
    return search.Table(rise, threshold, 0.004, 0.002)


def run_bench(tmp_path, table, design=None):
    path = tmp_path / "made_up.table"
    table_file.write(path, table, "made-up amplifier")
    command = [sys.executable, str(ROOT / "scripts/logic_bench.py"), "--table", str(path)]
    if design:
        command += ["--design"] + [str(file) for file in design]
    print(" ".join(command), flush=True)
    return subprocess.run(command, capture_output=True, text=True, timeout=900, cwd=ROOT)


def figure(text, name):
    found = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
    assert len(found) == 1, text[-2000:]
    return int(found[0])


def test_table_reads_back_exactly(tmp_path):
    table = made_up_table()
    table_file.write(tmp_path / "t.table", table, "round trip")
    again = table_file.read(tmp_path / "t.table")
    assert again.rise == table.rise and again.threshold == table.threshold
    assert (again.det_settle, again.tap_settle) == (table.det_settle, table.tap_settle)


def test_garbled_or_short_table_fails(tmp_path):
    table_file.write(tmp_path / "t.table", made_up_table(), "garbled")
    text = (tmp_path / "t.table").read_text().splitlines()
    (tmp_path / "short.table").write_text("\n".join(text[:-1]) + "\n")
    with pytest.raises(table_file.TableError):
        table_file.read(tmp_path / "short.table")
    text[20] = "0.1x"
    (tmp_path / "bad.table").write_text("\n".join(text) + "\n")
    with pytest.raises(table_file.TableError):
        table_file.read(tmp_path / "bad.table")
    with pytest.raises(table_file.TableError):
        table_file.read(tmp_path / "none.table")


def test_bench_passes_on_made_up_table(tmp_path):
    result = run_bench(tmp_path, made_up_table())
    print(result.stdout[-3000:])
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "failures") == 0
    assert figure(result.stdout, "reset_unknown") == 0
    for case in ("normal", "reset_in_the_level_set", "no_acknowledge", "pilot_too_strong_at_the_first_comparison",
                 "pilot_never_strong_enough", "code_2_exhausted"):
        assert f"case {case}:" in result.stdout


def test_bench_catches_a_stride_slip(tmp_path):
    source = (ROOT / "rtl/cal_ctrl.sv").read_text()
    assert source.count("state <= S_CLIMB;") == 1
    (tmp_path / "cal_ctrl.sv").write_text(source.replace("state <= S_CLIMB;", "state <= S_FINE;"))
    design = [tmp_path / "cal_ctrl.sv"] + [file for file in sorted((ROOT / "rtl").glob("*.sv"))
                                           if file.name not in ("cal_ctrl.sv", "cal_ctrl_cosim.sv")]
    result = run_bench(tmp_path, made_up_table(), design)
    print(result.stdout[-3000:])
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "failures") > 0
