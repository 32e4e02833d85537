#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import logic_bench  # noqa: E402
import trim_bench  # noqa: E402
from measure import MeasureError, read_table, strictly_rising, value_at  # noqa: E402
from model_bench import lowpass_corner  # noqa: E402

BITS = 5
CODES = 1 << BITS
MID_CODE = 16
NOMINAL_STEP = 2e-3
LOWEST = -32e-3
HIGHEST = 32e-3
POINTS = 257           # 0.25 mV apart
SEED = 1
THRESHOLD = 1.443e-3   # the model's tt defaults, for records
NOISE = 1.28e-6
HISTOGRAM_BIN = 0.5e-3
HISTOGRAM_EDGE = 5e-3
TOP = "pisvga_search_tb"
SOURCES = ("tb/pisvga_search_tb.sv", "tb/pisvga_trim_unit.sv", "model/pisvga_model.sv", "rtl/pisvga_trim.sv")
POINT_LINE = re.compile(r"^point (\d+) (\d+) ([01]) (\S+)$")
COUNT_LINE = re.compile(r"^points = (\d+)$")

# TRIAL STEP
# The largest trial step of the search is 8 codes (bit 3). The macro takes it at STEP_AT, and
# the single pole with a wrong-way start is fitted over FIT_WINDOW after it, where the
# remainder still lies far above the simulator's tolerances at every corner.
STEP_CODES = (16, 24)
STEP_AT = 1e-6
STEP_SPAN = 12e-6
FIT_WINDOW = (0.5e-6, 2.4e-6)
FIT_POINTS = 20
SETTLE_TOP = "pisvga_settle_tb"
SETTLE_SOURCES = ("tb/pisvga_settle_tb.sv", "tb/pisvga_trim_unit.sv", "model/pisvga_model.sv", "rtl/pisvga_trim.sv")
SETTLE_LINE = re.compile(r"^settle (before|first|end) (\S+) (\S+)$")
LOOP_GAIN_LINE = re.compile(r"^loop_gain = (\S+)$")


# CODE ARITHMETIC
# Offsets are the differential output at the mid code, so code c gives the offset plus the
# weights of its bits less the MSB's.

def output_at(code, offset, weights):
    return offset + sum(weights[bit] for bit in range(BITS) if code >> bit & 1) - weights[BITS - 1]


def best_codes(offset, weights):
    """Every code whose output lies nearest zero (two on an exact tie)."""
    outputs = [abs(output_at(code, offset, weights)) for code in range(CODES)]
    least = min(outputs)
    return [code for code in range(CODES) if outputs[code] <= least + 1e-12]


def code_error(searched, offset, weights, step=NOMINAL_STEP):
    """The larger of the searched code's distance from the best code and the best code's
    residual, both in nominal steps, with the best code and the residual."""
    if not 0 <= searched < CODES:
        raise MeasureError(f"searched code {searched} outside 0 to {CODES - 1}")
    best = min(best_codes(offset, weights), key=lambda code: abs(code - searched))
    residual = abs(output_at(best, offset, weights)) / step
    return max(abs(searched - best), residual), best, residual


def search_figures(offsets, codes, weights):
    if len(offsets) != len(codes) or not offsets:
        raise MeasureError("search figures need one code for each offset")
    rows = [(code_error(code, offset, weights), offset, code) for offset, code in zip(offsets, codes)]
    (error, best, residual), offset, code = max(rows, key=lambda row: row[0][0])
    return {
        "code_error_lsb": error,
        "worst_offset_mv": offset * 1e3,
        "worst_code": code,
        "worst_best_code": best,
        "worst_residual_lsb": residual,
        "code_miss_max": max(abs(row[2] - row[0][1]) for row in rows),
        "residual_max_lsb": max(row[0][2] for row in rows),
    }


def reach(weights):
    """Output offsets that codes 31 and 0 cancel."""
    return -sum(weights[:BITS - 1]), weights[BITS - 1]


# TRIAL STEP

def remaining(time, values, start, moment):
    """Share of a step still to come at moment, for a step from its value at start to its last
    value."""
    if len(time) != len(values) or len(time) < 2:
        raise MeasureError("a step needs two or more samples")
    strictly_rising(time, "time")
    if not time[0] <= start < moment <= time[-1]:
        raise MeasureError(f"step from {start:g} s read at {moment:g} s, outside {time[0]:g} to {time[-1]:g} s")
    initial = value_at(time, values, start)
    final = values[-1]
    if final == initial:
        raise MeasureError("the step does not move")
    return (final - value_at(time, values, moment)) / (final - initial)


def fit_settling(time, values, start, window=FIT_WINDOW, points=FIT_POINTS):
    """Time constant and starting remainder of the single pole that follows a step's remainder
    over the window after start, by least squares on its logarithm.

    A starting remainder above 1 is a wrong-way start: the output first moves against the step.
    The run must end settled, because its last value is taken as the step's end."""
    share_late = remaining(time, values, start, time[-1] - (time[-1] - start) / 4)
    if abs(share_late) > 1e-4:
        raise MeasureError(f"the step is still moving at the end of the run ({share_late:.2g} of it left)")
    moments = [window[0] + (window[1] - window[0]) * index / points for index in range(points + 1)]
    shares = [remaining(time, values, start, start + moment) for moment in moments]
    if any(share <= 0 for share in shares):
        raise MeasureError("the step overshoots inside the fitting window, so no single pole follows it")
    logs = [math.log(share) for share in shares]
    mean_time = sum(moments) / len(moments)
    mean_log = sum(logs) / len(logs)
    slope = (sum((moment - mean_time) * (log - mean_log) for moment, log in zip(moments, logs))
             / sum((moment - mean_time) ** 2 for moment in moments))
    if slope >= 0:
        raise MeasureError("the step's remainder does not fall")
    return -1 / slope, math.exp(mean_log - slope * mean_time)


def model_loop(loop_gain, time_constant, start_share):
    """The model's fast lowpass corner, DAC direct share and the share of the DAC's drop that
    its loop passes, so that at its own loop gain T an 8-code step settles as the macro's.

    With the DAC's drop D, the model's x3 moves by -r*D at once and settles at D(T - r)/(1 + T)
    with the time constant 1/(2 pi f (1 + T)), so a starting remainder s gives
    r = (s - 1) T / (T + s)."""
    if loop_gain <= 0 or time_constant <= 0 or start_share <= 0:
        raise MeasureError("the model's loop needs a positive loop gain, time constant and start")
    direct = (start_share - 1) * loop_gain / (loop_gain + start_share)
    share = (loop_gain - direct) / (1 + loop_gain)
    return {"lowpass_fast_hz": 1 / (2 * math.pi * time_constant * (1 + loop_gain)), "dac_direct": direct,
            "dac_share": share}


def read_settle(text):
    """The model's loop gain and its differential output and prefilter output before the step,
    at the first decision and at the end, each printed once."""
    loop_gain = None
    samples = {}
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("error"):
            raise MeasureError(f"settle run: {line}")
        if line.startswith("loop_gain"):
            match = LOOP_GAIN_LINE.match(line)
            if not match or loop_gain is not None:
                raise MeasureError(f"settle run: unreadable or repeated line: {line}")
            loop_gain = match.group(1)
        elif line.startswith("settle"):
            match = SETTLE_LINE.match(line)
            if not match or match.group(1) in samples:
                raise MeasureError(f"settle run: unreadable or repeated line: {line}")
            samples[match.group(1)] = match.group(2, 3)
    if loop_gain is None or sorted(samples) != ["before", "end", "first"]:
        raise MeasureError("settle run: loop gain or a sample missing")
    try:
        loop_gain = float(loop_gain)
        samples = {label: tuple(float(value) for value in pair) for label, pair in samples.items()}
    except ValueError:
        raise MeasureError("settle run: a value is not a number")
    if not all(math.isfinite(value) for pair in samples.values() for value in pair) or not math.isfinite(loop_gain):
        raise MeasureError("settle run: a value is not finite")
    return loop_gain, samples


def settled_share(samples, column):
    """Share of the model's step still to come at the first decision."""
    before, first, end = (samples[label][column] for label in ("before", "first", "end"))
    if end == before:
        raise MeasureError("the model's step does not move")
    return (end - first) / (end - before)


# ICARUS

def offsets():
    return [LOWEST + (HIGHEST - LOWEST) * index / (POINTS - 1) for index in range(POINTS)]


def read_points(text, count):
    """Offsets and searched codes by point from the bench's report; every point must be
    there and done."""
    codes = {}
    offsets_read = {}
    total = None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("point "):
            match = POINT_LINE.match(line)
            if not match:
                raise MeasureError(f"unreadable point line: {line}")
            index, code, done = int(match.group(1)), int(match.group(2)), match.group(3)
            try:
                offset = float(match.group(4))
            except ValueError:
                raise MeasureError(f"point {index}: offset {match.group(4)}")
            if not math.isfinite(offset):
                raise MeasureError(f"point {index}: offset {match.group(4)}")
            if index in codes:
                raise MeasureError(f"point {index} reported twice")
            if done != "1":
                raise MeasureError(f"point {index}: the search did not finish")
            if not 0 <= code < CODES:
                raise MeasureError(f"point {index}: code {code}")
            codes[index] = code
            offsets_read[index] = offset
        elif line.startswith("points"):
            match = COUNT_LINE.match(line)
            if not match:
                raise MeasureError(f"unreadable count line: {line}")
            total = int(match.group(1))
    if total != count:
        raise MeasureError(f"the bench reported {total} points, expected {count}")
    if sorted(codes) != list(range(count)):
        raise MeasureError(f"{len(codes)} of {count} points reported")
    return [offsets_read[index] for index in range(count)], [codes[index] for index in range(count)]


def residual_histogram(offsets_searched, codes, weights):
    """Counts of the signed output left at the searched code, in bins of HISTOGRAM_BIN from
    -HISTOGRAM_EDGE to HISTOGRAM_EDGE, with one open bin below and one above."""
    bins = round(2 * HISTOGRAM_EDGE / HISTOGRAM_BIN)
    counts = [0] * (bins + 2)
    for offset, code in zip(offsets_searched, codes):
        left = output_at(code, offset, weights)
        if left < -HISTOGRAM_EDGE:
            counts[0] += 1
        elif left >= HISTOGRAM_EDGE:
            counts[-1] += 1
        else:
            counts[1 + min(int((left + HISTOGRAM_EDGE) // HISTOGRAM_BIN), bins - 1)] += 1
    edges = [-math.inf] + [-HISTOGRAM_EDGE + index * HISTOGRAM_BIN for index in range(bins + 1)] + [math.inf]
    return [(edges[index], edges[index + 1], counts[index]) for index in range(bins + 2)]


def distance_counts(offsets_searched, codes, weights):
    """How many searches ended 0, 1, 2 and 3 or more codes from the best code."""
    counts = [0, 0, 0, 0]
    for offset, code in zip(offsets_searched, codes):
        best = min(best_codes(offset, weights), key=lambda candidate: abs(candidate - code))
        counts[min(abs(code - best), 3)] += 1
    return counts


SETTING_PARAMETERS = {"vctl": "VCTL", "dac_share": "DAC_SHARE", "dac_direct": "DAC_DIRECT",
                      "lowpass_fast_hz": "LOWPASS_FAST_HZ", "prefilter_hz": "PREFILTER_HZ"}


def setting_options(top, weights, settings):
    """The bit weights and whichever of the gain setting and the model's loop are given, for a
    testbench that passes them to the model."""
    options = [f"-P{top}.WEIGHT{bit}={weight:.9e}" for bit, weight in enumerate(weights)]
    for name, value in (settings or {}).items():
        if name in SETTING_PARAMETERS:
            options.append(f"-P{top}.{SETTING_PARAMETERS[name]}={value:.9e}")
    return options


def parameter_options(weights, threshold, noise, points=POINTS, drawn=False, seed=SEED, settings=None):
    options = setting_options(TOP, weights, settings)
    options += [f"-P{TOP}.LOWEST={LOWEST:.9e}", f"-P{TOP}.HIGHEST={HIGHEST:.9e}", f"-P{TOP}.POINTS={points}",
                f"-P{TOP}.DRAWN={int(drawn)}", f"-P{TOP}.SEED={seed}",
                f"-P{TOP}.THRESHOLD={threshold:.9e}", f"-P{TOP}.NOISE={noise:.9e}"]
    return options


def simulate(root, folder, weights, threshold, noise, points=POINTS, drawn=False, seed=SEED, settings=None):
    return logic_bench.simulate(root, folder, "search", SOURCES,
                                ["-s", TOP] + parameter_options(weights, threshold, noise, points, drawn, seed,
                                                                settings))


def run_settle(root, folder, name, weights, settings, first):
    """The model's 8-code step at the setting, read at the first decision, which comes first
    seconds after the code change."""
    options = setting_options(SETTLE_TOP, weights, settings) + [f"-P{SETTLE_TOP}.FIRST_NS={first * 1e9:.9e}"]
    return read_settle(logic_bench.simulate(root, folder, name, SETTLE_SOURCES, ["-s", SETTLE_TOP] + options))


def model_settings(root, folder, weights, vctl, time_constant, start_share, prefilter_hz, first):
    """The model's loop at the gain setting, from the macro's step there, with the model's own
    loop gain at that VCTL (read from a first run of the step)."""
    loop_gain, _ = run_settle(root, folder, "settle_gain", weights, {"vctl": vctl}, first)
    settings = model_loop(loop_gain, time_constant, start_share)
    settings.update({"vctl": vctl, "prefilter_hz": prefilter_hz, "loop_gain": loop_gain})
    return settings


# TRIAL STEP ON THE TRANSISTORS

def first_decision(root):
    """Time from a trial code to its first decision: SETTLE clocks of the logic."""
    return trim_bench.logic_timing(root)["SETTLE"] * trim_bench.CLOCK_PERIOD


def step_deck(root, header, netlist, vdd, vctl):
    """The macro at the search's setting: the prefilter's response from VOUT at the mid code,
    then an 8-code step of the DAC through a 1 ns edge, as the logic's bridges give it."""
    low, high = STEP_CODES
    sources = []
    for bit in reversed(range(BITS)):
        if (low ^ high) >> bit & 1:
            before, after = ("{vdd}", 0) if low >> bit & 1 else (0, "{vdd}")
            sources.append(f"vd{bit} d{bit} 0 pwl(0 {before} {STEP_AT:.4g} {before} {STEP_AT + 1e-9:.6g} {after})")
        else:
            sources.append(f"vd{bit} d{bit} 0 {'{vdd}' if low >> bit & 1 else 0}")
    return trim_bench.deck_head("pisvga trial step of the trim search", root, header, netlist) + f"""
.param vctl={vctl}
vin vin_d 0 dc 0
vshort short 0 {vdd}
vfast fast 0 {vdd}
vclkc clkc 0 0
{chr(10).join(sources)}
iprobe 0 voutp dc 0 ac 1

.save v(voutp) v(voutn) v(xdut.xcmp.fip) v(xdut.xcmp.fin)
.control
set wr_singlescale
set wr_vecnames

* PREFILTER
ac dec 20 10k 100meg
let prefilter = mag(v(xdut.xcmp.fip, xdut.xcmp.fin) / v(voutp, voutn))
wrdata trim_prefilter.txt prefilter
destroy all

* STEP
reset
tran 10n {STEP_AT + STEP_SPAN:.4g} 0 20n
let out = v(voutp) - v(voutn)
let sensed = v(xdut.xcmp.fip) - v(xdut.xcmp.fin)
wrdata trim_step.txt out sensed
.endc
.end
"""


def columns(rows):
    return [list(column) for column in zip(*rows)]


def records(arguments):
    """Searches from drawn offsets, outside sign-off, with the residual's histogram."""
    weights = [weight * 1e-3 for weight in arguments.weights]
    step = (arguments.vctl, arguments.time_constant, arguments.start_share, arguments.prefilter)
    if any(value is not None for value in step) and any(value is None for value in step):
        print("search_bench.py: --vctl, --time-constant, --start-share and --prefilter go together",
              file=sys.stderr)
        return 1
    os.makedirs(arguments.out, exist_ok=True)
    root = os.getcwd()
    try:
        settings = None
        if arguments.vctl is not None:
            first = first_decision(root)
            settings = model_settings(root, arguments.out, weights, arguments.vctl, arguments.time_constant * 1e-6,
                                      arguments.start_share, arguments.prefilter * 1e3, first)
        drawn, codes = read_points(simulate(root, arguments.out, weights, arguments.threshold * 1e-3,
                                            arguments.noise * 1e-9, arguments.records, True, arguments.seed,
                                            settings),
                                   arguments.records)
        figures = search_figures(drawn, codes, weights)
    except MeasureError as error:
        print(f"search_bench.py: {error}", file=sys.stderr)
        return 1

    print(f"points = {arguments.records}")
    print(f"seed = {arguments.seed}")
    print("weights_mv = " + " ".join(f"{weight:g}" for weight in arguments.weights))
    print(f"threshold_mv = {arguments.threshold:g}")
    print(f"noise_density_nv = {arguments.noise:g}")
    if settings:
        print(f"vctl = {arguments.vctl:g}")
        print(f"step_time_constant_us = {arguments.time_constant:g}")
        print(f"step_start_share = {arguments.start_share:g}")
        print(f"prefilter_khz = {arguments.prefilter:g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for distance, count in enumerate(distance_counts(drawn, codes, weights)):
        print(f"codes_from_best_{distance}{'_or_more' if distance == 3 else ''} = {count}")
    print("residual_mv_from residual_mv_to count")
    for low, high, count in residual_histogram(drawn, codes, weights):
        print(f"{low * 1e3:g} {high * 1e3:g} {count}")
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        parser = argparse.ArgumentParser(description="trim searches on the model from drawn offsets")
        parser.add_argument("--records", type=int, required=True, help="number of drawn offsets")
        parser.add_argument("--seed", type=int, default=SEED)
        parser.add_argument("--weights", type=float, nargs=BITS, metavar="MV",
                            default=[NOMINAL_STEP * 1e3 * (1 << bit) for bit in range(BITS)],
                            help="bit weights at the output, LSB first")
        parser.add_argument("--threshold", type=float, default=THRESHOLD * 1e3, metavar="MV",
                            help="comparator threshold at the output")
        parser.add_argument("--noise", type=float, default=NOISE * 1e9, metavar="NV",
                            help="noise density at the output in nV/rtHz")
        parser.add_argument("--vctl", type=float, metavar="V", help="gain setting of the search")
        parser.add_argument("--time-constant", type=float, metavar="US",
                            help="time constant of the macro's 8-code step")
        parser.add_argument("--start-share", type=float, metavar="SHARE",
                            help="starting remainder of the macro's 8-code step")
        parser.add_argument("--prefilter", type=float, metavar="KHZ", help="comparator prefilter corner")
        parser.add_argument("--out", default="build/trim_records")
        return records(parser.parse_args(argv))

    environment = trim_bench.signoff_environment("search_bench.py")
    if environment is None:
        return 1
    folder, header, netlist, vdd = environment
    root = os.getcwd()

    try:
        # DAC WEIGHTS ON THE TRANSISTORS
        trim_bench.run_deck(folder, "trim_points", trim_bench.points_deck(root, header, netlist, vdd))
        vctl = read_table(os.path.join(folder, "trim_vctl.txt"), 1)[0][0]
        points = {int(code): out for code, out in read_table(os.path.join(folder, "trim_points.txt"), 2)}
        _, weights = trim_bench.points_to_weights(points)
        _, prefilter_sigma, impedance = trim_bench.read_noise(folder)

        # TRIAL STEP ON THE TRANSISTORS
        first = first_decision(root)
        trim_bench.run_deck(folder, "trim_step", step_deck(root, header, netlist, vdd, vctl))
        prefilter_hz = lowpass_corner(*columns(read_table(os.path.join(folder, "trim_prefilter.txt"), 2)))
        time, out, sensed = columns(read_table(os.path.join(folder, "trim_step.txt"), 3))
        time_constant, start_share = fit_settling(time, out, STEP_AT)
        macro_left = remaining(time, sensed, STEP_AT, STEP_AT + first)
        macro_left_out = remaining(time, out, STEP_AT, STEP_AT + first)
        step_out = out[-1] - value_at(time, out, STEP_AT)
        density = trim_bench.equivalent_density(prefilter_sigma, prefilter_hz)

        # COMPARATOR THRESHOLD ON THE TRANSISTORS
        threshold = trim_bench.measure_threshold(folder, root, header, netlist, vdd, vctl, points[MID_CODE],
                                                 impedance)

        # THE MODEL'S STEP AT THE SAME SETTING
        settings = model_settings(root, folder, weights, vctl, time_constant, start_share, prefilter_hz, first)
        _, samples = run_settle(root, folder, "settle", weights, settings, first)
        model_left = settled_share(samples, 1)
        model_left_out = settled_share(samples, 0)

        # SEARCHES ON THE MODEL
        grid, codes = read_points(simulate(root, folder, weights, threshold, density, settings=settings), POINTS)
        if any(abs(read - expected) > 1e-9 for read, expected in zip(grid, offsets())):
            raise MeasureError("the bench's offsets are not the -32 mV to +32 mV grid")
        figures = search_figures(grid, codes, weights)
    except MeasureError as error:
        print(f"search_bench.py: {error}", file=sys.stderr)
        return 1

    trial_codes = STEP_CODES[1] - STEP_CODES[0]
    figures.update({
        "settle_shortfall_lsb": (macro_left - model_left) * trial_codes,
        "settle_macro_lsb": macro_left * trial_codes,
        "settle_model_lsb": model_left * trial_codes,
        "settle_macro_out_lsb": macro_left_out * trial_codes,
        "settle_model_out_lsb": model_left_out * trial_codes,
        "first_decision_us": first * 1e6,
        "step_time_constant_us": time_constant * 1e6,
        "step_start_share": start_share,
        "step_out_mv": step_out * 1e3,
        "prefilter_khz": prefilter_hz * 1e-3,
        "model_loop_gain": settings["loop_gain"],
        "model_lowpass_fast_hz": settings["lowpass_fast_hz"],
        "model_dac_direct": settings["dac_direct"],
        "model_dac_share": settings["dac_share"],
    })

    low, high = reach(weights)
    figures.update({
        "reach_low_mv": low * 1e3,
        "reach_high_mv": high * 1e3,
        "step_mv": sum(weights) / (CODES - 1) * 1e3,
        "mid_offset_mv": points[MID_CODE] * 1e3,
        "noise_density_nv": density * 1e9,
        "prefilter_noise_mv": prefilter_sigma * 1e3,
        "threshold_mv": threshold * 1e3,
        "vctl_35db": vctl,
        "points": POINTS,
    })
    for bit, weight in enumerate(weights):
        figures[f"bit{bit}_mv"] = weight * 1e3
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
