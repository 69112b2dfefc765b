"""Tests of the flow script's report parsing."""

import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "flow"))
import run_flow  # noqa: E402
from run_flow import FlowError  # noqa: E402

CASES = os.path.join(HERE, "cases", "flow")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


class RouteViolations(unittest.TestCase):
    def test_records_are_counted(self):
        self.assertEqual(run_flow.count_drc_violations(case("drc_two.rpt")), 2)

    def test_empty_report_is_clean(self):
        self.assertEqual(run_flow.count_drc_violations(""), 0)

    def test_record_without_box(self):
        with self.assertRaises(FlowError):
            run_flow.count_drc_violations(case("drc_no_box.rpt"))

    def test_foreign_text(self):
        with self.assertRaises(FlowError):
            run_flow.count_drc_violations(case("sta.log"))

    def test_last_count_of_the_log(self):
        self.assertEqual(run_flow.last_route_count(case("route.log")), 2)

    def test_log_without_count(self):
        with self.assertRaises(FlowError):
            run_flow.last_route_count(case("sta.log"))


class AntennaViolations(unittest.TestCase):
    def test_nets_are_counted(self):
        self.assertEqual(run_flow.count_antenna_nets(case("antenna_one.rpt")), 1)

    def test_empty_report_is_clean(self):
        self.assertEqual(run_flow.count_antenna_nets("\n"), 0)

    def test_net_without_violation(self):
        text = case("antenna_one.rpt").replace(" (VIOLATED)", "")
        with self.assertRaises(FlowError):
            run_flow.count_antenna_nets(text)

    def test_foreign_text(self):
        with self.assertRaises(FlowError):
            run_flow.count_antenna_nets(case("drc_two.rpt"))

    def test_last_count_of_the_log(self):
        self.assertEqual(run_flow.last_antenna_count(case("route.log")), 1)


class Violations(unittest.TestCase):
    def test_reports_and_log_agree(self):
        total = run_flow.violations(case("drc_two.rpt"), case("antenna_one.rpt"), case("route.log"))
        self.assertEqual(total, 3)

    def test_report_and_log_disagree(self):
        with self.assertRaises(FlowError):
            run_flow.violations("", case("antenna_one.rpt"), case("route.log"))

    def test_log_is_missing(self):
        with self.assertRaises(FlowError):
            run_flow.read_text(os.path.join(CASES, "no_such_route.log"))


class Slack(unittest.TestCase):
    def test_setup_and_hold(self):
        slacks = run_flow.worst_slacks(case("sta.log"))
        self.assertEqual(slacks["setup"], 13.4041)
        self.assertEqual(slacks["hold"], -0.0312)

    def test_missing_hold(self):
        with self.assertRaises(FlowError):
            run_flow.worst_slacks(case("sta_no_hold.log"))

    def test_unconstrained(self):
        with self.assertRaises(FlowError):
            run_flow.worst_slacks(case("sta_unconstrained.log"))

    def test_garbled_number(self):
        with self.assertRaises(FlowError):
            run_flow.worst_slacks(case("sta.log").replace("13.4041", "13.40.41"))

    def test_repeated_figure(self):
        with self.assertRaises(FlowError):
            run_flow.worst_slacks(case("sta.log") + "worst slack max 2.0\n")


class Constraints(unittest.TestCase):
    def test_clean_check(self):
        self.assertEqual(run_flow.constraint_problems(case("sta.log")), [])

    def test_unclocked_register(self):
        problems = run_flow.constraint_problems(case("sta_unclocked.log"))
        self.assertEqual(problems[0], "Warning: There is 1 unclocked register/latch pin.")

    def test_check_missing(self):
        with self.assertRaises(FlowError):
            run_flow.constraint_problems(case("sta_no_hold.log"))


class Derate(unittest.TestCase):
    def test_read_back(self):
        self.assertAlmostEqual(run_flow.derate_pct(case("derate.sdc")), 5.0, places=9)

    def test_read_back_by_delay_type(self):
        self.assertAlmostEqual(run_flow.derate_pct(case("derate_by_type.sdc")), 5.0, places=9)

    def test_nets_left_out(self):
        with self.assertRaises(FlowError):
            run_flow.derate_pct(case("derate_cells_only.sdc"))

    def test_uneven_sides(self):
        with self.assertRaises(FlowError):
            run_flow.derate_pct(case("derate_uneven.sdc"))

    def test_no_derate(self):
        with self.assertRaises(FlowError):
            run_flow.derate_pct("create_clock -name clk -period 20 [get_ports clk]\n")


if __name__ == "__main__":
    unittest.main()
