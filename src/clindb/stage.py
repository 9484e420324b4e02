from pathlib import Path

from . import budgets, chains, codes, netlist, noise, piecewise, settle, summing

STAGE_CORNERS = {"tt": "tt", "ss": "ss_hot", "ff": "ff_cold"}   # the specification's corners in the OTA's names


def figures(ota_figures):
    """vcmx and the phi2 common modes that the tool predicts at tt, ss and ff."""
    from . import ota

    vcmx = ota_figures["vcmx"]["chosen_v"]
    rows = {}
    for name, key in STAGE_CORNERS.items():
        corner = ota_figures["corners"][key]
        # The plates move from vcm to the output common mode in phi2, and the
        # summing nodes follow them by the same step.
        rows[name] = {"output_cm_v": corner["output_cm_v"],
                      "summing_cm_v": vcmx + corner["output_cm_v"] - ota.VCM_V}
    return {"vcmx_v": vcmx, "corners": rows}


def wiring(design, view=None):
    """Summing-node wiring: the extracted figure where its view exists, else the sizing's model."""
    if view is not None and Path(view).is_file():
        return summing.read_view(view)
    coefficients = summing.read_coefficients(chains.tech_file(design.spec.kit_dir))
    return summing.model(design.array, coefficients)


def pair_gate(ota_figures):
    """Gate capacitance of one input device at tt, and its gate-drain part."""
    pair = ota_figures["corners"]["tt"]["devices"]["inp"]
    return pair["cgg"], pair["cgd"]


def summing_cp(ota_figures, node_wiring):
    """Cp of one summing node in the decks: the pair's gate and the wiring in the differential half circuit."""
    return pair_gate(ota_figures)[0] + node_wiring.differential


def benches(design, plan, ota_figures, node_wiring):
    """The codes, settle and noise decks of vga_fine."""
    array, ports = design.array, netlist.fine_ports(design.array)
    table = piecewise.rows(design.plan, design.split)
    first, last = table[0], table[-1]
    vcmx = ota_figures["vcmx"]["chosen_v"]
    gate_drain = pair_gate(ota_figures)[1]

    def gain(row):
        cx, ca = float(row[4]), float(row[5])
        return (ca + cx) / (ca - cx)

    # Every plate on a summing node counts in the hold feedback factor,
    # because the bits and Ca parts that a code leaves out sit on vcm. The
    # pair's gate adds its whole capacitance at tt, and its gate-drain part
    # moves charge as the drains follow the outputs. The wiring to the other
    # summing node counts twice, because that node moves the other way.
    nominal = design.mim.corners["nom"].capacitance(design.spec.unit_um, design.spec.unit_um)
    plates = float(sum(design.plan.weights().values()) + sum(design.split.parts().values()))
    node = plates * nominal + summing_cp(ota_figures, node_wiring)

    def feedback(row):
        cx, ca = float(row[4]) * nominal, float(row[5]) * nominal
        beta = budgets.feedback_factor(ca, cx, node - ca - cx)
        return beta, gate_drain / (ca - cx)

    ideal = netlist.vga_fine(array, plan, design.spec.unit_um, cell=settle.REFERENCE_CELL,
                             amplifier=settle.AMPLIFIER_CELL, flat=True)
    settle_rows = [(row[0], row[1], row[2], row[3], gain(row), *feedback(row)) for row in (first, last)]

    # The unit at cap low gives the largest kT/C.
    unit = design.mim.corners["low"].capacitance(design.spec.unit_um, design.spec.unit_um)
    coefficient = noise.input_coefficient(float(last[5]) * unit, float(last[4]) * unit,
                                          summing_cp(ota_figures, node_wiring))
    return {
        "codes": codes.deck([row[:4] for row in table], vcmx, ports),
        "settle": settle.deck(settle_rows, vcmx, ports, ideal),
        "noise": noise.deck(last[:4], vcmx, ports, coefficient, array.inner_nets()),
    }
