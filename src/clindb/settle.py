import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import codes, spice
from .budgets import ACCURACY_BITS

# STIMULUS
WARMUP_CYCLES = 2                  # at code 0 from the phi1 operating point, ahead of the first block
SETTLING_CYCLES = 2                # after each code change, not measured
MEASURED_CYCLES = 2                # +Vin and then -Vin
CYCLES_PER_CODE = SETTLING_CYCLES + MEASURED_CYCLES
REFERENCE_WARMUP_CYCLES = codes.WARMUP_CYCLES     # from every phase low, in the deck that this one replaced
FULL_SCALE_V = 1.0                 # differential output of a full-scale hold, half of 2 Vpp
SWING_VPP_DIFF = 2.0
LSB_V = SWING_VPP_DIFF / 2 ** ACCURACY_BITS
FULL_SCALE_TOLERANCE = 0.02        # the stage and its ideal copy must land within 2 % of full scale
INPUT_MATCH = 1e-3                 # +Vin and -Vin of a code, against their difference

# SAMPLE INSTANTS, IN PS FROM THE START OF A CYCLE
# The summing nodes are read at the start of the fall of phi1e, while they still
# sit on vcmx. Right after the switch opens they swing by millivolts for about a
# nanosecond, and a reading there moves by 0.1 LSB with the solver's tolerances.
INPUT_PS = codes.INPUT_PS          # input, summing nodes and pair drains
HELD_PS = codes.SAMPLE_PS          # the same at the end of phi2, with the outputs
DRIFT_PS = 20000                   # the ideal copy is read again this long before the end of phi2
IDEAL_DRIFT_LSB = 0.05             # largest move of the ideal copy over the last DRIFT_PS of phi2
DRAINS = ("xdut.xota.dn", "xdut.xota.dp")          # drains of the pair devices under xp and xn

# START
SERVO_GAIN = 100                   # of the vcmfb servo that holds the output common mode for the operating point
SERVO_OHM = 1e9

# IDEAL AMPLIFIER
IDEAL_GAIN = 1e6
IDEAL_GBW_HZ = 100e6
IDEAL_GM_S = 1e-3

# The step sets the error that is left at the end of the hold. At ss, 2 ns
# steps read the error at code 171 5 % low against a run at reltol = 1e-4 and
# 0.5 ns steps, and 1 ns steps agree within 0.5 %.
MAX_STEP_PS = 1000
# KLU is left out here, because with it these decks stall after the operating point.
OPTIONS = "method=gear reltol=3e-3 trtol=40 rshunt=1e12"

SAMPLES = "settle_samples.txt"
REFERENCE_CELL = "vga_fine_ideal"
AMPLIFIER_CELL = "ideal_amp"
_FIELDS = ("cycle", "code", "beta", "miller", "input_time", "input", "charge", "drain_charge", "held_time",
           "summing", "drain", "output", "reference", "early_time", "early")
_TIMES = {"input_time": INPUT_PS, "held_time": HELD_PS, "early_time": HELD_PS - DRIFT_PS}


class SettleError(ValueError):
    pass


def cycle_count(codes_measured, warmup=WARMUP_CYCLES):
    return warmup + CYCLES_PER_CODE * codes_measured


def ideal_amplifier():
    """Single-pole VCVS of gain IDEAL_GAIN in the pinout of vga_ota."""
    resistance = IDEAL_GAIN / IDEAL_GM_S
    capacitance = IDEAL_GM_S / (2 * math.pi * IDEAL_GBW_HZ)
    return "\n".join([
        f".subckt {AMPLIFIER_CELL} inp inn outp outn vcmfb vbcm ibias vdd vss",
        f"gint vss int inp inn {IDEAL_GM_S:g}",
        f"rint int vss {resistance:g}",
        f"cint int vss {capacitance:.6g}",
        "vmid mid vss {vcm}",
        "eoutp outp mid int vss 0.5",
        "eoutn outn mid int vss -0.5",
        "* Cs is refreshed to 0 V, so vcmfb sits on the output common mode",
        "vbias vbcm vss {vcm}",
        "rbias ibias vss 100k",
        f".ends {AMPLIFIER_CELL}",
    ]) + "\n"


def _clocks(started):
    """The clock sources, and where the run is started, the holds on vcmfb for the phi1 operating point."""
    if not started:
        return [f"vphi1 phi1 0 {codes.pulse(0, codes.HIGH_PS)}",
                f"vphi1e phi1e 0 {codes.pulse(0, codes.HIGH_PS - codes.EARLY_PS)}",
                f"vphi2 phi2 0 {codes.pulse(codes.PHI2_DELAY_PS, codes.HIGH_PS)}"]
    release = codes.START_RELEASE_PS
    return [
        f"vphi1 phi1 0 {codes.high_first(codes.HIGH_PS)}",
        f"vphi1e phi1e 0 {codes.high_first(codes.HIGH_PS - codes.EARLY_PS)}",
        f"vphi2 phi2 0 {codes.pulse(codes.PHI2_DELAY_PS, codes.HIGH_PS)}",
        "",
        "* START",
        "* For the operating point a servo on vcmfb puts the output common mode on",
        "* vcm, and it lets go inside the first phi1. A hold of vcmfb on vbcm leaves",
        "* the output common mode 0.5 V high at ss, and code 0 then takes 14 cycles",
        "* to come within 0.005 LSB of its settled figure.",
        f"vstart start 0 pwl(0 {{vdd}} {release}p {{vdd}} {release + codes.EDGE_PS}p 0)",
        f"eservo servo 0 vol='v(xdut.vbcm) + {SERVO_GAIN}*((v(outp) + v(outn))/2 - vcm)'",
        "* The servo acts through 1 Gohm, or its loop rings in the first 20 ns at ff.",
        f"rservo servo servoheld {SERVO_OHM:g}",
        "sstart xdut.vcmfb servoheld start 0 hold",
        "* vcmfb of the ideal copy drives nothing and settles on its vbcm source.",
        "sstartref xref.vcmfb xref.vbcm start 0 hold",
        ".model hold sw vt={vdd/2} vh=0 ron=1k roff=1e15",
    ]


def _levels(values, start_cycle):
    """PWL of a static control, one value per block of CYCLES_PER_CODE cycles."""
    points = [(0, values[0])]
    for index in range(1, len(values)):
        if values[index] != values[index - 1]:
            time = (start_cycle + CYCLES_PER_CODE * index) * codes.PERIOD_PS + codes.BITS_PS
            points += [(time, values[index - 1]), (time + codes.EDGE_PS, values[index])]
    pairs = [f"{time}p {'{vdd}' if level else '0'}" for time, level in points]
    return ["+ " + " ".join(pairs[first:first + 6]) for first in range(0, len(pairs), 6)]


def _input(node, sign, amplitudes):
    """PWL of one input: +amplitude/2 in even cycles, -amplitude/2 in odd ones, swapped at the rise of phi2."""
    points = []
    for cycle, amplitude in enumerate(amplitudes):
        value = sign * (1 if cycle % 2 == 0 else -1) * amplitude / 2
        if cycle:
            swap = (cycle - 1) * codes.PERIOD_PS + codes.SWAP_PS
            points += [(swap, previous), (swap + codes.EDGE_PS, value)]
        else:
            points.append((0, value))
        previous = value
    pairs = [f"{time}p {{vcm{value:+.9g}}}" for time, value in points]
    lines = [f"v{node} {node} 0 pwl("]
    lines += ["+ " + " ".join(pairs[first:first + 4]) for first in range(0, len(pairs), 4)]
    return lines + ["+ )"]


def deck(rows, vcmx_v, ports, reference_netlist, title="clindb settle bench of vga_fine"):
    """Transient deck of the stage and its ideal copy at each code of rows, full scale of each sign.

    rows are (code, bits, sel1, sel2, gain, beta, miller) with bits in the
    order of the ports b0, b1, ..., the gain as a ratio, beta the hold
    feedback factor of the code and miller the gate-drain capacitance of one
    pair device over Ca - Cx. The run starts from the phi1 operating point.
    """
    return _deck(rows, vcmx_v, ports, reference_netlist, title, WARMUP_CYCLES, True)


def reference_deck(rows, vcmx_v, ports, reference_netlist, title="clindb settle bench of vga_fine"):
    """The deck that the started deck replaced, with every phase low at the operating point and a longer warm-up."""
    return _deck(rows, vcmx_v, ports, reference_netlist, title, REFERENCE_WARMUP_CYCLES, False)


def _deck(rows, vcmx_v, ports, reference_netlist, title, warmup, started):
    if len(rows) < 2 or rows[0][0] != 0:
        raise SettleError(f"the settle bench needs code 0 and at least one more code, got {[r[0] for r in rows]}")
    for row in rows:
        if not row[4] >= 1.0:
            raise SettleError(f"code {row[0]} has a gain of {row[4]:g}, below 1")
        if not 0 < row[5] <= 1:
            raise SettleError(f"code {row[0]} has a feedback factor of {row[5]:g}, outside (0, 1]")
        if not 0 <= row[6] < 1:
            raise SettleError(f"code {row[0]} has a gate-drain share of {row[6]:g}, outside [0, 1)")
    bits = [name for name in ports if re.fullmatch(r"b\d+", name)]
    for row in rows:
        if len(row[1]) != len(bits):
            raise SettleError(f"code {row[0]} has {len(row[1])} bits, the stage {len(bits)}")
    cycles = cycle_count(len(rows), warmup)
    stop_ps = cycles * codes.PERIOD_PS
    first = warmup
    selects = [name for name in ports if name in ("sel1", "sel2")]

    amplitudes = [FULL_SCALE_V / rows[0][4]] * first
    block_rows = []
    for row in rows:
        amplitudes += [FULL_SCALE_V / row[4]] * CYCLES_PER_CODE
        block_rows += [row] * CYCLES_PER_CODE

    lines = [
        f"{title}, codes {' and '.join(str(row[0]) for row in rows)} at {1e12 / codes.PERIOD_PS / 1e6:g} MS/s",
        "* generated by clindb stage from the code table and the stage netlist, do not edit",
        f".param vcm={codes.VCM_V:g} vcmx={vcmx_v:g}",
        f".options {OPTIONS}",
        "",
        "* SUPPLY AND BIAS",
        "vdd vdd 0 {vdd}",
        "vddi vddi 0 {vdd}",
        "vvcm vcm 0 {vcm}",
        "vvcmx vcmx 0 {vcmx}",
        f"ib vdd ibias {codes.IBIAS_A:g}",
        "",
        "* CLOCKS",
        *_clocks(started),
        "",
        "* INPUT",
        "* full scale of the code, +Vin in even cycles and -Vin in odd ones",
        *_input("inp", 1, amplitudes),
        *_input("inn", -1, amplitudes),
        "",
        "* CODE",
    ]
    for position, name in enumerate(bits):
        values = [row[1][position] for row in rows]
        lines += [f"v{name} {name} 0 pwl(", *_levels(values, first), "+ )"]
    for index, name in enumerate(selects):
        values = [row[2 + index] for row in rows]
        lines += [f"v{name} {name} 0 pwl(", *_levels(values, first), "+ )"]

    stage_ports = ["0" if name == "vss" else name for name in ports]
    reference_ports = [{"outp": "outpi", "outn": "outni", "ibias": "ibiasi", "vdd": "vddi"}.get(name, name)
                       for name in stage_ports]
    lines += [
        "",
        "* STAGE AND ITS IDEAL COPY",
        "xdut " + " ".join(stage_ports) + " vga_fine",
        "xref " + " ".join(reference_ports) + f" {REFERENCE_CELL}",
        f"clp outp 0 {codes.LOAD_F:g}",
        f"cln outn 0 {codes.LOAD_F:g}",
        f"clpi outpi 0 {codes.LOAD_F:g}",
        f"clni outni 0 {codes.LOAD_F:g}",
        "",
        "* IDEAL AMPLIFIER",
        ideal_amplifier().rstrip("\n"),
        "",
        "* IDEAL COPY OF THE STAGE",
        reference_netlist.rstrip("\n"),
        "",
        ".control",
        "set num_threads=1",
        "set numdgt=12",
        f"save v(outp) v(outn) v(outpi) v(outni) v(inp) v(inn) v(xdut.xp) v(xdut.xn) v({DRAINS[0]}) v({DRAINS[1]}) "
        "v(vdd) i(vdd)",
        f"tran {codes.GRID_PS}p {stop_ps}p 0 {MAX_STEP_PS}p",
        f"meas tran supply_avg avg i(vdd) from={first * codes.PERIOD_PS}p to={stop_ps}p",
        f"meas tran vdd_avg avg v(vdd) from={first * codes.PERIOD_PS}p to={stop_ps}p",
        "let supply = -supply_avg",
        "let supply_v = vdd_avg",
        f"print supply supply_v > {SAMPLES}",
        "let vod = v(outp) - v(outn)",
        "let vor = v(outpi) - v(outni)",
        "let vid = v(inp) - v(inn)",
        "let vsd = v(xdut.xp) - v(xdut.xn)",
        f"let vdr = v({DRAINS[0]}) - v({DRAINS[1]})",
        "let outcm = (v(outp) + v(outn))/2",
        "let sumcm = (v(xdut.xp) + v(xdut.xn))/2",
        "linearize vod vor vid vsd vdr outcm sumcm",
    ]
    for offset, row in enumerate(block_rows):
        cycle = first + offset
        start = cycle * codes.PERIOD_PS
        read, held, early = ((start + instant) // codes.GRID_PS for instant in _TIMES.values())
        lines += [
            f"let cycle = {cycle}",
            f"let code = {row[0]}",
            f"let beta = {row[5]:.9g}",
            f"let miller = {row[6]:.9g}",
            f"let input_time = time[{read}]",
            f"let input = vid[{read}]",
            f"let charge = vsd[{read}]",
            f"let drain_charge = vdr[{read}]",
            f"let held_time = time[{held}]",
            f"let summing = vsd[{held}]",
            f"let drain = vdr[{held}]",
            f"let output = vod[{held}]",
            f"let reference = vor[{held}]",
            f"let early_time = time[{early}]",
            f"let early = vor[{early}]",
            f"print {' '.join(_FIELDS)} >> {SAMPLES}",
        ]
    last = codes.sample_times(cycles - 1)[1] // codes.GRID_PS
    lines += [
        f"let out_cm_v = outcm[{last}]",
        f"let summing_cm_v = sumcm[{last}]",
        "print out_cm_v summing_cm_v",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# POST-PROCESSING

@dataclass(frozen=True)
class Cycle:
    cycle: int
    code: int
    beta: float                    # hold feedback factor of the code
    miller: float                  # gate-drain capacitance of a pair device over Ca - Cx
    input_v: float                 # differential, at the fall of phi1e
    charge_v: float                # differential summing nodes at the same instant
    drain_charge_v: float          # differential pair drains at the same instant
    summing_v: float               # differential summing nodes at the end of phi2
    drain_v: float                 # differential pair drains at the end of phi2
    output_v: float                # differential, at the end of phi2
    reference_v: float             # the ideal copy at the same instant
    early_v: float                 # the ideal copy DRIFT_PS earlier
    times: tuple = ()              # (name, seconds) of every sample, as the deck read them


def parse(text):
    """Mean supply current and voltage, and the cycles in the order the deck wrote them."""
    records = spice.read_records(text, SettleError, "settle samples")
    names = tuple(name for _, name, _ in records[:2])
    if names != ("supply", "supply_v"):
        raise SettleError(f"the settle samples begin with {', '.join(names)}, expected supply, supply_v")
    supply_a, supply_v = records[0][2], records[1][2]
    rest = records[2:]
    if not rest:
        raise SettleError("the settle samples hold no cycle")
    if len(rest) % len(_FIELDS):
        raise SettleError("the settle samples end inside a cycle")
    cycles = []
    for first in range(0, len(rest), len(_FIELDS)):
        group = rest[first:first + len(_FIELDS)]
        if tuple(name for _, name, _ in group) != _FIELDS:
            raise SettleError(f"line {group[0][0]} of the settle samples breaks the order "
                              f"{', '.join(_FIELDS)}")
        values = {name: value for _, name, value in group}
        for name in ("cycle", "code"):
            if not math.isfinite(values[name]) or values[name] != round(values[name]):
                raise SettleError(f"{name} {values[name]!r} on line {group[0][0]} is not whole")
        cycles.append(Cycle(int(values["cycle"]), int(values["code"]), values["beta"], values["miller"],
                            values["input"], values["charge"], values["drain_charge"], values["summing"],
                            values["drain"], values["output"], values["reference"], values["early"],
                            tuple((name, values[name]) for name in _TIMES)))
    return cycles, supply_a, supply_v


def check_times(cycle):
    """Every sample of a cycle must lie within half a grid step of the instant it stands for."""
    if tuple(name for name, _ in cycle.times) != tuple(_TIMES):
        raise SettleError(f"cycle {cycle.cycle} carries no time for each of its samples")
    for name, found in cycle.times:
        codes.check_time(cycle.cycle, name.removesuffix("_time") + " sample", found,
                         cycle.cycle * codes.PERIOD_PS + _TIMES[name], codes.GRID_PS, SettleError)


def code_errors(cycles, warmup=WARMUP_CYCLES):
    """Settling error of every code from the stage alone, with the ideal copy's figures, in LSB.

    Charge is conserved on a floating summing node from the opening of phi1e
    to the end of phi2, so the output at the end of the hold misses its final
    value by the change of the differential summing-node voltage over the
    hold feedback factor, less the charge that the pair's gate-drain
    capacitance takes as the drains move. Every figure comes from the last
    +Vin and -Vin cycles of the code, in the order of the codes.
    """
    expected = list(range(warmup, warmup + len(cycles)))
    if [cycle.cycle for cycle in cycles] != expected or len(cycles) % CYCLES_PER_CODE:
        raise SettleError(f"the samples hold cycles {[c.cycle for c in cycles][:3]}..., expected whole blocks of "
                          f"{CYCLES_PER_CODE} from cycle {warmup}")
    if len(cycles) < 2 * CYCLES_PER_CODE or cycles[0].code != 0:
        raise SettleError(f"the samples must measure code 0 and at least one more code, got codes "
                          f"{sorted({cycle.code for cycle in cycles})}")
    errors = {}
    for first in range(0, len(cycles), CYCLES_PER_CODE):
        block = cycles[first:first + CYCLES_PER_CODE]
        code = block[0].code
        if any(cycle.code != code for cycle in block):
            raise SettleError(f"cycles {block[0].cycle} to {block[-1].cycle} do not hold one code")
        if code in errors:
            raise SettleError(f"code {code} is measured twice")
        for cycle in block:
            values = (cycle.beta, cycle.miller, cycle.input_v, cycle.charge_v, cycle.drain_charge_v,
                      cycle.summing_v, cycle.drain_v, cycle.output_v, cycle.reference_v, cycle.early_v)
            if not all(math.isfinite(value) for value in values):
                raise SettleError(f"cycle {cycle.cycle} (code {code}) holds a value that is not finite")
            check_times(cycle)
        plus, minus = block[-MEASURED_CYCLES:]
        if not (plus.input_v > 0 > minus.input_v):
            raise SettleError(f"cycles {plus.cycle} and {minus.cycle} (code {code}) do not take +Vin and then -Vin")
        if abs(plus.input_v + minus.input_v) > INPUT_MATCH * abs(plus.input_v - minus.input_v):
            raise SettleError(f"the inputs of cycles {plus.cycle} and {minus.cycle} (code {code}) differ in size")
        if not (0 < plus.beta <= 1 and plus.beta == minus.beta):
            raise SettleError(f"cycles {plus.cycle} and {minus.cycle} (code {code}) give the feedback factors "
                              f"{plus.beta!r} and {minus.beta!r}, not one value in (0, 1]")
        if not (0 <= plus.miller < 1 and plus.miller == minus.miller):
            raise SettleError(f"cycles {plus.cycle} and {minus.cycle} (code {code}) give the gate-drain shares "
                              f"{plus.miller!r} and {minus.miller!r}, not one value in [0, 1)")

        output = (plus.output_v - minus.output_v) / 2
        reference = (plus.reference_v - minus.reference_v) / 2
        for name, value in (("stage", output), ("ideal copy", reference)):
            if abs(value - FULL_SCALE_V) > FULL_SCALE_TOLERANCE * FULL_SCALE_V:
                raise SettleError(f"the {name} holds {value:.4f} V at code {code}, not a full-scale "
                                  f"{FULL_SCALE_V:g} V, so the step is not full scale")
        drift = max(abs(cycle.reference_v - cycle.early_v) for cycle in (plus, minus)) / LSB_V
        if not drift <= IDEAL_DRIFT_LSB:
            raise SettleError(f"the ideal copy moves by {drift:.3f} LSB in the last {DRIFT_PS / 1000:g} ns of the "
                              f"hold at code {code}, more than {IDEAL_DRIFT_LSB:g} LSB, so it has not settled")

        summing = ((plus.summing_v - plus.charge_v) - (minus.summing_v - minus.charge_v)) / 2
        drain = ((plus.drain_v - plus.drain_charge_v) - (minus.drain_v - minus.drain_charge_v)) / 2
        error = summing / plus.beta - plus.miller * drain
        if not math.isfinite(error):
            raise SettleError(f"the settling error of code {code} is {error!r}, not a number")
        errors[code] = {"error": error / LSB_V, "copy": (output - reference) / LSB_V,
                        "ideal": (reference - FULL_SCALE_V) / LSB_V, "drift": drift}
    return errors


def figures(cycles, supply_a, supply_v, warmup=WARMUP_CYCLES):
    errors = code_errors(cycles, warmup)
    if not (math.isfinite(supply_a) and supply_a > 0):
        raise SettleError(f"the mean supply current is {supply_a!r} A, not a positive number")
    if not (math.isfinite(supply_v) and supply_v > 0):
        raise SettleError(f"the mean supply voltage is {supply_v!r} V, not a positive number")
    order = list(errors)
    worst = max(order, key=lambda code: (abs(errors[code]["error"]), -order.index(code)))
    out = {"error_lsb": abs(errors[worst]["error"]), "error_code": worst,
           "power_mw": supply_a * supply_v * 1e3, "supply_ma": supply_a * 1e3}
    for code, row in errors.items():
        out[f"error_code{code}_lsb"] = row["error"]
        out[f"copy_error_code{code}_lsb"] = row["copy"]
        out[f"ideal_code{code}_lsb"] = row["ideal"]
        out[f"ideal_drift_code{code}_lsb"] = row["drift"]
    return out


def read_run(folder, reference=False):
    """Figures of a run of the deck, or of the reference deck, from the samples in folder."""
    path = Path(folder) / SAMPLES
    if not path.is_file():
        raise SettleError(f"{path} not found, so the deck wrote no samples")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise SettleError(f"{path} is not a text file") from None
    return figures(*parse(text), REFERENCE_WARMUP_CYCLES if reference else WARMUP_CYCLES)


def report(folder):
    return [f"{name} = {value!r}" for name, value in read_run(folder).items()]


def main(argv=None):
    import os
    import sys

    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    try:
        lines = report(folder)
    except (SettleError, OSError) as error:
        print(f"settle: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
