"""Whole circuit at chosen states, for the comparison with the model"""

import re
from pathlib import Path

import numpy as np

from model import rundir

PILOT = 19e9


class CircuitError(Exception):
    pass


def top_lines(title, codes_high):
    """Start of a deck: corner, cells and the analog top with its supply, codes and tap 0.

    The code sources sit at vdd where codes_high is set, else at 0 for the deck to alter.
    """
    code = "{vdd}" if codes_high else "dc 0"
    lines = [title, ".include header.spice", ".include cells.spice", ".include vga_top.spice", "",
             "vdd vdd 0 {vdd}"]
    lines += [f"vc{stage}_{bit} code{stage}_{bit} 0 {code}" for stage in (1, 2) for bit in range(5)]
    lines += ["vtap0 tap_sel0 0 {vdd}"] + [f"vtap{tap} tap_sel{tap} 0 0" for tap in range(1, 8)]
    lines += ["vclk clk 0 0",
              "* ladder reference with 10 Mohm of its own, as in the states bench",
              "ilref 0 lref dc 18u", "rlref lref 0 10meg",
              "xdut rf_in rf_out " + " ".join(f"code1_{bit}" for bit in range(5)) + " "
              + " ".join(f"code2_{bit}" for bit in range(5)) + " "
              + " ".join(f"tap_sel{tap}" for tap in range(8)) + " clk lref above vdd 0 vga_top"]
    return lines


def deck(states):
    """S-parameters of the analog top at 19 GHz in each of the given states."""
    lines = top_lines("* omesteer model: whole circuit at the selected states", False)
    lines += ["vin rf_in 0 dc 0 ac 1 portnum 1 z0 50", "vout rf_out 0 dc 0 ac 0 portnum 2 z0 50", ""]
    lines += [".control", "set wr_singlescale", "set appendwrite", "shell rm -f circuit.txt",
              "op", "let vhigh = v(vdd)", "set vh = \"$&vhigh\""]
    for code1, code2 in states:
        for stage, code in ((1, code1), (2, code2)):
            for bit in range(5):
                level = "$vh" if (code >> bit) & 1 else "0"
                lines.append(f"alter vc{stage}_{bit} dc = {level}")
        lines += [f"sp lin 1 {PILOT:g} {PILOT:g}",
                  f"let code1 = 0 * real(frequency) + {code1}",
                  f"let code2 = 0 * real(frequency) + {code2}",
                  "wrdata circuit.txt code1 code2 s_2_1", "destroy"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(path, states):
    """Gain in dB at each state, in the order asked for."""
    rows = rundir.read_numbers(path, CircuitError)
    table = np.array(rows)
    if table.shape != (len(states), 5):
        raise CircuitError(f"{path} holds {table.shape}, not {len(states)} states of 5 columns")
    if not np.all(np.isfinite(table)):
        raise CircuitError(f"{path} holds a value that is not a number")
    if np.any(np.abs(table[:, 0] - PILOT) > 1e3):
        raise CircuitError(f"{path} is not at 19 GHz")
    if [tuple(int(code) for code in row[1:3]) for row in table] != [tuple(state) for state in states]:
        raise CircuitError(f"{path} does not hold the states asked for, in order")
    magnitude = np.hypot(table[:, 3], table[:, 4])
    if np.any(magnitude == 0):
        raise CircuitError(f"{path} has a state with no transmission")
    return 20 * np.log10(magnitude)


def gains(folder, states):
    """Simulate the analog top at each state and return its gain at 19 GHz."""
    folder = Path(folder)
    (folder / "circuit.sp").write_text(deck(states))
    rundir.ngspice(folder, "circuit.sp")
    return parse(folder / "circuit.txt", states)


def noise_deck():
    """Noise figure of the analog top at maximum gain and 19 GHz, as the noise bench reads it."""
    lines = top_lines("* omesteer model: whole circuit noise at maximum gain", True)
    lines += ["vin source 0 dc 0 ac 1", "rsource source rf_in 50 noisy=0", "rload rf_out 0 50", "",
              ".options sparse", ".control", f"noise v(rf_out) vin lin 1 {PILOT:g} {PILOT:g}",
              "setplot noise1", "let added = inoise_spectrum^2",
              "let nf = 10*log10(1 + added/(4*1.380649e-23*290*50))", "print nf", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def noise_figure_db(folder):
    """Noise figure of the analog top at maximum gain and 19 GHz."""
    folder = Path(folder)
    (folder / "circuit_noise.sp").write_text(noise_deck())
    text = rundir.ngspice(folder, "circuit_noise.sp")
    found = re.findall(r"^nf\s*=\s*([-+0-9.eE]+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise CircuitError(f"the circuit's noise run printed {len(found)} noise figures, not one")
    return float(found[0])
