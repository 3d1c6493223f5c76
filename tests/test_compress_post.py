import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from compress_post import compression_at, output_power, p1db
from waveform import MeasurementError

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "compress_post.py"
STEP = 1e-12


def sine(peak, span=1.5e-9, frequency=19e9):
    time = np.arange(int(round(span / STEP)) + 1) * STEP
    return time, peak * np.sin(2 * math.pi * frequency * time + 0.3)


def soft_limiter(levels, gain=16.0, saturation=3.0):
    """Output power of a Rapp-style limiter (smoothness 1): known 1-dB point."""
    linear = levels + gain
    ideal = 10 ** (linear / 10)
    limit = 10 ** (saturation / 10)
    return 10 * np.log10(ideal / (1 + ideal / limit))


def test_output_power_of_known_sine():
    # 0.2 V peak in 50 ohm is 0.4 mW, -3.98 dBm
    assert output_power(*sine(0.2)) == pytest.approx(10 * math.log10(0.4), abs=0.01)
    assert output_power(*sine(0.4)) - output_power(*sine(0.2)) == pytest.approx(6.02, abs=0.01)


def test_p1db_of_known_limiter():
    levels = np.arange(-56.0, 1.0, 2.0)
    powers = soft_limiter(levels)
    point, small, _ = p1db(levels, powers)
    # 1 dB down where ideal/limit = 10^0.1 - 1, so the output is limit * (10^0.1 - 1) / 10^0.1
    expected = 3.0 + 10 * math.log10((10 ** 0.1 - 1) / 10 ** 0.1)
    assert small == pytest.approx(16.0, abs=0.01)
    assert point == pytest.approx(expected, abs=0.1)


def test_p1db_moves_with_saturation():
    levels = np.arange(-56.0, 1.0, 2.0)
    low = p1db(levels, soft_limiter(levels, saturation=0.0))[0]
    high = p1db(levels, soft_limiter(levels, saturation=6.0))[0]
    assert high - low == pytest.approx(6.0, abs=0.1)


def test_compression_at_pilot_level():
    levels = np.arange(-56.0, 1.0, 2.0)
    _, _, drop = p1db(levels, soft_limiter(levels))
    expected = 10 * math.log10(1 + 10 ** ((-20 + 16 - 3.0) / 10))
    assert compression_at(levels, drop, -20.0) == pytest.approx(expected, abs=0.02)


def test_no_compression_fails():
    levels = np.arange(-56.0, -30.0, 2.0)
    with pytest.raises(MeasurementError):
        p1db(levels, levels + 16.0)


def test_sparse_levels_at_the_knee_fail():
    # the sweep's own levels, with the knee moved down to where no level is run
    levels = np.array([-56.0, -48.0, -40.0, -21.0, -20.0, -19.0, -18.0, -16.0, -14.0])
    with pytest.raises(MeasurementError):
        p1db(levels, soft_limiter(levels, saturation=-12.0))
    point = p1db(levels, soft_limiter(levels, saturation=4.0))[0]
    assert point == pytest.approx(4.0 + 10 * math.log10((10 ** 0.1 - 1) / 10 ** 0.1), abs=0.1)


def test_falling_levels_fail():
    levels = np.arange(0.0, -56.0, -2.0)
    with pytest.raises(MeasurementError):
        p1db(levels, soft_limiter(levels))


def write_sweep(folder, levels, powers):
    for index, (level, power) in enumerate(zip(levels, powers)):
        peak = math.sqrt(2 * 50 * 1e-3 * 10 ** (power / 10))
        np.savetxt(folder / f"compress_{index}.txt", np.column_stack(sine(peak)))
        (folder / f"compress_{index}.pin").write_text(f"{level}\n")


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment)


def test_script_end_to_end(tmp_path):
    levels = np.arange(-56.0, 1.0, 2.0)
    write_sweep(tmp_path, levels, soft_limiter(levels))
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    value = float(done.stdout.split("op1db_dbm = ")[1].split()[0])
    assert value == pytest.approx(3.0 + 10 * math.log10((10 ** 0.1 - 1) / 10 ** 0.1), abs=0.1)


def test_missing_sweep_fails(tmp_path):
    done = run(tmp_path)
    assert done.returncode != 0
    assert "no compress_N.txt" in done.stderr


def test_missing_level_fails(tmp_path):
    levels = np.arange(-56.0, 1.0, 2.0)
    write_sweep(tmp_path, levels, soft_limiter(levels))
    (tmp_path / "compress_3.pin").unlink()
    assert run(tmp_path).returncode != 0
