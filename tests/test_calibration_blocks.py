"""Calibration-path block runs: log parsers and law checks"""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import calibration_blocks as blocks  # noqa: E402

CASES = ROOT / "tests" / "cases"
DECKS = ROOT / "model" / "decks"
TT_THRESHOLDS = [0.183543, 0.163998, 0.146578, 0.131054, 0.117218, 0.104885, 0.0938958, 0.0841005]


def case(name):
    return (CASES / f"calibration_{name}.log").read_text()


def square_law(levels_dbm, volts_per_mw=75.0):
    return [volts_per_mw * 10 ** (level / 10) for level in levels_dbm]


# ladder

def test_ladder_reads_every_figure():
    quiet, thresholds, settle = blocks.parse_ladder(case("ladder"))
    print("ladder:", quiet, thresholds, settle)
    assert quiet == pytest.approx(0.0460664, abs=1e-9)
    assert thresholds == pytest.approx(TT_THRESHOLDS, abs=1e-9)
    assert settle == [pytest.approx(0.00694953, abs=1e-12), pytest.approx(0.00683913, abs=1e-12)]


def test_ladder_missing_threshold_fails():
    text = "\n".join(line for line in case("ladder").splitlines() if "threshold3_v" not in line)
    with pytest.raises(blocks.CalibrationError, match="threshold3_v is missing"):
        blocks.parse_ladder(text)


@pytest.mark.parametrize("garbled", ["0.14.6578", "nan", "", "$&thr"])
def test_ladder_garbled_threshold_fails(garbled):
    text = case("ladder").replace("figure threshold2_v = 0.146578", f"figure threshold2_v = {garbled}")
    assert text != case("ladder")
    with pytest.raises(blocks.CalibrationError, match="threshold2_v"):
        blocks.parse_ladder(text)


def test_ladder_repeated_figure_fails():
    text = case("ladder") + "\nfigure quiet_v = 0.05\n"
    with pytest.raises(blocks.CalibrationError, match="twice"):
        blocks.parse_ladder(text)


def test_ladder_tap_below_quiet_fails():
    text = case("ladder").replace("figure threshold7_v = 0.0841005", "figure threshold7_v = -0.0841005")
    with pytest.raises(blocks.CalibrationError, match="below the quiet"):
        blocks.parse_ladder(text)


def test_meas_lines_are_not_figures():
    text = case("ladder").replace("figure settle_span = 0.00683913", "settle_span = 0.00683913")
    with pytest.raises(blocks.CalibrationError, match="settle_span is missing"):
        blocks.parse_ladder(text)


# detector law

def test_detector_reads_law_in_rising_power():
    law_dbm, law_v, own = blocks.parse_detector(case("detector"))
    print("law:", list(zip(law_dbm, law_v)))
    assert law_dbm == pytest.approx([-32.0635, -29.8073, -27.5513, -25.2942])
    assert law_v == pytest.approx([0.0603817, 0.100119, 0.163278, 0.262233])
    assert own == [pytest.approx(0.183543, abs=1e-12), pytest.approx(0.0841005, abs=1e-12)]


def test_detector_law_is_sorted_from_either_order():
    lines = case("detector").splitlines()
    blocks_by_level = {k: [line for line in lines if line.startswith(f"figure level{k}_")] for k in range(4)}
    rest = [line for line in lines if not line.startswith("figure level")]
    reversed_text = "\n".join(rest + sum((blocks_by_level[k] for k in (3, 2, 1, 0)), []))
    assert blocks.parse_detector(reversed_text) == blocks.parse_detector(case("detector"))


def test_detector_law_that_falls_fails():
    text = case("detector").replace("figure level2_dv_v = 0.163278", "figure level2_dv_v = 0.0903")
    with pytest.raises(blocks.CalibrationError, match="does not rise"):
        blocks.parse_detector(text)


def test_detector_missing_level_fails():
    text = "\n".join(line for line in case("detector").splitlines() if "level3_dbm" not in line)
    with pytest.raises(blocks.CalibrationError, match="level3_dbm is missing"):
        blocks.parse_detector(text)


def test_tap_power_on_a_square_law():
    levels = [-32.0, -29.5, -27.0, -24.5]
    law = square_law(levels)
    for threshold, expected in ((0.0841005, 10 * math.log10(0.0841005 / 75.0)),
                                (0.183543, 10 * math.log10(0.183543 / 75.0))):
        assert blocks.tap_power(levels, law, threshold) == pytest.approx(expected, abs=1e-9)
    # twice the threshold is 3 dB more power
    difference = blocks.tap_power(levels, law, 0.16) - blocks.tap_power(levels, law, 0.08)
    assert difference == pytest.approx(3.0103, abs=1e-3)


def test_bracket_of_the_tt_law():
    law_dbm, law_v, _ = blocks.parse_detector(case("detector"))
    lowest, highest = blocks.check_bracket(law_dbm, law_v, TT_THRESHOLDS)
    print(f"taps at {lowest:.3f} and {highest:.3f} dBm")
    assert lowest == pytest.approx(-30.58, abs=0.02)
    assert highest == pytest.approx(-27.00, abs=0.02)
    assert blocks.check_bracket(law_dbm, law_v, TT_THRESHOLDS[::-1]) == (lowest, highest)


def test_bracket_short_by_half_a_db_fails_at_either_end():
    thresholds = [0.08, 0.18]
    low, high = (10 * math.log10(value / 75.0) for value in thresholds)
    wide = [low - 1.1, low + 1, high - 1, high + 1.1]
    assert blocks.check_bracket(wide, square_law(wide), thresholds) == (pytest.approx(low), pytest.approx(high))
    for levels in ([low - 0.5, low + 1, high - 1, high + 1.1], [low - 1.1, low + 1, high - 1, high + 0.5]):
        with pytest.raises(blocks.CalibrationError, match="does not bracket"):
            blocks.check_bracket(levels, square_law(levels), thresholds)


def test_law_that_misses_a_tap_fails():
    levels = [-33.0, -32.0, -31.0, -30.0]
    with pytest.raises(blocks.CalibrationError, match="does not reach"):
        blocks.check_bracket(levels, square_law(levels), TT_THRESHOLDS)


# comparator

def test_comparator_offsets_by_tap_and_sign():
    offsets = blocks.parse_comparator(case("comparator"))
    print("offsets:", offsets)
    assert offsets == [pytest.approx(-0.00035793, abs=1e-12), pytest.approx(-0.00048293, abs=1e-12)]


def test_comparator_reads_ngspice_exponents():
    text = case("comparator").replace("-0.00048293", "1.1411E-05")
    assert blocks.parse_comparator(text)[1] == pytest.approx(1.1411e-5, abs=1e-12)


def test_comparator_missing_tap_fails():
    text = case("comparator").replace("figure offset7_v = -0.00048293", "")
    with pytest.raises(blocks.CalibrationError, match="offset7_v is missing"):
        blocks.parse_comparator(text)


def test_comparator_garbled_offset_fails():
    text = case("comparator").replace("-0.00035793", "-0.000357.93")
    with pytest.raises(blocks.CalibrationError, match="offset0_v"):
        blocks.parse_comparator(text)


# compression

def test_compress_reads_points_in_order():
    drops = blocks.parse_compress(case("compress"), 4)
    print("compression:", drops)
    assert drops == pytest.approx([0.00214987, 0.00202225, 0.00314314, 0.00460593], abs=1e-10)


def test_compress_missing_point_fails():
    with pytest.raises(blocks.CalibrationError, match="point4_compression_db is missing"):
        blocks.parse_compress(case("compress"), 5)


def test_compress_garbled_point_fails():
    text = case("compress").replace("point2_compression_db = 0.00314314", "point2_compression_db = inf")
    with pytest.raises(blocks.CalibrationError, match="point2_compression_db"):
        blocks.parse_compress(text, 4)


@pytest.mark.parametrize("points", [[], [(-44, 32, 31)], [(-44, 31, -1)], [("x", 1, 1)], [(-44, 1.5, 1)],
                                    [(float("nan"), 1, 1)], [(-44, 31)]])
def test_bad_compression_points_fail(points):
    with pytest.raises(blocks.CalibrationError):
        blocks.checked_points(points)


def test_compression_points_block():
    text = blocks.points_block(blocks.checked_points([(-44, 31, 31), (-32.5, 4, 20)]))
    assert "let pilot_dbm[1] = -32.5" in text
    assert "let code1_list[1] = 4" in text
    assert "let code2_list[0] = 31" in text


# run folder and decks

def test_measure_fails_without_a_prepared_folder(tmp_path):
    with pytest.raises(blocks.CalibrationError, match="header.spice"):
        blocks.measure(tmp_path)
    with pytest.raises(blocks.CalibrationError, match="header.spice"):
        blocks.compression(tmp_path, blocks.DEFAULT_POINTS)


def test_bad_points_fail_before_any_run(tmp_path):
    with pytest.raises(blocks.CalibrationError, match="outside 0 to 31"):
        blocks.measure(tmp_path / "never", [(-44, 40, 31)])


@pytest.mark.parametrize("name", ["ladder", "detector", "comparator", "compress"])
def test_deck_templates(name):
    text = (DECKS / f"{name}.sp").read_text()
    lines = text.splitlines()
    assert lines[0].startswith("* omesteer model: ")
    assert ".include header.spice" in lines and ".include cells.spice" in lines
    assert not any(line.lower().startswith(".lib") for line in lines)
    assert "figure" in text
