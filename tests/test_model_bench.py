import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model  # noqa: E402

NETLIST = """* two subcircuits, only rcol read
.subckt other A B
C1 A B 1p
.ends other
.subckt rcol RD15 RDB15 SAE VREF rbl Q VDD VSS
X0 rbl RD15 x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
C0 RD15 VSS 2f
C1 RD15 RDB15 1.5f
C2 RD15 xc15_x 0.5f
C3 xc15_x xc15_q 9f
C4 SAE vss 10e-15
C5 rbl VREF 0.25f
C6 VSS RD15 1e-15
.ends rcol
"""


class ReadFigures(unittest.TestCase):
    def test_known_values(self):
        text = "noise line\nt_develop_ns = 0.669\n  dv_r1_v = 2.7e-01 \nother = 5\n"
        self.assertEqual(model.read_figures(text, ["t_develop_ns", "dv_r1_v"]),
                         {"t_develop_ns": 0.669, "dv_r1_v": 0.27})

    def test_missing_fails(self):
        with self.assertRaises(model.BenchError):
            model.read_figures("t_develop_ns = 0.669\n", ["t_develop_ns", "dv_r1_v"])

    def test_garbled_fails(self):
        for text in ["dv_r1_v = $&dv_r1_v\n", "dv_r1_v = nan\n", "dv_r1_v = 0.2 V\n", "dv_r1_v = inf\n"]:
            with self.assertRaises(model.BenchError, msg=text):
                model.read_figures(text, ["dv_r1_v"])

    def test_twice_fails(self):
        with self.assertRaises(model.BenchError):
            model.read_figures("dv_r1_v = 0.2\ndv_r1_v = 0.3\n", ["dv_r1_v"])


class CheckOutput(unittest.TestCase):
    def test_clean_passes(self):
        model.check_output("run", "Doing analysis at TEMP = 27\nt_q1 = 1.2e-08\n")

    def test_errors_fail(self):
        for text in ["Error: no such device xm1\n", "meas tran t_q1 when v(q15)=0.9 rise=1 failed!\n",
                     "Error(parse): unknown subckt\n", "t_q1: no such vector.\n"]:
            with self.assertRaises(model.BenchError, msg=text):
                model.check_output("run", text)


    def test_stepping_that_completes_passes(self):
        model.check_output("run", "Note: Starting dynamic gmin stepping\n"
                                  "Warning: Dynamic gmin stepping failed\n"
                                  "Note: Starting true gmin stepping\n"
                                  "Note: True gmin stepping completed\nt_q1 = 1.2e-08\n")

    def test_no_operating_point_fails(self):
        for text in ["Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\n"
                     "Warning: source stepping failed\nNote: Transient op started\n"
                     "Note: Transient op finished successfully\n",
                     "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n",
                     "Note: True gmin stepping completed\nWarning: Dynamic gmin stepping failed\n"]:
            with self.assertRaises(model.BenchError, msg=text):
                model.check_output("run", text)


class Capacitors(unittest.TestCase):
    def test_known_values(self):
        capacitors = model.subckt_capacitors(NETLIST, "rcol")
        self.assertEqual(len(capacitors), 7)
        self.assertAlmostEqual(capacitors[0][2], 2e-15, delta=1e-21)
        self.assertAlmostEqual(capacitors[4][2], 10e-15, delta=1e-21)

    def test_missing_subcircuit_fails(self):
        with self.assertRaises(model.BenchError):
            model.subckt_capacitors(NETLIST, "sa")

    def test_garbled_value_fails(self):
        with self.assertRaises(model.BenchError):
            model.subckt_capacitors(NETLIST.replace("0.25f", "0.25q"), "rcol")
        with self.assertRaises(model.BenchError):
            model.subckt_capacitors(NETLIST.replace("C5 rbl VREF 0.25f", "C5 rbl"), "rcol")

    def test_unterminated_fails(self):
        with self.assertRaises(model.BenchError):
            model.subckt_capacitors(NETLIST.replace(".ends rcol", ""), "rcol")

    def test_numbers(self):
        self.assertAlmostEqual(model.spice_number("1.5f"), 1.5e-15, delta=1e-24)
        self.assertAlmostEqual(model.spice_number("2meg"), 2e6)
        self.assertAlmostEqual(model.spice_number("3.3e-16"), 3.3e-16, delta=1e-25)
        with self.assertRaises(ValueError):
            model.spice_number("1.5x")


class ColumnWire(unittest.TestCase):
    def wire(self):
        text = model.column_wire(model.subckt_capacitors(NETLIST, "rcol"),
                                 ["RD15", "RDB15", "SAE", "VREF", "RBL", "Q", "VDD", "VSS"])
        values = {}
        for line in text.splitlines():
            words = line.split()
            if words and words[0].startswith("C"):
                values[(words[1], words[2])] = float(words[3])
        return text, values

    def test_ports_and_sums(self):
        text, values = self.wire()
        self.assertIn(".subckt columnwire RD15 RDB15 SAE VREF RBL Q VDD VSS", text)
        # to ground: 2f + 1f direct, and 0.5f to a net that is not a port
        self.assertAlmostEqual(values[("RD15", "VSS")], 3.5e-15, delta=1e-21)
        self.assertAlmostEqual(values[("RD15", "RDB15")], 1.5e-15, delta=1e-21)
        self.assertAlmostEqual(values[("RBL", "VREF")], 0.25e-15, delta=1e-21)
        self.assertAlmostEqual(values[("SAE", "VSS")], 10e-15, delta=1e-21)
        # between two nets that are not ports: left out
        self.assertEqual(len(values), 4)

    def test_no_capacitance_fails(self):
        with self.assertRaises(model.BenchError):
            model.column_wire([("a", "b", 1e-15)], ["RD15", "VSS"])


class Worst(unittest.TestCase):
    def test_both_orders(self):
        self.assertEqual(model.worst([2.8, 2.6, 2.7, 2.5]), 2.8)
        self.assertEqual(model.worst([2.5, 2.7, 2.6, 2.8]), 2.8)

    def test_empty_fails(self):
        with self.assertRaises(model.BenchError):
            model.worst([])


class AccessError(unittest.TestCase):
    def test_known_values(self):
        self.assertAlmostEqual(model.access_error_pct(2.2, 2.0), 10.0)
        self.assertAlmostEqual(model.access_error_pct(1.8, 2.0), 10.0)
        self.assertAlmostEqual(model.access_error_pct(4.0, 2.0), 100.0)
        self.assertAlmostEqual(model.access_error_pct(2.0, 4.0), 50.0)

    def test_not_positive_fails(self):
        for model_ns, transistors_ns in [(2.0, 0.0), (0.0, 2.0), (-2.0, 2.0), (2.0, -2.0)]:
            with self.assertRaises(model.BenchError):
                model.access_error_pct(model_ns, transistors_ns)


class Params(unittest.TestCase):
    def test_written_in_order(self):
        import tempfile
        figures = {key: float(index) for index, key in enumerate(model.KEYS)}
        with tempfile.TemporaryDirectory() as work:
            path = os.path.join(work, "p")
            model.write_params(path, figures, "# generated\n")
            with open(path) as source:
                lines = source.read().splitlines()
        self.assertEqual(lines[0], "# generated")
        self.assertEqual(lines[1:], [f"{key} {index:.6g}" for index, key in enumerate(model.KEYS)])

    def test_missing_figure_fails(self):
        import tempfile
        figures = {key: 1.0 for key in model.KEYS[1:]}
        with tempfile.TemporaryDirectory() as work:
            with self.assertRaises(KeyError):
                model.write_params(os.path.join(work, "p"), figures, "")

    def test_keys_match_the_model(self):
        with open(os.path.join(ROOT, "rtl", "sram256_model.sv")) as source:
            text = source.read()
        start = text.index("key_name [KEYS] = '{")
        listed = text[start:text.index("};", start)]
        self.assertEqual([word.strip('"') for word in listed.split("{", 1)[1].replace(",", " ").split()],
                         model.KEYS)


if __name__ == "__main__":
    unittest.main()
