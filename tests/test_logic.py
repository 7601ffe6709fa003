import itertools

import pytest

from ucal.char import logic
from ucal.errors import UcalError


def table_of(inputs, rule):
    return [(vector, {"Y": int(rule(**vector))}) for vector in logic.vectors(inputs)]


CELLS = {
    "aoi22": (["A1", "A2", "B1", "B2"], lambda A1, A2, B1, B2: not (A1 and A2 or B1 and B2)),
    "oai211": (["A1", "A2", "B", "C"], lambda A1, A2, B, C: not ((A1 or A2) and B and C)),
    "xnor2": (["A", "B"], lambda A, B: A == B),
    "maji": (["A", "B", "C"], lambda A, B, C: not (A + B + C >= 2)),
    "inv": (["A"], lambda A: not A),
}


@pytest.mark.parametrize("name", CELLS)
def test_function_matches_truth_table(name):
    inputs, rule = CELLS[name]
    table = table_of(inputs, rule)
    text = logic.function(inputs, table, "Y")
    for vector, outputs in table:
        assert logic.evaluate(text, vector) == outputs["Y"], (text, vector)


def test_function_is_minimal_for_aoi22():
    inputs, rule = CELLS["aoi22"]
    products = logic.function(inputs, table_of(inputs, rule), "Y").split("|")
    assert len(products) == 4
    assert all(product.count("!") == 2 for product in products)


def test_arcs_of_aoi22():
    inputs, rule = CELLS["aoi22"]
    arcs = logic.arcs(inputs, table_of(inputs, rule), "Y")
    assert len(arcs) == 12
    a1 = [arc for arc in arcs if arc.pin == "A1"]
    assert {arc.when for arc in a1} == {"A2 & !B1 & !B2", "A2 & !B1 & B2", "A2 & B1 & !B2"}
    assert all(arc.sense == "negative_unate" for arc in arcs)


def test_arcs_of_xnor_take_their_sense_from_the_state():
    inputs, rule = CELLS["xnor2"]
    arcs = {(arc.pin, arc.when): arc.sense for arc in logic.arcs(inputs, table_of(inputs, rule), "Y")}
    assert arcs == {("A", "!B"): "negative_unate", ("A", "B"): "positive_unate",
                    ("B", "!A"): "negative_unate", ("B", "A"): "positive_unate"}


def test_arc_count_of_the_release():
    counts = {name: len(logic.arcs(inputs, table_of(inputs, rule), "Y")) for name, (inputs, rule) in CELLS.items()}
    assert counts == {"aoi22": 12, "oai211": 8, "xnor2": 4, "maji": 6, "inv": 1}


def test_constant_output_has_no_arc():
    with pytest.raises(UcalError, match="no input moves Y"):
        logic.arcs(["A"], table_of(["A"], lambda A: 1), "Y")


def test_levels_between_rails_are_none():
    assert logic.level(0.069, 0.7) == 0
    assert logic.level(0.071, 0.7) is None
    assert logic.level(0.629, 0.7) is None
    assert logic.level(0.631, 0.7) == 1


def test_cover_is_the_same_for_any_minterm_order():
    inputs, rule = CELLS["maji"]
    minterms = [tuple(v[name] for name in inputs) for v, out in table_of(inputs, rule) if out["Y"]]
    covers = {tuple(sorted(map(repr, logic.cover(list(order))))) for order in itertools.permutations(minterms)}
    assert len(covers) == 1
