import cmath
import math
import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import measure  # noqa: E402

MEASURE = os.path.join(os.path.dirname(__file__), "..", "tools", "measure.py")


def log_sweep(start, stop, points_per_decade=40):
    decades = math.log10(stop / start)
    count = int(decades * points_per_decade) + 1
    return [start * 10 ** (index / points_per_decade) for index in range(count)]


def write(folder, name, text):
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(text)


# GAIN LAW

# tt saturation voltages are 0.185, 0.155 and 0.133 V; cell 2's pair has the least room
LEVELS = "cell tail pair quad cm\n1 0.285 0.255 0.331 0.005\n2 0.285 0.200 0.331 -0.020\n3 0.285 0.255 0.331 0.010\n"

class GainFigures(unittest.TestCase):
    def test_linear_law_with_flat_end(self):
        control = [index * 0.05 for index in range(25)]
        gain = [max(60 - 100 * x, -10) for x in control]
        figures = measure.gain_figures(control, gain)
        self.assertAlmostEqual(figures["max_db"], 60)
        self.assertAlmostEqual(figures["min_db"], -10)
        self.assertAlmostEqual(figures["range_db"], 70)

    def test_range_stops_where_gain_rises(self):
        control = [0.0, 0.2, 0.4, 0.6, 0.8]
        gain = [60, 40, 20, 35, -20]
        figures = measure.gain_figures(control, gain)
        self.assertAlmostEqual(figures["range_db"], 40)
        self.assertAlmostEqual(figures["min_db"], -20)

    def test_rise_at_start_gives_no_range(self):
        figures = measure.gain_figures([0.0, 0.5, 1.0], [10, 30, -20])
        self.assertAlmostEqual(figures["range_db"], 0)

    def test_solver_noise_on_plateau_is_absorbed(self):
        figures = measure.gain_figures([0, 1, 2, 3], [20, -10, -9.99, -10.01])
        self.assertAlmostEqual(figures["range_db"], 30.01)

    def test_falling_control_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.gain_figures([1.2, 0.6, 0.0], [-10, 20, 60])


# HIGH-PASS CORNER

def cancelled_response(freq, low_gain, corner, zero, sign=1):
    # A(1 + s/wz)/(1 + T0 + s/wz) rewritten so the pole sits at the corner, with a far
    # pole at 300 MHz for the cells.
    values = []
    for f in freq:
        s = 2j * math.pi * f
        pole = 2 * math.pi * corner * sign
        wz = 2 * math.pi * zero
        values.append(low_gain * (1 + s / wz) / (1 + s / pole) / (1 + s / (2 * math.pi * 300e6)))
    return values


class StackFigures(unittest.TestCase):
    def test_known_margins(self):
        levels = [[1, 0.30, 0.25, 0.20, 0.004], [2, 0.28, 0.26, 0.21, -0.012]]
        figures = measure.stack_figures(levels, (0.2, 0.15, 0.13))
        self.assertAlmostEqual(figures["tail_margin_mv"], 80)
        self.assertAlmostEqual(figures["pair_margin_mv"], 100)
        self.assertAlmostEqual(figures["quad_margin_mv"], 70)
        self.assertAlmostEqual(figures["stack_margin_mv"], 70)
        self.assertAlmostEqual(figures["cm_error_mv"], 12)

    def test_worst_cell_in_either_order(self):
        low = [1, 0.20, 0.25, 0.25, 0.03]
        high = [2, 0.30, 0.25, 0.25, -0.01]
        for levels in ([low, high], [high, low]):
            figures = measure.stack_figures(levels, (0.15, 0.15, 0.15))
            self.assertAlmostEqual(figures["tail_margin_mv"], 50)
            self.assertAlmostEqual(figures["cm_error_mv"], 30)

    def test_no_cells_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.stack_figures([], (0.15, 0.15, 0.15))


class HighpassCorner(unittest.TestCase):
    def test_known_corner(self):
        freq = log_sweep(10, 1e9)
        response = cancelled_response(freq, 1.0, 1.5e6, 1.5e6 / 600)
        corner = measure.highpass_corner(freq, response)
        self.assertAlmostEqual(corner / 1.5e6, 1.0, delta=0.02)

    def test_twice_the_corner_is_seen(self):
        freq = log_sweep(10, 1e9)
        corner = measure.highpass_corner(freq, cancelled_response(freq, 1.0, 3e6, 5e3))
        self.assertAlmostEqual(corner / 3e6, 1.0, delta=0.02)

    def test_positive_feedback_has_no_corner(self):
        freq = log_sweep(10, 1e9)
        response = cancelled_response(freq, -1.0, 1.5e6, 2.5e3, sign=-1)
        with self.assertRaises(measure.MeasureError):
            measure.highpass_corner(freq, response)

    def test_no_fall_fails(self):
        freq = log_sweep(1e3, 1e6)
        with self.assertRaises(measure.MeasureError):
            measure.highpass_corner(freq, [complex(10, 0)] * len(freq))


# LOOP GAIN

def two_pole_loop(freq, gain_crossover, second_pole):
    values = []
    for f in freq:
        s = 1j * f
        values.append(gain_crossover / (s * (1 + s / second_pole)))
    return values


class LoopFigures(unittest.TestCase):
    def test_integrator_has_90_degrees(self):
        freq = log_sweep(1e-3, 1e3)
        figures = measure.loop_figures(freq, [1 / (1j * f) for f in freq])
        self.assertAlmostEqual(figures["pm_deg"], 90, delta=0.5)
        self.assertLess(figures["peaking_db"], 0.05)

    def test_second_pole_at_crossover_gives_45_degrees(self):
        freq = log_sweep(1e-3, 1e3)
        loop = two_pole_loop(freq, math.sqrt(2), 1.0)
        figures = measure.loop_figures(freq, loop)
        self.assertAlmostEqual(figures["pm_deg"], 45, delta=0.5)
        dense = [1 / abs(1 + value) for value in loop]
        self.assertAlmostEqual(figures["peaking_db"], 20 * math.log10(max(dense)), places=6)
        self.assertGreater(figures["peaking_db"], 1)

    def test_wrong_sign_loop_has_negative_margin(self):
        freq = log_sweep(1e-3, 1e3)
        loop = [-439 / (1 + 1j * f / 1e-2) for f in freq]
        self.assertAlmostEqual(measure.loop_figures(freq, loop)["pm_deg"], -90, delta=1)

    def test_small_phase_lead_at_dc_is_kept(self):
        freq = log_sweep(1e-3, 1e5)
        loop = [400 * (1 + 1j * f / 0.02) / (1 + 1j * f / 0.05) / (1 + 1j * f) for f in freq]
        self.assertGreater(math.degrees(cmath.phase(loop[0])), 0)
        self.assertAlmostEqual(measure.loop_figures(freq, loop)["pm_deg"], 90, delta=2)

    def test_worst_crossing_in_either_order(self):
        freq = [1, 2, 3, 4, 5, 6]
        magnitude = [2, 0.5, 2, 0.5, 0.2, 0.1]
        for first, second in ((-100, -150), (-150, -100)):
            phase = [first, first, second, second, second, second]
            loop = [cmath.rect(m, math.radians(p)) for m, p in zip(magnitude, phase)]
            self.assertAlmostEqual(measure.loop_figures(freq, loop)["pm_deg"], 30, places=6)

    def test_no_crossing_leaves_out_the_margin(self):
        freq = log_sweep(1, 10)
        figures = measure.loop_figures(freq, [complex(0.5, 0)] * len(freq))
        self.assertNotIn("pm_deg", figures)
        self.assertAlmostEqual(figures["gain_dc"], 0.5)

    def test_loop_gain_keeps_its_sign(self):
        freq = log_sweep(1e-3, 1e3)
        right = measure.loop_figures(freq, [439 / (1 + 1j * f) for f in freq])
        wrong = measure.loop_figures(freq, [-439 / (1 + 1j * f) for f in freq])
        self.assertAlmostEqual(right["gain_dc"], 439, delta=1)
        self.assertAlmostEqual(wrong["gain_dc"], -439, delta=1)

    def test_gain_ending_above_unity_leaves_out_the_margin(self):
        freq = [1, 2, 3, 4]
        figures = measure.loop_figures(freq, [complex(3, 0), complex(0.5, -0.5), complex(2, 0), complex(2, 0)])
        self.assertNotIn("pm_deg", figures)
        self.assertAlmostEqual(figures["gain_dc"], 3)



# COMMON-MODE LOOPS OF THE THREE CELLS

def loop_table(freq, loop):
    lines = ["frequency loop_re loop_im"]
    lines += [f"{f:.9g} {value.real:.12g} {value.imag:.12g}" for f, value in zip(freq, loop)]
    return "\n".join(lines) + "\n"


class CmfbBench(unittest.TestCase):
    def setUp(self):
        self.freq = log_sweep(1e-3, 1e3)

    def write_cells(self, folder, margins):
        # An integrator has 90 degrees, and a second pole at its crossover leaves 45.
        for (cell, index), margin in margins.items():
            if margin == 90:
                loop = [1 / (1j * f) for f in self.freq]
            else:
                loop = two_pole_loop(self.freq, math.sqrt(2), 1.0)
            write(folder, f"cmfb_x{cell}_{index}.txt", loop_table(self.freq, loop))

    def test_known_margins_and_worst(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_cells(folder, {(1, 0): 90, (1, 1): 90, (2, 0): 90, (2, 1): 45,
                                      (3, 0): 90, (3, 1): 90})
            figures = measure.bench_cmfb(folder)
            self.assertAlmostEqual(figures["pm_deg"], 45, delta=0.5)
            self.assertAlmostEqual(figures["pm_x1_deg"], 90, delta=0.5)
            self.assertAlmostEqual(figures["pm_x2_deg"], 45, delta=0.5)
            self.assertEqual((figures["worst_cell"], figures["worst_vctl_index"]), (2, 1))

    def test_worst_found_in_either_order(self):
        for worst in ((1, 0), (3, 1)):
            with tempfile.TemporaryDirectory() as folder:
                margins = {(cell, index): 90 for cell in (1, 2, 3) for index in (0, 1)}
                margins[worst] = 45
                self.write_cells(folder, margins)
                figures = measure.bench_cmfb(folder)
                self.assertAlmostEqual(figures["pm_deg"], 45, delta=0.5)
                self.assertEqual((figures["worst_cell"], figures["worst_vctl_index"]), worst)

    def test_missing_cell_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_cells(folder, {(1, 0): 90, (2, 0): 90})
            with self.assertRaises(measure.MeasureError):
                measure.bench_cmfb(folder)

    def test_uneven_settings_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_cells(folder, {(1, 0): 90, (1, 1): 90, (2, 0): 90, (2, 1): 90, (3, 0): 90})
            with self.assertRaises(measure.MeasureError):
                measure.bench_cmfb(folder)
        with tempfile.TemporaryDirectory() as folder:
            self.write_cells(folder, {(1, 0): 90, (1, 2): 90, (2, 0): 90, (2, 2): 90,
                                      (3, 0): 90, (3, 2): 90})
            with self.assertRaises(measure.MeasureError):
                measure.bench_cmfb(folder)

    def test_no_files_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(measure.MeasureError):
                measure.bench_cmfb(folder)

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_cells(folder, {(cell, 0): 90 for cell in (1, 2, 3)})
            write(folder, "cmfb_x2_0.txt", "f re im\n1e3 0.5 x\n")
            with self.assertRaises(measure.MeasureError):
                measure.bench_cmfb(folder)

    def test_loop_below_unity_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_cells(folder, {(cell, 0): 90 for cell in (1, 2, 3)})
            write(folder, "cmfb_x1_0.txt", "f re im\n1e3 0.88 0\n1e4 0.4 0\n")
            with self.assertRaises(measure.MeasureError):
                measure.bench_cmfb(folder)


# BIAS START-UP

def rising(time, final, start, tau):
    return [final * (1 - math.exp(-(t - start) / tau)) if t > start else 0.0 for t in time]


class Startup(unittest.TestCase):
    def setUp(self):
        self.fast_time = [index * 10e-9 for index in range(2001)]
        self.slow_time = [index * 1e-6 for index in range(1051)]

    def write_run(self, folder, nbg_tau, vcm_tau, nbg_final=0.41, vcm_final=0.70, end_nbg=None):
        write(folder, "startup_final.txt", f"nbg vcm\n{nbg_final} {vcm_final}\n")
        write(folder, "startup_ramps.txt", "fast slow\n100e-9 1e-3\n")
        for name, time, start in (("fast", self.fast_time, 100e-9), ("slow", self.slow_time, 900e-6)):
            nbg = rising(time, nbg_final, start, nbg_tau)
            vcm = rising(time, vcm_final, start, vcm_tau)
            if end_nbg is not None:
                nbg = [end_nbg] * len(time)
            rows = ["time nbg vcm"] + [f"{t:.9g} {a:.9g} {b:.9g}" for t, a, b in zip(time, nbg, vcm)]
            write(folder, f"startup_{name}.txt", "\n".join(rows) + "\n")

    def test_settle_to_known_answer(self):
        time = [index * 1e-8 for index in range(5001)]
        settled = measure.settle_to(time, rising(time, 0.5, 0.0, 2e-6), 0.5, 0.01)
        self.assertAlmostEqual(settled / (2e-6 * math.log(100)), 1.0, delta=0.01)

    def test_later_node_sets_the_time_in_either_order(self):
        for nbg_tau, vcm_tau in ((2e-6, 1e-6), (1e-6, 2e-6)):
            with tempfile.TemporaryDirectory() as folder:
                self.write_run(folder, nbg_tau, vcm_tau)
                figures = measure.bench_startup(folder)
                self.assertAlmostEqual(figures["fast_us"], 2 * math.log(100), delta=0.02)
                self.assertAlmostEqual(figures["slow_us"], 900 + 2 * math.log(100), delta=1.0)

    def test_core_that_never_starts_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_run(folder, 1e-6, 1e-6, end_nbg=0.0)
            with self.assertRaises(measure.MeasureError):
                measure.bench_startup(folder)

    def test_non_positive_final_fails(self):
        time = [0.0, 1e-6, 2e-6]
        with self.assertRaises(measure.MeasureError):
            measure.settle_to(time, [0.0, 0.0, 0.0], 0.0, 0.01)

    def test_missing_or_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_run(folder, 1e-6, 1e-6)
            os.remove(os.path.join(folder, "startup_slow.txt"))
            with self.assertRaises(measure.MeasureError):
                measure.bench_startup(folder)
        with tempfile.TemporaryDirectory() as folder:
            self.write_run(folder, 1e-6, 1e-6)
            write(folder, "startup_final.txt", "nbg vcm\n0.41 zero\n")
            with self.assertRaises(measure.MeasureError):
                measure.bench_startup(folder)


# WAVEFORMS

class Waveforms(unittest.TestCase):
    def setUp(self):
        self.frequency = 40e6
        self.time = [index * 0.1e-9 for index in range(4001)]
        self.wave = [0.3 * math.sin(2 * math.pi * self.frequency * t)
                     + 0.01 * math.sin(2 * math.pi * 3 * self.frequency * t + 0.4) for t in self.time]

    def test_fundamental_and_third(self):
        first = measure.tone_amplitude(self.time, self.wave, self.frequency, 0, 400e-9)
        third = measure.tone_amplitude(self.time, self.wave, 3 * self.frequency, 0, 400e-9)
        self.assertAlmostEqual(first, 0.3, delta=0.003)
        self.assertAlmostEqual(third, 0.01, delta=0.0005)

    def test_short_window_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.tone_amplitude(self.time, self.wave, self.frequency, 0, 10e-9)

    def test_settle_time_of_exponential(self):
        time = [index * 1e-7 for index in range(2001)]
        wave = [0.5 + 0.1 * math.exp(-t / 10e-6) for t in time]
        settle = measure.settle_time(time, wave, 1e-3, 150e-6)
        self.assertAlmostEqual(settle / (10e-6 * math.log(100)), 1.0, delta=0.02)

    def test_settle_time_sees_a_falling_start(self):
        time = [index * 1e-7 for index in range(2001)]
        wave = [0.5 - 0.1 * math.exp(-t / 20e-6) for t in time]
        settle = measure.settle_time(time, wave, 1e-3, 180e-6)
        self.assertAlmostEqual(settle / (20e-6 * math.log(100)), 1.0, delta=0.02)

    def test_moving_end_fails(self):
        time = [index * 1e-7 for index in range(101)]
        with self.assertRaises(measure.MeasureError):
            measure.settle_time(time, [t * 1e3 for t in time], 1e-3, 5e-6)


# OPERATING POINTS

class TransientFallback(unittest.TestCase):
    def test_clean_log_passes(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "run.log", "Note: Starting source stepping\nNote: Source stepping completed\n")
            measure.refuse_transient_fallback(os.path.join(folder, "run.log"))

    def test_missing_log_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(measure.MeasureError):
                measure.refuse_transient_fallback(os.path.join(folder, "run.log"))

    def test_fallback_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "run.log", "Warning: source stepping failed\nNote: Transient op started\n"
                                     "Note: Transient op finished successfully\n")
            with self.assertRaises(measure.MeasureError):
                measure.refuse_transient_fallback(os.path.join(folder, "run.log"))

    def test_command_refuses_fallback(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "gain_sweep.txt", "vctl gain\n0 61\n0.6 20\n1.2 -9\n")
            write(folder, "run.log", "Note: Transient op started\n")
            result = subprocess.run([sys.executable, MEASURE, "gain_law"], capture_output=True, text=True,
                                    env=dict(os.environ, SIGNOFF_DIR=folder))
            self.assertEqual(result.returncode, 1)
            self.assertEqual(result.stdout, "")
            self.assertIn("transient fallback", result.stderr)


# FILES AND COMMAND LINE

class Files(unittest.TestCase):
    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(measure.MeasureError):
                measure.bench_gain(folder)

    def test_garbled_line_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "gain_sweep.txt", "vctl gain\n0 60\n0.1 nan\n")
            with self.assertRaises(measure.MeasureError):
                measure.bench_gain(folder)
            write(folder, "gain_sweep.txt", "vctl gain\n0 60\n0.1 4o\n")
            with self.assertRaises(measure.MeasureError):
                measure.bench_gain(folder)
            write(folder, "gain_sweep.txt", "vctl gain\n0 60 1\n")
            with self.assertRaises(measure.MeasureError):
                measure.bench_gain(folder)

    def test_command_prints_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "gain_sweep.txt", "vctl gain\n0 61\n0.6 20\n1.2 -9\n")
            write(folder, "run.log", "")
            result = subprocess.run([sys.executable, MEASURE, "gain_law"], capture_output=True, text=True,
                                    env=dict(os.environ, SIGNOFF_DIR=folder))
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertIn("max_db = 61", result.stdout)
            self.assertIn("range_db = 70", result.stdout)

    def test_gain_command_adds_stack_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "gain_sweep.txt", "vctl gain\n0 61\n0.6 20\n1.2 -9\n")
            write(folder, "levels.txt", LEVELS)
            write(folder, "run.log", "")
            result = subprocess.run([sys.executable, MEASURE, "gain"], capture_output=True, text=True,
                                    env=dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_CORNER="tt"))
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertIn("stack_margin_mv = 45", result.stdout)
            self.assertIn("cm_error_mv = 20", result.stdout)

    def test_gain_command_fails_without_levels_or_corner(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "gain_sweep.txt", "vctl gain\n0 61\n0.6 20\n1.2 -9\n")
            result = subprocess.run([sys.executable, MEASURE, "gain"], capture_output=True, text=True,
                                    env=dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_CORNER="tt"))
            self.assertEqual(result.returncode, 1)
            write(folder, "levels.txt", LEVELS)
            result = subprocess.run([sys.executable, MEASURE, "gain"], capture_output=True, text=True,
                                    env=dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_CORNER="nocorner"))
            self.assertEqual(result.returncode, 1)

    def test_command_fails_on_garbled_input(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "hp_response.txt", "f re im\n1e3 oops 0\n")
            result = subprocess.run([sys.executable, MEASURE, "hp"], capture_output=True, text=True,
                                    env=dict(os.environ, SIGNOFF_DIR=folder))
            self.assertEqual(result.returncode, 1)
            self.assertEqual(result.stdout, "")

    def test_command_fails_without_run_folder(self):
        environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
        result = subprocess.run([sys.executable, MEASURE, "loop"], capture_output=True, text=True, env=environment)
        self.assertEqual(result.returncode, 1)


if __name__ == "__main__":
    unittest.main()
