"""Input states, edges and units of a Liberty cell, as the ageing check, the fit, the derate and the reports read them."""

import pytest

from ucal.errors import UcalError
from ucal.liberty import parse
from ucal.liberty.arcs import DELAYS_THEN_TRANSITIONS, TABLE_KINDS, input_edges, output_edges, state
from ucal.liberty.units import table_units


# when

@pytest.mark.parametrize("when", ["A1 & !B", "(!B & A1)", " !B&A1 ", "(A1&!B)"])
def test_a_state_is_the_same_in_any_order(when):
    assert state(when) == (("A1", 1), ("B", 0))


@pytest.mark.parametrize("when", [None, "", "1", "()"])
def test_no_when_is_no_state(when):
    assert state(when) == ()


@pytest.mark.parametrize("when, reason", [("A1 | B", "is not a product"), ("A[0] & B", "is not a product"),
                                          ("A1 & !A1", "holds A1 both high and low"), ("!A1 & B & A1", "holds A1 both high and low")])
def test_a_when_we_do_not_read_fails(when, reason):
    with pytest.raises(UcalError, match=reason):
        state(when)


# edges

@pytest.mark.parametrize("sense, rise, fall", [("positive_unate", ("rise",), ("fall",)), ("negative_unate", ("fall",), ("rise",)),
                                               ("non_unate", ("rise", "fall"), ("rise", "fall"))])
def test_the_output_edges_of_each_input_edge(sense, rise, fall):
    assert output_edges(sense, "rise", "arc") == rise
    assert output_edges(sense, "fall", "arc") == fall


@pytest.mark.parametrize("sense, kind, edges", [("positive_unate", "cell_rise", ("rise",)), ("negative_unate", "cell_rise", ("fall",)),
                                                ("negative_unate", "fall_transition", ("rise",)), ("non_unate", "cell_fall", ("rise", "fall"))])
def test_the_input_edges_that_a_table_times(sense, kind, edges):
    assert input_edges(sense, kind) == edges


def test_an_unknown_sense_fails_by_name():
    with pytest.raises(UcalError, match="arc A to Y has timing_sense unate, not one of positive_unate"):
        output_edges("unate", "rise", "arc A to Y")


def test_the_two_orders_of_table_kinds_hold_the_same_kinds():
    assert TABLE_KINDS == ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
    assert DELAYS_THEN_TRANSITIONS == ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


# units

def library(time, load):
    return parse(f"library (l) {{ time_unit : \"{time}\"; capacitive_load_unit ({load}); }}")


@pytest.mark.parametrize("time, load, units", [("1ps", "1,ff", (1.0, 1.0)), ("1ns", "1,pf", (1000.0, 1000.0)),
                                               ("10ps", "2,fF", (10.0, 2.0)), ("1ps", "1,nf", (1.0, 1e6))])
def test_table_units_in_picoseconds_and_femtofarads(time, load, units):
    assert table_units(library(time, load)) == pytest.approx(units, rel=1e-12)


@pytest.mark.parametrize("time, load", [("1 psec", "1,ff"), ("1ps", "1,fV"), ("", "1,ff")])
def test_a_unit_we_do_not_read_fails(time, load):
    with pytest.raises(UcalError, match="library l has no time_unit or capacitive_load_unit that we read"):
        table_units(library(time, load))
