"""Tests of the window threshold measurement."""

import contextlib
import io
import os
import sys
import tempfile
import unittest

import numpy

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import window  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "window")

# bench current in the window bench's steps, and a core falling 2 mV/uA
CURRENT = numpy.arange(0, 100.1e-6, 2e-6)
SLOPE = 2000.0


# write a wrdata file of vc, vc_hi and vc_lo with the replicas at given units
def sweep_file(test, high_units, low_units, current=CURRENT):
    vc = 1.2 - SLOPE * current
    vc_high = numpy.full_like(current, 1.2 - SLOPE * high_units * 6.25e-6)
    vc_low = numpy.full_like(current, 1.2 - SLOPE * low_units * 6.25e-6)
    folder = tempfile.TemporaryDirectory()
    test.addCleanup(folder.cleanup)
    path = os.path.join(folder.name, "window.dat")
    with open(path, "w") as handle:
        for row in zip(current, vc, current, vc_high, current, vc_low):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")
    return path


class Crossing(unittest.TestCase):
    def test_crossing_between_points(self):
        print("window: a fall through zero at 25 uA, between two points")
        crossing = window.crossing(CURRENT, 0.05 - SLOPE * CURRENT, "test")
        self.assertAlmostEqual(crossing / 25e-6, 1, places=9)

    def test_crossing_on_a_point(self):
        crossing = window.crossing(CURRENT, 0.04 - SLOPE * CURRENT, "test")
        self.assertAlmostEqual(crossing / 20e-6, 1, places=9)

    def test_rising_difference_is_refused(self):
        print("window: vc starting below its replica is refused")
        with self.assertRaises(MeasureError):
            window.crossing(CURRENT, SLOPE * CURRENT - 0.05, "test")

    def test_no_crossing(self):
        with self.assertRaises(MeasureError):
            window.crossing(CURRENT, 0.5 - SLOPE * CURRENT, "test")

    def test_two_crossings(self):
        difference = 0.05 - SLOPE * CURRENT
        difference[30] = 0.01
        with self.assertRaisesRegex(MeasureError, "3 times"):
            window.crossing(CURRENT, difference, "test")

    def test_current_not_rising(self):
        with self.assertRaises(MeasureError):
            window.crossing(CURRENT[::-1], 0.05 - SLOPE * CURRENT, "test")

    def test_unequal_lengths(self):
        with self.assertRaises(MeasureError):
            window.crossing(CURRENT, 0.05 - SLOPE * CURRENT[:-1], "test")


class ThresholdError(unittest.TestCase):
    def test_centred(self):
        self.assertEqual(window.threshold_error(3.5, 11.5), 0)

    def test_high_threshold_worse(self):
        print("window: the worse threshold is taken, the high one first")
        self.assertAlmostEqual(window.threshold_error(2.84, 11.3), 0.66, places=12)

    def test_low_threshold_worse(self):
        self.assertAlmostEqual(window.threshold_error(3.3, 12.16), 0.66, places=12)


class Thresholds(unittest.TestCase):
    def test_centred_sweep(self):
        print("window: replicas at 3.5 and 11.5 units read 3.5 and 11.5")
        high, low = window.thresholds(sweep_file(self, 3.5, 11.5))
        self.assertAlmostEqual(high, 3.5, places=6)
        self.assertAlmostEqual(low, 11.5, places=6)

    def test_unit_of_the_dac(self):
        # A factor of 2 in the unit would read 7 as 3.5 or 14.
        high, low = window.thresholds(sweep_file(self, 7.0, 13.0))
        self.assertAlmostEqual(high, 7.0, places=6)
        self.assertAlmostEqual(low, 13.0, places=6)

    def test_low_replica_out_of_reach(self):
        print("window: a sweep that never reaches the low replica is refused")
        with self.assertRaises(MeasureError):
            window.thresholds(sweep_file(self, 3.5, 17.0))

    def test_swapped_columns_are_refused(self):
        print("window: vc and vc_hi swapped in the file are refused")
        path = sweep_file(self, 3.5, 11.5)
        with open(path) as handle:
            rows = [line.split() for line in handle]
        for row in rows:
            row[1], row[3] = row[3], row[1]
        with open(path, "w") as handle:
            handle.write("\n".join(" ".join(row) for row in rows) + "\n")
        with self.assertRaisesRegex(MeasureError, "starts at or below the high"):
            window.thresholds(path)

    def test_different_sweeps_are_refused(self):
        path = sweep_file(self, 3.5, 11.5)
        with open(path) as handle:
            rows = [line.split() for line in handle]
        rows[4][2] = "9.0e-06"
        with open(path, "w") as handle:
            handle.write("\n".join(" ".join(row) for row in rows) + "\n")
        with self.assertRaisesRegex(MeasureError, "different sweeps"):
            window.thresholds(path)

    def test_garbled_file(self):
        print("window: a garbled sweep is refused")
        with self.assertRaises(MeasureError):
            window.thresholds(os.path.join(CASES, "garbled.dat"))

    def test_missing_file(self):
        with self.assertRaises(MeasureError):
            window.thresholds(os.path.join(CASES, "no_such_file.dat"))

    def test_printed_figures(self):
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            window.main([sweep_file(self, 2.84, 11.3)])
        lines = output.getvalue().splitlines()
        self.assertEqual([line.split(" = ")[0] for line in lines],
                         ["threshold_hi_units", "threshold_lo_units", "threshold_err_units"])
        self.assertAlmostEqual(float(lines[0].split(" = ")[1]), 2.84, places=3)
        self.assertAlmostEqual(float(lines[2].split(" = ")[1]), 0.66, places=3)


if __name__ == "__main__":
    unittest.main()
