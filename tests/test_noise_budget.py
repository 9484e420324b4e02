import functools
import math
import re
import time
from pathlib import Path

import pytest

from clindb import budgets, caps, codes, netlist, noise, ota, piecewise, sizing, spice, stage, switches
from clindb import spec as specs

ROOT = Path(__file__).resolve().parents[1]
NETLISTS = [ROOT / "netlist" / f"{cell}.spice" for cell in ("vga_caps", "vga_ota", "vga_fine", "vga_cells")]
CURVE = ROOT / "tests" / "cases" / "switches" / "ron_85.txt"
CODE = 171
TEMPERATURE_C = 27.0
TEMPERATURE_K = 300.15
MIM = "sky130_fd_pr__cap_mim_m3_1"


@functools.lru_cache(maxsize=1)
def summing_cp():
    """Cp of one summing node as the decks take it."""
    design = sizing.design_for(specs.load(sizing.RELEASE_SPEC))
    figures, _ = ota.design(ROOT / "build" / "lut")
    return stage.summing_cp(figures, stage.wiring(design, ROOT / "netlist" / "summing.json"))

# CHARGE DECKS
START_HZ = 1e3
STOP_HZ = 1e12
POINTS_PER_DECADE = 20
SCALE = 1e15                       # charges in fC
HOLD_OHM = 1e12                    # noiseless dc path of every chain inner net
TAIL_LIMIT = 1e-3                  # share of the power above STOP_HZ, from the last point
RC = (300.0, 200.0, 1e-12, 0.3e-12)  # input and summing-node resistors, sampling and summing capacitors
CHARGES = "charges.txt"

# CHECKS
SIZE_TOLERANCE = 0.1               # trnoise size against the sampling network
# The pair window spans 1.35, less than sqrt(2), so a bench inside it falls
# out when its noise power halves or doubles.
PAIR_WINDOW = (0.85, 1.15)
SUMMARY = "summary.txt"
SUM_TOLERANCE = 1e-6

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?(?:nan|inf)"
_RECORD = re.compile(rf"^([A-Za-z_][\w.]*)\s*=\s*({_NUMBER})$", re.IGNORECASE)
_TROUBLE = re.compile(r"error|warning|aborted|singular|too small|cannot|not found", re.IGNORECASE)


class BudgetError(ValueError):
    pass


@pytest.fixture(scope="module")
def design():
    return sizing.design_for(specs.load(sizing.RELEASE_SPEC))


def top_capacitors(design, corner):
    unit = design.mim.corners[corner].capacitance(design.spec.unit_um, design.spec.unit_um)
    row = next(row for row in piecewise.rows(design.plan, design.split) if row[0] == CODE)
    return float(row[5]) * unit, float(row[4]) * unit


# NGSPICE

def run(deck, name, folder):
    """Run the deck in folder and return its wall time, refusing any line of the log that reports trouble."""
    start = time.monotonic()
    log = spice.run_batch(deck, f"{name}.sp", folder, BudgetError, files={".spiceinit": spice.SPICEINIT})
    seconds = time.monotonic() - start
    for number, line in enumerate(log.read_text().splitlines(), 1):
        if _TROUBLE.search(line):
            raise BudgetError(f"ngspice reports on line {number} of the {name} log: {line.strip()}")
    return seconds


def read_values(path, names, what, prefix=""):
    """name -> value of every 'name = value' line whose name begins with prefix, each of names present and finite.

    Every line must parse, whatever its name.
    """
    if not path.is_file():
        raise BudgetError(f"{path} not found, so ngspice wrote no {what}")
    values = {}
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.strip()
        if not line:
            continue
        match = _RECORD.match(line)
        if match is None:
            raise BudgetError(f"unparsed line {number} of the {what}: {line!r}")
        name, value = match.group(1), float(match.group(2))
        if not name.startswith(prefix):
            continue
        if name in values:
            raise BudgetError(f"{name} occurs twice in the {what}")
        if not math.isfinite(value):
            raise BudgetError(f"{name} is {value!r} in the {what}, so the run failed")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise BudgetError(f"the {what} lack {', '.join(missing)}")
    return values


def library(kit_dir):
    return f".lib {Path(kit_dir) / 'libs.tech' / 'combined' / 'sky130.lib.spice'} tt"


# CHARGE ON A NODE

def plate_charge(label, node, plates, parasitic_f):
    """B-source at node label that reads, in fC, the charge on node: C (v(node) - v(far)) over its plates."""
    terms = [f"{capacitance:.9g}*(v({node}) - v({far}))" for far, capacitance in plates.items()]
    terms.append(f"{parasitic_f:.9g}*v({node})")
    return [f"b{label} {label} 0 v = {SCALE:g}*(", *(f"+ {term} +" for term in terms[:-1]), f"+ {terms[-1]})"]


def switch_charge(label, sense):
    """The current through sense integrated on 1 F, in fC, which is the charge that the switch gave its node."""
    return [f"f{label} 0 {label} {sense} {SCALE:g}",
            f"c{label} {label} 0 1",
            f"r{label} {label} 0 {HOLD_OHM:g} noisy=0"]


def charge_control(outputs):
    """Gain of every charge from its input at START_HZ, then its noise power and the tail above STOP_HZ."""
    lines = [".control", "set num_threads=1", "set numdgt=12", "set sqrnoise", "op",
             f"ac lin 1 {START_HZ:g} {START_HZ:g}"]
    lines += [f"let gain_{label} = mag(v({label}))" for label, _ in outputs]
    lines.append(f"print {' '.join(f'gain_{label}' for label, _ in outputs)} > {CHARGES}")
    for index, (label, source) in enumerate(outputs):
        # Each .noise adds a spectrum plot and a total plot, so the spectrum of run n is noise(2n - 1).
        spectrum = f"noise{2 * index + 1}.onoise_spectrum"
        lines += [f"noise v({label}) {source} dec {POINTS_PER_DECADE} {START_HZ:g} {STOP_HZ:g}",
                  f"let power_{label} = onoise_total",
                  f"let tail_{label} = {STOP_HZ:g}*{spectrum}[length({spectrum}) - 1]",
                  f"print power_{label} tail_{label} >> {CHARGES}"]
    return lines + [".endc", ".end"]


def read_charges(folder, labels):
    """label -> (gain in F, rms charge in C) from the charge deck's records."""
    names = [f"{kind}_{label}" for label in labels for kind in ("gain", "power", "tail")]
    values = read_values(Path(folder) / CHARGES, names, "charge records")
    charges = {}
    for label in labels:
        gain, power, tail = (values[f"{kind}_{label}"] for kind in ("gain", "power", "tail"))
        if not (gain > 0 and power > 0):
            raise BudgetError(f"{label} has a gain of {gain!r} fC/V and a power of {power!r} fC^2")
        # Above the last pole the spectrum falls as 1/f^2, so f S(f) at STOP_HZ is the power left above it.
        if not 0 <= tail <= TAIL_LIMIT * power:
            raise BudgetError(f"{label} leaves {tail:.3g} of {power:.3g} fC^2 above {STOP_HZ:g} Hz")
        charges[label] = (gain / SCALE, math.sqrt(power) / SCALE)
    return charges


# KT/C OF AN RC

def rc_network():
    """One sampling capacitor between two resistors, with a parasitic capacitor on its summing node."""
    r_in, r_sum, capacitance, parasitic = RC
    lines = ["* RC CHECK",
             "vrcin rcin 0 dc 0 ac 1",
             f"rrcin rcin rcbottom {r_in:g}",
             f"crcsample rcx rcbottom {capacitance:g}",
             f"crcparasitic rcx 0 {parasitic:g}",
             f"rrcsum rcx rcsense {r_sum:g}",
             "vsense_rc rcsense 0 dc 0"]
    lines += plate_charge("plate_rc", "rcx", {"rcbottom": capacitance}, parasitic)
    return lines + switch_charge("switch_rc", "vsense_rc"), [("plate_rc", "vrcin"), ("switch_rc", "vrcin")]


# SAMPLING NETWORK AT CODE 171

def array_units(text):
    """Ports of vga_caps and (top, bottom, w, l) of every unit."""
    ports, units = None, []
    for card in spice.cards(text):
        words = card.split()
        if words[0].lower() == ".subckt":
            ports = words[2:]
        elif len(words) == 6 and words[3] == MIM:
            width, length = (float(word.split("=")[1]) for word in words[4:])
            units.append((words[1], words[2], width, length))
    if ports is None or not units:
        raise BudgetError("the array netlist holds no vga_caps subcircuit or no units")
    return ports, units


def nmos_widths(cells_text):
    """Total NMOS width of every switch cell."""
    widths, name = {}, None
    for words in (card.split() for card in spice.cards(cells_text)):
        if words[0].lower() == ".subckt":
            name = words[1]
        elif len(words) == 8 and words[5] == netlist.NFET:
            widths[name] = widths.get(name, 0.0) + float(words[6].split("=")[1])
    return widths


def closed_switches(text, cells_text, array_nets, high):
    """(name, a, b, Wn) of every switch whose NMOS gate is high and that reaches the array through others.

    The search stops at the ports of the stage, which the deck drives.
    """
    cards = [card.split() for card in spice.cards(text)]
    ports = set(next(words for words in cards if words[0].lower() == ".subckt")[2:])
    widths = nmos_widths(cells_text)
    candidates = [(words[0][1:], words[1], words[2], widths[words[-1]])
                  for words in cards if len(words) == 8 and words[-1].startswith("vga_sw_") and words[3] in high]
    reached, closed = set(array_nets), []
    while True:
        found = [switch for switch in candidates if switch not in closed and {switch[1], switch[2]} & reached]
        if not found:
            return closed
        closed += found
        reached |= {net for _, a, b, _ in found for net in (a, b)} - ports


def phi1_gates(design):
    """Gates that are high in phi1 at CODE."""
    _, word, sel1, sel2, *_ = next(row for row in piecewise.rows(design.plan, design.split) if row[0] == CODE)
    bits = {f"b{index}" for index, level in enumerate(word) if level}
    return {"phi1", "phi1e"} | bits | {name for name, level in (("sel1", sel1), ("sel2", sel2)) if level}


def sampling_deck(design):
    """phi1 at CODE with the real array and every closed switch drawn as a resistor of its on-resistance.

    The on-resistance only sets the band of the sampled noise, not its
    power, so every switch takes the peak of the committed 85 C curve,
    scaled from the reference width.
    """
    ports, units = array_units(NETLISTS[0].read_text())
    stage = NETLISTS[2].read_text()
    instance = next(card.split() for card in spice.cards(stage) if card.split()[0] == "xcaps")
    nets = dict(zip(ports, instance[1:-1]))
    peak = switches.read_curve(CURVE.read_text(), 85.0).peak.ohms
    closed = closed_switches(stage, NETLISTS[3].read_text(), set(nets.values()) - {"vss"}, phi1_gates(design))
    unit_f = {(width, length): design.mim.corners["nom"].capacitance(width, length) for _, _, width, length in units}

    def node(net):
        return nets[net] if net in ports else f"xcaps.{net}"

    inner = sorted({net for top, bottom, _, _ in units for net in (top, bottom)} - set(ports))
    array = ["xcaps", *(("0" if nets[port] == "vss" else nets[port]) for port in ports), "vga_caps"]
    lines = [f"clindb phi1 sampling network of vga_fine, code {CODE}", library(design.spec.kit_dir),
             f".temp {TEMPERATURE_C:g}", f".include {NETLISTS[0].resolve()}",
             "",
             "* SOURCES",
             "* The network is linear, so its dc levels do not matter.",
             f"vinp inp 0 dc {codes.VCM_V:g} ac 1",
             f"vinn inn 0 dc {codes.VCM_V:g} ac 1",
             f"vvcmx vcmx 0 dc {codes.VCM_V:g}",
             "",
             "* ARRAY",
             " ".join(array)]
    lines += [f"rhold{index} xcaps.{net} 0 {HOLD_OHM:g} noisy=0" for index, net in enumerate(inner)]

    summing = {caps.ArrayPlan.top_net(half): half for half in caps.HALVES}
    for top in summing:
        count = sum(top in (a, b) for _, a, b, _ in closed)
        if count != 1:
            raise BudgetError(f"{count} closed switches on {top}, expected the phi1e switch alone")

    # The phi1e switch of each half passes its current through a sense source.
    lines += ["", "* CLOSED SWITCHES"]
    for name, a, b, width in closed:
        ohms = f"{peak * switches.REFERENCE_WN_UM / width:.6g}"
        if a in summing or b in summing:
            top, far = (a, b) if a in summing else (b, a)
            sense = f"sense_{summing[top]}"
            lines += [f"r{name} {top} {sense} {ohms}", f"v{sense} {sense} {far} dc 0"]
        else:
            lines.append(f"r{name} {a} {b} {ohms}")

    outputs = []
    for top, half in summing.items():
        plates = {}
        for first, second, width, length in units:
            if top in (first, second):
                far = node(second if first == top else first)
                plates[far] = plates.get(far, 0.0) + unit_f[width, length]
        lines += ["", f"* CHARGE ON {top.upper()}", f"cparasitic_{half} {top} 0 {summing_cp():g}"]
        lines += plate_charge(f"plate_{half}", top, plates, summing_cp())
        lines += switch_charge(f"switch_{half}", f"vsense_{half}")
        outputs += [(f"plate_{half}", f"vin{half}"), (f"switch_{half}", f"vin{half}")]
    check, references = rc_network()
    lines += ["", *check, ""] + charge_control(outputs + references)
    return "\n".join(lines) + "\n", [label for label, _ in outputs + references]


@pytest.fixture(scope="module")
def sampling(tmp_path_factory, design):
    folder = tmp_path_factory.mktemp("sampling")
    deck, labels = sampling_deck(design)
    seconds = run(deck, "sampling", folder)
    return read_charges(folder, labels), seconds


@pytest.mark.slow
def test_charge_method_gives_kt_over_c_of_an_rc(sampling):
    charges, seconds = sampling
    _, _, capacitance, parasitic = RC
    expected = math.sqrt(budgets.BOLTZMANN * TEMPERATURE_K * (capacitance + parasitic))
    for label in ("plate_rc", "switch_rc"):
        gain, charge = charges[label]
        print(f"{label}: {charge * 1e15:.5f} fC rms, kT/C {expected * 1e15:.5f} fC, {seconds:.2f} s")
        assert gain / capacitance == pytest.approx(1, rel=1e-6)
        assert charge / expected == pytest.approx(1, rel=0.01)


def check_size(size, simulated):
    if not abs(size / simulated - 1) <= SIZE_TOLERANCE:
        raise BudgetError(f"the trnoise size of {size * 1e6:.2f} uV is {size / simulated - 1:+.1%} off the "
                          f"{simulated * 1e6:.2f} uV of the sampling network")


@pytest.mark.slow
def test_trnoise_size_against_the_sampling_network(sampling, design):
    charges, seconds = sampling
    ca, cx = top_capacitors(design, "nom")
    low_ca, low_cx = top_capacitors(design, "low")
    size = noise.input_coefficient(low_ca, low_cx, summing_cp()) * math.sqrt(TEMPERATURE_K)
    kt_over_c = math.sqrt(budgets.BOLTZMANN * TEMPERATURE_K * (ca + cx + summing_cp()))
    for half in caps.HALVES:
        gain, charge = charges[f"plate_{half}"]
        simulated = charge / (ca + cx)
        print(f"half {half} at code {CODE}: sampling network {simulated * 1e6:.2f} uV at the input "
              f"({charge * 1e15:.5f} fC on the summing node), trnoise size {size * 1e6:.2f} uV, "
              f"ngspice {seconds:.2f} s")

        # The tool's unit against the kit's model, and both charges against each other.
        assert gain / (ca + cx) == pytest.approx(1, rel=1e-3)
        assert charges[f"switch_{half}"][0] / gain == pytest.approx(1, rel=1e-6)
        assert charges[f"switch_{half}"][1] / charge == pytest.approx(1, rel=1e-6)

        assert charge / kt_over_c == pytest.approx(1, rel=0.01)

        # The network runs at the nominal MIM corner, so it holds the size
        # that the deck's formula gives there. The deck takes the unit at cap
        # low, which gives the larger size.
        nominal = noise.input_coefficient(ca, cx, summing_cp()) * math.sqrt(TEMPERATURE_K)
        check_size(nominal, simulated)
        assert size > nominal


def test_size_check_limits():
    check_size(1.099, 1.0)
    check_size(0.901, 1.0)
    for size in (1.101, 0.899, math.sqrt(2), math.sqrt(0.5), math.nan):
        with pytest.raises(BudgetError):
            check_size(size, 1.0)


def test_charge_records_refuse_missing_and_garbled_lines(tmp_path):
    labels = ("plate_p",)
    path = tmp_path / CHARGES
    good = ["gain_plate_p = 4.5694e+03", "power_plate_p = 2.0165e-02", "tail_plate_p = 1.2e-07"]
    path.write_text("\n".join(good) + "\n")
    gain, charge = read_charges(tmp_path, labels)["plate_p"]
    assert gain == pytest.approx(4.5694e-12) and charge == pytest.approx(math.sqrt(2.0165e-02) * 1e-15)

    cases = {
        "lack tail_plate_p": good[:2],
        "unparsed line 3": [*good[:2], "tail_plate_p = 1.2e-07 fC"],
        "run failed": [good[0], "power_plate_p = nan", good[2]],
        "occurs twice": [*good, good[1]],
        "power of -0.02": [good[0], "power_plate_p = -2.0165e-02", good[2]],
        "above 1e[+]12 Hz": [*good[:2], "tail_plate_p = 2.1e-05"],
    }
    for message, lines in cases.items():
        path.write_text("\n".join(lines) + "\n")
        with pytest.raises(BudgetError, match=message):
            read_charges(tmp_path, labels)
    path.unlink()
    with pytest.raises(BudgetError, match="not found"):
        read_charges(tmp_path, labels)


def test_sampling_deck_draws_the_phi1_network(design):
    deck, labels = sampling_deck(design)
    lines = deck.splitlines()
    assert lines[1] == f".lib {design.spec.kit_dir}/libs.tech/combined/sky130.lib.spice tt"
    assert "set num_threads=1" in lines
    resistors = {line.split()[0] for line in lines if line.startswith("r") and "noisy=0" not in line}
    for half in caps.HALVES:
        assert {f"rca_in_{half}", f"rcx_in_{half}", f"rsum_cm_{half}"} <= resistors
        assert {f"rsel_b{bit}{half}" for bit in range(8)} | {f"rsel_ca1{half}", f"rsel_ca2{half}"} <= resistors
    assert not {name for name in resistors if name.startswith(("rca_fb", "rcx_fb", "rpark", "rcs_", "rout"))}
    assert labels == ["plate_p", "switch_p", "plate_n", "switch_n", "plate_rc", "switch_rc"]


# HOLD-PHASE NOISE BY DEVICE

def summary_deck(bench):
    """The committed noise bench up to its .noise, with the integrated noise of every device listed."""
    line = f"noise v(outp,outn) vnref dec {noise.POINTS_PER_DECADE} {noise.START_HZ:g} {noise.STOP_HZ:g}\n"
    last = "print hold >> noise_samples.txt\n"
    # sqrnoise keeps the negative thermal noise of the fully-on switches as a
    # negative power, where the rms would read nan.
    edits = (("set numdgt=12\n", "set numdgt=12\nset sqrnoise\n"), (line, line.replace("\n", " 1\n")), (last, last))
    for old, new in edits:
        if bench.count(old) != 1:
            raise BudgetError(f"the noise bench holds {bench.count(old)} lines {old.strip()!r}, expected one")
        bench = bench.replace(old, new)
    head, _, _ = bench.partition(last)
    return head + last + f"setplot noise2\nprint all > {SUMMARY}\n.endc\n.end\n"


def pair_devices():
    """Summary names of the input pair's devices."""
    devices = []
    for card in spice.cards(NETLISTS[1].read_text()):
        words = card.split()
        if re.fullmatch(r"xin[pn]_\d+", words[0]):
            devices.append(f"m.xdut.xota.{words[0]}.m{words[5]}")
    if not devices:
        raise BudgetError("the OTA netlist holds no input pair")
    return devices


def device_noise(values, pair):
    """Powers in V^2 of the whole output, of its parts and of the pair's channel thermal noise."""
    prefix = "onoise_total."
    names = {name[len(prefix):]: value for name, value in values.items() if name.startswith(prefix)}
    devices, sources = {}, {}
    for name, value in names.items():
        parent, _, source = name.rpartition(".")
        if parent in names:
            sources.setdefault(parent, {})[source] = value
        else:
            devices[name] = value
    for device, power in devices.items():
        added = sum(sources.get(device, {}).values())
        if not abs(added - power) <= SUM_TOLERANCE * abs(power) + 1e-30:
            raise BudgetError(f"the sources of {device} add up to {added:.6g} V^2, not its {power:.6g} V^2")
    total = values["onoise_total"]
    if not (total > 0 and abs(sum(devices.values()) - total) <= SUM_TOLERANCE * total):
        raise BudgetError(f"the devices add up to {sum(devices.values()):.6g} V^2, not the total of {total:.6g} V^2")
    missing = [device for device in pair if "id" not in sources.get(device, {})]
    if missing:
        raise BudgetError(f"the summary holds no channel noise of {', '.join(missing)}")
    thermal = [sources[device]["id"] for device in pair]
    if not all(power > 0 for power in thermal):
        raise BudgetError(f"the pair's channel noise reads {thermal} V^2")

    groups = {"pair thermal": r"xota\.xin[pn]_\d+\..*\.id", "pair flicker": r"xota\.xin[pn]_\d+\..*\.1overf",
              "loads": r"xota\.xload", "cascodes": r"xota\.xcas", "rest of the OTA": r"xota\.",
              "switches and inverters": r""}
    parts = {f"{device}.{source}": value for device, powers in sources.items() for source, value in powers.items()}
    parts |= {device: power for device, power in devices.items() if device not in sources}
    shares = dict.fromkeys(groups, 0.0)
    for name, value in parts.items():
        shares[next(group for group, pattern in groups.items() if re.search(pattern, name))] += value
    return {"total": total, "pair": sum(thermal), **shares}


def pair_noise_by_hand(design):
    """Channel thermal noise of the pair at the output, 2 k T gamma/(beta C_L) with gamma = 1.

    Each device adds 4 k T gamma gm, so the differential input carries
    8 k T gamma/gm, and the hold loop passes it with a gain of 1/beta over
    a noise bandwidth of beta gm/(4 C_L), so gm drops out.
    """
    ca, cx = top_capacitors(design, "nom")
    beta = budgets.feedback_factor(ca, cx, summing_cp())
    budget = sizing.budget_figures(design)["load"]
    cmfb = budget["cmfb_pf"] / budget["ca_pf"] * ca
    load = budgets.hold_load(ca, cx, beta, budget["output_pf"] * 1e-12, cmfb, budget["parasitic_pf"] * 1e-12)
    return math.sqrt(2 * budgets.BOLTZMANN * TEMPERATURE_K / (beta * load))


def check_pair(measured, expected):
    low, high = PAIR_WINDOW
    if not low <= measured / expected <= high:
        raise BudgetError(f"the pair gives {measured * 1e6:.1f} uV, {measured / expected:.3f} times the "
                          f"{expected * 1e6:.1f} uV by hand calculation, outside {low:g} to {high:g}")


@pytest.fixture(scope="module")
def summary(tmp_path_factory, design):
    folder = tmp_path_factory.mktemp("summary")
    deck = spice.schematic_deck(summary_deck((ROOT / "benches" / "noise.sp").read_text()), NETLISTS,
                                design.spec.kit_dir, "tt", 3.3, TEMPERATURE_C)
    seconds = run(deck, "summary", folder)
    values = read_values(folder / SUMMARY, ["onoise_total"], "noise summary", "onoise")
    return device_noise(values, pair_devices()), seconds


@pytest.mark.slow
def test_hold_noise_against_a_hand_calculation(summary, design):
    parts, seconds = summary
    expected = pair_noise_by_hand(design)
    measured = math.sqrt(parts["pair"])
    print(f"hold-phase noise at tt: {math.sqrt(parts['total']) * 1e6:.1f} uV, ngspice {seconds:.2f} s")
    for group in ("pair thermal", "pair flicker", "loads", "cascodes", "rest of the OTA", "switches and inverters"):
        print(f"  {group}: {parts[group] * 1e12:.0f} uV^2")
    print(f"pair: bench {measured * 1e6:.1f} uV, by hand calculation {expected * 1e6:.1f} uV")

    assert parts["pair"] == pytest.approx(parts["pair thermal"], rel=1e-9)
    check_pair(measured, expected)
    for factor in (0.5, 2.0):
        with pytest.raises(BudgetError):
            check_pair(measured * math.sqrt(factor), expected)


def test_pair_check_limits():
    check_pair(0.851, 1.0)
    check_pair(1.149, 1.0)
    for measured in (0.849, 1.151, math.nan):
        with pytest.raises(BudgetError):
            check_pair(measured, 1.0)


def summary_text(**change):
    """A summary of two pair devices, a switch and an inverter of negative noise, 3e-9 V^2 in all."""
    model = "msky130_fd_pr__nfet_g5v0d10v5"
    values = {"onoise_total": 3e-9, "inoise_total": "inf"}
    for device in (f"m.xdut.xota.xinp_1.{model}", f"m.xdut.xota.xinn_1.{model}"):
        values |= {f"onoise_total.{device}": 1e-9, f"onoise_total.{device}.id": 0.8e-9,
                   f"onoise_total.{device}.1overf": 0.2e-9}
    values |= {f"onoise_total.m.xdut.xsum_cm_p_n.{model}": 1.2e-9,
               f"onoise_total.m.xdut.xsum_cm_p_n.{model}.id": 1.2e-9,
               f"onoise_total.m.xdut.xinv_phi2_n.{model}": -2e-10,
               f"onoise_total.m.xdut.xinv_phi2_n.{model}.id": -2e-10}
    values |= change
    return "\n".join(f"{name} = {value}" for name, value in values.items() if value is not None) + "\n"


def test_device_noise_refuses_an_incomplete_summary(tmp_path):
    model = "msky130_fd_pr__nfet_g5v0d10v5"
    pair = [f"m.xdut.xota.xinp_1.{model}", f"m.xdut.xota.xinn_1.{model}"]
    path = tmp_path / SUMMARY
    path.write_text(summary_text())
    parts = device_noise(read_values(path, ["onoise_total"], "noise summary", "onoise"), pair)
    assert parts["pair"] == pytest.approx(1.6e-9)
    assert parts["pair flicker"] == pytest.approx(0.4e-9)
    assert parts["switches and inverters"] == pytest.approx(1e-9)

    cases = {
        "lack onoise_total": {"onoise_total": None},
        "not the total": {"onoise_total": 3.1e-9},
        "sources of m.xdut.xota.xinp_1": {f"onoise_total.{pair[0]}.1overf": 0.3e-9},
        "no channel noise of m.xdut.xota.xinn_1": {f"onoise_total.{pair[1]}.id": None,
                                                   f"onoise_total.{pair[1]}.1overf": 1e-9},
        "run failed": {f"onoise_total.{pair[0]}.id": "nan"},
        "unparsed line": {f"onoise_total.{pair[0]}": "1e-09 V^2"},
    }
    for message, change in cases.items():
        path.write_text(summary_text(**change))
        with pytest.raises(BudgetError, match=message):
            device_noise(read_values(path, ["onoise_total"], "noise summary", "onoise"), pair)
    with pytest.raises(BudgetError, match="not found"):
        read_values(path.with_name("none.txt"), ["onoise_total"], "noise summary", "onoise")


def test_summary_deck_is_the_bench_up_to_its_noise():
    bench = (ROOT / "benches" / "noise.sp").read_text()
    deck = summary_deck(bench)
    lines = deck.splitlines()
    assert "set num_threads=1" in lines and "set sqrnoise" in lines
    assert "noise v(outp,outn) vnref dec 20 1000 1e+10 1" in lines
    assert lines[-5:] == ["print hold >> noise_samples.txt", "setplot noise2", f"print all > {SUMMARY}", ".endc",
                          ".end"]
    assert not [line for line in lines if line.startswith("tran ")]
    assert bench.startswith(deck.partition("set sqrnoise\n")[0])

    with pytest.raises(BudgetError):
        summary_deck(bench.replace("vnref dec 20", "vnref dec 10"))
