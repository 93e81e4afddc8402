#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import tcode_bench  # noqa: E402

ELECTRON_C = 1.602e-19
PULSE_S = 10e-6
BASE_BEFORE_S = 0.1e-6
PEAK_WINDOW_S = 20e-6

FIT_CHARGES_E = (30000, 120000)
CLIP_CHARGE_E = 600000
CHECK_CHARGE_E = 75000
MODEL_STEP_S = 10e-9

# Trim codes of the baseline fit, each held for one segment of the trim transient. The DAC's step
# shrinks by a tenth from code 0 to 63, so the slope is fitted on the middle half, where the search lands.
TRIM_POINTS = ((32, 0), (32, 1), (16, 0), (24, 0), (28, 0), (36, 0), (40, 0), (48, 0))
TRIM_FIRST_S = 20e-6
TRIM_SEGMENT_S = 10e-6
TRIM_AVERAGE_S = 2e-6

LINEARITY_CHARGES_E = tuple(3000 + 6125 * k for k in range(25))
FULL_SCALE_V = 0.3
CALIBRATION_POINTS = 41

MODEL_SOURCES = (
    "model/model_bench.sv",
    "model/topqcal_model.sv",
    "model/pulse_model.sv",
    "model/baseline_model.sv",
    "model/tautrim_model.sv",
    "rtl/topqcal_logic.sv",
    "rtl/reset_wait.sv",
    "rtl/shaping_search.sv",
    "rtl/baseline_search.sv",
)

MODEL_PARAMETERS = (
    "GAIN_V_PER_C", "TAU_D_S", "TAU_I_S", "FOLLOWER_GAIN", "STEP_S",
    "OFFSET_V", "LSB_V", "HALF_V", "OUT_MAX_V", "COMP_OFFSET_V", "TAU_REPLICA_S", "TAU_TARGET_S",
)
MODEL_SETTINGS = ("TSEL", "TCODE_FIT")
MODEL_OUTPUTS = ("code", "tcode", "tsel_q", "baseline", "vref", "pulse")

# Bounds on the replica time constant, so that a figure in the wrong unit fails
REPLICA_TAU_RANGE_US = (1.0, 100.0)
# The replica charges from 4/21 towards 8/21 of the supply and trips at 6/21, after ln 2 time constants, at the
# end of the clock's 10 us high half.
CLOCK_TARGET_S = 10e-6 / math.log(2.0)
LAST_CODE = 15

NGSPICE_ERRORS = re.compile(
    r"error|timestep too small|singular matrix|aborted|no such vector|simulation interrupted",
    re.IGNORECASE)


class BenchError(Exception):
    pass


# WAVEFORM MEASURES

def interpolate(times, values, t):
    if not times or t < times[0] or t > times[-1]:
        raise BenchError(f"time {t:.4g} s is outside the waveform")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= t:
            low = middle
        else:
            high = middle
    if times[high] == times[low]:
        return values[low]
    fraction = (t - times[low]) / (times[high] - times[low])
    return values[low] + fraction * (values[high] - values[low])


def measure_pulse(times, values, pulse_s):
    """Baseline, peak above it and peaking time of a positive pulse starting at pulse_s."""
    base = interpolate(times, values, pulse_s - BASE_BEFORE_S)
    window = [k for k, t in enumerate(times) if pulse_s <= t <= pulse_s + PEAK_WINDOW_S]
    if len(window) < 3:
        raise BenchError("too few points in the peak window")
    top = max(window, key=lambda k: values[k])
    if top in (window[0], window[-1]):
        raise BenchError("the pulse has no peak inside its window")
    peak_time = parabola_vertex(times[top - 1:top + 2], values[top - 1:top + 2])
    peak = values[top] - base
    if peak <= 0.0:
        raise BenchError("the pulse does not rise above its baseline")
    return base, peak, peak_time - pulse_s


def parabola_vertex(times, values):
    (t0, t1, t2), (v0, v1, v2) = times, values
    denominator = (t0 - t1) * (t0 - t2) * (t1 - t2)
    a = (t2 * (v1 - v0) + t1 * (v0 - v2) + t0 * (v2 - v1)) / denominator
    b = (t2 * t2 * (v0 - v1) + t1 * t1 * (v2 - v0) + t0 * t0 * (v1 - v2)) / denominator
    if a >= 0.0:
        return t1
    return min(max(-b / (2.0 * a), t0), t2)


# CR-RC RESPONSE

def crrc_peaking(tau_d, tau_i):
    if abs(tau_d - tau_i) < 1e-12 * tau_d:
        return tau_d
    return math.log(tau_d / tau_i) * tau_d * tau_i / (tau_d - tau_i)


def crrc_peak_factor(tau_d, tau_i):
    """Peak of the CR-RC response to a unit step."""
    t = crrc_peaking(tau_d, tau_i)
    return crrc_step_response(t, tau_d, tau_i)


def crrc_step_response(t, tau_d, tau_i):
    if t <= 0.0:
        return 0.0
    if abs(tau_d - tau_i) < 1e-12 * tau_d:
        return t / tau_d * math.exp(-t / tau_d)
    return tau_d / (tau_d - tau_i) * (math.exp(-t / tau_d) - math.exp(-t / tau_i))


def integrator_for_peaking(peaking_s, tau_d):
    """tau_i that puts the CR-RC peak at peaking_s for a given tau_d (tau_d above peaking_s)."""
    if tau_d <= peaking_s:
        raise BenchError("tau_d must exceed the peaking time")
    low, high = peaking_s * 1e-6, peaking_s
    for _ in range(200):
        middle = 0.5 * (low + high)
        if crrc_peaking(tau_d, middle) < peaking_s:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def fit_shape(pulses, peaking_s):
    """tau_d and tau_i of the CR-RC that peaks at peaking_s and best matches the normalised pulses.

    Each pulse is (times after the pulse, signal / peak). The fit covers the rise and the fall down to
    half of the peak, where the CR-RC form holds best.
    """
    points = []
    for times, shape in pulses:
        top = max(range(len(shape)), key=lambda k: shape[k])
        end = next((k for k in range(top, len(shape)) if shape[k] < 0.5), None)
        if end is None:
            raise BenchError("the pulse does not fall to half of its peak")
        points += [(t, y) for t, y in zip(times[:end + 1], shape[:end + 1]) if t >= 0.0]
    if len(points) < 10:
        raise BenchError("too few points for the shape fit")

    def error(log_tau_d):
        tau_d = math.exp(log_tau_d)
        tau_i = integrator_for_peaking(peaking_s, tau_d)
        scale = crrc_peak_factor(tau_d, tau_i)
        return sum((crrc_step_response(t, tau_d, tau_i) / scale - y) ** 2 for t, y in points)

    low, high = math.log(peaking_s * 1.05), math.log(peaking_s * 200.0)
    ratio = (math.sqrt(5.0) - 1.0) / 2.0
    left, right = high - ratio * (high - low), low + ratio * (high - low)
    error_left, error_right = error(left), error(right)
    for _ in range(80):
        if error_left < error_right:
            high, right, error_right = right, left, error_left
            left = high - ratio * (high - low)
            error_left = error(left)
        else:
            low, left, error_left = left, right, error_right
            right = low + ratio * (high - low)
            error_right = error(right)
    tau_d = math.exp(0.5 * (low + high))
    if tau_d > 0.99 * peaking_s * 200.0 or tau_d < 1.01 * peaking_s * 1.05:
        raise BenchError(f"the shape fit ran to the end of its range (tau_d {tau_d:.4g} s)")
    return tau_d, integrator_for_peaking(peaking_s, tau_d)


def ratio_through_origin(xs, ys):
    """Gain of a line through the origin with the least relative error, so each charge counts alike."""
    return sum(y / x for x, y in zip(xs, ys)) / len(xs)


def fit_line(xs, ys):
    n = len(xs)
    mean_x, mean_y = sum(xs) / n, sum(ys) / n
    sxx = sum((x - mean_x) ** 2 for x in xs)
    if sxx == 0.0:
        raise BenchError("a line needs two different abscissae")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / sxx
    return slope, mean_y - slope * mean_x


# NGSPICE

def read_columns(path, count):
    """Columns of a wrdata file: time, then each vector (wrdata repeats the time before each vector)."""
    if not os.path.isfile(path):
        raise BenchError(f"{os.path.basename(path)} was not written")
    times, columns = [], [[] for _ in range(count)]
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                numbers = [float(field) for field in fields]
            except ValueError:
                raise BenchError(f"{os.path.basename(path)}:{number}: not a number")
            if len(numbers) != 2 * count:
                raise BenchError(f"{os.path.basename(path)}:{number}: {len(numbers)} columns, not {2 * count}")
            times.append(numbers[0])
            for k in range(count):
                columns[k].append(numbers[2 * k + 1])
    if len(times) < 3:
        raise BenchError(f"{os.path.basename(path)} holds too few points")
    return times, columns


def run_ngspice(directory, name, text, outputs, stop_s):
    deck = os.path.join(directory, name + ".sp")
    log = os.path.join(directory, name + ".log")
    for output, _ in outputs:
        path = os.path.join(directory, output)
        if os.path.exists(path):
            os.remove(path)
    with open(deck, "w") as handle:
        handle.write(text)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=directory, stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        problems = [line.strip() for line in handle if NGSPICE_ERRORS.search(line)]
    if result.returncode != 0 or problems:
        raise BenchError(f"ngspice failed on {name}.sp (exit {result.returncode}): {'; '.join(problems[:3])}")
    waves = {}
    for output, count in outputs:
        times, columns = read_columns(os.path.join(directory, output), count)
        if times[-1] < stop_s[output] * (1.0 - 1e-6):
            raise BenchError(f"{output} stops at {times[-1]:.4g} s, before {stop_s[output]:.4g} s")
        waves[output] = (times, columns)
    return waves


def mode_of(value, header_value=None):
    """tsel of the run from SIGNOFF_TSEL (absent is 0), which must agree with a tsel that the header sets."""
    def parse(text, where):
        try:
            number = float(text)
        except ValueError:
            raise BenchError(f"{where} is '{text}', not 0 or 1")
        if number not in (0.0, 1.0):
            raise BenchError(f"{where} is {number:g}, not 0 or 1")
        return int(number)

    mode = 0 if value is None else parse(value, "SIGNOFF_TSEL")
    if header_value is not None and parse(header_value, "the header's tsel") != mode:
        raise BenchError(f"the header sets tsel={header_value}, and SIGNOFF_TSEL is {value}")
    return mode


def code_resistance(code):
    """Switched resistance at a shaping-time code, in units of its nominal value."""
    return 0.76 + 0.04 * code


def replica_target(tau_s, code):
    """Replica threshold, as a time constant, that makes the model's search land on the circuit's code.

    The circuit's search keeps the largest code whose replica is short of its threshold, so the threshold lies
    between the replica's time constant at that code and at the next. The comparator's offset and the replica's
    own fixed resistance move it within that bracket by about a percent, which the model does not carry, so the
    clock's target is taken when it lies inside and the bracket's geometric middle when it does not.
    """
    if tau_s <= 0.0 or code not in range(LAST_CODE + 1):
        raise BenchError(f"no replica target for code {code} and time constant {tau_s:g} s")
    low = tau_s
    high = tau_s * code_resistance(code + 1) / code_resistance(code)

    # At either end of the range the bracket is open on that side.
    if (low < CLOCK_TARGET_S or code == 0) and (CLOCK_TARGET_S <= high or code == LAST_CODE):
        return CLOCK_TARGET_S
    return math.sqrt(low * high)


def replica_tau_of(figures):
    """Replica time constant at the code found (s), from the search deck's tau_us."""
    taus = [value for name, value in figures if name == "tau_us"]
    if len(taus) != 1:
        raise BenchError(f"the search deck printed tau_us {len(taus)} times")
    tau = taus[0]
    low, high = REPLICA_TAU_RANGE_US
    if not low <= tau <= high:
        raise BenchError(f"tau_us {tau:g} is outside {low:g} to {high:g} us")
    return tau * 1e-6


def shaping_search(directory, header, netlist, values):
    """Code found by the shaping-time search deck at the corner, and the replica's time constant at it."""
    deck = tcode_bench.compose(tcode_bench.project_file(tcode_bench.SEARCH_DECK, ROOT), header, netlist, values)
    figures = tcode_bench.run(directory, "model_tautrim", deck)
    return tcode_bench.code_of(figures), replica_tau_of(figures)


def channel_deck(title, header, netlist, runs, code, mode):
    """Whole channel in the calibrated logic state, one transient for each (charge, step, stop, file)."""
    lines = [
        title,
        f".include {header}",
        f".include {netlist}",
        ".include spice/topqcal.spice",
        f".param qe={runs[0][0]} tcode={code} tsel={mode}",
        "",
        "* SUPPLY AND DETECTOR",
        "Vsupply vdd 0 {vdd}",
        "Cdet in 0 20p",
        "Ileak in 0 1n",
        "Isig in 0 PULSE(0 {qe*1.602e-19/20n} 10u 1n 1n 19n 1)",
        "",
        "* BENCH SOURCES",
        "Vref_source vref_source 0 0.6",
        "Rref vref_source vref 5k",
        "Cadc out 0 2p",
        "",
        "* LOGIC STATE",
        ".include benches/calibrated_logic.spice",
        "",
        "Xdut vdd 0 in out vref clk comp trim5 trim4 trim3 trim2 trim1 trim0 cmp_en csa_rst done",
        "+ tcode3 tcode2 tcode1 tcode0 tsel_q tau_en tcmp topqcal",
        "",
        ".option klu",
        "",
        ".control",
        "set num_threads=1",
        "save v(out) v(xdut.csa_out)",
    ]
    for k, (charge, step, stop, output) in enumerate(runs):
        if k:
            lines += [f"alterparam qe={charge}", "reset"]
        lines += [f"tran {step} {stop} 0 50n", f"wrdata {output} v(out) v(xdut.csa_out)", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def trim_deck(header, netlist, code, mode):
    """Reference, shaper, DAC, comparators and replica as in the trim bench, logic outputs held by sources."""
    stop = TRIM_FIRST_S + TRIM_SEGMENT_S * (len(TRIM_POINTS) - 1)
    edge = 10e-9
    sources = {f"trim{bit}": [] for bit in range(6)}
    sources["done"] = []
    start = 0.0
    for k, (trim, half) in enumerate(TRIM_POINTS):
        levels = {f"trim{bit}": (trim >> bit) & 1 for bit in range(6)}
        levels["done"] = half
        for net, level in levels.items():
            value = "{vdd}" if level else "0"
            if k == 0:
                sources[net].append(f"0 {value}")
            else:
                sources[net].append(f"{start + edge:.9g} {value}")
        end = start + (TRIM_FIRST_S if k == 0 else TRIM_SEGMENT_S)
        for net, level in levels.items():
            value = "{vdd}" if level else "0"
            sources[net].append(f"{end:.9g} {value}")
        start = end

    lines = [
        "model fit: shaper baseline at eight trim states, logic outputs held by sources",
        f".include {header}",
        f".include {netlist}",
        "",
        "* SUPPLY",
        "Vsupply vsupply 0 {vdd}",
        "Rsupply vsupply vdd 0.5",
        "",
        "* BENCH SOURCES",
        "* csa_out held at the CSA's resting level through a source resistance",
        "Vcsa csa_source 0 0.56",
        "Rcsa csa_source csa_out 100k",
        "Vref_source vref_source 0 0.6",
        "Rref vref_source vref 5k",
        "Cadc out 0 2p",
        "",
        "* BLOCKS",
        "Xref vdd 0 ibp_csa ibn_csa ib_shp ib_dac ib_cmp ib_tau vtref",
        "Xshp vdd 0 csa_out out vref cmp_en ib_shp tcode3 tcode2 tcode1 tcode0 tsel_q shaper",
        "Xdac vdd 0 out ib_dac trim5 trim4 trim3 trim2 trim1 trim0 done trimdac",
        "Xcmp vdd 0 out vref clk cmp_en comp ib_cmp comparator",
        "Xtau vdd 0 clk tau_en done tcode3 tcode2 tcode1 tcode0 tcmp ib_tau tautrim",
        "Cw_out out 0 40f",
        "* The CSA's bias inputs, as loads on the reference",
        "Xlp ibp_csa ibp_csa vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=1 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74",
        "Xln ibn_csa ibn_csa 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "",
        "* LOGIC OUTPUTS",
        "Vlow low 0 0",
        "Vhigh high 0 {vdd}",
        "Rclk low clk 1k",
        "Rce low cmp_en 1k",
        "Rte low tau_en 1k",
        f"Rts {'high' if mode else 'low'} tsel_q 1k",
    ]
    for bit in range(4):
        lines.append(f"Rc{bit} {'high' if (code >> bit) & 1 else 'low'} tcode{bit} 1k")
    for net, points in sources.items():
        lines.append(f"V{net} {net}_source 0 PWL({' '.join(points)})")
        lines.append(f"R{net} {net}_source {net} 1k")
    lines += [
        "",
        ".option klu",
        "",
        ".control",
        "set num_threads=1",
        "save v(out) v(vref)",
        f"tran 50n {stop:.9g}",
        "wrdata trim_fit.dat v(out) v(vref)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), stop


# FITS

def fit_pulses(waves):
    """GAIN_V_PER_C, TAU_D_S, TAU_I_S and FOLLOWER_GAIN from the pulses at the fit charges."""
    charges, steps, peaks, peakings, shapes = [], [], [], [], []
    for charge in FIT_CHARGES_E:
        times, (out, csa_out) = waves[f"fit_{charge}.dat"]
        base, peak, peaking = measure_pulse(times, out, PULSE_S)
        csa_base = interpolate(times, csa_out, PULSE_S - BASE_BEFORE_S)
        csa_top = max(v for t, v in zip(times, csa_out) if PULSE_S <= t <= PULSE_S + PEAK_WINDOW_S)
        charges.append(charge * ELECTRON_C)
        steps.append(csa_top - csa_base)
        peaks.append(peak)
        peakings.append(peaking)
        shapes.append(([t - PULSE_S for t in times if t >= PULSE_S],
                       [(v - base) / peak for t, v in zip(times, out) if t >= PULSE_S]))
    if min(steps) <= 0.0:
        raise BenchError("csa_out does not step up")

    gain = ratio_through_origin(charges, steps)
    peaking = sum(peakings) / len(peakings)
    tau_d, tau_i = fit_shape(shapes, peaking)
    factor = crrc_peak_factor(tau_d, tau_i)
    follower = ratio_through_origin([gain * q * factor for q in charges], peaks)
    return {
        "GAIN_V_PER_C": gain, "TAU_D_S": tau_d, "TAU_I_S": tau_i, "FOLLOWER_GAIN": follower,
    }, {
        "fit_peak_mv": [p * 1e3 for p in peaks], "fit_peaking_us": [p * 1e6 for p in peakings],
        "fit_csa_step_mv": [s * 1e3 for s in steps],
    }


def fit_baseline(waves):
    """OFFSET_V, LSB_V and HALF_V from the trim transient."""
    times, (out, vref) = waves["trim_fit.dat"]
    levels = {}
    end = 0.0
    for k, point in enumerate(TRIM_POINTS):
        end += TRIM_FIRST_S if k == 0 else TRIM_SEGMENT_S
        window = [(o - r) for t, o, r in zip(times, out, vref) if end - TRIM_AVERAGE_S <= t <= end]
        if len(window) < 3:
            raise BenchError(f"too few points at trim code {point[0]}")
        levels[point] = sum(window) / len(window)
    codes = [code for code, half in TRIM_POINTS if not half]
    slope, _ = fit_line(codes, [levels[(code, 0)] for code in codes])
    lsb = -slope
    if lsb <= 0.0:
        raise BenchError("the baseline does not fall with the trim code")
    offset = levels[(32, 0)]
    half = levels[(32, 0)] - levels[(32, 1)]
    return {"OFFSET_V": offset, "LSB_V": lsb, "HALF_V": half}, levels


# ICARUS

def compile_model(directory, name, parameters):
    for source in MODEL_SOURCES:
        if not os.path.isfile(os.path.join(ROOT, source)):
            raise BenchError(f"{source} is missing")
    binary = os.path.join(directory, name + ".vvp")
    if os.path.exists(binary):
        os.remove(binary)
    command = ["iverilog", "-g2012", "-o", binary, "-s", "model_bench"]
    for key in MODEL_PARAMETERS:
        command.append(f"-Pmodel_bench.{key}={parameters[key]:.12g}")
    for key in MODEL_SETTINGS:
        command.append(f"-Pmodel_bench.{key}={int(parameters[key])}")
    command += [os.path.join(ROOT, source) for source in MODEL_SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not os.path.isfile(binary):
        raise BenchError(f"iverilog failed: {(result.stdout + result.stderr).strip()[:500]}")
    return binary


def run_model(binary, charge_e):
    result = subprocess.run(["vvp", "-n", binary, f"+charge_e={charge_e}"], capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"vvp failed: {(result.stdout + result.stderr).strip()[:500]}")
    return parse_model_output(result.stdout, charge_e)


def parse_model_output(text, charge_e):
    found, times, values = {}, [], []
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            if fields[0] == "wave" and len(fields) == 3:
                times.append(float(fields[1]))
                values.append(float(fields[2]))
            elif fields[0] in MODEL_OUTPUTS and len(fields) == 2:
                found[fields[0]] = float(fields[1])
            elif fields[0] == "end":
                found["end"] = 1.0
            elif re.search(r"fatal|error", line, re.IGNORECASE):
                raise BenchError(f"model bench: {line.strip()}")
        except ValueError:
            raise BenchError(f"model bench: not a number in '{line.strip()}'")
    missing = [key for key in MODEL_OUTPUTS + ("end",) if key != "pulse" and key not in found]
    if charge_e > 0 and "pulse" not in found:
        missing.append("pulse")
    if missing:
        raise BenchError(f"model bench printed no {', '.join(missing)}")
    if charge_e > 0:
        if len(times) < 3:
            raise BenchError("model bench printed no waveform")
        found["wave"] = (times, values)
    return found


def model_tcode_of(run, code, mode):
    """The code that the model's own search found, which must be the circuit's, in the mode of the fit."""
    if run["tsel_q"] != mode:
        raise BenchError(f"the model ran with tsel_q {run['tsel_q']:g}, and its parameters are fitted with tsel {mode}")
    if run["tcode"] != code:
        raise BenchError(f"the model's search lands on tcode {run['tcode']:g}, and the circuit's on {code}")
    return int(run["tcode"])


def model_pulse(run):
    times, values = run["wave"]
    pulse = run["pulse"]
    times = [pulse - BASE_BEFORE_S] + times
    values = [values[0]] + values
    return measure_pulse(times, values, pulse)


# RECORDS

def record_linearity(directory, corner, parameters):
    binary = compile_model(directory, "model_linearity", parameters)
    peaks = []
    for charge in LINEARITY_CHARGES_E:
        _, peak, _ = model_pulse(run_model(binary, charge))
        peaks.append(peak)
    slope, intercept = fit_line(LINEARITY_CHARGES_E, peaks)
    worst = 0.0
    for charge, peak in zip(LINEARITY_CHARGES_E, peaks):
        deviation = peak - (slope * charge + intercept)
        worst = max(worst, abs(deviation))
        print(f"model linearity {corner}: charge {charge} e-, peak {peak * 1e3:.3f} mV, "
              f"deviation {deviation * 1e3:+.4f} mV")
    inl = worst / FULL_SCALE_V * 100.0
    print(f"model linearity {corner}: {len(peaks)} charges, gain {slope * 1e6:.4f} uV/e-, "
          f"INL {inl:.4f} % of 300 mV")
    return inl


def record_calibration(directory, corner, parameters):
    lsb = parameters["LSB_V"]
    worst = 0.0
    # Steps of 1.675 LSB, so the offsets fall at many places within a code.
    for k in range(CALIBRATION_POINTS):
        offset = (-33.5 + 67.0 * k / (CALIBRATION_POINTS - 1)) * lsb
        trial = dict(parameters, OFFSET_V=offset)
        run = run_model(compile_model(directory, "model_calibration", trial), 0)
        residual = run["baseline"] - run["vref"]
        in_range = -32.0 * lsb <= offset < 32.0 * lsb
        if in_range:
            worst = max(worst, abs(residual))
        print(f"model calibration {corner}: untrimmed offset {offset * 1e3:+.2f} mV, code {int(run['code'])}, "
              f"after trim {residual * 1e3:+.3f} mV ({residual / lsb:+.3f} LSB)"
              f"{'' if in_range else ', outside the trim range'}")
    print(f"model calibration {corner}: largest residual inside the trim range {worst * 1e3:.3f} mV "
          f"({worst / lsb:.3f} LSB)")
    return worst


# BENCH

def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        directory = os.environ["SIGNOFF_DIR"]
    except KeyError as missing:
        print(f"run_model: {missing.args[0]} is not set", file=sys.stderr)
        return 2
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    records = float(os.environ.get("SIGNOFF_RECORDS", "0") or "0") != 0.0

    try:
        missing = [source for source in MODEL_SOURCES if not os.path.isfile(os.path.join(ROOT, source))]
        if missing:
            raise BenchError(f"{', '.join(missing)} missing")
        with open(header) as handle:
            header_values = tcode_bench.header_parameters(handle.read())
        mode = mode_of(os.environ.get("SIGNOFF_TSEL"), header_values.get("tsel"))

        # SHAPING-TIME SEARCH
        code, replica_tau = shaping_search(directory, header, netlist, header_values)

        # TRANSISTOR FITS
        fit_runs = [(charge, "50n", "40u", f"fit_{charge}.dat") for charge in FIT_CHARGES_E]
        fit_runs.append((CLIP_CHARGE_E, "50n", "20u", "clip.dat"))
        waves = run_ngspice(
            directory, "model_fit",
            channel_deck("model fit: channel pulses at 30,000, 120,000 and 600,000 electrons", header, netlist,
                         fit_runs, code, mode),
            [(run[3], 2) for run in fit_runs],
            {f"fit_{charge}.dat": 40e-6 for charge in FIT_CHARGES_E} | {"clip.dat": 20e-6})
        parameters, pulse_figures = fit_pulses(waves)
        parameters["OUT_MAX_V"] = max(waves["clip.dat"][1][0])

        deck, stop = trim_deck(header, netlist, code, mode)
        waves = run_ngspice(directory, "model_trim", deck, [("trim_fit.dat", 2)], {"trim_fit.dat": stop})
        baseline, _ = fit_baseline(waves)
        parameters.update(baseline)
        parameters.update(STEP_S=MODEL_STEP_S, COMP_OFFSET_V=0.0, TAU_REPLICA_S=replica_tau,
                          TAU_TARGET_S=replica_target(replica_tau, code),
                          TSEL=mode, TCODE_FIT=code)

        # MODEL AT 75,000 ELECTRONS
        model = run_model(compile_model(directory, "model_check", parameters), CHECK_CHARGE_E)
        model_tcode = model_tcode_of(model, code, mode)
        _, model_peak, model_peaking = model_pulse(model)

        # CIRCUIT AT 75,000 ELECTRONS
        waves = run_ngspice(
            directory, "model_circuit",
            channel_deck("model check: channel pulse at 75,000 electrons", header, netlist,
                         [(CHECK_CHARGE_E, "10n", "40u", "circuit.dat")], code, mode),
            [("circuit.dat", 2)], {"circuit.dat": 40e-6})
        times, (out, _) = waves["circuit.dat"]
        _, circuit_peak, circuit_peaking = measure_pulse(times, out, PULSE_S)

        records_figures = {}
        if records:
            records_figures["model_inl_pct"] = record_linearity(directory, corner, parameters)
            records_figures["model_trim_residual_mv"] = record_calibration(directory, corner, parameters) * 1e3
    except (BenchError, tcode_bench.BenchError, OSError) as error:
        print(f"run_model: {error}", file=sys.stderr)
        return 1

    # FIGURES
    figures = {
        "peak_error_pct": abs(model_peak - circuit_peak) / circuit_peak * 100.0,
        "model_peak_mv": model_peak * 1e3,
        "model_peaking_us": model_peaking * 1e6,
        "circuit_peak_mv": circuit_peak * 1e3,
        "circuit_peaking_us": circuit_peaking * 1e6,
        "model_code": model["code"],
        "tcode": code,
        "model_tcode": model_tcode,
    }
    for key in MODEL_PARAMETERS:
        figures[key.lower()] = parameters[key]
    for key, values in pulse_figures.items():
        for charge, value in zip(FIT_CHARGES_E, values):
            figures[f"{key}_{charge // 1000}k"] = value
    figures.update(records_figures)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
