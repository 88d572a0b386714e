from collections import Counter
from pathlib import Path

import pytest

DECK = Path(__file__).parent.parent / "spice" / "dac_logic.sp"
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")

# exchanging the two bit values maps the block onto itself
COMPLEMENT = {"q": "qb", "m": "mb", "nm": "nmb", "s": "sb",
              "d": "db", "hp": "hn", "hpb": "hnb", "dout": "dummy"}
COMPLEMENT.update({value: key for key, value in COMPLEMENT.items()})


def parse(text, top="dac_logic"):
    """Top-level elements of the subcircuit top and the transistor count of each local subcircuit."""
    local, elements, current = {}, [], None
    inside = False
    for raw in text.splitlines():
        line = raw.split("$")[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0] == ".subckt":
            if words[1] == top:
                inside = True
            else:
                current = words[1]
                local[current] = 0
            continue
        if words[0] == ".ends":
            if current is not None:
                current = None
            else:
                inside = False
            continue
        if not inside:
            continue
        if current is not None:
            local[current] += any(model in words for model in MOS)
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        parameters = tuple(sorted(word for word in words[1:] if "=" in word))
        elements.append((words[0][0], nodes, parameters))
    if not elements:
        raise ValueError(f"no subcircuit {top}")
    return local, elements


def transistors(text):
    local, elements = parse(text)
    count = 0
    for kind, nodes, _ in elements:
        if kind == "x" and nodes[-1] in local:
            count += local[nodes[-1]]
        elif kind == "x" and nodes[-1] in MOS:
            count += 1
    return count


def signature(kind, nodes, parameters, rename=lambda node: node):
    nodes = [rename(node) for node in nodes]
    if kind == "x" and nodes[-1] == "nor3":
        # the two lower inputs load alike and differ only in their place in the pmos stack
        nodes[1:3] = sorted(nodes[1:3])
    if kind == "x" and nodes[-1] in MOS:
        # drain and source are interchangeable
        drain, gate, source, bulk = nodes[:4]
        return kind, nodes[-1], tuple(sorted((drain, source))), gate, bulk, parameters
    return kind, tuple(nodes), parameters


def asymmetries(text):
    _, elements = parse(text)
    plain = Counter(signature(*element) for element in elements)
    swapped = Counter(signature(*element, rename=lambda node: COMPLEMENT.get(node, node)) for element in elements)
    return (plain - swapped) + (swapped - plain)


def test_bit_values_see_identical_stages():
    # d and db, and everything that loads them, must match for the dac1 edges to stay symmetric at any load
    assert not asymmetries(DECK.read_text())


def test_a_wider_d_driver_is_caught():
    text = DECK.read_text().replace("xd s d vdd vss strong", "xd s d vdd vss drive")
    assert text != DECK.read_text()
    assert asymmetries(text)


def test_a_load_on_one_side_is_caught():
    text = DECK.read_text().replace(".ends dac_logic", "cextra s vss 2f\n.ends dac_logic")
    assert asymmetries(text)


def test_transistor_count():
    # every transistor is evaluated at every time point of the whole-loop transient
    assert 40 <= transistors(DECK.read_text()) <= 60


def test_missing_block_fails():
    with pytest.raises(ValueError):
        parse(DECK.read_text().replace("dac_logic", "dac_logik"))
