#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, read_table, refuse_transient_fallback  # noqa: E402

BITS = 5
MID_CODE = 16
POINT_CODES = (16, 0, 1, 2, 4, 8)
NOISE_FREQUENCY = 100e3     # output impedance for the injected noise, inside the prefilter's band
PREFILTER_HZ = 310e3        # the comparator prefilter's corner, as the model's prefilter_hz
BISECTION_SPAN = 15e-3      # threshold sought within +-15 mV of a zero differential
BISECTION_STEPS = 8         # 0.12 mV at the outputs
NOISE_STEP = 50e-9          # hold time of the injected noise samples, well above the prefilter corner
CLOCK_PERIOD = 50e-9        # the logic's 20 MHz clock
CLOCK_LEAD = 0.2e-9         # the digital clock rises this long after each of the noise source's steps
# The logic leaves reset at RESET_END and counts from the next rising edge, 200.2 ns with the
# digital clock and 203.5 ns with the analog one. done rises one clock after the last decision,
# 2 + START + 5 (SETTLE + 32) clocks later, and a few nanoseconds more through the bridges.
RESET_END = {"digital": 0.15e-6, "analog": 0.2e-6}
FIRST_EDGE = 0.2e-6
DONE_LATE = 5e-9
DONE_MARGIN = 95e-9         # the run ends this long after done, and the pins are read 20 ns before
NOISE_WINDOW = (3.85e-6, 4.85e-6)  # the last microsecond of START, with the comparator idle
XTRTOL = 1                  # the search deck's truncation-error tolerance (see its ACCURACY)
RELTOL = 1e-3               # the search deck's relative tolerance (see its ACCURACY)
FINE_RELTOL = 1e-4          # every other deck's, for a search run again where ngspice stopped
REVERSAL_MARKS = ("time reversal", "XSPICE time is behind")


# LOGIC TIMING
# START and SETTLE are read from the trim logic's own parameters.

LOGIC_SOURCE = "rtl/pisvga_trim.sv"
LOGIC_PARAMETER = re.compile(r"parameter int (START|SETTLE)\s*=\s*(\d+)")


def logic_timing(root):
    path = os.path.join(root, LOGIC_SOURCE)
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        found = LOGIC_PARAMETER.findall(handle.read())
    names = [name for name, _ in found]
    if sorted(names) != ["SETTLE", "START"]:
        raise MeasureError(f"{LOGIC_SOURCE}: START and SETTLE must each be given once, found {names}")
    return {name: int(value) for name, value in found}


def done_time(timing):
    return FIRST_EDGE + (2 + timing["START"] + BITS * (timing["SETTLE"] + 32)) * CLOCK_PERIOD + DONE_LATE


# OFFSET ARITHMETIC

def output_at(code, zero_code_out, weights):
    return zero_code_out + sum(weights[bit] for bit in range(BITS) if code >> bit & 1)


def ideal_search(zero_code_out, weights, comparator_offset):
    """Code an ideal majority search reaches with a comparator of this offset.

    A trial bit is kept when its output lies below the comparator's threshold, so the
    search ends on the highest code below it and never tries a sixth step.
    """
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | 1 << bit
        if output_at(trial, zero_code_out, weights) < comparator_offset:
            code = trial
    return code


def best_code(zero_code_out, weights):
    return min(range(1 << BITS), key=lambda code: abs(output_at(code, zero_code_out, weights)))


def points_to_weights(points):
    """Output at code 0 and the five bit weights from the six test-mode operating points."""
    if sorted(points) != sorted(POINT_CODES):
        raise MeasureError(f"operating points for codes {sorted(points)}, expected {sorted(POINT_CODES)}")
    zero = points[0]
    return zero, [points[1 << bit] - zero for bit in range(BITS)]


def comparator_threshold(differential, decisions):
    """Comparator offset from settled decisions: midway between the highest input decided low
    and the lowest input decided high, which must lie above it."""
    if len(differential) != len(decisions) or len(differential) < 2:
        raise MeasureError("threshold needs matching inputs and decisions")
    highs = [value for value, decision in zip(differential, decisions) if decision]
    lows = [value for value, decision in zip(differential, decisions) if not decision]
    if not highs or not lows:
        raise MeasureError("the comparator never decided both ways")
    if max(lows) >= min(highs):
        raise MeasureError("decisions overlap: an input decided low lies above one decided high")
    return 0.5 * (max(lows) + min(highs))


def equivalent_density(sigma, corner=PREFILTER_HZ):
    """White density at the output that gives sigma behind a one-pole prefilter at corner.

    The output noise is not white in test mode (the offset loop shapes it), so the rms that
    the comparator sees is integrated behind the prefilter and stated as this density.
    """
    if sigma <= 0 or corner <= 0:
        raise MeasureError("equivalent density needs a positive rms and corner")
    return sigma / math.sqrt(math.pi / 2 * corner)


def injected_sigma(output_density, output_impedance, hold_time):
    """Standard deviation of each held current sample that gives the differential density.

    Two independent sources, one at each output, add their voltages in power, and a sample
    held for hold_time has a one-sided low-frequency density of 2 sigma^2 hold_time.
    """
    if output_density <= 0 or output_impedance <= 0 or hold_time <= 0:
        raise MeasureError("noise sizing needs a positive density, impedance and hold time")
    current_density = output_density / (math.sqrt(2) * output_impedance)
    return current_density / math.sqrt(2 * hold_time)


# DECKS

def bit_lines(code, vdd_expression="{vdd}"):
    return "\n".join(f"vd{bit} d{bit} 0 {vdd_expression if code >> bit & 1 else 0}" for bit in reversed(range(BITS)))


def alter_code_lines(code, vdd):
    return "\n".join(f"alter vd{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in reversed(range(BITS)))


# Every deck solves each operating point after a reset, with gmin stepping first, for the reasons
# given in the gain bench.
def deck_head(title, root, header, netlist):
    lines = [f"* {title}", f".include {header}", f".include {netlist}",
             f".include {root}/netlist/pisvga.spice", f".include {root}/benches/supply.inc",
             f".include {root}/benches/fixture.inc"]
    return "\n".join(lines) + "\n"


def test_mode_lines(code, vdd):
    """A reset before the operating point, then the 35 dB setting, test mode and the code again.

    An operating point that starts from the last analysis' solution can miss, and the reset drops
    every alter."""
    return (f"reset\nalter vctl_source dc = $&const.middle\nalter vshort dc = {vdd}\nalter vfast dc = {vdd}\n"
            + alter_code_lines(code, vdd))


def points_deck(root, header, netlist, vdd):
    measurements = []
    for code in POINT_CODES:
        measurements.append(test_mode_lines(code, vdd))
        measurements.append("op\nlet out = v(voutp) - v(voutn)")
        measurements.append(f'echo "{code} $&out" >> trim_points.txt\ndestroy all')
    return deck_head("pisvga trim operating points", root, header, netlist) + f"""
.param vctl=0
vin vin_d 0 dc 0 ac 1
vshort short 0 0
vfast fast 0 0
vclkc clkc 0 0
{bit_lines(MID_CODE)}
iprobe 0 voutp dc 0

{open(os.path.join(root, "benches", "find_35db.ctl")).read()}
.control
echo "vctl_35db" > trim_vctl.txt
echo "$&const.middle" >> trim_vctl.txt

* TEST MODE
echo "code out_v" > trim_points.txt
{chr(10).join(measurements)}

* NOISE BEHIND THE PREFILTER AND OUTPUT IMPEDANCE AT MID CODE
{test_mode_lines(MID_CODE, vdd)}
noise v(xdut.xcmp.fip, xdut.xcmp.fin) vin dec 10 1k 1g
setplot noise2
let sigma = onoise_total
set prefilter_sigma = "$&sigma"
destroy all
{test_mode_lines(MID_CODE, vdd)}
alter vin ac = 0
alter iprobe ac = 1
ac lin 1 {NOISE_FREQUENCY} {NOISE_FREQUENCY}
let impedance = mag(v(voutp))
echo "sigma impedance" > trim_noise.txt
echo "$prefilter_sigma $&impedance" >> trim_noise.txt
.endc
.end
"""


def bisection_bracket(mid_output, impedance, span=BISECTION_SPAN):
    """Drive currents that put the differential output at -span and +span.

    Equal currents into VOUTP and out of VOUTN move the difference by twice the current times
    each output's impedance, so the bracket is centred where the mid-code offset is cancelled.
    """
    if impedance <= 0 or span <= 0:
        raise MeasureError("the bisection needs a positive impedance and span")
    centre = -mid_output / (2 * impedance)
    half = span / (2 * impedance)
    return centre - half, centre + half


def threshold_deck(root, header, netlist, vdd, vctl, bracket):
    return deck_head("pisvga comparator threshold by bisection", root, header, netlist) + f"""
.param vctl={vctl}
vin vin_d 0 dc 0
vshort short 0 {vdd}
vfast fast 0 {vdd}
{bit_lines(MID_CODE)}

* DRIVE AND CLOCK
* Current at the outputs moves their difference while the loop, which senses x3, holds
* still. Each step starts settled, so the prefilter adds no lag, and one clock decides. The
* latch holds the decision from a few nanoseconds after the clock rises, so it is read just
* before the clock falls. Steps of up to 25 ns between the clock's edges, as in the search deck.
idrive_p 0 voutp dc 0
idrive_n voutn 0 dc 0
vclkc clkc 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)

.save v(voutp) v(voutn) v(cmpo)
.control
let low = {bracket[0]:.6e}
let high = {bracket[1]:.6e}
let step = 0
echo "current differential decision" > trim_threshold.txt
while step < {BISECTION_STEPS}
  setplot const
  let middle = (low + high) / 2
  reset
  alter idrive_p dc = $&middle
  alter idrive_n dc = $&middle
  tran 1n 99n 0 25n
  let differential = v(voutp) - v(voutn)
  meas tran input find differential at=45n
  meas tran decision find v(cmpo) at=98n
  set decided = "$&decision"
  echo "$&const.middle $&input $&decision" >> trim_threshold.txt
  destroy all
  setplot const
  if $decided > {vdd / 2}
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
.endc
.end
"""


LOGIC_PATH = "../../../../../../build/rtl/pisvga_trim.vvp"


def logic_lines(root, folder):
    """The shared logic block, with the built RTL reached from this run folder.

    benches/logic.inc reaches it from signoff's own run folders; ngspice lowercases sim_args,
    so the path must be relative and in lower case."""
    with open(os.path.join(root, "benches", "logic.inc")) as handle:
        text = handle.read()
    if LOGIC_PATH not in text:
        raise MeasureError("benches/logic.inc no longer names the built RTL as expected")
    path = os.path.relpath(os.path.join(root, "build", "rtl", "pisvga_trim.vvp"), folder)
    if path != path.lower() or not os.path.isfile(os.path.join(folder, path)):
        raise MeasureError(f"the built RTL is not reachable from the run folder as '{path}'")
    return text.replace(LOGIC_PATH, path)


CLOCK_FILE = "trim_clock.txt"


def write_clock(folder, end):
    """The digital clock's edges for d_source: rising CLOCK_LEAD after each of the noise
    source's steps, falling half a period later."""
    if NOISE_STEP != CLOCK_PERIOD:
        raise MeasureError("the digital clock's edges follow the noise steps, so both need one period")
    lines = ["* generated by tools/trim_bench.py: the trim search's 20 MHz logic clock", "0 0s"]
    for cycle in range(int(round(end / CLOCK_PERIOD))):
        start = cycle * CLOCK_PERIOD + CLOCK_LEAD
        lines.append(f"{start:.6e} 1s")
        lines.append(f"{start + CLOCK_PERIOD / 2:.6e} 0s")
    with open(os.path.join(folder, CLOCK_FILE), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def clock_lines(root, folder, clock, end):
    """The logic clock onto the digital node clk.

    digital: a d_source whose rising edges sit 0.2 ns after the injected noise's steps, where
    the analog steps are short after that breakpoint. It sets no breakpoints of its own, which
    took 22 % off the search's time on seed 2 at tt. Icarus cannot go back in time, so an
    edge taken in a step that ngspice then rejects reverses its time; the trim command runs
    the deck again with the analog clock where the log shows that.
    analog: the main bench's pulse through a bridge (benches/clock.inc), whose four
    breakpoints a period hold the analog steps on the logic's edges."""
    if clock == "digital":
        write_clock(folder, end)
        return f"""aclk [clk] logic_clock
.model logic_clock d_source(input_file="{CLOCK_FILE}")"""
    if clock == "analog":
        return f".include {root}/benches/clock.inc"
    raise MeasureError(f"unknown search clock '{clock}'")


def search_deck(root, folder, header, netlist, vdd, vctl, sigma, end, clock="digital", reltol=RELTOL):
    return deck_head("pisvga trim search from reset", root, header, netlist) + f"""
{logic_lines(root, folder)}
{clock_lines(root, folder, clock, end)}
.param vctl={vctl} sigma={sigma}
vin vin_d 0 dc 0

* TEST MODE FROM RESET
* The macro starts at its operating point with the logic held in reset; the bias core's own
* start-up is the startup bench's. The logic then runs its whole cold start (FAST on) and the
* five bits.
vrst rst_a 0 pwl(0 0 {RESET_END[clock]:.4g} 0 {RESET_END[clock] + 1e-9:.4g} {vdd})
vtest test_a 0 {vdd}
vfuse fuse_a 0 0

* OUTPUT NOISE
* Transient devices are silent, so seeded current noise at the outputs stands in for the
* chain's noise, sized to its density from .noise below the comparator's prefilter corner.
inoise_p 0 voutp dc 0 trrandom(2 {NOISE_STEP} 0 {{sigma}} 0)
inoise_n 0 voutn dc 0 trrandom(2 {NOISE_STEP} 0 {{sigma}} 0)

* ACCURACY
* ngspice's default relative tolerance of 1e-3 in a first run, against 1e-4 in every other
* deck: this deck judges a code against 15 mV, and its run sets CI's time (about a third less
* with it). Where ngspice stops at 1e-3, the trim command runs the deck again at 1e-4. Steps up
* to 25 ns between the clock edges.
* The truncation-error tolerance stays at 1, which ngspice sets for any deck with XSPICE
* devices, against 7 in the analog decks. At 7 the latch's regeneration is integrated loosely
* enough to turn the decisions on inputs a few millivolts from the threshold: on seed 2 at tt a
* burst at 2 mV below it read 3 of 16 high, where trtol 1, or reltol 1e-4 at either trtol, read
* 0 of 16 with either clock (Design failures, "CI time of the trim search").
.options reltol={reltol:g}

* The run ends once the pins hold the searched code. Its offset comes from an operating
* point in the trimmed-offset deck, free of the injected noise.
.save v(voutp) v(voutn) v(d4) v(d3) v(d2) v(d1) v(d0) v(done)
.control
set xtrtol={XTRTOL}
tran 25n {end:.4g}
let differential = v(voutp) - v(voutn)
meas tran done_at when v(done)={vdd / 2} rise=1
meas tran noise_mean avg differential from={NOISE_WINDOW[0]:.4g} to={NOISE_WINDOW[1]:.4g}
meas tran noise_rms rms differential from={NOISE_WINDOW[0]:.4g} to={NOISE_WINDOW[1]:.4g}
meas tran d4_end find v(d4) at={end - 20e-9:.4g}
meas tran d3_end find v(d3) at={end - 20e-9:.4g}
meas tran d2_end find v(d2) at={end - 20e-9:.4g}
meas tran d1_end find v(d1) at={end - 20e-9:.4g}
meas tran d0_end find v(d0) at={end - 20e-9:.4g}
echo "done_at noise_mean noise_rms d4 d3 d2 d1 d0" > trim_search.txt
echo "$&done_at $&noise_mean $&noise_rms $&d4_end $&d3_end $&d2_end $&d1_end $&d0_end" >> trim_search.txt
.endc
.end
"""


def trimmed_deck(root, header, netlist, vdd, vctl, code):
    return deck_head("pisvga trimmed offset in test mode, at maximum gain and at the temperature ends",
                     root, header, netlist) + f"""
.param vctl={vctl}
vin vin_d 0 dc 0
vshort short 0 {vdd}
vfast fast 0 {vdd}
vclkc clkc 0 0
{bit_lines(code)}

.control
* SEARCH CONDITIONS
op
let out = v(voutp) - v(voutn)
echo "case out_v" > trim_trimmed.txt
echo "0 $&out" >> trim_trimmed.txt

* MAXIMUM GAIN, FAST OFF
reset
alter vctl_source dc = 0
alter vfast dc = 0
op
let out = v(voutp) - v(voutn)
echo "1 $&out" >> trim_trimmed.txt

* TEMPERATURE ENDS AT 35 DB
reset
option temp = -40
op
let out = v(voutp) - v(voutn)
echo "2 $&out" >> trim_trimmed.txt
reset
option temp = 85
op
let out = v(voutp) - v(voutn)
echo "3 $&out" >> trim_trimmed.txt
.endc
.end
"""


# RUNS

def run_deck(folder, name, text):
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    log_path = os.path.join(folder, name + ".log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    with open(log_path) as log:
        errors = [line.strip() for line in log
                  if line.lower().startswith(("error", "fatal")) or "unable to open" in line.lower()
                  or "mismatched xspice" in line.lower() or line.rstrip().endswith("failed!")]
    if result.returncode != 0 or errors:
        raise MeasureError(f"{name}: ngspice failed: {'; '.join(errors[:3]) or 'exit ' + str(result.returncode)}")
    refuse_transient_fallback(log_path)


def read_noise(folder):
    """Equivalent output density, rms behind the prefilter and output impedance from the
    operating-point deck's noise table."""
    prefilter_sigma, impedance = read_table(os.path.join(folder, "trim_noise.txt"), 2)[0]
    return equivalent_density(prefilter_sigma), prefilter_sigma, impedance


def measure_threshold(folder, root, header, netlist, vdd, vctl, mid_output, impedance):
    """Comparator threshold at the outputs, by bisection on the transistors."""
    bracket = bisection_bracket(mid_output, impedance)
    run_deck(folder, "trim_threshold", threshold_deck(root, header, netlist, vdd, vctl, bracket))
    decisions = read_table(os.path.join(folder, "trim_threshold.txt"), 3)
    return comparator_threshold([row[1] for row in decisions], [row[2] > vdd / 2 for row in decisions])


def run_search(folder, root, header, netlist, vdd, vctl, sigma, end):
    """Run the search deck with the digital clock at RELTOL. Where ngspice stopped, run it again
    at FINE_RELTOL with the same clock, and where Icarus's time ran back, again with the analog
    clock at the same tolerance. Return the clock and tolerance of the run that finished. The
    log of each run that was not taken is kept beside the last one."""
    log_path = os.path.join(folder, "trim_search.log")
    clock, reltol = "digital", RELTOL
    while True:
        error = None
        try:
            run_deck(folder, "trim_search", search_deck(root, folder, header, netlist, vdd, vctl, sigma, end, clock, reltol))
        except MeasureError as caught:
            error = caught
        with open(log_path, errors="replace") as handle:
            text = handle.read()
        reversed_time = any(mark in text for mark in REVERSAL_MARKS)
        if error is None and not reversed_time:
            return clock, reltol
        if reversed_time and clock == "analog":
            raise MeasureError(f"trim_search: Icarus's time ran back with the {clock} clock")
        if reversed_time:
            following = ("analog", reltol)
        elif "Timestep too small" in text and reltol != FINE_RELTOL:
            following = (clock, FINE_RELTOL)
        else:
            raise error
        os.replace(log_path, os.path.join(folder, f"trim_search_{clock}_{reltol:g}.log"))
        clock, reltol = following


def check_done(done_at, expected):
    """The logic's timing is fixed by its clock, so a clock edge lost or gained between the
    bridges and the logic shows as a moved done."""
    if abs(done_at - expected) > 10e-9:
        raise MeasureError(f"the search was done at {done_at * 1e6:.3f} us, not at {expected * 1e6:.3f} us")


def decode_bits(levels, vdd):
    if any(not (-0.1 * vdd < level < 1.1 * vdd) for level in levels):
        raise MeasureError("DAC pins are not at logic levels after the search")
    return sum(1 << (BITS - 1 - index) for index, level in enumerate(levels) if level > vdd / 2)


def signoff_environment(program):
    """Run folder, header, netlist and supply that signoff hands a command bench, or None
    after saying on stderr what is missing."""
    try:
        return (os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                float(os.environ["SIGNOFF_VDD"]))
    except (KeyError, ValueError) as error:
        print(f"{program}: signoff environment incomplete: {error}", file=sys.stderr)
        return None


def main():
    environment = signoff_environment("trim_bench.py")
    if environment is None:
        return 1
    folder, header, netlist, vdd = environment
    root = os.getcwd()

    try:
        # OPERATING POINTS
        run_deck(folder, "trim_points", points_deck(root, header, netlist, vdd))
        vctl = read_table(os.path.join(folder, "trim_vctl.txt"), 1)[0][0]
        points = {int(code): out for code, out in read_table(os.path.join(folder, "trim_points.txt"), 2)}
        zero, weights = points_to_weights(points)
        density, prefilter_sigma, impedance = read_noise(folder)

        # COMPARATOR THRESHOLD
        threshold = measure_threshold(folder, root, header, netlist, vdd, vctl, points[MID_CODE], impedance)

        # IDEAL SEARCH
        ideal = ideal_search(zero, weights, threshold)
        residual = output_at(ideal, zero, weights)

        # LOGIC SEARCH ON THE MACRO
        sigma = injected_sigma(density, impedance, NOISE_STEP)
        expected_done = done_time(logic_timing(root))
        clock, reltol = run_search(folder, root, header, netlist, vdd, vctl, sigma, expected_done + DONE_MARGIN)
        done_at, noise_mean, noise_rms, *levels = read_table(os.path.join(folder, "trim_search.txt"), 8)[0]
        check_done(done_at, expected_done)
        searched = decode_bits(levels, vdd)
        noise_ac = math.sqrt(max(noise_rms ** 2 - noise_mean ** 2, 0.0))

        # TRIMMED OFFSET
        run_deck(folder, "trim_trimmed", trimmed_deck(root, header, netlist, vdd, vctl, searched))
        trimmed = {int(case): out for case, out in read_table(os.path.join(folder, "trim_trimmed.txt"), 2)}
        if sorted(trimmed) != [0, 1, 2, 3]:
            raise MeasureError(f"trimmed offsets for cases {sorted(trimmed)}, expected 0 to 3")
    except MeasureError as error:
        print(f"trim_bench.py: {error}", file=sys.stderr)
        return 1

    figures = {
        "before_mv": abs(points[MID_CODE]) * 1e3,
        "step_mv": sum(weights) / 31 * 1e3,
        "reach_mv": sum(weights) / 2 * 1e3,
        "cmp_offset_mv": threshold * 1e3,
        "residual_mv": abs(residual) * 1e3,
        "search_mv": abs(trimmed[0]) * 1e3,
        "maxgain_mv": abs(trimmed[1]) * 1e3,
        "cold_mv": abs(trimmed[2]) * 1e3,
        "hot_mv": abs(trimmed[3]) * 1e3,
        "ideal_code": ideal,
        "best_code": best_code(zero, weights),
        "search_code": searched,
        "done_us": done_at * 1e6,
        "noise_density_nv": density * 1e9,
        "prefilter_noise_mv": prefilter_sigma * 1e3,
        "noise_rms_mv": noise_ac * 1e3,
        "search_digital_clock": int(clock == "digital"),
        "search_reltol": reltol,
        "vctl_35db": vctl,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
