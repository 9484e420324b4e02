import math
import re
from collections import Counter, defaultdict
from dataclasses import dataclass
from pathlib import Path

import pytest

from clindb import netlist, ota, sizing, spice, stage, switches
from clindb import spec as specs
from clindb.caps import HALVES
from clindb.netlist import NetlistError

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "netlist" / "vga_fine.spice"
SWEEPS = ROOT / "tests" / "cases" / "switches"

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
MIM = "sky130_fd_pr__cap_mim_m3_1"
RAILS = ("vdd", "vss")
ARCHITECTURE_PORTS = ["inp", "inn", "outp", "outn", *(f"b{bit}" for bit in range(8)), "sel1", "sel2",
                      "phi1", "phi1e", "phi2", "vcm", "vcmx", "ibias", "vdd", "vss"]
OTHER = {"p": "n", "n": "p"}


@dataclass(frozen=True)
class Mos:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: float
    l: float

    @property
    def base(self):
        """Instance name without the polarity and the parallel part."""
        return re.fullmatch(r"x(.+)_[np](?:_\d+)?", self.name).group(1)


@dataclass(frozen=True)
class Size:
    name: str
    wn_um: float
    wp_um: float


# PARSING

def subckt(text, name="vga_fine"):
    lines = spice.cards(text)
    start = next(index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", name])
    end = lines.index(f".ends {name}")
    return lines[start].split()[2:], lines[start + 1:end]


def parameters(words):
    return dict(word.split("=", 1) for word in words if "=" in word)


def transistors(body):
    found = []
    for line in body:
        words = line.split()
        if len(words) > 5 and words[5] in (NFET, PFET):
            values = parameters(words[6:])
            found.append(Mos(*words[:6], float(values["w"]), float(values["l"])))
    return found


def flatten(body, cells):
    """The stage's cards with every switch, inverter and CMFB cell opened, each device named as before the cells.

    A device xn or xp_1 of the cell instance xca_in_p becomes xca_in_p_n or
    xca_in_p_p_1, and a capacitor of the CMFB cell keeps its own name.
    """
    found = []
    for line in body:
        words = line.split()
        if words[-1] not in cells:
            found.append(line)
            continue
        ports, inner = subckt(cells[words[-1]], words[-1])
        nets = dict(zip(ports, words[1:-1]))
        for card in inner:
            parts = card.split()
            name = parts[0] if words[-1] == netlist.CMFB_CELL else words[0] + "_" + parts[0][1:]
            found.append(" ".join([name, *(nets.get(word, word) for word in parts[1:])]))
    return found


def instances(body):
    """Every instance as (name, nets, cell), with the parameters dropped."""
    found = []
    for line in body:
        words = [word for word in line.split() if "=" not in word]
        found.append((words[0], words[1:-1], words[-1]))
    return found


def pairs(devices):
    """Complementary switches as base name -> (NMOS parts, PMOS parts)."""
    grouped = defaultdict(lambda: ([], []))
    for device in devices:
        if device.source not in RAILS:
            grouped[device.base][device.model == PFET].append(device)
    return dict(grouped)


def total_width(parts):
    return sum(part.w for part in parts)


@pytest.fixture(scope="module")
def design():
    return sizing.design_for(specs.load(sizing.RELEASE_SPEC))


@pytest.fixture(scope="module")
def array():
    return sizing.release_array()


@pytest.fixture(scope="module")
def recorded():
    """Switch reference read from the recorded ss sweeps, so no ngspice run is needed."""
    curves = [switches.read_curve((SWEEPS / name).read_text(), temperature)
              for name, temperature in (("ron_85.txt", 85.0), ("ron_m40.txt", -40.0))]
    return switches.Reference(switches.REFERENCE_WN_UM, switches.REFERENCE_WN_UM * switches.PMOS_RATIO,
                              tuple(curves))


@pytest.fixture(scope="module")
def gate():
    """Gate capacitance of one OTA input device at tt, which loads the summing-node switch."""
    figures, _ = ota.design(ROOT / "build" / "lut")
    return stage.pair_gate(figures)[0]


@pytest.fixture(scope="module")
def plan(design, recorded, gate):
    return switches.switch_plan(design, recorded, gate_f=gate)


@pytest.fixture(scope="module")
def text(array, plan):
    return netlist.vga_fine(array, plan, 5.0)


@pytest.fixture(scope="module")
def cells(array, plan):
    return netlist.stage_cells(array, plan, 5.0)


@pytest.fixture(scope="module")
def body(text, cells):
    return flatten(subckt(text)[1], cells)


# PORTS AND COMMITTED NETLIST

def test_ports_follow_the_architecture(array, text):
    ports, body = subckt(text)
    assert ports == netlist.fine_ports(array) == ARCHITECTURE_PORTS
    assert sum(line.startswith(".subckt") for line in spice.cards(text)) == 1
    assert "xota xn xp outp outn vcmfb vbcm ibias vdd vss vga_ota" in body
    caps_line = next(line.split() for line in body if line.startswith("xcaps "))
    assert caps_line[1:-1] == array.ports() and caps_line[-1] == "vga_caps"


def test_committed_netlist_is_fresh(text):
    assert COMMITTED.read_text() == text


@pytest.fixture(scope="module")
def swept(tmp_path_factory):
    spec = specs.load(sizing.RELEASE_SPEC)
    return switches.characterise(tmp_path_factory.mktemp("stage-sweep"), spec.kit_dir)


@pytest.mark.slow
def test_committed_netlist_matches_a_live_sweep(design, array, swept, gate):
    assert COMMITTED.read_text() == netlist.vga_fine(array, switches.switch_plan(design, swept, gate_f=gate), 5.0)


# DEVICES

def test_only_kit_devices(text, body):
    devices = transistors(body)
    assert len(devices) > 100
    for name, _, cell in instances(body):
        assert name.startswith("x"), name
        assert cell in (NFET, PFET, MIM, "vga_caps", "vga_ota"), name
    assert [name for name, _, cell in instances(body) if cell == "vga_ota"] == ["xota"]
    assert [name for name, _, cell in instances(body) if cell == "vga_caps"] == ["xcaps"]
    for device in devices:
        assert device.l == 0.5, device.name
        assert 0 < device.w <= 100.0, device.name
    assert "m=" not in text.lower()

    # ideal elements
    ideal = [line for line in spice.cards(text) if line[0].lower() in "rclvieghfbs" and not line.startswith(".")]
    assert ideal == []


def test_instance_names_are_unique(body):
    names = [name for name, _, _ in instances(body)]
    assert len(names) == len(set(names))


def test_bulks_and_models(body):
    for device in transistors(body):
        if device.model == NFET:
            assert device.bulk == "vss", device.name
        else:
            assert device.bulk == "vdd", device.name


def test_wide_devices_split_into_equal_parts(array):
    sizes = {name: Size(name, 1.0, 3.0) for name in
             ["ca_in", "ca_fb", "cx_in", "cx_fb", "sum_cm", "out_short", "sel_ca1", "sel_ca2",
              *(f"sel_b{bit}" for bit in range(8))]}
    sizes["ca_in"] = Size("ca_in", 100.0, 300.0)
    sizes["ca_fb"] = Size("ca_fb", 100.5, 301.5)
    sizes["cx_in"] = Size("cx_in", 150.0, 450.0)
    _, body = subckt(netlist.vga_fine(array, list(sizes.values()), 5.0))
    found = pairs(transistors(flatten(body, netlist.stage_cells(array, list(sizes.values()), 5.0))))
    expected = {"ca_in_p": ([100.0], [100.0] * 3), "ca_fb_p": ([50.25] * 2, [75.375] * 4),
                "cx_in_p": ([75.0] * 2, [90.0] * 5)}
    for name, (nmos, pmos) in expected.items():
        assert [part.w for part in found[name][0]] == nmos, name
        assert [part.w for part in found[name][1]] == pmos, name
        assert len({(part.drain, part.gate, part.source) for part in found[name][1]}) == 1, name


# SWITCH PAIRS

def test_every_pair_is_complementary(body):
    found = pairs(transistors(body))
    assert len(found) == 59
    for name, (nmos, pmos) in found.items():
        assert nmos and pmos, name
        nets = {frozenset((part.drain, part.source)) for part in nmos + pmos}
        assert len(nets) == 1, name
        assert {part.gate for part in nmos} == {nmos[0].gate}, name
        assert {part.gate for part in pmos} == {netlist.complement(nmos[0].gate)}, name
        assert total_width(pmos) == pytest.approx(3 * total_width(nmos), abs=1e-3), name


def test_every_complement_has_one_inverter(body):
    devices = transistors(body)
    gates = {device.gate for device in devices}
    complements = sorted(gate for gate in gates if gate.endswith("_b"))
    assert complements == sorted(["phi1_b", "phi1e_b", "phi2_b", *(f"b{bit}_b" for bit in range(8)),
                                  "sel1_b", "sel2_b"])
    for net in complements:
        drivers = [device for device in devices if net in (device.drain, device.source)
                   and device.source in RAILS]
        nmos = [device for device in drivers if device.model == NFET]
        pmos = [device for device in drivers if device.model == PFET]
        assert {device.base for device in drivers} == {f"inv_{net[:-2]}"}, net
        assert {device.source for device in nmos} == {"vss"} and {device.source for device in pmos} == {"vdd"}
        assert {device.drain for device in drivers} == {net}
        assert {device.gate for device in drivers} == {net[:-2]}, net
        assert total_width(pmos) == pytest.approx(3 * total_width(nmos), abs=1e-3), net

    # nothing else drives a complement
    for device in devices:
        if device.source not in RAILS:
            assert not device.drain.endswith("_b") and not device.source.endswith("_b"), device.name


def present(found, nets, gate):
    matches = [name for name, (nmos, _) in found.items()
               if frozenset((nmos[0].drain, nmos[0].source)) == frozenset(nets) and nmos[0].gate == gate]
    return len(matches)


@pytest.mark.parametrize("half", HALVES)
def test_phase_switches(body, half):
    found = pairs(transistors(body))
    other = OTHER[half]
    expected = [
        ((f"in{half}", f"ca0{half}"), "phi1"),
        ((f"in{half}", f"cx{half}"), "phi1"),
        ((f"ca0{half}", f"out{half}"), "phi2"),
        ((f"cx{half}", f"out{other}"), "phi2"),
        ((f"x{half}", "vcmx"), "phi1e"),
        (("outp", "outn"), "phi1"),
    ]
    for nets, gate in expected:
        assert present(found, nets, gate) == 1, (nets, gate)
    wrong = [((f"cx{half}", f"out{half}"), "phi2"), ((f"ca0{half}", f"out{other}"), "phi2"),
             ((f"in{other}", f"ca0{half}"), "phi1")]
    for nets, gate in wrong:
        assert present(found, nets, gate) == 0, (nets, gate)


@pytest.mark.parametrize("half", HALVES)
def test_common_mode_feedback(body, half):
    found = pairs(transistors(body))
    for nets, gate in [((f"csout{half}", "vcm"), "phi1"), ((f"csfb{half}", "vbcm"), "phi1"),
                       ((f"csout{half}", f"out{half}"), "phi2"), ((f"csfb{half}", "vcmfb"), "phi2")]:
        assert present(found, nets, gate) == 1, (nets, gate)
    mims = Counter(tuple(nets) for _, nets, cell in instances(body) if cell == MIM)
    assert mims[("vcmfb", f"out{half}")] == 2
    assert mims[(f"csfb{half}", f"csout{half}")] == 2
    assert sum(mims.values()) == 8
    for line in body:
        if MIM in line:
            assert parameters(line.split()) == {"w": "5", "l": "5"}


@pytest.mark.parametrize("half", HALVES)
def test_selectors_and_parks(body, array, half):
    found = pairs(transistors(body))
    for element in array.elements:
        if element.name == "ca0":
            continue
        plate = f"{element.name}{half}"
        if element.name.startswith("b"):
            shared, control = f"cx{half}", element.name
        else:
            shared, control = f"ca0{half}", {"ca1": "sel1", "ca2": "sel2"}[element.name]
        assert present(found, (shared, plate), control) == 1, plate
        assert present(found, (plate, "vcm"), f"{control}_b") == 1, plate

        # the park switch has its selector's size
        selector, park = found[f"sel_{plate}"], found[f"park_{plate}"]
        assert [total_width(side) for side in park] == [total_width(side) for side in selector], plate


def feasible_scale(widths, weights, minimum):
    """Range of Wn per Cu that rounds up to every width in 0.5 um steps."""
    low, high = 0.0, math.inf
    for name, width in widths.items():
        high = min(high, width / weights[name])
        if width > minimum:
            low = max(low, (width - 0.5) / weights[name])
    return low, high


def test_selector_widths_scale_with_weight(body, design, plan, recorded):
    found = pairs(transistors(body))
    weights = {name: float(weight) for name, weight in design.plan.weights().items()}
    weights.update({name: float(weight) for name, weight in design.split.parts().items() if name != "ca0"})
    widths = {name: total_width(found[f"sel_{name}p"][0]) for name in weights}
    assert widths == {name: total_width(found[f"sel_{name}n"][0]) for name in weights}

    # The Ca parts have their own budget, in which the two drawn switches on
    # each small plate outweigh the plate, so only the bits scale with weight.
    bits = [name for name in weights if name.startswith("b")]
    low, high = feasible_scale({name: widths[name] for name in bits}, weights, switches.WN_MIN_UM)
    assert low < high

    # Wn times the R budget is the reference width times its peak resistance
    # as drawn, with the plate and the two drawn switches on it as the load
    sized = {switch.name: switch for switch in plan}
    unit = design.mim.corners["high"].capacitance(5.0, 5.0)
    product = recorded.wn_um * recorded.peaks[recorded.worst].ohms * switches.DRAWN_RESISTANCE
    for name, weight in weights.items():
        selector = sized[f"sel_{name}"]
        assert selector.junction_f == pytest.approx(2 * switches.terminal_capacitance(widths[name]), rel=1e-12)
        r_max = selector.budget_s / (weight * unit + selector.junction_f)
        assert widths[name] * r_max >= product * (1 - 1e-9), name
        if widths[name] > switches.WN_MIN_UM:
            shrunk = selector.budget_s / (weight * unit + 2 * switches.terminal_capacitance(widths[name] - 0.5))
            assert (widths[name] - 0.5) * shrunk < product, name

    by_weight = sorted(bits, key=weights.get)
    assert [widths[name] for name in by_weight] == sorted(widths[name] for name in bits)


# CONNECTIVITY

def test_no_dangling_net(text):
    ports, body = subckt(text)
    touches = Counter()
    for _, nets, _ in instances(body):
        touches.update(nets)
    for net, count in touches.items():
        if net not in ports:
            assert count >= 2, net
    for port in ports:
        assert touches[port] >= 1, port


def test_switch_nets_exist(text, array, plan):
    ports, body = subckt(text)
    listed = instances(body)
    for switch in netlist.stage_switches(array, plan):
        own = re.compile(rf"x{switch.name}")
        others = {net for name, nets, _ in listed if not own.fullmatch(name) for net in nets}
        for net in (switch.a, switch.b):
            assert net in ports or net in others, (switch.name, net)

    # the array's own nets reach vga_caps
    caps_nets = next(nets for name, nets, _ in listed if name == "xcaps")
    plates = {net for switch in netlist.stage_switches(array, plan) for net in (switch.a, switch.b)
              if re.fullmatch(r"(b\d|ca\d)[pn]", net)}
    assert plates == set(array.ports()) - {"xp", "xn", "vss"}
    assert plates <= set(caps_nets)


# PLAN ERRORS

def test_missing_switch_size_fails(array, plan):
    for missing in ("sum_cm", "sel_b7", "sel_ca2"):
        partial = [switch for switch in plan if switch.name != missing]
        with pytest.raises(NetlistError, match=missing):
            netlist.vga_fine(array, partial, 5.0)
