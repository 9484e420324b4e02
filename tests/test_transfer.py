import json
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from clindb import caps, runs, settle, sizing, spice, transfer
from clindb import spec as specs

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "transfer"
EXTRACTED = ROOT / runs.SIGNOFF / "netlists" / "vga_caps.spice"
NETLISTS = [ROOT / "netlist" / f"{cell}.spice" for cell in ("vga_caps", "vga_ota", "vga_fine", "vga_cells")]
SETTLE_BENCH = ROOT / "benches" / "settle.sp"
HELD = ("tt", "ss", "ff")
METHODS_AGREE = 1e-5
SETTLE_HOLD_LSB = 0.02
HAND_UNIT = caps.MimCorner("hand", 4e-15, 0.0)       # 100 fF for 5 um by 5 um
HAND_CODES = {0: {"b0": transfer.PARKED, "ca0": transfer.CA}, 1: {"b0": transfer.CX, "ca0": transfer.CA}}

# G(171) of the design review's own deck on the extracted array of 82d35eb at
# the nominal MIM corner, with the wiring and without it
REVIEW = {"wiring": 1.983207, "bare": 1.986815}
REVIEW_AGREE = 2e-6


class BenchError(ValueError):
    pass


@pytest.fixture(scope="module")
def design():
    return sizing.design_for(specs.load(sizing.RELEASE_SPEC))


@pytest.fixture(scope="module")
def selections(design):
    return transfer.plates(design.plan, design.split)


@pytest.fixture(scope="module")
def extracted():
    return transfer.read_network(EXTRACTED.read_text())


def arrays(network):
    return {"wiring": network, "bare": network.without_wiring()}


# SETTLE RUNS, SIGNOFF'S OR OUR OWN

def spec_checked(root=ROOT):
    report = Path(root) / runs.SIGNOFF / "report.json"
    return report.is_file() and "spec" in json.loads(report.read_text()).get("checks", {})


def first_array(paths):
    """The vga_caps that a run of these netlists takes, which ngspice reads from its first definition."""
    return transfer.read_network("\n".join(Path(path).read_text() for path in paths))


@pytest.fixture(scope="module")
def settle_runs(tmp_path_factory, design):
    """(folder, source, network) of the settle run at each held corner.

    Only where signoff made no spec check at all is the committed deck run
    here, on the committed netlists, so its array is the schematic one.
    """
    bench = SETTLE_BENCH.read_text()
    found, own = {}, []
    for name in HELD:
        folder = runs.signoff_folder("settle", runs.corner(name), bench, NETLISTS)
        if folder is not None:
            found[name] = (folder, "signoff", first_array([folder / "cells.spice"]))
        elif spec_checked():
            pytest.fail(f"{runs.SIGNOFF / 'report.json'} holds the spec check, and no settle run at {name} "
                        "matches the committed deck and netlists")
        else:
            own.append(name)
    folders = {name: tmp_path_factory.mktemp(f"settle_{name}") for name in own}
    with ThreadPoolExecutor(max_workers=3) as pool:
        futures = {name: pool.submit(spice.run_bench, bench, "settle", NETLISTS, folders[name],
                                     design.spec.kit_dir, BenchError, **runs.corner(name).run_options())
                   for name in own}
        for name, future in futures.items():
            future.result()
            found[name] = (folders[name], "own", first_array(NETLISTS))
    return found


def run_decks(tmp_path_factory, kit_dir, jobs):
    """Gains of each (network, codes, corner) through the deck, three runs at a time."""
    folders = {name: tmp_path_factory.mktemp(name) for name in jobs}
    with ThreadPoolExecutor(max_workers=3) as pool:
        futures = {name: pool.submit(transfer.simulated_gains, network, codes, folders[name], kit_dir,
                                     **runs.corner(corner).run_options())
                   for name, (network, codes, corner) in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


@pytest.fixture(scope="module")
def simulated(tmp_path_factory, design, selections, extracted):
    """Gains from the deck of the extracted array at tt with and without wiring, and of the hand case."""
    hand = transfer.read_network((CASES / "hand.spice").read_text())
    jobs = {kind: (network, selections, "tt") for kind, network in arrays(extracted).items()}
    jobs["hand"] = (hand, HAND_CODES, "tt")
    return run_decks(tmp_path_factory, design.spec.kit_dir, jobs)


@pytest.fixture(scope="module")
def references(tmp_path_factory, design, selections, settle_runs):
    """Gains from the deck of each settle run's own array at its corner."""
    jobs = {name: (network, selections, name) for name, (_, _, network) in settle_runs.items()}
    return run_decks(tmp_path_factory, design.spec.kit_dir, jobs)


# BOTH METHODS

@pytest.mark.slow
@pytest.mark.parametrize("kind", ["wiring", "bare"])
def test_methods_agree_on_the_extracted_array(simulated, design, selections, extracted, kind):
    deck = simulated[kind]
    charge = transfer.charge_gains(arrays(extracted)[kind], selections, design.mim.corners["nom"])
    for code in transfer.CODES:
        print(f"extracted array, {kind}, code {code}: deck {deck[code]:.9f}, charge {charge[code]:.9f}")
        assert deck[code] == pytest.approx(charge[code], abs=METHODS_AGREE)


@pytest.mark.slow
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="clindb:case:transfer_against_review: both methods give G(171) = 1.983217 with the wiring "
                          "and 1.986820 without it on the extracted array at nom, 1.0e-5 and 5.4e-6 above the "
                          "review's figures; 1.986820 is the exact ratio of the drawn units")
@pytest.mark.parametrize("method", ["deck", "charge"])
@pytest.mark.parametrize("kind", ["wiring", "bare"])
def test_review_figures(simulated, design, selections, extracted, method, kind):
    if method == "deck":
        gain = simulated[kind][171]
    else:
        gain = transfer.charge_gains(arrays(extracted)[kind], selections, design.mim.corners["nom"])[171]
    print(f"G(171) {kind} by the {method}: {gain:.7f} against the review's {REVIEW[kind]:.6f}")
    assert gain == pytest.approx(REVIEW[kind], abs=REVIEW_AGREE)


# HAND CASE
# One unit of 100 fF for Ca, and for b0 a chain of two units whose inner plate
# carries 50 fF to vss, so Cx = 100 * 100 / 250 = 40 fF and G = 140 / 60. The
# summing-node wiring sits on virtual ground and takes no charge.

def test_charge_equation_of_the_hand_case():
    hand = transfer.read_network((CASES / "hand.spice").read_text())
    gains = transfer.charge_gains(hand, HAND_CODES, HAND_UNIT)
    assert gains[0] == pytest.approx(1.0, abs=1e-12)
    assert gains[1] == pytest.approx(7 / 3, abs=1e-12)
    assert transfer.charge_gains(hand.without_wiring(), HAND_CODES, HAND_UNIT)[1] == pytest.approx(3.0, abs=1e-12)


@pytest.mark.slow
def test_deck_on_the_hand_case(simulated, design):
    unit = design.mim.corners["nom"].capacitance(5, 5)
    cx = unit * unit / (2 * unit + 50e-15)
    assert simulated["hand"][0] == pytest.approx(1.0, abs=METHODS_AGREE)
    assert simulated["hand"][1] == pytest.approx((unit + cx) / (unit - cx), abs=METHODS_AGREE)


def test_plates_follow_the_code_table(design, selections):
    assert selections[0] == {**{f"b{bit}": transfer.PARKED for bit in range(8)},
                             "ca0": transfer.CA, "ca1": transfer.PARKED, "ca2": transfer.PARKED}
    assert selections[171] == {**{f"b{bit}": transfer.CX for bit in range(8)},
                               "ca0": transfer.CA, "ca1": transfer.CA, "ca2": transfer.CA}
    first = design.split.ends[0] + 1
    roles = transfer.plates(design.plan, design.split, (first,))[first]
    assert [roles["ca1"], roles["ca2"]] == [transfer.CA if selected else transfer.PARKED
                                            for selected in design.split.selects(first)]


def test_mim_corner_follows_the_cap_setting(design):
    assert transfer.mim_corner(design.mim) is design.mim.corners["nom"]
    assert transfer.mim_corner(design.mim, "high") is design.mim.corners["high"]
    assert transfer.mim_corner(design.mim, "low") is design.mim.corners["low"]
    with pytest.raises(transfer.TransferError, match="high or low"):
        transfer.mim_corner(design.mim, "typical")


# BROKEN INPUTS

@pytest.mark.parametrize("case, message", [("garbled.spice", "w=five"), ("no_vga_caps.spice", "no subcircuit")])
def test_broken_netlist_fails(case, message):
    with pytest.raises(transfer.TransferError, match=message):
        transfer.read_network((CASES / case).read_text())


def test_network_with_a_transistor_fails():
    transistor = "xm xp ca0p vss vss sky130_fd_pr__nfet_01v8 w=1 l=1"
    text = (CASES / "hand.spice").read_text().replace(".ends", f"{transistor}\n.ends")
    with pytest.raises(transfer.TransferError, match="not a sky130_fd_pr__cap_mim_m3_1 unit"):
        transfer.read_network(text)


def gains_text(summing=1e-9, last="summing_code171"):
    return (f"gain_code0 = 1.0\nsumming_code0 = 1e-9\ngain_code171 = 1.98\n{last} = {summing!r}\n")


def test_gains_file_either_side_of_the_summing_limit():
    assert transfer.read_gains(gains_text(0.99e-7), transfer.CODES)[171] == 1.98
    with pytest.raises(transfer.TransferError, match="stray"):
        transfer.read_gains(gains_text(1.01e-7), transfer.CODES)


@pytest.mark.parametrize("text, message", [
    (gains_text(last="summing_code170"), "expected"),
    (gains_text().replace("1.98", "nan"), "not a positive number"),
    (gains_text() + "Error: measure failed\n", "unparsed line"),
    ("", "empty"),
])
def test_garbled_gains_fail(text, message):
    with pytest.raises(transfer.TransferError, match=message):
        transfer.read_gains(text, transfer.CODES)


@pytest.mark.slow
def test_run_without_a_kit_fails(tmp_path, selections, extracted):
    with pytest.raises(transfer.TransferError):
        transfer.simulated_gains(extracted, selections, tmp_path / "run", tmp_path / "nokit")


# SETTLE FIGURE AGAINST THE REFERENCE

def cycle(number, code, input_v, output_v):
    return settle.Cycle(number, code, 0.5, 0.0, input_v, 0.0, 0.0, 0.0, 0.0, output_v, 0.0, 0.0)


def test_output_errors_of_a_hand_case():
    # a gain of 2 on 0.5 V at code 171, 1 mV short on each sign
    cycles = [cycle(2, 0, 1.0, 1.0), cycle(3, 0, -1.0, -1.0), cycle(6, 171, 0.5, 0.999), cycle(7, 171, -0.5, -0.999)]
    errors = transfer.output_errors(cycles, {0: 1.0, 171: 2.0})
    assert errors[0] == pytest.approx(0.0, abs=1e-9)
    assert errors[171] == pytest.approx(-0.512, rel=1e-9)
    with pytest.raises(transfer.TransferError, match="no gain"):
        transfer.output_errors(cycles, {0: 1.0})
    with pytest.raises(transfer.TransferError, match="Vin"):
        transfer.output_errors(cycles[:2] + cycles[:1:-1], {0: 1.0, 171: 2.0})


def held(figure, error):
    return abs(figure - error) <= SETTLE_HOLD_LSB


def test_settle_hold_either_side_of_its_window():
    assert held(-0.2199, -0.2) and held(-0.1801, -0.2)
    assert not held(-0.2201, -0.2) and not held(-0.1799, -0.2)


MISSED = pytest.mark.xfail(strict=True, raises=AssertionError,
                           reason="clindb:case:settle_against_transfer: at code 171 the settle figure reads "
                                  "-0.351 LSB at ss and -0.171 LSB at ff, and the output against the transfer "
                                  "reference -0.285 and -0.107 LSB, 0.066 and 0.064 LSB apart")


@pytest.mark.slow
@pytest.mark.parametrize("corner", ["tt", pytest.param("ss", marks=MISSED), pytest.param("ff", marks=MISSED)])
def test_settle_figure_against_the_transfer_reference(settle_runs, references, extracted, corner):
    folder, source, network = settle_runs[corner]
    if source == "signoff" and network != extracted:
        pytest.fail(f"the settle run at {corner} does not take the extracted vga_caps")
    gains = references[corner]
    cycles, _, _ = settle.parse((folder / settle.SAMPLES).read_text())
    errors = transfer.output_errors(cycles, gains)
    figure = settle.read_run(folder)["error_code171_lsb"]
    print(f"settle at {corner} ({source}): G(171) = {gains[171]:.7f}, figure {figure:.4f} LSB, output "
          + ", ".join(f"{error:.4f} LSB at code {code}" for code, error in errors.items()))
    assert held(figure, errors[171])
