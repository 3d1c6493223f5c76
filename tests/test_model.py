"""Arithmetic of the model: two-ports, law, search and step error"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import circuit, omesteer_model, rf_blocks, search, twoport  # noqa: E402
from test_logic_bench import made_up_table, stage_db  # noqa: E402


# Two-ports
def test_series_resistors_add_and_match_known_s21():
    total = twoport.cascade(twoport.series(np.array([30.0 + 0j])), twoport.series(np.array([20.0 + 0j])))
    assert total[0, 0, 1] == pytest.approx(50.0)
    s = twoport.abcd_to_s(total)
    # 50 ohm in series between 50 ohm ports: S21 = 2 * 50 / (2 * 50 + 50)
    assert s[0, 1, 0] == pytest.approx(2 / 3)
    assert s[0, 0, 0] == pytest.approx(1 / 3)


def test_shunt_then_series_known_answer():
    # 25 ohm shunt, then 100 ohm series, between 50 ohm ports
    total = twoport.cascade(twoport.shunt(np.array([1 / 25.0 + 0j])), twoport.series(np.array([100.0 + 0j])))
    a, b, c, d = 1.0, 100.0, 1 / 25.0, 1 + 100 / 25.0
    expected = 2 / (a + b / 50 + c * 50 + d)
    assert twoport.abcd_to_s(total)[0, 1, 0] == pytest.approx(expected)
    assert abs(expected) == pytest.approx(2 / 10.0)


def test_order_of_a_cascade_matters():
    shunt = twoport.shunt(np.array([1 / 25.0 + 0j]))
    series = twoport.series(np.array([100.0 + 0j]))
    forward = twoport.abcd_to_s(twoport.cascade(shunt, series))[0]
    backward = twoport.abcd_to_s(twoport.cascade(series, shunt))[0]
    assert forward[0, 0] != pytest.approx(backward[0, 0])
    assert forward[1, 0] == pytest.approx(backward[1, 0])


def test_s_and_abcd_round_trip():
    rng = np.random.default_rng(3)
    s = (rng.normal(size=(5, 2, 2)) + 1j * rng.normal(size=(5, 2, 2))) * 0.4
    assert np.allclose(twoport.abcd_to_s(twoport.s_to_abcd(s)), s)


def test_impedance_of_a_reflection():
    assert twoport.impedance(np.array([0.0]))[0] == pytest.approx(50.0)
    assert twoport.impedance(np.array([1 / 3]))[0] == pytest.approx(100.0)
    assert twoport.impedance(np.array([-1 / 3]))[0] == pytest.approx(25.0)


# Detector law and thresholds
def test_law_interpolates_and_extends_as_a_square_law():
    power = np.array([-30.0, -27.0, -24.0])
    law = omesteer_model.Law(power, 0.1 * 10 ** ((power + 24) / 10))
    assert law(-24.0) == pytest.approx(0.1)
    assert law(-25.5) == pytest.approx(0.1 * 10 ** (-0.15))
    assert law(-14.0) == pytest.approx(1.0)
    assert law(-40.0) == pytest.approx(0.1 * 10 ** (-1.6))


def test_law_refuses_a_falling_or_short_curve():
    with pytest.raises(omesteer_model.ModelError):
        omesteer_model.Law([-30, -27, -24], [0.1, 0.05, 0.2])
    with pytest.raises(omesteer_model.ModelError):
        omesteer_model.Law([-30, -27], [0.1, 0.2])
    with pytest.raises(omesteer_model.ModelError):
        omesteer_model.Law([-27, -30, -24], [0.1, 0.15, 0.2])


def test_offsets_run_linearly_from_tap_0_to_tap_7():
    taps = [0.2 * 10 ** (-0.05 * tap) for tap in range(8)]
    result = omesteer_model.thresholds(taps, (0.007, -0.0)) - np.array(taps)
    assert result[0] == pytest.approx(0.007)
    assert result[7] == pytest.approx(0.0)
    assert result[3] == pytest.approx(0.004)


# Search
def test_search_backs_off_after_the_tap_is_passed():
    result = search.calibrate(made_up_table())
    assert not result.failure
    assert len(result.entries) == 32
    assert result.entries[0] == (26, 30)
    gains = [stage_db(code1, 6.0) + stage_db(code2, 2.1) for code1, code2 in result.entries]
    assert all(first > second for first, second in zip(gains, gains[1:]))
    # Every later entry's stage-1 code is the lowest above its tap at code 2 = 31, so the
    # walk went one code below and came back.
    table = made_up_table()
    for target, (code1, _) in enumerate(result.entries[1:], start=1):
        level = result.raises - 3 + target // 8
        tap = table.threshold[target % 8]
        assert table.rise[level][code1][31] > tap
        if code1 > 0:
            assert table.rise[level][code1 - 1][31] < tap


def test_search_fails_when_code_2_runs_out():
    table = made_up_table()
    flat = [[[row[31]] * 32 for row in level] for level in table.rise]
    result = search.calibrate(search.Table(flat, table.threshold, table.det_settle, table.tap_settle))
    assert result.failure.startswith("code 2 reached 0")
    assert result.entries == []


def test_search_fails_at_the_level_set():
    assert search.calibrate(made_up_table(tap0_dbm=-45.0)).failure == "above tap 0 at the start level"
    assert search.calibrate(made_up_table(tap0_dbm=-13.3)).failure.startswith("below tap 0 after 6")


def test_offset_moves_the_entries_down():
    plain = search.calibrate(made_up_table())
    offset = search.calibrate(made_up_table(offset_v=0.01))
    assert [stage_db(a, 6.0) + stage_db(b, 2.1) for a, b in offset.entries][0] > \
        [stage_db(a, 6.0) + stage_db(b, 2.1) for a, b in plain.entries][0]


# Step error and worst picks
def test_step_error_of_a_perfect_and_a_bent_ladder():
    band = np.zeros((32, 32, 2))
    entries = [(31 - k, 31) for k in range(32)]
    for k, (code1, code2) in enumerate(entries):
        band[code1, code2] = -0.5 * k
    assert np.allclose(omesteer_model.step_error(band, entries), 0.0)
    band[entries[5]][1] += 0.4
    rms = omesteer_model.step_error(band, entries)
    assert rms[0] == pytest.approx(0.0)
    assert rms[1] == pytest.approx(0.4 / math.sqrt(32))


def test_worst_is_picked_in_either_order():
    assert omesteer_model.worst(np.array([0.1, 0.3, 0.2]), ["a", "b", "c"]) == (0.3, "b")
    assert omesteer_model.worst(np.array([0.2, 0.3, 0.1]), ["c", "b", "a"]) == (0.3, "b")
    assert omesteer_model.worst(np.array([0.3, 0.1]), ["x", "y"]) == (0.3, "x")
    assert omesteer_model.worst(np.array([0.1, 0.3]), ["y", "x"]) == (0.3, "x")


# Block results
def test_missing_or_garbled_block_results_fail(tmp_path):
    vectors = ["s_1_1", "s_1_2", "s_2_1", "s_2_2", "s_3_3", "s_3_4", "s_4_3", "s_4_4"]
    with pytest.raises(rf_blocks.BlockError):
        rf_blocks.parse_stages(tmp_path / "stages.txt", vectors)
    frequency = rf_blocks.band()
    rows = []
    for code in range(32):
        for point in frequency:
            rows.append(" ".join([f"{point:.6e}", str(code)] + ["0.5 0.1"] * 8))
    (tmp_path / "stages.txt").write_text("\n".join(rows) + "\n")
    _, stage1, stage2 = rf_blocks.parse_stages(tmp_path / "stages.txt", vectors)
    assert stage1.shape == (32, 36, 2, 2) and stage1[3, 4, 1, 0] == 0.5 + 0.1j
    rows[40] = rows[40].replace("0.5", "nan", 1)
    (tmp_path / "stages.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(rf_blocks.BlockError):
        rf_blocks.parse_stages(tmp_path / "stages.txt", vectors)
    (tmp_path / "stages.txt").write_text("\n".join(rows[:-1]).replace("nan", "0.5") + "\n")
    with pytest.raises(rf_blocks.BlockError):
        rf_blocks.parse_stages(tmp_path / "stages.txt", vectors)


def test_circuit_gains_in_order_or_fail(tmp_path):
    states = [(31, 31), (5, 20)]
    text = "1.9e10 31 31 2.0 0.0\n1.9e10 5 20 0.0 0.5\n"
    (tmp_path / "circuit.txt").write_text(text)
    assert circuit.parse(tmp_path / "circuit.txt", states) == pytest.approx([20 * math.log10(2), -20 * math.log10(2)])
    with pytest.raises(circuit.CircuitError):
        circuit.parse(tmp_path / "circuit.txt", list(reversed(states)))
    (tmp_path / "circuit.txt").write_text(text.replace("0.5", "x"))
    with pytest.raises(circuit.CircuitError):
        circuit.parse(tmp_path / "circuit.txt", states)
    with pytest.raises(circuit.CircuitError):
        circuit.parse(tmp_path / "none.txt", states)


def test_every_path_element_is_placed():
    text = (ROOT / "spice/vga_top.spice").read_text()
    elements = rf_blocks.top_elements(text)
    rf_blocks.check_path(elements)
    elements["cstray"] = ["cstray", "drain1", "vss", "5f"]
    with pytest.raises(rf_blocks.BlockError):
        rf_blocks.check_path(elements)
