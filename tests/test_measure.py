"""Tests of the bench measurements."""

import contextlib
import io
import math
import os
import sys
import tempfile
import unittest
from unittest import mock

import numpy

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


# write a file into a fresh temporary folder
def write_file(test, name, text):
    folder = tempfile.TemporaryDirectory()
    test.addCleanup(folder.cleanup)
    path = os.path.join(folder.name, name)
    with open(path, "w") as handle:
        handle.write(text)
    return folder.name, path


# deviations orthogonal to a straight line over x = 0 to 4, largest at the end
DEVIATION = numpy.array([3.0, 0.0, -4.0, -4.0, 5.0])


class Nonlinearity(unittest.TestCase):
    def test_straight_line_is_zero(self):
        x = numpy.linspace(0, 100e-6, 11)
        self.assertAlmostEqual(measure.nonlinearity_pct(x, 0.9 - 2150 * x), 0.0, places=9)

    def test_known_deviation_at_the_end(self):
        # The fit stays 10 x, so 0.5 off a 40 span is 1.25 %.
        x = numpy.arange(5.0)
        self.assertAlmostEqual(measure.nonlinearity_pct(x, 10 * x + 0.1 * DEVIATION), 1.25, places=9)

    def test_known_deviation_at_the_start(self):
        x = numpy.arange(5.0)
        self.assertAlmostEqual(measure.nonlinearity_pct(x, 10 * x + 0.1 * DEVIATION[::-1]), 1.25, places=9)

    def test_falling_transfer(self):
        x = numpy.arange(5.0)
        self.assertAlmostEqual(measure.nonlinearity_pct(x, 1 - 10 * x - 0.1 * DEVIATION), 1.25, places=9)

    def test_too_few_points(self):
        with self.assertRaises(MeasureError):
            measure.nonlinearity_pct([0, 1], [0, 1])

    def test_unequal_lengths(self):
        with self.assertRaises(MeasureError):
            measure.nonlinearity_pct([0, 1, 2, 3], [0, 1, 2])

    def test_flat_transfer(self):
        with self.assertRaises(MeasureError):
            measure.nonlinearity_pct([0, 1, 2, 3], [1, 1, 1, 1])

    def test_value_not_finite(self):
        with self.assertRaises(MeasureError):
            measure.nonlinearity_pct([0, 1, 2, 3], [0, 1, float("nan"), 3])


# build the Tian probe runs of a loop with a unilateral gain from the forward
# node, a return impedance z and an admittance y on the forward node
def tian_runs(gain, z, y):
    u = z * y
    v_forward = 1 / (1 + gain + u)
    v_return = -(gain + u) * v_forward
    i_probe = 1 - y / (y + (1 + gain) / z)
    return v_forward, v_return, i_probe, gain / (1 + u)


class LoopGain(unittest.TestCase):
    def setUp(self):
        self.frequency = numpy.logspace(6, 10, 41)
        s = 2j * math.pi * self.frequency
        gain = 15 / (1 + s / (2 * math.pi * 2e9))
        self.runs = tian_runs(gain, 2150.0, s * 300e-15)

    def test_return_ratio(self):
        v_forward, v_return, i_probe, expected = self.runs
        numpy.testing.assert_allclose(measure.loop_gain(v_forward, v_return, i_probe), expected, rtol=1e-9)

    def test_loading_lowers_the_gain(self):
        v_forward, v_return, i_probe, expected = self.runs
        self.assertLess(abs(expected[-1]), abs(15 / (1 + 1j * 1e10 / 2e9)))

    def test_zero_forward_voltage(self):
        v_forward, v_return, i_probe, _ = self.runs
        v_forward = v_forward.copy()
        v_forward[3] = 0
        with self.assertRaises(MeasureError):
            measure.loop_gain(v_forward, v_return, i_probe)

    def test_probe_current_of_one(self):
        v_forward, v_return, i_probe, _ = self.runs
        i_probe = i_probe.copy()
        i_probe[0] = 1
        with self.assertRaises(MeasureError):
            measure.loop_gain(v_forward, v_return, i_probe)

    def test_unequal_lengths(self):
        v_forward, v_return, i_probe, _ = self.runs
        with self.assertRaises(MeasureError):
            measure.loop_gain(v_forward, v_return[:-1], i_probe)

    def test_value_not_finite(self):
        v_forward, v_return, i_probe, _ = self.runs
        v_return = v_return.copy()
        v_return[5] = complex("nan")
        with self.assertRaises(MeasureError):
            measure.loop_gain(v_forward, v_return, i_probe)


# build a two-pole loop and its crossover and phase margin from its poles
def two_pole(a0, pole1, pole2, frequency):
    gain = a0 / ((1 + 1j * frequency / pole1) * (1 + 1j * frequency / pole2))
    a, b = 1 / pole1 ** 2, 1 / pole2 ** 2
    square = (-(a + b) + math.sqrt((a + b) ** 2 - 4 * a * b * (1 - a0 ** 2))) / (2 * a * b)
    crossover = math.sqrt(square)
    margin = 180 - math.degrees(math.atan(crossover / pole1) + math.atan(crossover / pole2))
    return gain, crossover, margin


# build a loop gain that crosses unity three times, at geometric midpoints
def crossing_thrice(phase_deg):
    frequency = numpy.logspace(6, 11, 6)
    magnitude = numpy.array([10, 2, 0.5, 2, 0.5, 0.1])
    return frequency, magnitude * numpy.exp(1j * numpy.radians(phase_deg))


class LoopMargin(unittest.TestCase):
    frequency = numpy.logspace(5, 11, 241)

    def test_two_pole_loop(self):
        gain, crossover, margin = two_pole(15, 20e6, 1e9, self.frequency)
        result = measure.loop_margin(self.frequency, gain)
        self.assertAlmostEqual(result["a0"], 15, places=3)
        self.assertAlmostEqual(result["crossover_hz"] / crossover, 1, places=2)
        self.assertAlmostEqual(result["pm_deg"], margin, delta=0.3)

    def test_higher_gain_lowers_the_margin(self):
        low = measure.loop_margin(self.frequency, two_pole(15, 20e6, 1e9, self.frequency)[0])
        high = measure.loop_margin(self.frequency, two_pole(30, 20e6, 1e9, self.frequency)[0])
        self.assertLess(high["pm_deg"], low["pm_deg"] - 5)
        _, _, margin = two_pole(30, 20e6, 1e9, self.frequency)
        self.assertAlmostEqual(high["pm_deg"], margin, delta=0.3)

    def test_phase_wrapped_by_the_solver(self):
        # A third pole takes the phase past -180, where angle() wraps.
        gain, _, _ = two_pole(15, 20e6, 1e9, self.frequency)
        gain = gain / (1 + 1j * self.frequency / 3e9) ** 2
        result = measure.loop_margin(self.frequency, gain)
        index = numpy.argmin(abs(abs(gain) - 1))
        expected = 180 + math.degrees(numpy.unwrap(numpy.angle(gain))[index])
        self.assertAlmostEqual(result["pm_deg"], expected, delta=1.0)
        self.assertGreater(result["pm_deg"], 0)

    def test_coarse_steps_interpolate_in_log(self):
        frequency = numpy.array([1e3, 1e7, 1e9])
        gain = 1e4 / (1 + 1j * frequency / 1e4)
        result = measure.loop_margin(frequency, gain)
        self.assertAlmostEqual(result["crossover_hz"] / 1e8, 1, places=3)
        self.assertAlmostEqual(result["pm_deg"], 90, delta=0.1)

    def test_worst_crossing_first(self):
        result = measure.loop_margin(*crossing_thrice([0, -140, -100, -60, -40, -20]))
        self.assertAlmostEqual(result["pm_deg"], 60, places=9)
        self.assertAlmostEqual(result["crossover_hz"] / math.sqrt(1e7 * 1e8), 1, places=9)

    def test_worst_crossing_last(self):
        result = measure.loop_margin(*crossing_thrice([0, -40, -60, -100, -140, -160]))
        self.assertAlmostEqual(result["pm_deg"], 60, places=9)
        self.assertAlmostEqual(result["crossover_hz"] / math.sqrt(1e9 * 1e10), 1, places=9)

    def test_positive_feedback(self):
        gain, _, _ = two_pole(15, 20e6, 1e9, self.frequency)
        with self.assertRaises(MeasureError):
            measure.loop_margin(self.frequency, -gain)

    def test_gain_below_one(self):
        gain = 0.8 / (1 + 1j * self.frequency / 20e6)
        with self.assertRaises(MeasureError):
            measure.loop_margin(self.frequency, gain)

    def test_never_crosses(self):
        gain, _, _ = two_pole(15, 20e6, 1e9, self.frequency)
        with self.assertRaises(MeasureError):
            measure.loop_margin(self.frequency[:40], gain[:40])

    def test_frequencies_not_rising(self):
        gain, _, _ = two_pole(15, 20e6, 1e9, self.frequency)
        with self.assertRaises(MeasureError):
            measure.loop_margin(self.frequency[::-1], gain)

    def test_too_few_points(self):
        with self.assertRaises(MeasureError):
            measure.loop_margin([1e6, 1e7], [10, 0.1])

    def test_value_not_finite(self):
        gain, _, _ = two_pole(15, 20e6, 1e9, self.frequency)
        gain[100] = complex("nan")
        with self.assertRaises(MeasureError):
            measure.loop_margin(self.frequency, gain)


class ReadWrdata(unittest.TestCase):
    def test_columns(self):
        _, path = write_file(self, "dc.dat", " 0.0  0.90\n 5e-05  0.79\n\n 1e-04  0.68\n")
        data = measure.read_wrdata(path, 2)
        numpy.testing.assert_allclose(data, [[0, 0.9], [5e-5, 0.79], [1e-4, 0.68]])

    def test_path_in_run_folder(self):
        folder, _ = write_file(self, "dc.dat", "0 1\n1 2\n")
        with mock.patch.dict(os.environ, {"SIGNOFF_DIR": folder}):
            self.assertEqual(measure.read_wrdata("dc.dat", 2).shape, (2, 2))

    def test_missing_file(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        with self.assertRaises(MeasureError):
            measure.read_wrdata(os.path.join(folder.name, "none.dat"), 2)

    def test_empty_file(self):
        _, path = write_file(self, "dc.dat", "\n")
        with self.assertRaises(MeasureError):
            measure.read_wrdata(path, 2)

    def test_garbled_line(self):
        _, path = write_file(self, "dc.dat", "0 1\n1 two\n")
        with self.assertRaises(MeasureError):
            measure.read_wrdata(path, 2)

    def test_wrong_column_count(self):
        _, path = write_file(self, "dc.dat", "0 1 2\n1 2 3\n")
        with self.assertRaises(MeasureError):
            measure.read_wrdata(path, 2)

    def test_short_line(self):
        _, path = write_file(self, "dc.dat", "0 1\n1\n2 3\n")
        with self.assertRaisesRegex(MeasureError, "columns"):
            measure.read_wrdata(path, 2)

    def test_value_not_finite(self):
        _, path = write_file(self, "dc.dat", "0 1\n1 nan\n")
        with self.assertRaises(MeasureError):
            measure.read_wrdata(path, 2)


LOG = """Circuit: * tundra-rx test DAC accuracy
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
dac_ua_1 = 6.5
dac_ua_0 = 1.0E-05
No. of Data Rows : 1
dac_ua_2 = 12.25
vin15_mv = 748.8
"""


class ReadIndexed(unittest.TestCase):
    def test_values_in_index_order(self):
        _, path = write_file(self, "run.log", LOG)
        self.assertEqual(measure.read_indexed(path, "dac_ua", 3), [1e-5, 6.5, 12.25])

    def test_missing_index(self):
        _, path = write_file(self, "run.log", LOG)
        with self.assertRaisesRegex(MeasureError, "3"):
            measure.read_indexed(path, "dac_ua", 4)

    def test_garbled_value(self):
        _, path = write_file(self, "run.log", LOG + "dac_ua_3 = 18.7.5\n")
        with self.assertRaises(MeasureError):
            measure.read_indexed(path, "dac_ua", 4)

    def test_repeated_index(self):
        _, path = write_file(self, "run.log", LOG + "dac_ua_1 = 6.1\n")
        with self.assertRaises(MeasureError):
            measure.read_indexed(path, "dac_ua", 3)

    def test_value_not_finite(self):
        _, path = write_file(self, "run.log", LOG + "dac_ua_3 = nan\n")
        with self.assertRaises(MeasureError):
            measure.read_indexed(path, "dac_ua", 4)

    def test_missing_file(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        with self.assertRaises(MeasureError):
            measure.read_indexed(os.path.join(folder.name, "run.log"), "dac_ua", 3)


UNIT = 6.25


def ideal_codes():
    return [code * UNIT for code in range(16)]


class DacError(unittest.TestCase):
    def test_ideal_codes(self):
        error, code = measure.dac_error_pct(ideal_codes(), UNIT)
        self.assertAlmostEqual(error, 0.0, places=12)

    def test_worst_low_code(self):
        currents = ideal_codes()
        currents[3] *= 1.04
        currents[12] *= 0.98
        error, code = measure.dac_error_pct(currents, UNIT)
        self.assertAlmostEqual(error, 4.0, places=9)
        self.assertEqual(code, 3)

    def test_worst_high_code(self):
        currents = ideal_codes()
        currents[3] *= 1.02
        currents[12] *= 0.96
        error, code = measure.dac_error_pct(currents, UNIT)
        self.assertAlmostEqual(error, 4.0, places=9)
        self.assertEqual(code, 12)

    def test_code_zero_against_one_unit(self):
        currents = ideal_codes()
        currents[0] = -0.25
        currents[15] *= 1.03
        error, code = measure.dac_error_pct(currents, UNIT)
        self.assertAlmostEqual(error, 4.0, places=9)
        self.assertEqual(code, 0)

    def test_code_one_against_one_unit(self):
        currents = ideal_codes()
        currents[1] = 6.0
        error, code = measure.dac_error_pct(currents, UNIT)
        self.assertAlmostEqual(error, 4.0, places=9)
        self.assertEqual(code, 1)

    def test_no_unit(self):
        with self.assertRaises(MeasureError):
            measure.dac_error_pct(ideal_codes(), 0)

    def test_code_zero_alone(self):
        with self.assertRaises(MeasureError):
            measure.dac_error_pct([0.0], UNIT)

    def test_value_not_finite(self):
        currents = ideal_codes()
        currents[7] = float("nan")
        with self.assertRaises(MeasureError):
            measure.dac_error_pct(currents, UNIT)


# PRBS7 record of the wide-range bench
# A waveform holds idle until start + delay, then each bit's value with a
# linear edge of EDGE_S at the start of the bit.
def bit_waveform(time, start, delay, values, idle):
    edges = start + delay + numpy.arange(len(values)) * measure.BIT_S
    corners = numpy.column_stack([edges + measure.EDGE_S, edges + measure.BIT_S])
    points_t = numpy.concatenate([[start + delay], numpy.ravel(corners)])
    points_v = numpy.concatenate([[idle], numpy.repeat(values, 2)])
    return numpy.interp(time, points_t, points_v)


DARK_V = 0.73
SWING_V = 0.4
START_S = 10e-9


# a receiver of fixed swing and delay, with an error on chosen bits
def eye_record(count=260, delay=0.7e-9, swing=SWING_V, errors=None, start=START_S, idle=0.5):
    bits = measure.prbs7(count)
    time = numpy.arange(0, start + (count + 0.5) * measure.BIT_S, 10e-12)
    levels = DARK_V - swing * bits
    for index, error in (errors or {}).items():
        levels[index] += error
    output = bit_waveform(time, start, delay, levels, DARK_V - swing * idle)
    return time, output


# brute-force swing of every window of one pattern, for the settling oracle
def window_swings(samples, bits):
    swings = []
    for end in range(measure.PATTERN_BITS, len(samples) + 1):
        window, decided = samples[end - measure.PATTERN_BITS:end], bits[end - measure.PATTERN_BITS:end]
        swings.append(window[decided == 0].mean() - window[decided == 1].mean())
    return numpy.array(swings)


class Prbs7(unittest.TestCase):
    def test_first_bits(self):
        print("prbs7: seven ones, six zeros, then a one")
        self.assertEqual(list(measure.prbs7(14)), [1] * 7 + [0] * 6 + [1])

    def test_period_and_marks(self):
        bits = measure.prbs7(3 * 127)
        numpy.testing.assert_array_equal(bits[:127], bits[127:254])
        self.assertEqual(int(bits[:127].sum()), 64)
        self.assertFalse(numpy.array_equal(bits[:126], bits[1:127]))


class Eye(unittest.TestCase):
    # The record ends half a bit after its last bit, so the judged pattern ends
    # three bits before it, where the phase search needs them.
    def judged(self, count=260):
        return count - 129, count - 3

    def test_clean_eye(self):
        print("eye: a clean eye of 0.4 V opens 100%")
        time, output = eye_record()
        result = measure.eye(time, output, START_S)
        self.assertAlmostEqual(result["eye_pct"], 100, places=6)
        self.assertAlmostEqual(result["swing_v"], SWING_V, places=9)

    def test_known_opening(self):
        print("eye: a 0 lowered by 50 mV and a 1 raised by 150 mV leave half the eye")
        first, last = self.judged()
        bits = measure.prbs7(last + 1)
        zero = first + int(numpy.nonzero(bits[first:] == 0)[0][5])
        one = first + int(numpy.nonzero(bits[first:] == 1)[0][9])
        time, output = eye_record(errors={zero: -0.05, one: 0.15})
        result = measure.eye(time, output, START_S)
        swing = SWING_V - 0.05 / 63 - 0.15 / 64
        self.assertAlmostEqual(result["swing_v"], swing, places=9)
        self.assertAlmostEqual(result["eye_pct"], 100 * 0.2 / swing, places=6)

    def test_worst_zero_first(self):
        first, last = self.judged()
        zeros = first + numpy.nonzero(measure.prbs7(last + 1)[first:] == 0)[0]
        time, output = eye_record(errors={int(zeros[2]): -0.12, int(zeros[40]): -0.06})
        result = measure.eye(time, output, START_S)
        self.assertAlmostEqual(result["eye_pct"], 100 * 0.28 / (SWING_V - 0.18 / 63), places=6)

    def test_worst_zero_last(self):
        first, last = self.judged()
        zeros = first + numpy.nonzero(measure.prbs7(last + 1)[first:] == 0)[0]
        time, output = eye_record(errors={int(zeros[2]): -0.06, int(zeros[40]): -0.12})
        result = measure.eye(time, output, START_S)
        self.assertAlmostEqual(result["eye_pct"], 100 * 0.28 / (SWING_V - 0.18 / 63), places=6)

    def test_worst_one_first_and_last(self):
        first, last = self.judged()
        ones = first + numpy.nonzero(measure.prbs7(last + 1)[first:] == 1)[0]
        for early, late in ((0.1, 0.04), (0.04, 0.1)):
            time, output = eye_record(errors={int(ones[3]): early, int(ones[50]): late})
            result = measure.eye(time, output, START_S)
            self.assertAlmostEqual(result["eye_pct"], 100 * 0.3 / (SWING_V - 0.14 / 64), places=6)

    def test_errors_before_the_judged_pattern_are_left_out(self):
        first, _ = self.judged()
        time, output = eye_record(errors={first - 1: 0.3, 20: -0.3})
        self.assertAlmostEqual(measure.eye(time, output, START_S)["eye_pct"], 100, places=6)

    def test_short_and_long_delay(self):
        print("eye: the phase search finds the eye at 0.3 ns and at 4.5 ns of delay")
        for delay in (0.3e-9, 4.5e-9):
            time, output = eye_record(delay=delay)
            result = measure.eye(time, output, START_S)
            self.assertAlmostEqual(result["eye_pct"], 100, places=6)
            self.assertGreaterEqual(result["offset_s"], delay + measure.EDGE_S - 1e-15)
            self.assertLessEqual(result["offset_s"], delay + measure.BIT_S)

    def test_twice_the_swing(self):
        print("eye: twice the swing with the same errors opens wider")
        first, last = self.judged()
        one = first + int(numpy.nonzero(measure.prbs7(last + 1)[first:] == 1)[0][0])
        small = measure.eye(*eye_record(errors={one: 0.2}), START_S)
        large = measure.eye(*eye_record(swing=2 * SWING_V, errors={one: 0.2}), START_S)
        self.assertAlmostEqual(small["eye_pct"], 100 * 0.2 / (SWING_V - 0.2 / 64), places=6)
        self.assertAlmostEqual(large["eye_pct"], 100 * 0.6 / (2 * SWING_V - 0.2 / 64), places=6)
        self.assertAlmostEqual(large["swing_v"] - small["swing_v"], SWING_V, places=9)

    def test_swapped_polarity(self):
        print("eye: an output that rises with light gives a negative swing and eye")
        time, output = eye_record(swing=-SWING_V)
        result = measure.eye(time, output, START_S)
        self.assertAlmostEqual(result["swing_v"], -SWING_V, places=9)
        self.assertAlmostEqual(result["eye_pct"], -100, places=6)

    def test_no_swing(self):
        time = numpy.arange(0, 600e-9, 10e-12)
        with self.assertRaises(MeasureError):
            measure.eye(time, numpy.full(len(time), DARK_V), START_S)

    def test_record_shorter_than_two_patterns(self):
        time, output = eye_record(count=200)
        with self.assertRaises(MeasureError):
            measure.eye(time, output, START_S)

    def test_times_that_do_not_rise(self):
        time, output = eye_record()
        time[100] = time[99]
        with self.assertRaises(MeasureError):
            measure.eye(time, output, START_S)


LIGHT_PEAK = 2e-3


# light as the stimulus sends it, from the idle share of the peak
def light_record(time, start, idle, count, peak=LIGHT_PEAK, bits=None):
    bits = measure.prbs7(count) if bits is None else bits
    return bit_waveform(time, start, 0, peak * bits, idle * peak)


class Light(unittest.TestCase):
    def test_start_from_half_light(self):
        time = numpy.arange(0, 300e-9, 10e-12)
        light = light_record(time, START_S, 0.5, 150)
        self.assertAlmostEqual(measure.pattern_start(time, light), START_S, places=15)
        measure.check_light(time, light, START_S, LIGHT_PEAK)

    def test_start_from_time_zero(self):
        time = numpy.arange(0, 300e-9, 10e-12)
        light = light_record(time, 0, 0, 150)
        self.assertEqual(measure.pattern_start(time, light), 0)
        measure.check_light(time, light, 0, LIGHT_PEAK)

    def test_start_after_dark(self):
        time = numpy.arange(0, 1.3e-6, 10e-12)
        light = light_record(time, 1e-6, 0, 150)
        self.assertAlmostEqual(measure.pattern_start(time, light), 1e-6, places=15)

    def test_no_light(self):
        time = numpy.arange(0, 300e-9, 10e-12)
        with self.assertRaises(MeasureError):
            measure.pattern_start(time, numpy.zeros(len(time)))

    def test_light_that_never_moves(self):
        time = numpy.arange(0, 300e-9, 10e-12)
        with self.assertRaises(MeasureError):
            measure.pattern_start(time, numpy.full(len(time), 1e-3))

    def test_another_sequence(self):
        print("light: a pattern one bit late is refused")
        time = numpy.arange(0, 300e-9, 10e-12)
        late = numpy.concatenate([[1], measure.prbs7(149)])
        light = light_record(time, START_S, 0.5, 150, bits=late)
        with self.assertRaisesRegex(MeasureError, "bit"):
            measure.check_light(time, light, START_S, LIGHT_PEAK)

    def test_inverted_light(self):
        time = numpy.arange(0, 300e-9, 10e-12)
        light = light_record(time, START_S, 0.5, 150, bits=1 - measure.prbs7(150))
        with self.assertRaises(MeasureError):
            measure.check_light(time, light, START_S, LIGHT_PEAK)

    def test_less_than_a_pattern(self):
        time = numpy.arange(0, 200e-9, 10e-12)
        light = light_record(time, START_S, 0.5, 100)
        with self.assertRaises(MeasureError):
            measure.check_light(time, light, START_S, LIGHT_PEAK)


class RampEnd(unittest.TestCase):
    def test_ramp(self):
        time = numpy.linspace(0, 1e-6, 1001)
        supply = numpy.interp(time, [0, 200e-9], [0, 1.8])
        self.assertAlmostEqual(measure.ramp_end(time, supply), 200e-9, places=15)

    def test_flat_supply(self):
        time = numpy.linspace(0, 1e-6, 11)
        self.assertEqual(measure.ramp_end(time, numpy.full(11, 1.62)), 0)

    def test_no_supply(self):
        time = numpy.linspace(0, 1e-6, 11)
        with self.assertRaises(MeasureError):
            measure.ramp_end(time, numpy.zeros(11))


# a receiver whose swing follows a gain per bit, with light from start
def settling_record(gain, start=1e-6, delay=0.7e-9):
    bits = measure.prbs7(len(gain))
    time = numpy.arange(0, start + (len(gain) + 0.5) * measure.BIT_S, 20e-12)
    output = bit_waveform(time, start, delay, DARK_V - SWING_V * gain * bits, DARK_V)
    return time, output, bits


# settling time by brute force over every window
def oracle_settling(gain, start, offset, reference):
    samples = DARK_V - SWING_V * gain * measure.prbs7(len(gain))
    swings = window_swings(samples, measure.prbs7(len(gain)))
    outside = [index for index, swing in enumerate(swings) if abs(swing - swings[-1]) > 0.05 * abs(swings[-1])]
    settled = outside[-1] + 1 if outside else 0
    return start + (settled + 126) * measure.BIT_S + offset - reference


class Settling(unittest.TestCase):
    offset = 1e-9

    def test_known_step(self):
        print("settling: full swing from bit 500 settles one window of 3 ones later")
        gain = numpy.where(numpy.arange(1650) >= 500, 1.0, 0.0)
        time, output, bits = settling_record(gain)
        result = measure.settling_s(time, output, 1e-6, self.offset, 1e-6)

        # The first window that holds at most 3 ones before bit 500 is settled.
        end = next(end for end in range(500, 700) if bits[end - 126:500].sum() <= 3)
        self.assertAlmostEqual(result, end * measure.BIT_S + self.offset, places=15)
        self.assertGreater(result, 1.2e-6)
        self.assertLess(result, 1.26e-6)

    def test_reference_after_the_start(self):
        gain = numpy.where(numpy.arange(1650) >= 500, 1.0, 0.0)
        time, output, _ = settling_record(gain, start=0)
        from_start = measure.settling_s(time, output, 0, self.offset, 0)
        self.assertAlmostEqual(measure.settling_s(time, output, 0, self.offset, 200e-9), from_start - 200e-9, places=15)

    def test_overshoot_of_twice_the_swing(self):
        print("settling: twice the swing decaying with 0.4 us")
        bit_time = numpy.arange(1650) * measure.BIT_S
        gain = 1 + numpy.exp(-bit_time / 0.4e-6)
        time, output, _ = settling_record(gain)
        result = measure.settling_s(time, output, 1e-6, self.offset, 1e-6)
        self.assertAlmostEqual(result, oracle_settling(gain, 1e-6, self.offset, 1e-6), places=15)

        # The excess over a window of length T that ends at t averages
        # (tau / T) (exp(T / tau) - 1) exp(-t / tau), which is 5% at 1.33 us.
        self.assertAlmostEqual(result, 1.33e-6, delta=0.01e-6)

    def test_later_of_two_disturbances(self):
        print("settling: the later of two dips counts, deep or shallow")
        for early, late in ((0.5, 0.7), (0.7, 0.5)):
            gain = numpy.ones(1650)
            gain[100:140] = early
            gain[600:640] = late
            time, output, _ = settling_record(gain)
            result = measure.settling_s(time, output, 1e-6, self.offset, 1e-6)
            self.assertAlmostEqual(result, oracle_settling(gain, 1e-6, self.offset, 1e-6), places=15)
            self.assertGreater(result, 639 * measure.BIT_S)
            self.assertLess(result, (640 + 127) * measure.BIT_S)

    def test_settled_from_the_first_window(self):
        time, output, _ = settling_record(numpy.ones(600))
        result = measure.settling_s(time, output, 1e-6, self.offset, 1e-6)
        self.assertAlmostEqual(result, 126 * measure.BIT_S + self.offset, places=15)

    def test_swing_that_moves_in_the_last_pattern(self):
        gain = numpy.where(numpy.arange(1650) >= 1600, 0.5, 1.0)
        time, output, _ = settling_record(gain)
        with self.assertRaises(MeasureError):
            measure.settling_s(time, output, 1e-6, self.offset, 1e-6)

    def test_falling_output_without_swing(self):
        time, output, _ = settling_record(numpy.zeros(600))
        with self.assertRaises(MeasureError):
            measure.settling_s(time, output, 1e-6, self.offset, 1e-6)

    def test_record_too_short(self):
        time, output, _ = settling_record(numpy.ones(200))
        with self.assertRaises(MeasureError):
            measure.settling_s(time, output, 1e-6, self.offset, 1e-6)


# write a run's record as ngspice's wrdata does, three pairs of columns
def write_light_record(folder, name, time, output, light, supply):
    rows = numpy.column_stack([time, output, time, light, time, supply])
    numpy.savetxt(os.path.join(folder, name), rows, fmt="%.12e")


# write the five runs of a receiver that settles at bit 300 after its start
def write_eyewide_runs(folder):
    time, output = eye_record(count=262)
    for name, peak, _ in measure.EYE_RUNS:
        light = light_record(time, START_S, 0.5, 262, peak=peak)
        write_light_record(folder, f"eye_{name}.dat", time, output, light, numpy.full(len(time), 1.8))

    gain = numpy.where(numpy.arange(1650) >= 300, 1.0, 0.5)
    time, output, _ = settling_record(gain)
    light = light_record(time, 1e-6, 0, 1650)
    write_light_record(folder, "settle.dat", time, output, light, numpy.full(len(time), 1.8))

    time, output, _ = settling_record(gain, start=0)
    light = light_record(time, 0, 0, 1650)
    supply = numpy.interp(time, [0, 200e-9], [0, 1.8])
    write_light_record(folder, "startup.dat", time, output, light, supply)


class Eyewide(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = folder.name
        write_eyewide_runs(self.folder)

    def test_all_runs(self):
        print("eyewide: five synthetic runs give every figure")
        figures = run_main(self.folder, ["eyewide"])
        self.assertEqual(set(figures), {"eye_pct_200u", "swing_v_200u", "eye_pct_1m", "swing_v_1m", "eye_pct_2m",
                                        "swing_v_2m", "settle_us", "settle_us_startup", "eye_pct_2m_startup"})
        self.assertAlmostEqual(float(figures["eye_pct_1m"]), 100, places=2)
        self.assertAlmostEqual(float(figures["swing_v_2m"]), SWING_V, places=4)
        self.assertAlmostEqual(float(figures["eye_pct_2m_startup"]), 100, places=2)

        # The swing doubles at bit 300, so a window is settled once at most 6 of
        # its 64 ones come before that bit, about 0.84 us after the light starts.
        settle = float(figures["settle_us"])
        self.assertGreater(settle, 0.8)
        self.assertLess(settle, 0.86)
        self.assertAlmostEqual(float(figures["settle_us_startup"]), settle - 0.2, places=3)

    def test_missing_run(self):
        print("eyewide: a missing run fails, and the others still print")
        os.remove(os.path.join(self.folder, "eye_1m.dat"))
        output = io.StringIO()
        with mock.patch.dict(os.environ, {"SIGNOFF_DIR": self.folder}), contextlib.redirect_stdout(output):
            with self.assertRaisesRegex(MeasureError, "1 mA"):
                measure.main(["eyewide"])
        self.assertIn("eye_pct_200u = ", output.getvalue())
        self.assertIn("settle_us_startup = ", output.getvalue())

    def test_one_part(self):
        print("eyewide: the startwide bench's part reads its own run alone")
        for name in ("eye_200u", "eye_1m", "eye_2m", "settle"):
            os.remove(os.path.join(self.folder, f"{name}.dat"))
        figures = run_main(self.folder, ["eyewide", "startup"])
        self.assertEqual(set(figures), {"settle_us_startup", "eye_pct_2m_startup"})

    def test_unknown_part(self):
        with self.assertRaisesRegex(MeasureError, "unknown part"):
            run_main(self.folder, ["eyewide", "settling"])

    def test_garbled_run(self):
        with open(os.path.join(self.folder, "settle.dat"), "a") as handle:
            handle.write("1e-6 0.7 1e-6 x 1e-6 1.8\n")
        with self.assertRaisesRegex(MeasureError, "settling"):
            run_main(self.folder, ["eyewide"])

    def test_truncated_run(self):
        path = os.path.join(self.folder, "startup.dat")
        with open(path) as handle:
            lines = handle.readlines()
        with open(path, "w") as handle:
            handle.writelines(lines[:len(lines) // 10])
        with self.assertRaisesRegex(MeasureError, "start-up"):
            run_main(self.folder, ["eyewide"])

    def test_wrong_light_level(self):
        data = numpy.loadtxt(os.path.join(self.folder, "eye_200u.dat"))
        data[:, 3] *= 5
        numpy.savetxt(os.path.join(self.folder, "eye_200u.dat"), data)
        with self.assertRaisesRegex(MeasureError, "200 uA"):
            run_main(self.folder, ["eyewide"])

    def test_time_columns_that_differ(self):
        data = numpy.loadtxt(os.path.join(self.folder, "eye_2m.dat"))
        data[5, 4] += 1e-12
        numpy.savetxt(os.path.join(self.folder, "eye_2m.dat"), data)
        with self.assertRaisesRegex(MeasureError, "2 mA"):
            run_main(self.folder, ["eyewide"])


# run the command line in a run folder and return what it printed
def run_main(folder, arguments):
    output = io.StringIO()
    with mock.patch.dict(os.environ, {"SIGNOFF_DIR": folder}), contextlib.redirect_stdout(output):
        measure.main(arguments)
    return dict(line.split(" = ") for line in output.getvalue().splitlines())


class CommandLine(unittest.TestCase):
    def test_dac(self):
        currents = ideal_codes()
        currents[9] *= 1.021
        text = "".join(f"dac_ua_{code} = {current}\n" for code, current in enumerate(currents))
        folder, _ = write_file(self, "run.log", text)
        figures = run_main(folder, ["dac", "run.log"])
        self.assertEqual(figures, {"err_pct": "2.100", "worst_code": "9"})

    def test_dac_with_a_missing_code(self):
        text = "".join(f"dac_ua_{code} = {current}\n" for code, current in enumerate(ideal_codes()[:15]))
        folder, _ = write_file(self, "run.log", text)
        with self.assertRaises(MeasureError):
            run_main(folder, ["dac", "run.log"])

    def test_nonlinearity(self):
        text = "".join(f"{x} {10 * x + 0.1 * d}\n" for x, d in zip(range(5), DEVIATION))
        folder, _ = write_file(self, "dc_transfer.dat", text)
        self.assertEqual(run_main(folder, ["nonlinearity", "dc_transfer.dat"]), {"nonlin_pct": "1.2500"})

    def test_unknown_measurement(self):
        with self.assertRaises(MeasureError):
            measure.main(["jitter", "run.log"])

    def test_no_file(self):
        with self.assertRaises(MeasureError):
            measure.main(["dac"])


if __name__ == "__main__":
    unittest.main(verbosity=2)
