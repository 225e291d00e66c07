"""Tests of the flow script's parsing of the router's log and OpenROAD's timing reports."""

import os
import sys
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from flow import run  # noqa: E402
from flow.run import FlowError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


class RouteViolations(unittest.TestCase):
    def test_last_pass_of_a_clean_route(self):
        self.assertEqual(run.route_violations(case("flow_route_clean.log")), 0)

    def test_last_count_after_a_reroute(self):
        # 57 first and largest, 0 smallest, 2 last
        self.assertEqual(run.route_violations(case("flow_route_rerouted.log")), 2)

    def test_no_count_fails(self):
        with self.assertRaises(FlowError):
            run.route_violations(case("flow_route_no_count.log"))

    def test_garbled_count_fails(self):
        with self.assertRaises(FlowError):
            run.route_violations(case("flow_route_garbled.log"))

    def test_empty_log_fails(self):
        with self.assertRaises(FlowError):
            run.route_violations("")


class WorstSlack(unittest.TestCase):
    def test_setup_and_hold(self):
        report = case("flow_timing_met.log")
        self.assertEqual(run.worst_slack(report, "max"), 5.7827)
        self.assertEqual(run.worst_slack(report, "min"), 0.3459)

    def test_negative_slack_stays_negative(self):
        report = case("flow_timing_negative.log")
        self.assertEqual(run.worst_slack(report, "max"), -0.0413)
        self.assertEqual(run.worst_slack(report, "min"), -1.25)

    def test_missing_hold_report_fails(self):
        report = case("flow_timing_no_hold.log")
        self.assertEqual(run.worst_slack(report, "max"), 5.7827)
        with self.assertRaises(FlowError):
            run.worst_slack(report, "min")

    def test_garbled_number_fails(self):
        report = case("flow_timing_garbled.log")
        with self.assertRaises(FlowError):
            run.worst_slack(report, "max")

    def test_unconstrained_infinity_fails(self):
        with self.assertRaises(FlowError):
            run.worst_slack(case("flow_timing_garbled.log"), "min")

    def test_two_reports_fail(self):
        report = case("flow_timing_met.log") + case("flow_timing_negative.log")
        with self.assertRaises(FlowError):
            run.worst_slack(report, "max")


class Annotation(unittest.TestCase):
    def test_fully_annotated(self):
        self.assertEqual(run.unannotated_drivers(case("flow_timing_met.log")), 0)

    def test_both_kinds_count(self):
        self.assertEqual(run.unannotated_drivers(case("flow_timing_unannotated.log")), 4)

    def test_missing_report_fails(self):
        with self.assertRaises(FlowError):
            run.unannotated_drivers("worst slack max 5.7827\nworst slack min 0.3459\n")


class FlowSettings(unittest.TestCase):
    def test_liberty_list(self):
        output = "SLOW_LIB_FILES: /lib/cells_slow.lib /lib/macro_slow.lib \n"
        self.assertEqual(run.make_variable(output, "SLOW_LIB_FILES"),
                         ["/lib/cells_slow.lib", "/lib/macro_slow.lib"])

    def test_other_variable_is_not_taken(self):
        with self.assertRaises(FlowError):
            run.make_variable("FAST_LIB_FILES: /lib/cells_fast.lib\n", "SLOW_LIB_FILES")

    def test_empty_variable_fails(self):
        with self.assertRaises(FlowError):
            run.make_variable("FAST_LIB_FILES: \n", "FAST_LIB_FILES")

    def test_missing_flow_home_fails(self):
        with mock.patch.dict(os.environ, {"FLOW_HOME": "/nonexistent/flow"}):
            with self.assertRaises(FlowError):
                run.flow_home()


if __name__ == "__main__":
    unittest.main()
