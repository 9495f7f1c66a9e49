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


def branch_lines(text, settings):
    """Lines of a netlist inside the .if branches that the settings choose.

    A condition on a parameter that is not in the settings keeps both of its branches.
    """
    kept = []
    stack = []
    for line in text.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".if":
            match = re.fullmatch(r"\.if\s*\(\s*(\w+)\s*==\s*(\w+)\s*\)\s*", line.strip(), re.I)
            assert match, f"unparsed condition {line!r}"
            name, value = match.groups()
            stack.append(None if name not in settings else str(settings[name]) == value)
        elif keyword == ".else":
            assert stack, "an .else outside an .if"
            stack[-1] = None if stack[-1] is None else not stack[-1]
        elif keyword == ".endif":
            assert stack, "an .endif outside an .if"
            stack.pop()
        elif all(chosen is not False for chosen in stack):
            kept.append(line)
    assert not stack, "an .if without its .endif"
    return kept


def circuit_nodes(deck, settings=None):
    """Nodes of a deck's circuit, with the nets inside each cell named as ngspice names them."""
    internal = cell_nets()
    nodes = set()
    for line in branch_lines(deck.read_text().split(".control")[0], settings or {}):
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


@pytest.mark.parametrize("name, parameter, settings", [("bands.sp", r"\w+", {}),
                                                     ("ripple.sp", r"held_\w+", {"sizing": 0})])
def test_each_run_starts_from_every_node_of_the_one_before(name, parameter, settings):
    deck = ROOT / "benches" / name
    state = deck_list(deck, "state_nodes")
    params = deck_list(deck, "state_params")
    nodes = circuit_nodes(deck, settings)
    print(f"{name}: {len(state)} nodes carried, {len(nodes)} in the circuit")
    assert len(params) == len(state) == len(set(state))
    assert set(state) == nodes
    assert held_nodes(deck, parameter) == dict(zip(state, params))


def test_branches_follow_the_settings():
    text = "\n".join(["A", ".if (sizing == 1)", "B", ".else", "C", ".if (chained == 0)", "D", ".else", "E",
                      ".endif", ".endif", "F"])
    assert branch_lines(text, {"sizing": 1}) == ["A", "B", "F"]
    assert branch_lines(text, {"sizing": 0}) == ["A", "C", "D", "E", "F"]
    assert branch_lines(text, {"sizing": 0, "chained": 1}) == ["A", "C", "E", "F"]
    assert branch_lines(text, {}) == ["A", "B", "C", "D", "E", "F"]


@pytest.mark.parametrize("text", [".if (sizing == 1)\nA", "A\n.endif", ".else", ".if (sizing > 1)\n.endif"])
def test_garbled_branches_fail(text):
    with pytest.raises(AssertionError):
        branch_lines(text, {"sizing": 1})


@pytest.mark.parametrize("name", ["ripple.sp", "divider.sp"])
def test_sizing_stage_holds_the_bias_alone(name):
    text = (ROOT / "benches" / name).read_text().split(".control")[0]
    instances = []
    inside_cell = False
    for line in branch_lines(text, {"sizing": 1}):
        words = line.split("$")[0].split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword in (".subckt", ".ends"):
            inside_cell = keyword == ".subckt"
        elif not inside_cell and keyword[0] in "xn":
            instances.append(words[-1] if keyword[0] == "x" else words[0])
    print(f"{name}: sizing stage holds {instances}")
    assert "maistep_bias" in instances
    assert set(instances) <= {"maistep_bias", "maistep_filter"}
