import argparse
import csv
import json
import math
import sys
from fractions import Fraction
from pathlib import Path

from . import budgets, caps
from . import spec as specs

DEFAULT_OUT = Path("build") / "size"
OCTAVE_DB = 20.0 * math.log10(2.0)
LETTER = "Piecewise linear-in-dB variable gain amplifier to enhance integral nonlinearity"
SLIDES = "A Switched-Capacitor Variable Gain Amplifier for CCD Image Sensor Interface System"
SHOWN_CARRIES = 5


class CommandError(Exception):
    def __init__(self, message, status=2):
        super().__init__(message)
        self.status = status


class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"clindb: error: {message}\n")


def fail(message, status):
    text = " ".join(str(message).split())
    print(f"clindb: error: {text}", file=sys.stderr)
    return status


def branch_text(branches):
    if not branches:
        return "none"
    lengths = sorted(set(branches))
    return " + ".join(f"{branches.count(length)} x {length}" for length in lengths)


def fraction_text(value):
    value = Fraction(value)
    return str(value.numerator) if value.denominator == 1 else f"{value.numerator}/{value.denominator}"


# SIZE FIGURES

def element_figures(elements):
    return [{"name": element.name, "weight_cu": float(element.weight), "branches": list(element.branches),
             "units": element.units} for element in elements]


def size_figures(spec):
    plan = specs.plan_for(spec)
    split = spec.split(plan)
    array = caps.ArrayPlan(plan, split)
    ca0 = split["ca0"]
    model = caps.read_mim_model(spec.kit_dir)
    width = length = spec.unit_um
    bits = list(plan.weights())
    cx_elements = [element for element in array.elements if element.name in bits]
    ca_elements = [element for element in array.elements if element.name not in bits]

    figures = {
        "spec": {
            "source": spec.source, "span_db": spec.span_db, "step_db": spec.step_db,
            "swing_vpp_diff": spec.swing_vpp_diff, "rate_hz": spec.rate_hz, "supply_v": spec.supply_v,
            "kit": spec.kit, "unit_um": spec.unit_um, "cx_array": spec.cx_array,
        },
        "plan": {
            "last_code": plan.codes,
            "code_count": caps.code_count(spec.span_db, spec.step_db),
            "step_cu": float(caps.STEP_CU),
            "cx_top_cu": float(plan.cx_max),
            "ca_exact_octave_cu": plan.ca_exact(OCTAVE_DB),
            "ca_exact_span_cu": plan.ca_exact(),
            "ca_realisable_cu": float(plan.ca_realisable()),
            "ca_over_step": float(plan.ca_realisable() / caps.STEP_CU),
        },
        "weights": element_figures(cx_elements),
        "split": element_figures(ca_elements),
        "units_per_half": sum(element.units for element in array.elements),
        "cx_units_per_half": sum(element.units for element in cx_elements),
        "gain": {
            "ca_cu": float(ca0),
            "span_db": caps.gain_db(ca0, plan.cx_max),
            "lsb_db": caps.endpoint_lsb_db(plan, ca0),
        },
    }
    if isinstance(plan, caps.CodePlan):
        figures["plan"]["top_offset"] = plan.top_weight_steps
    else:
        figures["plan"]["steps"] = plan.steps
        figures["plan"]["digits"] = plan.digits
        figures["plan"]["cx_span_cu"] = float(plan.cx_span)

    # Unit at every MIM corner
    corners = {}
    for name, corner in model.corners.items():
        corners[name] = {
            "area_cap_ff_per_um2": corner.area_cap * 1e15,
            "edge_growth_um": corner.edge_growth_um,
            "effective_side_um": width + corner.edge_growth_um,
            "capacitance_ff": corner.capacitance(width, length) * 1e15,
            "sigma_rel": model.unit_sigma(width, length, name),
        }
    figures["unit"] = {"device": caps.MIM_SUBCKT, "width_um": width, "length_um": length,
                       "sw_mm_cmim": model.mismatch, "corners": corners}

    # kT/C at the top code
    ktc = {}
    for name, corner in model.corners.items():
        unit = corner.capacitance(width, length)
        bound = budgets.ktc_bound(float(ca0) * unit, float(plan.cx_max) * unit, spec.swing_vpp_diff)
        ktc[name] = {"noise_uv_rms": bound.noise_rms * 1e6, "limit_uv_rms": bound.limit_rms * 1e6,
                     "margin": bound.margin, "passed": bound.passed}
    worst = budgets.worst_corner({name: 1.0 / row["margin"] for name, row in ktc.items()})
    corner = model.corners[worst]
    smallest = corner.capacitance(width, length) / ktc[worst]["margin"] ** 2
    figures["ktc"] = {
        "code": plan.codes, "temperature_k": budgets.TEMPERATURE_K,
        "lsb_mv": budgets.lsb_voltage(spec.swing_vpp_diff) * 1e3,
        "corners": ktc, "worst_corner": worst, "margin": ktc[worst]["margin"], "passed": ktc[worst]["passed"],
        "smallest_unit_ff": smallest * 1e15,
        "smallest_width_um": math.sqrt(smallest / corner.area_cap) - corner.edge_growth_um,
    }

    # Mismatch of every carry
    mismatch = {}
    for name in model.corners:
        errors = caps.carry_errors(plan, ca0, model.unit_sigma(width, length, name))
        mismatch[name] = {
            "worst": carry_figures(caps.worst_carry(errors)),
            "top": carry_figures(caps.top_carry(plan, errors)),
            "carries": [carry_figures(error) for error in errors],
        }
    worst = budgets.worst_corner({name: row["worst"]["error_lsb"] for name, row in mismatch.items()})
    figure = mismatch[worst]["worst"]["error_lsb"]
    side = width + model.corners[worst].edge_growth_um
    figures["mismatch"] = {
        "sigmas": caps.CARRY_SIGMAS, "limit_lsb": caps.CARRY_LIMIT_LSB, "corners": mismatch,
        "worst_corner": worst, "worst_error_lsb": figure, "margin": caps.CARRY_LIMIT_LSB / figure,
        "passed": figure < caps.CARRY_LIMIT_LSB,
        "smallest_width_um": side * figure / caps.CARRY_LIMIT_LSB - model.corners[worst].edge_growth_um,
    }
    figures["kit_files"] = list(model.sources)

    rows = []
    for code, word, cx in plan.table():
        rows.append([code, *word, 0, 0, float(cx), caps.gain_db(ca0, cx)])
    header = ["code", *bits, "sel1", "sel2", "cx_cu", "gain_db"]
    return figures, header, rows


def carry_figures(error):
    return {"code": error.code, "next_code": error.code + 1, "entering": list(error.entering),
            "leaving": list(error.leaving), "sigma_cu": error.sigma_cu, "error_lsb": error.error_lsb}


def bound_failures(figures):
    failures = []
    ktc = figures["ktc"]
    if not ktc["passed"]:
        row = ktc["corners"][ktc["worst_corner"]]
        failures.append(f"kT/C bound fails at the {ktc['worst_corner']} MIM corner: {row['noise_uv_rms']:.1f} uV rms "
                        f"at code {ktc['code']} against {row['limit_uv_rms']:.1f} uV rms")
    mismatch = figures["mismatch"]
    if not mismatch["passed"]:
        worst = mismatch["corners"][mismatch["worst_corner"]]["worst"]
        failures.append(f"mismatch bound fails at the {mismatch['worst_corner']} MIM corner: carry {worst['code']} "
                        f"to {worst['next_code']} reaches {worst['error_lsb']:.3f} LSB at 3 sigma "
                        f"against {mismatch['limit_lsb']} LSB")
    return failures


# REPORT

def markdown(figures, header):
    spec, plan, gain = figures["spec"], figures["plan"], figures["gain"]
    unit, ktc, mismatch = figures["unit"], figures["ktc"], figures["mismatch"]
    title = Path(spec["source"]).stem
    last = plan["last_code"]
    lines = [
        f"# Capacitor sizing of {title}",
        "",
        f"The stage has a gain of (Ca + Cx)/(Ca - Cx). Cx steps by Cu/8 from code 0 to code {last}, "
        f"and Ca = Ca0 = {fraction_text(gain['ca_cu'])} Cu in this release (sel1 = sel2 = 0), "
        f"which gives a span of {gain['span_db']:.3f} dB and an end-point LSB of {gain['lsb_db']:.4f} dB. "
        f"The inputs were read from {spec['source']} and the unit from the {unit['device']} model of "
        f"the {spec['kit']} kit.",
        "",
        "| input | value |",
        "|---|---|",
        f"| span | {spec['span_db']:g} dB |",
        f"| step | {spec['step_db']:g} dB |",
        f"| swing | {spec['swing_vpp_diff']:g} V differential peak to peak |",
        f"| sample rate | {spec['rate_hz'] / 1e6:g} MS/s |",
        f"| supply | {spec['supply_v']:g} V |",
        f"| unit | W = L = {unit['width_um']:g} um |",
        "",
        "## Codes and Cx array",
        "",
    ]
    if spec["cx_array"] == "terminated":
        offset = plan["top_offset"]
        lines += [
            f"The weights follow equation (2) of \"{LETTER}\" (section 2). "
            f"{plan['code_count']} steps of {spec['step_db']:g} dB fill the span, so the last code is {last}. "
            f"For codes below 128 the bits b6..b0 equal the code and b7 is 0. "
            f"From code 128 on, b7 is set and b6..b0 equal the code minus {offset}.",
        ]
    else:
        lines += [
            f"The array follows the slides \"VGA design: VGA2\" and \"Variable Capacitor\" of \"{SLIDES}\". "
            f"The {plan['code_count']} steps of {spec['step_db']:g} dB span one step of the coarse stage, "
            f"so the codes run from 0 to {last} and Cx at the span ({fraction_text(plan['cx_span_cu'])} Cu) "
            f"is code 0 of the next coarse setting. Code k sets n2a = k mod 8 and n2b = k div 8, "
            f"and each digit is built from three binary bits, so the bits equal the code.",
        ]
    lines += [
        "",
        "| bit | weight (Cu) | branches (count x units in series) | units |",
        "|---|---|---|---|",
    ]
    for row in figures["weights"]:
        lines.append(f"| {row['name']} | {fraction_text(row['weight_cu'])} | "
                     f"{branch_text(row['branches'])} | {row['units']} |")
    lines += [
        "",
        "A branch of n units in series gives Cu/n, and the inner nodes of a chain carry no switch.",
        "",
        "| figure | value |",
        "|---|---|",
        f"| last code | {last} |",
        f"| Cx step | {fraction_text(plan['step_cu'])} Cu |",
        f"| Cx at code {last} | {plan['cx_top_cu']:g} Cu |",
        f"| Cx units per half | {figures['cx_units_per_half']} |",
        "",
        "## Reference capacitor",
        "",
        "Ca is derived from the Cx that the span calls for, Ca = Cx / x with x = (G - 1)/(G + 1), "
        f"and rounded to a quarter unit as in section 3 of \"{LETTER}\".",
        "",
        "| figure | value |",
        "|---|---|",
        f"| Ca for a span of {OCTAVE_DB:.2f} dB | {plan['ca_exact_octave_cu']:.4f} Cu |",
        f"| Ca for a span of {spec['span_db']:g} dB | {plan['ca_exact_span_cu']:.4f} Cu |",
        f"| Ca realisable | {plan['ca_realisable_cu']:g} Cu |",
        f"| Ca / Cx step | {plan['ca_over_step']:g} |",
        "",
        "| part | weight (Cu) | branches (count x units in series) | units |",
        "|---|---|---|---|",
    ]
    for row in figures["split"]:
        lines.append(f"| {row['name']} | {fraction_text(row['weight_cu'])} | {branch_text(row['branches'])} | "
                     f"{row['units']} |")
    lines += [
        "",
        f"Each half holds {figures['units_per_half']} units.",
        "",
        "## Unit",
        "",
        "The unit capacitance is C = C_A (W + dw)(L + dw), with C_A (sw_cap_mim_ca) and dw (sw_cap_mim_dw) "
        "read from the kit's parameter file of each MIM corner.",
        "",
        "| MIM corner | C_A (fF/um^2) | dw (um) | C (fF) | unit sigma (%) |",
        "|---|---|---|---|---|",
    ]
    for name, row in unit["corners"].items():
        lines.append(f"| {name} | {row['area_cap_ff_per_um2']:.3f} | {row['edge_growth_um']:.3f} | "
                     f"{row['capacitance_ff']:.2f} | {100 * row['sigma_rel']:.4f} |")
    lines += [
        "",
        "## kT/C bound",
        "",
        f"The output noise 2kT(Ca + Cx)/(Ca - Cx)^2 of equation (4) of \"{LETTER}\" (section 3) is taken at "
        f"code {ktc['code']} with Ca = Ca0 and T = {ktc['temperature_k']:g} K. It must stay below V_LSB^2/12 "
        f"with V_LSB = swing/1024 = {ktc['lsb_mv']:.3f} mV. Ca0 is the smallest Ca of the split "
        "and the top code has the largest noise, so this is the worst case.",
        "",
        "| MIM corner | noise (uV rms) | limit (uV rms) | margin |",
        "|---|---|---|---|",
    ]
    for name, row in ktc["corners"].items():
        lines.append(f"| {name} | {row['noise_uv_rms']:.1f} | {row['limit_uv_rms']:.1f} | {row['margin']:.2f}x |")
    verdict = "holds" if ktc["passed"] else "fails"
    lines += [
        "",
        f"The bound {verdict} at the worst corner ({ktc['worst_corner']}). The smallest unit that meets it there "
        f"is {ktc['smallest_unit_ff']:.2f} fF (W = L = {ktc['smallest_width_um']:.2f} um).",
        "",
        "## Mismatch",
        "",
        f"The kit's model gives each {unit['device']} instance a relative sigma of "
        f"sw_mm_cmim / sqrt((W + dw)(L + dw)) with sw_mm_cmim = {unit['sw_mm_cmim']:g}, "
        f"that is {100 * unit['sw_mm_cmim']:.2f} %/sqrt(area in um^2) on the area after edge growth. "
        "The global spread of C_A is common to every unit and cancels in the gain.",
        "",
        "A chain of n units of Cu has C = Cu/n and a sensitivity of 1/n^2 to each unit, so it adds sigma_u^2/n^3 "
        "to the variance. The gain step at each carry (a code step that changes more than one bit) is taken "
        "to first order in every unit of Cx and Ca0 and expressed in end-point LSB.",
        "",
        f"| carry | switched in | switched out | sigma (Cu) | {mismatch['sigmas']} sigma (LSB) |",
        "|---|---|---|---|---|",
    ]
    corner = mismatch["corners"][mismatch["worst_corner"]]
    shown = sorted(corner["carries"], key=lambda row: row["error_lsb"], reverse=True)[:SHOWN_CARRIES]
    if corner["top"] not in shown:
        shown.append(corner["top"])
    for row in shown:
        lines.append(f"| {row['code']} to {row['next_code']} | {', '.join(row['entering'])} | "
                     f"{', '.join(row['leaving'])} | {row['sigma_cu']:.5f} | {row['error_lsb']:.4f} |")
    verdict = "holds" if mismatch["passed"] else "fails"
    worst, top = corner["worst"], corner["top"]
    lines += [
        "",
        f"The table lists the largest carries at the worst MIM corner ({mismatch['worst_corner']}) and the carry "
        f"where {top['entering'][0]} first switches in. The worst is code {worst['code']} to {worst['next_code']} "
        f"at {worst['error_lsb']:.4f} LSB, and the {top['entering'][0]} carry reaches {top['error_lsb']:.4f} LSB. "
        f"The limit is {mismatch['limit_lsb']} LSB, so the bound {verdict} with a margin of "
        f"{mismatch['margin']:.2f}x. The smallest square unit that meets it is "
        f"W = L = {mismatch['smallest_width_um']:.2f} um.",
        "",
        "## Files",
        "",
        f"The code table is in codes.csv with the columns {', '.join(header)}, and every figure above is in "
        "report.json. The kit files read were:",
        "",
    ]
    lines += [f"- {path}" for path in figures["kit_files"]]
    return "\n".join(lines) + "\n"


def summary(figures, out):
    plan, gain, unit = figures["plan"], figures["gain"], figures["unit"]
    ktc, mismatch = figures["ktc"], figures["mismatch"]
    corners = unit["corners"]
    nominal = ktc["corners"]["nom"]
    worst = mismatch["corners"][mismatch["worst_corner"]]["worst"]
    return "\n".join([
        f"codes 0 to {plan['last_code']}, Cx step Cu/8, Cx top {plan['cx_top_cu']:g} Cu, "
        f"Ca {plan['ca_realisable_cu']:g} Cu ({plan['ca_exact_octave_cu']:g} Cu at {OCTAVE_DB:.2f} dB), "
        f"Ca0 {gain['ca_cu']:g} Cu gives {gain['span_db']:.3f} dB",
        f"unit {unit['width_um']:g} x {unit['length_um']:g} um: {corners['nom']['capacitance_ff']:.2f} fF "
        f"(low {corners['low']['capacitance_ff']:.2f}, high {corners['high']['capacitance_ff']:.2f})",
        f"kT/C at code {ktc['code']}: {nominal['noise_uv_rms']:.1f} uV rms against {nominal['limit_uv_rms']:.1f} uV rms, "
        f"margin {ktc['margin']:.2f}x at the {ktc['worst_corner']} corner",
        f"mismatch: carry {worst['code']} to {worst['next_code']} at {worst['error_lsb']:.3f} LSB (3 sigma) "
        f"against {mismatch['limit_lsb']} LSB, margin {mismatch['margin']:.2f}x at the {mismatch['worst_corner']} corner",
        f"wrote {out / 'report.md'}, {out / 'report.json'} and {out / 'codes.csv'}",
    ])


def write_outputs(out, figures, header, rows):
    out.mkdir(parents=True, exist_ok=True)
    (out / "report.md").write_text(markdown(figures, header))
    (out / "report.json").write_text(json.dumps(figures, indent=2) + "\n")
    with (out / "codes.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        for row in rows:
            writer.writerow([*row[:-2], f"{row[-2]:g}", f"{row[-1]:.6f}"])


# COMMANDS

def size(args):
    overrides = {"span_db": args.span, "step_db": args.step, "swing_vpp_diff": args.swing,
                 "rate_hz": args.rate, "supply_v": args.supply}
    try:
        spec = specs.load(args.spec, overrides)
        if args.out.exists() and not args.out.is_dir():
            raise CommandError(f"output path {args.out} is not a folder")
        figures, header, rows = size_figures(spec)
    except (specs.SpecError, caps.KitError, CommandError) as error:
        return fail(error, 2)

    failures = bound_failures(figures)
    if failures:
        return fail(failures[0], 1)

    try:
        write_outputs(args.out, figures, header, rows)
    except OSError as error:
        return fail(f"cannot write {args.out}: {error.strerror}", 1)
    print(summary(figures, args.out))
    return 0


def add_size(subparsers):
    parser = subparsers.add_parser("size", help="capacitor arithmetic, kT/C and mismatch bounds")
    parser.add_argument("--spec", type=Path, default=specs.DEFAULT_SPEC, metavar="FILE",
                        help=f"TOML spec file (default {specs.DEFAULT_SPEC})")
    parser.add_argument("--span", type=float, metavar="DB", help="gain span in dB")
    parser.add_argument("--step", type=float, metavar="DB", help="gain step in dB")
    parser.add_argument("--swing", type=float, metavar="V", help="differential full scale in V peak to peak")
    parser.add_argument("--rate", type=float, metavar="HZ", help="sample rate in Hz")
    parser.add_argument("--supply", type=float, metavar="V", help="supply in V")
    parser.add_argument("--out", type=Path, default=DEFAULT_OUT, metavar="DIR",
                        help=f"output folder (default {DEFAULT_OUT})")
    parser.set_defaults(run=size)


def array_for(args):
    spec = specs.load(args.spec, {})
    plan = specs.plan_for(spec)
    if not isinstance(plan, caps.CodePlan):
        raise CommandError(f"{args.spec} describes a {spec.cx_array} Cx array, and only the terminated array "
                           "has a netlist and layout generator")
    return spec, caps.ArrayPlan(plan, spec.split(plan))


def netlist_command(args):
    from . import netlist

    try:
        spec, array = array_for(args)
    except (specs.SpecError, caps.KitError, CommandError) as error:
        return fail(error, 2)
    path = netlist.write(array, args.out, spec.unit_um)
    print(f"vga_caps: {array.unit_count()} units, {len(array.ports())} ports, written to {path}")
    return 0


def layout_command(args):
    from .layout.array import UNIT, ArrayLayout

    try:
        spec, array = array_for(args)
        if spec.unit_um != UNIT:
            raise CommandError(f"the array generator draws {UNIT:g} um units, and {args.spec} asks for "
                               f"{spec.unit_um:g} um")
        layout = ArrayLayout(array).build()
    except (specs.SpecError, caps.KitError, CommandError, RuntimeError) as error:
        return fail(error, 2)
    path = layout.write(args.out)
    width, height = layout.bbox()
    print(f"vga_caps: {width:.1f} um x {height:.1f} um, {width * height / 1e6:.4f} mm2, "
          f"{len(layout.placement.spares())} spare sites, written to {path}")
    return 0


def add_generators(subparsers):
    for name, run, default, text in (
        ("netlist", netlist_command, Path("build") / "netlist" / "vga_caps.spice", "SPICE netlist of vga_caps"),
        ("layout", layout_command, Path("build") / "gds" / "vga_caps.gds", "GDS of vga_caps"),
    ):
        parser = subparsers.add_parser(name, help=text)
        parser.add_argument("--spec", type=Path, default=specs.DEFAULT_SPEC, metavar="FILE",
                            help=f"TOML spec file (default {specs.DEFAULT_SPEC})")
        parser.add_argument("--out", type=Path, default=default, metavar="FILE", help=f"output (default {default})")
        parser.set_defaults(run=run)


def build_parser():
    parser = Parser(prog="clindb", description="Sizing of linear-in-dB switched-capacitor VGAs on SKY130")
    subparsers = parser.add_subparsers(dest="command", required=True, metavar="COMMAND")
    add_size(subparsers)
    add_generators(subparsers)
    return parser


def main(argv=None):
    args = build_parser().parse_args(argv)
    return args.run(args)
