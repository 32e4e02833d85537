import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import model_bench  # noqa: E402
from measure import MeasureError  # noqa: E402


# LOWPASS CORNER
class LowpassCorner(unittest.TestCase):
    def test_first_order(self):
        freq = [10 ** (k / 20) for k in range(0, 121)]
        magnitude = [1 / math.sqrt(1 + (f / 1500.0) ** 2) for f in freq]
        self.assertAlmostEqual(model_bench.lowpass_corner(freq, magnitude), 1500.0, delta=15.0)

    def test_never_falls(self):
        with self.assertRaises(MeasureError):
            model_bench.lowpass_corner([1, 10, 100], [1.0, 0.99, 0.98])

    def test_falling_frequencies(self):
        with self.assertRaises(MeasureError):
            model_bench.lowpass_corner([10, 1, 100], [1.0, 0.5, 0.1])


# DAC WEIGHTS
class DacWeights(unittest.TestCase):
    def test_known_weights(self):
        levels = {0: 0.04, 1: 0.038, 2: 0.036, 4: 0.032, 8: 0.024, 16: 0.008}
        zero, weights = model_bench.dac_weights(levels, 0.5)
        self.assertAlmostEqual(zero, -0.02)
        for got, expected in zip(weights, [0.001, 0.002, 0.004, 0.008, 0.016]):
            self.assertAlmostEqual(got, expected)

    def test_wrong_sign(self):
        levels = {0: 0.0, 1: 0.002, 2: -0.004, 4: -0.008, 8: -0.016, 16: -0.032}
        with self.assertRaises(MeasureError):
            model_bench.dac_weights(levels, 1.0)

    def test_missing_code(self):
        with self.assertRaises(MeasureError):
            model_bench.dac_weights({0: 0.0, 1: -0.001}, 1.0)


# AGREEMENT
class WorstError(unittest.TestCase):
    def test_worst_in_both_orders(self):
        self.assertEqual(model_bench.worst_error([0, 1], [10.0, 5.0], [9.0, 7.0]), (2.0, 1))
        self.assertEqual(model_bench.worst_error([0, 1], [5.0, 10.0], [7.0, 9.0]), (2.0, 0))

    def test_sign_ignored(self):
        self.assertEqual(model_bench.worst_error([0], [3.0], [4.5])[0], 1.5)

    def test_length_mismatch(self):
        with self.assertRaises(MeasureError):
            model_bench.worst_error([0, 1], [1.0], [1.0, 2.0])


# GAIN LAW
class GainLaw(unittest.TestCase):
    LAW = {"steer_mid_v": 0.8, "steer_slope_v": 0.04, "steer_degeneration_v": 0.05, "replica_slope_v": 0.05,
           "dv_max_v": 0.17, "dv_min_v": 0.01, "quad_slope_v": 0.2, "quad_null_v": 0.0, "split_load_ratio": 0.5}

    def test_ends_of_control(self):
        self.assertAlmostEqual(model_bench.quad_dv(-1.0, self.LAW), 0.17, places=3)
        self.assertAlmostEqual(model_bench.quad_dv(2.0, self.LAW), 0.01, places=3)

    def test_share_at_middle(self):
        self.assertAlmostEqual(model_bench.steer_share(0.8, 0.8, 0.04, 0.05), 0.5, places=6)

    def test_fit_recovers_cells(self):
        control = model_bench.control_points(1.2, 25)
        dv = [model_bench.quad_dv(value, self.LAW) for value in control]
        shares = [model_bench.cell_share(value, self.LAW) for value in dv]
        cells = [[gain * share for share in shares] for gain in (10.0, 12.0, 11.0)]
        law, gains = model_bench.fit_gain_law(control, dv, cells)
        for index, value in enumerate(control):
            share = model_bench.cell_share(model_bench.quad_dv(value, law), law)
            for gain, cell in zip(gains, cells):
                self.assertAlmostEqual(model_bench.db(gain * share / cell[index]), 0.0, delta=0.1)

    def test_rising_dv_refused(self):
        with self.assertRaises(MeasureError):
            model_bench.fit_gain_law([0.0, 0.6, 1.2], [0.01, 0.05, 0.17], [[1.0, 1.0, 1.0]])

    def test_negative_gain_refused(self):
        with self.assertRaises(MeasureError):
            model_bench.fit_gain_law([0.0, 0.6, 1.2], [0.17, 0.05, 0.01], [[1.0, -1.0, 1.0]])


# PARSING
class Parsing(unittest.TestCase):
    def test_model_output(self):
        text = "0 61.0\n0.6 57.0\nmodel_gain_tb.sv:42: $finish called at 1 (1ps)\n"
        self.assertEqual(model_bench.parse_model_output(text, [0.0, 0.6]), [61.0, 57.0])

    def test_model_output_garbled(self):
        with self.assertRaises(MeasureError):
            model_bench.parse_model_output("0 61.0\n0.6 nan x\n", [0.0, 0.6])

    def test_model_output_short(self):
        with self.assertRaises(MeasureError):
            model_bench.parse_model_output("0 61.0\n", [0.0, 0.6])

    def test_model_output_wrong_point(self):
        with self.assertRaises(MeasureError):
            model_bench.parse_model_output("0 61.0\n0.7 50.0\n", [0.0, 0.6])

    def test_wrdata(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "data.txt")
            with open(path, "w") as handle:
                handle.write(" 1.0e+00  2.0e-01 \n 1.0e+01  1.0e-01 \n")
            self.assertEqual(model_bench.read_wrdata(path), ([1.0, 10.0], [0.2, 0.1]))
            with open(path, "w") as handle:
                handle.write(" 1.0e+00  2.0e-01 \n garbage\n")
            with self.assertRaises(MeasureError):
                model_bench.read_wrdata(path)
            with self.assertRaises(MeasureError):
                model_bench.read_wrdata(os.path.join(folder, "missing.txt"))


if __name__ == "__main__":
    unittest.main()
