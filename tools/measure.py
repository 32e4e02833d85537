#!/usr/bin/env python3
import bisect
import cmath
import math
import os
import re
import sys


CELLS = (1, 2, 3)
STARTUP_SHARE = 0.01
STACK_DEVICES = ("tail", "pair", "quad")


class MeasureError(Exception):
    pass


# TABLES

def read_table(path, columns):
    """Rows of floats from a whitespace table whose first line is a header of `columns` names."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")
    if len(lines[0]) != columns:
        raise MeasureError(f"{path}: header has {len(lines[0])} columns, expected {columns}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != columns:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {columns}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {' '.join(fields)}")
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: not finite: {' '.join(fields)}")
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path}: no data rows")
    return rows


def read_response(path):
    """Frequencies and complex values from a table of frequency, real and imaginary parts."""
    rows = read_table(path, 3)
    return [row[0] for row in rows], [complex(row[1], row[2]) for row in rows]


def read_cell_responses(path):
    """Frequencies and, per cell, complex values from a table of frequency and a real and an
    imaginary column for each of the cells."""
    rows = read_table(path, 1 + 2 * len(CELLS))
    freq = [row[0] for row in rows]
    responses = {}
    for index, cell in enumerate(CELLS):
        responses[cell] = [complex(row[1 + 2 * index], row[2 + 2 * index]) for row in rows]
    return freq, responses


def check_cells(rows, what):
    """The first column must name each of the cells exactly once."""
    if sorted(row[0] for row in rows) != list(CELLS):
        raise MeasureError(f"{what}: cells {[row[0] for row in rows]}, expected each of {list(CELLS)} once")


def strictly_rising(values, what):
    if any(b <= a for a, b in zip(values, values[1:])):
        raise MeasureError(f"{what} is not strictly rising")


# GAIN LAW

def gain_figures(control, gain_db, tolerance_db=0.05):
    """Maximum, minimum and monotonic range of gain against a rising control voltage.

    The range is the fall from the first point to the lowest point reached before the
    gain first rises by more than tolerance_db, which only absorbs solver noise on the
    flat end of the law.
    """
    if len(control) < 2 or len(control) != len(gain_db):
        raise MeasureError("gain sweep needs two or more points")
    strictly_rising(control, "control voltage")
    end = len(gain_db)
    for index in range(1, len(gain_db)):
        if gain_db[index] > gain_db[index - 1] + tolerance_db:
            end = index
            break
    monotonic_low = min(gain_db[:end])
    return {
        "max_db": max(gain_db),
        "min_db": min(gain_db),
        "range_db": gain_db[0] - monotonic_low,
    }


# FREQUENCY RESPONSES

def log_interpolate(f1, y1, f2, y2, target):
    """Frequency where y crosses target between two points, linear in log f."""
    if y1 == y2:
        return f1
    share = (target - y1) / (y2 - y1)
    return math.exp(math.log(f1) + share * (math.log(f2) - math.log(f1)))


def highpass_corner(freq, response):
    """-3 dB corner below the passband peak, in Hz.

    A cancellation loop of the right sign leaves a small in-phase gain at the lowest
    frequency. An inverted one means a pole in the right half-plane, a loop of the wrong
    sign, and no high-pass corner at all, so it fails.
    """
    strictly_rising(freq, "frequency")
    if response[0].real <= 0:
        raise MeasureError("the response is inverted at the lowest frequency: the loop has a "
                           "right-half-plane pole and no high-pass corner")
    magnitude = [20 * math.log10(abs(value)) for value in response]
    peak_index = max(range(len(magnitude)), key=lambda index: magnitude[index])
    target = magnitude[peak_index] - 3.0
    for index in range(peak_index, 0, -1):
        if magnitude[index - 1] < target <= magnitude[index]:
            return log_interpolate(freq[index - 1], magnitude[index - 1],
                                   freq[index], magnitude[index], target)
    raise MeasureError("no -3 dB point below the passband peak")


def magnitude_db(response):
    if any(value == 0 for value in response):
        raise MeasureError("the response is zero at some frequency")
    return [20 * math.log10(abs(value)) for value in response]


def magnitude_at(freq, magnitude, target):
    """Magnitude in dB at target, linear in log frequency between the neighbouring points."""
    for index in range(1, len(freq)):
        if freq[index - 1] <= target <= freq[index]:
            share = math.log(target / freq[index - 1]) / math.log(freq[index] / freq[index - 1])
            return magnitude[index - 1] + share * (magnitude[index] - magnitude[index - 1])
    raise MeasureError(f"{target:g} Hz lies outside the sweep ({freq[0]:g} to {freq[-1]:g} Hz)")


def passband_rise(freq, response, reference=40e6):
    """Largest magnitude at any frequency in dB above the magnitude at the reference."""
    strictly_rising(freq, "frequency")
    magnitude = magnitude_db(response)
    return max(magnitude) - magnitude_at(freq, magnitude, reference)


def pole_above(freq, response, start=10e6):
    """First frequency above start where the magnitude falls 3 dB below its value at start."""
    strictly_rising(freq, "frequency")
    magnitude = magnitude_db(response)
    reference = magnitude_at(freq, magnitude, start)
    target = reference - 3.0
    points = [(start, reference)] + [(f, m) for f, m in zip(freq, magnitude) if f > start]
    for (f1, m1), (f2, m2) in zip(points, points[1:]):
        if m1 >= target > m2:
            return log_interpolate(f1, m1, f2, m2, target)
    raise MeasureError(f"no -3 dB point above {start:g} Hz within the sweep")


def unwrapped_phase_deg(values):
    """Continuous phase, starting in (-270, 90] degrees.

    A loop of the right sign starts near 0 degrees. One of the wrong sign starts near -180
    degrees rather than +180, so that its margin comes out negative.
    """
    phases = []
    offset = 0.0
    previous = None
    for value in values:
        phase = math.degrees(cmath.phase(value))
        if previous is None:
            if phase > 90:
                offset = -360.0
        else:
            while phase + offset - previous > 180:
                offset -= 360
            while phase + offset - previous < -180:
                offset += 360
        previous = phase + offset
        phases.append(previous)
    return phases


def loop_figures(freq, loop_gain):
    """Low-frequency loop gain, phase margin (worst over every unity crossing) and peaking
    of 1/(1 + T), from one T.

    The loop gain is the real part of T at the lowest frequency, positive for negative
    feedback. Where the gain never falls through unity for good within the sweep there is
    no phase margin to give, and the margin is left out.
    """
    strictly_rising(freq, "frequency")
    magnitude = [abs(value) for value in loop_gain]
    phase = unwrapped_phase_deg(loop_gain)
    margins = []
    for index in range(1, len(freq)):
        if magnitude[index - 1] >= 1 > magnitude[index]:
            a = 20 * math.log10(magnitude[index - 1])
            b = 20 * math.log10(magnitude[index])
            crossing = log_interpolate(freq[index - 1], a, freq[index], b, 0.0)
            share = (math.log(crossing) - math.log(freq[index - 1])) / (
                math.log(freq[index]) - math.log(freq[index - 1]))
            crossing_phase = phase[index - 1] + share * (phase[index] - phase[index - 1])
            margins.append(180.0 + crossing_phase)
    figures = {"gain_dc": loop_gain[0].real}
    if margins and magnitude[-1] < 1:
        figures["pm_deg"] = min(margins)
    figures["peaking_db"] = max(20 * math.log10(1 / abs(1 + value)) for value in loop_gain)
    return figures


# WAVEFORMS

def value_at(time, values, moment):
    """Waveform value at moment, linear between the neighbouring points."""
    index = min(max(bisect.bisect_left(time, moment), 1), len(time) - 1)
    share = (moment - time[index - 1]) / (time[index] - time[index - 1])
    return values[index - 1] + share * (values[index] - values[index - 1])


def tone_amplitude(time, values, frequency, start, stop):
    """Amplitude of one tone over the whole cycles from start, by trapezoidal Fourier sums on the
    waveform's own points."""
    cycles = math.floor((stop - start) * frequency + 1e-9)
    if cycles < 1:
        raise MeasureError("window holds no whole cycle")
    stop = start + cycles / frequency
    rounding = 1e-9 / frequency
    if time[0] > start + rounding or time[-1] < stop - rounding:
        raise MeasureError(f"waveform from {time[0]:g} to {time[-1]:g} s does not cover the window")
    strictly_rising(time, "time")

    # Both ends are interpolated onto the waveform to keep the sums on exactly whole cycles.
    # A part step left out at either end leaks the fundamental into the harmonics.
    inside = [(t, v) for t, v in zip(time, values) if start < t < stop]
    if len(inside) < 8 * cycles:
        raise MeasureError("too few samples in the window for the tone")
    points = [(start, value_at(time, values, start))] + inside + [(stop, value_at(time, values, stop))]

    phasor = 0j
    for (t1, v1), (t2, v2) in zip(points, points[1:]):
        phasor += 0.5 * (v1 * cmath.exp(-2j * math.pi * frequency * t1)
                         + v2 * cmath.exp(-2j * math.pi * frequency * t2)) * (t2 - t1)
    return 2 * abs(phasor) / (stop - start)


def settle_time(time, values, tolerance, final_start):
    """Last time the waveform lies outside tolerance of its mean after final_start."""
    tail = [v for t, v in zip(time, values) if t >= final_start]
    if len(tail) < 2:
        raise MeasureError("no samples after the settling window starts")
    final = sum(tail) / len(tail)
    if max(abs(v - final) for v in tail) > tolerance:
        raise MeasureError("waveform is still moving at the end of the run")
    last_outside = time[0]
    for t, v in zip(time, values):
        if abs(v - final) > tolerance:
            last_outside = t
    return last_outside


def settle_to(time, values, final, share):
    """Last time the waveform lies more than share of final away from final, which must be
    positive. The run must end inside the band."""
    if final <= 0:
        raise MeasureError(f"final level {final:g} is not positive")
    if len(time) != len(values) or len(time) < 2:
        raise MeasureError("settling needs two or more samples")
    band = share * final
    if abs(values[-1] - final) > band:
        raise MeasureError(f"waveform ends at {values[-1]:.4g}, outside {share:.0%} of {final:.4g}")
    last_outside = time[0]
    for t, v in zip(time, values):
        if abs(v - final) > band:
            last_outside = t
    return last_outside


# OPERATING POINTS

TRANSIENT_FALLBACK = "Transient op started"


def refuse_transient_fallback(log_path):
    """Fail when ngspice's log shows a transient run standing in for an operating point that it
    could not solve, because the figures on it are not trusted, or when there is no log."""
    if not os.path.isfile(log_path):
        raise MeasureError(f"{log_path}: no ngspice log to check for a transient fallback")
    with open(log_path, errors="replace") as handle:
        if any(TRANSIENT_FALLBACK in line for line in handle):
            raise MeasureError(f"{log_path}: an operating point came from ngspice's transient fallback")


# BENCHES

def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return folder


def cm_error_mv(rows, column):
    """Largest output common-mode error of the cells, in mV, from rows of cell and levels."""
    check_cells(rows, "common mode")
    return 1e3 * max(abs(row[column]) for row in rows)


def stack_figures(levels):
    """Smallest VDS - VDSAT of tail, pair and quad over the cells, and the worst output
    common-mode error, from rows of cell, the VDS and VDSAT of tail, pair and quad, and the
    common-mode error."""
    check_cells(levels, "cell levels")
    for row in levels:
        if any(vdsat <= 0 for vdsat in row[2:7:2]):
            raise MeasureError(f"cell {row[0]:g}: a saturation voltage is not positive")
    figures = {}
    for index, name in enumerate(STACK_DEVICES):
        column = 1 + 2 * index
        figures[f"{name}_margin_mv"] = 1e3 * min(row[column] - row[column + 1] for row in levels)
    figures["stack_margin_mv"] = min(figures[f"{name}_margin_mv"] for name in STACK_DEVICES)
    figures["cm_error_mv"] = cm_error_mv(levels, 7)
    return figures


def bench_gain_law(folder):
    rows = read_table(os.path.join(folder, "gain_sweep.txt"), 2)
    return gain_figures([row[0] for row in rows], [row[1] for row in rows])


def bench_gain(folder):
    figures = bench_gain_law(folder)
    figures.update(stack_figures(read_table(os.path.join(folder, "levels.txt"), 8)))
    return figures


def bench_cm_seeds(folder):
    return {"cm_error_mv": cm_error_mv(read_table(os.path.join(folder, "cm_levels.txt"), 2), 1)}


def bench_hp(folder):
    freq, response = read_response(os.path.join(folder, "hp_response.txt"))
    figures = {"corner_mhz": highpass_corner(freq, response) / 1e6,
               "passband_rise_db": passband_rise(freq, response)}
    cell_freq, cells = read_cell_responses(os.path.join(folder, "hp_cells.txt"))
    poles = {cell: pole_above(cell_freq, cells[cell]) / 1e6 for cell in CELLS}
    figures["cell_pole_mhz"] = min(poles.values())
    for cell in CELLS:
        figures[f"pole_x{cell}_mhz"] = poles[cell]
    return figures


def bench_gain_cell(folder):
    return {"pole_mhz": pole_above(*read_response(os.path.join(folder, "gain_cell_response.txt"))) / 1e6}


def bench_printed(folder):
    """The deck prints its figures itself, so only its operating point is checked."""
    return {}


def bench_loop(folder):
    figures = loop_figures(*read_response(os.path.join(folder, "loop_gain.txt")))
    if "pm_deg" not in figures:
        print("measure.py loop: loop gain does not fall through unity for good, so there is no phase margin",
              file=sys.stderr)
    return figures


def cmfb_margins(folder):
    """Phase margin of every cmfb_xC_N.txt, keyed by (cell, index).

    Each of x1, x2 and x3 must have the same unbroken run of VCTL settings from 0.
    """
    found = {}
    for name in os.listdir(folder):
        match = re.fullmatch(r"cmfb_x(\d+)_(\d+)\.txt", name)
        if match:
            found[(int(match.group(1)), int(match.group(2)))] = name
    settings = {cell: sorted(index for found_cell, index in found if found_cell == cell) for cell in CELLS}
    for cell in CELLS:
        if not settings[cell]:
            raise MeasureError(f"no cmfb_x{cell}_N.txt files")
        if settings[cell] != list(range(len(settings[cell]))) or settings[cell] != settings[CELLS[0]]:
            raise MeasureError(f"cmfb_x{cell}: VCTL settings {settings[cell]} do not match 0 to N-1 for every cell")
    extra = sorted({cell for cell, _ in found} - set(CELLS))
    if extra:
        raise MeasureError(f"cmfb files for unknown cells {extra}")
    margins = {}
    for key, name in sorted(found.items()):
        freq, loop = read_response(os.path.join(folder, name))
        figures = loop_figures(freq, loop)
        if "pm_deg" not in figures:
            raise MeasureError(f"{name}: loop gain ({abs(loop[0]):.3g} at {freq[0]:.3g} Hz) does not fall "
                               "through unity for good")
        margins[key] = figures["pm_deg"]
    return margins


def bench_cmfb(folder):
    margins = cmfb_margins(folder)
    worst = min(margins, key=margins.get)
    figures = {"pm_deg": margins[worst]}
    for cell in CELLS:
        figures[f"pm_x{cell}_deg"] = min(value for (found_cell, _), value in margins.items() if found_cell == cell)
    figures["worst_cell"] = worst[0]
    figures["worst_vctl_index"] = worst[1]
    return figures


def bench_hd3(folder):
    rows = read_table(os.path.join(folder, "hd3_wave.txt"), 3)
    settings = read_table(os.path.join(folder, "hd3_window.txt"), 3)[0]
    frequency, start, stop = settings
    time = [row[0] for row in rows]
    output = [row[1] for row in rows]
    first = tone_amplitude(time, output, frequency, start, stop)
    third = tone_amplitude(time, output, 3 * frequency, start, stop)
    return {"hd3_dbc": 20 * math.log10(third / first)}


def bench_main(folder):
    settings = read_table(os.path.join(folder, "main_window.txt"), 6)[0]
    frequency, final_start, tone_start, tone_stop, cm_tolerance, differential_tolerance = settings
    rows = read_table(os.path.join(folder, "main_wave.txt"), 4)
    time = [row[0] for row in rows]
    common = [row[1] for row in rows]
    differential = [row[2] for row in rows]
    source = [row[3] for row in rows]
    before_tone = [index for index, t in enumerate(time) if t < tone_start]
    if not before_tone:
        raise MeasureError("no samples before the tone")
    quiet = slice(0, before_tone[-1] + 1)
    settle = max(settle_time(time[quiet], common[quiet], cm_tolerance, final_start),
                 settle_time(time[quiet], differential[quiet], differential_tolerance, final_start))
    window_start = tone_start + 0.5 * (tone_stop - tone_start)
    out_amplitude = tone_amplitude(time, differential, frequency, window_start, tone_stop)
    in_amplitude = tone_amplitude(time, source, frequency, window_start, tone_stop)
    return {"settle_us": settle * 1e6, "gain_db": 20 * math.log10(out_amplitude / in_amplitude)}


def bench_startup(folder):
    """Settling of NBG and VCM to 1 % of their operating point, after the fast ramp's end and
    from the slow ramp's start."""
    nbg_final, vcm_final = read_table(os.path.join(folder, "startup_final.txt"), 2)[0]
    fast_ramp, slow_ramp = read_table(os.path.join(folder, "startup_ramps.txt"), 2)[0]
    settled = {}
    for name in ("fast", "slow"):
        rows = read_table(os.path.join(folder, f"startup_{name}.txt"), 3)
        time = [row[0] for row in rows]
        try:
            settled[name] = max(settle_to(time, [row[1] for row in rows], nbg_final, STARTUP_SHARE),
                                settle_to(time, [row[2] for row in rows], vcm_final, STARTUP_SHARE))
        except MeasureError as error:
            raise MeasureError(f"startup_{name}.txt: {error}")
    if not 0 < fast_ramp < slow_ramp:
        raise MeasureError(f"ramps of {fast_ramp:g} s and {slow_ramp:g} s are not a fast and a slow one")
    return {"fast_us": (settled["fast"] - fast_ramp) * 1e6, "slow_us": settled["slow"] * 1e6}


BENCHES = {
    "gain": bench_gain,
    "gain_law": bench_gain_law,
    "gain_cell": bench_gain_cell,
    "printed": bench_printed,
    "cm_seeds": bench_cm_seeds,
    "hp": bench_hp,
    "loop": bench_loop,
    "cmfb": bench_cmfb,
    "hd3": bench_hd3,
    "main": bench_main,
    "startup": bench_startup,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: measure.py {{{','.join(sorted(BENCHES))}}}", file=sys.stderr)
        return 2
    try:
        folder = run_folder()
        refuse_transient_fallback(os.path.join(folder, "run.log"))
        figures = BENCHES[argv[1]](folder)
    except MeasureError as error:
        print(f"measure.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
