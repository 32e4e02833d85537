import io
import os
import re
import sys
import unittest
from contextlib import redirect_stderr, redirect_stdout
from unittest import mock

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import search_bench  # noqa: E402
from measure import MeasureError  # noqa: E402

NOMINAL = [2e-3 * (1 << bit) for bit in range(5)]


# CODE ARITHMETIC

class OutputAndBestCode(unittest.TestCase):
    def test_mid_code_gives_the_offset(self):
        self.assertAlmostEqual(search_bench.output_at(16, 5e-3, NOMINAL), 5e-3)
        self.assertAlmostEqual(search_bench.output_at(0, 5e-3, NOMINAL), -27e-3)
        self.assertAlmostEqual(search_bench.output_at(31, 5e-3, NOMINAL), 35e-3)

    def test_positive_offset_needs_a_lower_code(self):
        self.assertEqual(search_bench.best_codes(10e-3, NOMINAL), [11])
        self.assertEqual(search_bench.best_codes(-10e-3, NOMINAL), [21])

    def test_exact_tie_gives_both_codes(self):
        self.assertEqual(search_bench.best_codes(-1e-3, NOMINAL), [16, 17])

    def test_reach(self):
        low, high = search_bench.reach(NOMINAL)
        self.assertAlmostEqual(low, -30e-3)
        self.assertAlmostEqual(high, 32e-3)


class CodeError(unittest.TestCase):
    def test_one_step_off_inside_the_range(self):
        error, best, residual = search_bench.code_error(10, 10e-3, NOMINAL)
        self.assertEqual((error, best), (1, 11))
        self.assertAlmostEqual(residual, 0.0)

    def test_distance_counts_in_codes(self):
        error, best, _ = search_bench.code_error(14, 10e-3, NOMINAL)
        self.assertEqual((error, best), (3, 11))

    def test_residual_past_the_end_in_nominal_steps(self):
        error, best, residual = search_bench.code_error(31, -32e-3, NOMINAL)
        self.assertEqual(best, 31)
        self.assertAlmostEqual(error, 1.0)
        self.assertAlmostEqual(residual, 1.0)

    def test_half_width_msb_fails_by_its_residual(self):
        half = NOMINAL[:4] + [16e-3]
        error, best, residual = search_bench.code_error(0, 32e-3, half)
        self.assertEqual(best, 0)
        self.assertAlmostEqual(residual, 8.0)
        self.assertAlmostEqual(error, 8.0)

    def test_tie_takes_the_nearer_best_code(self):
        error, best, _ = search_bench.code_error(17, -1e-3, NOMINAL)
        self.assertAlmostEqual(error, 0.5)
        self.assertEqual(best, 17)
        error, best, _ = search_bench.code_error(15, -1e-3, NOMINAL)
        self.assertAlmostEqual(error, 1.0)
        self.assertEqual(best, 16)

    def test_code_outside_the_dac_fails(self):
        with self.assertRaises(MeasureError):
            search_bench.code_error(32, 0.0, NOMINAL)


class Figures(unittest.TestCase):
    def test_worst_in_either_order(self):
        offsets = [10e-3, -10e-3]
        forward = search_bench.search_figures(offsets, [11, 24], NOMINAL)
        backward = search_bench.search_figures(offsets[::-1], [24, 11], NOMINAL)
        for figures in (forward, backward):
            self.assertEqual(figures["code_error_lsb"], 3)
            self.assertAlmostEqual(figures["worst_offset_mv"], -10.0)
            self.assertEqual(figures["worst_code"], 24)
            self.assertEqual(figures["worst_best_code"], 21)
            self.assertEqual(figures["code_miss_max"], 3)

    def test_unequal_lengths_fail(self):
        with self.assertRaises(MeasureError):
            search_bench.search_figures([0.0, 1e-3], [16], NOMINAL)
        with self.assertRaises(MeasureError):
            search_bench.search_figures([], [], NOMINAL)

    def test_grid_spans_the_range(self):
        grid = search_bench.offsets()
        self.assertEqual(len(grid), search_bench.POINTS)
        self.assertAlmostEqual(grid[0], -32e-3)
        self.assertAlmostEqual(grid[-1], 32e-3)
        self.assertLessEqual(grid[1] - grid[0], 0.25e-3 + 1e-12)


class Defaults(unittest.TestCase):
    def test_records_and_testbenches_use_the_models_defaults(self):
        root = os.path.join(os.path.dirname(__file__), "..")

        def default(path, name):
            with open(os.path.join(root, path)) as handle:
                match = re.search(r"parameter real\s+%s\s*=\s*([-0-9.eE+]+)" % name, handle.read())
            self.assertIsNotNone(match, f"{name} in {path}")
            return float(match.group(1))

        threshold = default("model/pisvga_model.sv", "comparator_offset_v")
        noise = default("model/pisvga_model.sv", "noise_density")
        self.assertEqual(search_bench.THRESHOLD, threshold)
        self.assertEqual(search_bench.NOISE, noise)
        for path in ("tb/pisvga_search_tb.sv", "tb/pisvga_trim_unit.sv"):
            self.assertEqual(default(path, "THRESHOLD"), threshold)
            self.assertEqual(default(path, "NOISE"), noise)


# RECORDS

class Records(unittest.TestCase):
    def test_histogram_bins_the_signed_residual(self):
        # Left at the searched code: -1.4 mV, +0.2 mV, +0.2 mV and +9 mV
        bins = search_bench.residual_histogram([-1.4e-3, 0.2e-3, 2.2e-3, 9e-3], [16, 16, 15, 16], NOMINAL)
        counts = {(round(low * 1e3, 3), round(high * 1e3, 3)): count for low, high, count in bins if count}
        self.assertEqual(counts, {(-1.5, -1.0): 1, (0.0, 0.5): 2, (5.0, float("inf")): 1})
        self.assertEqual(sum(count for _, _, count in bins), 4)
        self.assertEqual(len(bins), 22)

    def test_histogram_open_bin_below(self):
        bins = search_bench.residual_histogram([-40e-3], [31], NOMINAL)
        self.assertEqual(bins[0][2], 1)
        self.assertEqual(bins[0][0], float("-inf"))

    def test_distance_counts(self):
        counts = search_bench.distance_counts([10e-3, 10e-3, 10e-3, 10e-3], [11, 10, 13, 20], NOMINAL)
        self.assertEqual(counts, [1, 1, 1, 1])


# REPORT

def report(codes, done="1"):
    lines = [f"point {index} {code} {done} {index * 1e-3:.9e}" for index, code in enumerate(codes)]
    return "\n".join(lines + [f"points = {len(codes)}", "pisvga_search_tb.sv:58: $finish called"]) + "\n"


class ReadPoints(unittest.TestCase):
    def test_codes_in_point_order(self):
        text = "point 1 7 1 2.5e-04\npoint 0 31 1 -3.2e-02\npoints = 2\n"
        self.assertEqual(search_bench.read_points(text, 2), ([-32e-3, 0.25e-3], [31, 7]))

    def test_missing_point_fails(self):
        text = "\n".join(line for line in report([3, 4, 5]).splitlines() if not line.startswith("point 1 "))
        with self.assertRaises(MeasureError):
            search_bench.read_points(text, 3)

    def test_unfinished_search_fails(self):
        with self.assertRaises(MeasureError):
            search_bench.read_points(report([3, 4], done="0"), 2)
        with self.assertRaises(MeasureError):
            search_bench.read_points(report([3, 4]).replace("point 1 4 1", "point 1 4 x"), 2)
        with self.assertRaises(MeasureError):
            search_bench.read_points(report([3, 4]).replace("point 1 4 1", "point 1 4 0"), 2)

    def test_garbled_lines_fail(self):
        with self.assertRaises(MeasureError):
            search_bench.read_points(report([3, 4]).replace("point 1 4 1", "point 1 x 1"), 2)
        with self.assertRaises(MeasureError):
            search_bench.read_points(report([3, 4]).replace("points = 2", "points = two"), 2)
        with self.assertRaises(MeasureError):
            search_bench.read_points(report([3, 4]).replace("1.000000000e-03", "nan"), 2)
        with self.assertRaises(MeasureError):
            search_bench.read_points(report([3, 4]).replace("1.000000000e-03", "1.0e-03x"), 2)

    def test_wrong_count_or_duplicate_fails(self):
        with self.assertRaises(MeasureError):
            search_bench.read_points(report([3, 4]), 3)
        with self.assertRaises(MeasureError):
            search_bench.read_points("point 0 3 1 0.0\npoint 0 3 1 0.0\npoints = 2\n", 2)
        with self.assertRaises(MeasureError):
            search_bench.read_points("point 0 3 1 0.0\npoint 1 4 1 0.0\n", 2)

    def test_code_past_the_dac_fails(self):
        with self.assertRaises(MeasureError):
            search_bench.read_points(report([3, 32]), 2)

    def test_empty_output_fails(self):
        with self.assertRaises(MeasureError):
            search_bench.read_points("", 2)


class Main(unittest.TestCase):
    def test_missing_environment_fails(self):
        with mock.patch.dict(os.environ, {}, clear=True):
            with redirect_stderr(io.StringIO()), redirect_stdout(io.StringIO()) as out:
                self.assertEqual(search_bench.main([]), 1)
        self.assertNotIn("code_error_lsb", out.getvalue())

    def test_weights_threshold_and_noise_reach_the_compiler(self):
        options = search_bench.parameter_options([1e-3, 2e-3, 4e-3, 8e-3, 16e-3], 1.2e-3, 1.9e-6)
        self.assertIn("-Ppisvga_search_tb.WEIGHT4=1.600000000e-02", options)
        self.assertIn("-Ppisvga_search_tb.WEIGHT0=1.000000000e-03", options)
        self.assertIn("-Ppisvga_search_tb.THRESHOLD=1.200000000e-03", options)
        self.assertIn("-Ppisvga_search_tb.NOISE=1.900000000e-06", options)


if __name__ == "__main__":
    unittest.main()
