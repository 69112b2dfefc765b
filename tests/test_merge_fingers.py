"""Cases of the finger merge that writes the simulated extraction of each drawn block"""

import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "merge_fingers.py")
CASE = os.path.join(ROOT, "tests", "cases", "merge", "fingers.spice")


def lines_of(text):
    return [line for line in text.split("\n") if line and not line.startswith("*")]


class MergeCases(unittest.TestCase):
    def merged(self, source):
        with tempfile.TemporaryDirectory(prefix="merge_") as folder:
            target = os.path.join(folder, "out.spice")
            done = subprocess.run([sys.executable, SCRIPT, source, target], capture_output=True, text=True)
            self.assertEqual(done.returncode, 0, done.stderr)
            with open(target) as handle:
                return handle.read(), done.stdout

    def test_parallel_fingers(self):
        text, printed = self.merged(CASE)
        self.assertIn("demo: 7 fingers on 4 lines", printed)
        self.assertTrue(text.startswith("* demo, extracted by Magic through signoff extract"))
        lines = lines_of(text)
        # X0, X1 and X7: the drain areas of X1 lie on net b, the group's source
        self.assertEqual(lines[1], "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1.6 pd=9.5 as=1.1 ps=7 w=6 nf=3 l=0.15")
        self.assertEqual(lines[2], "X2 a g b vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.4 ps=2.5 w=2 nf=1 l=0.5")
        self.assertEqual(lines[3], "X3 a g b vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.4 ps=2.5 w=1 nf=1 l=0.15")
        self.assertEqual(lines[4], "X4 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=3.9 pd=21.58 as=1501 ps=2784.48 w=20 nf=2 l=5")
        self.assertEqual(lines[5], "X6 a b sky130_fd_pr__res_high_po_1p41 l=51")
        self.assertEqual(lines[6], "C0 a vss 1.5f")
        self.assertEqual(lines[0], ".subckt demo a b g vdd vss")
        self.assertEqual(lines[-1], ".ends demo")

    def test_not_an_extraction(self):
        with tempfile.TemporaryDirectory(prefix="merge_") as folder:
            source = os.path.join(folder, "schematic.spice")
            with open(source, "w") as handle:
                handle.write("* a schematic\n.subckt demo a\n.ends demo\n")
            done = subprocess.run([sys.executable, SCRIPT, source, os.path.join(folder, "out.spice")], capture_output=True, text=True)
            self.assertNotEqual(done.returncode, 0)
            self.assertIn("does not start as signoff extract writes", done.stderr)


if __name__ == "__main__":
    unittest.main()
