"""Model benches: block parameters at one corner, the real-number model's sine and DC codes."""
import argparse
import cmath
import math
import os
import re
import subprocess
import sys

ROOT = os.getcwd()
BOLTZMANN = 1.380649e-23
LEAF_INCLUDE = re.compile(r"^\.include\s+spice/(comparator|cdac_array|cdac_drive|tg|bias|srlatch|lvlshift)\.sp\s*$", re.I)
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")

# coherent sine: 1024 conversions, 497 periods (0.9707 MHz at 2 MS/s), -1 dBFS
SINE_SAMPLES = 1024
SINE_CYCLES = 497
SINE_DBFS = -1.0
# No sample falls on the sine's zero crossing: with one there, the samples come in exact
# opposite pairs and the ideal quantiser's error is no longer spread evenly (60.7 dB against
# about 61.1 dB with the ideal set)
SINE_LEAD_NS = 100.0
TRIM_BITS = 7
# the DAC's matching figures, which a mismatch sample prints for its rows
DAC_MATCHING = ["dnl_max_lsb", "seg_err_lsb", "w5_rel_err_pct"]
# figures the bench keeps that are no parameter of the model
BENCH_ONLY = {"dac_mid_term_v"} | set(DAC_MATCHING)
# overdrives of comp_delay's figures, V. Its 0.1 mV cases lie within the comparator's offset and
# memory with the trim at mid-code, so the model carries the regeneration slope on below 1 mV.
DELAY_FIGURES = [(1e-3, "delay_ns"), (1e-2, "delay_10mv_ns"), (1e-1, "delay_100mv_ns")]


class BenchError(Exception):
    pass


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VREF", "SIGNOFF_CORNER"]
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        raise BenchError("not run by signoff: %s unset" % ", ".join(missing))
    return {n: os.environ[n] for n in names} | {"SIGNOFF_SEED": os.environ.get("SIGNOFF_SEED", "")}


def log_figures(log):
    """The 'name = number' lines of a log, and all its lines."""
    figures = {}
    with open(log) as f:
        lines = f.read().splitlines()
    for line in lines:
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return figures, lines


def run_deck(env, name, text):
    """Write a deck into the run folder, simulate it, and return its printed figures."""
    folder = env["SIGNOFF_DIR"]
    deck = os.path.join(folder, name + ".sp")
    log = os.path.join(folder, name + ".log")
    with open(deck, "w") as f:
        f.write(text)
    with open(log, "w") as f:
        status = subprocess.call(["ngspice", "-b", deck], stdout=f, stderr=subprocess.STDOUT, cwd=ROOT)
    figures, lines = log_figures(log)
    if status != 0 or any(line.startswith("ERROR") for line in lines):
        raise BenchError("%s failed (exit %d), see %s" % (name, status, log))
    return figures, lines


def block_deck(env, bench, control=None, tran=None):
    """A project bench's deck on this corner's netlists: its own leaf includes give way to
    signoff's header and cells. control replaces everything after the line it names."""
    with open(os.path.join(ROOT, "benches", bench + ".sp")) as f:
        lines = f.read().splitlines()
    out = [lines[0] + " (model bench copy)", ".include " + env["SIGNOFF_HEADER"], ".include " + env["SIGNOFF_NETLIST"]]
    found_control = control is None
    found_tran = tran is None
    for line in lines[1:]:
        if LEAF_INCLUDE.match(line):
            continue
        if tran is not None and line.strip().startswith(tran[0]):
            line = tran[1]
            found_tran = True
        out.append(line)
        if control is not None and line.strip() == control[0]:
            out.extend(control[1])
            out.extend(["quit 0", ".endc", ".end"])
            found_control = True
            break
    if not (found_control and found_tran):
        raise BenchError("benches/%s.sp no longer has the lines the model bench cuts it at" % bench)
    return "\n".join(out) + "\n"


def need(figures, names, bench):
    missing = [n for n in names if n not in figures]
    if missing:
        raise BenchError("%s printed no %s" % (bench, ", ".join(missing)))
    return [figures[n] for n in names]


# blocks

def measure_comparator(env, parameters, delay=True):
    if delay:
        figures, _ = run_deck(env, "comp_delay", block_deck(env, "comp_delay"))
        delays = need(figures, [name for _, name in DELAY_FIGURES], "comp_delay")
        for i, ((overdrive, _), value) in enumerate(zip(DELAY_FIGURES, delays)):
            parameters["delay_od_v_%d" % i] = overdrive
            parameters["delay_ns_%d" % i] = value
    figures, _ = run_deck(env, "comp_offset", block_deck(env, "comp_offset"))
    parameters["offset_v"] = need(figures, ["offset_mv"], "comp_offset")[0] * 1e-3
    figures, _ = run_deck(env, "trim", block_deck(env, "trim"))
    weights = need(figures, ["trim_w%d_mv" % k for k in range(TRIM_BITS)], "trim")
    for k, w in enumerate(weights):
        parameters["trim_w%d_v" % k] = w * 1e-3
    figures, _ = run_deck(env, "comp_noise", block_deck(env, "comp_noise"))
    parameters["noise_v"] = need(figures, ["vn_mv"], "comp_noise")[0] * 1e-3


def measure_dac(env, parameters):
    figures, _ = run_deck(env, "dac_weights", block_deck(env, "dac_weights"))
    names = ["w%d_lsb" % k for k in range(10)] + ["lsb_mv", "top_511_mv", "top_767_mv", "dnl_mid_lsb"]
    values = need(figures, names, "dac_weights")
    parameters.update(zip(DAC_MATCHING, need(figures, DAC_MATCHING, "dac_weights")))
    # half the mid-scale DNL moves the 511/512 transition, which the calibration cannot see
    # (design review Q2); at the input, in V
    parameters["dac_mid_term_v"] = 0.5 * values[13] * 2 * float(env["SIGNOFF_VREF"]) / 1024
    lsb = values[10] * 1e-3
    weights = [w * lsb for w in values[:10]]
    for k, w in enumerate(weights):
        parameters["w%d_v" % k] = w
    vref = float(env["SIGNOFF_VREF"])
    # code 511 at 0 V and code 767 at VREF/2 differ by w9 - w8 on the DAC side
    top_511, top_767 = values[11] * 1e-3, values[12] * 1e-3
    parameters["gain"] = (weights[9] - weights[8] - (top_767 - top_511)) / (vref / 2)
    parameters["top_zero_v"] = top_511 - sum(weights[:9])
    parameters["vref_v"] = vref


TRACK_LEVELS = [0.05, 0.15, 0.25, 0.35, 0.5, 0.65, 0.75, 0.85, 0.95]
TRACK_CONTROL = [
    "* tau at each level",
    "if tau_bad > 0",
    "  echo \"ERROR track: a measure failed\"",
    "  quit 1",
    "end",
] + ["let tau_%d_ns = tau[%d]*1e9\necho \"tau_%d_ns = $&tau_%d_ns\"" % (i, i, i, i) for i in range(9)]


def measure_sampling(env, parameters):
    control = ["source benches/lib/tau_fit.ctl", TRACK_CONTROL]
    text = block_deck(env, "sampling", control=control)
    figures, _ = run_deck(env, "track", text)
    taus = need(figures, ["tau_%d_ns" % i for i in range(9)], "track")
    for i, (level, tau) in enumerate(zip(TRACK_LEVELS, taus)):
        parameters["track_level_v_%d" % i] = level
        parameters["track_tau_ns_%d" % i] = tau
    # The model samples at TRST's fall, and its TRST is the logic's. The transistors' sample lags
    # TRST_L's crossing by the switches' tau, by R Cs times the slope that the top-plate reset
    # holds TOP ahead of VCMT while tracking, less the time the level shifter and the reset switch
    # take to open. The release deck measures the whole lag at 0.5 V a side; top_lag is what is
    # left of it after tau there.
    figures, _ = run_deck(env, "release", block_deck(env, "model/release"))
    lag = need(figures, ["release_lag_ns"], "release")[0]
    half = TRACK_LEVELS.index(0.5)
    parameters["top_lag_ns"] = lag - taus[half]


def measure_cs(env, parameters):
    figures, _ = run_deck(env, "cs", block_deck(env, "model/cs"))
    parameters["cs_f"] = need(figures, ["cs_ff"], "cs")[0] * 1e-15


def measure_bias(env, parameters):
    figures, _ = run_deck(env, "bias_settle", block_deck(env, "bias_settle"))
    parameters["bias_settle_ns"] = need(figures, ["t_settle_ns"], "bias_settle")[0]


# model

def write_parameters(env, parameters, name="parameters.txt"):
    path = os.path.join(env["SIGNOFF_DIR"], name)
    with open(path, "w") as f:
        for key in sorted(k for k in parameters if k not in BENCH_ONLY):
            f.write("%s %.9g\n" % (key, parameters[key]))
    return path


def write_quiet_parameters(env, parameters):
    """The model without its noise (comparator noise and kT/C at zero), as the transistors are
    noiseless in a transient."""
    return write_parameters(env, dict(parameters, noise_v=0.0, cs_f=0.0), "parameters_quiet.txt")


def build_model(env):
    image = os.path.join(env["SIGNOFF_DIR"], "tb_model.vvp")
    sources = [os.path.join(ROOT, p) for p in ("rtl/sar_ctrl.sv", "model/bansar_rnm.sv", "benches/model/tb_model.sv")]
    log = os.path.join(env["SIGNOFF_DIR"], "iverilog.log")
    with open(log, "w") as f:
        if subprocess.call(["iverilog", "-g2012", "-s", "tb_model", "-o", image] + sources, stdout=f, stderr=subprocess.STDOUT):
            raise BenchError("the model did not compile, see %s" % log)
    return image


def run_model(env, image, parameter_file, mode, tag):
    codes = os.path.join(env["SIGNOFF_DIR"], "model_%s.txt" % tag)
    log = os.path.join(env["SIGNOFF_DIR"], "model_%s.log" % tag)
    command = ["vvp", "-n", image, "+codes=" + codes] + mode.split()
    if parameter_file:
        command.append("+bansar_params=" + parameter_file)
    with open(log, "w") as f:
        status = subprocess.call(command, stdout=f, stderr=subprocess.STDOUT, timeout=600)
    if status != 0:
        raise BenchError("the model run %s failed, see %s" % (tag, log))
    with open(codes) as f:
        rows = [line.split() for line in f if line.strip()]
    return rows


def model_calibration(env, image, parameter_file):
    """A wake with CAL high after RSTN: the trim code the model's control keeps, the cycles to
    the first DRDY, and the comparator's offset left after the calibration."""
    log = os.path.join(env["SIGNOFF_DIR"], "model_cal.log")
    command = ["vvp", "-n", image, "+cal", "+bansar_params=" + parameter_file]
    with open(log, "w") as f:
        status = subprocess.call(command, stdout=f, stderr=subprocess.STDOUT, timeout=600)
    if status != 0:
        raise BenchError("the model's calibration failed, see %s" % log)
    figures, _ = log_figures(log)
    return need(figures, ["cal_code", "cal_cycles", "cal_residual_mv"], "the model's calibration")


def calibration_figures(env, image, parameter_file, parameters):
    code, cycles, residual = model_calibration(env, image, parameter_file)
    report("cal_code", code)
    report("cal_cycles", cycles)
    report("cal_residual_mv", abs(residual))
    report("cal_residual_signed_mv", residual)
    report("dac_mid_term_mv", parameters["dac_mid_term_v"] * 1e3)
    report("trim_step_mv", parameters["trim_w0_v"] * 1e3)


def spectrum(codes, cycles):
    """SNDR, SFDR and ENOB of a coherent record, no window; the signal is one bin."""
    count = len(codes)
    mean = sum(codes) / count
    samples = [c - mean for c in codes]
    power = []
    for k in range(count // 2 + 1):
        s = sum(x * cmath.exp(-2j * math.pi * k * n / count) for n, x in enumerate(samples))
        power.append(abs(s) ** 2)
    signal = power[cycles]
    noise = sum(power[1:]) - signal
    spur = max(p for k, p in enumerate(power) if k not in (0, cycles))
    sndr = 10 * math.log10(signal / noise)
    return sndr, 10 * math.log10(signal / spur), (sndr - 1.76) / 6.02, power


def model_sine(env, image, parameter_file, tag):
    rows = run_model(env, image, parameter_file, "+sine=%d,%d,%g +sine_lead_ns=%g"
                     % (SINE_SAMPLES, SINE_CYCLES, SINE_DBFS, SINE_LEAD_NS), tag)
    codes = [int(r[0]) for r in rows]
    if len(codes) != SINE_SAMPLES:
        raise BenchError("the model gave %d codes of %d" % (len(codes), SINE_SAMPLES))
    return spectrum(codes, SINE_CYCLES)


# transistors

def read_inputs(vref):
    """DC inputs of the model's agreement check, from the case file: each line names a
    transition (the code it enters) and an offset from it in LSB."""
    inputs = []
    with open(os.path.join(ROOT, "tests/cases/model_dc_inputs.txt")) as f:
        for line in f:
            line = line.split("#")[0].strip()
            if line:
                code, offset = line.split()
                inputs.append(vref * (int(code) - 511.5 + float(offset)) / 512)
    if len(inputs) < 12:
        raise BenchError("tests/cases/model_dc_inputs.txt holds fewer than 12 inputs")
    return inputs


def inlined(path):
    """A project deck piece with its own includes written out, and $ROOT as d_cosim needs it.
    ngspice runs in the project's root and lowercases d_cosim's arguments, so $ROOT becomes "."
    and a root whose path has capitals still finds the control's image."""
    out = []
    with open(os.path.join(ROOT, path)) as f:
        for line in f.read().splitlines():
            match = re.match(r"^\.include\s+(\S+)\s*$", line, re.I)
            if match and not LEAF_INCLUDE.match(line):
                out.append(inlined(match.group(1)))
            else:
                out.append(line.replace("$ROOT", "."))
    return "\n".join(out)


TCLK = 500e-9 / 13
# PD falls just after CLK rise 5; the first sampling instant is CLK rise 15 (Conversion
# control, section Timing), the warm-up conversion's; conversion k samples 13 k cycles later
T_FIRST_SAMPLE = 5e-9 + 15 * TCLK


def dc_sources(inputs):
    """Each DC input, changed half a conversion after the sampling instant before its own."""
    values = [0.0] + inputs

    def pwl(sign):
        level = [0.5 + sign * v / 2 for v in values]
        pieces = ["0 %.9g" % level[0]]
        for k in range(1, len(values)):
            change = T_FIRST_SAMPLE + (k - 0.5) * 13 * TCLK
            pieces.append("%.6e %.9g %.6e %.9g" % (change, level[k - 1], change + 10e-9, level[k]))
        return "\n+ ".join(pieces)

    return "VINP inp_src 0 pwl(%s)\nVINN inn_src 0 pwl(%s)" % (pwl(1), pwl(-1))


def sine_sources(samples, cycles, dbfs, origin):
    """A coherent sine about the 0.5 V common mode, at phase zero at time origin."""
    frequency = cycles * 2e6 / samples
    amplitude = 10 ** (dbfs / 20) / 2
    phase = -360.0 * ((frequency * origin) % 1.0)
    return ("VINP inp_src 0 sin(0.5 %.9g %.9g 0 0 %.6f)\nVINN inn_src 0 sin(0.5 %.9g %.9g 0 0 %.6f)"
            % (amplitude, frequency, phase, -amplitude, frequency, phase))


def transistor_deck(env, sources, count, trtol):
    """The whole converter on transistors: a warm-up conversion after power-down release, then
    count conversions, each printed with its code and sampling instant. trtol replaces the 1 that
    XSPICE sets in a deck with A devices."""
    return """model bench inputs on transistors
.include {header}
.include {netlist}
{testbench}
.options method=gear reltol=1e-4

.param tclk = {tclk:.9e}
VVDD vdd_l 0 {{vddl}}
VCLK clk_src 0 pulse(0 {{vdd}} 5n 100p 100p {{tclk/2 - 100p}} {{tclk}})
VPD pd_src 0 pwl(0 {{vdd}} {{5n + 5*tclk + 0.5n}} {{vdd}} {{5n + 5*tclk + 0.6n}} 0)
VCAL cal_src 0 {{0 + 0}}
{sources}

.save v(vdda) v(inp) v(inn) v(xdut.trst_l) v(drdy)
+ v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)

.tran 100p {stop:.6e} 0 1n

.control
set xtrtol={trtol}
run
let vhalf = v(vdda)[0]/2
let k = 1
while k le {count}
  let n = k + 1
  let ts = -1
  meas tran ts when v(xdut.trst_l)=$&vhalf fall=$&n
  let drdy_rise = n
  source benches/lib/read_code.ctl
  if code < 0 | ts < 0 | tr < ts
    echo "ERROR conversion $&k: no code, or no sampling instant before it"
    quit 1
  end
  echo "conversion $&k code $&code sampled $&ts"
  let k = k + 1
end
quit 0
.endc
.end
""".format(header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"], tclk=TCLK,
           testbench=inlined("benches/lib/testbench.sp"), sources=sources, count=count,
           trtol=trtol, stop=T_FIRST_SAMPLE + count * 13 * TCLK + 12 * TCLK)


def transistor_codes(env, name, sources, count, trtol=1):
    """Codes and sampling instants of conversions 1 to count."""
    _, lines = run_deck(env, name, transistor_deck(env, sources, count, trtol))
    results = {}
    for line in lines:
        match = re.match(r"^conversion (\d+) code (\d+) sampled (\S+)", line.strip())
        if match:
            results[int(match.group(1))] = (int(match.group(2)), float(match.group(3)))
    if sorted(results) != list(range(1, count + 1)):
        raise BenchError("%s gave codes for %d of %d conversions" % (name, len(results), count))
    return [results[k] for k in range(1, count + 1)]


# noise budget (design review R4)

def budget(parameters):
    """rms error at the input of each piece, V, from the measured parameters."""
    vref = parameters["vref_v"]
    gain = parameters["gain"]
    lsb = 2 * vref / 1024
    amplitude = vref * 10 ** (SINE_DBFS / 20)
    kelvin = parameters["temp_c"] + 273.15
    pieces = {
        "quant": lsb / math.sqrt(12),
        "comp": parameters["noise_v"] / gain,
        # each side samples kT over the top plate's capacitance, Cs / gain
        "ktc": math.sqrt(2 * BOLTZMANN * kelvin / (gain * parameters["cs_f"])),
    }

    # one period of the sine, finely
    steps = 4096
    omega = 2 * math.pi * SINE_CYCLES * 2e6 / SINE_SAMPLES
    phases = [2 * math.pi * (i + 0.5) / steps for i in range(steps)]

    # tracking: each side lags by tau at its level times its slope; the part that is the same
    # at every level is a fixed delay, so only the rest, fitted out against the slope, is error
    levels = [parameters["track_level_v_%d" % i] for i in range(9)]
    taus = [parameters["track_tau_ns_%d" % i] * 1e-9 for i in range(9)]

    def tau_at(v):
        if v <= levels[0]:
            return taus[0]
        for i in range(1, len(levels)):
            if v <= levels[i]:
                return taus[i - 1] + (taus[i] - taus[i - 1]) * (v - levels[i - 1]) / (levels[i] - levels[i - 1])
        return taus[-1]

    lag, slope = [], []
    for ph in phases:
        v = amplitude * math.sin(ph) / 2
        dv = amplitude * omega * math.cos(ph) / 2
        lag.append(tau_at(0.5 + v) * dv + tau_at(0.5 - v) * dv)
        slope.append(2 * dv)
    delay = sum(a * b for a, b in zip(lag, slope)) / sum(b * b for b in slope)
    pieces["track"] = math.sqrt(sum((a - delay * b) ** 2 for a, b in zip(lag, slope)) / steps)

    # DAC: each code's level against the straight line through the levels the sine visits
    weights = [parameters["w%d_v" % k] for k in range(10)]
    visited = []
    for ph in phases:
        code = min(1023, max(0, math.floor(512 * amplitude * math.sin(ph) / vref + 511.5)))
        visited.append((code, sum(w for k, w in enumerate(weights) if code >> k & 1) / gain))
    n = len(visited)
    mean_c = sum(c for c, _ in visited) / n
    mean_l = sum(l for _, l in visited) / n
    fit = sum((c - mean_c) * (l - mean_l) for c, l in visited) / sum((c - mean_c) ** 2 for c, _ in visited)
    pieces["dac"] = math.sqrt(sum((l - mean_l - fit * (c - mean_c)) ** 2 for c, l in visited) / n)

    total = math.sqrt(sum(v * v for v in pieces.values()))
    predicted = 20 * math.log10(amplitude / math.sqrt(2) / total)
    return pieces, total, predicted


def report(name, value):
    print("%s = %.6g" % (name, value))


def sine_figures(result):
    sndr, sfdr, enob, _ = result
    report("sndr_db", sndr)
    report("sfdr_db", sfdr)
    report("enob", enob)


# modes

def measure_all(env, parameters):
    """Every parameter of the model at this corner, or, in a mismatch sample, those it moves."""
    if env["SIGNOFF_SEED"]:
        print("note: mismatch sample: comparator delay, tracking error and bias settling are not measured, and the model runs without them")
        measure_comparator(env, parameters, delay=False)
        measure_dac(env, parameters)
        measure_cs(env, parameters)
        parameters["bias_settle_ns"] = 0.0
        parameters["top_lag_ns"] = 0.0
    else:
        measure_comparator(env, parameters)
        measure_dac(env, parameters)
        measure_sampling(env, parameters)
        measure_cs(env, parameters)
        measure_bias(env, parameters)
    return write_parameters(env, parameters)


def run_corner(env, parameters):
    """Every block at this corner, the model's sine and its DC codes against the transistors'."""
    parameter_file = measure_all(env, parameters)
    image = build_model(env)
    sine = model_sine(env, image, parameter_file, "sine")

    inputs = read_inputs(parameters["vref_v"])
    dc_file = os.path.join(env["SIGNOFF_DIR"], "dc_inputs.txt")
    with open(dc_file, "w") as f:
        f.writelines("%.9f\n" % v for v in inputs)
    model_codes = [int(r[1]) for r in run_model(env, image, parameter_file, "+dc=" + dc_file, "dc")]
    quiet_file = write_quiet_parameters(env, parameters)
    quiet_codes = [int(r[1]) for r in run_model(env, image, quiet_file, "+dc=" + dc_file, "dc_quiet")]
    # trtol 7, SPICE's own: this deck reads codes only (the transistors' sine keeps XSPICE's 1)
    transistor = [code for code, _ in transistor_codes(env, "convert_dc", dc_sources(inputs), len(inputs), 7)]
    if not len(model_codes) == len(quiet_codes) == len(inputs):
        raise BenchError("the model gave %d and %d DC codes of %d" % (len(model_codes), len(quiet_codes), len(inputs)))
    for v, m, q, t in zip(inputs, model_codes, quiet_codes, transistor):
        print("input %.6f V: model %d, model without noise %d, transistors %d" % (v, m, q, t))

    pieces, total, predicted = budget(parameters)
    sine_figures(sine)
    calibration_figures(env, image, parameter_file, parameters)
    report("code_error_lsb", max(abs(m - t) for m, t in zip(model_codes, transistor)))
    report("code_error_quiet_lsb", max(abs(q - t) for q, t in zip(quiet_codes, transistor)))
    for name, value in pieces.items():
        report("budget_%s_mv" % name, value * 1e3)
    report("budget_total_mv", total * 1e3)
    report("budget_sndr_db", predicted)
    report("gain", parameters["gain"])
    report("top_lag_ns", parameters["top_lag_ns"])
    report("offset_mv", parameters["offset_v"] * 1e3)
    report("cs_ff", parameters["cs_f"] * 1e15)
    report("bias_settle_ns", parameters["bias_settle_ns"])


def run_sample(env, parameters):
    """One mismatch sample: what it moves measured, the model's sine."""
    if not env["SIGNOFF_SEED"]:
        raise BenchError("the sample mode runs in mismatch samples only")
    parameter_file = measure_all(env, parameters)
    image = build_model(env)
    sine_figures(model_sine(env, image, parameter_file, "sine"))
    calibration_figures(env, image, parameter_file, parameters)
    report("offset_mv", parameters["offset_v"] * 1e3)
    report("noise_mv", parameters["noise_v"] * 1e3)
    for name in DAC_MATCHING:
        report(name, parameters[name])


def run_dac(env, parameters):
    """The DAC's weights alone: every other parameter of the model ideal."""
    print("note: only the DAC weights are measured; offset, noise, delay, tracking and settling are ideal")
    measure_dac(env, parameters)
    parameters.update({"offset_v": 0.0, "noise_v": 0.0, "cs_f": 0.0, "bias_settle_ns": 0.0, "top_lag_ns": 0.0})
    parameter_file = write_parameters(env, parameters)
    image = build_model(env)
    sine_figures(model_sine(env, image, parameter_file, "sine"))


def run_linearity(env, parameters):
    """Code density of a slow ramp through the model: DNL and INL of every code."""
    parameter_file = measure_all(env, parameters)
    image = build_model(env)
    vref = parameters["vref_v"]
    # 32 LSB past each end, so that an offset of several sigma still leaves codes 1 and 1022
    # whole on the ramp
    hits_per_code = 256
    steps = 1088 * hits_per_code
    low, high = -vref * (1 + 64 / 1024), vref * (1 + 64 / 1024)
    ramp = os.path.join(env["SIGNOFF_DIR"], "ramp.txt")
    with open(ramp, "w") as f:
        f.writelines("%.9f\n" % (low + (high - low) * (i + 0.5) / steps) for i in range(steps))
    rows = run_model(env, image, parameter_file, "+dc=" + ramp, "ramp")
    if len(rows) != steps:
        raise BenchError("the model gave %d ramp codes of %d" % (len(rows), steps))
    hits = [0] * 1024
    for row in rows:
        hits[int(row[1])] += 1
    # codes 1 to 1022 have both transitions on the ramp; INL from their summed widths
    inner = hits[1:1023]
    mean = sum(inner) / len(inner)
    dnl = [h / mean - 1 for h in inner]
    inl, total = [], 0.0
    for d in dnl:
        inl.append(total)
        total += d
    slope = total / len(dnl)
    inl = [value - slope * i for i, value in enumerate(inl)]
    with open(os.path.join(env["SIGNOFF_DIR"], "linearity.txt"), "w") as f:
        f.write("# code dnl_lsb inl_lsb\n")
        f.writelines("%d %.5f %.5f\n" % (c + 1, d, i) for c, (d, i) in enumerate(zip(dnl, inl)))
    report("dnl_max_lsb", max(abs(d) for d in dnl))
    report("inl_max_lsb", max(abs(i) for i in inl))
    report("missing_codes", sum(1 for h in inner if h == 0))


def run_sine_transistor(env, parameters):
    """A short coherent sine on transistors and in the model, sample by sample."""
    samples, cycles = 32, 15
    parameter_file = measure_all(env, parameters)
    image = build_model(env)
    origin = T_FIRST_SAMPLE + 13 * TCLK + 50e-12
    results = transistor_codes(env, "sine_transistor", sine_sources(samples, cycles, SINE_DBFS, origin), samples)
    transistor = [code for code, _ in results]
    # the model samples on CLK's rise itself; the converter's TRST crosses later, by lead
    lead = sum(t - (origin + k * 13 * TCLK) for k, (_, t) in enumerate(results)) / samples
    mode = "+sine=%d,%d,%g +sine_lead_ns=%.4f" % (samples, cycles, SINE_DBFS, lead * 1e9)
    model = [int(r[0]) for r in run_model(env, image, parameter_file, mode, "sine32")]
    quiet_file = write_quiet_parameters(env, parameters)
    quiet = [int(r[0]) for r in run_model(env, image, quiet_file, mode, "sine32_quiet")]
    if not len(model) == len(quiet) == samples:
        raise BenchError("the model gave %d and %d sine codes of %d" % (len(model), len(quiet), samples))
    with open(os.path.join(env["SIGNOFF_DIR"], "sine32.txt"), "w") as f:
        f.write("# sample transistor_code model_code model_code_without_noise\n")
        f.writelines("%d %d %d %d\n" % (k, t, m, q) for k, (t, m, q) in enumerate(zip(transistor, model, quiet)))
    report("sndr_transistor_db", spectrum(transistor, cycles)[0])
    report("sndr_model_db", spectrum(model, cycles)[0])
    report("code_difference_max_lsb", max(abs(t - m) for t, m in zip(transistor, model)))
    report("codes_different", sum(1 for t, m in zip(transistor, model) if t != m))
    report("code_difference_quiet_max_lsb", max(abs(t - q) for t, q in zip(transistor, quiet)))
    report("codes_different_quiet", sum(1 for t, q in zip(transistor, quiet) if t != q))
    report("sampling_lead_ns", lead * 1e9)
    report("top_lag_ns", parameters["top_lag_ns"])


def main():
    modes = {"corner": run_corner, "sample": run_sample, "dac": run_dac,
             "linearity": run_linearity, "sine_transistor": run_sine_transistor}
    p = argparse.ArgumentParser(description=__doc__)
    p.add_argument("mode", choices=sorted(modes))
    mode = p.parse_args().mode
    try:
        env = environment()
        parameters = {"temp_c": float(env["SIGNOFF_TEMP"]), "seed": int(env["SIGNOFF_SEED"] or 1)}
        modes[mode](env, parameters)
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print("ERROR model: %s" % error)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
