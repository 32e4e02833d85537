#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import logic_bench  # noqa: E402
import trim_bench  # noqa: E402
from measure import MeasureError, read_table  # noqa: E402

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


def parameter_options(weights, threshold, noise, points=POINTS, drawn=False, seed=SEED):
    options = [f"-P{TOP}.WEIGHT{bit}={weight:.9e}" for bit, weight in enumerate(weights)]
    options += [f"-P{TOP}.LOWEST={LOWEST:.9e}", f"-P{TOP}.HIGHEST={HIGHEST:.9e}", f"-P{TOP}.POINTS={points}",
                f"-P{TOP}.DRAWN={int(drawn)}", f"-P{TOP}.SEED={seed}",
                f"-P{TOP}.THRESHOLD={threshold:.9e}", f"-P{TOP}.NOISE={noise:.9e}"]
    return options


def simulate(root, folder, weights, threshold, noise, points=POINTS, drawn=False, seed=SEED):
    return logic_bench.simulate(root, folder, "search", SOURCES,
                                ["-s", TOP] + parameter_options(weights, threshold, noise, points, drawn, seed))


def records(arguments):
    """Searches from drawn offsets, outside sign-off, with the residual's histogram."""
    weights = [weight * 1e-3 for weight in arguments.weights]
    os.makedirs(arguments.out, exist_ok=True)
    try:
        drawn, codes = read_points(simulate(os.getcwd(), arguments.out, weights, arguments.threshold * 1e-3,
                                            arguments.noise * 1e-9, arguments.records, True, arguments.seed),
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
        density, prefilter_sigma, impedance = trim_bench.read_noise(folder)

        # COMPARATOR THRESHOLD ON THE TRANSISTORS
        threshold = trim_bench.measure_threshold(folder, root, header, netlist, vdd, vctl, points[MID_CODE],
                                                 impedance)

        # SEARCHES ON THE MODEL
        grid, codes = read_points(simulate(root, folder, weights, threshold, density), POINTS)
        if any(abs(read - expected) > 1e-9 for read, expected in zip(grid, offsets())):
            raise MeasureError("the bench's offsets are not the -32 mV to +32 mV grid")
        figures = search_figures(grid, codes, weights)
    except MeasureError as error:
        print(f"search_bench.py: {error}", file=sys.stderr)
        return 1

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
