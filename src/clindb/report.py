from fractions import Fraction
from pathlib import Path

from . import sizing

LETTER = "Piecewise linear-in-dB variable gain amplifier to enhance integral nonlinearity"
SLIDES = "A Switched-Capacitor Variable Gain Amplifier for CCD Image Sensor Interface System"
SHOWN_CARRIES = 5


def branch_text(branches):
    if not branches:
        return "none"
    lengths = sorted(set(branches))
    return " + ".join(f"{branches.count(length)} x {length}" for length in lengths)


def fraction_text(value):
    value = Fraction(value).limit_denominator(64)
    if value.denominator == 1:
        return str(value.numerator)
    if value > 1:
        return f"{float(value):g}"
    return f"{value.numerator}/{value.denominator}"


def split_text(row):
    return (f"Ca0 = {fraction_text(row['ca0_cu'])}, Ca1 = {fraction_text(row['ca1_cu'])}, "
            f"Ca2 = {fraction_text(row['ca2_cu'])} Cu, ranges ending at {', '.join(str(e) for e in row['ends'])}")


def element_table(kind, rows):
    lines = [f"| {kind} | weight (Cu) | branches (count x units in series) | units | predicted at nom (Cu) |",
             "|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['name']} | {fraction_text(row['weight_cu'])} | {branch_text(row['branches'])} | "
                     f"{row['units']} | {row['predicted_cu']:.4f} |")
    return lines


# SECTIONS

def inputs(figures):
    spec, unit = figures["spec"], figures["unit"]
    return [
        "| input | value |",
        "|---|---|",
        f"| span | {spec['span_db']:g} dB |",
        f"| step | {spec['step_db']:g} dB |",
        f"| swing | {spec['swing_vpp_diff']:g} V differential peak to peak |",
        f"| sample rate | {spec['rate_hz'] / 1e6:g} MS/s |",
        f"| supply | {spec['supply_v']:g} V |",
        f"| unit | W = L = {unit['width_um']:g} um |",
    ]


def codes_section(figures):
    spec, plan = figures["spec"], figures["plan"]
    last = plan["last_code"]
    lines = ["## Codes and Cx array", ""]
    if spec["cx_array"] == "terminated" and plan["terminated"]:
        lines.append(
            f"The weights follow equation (2) of \"{LETTER}\" (section 2). "
            f"{plan['code_count']} steps of {spec['step_db']:g} dB fill the span, so the last code is {last}. "
            f"For codes below 128 the bits b6..b0 equal the code and b7 is 0. "
            f"From code 128 on, b7 is set and b6..b0 equal the code minus {plan['top_offset']}.")
    elif spec["cx_array"] == "terminated":
        top = len(figures["weights"]) - 1
        lines.append(
            f"The weights follow equation (2) of \"{LETTER}\" (section 2) without the termination b7, which only "
            f"codes from 128 on need. {plan['code_count']} steps of {spec['step_db']:g} dB fill the span, so the "
            f"last code is {last}, and the bits b{top}..b0 equal the code.")
    else:
        lines.append(
            f"The array follows the slides \"VGA design: VGA2\" and \"Variable Capacitor\" of \"{SLIDES}\". "
            f"The {plan['code_count']} steps of {spec['step_db']:g} dB span one step of the coarse stage, "
            f"so the codes run from 0 to {last} and Cx at the span ({fraction_text(plan['cx_span_cu'])} Cu) "
            f"is code 0 of the next coarse setting. Code k sets n2a = k mod 8 and n2b = k div 8, "
            f"and each digit is built from three binary bits, so the bits equal the code.")
    lines += ["", *element_table("bit", figures["weights"])]
    lines += [
        "",
        f"Cx steps by {fraction_text(plan['step_cu'])} Cu and reaches {plan['cx_top_cu']:g} Cu at code {last}, "
        f"with {figures['cx_units_per_half']} units in each half. The unit counts of the series chains come "
        "from the chain model below.",
    ]
    return lines


def split_section(figures):
    plan, split, lin = figures["plan"], figures["split"], figures["linearity"]
    lines = [
        "## Reference capacitor and split",
        "",
        "The single-curve Ca follows from the Cx that the span calls for, Ca = Cx / x with x = (G - 1)/(G + 1), "
        f"rounded to a quarter unit as in section 3 of \"{LETTER}\".",
        "",
        "| figure | value |",
        "|---|---|",
        f"| Ca for a span of {sizing.OCTAVE_DB:.2f} dB | {plan['ca_exact_octave_cu']:.4f} Cu |",
        f"| Ca for a span of {figures['spec']['span_db']:g} dB | {plan['ca_exact_span_cu']:.4f} Cu |",
        f"| Ca realisable | {plan['ca_realisable_cu']:g} Cu |",
        f"| Ca / Cx step | {plan['ca_over_step']:g} |",
        "",
    ]
    if split["source"] == "search":
        search = split["search"]
        lines.append(
            "Ca is split into Ca0, Ca1 and Ca2, which the select bits sel1 and sel2 add over four code ranges. "
            "The split was found by differential evolution over integer variables (Ca parts in eighths of Cu, "
            f"range ends as codes) with seed {search['seed']} and {search['evaluations']} evaluations. It minimises "
            f"the largest |INL| with every step at least {split['step_min_lsb']} LSB and the span within "
            f"{split['span_tolerance_db']} dB of {plan['target_span_db']:g} dB. Among equal INL it prefers "
            "the widest smallest step and then the lowest rms INL.")
    else:
        lines.append(f"The split was taken from {figures['spec']['source']}.")
    lines += [
        "",
        "| range | codes | sel1 | sel2 | Ca (Cu) |",
        "|---|---|---|---|---|",
    ]
    for row in split["ranges"]:
        held = ", Cx held" if row["held"] else ""
        lines.append(f"| {row['range']} | {row['first']} to {row['last']} | {row['sel1']} | {row['sel2']} | "
                     f"{fraction_text(row['ca_cu'])}{held} |")
    lines += ["", *element_table("part", figures["parts"])]
    lines += [
        "",
        f"Each half holds {figures['units_per_half']} units. With ideal capacitors the split gives a span of "
        f"{lin['span_db']:.4f} dB, an end-point LSB of {lin['lsb_db']:.5f} dB, INL of {lin['inl_lsb']:.3f} LSB "
        f"at code {lin['inl_code']}, and DNL from {lin['dnl_min_lsb']:+.3f} to {lin['dnl_max_lsb']:+.3f} LSB. "
        f"The smallest step is {lin['step_min_lsb']:.3f} LSB, from code {lin['step_min_code']} to "
        f"{lin['step_min_code'] + 1}.",
    ]
    return lines


def chain_section(figures):
    chain = figures["chains"]
    nominal, low = chain["corners"]["nom"], chain["corners"]["low"]
    counts = ", ".join(f"{name} Cu with {count} units" for name, count in chain["counts"].items())
    lines = [
        "## Series chains",
        "",
        f"Every inner node of a chain floats and carries {chain['node_ff']:.3f} fF to the substrate, from the "
        "drawn met3 plate with its tab and the met4 strap over the field, with the area and perimeter "
        "coefficients of the kit's Magic tech file (default extraction style). The chain counts are chosen at "
        f"the nominal unit as the ones whose weight comes closest to the target: {counts}. "
        "The same counts are kept at the other MIM corners.",
        "",
        "| MIM corner | Cu (fF) | Cp / Cu | 1/2 (Cu) | 1/4 (Cu) | 1/8 (Cu) | INL (LSB) | DNL min (LSB) | DNL max (LSB) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for name, row in chain["corners"].items():
        weights = [row["chains"][key]["weight_cu"] for key in ("1/2", "1/4", "1/8")]
        lin = row["linearity"]
        lines.append(f"| {name} | {row['unit_ff']:.2f} | {row['node_over_unit']:.4f} | {weights[0]:.4f} | "
                     f"{weights[1]:.4f} | {weights[2]:.4f} | {lin['inl_lsb']:.3f} | {lin['dnl_min_lsb']:+.3f} | "
                     f"{lin['dnl_max_lsb']:+.3f} |")
    lines += [
        "",
        "The predicted DNL at every carry (a step where more than one bit changes) is listed below for the "
        "largest parasitic shifts, with the ideal DNL of the same step beside it.",
        "",
        "| carry | DNL at nom (LSB) | DNL at low (LSB) | ideal DNL (LSB) | shift at low (LSB) |",
        "|---|---|---|---|---|",
    ]
    shown = sorted(low["carries"], key=lambda row: abs(row["parasitic_lsb"]), reverse=True)[:SHOWN_CARRIES]
    by_code = {row["code"]: row for row in nominal["carries"]}
    for row in sorted(shown, key=lambda row: row["code"]):
        lines.append(f"| {row['code']} to {row['next_code']} | {by_code[row['code']]['dnl_lsb']:+.3f} | "
                     f"{row['dnl_lsb']:+.3f} | {row['ideal_dnl_lsb']:+.3f} | {row['parasitic_lsb']:+.3f} |")
    verdict = "holds" if chain["passed"] else "fails"
    worst = low["worst"]
    lines += [
        "",
        f"The largest shift at the low MIM corner is {worst['parasitic_lsb']:+.3f} LSB at the carry from code "
        f"{worst['code']} to {worst['next_code']}, against a bound of {chain['limit_lsb']} LSB, so the bound "
        f"{verdict}. Every carry is in report.json.",
    ]
    return lines


def ktc_section(figures):
    ktc = figures["ktc"]
    lines = [
        "## kT/C bound",
        "",
        f"The output noise 2kT(Ca + Cx)/(Ca - Cx)^2 of equation (4) of \"{LETTER}\" (section 3) is taken at every "
        f"code with the Ca of its range and T = {ktc['temperature_k']:g} K. It must stay below V_LSB^2/12 with "
        f"V_LSB = swing/1024 = {ktc['lsb_mv']:.3f} mV.",
        "",
        "| MIM corner | worst code | Ca (Cu) | noise (uV rms) | limit (uV rms) | margin |",
        "|---|---|---|---|---|---|",
    ]
    for name, row in ktc["corners"].items():
        lines.append(f"| {name} | {row['code']} | {fraction_text(row['ca_cu'])} | {row['noise_uv_rms']:.1f} | "
                     f"{row['limit_uv_rms']:.1f} | {row['margin']:.2f}x |")
    verdict = "holds" if ktc["passed"] else "fails"
    lines += [
        "",
        f"The bound {verdict} at the worst corner ({ktc['worst_corner']}). The smallest unit that meets it there "
        f"is {ktc['smallest_unit_ff']:.2f} fF (W = L = {ktc['smallest_width_um']:.2f} um).",
    ]
    return lines


def mismatch_section(figures):
    unit, mismatch = figures["unit"], figures["mismatch"]
    lines = [
        "## Mismatch",
        "",
        f"The kit's model gives each {unit['device']} instance a relative sigma of "
        f"sw_mm_cmim / sqrt((W + dw)(L + dw)) with sw_mm_cmim = {unit['sw_mm_cmim']:g}, "
        f"that is {100 * unit['sw_mm_cmim']:.2f} %/sqrt(area in um^2) on the area after edge growth. "
        "The global spread of C_A is common to every unit and cancels in the gain. "
        "A chain of n units adds sigma_u^2/n^3 to the variance of its weight. The gain step at each carry is "
        "taken to first order in every unit of Cx and Ca0 and expressed in end-point LSB.",
        "",
        "| MIM corner | C_A (fF/um^2) | dw (um) | C (fF) | unit sigma (%) |",
        "|---|---|---|---|---|",
    ]
    for name, row in unit["corners"].items():
        lines.append(f"| {name} | {row['area_cap_ff_per_um2']:.3f} | {row['edge_growth_um']:.3f} | "
                     f"{row['capacitance_ff']:.2f} | {100 * row['sigma_rel']:.4f} |")
    lines += [
        "",
        f"| carry | switched in | switched out | sigma (Cu) | {mismatch['sigmas']} sigma (LSB) |",
        "|---|---|---|---|---|",
    ]
    corner = mismatch["corners"][mismatch["worst_corner"]]
    shown = sorted(corner["carries"], key=lambda row: row["error_lsb"], reverse=True)[:SHOWN_CARRIES]
    if corner["top"] is not None and corner["top"] not in shown:
        shown.append(corner["top"])
    for row in shown:
        lines.append(f"| {row['code']} to {row['next_code']} | {', '.join(row['entering'])} | "
                     f"{', '.join(row['leaving'])} | {row['sigma_cu']:.5f} | {row['error_lsb']:.4f} |")
    verdict = "holds" if mismatch["passed"] else "fails"
    worst, top = corner["worst"], corner["top"]
    opening = f"The table lists the largest carries at the worst MIM corner ({mismatch['worst_corner']})"
    if top is None:
        opening += ", and the top bit first switches in alone."
    else:
        opening += f" and the carry where {top['entering'][0]} first switches in."
    lines += [
        "",
        opening + f" The worst is code {worst['code']} to {worst['next_code']} "
        f"at {worst['error_lsb']:.4f} LSB. The limit is {mismatch['limit_lsb']} LSB, so the bound {verdict} with "
        f"a margin of {mismatch['margin']:.2f}x. The smallest square unit that meets it is "
        f"W = L = {mismatch['smallest_width_um']:.2f} um.",
    ]
    return lines


def summing_lines(budget):
    node = budget["summing"]
    parts = node["array_ff"]
    gate = ("The gate of the input device is not counted here, because the OTA is not sized yet, and clindb ota "
            "adds it to the budget it checks." if node["gate_ff"] is None
            else f"The gate of the input device adds {node['gate_ff']:.0f} fF.")
    lines = [
        "Cp of one summing node is taken from the drawn array, with the kit's Magic coefficients for met4, the "
        f"OTA's input wiring and a route of {node['route_um']:g} um of shielded met4 to the OTA. The wiring to the "
        "other summing node counts twice, because that node moves the other way.",
        "",
        "| part | fF |",
        "|---|---|",
    ]
    lines += [f"| array, {name.replace('_', ' ')} | {value:.1f} |" for name, value in parts.items()]
    lines += [
        f"| OTA input wiring | {node['ota_input_ff']:.1f} |",
        f"| route | {node['route_ff']:.1f} |",
        f"| node to every other net | {node['ground_ff']:.1f} |",
        f"| differential Cp without the gate | {node['differential_ff']:.1f} |",
        "",
        gate,
        "",
        "| MIM corner | beta at code 0 | beta at the last code |",
        "|---|---|---|",
    ]
    for corner, ends in budget["beta_ends"].items():
        first, last = ends.values()
        lines.append(f"| {corner} | {first:.4f} | {last:.4f} |")
    return lines


def budget_section(figures):
    budget = figures["budgets"]
    load, settle = budget["load"], budget["settling"]
    verdict = "is met" if budget["passed"] else "is not met"
    return [
        "## OTA budgets",
        "",
        f"The feedback factor in phi2 is beta = (Ca - Cx)/(Cplates + Cp), where every plate on the summing node "
        "counts, selected or not. The smallest is "
        f"{budget['beta_min']:.4f}, at code {budget['beta_code']} at the {budget['beta_corner']} MIM corner, with "
        f"Cp = {load['summing_pf'] * 1e3:.0f} fF. A static error 1/(beta A) below 2^-10 needs a DC gain of "
        f"{budget['dc_gain_db']:.1f} dB, and {budget['dc_gain_with_margin_db']:.1f} dB with 6 dB more for the "
        f"dynamic error and the residual offset (\"{LETTER}\", section 3).",
        "",
        *summing_lines(budget),
        "",
        f"The phi2 load on one output is taken at code {load['code']} with the high MIM corner, "
        "C_L + Ca(1 - beta) + Cx(1 + beta) + Cc + Cs plus the bottom plates and switches on that output.",
        "",
        "| part | value |",
        "|---|---|",
        f"| C_L | {load['output_pf']:.3f} pF |",
        f"| Ca, Cx | {load['ca_pf']:.3f} pF, {load['cx_pf']:.3f} pF |",
        f"| beta | {load['beta']:.4f} |",
        f"| Cc + Cs | {load['cmfb_pf']:.3f} pF |",
        f"| bottom plates | {load['plates']} x {load['plate_ff']:.2f} fF |",
        f"| switch allowance | {load['switch_pf']:.3f} pF |",
        f"| total | {load['total_pf']:.3f} pF |",
        "",
        f"The hold lasts {settle['hold_ns']:.1f} ns after the non-overlap and both edges. A full-scale step of "
        f"{settle['step_v']:g} V must settle to {settle['error_mv']:.3f} mV (0.5 LSB). Slewing gets "
        f"{100 * settle['slew_share']:.0f} % of the hold and linear settling the rest.",
        "",
        "| figure | needed |",
        "|---|---|",
        f"| closed-loop time constant | {settle['tau_ns']:.2f} ns or less |",
        f"| OTA unity-gain frequency into the load | {settle['gbw_mhz']:.0f} MHz |",
        f"| gm per input device | {settle['gm_ms']:.3f} mS |",
        f"| slew rate on each output | {settle['slew_v_per_us']:.1f} V/us |",
        f"| tail current (slew, or gm at gm/ID = {settle['gm_id']:g}) | {settle['tail_ua']:.0f} uA |",
        f"| OTA power | {settle['power_mw']:.2f} mW (limit {settle['power_limit_mw']:g} mW) |",
        "",
        f"The settling budget {verdict}. Cp, Cc + Cs and the switch allowance are estimates until the switches and "
        "the CMFB are sized and the stage is extracted.",
    ]


def equation_section(figures):
    check = figures["equation"]
    verdict = "agrees" if check["passed"] else "does not agree"
    return [
        "## Equation check",
        "",
        f"One ngspice transient of all {check['codes']} codes, with ideal switches, ideal capacitors and a VCVS of "
        "gain 1e6, was built from the code table and the split above. The largest difference from the tool's "
        f"gain is {check['worst_difference_db']:+.2e} dB at code {check['worst_code']}, so the equation "
        f"{verdict} within {check['tolerance_db']:g} dB.",
    ]


def reference_section(figures):
    letter, slides = figures["reference"]["letter"], figures["reference"]["slides"]
    single, published = letter["single"], letter["published_split"]
    held, four = letter["held_search"], letter["four_search"]
    flat = " and ".join(f"code {code} to {code + 1}" for code in letter["flat_steps"])
    held_l2 = f"{held['ends'][0] + 1} to {held['ends'][1]}"
    return [
        "## Reference cases",
        "",
        f"The letter's case is rebuilt from its equations. A span of {letter['span_db']:g} dB in steps of "
        f"{letter['step_db']:g} dB gives {letter['last_code']} as the last code and Cx up to "
        f"{letter['cx_top_cu']:g} Cu. Ca is {letter['ca_octave_cu']:.4f} Cu for 6.02 dB and "
        f"{fraction_text(letter['ca_single_cu'])} Cu after rounding. The ideal-capacitor INL is printed beside "
        "the published figures, which come from transistor-level simulation and gate nothing here.",
        "",
        "| design | split | INL (LSB) | published INL (LSB) | smallest step (LSB) |",
        "|---|---|---|---|---|",
        f"| single curve | Ca = {fraction_text(letter['ca_single_cu'])} Cu | {single['inl_lsb']:.3f} | "
        f"{letter['published']['single_inl_lsb']} | {single['step_min_lsb']:.3f} |",
        f"| published split, L2 held | {split_text(published)} | {published['inl_lsb']:.3f} | "
        f"{letter['published']['piecewise_inl_lsb']} | {published['step_min_lsb']:.3f} |",
        f"| search on the letter's structure | {split_text(held)} | {held['inl_lsb']:.3f} | | "
        f"{held['step_min_lsb']:.3f} |",
        f"| search with four ranges | {split_text(four)} | {four['inl_lsb']:.3f} | | {four['step_min_lsb']:.3f} |",
        "",
        f"The published split has steps of exactly 0 dB from {flat}. The search on the letter's structure "
        f"(Ca1 = 0, Cx held in L2, Ca0 + Ca2 equal to the single-curve Ca) ends L1 at code {held['ends'][0]} "
        f"with L2 at codes {held_l2}, where the letter ends L1 at 153.",
        "",
        f"The 8-bit case of \"{SLIDES}\" has steps of {slides['step_db']:g} dB, codes 0 to {slides['last_code']} "
        f"and Cx up to {slides['cx_top_cu']:g} Cu. Ca = {slides['ca_steps']} Cx steps = "
        f"{fraction_text(slides['ca_cu'])} Cu ({slides['ca_exact_cu']:.3f} Cu exact).",
        "",
        "| design | split | span (dB) | INL (LSB) | smallest step (LSB) |",
        "|---|---|---|---|---|",
        f"| single curve | Ca = {fraction_text(slides['ca_cu'])} Cu | {slides['single']['span_db']:.3f} | "
        f"{slides['single']['inl_lsb']:.3f} | {slides['single']['step_min_lsb']:.3f} |",
        f"| search with four ranges | {split_text(slides['four_search'])} | {slides['four_search']['span_db']:.3f} | "
        f"{slides['four_search']['inl_lsb']:.3f} | {slides['four_search']['step_min_lsb']:.3f} |",
    ]


def markdown(figures, header):
    title = Path(figures["spec"]["source"]).stem
    gain = figures["linearity"]
    lines = [
        f"# Sizing of {title}",
        "",
        f"The stage has a gain of (Ca + Cx)/(Ca - Cx). Cx steps by Cu/8 from code 0 to code "
        f"{figures['plan']['last_code']}, and Ca follows the split below, which gives a span of "
        f"{gain['span_db']:.3f} dB. The inputs were read from {figures['spec']['source']} and the unit from the "
        f"{figures['unit']['device']} model of the {figures['spec']['kit']} kit.",
        "",
        *inputs(figures), "",
        *codes_section(figures), "",
        *split_section(figures), "",
        *chain_section(figures), "",
        *ktc_section(figures), "",
        *mismatch_section(figures), "",
        *budget_section(figures), "",
        *equation_section(figures), "",
        *reference_section(figures), "",
        "## Files",
        "",
        f"The code table is in codes.csv with the columns {', '.join(header)}, where gain_model_db is the gain "
        "with the chain model at the nominal corner. Every figure above is in report.json. The kit files read "
        "were:",
        "",
    ]
    lines += [f"- {path}" for path in figures["kit_files"]]
    return "\n".join(lines) + "\n"


def summary(figures, out):
    plan, split, lin = figures["plan"], figures["split"], figures["linearity"]
    ktc, mismatch, chain = figures["ktc"], figures["mismatch"], figures["chains"]
    budget, check = figures["budgets"], figures["equation"]
    letter, slides = figures["reference"]["letter"], figures["reference"]["slides"]
    published = letter["published"]
    unit = figures["unit"]["corners"]
    worst = mismatch["corners"][mismatch["worst_corner"]]["worst"]
    low = chain["corners"]["low"]["worst"]
    settle = budget["settling"]
    counts = ", ".join(f"{name}: {count}" for name, count in chain["counts"].items())
    return "\n".join([
        f"codes 0 to {plan['last_code']}, Cx step Cu/8, Cx top {plan['cx_top_cu']:g} Cu, "
        f"single-curve Ca {plan['ca_realisable_cu']:g} Cu",
        f"split ({split['source']}): {split_text(split)}; span {lin['span_db']:.3f} dB, INL {lin['inl_lsb']:.3f} LSB, "
        f"smallest step {lin['step_min_lsb']:.3f} LSB",
        f"unit {figures['unit']['width_um']:g} um: {unit['nom']['capacitance_ff']:.2f} fF "
        f"(low {unit['low']['capacitance_ff']:.2f}, high {unit['high']['capacitance_ff']:.2f}); chain units {counts}; "
        f"inner node {chain['node_ff']:.3f} fF",
        f"kT/C: margin {ktc['margin']:.2f}x at the {ktc['worst_corner']} corner; mismatch: carry {worst['code']} to "
        f"{worst['next_code']} at {worst['error_lsb']:.3f} LSB (3 sigma), margin {mismatch['margin']:.2f}x",
        f"chains: carry {low['code']} to {low['next_code']} moves by {low['parasitic_lsb']:+.3f} LSB at the low "
        f"corner against {chain['limit_lsb']} LSB",
        f"beta: {' and '.join(f'{value:.3f} at code {code}' for code, value in budget['beta_ends']['nom'].items())} "
        f"(nom, Cp {budget['summing']['cp_ff']:.0f} fF without the pair's gate)",
        f"OTA: {budget['dc_gain_db']:.1f} dB DC gain ({budget['dc_gain_with_margin_db']:.1f} dB with margin), "
        f"gm {settle['gm_ms']:.2f} mS, tail {settle['tail_ua']:.0f} uA, {settle['power_mw']:.2f} mW into "
        f"{budget['load']['total_pf']:.2f} pF",
        f"equation check: {check['codes']} codes in ngspice, worst {check['worst_difference_db']:+.1e} dB at code "
        f"{check['worst_code']}",
        f"letter: single curve {letter['single']['inl_lsb']:.3f} LSB (published {published['single_inl_lsb']}), "
        f"published split {letter['published_split']['inl_lsb']:.3f} LSB (published "
        f"{published['piecewise_inl_lsb']}), search on its structure ends L1 at {letter['held_search']['ends'][0]}; "
        f"8-bit single curve {slides['single']['inl_lsb']:.3f} LSB",
        f"wrote {out / 'report.md'}, {out / 'report.json'} and {out / 'codes.csv'}",
    ])
