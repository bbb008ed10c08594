"""Tests of the model's measurements: known answers, worst picks in both orders, bad input."""
import math
import os
import tempfile
import unittest

import numpy as np

from model import equations as eq
from model import noise
from model import records
from model.spice import SimulationError, check_log, parse_figures


class Figures(unittest.TestCase):
    def test_reads_names_and_numbers(self):
        figures = parse_figures("v(vout) = 1.8\nvout_0 = 1.8000123e+00\n  vos_1 = -2.5e-4 \n", ["vout_0", "vos_1"])
        self.assertEqual(figures, {"vout_0": 1.8000123, "vos_1": -2.5e-4})

    def test_missing_figure_fails(self):
        with self.assertRaises(SimulationError):
            parse_figures("vout_0 = 1.8\n", ["vout_0", "vout_1"])

    def test_garbled_number_is_not_a_figure(self):
        with self.assertRaises(SimulationError):
            parse_figures("vout_0 = 1.8.0\n", ["vout_0"])

    def test_figure_twice_fails(self):
        with self.assertRaises(SimulationError):
            parse_figures("vout_0 = 1.8\nvout_0 = 1.7\n")

    def test_ngspice_errors_fail(self):
        check_log("Circuit: model error amplifier\nWarning: Dynamic gmin stepping failed\n")
        for line in ("Error: no such vector x", "op simulation(s) aborted", "Warning: singular matrix"):
            with self.assertRaises(SimulationError):
                check_log(line)


class Junction(unittest.TestCase):
    def test_fit_gives_back_ideality_and_saturation(self):
        temperature, n, saturation = 27.0, 1.02, 3e-17
        low, high = 0.3e-6, 0.7e-6
        voltages = [n * eq.thermal_voltage(temperature) * math.log(i / saturation) for i in (low, high)]
        fitted = eq.fit_junction(voltages[0], voltages[1], low, high, temperature)
        self.assertAlmostEqual(fitted[0], n, places=9)
        self.assertAlmostEqual(fitted[1] / saturation, 1.0, places=6)

    def test_falling_voltages_fail(self):
        with self.assertRaises(ValueError):
            eq.fit_junction(0.70, 0.65, 0.3e-6, 0.7e-6, 27.0)

    def test_pnp_current_of_an_ideal_pair(self):
        # one unit against eight of the same ideality: dVBE = n VT ln 8 whatever the current
        temperature, rptat = 27.0, 112e3
        one, eight = (1.0, 1e-17), (1.0, 8e-17)
        expected = eq.thermal_voltage(temperature) * math.log(8) / rptat
        self.assertAlmostEqual(eq.pnp_current(one, eight, rptat, temperature) / expected, 1.0, places=9)


class Resistors(unittest.TestCase):
    def test_temperature_fit_is_exact_for_a_quadratic(self):
        temperatures = [-40, -8.75, 22.5, 53.75, 85]
        values = [1e3 * (1 + 5e-4 * (t - 27) + 2e-6 * (t - 27) ** 2) for t in temperatures]
        r27, tc1, tc2 = eq.fit_temperature(temperatures, values)
        self.assertAlmostEqual(r27, 1e3, places=6)
        self.assertAlmostEqual(tc1, 5e-4, places=10)
        self.assertAlmostEqual(tc2, 2e-6, places=12)

    def test_trim_code_8_puts_eight_units_in(self):
        unit, switch = 2880.0, 100.0
        shorted = sum(eq.parallel(units * unit, switch) for units in (1, 2, 4))
        self.assertAlmostEqual(eq.trim_resistance(8, unit, switch), 8 * unit + shorted)
        self.assertAlmostEqual(eq.trim_resistance(15, unit, switch), 15 * unit)
        self.assertLess(eq.trim_resistance(7, unit, switch), eq.trim_resistance(8, unit, switch))

    def test_switch_from_code_0(self):
        unit, switch = 2880.0, 96.0
        measured = eq.trim_resistance(0, unit, switch)
        self.assertAlmostEqual(eq.trim_switch_resistance(measured, unit), switch, places=4)

    def test_impossible_code_0_fails(self):
        with self.assertRaises(ValueError):
            eq.trim_switch_resistance(16 * 2880.0, 2880.0)

    def test_mirror_conductance_sign(self):
        # a leg that loses current as its drain rises has a positive conductance
        self.assertAlmostEqual(eq.mirror_conductance(1.01e-6, 0.99e-6, 0.5, 0.7), 0.1, places=9)
        self.assertLess(eq.mirror_conductance(0.99e-6, 1.01e-6, 0.5, 0.7), 0)
        with self.assertRaises(ValueError):
            eq.mirror_conductance(1e-6, 1e-6, 0.7, 0.5)


class Regulator(unittest.TestCase):
    def test_output_of_known_parts(self):
        amplifier = {"offset": 1e-3, "gain": 1000.0, "gm": 5e-3}
        # 3 (0.6 + 1 mV) less 1 mA / (1/3 * 1000 * 5 mS) = 1.803 - 0.6 mV
        self.assertAlmostEqual(eq.output(0.6, amplifier, 2.0, 1e-3), 1.8024, places=9)

    def test_error_amplifier_from_servo_points(self):
        amplifier = eq.error_amplifier(1e-3, 0.8e-3, 2.0, 1.8, 1.79, 1e-3, 0.02)
        self.assertAlmostEqual(amplifier["gain"], 1000.0, places=6)
        self.assertAlmostEqual(amplifier["gm"], 5e-3, places=9)
        self.assertAlmostEqual(amplifier["gds"], 2.5e-3, places=9)

    def test_load_moving_the_wrong_way_fails(self):
        with self.assertRaises(ValueError):
            eq.error_amplifier(0.8e-3, 1e-3, 1.8, 2.0, 1.79, 1e-3, 0.02)

    def test_worst_difference_either_order(self):
        worst, where = eq.worst_difference([1.800, 1.805], [1.801, 1.800])
        self.assertAlmostEqual(worst, 0.005)
        self.assertEqual(where, 1)
        worst, where = eq.worst_difference([1.805, 1.800], [1.800, 1.801])
        self.assertAlmostEqual(worst, 0.005)
        self.assertEqual(where, 0)
        worst, where = eq.worst_difference([1.790, 1.800], [1.800, 1.801])
        self.assertAlmostEqual(worst, 0.010)
        self.assertEqual(where, 0)

    def test_worst_difference_bad_input(self):
        with self.assertRaises(ValueError):
            eq.worst_difference([1.8, 1.8], [1.8])
        with self.assertRaises(ValueError):
            eq.worst_difference([1.8, float("nan")], [1.8, 1.8])


class Noise(unittest.TestCase):
    def test_white_noise(self):
        frequencies = np.logspace(1, 6, 101)
        rms = noise.integrated(frequencies, np.full(101, 100e-9))
        self.assertAlmostEqual(rms / (100e-9 * math.sqrt(1e6 - 10)), 1.0, places=9)

    def test_one_over_f_noise(self):
        # density k/sqrt(f) integrates to k sqrt(ln(f2/f1))
        frequencies = np.logspace(1, 6, 2001)
        rms = noise.integrated(frequencies, 1e-6 / np.sqrt(frequencies))
        self.assertAlmostEqual(rms / (1e-6 * math.sqrt(math.log(1e5))), 1.0, places=4)

    def test_bad_spectra_fail(self):
        with self.assertRaises(ValueError):
            noise.integrated([10.0, 100.0], [1e-9, -1e-9])
        with self.assertRaises(ValueError):
            noise.integrated([100.0, 10.0], [1e-9, 1e-9])
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "spectrum.txt")
            with open(path, "w") as handle:
                handle.write("1e1 3e-5\n1e2 garbled\n")
            with self.assertRaises(ValueError):
                noise.read_spectrum(path)


class Yield(unittest.TestCase):
    def test_share_within_window(self):
        outputs = np.array([[[1.80, 1.70, 1.80, 1.89]], [[1.80, 1.80, 1.90, 1.89]]])
        self.assertAlmostEqual(records.share_within(outputs), 0.5)

    def test_spreads_of_known_samples(self):
        names = ("vos", "x_slow", "x_fast", "veb1", "veb8", "r1a", "r1b", "rptat", "r3", "trim8",
                 "top", "bottom", "mirror_b", "mirror_r")
        samples = [{name: (1.0 + sign * 0.01 if name[0] in "rtbm" else sign * 1e-3) for name in names}
                   for sign in (-1, 1)]
        sigma = records.spreads(samples)
        self.assertAlmostEqual(sigma["vos"], 1e-3 * math.sqrt(2))
        self.assertAlmostEqual(sigma["r3"], 0.01 * math.sqrt(2))
        with self.assertRaises(ValueError):
            records.spreads(samples[:1])


if __name__ == "__main__":
    unittest.main()
