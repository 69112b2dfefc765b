#!/usr/bin/env python3
"""Tests of the model's parameter fit and figures."""

import math
import os
import sys
import tempfile
import unittest

import numpy

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
from fit import (FitError, bandwidth_hz, compress, density_noise_rms, eye_opening_pct, fit_compression,  # noqa: E402
                 fit_noise, fit_response, pole_pair_bandwidth_hz, prbs7, read_table, record_noise_rms)

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "model")


# inverting pole pair, as the receiver's output falls with light
def pole_pair(frequency, zt, f0, q):
    s = 1j * frequency / f0
    return -zt / (1 + s / q + s * s)


class ResponseFit(unittest.TestCase):
    frequency = numpy.logspace(6, 9.7, 149)

    def test_known_pole_pair(self):
        print("fit: a pole pair of 2 kOhm, 450 MHz, Q 0.83")
        result = fit_response(self.frequency, pole_pair(self.frequency, 2000, 450e6, 0.83))
        self.assertAlmostEqual(result["zt_ohm"], 2000, delta=1)
        self.assertAlmostEqual(result["f0_hz"] / 450e6, 1, delta=0.005)
        self.assertAlmostEqual(result["q"] / 0.83, 1, delta=0.005)
        self.assertAlmostEqual(result["bandwidth_hz"] / pole_pair_bandwidth_hz(450e6, 0.83), 1, delta=0.005)

    def test_butterworth_bandwidth(self):
        print("fit: a Butterworth pair has its -3 dB point at f0")
        self.assertAlmostEqual(pole_pair_bandwidth_hz(500e6, 1 / math.sqrt(2)) / 500e6, 1, delta=1e-9)
        self.assertAlmostEqual(bandwidth_hz(self.frequency, pole_pair(self.frequency, 1, 500e6, 1 / math.sqrt(2))) / 500e6,
                               1, delta=0.002)

    def test_swapped_sign(self):
        print("fit: an output that rises with light is refused")
        with self.assertRaises(FitError):
            fit_response(self.frequency, -pole_pair(self.frequency, 2000, 450e6, 0.83))

    def test_no_corner(self):
        print("fit: a response that never falls by 3 dB is refused")
        with self.assertRaises(FitError):
            fit_response(self.frequency, pole_pair(self.frequency, 2000, 50e9, 0.83))

    def test_short_sweep(self):
        print("fit: a sweep that starts near the corner is refused")
        frequency = numpy.logspace(8, 9.7, 60)
        with self.assertRaises(FitError):
            fit_response(frequency, pole_pair(frequency, 2000, 450e6, 0.83))


class NoiseFit(unittest.TestCase):
    frequency = numpy.logspace(6, 9.3, 67)

    def test_known_density(self):
        print("fit: a density of 4 pA/rtHz white and 2e-40 A^2/Hz^3")
        density = numpy.sqrt(16e-24 + 2e-40 * self.frequency ** 2)
        result = fit_noise(self.frequency, density)
        self.assertAlmostEqual(result["noise_white"] / 16e-24, 1, delta=0.01)
        self.assertAlmostEqual(result["noise_f2"] / 2e-40, 1, delta=0.01)

    def test_negative_density(self):
        print("fit: a density falling below zero is refused")
        density = 4e-12 - 1e-21 * self.frequency
        with self.assertRaises(FitError):
            fit_noise(self.frequency, density)

    def test_integral(self):
        print("fit: 4 pA/rtHz over 100 MHz is 40 nA")
        frequency = numpy.linspace(0, 200e6, 2001)
        self.assertAlmostEqual(density_noise_rms(frequency, numpy.full(2001, 4e-12), 0, 100e6) / 40e-9, 1, delta=1e-6)


class CompressionFit(unittest.TestCase):
    current = numpy.arange(0, 400e-6, 5e-6)

    def transfer(self, expansion, swing, knee):
        linear = 2000 * self.current
        voltage = 0.73 - compress(linear + expansion * linear ** 2, swing, knee)
        # the clamp lifts the output again from 300 uA
        lowest = int(numpy.argmax(self.current >= 300e-6))
        voltage[lowest:] = voltage[lowest] + 1000 * (self.current[lowest:] - self.current[lowest])
        return voltage

    def test_known_knee(self):
        print("fit: a swing of 0.45 V with a knee of 20 and an expansion of 0.05/V")
        result = fit_compression(self.current, self.transfer(0.05, 0.45, 20), 2000)
        self.assertAlmostEqual(result["v_dark"], 0.73, delta=1e-9)
        self.assertAlmostEqual(result["expansion"] / 0.05, 1, delta=0.1)
        self.assertAlmostEqual(result["v_swing"] / 0.45, 1, delta=0.02)
        self.assertAlmostEqual(result["knee"] / 20, 1, delta=0.15)
        self.assertLess(result["residual_mv"], 1)

    def test_held_output(self):
        print("fit: a transfer held by the gain loop from 300 uA ends at its floor")
        voltage = self.transfer(0.05, 0.45, 20)
        lowest = int(numpy.argmax(self.current >= 300e-6))
        voltage[lowest:] = voltage[lowest] - 20 * (self.current[lowest:] - self.current[lowest])
        result = fit_compression(self.current, voltage, 2000)
        self.assertAlmostEqual(result["v_swing"] / 0.45, 1, delta=0.02)
        self.assertLess(result["residual_mv"], 1)

    def test_rising_output(self):
        print("fit: an output that rises with light is refused")
        with self.assertRaises(FitError):
            fit_compression(self.current, 0.3 + 2000 * self.current, 2000)

    def test_sweep_not_from_zero(self):
        print("fit: a sweep that does not start in the dark is refused")
        with self.assertRaises(FitError):
            fit_compression(self.current + 1e-6, self.transfer(0.05, 0.45, 20), 2000)

    def test_no_compression(self):
        print("fit: a transfer with no floor within the sweep is refused")
        with self.assertRaises(FitError):
            fit_compression(self.current, 0.9 - 2000 * self.current, 2000)


class Eye(unittest.TestCase):

    # record of a receiver with a one-bit latency and a flat eye
    def record(self, bits, low_one, high_zero):
        rows = []
        for index in range(1, len(bits)):
            for time in range(0, 2000, 100):
                sent = bits[index - 1]
                voltage = 0.70 if sent else 0.72
                rows.append((index, time, voltage))
        rows = numpy.array(rows)

        # close the eye at one zero and one one, at every phase but 500 ps
        zero = next(i for i in range(200, len(bits)) if bits[i - 1] == 0)
        one = next(i for i in range(200, len(bits)) if bits[i - 1] == 1)
        for index, level in ((zero, high_zero), (one, low_one)):
            chosen = (rows[:, 0] == index) & (rows[:, 1] != 500)
            rows[chosen, 2] = 0.71
            chosen = (rows[:, 0] == index) & (rows[:, 1] == 500)
            rows[chosen, 2] = level
        return rows

    def test_known_opening(self):
        print("eye: an opening of 14 mV in 20 mV is 70%")
        bits = prbs7(127 * 3)
        rows = self.record(bits, 0.703, 0.717)
        self.assertAlmostEqual(eye_opening_pct(rows[:, 0], rows[:, 1], rows[:, 2], bits, 0.020), 70, delta=1e-6)

    def test_worst_in_both_orders(self):
        print("eye: the worst zero and the worst one count in either order")
        bits = prbs7(127 * 3)
        first = eye_opening_pct(*self.record(bits, 0.702, 0.718).T, bits, 0.020)
        second = eye_opening_pct(*self.record(bits, 0.704, 0.716).T, bits, 0.020)
        self.assertAlmostEqual(first, 100 * 0.016 / 0.020, delta=1e-6)
        self.assertAlmostEqual(second, 100 * 0.012 / 0.020, delta=1e-6)

    def test_no_ones(self):
        print("eye: a record of zeros alone is refused")
        bits = numpy.zeros(400, dtype=int)
        rows = numpy.array([(index, 0, 0.72) for index in range(400)])
        with self.assertRaises(FitError):
            eye_opening_pct(rows[:, 0], rows[:, 1], rows[:, 2], bits, 0.020)

    def test_prbs7(self):
        print("eye: PRBS7 repeats every 127 bits with 64 ones")
        bits = prbs7(254)
        self.assertEqual(list(bits[:127]), list(bits[127:]))
        self.assertEqual(int(bits[:127].sum()), 64)
        self.assertEqual(list(bits[:8]), [1, 1, 1, 1, 1, 1, 1, 0])


class Record(unittest.TestCase):

    def test_white_noise(self):
        print("record: white noise of 4 pA/rtHz through 2 kOhm reads 4 pA/rtHz")
        generator = numpy.random.default_rng(3)
        sample = 10e-12
        voltage = 2000 * generator.normal(0, math.sqrt(16e-24 / (2 * sample)), 200000)
        rms = record_noise_rms(voltage, sample, 2000, 1e6, 350e6)
        self.assertAlmostEqual(rms / (4e-12 * math.sqrt(349e6)), 1, delta=0.03)

    def test_short_record(self):
        print("record: a record of 100 samples is refused")
        with self.assertRaises(FitError):
            record_noise_rms(numpy.zeros(100), 10e-12, 2000, 1e6, 350e6)


class Table(unittest.TestCase):

    def test_missing(self):
        print("table: a missing file is refused")
        with self.assertRaises(FitError):
            read_table(os.path.join(CASES, "no_such_file.dat"), 3)

    def test_garbled(self):
        print("table: a garbled ac record is refused")
        with self.assertRaises(FitError):
            read_table(os.path.join(CASES, "garbled_ac.dat"), 3)

    def test_ragged(self):
        print("table: a line with a column missing is refused")
        with tempfile.NamedTemporaryFile("w", suffix=".dat", delete=False) as handle:
            handle.write("1e6 -2000 0\n2e6 -2000\n")
        try:
            with self.assertRaises(FitError):
                read_table(handle.name, 3)
        finally:
            os.unlink(handle.name)


if __name__ == "__main__":
    unittest.main()
