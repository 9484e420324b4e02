import argparse
import csv
import json
import os
import shutil
import sys
from pathlib import Path

from . import budgets, caps, equation, linearity, piecewise, report, sizing
from . import spec as specs

DEFAULT_OUT = Path("build") / "size"
DEFAULT_SUPPLY_V = 3.3
DEFAULT_KIT = "sky130A"
NGSPICE = "ngspice"
CELLS_BUNDLE = "vga_cells.spice"            # every cell netlist of vga_fine in one file, committed
INPUT_FLAGS = ("span_db", "step_db", "swing_vpp_diff", "rate_hz")
REALISABLE = (
    f"The span over the step rounds to N steps, and the weighted array realises N = {caps.MIN_CODES} to "
    f"{caps.MAX_CODES}: b0 to b6 in binary steps of Cu/8 and, from N = 128 on, the termination b7 of "
    "(N - 127)/8 Cu. Every span gives a ratio x = (G - 1)/(G + 1) between 0 and 1 and Ca = Cx(N)/x. "
    "Ca is drawn in steps of Cu/8, so a split must still bring the span within "
    f"{piecewise.SPAN_TOLERANCE_DB:g} dB with every step at least {piecewise.STEP_MIN_LSB:g} LSB, and the "
    "kT/C, mismatch, chain and settling bounds must hold. An input outside any of these ends the command "
    "with one line that names the limit."
)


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


def plain(value):
    """numpy scalars as Python numbers for the JSON report"""
    if hasattr(value, "item"):
        return value.item()
    raise TypeError(f"{type(value).__name__} is not a report value")


def write_outputs(out, figures, header, rows):
    out.mkdir(parents=True, exist_ok=True)
    (out / "report.md").write_text(report.markdown(figures, header))
    (out / "report.json").write_text(json.dumps(figures, indent=2, default=plain) + "\n")
    with (out / "codes.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        for row in rows:
            writer.writerow([*row[:-4], f"{row[-4]:g}", f"{row[-3]:g}", f"{row[-2]:.6f}", f"{row[-1]:.6f}"])


# COMMANDS

def spec_for(args):
    flags = {"span_db": args.span, "step_db": args.step, "swing_vpp_diff": args.swing,
             "rate_hz": args.rate, "supply_v": args.supply}
    if args.spec is not None:
        return specs.load(args.spec, flags)
    if all(flags[key] is None for key in INPUT_FLAGS):
        return specs.load(specs.DEFAULT_SPEC, flags)
    data = {"supply_v": DEFAULT_SUPPLY_V, "kit": os.environ.get("PDK", DEFAULT_KIT)}
    data.update({key: value for key, value in flags.items() if value is not None})
    for key in INPUT_FLAGS:
        if key not in data:
            raise specs.SpecError(f"{key} missing from the flags (give --span, --step, --swing and --rate, "
                                  "or --spec)")
    return specs.validate(data, "flags")


def size(args):
    try:
        spec = spec_for(args)
        if args.out.exists() and not args.out.is_dir():
            raise CommandError(f"output path {args.out} is not a folder")
        if shutil.which(NGSPICE) is None:
            raise CommandError(f"{NGSPICE} not found on PATH")
        figures, header, rows = sizing.size_figures(spec)
    except sizing.SizingError as error:
        return fail(error, error.status)
    except (specs.SpecError, caps.KitError, CommandError, equation.EquationError, piecewise.SearchError,
            linearity.LinearityError) as error:
        return fail(error, 2)

    failures = sizing.bound_failures(figures)
    if failures:
        return fail(failures[0], 1)

    try:
        write_outputs(args.out, figures, header, rows)
    except OSError as error:
        return fail(f"cannot write {args.out}: {error.strerror}", 1)
    print(report.summary(figures, args.out))
    return 0


def add_size(subparsers):
    parser = subparsers.add_parser(
        "size", help="capacitor arrays, piecewise split, bounds and OTA budgets",
        description="Size the stage from a TOML file or from flags, and write report.md, report.json and "
                    "codes.csv. " + REALISABLE)
    parser.add_argument("--spec", type=Path, metavar="FILE",
                        help=f"TOML spec file, whose values the flags override (default {specs.DEFAULT_SPEC} "
                             "when no input flag is given)")
    parser.add_argument("--span", type=float, metavar="DB", help="gain span in dB")
    parser.add_argument("--step", type=float, metavar="DB", help="gain step in dB")
    parser.add_argument("--swing", type=float, metavar="V", help="differential full scale in V peak to peak")
    parser.add_argument("--rate", type=float, metavar="HZ", help="sample rate in Hz")
    parser.add_argument("--supply", type=float, metavar="V", help=f"supply in V (default {DEFAULT_SUPPLY_V:g})")
    parser.add_argument("--out", type=Path, default=DEFAULT_OUT, metavar="DIR",
                        help=f"output folder (default {DEFAULT_OUT})")
    parser.set_defaults(run=size)


def design_for(args):
    spec = specs.load(args.spec, {})
    plan = specs.plan_for(spec)
    if not isinstance(plan, caps.CodePlan):
        raise CommandError(f"{args.spec} describes a {spec.cx_array} Cx array, and only the terminated array "
                           "has a netlist and layout generator")
    return spec, sizing.design_for(spec)


def array_for(args):
    spec, design = design_for(args)
    return spec, design.array


def netlist_command(args):
    from . import netlist

    try:
        spec, array = array_for(args)
    except sizing.SizingError as error:
        return fail(error, error.status)
    except (specs.SpecError, caps.KitError, CommandError, piecewise.SearchError) as error:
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
    except sizing.SizingError as error:
        return fail(error, error.status)
    except (specs.SpecError, caps.KitError, CommandError, piecewise.SearchError, RuntimeError) as error:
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


def budget_for(design):
    """The budget as a function of the pair's gate capacitance, which ota.design supplies once it is sized."""
    return lambda gate_f: sizing.budget_figures(design, gate_f)


def ota_command(args):
    from . import lut, ota

    try:
        spec = specs.load(args.spec, {})
        figures, sized = ota.design(args.lut, budget_for(sizing.design_for(spec)))
    except sizing.SizingError as error:
        return fail(error, error.status)
    except (specs.SpecError, caps.KitError, piecewise.SearchError, lut.LutError, ota.OtaError) as error:
        return fail(error, 2)
    try:
        args.out.mkdir(parents=True, exist_ok=True)
        (args.out / "report.md").write_text(ota.markdown(figures))
        (args.out / "report.json").write_text(json.dumps(figures, indent=2, default=plain) + "\n")
        for path, text in ((args.netlist, ota.netlist(sized)), (args.bench, ota.loop_bench(sized))):
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)
    except OSError as error:
        return fail(f"cannot write: {error}", 1)
    if args.devices:
        from . import spice

        try:
            log = spice.run_bench(ota.loop_bench(sized, probes=True), "loop_probes", [args.netlist],
                                  args.out / "probes", spec.kit_dir, ota.OtaError)
            (args.out / "devices.rst").write_text(ota.device_table(sized, log))
        except ota.OtaError as error:
            return fail(error, 1)
        except OSError as error:
            return fail(f"cannot write {args.out / 'devices.rst'}: {error.strerror}", 1)
        print(f"wrote {args.out / 'devices.rst'} from the loop bench at tt")
    checks = figures["checks"]
    missed = [name for name, row in checks.items() if not row["passed"]]
    corners = figures["corners"]
    print(f"vga_ota: tail {figures['sizing']['tail_ua']:g} uA, vcmx {figures['vcmx']['chosen_v']:g} V, gain "
          f"{min(row['gain_db'] for row in corners.values()):.1f} to {max(row['gain_db'] for row in corners.values()):.1f} dB, "
          f"phase margin {min(row['phase_margin_deg'] for row in corners.values()):.1f} deg, short cascodes "
          f"{figures['fault']['worst_gain_db']:.1f} dB at worst")
    print(f"targets missed: {', '.join(missed)}" if missed else "every target met")
    print(f"wrote {args.out / 'report.md'}, {args.netlist} and {args.bench}")
    return 0


def switches_command(args):
    import tempfile

    from . import lut, ota, stage, switches

    drawn = None
    try:
        design = sizing.design_for(specs.load(args.spec, {}))
        ota_figures, _ = ota.design(args.lut)
        with tempfile.TemporaryDirectory(prefix="clindb-switches-") as folder:
            reference = switches.characterise(folder, design.spec.kit_dir)
        plan = switches.switch_plan(design, reference, gate_f=stage.pair_gate(ota_figures)[0])
        if args.extracted is not None:
            drawn = switches.check_drawn(args.extracted, design.array, plan, args.out / "extracted",
                                         design.spec.kit_dir)
    except sizing.SizingError as error:
        return fail(error, error.status)
    except (specs.SpecError, caps.KitError, piecewise.SearchError, switches.SwitchError, lut.LutError,
            ota.OtaError) as error:
        return fail(error, 2)
    except OSError as error:
        return fail(f"cannot write the switch runs in {args.out}: {error.strerror}", 1)
    text = "\n".join(["# Switches of vga_fine", "",
                       "Every switch is a complementary pair at L = 0.5 um, sized at the peak on-resistance of the "
                       "reference pair over the signal swing at ss and 2.97 V, so that R C stays within its share "
                       "of tau/5.", "",
                       switches.peak_table(reference).rstrip("\n"), "",
                       "C is the load of the node without the switches. Junction is what the open drawn switches "
                       f"of the stage add to the node, {switches.DRAWN_TERMINAL_F * 1e15:.1f} fF and "
                       f"{switches.DRAWN_F_PER_UM * 1e15:.2f} fF per um of Wn for each terminal, and every drawn "
                       f"resistance is taken as {switches.DRAWN_RESISTANCE:g} times the reference's.", "",
                       switches.plan_table(plan).rstrip("\n")]) + "\n"
    outputs = [("report.md", text),
               ("report.json", json.dumps(switches.plan_rows(plan), indent=2, default=plain) + "\n")]
    if drawn is not None:
        outputs += [("extracted.md", switches.drawn_markdown(drawn)),
                    ("extracted.json", json.dumps(drawn, indent=2, default=plain) + "\n")]
    try:
        args.out.mkdir(parents=True, exist_ok=True)
        for name, content in outputs:
            (args.out / name).write_text(content)
    except OSError as error:
        return fail(f"cannot write {args.out}: {error.strerror}", 1)
    print(f"switches: {len(plan)} sized at their peak on-resistance with the drawn cells' loading, wrote "
          f"{args.out / 'report.md'}")
    if drawn is not None:
        misses = switches.drawn_misses(drawn)
        if misses:
            return fail(f"drawn cells: {'; '.join(misses)}, see {args.out / 'extracted.md'}", 1)
        print(f"drawn cells: {len(drawn['settling'])} phase switches within their budgets, wrote "
              f"{args.out / 'extracted.md'}")
    return 0


def stage_command(args):
    import tempfile

    from . import codes, lut, netlist, noise, ota, settle, stage, summing, switches

    try:
        spec, design = design_for(args)
        ota_figures, _ = ota.design(args.lut, budget_for(design))
        with tempfile.TemporaryDirectory(prefix="clindb-stage-") as folder:
            reference = switches.characterise(folder, spec.kit_dir)
        plan = switches.switch_plan(design, reference, gate_f=stage.pair_gate(ota_figures)[0])
        text = netlist.vga_fine(design.array, plan, spec.unit_um)
        cells = netlist.stage_cells(design.array, plan, spec.unit_um)
        wiring = stage.wiring(design, args.summing)
        benches = stage.benches(design, plan, ota_figures, wiring)
    except sizing.SizingError as error:
        return fail(error, error.status)
    except (specs.SpecError, caps.KitError, CommandError, piecewise.SearchError, lut.LutError, ota.OtaError,
            switches.SwitchError, netlist.NetlistError, codes.CodesError, settle.SettleError,
            noise.NoiseError, summing.SummingError) as error:
        return fail(error, 2)
    figures = stage.figures(ota_figures)
    outputs = [(args.out, text)] + [(args.out.parent / f"{name}.spice", cell) for name, cell in cells.items()]
    outputs.append((args.out.parent / CELLS_BUNDLE, "".join(cells.values())))
    outputs += [(args.benches / f"{name}.sp", deck) for name, deck in benches.items()]
    try:
        for path, content in outputs:
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(content)
    except OSError as error:
        return fail(f"cannot write: {error}", 1)
    print(f"vga_fine: {len(netlist.stage_switches(design.array, plan))} switches, vcmx {figures['vcmx_v']:g} V, "
          f"written to {args.out} with the codes, settle and noise benches in {args.benches}")
    print(f"cells: {', '.join(cells)}, each in its own netlist beside vga_fine and together in {CELLS_BUNDLE}")
    print(f"summing nodes: {wiring.ground * 1e15:.1f} fF of wiring and {wiring.other_node * 1e15:.1f} fF to the "
          f"other node ({wiring.source})")
    for name, row in figures["corners"].items():
        print(f"phi2 common mode at {name}: output {row['output_cm_v']:.3f} V, summing nodes "
              f"{row['summing_cm_v']:.3f} V")
    return 0


def summing_command(args):
    from . import summing

    sources = {}
    try:
        for cell in ("vga_caps", "vga_ota"):
            path = args.extracted / f"{cell}.spice"
            sources[cell] = path.read_text()
    except OSError as error:
        return fail(f"cannot read the extracted {cell}: {error.strerror}, so run "
                    "signoff extract signoff/vga_fine.toml vga_caps vga_ota first", 2)
    try:
        nodes = summing.extracted(sources["vga_caps"], sources["vga_ota"])
        path = summing.write_view(args.out, nodes, {cell: f"{cell}.spice" for cell in sources})
    except summing.SummingError as error:
        return fail(error, 2)
    except OSError as error:
        return fail(f"cannot write {args.out}: {error.strerror}", 1)
    for node, row in nodes.items():
        print(f"{node}: {row['ground_f'] * 1e15:.1f} fF of wiring and {row['other_node_f'] * 1e15:.1f} fF to the "
              "other node, extracted")
    print(f"wrote {path}")
    return 0


def ota_layout_command(args):
    from .layout import mosfets
    from .layout import ota as ota_layout

    try:
        text = args.netlist.read_text()
    except OSError as error:
        return fail(f"cannot read {args.netlist}: {error.strerror}", 2)
    try:
        layout = ota_layout.OtaLayout(text, args.devices).build()
        path = layout.write(args.out)
    except (ota_layout.LayoutError, mosfets.MosfetError, ValueError) as error:
        return fail(error, 2)
    except OSError as error:
        return fail(f"cannot write {args.out}: {error.strerror}", 1)
    width, height = layout.size()
    print(f"vga_ota: {layout.device_count()} transistors in {len(layout.rows)} rows, {width:.1f} um x "
          f"{height:.1f} um, {width * height / 1e6:.4f} mm2, written to {path}")
    return 0


def cell_layouts_command(args):
    from . import cmfb
    from .layout import cmfb as cmfb_layout
    from .layout import mosfets, rows
    from .layout import switches as cell_layout

    try:
        names = cell_layout.stage_cells(args.netlist.read_text())
    except OSError as error:
        return fail(f"cannot read {args.netlist}: {error.strerror}", 2)
    except rows.LayoutError as error:
        return fail(error, 2)
    folder = args.netlist.parent
    try:
        drawn = cell_layout.draw([folder / f"{name}.spice" for name in names], args.devices, args.out)
    except (rows.LayoutError, mosfets.MosfetError, ValueError) as error:
        return fail(error, 2)
    except OSError as error:
        return fail(f"cannot read or write a cell: {error}", 1)
    for name, path, cell in drawn:
        width, height = cell.size()
        print(f"{name}: {cell.device_count()} fingers, {width:.1f} um x {height:.1f} um, written to {path}")

    try:
        capacitors = cmfb_layout.CmfbLayout().build()
        path = capacitors.write(args.out / f"{cmfb_layout.CELL}.gds")
    except (cmfb.CmfbError, RuntimeError) as error:
        return fail(error, 2)
    except OSError as error:
        return fail(f"cannot write the CMFB capacitors: {error}", 1)
    width, height = capacitors.bbox()
    print(f"{cmfb_layout.CELL}: {len(cmfb.sites())} units and {cmfb.DUMMIES} dummies, {width:.1f} um x "
          f"{height:.1f} um, written to {path}")
    return 0


def picture_command(args):
    from .layout import picture

    try:
        path, (width, height) = picture.render(args.gds, args.cell, args.out)
    except (picture.PictureError, OSError, RuntimeError) as error:
        return fail(error, 2)
    print(f"{args.cell}: {width} x {height} pixels, written to {path}")
    return 0


def add_ota(subparsers):
    parser = subparsers.add_parser("ota", help="gm/ID sizing of vga_ota from the lookup tables")
    parser.add_argument("--spec", type=Path, default=specs.DEFAULT_SPEC, metavar="FILE")
    parser.add_argument("--lut", type=Path, default=Path("build") / "lut", metavar="DIR")
    parser.add_argument("--out", type=Path, default=Path("build") / "ota", metavar="DIR")
    parser.add_argument("--netlist", type=Path, default=Path("build") / "netlist" / "vga_ota.spice", metavar="FILE")
    parser.add_argument("--bench", type=Path, default=Path("build") / "benches" / "loop.sp", metavar="FILE")
    parser.add_argument("--devices", action="store_true",
                        help="also run the loop bench at tt with probes and write the device table devices.rst")
    parser.set_defaults(run=ota_command)
    parser = subparsers.add_parser("ota-layout", help="GDS of vga_ota from its netlist")
    parser.add_argument("--netlist", type=Path, default=Path("build") / "netlist" / "vga_ota.spice", metavar="FILE")
    parser.add_argument("--devices", type=Path, default=Path("build") / "gds" / "devices", metavar="DIR",
                        help="folder for the transistors that Magic draws")
    parser.add_argument("--out", type=Path, default=Path("build") / "gds" / "vga_ota.gds", metavar="FILE")
    parser.set_defaults(run=ota_layout_command)
    parser = subparsers.add_parser("cell-layouts", help="GDS of the switch, inverter and CMFB capacitor cells of "
                                                        "vga_fine")
    parser.add_argument("--netlist", type=Path, default=Path("build") / "netlist" / "vga_fine.spice", metavar="FILE",
                        help="netlist of vga_fine, with each cell's netlist beside it")
    parser.add_argument("--devices", type=Path, default=Path("build") / "gds" / "cell_devices", metavar="DIR",
                        help="folder for the transistors that Magic draws")
    parser.add_argument("--out", type=Path, default=Path("build") / "gds", metavar="DIR")
    parser.set_defaults(run=cell_layouts_command)
    parser = subparsers.add_parser("picture", help="PNG of a drawn cell for the documents")
    parser.add_argument("gds", type=Path, metavar="GDS")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--out", type=Path, required=True, metavar="PNG")
    parser.set_defaults(run=picture_command)
    parser = subparsers.add_parser("stage", help="netlist of vga_fine and its codes, settle and noise benches")
    parser.add_argument("--spec", type=Path, default=specs.DEFAULT_SPEC, metavar="FILE")
    parser.add_argument("--lut", type=Path, default=Path("build") / "lut", metavar="DIR")
    parser.add_argument("--out", type=Path, default=Path("build") / "netlist" / "vga_fine.spice", metavar="FILE")
    parser.add_argument("--benches", type=Path, default=Path("build") / "benches", metavar="DIR")
    parser.add_argument("--summing", type=Path, metavar="FILE",
                        help="view of the extracted summing nodes (clindb summing); without it, or where the file "
                             "is missing, the sizing's model of the summing-node wiring is taken")
    parser.set_defaults(run=stage_command)
    parser = subparsers.add_parser("summing", help="view of the summing-node wiring of the extracted vga_caps and "
                                                   "vga_ota")
    parser.add_argument("--extracted", type=Path, default=Path("build") / "extracted", metavar="DIR",
                        help="folder of the netlists that signoff extract writes")
    parser.add_argument("--out", type=Path, default=Path("build") / "netlist" / "summing.json", metavar="FILE")
    parser.set_defaults(run=summing_command)
    parser = subparsers.add_parser("switches", help="complementary switches sized at their on-resistance peak")
    parser.add_argument("--spec", type=Path, default=specs.DEFAULT_SPEC, metavar="FILE")
    parser.add_argument("--lut", type=Path, default=Path("build") / "lut", metavar="DIR")
    parser.add_argument("--out", type=Path, default=Path("build") / "switches", metavar="DIR")
    parser.add_argument("--extracted", type=Path, metavar="DIR",
                        help="folder of the extracted switch cells (vga_sw_*.spice), whose phase switches are then "
                             "held to their budgets")
    parser.set_defaults(run=switches_command)


def build_parser():
    parser = Parser(prog="clindb", description="Sizing of linear-in-dB switched-capacitor VGAs on SKY130")
    subparsers = parser.add_subparsers(dest="command", required=True, metavar="COMMAND")
    add_size(subparsers)
    add_generators(subparsers)
    add_ota(subparsers)
    return parser


def main(argv=None):
    args = build_parser().parse_args(argv)
    return args.run(args)
