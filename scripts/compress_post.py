#!/usr/bin/env python3
"""Output 1-dB compression point"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waveform import MeasurementError, dbm, read_columns, tone, uniform  # noqa: E402

FREQUENCY = 19e9
WINDOW = 1e-9  # last 19 cycles of each run
PILOT_TOP = -20.0  # dBm, input of the last calibration window
BRACKET = 2.0  # dB, widest pair of levels that the 1-dB point may be interpolated between


def output_power(time, value, frequency=FREQUENCY, window=WINDOW):
    """Output power in dBm of the fundamental over the last window of the record."""
    step = uniform(time)
    count = int(round(window / step))
    if count > len(time):
        raise MeasurementError(f"the record is {len(time) * step * 1e9:.3g} ns, shorter than the {window * 1e9:.3g} ns window")
    return dbm(abs(tone(time[-count:], value[-count:], frequency)))


def p1db(levels, powers):
    """Output power where the gain has fallen 1 dB below its small-signal value.

    levels and powers are input and output power in dBm, in rising input order.
    The small-signal gain is the mean of the three lowest levels.
    """
    levels, powers = np.asarray(levels, float), np.asarray(powers, float)
    if len(levels) < 5 or np.any(np.diff(levels) <= 0):
        raise MeasurementError("need five or more input levels in rising order")
    gain = powers - levels
    small = float(np.mean(gain[:3]))
    drop = small - gain
    beyond = np.nonzero(drop >= 1.0)[0]
    if len(beyond) == 0:
        raise MeasurementError(f"the gain fell only {drop.max():.2f} dB over the sweep; no 1-dB point")
    upper = int(beyond[0])
    if upper == 0:
        raise MeasurementError("the gain is already 1 dB down at the lowest level")
    lower = upper - 1
    if levels[upper] - levels[lower] > BRACKET:
        raise MeasurementError(f"the gain fell by 1 dB between {levels[lower]:g} and {levels[upper]:g} dBm, "
                               f"more than {BRACKET:g} dB apart; add levels there")
    share = (1.0 - drop[lower]) / (drop[upper] - drop[lower])
    level = levels[lower] + share * (levels[upper] - levels[lower])
    return level + small - 1.0, small, drop


def compression_at(levels, drop, level):
    """Gain compression in dB at an input level within the sweep."""
    if not levels[0] <= level <= levels[-1]:
        raise MeasurementError(f"{level} dBm lies outside the sweep")
    return float(np.interp(level, levels, drop))


def read_sweep(folder):
    runs = sorted(folder.glob("compress_*.txt"), key=lambda path: int(path.stem.split("_")[1]))
    if not runs:
        raise MeasurementError(f"{folder}: no compress_N.txt files")
    levels, powers = [], []
    for run in runs:
        label = run.with_suffix(".pin")
        try:
            levels.append(float(label.read_text().split()[0]))
        except (OSError, ValueError, IndexError):
            raise MeasurementError(f"{label}: missing or unreadable input level") from None
        powers.append(output_power(*read_columns(run)))
    return np.array(levels), np.array(powers)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        levels, powers = read_sweep(folder)
        point, small, drop = p1db(levels, powers)
        pilot = compression_at(levels, drop, PILOT_TOP)
    except MeasurementError as error:
        print(f"compress_post: {error}", file=sys.stderr)
        return 1
    for level, power in zip(levels, powers):
        print(f"  input {level:7.2f} dBm  output {power:7.2f} dBm  gain {power - level:6.2f} dB")
    print(f"small_signal_gain_db = {small:.3f}")
    print(f"compression_at_pilot_top_db = {pilot:.3f}")
    print(f"op1db_dbm = {point:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
