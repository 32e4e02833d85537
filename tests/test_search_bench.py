import io
import math
import os
import re
import sys
import tempfile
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
        for path in ("tb/pisvga_search_tb.sv", "tb/pisvga_trim_unit.sv", "tb/pisvga_settle_tb.sv"):
            for name, model_name in (("DAC_DIRECT", "dac_direct"), ("LOWPASS_FAST_HZ", "lowpass_fast_hz"),
                                     ("PREFILTER_HZ", "prefilter_hz")):
                self.assertEqual(default(path, name), default("model/pisvga_model.sv", model_name), f"{name} in {path}")


# TRIAL STEP

def step_wave(time_constant, start_share, height=22e-3, start=1e-6, span=12e-6, offset=1.3e-3):
    """A step of a single pole with a starting remainder, on an uneven grid."""
    moments = [0.0]
    while moments[-1] < start + span:
        moments.append(moments[-1] + (7e-9 if len(moments) % 3 else 19e-9))
    time = sorted(set(moments + [start]))
    values = [offset if moment <= start
              else offset + height * (1 - start_share * math.exp(-(moment - start) / time_constant))
              for moment in time]
    return time, values


class TrialStep(unittest.TestCase):
    def test_fit_finds_the_pole_and_the_wrong_way_start(self):
        time, values = step_wave(0.74e-6, 2.59)
        time_constant, start_share = search_bench.fit_settling(time, values, 1e-6)
        self.assertAlmostEqual(time_constant / 0.74e-6, 1.0, delta=1e-3)
        self.assertAlmostEqual(start_share, 2.59, delta=3e-3)

    def test_fit_of_a_plain_falling_step(self):
        time, values = step_wave(0.35e-6, 1.0, height=-20e-3)
        time_constant, start_share = search_bench.fit_settling(time, values, 1e-6)
        self.assertAlmostEqual(time_constant / 0.35e-6, 1.0, delta=1e-3)
        self.assertAlmostEqual(start_share, 1.0, delta=3e-3)

    def test_remaining_share_at_a_moment(self):
        time, values = step_wave(0.5e-6, 2.0)
        self.assertAlmostEqual(search_bench.remaining(time, values, 1e-6, 2e-6), 2 * math.exp(-2), delta=1e-3)
        self.assertAlmostEqual(search_bench.remaining(time, values, 1e-6, 4e-6), 2 * math.exp(-6), delta=1e-5)

    def test_a_step_still_moving_at_the_end_fails(self):
        time, values = step_wave(2e-6, 2.0, span=6e-6)
        with self.assertRaises(MeasureError):
            search_bench.fit_settling(time, values, 1e-6)

    def test_an_overshoot_in_the_window_fails(self):
        time, values = step_wave(0.5e-6, 1.0)
        values = [value + 5e-3 * math.sin(2 * math.pi * moment / 0.8e-6) * math.exp(-moment / 3e-6)
                  if moment > 1e-6 else value for moment, value in zip(time, values)]
        with self.assertRaises(MeasureError):
            search_bench.fit_settling(time, values, 1e-6)

    def test_flat_or_short_waveforms_fail(self):
        with self.assertRaises(MeasureError):
            search_bench.remaining([0, 1e-6, 2e-6], [1.0, 1.0, 1.0], 0.5e-6, 1.5e-6)
        with self.assertRaises(MeasureError):
            search_bench.remaining([0, 1e-6], [0.0, 1.0], 0.5e-6, 3e-6)
        with self.assertRaises(MeasureError):
            search_bench.remaining([0, 2e-6, 1e-6], [0.0, 1.0, 1.0], 0.5e-6, 0.8e-6)
        with self.assertRaises(MeasureError):
            search_bench.remaining([0], [0.0], 0.0, 0.0)


class ModelLoop(unittest.TestCase):
    def test_known_loop(self):
        settings = search_bench.model_loop(99.0, 1e-6, 2.0)
        self.assertAlmostEqual(settings["dac_direct"], 99 / 101)
        self.assertAlmostEqual(settings["dac_share"], (99 - 99 / 101) / 100)
        self.assertAlmostEqual(settings["lowpass_fast_hz"], 1 / (2 * math.pi * 1e-6 * 100))

    def test_start_is_the_direct_move_over_the_settled_one(self):
        for loop_gain, start_share in ((15.0, 2.6), (565.0, 1.3), (40.0, 0.8)):
            settings = search_bench.model_loop(loop_gain, 0.6e-6, start_share)
            self.assertAlmostEqual(1 + settings["dac_direct"] / settings["dac_share"], start_share)

    def test_bad_inputs_fail(self):
        for arguments in ((0.0, 1e-6, 2.0), (20.0, -1e-6, 2.0), (20.0, 1e-6, 0.0)):
            with self.assertRaises(MeasureError):
                search_bench.model_loop(*arguments)

    def test_the_model_settles_as_the_macro(self):
        root = os.path.join(os.path.dirname(__file__), "..")
        weights = [2.7e-3 * (1 << bit) for bit in range(5)]
        with tempfile.TemporaryDirectory() as folder:
            settings = search_bench.model_settings(root, folder, weights, 0.7, 0.7e-6, 2.6, 300e3, 2.4e-6)
            _, samples = search_bench.run_settle(root, folder, "settle", weights, settings, 2.4e-6)
        self.assertAlmostEqual(samples["end"][0] - samples["before"][0], weights[3], delta=1e-3 * weights[3])
        self.assertAlmostEqual(search_bench.settled_share(samples, 0) / (2.6 * math.exp(-2.4 / 0.7)), 1.0,
                               delta=0.02)
        self.assertGreater(search_bench.settled_share(samples, 1), search_bench.settled_share(samples, 0))


def settle_report(loop_gain="9.6e+01", first="1.5e-02 1.4e-02"):
    return "\n".join([f"loop_gain = {loop_gain}", "settle before 0.0 0.0", f"settle first {first}",
                      "settle end 1.6e-02 1.6e-02", "tb/pisvga_settle_tb.sv:57: $finish called"]) + "\n"


class ReadSettle(unittest.TestCase):
    def test_values(self):
        loop_gain, samples = search_bench.read_settle(settle_report())
        self.assertEqual(loop_gain, 96.0)
        self.assertAlmostEqual(search_bench.settled_share(samples, 0), 1e-3 / 16e-3)
        self.assertAlmostEqual(search_bench.settled_share(samples, 1), 2e-3 / 16e-3)

    def test_missing_repeated_or_garbled_fails(self):
        text = settle_report()
        for broken in (text.replace("settle first", "settle firs"), text + "settle end 1.0 1.0\n",
                       text.replace("loop_gain = 9.6e+01", ""), settle_report(loop_gain="nan"),
                       settle_report(first="1.5e-02 x"), "error: the model left test mode\n" + text, ""):
            with self.assertRaises(MeasureError):
                search_bench.read_settle(broken)

    def test_a_step_that_does_not_move_fails(self):
        _, samples = search_bench.read_settle(settle_report().replace("1.6e-02 1.6e-02", "0.0 0.0"))
        with self.assertRaises(MeasureError):
            search_bench.settled_share(samples, 0)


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

    def test_the_models_loop_reaches_the_compiler(self):
        settings = {"vctl": 0.7, "dac_share": 0.95, "dac_direct": 1.5, "lowpass_fast_hz": 2e3,
                    "prefilter_hz": 2.5e5, "loop_gain": 20.0}
        options = search_bench.parameter_options(NOMINAL, 1.2e-3, 1.9e-6, settings=settings)
        for name, value in (("VCTL", "7.000000000e-01"), ("DAC_SHARE", "9.500000000e-01"),
                            ("DAC_DIRECT", "1.500000000e+00"), ("LOWPASS_FAST_HZ", "2.000000000e+03"),
                            ("PREFILTER_HZ", "2.500000000e+05")):
            self.assertIn(f"-Ppisvga_search_tb.{name}={value}", options)
        self.assertFalse(any("loop_gain" in option.lower() for option in options))
        self.assertFalse(any("VCTL" in option for option in search_bench.parameter_options(NOMINAL, 1.2e-3, 1.9e-6)))


if __name__ == "__main__":
    unittest.main()
