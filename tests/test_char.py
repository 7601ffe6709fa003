import dataclasses
import re
from pathlib import Path

import pytest

from ucal import config
from ucal.char import decks, header, library, logic, run
from ucal.checks import library as check
from ucal.errors import UcalError
from ucal.kit import Kit, read_lef, shipped_header
from ucal.liberty import parse, parse_file
from ucal.liberty.parser import parse as parse_text
from ucal.spice import netlist
from ucal.spice.pool import Job, Pool

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def release():
    return config.load(ROOT / "cells" / "release.toml")


@pytest.fixture
def small(release):
    """The release on a two-slew, three-load grid, so that a whole cell runs in a second or two."""
    return dataclasses.replace(release, slews_ps=[5.0, 40.0], loads=3, max_capacitance_step=2)


def inverter(release, tmp_path, thresholds=None):
    cell = run.prepare(release, release.cell("INVx1_ASAP7_75t_R"), release.corners["tt"], "fresh", tmp_path)
    if thresholds:
        cell.setup = dataclasses.replace(cell.setup, thresholds=thresholds)
    return cell


def inverter_arc():
    return logic.Arc("A", "Y", (), "negative_unate")


# thresholds

def measure_lines(deck):
    return {line.split()[2]: line for line in deck.splitlines() if line.startswith(".meas")}


def test_thresholds_of_a_case_file_move_the_measurements(release, tmp_path):
    shipped = inverter(release, tmp_path).setup.thresholds
    other = header.read(parse_file(CASES / "thresholds_30_70.lib")).thresholds
    assert other != shipped
    cell = inverter(release, tmp_path, other)
    deck = decks.delay_job(cell.setup, inverter_arc(), 20e-12, 2.88e-15).deck
    lines = measure_lines(deck)
    # input 40% rising and 60% falling, output 55% falling and 45% rising, slews 30% to 70%, of 0.7 V
    assert "trig v(a) val=0.28 rise=1" in lines["delay_rise"] and "targ v(y) val=0.385" in lines["delay_rise"]
    assert "trig v(a) val=0.42 fall=1" in lines["delay_fall"] and "targ v(y) val=0.315" in lines["delay_fall"]
    assert "trig v(y) val=0.49" in lines["slew_rise"] and "targ v(y) val=0.21" in lines["slew_rise"]
    assert "trig v(y) val=0.21" in lines["slew_fall"] and "targ v(y) val=0.49" in lines["slew_fall"]
    # a 20 ps slew between 30% and 70%, derated by 0.6, is a 30 ps ramp over the whole swing
    source = next(line for line in deck.splitlines() if line.startswith("vin "))
    times = [float(word) for word in re.findall(r"[-\d.e+]+", source.split("pwl(")[1])][0::2]
    assert times[2] - times[1] == pytest.approx(30e-12, rel=1e-6)
    kit_deck = decks.delay_job(inverter(release, tmp_path).setup, inverter_arc(), 20e-12, 2.88e-15).deck
    kit_times = [float(word) for word in re.findall(r"[-\d.e+]+", next(line for line in kit_deck.splitlines() if line.startswith("vin ")).split("pwl(")[1])][0::2]
    assert kit_times[2] - kit_times[1] == pytest.approx(25e-12, rel=1e-6)


def test_narrower_slew_thresholds_measure_a_shorter_edge(release, tmp_path):
    pool = Pool(tmp_path / "run", tmp_path / "cache", osdi=release.kit.osdi_files())
    shipped = inverter(release, tmp_path)
    other = inverter(release, tmp_path, header.read(parse_file(CASES / "thresholds_30_70.lib")).thresholds)
    jobs = [decks.delay_job(cell.setup, inverter_arc(), 20e-12, 2.88e-15) for cell in (shipped, other)]
    jobs[1].name += ".other"
    wide, narrow = pool.run(jobs)
    assert not wide.error and not narrow.error
    # 30% to 70% of a near-linear edge is about half of 10% to 90%
    for key in ("slew_rise", "slew_fall"):
        assert 0.35 < narrow.values[key] / wide.values[key] < 0.65


# pickers

def test_largest_takes_the_greatest_in_either_order():
    assert library.largest([1e-16, 3e-16], "c") == 3e-16
    assert library.largest([3e-16, 1e-16], "c") == 3e-16
    with pytest.raises(UcalError, match="no value of c"):
        library.largest([], "c")


def synthetic_cell(release, tmp_path, slews, loads):
    """AOI22xp5 with every table filled with five-digit figures, to size the written file."""
    entry = release.cell("AOI22xp5_ASAP7_75t_R")
    cell = run.prepare(release, entry, release.corners["tt"], "fresh", tmp_path)
    cell.slews = [5e-12 * 2**k for k in range(slews)]
    cell.loads = [0.36e-15 * 2**k for k in range(loads)]
    inputs = cell.setup.inputs
    cell.table = [(vector, {"Y": int(not (vector["A1"] and vector["A2"] or vector["B1"] and vector["B2"]))}) for vector in logic.vectors(inputs)]
    cell.function = logic.function(inputs, cell.table, "Y")
    cell.arcs = logic.arcs(inputs, cell.table, "Y")
    for number, arc in enumerate(cell.arcs):
        for kind in library.TABLE_KINDS:
            cell.tables[arc, kind] = {(slew, load): (123.45 + number + slew * 1e12 + load * 1e15 / 7) * 1e-12 for slew in cell.slews for load in cell.loads}
    for at, pin in enumerate(inputs):
        cell.capacitance[pin] = {"rise_capacitance": [0.5e-15 + at * 1e-17, 0.6e-15], "fall_capacitance": [0.55e-15, 0.45e-15 + at * 1e-17]}
    cell.leakage = [decks.Leakage(vector, 12.345e-12 + at * 1e-13, 1e-13, 1e-16) for at, (vector, _) in enumerate(cell.table)]
    return cell


def written(release, cell, tmp_path):
    head = shipped_header(release.kit.path(release.corners["tt"].header, cell.entry.name))
    lib = library.library_group(f"ucal_fresh_tt_{cell.entry.name}", head)
    library.cell_group(lib, cell)
    path = tmp_path / f"{cell.entry.name}.tt.lib"
    library.write_library(lib, path)
    return path


def tables_of(group):
    for child in group.groups():
        if child.kind in library.TABLE_KINDS:
            yield child
        yield from tables_of(child)


def test_capacitance_is_the_largest_state(release, tmp_path):
    path = written(release, synthetic_cell(release, tmp_path, 7, 8), tmp_path)
    pins = {pin.name: pin for pin in parse_file(path).groups("cell")[0].groups("pin")}
    assert pins["A1"].number("rise_capacitance") == pytest.approx(0.6)
    assert pins["B1"].number("fall_capacitance") == pytest.approx(0.55)


def test_every_table_is_not_square_and_the_largest_cell_fits_on_the_largest_grid(release, tmp_path):
    path = written(release, synthetic_cell(release, tmp_path, 8, 9), tmp_path)
    assert path.stat().st_size < check.SIZE_LIMIT_BYTES
    lib = parse_file(path)
    templates = {group.name: group for group in lib.groups("lu_table_template")}
    found = list(tables_of(lib))
    assert len(found) == 12 * 4
    for table in found:
        template = templates[table.name]
        count_1 = len(template.attributes("index_1")[0].values[0].text.split(","))
        count_2 = len(template.attributes("index_2")[0].values[0].text.split(","))
        assert (count_1, count_2) == (8, 9)


def test_an_over_size_file_fails(release, tmp_path, monkeypatch):
    monkeypatch.setattr(check, "SIZE_LIMIT_BYTES", 1000)
    with pytest.raises(UcalError, match="over the limit"):
        written(release, synthetic_cell(release, tmp_path, 7, 8), tmp_path)


def test_square_grids_are_refused(tmp_path):
    text = (ROOT / "cells" / "release.toml").read_text().replace("loads = 8", "loads = 7").replace("max_capacitance_step = 7", "max_capacitance_step = 6")
    (tmp_path / "release.toml").write_text(text)
    with pytest.raises(UcalError, match="differ in length"):
        config.load(tmp_path / "release.toml")


# kit and configuration faults

def test_a_kit_that_does_not_exist_fails(release):
    kit = dataclasses.replace(release.kit, name="nokit")
    with pytest.raises(UcalError, match="kit nokit is not installed"):
        kit.check()


def test_a_missing_kit_file_fails_with_its_path(release):
    kit = dataclasses.replace(release.kit, netlist="$PDK_ROOT/{kit}/netlist/missing_{flavour}.sp")
    with pytest.raises(UcalError, match=r"missing file .*missing_R\.sp"):
        kit.netlist_of("INVx1_ASAP7_75t_R")


def test_an_unknown_flavour_fails(release):
    with pytest.raises(UcalError, match="flavour"):
        release.kit.flavour("INVx1_ASAP7_75t_Q")


def test_a_header_without_a_threshold_fails(tmp_path):
    text = (CASES / "thresholds_30_70.lib").read_text().replace("  slew_upper_threshold_pct_fall : 70;\n", "")
    with pytest.raises(UcalError, match="slew_upper_threshold_pct_fall"):
        header.read(parse_text(text))


def test_crossed_slew_thresholds_fail():
    text = (CASES / "thresholds_30_70.lib").read_text().replace("slew_lower_threshold_pct_rise : 30", "slew_lower_threshold_pct_rise : 80")
    with pytest.raises(UcalError, match="not below"):
        header.read(parse_text(text))


def test_a_lef_without_the_cell_fails(release):
    with pytest.raises(UcalError, match="no MACRO NOCELL"):
        read_lef(release.kit.path(release.kit.lef, "INVx1_ASAP7_75t_R"), "NOCELL")


def test_a_garbled_release_fails(tmp_path):
    (tmp_path / "release.toml").write_text("[kit\nname = 1\n")
    with pytest.raises(UcalError, match="release.toml"):
        config.load(tmp_path / "release.toml")
    with pytest.raises(UcalError, match="No such file"):
        config.load(tmp_path / "absent.toml")


def test_the_shipped_header_gives_supply_and_temperature(release):
    head = header.read(shipped_header(release.kit.path(release.corners["tt"].header, "INVx1_ASAP7_75t_R")))
    assert (head.vdd, head.temperature, head.time, head.capacitance, head.leakage_power) == (0.7, 25, 1e-12, 1e-15, 1e-12)


# whole cells

def test_a_cell_with_one_failed_arc_is_left_out_whole(small, tmp_path, monkeypatch):
    """Design review C1: no cell is written with one of its states missing."""
    real = Pool.run

    def failing(self, jobs, progress=None):
        results = real(self, jobs, progress)
        for result in results:
            if ".delay.B.A1." in result.job.name and "40ps" in result.job.name:
                result.values, result.error = None, "planted failure"
        return results

    monkeypatch.setattr(Pool, "run", failing)
    left_out = run.characterise(small, "fresh", "tt", tmp_path, cells=["NAND2xp5_ASAP7_75t_R", "INVx1_ASAP7_75t_R"])
    assert set(left_out) == {"NAND2xp5_ASAP7_75t_R"}
    assert all("B to Y when A" in reason for reason in left_out["NAND2xp5_ASAP7_75t_R"])
    assert not (tmp_path / "lib" / "fresh" / "NAND2xp5_ASAP7_75t_R.tt.lib").exists()
    assert (tmp_path / "lib" / "fresh" / "INVx1_ASAP7_75t_R.tt.lib").exists()
    assert "NAND2xp5_ASAP7_75t_R: B to Y when A" in (tmp_path / "lib" / "fresh" / "misses.tt.txt").read_text()


def test_a_small_grid_writes_a_library_that_reads_back(small, tmp_path):
    assert run.characterise(small, "fresh", "tt", tmp_path, cells=["NAND2xp5_ASAP7_75t_R"]) == {}
    lib = parse_file(tmp_path / "lib" / "fresh" / "NAND2xp5_ASAP7_75t_R.tt.lib")
    cell = lib.groups("cell")[0]
    output = cell.find("pin", "Y")
    assert output.get("function") in ("!A | !B", "!B | !A")
    arcs = {(timing.get("related_pin"), timing.get("when"), timing.get("timing_sense")) for timing in output.groups("timing")}
    assert arcs == {("A", "B", "negative_unate"), ("B", "A", "negative_unate")}
    assert len(cell.groups("leakage_power")) == 4
    assert cell.number("area") == pytest.approx(read_lef(small.kit.path(small.kit.lef, "NAND2xp5_ASAP7_75t_R"), "NAND2xp5_ASAP7_75t_R").area)


# pin capacitance against a second simulation

RC_DECK = """* capacitance check: {what}
.include "{models}"
.include "{netlist}"
.temp 25
.option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15
vvdd vdd 0 0.7
vvss vss 0 0
vdrive drive 0 pwl(0 0 20p 0 25p 0.7 1020p 0.7 1025p 0)
rdrive drive a 20k
{load}
.tran 1p 2000p 0 5p
.meas tran rise integ par('v(drive) - v(a)') from=0 to=1000p
.meas tran fall integ par('v(a) - v(drive)') from=1000p to=2000p
.end
"""


def test_pin_capacitance_matches_a_driver_into_a_linear_capacitor(small, tmp_path):
    assert run.characterise(small, "fresh", "tt", tmp_path, cells=["INVx1_ASAP7_75t_R"]) == {}
    pin = parse_file(tmp_path / "lib" / "fresh" / "INVx1_ASAP7_75t_R.tt.lib").groups("cell")[0].find("pin", "A")
    cell = run.prepare(small, small.cell("INVx1_ASAP7_75t_R"), small.corners["tt"], "fresh", tmp_path)
    common = {"models": cell.setup.models, "netlist": cell.setup.netlist}
    loads = {
        "cell": "xdut vss vdd a y INVx1_ASAP7_75t_R\ncload y 0 0.72f",
        "capacitor": f"ccheck a 0 {pin.number('capacitance')}f",
    }
    jobs = [Job(f"rc.{what}", RC_DECK.format(what=what, load=load, **common), ["rise", "fall"]) for what, load in loads.items()]
    through_cell, through_capacitor = Pool(tmp_path / "rc", tmp_path / "cache", osdi=small.kit.osdi_files()).run(jobs)
    assert not through_cell.error and not through_capacitor.error
    # The area between the driver's and the pin's waveforms is R times the charge that went in, so a
    # linear capacitor of the stated value must give the same area as the cell's gate.
    for edge, kind in (("rise", "rise_capacitance"), ("fall", "fall_capacitance")):
        assert through_cell.values[edge] / 0.7 == pytest.approx(20e3 * pin.number(kind) * 1e-15, rel=0.05)
        assert through_capacitor.values[edge] == pytest.approx(through_cell.values[edge], rel=0.05)


def test_every_transient_deck_carries_the_options_signoff_simulates_with(release, tmp_path):
    """Design review R7."""
    setup = inverter(release, tmp_path).setup
    for job in (decks.delay_job(setup, inverter_arc(), 20e-12, 2.88e-15), decks.capacitance_job(setup, inverter_arc(), 5e-12, 0.72e-15)):
        assert ".option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15\n" in job.deck
        step = next(line for line in job.deck.splitlines() if line.startswith(".tran")).split()
        window = (float(step[2]) - decks.FIRST_EDGE) / 2.01
        assert float(step[4]) == pytest.approx(window / decks.STEPS_PER_WINDOW, rel=1e-5)


def refined(tmp_path, lines):
    text = (ROOT / "cells" / "release.toml").read_text().replace(
        'name = "AOI22xp5_ASAP7_75t_R"\nfirst_load_ff = 0.36\n', 'name = "AOI22xp5_ASAP7_75t_R"\nfirst_load_ff = 0.36\n' + lines)
    (tmp_path / "release.toml").write_text(text)
    return config.load(tmp_path / "release.toml")


def test_a_refined_axis_that_makes_a_square_table_is_refused(tmp_path):
    with pytest.raises(UcalError, match="AOI22xp5_ASAP7_75t_R has 8 slews and loads"):
        refined(tmp_path, "extra_slews_ps = [240]\n")


def test_refinement_adds_points_in_order(tmp_path):
    release = refined(tmp_path, "extra_slews_ps = [240]\nextra_loads_ff = [17.28]\n")
    cell = release.cell("AOI22xp5_ASAP7_75t_R")
    assert release.slews_of(cell) == [5, 10, 20, 40, 80, 160, 240, 320]
    assert release.loads_ff(cell)[6:8] == [17.28, 23.04]
    assert release.max_capacitance_ff(cell) == 23.04
    with pytest.raises(UcalError, match="list of positive numbers"):
        refined(tmp_path, "extra_slews_ps = [-1]\n")


LEAK_DECK = """* leakage check: {state}
.include "{models}"
.include "{netlist}"
.temp 25
.option abstol=1e-15
vvdd vdd 0 0.7
vvss vss 0 0
va a 0 {a}
vb b 0 {b}
xdut vss vdd a b y NAND2xp5_ASAP7_75t_R
.control
op
let watts = 0.7 * (i(vvss) + i(va) + i(vb)) - i(va) * {a} - i(vb) * {b}
print watts
.endc
.end
"""


def setup_ports(release):
    return netlist.ports(netlist.read_kit(release.kit.netlist_of("NAND2xp5_ASAP7_75t_R")), "NAND2xp5_ASAP7_75t_R")


def test_leakage_of_each_state_matches_a_lone_instance(small, tmp_path):
    """Each state is run here again on its own, on the kit's netlist, with the power of the supply and the inputs. The
    supply's current is read as the current back through VSS less that into the inputs, because a reading at VDD
    moves in steps of about 0.11 pA."""
    assert run.characterise(small, "fresh", "tt", tmp_path, cells=["NAND2xp5_ASAP7_75t_R"]) == {}
    cell = parse_file(tmp_path / "lib" / "fresh" / "NAND2xp5_ASAP7_75t_R.tt.lib").groups("cell")[0]
    assert setup_ports(small) == ["VSS", "VDD", "A", "B", "Y"]
    stated = {group.get("when"): group.number("value") for group in cell.groups("leakage_power")}
    setup = run.prepare(small, small.cell("NAND2xp5_ASAP7_75t_R"), small.corners["tt"], "fresh", tmp_path).setup
    states = {"!A & !B": (0, 0), "!A & B": (0, 0.7), "A & !B": (0.7, 0), "A & B": (0.7, 0.7)}
    jobs = [Job(f"leak.{k}", LEAK_DECK.format(state=state, a=a, b=b, models=setup.models, netlist=setup.netlist), ["watts"])
            for k, (state, (a, b)) in enumerate(states.items())]
    results = Pool(tmp_path / "leak", tmp_path / "cache", osdi=small.kit.osdi_files()).run(jobs)
    assert len(set(stated.values())) == 4
    for state, result in zip(states, results):
        assert not result.error
        assert stated[state] == pytest.approx(result.values["watts"] * 1e12, rel=1e-3)
    assert cell.number("cell_leakage_power") == pytest.approx(sum(stated.values()) / 4, rel=1e-4)
    output = cell.find("pin", "Y")
    assert output.number("max_capacitance") == pytest.approx(0.72)


@pytest.mark.parametrize("sense, rails", [("negative_unate", (0.0, 0.7)), ("positive_unate", (0.7, 0.0))])
def test_an_output_just_off_its_rail_voids_the_point(release, tmp_path, sense, rails):
    setup = inverter(release, tmp_path).setup
    arc = logic.Arc("A", "Y", (), sense)
    figures = {"delay_rise": 1e-11, "slew_rise": 2e-11, "delay_fall": 3e-11, "slew_fall": 4e-11}
    inside = 0.0199 * 0.7
    settled = {"settled_rise": abs(rails[0] - inside), "settled_fall": abs(rails[1] - inside)}
    assert isinstance(decks.delay_values(setup, arc, figures | settled), dict)
    for key in settled:
        off = settled | {key: abs(rails[key == "settled_fall"] - 0.0201 * 0.7)}
        assert "not at the" in decks.delay_values(setup, arc, figures | off)
        assert "not at the" in decks.capacitance_values(setup, arc, {"charge_rise": -1e-16, "charge_fall": 1e-16} | off)


def test_delays_land_in_the_tables_of_the_edges_they_make(release, tmp_path):
    setup = inverter(release, tmp_path).setup
    figures = {"delay_rise": 1e-11, "slew_rise": 2e-11, "delay_fall": 3e-11, "slew_fall": 4e-11}
    negative = decks.delay_values(setup, inverter_arc(), figures | {"settled_rise": 0.0, "settled_fall": 0.7})
    assert negative == {"cell_fall": 1e-11, "fall_transition": 2e-11, "cell_rise": 3e-11, "rise_transition": 4e-11}
    positive = decks.delay_values(setup, logic.Arc("A", "Y", (), "positive_unate"), figures | {"settled_rise": 0.7, "settled_fall": 0.0})
    assert positive == {"cell_rise": 1e-11, "rise_transition": 2e-11, "cell_fall": 3e-11, "fall_transition": 4e-11}


def test_charge_of_the_wrong_sign_voids_the_capacitance(release, tmp_path):
    setup = inverter(release, tmp_path).setup
    settled = {"settled_rise": 0.0, "settled_fall": 0.7}
    assert decks.capacitance_values(setup, inverter_arc(), {"charge_rise": -7e-17, "charge_fall": 7e-17} | settled) == {
        "rise_capacitance": pytest.approx(1e-16), "fall_capacitance": pytest.approx(1e-16)}
    for charges in ({"charge_rise": 7e-17, "charge_fall": 7e-17}, {"charge_rise": -7e-17, "charge_fall": -7e-17}):
        assert "wrong sign" in decks.capacitance_values(setup, inverter_arc(), charges | settled)
