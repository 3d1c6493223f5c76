#!/usr/bin/env python3
"""Datasheet plots from a sign-off run"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import states_post  # noqa: E402

CORNERS = ["tt", "slow", "slow_cold", "fast"]
SIZE = (6.4, 3.6)


class PlotError(Exception):
    pass


def read_rows(path, columns):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    table = np.loadtxt(path, comments="#", ndmin=2)
    if table.shape[1] != columns or not np.all(np.isfinite(table)):
        raise PlotError(f"{path} does not hold {columns} numeric columns")
    return table


def selected(run, corner):
    """Frequency, and gain, phase and reflection [entry, frequency] of the model's selected states."""
    table = read_rows(Path(run) / "spec/model" / corner / "selected.txt", 7)
    entries = int(table[:, 1].max()) + 1
    frequency = table[table[:, 1] == 0, 0]
    shape = (entries, frequency.size)
    return frequency, table[:, 4].reshape(shape), table[:, 5].reshape(shape), table[:, 6].reshape(shape)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    print(f"datasheet_plots: wrote {path}")


def plot_gain(run, out):
    frequency, gain, _, _ = selected(run, "tt")
    figure, axes = plt.subplots(figsize=SIZE)
    for curve in gain:
        axes.plot(frequency, curve, color="tab:blue", linewidth=0.8)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("gain (dB)")
    axes.set_title("Gain of the 32 calibrated states, tt (model)")
    axes.grid(True, linewidth=0.3)
    save(figure, out / "gain_states.png")


def plot_phase(run, out):
    frequency, _, phase, _ = selected(run, "tt")
    pilot = int(np.argmin(np.abs(frequency - 19.0)))
    figure, axes = plt.subplots(figsize=SIZE)
    reference = np.unwrap(np.radians(phase[0]))
    for curve in phase:
        relative = np.degrees(np.unwrap(np.radians(curve)) - reference)
        relative -= 360 * np.round(relative[pilot] / 360)
        axes.plot(frequency, relative, color="tab:purple", linewidth=0.8)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("phase against state 0 (deg)")
    axes.set_title("Phase of the 32 calibrated states, tt (model)")
    axes.grid(True, linewidth=0.3)
    save(figure, out / "phase_states.png")


def plot_reflection(run, out):
    frequency, _, _, reflection = selected(run, "tt")
    figure, axes = plt.subplots(figsize=SIZE)
    states = Path(run) / "spec/states/tt/states.txt"
    try:
        grid, _, s11 = states_post.read_states(states)
    except states_post.MeasurementError as error:
        raise PlotError(str(error)) from error
    envelope = 20 * np.log10(np.abs(s11)).reshape(-1, grid.size).max(axis=0)
    axes.plot(grid / 1e9, envelope, color="black", linewidth=1.2, label="worst of 1024 states (transistors)")
    for index, curve in enumerate(reflection):
        axes.plot(frequency, curve, color="tab:green", linewidth=0.6,
                  label="32 calibrated states (model)" if index == 0 else None)
    axes.axhline(-7, color="tab:red", linewidth=0.8, linestyle="--", label="limit")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("S11 (dB)")
    axes.set_title("Input reflection, tt")
    axes.legend(fontsize=7, loc="lower right")
    axes.grid(True, linewidth=0.3)
    save(figure, out / "input_reflection.png")


def plot_step_error(run, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        table = read_rows(Path(run) / "spec/model" / corner / "step_error.txt", 3)
        line, = axes.plot(table[:, 0], table[:, 2], linewidth=1.0, label=f"{corner}, worst placement")
        axes.plot(table[:, 0], table[:, 1], linewidth=0.8, linestyle=":", color=line.get_color())
    axes.axhline(0.4, color="tab:red", linewidth=0.8, linestyle="--", label="limit")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("rms step error (dB)")
    axes.set_title("Gain-step error after calibration (model, nominal sample; dotted: nominal pilot)")
    axes.title.set_fontsize(9)
    axes.legend(fontsize=7, ncol=2)
    axes.set_ylim(bottom=0)
    axes.grid(True, linewidth=0.3)
    save(figure, out / "step_error.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="out folder of `signoff run signoff/omesteer.toml`")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for the PNG files")
    arguments = parser.parse_args()
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        plot_gain(arguments.run, out)
        plot_phase(arguments.run, out)
        plot_reflection(arguments.run, out)
        plot_step_error(arguments.run, out)
    except (PlotError, ValueError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
