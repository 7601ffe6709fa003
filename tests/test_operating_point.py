import dataclasses
from pathlib import Path

import pytest

from ucal import config
from ucal.char import decks, logic, run
from ucal.config import CellEntry
from ucal.errors import UcalError
from ucal.liberty import parse_file
from ucal.spice.pool import Job, Pool

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "spice"


@pytest.fixture(scope="module")
def release():
    return config.load(ROOT / "cells" / "release.toml")


def kit_cell(release, name, build):
    """Any cell of the kit, prepared as the release prepares its own."""
    entry = CellEntry(name, 0.36)
    return run.prepare(dataclasses.replace(release, cells=[*release.cells, entry]), entry, release.corners["tt"], "fresh", build)


def pool_in(release, folder):
    return Pool(folder / "run", folder / "cache", osdi=release.kit.osdi_files())


# option line

def two_instance_job(release, tmp_path, options):
    cell = kit_cell(release, "BUFx2_ASAP7_75t_R", tmp_path)
    deck = (CASES / "bufx2_two_op.sp").read_text().replace("@MODELS@", str(cell.setup.models))
    deck = deck.replace("@CELL@", str(cell.setup.netlist)).replace("@OPTIONS@", f".option {options}" if options else "* no option line")
    return Job("bufx2.two" + ".options" * bool(options), deck, ["y0", "y1"])


def test_two_buffers_in_one_operating_point_need_the_option_line(release, tmp_path):
    """Issue 6, case 1: on ngspice's default solver this operating point fails, and the release's truth table was NaN."""
    without, with_line = pool_in(release, tmp_path).run([two_instance_job(release, tmp_path, ""),
                                                        two_instance_job(release, tmp_path, decks.OPERATING_POINT)])
    assert without.error and "could not be simulated" in without.error
    assert not with_line.error
    assert with_line.values["y0"] == pytest.approx(0.0, abs=0.01)
    assert with_line.values["y1"] == pytest.approx(0.7, abs=0.01)


def test_every_deck_carries_an_option_line(release, tmp_path):
    cell = kit_cell(release, "INVx1_ASAP7_75t_R", tmp_path)
    arc = logic.Arc("A", "Y", (), "negative_unate")
    jobs = [decks.truth_job(cell.setup), decks.storage_job(cell.setup), decks.leakage_job(cell.setup, logic.vectors(["A"])),
            decks.delay_job(cell.setup, arc, 20e-12, 0.72e-15), decks.capacitance_job(cell.setup, arc, 5e-12, 0.72e-15)]
    for job in jobs:
        assert sum(line.startswith(".option ") for line in job.deck.splitlines()) == 1, job.name


# the netlist of the operating points

def op_netlist(tmp_path, resistors):
    netlist = tmp_path / "CELL.sp"
    netlist.write_text("* CELL\n.subckt CELL VSS VDD A Y\n" + resistors + "N0 Y A VSS VSS nmos_rvt L=2e-08 nfin=2\n.ends\n")
    setup = decks.Setup("CELL", "fresh", netlist, netlist, ["VSS", "VDD", "A", "Y"], ["A"], "Y", 0.7, 25, None, 1e-15)
    return setup


def test_resistors_under_the_floor_are_raised_to_it(tmp_path):
    setup = op_netlist(tmp_path, "r1 A n1 0.999\nr2 n1 n2 1\nR3 n2 Y 1.001\nr4 n2 n3 1e-05\n")
    text = decks.operating_point_netlist(setup).read_text()
    assert "r1 A n1 1\n" in text and "r2 n1 n2 1\n" in text and "R3 n2 Y 1.001\n" in text and "r4 n2 n3 1\n" in text


@pytest.mark.parametrize("line, found", [("r1 A n1 1k\n", "cannot read the resistance 1k"), ("r1 A n1\n", "two nodes and a value")])
def test_a_garbled_resistor_names_its_file_and_line(tmp_path, line, found):
    setup = op_netlist(tmp_path, line)
    with pytest.raises(UcalError, match=rf"CELL\.sp line 3: .*{found}"):
        decks.operating_point_netlist(setup)


def test_a_netlist_without_the_cell_fails(tmp_path):
    setup = dataclasses.replace(op_netlist(tmp_path, ""), cell="OTHER")
    with pytest.raises(UcalError, match="has no subcircuit OTHER"):
        decks.internal_nets(setup, decks.operating_point_netlist(setup))


def test_nets_joined_by_the_layout_are_one_net_and_an_input_s_net_is_not_pulled(tmp_path):
    text = ("* CELL\n.subckt CELL VSS VDD A Y\nN0 n1 n2 VSS VSS nmos_rvt L=2e-08 nfin=2\nN1 Y n3 n4 VSS nmos_rvt L=2e-08 nfin=2\n"
            "x_PM_CELL%A vss A n2 PM_CELL%A\nx_PM_CELL%1 vss n1 n3 PM_CELL%1\n.ends\n")
    (tmp_path / "CELL.sp").write_text(text)
    setup = op_netlist(tmp_path, "")
    (tmp_path / "CELL.sp").write_text(text)
    assert decks.internal_nets(setup, decks.operating_point_netlist(setup)) == [["n1", "n3"], ["y"], ["n4"]]


# storage check

def test_every_vector_is_checked_up_to_the_limit_and_a_fixed_sample_past_it():
    assert decks.checked_vectors(decks.CHECKED) == list(range(decks.CHECKED))
    past = decks.checked_vectors(decks.CHECKED + 1)
    assert len(past) == decks.CHECKED and past == decks.checked_vectors(decks.CHECKED + 1)
    assert len(set(decks.checked_vectors(512))) == decks.CHECKED


def inverter_setup(release, tmp_path):
    return kit_cell(release, "INVx1_ASAP7_75t_R", tmp_path).setup


INVERTER_TABLE = [({"A": 0}, {"Y": 1}), ({"A": 1}, {"Y": 0})]


def releases(starts, high=0.0):
    """Values of a storage run of an inverter: the output after each start, for A low and then A high."""
    values = {}
    for index in (0, 1):
        for start in range(len(decks.STARTS)):
            values[f"level{start}_{index}"] = starts.get(start, 0.7) if index == 0 else high
            values[f"points{start}_{index}"] = decks.RELEASE_STEPS + 1
    return values


def test_a_truth_table_and_a_level_between_the_rails(release, tmp_path):
    setup = inverter_setup(release, tmp_path)
    assert decks.truth_values(setup, {"out_0": 0.7, "out_1": 0.0}) == (INVERTER_TABLE, [])
    table, misses = decks.truth_values(setup, {"out_0": 0.631, "out_1": 0.071})
    assert table[0][1] == {"Y": 1} and misses == ["Y stands at 0.071 V for A"]


def test_an_output_that_agrees_from_every_start_holds_no_state(release, tmp_path):
    assert decks.storage_values(inverter_setup(release, tmp_path), INVERTER_TABLE, releases({})) == (None, [])


@pytest.mark.parametrize("table, other", [(INVERTER_TABLE, 0.0), ([({"A": 0}, {"Y": 0}), ({"A": 1}, {"Y": 0})], 0.7)])
def test_two_levels_from_two_starts_hold_state_in_either_order(release, tmp_path, table, other):
    held, misses = decks.storage_values(inverter_setup(release, tmp_path), table, releases({2: other}))
    assert held == "Y settles at 0 and at 1 for !A from different starting states"
    assert misses == []


def test_a_start_between_the_rails_or_a_release_cut_short_is_a_miss(release, tmp_path):
    setup = inverter_setup(release, tmp_path)
    held, misses = decks.storage_values(setup, INVERTER_TABLE, releases({1: 0.35}))
    assert held is None and misses == ["Y stands at 0.35 V for !A from starting state 1"]
    values = releases({}) | {"points3_1": decks.RELEASE_STEPS}
    assert decks.storage_values(setup, INVERTER_TABLE, values)[1] == [f"the release from starting state 3 stopped after {decks.RELEASE_STEPS} points for A"]


# leakage picks and checks

def leakage_run(spreads=(1e-15, 2e-15), outs=(0.7, 0.0), passes=decks.PASSES, supply=30e-12):
    values = {}
    for at, out in enumerate(outs):
        for ground, spread, offset in zip(decks.GROUNDS, spreads, (0, 1e-14)):
            values |= {f"supply_{ground}_{at}": supply + offset, f"spread_{ground}_{at}": spread, f"pins_{ground}_{at}": 1e-12 * at,
                       f"out_{ground}_{at}": out, f"passes_{ground}_{at}": passes, f"pins_spread_{ground}_{at}": 0.0,
                       f"low_{ground}_{at}": 2e-12, f"low_spread_{ground}_{at}": 1e-16}
    return values


@pytest.mark.parametrize("spreads, ground", [((1e-15, 2e-15), "vss"), ((2e-15, 1e-15), "vdd")])
def test_each_state_takes_the_ground_with_the_smaller_spread_in_either_order(release, tmp_path, spreads, ground):
    found, misses = decks.leakage_values(inverter_setup(release, tmp_path), INVERTER_TABLE, leakage_run(spreads))
    assert misses == []
    assert [state.supply for state in found] == [30e-12 + (1e-14 if ground == "vdd" else 0)] * 2
    assert [state.spread for state in found] == [1e-15] * 2
    assert found[1].total == pytest.approx(found[1].supply + 1e-12)


def test_leakage_with_the_output_off_its_level_or_passes_cut_short_at_both_grounds_is_a_miss(release, tmp_path):
    setup = inverter_setup(release, tmp_path)
    found, misses = decks.leakage_values(setup, INVERTER_TABLE, leakage_run(outs=(0.7, 0.124)))
    assert len(found) == 1 and misses == ["no operating point when A: Y stood at 0.124 V with ground at VSS, not at its truth-table level; "
                                          "Y stood at 0.124 V with ground at VDD, not at its truth-table level"]
    found, misses = decks.leakage_values(setup, INVERTER_TABLE, leakage_run(passes=decks.PASSES - 1))
    assert found == [] and len(misses) == 2
    assert misses[0] == (f"no operating point when !A: {decks.PASSES - 1} of {decks.PASSES} Newton passes ran with ground at VSS; "
                         f"{decks.PASSES - 1} of {decks.PASSES} Newton passes ran with ground at VDD")


@pytest.mark.parametrize("failed, kept", [("vss", "vdd"), ("vdd", "vss")])
def test_a_state_that_one_ground_cannot_solve_takes_the_other(release, tmp_path, failed, kept):
    values = leakage_run()
    for at in range(2):
        values[f"passes_{failed}_{at}"] = 0.0
    found, misses = decks.leakage_values(inverter_setup(release, tmp_path), INVERTER_TABLE, values)
    assert misses == []
    assert [state.supply for state in found] == [30e-12 + (1e-14 if kept == "vdd" else 0)] * 2


def test_a_supply_that_gives_no_power_is_a_miss(release, tmp_path):
    found, misses = decks.leakage_values(inverter_setup(release, tmp_path), INVERTER_TABLE, leakage_run(supply=-2e-14))
    assert found == [] and misses[0] == "the supply gives -2e-14 W and the inputs 0 W when !A"


# whole cells in ngspice

def test_the_leakage_of_bufx2_converges_at_its_truth_table_levels(release, tmp_path):
    """Issue 6, case 1: the leakage .op failed at abstol 1e-15 and settled with the output at 0.124 V at 1e-13."""
    cell = kit_cell(release, "BUFx2_ASAP7_75t_R", tmp_path)
    pool = pool_in(release, tmp_path)
    run.truth_tables([cell], pool)
    assert cell.refused is None and cell.misses == [] and cell.function == "A"
    run.leakages([cell], pool)
    assert cell.misses == []
    assert [state.vector for state in cell.leakage] == [{"A": 0}, {"A": 1}]
    for state in cell.leakage:
        assert state.spread <= decks.RESOLUTION * state.supply


def lone_job(cell, name, vector):
    setup = cell.setup
    deck = (CASES / "lone_leakage.sp").read_text().replace("@MODELS@", str(setup.models)).replace("@CELL@", str(setup.netlist))
    deck = deck.replace("@INPUTS@", "\n".join(f"v{pin.lower()} {pin.lower()} 0 {0.7 * bit:g}" for pin, bit in vector.items()))
    deck = deck.replace("@PORTS@", " ".join(port.lower() for port in setup.ports)).replace("@NAME@", setup.cell)
    deck = deck.replace("@PINS@", " + ".join(f"-{0.7 * bit:g} * i(v{pin.lower()})" for pin, bit in vector.items()))
    deck = deck.replace("@ALL@", " + ".join(f"i(v{pin.lower()})" for pin in vector))
    deck = deck.replace("@LOW@", " + ".join(f"i(v{pin.lower()})" for pin, bit in vector.items() if not bit) or "0")
    return Job(name, deck, ["supply", "pins", "low"])


def test_leakage_counts_the_inputs_and_matches_a_lone_instance(release, tmp_path):
    """Issue 6, case 2: with every input of OAI22xp5 high, the inputs add about a sixth to the supply's power."""
    cell = kit_cell(release, "OAI22xp5_ASAP7_75t_R", tmp_path)
    pool = pool_in(release, tmp_path)
    run.truth_tables([cell], pool)
    run.leakages([cell], pool)
    assert cell.misses == []
    high = next(state for state in cell.leakage if all(state.vector.values()))
    [lone] = pool.run([lone_job(cell, "lone.high", high.vector)])
    assert not lone.error
    assert 0.1 < high.pins / high.supply < 0.3
    assert high.pins == pytest.approx(lone.values["pins"], rel=1e-3)
    assert high.supply == pytest.approx(lone.values["supply"], rel=1e-3)
    assert high.total == pytest.approx(lone.values["supply"] + lone.values["pins"], rel=1e-3)


def test_the_current_into_the_low_inputs_is_kept_apart_and_matches_a_lone_instance(release, tmp_path):
    """Review finding E4: with every input of AOI22xp5 low, the on PMOS leak a few picoamperes through their gates
    into the inputs, inside the supply's part."""
    cell = kit_cell(release, "AOI22xp5_ASAP7_75t_R", tmp_path)
    pool = pool_in(release, tmp_path)
    run.truth_tables([cell], pool)
    run.leakages([cell], pool)
    assert cell.misses == []
    low = next(state for state in cell.leakage if not any(state.vector.values()))
    [lone] = pool.run([lone_job(cell, "lone.low", low.vector)])
    assert not lone.error
    assert low.pins == 0 and 0 < low.low < low.supply
    assert low.low == pytest.approx(lone.values["low"], rel=1e-3)
    assert low.supply == pytest.approx(lone.values["supply"], rel=1e-3)


def test_a_flip_flop_is_refused_by_name_and_a_combinational_cell_in_the_same_run_is_written(release, tmp_path):
    """Issue 6, case 7: DFFHQNx1 was read as QN = !CLK."""
    entries = [CellEntry("DFFHQNx1_ASAP7_75t_R", 0.36), release.cell("INVx1_ASAP7_75t_R")]
    small = dataclasses.replace(release, cells=entries, slews_ps=[5.0, 40.0], loads=3, max_capacitance_step=2)
    left_out = run.characterise(small, "fresh", "tt", tmp_path)
    assert list(left_out) == ["DFFHQNx1_ASAP7_75t_R"]
    [reason] = left_out["DFFHQNx1_ASAP7_75t_R"]
    assert reason.startswith("DFFHQNx1_ASAP7_75t_R: refused, it holds state (QN settles at 0 and at 1 for ") and reason.endswith(" from different starting states)")
    assert not (tmp_path / "lib" / "fresh" / "DFFHQNx1_ASAP7_75t_R.tt.lib").exists()
    written = parse_file(tmp_path / "lib" / "fresh" / "INVx1_ASAP7_75t_R.tt.lib").groups("cell")[0]
    assert written.find("pin", "Y").get("function") == "!A"


@pytest.mark.parametrize("factor, missed", [(0.999, False), (1.001, True)])
def test_a_spread_just_past_the_resolution_is_a_miss(release, tmp_path, factor, missed):
    spread = decks.RESOLUTION * 30e-12 * factor
    found, misses = decks.leakage_values(inverter_setup(release, tmp_path), INVERTER_TABLE, leakage_run((spread, 2 * spread)))
    assert bool(misses) == missed and len(found) == 2 - 2 * missed
    if missed:
        assert misses[0].startswith("the supply's passes spread over ")


@pytest.mark.parametrize("offset, missed", [(0.99, False), (1.01, True)])
def test_grounds_that_differ_by_just_more_than_their_spreads_and_the_resolution_are_a_miss(release, tmp_path, offset, missed):
    values = leakage_run((1e-15, 2e-15))
    allowed = 1e-15 + 2e-15 + decks.RESOLUTION * 30e-12
    values |= {f"supply_vdd_{at}": 30e-12 + offset * allowed for at in (0, 1)}
    found, misses = decks.leakage_values(inverter_setup(release, tmp_path), INVERTER_TABLE, values)
    assert bool(misses) == missed
    if missed:
        assert misses[0] == f"the two grounds give 3e-11 W and {30e-12 + offset * allowed:.5g} W when !A"


# a transient deck whose operating point fails

HANG = ROOT / "tests" / "cases" / "hang"
BUFFER = "BUFx4_ASAP7_75t_L"
SIGNOFF_OHMS = 0.05  # signoff's own floor on the resistors of the netlist it simulates


@pytest.fixture(scope="module")
def aged_buffer(tmp_path_factory):
    """The aged view of the x4 buffer whose every transient deck once hung in ngspice's transient operating point,
    characterised on a small grid. The CPU ceiling is lowered so that a deck that hangs again fails in seconds."""
    from ucal.spice import pool as pool_module
    from ucal.ageing.stress import load

    folder = tmp_path_factory.mktemp("hang")
    release = config.load(HANG / "release.toml")
    stress = load(HANG / "eol.toml", lambda cell: run.kit_cell(release.kit, cell))
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(pool_module, "CPU_SECONDS", 30)
        left_out = run.characterise(release, "aged", "tt", folder / "build", workers=2, stress=stress)
        first = (folder / "build" / "lib" / "aged" / f"{BUFFER}.tt_eol.lib").read_bytes()
        again = run.characterise(release, "aged", "tt", folder / "build", workers=2, stress=stress)
    return {"folder": folder, "build": folder / "build", "left_out": left_out, "again": again, "first": first}


def test_the_aged_buffer_whose_decks_hung_is_characterised_from_a_start(aged_buffer):
    build = aged_buffer["build"]
    assert aged_buffer["left_out"] == {}
    runs = [path.name for path in (build / "run").glob("w*/*.sp")]
    plain = f"{BUFFER}.aged_eol.delay.A.any.5ps.2.88fF"
    assert f"{plain}.sp" in runs and f"{plain}.started.sp" in runs
    assert "The operating point could not be simulated" in next((build / "run").glob(f"w*/{plain}.log")).read_text()
    assert any(name.startswith(f"{BUFFER}.aged_eol.capacitance.") and name.endswith(".started.sp") for name in runs)


def test_a_rerun_takes_the_failed_decks_and_their_starts_from_the_cache(aged_buffer):
    assert aged_buffer["again"] == {}
    assert (aged_buffer["build"] / "lib" / "aged" / f"{BUFFER}.tt_eol.lib").read_bytes() == aged_buffer["first"]


def test_the_started_delay_agrees_with_the_deck_on_signoff_s_netlist(aged_buffer, release):
    """A second simulation: the plain deck, which fails on the kit's micro-ohm resistors, run on a copy whose
    resistors under SIGNOFF_OHMS are raised to it, as signoff simulates the netlist."""
    build, folder = aged_buffer["build"], aged_buffer["folder"]
    netlist = build / "netlists" / "tt_aged_eol" / f"{BUFFER}.sp"
    raised = folder / "signoff" / f"{BUFFER}.sp"
    raised.parent.mkdir()
    lines = []
    for line in netlist.read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "rR" and float(words[3]) < SIGNOFF_OHMS:
            line = " ".join(words[:3] + [f"{SIGNOFF_OHMS:g}"])
        lines.append(line)
    raised.write_text("\n".join(lines) + "\n")
    plain = f"{BUFFER}.aged_eol.delay.A.any.5ps.2.88fF"
    deck = next((build / "run").glob(f"w*/{plain}.sp")).read_text().replace(str(netlist.resolve()), str(raised))
    [result] = pool_in(release, folder).run([Job("bufx4.signoff", deck, ["delay_rise", "delay_fall"])])
    assert result.error is None, result.error

    library = parse_file(build / "lib" / "aged" / f"{BUFFER}.tt_eol.lib")
    timing = library.groups("cell")[0].find("pin", "Y").groups("timing")[0]
    for kind, measure in (("cell_rise", "delay_rise"), ("cell_fall", "delay_fall")):
        table = timing.groups(kind)[0].attribute("values").values[0].text
        written = float(table.split(",")[0]) * 1e-12
        assert written == pytest.approx(result.values[measure], rel=0.01), kind
