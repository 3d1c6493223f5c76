#!/usr/bin/env python3
"""Gain states and calibrated selection"""

import math
import os
import sys
from pathlib import Path

import numpy as np

DATA = "states.txt"
PILOT = 19e9
CODES = 32
TARGETS = 32
STEP_DB = 0.5

# Sweep the top target finely, because the level set of the calibration can place it anywhere
# from 0 to 4 dB and a step error can lie between the 0.5 dB points
TOP_RANGE_DB = 4.0
SWEEP_STEP_DB = 0.01
PLACEMENTS = [round(SWEEP_STEP_DB * index, 6) for index in range(round(TOP_RANGE_DB / SWEEP_STEP_DB) + 1)]


class MeasurementError(Exception):
    pass


class PlacementError(MeasurementError):
    pass


def read_states(path):
    """Return frequencies, S21 and S11 as arrays indexed [code1, code2, frequency]."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path} can't be read: {error}") from error
    if table.size == 0:
        raise MeasurementError(f"{path} is empty")
    if table.shape[1] != 7:
        raise MeasurementError(f"{path} has {table.shape[1]} columns, not 7")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path} holds a value that is not a number")

    frequency, code1, code2 = table[:, 0], table[:, 1], table[:, 2]
    if np.any(code1 != np.round(code1)) or np.any(code2 != np.round(code2)):
        raise MeasurementError(f"{path} has a code that is not a whole number")
    code1, code2 = code1.astype(int), code2.astype(int)
    if code1.min() < 0 or code1.max() >= CODES or code2.min() < 0 or code2.max() >= CODES:
        raise MeasurementError(f"{path} has a code outside 0 to {CODES - 1}")

    # Check the frequency grid and that every state is there once
    grid = np.unique(frequency)
    if table.shape[0] != CODES * CODES * grid.size:
        raise MeasurementError(
            f"{path} has {table.shape[0]} rows, not {CODES * CODES} states of {grid.size} frequencies")
    key = (code1 * CODES + code2) * grid.size + np.searchsorted(grid, frequency)
    if np.unique(key).size != key.size:
        raise MeasurementError(f"{path} repeats a state at some frequency")

    s21 = np.empty((CODES, CODES, grid.size), dtype=complex)
    s11 = np.empty((CODES, CODES, grid.size), dtype=complex)
    column = np.searchsorted(grid, frequency)
    s21[code1, code2, column] = table[:, 3] + 1j * table[:, 4]
    s11[code1, code2, column] = table[:, 5] + 1j * table[:, 6]
    return grid, s21, s11


def pilot_index(frequency):
    """Index of the exact 19 GHz point."""
    match = np.flatnonzero(np.abs(frequency - PILOT) < 1e3)
    if match.size != 1:
        raise MeasurementError("the data has no 19 GHz point")
    return int(match[0])


def decibels(value):
    magnitude = np.abs(value)
    if np.any(magnitude == 0):
        raise MeasurementError("a state has zero transmission or reflection")
    return 20 * np.log10(magnitude)


def search(gain, delta):
    """Entries (code1, code2) of the calibration search with an ideal comparator."""
    top = gain[CODES - 1, CODES - 1]
    code1 = CODES - 1
    entries = []
    for k in range(TARGETS):
        target = top - delta - STEP_DB * k

        # Walk code 1 down at code 2 = 31
        went_below = False
        while True:
            if not gain[code1, CODES - 1] > target:
                went_below = True
                break
            if code1 == 0:
                break
            code1 -= 1
        if went_below:
            code1 = min(code1 + 1, CODES - 1)

        # Walk code 2 down from 31
        code2 = CODES - 1
        while gain[code1, code2] > target:
            if code2 == 0:
                raise PlacementError(
                    f"placement {delta:.2f} dB fails at target {k} ({target:.3f} dB): "
                    f"code 2 reached 0 at code 1 = {code1} with the gain still above")
            code2 -= 1
        entries.append((code1, code2))
    return entries


def phase_rms(phase_deg):
    """RMS deviation of phases from their circular mean, each deviation wrapped into +-180."""
    radians = np.radians(phase_deg)
    mean = math.atan2(np.sum(np.sin(radians)), np.sum(np.cos(radians)))
    deviation = np.degrees(np.angle(np.exp(1j * (radians - mean))))
    return float(np.sqrt(np.mean(deviation ** 2)))


def band_step_rms(band_gain, entries):
    """RMS step error of the entries against the 0.5 dB ladder from entry 0, at every frequency."""
    selected = np.array([band_gain[code1, code2, :] for code1, code2 in entries])
    ladder = STEP_DB * np.arange(len(entries))
    error = (selected - selected[0]) + ladder[:, np.newaxis]
    return np.sqrt(np.mean(error ** 2, axis=0))


def evaluate(frequency, s21, s11):
    pilot = pilot_index(frequency)
    band_gain = decibels(s21)
    gain = band_gain[:, :, pilot]
    phase = np.degrees(np.angle(s21[:, :, pilot]))
    result = {
        "gain": gain,
        "phase": phase,
        "range_db": float(gain.max() - gain.min()),
        "s11_max_db": float(decibels(s11).max()),
        "frequency": frequency,
        "placements": [],
        "band": [],
        "failures": [],
    }

    # Run the search at every placement of the sweep
    for delta in PLACEMENTS:
        try:
            entries = search(gain, delta)
        except PlacementError as error:
            result["failures"].append((delta, str(error)))
            continue
        selected = np.array([phase[code1, code2] for code1, code2 in entries])
        result["placements"].append((delta, entries, phase_rms(selected)))
        result["band"].append((delta, band_step_rms(band_gain, entries)))
    if result["failures"]:
        return result

    worst = max(result["placements"], key=lambda placement: placement[2])
    result["phase_rms_deg"] = worst[2]
    result["phase_rms_worst_delta_db"] = worst[0]
    lowest = {delta: entries for delta, entries, _ in result["placements"]}[TOP_RANGE_DB]
    result["gain_max_db"] = float(gain[lowest[0]])

    # Find the worst frequency and placement of the step error
    band_worst = max(result["band"], key=lambda placement: placement[1].max())
    index = int(np.argmax(band_worst[1]))
    result["band_step_rms_db"] = float(band_worst[1][index])
    result["band_step_worst_ghz"] = float(frequency[index] / 1e9)
    result["band_step_worst_delta_db"] = band_worst[0]
    return result


def shown(delta, result):
    """Placements printed in the tables: the 0.5 dB points and the worst of the sweep."""
    worst = (result.get("phase_rms_worst_delta_db"), result.get("band_step_worst_delta_db"))
    return abs(delta / STEP_DB - round(delta / STEP_DB)) < 1e-9 or delta in worst


def report(result):
    gain, phase = result["gain"], result["phase"]
    top = CODES - 1

    # Step tables, the other stage at 31
    for stage in (1, 2):
        states = [(code, top) if stage == 1 else (top, code) for code in range(CODES)]
        print(f"stage {stage} step table, other stage at code 31")
        print("  code  gain_db  step_db  phase_deg")
        for code, state in enumerate(states):
            step = f"{gain[state] - gain[states[code - 1]]:7.3f}" if code else ""
            print(f"  {code:4d}  {gain[state]:7.3f}  {step:>7}  {phase[state]:9.2f}")
        print()

    # Phase at the code extremes
    print("stage phase at codes 0 and 31, other stage at code 31")
    for stage, low in ((1, (0, top)), (2, (top, 0))):
        shift = (phase[low] - phase[top, top] + 180) % 360 - 180
        print(f"  stage {stage}: code 0 {phase[low]:8.2f} deg, code 31 {phase[top, top]:8.2f} deg, "
              f"difference {shift:7.2f} deg")
    print()

    # Placements of the top target
    print(f"placements of the top target, {len(PLACEMENTS)} from 0 to {TOP_RANGE_DB:.0f} dB "
          f"in {SWEEP_STEP_DB:.2f} dB steps, 0.5 dB points and the worst shown")
    print("  delta_db  top_db  bottom_db  phase_rms_deg  entry0  entry31")
    for delta, entries, rms in result["placements"]:
        if shown(delta, result):
            print(f"  {delta:8.2f}  {gain[entries[0]]:6.3f}  {gain[entries[-1]]:9.3f}  {rms:13.3f}"
                  f"  {entries[0][0]:2d},{entries[0][1]:2d}  {entries[-1][0]:2d},{entries[-1][1]:2d}")

    # Failures at the 0.5 dB points and at each end of a run of failures
    failed = [delta for delta, _ in result["failures"]]
    for delta, failure in result["failures"]:
        index = PLACEMENTS.index(delta)
        before = PLACEMENTS[index - 1] if index > 0 else None
        after = PLACEMENTS[index + 1] if index + 1 < len(PLACEMENTS) else None
        if shown(delta, result) or before not in failed or after not in failed:
            print(f"  {failure}")
    if failed:
        print(f"  {len(failed)} of {len(PLACEMENTS)} placements fail the search, from {failed[0]:.2f} dB "
              f"to {failed[-1]:.2f} dB")
    print()

    # Step error over the band for each placement
    frequency = result["frequency"]
    pilot = pilot_index(frequency)
    print("rms step error over the band of the entries picked at 19 GHz")
    print(f"  delta_db  {frequency[0] / 1e9:5.1f}GHz  {frequency[pilot] / 1e9:5.1f}GHz  "
          f"{frequency[-1] / 1e9:5.1f}GHz  worst_db  at_ghz")
    for delta, rms in result["band"]:
        if shown(delta, result):
            index = int(np.argmax(rms))
            print(f"  {delta:8.2f}  {rms[0]:8.3f}  {rms[pilot]:8.3f}  {rms[-1]:8.3f}  {rms[index]:8.3f}"
                  f"  {frequency[index] / 1e9:6.2f}")
    print()

    # Worst placements of the sweep
    if not result["failures"]:
        print(f"worst phase rms at a placement of {result['phase_rms_worst_delta_db']:.2f} dB, "
              f"worst step error at {result['band_step_worst_delta_db']:.2f} dB")
        print()

    print(f"range_db = {result['range_db']:.4f}")
    print(f"s11_max_db = {result['s11_max_db']:.4f}")
    if not result["failures"]:
        print(f"gain_max_db = {result['gain_max_db']:.4f}")
        print(f"phase_rms_deg = {result['phase_rms_deg']:.4f}")
        print(f"band_step_worst_ghz = {result['band_step_worst_ghz']:.2f}")
        print(f"band_step_worst_delta_db = {result['band_step_worst_delta_db']:.2f}")
        print(f"band_step_rms_db = {result['band_step_rms_db']:.4f}")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("states_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    path = Path(folder) / DATA
    print(f"states_post: reading {path}")
    try:
        frequency, s21, s11 = read_states(path)
        print(f"states_post: {CODES * CODES} states at {frequency.size} frequencies")
        result = evaluate(frequency, s21, s11)
    except MeasurementError as error:
        print(f"states_post: {error}", file=sys.stderr)
        return 1
    report(result)
    if result["failures"]:
        print(f"states_post: {len(result['failures'])} of {len(PLACEMENTS)} placements fail the search",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
