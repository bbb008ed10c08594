"""The regulator's DC model, written as its equations.

VREF = (R3 + Rtrim) * (VEB(IQ)/R1 + IQ) * (1 + lambda (VA - VREF)) + k * Vos,
       with IQ from dVBE(IQ) = IQ * RPTAT
VOUT = (1 + Rtop/Rbot) * (VREF + Vos_EA) - I_load / (beta * A * gmp)
"""
import math

import numpy as np
from scipy.optimize import brentq

BOLTZMANN_OVER_CHARGE = 8.617333262e-5
REFERENCE_TEMPERATURE = 27.0

R1_UNITS = 22
RPTAT_UNITS = 2
R3_UNITS = 10
TRIM_GROUPS = (1, 2, 4, 8)
# Rtop: three 200 um units and the last unit split at the power good's tap; Rbot: two units
TOP_STRIPS = {"r200": 3, "r190p4": 1, "r9p6": 1}
BOTTOM_UNITS = 2


def thermal_voltage(temperature):
    return BOLTZMANN_OVER_CHARGE * (temperature + 273.15)


# junctions

def fit_junction(voltage_low, voltage_high, current_low, current_high, temperature):
    """Ideality and saturation current of VEB = n VT ln(I/IS) through two measured points."""
    if not (0 < current_low < current_high):
        raise ValueError("the two currents must be positive and rising")
    n = (voltage_high - voltage_low) / (thermal_voltage(temperature) * math.log(current_high / current_low))
    if not 0.5 < n < 3:
        raise ValueError(f"ideality {n:.3f} from VEB {voltage_low} and {voltage_high} V is not a junction's")
    saturation = current_low * math.exp(-voltage_low / (n * thermal_voltage(temperature)))
    return n, saturation


def junction_voltage(current, junction, temperature):
    n, saturation = junction
    return n * thermal_voltage(temperature) * np.log(current / saturation)


def junction_current(voltage, junction, temperature):
    n, saturation = junction
    return saturation * np.exp(voltage / (n * thermal_voltage(temperature)))


# resistors

def fit_temperature(temperatures, values):
    """R(T) = R27 (1 + tc1 (T - 27) + tc2 (T - 27)^2), least squares; returns R27, tc1, tc2."""
    offsets = np.asarray(temperatures, dtype=float) - REFERENCE_TEMPERATURE
    tc2, tc1, r27 = np.polyfit(offsets, np.asarray(values, dtype=float), 2)
    return r27, tc1 / r27, tc2 / r27


def at_temperature(fit, temperature):
    r27, tc1, tc2 = fit
    offset = temperature - REFERENCE_TEMPERATURE
    return r27 * (1 + tc1 * offset + tc2 * offset ** 2)


def parallel(first, second):
    return first * second / (first + second)


def trim_resistance(code, unit, switch):
    """A high bit puts its group of units in series, a low bit leaves it shorted by its switch."""
    total = 0.0
    for bit, units in enumerate(TRIM_GROUPS):
        group = units * unit
        total += group if (code >> bit) & 1 else parallel(group, switch)
    return total


def trim_switch_resistance(code0_resistance, unit):
    """The switches' on-resistance from the trim cell at code 0, where each shorts its group."""
    if not 0 < code0_resistance < sum(TRIM_GROUPS) * unit:
        raise ValueError(f"trim at code 0 reads {code0_resistance} ohm against a unit of {unit} ohm")
    return brentq(lambda switch: trim_resistance(0, unit, switch) - code0_resistance,
                  1e-6, 1e3 * sum(TRIM_GROUPS) * unit, xtol=1e-6)


# bandgap core

def core_resistors(strips, trim_code=8):
    """R1, RPTAT, R3 and the trim from the strips (ohm) of one temperature."""
    switch = trim_switch_resistance(strips["rtrim0"], strips["r5"])
    return {
        "r1": R1_UNITS * strips["r114"],
        "rptat": RPTAT_UNITS * strips["r118"],
        "r3": R3_UNITS * strips["r114"] + strips["r26p5"],
        "rtrim": trim_resistance(trim_code, strips["r5"], switch),
        "switch": switch,
        "ratio": sum(count * strips[name] for name, count in TOP_STRIPS.items())
                 / (BOTTOM_UNITS * strips["r200"]),
    }


def pnp_current(one, eight, rptat, temperature):
    """IQ where dVBE of one unit against eight equals IQ RPTAT."""
    def balance(current):
        return current * rptat - (junction_voltage(current, one, temperature)
                                  - junction_voltage(current, eight, temperature))
    return brentq(balance, 1e-10, 1e-4, xtol=1e-15)


def core(one, eight, resistors, temperature):
    """IQ, the leg current and VA of the core with no offset."""
    iq = pnp_current(one, eight, resistors["rptat"], temperature)
    veb = float(junction_voltage(iq, one, temperature))
    return {"iq": iq, "va": veb, "leg": veb / resistors["r1"] + iq}


def mirror_conductance(current_low, current_high, drain_low, drain_high):
    """Relative output conductance of a mirror leg, -dI/dV / I, from two drain voltages."""
    if not (current_low > 0 and current_high > 0 and drain_high > drain_low):
        raise ValueError("mirror currents must be positive, at rising drain voltages")
    return (current_low - current_high) / (0.5 * (current_low + current_high) * (drain_high - drain_low))


def reference(core_point, resistors, offset_gain, offset, conductance=0.0):
    """VREF from the leg current, corrected for the reference leg's drain sitting below VA."""
    ideal = (resistors["r3"] + resistors["rtrim"]) * core_point["leg"]
    leg_voltage = ideal * (1 + conductance * core_point["va"]) / (1 + conductance * ideal)
    return leg_voltage + offset_gain * offset


# regulator

def error_amplifier(x_none, x_load, pg_none, pg_load, pg_high, load, step):
    """Offset, DC gain, pass gm and gds from the EA bench's servo points."""
    if not (x_none > x_load and pg_none > pg_load):
        raise ValueError("the EA bench's points do not move the way a load moves them")
    gain = (pg_none - pg_load) / (x_none - x_load)
    gm = load / (pg_none - pg_load)
    gds = gm * (pg_load - pg_high) / step
    return {"offset": x_none, "gain": gain, "gm": gm, "gds": gds}


def output(vref, amplifier, ratio, load):
    beta = 1 / (1 + ratio)
    return (1 + ratio) * (vref + amplifier["offset"]) - load / (beta * amplifier["gain"] * amplifier["gm"])


def worst_difference(model, transistors):
    """The largest |model - transistors| of two equal-length sequences, and where it is."""
    model = np.asarray(model, dtype=float)
    transistors = np.asarray(transistors, dtype=float)
    if model.shape != transistors.shape or model.size == 0:
        raise ValueError("model and transistors must have the same, non-zero number of points")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistors))):
        raise ValueError("a point is not a number")
    differences = np.abs(model - transistors)
    where = int(np.argmax(differences))
    return float(differences[where]), where
