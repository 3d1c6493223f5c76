"""Calibration-path block runs"""

import argparse
import json
import math
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import rundir  # noqa: E402

DECKS = Path(__file__).resolve().parent / "decks"
IND_Q10 = rundir.ROOT / "spice" / "ind_q10.spice"
RUN_FILES = ("header.spice", "cells.spice", "vga_top.spice", "vga_top_rf.spice", ".spiceinit")
FIGURE = re.compile(r"^figure\s+(\w+)\s*=\s*(.*?)\s*$")
TOKEN = re.compile(r"@[A-Z0-9_]+@")

TAPS = 8
OFFSET_TAPS = (0, 7)
LAW_LEVELS = 4
BRACKET_DB = 1.0  # law must reach this far below the lowest tap and above the highest
THRESHOLD_AGREEMENT_V = 1e-5
DEFAULT_POINTS = ((-44.0, 31, 31), (-40.0, 16, 31), (-36.0, 8, 31), (-32.0, 4, 20))


class CalibrationError(Exception):
    pass


def figures(text, names, deck):
    """Named figures of a deck's log. A missing, repeated or non-numeric one fails."""
    printed = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name in printed:
            raise CalibrationError(f"{deck}: {name} is printed twice")
        printed[name] = value

    values = {}
    for name in names:
        if name not in printed:
            raise CalibrationError(f"{deck}: {name} is missing")
        try:
            number = float(printed[name])
        except ValueError:
            raise CalibrationError(f"{deck}: {name} = {printed[name]!r} is not a number") from None
        if not math.isfinite(number):
            raise CalibrationError(f"{deck}: {name} = {printed[name]!r} is not finite")
        values[name] = number
    return values


def parse_ladder(text):
    """Quiet det, the eight thresholds, and the settling left after one tap and after the span."""
    names = ["quiet_v"] + [f"threshold{k}_v" for k in range(TAPS)] + ["settle_step", "settle_span"]
    values = figures(text, names, "ladder")
    thresholds = [values[f"threshold{k}_v"] for k in range(TAPS)]
    if min(thresholds) <= 0:
        raise CalibrationError(f"ladder: a tap lies at or below the quiet detector ({thresholds})")
    return values["quiet_v"], thresholds, [values["settle_step"], values["settle_span"]]


def parse_detector(text):
    """Law points in rising power, and the deck's own thresholds of taps 0 and 7."""
    names = [f"level{k}_{kind}" for k in range(LAW_LEVELS) for kind in ("dbm", "dv_v")]
    names += ["threshold0_v", "threshold7_v"]
    values = figures(text, names, "detector")
    points = sorted((values[f"level{k}_dbm"], values[f"level{k}_dv_v"]) for k in range(LAW_LEVELS))
    law_dbm = [point[0] for point in points]
    law_v = [point[1] for point in points]
    if np.any(np.diff(law_dbm) <= 0) or np.any(np.diff(law_v) <= 0) or law_v[0] <= 0:
        raise CalibrationError(f"detector: the law does not rise with power ({points})")
    return law_dbm, law_v, [values["threshold0_v"], values["threshold7_v"]]


def parse_comparator(text):
    """Offsets at tap 0 and tap 7, in that order."""
    values = figures(text, [f"offset{tap}_v" for tap in OFFSET_TAPS], "comparator")
    return [values[f"offset{tap}_v"] for tap in OFFSET_TAPS]


def parse_compress(text, count):
    names = [f"point{k}_compression_db" for k in range(count)]
    values = figures(text, names, "compress")
    return [values[name] for name in names]


def tap_power(law_dbm, law_v, threshold):
    """Output power at which the law reaches a threshold, linear in log(dv) between points."""
    levels = np.log10(np.asarray(law_v, float))
    target = math.log10(threshold)
    if not levels[0] <= target <= levels[-1]:
        raise CalibrationError(f"the law ({min(law_v):.4g} to {max(law_v):.4g} V) does not reach "
                               f"a threshold of {threshold:.4g} V")
    return float(np.interp(target, levels, np.asarray(law_dbm, float)))


def check_bracket(law_dbm, law_v, thresholds):
    """Fail unless the law spans BRACKET_DB below the lowest tap to BRACKET_DB above the highest."""
    lowest = tap_power(law_dbm, law_v, min(thresholds))
    highest = tap_power(law_dbm, law_v, max(thresholds))
    if min(law_dbm) > lowest - BRACKET_DB or max(law_dbm) < highest + BRACKET_DB:
        raise CalibrationError(f"the law spans {min(law_dbm):.2f} to {max(law_dbm):.2f} dBm, which does not "
                               f"bracket the taps at {lowest:.2f} and {highest:.2f} dBm by {BRACKET_DB:g} dB")
    return lowest, highest


def checked_points(compress_points):
    points = []
    for entry in compress_points:
        try:
            pilot, code1, code2 = entry
            pilot = float(pilot)
        except (TypeError, ValueError):
            raise CalibrationError(f"compression point {entry!r} is not (pilot dBm, code1, code2)") from None
        if not math.isfinite(pilot):
            raise CalibrationError(f"compression point {entry!r} has no finite pilot level")
        for code in (code1, code2):
            if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= 31:
                raise CalibrationError(f"compression point {entry!r} has a code outside 0 to 31")
        points.append((pilot, int(code1), int(code2)))
    if not points:
        raise CalibrationError("no compression points")
    return points


def points_block(points):
    lines = [f"let {name} = vector({len(points)})" for name in ("pilot_dbm", "code1_list", "code2_list")]
    for index, (pilot, code1, code2) in enumerate(points):
        lines += [f"let pilot_dbm[{index}] = {pilot:.6g}",
                  f"let code1_list[{index}] = {code1}",
                  f"let code2_list[{index}] = {code2}"]
    return "\n".join(lines)


def run_deck(folder, name, cpu, points=None):
    """Write one deck from its template, run it and return its log, adding its CPU time to cpu."""
    text = (DECKS / f"{name}.sp").read_text()
    text = text.replace("@IND_Q10@", str(IND_Q10))
    if points is not None:
        text = text.replace("@POINTS@", points_block(points))
    left = TOKEN.findall(text)
    if left:
        raise CalibrationError(f"{name}: template tokens left unset: {', '.join(sorted(set(left)))}")
    deck = Path(folder) / f"calibration_{name}.sp"
    deck.write_text(text)

    # CPU time of the ngspice child alone; a thread running other children at once would add to it
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    log = rundir.ngspice(folder, deck)
    cpu[name] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    print(f"calibration blocks: {name} done in {cpu[name]:.1f} CPU s", flush=True)
    return log


def prepared(folder):
    folder = Path(folder)
    missing = [name for name in RUN_FILES if not (folder / name).is_file()]
    if missing:
        raise CalibrationError(f"{folder} is not a prepared run folder: {', '.join(missing)} missing")
    return folder


def measure(folder, compress_points=None):
    """Run the ladder, detector and comparator decks in a prepared run folder.

    The result maps quiet_v, thresholds_v, tap_settle, law_dbm, law_v, offsets_v and cpu_s
    to their figures, and compression_db too when compress_points is given. Thresholds,
    law readings and offsets are volts of det. A threshold is tap k less the quiet det, so
    it carries the detector pair's imbalance. An offset is det - tap at the falling trip,
    positive when det must rise above the tap before the comparator says above, listed
    for tap 0 and tap 7. law_dbm is the fundamental at rf_out into 50 ohm with the
    detector on it, and law_v the rise of det - tap one slot after each level landed.
    tap_settle lists the fraction of a tap switch left one slot after it, for one tap
    (0 to 1) and for the span (7 to 0).
    """
    points = checked_points(compress_points) if compress_points is not None else None
    folder = prepared(folder)
    cpu = {}

    # ladder: quiet level, thresholds, tap settling
    quiet, thresholds, tap_settle = parse_ladder(run_deck(folder, "ladder", cpu))

    # detector law, checked against the ladder's taps
    law_dbm, law_v, own = parse_detector(run_deck(folder, "detector", cpu))
    for tap, value in zip(OFFSET_TAPS, own):
        if abs(value - thresholds[tap]) > THRESHOLD_AGREEMENT_V:
            raise CalibrationError(f"tap {tap}: the detector deck reads {value:.6g} V and the ladder deck "
                                   f"{thresholds[tap]:.6g} V; their instances must come in the same order")
    check_bracket(law_dbm, law_v, thresholds)

    # comparator offsets
    offsets = parse_comparator(run_deck(folder, "comparator", cpu))

    result = {"quiet_v": quiet, "thresholds_v": thresholds, "tap_settle": tap_settle,
              "law_dbm": law_dbm, "law_v": law_v, "offsets_v": offsets, "cpu_s": cpu}
    if points is not None:
        result["compression_db"] = compression(folder, points, cpu)
    cpu["total"] = sum(value for name, value in cpu.items() if name != "total")
    return result


def compression(folder, compress_points, cpu=None):
    """Gain drop (dB, positive for compression) of the whole circuit at each (pilot dBm, code1, code2)."""
    points = checked_points(compress_points)
    folder = prepared(folder)
    return parse_compress(run_deck(folder, "compress", {} if cpu is None else cpu, points), len(points))


def point_argument(text):
    try:
        pilot, code1, code2 = text.split(",")
        return float(pilot), int(code1), int(code2)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not PILOT_DBM,CODE1,CODE2") from None


def main():
    parser = argparse.ArgumentParser(description="Run the calibration-path block decks of one corner or sample.")
    parser.add_argument("header", help="corner header (.lib lines, seed, temperature, vdd)")
    parser.add_argument("netlist", help="subcircuits of the listed cells")
    parser.add_argument("folder", help="run folder to prepare and fill")
    parser.add_argument("--point", type=point_argument, action="append", dest="points",
                        help="compression point PILOT_DBM,CODE1,CODE2, repeated "
                             "(default: one state at each of four pilot levels)")
    arguments = parser.parse_args()

    rundir.prepare(arguments.folder, arguments.header, arguments.netlist)
    try:
        result = measure(arguments.folder, arguments.points or DEFAULT_POINTS)
    except (CalibrationError, rundir.RunError) as error:
        print(f"calibration blocks: {error}", file=sys.stderr)
        return 1
    print(json.dumps(result, indent=2))
    return 0


if __name__ == "__main__":
    sys.exit(main())
