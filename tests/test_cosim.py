"""Sequencer co-simulation cases"""

import os
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
LIBRARY_DIR = os.path.join(ROOT, "build", "cosim")
LIBRARY = os.path.join(LIBRARY_DIR, "selftest_cosim.so")


def report(message):
    print(f"test_cosim: {message}", file=sys.stderr, flush=True)


class CosimCases(unittest.TestCase):
    def run_case(self, name):
        # Check the tools and the library
        ngspice = shutil.which("ngspice")
        self.assertIsNotNone(ngspice, "ngspice is not on PATH")
        self.assertTrue(os.path.isfile(LIBRARY), f"{LIBRARY} is missing, run make cosim")
        deck = os.path.join(CASES, f"{name}.sp")
        self.assertTrue(os.path.isfile(deck), f"{deck} is missing")

        # Run the case in its own folder
        with tempfile.TemporaryDirectory(prefix=f"{name}_") as folder:
            shutil.copy(deck, folder)
            environment = dict(os.environ)
            search_path = environment.get("LD_LIBRARY_PATH")
            environment["LD_LIBRARY_PATH"] = LIBRARY_DIR + (os.pathsep + search_path if search_path else "")
            report(f"{name}: running ngspice in {folder}")
            result = subprocess.run(
                [ngspice, "-b", f"{name}.sp"],
                cwd=folder,
                env=environment,
                stdout=subprocess.PIPE,
                stderr=subprocess.STDOUT,
                text=True,
            )

        # Judge the run
        log = result.stdout.splitlines()
        report(f"{name}: ngspice exited with {result.returncode}")
        tail = "\n".join(log[-20:])
        self.assertEqual(result.returncode, 0, f"{name} exited with {result.returncode}:\n{tail}")
        passed = any(line.strip() == f"{name}: PASS" for line in log)
        self.assertTrue(passed, f"{name} printed no PASS line:\n{tail}")
        report(f"{name}: passed")

    def test_smoke(self):
        self.run_case("cosim_smoke")

    def test_stuck(self):
        self.run_case("cosim_stuck")


if __name__ == "__main__":
    unittest.main(verbosity=2)
