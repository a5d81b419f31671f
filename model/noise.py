# Input-noise spectrum of the front end
"""Input-referred noise of the TIA front end, one function for each source.

Densities are in A^2/Hz at the photodiode, for an array of frequencies in Hz. The four
terms follow Low-Noise Preamplifier, section 7.4.3, equation (7.159). The other
sources refer to the input through the loop as derived in doc/design.rst (Model).
"""

import math

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
F_LOW = 1e6
F_HIGH = 1e9


def kelvin(celsius):
    return celsius + 273.15


def band(points_per_decade=100, low=F_LOW, high=F_HIGH):
    """Return a logarithmic frequency grid from LOW to HIGH, both ends included."""
    count = int(round(math.log10(high / low) * points_per_decade)) + 1
    return np.logspace(math.log10(low), math.log10(high), count)


def integrate(density, frequency):
    """Integrate a density over its frequency grid by the trapezoidal rule."""
    density = np.broadcast_to(density, np.shape(frequency))
    return float(np.sum((density[1:] + density[:-1]) / 2 * np.diff(frequency)))


def omega(frequency):
    return 2 * math.pi * np.asarray(frequency)


# device values of the VBIC card

def base_resistance(rbx, xrb, gx, nominal_c, device_k):
    """rb: the card's rbx at the device temperature by its law xrb, plus 1/gx.

    The VBIC gx holds only the intrinsic base conductance.
    """
    return rbx * (device_k / kelvin(nominal_c)) ** xrb + 1 / gx


def emitter_resistance(re, xre, nominal_c, device_k):
    return re * (device_k / kelvin(nominal_c)) ** xre


# four terms of equation (7.159)

def rf_thermal(frequency, rf, temp_c):
    return np.full(np.shape(frequency), 4 * BOLTZMANN * kelvin(temp_c) / rf)


def base_shot(frequency, ic, beta):
    return np.full(np.shape(frequency), 2 * CHARGE * ic / beta)


def rb_thermal(frequency, rb, c_d, temp_c):
    return 4 * BOLTZMANN * kelvin(temp_c) * rb * (omega(frequency) * c_d) ** 2


def collector_shot(frequency, ic, gm, c_t):
    return 2 * CHARGE * ic * (omega(frequency) * c_t / gm) ** 2


# other sources

def feedback_share(rf, rls, rsink):
    """Share of the Rf noise power that reaches the input.

    Rf returns to F, the tap of Rls and Rsink, not to the output, so the input current
    also flows through Rls || Rsink. A noise current of Rf refers to the input as
    Rf / (Rf + Rls || Rsink) of itself.
    """
    tap = rls * rsink / (rls + rsink)
    return (rf / (rf + tap)) ** 2


def level_shift_thermal(frequency, rf, rls, rsink, temp_c):
    """Rls and Rsink: their noise at F refers to the input through Rf + Rls || Rsink."""
    tap = rls * rsink / (rls + rsink)
    return np.full(np.shape(frequency), 4 * BOLTZMANN * kelvin(temp_c) * tap / (rf + tap) ** 2)


def collector_load_thermal(frequency, rc, gm, c_t, temp_c):
    """Rc, the 4kT/Rc beside 2qIc in the collector term of equation (7.159)."""
    return 4 * BOLTZMANN * kelvin(temp_c) / rc * (omega(frequency) * c_t / gm) ** 2


def emitter_thermal(frequency, re, c_e, temp_c):
    """Q1's emitter resistance, a voltage in series with the emitter.

    C_pi carries no current from it, so it refers through C_e = C_d + C_mu.
    """
    return 4 * BOLTZMANN * kelvin(temp_c) * re * (omega(frequency) * c_e) ** 2


def photodiode_series_thermal(frequency, rs, c_j, temp_c):
    """The photodiode's series resistance, a voltage in series with its junction capacitance."""
    return 4 * BOLTZMANN * kelvin(temp_c) * rs * (omega(frequency) * c_j) ** 2


def postamp_side_voltage(rb, re, r_degeneration, r_load, ic, gm, temp_c):
    """Input noise voltage density (V^2/Hz) of one side of the resistively loaded pair."""
    four_kt = 4 * BOLTZMANN * kelvin(temp_c)
    emitter = 1 / gm + re + r_degeneration
    return four_kt * (rb + re + r_degeneration) + 2 * CHARGE * ic / gm ** 2 + four_kt / r_load * emitter ** 2


def postamp(frequency, side_voltages, transimpedance):
    """The post-amplifier's input noise voltage over the TIA transimpedance at each frequency."""
    return sum(side_voltages) / np.abs(transimpedance) ** 2


# one TIA and the whole front end

def tia_terms(frequency, q1, rf, rls, rsink, rc, c_d, temp_c):
    """Densities of every source of one TIA, by name.

    q1 holds the sums over the Q1 halves: ic, ib, gm, c_pi, c_mu, and rb and re of the
    halves in parallel.
    """
    c_t = c_d + q1["c_pi"] + q1["c_mu"]
    return {
        "rf": rf_thermal(frequency, rf, temp_c) * feedback_share(rf, rls, rsink),
        "base": base_shot(frequency, q1["ic"], q1["ic"] / q1["ib"]),
        "rb": rb_thermal(frequency, q1["rb"], c_d, temp_c),
        "collector": collector_shot(frequency, q1["ic"], q1["gm"], c_t),
        "rc": collector_load_thermal(frequency, rc, q1["gm"], c_t, temp_c),
        "rls_rsink": level_shift_thermal(frequency, rf, rls, rsink, temp_c),
        "emitter": emitter_thermal(frequency, q1["re"], c_d + q1["c_mu"], temp_c),
    }


FOUR_TERMS = ("rf", "base", "rb", "collector")
