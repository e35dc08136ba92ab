import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import calbench  # noqa: E402

OUTPUT = os.path.join(ROOT, "tests", "cases", "calbench_output")
LINES = os.path.join(ROOT, "tests", "cases", "calbench_lines")


def output(name):
    with open(os.path.join(OUTPUT, name)) as f:
        return f.read()


class ParseRun(unittest.TestCase):
    def test_clean_run(self):
        run = calbench.parse_run(output("clean.log"))
        self.assertEqual(run["failures"], 0)
        self.assertAlmostEqual(run["cycles"], 9.95)
        self.assertEqual(run["reset_unknowns"], 0)

    def test_failing_run(self):
        run = calbench.parse_run(output("failing.log"))
        self.assertEqual(run["failures"], 3)
        self.assertAlmostEqual(run["cycles"], 9.40)
        self.assertEqual(run["reset_unknowns"], 16)
        self.assertEqual(run["reset_unknowns_logic"], 1)


class Combine(unittest.TestCase):
    def test_sums_and_worst_in_both_orders(self):
        clean = calbench.parse_run(output("clean.log"))
        failing = calbench.parse_run(output("failing.log"))
        for runs in ([clean, failing], [failing, clean]):
            result = calbench.combine(runs)
            self.assertEqual(result["failures"], 3)
            self.assertAlmostEqual(result["cycles"], 9.95)
            self.assertEqual(result["reset_unknowns"], 16)
            self.assertEqual(result["reset_unknowns_logic"], 1)

    def test_failures_add_over_runs(self):
        failing = calbench.parse_run(output("failing.log"))
        self.assertEqual(calbench.combine([failing, failing])["failures"], 6)

    def test_no_run_fails(self):
        with self.assertRaises(calbench.BenchError):
            calbench.combine([])


class BadOutputFails(unittest.TestCase):
    def test_unfinished(self):
        with self.assertRaises(calbench.BenchError):
            calbench.parse_run(output("unfinished.log"))

    def test_figure_missing(self):
        with self.assertRaises(calbench.BenchError):
            calbench.parse_run(output("no_cycles.log"))

    def test_not_a_number(self):
        with self.assertRaises(calbench.BenchError):
            calbench.parse_run(output("not_a_number.log"))

    def test_printed_twice(self):
        with self.assertRaises(calbench.BenchError):
            calbench.parse_run(output("twice.log"))

    def test_no_timed_calibration(self):
        with self.assertRaises(calbench.BenchError):
            calbench.parse_run(output("untimed.log"))

    def test_empty(self):
        with self.assertRaises(calbench.BenchError):
            calbench.parse_run("")


class CaseExpectations(unittest.TestCase):
    def test_good_line(self):
        values = calbench.expectations(os.path.join(LINES, "good.params"))
        self.assertEqual(values, {"vdd": "1.8", "c1": "4", "c0": "15", "trim": "10"})

    def test_bad_lines(self):
        for name in ("no_line", "wrong_order", "out_of_range", "not_a_number", "twice"):
            with self.subTest(name=name):
                with self.assertRaises(calbench.BenchError):
                    calbench.expectations(os.path.join(LINES, name + ".params"))

    def test_missing_file(self):
        with self.assertRaises(OSError):
            calbench.expectations(os.path.join(LINES, "no_such_case.params"))


if __name__ == "__main__":
    unittest.main()
