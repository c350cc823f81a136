import cmath
import math

import numpy as np
import skrf

from ._check import finite_number, positive_number

DIFFERENTIAL_Z0 = 100.0


def input_impedance(v_port, i_port):
    """The port impedance V / I from .ac phasors, with I flowing into the port."""
    v_port = finite_number(v_port, "port voltage", complex_allowed=True)
    i_port = finite_number(i_port, "port current", complex_allowed=True)
    if i_port == 0:
        raise ValueError("the port current is zero, so the port has no impedance")
    z_in = v_port / i_port
    if not cmath.isfinite(z_in):
        raise ValueError(f"the port impedance is not finite: {v_port!r} / {i_port!r}")
    return z_in


def reflection(z_in, z0=DIFFERENTIAL_Z0):
    """The complex reflection coefficient of z_in against the real reference z0."""
    z_in = finite_number(z_in, "impedance", complex_allowed=True)
    z0 = positive_number(z0, "reference impedance")
    return complex(skrf.network.z2s(np.array([[[z_in]]], dtype=complex), z0)[0, 0, 0])


def s11(v_port, i_port, z0=DIFFERENTIAL_Z0):
    """The input impedance and S11 in dB of a port, from its .ac voltage and current.

    Returns (z_in, s11_db); a perfect match gives -inf dB.
    """
    z_in = input_impedance(v_port, i_port)
    gamma = abs(reflection(z_in, z0))
    if not math.isfinite(gamma):
        raise ValueError(f"no reflection coefficient for {z_in!r}")
    s11_db = -math.inf if gamma == 0 else 20 * math.log10(gamma)
    return z_in, s11_db
