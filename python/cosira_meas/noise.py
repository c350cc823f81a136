import math

from ._check import finite_number


def _psd(value, what):
    number = finite_number(value, what)
    if number < 0:
        raise ValueError(f"{what} can't be negative: {value!r}")
    return number


def noise_factor(s_rf, s_src_900, s_src_1100, s_if, z_if, s_sw=0.0):
    """The DSB noise factor of the mixer.

    s_rf, s_src_900 and s_src_1100 are noise current PSDs into the quad (A^2/Hz):
    the RF stage's own, and the source's at the two sidebands. s_if and s_sw are
    output voltage PSDs at the IF (V^2/Hz): the IF stage's own and the switch
    transitions'. z_if is the differential IF impedance in ohms (its magnitude
    is used). The quad converts each sideband with a gain of 2/pi.
    """
    s_rf = _psd(s_rf, "RF noise current PSD")
    s_src_900 = _psd(s_src_900, "source noise PSD at 900 MHz")
    s_src_1100 = _psd(s_src_1100, "source noise PSD at 1100 MHz")
    s_if = _psd(s_if, "IF noise voltage PSD")
    s_sw = _psd(s_sw, "switch noise voltage PSD")
    if s_src_900 == 0 or s_src_1100 == 0:
        raise ValueError("the source noise must be positive at both sidebands")
    z_squared = abs(finite_number(z_if, "IF impedance", complex_allowed=True)) ** 2
    if z_squared == 0 or not math.isfinite(z_squared):
        raise ValueError(f"the IF impedance must be finite and non-zero: {z_if!r}")

    added = s_rf * z_squared + s_if + s_sw
    source = (2 / math.pi) ** 2 * (s_src_900 + s_src_1100) * z_squared
    return 1 + added / source


def nf_db(factor):
    """A noise factor in dB."""
    factor = finite_number(factor, "noise factor")
    if factor < 1:
        raise ValueError(f"a noise factor can't be below 1: {factor!r}")
    return 10 * math.log10(factor)
