import math
import os
import random
import re
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import trim_bench  # noqa: E402
from measure import MeasureError  # noqa: E402

STEP = 2e-3
WEIGHTS = [STEP * (1 << bit) for bit in range(5)]


# LOGIC TIMING

class LogicTiming(unittest.TestCase):
    def timing(self, text):
        with tempfile.TemporaryDirectory() as root:
            os.makedirs(os.path.join(root, "rtl"))
            with open(os.path.join(root, "rtl", "pisvga_trim.sv"), "w") as handle:
                handle.write(text)
            return trim_bench.logic_timing(root)

    def test_reads_both_parameters(self):
        text = "    parameter int START  = 92,\n    parameter int SETTLE = 112\n"
        self.assertEqual(self.timing(text), {"START": 92, "SETTLE": 112})

    def test_missing_or_repeated_parameter_fails(self):
        for text in ("parameter int START = 92\n", "parameter int SETTLE = 9\nparameter int SETTLE = 9\n"
                     "parameter int START = 92\n", ""):
            with self.assertRaises(MeasureError):
                self.timing(text)

    def test_the_logic_in_the_project(self):
        timing = trim_bench.logic_timing(os.path.join(os.path.dirname(__file__), ".."))
        self.assertGreater(timing["SETTLE"], 0)
        self.assertGreater(timing["START"], 0)


# SEARCH ARITHMETIC

class IdealSearch(unittest.TestCase):
    def test_ends_below_the_threshold(self):
        self.assertEqual(trim_bench.ideal_search(-31e-3, WEIGHTS, 0.0), 15)

    def test_comparator_offset_moves_the_end(self):
        self.assertEqual(trim_bench.ideal_search(-31e-3, WEIGHTS, 1.5e-3), 16)
        self.assertEqual(trim_bench.ideal_search(-31e-3, WEIGHTS, -0.5e-3), 15)
        self.assertEqual(trim_bench.ideal_search(-31e-3, WEIGHTS, -1.5e-3), 14)
        self.assertEqual(trim_bench.ideal_search(-31e-3, WEIGHTS, -3.5e-3), 13)

    def test_range_ends_need_no_sixth_trial(self):
        self.assertEqual(trim_bench.ideal_search(5e-3, WEIGHTS, 0.0), 0)
        self.assertEqual(trim_bench.ideal_search(-80e-3, WEIGHTS, 0.0), 31)

    def test_doubled_weights_are_seen(self):
        doubled = [2 * weight for weight in WEIGHTS]
        self.assertEqual(trim_bench.ideal_search(-31e-3, doubled, 0.0), 7)

    def test_within_one_step_of_best_everywhere_in_reach(self):
        for offset_tenths in range(-310, 311, 7):
            zero = offset_tenths * 1e-4 - 31e-3
            found = trim_bench.ideal_search(zero, WEIGHTS, 0.0)
            best = trim_bench.best_code(zero, WEIGHTS)
            self.assertLessEqual(abs(found - best), 1, offset_tenths)

    def test_weights_from_points(self):
        points = {0: -31e-3, 1: -29e-3, 2: -27e-3, 4: -23e-3, 8: -15e-3, 16: 1e-3}
        zero, weights = trim_bench.points_to_weights(points)
        self.assertAlmostEqual(zero, -31e-3)
        for got, expected in zip(weights, WEIGHTS):
            self.assertAlmostEqual(got, expected)

    def test_missing_point_fails(self):
        with self.assertRaises(MeasureError):
            trim_bench.points_to_weights({0: 0.0, 1: 1.0, 2: 2.0, 4: 4.0, 8: 8.0})


# COMPARATOR THRESHOLD

def bisection(threshold, steps=12, span=30e-3):
    low, high = -span, span
    inputs, decisions = [], []
    for _ in range(steps):
        middle = (low + high) / 2
        decision = middle > threshold
        inputs.append(middle)
        decisions.append(decision)
        if decision:
            high = middle
        else:
            low = middle
    return inputs, decisions


class ComparatorThreshold(unittest.TestCase):
    def test_positive_threshold(self):
        inputs, decisions = bisection(1.3e-3)
        self.assertAlmostEqual(trim_bench.comparator_threshold(inputs, decisions), 1.3e-3, delta=0.02e-3)

    def test_negative_threshold(self):
        inputs, decisions = bisection(-2.1e-3)
        self.assertAlmostEqual(trim_bench.comparator_threshold(inputs, decisions), -2.1e-3, delta=0.02e-3)

    def test_order_of_decisions_does_not_matter(self):
        inputs, decisions = bisection(0.7e-3)
        forward = trim_bench.comparator_threshold(inputs, decisions)
        backward = trim_bench.comparator_threshold(inputs[::-1], decisions[::-1])
        self.assertEqual(forward, backward)

    def test_one_sided_decisions_fail(self):
        with self.assertRaises(MeasureError):
            trim_bench.comparator_threshold([1e-3, 2e-3, 3e-3], [True, True, True])

    def test_overlapping_decisions_fail(self):
        with self.assertRaises(MeasureError):
            trim_bench.comparator_threshold([1e-3, 2e-3], [True, False])


# BISECTION

class Bracket(unittest.TestCase):
    def test_centred_on_the_cancelled_offset(self):
        low, high = trim_bench.bisection_bracket(12e-3, 200.0, 15e-3)
        self.assertAlmostEqual((low + high) / 2, -30e-6)
        self.assertAlmostEqual(high - low, 75e-6)
        low, high = trim_bench.bisection_bracket(-12e-3, 200.0, 15e-3)
        self.assertAlmostEqual((low + high) / 2, 30e-6)

    def test_bad_inputs_fail(self):
        with self.assertRaises(MeasureError):
            trim_bench.bisection_bracket(0.0, 0.0)
        with self.assertRaises(MeasureError):
            trim_bench.bisection_bracket(0.0, 200.0, -1e-3)


# NOISE SIZING

class InjectedNoise(unittest.TestCase):
    def test_held_samples_give_the_density(self):
        density = 0.6e-6
        impedance = 270.0
        hold = 10e-9
        sigma = trim_bench.injected_sigma(density, impedance, hold)

        # Averaged periodogram of held samples, two sources, at low frequency.
        generator = random.Random(7)
        blocks = 64
        length = 256
        power = 0.0
        for _ in range(blocks):
            voltages = [impedance * (generator.gauss(0, sigma) - generator.gauss(0, sigma)) for _ in range(length)]
            for harmonic in (1, 2, 3):
                real = sum(v * math.cos(2 * math.pi * harmonic * k / length) for k, v in enumerate(voltages))
                imag = sum(v * math.sin(2 * math.pi * harmonic * k / length) for k, v in enumerate(voltages))
                power += 2 * (real ** 2 + imag ** 2) * hold / length
        measured = math.sqrt(power / (3 * blocks))
        self.assertAlmostEqual(measured / density, 1.0, delta=0.15)

    def test_equivalent_density_gives_the_rms_behind_the_prefilter(self):
        density = trim_bench.equivalent_density(0.9e-3, 310e3)
        self.assertAlmostEqual(density * math.sqrt(math.pi / 2 * 310e3), 0.9e-3)
        self.assertAlmostEqual(density, 1.29e-6, delta=0.01e-6)

    def test_prefilter_corner_is_the_models(self):
        with open(os.path.join(os.path.dirname(__file__), "..", "model", "pisvga_model.sv")) as handle:
            match = re.search(r"parameter real prefilter_hz\s*=\s*([0-9.eE+-]+)", handle.read())
        self.assertIsNotNone(match)
        self.assertEqual(float(match.group(1)), trim_bench.PREFILTER_HZ)

    def test_bad_inputs_fail(self):
        with self.assertRaises(MeasureError):
            trim_bench.equivalent_density(0.0, 310e3)
        with self.assertRaises(MeasureError):
            trim_bench.equivalent_density(1e-3, 0.0)
        with self.assertRaises(MeasureError):
            trim_bench.injected_sigma(0.0, 270.0, 1e-8)
        with self.assertRaises(MeasureError):
            trim_bench.injected_sigma(1e-6, -1.0, 1e-8)


# SEARCH RETRIES

class SearchRetries(unittest.TestCase):
    def run_with(self, logs):
        calls = []

        def fake_run_deck(folder, name, text):
            clock = "digital" if "d_source" in text else "analog"
            reltol = re.search(r"\.options reltol=(\S+)", text).group(1)
            calls.append(re.search(r"set xtrtol=(\d+)", text).group(1) + " " + clock + " " + reltol)
            log = logs[len(calls) - 1]
            with open(os.path.join(folder, name + ".log"), "w") as handle:
                handle.write(log)
            if log.startswith(("Error", "doAnalyses", "Timestep")):
                raise MeasureError("trim_search: ngspice failed")

        original = trim_bench.run_deck, trim_bench.logic_lines
        trim_bench.run_deck = fake_run_deck
        trim_bench.logic_lines = lambda root, folder: ""
        try:
            with tempfile.TemporaryDirectory() as folder:
                result = trim_bench.run_search(folder, "root", "h", "n", 1.2, 0.7, 1e-5, 25e-6)
                kept = sorted(os.listdir(folder))
        finally:
            trim_bench.run_deck, trim_bench.logic_lines = original
        return result, calls, kept

    def test_a_clean_run_takes_the_digital_clock(self):
        result, calls, kept = self.run_with([""])
        self.assertEqual(result, ("digital", 1e-3))
        self.assertEqual(calls, ["1 digital 0.001"])

    def test_a_stopped_run_is_run_again_at_the_finer_tolerance(self):
        stopped = "doAnalyses: TRAN:  Timestep too small; time = 2.9061e-05, timestep = 3.125e-20: cause unrecorded.\n"
        result, calls, kept = self.run_with([stopped, ""])
        self.assertEqual(result, ("digital", 1e-4))
        self.assertEqual(calls, ["1 digital 0.001", "1 digital 0.0001"])
        self.assertIn("trim_search_digital_0.001.log", kept)

    def test_time_run_back_is_run_again_with_the_analog_clock(self):
        reversed_time = " Reference value :  7.4e-06Error: time reversal (7.4035e-06->7.40212e-06) in Icarus Shim VPI!\n"
        result, calls, kept = self.run_with([reversed_time, ""])
        self.assertEqual(result, ("analog", 1e-3))
        self.assertEqual(calls, ["1 digital 0.001", "1 analog 0.001"])
        self.assertIn("trim_search_digital_0.001.log", kept)

    def test_a_stop_then_time_run_back_ends_with_the_analog_clock_at_the_finer_tolerance(self):
        stopped = "Timestep too small\n"
        reversed_time = "XSPICE time is behind vtime:\n"
        result, calls, kept = self.run_with([stopped, reversed_time, ""])
        self.assertEqual(result, ("analog", 1e-4))
        self.assertEqual(calls, ["1 digital 0.001", "1 digital 0.0001", "1 analog 0.0001"])
        self.assertIn("trim_search_digital_0.001.log", kept)
        self.assertIn("trim_search_digital_0.0001.log", kept)

    def test_time_run_back_with_the_analog_clock_fails(self):
        reversed_time = "XSPICE time is behind vtime:\n"
        with self.assertRaises(MeasureError):
            self.run_with([reversed_time, reversed_time])

    def test_other_failures_are_not_retried(self):
        with self.assertRaises(MeasureError):
            self.run_with(["Error: measure done_at failed\n", ""])

    def test_stopping_at_the_finer_tolerance_fails(self):
        stopped = "Timestep too small\n"
        with self.assertRaises(MeasureError):
            self.run_with([stopped, stopped])

    def test_the_analog_clock_stopping_at_both_tolerances_fails(self):
        reversed_time = "XSPICE time is behind vtime:\n"
        stopped = "Timestep too small\n"
        with self.assertRaises(MeasureError):
            self.run_with([reversed_time, stopped, stopped])


# SEARCH TIMING

class Done(unittest.TestCase):
    # 494 clocks with SETTLE = 48, as seen on the macro: done at 24.902 us with the digital clock
    # and 24.906 us with the analog one
    def test_done_time_counts_every_cycle(self):
        self.assertAlmostEqual(trim_bench.done_time({"START": 92, "SETTLE": 48}), 24.905e-6)
        self.assertAlmostEqual(trim_bench.done_time({"START": 92, "SETTLE": 112}), 40.905e-6)

    def test_on_time_passes(self):
        trim_bench.check_done(24.9017e-6, 24.905e-6)
        trim_bench.check_done(24.9061e-6, 24.905e-6)

    def test_a_clock_late_or_early_fails(self):
        with self.assertRaises(MeasureError):
            trim_bench.check_done(24.955e-6, 24.905e-6)
        with self.assertRaises(MeasureError):
            trim_bench.check_done(24.855e-6, 24.905e-6)


# DAC PINS

class DecodeBits(unittest.TestCase):
    def test_msb_first(self):
        self.assertEqual(trim_bench.decode_bits([1.2, 0, 1.2, 0, 0], 1.2), 20)
        self.assertEqual(trim_bench.decode_bits([0, 0, 0, 0, 1.2], 1.2), 1)

    def test_level_off_the_rails_fails(self):
        with self.assertRaises(MeasureError):
            trim_bench.decode_bits([1.2, 0, 2.0, 0, 0], 1.2)


if __name__ == "__main__":
    unittest.main()
