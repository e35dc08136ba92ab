import os
import shutil
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc"))
import plots  # noqa: E402

BUTTERFLY = os.path.join(ROOT, "tests", "cases", "butterfly")
V = 1.62


def write_dat(path, names, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{x:.6e}" for x in row) + "\n")


def snm_folder(cases):
    """A run folder whose snm bench holds one run for each (name, case of tests/cases/butterfly)."""
    run = tempfile.mkdtemp()
    snm = os.path.join(run, "spec", "snm")
    os.makedirs(snm)
    for name, case in cases:
        shutil.copytree(os.path.join(BUTTERFLY, case), os.path.join(snm, name))
    return run


class Waveforms(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.path = os.path.join(self.folder, "macro.dat")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_window_and_columns(self):
        # a ramp a(t) = t, b(t) = -2t: the window [3, 6] keeps t = 3..6, each column its own values
        write_dat(self.path, ["v(a)", "v(b)"], [(t, t, -2 * t) for t in range(20)])
        time, values = plots.read_waveforms(self.path, ["v(b)", "v(a)"], 3, 16)
        self.assertEqual(time[0], 3)
        self.assertEqual(time[-1], 16)
        self.assertEqual(values["v(a)"][0], 3)
        self.assertEqual(values["v(b)"][-1], -32)

    def test_missing_file(self):
        with self.assertRaises(plots.PlotError):
            plots.read_waveforms(self.path, ["v(a)"])

    def test_missing_column(self):
        write_dat(self.path, ["v(a)"], [(t, t) for t in range(20)])
        with self.assertRaises(plots.PlotError):
            plots.read_waveforms(self.path, ["v(a)", "v(xm.rd1)"])

    def test_garbled_line(self):
        write_dat(self.path, ["v(a)"], [(t, t) for t in range(20)])
        with open(self.path, "a") as handle:
            handle.write("2.1e1 x\n")
        with self.assertRaises(plots.PlotError):
            plots.read_waveforms(self.path, ["v(a)"])

    def test_short_line(self):
        write_dat(self.path, ["v(a)", "v(b)"], [(t, t, t) for t in range(20)])
        with open(self.path, "a") as handle:
            handle.write("2.1e1 1.0\n")
        with self.assertRaises(plots.PlotError):
            plots.read_waveforms(self.path, ["v(a)"])

    def test_empty_window(self):
        write_dat(self.path, ["v(a)"], [(t, t) for t in range(20)])
        with self.assertRaises(plots.PlotError):
            plots.read_waveforms(self.path, ["v(a)"], 100, 200)


class WorstSnm(unittest.TestCase):
    def test_worst_both_orders(self):
        # step_sym has an SNM of 810 mV, pwl_sym 648 mV: the worst is pwl_sym under either name
        for cases, worst in (([("a", "step_sym"), ("b", "pwl_sym")], "b"),
                             ([("a", "pwl_sym"), ("b", "step_sym")], "a")):
            run = snm_folder(cases)
            try:
                runs = plots.snm_runs(os.path.join(run, "spec", "snm"))
                self.assertEqual(plots.worst_run(runs), worst)
                self.assertAlmostEqual(runs[worst], 0.648, places=6)
            finally:
                shutil.rmtree(run)

    def test_worst_of_two_values(self):
        self.assertEqual(plots.worst_run({"x": 0.5, "y": 0.4}), "y")
        self.assertEqual(plots.worst_run({"x": 0.4, "y": 0.5}), "x")

    def test_spoilt_run_fails(self):
        run = snm_folder([("a", "step_sym"), ("b", "garbled")])
        try:
            with self.assertRaises(plots.PlotError):
                plots.snm_runs(os.path.join(run, "spec", "snm"))
        finally:
            shutil.rmtree(run)

    def test_missing_folder_fails(self):
        with self.assertRaises(plots.PlotError):
            plots.snm_runs(os.path.join(ROOT, "tests", "cases", "no_such_run"))


class Square(unittest.TestCase):
    def curves(self, case):
        folder = os.path.join(BUTTERFLY, case)
        return [plots.butterfly.read_curve(os.path.join(folder, f"hold_{f}.dat")) for f in ("fq", "fqb")]

    def test_ideal_steps(self):
        # steps at V/2: each lobe's square has side V/2, one at (0, V/2), the other at (V/2, 0)
        fq, fqb = self.curves("step_sym")
        corners = []
        for sign in (1, -1):
            corner, side = plots.largest_square(fq, fqb, sign)
            self.assertAlmostEqual(side, V / 2, places=6)
            corners.append((round(corner[0], 6), round(corner[1], 6)))
        self.assertEqual(sorted(corners), [(0.0, round(V / 2, 6)), (round(V / 2, 6), 0.0)])

    def test_side_equals_measurement(self):
        fq, fqb = self.curves("step_asym_ab")
        positive, negative = plots.butterfly.lobes(fq, fqb)
        self.assertAlmostEqual(plots.largest_square(fq, fqb, 1)[1], positive, places=9)
        self.assertAlmostEqual(plots.largest_square(fq, fqb, -1)[1], negative, places=9)
        self.assertNotAlmostEqual(positive, negative, places=3)


class MissingRun(unittest.TestCase):
    def test_no_run_folder(self):
        self.assertEqual(plots.main(["plots.py", os.path.join(ROOT, "no_such_run"), ROOT]), 1)

    def test_no_macro_folder(self):
        run = tempfile.mkdtemp()
        try:
            with self.assertRaises(plots.PlotError):
                plots.read_data(run, False)
            with self.assertRaises(plots.PlotError):
                plots.calibration_data(run, "tt")
        finally:
            shutil.rmtree(run)

    def test_rd_missing_fails(self):
        run = tempfile.mkdtemp()
        folder = os.path.join(run, "spec", "macro", "ss")
        os.makedirs(folder)
        start = plots.rise(plots.READ_CYCLES[0]) - 2e-9
        rows = [(start + k * 1e-10,) + (1.0,) * len(plots.READ_SIGNALS) for k in range(300)]
        write_dat(os.path.join(folder, "macro.dat"), plots.READ_SIGNALS, rows)
        try:
            with self.assertRaises(plots.PlotError):
                plots.read_data(run, False)
            # the window: 1 ns before the rise of cycle 31 to the rise of cycle 33, 21 ns at 0.1 ns
            self.assertEqual(len(plots.read_data(run, True)[0]), 211)
        finally:
            shutil.rmtree(run)


if __name__ == "__main__":
    unittest.main()
