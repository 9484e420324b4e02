import math
import re
from dataclasses import dataclass, replace

from . import lut

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
PORTS = ("inp", "inn", "outp", "outn", "vcmfb", "vbcm", "ibias", "vdd", "vss")

# OPERATING POINT OF THE STAGE
IBIAS_A = 10e-6
VCM_V = 1.65
SWING_V = 0.5                      # each output moves by this much around vcm
NOMINAL = ("tt_27", 3.3)

# CHOICES
TAIL_RATIO = 60                    # tail against the ibias diode
REPLICA_SCALE = 4                  # the vbcm replica is a load and cascode drawn this much smaller
LENGTHS = {                        # um
    "input": 0.75,
    "cascode_n": 1.5,
    "cascode_p": 4.0,
    "load": 1.0,
    "tail": 1.0,
    "bias_n": 2.0,
    "bias_p": 4.0,
    "reference_p": 1.0,
}
GM_ID = {                          # 1/V at tt
    "input": 14.0,
    "cascode_n": 11.0,
    "cascode_p": 10.0,
    "load": 6.0,
}
REFERENCE_W = {"diode_n": 2.5, "diode_p": 10.0}   # um, 10 uA reference diodes
MIM = "sky130_fd_pr__cap_mim_m3_1"
# The replica closes a loop through its own cascode, whose source carries the
# gate capacitance of the cascode, and with nothing on vbcm it rings at about
# 85 MHz. About 2 pF from vbcm to vdd makes it settle at every corner.
VBCM_CAP_UM = 32.0                 # side of one MIM square
VDS_INPUT = 0.22                   # input drain above the tail, set by the vbn2 diode
VSD_LOAD = 0.42                    # load drain below vdd, set by the vbp2 diode
WIDTH_STEP = 0.05                  # um
MAX_PART_W = 100.0                 # um, wider devices are split into equal parallel instances

# TARGETS
GAIN_TT_DB = 75.0
GAIN_CORNER_DB = 70.0
GAIN_ROW_DB = 65.0
PHASE_MARGIN_DEG = 60.0
POWER_LIMIT_W = 3e-3
MARGIN_V = 0.05                    # Vds above Vdsat that counts as saturated

CORNERS = {                        # table, supply
    "tt": ("tt_27", 3.3),
    "ss_cold": ("ss_m40", 2.97),
    "ss_hot": ("ss_85", 2.97),
    "ff_cold": ("ff_m40", 3.63),
    "ff_hot": ("ff_85", 3.63),
}
CROSSINGS = {
    "ss_cold_high_supply": ("ss_m40", 3.63),
    "ff_hot_low_supply": ("ff_85", 2.97),
    "ff_cold_low_supply": ("ff_m40", 2.97),
}


class OtaError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float                       # um
    l: float                       # um
    centroid: bool = False         # drawn in common centroid, so an even number of instances

    @property
    def kind(self):
        return "nfet" if self.model == NFET else "pfet"

    @property
    def parts(self):
        count = max(1, math.ceil(self.w / MAX_PART_W - 1e-9))
        if self.centroid:
            count += count % 2
        return count

    def instances(self):
        if self.parts == 1:
            return [f"x{self.name}"]
        return [f"x{self.name}_{index}" for index in range(1, self.parts + 1)]

    def lines(self):
        width = round(self.w / self.parts, 4)
        return [f"{instance} {self.drain} {self.gate} {self.source} {self.bulk} {self.model} w={width:g} l={self.l:g}"
                for instance in self.instances()]


@dataclass(frozen=True)
class Sizing:
    widths: dict                   # role -> um
    lengths: dict                  # role -> um
    vcmx: float
    tail_a: float
    devices: tuple = ()


class Tables:
    """nfet and pfet tables of every corner, loaded once."""

    def __init__(self, folder):
        self.folder = folder
        self._tables = {}

    def get(self, kind, corner):
        key = (kind, corner)
        if key not in self._tables:
            self._tables[key] = lut.load(self.folder, kind, corner)
        return self._tables[key]


def snap(width):
    return round(max(WIDTH_STEP, math.ceil(width / WIDTH_STEP - 1e-9) * WIDTH_STEP), 3)


# DEVICE LIST

def devices(widths, lengths):
    w, l = widths, lengths
    n, p = NFET, PFET
    return (
        # reference and tail
        Device("ref", n, "ibias", "ibias", "vss", "vss", REFERENCE_W["diode_n"], l["tail"]),
        Device("tail", n, "tail", "ibias", "vss", "vss", REFERENCE_W["diode_n"] * TAIL_RATIO, l["tail"]),
        # input pair, inp drives outn
        Device("inp", n, "dp", "inp", "tail", "vss", w["input"], l["input"], centroid=True),
        Device("inn", n, "dn", "inn", "tail", "vss", w["input"], l["input"], centroid=True),
        Device("casnp", n, "outn", "vbn2", "dp", "vss", w["cascode_n"], l["cascode_n"]),
        Device("casnn", n, "outp", "vbn2", "dn", "vss", w["cascode_n"], l["cascode_n"]),
        Device("caspp", p, "outn", "vbp2", "sp", "vdd", w["cascode_p"], l["cascode_p"]),
        Device("caspn", p, "outp", "vbp2", "sn", "vdd", w["cascode_p"], l["cascode_p"]),
        Device("loadp", p, "sp", "vcmfb", "vdd", "vdd", w["load"], l["load"]),
        Device("loadn", p, "sn", "vcmfb", "vdd", "vdd", w["load"], l["load"]),
        # pmos reference and the vbn2 current
        Device("sinkr", n, "vbp1", "ibias", "vss", "vss", REFERENCE_W["diode_n"], l["tail"]),
        Device("refp", p, "vbp1", "vbp1", "vdd", "vdd", REFERENCE_W["diode_p"], l["reference_p"]),
        Device("srcn", p, "vbn2", "vbp1", "vdd", "vdd", REFERENCE_W["diode_p"], l["reference_p"]),
        Device("biasn", n, "vbn2", "vbn2", "tail", "vss", w["bias_n"], l["bias_n"]),
        # vbp2
        Device("sinkp", n, "vbp2", "ibias", "vss", "vss", REFERENCE_W["diode_n"], l["tail"]),
        Device("biasp", p, "vbp2", "vbp2", "vdd", "vdd", w["bias_p"], l["bias_p"]),
        # vbcm replica of one load and its cascode
        Device("sinkc", n, "vbcm", "ibias", "vss", "vss",
               snap(REFERENCE_W["diode_n"] * (TAIL_RATIO - 1) / 2 / REPLICA_SCALE), l["tail"]),
        Device("repl", p, "sr", "vbcm", "vdd", "vdd", snap(w["load"] / REPLICA_SCALE), l["load"]),
        Device("repc", p, "vbcm", "vbp2", "sr", "vdd", snap(w["cascode_p"] / REPLICA_SCALE), l["cascode_p"]),
    )


# SIZING AT THE NOMINAL CORNER

SETTLE_V = 1e-5


def _fixed_point(function, start, rounds=60, tolerance=SETTLE_V):
    value = start
    for _ in range(rounds):
        following = function(value)
        if abs(following - value) < tolerance:
            return following
        value = following
    raise OtaError("operating point did not settle")


def size(tables, vcmx, lengths=None, corner=NOMINAL):
    """Widths for the gm/ID of every role at the nominal corner, with the output at vcm."""
    lengths = dict(LENGTHS if lengths is None else lengths)
    table, vdd = corner
    nfet, pfet = tables.get("nfet", table), tables.get("pfet", table)
    tail_a = TAIL_RATIO * IBIAS_A
    drain_a = (tail_a - IBIAS_A) / 2          # vbn2 bias current returns through the tail
    widths = {}

    # input pair
    def tail_node(v_tail):
        return vcmx - nfet.vgs_for(lengths["input"], VDS_INPUT, v_tail, gm_id=GM_ID["input"])
    v_tail = _fixed_point(tail_node, 0.4)
    vgs_in = vcmx - v_tail
    widths["input"] = snap(drain_a / nfet.at(lengths["input"], vgs_in, VDS_INPUT, v_tail)["id_per_w"])

    # nmos cascode and its bias diode
    v_drain = v_tail + VDS_INPUT
    vgs_cas = nfet.vgs_for(lengths["cascode_n"], VCM_V - v_drain, v_drain, gm_id=GM_ID["cascode_n"])
    widths["cascode_n"] = snap(drain_a / nfet.at(lengths["cascode_n"], vgs_cas, VCM_V - v_drain, v_drain)["id_per_w"])
    vgs_bias = v_drain + vgs_cas - v_tail
    widths["bias_n"] = snap(IBIAS_A / nfet.at(lengths["bias_n"], vgs_bias, vgs_bias, v_tail)["id_per_w"])

    # pmos load, cascode and its bias diode
    v_source = vdd - VSD_LOAD
    vsg_load = pfet.vgs_for(lengths["load"], VSD_LOAD, 0.0, gm_id=GM_ID["load"])
    widths["load"] = snap(drain_a / pfet.at(lengths["load"], vsg_load, VSD_LOAD, 0.0)["id_per_w"])
    vsd_cas = v_source - VCM_V
    vsg_cas = pfet.vgs_for(lengths["cascode_p"], vsd_cas, VSD_LOAD, gm_id=GM_ID["cascode_p"])
    widths["cascode_p"] = snap(drain_a / pfet.at(lengths["cascode_p"], vsg_cas, vsd_cas, VSD_LOAD)["id_per_w"])
    vsg_bias = VSD_LOAD + vsg_cas
    widths["bias_p"] = snap(IBIAS_A / pfet.at(lengths["bias_p"], vsg_bias, vsg_bias, 0.0)["id_per_w"])

    return Sizing(widths, lengths, vcmx, tail_a, devices(widths, lengths))


# OPERATING POINT AT ANY CORNER

@dataclass
class Point:
    corner: str
    vdd: float
    vcmx: float
    output: float
    nodes: dict
    devices: dict                  # name -> lookup figures, scaled to the drawn width
    gain_db: float
    phase_margin_deg: float
    unity_hz: float
    power_w: float
    output_cm: float               # phi2 output common mode with the SC CMFB
    margins: dict                  # name -> Vds - Vdsat in V

    @property
    def worst_margin(self):
        name = min(self.margins, key=lambda key: (self.margins[key], key))
        return name, self.margins[name]


def _scaled(table, device, vgs, vds, vsb):
    figures = table.at(device.l, vgs, vds, vsb)
    scale = device.w / lut.WIDTH_UM
    out = {key: value * scale for key, value in figures.items()
           if key in ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdd")}
    out.update(vgs=vgs, vds=vds, vsb=vsb, vth=figures["vth"], vdsat=figures["vdsat"],
               gm_id=figures["gm_id"])
    return out


def evaluate(tables, sizing, corner, vdd, output=VCM_V, load_f=None):
    """Operating point, gain and phase margin of the sized OTA from the tables."""
    nfet, pfet = tables.get("nfet", corner), tables.get("pfet", corner)
    parts = {device.name: device for device in sizing.devices}
    tail_a = TAIL_RATIO * IBIAS_A
    drain_a = (tail_a - IBIAS_A) / 2
    replica_a = drain_a / REPLICA_SCALE
    vcmx = sizing.vcmx

    def vgs(table, name, current, vds, vsb):
        device = parts[name]
        return table.vgs_for(device.l, vds, vsb, id_per_w=current / device.w)

    # nmos side, every node moved once per round
    v_tail, v_drain, vgs_bias = 0.4, 0.7, 1.5
    for _ in range(60):
        v_tail_new = vcmx - vgs(nfet, "inp", drain_a, max(v_drain - v_tail, 0.0), v_tail)
        vgs_bias_new = vgs(nfet, "biasn", IBIAS_A, vgs_bias, v_tail_new)
        vbn2 = v_tail_new + vgs_bias_new
        v_drain_new = vbn2 - vgs(nfet, "casnp", drain_a, max(output - v_drain, 0.0), v_drain)
        settled = max(abs(v_tail_new - v_tail), abs(v_drain_new - v_drain), abs(vgs_bias_new - vgs_bias)) < SETTLE_V
        v_tail, v_drain, vgs_bias = v_tail_new, v_drain_new, vgs_bias_new
        if settled:
            break
    else:
        raise OtaError(f"nmos side did not settle at {corner}")

    # pmos side
    vsg_bias = _fixed_point(lambda v: vgs(pfet, "biasp", IBIAS_A, v, 0.0), 1.5)
    vbp2 = vdd - vsg_bias
    v_source = _fixed_point(lambda v: vbp2 + vgs(pfet, "caspp", drain_a, max(v - output, 0.0), vdd - v), vdd - 0.4)
    vsg_load = vgs(pfet, "loadp", drain_a, vdd - v_source, 0.0)
    vcmfb = vdd - vsg_load

    # vbcm replica, whose cascode drain is its load gate
    def replica(v_gate):
        v_mid = _fixed_point(lambda v: vbp2 + vgs(pfet, "repc", replica_a, max(v - v_gate, 0.0), vdd - v), vdd - 0.4)
        return vdd - vgs(pfet, "repl", replica_a, vdd - v_mid, 0.0), v_mid
    vbcm = _fixed_point(lambda v: replica(v)[0], vcmfb)
    v_mid = replica(vbcm)[1]

    # tail and reference
    vgs_ref = vgs(nfet, "ref", IBIAS_A, 1.0, 0.0)
    vgs_ref = _fixed_point(lambda v: vgs(nfet, "ref", IBIAS_A, v, 0.0), vgs_ref)

    figures = {
        "tail": _scaled(nfet, parts["tail"], vgs_ref, v_tail, 0.0),
        "inp": _scaled(nfet, parts["inp"], vcmx - v_tail, v_drain - v_tail, v_tail),
        "casnp": _scaled(nfet, parts["casnp"], vbn2 - v_drain, output - v_drain, v_drain),
        "caspp": _scaled(pfet, parts["caspp"], v_source - vbp2, v_source - output, vdd - v_source),
        "loadp": _scaled(pfet, parts["loadp"], vsg_load, vdd - v_source, 0.0),
        "biasn": _scaled(nfet, parts["biasn"], vgs_bias, vgs_bias, v_tail),
        "biasp": _scaled(pfet, parts["biasp"], vsg_bias, vsg_bias, 0.0),
        "repl": _scaled(pfet, parts["repl"], vdd - vbcm, vdd - v_mid, 0.0),
        "repc": _scaled(pfet, parts["repc"], v_mid - vbp2, v_mid - vbcm, vdd - v_mid),
    }
    margins = {name: row["vds"] - row["vdsat"] for name, row in figures.items()
               if name not in ("biasn", "biasp")}

    # gain
    inp, casn, casp, load = figures["inp"], figures["casnp"], figures["caspp"], figures["loadp"]
    out_n = inp["gds"] * casn["gds"] / (casn["gm"] + casn["gmbs"] + casn["gds"])
    out_p = load["gds"] * casp["gds"] / (casp["gm"] + casp["gmbs"] + casp["gds"])
    gain = inp["gm"] / (out_n + out_p)

    # Phase margin at beta = 1 from the nmos cascode pole. The loads carry no
    # differential signal current, so the pmos cascode node only shapes the
    # output resistance and is left out.
    load_f = LOOP_LOAD_F if load_f is None else load_f
    output_f = load_f + casn["cdd"] + casp["cdd"]
    unity = inp["gm"] / (2 * math.pi * output_f)
    pole_n = (casn["gm"] + casn["gmbs"]) / (2 * math.pi * (inp["cdd"] + casn["cgg"]))
    margin = 90.0 - math.degrees(math.atan(unity / pole_n))

    # The vbn2 current returns through the tail, so beside the tail only the
    # reference, the two pmos diodes and the replica draw from vdd.
    supply_a = tail_a + replica_a + 3 * IBIAS_A
    nodes = {"tail": v_tail, "dp": v_drain, "vbn2": vbn2, "sp": v_source, "vbp2": vbp2, "vcmfb": vcmfb,
             "vbcm": vbcm}
    return Point(corner, vdd, vcmx, output, nodes, figures, 20 * math.log10(gain), margin, unity,
                 vdd * supply_a, VCM_V + (vcmfb - vbcm), margins)


LOOP_LOAD_F = 1.6e-12              # each output at code 0 in phi2, the widest loop


# INPUT COMMON MODE

VCMX_NOMINAL = 1.40                # sizing point
VCMX_PROBE = 0.05                  # V, step for the slope of every margin
VCMX_RESOLUTION = 0.01
VCMX_GUARD = 0.04                  # V above the lowest vcmx that keeps the tail saturated


def extremes():
    return (round(VCM_V - SWING_V, 6), round(VCM_V + SWING_V, 6))


def vcmx_window(tables, sizing):
    """Lowest and highest vcmx with every device at least MARGIN_V into saturation at every corner and output extreme.

    Every margin moves almost linearly with vcmx, so its slope is taken once
    at the typical corner and the edges are found from the margins at the
    sizing point.
    """
    slopes = {}
    for output in extremes():
        here = evaluate(tables, sizing, *NOMINAL, output).margins
        there = evaluate(tables, replace(sizing, vcmx=sizing.vcmx + VCMX_PROBE), *NOMINAL, output).margins
        for name in here:
            slopes[(name, output)] = (there[name] - here[name]) / VCMX_PROBE
    low, high = -math.inf, math.inf
    for table, vdd in CORNERS.values():
        for output in extremes():
            margins = evaluate(tables, sizing, table, vdd, output).margins
            for name, margin in margins.items():
                slope = slopes[(name, output)]
                if abs(slope) < 1e-3:
                    if margin < MARGIN_V:
                        raise OtaError(f"{name} has {margin:.3f} V of saturation margin at {table}, {vdd:g} V and "
                                       f"{output:g} V out, and vcmx does not move it")
                    continue
                edge = sizing.vcmx + (MARGIN_V - margin) / slope
                if slope > 0:
                    low = max(low, edge)
                else:
                    high = min(high, edge)
    if not low < high:
        raise OtaError(f"no vcmx keeps every device saturated (window {low:.3f} V to {high:.3f} V)")
    return low, high


def choose_vcmx(window):
    """vcmx a guard above the low edge of the window.

    Every millivolt above the low edge comes off the headroom of the NMOS
    cascodes at the bottom of the swing, so the middle of the window is not
    taken.
    """
    low, high = window
    chosen = math.ceil((low + VCMX_GUARD) / VCMX_RESOLUTION - 1e-9) * VCMX_RESOLUTION
    if chosen > high:
        raise OtaError(f"the vcmx window {low:.3f} V to {high:.3f} V is narrower than the {VCMX_GUARD:g} V guard")
    return round(chosen, 6)


# NETLIST AND LOOP BENCH

GENERATOR = "clindb ota"


def netlist(sizing):
    lines = [
        f"* vga_ota: generated by {GENERATOR} from the OTA sizing, do not edit",
        f"* telescopic OTA, tail {sizing.tail_a * 1e6:g} uA from ibias = {IBIAS_A * 1e6:g} uA, vcmx = {sizing.vcmx:g} V",
        ".subckt vga_ota " + " ".join(PORTS),
    ]
    for device in sizing.devices:
        lines += device.lines()
    lines.append(f"xcbcm vbcm vdd {MIM} w={VBCM_CAP_UM:g} l={VBCM_CAP_UM:g}")
    lines.append(".ends vga_ota")
    return "\n".join(lines) + "\n"


def _instance(device):
    return f"@m.xdut.{device.instances()[0]}.m{device.model}"


OP_FIGURES = ("id", "gm", "gds", "vgs", "vds", "vdsat")
OP_SCALE = {"id": (1e6, "ua"), "gm": (1e3, "ms"), "gds": (1e6, "us"), "vgs": (1.0, "v"), "vds": (1.0, "v"),
            "vdsat": (1.0, "v")}


def loop_bench(sizing, load_f=LOOP_LOAD_F, probes=False):
    """The loop bench; with probes it also prints each device's operating point by its schematic name."""
    lines = [
        "vga_ota loop gain, differential dc servo and output common-mode servo",
        f"* generated by {GENERATOR} from the OTA sizing, do not edit",
        f".param vcm={VCM_V:g} vcmx={sizing.vcmx:g} cload={load_f * 1e12:g}p",
        "",
        "* SUPPLY AND BIAS",
        "vdd vdd 0 {vdd}",
        f"ib vdd ibias {IBIAS_A * 1e6:g}u",
        "xdut inp inn outp outn vcmfb vbcm ibias vdd 0 vga_ota",
        "",
        "* OUTPUT COMMON MODE",
        "* The servo stands in for the SC CMFB, which sets vcmfb = vbcm + (Vocm - vcm).",
        "ecm vcmfb 0 vol='v(vbcm) + 100*((v(outp) + v(outn))/2 - vcm)'",
        "",
        "* DIFFERENTIAL LOOP",
        "* The dc path closes the loop through 1 Gohm, noiseless, with the level shift from vcm to vcmx.",
        "* Above a few nHz the inputs follow the ac drive through 1 F, so the ac gain is the open loop.",
        "vshp fbp outn {vcmx - vcm}",
        "vshn fbn outp {vcmx - vcm}",
        "rfp fbp inp 1g noisy=0",
        "rfn fbn inn 1g noisy=0",
        "cbp inp acp 1",
        "cbn inn acn 1",
        "vacp acp 0 dc {vcmx} ac 0.5",
        "vacn acn 0 dc {vcmx} ac 0.5 180",
        "clp outp 0 {cload}",
        "cln outn 0 {cload}",
        "",
        ".control",
        "op",
        "let cm_offset_mv = 1000*(v(vcmfb) - v(vbcm))",
        "let out_cm_v = (v(outp) + v(outn))/2",
        "let tail_v = v(xdut.tail)",
        "let vcmfb_v = v(vcmfb)",
        "let supply_ua = -1e6*i(vdd)",
        "print cm_offset_mv out_cm_v tail_v vcmfb_v supply_ua",
    ]
    for device in sizing.devices if probes else ():
        for figure in OP_FIGURES:
            scale, unit = OP_SCALE[figure]
            if figure in ("id", "gm", "gds"):
                scale *= device.parts
            lines.append(f"let op_{device.name}_{figure}_{unit} = {scale:g}*abs({_instance(device)}[{figure}])")
        lines.append("print " + " ".join(f"op_{device.name}_{figure}_{OP_SCALE[figure][1]}" for figure in OP_FIGURES))
    lines += [
        "ac dec 20 1 10g",
        "let gain = v(outp) - v(outn)",
        "let gain_db = db(gain)",
        "let phase_deg = 180/pi*cph(gain)",
        "meas ac dc_gain_db find gain_db at=10",
        "meas ac unity_hz when gain_db=0",
        "meas ac unity_phase find phase_deg when gain_db=0",
        "let ugf_mhz = unity_hz/1e6",
        "let pm_deg = 180 + unity_phase",
        "print ugf_mhz pm_deg",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def operating_points(log):
    """Figures of each device from the log of a loop bench run with probes."""
    points = {}
    for line in log.splitlines():
        match = re.match(r"^op_(\w+?)_(id|gm|gds|vgs|vds|vdsat)_\w+\s*=\s*(\S+)$", line.strip())
        if match:
            points.setdefault(match.group(1), {})[match.group(2)] = float(match.group(3))
    return points


def region(vds, vdsat):
    if vds - vdsat >= MARGIN_V:
        return "saturation"
    return "saturation edge" if vds >= vdsat else "triode"


def device_table(sizing, log):
    """RST table of every device at the operating point of the log."""
    points = operating_points(log)
    header = ("device", "type", "fingers", "W (um)", "L (um)", "ID (uA)", "gm/ID (1/V)", "Vds - Vdsat (V)", "region")
    rows = []
    for device in sizing.devices:
        point = points.get(device.name)
        if point is None or set(point) != set(OP_FIGURES):
            raise OtaError(f"the log holds no operating point of {device.name}")
        rows.append((device.name, device.kind, str(device.parts), f"{device.w:g}", f"{device.l:g}",
                     f"{point['id']:.1f}", f"{point['gm'] * 1e3 / point['id']:.1f}",
                     f"{point['vds'] - point['vdsat']:.3f}", region(point["vds"], point["vdsat"])))
    widths = [max(len(row[index]) for row in rows + [header]) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines + [rule]) + "\n"


# DESIGN AND ITS FIGURES

FAULT_LENGTHS = dict(LENGTHS, cascode_n=0.5, cascode_p=0.5)
# At ss the settle bench with the extracted array decayed with 8.7 ns where
# the budget's load and beta, with the pair's gate and the summing-node
# wiring, give 6.5 ns for the 2.30 mS of a 400 uA tail. Reaching the budget's
# own time constant therefore needs 1.34 times its gm.
GM_MARGIN = 1.35                   # input gm at the slow corners against the settling budget


def point_figures(point):
    name, margin = point.worst_margin
    return {
        "table": point.corner, "vdd": point.vdd, "vcmx": point.vcmx, "output_v": point.output,
        "gain_db": point.gain_db, "phase_margin_deg": point.phase_margin_deg, "unity_mhz": point.unity_hz / 1e6,
        "power_mw": point.power_w * 1e3, "output_cm_v": point.output_cm, "summing_cm_v": point.vcmx,
        "worst_device": name, "worst_margin_v": margin, "nodes": point.nodes,
        "gm_input_ms": point.devices["inp"]["gm"] * 1e3, "tail_ua": point.devices["tail"]["id"] * 1e6,
        "devices": {key: {figure: value for figure, value in row.items()} for key, row in point.devices.items()},
    }


def design(folder, budget=None):
    """Sizing, vcmx, every corner and crossing, the output extremes and the faulted OTA, from the tables in folder.

    budget is the sizing's budget, or a function that gives it for the gate
    capacitance of one input device at tt, which loads the summing node.
    """
    tables = Tables(folder)
    nominal = size(tables, VCMX_NOMINAL)
    window = vcmx_window(tables, nominal)
    sizing = replace(nominal, vcmx=choose_vcmx(window))

    corners = {name: point_figures(evaluate(tables, sizing, table, vdd))
               for name, (table, vdd) in {**CORNERS, **CROSSINGS}.items()}
    swing = {f"{name}_{output:g}": point_figures(evaluate(tables, sizing, table, vdd, output))
             for name, (table, vdd) in CORNERS.items() for output in extremes()}
    faulted_sizing = replace(size(tables, VCMX_NOMINAL, FAULT_LENGTHS), vcmx=sizing.vcmx)
    faulted = {name: point_figures(evaluate(tables, faulted_sizing, table, vdd))
               for name, (table, vdd) in CORNERS.items()}

    gains = {name: row["gain_db"] for name, row in corners.items() if name in CORNERS}
    slow = min(corners["ss_cold"]["gm_input_ms"], corners["ss_hot"]["gm_input_ms"])
    checks = {
        "gain_tt": (gains["tt"], GAIN_TT_DB, gains["tt"] >= GAIN_TT_DB),
        "gain_corners": (min(gains.values()), GAIN_CORNER_DB, min(gains.values()) >= GAIN_CORNER_DB),
        "phase_margin": (min(row["phase_margin_deg"] for row in corners.values()), PHASE_MARGIN_DEG,
                         min(row["phase_margin_deg"] for row in corners.values()) >= PHASE_MARGIN_DEG),
        "power": (max(row["power_mw"] for row in corners.values()), POWER_LIMIT_W * 1e3,
                  max(row["power_mw"] for row in corners.values()) <= POWER_LIMIT_W * 1e3),
        "saturation": (min(row["worst_margin_v"] for row in swing.values()), MARGIN_V,
                       min(row["worst_margin_v"] for row in swing.values()) >= MARGIN_V - 1e-3),
    }
    if callable(budget):
        budget = budget(corners["tt"]["devices"]["inp"]["cgg"])
    if budget is not None:
        needed = budget["settling"]["gm_ms"] * GM_MARGIN
        checks["gm_slow"] = (slow, needed, slow >= needed)
        least = min(row["gain_db"] for row in swing.values())
        checks["gain_swing"] = (least, budget["dc_gain_db"], least >= budget["dc_gain_db"])
    fault_worst = max(row["gain_db"] for row in faulted.values())
    return {
        "sizing": {"widths_um": sizing.widths, "lengths_um": sizing.lengths, "tail_ua": sizing.tail_a * 1e6,
                   "ibias_ua": IBIAS_A * 1e6, "gm_id": GM_ID, "vds_input_v": VDS_INPUT, "vsd_load_v": VSD_LOAD,
                   "replica_scale": REPLICA_SCALE},
        "devices": [{"name": device.name, "model": device.model, "w_um": device.w, "l_um": device.l,
                     "drain": device.drain, "gate": device.gate, "source": device.source, "bulk": device.bulk}
                    for device in sizing.devices],
        "vcmx": {"window_v": list(window), "chosen_v": sizing.vcmx, "margin_v": MARGIN_V,
                 "outputs_v": list(extremes())},
        "corners": corners, "swing": swing,
        "fault": {"lengths_um": {"cascode_n": FAULT_LENGTHS["cascode_n"], "cascode_p": FAULT_LENGTHS["cascode_p"]},
                  "widths_um": faulted_sizing.widths, "corners": faulted, "limit_db": GAIN_ROW_DB,
                  "worst_gain_db": fault_worst, "margin_db": GAIN_ROW_DB - fault_worst,
                  "caught": fault_worst < GAIN_ROW_DB},
        "budget_gm_ms": None if budget is None else budget["settling"]["gm_ms"],
        "budget_beta_min": None if budget is None else budget["beta_min"],
        "budget_gain_db": None if budget is None else budget["dc_gain_db"],
        "gm_slow_ms": slow,
        "checks": {name: {"value": value, "target": target, "passed": passed}
                   for name, (value, target, passed) in checks.items()},
    }, sizing


# REPORT

ROLES = (("input", "input pair"), ("cascode_n", "nmos cascodes"), ("cascode_p", "pmos cascodes"),
         ("load", "pmos loads"), ("bias_n", "vbn2 diode"), ("bias_p", "vbp2 diode"))
CHECK_TEXT = {
    "gain_tt": ("DC gain at tt", "dB", ">="),
    "gain_corners": ("DC gain, worst corner", "dB", ">="),
    "phase_margin": ("phase margin at beta = 1, worst corner or crossing", "deg", ">="),
    "power": ("OTA power, worst corner or crossing", "mW", "<="),
    "saturation": ("saturation margin at both output extremes, worst", "V", ">="),
    "gm_slow": ("input gm at ss, worse temperature", "mS", ">="),
    "gain_swing": ("DC gain at either output extreme, worst corner", "dB", ">="),
}


def markdown(figures, switch_table=None):
    size, vcmx, fault = figures["sizing"], figures["vcmx"], figures["fault"]
    lines = [
        "# Sizing of vga_ota",
        "",
        f"The OTA is a telescopic cascode with an NMOS input pair, NMOS cascodes, PMOS cascode loads and an NMOS "
        f"tail of {size['tail_ua']:g} uA, mirrored from ibias = {size['ibias_ua']:g} uA. vcmfb drives the load "
        f"gates, and vbcm comes from a replica of one load and its cascode, drawn {size['replica_scale']} times "
        "smaller and run at the same current density. Every width follows from a gm/ID at tt 27 C from the "
        "lookup tables, and every figure below is read from the same tables at the operating point of each "
        "corner.",
        "",
        "| role | L (um) | W (um) | gm/ID at tt (1/V) |",
        "|---|---|---|---|",
    ]
    for role, text in ROLES:
        gm_id = size["gm_id"].get(role)
        lines.append(f"| {text} | {size['lengths_um'][role]:g} | {size['widths_um'][role]:g} | "
                     f"{'' if gm_id is None else f'{gm_id:g}'} |")
    lines += [
        "",
        f"The vbn2 diode sits on the tail node, so the input drains stay {size['vds_input_v']:g} V above the tail "
        f"at every corner, and the vbp2 diode leaves {size['vsd_load_v']:g} V across the loads at tt.",
        "",
        "## Checks",
        "",
        "| figure | predicted | target |",
        "|---|---|---|",
    ]
    for name, row in figures["checks"].items():
        text, unit, sense = CHECK_TEXT[name]
        verdict = "met" if row["passed"] else "missed"
        lines.append(f"| {text} | {row['value']:.2f} {unit} | {sense} {row['target']:.2f} {unit} ({verdict}) |")
    lines += [
        "",
        "## Corners and crossings",
        "",
        f"vcmx keeps every device at least {vcmx['margin_v']:g} V into saturation at every corner with the outputs "
        f"at {vcmx['outputs_v'][0]:g} V and {vcmx['outputs_v'][1]:g} V between {vcmx['window_v'][0]:.3f} V and "
        f"{vcmx['window_v'][1]:.3f} V. The tool takes {vcmx['chosen_v']:g} V, at least {VCMX_GUARD * 1e3:g} mV above "
        "the low edge and rounded up to 10 mV, because a higher vcmx only takes headroom from the NMOS cascodes at "
        "the bottom of the swing. In phi2 "
        "the summing nodes return to vcmx, and the output common mode settles at vcm + (V_load - vbcm).",
        "",
        "| case | supply (V) | DC gain (dB) | phase margin (deg) | unity gain (MHz) | gm input (mS) | "
        "phi2 output CM (V) | summing CM (V) | worst saturation margin | power (mW) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for name, row in figures["corners"].items():
        lines.append(f"| {name} ({row['table']}) | {row['vdd']:g} | {row['gain_db']:.1f} | "
                     f"{row['phase_margin_deg']:.1f} | {row['unity_mhz']:.0f} | {row['gm_input_ms']:.2f} | "
                     f"{row['output_cm_v']:.3f} | {row['summing_cm_v']:.2f} | {row['worst_margin_v']:.3f} V "
                     f"({row['worst_device']}) | {row['power_mw']:.2f} |")
    lines += [
        "",
        "Small-signal gain with both outputs held at one extreme of the swing:",
        "",
        "| case | DC gain (dB) | worst saturation margin |",
        "|---|---|---|",
    ]
    for name, row in figures["swing"].items():
        lines.append(f"| {name} V | {row['gain_db']:.1f} | {row['worst_margin_v']:.3f} V ({row['worst_device']}) |")
    verdict = "below" if fault["caught"] else "not below"
    lines += [
        "",
        "## Short cascodes",
        "",
        f"With both cascodes drawn at {fault['lengths_um']['cascode_n']:g} um and sized again for the same gm/ID, "
        f"the gain is {verdict} the {fault['limit_db']:g} dB of the ota_gain row at every corner, with "
        f"{fault['margin_db']:.1f} dB to spare at the worst one.",
        "",
        "| corner | DC gain (dB) |",
        "|---|---|",
    ]
    for name, row in fault["corners"].items():
        lines.append(f"| {name} | {row['gain_db']:.1f} |")
    if switch_table:
        lines += ["", "## Switches", "", *switch_table]
    return "\n".join(lines) + "\n"
