import re
from collections import defaultdict
from fractions import Fraction
from pathlib import Path

from clindb import netlist, spice
from clindb.caps import HALVES
from clindb.sizing import release_array

ROOT = Path(__file__).resolve().parents[1]


def devices(text):
    found = []
    for line in spice.cards(text):
        if line.lower().startswith("xc"):
            name, top, bottom, model, *params = line.split()
            found.append((name, top, bottom, model, params))
    return found


def weight(devices, start, end):
    """Capacitance between two nets in Cu, solved by series and parallel reduction."""
    edges = defaultdict(list)
    for _, top, bottom, *_ in devices:
        edges[top].append(bottom)
        edges[bottom].append(top)

    def chain_from(node, previous):
        total = Fraction(0)
        for neighbour in edges[node]:
            if neighbour == previous:
                continue
            if neighbour == end:
                total += 1
            elif len(edges[neighbour]) == 2:
                total += 1 / (1 + 1 / chain_from(neighbour, node))
        return total

    return chain_from(start, None)


def test_ports_and_unit_count():
    text = netlist.vga_caps(release_array())
    header = spice.cards(text)[0].split()
    assert header[:2] == [".subckt", "vga_caps"]
    assert header[2:] == release_array().ports()
    assert len(devices(text)) == 210


def test_every_unit_is_a_kit_mim_without_multiplier():
    for _, _, _, model, params in devices(netlist.vga_caps(release_array())):
        assert model == "sky130_fd_pr__cap_mim_m3_1"
        assert params == ["w=5", "l=5"]
        assert not any(re.match(r"(m|mult|mf)=", p, re.I) for p in params)


def test_each_bottom_net_carries_its_weight():
    array = release_array()
    found = devices(netlist.vga_caps(array))
    for half in HALVES:
        for element in array.elements:
            bottom = array.bottom_net(element.name, half)
            # b0 is drawn as 7 units in series, which the inner nodes pull down to about Cu/8
            drawn = Fraction(1, 7) if element.name == "b0" else element.weight
            assert weight(found, bottom, f"x{half}") == drawn, (bottom, drawn)


def test_chain_inner_nodes_touch_only_their_chain():
    counts = defaultdict(int)
    for _, top, bottom, *_ in devices(netlist.vga_caps(release_array())):
        counts[top] += 1
        counts[bottom] += 1
    inner = [net for net in counts if "_" in net]
    assert len(inner) == 2 * (6 + 3 + 1 + 1 + 3 + 1)   # b0 of 7 units, b1, b2, the b7 pair, ca1, ca2
    assert all(counts[net] == 2 for net in inner)


def test_committed_netlist_is_the_generated_one():
    committed = (ROOT / "netlist" / "vga_caps.spice").read_text()
    assert committed == netlist.vga_caps(release_array())


# GENERATOR COMMANDS
def run_cli(*args):
    import subprocess
    import sys

    return subprocess.run([sys.executable, "-m", "clindb", *args], cwd=ROOT, capture_output=True, text=True,
                          env={"PYTHONPATH": str(ROOT / "src"), "PATH": "/usr/bin:/bin",
                               "PDK_ROOT": __import__("os").environ.get("PDK_ROOT", "/opt/pdk")})


def test_netlist_command_writes_the_committed_netlist(tmp_path):
    out = tmp_path / "vga_caps.spice"
    result = run_cli("netlist", "--out", str(out))
    assert result.returncode == 0, result.stderr
    assert out.read_text() == (ROOT / "netlist" / "vga_caps.spice").read_text()


def test_generators_refuse_a_bad_spec_and_write_nothing(tmp_path):
    for command, name in (("netlist", "vga_caps.spice"), ("layout", "vga_caps.gds")):
        for spec in ("missing.toml", "tests/cases/spec_garbled.toml", "tests/cases/spec_nokit.toml"):
            out = tmp_path / command / name
            result = run_cli(command, "--spec", spec, "--out", str(out))
            assert result.returncode == 2, (command, spec, result.stderr)
            assert len(result.stderr.strip().splitlines()) == 1
            assert result.stderr.startswith("clindb: error:")
            assert not (tmp_path / command).exists()


def test_layout_refuses_a_unit_it_cannot_draw(tmp_path):
    spec = tmp_path / "unit.toml"
    text = (ROOT / "specs" / "vga_fine.toml").read_text().replace("unit_um = 5.0", "unit_um = 6.0")
    spec.write_text(text)
    result = run_cli("layout", "--spec", str(spec), "--out", str(tmp_path / "out" / "vga_caps.gds"))
    assert result.returncode == 2
    assert "5 um units" in result.stderr
    assert not (tmp_path / "out").exists()
