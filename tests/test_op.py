"""Tests of the operating-point bench's finger finder and figures."""

import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import op  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "op")

# rows of the input sink and the limiter, once the core has them
INPUT_SINK = op.Device("input_sink", "tia_core", "nfet", "in", "vgl", "vss", "reported")
LIMITER = op.Device("limiter", "tia_core", "nfet", "in", "vk", "fs", "reported")


# read the cells of one test netlist
def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return op.read_cells(handle.read(), sorted(op.PATHS))


# finger names and signs found for one device
def found_names(cells, device):
    return [(finger.name, sign) for finger, sign in op.find_fingers(cells, device)]


class FindFingers(unittest.TestCase):
    def setUp(self):
        self.cells = read_case("cells.spice")
        self.devices = {device.name: device for device in op.DEVICES + [op.SWITCH]}

    def test_every_device_is_found(self):
        expected = {
            "load": [("x3", 1), ("x0", -1)],
            "sink": [("x5", 1), ("x6", -1)],
            "cascode": [("x9", 1), ("x7", -1)],
            "input": [("x1", -1)],
            "level_shift": [("x11", 1), ("x12", 1), ("x10", -1)],
            "input_sink": [("x15", 1)],
            "mlsb": [("xmlsb", 1)],
            "mn1c": [("xmn1c", 1)],
            "mn2c": [("xmn2c", 1)],
            "mn3c": [("xmn3c", 1)],
            "master": [("xmr", 1)],
            "copy1": [("xmn1", 1)],
            "copy2": [("xmn2", 1)],
            "copy3": [("xmn3", 1)],
            "switch": [("xmsw", 1)],
        }
        print("finding every device of the table in the test cells")
        self.assertEqual(sorted(expected), sorted(self.devices))
        for name, fingers in expected.items():
            with self.subTest(device=name):
                self.assertEqual(found_names(self.cells, self.devices[name]), fingers)

    def test_pfet_on_the_cascode_nets_is_not_the_cascode(self):
        cascode = [finger for finger, _ in op.find_fingers(self.cells, self.devices["cascode"])]
        self.assertNotIn("x8", [finger.name for finger in cascode])
        self.assertEqual({finger.kind for finger in cascode}, {"nfet"})

    def test_schematic_line_with_continuation(self):
        master = op.find_fingers(self.cells, self.devices["master"])[0][0]
        self.assertEqual(master, op.Finger("xmr", "nfet", "nr", "iref", "vss", "sky130_fd_pr__nfet_01v8", ("12", "2", "2")))

    def test_vector_name(self):
        load = op.find_fingers(self.cells, self.devices["load"])[0][0]
        self.assertEqual(op.vector(self.devices["load"], load, "vdsat"), "@m.xrx.xcore.x3.msky130_fd_pr__pfet_01v8[vdsat]")

    def test_missing_device_fails(self):
        print("refusing a core without its cascode")
        cells = read_case("missing_cascode.spice")
        with self.assertRaisesRegex(MeasureError, "cascode"):
            op.find_fingers(cells, self.devices["cascode"])

    def test_fingers_of_two_sizes_fail(self):
        cells = {"tia_core": [finger._replace(size=("4", "0.5", "")) if finger.name == "x9" else finger
                              for finger in self.cells["tia_core"]]}
        with self.assertRaisesRegex(MeasureError, "differ in size"):
            op.find_fingers(cells, self.devices["cascode"])

    def test_new_devices_need_one_row_each(self):
        print("finding the input sink and the limiter")
        cells = read_case("new_devices.spice")
        self.assertEqual(found_names(cells, INPUT_SINK), [("x15", 1)])
        self.assertEqual(found_names(cells, LIMITER), [("x16", -1)])
        with self.assertRaisesRegex(MeasureError, "limiter"):
            op.find_fingers(self.cells, LIMITER)


class ReadNetlist(unittest.TestCase):
    def test_cut_short_mosfet_fails(self):
        print("refusing a MOSFET line with three nodes")
        with self.assertRaisesRegex(MeasureError, "line 13: a MOSFET needs"):
            read_case("garbled.spice")

    def test_unclosed_quote_fails(self):
        with self.assertRaisesRegex(MeasureError, "line 9: cannot read the parameters"):
            read_case("unclosed_quote.spice")

    def test_unknown_element_fails(self):
        text = ".subckt tia_core in out\nB1 out 0 v=v(in)\n.ends\n"
        with self.assertRaisesRegex(MeasureError, "line 2: cannot read"):
            op.read_cells(text, ["tia_core"])

    def test_bare_mosfet_fails(self):
        text = ".subckt tia_core in out vss\nM1 out in vss vss nmos w=1 l=1\n.ends\n"
        with self.assertRaisesRegex(MeasureError, "line 2: cannot read"):
            op.read_cells(text, ["tia_core"])

    def test_missing_cell_fails(self):
        text = ".subckt tia_core in out\n.ends\n"
        with self.assertRaisesRegex(MeasureError, "no subcircuit bias_tree"):
            op.read_cells(text, ["bias_tree", "tia_core"])

    def test_cell_without_end_fails(self):
        text = ".subckt tia_core in out\nX1 out in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1\n"
        with self.assertRaisesRegex(MeasureError, "no .ends"):
            op.read_cells(text, ["tia_core"])

    def test_second_cell_of_the_same_name_fails(self):
        text = ".subckt tia_core in out\n.ends\n.subckt tia_core in out\n.ends\n"
        with self.assertRaisesRegex(MeasureError, "second subcircuit"):
            op.read_cells(text, ["tia_core"])

    def test_leading_continuation_fails(self):
        with self.assertRaisesRegex(MeasureError, "line 1: a continuation"):
            op.read_cells("+ w=1\n", ["tia_core"])


class Figures(unittest.TestCase):
    def test_margin_of_a_drawn_finger(self):
        self.assertAlmostEqual(op.margin_mv(0.5, 0.2, 1), 300.0)

    def test_margin_of_a_swapped_finger(self):
        # V_ds of a finger drawn from source to drain reads negative.
        self.assertAlmostEqual(op.margin_mv(-0.5, 0.2, -1), 300.0)
        self.assertAlmostEqual(op.margin_mv(0.5, 0.2, -1), -700.0)

    def test_margin_without_saturation_voltage_fails(self):
        with self.assertRaises(MeasureError):
            op.margin_mv(0.5, 0.0, 1)

    def test_worst_in_both_orders(self):
        first = op.Device("first", "tia_core", "nfet", "a", "b", "c", "stacked")
        second = op.Device("second", "tia_core", "nfet", "d", "e", "f", "stacked")
        devices = [first, second]
        self.assertEqual(op.worst_margin_mv({"first": 120.0, "second": 340.0}, devices), 120.0)
        self.assertEqual(op.worst_margin_mv({"first": 340.0, "second": 120.0}, devices), 120.0)

    def test_reported_device_is_not_judged(self):
        stacked = op.Device("stacked", "tia_core", "nfet", "a", "b", "c", "stacked")
        margins = {"stacked": 120.0, "input_sink": -400.0}
        self.assertEqual(op.worst_margin_mv(margins, [stacked, INPUT_SINK]), 120.0)
        with self.assertRaises(MeasureError):
            op.worst_margin_mv(margins, [INPUT_SINK])

    def test_copy_error_in_both_orders(self):
        self.assertAlmostEqual(op.copy_error_pct(10.0, [10.1, 9.7, 10.0]), 3.0)
        self.assertAlmostEqual(op.copy_error_pct(10.0, [9.7, 10.1, 10.0]), 3.0)
        self.assertAlmostEqual(op.copy_error_pct(10.0, [10.3, 9.9, 10.0]), 3.0)

    def test_copy_error_without_master_fails(self):
        with self.assertRaises(MeasureError):
            op.copy_error_pct(0.0, [1.0])

    def test_forward_gain(self):
        # 1 mV up at the input and 13 mV down at the output
        self.assertAlmostEqual(op.forward_gain(0.730, 0.730, 0.731, 0.717), 13.0)
        self.assertAlmostEqual(op.forward_gain(0.730, 0.730, 0.729, 0.743), 13.0)

    def test_forward_gain_without_step_fails(self):
        with self.assertRaises(MeasureError):
            op.forward_gain(0.730, 0.730, 0.730, 0.717)


# ngspice output holding every value that the test cells call for
def good_log(found, override=None):
    values = {name: 1e-6 for name in op.expected_names(found)}
    values.update({"dark_vin": 0.730, "dark_vout": 0.730, "dark_vc": 1.240, "dark_vbls": 0.616, "dark_supply": 4.6e-3,
                   "lit_vin": 0.7301, "lit_vout": 0.7286,
                   "dark_load_vds": 0.56, "dark_load_vdsat": 0.16,
                   "dark_input_vds": -0.42, "dark_input_vdsat": 0.07,
                   "dark_sink_vds": 0.45, "dark_sink_vdsat": 0.05,
                   "dark_cascode_vds": 0.82, "dark_cascode_vdsat": 0.10,
                   "dark_mlsb_vds": 1.18, "dark_mlsb_vdsat": 0.25,
                   "dark_mn1c_vds": 0.60, "dark_mn1c_vdsat": 0.16,
                   "dark_mn2c_vds": 0.60, "dark_mn2c_vdsat": 0.16,
                   "dark_mn3c_vds": 0.70, "dark_mn3c_vdsat": 0.16,
                   "dark_level_shift_id0": 300e-6, "dark_level_shift_id1": 330e-6, "dark_level_shift_id2": 350e-6,
                   "dark_master_id0": 25e-6, "dark_copy1_id0": 25.5e-6, "dark_copy2_id0": 24e-6,
                   "dark_copy3_id0": 25e-6, "test_switch_vds": 0.004, "test_switch_vdsat": 0.2})
    values.update(override or {})
    lines = ["Circuit: * operating point and headroom", "No. of Data Rows : 1"]
    lines += [f"{name} = {value:.12e}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


class ReadValues(unittest.TestCase):
    def setUp(self):
        cells = read_case("cells.spice")
        self.found = {device.name: op.find_fingers(cells, device) for device in op.DEVICES + [op.SWITCH]}
        self.expected = op.expected_names(self.found)

    def test_known_figures(self):
        print("reading figures from a known log")
        report = dict(op.figures(op.read_values(good_log(self.found), self.expected), self.found))
        self.assertAlmostEqual(report["load_margin_mv"], 400.0)
        self.assertAlmostEqual(report["input_margin_mv"], 350.0)
        self.assertAlmostEqual(report["sink_margin_mv"], 400.0)
        self.assertAlmostEqual(report["worst_margin_mv"], 350.0)
        self.assertAlmostEqual(report["level_shift_ua"], 980.0)
        self.assertAlmostEqual(report["copy_error_pct"], 4.0)
        self.assertAlmostEqual(report["a0"], 14.0)
        self.assertAlmostEqual(report["switch_margin_mv"], -196.0)
        self.assertAlmostEqual(report["vin_mv"], 730.0)
        self.assertAlmostEqual(report["supply_ma"], 4.6)
        self.assertNotIn("master_margin_mv", report)

    def test_worst_follows_the_least_stacked_margin(self):
        log = good_log(self.found, {"dark_mn2c_vds": 0.20})
        report = dict(op.figures(op.read_values(log, self.expected), self.found))
        self.assertAlmostEqual(report["worst_margin_mv"], 40.0)

    def test_missing_value_fails(self):
        log = "\n".join(line for line in good_log(self.found).splitlines() if not line.startswith("dark_cascode_vdsat"))
        with self.assertRaisesRegex(MeasureError, "no dark_cascode_vdsat"):
            op.read_values(log, self.expected)

    def test_error_fails(self):
        print("refusing a log with an ngspice error")
        log = good_log(self.found) + "Error: no such device or model name m.xrx.xcore.xmp.msky130_fd_pr__pfet_01v8\n"
        with self.assertRaisesRegex(MeasureError, "no such device"):
            op.read_values(log, self.expected)

    def test_transient_operating_point_fails(self):
        # transient_op.sp has a node with no path to ground, and ngspice still prints a value
        with open(os.path.join(CASES, "transient_op.log")) as handle:
            log = handle.read()
        with self.assertRaisesRegex(MeasureError, "Transient op started"):
            op.read_values(log, ["dark_vin"])

    def test_value_that_is_not_a_number_fails(self):
        log = good_log(self.found).replace("dark_vc = 1.240000000000e+00", "dark_vc = nan")
        with self.assertRaisesRegex(MeasureError, "dark_vc"):
            op.read_values(log, self.expected)

    def test_value_printed_twice_fails(self):
        log = good_log(self.found) + "dark_vin = 7.0e-01\n"
        with self.assertRaisesRegex(MeasureError, "twice"):
            op.read_values(log, self.expected)

    def test_deck_reads_every_expected_value(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "op.sp")
            op.write_deck(path, "header.spice", "cells.spice", self.found)
            with open(path) as handle:
                deck = handle.read()
        printed = [line.split()[1] for line in deck.splitlines() if line.startswith("print ")]
        self.assertEqual(sorted(printed), sorted(self.expected))
        self.assertIn("let dark_input_vds = @m.xrx.xcore.x1.msky130_fd_pr__nfet_01v8[vds]", deck)
        self.assertIn("let test_switch_vdsat = @m.xrx.xdac.xmsw.msky130_fd_pr__nfet_01v8[vdsat]", deck)


if __name__ == "__main__":
    unittest.main()
