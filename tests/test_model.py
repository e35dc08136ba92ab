import os
import re
import shutil
import subprocess
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "model")


def figures(text):
    return {m.group(1): float(m.group(2))
            for m in re.finditer(r"^(\w+) = (\S+)$", text, re.MULTILINE)}


class Model(unittest.TestCase):
    """The real-number model in Icarus on hand-written parameter files, through the model bench's
    own testbench (benches/model_tb.sv)."""

    @classmethod
    def setUpClass(cls):
        cls.work = tempfile.mkdtemp()
        cls.vvp = os.path.join(cls.work, "model_tb.vvp")
        subprocess.run(["iverilog", "-g2012", "-o", cls.vvp,
                        os.path.join(ROOT, "benches", "model_tb.sv"),
                        os.path.join(ROOT, "rtl", "sram256_model.sv"),
                        os.path.join(ROOT, "rtl", "sram256_cal.sv")], check=True)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.work)

    def run_case(self, *arguments):
        return subprocess.run(["vvp", "-n", self.vvp, *arguments], stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True)

    def test_typical(self):
        result = self.run_case("+params=" + os.path.join(CASES, "typical.params"))
        self.assertEqual(result.returncode, 0, result.stdout)
        found = figures(result.stdout)
        self.assertEqual(found["model_errors"], 0)
        # 0.25 + 0.45 + 1.2 + 0.6 + 0.2 for a 1, 0.5 + 0.2 in place of 0.6 + 0.2 for a 0
        self.assertAlmostEqual(found["t_access_ns"], 2.70, delta=1e-3)
        self.assertAlmostEqual(found["t_access_sum_0_ns"], 2.60, delta=1e-3)
        # R1 at 1.54 V trips above code 4, R0 at 1.795 V never: TRIM = (15 + 4 + 1) >> 1
        self.assertEqual(found["c1"], 4)
        self.assertEqual(found["trim"], 10)
        # VREF(10) = 1.8 - 0.01215 - 5 * 0.0243 against (1.54 + 1.795) / 2
        self.assertAlmostEqual(found["ref_error_mv"], 1.15, delta=0.01)
        # 256 * 0.24 nA + 16 * 1.0 nA + 0.6 uA, and 161 uA in place of 0.6 active
        self.assertAlmostEqual(found["leak_ua"], 0.67744, delta=1e-4)
        self.assertAlmostEqual(found["active_ua"], 161.07744, delta=1e-3)

    def test_replica_offset_sign(self):
        high = figures(self.run_case("+params=" + os.path.join(CASES, "offset_high.params")).stdout)
        low = figures(self.run_case("+params=" + os.path.join(CASES, "offset_low.params")).stdout)
        self.assertEqual((high["c1"], high["trim"]), (6, 11))
        self.assertEqual((low["c1"], low["trim"]), (3, 9))

    def test_bad_files_fail(self):
        for case, says in [("missing_key", "missing key t_qbuf_0_ns"),
                           ("garbled", "not \"key value\""),
                           ("unknown_key", "unknown key t_rdfar_ns"),
                           ("repeated_key", "given twice"),
                           ("absent", "cannot open")]:
            result = self.run_case("+params=" + os.path.join(CASES, case + ".params"))
            self.assertNotEqual(result.returncode, 0, case)
            self.assertIn(says, result.stdout, case)
        result = self.run_case()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no +params", result.stdout)


if __name__ == "__main__":
    unittest.main()
