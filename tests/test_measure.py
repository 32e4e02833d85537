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


def run_measure(bench, folder):
    return subprocess.run([sys.executable, MEASURE, bench], capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=folder))


def write(folder, name, text):
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(text)


# GAIN LAW

# Cell 2's pair has the least room, 45 mV, and its output common mode the largest error.
LEVELS = ("cell tail_vds tail_vdsat pair_vds pair_vdsat quad_vds quad_vdsat cm\n"
          "1 0.285 0.185 0.255 0.155 0.331 0.133 0.005\n"
          "2 0.285 0.185 0.200 0.155 0.331 0.133 -0.020\n"
          "3 0.285 0.185 0.255 0.155 0.331 0.133 0.010\n")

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


def level_row(cell, tail, pair, quad, cm, vdsat=(0.15, 0.15, 0.15)):
    return [cell, tail, vdsat[0], pair, vdsat[1], quad, vdsat[2], cm]


class StackFigures(unittest.TestCase):
    def test_known_margins(self):
        vdsat = (0.2, 0.15, 0.13)
        levels = [level_row(1, 0.30, 0.25, 0.20, 0.004, vdsat), level_row(2, 0.28, 0.26, 0.21, -0.012, vdsat),
                  level_row(3, 0.29, 0.27, 0.22, 0.001, vdsat)]
        figures = measure.stack_figures(levels)
        self.assertAlmostEqual(figures["tail_margin_mv"], 80)
        self.assertAlmostEqual(figures["pair_margin_mv"], 100)
        self.assertAlmostEqual(figures["quad_margin_mv"], 70)
        self.assertAlmostEqual(figures["stack_margin_mv"], 70)
        self.assertAlmostEqual(figures["cm_error_mv"], 12)

    def test_margin_uses_each_rows_own_vdsat(self):
        # Cell 1's quad has the lowest VDS and cell 3's the highest VDSAT, and cell 3 has the least room.
        levels = [level_row(1, 0.3, 0.3, 0.25, 0, (0.15, 0.15, 0.10)), level_row(2, 0.3, 0.3, 0.3, 0),
                  level_row(3, 0.3, 0.3, 0.35, 0, (0.15, 0.15, 0.27))]
        figures = measure.stack_figures(levels)
        self.assertAlmostEqual(figures["quad_margin_mv"], 80)
        self.assertAlmostEqual(figures["tail_margin_mv"], 150)
        self.assertAlmostEqual(figures["stack_margin_mv"], 80)

    def test_worst_cell_in_either_order(self):
        low = level_row(1, 0.20, 0.25, 0.25, 0.03)
        high = level_row(2, 0.30, 0.25, 0.25, -0.01)
        middle = level_row(3, 0.25, 0.25, 0.25, 0.0)
        for levels in ([low, high, middle], [middle, high, low]):
            figures = measure.stack_figures(levels)
            self.assertAlmostEqual(figures["tail_margin_mv"], 50)
            self.assertAlmostEqual(figures["cm_error_mv"], 30)

    def test_negative_margin_keeps_its_sign(self):
        levels = [level_row(cell, 0.3, 0.3, 0.12, 0) for cell in (1, 2, 3)]
        self.assertAlmostEqual(measure.stack_figures(levels)["stack_margin_mv"], -30)

    def test_missing_or_repeated_cell_fails(self):
        for cells in ((), (1, 2), (1, 2, 2), (1, 2, 3, 4)):
            with self.assertRaises(measure.MeasureError):
                measure.stack_figures([level_row(cell, 0.3, 0.3, 0.3, 0) for cell in cells])

    def test_non_positive_vdsat_fails(self):
        levels = [level_row(1, 0.3, 0.3, 0.3, 0), level_row(2, 0.3, 0.3, 0.3, 0),
                  level_row(3, 0.3, 0.3, 0.3, 0, (0.15, 0.0, 0.15))]
        with self.assertRaises(measure.MeasureError):
            measure.stack_figures(levels)


class CommonModeSeeds(unittest.TestCase):
    def test_largest_error_in_either_sign_and_order(self):
        for table, expected in (("1 0.005\n2 -0.020\n3 0.010\n", 20), ("1 0.030\n2 -0.020\n3 0.010\n", 30),
                                ("3 -0.004\n2 0.001\n1 -0.002\n", 4)):
            with tempfile.TemporaryDirectory() as folder:
                write(folder, "cm_levels.txt", "cell cm_v\n" + table)
                self.assertAlmostEqual(measure.bench_cm_seeds(folder)["cm_error_mv"], expected)

    def test_missing_cell_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "cm_levels.txt", "cell cm_v\n1 0.005\n2 -0.020\n")
            with self.assertRaises(measure.MeasureError):
                measure.bench_cm_seeds(folder)

    def test_missing_or_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(measure.MeasureError):
                measure.bench_cm_seeds(folder)
            write(folder, "cm_levels.txt", "cell cm_v\n1 0.005\n2 -0.020\n3 O.01\n")
            with self.assertRaises(measure.MeasureError):
                measure.bench_cm_seeds(folder)

    def test_command_refuses_fallback(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "cm_levels.txt", "cell cm_v\n1 0.005\n2 -0.020\n3 0.010\n")
            write(folder, "run.log", "Note: Transient op started\n")
            result = run_measure("cm_seeds", folder)
            self.assertEqual(result.returncode, 1)
            self.assertEqual(result.stdout, "")
            write(folder, "run.log", "")
            result = run_measure("cm_seeds", folder)
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertIn("cm_error_mv = 20", result.stdout)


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


# PASSBAND AND CELL POLES

def single_pole(freq, gain, pole):
    return [gain / (1 + 1j * f / pole) for f in freq]


def resonance(freq, peak_frequency, quality):
    return [1 / (1 + 1j * f / (peak_frequency * quality) - (f / peak_frequency) ** 2) for f in freq]


THREE_DB = 10 ** (-3 / 20)


def pole_from_10mhz(pole):
    # Where |1 + jf/p| is 3 dB above its value at 10 MHz.
    return pole * math.sqrt(10 ** 0.3 * (1 + (10e6 / pole) ** 2) - 1)


def falls_3db(function, start, low, high):
    """Bisection for where |function| falls 3 dB below its value at start, between low and high."""
    target = abs(function(start)) * THREE_DB
    for _ in range(60):
        middle = math.sqrt(low * high)
        if abs(function(middle)) > target:
            low = middle
        else:
            high = middle
    return low


def response_table(freq, values):
    lines = ["frequency re im"] + [f"{f:.12g} {v.real:.12g} {v.imag:.12g}" for f, v in zip(freq, values)]
    return "\n".join(lines) + "\n"


def cells_table(freq, cells):
    lines = ["frequency x1_re x1_im x2_re x2_im x3_re x3_im"]
    for index, f in enumerate(freq):
        fields = [f"{f:.12g}"] + [f"{cell[index].real:.12g} {cell[index].imag:.12g}" for cell in cells]
        lines.append(" ".join(fields))
    return "\n".join(lines) + "\n"


class PassbandRise(unittest.TestCase):
    def test_falling_response_rises_below_40_mhz(self):
        # A pole at 20 MHz leaves 40 MHz 6.99 dB below the flat band.
        freq = log_sweep(10, 1e9, 100)
        rise = measure.passband_rise(freq, single_pole(freq, 30, 20e6))
        self.assertAlmostEqual(rise, 10 * math.log10(5), delta=0.005)

    def test_known_bump_above_40_mhz(self):
        freq = log_sweep(1e6, 1e9, 100)
        quality = 2.0
        peak = 20 * math.log10(quality / math.sqrt(1 - 1 / (4 * quality ** 2)))
        at_40 = 20 * math.log10(abs(resonance([40e6], 100e6, quality)[0]))
        rise = measure.passband_rise(freq, resonance(freq, 100e6, quality))
        self.assertAlmostEqual(rise, peak - at_40, delta=0.01)

    def test_flat_response_has_no_rise(self):
        freq = log_sweep(10, 1e9, 20)
        self.assertAlmostEqual(measure.passband_rise(freq, [complex(-40, 3)] * len(freq)), 0, places=9)

    def test_40_mhz_between_points_is_interpolated(self):
        # 20 dB a decade falling from 30 to 50 MHz gives 40 MHz at log10(4/3) decades.
        freq = [1e6, 30e6, 50e6]
        response = [10 ** (0 / 20), 10 ** (-5 / 20), 10 ** (-5 / 20 - math.log10(5 / 3))]
        expected = 5 + 20 * math.log10(4 / 3)
        self.assertAlmostEqual(measure.passband_rise(freq, response), expected, places=6)

    def test_sweep_short_of_40_mhz_fails(self):
        freq = log_sweep(10, 10e6, 20)
        with self.assertRaises(measure.MeasureError):
            measure.passband_rise(freq, [complex(1, 0)] * len(freq))

    def test_zero_response_fails(self):
        freq = log_sweep(1e6, 1e9, 20)
        response = [complex(1, 0)] * len(freq)
        response[5] = 0j
        with self.assertRaises(measure.MeasureError):
            measure.passband_rise(freq, response)


class PoleAbove(unittest.TestCase):
    def test_known_pole(self):
        freq = log_sweep(1e6, 1e9, 100)
        for pole in (70e6, 140e6, 280e6):
            found = measure.pole_above(freq, single_pole(freq, 12, pole))
            self.assertAlmostEqual(found / pole_from_10mhz(pole), 1.0, delta=0.001)

    def test_low_edge_is_not_the_pole(self):
        # A high-pass edge at 1 MHz, like the first cell's with the loop, lies below the start.
        freq = log_sweep(10, 1e9, 100)
        function = lambda f: 1j * f / (1j * f + 1e6) / (1 + 1j * f / 140e6)
        found = measure.pole_above(freq, [function(f) for f in freq])
        self.assertAlmostEqual(found / falls_3db(function, 10e6, 10e6, 1e9), 1.0, delta=0.001)

    def test_reference_is_the_10_mhz_magnitude_not_the_peak(self):
        # A bump of Q = 2 at 100 MHz: 3 dB below the 10 MHz level lies near 148 MHz, and 3 dB
        # below the peak near 117 MHz.
        freq = log_sweep(1e6, 1e9, 200)
        function = lambda f: resonance([f], 100e6, 2.0)[0]
        found = measure.pole_above(freq, [function(f) for f in freq])
        self.assertAlmostEqual(found / falls_3db(function, 10e6, 100e6, 1e9), 1.0, delta=0.001)
        self.assertGreater(found, 140e6)

    def test_fall_below_the_start_is_not_the_pole(self):
        # A notch at 3 MHz falls more than 3 dB below the 10 MHz level before the start.
        freq = log_sweep(1e5, 1e9, 100)
        notch = 3e6
        function = lambda f: (notch ** 2 - f ** 2) / (notch ** 2 - f ** 2 + 1j * f * notch / 0.5) / (1 + 1j * f / 140e6)
        self.assertLess(abs(function(notch * 1.01)), abs(function(10e6)) * THREE_DB)
        found = measure.pole_above(freq, [function(f) for f in freq])
        self.assertAlmostEqual(found / falls_3db(function, 10e6, 10e6, 1e9), 1.0, delta=0.001)

    def test_no_fall_fails(self):
        freq = log_sweep(1e6, 1e9, 20)
        with self.assertRaises(measure.MeasureError):
            measure.pole_above(freq, single_pole(freq, 10, 5e9))

    def test_start_outside_sweep_fails(self):
        freq = log_sweep(20e6, 1e9, 20)
        with self.assertRaises(measure.MeasureError):
            measure.pole_above(freq, single_pole(freq, 10, 100e6))


class HighpassBench(unittest.TestCase):
    def setUp(self):
        self.freq = log_sweep(10, 1e9, 40)

    def write_run(self, folder, poles):
        write(folder, "hp_response.txt", response_table(self.freq, cancelled_response(self.freq, 1.0, 1.5e6, 2.5e3)))
        write(folder, "hp_cells.txt", cells_table(self.freq, [single_pole(self.freq, 10, pole) for pole in poles]))

    def test_lowest_cell_pole_in_either_order(self):
        for poles, worst in (((150e6, 120e6, 200e6), 2), ((200e6, 150e6, 120e6), 3), ((120e6, 200e6, 150e6), 1)):
            with tempfile.TemporaryDirectory() as folder:
                self.write_run(folder, poles)
                figures = measure.bench_hp(folder)
                self.assertAlmostEqual(figures["cell_pole_mhz"] / (pole_from_10mhz(120e6) / 1e6), 1.0, delta=0.002)
                self.assertAlmostEqual(figures[f"pole_x{worst}_mhz"], figures["cell_pole_mhz"])
                for cell, pole in zip((1, 2, 3), poles):
                    self.assertAlmostEqual(figures[f"pole_x{cell}_mhz"] / (pole_from_10mhz(pole) / 1e6), 1.0,
                                           delta=0.002)
                self.assertAlmostEqual(figures["corner_mhz"] / 1.5, 1.0, delta=0.02)
                self.assertGreater(figures["passband_rise_db"], 0)

    def test_missing_or_garbled_cells_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_run(folder, (150e6, 120e6, 200e6))
            os.remove(os.path.join(folder, "hp_cells.txt"))
            with self.assertRaises(measure.MeasureError):
                measure.bench_hp(folder)
            write(folder, "hp_cells.txt", "frequency x1_re x1_im x2_re x2_im\n1e7 10 0 10 0\n1e9 1 0 1 0\n")
            with self.assertRaises(measure.MeasureError):
                measure.bench_hp(folder)
            write(folder, "hp_cells.txt", "frequency x1_re x1_im x2_re x2_im x3_re x3_im\n"
                                          "1e7 10 0 10 0 10 0\n1e9 1 0 1 0 1 inf\n")
            with self.assertRaises(measure.MeasureError):
                measure.bench_hp(folder)


class GainCellBench(unittest.TestCase):
    def test_known_pole(self):
        freq = log_sweep(1e6, 1e9, 100)
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "gain_cell_response.txt", response_table(freq, single_pole(freq, 14, 140e6)))
            pole = measure.bench_gain_cell(folder)["pole_mhz"]
            self.assertAlmostEqual(pole / (pole_from_10mhz(140e6) / 1e6), 1.0, delta=0.001)

    def test_missing_or_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(measure.MeasureError):
                measure.bench_gain_cell(folder)
            write(folder, "gain_cell_response.txt", "frequency re im\n1e6 14 0\n1e9 1,4 0\n")
            with self.assertRaises(measure.MeasureError):
                measure.bench_gain_cell(folder)

    def test_command_prints_pole(self):
        freq = log_sweep(1e6, 1e9, 100)
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "gain_cell_response.txt", response_table(freq, single_pole(freq, 14, 140e6)))
            write(folder, "run.log", "")
            result = run_measure("gain_cell", folder)
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertIn("pole_mhz = 140.", result.stdout)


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

    def test_hd3_on_an_uneven_grid(self):
        # No point falls on either end of the window, and the fundamental peaks at both, where
        # a part step left out leaks the most into the third harmonic.
        steps = (59e-12, 43e-12, 31e-12, 47e-12)
        time = [0.0]
        while time[-1] < 155e-9:
            time.append(time[-1] + steps[len(time) % 4])
        omega = 2 * math.pi * self.frequency
        rows = ["time vout_diff source"]
        for t in time:
            output = 0.2 * math.cos(omega * t) + 0.2e-3 * math.cos(3 * omega * t + 0.4)
            rows.append(f"{t:.12g} {output:.12g} {2e-3 * math.cos(omega * t):.12g}")
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "hd3_wave.txt", "\n".join(rows) + "\n")
            write(folder, "hd3_window.txt", "frequency start stop\n40e6 50e-9 150e-9\n")
            figures = measure.bench_hd3(folder)
        self.assertAlmostEqual(figures["hd3_dbc"], -60, delta=0.05)

    def test_waveform_short_of_the_window_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.tone_amplitude(self.time, self.wave, self.frequency, 300e-9, 500e-9)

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
            result = run_measure("gain_law", folder)
            self.assertEqual(result.returncode, 1)
            self.assertEqual(result.stdout, "")
            self.assertIn("transient fallback", result.stderr)

    def test_printed_checks_only_the_log(self):
        with tempfile.TemporaryDirectory() as folder:
            result = run_measure("printed", folder)
            self.assertEqual(result.returncode, 1)
            write(folder, "run.log", "Note: Transient op started\n")
            result = run_measure("printed", folder)
            self.assertEqual(result.returncode, 1)
            write(folder, "run.log", "Note: Source stepping completed\n")
            result = run_measure("printed", folder)
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertEqual(result.stdout, "")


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
            result = run_measure("gain_law", folder)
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

    def test_gain_command_fails_without_levels(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "gain_sweep.txt", "vctl gain\n0 61\n0.6 20\n1.2 -9\n")
            write(folder, "run.log", "")
            result = subprocess.run([sys.executable, MEASURE, "gain"], capture_output=True, text=True,
                                    env=dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_CORNER="tt"))
            self.assertEqual(result.returncode, 1)
            self.assertIn("levels.txt", result.stderr)

    def test_gain_command_needs_no_corner_table(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "gain_sweep.txt", "vctl gain\n0 61\n0.6 20\n1.2 -9\n")
            write(folder, "levels.txt", LEVELS)
            write(folder, "run.log", "")
            environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_CORNER"}
            for corner in ("ss_cold_hv", None):
                if corner:
                    environment["SIGNOFF_CORNER"] = corner
                result = subprocess.run([sys.executable, MEASURE, "gain"], capture_output=True, text=True,
                                        env=dict(environment, SIGNOFF_DIR=folder))
                self.assertEqual(result.returncode, 0, result.stderr)
                self.assertIn("stack_margin_mv = 45", result.stdout)

    def test_gain_command_fails_on_old_levels_table(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "gain_sweep.txt", "vctl gain\n0 61\n0.6 20\n1.2 -9\n")
            write(folder, "levels.txt", "cell tail pair quad cm\n1 0.285 0.255 0.331 0.005\n")
            write(folder, "run.log", "")
            result = run_measure("gain", folder)
            self.assertEqual(result.returncode, 1)
            self.assertEqual(result.stdout, "")

    def test_command_fails_on_garbled_input(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "hp_response.txt", "f re im\n1e3 oops 0\n")
            result = run_measure("hp", folder)
            self.assertEqual(result.returncode, 1)
            self.assertEqual(result.stdout, "")

    def test_command_fails_without_run_folder(self):
        environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
        result = subprocess.run([sys.executable, MEASURE, "loop"], capture_output=True, text=True, env=environment)
        self.assertEqual(result.returncode, 1)


if __name__ == "__main__":
    unittest.main()
