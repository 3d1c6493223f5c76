"""Two-port algebra of the signal path"""

import numpy as np

Z0 = 50.0


def s_to_abcd(s, z0=Z0):
    """ABCD matrices from S-parameters [..., 2, 2] against z0 at both ports."""
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    if np.any(np.abs(s21) == 0):
        raise ValueError("a two-port with no transmission has no ABCD matrix")
    a = ((1 + s11) * (1 - s22) + s12 * s21) / (2 * s21)
    b = z0 * ((1 + s11) * (1 + s22) - s12 * s21) / (2 * s21)
    c = ((1 - s11) * (1 - s22) - s12 * s21) / (2 * s21 * z0)
    d = ((1 - s11) * (1 + s22) + s12 * s21) / (2 * s21)
    return np.stack([np.stack([a, b], -1), np.stack([c, d], -1)], -2)


def abcd_to_s(abcd, z0=Z0):
    """S-parameters against z0 from ABCD matrices [..., 2, 2]."""
    a, b, c, d = abcd[..., 0, 0], abcd[..., 0, 1], abcd[..., 1, 0], abcd[..., 1, 1]
    total = a + b / z0 + c * z0 + d
    s11 = (a + b / z0 - c * z0 - d) / total
    s12 = 2 * (a * d - b * c) / total
    s21 = 2 / total
    s22 = (-a + b / z0 - c * z0 + d) / total
    return np.stack([np.stack([s11, s12], -1), np.stack([s21, s22], -1)], -2)


def impedance(reflection, z0=Z0):
    """Impedance of a one-port from its reflection against z0."""
    return z0 * (1 + reflection) / (1 - reflection)


def series(z):
    """ABCD of a series impedance."""
    one, zero = np.ones_like(z), np.zeros_like(z)
    return np.stack([np.stack([one, z], -1), np.stack([zero, one], -1)], -2)


def shunt(y):
    """ABCD of a shunt admittance."""
    one, zero = np.ones_like(y), np.zeros_like(y)
    return np.stack([np.stack([one, zero], -1), np.stack([y, one], -1)], -2)


def cascade(*sections):
    """Product of ABCD sections in signal order, broadcast over leading axes."""
    total = sections[0]
    for section in sections[1:]:
        total = total @ section
    return total
