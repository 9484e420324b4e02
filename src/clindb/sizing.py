import functools
import math
import tempfile
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

from . import budgets, caps, chains, equation, linearity, piecewise, summing
from . import spec as specs

RELEASE_SPEC = Path(__file__).resolve().parents[2] / specs.DEFAULT_SPEC
OCTAVE_DB = 20.0 * math.log10(2.0)
CHAIN_LIMIT_LSB = 0.5              # parasitic DNL at any carry, cap low corner
CHAIN_CORNERS = ("nom", "low", "high")

# HOLD-PHASE LOAD
OUTPUT_LOAD_F = 1e-12              # C_L on each output
CMFB_SENSE_CU = 2                  # Cc, units from each output to vcmfb
CMFB_REFRESH_CU = 2                # Cs, units switched across Cc in phi2
SWITCH_ALLOWANCE_F = 0.1e-12       # phase and selector switches on one output

# REFERENCE CASES
LETTER_SPAN_DB = 6.0
LETTER_STEP_DB = 0.035
LETTER_SPLIT = piecewise.Split(Fraction("63.25"), 0, 1, (153, 155, 171), hold=True)
LETTER_PUBLISHED = {"single_inl_lsb": 2.94, "piecewise_inl_lsb": 1.5}
SLIDES_SPAN_DB = 6.0
SLIDES_STEP_DB = 0.094
SLIDES_CA_STEPS = 192


class SizingError(ValueError):
    def __init__(self, message, status=2):
        super().__init__(message)
        self.status = status


@dataclass
class Design:
    spec: specs.Spec
    plan: object
    split: piecewise.Split
    search: piecewise.SearchResult | None
    mim: caps.MimModel
    chains: dict                   # MIM corner -> chains.ChainModel
    array: caps.ArrayPlan

    @property
    def counts(self):
        return self.chains["nom"].counts


# SEARCH, CACHED PER PLAN

@functools.lru_cache(maxsize=16)
def _search(kind, span_db, step_db, structure):
    plan = specs.ARRAYS[kind](span_db, step_db)
    return piecewise.search(plan, structure)


def split_for(spec, plan):
    if spec.ca0 is None:
        result = _search(spec.cx_array, spec.span_db, spec.step_db, piecewise.FOUR)
        return result.split, result
    if spec.ends is None:
        return piecewise.Split.single(spec.ca0, plan.codes), None
    return piecewise.Split(spec.ca0, spec.ca1, spec.ca2, spec.ends), None


def design_for(spec):
    plan = specs.plan_for(spec)
    try:
        split, search = split_for(spec, plan)
        split.check(plan)
    except piecewise.SearchError as error:
        raise SizingError(str(error)) from None
    if search is not None and not search.feasible:
        lin = search.linearity
        raise SizingError(f"no split meets a smallest step of {piecewise.STEP_MIN_LSB} LSB and a span within "
                          f"{piecewise.SPAN_TOLERANCE_DB} dB of {plan.target_span_db:g} dB (best: step "
                          f"{lin.step_min_lsb:.3f} LSB, span {lin.span_db:.3f} dB)", 1)
    mim = caps.read_mim_model(spec.kit_dir)
    models = chains.chain_models(spec.kit_dir, spec.unit_um)
    array = caps.ArrayPlan(plan, split.parts(), models["nom"].counts)
    return Design(spec, plan, split, search, mim, models, array)


@functools.lru_cache(maxsize=1)
def release_array():
    return design_for(specs.load(RELEASE_SPEC)).array


# FIGURES

def element_figures(elements, model):
    return [{"name": element.name, "weight_cu": float(element.weight), "branches": list(element.branches),
             "units": element.units, "predicted_cu": model.predicted(element.weight)} for element in elements]


def ranges(plan, split):
    out = []
    first = 0
    for index, last in enumerate((*split.ends, plan.codes)):
        if last >= first:
            sel1, sel2 = split.selects(first)
            out.append({"range": index + 1, "first": first, "last": last, "sel1": int(sel1), "sel2": int(sel2),
                        "ca_cu": float(split.ca(first)), "held": split.held(first)})
        first = max(first, last + 1)
    return out


def carries(plan):
    table = plan.table()
    return [code for (code, bits, _), (_, following, _) in zip(table, table[1:])
            if sum(a != b for a, b in zip(bits, following)) > 1]


def chain_figures(design):
    plan, split = design.plan, design.split
    ideal = piecewise.evaluate(plan, split)
    node = design.chains["nom"].node
    corners = {}
    for name in CHAIN_CORNERS:
        model = design.chains[name]
        bits = {bit: model.predicted(weight) for bit, weight in plan.weights().items()}
        parts = {part: model.predicted(weight) for part, weight in split.parts().items()}
        lin = piecewise.evaluate(plan, split, bits, parts)
        rows = []
        for code in carries(plan):
            rows.append({"code": code, "next_code": code + 1, "dnl_lsb": float(lin.dnl[code]),
                         "ideal_dnl_lsb": float(ideal.dnl[code]),
                         "parasitic_lsb": float(lin.dnl[code] - ideal.dnl[code])})
        worst = rows[linearity.worst_index([row["parasitic_lsb"] for row in rows])]
        corners[name] = {
            "unit_ff": model.unit * 1e15,
            "node_over_unit": model.node / model.unit,
            "chains": {f"1/{length}": {"units": count, "weight_cu": model.weight(length)}
                       for length, count in model.counts.items()},
            "bits": bits, "parts": parts,
            "linearity": lin.figures(),
            "carries": rows,
            "worst": worst,
        }
    low = corners["low"]["worst"]
    return {
        "node_ff": node * 1e15,
        "counts": {f"1/{length}": count for length, count in design.counts.items()},
        "limit_lsb": CHAIN_LIMIT_LSB,
        "corners": corners,
        "passed": abs(low["parasitic_lsb"]) < CHAIN_LIMIT_LSB,
    }


def ktc_figures(design):
    spec, plan, split, mim = design.spec, design.plan, design.split, design.mim
    width = spec.unit_um
    table = piecewise.rows(plan, split)
    corners = {}
    for name, corner in mim.corners.items():
        unit = corner.capacitance(width, width)
        noise = [budgets.ktc_noise_rms(float(ca) * unit, float(cx) * unit) for _, _, _, _, cx, ca in table]
        code = linearity.worst_index(noise)
        bound = budgets.ktc_bound(float(table[code][5]) * unit, float(table[code][4]) * unit, spec.swing_vpp_diff)
        corners[name] = {"code": code, "ca_cu": float(table[code][5]), "noise_uv_rms": bound.noise_rms * 1e6,
                         "limit_uv_rms": bound.limit_rms * 1e6, "margin": bound.margin, "passed": bound.passed}
    worst = budgets.worst_corner({name: 1.0 / row["margin"] for name, row in corners.items()})
    corner = mim.corners[worst]
    smallest = corner.capacitance(width, width) / corners[worst]["margin"] ** 2
    return {
        "temperature_k": budgets.TEMPERATURE_K, "lsb_mv": budgets.lsb_voltage(spec.swing_vpp_diff) * 1e3,
        "corners": corners, "worst_corner": worst, "code": corners[worst]["code"],
        "margin": corners[worst]["margin"], "passed": corners[worst]["passed"],
        "smallest_unit_ff": smallest * 1e15,
        "smallest_width_um": math.sqrt(smallest / corner.area_cap) - corner.edge_growth_um,
    }


def carry_figures(error):
    return {"code": error.code, "next_code": error.code + 1, "entering": list(error.entering),
            "leaving": list(error.leaving), "sigma_cu": error.sigma_cu, "error_lsb": error.error_lsb}


def _optional(error):
    return None if error is None else carry_figures(error)


def mismatch_figures(design):
    spec, plan, mim = design.spec, design.plan, design.mim
    width = spec.unit_um
    ca0 = design.split.ca0
    corners = {}
    for name in mim.corners:
        errors = caps.carry_errors(plan, ca0, mim.unit_sigma(width, width, name))
        corners[name] = {
            "worst": carry_figures(caps.worst_carry(errors)),
            "top": _optional(caps.top_carry(plan, errors)),
            "carries": [carry_figures(error) for error in errors],
        }
    worst = budgets.worst_corner({name: row["worst"]["error_lsb"] for name, row in corners.items()})
    figure = corners[worst]["worst"]["error_lsb"]
    side = width + mim.corners[worst].edge_growth_um
    return {
        "sigmas": caps.CARRY_SIGMAS, "limit_lsb": caps.CARRY_LIMIT_LSB, "corners": corners,
        "worst_corner": worst, "worst_error_lsb": figure, "margin": caps.CARRY_LIMIT_LSB / figure,
        "passed": figure < caps.CARRY_LIMIT_LSB,
        "smallest_width_um": side * figure / caps.CARRY_LIMIT_LSB - mim.corners[worst].edge_growth_um,
    }


def summing_node(design):
    """The sizing's model of the wiring on one summing node: the drawn array, the OTA's input and the route."""
    coefficients = summing.read_coefficients(chains.tech_file(design.spec.kit_dir))
    return summing.model(design.array, coefficients), coefficients


def summing_figures(design, gate_f=None):
    node, coefficients = summing_node(design)
    parts = summing.array_wiring(design.array, coefficients)
    return {
        "array_ff": {name: value * 1e15 for name, value in parts.items()},
        "ota_input_ff": summing.OTA_INPUT_WIRING_F * 1e15,
        "route_ff": summing.route_wiring(coefficients) * 1e15, "route_um": summing.ROUTE_UM,
        "ground_ff": node.ground * 1e15, "other_node_ff": node.other_node * 1e15,
        "total_ff": node.total * 1e15, "differential_ff": node.differential * 1e15,
        "gate_ff": None if gate_f is None else gate_f * 1e15,
        "cp_ff": (node.differential + (gate_f or 0.0)) * 1e15,
    }


def budget_figures(design, gate_f=None):
    """DC gain at the smallest beta, and GBW, gm and slew into the phi2 load at the top code with cap high.

    Every plate on a summing node loads it, whether its code selects it or
    not. Cp is the differential wiring of the node and, where the OTA is
    sized, the gate of its input device.
    """
    spec, plan, split, mim = design.spec, design.plan, design.split, design.mim
    width = spec.unit_um
    table = piecewise.rows(plan, split)
    node = summing_figures(design, gate_f)
    cp = node["cp_ff"] * 1e-15
    plates_cu = float(sum(plan.weights().values()) + sum(split.parts().values()))

    def beta_at(row, unit):
        ca, cx = float(row[5]) * unit, float(row[4]) * unit
        return budgets.feedback_factor(ca, cx, plates_cu * unit - ca - cx + cp)

    betas, ends = {}, {}
    for name, corner in mim.corners.items():
        unit = corner.capacitance(width, width)
        values = [beta_at(row, unit) for row in table]
        code = linearity.least_index(values)
        betas[name] = {"code": code, "beta": values[code]}
        ends[name] = {str(table[0][0]): values[0], str(table[-1][0]): values[-1]}
    corner = budgets.worst_corner({name: 1.0 / row["beta"] for name, row in betas.items()})
    beta_min = betas[corner]["beta"]
    gain = budgets.required_gain_db(beta_min)

    top = table[-1]
    unit = mim.corners["high"].capacitance(width, width)
    ca, cx = float(top[5]) * unit, float(top[4]) * unit
    beta = beta_at(top, unit)
    plate = chains.node_capacitance(chains.read_coefficients(chains.tech_file(spec.kit_dir)),
                                    chains.plate_geometry(width))
    plates = _driven_plates(design, top)
    cmfb = (CMFB_SENSE_CU + CMFB_REFRESH_CU) * unit
    parasitic = plates * plate + SWITCH_ALLOWANCE_F
    load = budgets.hold_load(ca, cx, beta, OUTPUT_LOAD_F, cmfb, parasitic)
    settling = budgets.settling_budget(spec.rate_hz, spec.swing_vpp_diff, load, beta, spec.supply_v)
    return {
        "beta": betas, "beta_min": beta_min, "beta_corner": corner, "beta_code": betas[corner]["code"],
        "beta_ends": ends, "summing": node,
        "dc_gain_db": gain, "dc_gain_with_margin_db": gain + budgets.EXTRA_GAIN_DB,
        "load": {
            "code": top[0], "corner": "high", "beta": beta, "ca_pf": ca * 1e12, "cx_pf": cx * 1e12,
            "output_pf": OUTPUT_LOAD_F * 1e12, "cmfb_pf": cmfb * 1e12, "plates": plates,
            "plate_ff": plate * 1e15, "switch_pf": SWITCH_ALLOWANCE_F * 1e12,
            "parasitic_pf": parasitic * 1e12, "summing_pf": cp * 1e12, "total_pf": load * 1e12,
        },
        "settling": {
            "hold_ns": settling.hold_s * 1e9, "step_v": settling.step_v, "error_mv": settling.error_v * 1e3,
            "tau_ns": settling.tau_s * 1e9, "gbw_mhz": settling.gbw_hz / 1e6, "gm_ms": settling.gm_s * 1e3,
            "slew_v_per_us": settling.slew_v_per_s / 1e6, "tail_ua": settling.tail_a * 1e6,
            "power_mw": settling.power_w * 1e3, "power_limit_mw": budgets.POWER_LIMIT_W * 1e3,
            "slew_share": budgets.SLEW_SHARE, "gm_id": budgets.INPUT_GM_ID,
        },
        "passed": settling.passed,
    }


def _driven_plates(design, row):
    """Bottom plates switched to one output at a code, Ca of one half and Cx of the other."""
    _, bits, sel1, sel2, _, _ = row
    names = list(design.plan.weights())
    selected = {name for name, bit in zip(names, bits) if bit} | {"ca0"}
    selected |= {"ca1"} if sel1 else set()
    selected |= {"ca2"} if sel2 else set()
    return sum(len(element.branches) for element in design.array.elements if element.name in selected)


def equation_figures(design):
    spec = design.spec
    return dict(_equation_check(spec.cx_array, spec.span_db, spec.step_db, design.split))


@functools.lru_cache(maxsize=64)
def _equation_check(kind, span_db, step_db, split):
    """One ngspice run for each code table and split, since swing and rate do not change it."""
    plan = specs.ARRAYS[kind](span_db, step_db)
    names = list(plan.weights())
    cx_weights = {name: weight for name, weight in plan.weights().items()}
    ca_weights = split.parts()
    rows = []
    for code, bits, sel1, sel2, _, _ in piecewise.rows(plan, split):
        ca = {"ca0"} | ({"ca1"} if sel1 else set()) | ({"ca2"} if sel2 else set())
        rows.append((code, ca, {name for name, bit in zip(names, bits) if bit}))
    expected = equation.expected_gains(rows, ca_weights, cx_weights)
    tool = list(piecewise.curve(plan, split))
    with tempfile.TemporaryDirectory(prefix="clindb-equation-") as folder:
        measured = equation.run(rows, ca_weights, cx_weights, folder)
    codes = [row[0] for row in rows]
    result = equation.compare(measured, tool, equation.TOLERANCE_DB, codes)
    check = equation.compare(expected, tool, equation.TOLERANCE_DB, codes)
    return tuple({"codes": len(rows), "worst_code": result.code, "worst_difference_db": result.difference_db,
                  "tolerance_db": equation.TOLERANCE_DB, "passed": result.passed and check.passed}.items())


# REFERENCE CASES

@functools.lru_cache(maxsize=1)
def reference_figures():
    plan = caps.CodePlan(LETTER_SPAN_DB, LETTER_STEP_DB)
    single_ca = plan.ca_realisable()
    single = piecewise.evaluate(plan, piecewise.Split.single(single_ca, plan.codes))
    letter = piecewise.evaluate(plan, LETTER_SPLIT)
    held = _search("terminated", LETTER_SPAN_DB, LETTER_STEP_DB, piecewise.HELD)
    four = _search("terminated", LETTER_SPAN_DB, LETTER_STEP_DB, piecewise.FOUR)
    letter_figures = {
        "span_db": LETTER_SPAN_DB, "step_db": LETTER_STEP_DB, "last_code": plan.codes,
        "cx_top_cu": float(plan.cx_max), "ca_octave_cu": plan.ca_exact(OCTAVE_DB),
        "ca_single_cu": float(single_ca),
        "single": single.figures(), "published_split": _split_figures(LETTER_SPLIT) | letter.figures(),
        "flat_steps": [int(code) for code in (letter.steps_db == 0.0).nonzero()[0]],
        "held_search": _split_figures(held.split) | held.linearity.figures() | {"feasible": held.feasible},
        "four_search": _split_figures(four.split) | four.linearity.figures() | {"feasible": four.feasible},
        "published": LETTER_PUBLISHED,
    }

    digits = caps.DigitPlan(SLIDES_SPAN_DB, SLIDES_STEP_DB)
    ca = Fraction(SLIDES_CA_STEPS) * caps.STEP_CU
    slides_single = piecewise.evaluate(digits, piecewise.Split.single(ca, digits.codes))
    slides_four = _search("digits", SLIDES_SPAN_DB, SLIDES_STEP_DB, piecewise.FOUR)
    slides = {
        "span_db": SLIDES_SPAN_DB, "step_db": SLIDES_STEP_DB, "last_code": digits.codes,
        "cx_top_cu": float(digits.cx_max), "ca_cu": float(ca), "ca_steps": SLIDES_CA_STEPS,
        "ca_exact_cu": digits.ca_exact(),
        "single": slides_single.figures(),
        "four_search": _split_figures(slides_four.split) | slides_four.linearity.figures()
        | {"feasible": slides_four.feasible},
    }
    return {"letter": letter_figures, "slides": slides}


def _split_figures(split):
    return {"ca0_cu": float(split.ca0), "ca1_cu": float(split.ca1), "ca2_cu": float(split.ca2),
            "ends": list(split.ends), "hold": split.hold}


# ALL FIGURES

def size_figures(spec):
    design = design_for(spec)
    plan, split, array, mim = design.plan, design.split, design.array, design.mim
    width = spec.unit_um
    bits = list(plan.weights())
    nominal = design.chains["nom"]
    cx_elements = [element for element in array.elements if element.name in bits]
    ca_elements = [element for element in array.elements if element.name not in bits]
    ideal = piecewise.evaluate(plan, split)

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
            "target_span_db": plan.target_span_db,
            "ca_exact_octave_cu": plan.ca_exact(OCTAVE_DB),
            "ca_exact_span_cu": plan.ca_exact(),
            "ca_realisable_cu": float(plan.ca_realisable()),
            "ca_over_step": float(plan.ca_realisable() / caps.STEP_CU),
        },
        "weights": element_figures(cx_elements, nominal),
        "parts": element_figures(ca_elements, nominal),
        "units_per_half": sum(element.units for element in array.elements),
        "cx_units_per_half": sum(element.units for element in cx_elements),
        "split": _split_figures(split) | {
            "source": "search" if design.search else "spec",
            "ranges": ranges(plan, split),
            "step_min_lsb": piecewise.STEP_MIN_LSB,
            "span_tolerance_db": piecewise.SPAN_TOLERANCE_DB,
        },
        "linearity": ideal.figures(),
    }
    if design.search is not None:
        figures["split"]["search"] = {"seed": piecewise.SEED, "evaluations": design.search.evaluations,
                                      "feasible": design.search.feasible}
    if isinstance(plan, caps.CodePlan):
        figures["plan"]["terminated"] = plan.terminated
        if plan.terminated:
            figures["plan"]["top_offset"] = plan.top_weight_steps
    else:
        figures["plan"]["steps"] = plan.steps
        figures["plan"]["digits"] = plan.digits
        figures["plan"]["cx_span_cu"] = float(plan.cx_span)

    corners = {}
    for name, corner in mim.corners.items():
        corners[name] = {
            "area_cap_ff_per_um2": corner.area_cap * 1e15,
            "edge_growth_um": corner.edge_growth_um,
            "effective_side_um": width + corner.edge_growth_um,
            "capacitance_ff": corner.capacitance(width, width) * 1e15,
            "sigma_rel": mim.unit_sigma(width, width, name),
        }
    figures["unit"] = {"device": caps.MIM_SUBCKT, "width_um": width, "length_um": width,
                       "sw_mm_cmim": mim.mismatch, "corners": corners}
    figures["chains"] = chain_figures(design)
    figures["ktc"] = ktc_figures(design)
    figures["mismatch"] = mismatch_figures(design)
    figures["budgets"] = budget_figures(design)
    figures["equation"] = equation_figures(design)
    figures["reference"] = reference_figures()
    figures["kit_files"] = list(mim.sources) + [str(chains.tech_file(spec.kit_dir))]

    predicted = piecewise.curve(plan, split, figures["chains"]["corners"]["nom"]["bits"],
                                figures["chains"]["corners"]["nom"]["parts"])
    header = ["code", *bits, "sel1", "sel2", "cx_cu", "ca_cu", "gain_db", "gain_model_db"]
    rows = []
    for (code, word, sel1, sel2, cx, ca), gain, model in zip(piecewise.rows(plan, split), ideal.gains_db, predicted):
        rows.append([code, *word, sel1, sel2, float(cx), float(ca), float(gain), float(model)])
    return figures, header, rows


def bound_failures(figures):
    failures = []
    ktc = figures["ktc"]
    if not ktc["passed"]:
        row = ktc["corners"][ktc["worst_corner"]]
        failures.append(f"kT/C bound fails at the {ktc['worst_corner']} MIM corner: {row['noise_uv_rms']:.1f} uV rms "
                        f"at code {row['code']} against {row['limit_uv_rms']:.1f} uV rms")
    mismatch = figures["mismatch"]
    if not mismatch["passed"]:
        worst = mismatch["corners"][mismatch["worst_corner"]]["worst"]
        failures.append(f"mismatch bound fails at the {mismatch['worst_corner']} MIM corner: carry {worst['code']} "
                        f"to {worst['next_code']} reaches {worst['error_lsb']:.3f} LSB at 3 sigma "
                        f"against {mismatch['limit_lsb']} LSB")
    chain = figures["chains"]
    if not chain["passed"]:
        worst = chain["corners"]["low"]["worst"]
        failures.append(f"chain bound fails at the low MIM corner: carry {worst['code']} to {worst['next_code']} "
                        f"moves by {worst['parasitic_lsb']:.3f} LSB against {chain['limit_lsb']} LSB")
    settling = figures["budgets"]["settling"]
    if not figures["budgets"]["passed"]:
        if settling["hold_ns"] <= 0:
            failures.append(f"settling budget fails at {figures['spec']['rate_hz'] / 1e6:g} MS/s: "
                            "no hold time is left after the non-overlap and the clock edges")
        else:
            failures.append(f"settling budget fails at {figures['spec']['rate_hz'] / 1e6:g} MS/s: the OTA needs "
                            f"{settling['power_mw']:.2f} mW against {settling['power_limit_mw']:g} mW")
    check = figures["equation"]
    if not check["passed"]:
        failures.append(f"equation check fails at code {check['worst_code']}: ngspice differs by "
                        f"{check['worst_difference_db']:.2e} dB against {check['tolerance_db']:g} dB")
    return failures
