import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import flow_report  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "flow")


def case(name):
    return os.path.join(CASES, name)


def figures(route="route_clean.log", finish="finish_clean.rpt", slack="slack_slow_worse.rpt",
            drc="drc_clean.lyrdb", sdc="final_derated.sdc"):
    return flow_report.figures(case(route), case(finish), case(slack), case(drc), case(sdc))


class KnownAnswers(unittest.TestCase):
    def test_clean_flow(self):
        result = figures()
        self.assertEqual(result["violations"], 0)
        self.assertEqual(result["route_violations"], 0)
        self.assertEqual(result["antenna_violations"], 0)

    def test_last_route_and_antenna_counts_are_taken(self):
        result = figures(route="route_dirty.log")
        self.assertEqual(result["route_violations"], 7)
        self.assertEqual(result["antenna_violations"], 3)
        self.assertEqual(result["violations"], 10)

    def test_electrical_violations_add_up(self):
        result = figures(finish="finish_dirty.rpt")
        self.assertEqual(result["electrical_violations"], 6)
        self.assertEqual(result["violations"], 6)

    def test_drc_items_counted(self):
        result = figures(drc="drc_two.lyrdb")
        self.assertEqual(result["drc_violations"], 2)
        self.assertEqual(result["violations"], 2)

    def test_every_source_adds_to_violations(self):
        result = figures(route="route_dirty.log", finish="finish_dirty.rpt", drc="drc_two.lyrdb")
        self.assertEqual(result["violations"], 7 + 3 + 6 + 2)


class WorstOfCorners(unittest.TestCase):
    def test_slow_corner_worse_in_setup(self):
        result = figures(slack="slack_slow_worse.rpt")
        self.assertAlmostEqual(result["setup_slack_ns"], -0.125, places=6)
        self.assertAlmostEqual(result["hold_slack_ns"], 0.2106, places=6)

    def test_fast_corner_worse_in_setup(self):
        result = figures(slack="slack_fast_worse.rpt")
        self.assertAlmostEqual(result["setup_slack_ns"], -0.125, places=6)
        self.assertAlmostEqual(result["hold_slack_ns"], 0.2106, places=6)

    def test_setup_and_hold_not_swapped(self):
        result = figures(slack="slack_slow_worse.rpt")
        self.assertLess(result["setup_slack_ns"], 0)
        self.assertGreater(result["hold_slack_ns"], 0)


class BadInputsFail(unittest.TestCase):
    def assertFails(self, **files):
        with self.assertRaises(flow_report.ReportError):
            figures(**files)

    def test_missing_file(self):
        self.assertFails(slack="no_such_report.rpt")

    def test_route_count_garbled(self):
        self.assertFails(route="route_garbled.log")

    def test_antenna_counts_missing(self):
        self.assertFails(route="route_no_antenna.log")

    def test_electrical_count_missing(self):
        self.assertFails(finish="finish_garbled.rpt")

    def test_slack_corner_missing(self):
        self.assertFails(slack="slack_missing_corner.rpt")

    def test_slack_not_a_number(self):
        self.assertFails(slack="slack_garbled.rpt")

    def test_slack_untimed(self):
        self.assertFails(slack="slack_untimed.rpt")

    def test_slack_given_twice(self):
        self.assertFails(slack="slack_twice.rpt")

    def test_drc_truncated(self):
        self.assertFails(drc="drc_truncated.lyrdb")

    def test_drc_without_items(self):
        self.assertFails(drc="drc_no_items.lyrdb")

    def test_derate_missing(self):
        self.assertFails(sdc="final_no_derate.sdc")

    def test_empty_route_log(self):
        with tempfile.NamedTemporaryFile("w", suffix=".log") as empty:
            with self.assertRaises(flow_report.ReportError):
                flow_report.figures(empty.name, case("finish_clean.rpt"), case("slack_slow_worse.rpt"),
                                    case("drc_clean.lyrdb"), case("final_derated.sdc"))

    def test_command_exits_non_zero(self):
        code = flow_report.main(["flow_report.py", case("route_garbled.log"), case("finish_clean.rpt"),
                                 case("slack_slow_worse.rpt"), case("drc_clean.lyrdb"), case("final_derated.sdc")])
        self.assertNotEqual(code, 0)


if __name__ == "__main__":
    unittest.main()
