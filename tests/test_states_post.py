import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from states_post import read_states, search, evaluate, band_step_rms

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "states_post.py"
GRID = [17.7e9, 19.0e9, 21.2e9]
BASE_PHASE = 175.0


def table_gain(code1, code2):
    """Stage 1 steps of 0.75 dB (0.1 dB lower below code 31), stage 2 steps of 0.037 dB.

    No state lands exactly on a target, so the search has a single answer.
    """
    below = 31 - code1
    return 20.0 - 0.75 * below - (0.1 if below else 0.0) + 0.037 * (code2 - 31)


def grid_gain(code1, code2):
    """Stage 1 steps of 4 dB and stage 2 steps of 0.5 dB from 19.745 dB at (31,30), the top at 20 dB.

    The entries then lie exactly 0.5 dB apart at every placement but 0 dB, where entry 0 is the
    top state, 0.255 dB above the ladder of the rest. No target of a placement on the 0.01 dB
    sweep comes within 0.005 dB of a state.
    """
    if (code1, code2) == (31, 31):
        return 20.0
    return 19.745 - 4.0 * (31 - code1) - 0.5 * (30 - code2)


def fine_gain(code1, code2):
    """Stage 1 steps of 1.5 dB and stage 2 steps of 0.05 dB from 19.975 dB at (31,30), the top at 20 dB.

    Each state below the top is picked over a 0.05 dB window of the target, and no target of a
    placement on the 0.01 dB sweep comes within 0.005 dB of a state.
    """
    if (code1, code2) == (31, 31):
        return 20.0
    return 19.975 - 1.5 * (31 - code1) - 0.05 * (30 - code2)


def tilted(tilts):
    """Band offset that scales every gain's distance from 20 dB by 1 - tilt at each frequency."""
    return lambda code1, code2, index: tilts[index] * (20.0 - grid_gain(code1, code2))


def write_states(folder, gain=table_gain, phase=None, s11=None, grid=GRID, name="states.txt", band=None):
    """Write a states file with S21 from gain and phase, S11 at -20 dB unless given.

    band(code1, code2, index) adds dB to the gain at the frequency of that index.
    """
    phase = phase or {}
    s11 = s11 or {}
    rows = []
    for code1 in range(32):
        for code2 in range(32):
            for index, frequency in enumerate(grid):
                angle = math.radians(phase.get((code1, code2), BASE_PHASE))
                level = gain(code1, code2) + (band(code1, code2, index) if band else 0.0)
                transmission = 10 ** (level / 20) * complex(math.cos(angle), math.sin(angle))
                reflection = 10 ** (s11.get((code1, code2, index), -20.0) / 20) * complex(0.6, 0.8)
                rows.append(f"{frequency:.10e} {code1} {code2} {transmission.real:.10e} {transmission.imag:.10e} "
                            f"{reflection.real:.10e} {reflection.imag:.10e}")
    path = Path(folder) / name
    path.write_text("\n".join(rows) + "\n")
    return path


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment)


def figures(output):
    values = {}
    for line in output.splitlines():
        name, separator, value = line.partition(" = ")
        if separator:
            values[name.strip()] = float(value)
    return values


def spike_rms(spike_deg):
    """RMS deviation from the circular mean of 31 phases at 0 and one at spike_deg."""
    mean = math.degrees(math.atan2(math.sin(math.radians(spike_deg)), 31 + math.cos(math.radians(spike_deg))))
    return math.sqrt((31 * mean ** 2 + (spike_deg - mean) ** 2) / 32)


def test_search_entries_by_hand():
    gain = np.array([[table_gain(code1, code2) for code2 in range(32)] for code1 in range(32)])
    lowest = search(gain, 4.0)
    assert lowest[0] == (26, 26)
    assert lowest[31] == (6, 13)
    highest = search(gain, 0.0)
    assert highest[0] == (31, 31)
    assert highest[1] == (31, 17)
    assert highest[2] == (30, 26)


def test_known_figures(tmp_path):
    write_states(tmp_path)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["range_db"] == pytest.approx(24.497, abs=1e-3)
    assert values["gain_max_db"] == pytest.approx(15.965, abs=1e-3)
    assert values["phase_rms_deg"] == pytest.approx(0.0, abs=1e-3)
    assert values["s11_max_db"] == pytest.approx(-20.0, abs=1e-3)


@pytest.mark.parametrize("first, last", [(30.0, 20.0), (20.0, 30.0)])
def test_worst_placement_in_both_orders(tmp_path, first, last):
    # (31,31) is selected only with the top target at 0 dB, (6,13) only at 4 dB
    phase = {(31, 31): BASE_PHASE + first, (6, 13): BASE_PHASE + last}
    frequency, s21, s11 = read_states(write_states(tmp_path, phase=phase))
    result = evaluate(frequency, s21, s11)
    rms = {delta: value for delta, _, value in result["placements"]}
    assert rms[0.0] == pytest.approx(spike_rms(first), abs=1e-6)
    assert rms[4.0] == pytest.approx(spike_rms(last), abs=1e-6)
    assert rms[2.0] == pytest.approx(0.0, abs=1e-6)
    assert result["phase_rms_deg"] == pytest.approx(spike_rms(30.0), abs=1e-6)
    assert spike_rms(30.0) == pytest.approx(5.22, abs=0.01)


def test_phase_wraps_across_180(tmp_path):
    # 175 + 30 degrees is stored as -155 degrees
    write_states(tmp_path, phase={(31, 31): BASE_PHASE + 30.0})
    values = figures(run(tmp_path).stdout)
    assert values["phase_rms_deg"] == pytest.approx(spike_rms(30.0), abs=1e-3)


@pytest.mark.parametrize("first, last", [(-8.0, -9.0), (-9.0, -8.0)])
def test_worst_reflection_in_both_orders(tmp_path, first, last):
    write_states(tmp_path, s11={(5, 7, 0): first, (5, 7, 2): last})
    values = figures(run(tmp_path).stdout)
    assert values["s11_max_db"] == pytest.approx(-8.0, abs=1e-3)


def test_lower_gain_is_lower_range(tmp_path):
    write_states(tmp_path, gain=lambda code1, code2: 2 * table_gain(code1, code2) - 20.0)
    values = figures(run(tmp_path).stdout)
    assert values["range_db"] == pytest.approx(2 * 24.497, abs=1e-3)


def test_failed_placement(tmp_path):
    # 0.5 dB steps of stage 1 leave too little range for the lowest targets
    write_states(tmp_path, gain=lambda code1, code2: 20.0 - 0.5 * (31 - code1) - 0.1 + 0.037 * (code2 - 31))
    result = run(tmp_path)
    assert result.returncode != 0
    assert "placement 4.00 dB fails" in result.stdout

    # Target 31 passes the lowest state, 16.647 dB below the top, from a placement of 1.147 dB
    assert "placement 1.15 dB fails at target 31" in result.stdout
    assert "placement 1.14 dB fails" not in result.stdout
    assert "286 of 401 placements fail" in result.stderr
    assert "gain_max_db =" not in result.stdout
    assert "phase_rms_deg =" not in result.stdout


def ladder_rms(errors):
    return math.sqrt(sum(error ** 2 for error in errors) / 32)


def test_band_step_rms_by_hand():
    # Entries k = 0 to 31 on the diagonal, odd entries 0.1 dB high at the first frequency only
    band_gain = np.zeros((32, 32, 3))
    for k in range(32):
        band_gain[k, k, :] = -0.5 * k
        band_gain[k, k, 0] += 0.1 * (k % 2)
    rms = band_step_rms(band_gain, [(k, k) for k in range(32)])
    assert rms == pytest.approx([math.sqrt(16 * 0.01 / 32), 0.0, 0.0], abs=1e-9)


def test_band_step_known_figures(tmp_path):
    # 4% tilt at 21.2 GHz: at every placement but 0 dB every step is 0.02 dB short
    write_states(tmp_path, gain=grid_gain, band=tilted([0.0, 0.0, 0.04]))
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    expected = ladder_rms([0.02 * k for k in range(32)])
    assert expected == pytest.approx(0.3608, abs=1e-4)
    assert values["band_step_rms_db"] == pytest.approx(expected, abs=1e-4)
    assert values["band_step_worst_ghz"] == pytest.approx(21.2)

    # At a placement of 0 dB entry 0 is the top state, 0.255 dB above the rest
    frequency, s21, s11 = read_states(write_states(tmp_path, gain=grid_gain, band=tilted([0.0, 0.0, 0.04])))
    band = dict(evaluate(frequency, s21, s11)["band"])
    assert band[0.0][1] == pytest.approx(ladder_rms([0.0] + [-0.255] * 31), abs=1e-6)
    assert band[0.0][2] == pytest.approx(ladder_rms([0.0] + [0.96 * -0.255 + 0.02 * k for k in range(1, 32)]), abs=1e-6)
    assert band[2.0] == pytest.approx([0.0, 0.0, expected], abs=1e-6)


@pytest.mark.parametrize("first, last", [(0.06, 0.03), (0.03, 0.06)])
def test_worst_band_frequency_in_both_orders(tmp_path, first, last):
    write_states(tmp_path, gain=grid_gain, band=tilted([first, 0.0, last]))
    values = figures(run(tmp_path).stdout)
    assert values["band_step_rms_db"] == pytest.approx(ladder_rms([0.03 * k for k in range(32)]), abs=1e-4)
    assert values["band_step_worst_ghz"] == pytest.approx(17.7 if first > last else 21.2)


@pytest.mark.parametrize("top, bottom, worst_delta", [(-1.0, 2.0, 0.0), (-0.5, 5.0, 3.76)])
def test_worst_band_placement_in_both_orders(tmp_path, top, bottom, worst_delta):
    # At 17.7 GHz, (31,31) moves only the placement of 0 dB and (27,23) only those above 3.755 dB
    spikes = {(31, 31): top, (27, 23): bottom}
    band = lambda code1, code2, index: spikes.get((code1, code2), 0.0) if index == 0 else 0.0
    write_states(tmp_path, gain=grid_gain, band=band)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    rms = {0.0: ladder_rms([0.0] + [-0.255 - top] * 31), 3.76: ladder_rms([0.0] * 31 + [bottom])}
    assert rms[0.0] != pytest.approx(rms[3.76], abs=0.1)
    assert values["band_step_rms_db"] == pytest.approx(rms[worst_delta], abs=1e-4)
    assert values["band_step_worst_delta_db"] == worst_delta
    assert values["band_step_worst_ghz"] == pytest.approx(17.7)


@pytest.mark.parametrize("first, last, worst_delta", [(1.0, 0.6, 1.23), (0.6, 1.0, 2.63)])
def test_worst_placement_between_half_decibel_points(tmp_path, first, last, worst_delta):
    # (31,5) is entry 0 only for placements from 1.23 to 1.27 dB and (30,7) only from 2.63 to 2.67 dB
    spikes = {(31, 5): first, (30, 7): last}
    band = lambda code1, code2, index: spikes.get((code1, code2), 0.0) if index == 0 else 0.0
    phase = {(31, 5): BASE_PHASE + 30.0 * first, (30, 7): BASE_PHASE + 30.0 * last}
    path = write_states(tmp_path, gain=fine_gain, phase=phase, band=band)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["band_step_rms_db"] == pytest.approx(ladder_rms([0.0] + [-1.0] * 31), abs=1e-4)
    assert values["band_step_worst_delta_db"] == worst_delta
    assert values["band_step_worst_ghz"] == pytest.approx(17.7)
    assert values["phase_rms_deg"] == pytest.approx(spike_rms(30.0), abs=1e-3)

    # Read the sweep at the 0.5 dB points alone
    frequency, s21, s11 = read_states(path)
    sweep = evaluate(frequency, s21, s11)
    points = [delta for delta, _ in sweep["band"] if delta % 0.5 == 0]
    assert len(points) == 9
    band = dict(sweep["band"])
    assert max(band[delta].max() for delta in points) == pytest.approx(ladder_rms([0.0] + [-0.025] * 31), abs=1e-6)
    rms = {delta: value for delta, _, value in sweep["placements"]}
    assert max(rms[delta] for delta in points) == pytest.approx(0.0, abs=1e-6)

    # Entry 2 picks (31,5) at a placement 1 dB lower
    assert band[0.25][0] == pytest.approx(ladder_rms([0.0] * 31 + [first]), abs=1e-6)


def test_band_edge_without_transmission(tmp_path):
    path = write_states(tmp_path)
    lines = path.read_text().splitlines()
    fields = lines[2].split()
    assert float(fields[0]) == pytest.approx(21.2e9)
    fields[3:5] = ["0", "0"]
    lines[2] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "zero transmission" in result.stderr
    assert "band_step_rms_db" not in result.stdout


def test_missing_file(tmp_path):
    result = run(tmp_path)
    assert result.returncode != 0
    assert "missing" in result.stderr


def test_missing_folder_variable(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_truncated_file(tmp_path):
    path = write_states(tmp_path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-10]) + "\n")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "rows" in result.stderr


def test_line_cut_short(tmp_path):
    path = write_states(tmp_path)
    text = path.read_text()
    path.write_text(text[: len(text) - 30])
    result = run(tmp_path)
    assert result.returncode != 0
    assert "range_db" not in result.stdout


def test_garbled_value(tmp_path):
    path = write_states(tmp_path)
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "can't be read" in result.stderr


def test_not_a_number(tmp_path):
    path = write_states(tmp_path)
    lines = path.read_text().splitlines()
    fields = lines[5].split()
    fields[3] = "nan"
    lines[5] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "not a number" in result.stderr


def test_repeated_state(tmp_path):
    path = write_states(tmp_path)
    lines = path.read_text().splitlines()
    lines[3] = lines[0]
    path.write_text("\n".join(lines) + "\n")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "repeats" in result.stderr


def test_no_19_ghz_point(tmp_path):
    write_states(tmp_path, grid=[17.7e9, 18.9e9, 21.2e9])
    result = run(tmp_path)
    assert result.returncode != 0
    assert "19 GHz" in result.stderr
