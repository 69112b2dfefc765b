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
