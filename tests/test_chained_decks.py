# Nodes carried between chained runs
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
# Supplies and ideal sources carry no state of their own
STATELESS = ("0", "vdd", "vdd_logic")


def deck_list(deck, name):
    """Words of a `set NAME = ( ... )` line of a deck."""
    match = re.search(rf"^\s*set {name} = \((.+)\)\s*$", deck.read_text(), re.M)
    assert match, f"no {name} in {deck.name}"
    return match.group(1).split()


def cell_nets():
    """Ports and inner nets of every cell in spice/."""
    ports = {}
    internal = {}
    for path in (ROOT / "spice").glob("maistep_*.sp"):
        cell = None
        for line in path.read_text().splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                cell = words[1]
                ports[cell] = words[2:]
                internal[cell] = set()
            elif words[0].lower() == ".ends":
                cell = None
            elif cell and words[0][0].upper() in "NCRMX":
                nets = words[1:5] if words[0][0].upper() == "N" else words[1:3]
                internal[cell].update(net for net in nets if net not in ports[cell])
    return internal


def circuit_nodes(deck):
    """Nodes of a deck's circuit, with the nets inside each cell named as ngspice names them."""
    internal = cell_nets()
    nodes = set()
    for line in deck.read_text().split(".control")[0].splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith(("*", ".", "+")):
            continue
        kind = words[0][0].upper()
        if kind == "X":
            nodes.update(words[1:-1])
            nodes.update(f"{words[0].lower()}.{net}" for net in internal[words[-1]] - {"0"})
        elif kind == "N":
            nodes.update(words[1:5])
        else:
            nodes.update(words[1:3])
    return {node for node in nodes if node not in STATELESS and not node.endswith("_source")}


def held_nodes(deck, parameter):
    """Node and parameter of every `v(node)={parameter}` start value of a deck."""
    return dict(re.findall(rf"v\(([\w.]+)\)=\{{({parameter})\}}", deck.read_text()))


@pytest.mark.parametrize("name, parameter", [("bands.sp", r"\w+"), ("ripple.sp", r"held_\w+")])
def test_each_run_starts_from_every_node_of_the_one_before(name, parameter):
    deck = ROOT / "benches" / name
    state = deck_list(deck, "state_nodes")
    params = deck_list(deck, "state_params")
    nodes = circuit_nodes(deck)
    print(f"{name}: {len(state)} nodes carried, {len(nodes)} in the circuit")
    assert len(params) == len(state) == len(set(state))
    assert set(state) == nodes
    assert held_nodes(deck, parameter) == dict(zip(state, params))
