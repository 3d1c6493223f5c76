#!/usr/bin/env python3
"""Calibration logic against the model, and its reset test"""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import search, table_file  # noqa: E402

DESIGN = sorted(file for file in (ROOT / "rtl").glob("*.sv") if file.name != "cal_ctrl_cosim.sv")
MODEL_BENCH = ROOT / "tests/logic/cal_model_tb.sv"
RESET_BENCH = ROOT / "tests/logic/cal_ctrl_reset_tb.sv"
START_RAISES = 6


class BenchError(Exception):
    pass


# Cases, each a table made from the model's and the failure that the search must give
def variants(table):
    levels = len(table.rise)
    codes = search.CODES

    def shifted(offset):
        return [table.rise[min(max(level + offset, 0), levels - 1)] for level in range(levels)]

    weak = [[[value * 10 ** -2.8 for value in row] for row in level] for level in table.rise]
    flat = [[[row[codes - 1]] * codes for row in level] for level in table.rise]
    same = dict(threshold=table.threshold, det_settle=table.det_settle, tap_settle=table.tap_settle)
    return [
        ("normal", table, [], ""),
        ("reset in the level set", table, ["+reset_at_level=1"], ""),
        ("no acknowledge", table, ["+never_ack"], None),
        ("pilot too strong at the first comparison", search.Table(shifted(START_RAISES), **same), [],
         "above tap 0 at the start level"),
        ("pilot never strong enough", search.Table(weak, **same), [], "below tap 0 after"),
        ("code 2 exhausted", search.Table(flat, **same), [], "code 2 reached 0"),
    ]


def echo(text):
    """Show a bench's own lines indented, so that only this script's figures start a line."""
    for line in text.splitlines():
        print(f"  {line}")
    sys.stdout.flush()


def write_expected(path, result):
    lines = [f"{len(result.entries)} {1 if result.failure else 0}"]
    lines += [str(code1 * search.CODES + code2) for code1, code2 in result.entries]
    Path(path).write_text("\n".join(lines) + "\n")


def compile_bench(bench, image, design):
    command = ["iverilog", "-g2012", "-Wall", "-s", bench.stem, "-o", str(image)] + [str(file) for file in design]
    command.append(str(bench))
    result = subprocess.run(command, capture_output=True, text=True, timeout=300)
    if result.returncode != 0:
        raise BenchError(f"iverilog {bench.name} failed: {result.stderr[-1500:]}")


def figure(text, name, bench):
    found = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{bench} printed {len(found)} '{name} = N' lines, not one")
    return int(found[0])


def run_cases(table, folder, design):
    image = folder / "cal_model_tb.vvp"
    compile_bench(MODEL_BENCH, image, design)
    total = 0
    for name, variant, plusargs, failure in variants(table):
        expected = search.calibrate(variant)
        if failure and not expected.failure.startswith(failure):
            raise BenchError(f"case '{name}': the model's search gives '{expected.failure}', "
                             f"not '{failure}'")
        if failure == "" and expected.failure:
            raise BenchError(f"case '{name}': the model's search fails: {expected.failure}")
        stem = re.sub(r"\W+", "_", name)
        table_path = folder / f"{stem}.table"
        expected_file = folder / f"{stem}.expected"
        table_file.write(table_path, variant, f"case {name}")
        write_expected(expected_file, expected)
        command = ["vvp", "-n", str(image), f"+table={table_path}", f"+expected={expected_file}",
                   f"+case={stem}"] + plusargs
        print(f"logic: case {name}", flush=True)
        result = subprocess.run(command, capture_output=True, text=True, timeout=600)
        echo(result.stdout)
        if result.returncode != 0:
            raise BenchError(f"case '{name}' stopped: {result.stdout[-800:]}{result.stderr[-800:]}")
        total += figure(result.stdout, "case_failures", f"case '{name}'")
    return total


def run_reset(folder, design):
    image = folder / "cal_ctrl_reset_tb.vvp"
    compile_bench(RESET_BENCH, image, design)
    print("logic: reset test", flush=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    echo(result.stdout)
    return figure(result.stdout, "reset_unknown", "the reset test")


def model_table(folder):
    """The model's table at this corner, from a model run in this folder."""
    path = Path(folder) / "model.table"
    print("logic: running the model for its table", flush=True)
    result = subprocess.run([sys.executable, str(ROOT / "model/omesteer_model.py"), "--table", str(path), "--table-only"],
                            capture_output=True, text=True, timeout=3600)
    Path(folder, "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"the model failed: {result.stderr[-1500:]}")
    return path


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", help="a model table to use instead of running the model")
    parser.add_argument("--design", nargs="+", help="cal_ctrl sources to test instead of rtl/")
    arguments = parser.parse_args()
    design = [Path(file) for file in arguments.design] if arguments.design else DESIGN

    folder = os.environ.get("SIGNOFF_DIR")
    scratch = None
    if not folder:
        scratch = tempfile.TemporaryDirectory()
        folder = scratch.name
    folder = Path(folder)
    try:
        path = Path(arguments.table) if arguments.table else model_table(folder)
        table = table_file.read(path)
        failures = run_cases(table, folder, design)
        reset_unknown = run_reset(folder, design)
    except (BenchError, table_file.TableError, search.SearchError, subprocess.TimeoutExpired) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    finally:
        if scratch:
            scratch.cleanup()
    print(f"failures = {failures}")
    print(f"reset_unknown = {reset_unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
