import io
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from unittest import mock

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import logic_bench  # noqa: E402
from measure import MeasureError  # noqa: E402

NAMES = ("checks", "failures")


# SUMMARY

class Summary(unittest.TestCase):
    def test_counts(self):
        text = "unit 0: searched code 0, best 0\nchecks = 120\nfailures = 3\nx.sv:9: $finish called\n"
        self.assertEqual(logic_bench.read_summary(text, NAMES), {"checks": 120, "failures": 3})

    def test_missing_line_fails(self):
        with self.assertRaises(MeasureError):
            logic_bench.read_summary("checks = 120\n", NAMES)
        with self.assertRaises(MeasureError):
            logic_bench.read_summary("", NAMES)

    def test_garbled_count_fails(self):
        for value in ("x", "-1", "2.5", "nan"):
            with self.assertRaises(MeasureError, msg=value):
                logic_bench.read_summary(f"checks = 10\nfailures = {value}\n", NAMES)

    def test_count_printed_twice_fails(self):
        with self.assertRaises(MeasureError):
            logic_bench.read_summary("checks = 10\nfailures = 0\nfailures = 2\n", NAMES)

    def test_no_checks_fails(self):
        with self.assertRaises(MeasureError):
            logic_bench.read_summary("checks = 0\nfailures = 0\n", NAMES)


# ICARUS

GOOD_BENCH = """module good;
    initial begin
        $display("checks = 5");
        $display("reset_unknown = 0");
        $display("failures = 2");
        $finish;
    end
endmodule
"""

SILENT_BENCH = """module silent;
    initial $finish;
endmodule
"""

BROKEN_BENCH = """module broken;
    initial begin
        $display("checks = 5")
    end
endmodule
"""


class Simulate(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.root = self.folder.name
        for name, text in (("good.sv", GOOD_BENCH), ("silent.sv", SILENT_BENCH), ("broken.sv", BROKEN_BENCH)):
            with open(os.path.join(self.root, name), "w") as handle:
                handle.write(text)

    def tearDown(self):
        self.folder.cleanup()

    def run_main(self, reset, logic):
        with mock.patch.object(logic_bench, "RESET_SOURCES", reset), \
             mock.patch.object(logic_bench, "LOGIC_SOURCES", logic), \
             mock.patch.dict(os.environ, {"SIGNOFF_DIR": self.root}), \
             mock.patch("os.getcwd", return_value=self.root), \
             redirect_stdout(io.StringIO()) as out, redirect_stderr(io.StringIO()):
            status = logic_bench.main()
        return status, out.getvalue()

    def test_figures_from_both_benches(self):
        status, out = self.run_main(("good.sv",), ("good.sv",))
        self.assertEqual(status, 0)
        self.assertIn("failures = 2\n", out)
        self.assertIn("reset_unknown = 0\n", out)

    def test_compile_error_fails(self):
        with self.assertRaises(MeasureError):
            logic_bench.simulate(self.root, self.root, "broken", ("broken.sv",))
        status, out = self.run_main(("good.sv",), ("broken.sv",))
        self.assertEqual(status, 1)
        self.assertNotIn("failures", out)

    def test_missing_source_fails(self):
        status, out = self.run_main(("absent.sv",), ("good.sv",))
        self.assertEqual(status, 1)
        self.assertNotIn("reset_unknown", out)

    def test_missing_summary_fails(self):
        status, out = self.run_main(("good.sv",), ("silent.sv",))
        self.assertEqual(status, 1)
        self.assertNotIn("failures", out)

    def test_missing_folder_fails(self):
        with mock.patch.dict(os.environ, {}, clear=True), redirect_stderr(io.StringIO()):
            self.assertEqual(logic_bench.main(), 1)


if __name__ == "__main__":
    unittest.main()
