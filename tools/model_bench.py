#!/usr/bin/env python3
import math
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, read_table  # noqa: E402
from trim_bench import alter_code_lines, bit_lines, run_deck, signoff_environment  # noqa: E402

BITS = 5
MID_CODE = 16
POINTS = 13
FREQUENCY = 40e6
DC_FREQUENCY = 10.0
LOWPASS_START = 1.0
LOWPASS_STOP = 1e6
MODEL_PERIODS = 40           # lock-in periods per VCTL point in the model
MODEL_SETTLE_PERIODS = 8
MODEL_STEP_NS = 0.5
PARAMETER_FILE = "pisvga_model_params.svh"


def control_points(vdd, points=POINTS):
    if points < 2:
        raise MeasureError("a VCTL sweep needs two or more points")
    return [vdd * index / (points - 1) for index in range(points)]


# GAIN CONTROL LAW

def steer_share(control, middle, slope, degeneration):
    """Cross share of the steering current, from VCTL = middle + slope ln(x/(1-x)) + degeneration (2x-1)."""
    low, high = 1e-12, 1 - 1e-12
    for _ in range(60):
        share = 0.5 * (low + high)
        if middle + slope * math.log(share / (1 - share)) + degeneration * (2 * share - 1) < control:
            low = share
        else:
            high = share
    return 0.5 * (low + high)


def quad_dv(control, law):
    bleed = 1.0 / (math.exp((law["dv_max_v"] - law["dv_min_v"]) / law["replica_slope_v"]) - 1.0)
    share = steer_share(control, law["steer_mid_v"], law["steer_slope_v"], law["steer_degeneration_v"])
    return law["dv_min_v"] + law["replica_slope_v"] * math.log((1 + bleed) / (share + bleed))


def cell_share(dv, law):
    split = math.tanh((dv - law["quad_null_v"]) / law["quad_slope_v"])
    ratio = law["split_load_ratio"]
    return split * (1 + ratio * split) / (1 + ratio)


def minimize(function, start, steps, iterations):
    """Nelder-Mead simplex from start, with the given initial steps."""
    count = len(start)
    points = [list(start)] + [[value + (steps[i] if i == j else 0) for j, value in enumerate(start)]
                              for i in range(count)]
    values = [function(point) for point in points]
    for _ in range(iterations):
        order = sorted(range(count + 1), key=lambda i: values[i])
        points = [points[i] for i in order]
        values = [values[i] for i in order]
        centre = [sum(point[i] for point in points[:-1]) / count for i in range(count)]
        worst = points[-1]
        reflected = [2 * centre[i] - worst[i] for i in range(count)]
        reflected_value = function(reflected)
        if reflected_value < values[0]:
            expanded = [3 * centre[i] - 2 * worst[i] for i in range(count)]
            expanded_value = function(expanded)
            if expanded_value < reflected_value:
                points[-1], values[-1] = expanded, expanded_value
            else:
                points[-1], values[-1] = reflected, reflected_value
        elif reflected_value < values[-2]:
            points[-1], values[-1] = reflected, reflected_value
        else:
            contracted = [0.5 * (centre[i] + worst[i]) for i in range(count)]
            contracted_value = function(contracted)
            if contracted_value < values[-1]:
                points[-1], values[-1] = contracted, contracted_value
            else:
                points = [points[0]] + [[0.5 * (points[0][i] + point[i]) for i in range(count)]
                                        for point in points[1:]]
                values = [values[0]] + [function(point) for point in points[1:]]
    best = min(range(count + 1), key=lambda i: values[i])
    return points[best], values[best]


# Start and steps in (mid, log slope, log degeneration, log replica slope, log quad slope, null, log ratio)
FIT_START = (0.8, math.log(0.05), math.log(0.04), math.log(0.05), math.log(0.2), 0.0, math.log(0.5))
FIT_STEPS = (0.05, 0.3, 0.3, 0.3, 0.5, 0.002, 0.5)
FIT_ITERATIONS = 1500
FIT_MIDDLES = (0.6, 0.8, 1.0)


def unpack(vector, dv_max, dv_min):
    middle, slope, degeneration, replica, quad, null, ratio = vector
    return {
        "steer_mid_v": middle,
        "steer_slope_v": math.exp(slope),
        "steer_degeneration_v": math.exp(degeneration),
        "replica_slope_v": math.exp(replica),
        "dv_max_v": dv_max,
        "dv_min_v": dv_min,
        "quad_slope_v": math.exp(quad),
        "quad_null_v": null,
        "split_load_ratio": math.exp(ratio),
    }


def cell_level(shares, gains):
    """gm*Ro of one cell from the mean of its log ratios, and the squared log error."""
    logs = [math.log(gain / share) for share, gain in zip(shares, gains)]
    level = sum(logs) / len(logs)
    return math.exp(level), sum((entry - level) ** 2 for entry in logs)


def fit_gain_law(control, dv, cell_gains):
    """Gain control and split law fitted to the cells' gains at 40 MHz, with VQS - VQC at
    VCTL = 0 and VDD taken from gain_ctrl. Returns the law and each cell's gm*Ro."""
    if len(control) != len(dv) or len(control) < 3:
        raise MeasureError("gain law fit needs three or more matching points")
    for gains in cell_gains:
        if len(gains) != len(control) or any(gain <= 0 for gain in gains):
            raise MeasureError("cell gains must be positive, one per VCTL point")
    dv_max, dv_min = dv[0], dv[-1]
    if not dv_max > dv_min > 0:
        raise MeasureError(f"VQS - VQC does not fall with VCTL ({dv_max:.4g} V to {dv_min:.4g} V)")

    def error(vector):
        law = unpack(vector, dv_max, dv_min)
        try:
            shares = [cell_share(quad_dv(value, law), law) for value in control]
        except (OverflowError, ValueError, ZeroDivisionError):
            return float("inf")
        if any(share <= 0 for share in shares):
            return float("inf")
        return sum(cell_level(shares, gains)[1] for gains in cell_gains)

    # Several starts along VCTL, each restarted once, because the simplex can stall on a flat end
    best, residual = None, float("inf")
    for middle in FIT_MIDDLES:
        start = (middle,) + FIT_START[1:]
        vector, value = minimize(error, start, FIT_STEPS, FIT_ITERATIONS)
        vector, value = minimize(error, vector, FIT_STEPS, FIT_ITERATIONS)
        if value < residual:
            best, residual = vector, value
    vector = best
    if not math.isfinite(residual):
        raise MeasureError("gain law fit found no valid point")
    law = unpack(vector, dv_max, dv_min)
    shares = [cell_share(quad_dv(value, law), law) for value in control]
    return law, [cell_level(shares, gains)[0] for gains in cell_gains]


def db(value):
    if value <= 0:
        raise MeasureError(f"gain {value:.4g} is not positive")
    return 20.0 * math.log10(value)


# LOWPASS CORNER

def lowpass_corner(freq, magnitude):
    """-3 dB frequency of a lowpass response, relative to its first point, log-interpolated."""
    if len(freq) != len(magnitude) or len(freq) < 2:
        raise MeasureError("lowpass response needs two or more points")
    if any(b <= a for a, b in zip(freq, freq[1:])):
        raise MeasureError("lowpass frequencies are not rising")
    target = magnitude[0] / math.sqrt(2)
    for index in range(1, len(freq)):
        if magnitude[index] <= target:
            f1, f2 = freq[index - 1], freq[index]
            m1, m2 = magnitude[index - 1], magnitude[index]
            share = (math.log(m1) - math.log(target)) / (math.log(m1) - math.log(m2))
            return math.exp(math.log(f1) + share * (math.log(f2) - math.log(f1)))
    raise MeasureError("lowpass response never falls by 3 dB")


# DAC WEIGHTS

def dac_weights(points, buffer_dc):
    """Output shift at code 0 and the five bit weights at VOUT, from the lowpass input's
    differential level at codes 0 and 2^k. The loop nulls that level at x3, so VOUT moves
    by its negative through the buffer."""
    codes = [0] + [1 << bit for bit in range(BITS)]
    missing = [code for code in codes if code not in points]
    if missing:
        raise MeasureError(f"DAC levels missing for codes {missing}")
    zero = -points[0] * buffer_dc
    weights = [-(points[1 << bit] - points[0]) * buffer_dc for bit in range(BITS)]
    if any(weight <= 0 for weight in weights):
        raise MeasureError("a DAC bit moves the output the wrong way")
    return zero, weights


# AGREEMENT

def worst_error(control, model_db, transistor_db):
    if not (len(control) == len(model_db) == len(transistor_db)) or not control:
        raise MeasureError("model and transistor sweeps differ in length")
    errors = [abs(m - t) for m, t in zip(model_db, transistor_db)]
    index = max(range(len(errors)), key=lambda i: errors[i])
    return errors[index], control[index]


# DECKS

# A reset before each operating point, and gmin stepping first, for the reasons given in the gain
# bench
def deck_head(title, header, netlist):
    return f"* {title}\n.include {header}\n.include {netlist}\n"


def blocks_deck(root, header, netlist, vdd, controls):
    """Bias, gain control and one of each cell with its own load, each cell fed from VCM."""
    sweep = []
    for control in controls:
        sweep.append(f"""reset
alter vctl_source dc = {control:.6g}
ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
let first = mag(v(o1p, o1n))
let middle = mag(v(o2p, o2n))
let last = mag(v(o3p, o3n))
echo "{control:.6g} $&first $&middle $&last" >> model_cells.txt
destroy all""")
    dac = []
    for code in [0] + [1 << bit for bit in range(BITS)]:
        dac.append(f"""reset
{alter_code_lines(code, vdd)}
op
let level = v(fp, fn) - v(o3p, o3n)
echo "{code} $&level" >> model_dac.txt
destroy all""")
    return deck_head("pisvga model parameters from its blocks", header, netlist) + f"""
.save v(vqs) v(vqc) v(o1p) v(o1n) v(o2p) v(o2n) v(o3p) v(o3n) v(voutp) v(voutn) v(fp) v(fn)
.include {root}/benches/supply.inc
xbias iref vcm nbg nbi nci vdd 0 bias
vctl_source vctl 0 dc 0
xctl vctl vqs vqc vcm nbg nbi vdd 0 gain_ctrl

* INPUT AT VCM
vdrive vd 0 dc 0 ac 1
binp inp 0 v = v(vcm) + 0.5 * v(vd)
binn inn 0 v = v(vcm) - 0.5 * v(vd)

* FIRST CELL, OFFSET PAIR AND NEXT CELL AS LOAD
* The pair's gates are held at VCM, so the loop is open.
xfirst inp inn o1p o1n vqs vqc vcm nbg vdd 0 gain_cell
vloop vl 0 dc 0 ac 0
bfp gp 0 v = v(vcm) + 0.5 * v(vl)
bfn gn 0 v = v(vcm) - 0.5 * v(vl)
xfb gp gn o1p o1n nbg vdd 0 ofc_pair
xload1 o1p o1n l1p l1n vqs vqc vcm nbg vdd 0 gain_cell

* MIDDLE CELL
xmiddle inp inn o2p o2n vqs vqc vcm nbg vdd 0 gain_cell
xload2 o2p o2n l2p l2n vqs vqc vcm nbg vdd 0 gain_cell

* LAST CELL, BUFFER, LOWPASS AND DAC
xlast inp inn o3p o3n vqs vqc vcm nbg vdd 0 gain_cell
xbuf o3p o3n voutp voutn nbi nci vdd 0 buffer
cadc_p voutp 0 1p
cadc_n voutn 0 1p
vfast fast 0 0
xlpf o3p o3n xp xn fp fn fast vdd 0 ofc_lpf
{bit_lines(MID_CODE)}
xdac d4 d3 d2 d1 d0 xp xn voutn nbi nci vdd 0 trim_dac

.control
* GAIN CONTROL
set wr_singlescale
dc vctl_source 0 {vdd:.6g} {vdd / (len(controls) - 1):.6g}
let dv = v(vqs) - v(vqc)
wrdata model_control.txt dv
destroy all

* GAIN CELLS
echo "vctl first middle last" > model_cells.txt
{chr(10).join(sweep)}

* LOOP AT MAXIMUM GAIN
reset
ac lin 1 {DC_FREQUENCY:g} {DC_FREQUENCY:g}
let middle_dc = mag(v(o2p, o2n))
let last_dc = mag(v(o3p, o3n))
let buffer = mag(v(voutp, voutn)) / mag(v(o3p, o3n))
set middle_dc = "$&middle_dc"
set last_dc = "$&last_dc"
set buffer_dc = "$&buffer"
destroy all
reset
ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
let buffer = mag(v(voutp, voutn)) / mag(v(o3p, o3n))
set buffer_hf = "$&buffer"
destroy all
reset
alter vdrive ac = 0
alter vloop ac = 1
ac lin 1 {DC_FREQUENCY:g} {DC_FREQUENCY:g}
let feedback = mag(v(o1p, o1n))
set feedback = "$&feedback"
destroy all
echo "middle_dc last_dc buffer_dc buffer_hf feedback" > model_loop.txt
echo "$middle_dc $last_dc $buffer_dc $buffer_hf $feedback" >> model_loop.txt

* LOWPASS, NORMAL AND FAST
reset
ac dec 20 {LOWPASS_START:g} {LOWPASS_STOP:g}
let lowpass = mag(v(fp, fn) / v(o3p, o3n))
wrdata model_lowpass.txt lowpass
destroy all
reset
alter vfast dc = {vdd}
ac dec 20 {LOWPASS_START:g} {LOWPASS_STOP:g}
let lowpass = mag(v(fp, fn) / v(o3p, o3n))
wrdata model_lowpass_fast.txt lowpass
destroy all

* DAC LEVELS AT THE LOWPASS INPUT
echo "code level" > model_dac.txt
{chr(10).join(dac)}
.endc
.end
"""


def macro_deck(root, header, netlist, controls):
    sweep = []
    for control in controls:
        sweep.append(f"""reset
alter vctl_source dc = {control:.6g}
ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
let gain = db(mag((v(voutp) - v(voutn)) / (v(vinp) - v(vinn))))
echo "{control:.6g} $&gain" >> model_macro.txt
destroy all""")
    return deck_head("pisvga gain at 40 MHz on the macro, at the model's VCTL points", header, netlist) + f"""
.save v(vinp) v(vinn) v(voutp) v(voutn)
.include {root}/netlist/pisvga.spice
.include {root}/benches/supply.inc
.include {root}/benches/fixture.inc
.include {root}/benches/normal_mode.inc
.param vctl=0
vin vin_d 0 dc 0 ac 1

.control
echo "vctl gain_db" > model_macro.txt
{chr(10).join(sweep)}
.endc
.end
"""


def matched(rows, controls, what):
    if len(rows) != len(controls):
        raise MeasureError(f"{what} holds {len(rows)} points, expected {len(controls)}")
    for row, control in zip(rows, controls):
        if abs(row[0] - control) > 1e-4:
            raise MeasureError(f"{what}: point at {row[0]:.6g} V, expected {control:.6g} V")


def parameter_lines(parameters):
    """Parameter overrides of pisvga_model, one a line, for its instance's #( ) list."""
    return ",\n".join(f"  .{name}({value!r})" for name, value in parameters.items()) + "\n"


def model_testbench(controls):
    points = ", ".join(f"{value!r}" for value in controls)
    return f"""`timescale 1ns / 1ps
module model_gain_tb;
  localparam integer POINTS = {len(controls)};
  localparam real FREQUENCY = {FREQUENCY!r};
  localparam real STEP_NS = {MODEL_STEP_NS!r};
  localparam integer SETTLE = {MODEL_SETTLE_PERIODS} * 25 * 2;
  localparam integer SAMPLES = {MODEL_PERIODS} * 25 * 2;
  localparam real AMPLITUDE = 1.0e-3;
  real controls [0:POINTS - 1] = '{{{points}}};
  real vinp, vinn, vctl, voutp, voutn;
  logic short, fast, clkc, cmpo;
  logic [4:0] d;
  real in_phase, quadrature, phase;
  integer point, sample;

  pisvga_model #(
`include "{PARAMETER_FILE}"
  ) dut (.vinp(vinp), .vinn(vinn), .vctl(vctl), .short(short), .fast(fast), .clkc(clkc),
           .d(d), .voutp(voutp), .voutn(voutn), .cmpo(cmpo));

  initial begin
    short = 0; fast = 0; clkc = 0; d = 5'd{MID_CODE};
    vinp = 0.0; vinn = 0.0; vctl = controls[0];
    #(STEP_NS / 2);
    for (point = 0; point < POINTS; point = point + 1) begin
      vctl = controls[point];
      in_phase = 0.0;
      quadrature = 0.0;
      for (sample = 0; sample < SETTLE + SAMPLES; sample = sample + 1) begin
        phase = 2.0 * 3.14159265358979 * FREQUENCY * $realtime * 1.0e-9;
        vinp = 0.5 * AMPLITUDE * $sin(phase);
        vinn = -vinp;
        if (sample >= SETTLE) begin
          in_phase = in_phase + (voutp - voutn) * $sin(phase);
          quadrature = quadrature + (voutp - voutn) * $cos(phase);
        end
        #(STEP_NS);
      end
      $display("%0.6g %0.6g", controls[point],
               20.0 * $log10(2.0 * $sqrt(in_phase * in_phase + quadrature * quadrature) / SAMPLES / AMPLITUDE));
    end
    $finish;
  end
endmodule
"""


# RUNS

def read_wrdata(path):
    """Frequency and value columns of an ngspice wrdata file with a single scale."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    freq, values = [], []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected 2")
            try:
                f, value = float(fields[0]), float(fields[1])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {line.strip()}")
            if not (math.isfinite(f) and math.isfinite(value)):
                raise MeasureError(f"{path}:{number}: not finite")
            freq.append(f)
            values.append(value)
    if len(freq) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    return freq, values


def parse_model_output(text, controls):
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or line.startswith(("VCD", "WARNING")) or "$finish" in line:
            continue
        if len(fields) != 2:
            raise MeasureError(f"model run: unparsed line '{line.strip()}'")
        try:
            rows.append((float(fields[0]), float(fields[1])))
        except ValueError:
            raise MeasureError(f"model run: unparsed line '{line.strip()}'")
    if len(rows) != len(controls):
        raise MeasureError(f"model run gave {len(rows)} points, expected {len(controls)}")
    for (control, value), expected in zip(rows, controls):
        if abs(control - expected) > 1e-5 or not math.isfinite(value):
            raise MeasureError(f"model run: point {control} V does not match the sweep or is not finite")
    return [value for _, value in rows]


def run_model(root, folder, controls):
    bench = os.path.join(folder, "model_gain_tb.sv")
    with open(bench, "w") as handle:
        handle.write(model_testbench(controls))
    image = os.path.join(folder, "model_gain_tb.vvp")
    compiled = subprocess.run(["iverilog", "-g2012", "-I", folder, "-o", image, os.path.join(root, "model", "pisvga_model.sv"), bench],
                              capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if compiled.returncode != 0:
        raise MeasureError(f"iverilog failed: {compiled.stderr.strip()[:300]}")
    ran = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, cwd=folder, stdin=subprocess.DEVNULL)
    with open(os.path.join(folder, "model_gain_tb.log"), "w") as log:
        log.write(ran.stdout + ran.stderr)
    if ran.returncode != 0 or ran.stderr.strip():
        raise MeasureError(f"vvp failed: {(ran.stderr.strip() or 'exit ' + str(ran.returncode))[:300]}")
    return parse_model_output(ran.stdout, controls)


def write_overrides(folder, parameters):
    with open(os.path.join(folder, PARAMETER_FILE), "w") as handle:
        handle.write(parameter_lines(parameters))


def measure_parameters(root, folder, header, netlist, vdd, controls):
    run_deck(folder, "model_blocks", blocks_deck(root, header, netlist, vdd, controls))
    rows = read_table(os.path.join(folder, "model_cells.txt"), 4)
    swept, dv = read_wrdata(os.path.join(folder, "model_control.txt"))
    matched(rows, controls, "model_cells.txt")
    matched([[value] for value in swept], controls, "model_control.txt")
    cells = [[row[column] for row in rows] for column in (1, 2, 3)]
    law, (first, middle_gain, last) = fit_gain_law(controls, dv, cells)
    dv_error = max(abs(db(quad_dv(control, law) / value)) for control, value in zip(controls, dv))

    middle_dc, last_dc, buffer_dc, buffer_hf, feedback = read_table(os.path.join(folder, "model_loop.txt"), 5)[0]
    lowpass = lowpass_corner(*read_wrdata(os.path.join(folder, "model_lowpass.txt")))
    lowpass_fast = lowpass_corner(*read_wrdata(os.path.join(folder, "model_lowpass_fast.txt")))
    levels = {int(code): level for code, level in read_table(os.path.join(folder, "model_dac.txt"), 2)}
    zero, weights = dac_weights(levels, buffer_dc)

    parameters = dict(law)
    parameters.update({
        "first_gain": first,
        "middle_gain": middle_gain,
        "last_gain": last,
        "buffer_gain": buffer_hf,
        "loop_gain_max": feedback * middle_dc * last_dc,
        "lowpass_hz": lowpass,
        "lowpass_fast_hz": lowpass_fast,
        "dac_zero_v": zero,
    })
    for bit, weight in enumerate(weights):
        parameters[f"dac_bit{bit}_v"] = weight
    return parameters, dv_error


def main():
    environment = signoff_environment("model_bench.py")
    if environment is None:
        return 1
    folder, header, netlist, vdd = environment
    root = os.getcwd()
    try:
        controls = control_points(vdd, int(os.environ.get("MODEL_POINTS", POINTS)))
    except ValueError as error:
        print(f"model_bench.py: MODEL_POINTS: {error}", file=sys.stderr)
        return 1

    try:
        parameters, dv_error = measure_parameters(root, folder, header, netlist, vdd, controls)
        write_overrides(folder, parameters)
        model_db = run_model(root, folder, controls)
        run_deck(folder, "model_macro", macro_deck(root, header, netlist, controls))
        macro = read_table(os.path.join(folder, "model_macro.txt"), 2)
        if len(macro) != len(controls):
            raise MeasureError(f"model_macro.txt holds {len(macro)} points, expected {len(controls)}")
        transistor_db = [row[1] for row in macro]
        error, worst_control = worst_error(controls, model_db, transistor_db)
    except MeasureError as error:
        print(f"model_bench.py: {error}", file=sys.stderr)
        return 1

    with open(os.path.join(folder, "model_agreement.txt"), "w") as handle:
        handle.write("vctl model_db transistor_db\n")
        for control, model, transistor in zip(controls, model_db, transistor_db):
            handle.write(f"{control:.6g} {model:.6g} {transistor:.6g}\n")

    print(f"gain_error_db = {error:.6g}")
    print(f"worst_vctl = {worst_control:.6g}")
    print(f"model_max_db = {model_db[0]:.6g}")
    print(f"transistor_max_db = {transistor_db[0]:.6g}")
    print(f"model_min_db = {min(model_db):.6g}")
    print(f"transistor_min_db = {min(transistor_db):.6g}")
    print(f"dv_error_db = {dv_error:.6g}")
    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
