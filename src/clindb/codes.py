import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import linearity
from .caps import MAX_CODES

# CLOCK, IN PS
PERIOD_PS = 125000                 # 8 MS/s
EDGE_PS = 500
GAP_PS = 2000                      # non-overlap, from the end of one edge to the start of the next
EARLY_PS = 1000                    # phi1e falls this much ahead of phi1
HIGH_PS = PERIOD_PS // 2 - GAP_PS - 2 * EDGE_PS    # flat top of phi1 and phi2
PHI2_DELAY_PS = PERIOD_PS // 2
SAMPLE_PS = PERIOD_PS - GAP_PS - EDGE_PS            # phi2 starts to fall here
INPUT_PS = 59000                   # input read at the fall of phi1e
# The input changes sign on the rising edge of phi2, when no plate sees it,
# and a new code is set on the rising edge of phi1, while the summing nodes
# sit on vcmx. Both share the clock's breakpoints, so they add no time points.
SWAP_PS = PHI2_DELAY_PS
BITS_PS = 0
GRID_PS = 500                      # output grid of the transient

# STIMULUS
START_CYCLES = 8                   # at code 0, from the phi1 operating point
ZERO_EVERY = 20                    # a zero-input cycle follows code 0, every 20th code and the last
START_RELEASE_PS = 20000           # vcmfb let go of vbcm, inside phi1 of the first cycle
ZERO_TOLERANCE_V = 1e-3            # input of a signal cycle against +-Vin
# The reading of a zero-input cycle is taken as the offset, so an input left
# on it would shift the gains near it by its own size times the gain.
ZERO_INPUT_TOLERANCE_V = 2e-5
VIN_DIFF_V = 0.45
VCM_V = 1.65
IBIAS_A = 10e-6
LOAD_F = 1e-12
MAX_STEP_PS = 5000
# reltol and trtol are looser than the defaults, which halves the time points.
# The step away from the edges must stay at 5 ns or less. At code 171 the
# output still settles linearly for about 40 ns after slewing, and 10 or 20 ns
# steps ring through that and leave it 0.01 to 0.09 dB off at the end of phi2.
# With 5 ns steps code 171 lies within 3e-4 dB of a run at reltol = 1e-3 and
# 2 ns steps at tt.
# rshunt gives the floating plates and chain nodes a DC path of 1 Tohm for the
# operating point. The KLU solver takes a quarter off a run and gives the same
# figures within 1e-8.
OPTIONS = "method=gear reltol=3e-3 trtol=40 rshunt=1e12 klu"

SAMPLES = "codes_samples.txt"
_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIELDS = ("cycle", "input", "input_time", "output", "output_time")
_LINE = re.compile(rf"^({'|'.join(FIELDS)})\s*=\s*({_NUMBER})$")
_HEADER = re.compile(rf"^codes\s*=\s*({_NUMBER})$")


class CodesError(ValueError):
    pass


def sample_times(cycle):
    """Input and output sampling instants of one cycle, in ps."""
    start = cycle * PERIOD_PS
    return start + INPUT_PS, start + SAMPLE_PS


def check_time(cycle, what, found_s, intended_ps, grid_ps, error):
    """Refuse a sample taken more than half a grid step from its instant."""
    if not abs(found_s * 1e12 - intended_ps) <= grid_ps / 2:
        raise error(f"cycle {cycle} took the {what} at {found_s * 1e9:.4f} ns, {intended_ps * 1e-3:.4f} ns "
                    f"intended, more than half the {grid_ps} ps grid apart")


def plan(codes):
    """(code, input level) of every cycle, with the level +1, -1 or 0.

    The input sign alternates from cycle to cycle through the start and the
    codes, and a zero-input cycle after a code gives the offset there.
    """
    cycles = [(0, 1 if cycle % 2 == 0 else -1) for cycle in range(START_CYCLES)]
    sign = 1
    for code in range(codes + 1):
        cycles.append((code, sign))
        sign = -sign
        if code % ZERO_EVERY == 0 or code == codes:
            cycles.append((code, 0))
    return cycles


def cycle_count(codes):
    return len(plan(codes))


# DECK

def pulse(delay_ps, high_ps):
    return (f"pulse(0 {{vdd}} {delay_ps}p {EDGE_PS}p {EDGE_PS}p {high_ps}p {PERIOD_PS}p)")


def high_first(high_ps):
    """A phase that is high at t = 0 and falls after high_ps, the same as pulse(0, high_ps) from its first rise on."""
    low_ps = PERIOD_PS - 2 * EDGE_PS - high_ps
    return f"pulse({{vdd}} 0 {EDGE_PS + high_ps}p {EDGE_PS}p {EDGE_PS}p {low_ps}p {PERIOD_PS}p)"


def start_lines(instance="xdut"):
    """The phi1 clocks and the vcmfb hold of a transient that starts from the phi1 operating point."""
    return [
        "* START",
        "* The operating point is the phi1 state with vcmfb on vbcm, so the",
        "* common-mode loop starts close to its own level.",
        f"vstart start 0 pwl(0 {{vdd}} {START_RELEASE_PS}p {{vdd}} {START_RELEASE_PS + EDGE_PS}p 0)",
        f"sstart {instance}.vcmfb {instance}.vbcm start 0 hold",
        ".model hold sw vt={vdd/2} vh=0 ron=1k roff=1e15",
    ]


def _pwl(values, times_ps, level):
    """PWL lines of a control that takes values[i] from times_ps[i] on."""
    points = [(0, values[0])]
    for index in range(1, len(values)):
        if values[index] != values[index - 1]:
            points += [(times_ps[index], values[index - 1]), (times_ps[index] + EDGE_PS, values[index])]
    pairs = [f"{time}p {level(value)}" for time, value in points]
    return ["+ " + " ".join(pairs[first:first + 6]) for first in range(0, len(pairs), 6)]


def _check_table(table):
    codes = [row[0] for row in table]
    if codes != list(range(len(codes))) or len(codes) < linearity.MIN_CODES + 1:
        raise CodesError(f"the code table must run from 0 in steps of 1, got {codes[:3]}... ({len(codes)} rows)")


def deck(table, vcmx_v, ports, title="clindb codes bench of vga_fine"):
    """Transient deck of every code, one cycle each with the input sign alternating, and the zero-input cycles.

    table rows are (code, bits, sel1, sel2) with bits in the order of the
    ports b0, b1, ...
    """
    _check_table(table)
    cycles = plan(len(table) - 1)
    stop_ps = len(cycles) * PERIOD_PS
    bits = [name for name in ports if re.fullmatch(r"b\d+", name)]
    selects = [name for name in ports if name in ("sel1", "sel2")]
    half = VIN_DIFF_V / 2

    # The input of a cycle is set at the rise of phi2 in the cycle before,
    # and its code at the rise of phi1.
    levels = [level for _, level in cycles]
    swaps = [0] + [(cycle - 1) * PERIOD_PS + SWAP_PS for cycle in range(1, len(cycles))]
    starts = [cycle * PERIOD_PS + BITS_PS for cycle in range(len(cycles))]
    rows = [table[code] for code, _ in cycles]

    def side(sign):
        return lambda level: f"{{vcm {'+' if sign * level > 0 else '-'} {half:g}}}" if level else "{vcm}"

    lines = [
        *_head(title, len(table), vcmx_v),
        f"vphi1 phi1 0 {high_first(HIGH_PS)}",
        f"vphi1e phi1e 0 {high_first(HIGH_PS - EARLY_PS)}",
        f"vphi2 phi2 0 {pulse(PHI2_DELAY_PS, HIGH_PS)}",
        "",
        *start_lines(),
        "",
        "* INPUT",
        "* +Vin and -Vin in turn, and 0 in the cycle after code 0, every",
        f"* {ZERO_EVERY}th code and the last",
        "vinp inp 0 pwl(", *_pwl(levels, swaps, side(1)), "+ )",
        "vinn inn 0 pwl(", *_pwl(levels, swaps, side(-1)), "+ )",
        "",
        "* CODE",
    ]
    for position, name in enumerate(bits):
        lines += [f"v{name} {name} 0 pwl(", *_pwl([row[1][position] for row in rows], starts, _rail), "+ )"]
    for index, name in enumerate(selects):
        lines += [f"v{name} {name} 0 pwl(", *_pwl([row[2 + index] for row in rows], starts, _rail), "+ )"]
    lines += _stage_and_control(ports, len(table) - 1, len(cycles), stop_ps)
    return "\n".join(lines) + "\n"


def _head(title, codes, vcmx_v):
    return [
        f"{title}, {codes} codes at {1e12 / PERIOD_PS / 1e6:g} MS/s",
        "* generated by clindb stage from the code table, do not edit",
        f".param vcm={VCM_V:g} vcmx={vcmx_v:g}",
        f".options {OPTIONS}",
        "",
        *supply_lines(),
        "",
        "* CLOCKS",
    ]


def supply_lines():
    return ["* SUPPLY AND BIAS", "vdd vdd 0 {vdd}", "vvcm vcm 0 {vcm}", "vvcmx vcmx 0 {vcmx}",
            f"ib vdd ibias {IBIAS_A:g}"]


def _rail(level):
    return "{vdd}" if level else "0"


def _stage_and_control(ports, last_code, cycles, stop_ps):
    return [
        "",
        "* STAGE",
        "xdut " + " ".join("0" if name == "vss" else name for name in ports) + " vga_fine",
        f"clp outp 0 {LOAD_F:g}",
        f"cln outn 0 {LOAD_F:g}",
        "",
        ".control",
        "set num_threads=1",
        "set numdgt=12",
        "save v(outp) v(outn) v(inp) v(inn) v(xdut.xp) v(xdut.xn)",
        f"tran {GRID_PS}p {stop_ps}p 0 {MAX_STEP_PS}p",
        "let vod = v(outp) - v(outn)",
        "let vid = v(inp) - v(inn)",
        "let outcm = (v(outp) + v(outn))/2",
        "let sumcm = (v(xdut.xp) + v(xdut.xn))/2",
        "linearize vod vid outcm sumcm",
        f"let codes = {last_code}",
        f"print codes > {SAMPLES}",
        "let cycle = 0",
        f"while cycle < {cycles}",
        f"  let read = (cycle*{PERIOD_PS} + {INPUT_PS})/{GRID_PS}",
        f"  let held = (cycle*{PERIOD_PS} + {SAMPLE_PS})/{GRID_PS}",
        "  let input = vid[read]",
        "  let input_time = time[read]",
        "  let output = vod[held]",
        "  let output_time = time[held]",
        f"  print {' '.join(FIELDS)} >> {SAMPLES}",
        "  let cycle = cycle + 1",
        "end",
        f"let last = ({cycles - 1}*{PERIOD_PS} + {SAMPLE_PS})/{GRID_PS}",
        "let out_cm_v = outcm[last]",
        "let summing_cm_v = sumcm[last]",
        "let common_mode_time = time[last]",
        "print out_cm_v summing_cm_v common_mode_time",
        ".endc",
        ".end",
    ]


# POST-PROCESSING

@dataclass(frozen=True)
class Sample:
    cycle: int
    input_v: float                 # differential, at the fall of phi1e
    output_v: float                # differential, at the end of phi2
    input_time_s: float
    output_time_s: float


def parse(text):
    """Last code and the samples of every cycle, in the order the deck wrote them."""
    lines = [(number, raw.strip()) for number, raw in enumerate(text.splitlines(), 1) if raw.strip()]
    if not lines:
        raise CodesError("the samples file is empty")
    header = _HEADER.match(lines[0][1])
    if header is None:
        raise CodesError(f"the samples file does not begin with the number of codes: {lines[0][1]!r}")
    codes = float(header.group(1))
    if not (math.isfinite(codes) and codes == int(codes) and linearity.MIN_CODES <= codes <= MAX_CODES):
        raise CodesError(f"number of codes {header.group(1)} is not a whole number from {linearity.MIN_CODES} "
                         f"to {MAX_CODES}")
    samples, pending = [], {}
    for number, line in lines[1:]:
        match = _LINE.match(line)
        if match is None:
            raise CodesError(f"unparsed line {number} of the samples: {line!r}")
        name, value = match.group(1), float(match.group(2))
        if name != FIELDS[len(pending)]:
            raise CodesError(f"line {number} of the samples breaks the {', '.join(FIELDS)} order")
        pending[name] = value
        if len(pending) == len(FIELDS):
            if pending["cycle"] != round(pending["cycle"]):
                raise CodesError(f"cycle number {pending['cycle']} on line {number} is not whole")
            samples.append(Sample(int(round(pending["cycle"])), pending["input"], pending["output"],
                                  pending["input_time"], pending["output_time"]))
            pending = {}
    if pending:
        raise CodesError("the samples end inside a cycle")
    return int(codes), samples


def _check_cycles(samples, expected, counts):
    found = [sample.cycle for sample in samples]
    if found != list(range(expected)):
        raise CodesError(f"the samples hold {len(samples)} cycles, expected cycles 0 to {expected - 1} ({counts})")
    for sample in samples:
        read, held = sample_times(sample.cycle)
        check_time(sample.cycle, "input", sample.input_time_s, read, GRID_PS, CodesError)
        check_time(sample.cycle, "output", sample.output_time_s, held, GRID_PS, CodesError)


def _check_sample(sample, code, level, vin_v, tolerance_v):
    if not (math.isfinite(sample.input_v) and math.isfinite(sample.output_v)):
        raise CodesError(f"cycle {sample.cycle} (code {code}) holds a value that is not finite")
    if abs(sample.input_v - level * vin_v) > tolerance_v:
        raise CodesError(f"cycle {sample.cycle} (code {code}) read {sample.input_v:.4f} V at the input, "
                         f"expected {level * vin_v:+.4f} V")


def gains(samples, codes, vin_v=VIN_DIFF_V, tolerance_v=ZERO_TOLERANCE_V):
    """Gain in dB of codes 0 to codes, each from its one cycle less the offset of the zero-input cycles.

    The offset between two zero-input cycles is interpolated linearly in
    the code.
    """
    cycles = plan(codes)
    _check_cycles(samples, len(cycles), f"{START_CYCLES} at the start, one a code and the zero-input cycles")
    signal, offsets = {}, {}
    for sample, (code, level) in list(zip(samples, cycles))[START_CYCLES:]:
        _check_sample(sample, code, level, vin_v, tolerance_v)
        if not level and not abs(sample.input_v) <= ZERO_INPUT_TOLERANCE_V:
            raise CodesError(f"cycle {sample.cycle} (code {code}) read {sample.input_v * 1e6:.2f} uV at the input "
                             f"of a zero-input cycle, more than {ZERO_INPUT_TOLERANCE_V * 1e6:g} uV")
        if level:
            signal[code] = sample
        else:
            offsets[code] = sample.output_v
    anchors = sorted(offsets)
    offset = np.interp(np.arange(codes + 1), anchors, [offsets[code] for code in anchors])

    result = []
    for code in range(codes + 1):
        ratio = (signal[code].output_v - offset[code]) / signal[code].input_v
        if not ratio > 0:
            raise CodesError(f"code {code} has a gain of {ratio:.4g}, not above 0")
        result.append(20.0 * math.log10(ratio))
    return result


def figures(gains_db):
    lin = linearity.analyse(gains_db)
    out = lin.figures()
    out["gain_first_db"] = float(lin.gains_db[0])
    out["gain_last_db"] = float(lin.gains_db[-1])
    return out


PRINTED = ("span_db", "step_min_db", "dnl_lsb", "inl_lsb", "step_min_code", "dnl_code", "inl_code",
           "dnl_min_lsb", "dnl_max_lsb", "gain_first_db", "gain_last_db")


def report(folder):
    path = Path(folder) / SAMPLES
    if not path.is_file():
        raise CodesError(f"{path} not found, so the deck wrote no samples")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise CodesError(f"{path} is not a text file") from None
    codes, samples = parse(text)
    values = figures(gains(samples, codes))
    return [f"{name} = {values[name]!r}" for name in PRINTED]


def main(argv=None):
    import os
    import sys

    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    try:
        lines = report(folder)
    except (CodesError, linearity.LinearityError, OSError) as error:
        print(f"codes: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


# TWO-CYCLE REFERENCE
# The bench before the one-cycle bench: 40 cycles of warm-up from the
# operating point with every phase low, then +Vin and -Vin at each code, the
# offset cancelled by their difference. It is kept to hold the one-cycle
# bench to it.

WARMUP_CYCLES = 40                 # also the warm-up of the settle and noise benches
CYCLES_PER_CODE = 2


def reference_cycle_count(codes):
    return WARMUP_CYCLES + CYCLES_PER_CODE * (codes + 1)


def reference_deck(table, vcmx_v, ports, title="clindb codes bench of vga_fine"):
    _check_table(table)
    cycles = reference_cycle_count(len(table) - 1)
    half = VIN_DIFF_V / 2
    times = [0] + [(WARMUP_CYCLES + CYCLES_PER_CODE * index) * PERIOD_PS + BITS_PS for index in range(1, len(table))]
    lines = [
        *_head(title, len(table), vcmx_v),
        f"vphi1 phi1 0 {pulse(0, HIGH_PS)}",
        f"vphi1e phi1e 0 {pulse(0, HIGH_PS - EARLY_PS)}",
        f"vphi2 phi2 0 {pulse(PHI2_DELAY_PS, HIGH_PS)}",
        "",
        "* INPUT",
        "* +Vin in even cycles and -Vin in odd ones, swapped in phi2",
        f"vinp inp 0 pulse({{vcm + {half:g}}} {{vcm - {half:g}}} {SWAP_PS}p {EDGE_PS}p {EDGE_PS}p "
        f"{PERIOD_PS - EDGE_PS}p {2 * PERIOD_PS}p)",
        f"vinn inn 0 pulse({{vcm - {half:g}}} {{vcm + {half:g}}} {SWAP_PS}p {EDGE_PS}p {EDGE_PS}p "
        f"{PERIOD_PS - EDGE_PS}p {2 * PERIOD_PS}p)",
        "",
        "* CODE",
    ]
    bits = [name for name in ports if re.fullmatch(r"b\d+", name)]
    selects = [name for name in ports if name in ("sel1", "sel2")]
    for position, name in enumerate(bits):
        lines += [f"v{name} {name} 0 pwl(", *_pwl([row[1][position] for row in table], times, _rail), "+ )"]
    for index, name in enumerate(selects):
        lines += [f"v{name} {name} 0 pwl(", *_pwl([row[2 + index] for row in table], times, _rail), "+ )"]
    lines += _stage_and_control(ports, len(table) - 1, cycles, cycles * PERIOD_PS)
    return "\n".join(lines) + "\n"


def reference_gains(samples, codes, vin_v=VIN_DIFF_V, tolerance_v=ZERO_TOLERANCE_V):
    """Gain in dB of codes 0 to codes, from the two cycles after the warm-up that belong to each code."""
    _check_cycles(samples, reference_cycle_count(codes),
                  f"{WARMUP_CYCLES} of warm-up and {CYCLES_PER_CODE} per code")
    result = []
    for code in range(codes + 1):
        plus, minus = samples[WARMUP_CYCLES + CYCLES_PER_CODE * code:][:CYCLES_PER_CODE]
        _check_sample(plus, code, 1, vin_v, tolerance_v)
        _check_sample(minus, code, -1, vin_v, tolerance_v)
        ratio = (plus.output_v - minus.output_v) / (plus.input_v - minus.input_v)
        if not ratio > 0:
            raise CodesError(f"code {code} has a gain of {ratio:.4g}, not above 0")
        result.append(20.0 * math.log10(ratio))
    return result


# SCHEMATIC RUN

TIMEOUT_S = 600.0


def read_run(folder, log, reference=False):
    """Gains in dB and printed common modes of a run of the deck in folder, with its ngspice log."""
    printed = {}
    for name in ("out_cm_v", "summing_cm_v", "common_mode_time"):
        match = re.search(rf"^{name}\s*=\s*({_NUMBER})\s*$", log, re.MULTILINE)
        if match is None:
            raise CodesError(f"the codes log prints no {name}")
        printed[name] = float(match.group(1))
    path = Path(folder) / SAMPLES
    if not path.is_file():
        raise CodesError(f"{path} not found, so the deck wrote no samples")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise CodesError(f"{path} is not a text file") from None
    codes, samples = parse(text)
    if reference:
        result, last = reference_gains(samples, codes), reference_cycle_count(codes) - 1
    else:
        result, last = gains(samples, codes), cycle_count(codes) - 1
    check_time(last, "common modes", printed.pop("common_mode_time"), sample_times(last)[1], GRID_PS, CodesError)
    return result, printed


def run_schematic(bench_text, netlists, folder, kit_dir, corner="tt", vdd_v=3.3, temperature_c=27.0,
                  ngspice="ngspice", timeout=TIMEOUT_S, sample=None, rescap=None, reference=False):
    """Run the codes bench at one corner, or on one mismatch sample, and return (gains in dB, printed common modes)."""
    from . import spice

    folder = Path(folder)
    (folder / SAMPLES).unlink(missing_ok=True)
    log = spice.run_bench(bench_text, "codes", netlists, folder, kit_dir, CodesError, corner, vdd_v, temperature_c,
                          ngspice, timeout, sample, rescap)
    return read_run(folder, log, reference)
