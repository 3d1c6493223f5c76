"""Gain and phase of every state from the block two-ports"""

import numpy as np

from model import twoport


def states(blocks):
    """S-parameters of all 1024 states, [code1, code2, frequency, 2, 2]."""
    first, middle, last = sections(blocks)
    total = first[:, np.newaxis] @ (middle @ last)[np.newaxis, :]
    return twoport.abcd_to_s(total)


def gain_db(s):
    return 20 * np.log10(np.abs(s[..., 1, 0]))


def phase_deg(s):
    return np.degrees(np.angle(s[..., 1, 0]))


def available_gain(abcd):
    """Available gain of a section from a 50 ohm source."""
    s = twoport.abcd_to_s(abcd)
    return np.abs(s[..., 1, 0]) ** 2 / (1 - np.abs(s[..., 1, 1]) ** 2)


def sections(blocks):
    """The path in three sections, as ABCD matrices: the input match, stage 1 and its tank
    [code1, frequency]; stage 2 with its tank and wire [code2, frequency]; the buffer with
    the loads of the output node [frequency]."""
    z = {name: twoport.impedance(value) for name, value in blocks["ports"].items()}
    first = twoport.cascade(twoport.series(z["xcin"]), twoport.series(z["xlg"]),
                            twoport.s_to_abcd(blocks["stage1"]), twoport.shunt(1 / z["xld1"]))
    middle = twoport.cascade(twoport.s_to_abcd(blocks["stage2"]),
                             twoport.shunt(1 / z["xld2"] + 1 / z["xrd2"] + 1 / z["cw_drain2"]))
    last = twoport.cascade(twoport.s_to_abcd(blocks["buffer"]),
                           twoport.shunt(1 / z["cw_out"] + 1 / z["detector"]))
    return first, middle, last


def noise_figure_db(blocks, noise):
    """Noise figure of every state, [code1, code2, frequency], by Friis over the three sections.

    Each section's noise factor and available gain are taken from a 50 ohm source, not from
    the impedance that the section before it presents, so this is an estimate.
    """
    first, middle, _ = sections(blocks)
    gain_first = available_gain(first)[:, np.newaxis]
    gain_middle = available_gain(middle)[np.newaxis, :]
    factor = (noise["input"][:, np.newaxis] + (noise["middle"][np.newaxis, :] - 1) / gain_first
              + (noise["output"] - 1) / (gain_first * gain_middle))
    return 10 * np.log10(factor)
