#!/usr/bin/env python3
"""omesteer model: every state, the full calibration search and its step error"""

import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import calibration_blocks, circuit, path, rf_blocks, rundir, search, table_file  # noqa: E402

PILOT = 19e9
PILOT_START_DBM = -56.0
RAISE_DB = 4.0
LEVELS = search.MAX_RAISES + 4
STEP_DB = 0.5
WINDOWS = 4

# Placement of the top target, swept over one raise in steps finer than the 0.02 dB that
# a worst case between grid points needs
PLACEMENT_STEP_DB = 0.01
PLACEMENTS = np.round(np.arange(0.0, RAISE_DB, PLACEMENT_STEP_DB), 6)


class ModelError(Exception):
    pass


# Detector law
class Law:
    """Detector rise against output power, interpolated in log(rise) over the measured levels.

    Outside the measured span the rise follows a square law from the nearest level.
    """

    def __init__(self, power_dbm, rise_v):
        power = np.asarray(power_dbm, dtype=float)
        rise = np.asarray(rise_v, dtype=float)
        if power.size < 3 or power.size != rise.size:
            raise ModelError("the detector law needs three or more levels with a rise at each")
        if np.any(np.diff(power) <= 0):
            raise ModelError("the detector law's levels must rise")
        if np.any(rise <= 0) or np.any(np.diff(rise) <= 0):
            raise ModelError("the detector rise must be positive and grow with the level")
        self.power = power
        self.log_rise = np.log10(rise)

    def __call__(self, power_dbm):
        power = np.asarray(power_dbm, dtype=float)
        inside = np.interp(power, self.power, self.log_rise)
        below = self.log_rise[0] + 0.1 * (power - self.power[0])
        above = self.log_rise[-1] + 0.1 * (power - self.power[-1])
        log_rise = np.where(power < self.power[0], below, np.where(power > self.power[-1], above, inside))
        return 10 ** log_rise


# Comparator thresholds
def thresholds(tap_v, offsets_v):
    """Each tap's threshold above the quiet level with the offset of its decision.

    The offsets are read at tap 0 and tap 7 and taken as linear in between.
    """
    tap_v = np.asarray(tap_v, dtype=float)
    if tap_v.size != search.TAPS or np.any(tap_v <= 0):
        raise ModelError("eight positive tap thresholds are needed")
    first, last = offsets_v
    offset = first + (last - first) * np.arange(search.TAPS) / (search.TAPS - 1)
    return tap_v + offset


# Output power of each state at each pilot level
def output_power(gain_db, placement_db, compression_db):
    """Output power (dBm) [level, code1, code2] with the pilot placed placement_db above its start."""
    level = np.arange(LEVELS)
    pilot = PILOT_START_DBM + placement_db + RAISE_DB * level
    return pilot[:, np.newaxis, np.newaxis] + gain_db[np.newaxis] - compression_db[:, np.newaxis, np.newaxis]


def table(gain_db, placement_db, compression_db, law, taps, det_settle, tap_settle):
    rise = law(output_power(gain_db, placement_db, compression_db))
    return search.Table(rise.tolist(), list(map(float, taps)), float(det_settle), float(tap_settle))


# Step error of the calibrated states
def step_error(band_gain_db, entries):
    """RMS error against the 0.5 dB ladder from entry 0 at each frequency."""
    selected = np.array([band_gain_db[code1, code2] for code1, code2 in entries])
    ladder = STEP_DB * np.arange(len(entries))
    error = (selected - selected[0]) + ladder[:, np.newaxis]
    return np.sqrt(np.mean(error ** 2, axis=0))


def worst(values, keys):
    """Largest value and its key; the first one wins a tie."""
    index = int(np.argmax(values))
    return float(values[index]), keys[index]


def sweep(gain_db, band_gain_db, frequency, compression_db, law, taps, det_settle, tap_settle):
    """Full search at every placement; worst step error over the band and the placements."""
    results = []
    for placement in PLACEMENTS:
        found = search.calibrate(table(gain_db, placement, compression_db, law, taps, det_settle, tap_settle))
        if found.failure:
            raise ModelError(f"the calibration fails at a placement of {placement:.2f} dB: {found.failure}")
        rms = step_error(band_gain_db, found.entries)
        value, at = worst(rms, list(frequency))
        results.append((value, at, placement, found))
    value, (at, placement, found) = worst([result[0] for result in results],
                                          [result[1:] for result in results])
    return value, at, placement, found, results


# Compression at the pilot windows
def window_levels(found):
    """Pilot level of the level set, and so of each window."""
    return found.raises - (WINDOWS - 1)


def compression_by_level(points_db, first_level):
    """Compression at each pilot level: a window's own figure, none below the level set."""
    compression = np.zeros(LEVELS)
    for window, value in enumerate(points_db):
        compression[first_level + window] = value
    return compression


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", help="also write the logic bench's table of the nominal placement here")
    parser.add_argument("--table-only", action="store_true",
                        help="stop once the table is written, without the sweep, the transistors or the noise")
    arguments = parser.parse_args()
    start = cpu_seconds()

    try:
        folder = rundir.from_environment()
        corner = os.environ.get("SIGNOFF_CORNER", "")
        sample = os.environ.get("SIGNOFF_SEED", "")
        print(f"model: corner {corner}, sample {sample or 'none'}, in {folder}", flush=True)

        # Path from the block two-ports
        blocks = rf_blocks.measure(folder)
        states = path.states(blocks)
        frequency = blocks["frequency"]
        pilot = int(np.argmin(np.abs(frequency - PILOT)))
        if abs(frequency[pilot] - PILOT) > 1e3:
            raise ModelError("the band has no 19 GHz point")
        band_gain = path.gain_db(states)
        gain = band_gain[:, :, pilot]
        print(f"model: G(31,31) {gain[31, 31]:.3f} dB, range {gain.max() - gain.min():.3f} dB at 19 GHz", flush=True)
        if arguments.table_only and not arguments.table:
            raise ModelError("--table-only needs --table")
        skip_noise = sample or arguments.table_only
        noise = None if skip_noise else path.noise_figure_db(blocks, rf_blocks.measure_noise(folder))

        # Calibration path from its block runs
        calibration = calibration_blocks.measure(folder)
        law = Law(calibration["law_dbm"], calibration["law_v"])
        taps = thresholds(calibration["thresholds_v"], calibration["offsets_v"])
        # The law deck reads each level one slot after it lands, so the detector's own
        # settling is not measured and the search takes none.
        det_settle = 0.0
        tap_settle = max(calibration["tap_settle"])

        # Compression at the windows of the nominal placement
        first = search.calibrate(table(gain, 0.0, np.zeros(LEVELS), law, taps, det_settle, tap_settle))
        if first.failure:
            raise ModelError(f"the calibration fails at the nominal pilot: {first.failure}")
        level = window_levels(first)
        points = [(PILOT_START_DBM + RAISE_DB * (level + window), *first.entries[search.TAPS * window])
                  for window in range(WINDOWS)]
        compression = compression_by_level(calibration_blocks.compression(folder, points), level)
        for (power, code1, code2), value in zip(points, compression[level:level + WINDOWS]):
            print(f"model: compression {value:.4f} dB at {power:.0f} dBm, state ({code1}, {code2})")

        # Nominal pilot, and the logic bench's table
        nominal_table = table(gain, 0.0, compression, law, taps, det_settle, tap_settle)
        nominal = search.calibrate(nominal_table)
        if nominal.failure:
            raise ModelError(f"the calibration fails at the nominal pilot: {nominal.failure}")
        if arguments.table:
            table_file.write(arguments.table, nominal_table, f"corner {corner}, sample {sample or 'none'}")
            print(f"model: table written to {arguments.table}")
        if arguments.table_only:
            return 0

        # Full search at every placement
        value, at, placement, found, results = sweep(gain, band_gain, frequency, compression, law, taps,
                                                     det_settle, tap_settle)

        # Transistors at the states of the nominal search
        # A mismatch sample of the whole circuit draws its devices in another order than the
        # block runs, so it would be another chip. The comparison runs at the nominal sample.
        modelled = np.array([gain[state] for state in nominal.entries])
        if sample:
            measured = None
            print("model: mismatch sample, so neither the transistors nor the noise are compared")
        else:
            measured = circuit.gains(folder, nominal.entries)
            agree = float(np.max(np.abs(modelled - measured)))
            circuit_noise = circuit.noise_figure_db(folder)
    except (rundir.RunError, rf_blocks.BlockError, circuit.CircuitError, ModelError, search.SearchError,
            table_file.TableError, calibration_blocks.CalibrationError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    report(nominal, modelled, measured, results, placement, at, frequency, band_gain)
    write_curves(folder, states, band_gain, frequency, nominal, found)
    if noise is not None:
        selected_noise = np.array([noise[state] for state in nominal.entries])
        print(f"nf_max_gain_db = {noise[31, 31, pilot]:.3f}")
        print(f"nf_circuit_max_gain_db = {circuit_noise:.3f}")
        print(f"nf_selected_worst_db = {selected_noise.max():.3f}")
    print(f"gain_step_worst_ghz = {at / 1e9:.2f}")
    print(f"gain_step_worst_placement_db = {placement:.2f}")
    print(f"gain_step_rms_db = {value:.4f}")
    if measured is not None:
        print(f"agree_db = {agree:.4f}")
    print(f"model_cpu_s = {cpu_seconds() - start:.1f}")
    return 0


def write_curves(folder, states, gain, frequency, nominal, worst_found):
    """Curves of the selected states over the band, for the datasheet's plots."""
    phase = path.phase_deg(states)
    reflection = 20 * np.log10(np.abs(states[..., 0, 0]))
    lines = ["# omesteer model: the 32 states of the nominal search over the band",
             "# frequency_ghz entry code1 code2 gain_db phase_deg s11_db"]
    for entry, (code1, code2) in enumerate(nominal.entries):
        for index, point in enumerate(frequency):
            lines.append(f"{point / 1e9:.3f} {entry} {code1} {code2} {gain[code1, code2, index]:.4f} "
                         f"{phase[code1, code2, index]:.3f} {reflection[code1, code2, index]:.3f}")
    Path(folder, "selected.txt").write_text("\n".join(lines) + "\n")
    nominal_rms = step_error(gain, nominal.entries)
    worst_rms = step_error(gain, worst_found.entries)
    lines = ["# omesteer model: rms step error over the band",
             "# frequency_ghz nominal_placement_db worst_placement_db"]
    lines += [f"{point / 1e9:.3f} {first:.4f} {second:.4f}"
              for point, first, second in zip(frequency, nominal_rms, worst_rms)]
    Path(folder, "step_error.txt").write_text("\n".join(lines) + "\n")


def cpu_seconds():
    """CPU time of this process and of the simulations it has run."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def report(nominal, modelled, measured, results, placement, at, frequency, band_gain):
    print()
    if measured is None:
        print("entries of the nominal search at 19 GHz")
        print("  entry  code1  code2  model_db")
        for index, ((code1, code2), model_db) in enumerate(zip(nominal.entries, modelled)):
            print(f"  {index:5d}  {code1:5d}  {code2:5d}  {model_db:8.3f}")
    else:
        print("entries of the nominal search against the transistors at 19 GHz")
        print("  entry  code1  code2  model_db  circuit_db  difference_db")
        for index, ((code1, code2), model_db, circuit_db) in enumerate(zip(nominal.entries, modelled, measured)):
            print(f"  {index:5d}  {code1:5d}  {code2:5d}  {model_db:8.3f}  {circuit_db:10.3f}"
                  f"  {model_db - circuit_db:13.4f}")
    print()
    print(f"step error at the 0.5 dB placements, {len(results)} placements swept in {PLACEMENT_STEP_DB} dB steps")
    print("  placement_db  worst_rms_db  at_ghz")
    for value, where, swept, _ in results:
        if abs(swept / STEP_DB - round(swept / STEP_DB)) < 1e-9 or swept == placement:
            print(f"  {swept:12.2f}  {value:12.4f}  {where / 1e9:6.2f}")
    print()


if __name__ == "__main__":
    sys.exit(main())
