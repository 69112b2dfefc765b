"""Tests of the PRBS7 light generator."""

import os
import re
import subprocess
import sys
import tempfile
import unittest

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

SCRIPT = os.path.join(ROOT, "scripts", "prbs7_light.py")


# run the generator and return its exit code, output and file
def generate(test, *arguments):
    folder = tempfile.TemporaryDirectory()
    test.addCleanup(folder.cleanup)
    path = os.path.join(folder.name, "stimuli", "prbs7_light.spice")
    result = subprocess.run([sys.executable, SCRIPT, path, *arguments], capture_output=True, text=True)
    if not os.path.exists(path):
        return result, None
    with open(path) as handle:
        return result, handle.read()


# read the PWL points with the subcircuit's parameters set
def pwl_points(text, start, idle, peak):
    body = text[text.index("pwl(") + 4:text.index(")")]
    words = [word for line in body.splitlines() for word in line.split()[1:]]
    values = []
    for word in words:
        match = re.fullmatch(r"\{start\+(\d+)e-12\}", word)
        if match:
            values.append(start + int(match[1]) * 1e-12)
        elif word == "{ipeak}":
            values.append(peak)
        elif word == "{idle*ipeak}":
            values.append(idle * peak)
        elif word == "0":
            values.append(0.0)
        else:
            raise AssertionError(f"unexpected word {word}")
    return numpy.array(values[0::2]), numpy.array(values[1::2])


class Generator(unittest.TestCase):
    def test_subcircuit_and_layout(self):
        print("prbs7_light: 300 bits as a subcircuit on continuation lines")
        result, text = generate(self, "--bits", "300")
        self.assertEqual(result.returncode, 0, result.stderr)
        lines = text.splitlines()
        self.assertTrue(lines[0].startswith("* "))
        self.assertEqual(lines[1], ".subckt prbs7_light cathode junction ipeak=1m idle=0 start=0")
        self.assertEqual(lines[2], "ilight cathode junction pwl(")
        self.assertEqual(lines[-1], ".ends prbs7_light")
        data = lines[3:-1]
        self.assertTrue(all(line.startswith("+ ") for line in data))
        self.assertTrue(data[-1].endswith(" )"))
        self.assertEqual(sum(line.count(")") for line in data), 1)

    def test_times_rise_and_end_after_the_last_bit(self):
        _, text = generate(self, "--bits", "300")
        times, _ = pwl_points(text, 0, 0.5, 1e-3)
        self.assertTrue(numpy.all(numpy.diff(times) > 0))
        self.assertAlmostEqual(times[-1], 300 * measure.BIT_S, places=15)

    def test_light_follows_prbs7(self):
        print("prbs7_light: the light at every bit's middle is PRBS7, as the post script expects")
        _, text = generate(self, "--bits", "300")
        times, values = pwl_points(text, 10e-9, 0.5, 2e-3)
        time = numpy.arange(0, 10e-9 + 300 * measure.BIT_S, 10e-12)
        light = numpy.interp(time, times, values)
        self.assertAlmostEqual(measure.pattern_start(time, light), 10e-9, places=15)
        measure.check_light(time, light, 10e-9, 2e-3)
        self.assertEqual(light[0], 1e-3)

    def test_another_peak_is_refused(self):
        _, text = generate(self, "--bits", "300")
        times, values = pwl_points(text, 0, 0, 1e-3)
        time = numpy.arange(0, 300 * measure.BIT_S, 10e-12)
        with self.assertRaises(MeasureError):
            measure.check_light(time, numpy.interp(time, times, values), 0, 2e-3)

    def test_edges_take_100_ps(self):
        _, text = generate(self, "--bits", "300")
        times, values = pwl_points(text, 0, 0, 1.0)
        moving = numpy.nonzero(numpy.diff(values) != 0)[0]
        numpy.testing.assert_allclose(numpy.diff(times)[moving], measure.EDGE_S, rtol=1e-9)

    def test_too_few_bits(self):
        result, text = generate(self, "--bits", "1")
        self.assertNotEqual(result.returncode, 0)
        self.assertIsNone(text)

    def test_bits_not_a_number(self):
        result, text = generate(self, "--bits", "many")
        self.assertNotEqual(result.returncode, 0)
        self.assertIsNone(text)


if __name__ == "__main__":
    unittest.main(verbosity=2)
