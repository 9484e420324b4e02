import math
import re
from pathlib import Path

import numpy as np

from . import codes, spice
from .budgets import BOLTZMANN

# HOLD PHASE
START_HZ = 1e3
STOP_HZ = 10e9
POINTS_PER_DECADE = 20
OUTPUT_WINDOW_V = 0.05             # each output must sit this close to vcm in the static phi2 state
LOOP_OHM = 1e9                     # noiseless dc paths of the differential loop and the vcmfb servo
SERVO_GAIN = 100
HOLD_OHM = 1e12                    # noiseless dc path of every chain inner net

# SAMPLED KT/C
# The run starts in the phi2 state, and the first cycle's output sits about
# 0.4 sigma of the solver's residual off the rest. One more cycle is kept.
WARMUP_CYCLES = 2
# The figure takes the gain of the outputs on the sampled inputs, and that gain
# spreads by the residual over the output rms over sqrt(N), 0.7 % at ss with
# 25 cycles and 0.3 % of the output noise. The count is set by the check of the
# input size instead, which reads both inputs at both trnoise points of every
# measured cycle, 100 draws in all.
MEASURED_CYCLES = 25
DRAWS_PER_CYCLE = 4
NOISE_STEP_PS = codes.PERIOD_PS // 2
# trnoise draws a new value every half period from t = 0 and interpolates
# linearly between them. The clock is moved so that a point falls halfway
# into every fall of phi1e, where the summing-node charge is taken, and so
# that phi2 is high at t = 0 for the operating point and .noise. A point right
# at the start of the edge stops ngspice with a time step too small.
SHIFT_PS = codes.INPUT_PS + codes.EDGE_PS // 2 - NOISE_STEP_PS
GRID_PS = 250
INPUT_TOLERANCE = 0.3              # sampled input rms against its size, 4 sigma of 100 draws
DRAW_MATCH = 1e-6                  # input against the difference of its two draws, as a share of the size
RESIDUAL_LIMIT = 0.1               # output rms that the sampled inputs leave unexplained
MAX_STEP_PS = codes.MAX_STEP_PS
# KLU is left out here, because with it these decks stall after the operating point.
OPTIONS = "method=gear reltol=3e-3 trtol=40 rshunt=1e12"

# The deck that this one replaced, kept to hold it to that deck. It reads the
# difference of the inputs once a cycle after a warm-up of 40 cycles.
REFERENCE_WARMUP_CYCLES = codes.WARMUP_CYCLES
REFERENCE_MEASURED_CYCLES = 100

SAMPLES = "noise_samples.txt"
_HEADER = ("out_p", "out_n", "vcm", "input_rms", "hold")
FIELDS = (*codes.FIELDS, "draw_p", "draw_n", "late_p", "late_n", "late_time")
REFERENCE_FIELDS = codes.FIELDS


class NoiseError(ValueError):
    pass


def input_coefficient(ca_f, cx_f, summing_f):
    """Size of each input's trnoise over sqrt(T).

    The sampled charge on a summing node has the variance k T (Ca + Cx + Cp),
    and an input voltage reaches it through Ca + Cx.
    """
    if not (ca_f > cx_f >= 0 and summing_f >= 0):
        raise NoiseError(f"kT/C needs Ca > Cx >= 0 and Cp >= 0, got Ca = {ca_f:g}, Cx = {cx_f:g}, Cp = {summing_f:g}")
    return math.sqrt(BOLTZMANN * (ca_f + cx_f + summing_f)) / (ca_f + cx_f)


def sampled_output_rms(ca_f, cx_f, summing_f, temperature_k):
    """Differential output noise of the charge sampled on both summing nodes."""
    if not (ca_f > cx_f >= 0 and summing_f >= 0 and temperature_k > 0):
        raise NoiseError("sampled noise needs Ca > Cx >= 0, Cp >= 0 and T > 0")
    return math.sqrt(2 * BOLTZMANN * temperature_k * (ca_f + cx_f + summing_f)) / (ca_f - cx_f)


def _clock(old_delay_ps):
    return (old_delay_ps - SHIFT_PS) % codes.PERIOD_PS


def sample_times(cycle):
    """Input and output sampling instants of one cycle on the moved clock, in ps."""
    start = cycle * codes.PERIOD_PS
    return start + codes.INPUT_PS + codes.EDGE_PS // 2 - SHIFT_PS, start + codes.SAMPLE_PS - SHIFT_PS


def late_time(cycle):
    """The trnoise point half a period after the input sample, in ps."""
    return sample_times(cycle)[0] + NOISE_STEP_PS


def deck(row, vcmx_v, ports, coefficient, inner_nets, title="clindb noise bench of vga_fine"):
    """Static phi2 .noise and the sampled-noise transient at one code.

    row is (code, bits, sel1, sel2) with bits in the order of the ports b0, b1, ...
    """
    return _deck(row, vcmx_v, ports, coefficient, inner_nets, title, WARMUP_CYCLES + MEASURED_CYCLES, True)


def reference_deck(row, vcmx_v, ports, coefficient, inner_nets, title="clindb noise bench of vga_fine"):
    """The deck that this one replaced, with 140 cycles and the input difference read once a cycle."""
    return _deck(row, vcmx_v, ports, coefficient, inner_nets, title,
                 REFERENCE_WARMUP_CYCLES + REFERENCE_MEASURED_CYCLES, False)


def _deck(row, vcmx_v, ports, coefficient, inner_nets, title, cycles, draws):
    code, word, sel1, sel2 = row
    if not (coefficient > 0 and math.isfinite(coefficient)):
        raise NoiseError(f"the trnoise size {coefficient!r} is not a positive number")
    bits = [name for name in ports if re.fullmatch(r"b\d+", name)]
    if len(bits) != len(word):
        raise NoiseError(f"code {code} has {len(word)} bits, the stage {len(bits)}")
    levels = dict(zip(bits, word)) | {"sel1": sel1, "sel2": sel2}
    stop_ps = sample_times(cycles - 1)[1] + codes.EDGE_PS
    phi2_fall = _clock(codes.SAMPLE_PS)
    phi2_low = codes.PERIOD_PS - codes.HIGH_PS - 2 * codes.EDGE_PS

    lines = [
        f"{title}, code {code}",
        "* generated by clindb stage from the code table and the capacitor sizes, do not edit",
        f".param vcm={codes.VCM_V:g} vcmx={vcmx_v:g}",
        f".options {OPTIONS}",
        "",
        *codes.supply_lines(),
        "",
        "* CLOCKS",
        "* phi2 is high at t = 0, so the operating point is the static phi2 state",
        f"vphi1 phi1 0 {codes.pulse(_clock(0), codes.HIGH_PS)}",
        f"vphi1e phi1e 0 {codes.pulse(_clock(0), codes.HIGH_PS - codes.EARLY_PS)}",
        f"vphi2 phi2 0 pulse({{vdd}} 0 {phi2_fall}p {codes.EDGE_PS}p {codes.EDGE_PS}p {phi2_low}p "
        f"{codes.PERIOD_PS}p)",
        "",
        "* CODE",
    ]
    lines += [f"v{name} {name} 0 {'{vdd}' if level else '0'}" for name, level in levels.items() if name in ports]
    lines += [
        "",
        "* SAMPLED KT/C",
        "* The size follows the temperature of the run through temper.",
        f"vnoisep noisep 0 dc 0 trnoise(1 {NOISE_STEP_PS}p 0 0)",
        f"vnoisen noisen 0 dc 0 trnoise(1 {NOISE_STEP_PS}p 0 0)",
        f"binp inp 0 v = {{vcm}} + {coefficient:.9g}*sqrt(temper + 273.15)*v(noisep)",
        f"binn inn 0 v = {{vcm}} + {coefficient:.9g}*sqrt(temper + 273.15)*v(noisen)",
        "btemp kelvin 0 v = temper + 273.15",
        "rtemp kelvin 0 1k noisy=0",
        "vnref nref 0 dc 0 ac 1",
        "rnref nref 0 1k noisy=0",
        "",
        "* STAGE",
        "xdut " + " ".join("0" if name == "vss" else name for name in ports) + " vga_fine",
        f"clp outp 0 {codes.LOAD_F:g}",
        f"cln outn 0 {codes.LOAD_F:g}",
        "",
        "* DC LOOP",
        "* Each output reaches its own summing node, as Ca does in phi2, with the level shift to vcmx.",
        "vshiftp feedp outp {vcmx - vcm}",
        "vshiftn feedn outn {vcmx - vcm}",
        f"rfeedp feedp xdut.xp {LOOP_OHM:g} noisy=0",
        f"rfeedn feedn xdut.xn {LOOP_OHM:g} noisy=0",
        f"eservo servo 0 vol='v(xdut.vbcm) + {SERVO_GAIN}*((v(outp) + v(outn))/2 - vcm)'",
        f"rservo servo xdut.vcmfb {LOOP_OHM:g} noisy=0",
    ]
    lines += [f"rhold{index} xdut.xcaps.{net} vcm {HOLD_OHM:g} noisy=0" for index, net in enumerate(inner_nets)]
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set numdgt=12",
        "op",
        "let out_p = v(outp)",
        "let out_n = v(outn)",
        "let vcm = v(vcm)",
        f"let input_rms = {coefficient:.9g}*sqrt(2*v(kelvin))",
        f"print out_p out_n vcm input_rms > {SAMPLES}",
        f"noise v(outp,outn) vnref dec {POINTS_PER_DECADE} {START_HZ:g} {STOP_HZ:g}",
        "let hold = onoise_total",
        f"print hold >> {SAMPLES}",
        "save v(outp) v(outn) v(inp) v(inn)" + (" v(vcm)" if draws else ""),
        f"tran {GRID_PS}p {stop_ps}p 0 {MAX_STEP_PS}p",
        "let vod = v(outp) - v(outn)",
        "let vid = v(inp) - v(inn)",
    ]
    if draws:
        lines += ["let dp = v(inp) - v(vcm)", "let dn = v(inn) - v(vcm)", "linearize vod vid dp dn"]
    else:
        lines.append("linearize vod vid")
    lines += [
        "let cycle = 0",
        f"while cycle < {cycles}",
        f"  let read = (cycle*{codes.PERIOD_PS} + {sample_times(0)[0]})/{GRID_PS}",
        f"  let held = (cycle*{codes.PERIOD_PS} + {sample_times(0)[1]})/{GRID_PS}",
        "  let input = vid[read]",
        "  let input_time = time[read]",
        "  let output = vod[held]",
        "  let output_time = time[held]",
    ]
    if draws:
        lines += [
            f"  let late = read + {NOISE_STEP_PS // GRID_PS}",
            "  let draw_p = dp[read]",
            "  let draw_n = dn[read]",
            "  let late_p = dp[late]",
            "  let late_n = dn[late]",
            "  let late_time = time[late]",
        ]
    lines += [
        f"  print {' '.join(FIELDS if draws else REFERENCE_FIELDS)} >> {SAMPLES}",
        "  let cycle = cycle + 1",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# POST-PROCESSING

def parse(text, fields=FIELDS):
    """Operating point, hold-phase noise and the values of fields for every cycle."""
    records = spice.read_records(text, NoiseError, "noise samples")
    names = tuple(name for _, name, _ in records[:len(_HEADER)])
    if names != _HEADER:
        raise NoiseError(f"the noise samples begin with {', '.join(names)}, expected {', '.join(_HEADER)}")
    header = {name: value for _, name, value in records[:len(_HEADER)]}
    rest = records[len(_HEADER):]
    width = len(fields)
    cycles = []
    for first in range(0, len(rest), width):
        group = rest[first:first + width]
        if tuple(name for _, name, _ in group) != fields[:len(group)]:
            raise NoiseError(f"line {group[0][0]} of the noise samples breaks the {', '.join(fields)} order")
        if len(group) < width:
            raise NoiseError("the noise samples end inside a cycle")
        cycles.append(tuple(value for _, _, value in group))
    return header, cycles


def _check_header(header):
    for name, value in header.items():
        if not math.isfinite(value):
            raise NoiseError(f"{name} is {value!r}, so the run failed")
    for name in ("out_p", "out_n"):
        offset = header[name] - header["vcm"]
        if abs(offset) > OUTPUT_WINDOW_V:
            raise NoiseError(f"{name} sits {offset * 1e3:+.2f} mV from vcm in the static phi2 state, more than "
                             f"{OUTPUT_WINDOW_V * 1e3:g} mV, so the loop is not closed at dc")
    if not header["hold"] > 0:
        raise NoiseError(f"the hold-phase noise is {header['hold']!r} V, not above 0")
    if not header["input_rms"] > 0:
        raise NoiseError(f"the sampled-noise size is {header['input_rms']!r} V, not above 0")


def _check_cycles(cycles, expected, draws):
    for index, values in enumerate(cycles):
        cycle, input_v, input_s, output_v, output_s = values[:5]
        if not all(math.isfinite(value) for value in (cycle, input_v, output_v, *values[5:9])):
            raise NoiseError(f"cycle {index} of the samples holds a value that is not finite")
        if cycle != index:
            raise NoiseError(f"sample {index} is numbered cycle {cycle:g}")
        read, held = sample_times(index)
        codes.check_time(index, "input", input_s, read, GRID_PS, NoiseError)
        codes.check_time(index, "output", output_s, held, GRID_PS, NoiseError)
        if draws:
            codes.check_time(index, "late draws", values[9], late_time(index), GRID_PS, NoiseError)
    if len(cycles) != expected:
        raise NoiseError(f"the samples hold {len(cycles)} cycles, expected cycles 0 to {expected - 1}")


def _input_rms(header, measured, draws):
    """The rms of the sampled input difference, from every draw of both inputs or from the inputs alone."""
    if not draws:
        return float(np.std([values[1] for values in measured], ddof=1))
    for values in measured:
        cycle, input_v, draw_p, draw_n = values[0], values[1], values[5], values[6]
        if abs(input_v - (draw_p - draw_n)) > DRAW_MATCH * header["input_rms"]:
            raise NoiseError(f"cycle {cycle:g} reads an input of {input_v * 1e6:.3f} uV, not the difference of its "
                             f"draws {draw_p * 1e6:.3f} and {draw_n * 1e6:.3f} uV")
    pooled = [value for values in measured for value in values[5:9]]
    return float(np.std(pooled, ddof=1)) * math.sqrt(2)


def figures(header, cycles, reference=False):
    """Output noise and its parts from the samples of the deck, or of the reference deck."""
    _check_header(header)
    warmup, count = ((REFERENCE_WARMUP_CYCLES, REFERENCE_MEASURED_CYCLES) if reference
                     else (WARMUP_CYCLES, MEASURED_CYCLES))
    _check_cycles(cycles, warmup + count, not reference)
    measured = cycles[warmup:]
    input_rms = _input_rms(header, measured, not reference)
    if abs(input_rms / header["input_rms"] - 1) > INPUT_TOLERANCE:
        raise NoiseError(f"the sampled inputs have {input_rms * 1e6:.1f} uV rms against a size of "
                         f"{header['input_rms'] * 1e6:.1f} uV, so they were not read on the noise points")

    # ngspice seeds the white noise of trnoise from its process id, so the
    # draws differ from run to run. The sampled part is therefore the gain of
    # the outputs on the sampled inputs times the size, which repeats, and not
    # the spread of the outputs, which moves by 14 % at one sigma over 25 cycles.
    inputs = np.array([values[1] for values in measured])
    outputs = np.array([values[3] for values in measured])
    spread = float(np.std(outputs, ddof=1))
    gain, offset = (float(value) for value in np.polyfit(inputs, outputs, 1))
    residual = float(np.std(outputs - gain * inputs - offset, ddof=2))
    if not residual <= RESIDUAL_LIMIT * spread:
        raise NoiseError(f"the sampled inputs leave {residual * 1e6:.2f} uV of the {spread * 1e6:.2f} uV output rms "
                         "unexplained, so the outputs were not read from the sampled charge")
    sampled = abs(gain) * header["input_rms"]
    total = math.hypot(header["hold"], sampled)
    return {
        "out_mv_rms": total * 1e3,
        "hold_mv_rms": header["hold"] * 1e3,
        "sampled_mv_rms": sampled * 1e3,
        "sampled_gain": gain,
        "sampled_spread_mv_rms": spread * 1e3,
        "residual_uv_rms": residual * 1e6,
        "input_uv_rms": input_rms * 1e6,
        "out_p_offset_mv": (header["out_p"] - header["vcm"]) * 1e3,
        "out_n_offset_mv": (header["out_n"] - header["vcm"]) * 1e3,
    }


def read_run(folder, reference=False):
    """Figures of a run of the deck, or of the reference deck, from the samples in folder."""
    path = Path(folder) / SAMPLES
    if not path.is_file():
        raise NoiseError(f"{path} not found, so the deck wrote no samples")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise NoiseError(f"{path} is not a text file") from None
    return figures(*parse(text, REFERENCE_FIELDS if reference else FIELDS), reference)


def report(folder):
    return [f"{name} = {value!r}" for name, value in read_run(folder).items()]


def main(argv=None):
    import os
    import sys

    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    try:
        lines = report(folder)
    except (NoiseError, OSError) as error:
        print(f"noise: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
