import json
import shutil
import subprocess
from pathlib import Path

import numpy
import pytest

from conftest import one_line
from ucal import cli
from ucal.build import downstream_record_path
from ucal.downstream import cases, figures, netlist, run, subset, timing, tools
from ucal.downstream.mapping import map_design
from ucal.errors import UcalError
from ucal.liberty.merge import merge_files
from ucal.liberty.parser import parse_file
from ucal.report.downstream import report
from ucal.report.numbers import figure

ROOT = Path(__file__).resolve().parents[1]
SAMPLES = ROOT / "reports" / "samples"
CASES = ROOT / "tests" / "cases" / "sta"
INVERTER, NAND2, BUFFER = "INVx1_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R", "BUFx8_ASAP7_75t_SL"
CELLS = (INVERTER, NAND2, BUFFER)
SLEWS = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]
LABEL = "tt_eol"


def sample(cell):
    return SAMPLES / f"{cell}.tt.lib"


def inputs(folder, scaled=CELLS) -> run.Inputs:
    """Fresh, aged and state libraries of the sample cells, a scaled view of the named ones and a derate SDC."""
    merged = {}
    for view in ("fresh", "aged", "state"):
        merged[view] = folder / f"ucal_{view}_{LABEL}.lib"
        merge_files([sample(cell) for cell in CELLS], merged[view], f"ucal_{view}_{LABEL}")
    sdc = folder / "derate.sdc"
    sdc.write_text("# derates\n" + "".join(f"set_timing_derate -cell_delay -{side} -{edge} {factor} [get_lib_cells */{cell}]\n"
                                         for cell in CELLS for edge in ("rise", "fall")
                                         for side, factor in (("late", 1.2), ("early", 0.9))))
    return run.Inputs(LABEL, list(CELLS), list(CELLS), merged, [sample(cell) for cell in scaled], f"ucal_scaled_{LABEL}", sdc)


def design(name):
    return cases.load(CASES / f"{name}.toml", SLEWS)


@pytest.fixture(scope="module")
def inverter_output(tmp_path_factory):
    """OpenSTA's output for the one-inverter design on the fresh sample, from the product's own templates."""
    folder = tmp_path_factory.mktemp("inverter")
    library = folder / "fresh.lib"
    merge_files([sample(cell) for cell in CELLS], library, "fresh")
    mapped = map_design(design("inverter"), library, CELLS, folder / "map")
    _, load = subset.output_load(subset.read_library(library), library, [INVERTER])
    values = {"ucal_liberty": [str(library)], "ucal_netlist": str(mapped.path), "ucal_top": "inverter", "ucal_slew_ps": "20",
              "ucal_load_ff": repr(load), "ucal_sdc": ""}
    return tools.run("sta", tools.TIME_TEMPLATE, values, folder / "time"), load


# common subset

@pytest.mark.parametrize("first, second", [(["A", "B", "C"], ["A", "C"]), (["A", "C"], ["A", "B", "C"])])
def test_the_subset_keeps_cells_in_every_view_whichever_view_lacks_one(first, second):
    kept, left_out = subset.common(["A", "B", "C", "D"], {"fresh": first, "aged": second, "state": ["A", "B", "C"]})

    assert kept == ["A", "C"]
    assert left_out == {"B": ["aged" if "B" in first else "fresh"], "D": ["fresh", "aged", "state"]}


def test_a_support_cell_outside_the_subset_stops_with_its_name(tmp_path):
    found = inputs(tmp_path)
    merge_files([sample(NAND2), sample(BUFFER)], found.merged["aged"], "aged")

    with pytest.raises(UcalError, match=f"lacks the support cell {INVERTER} \\(not in aged\\).*ABC failed with status B"):
        run.check([design("and2")], found, tmp_path / "build", say=lambda line: None)


def test_the_output_load_is_four_inverter_inputs_read_from_the_library():
    capacitance = parse_file(sample(INVERTER)).find("cell", INVERTER).find("pin", "A").number("capacitance")

    library = subset.read_library(sample(INVERTER))
    assert subset.output_load(library, "inverter.lib", [NAND2, INVERTER]) == (INVERTER, pytest.approx(4 * capacitance))
    with pytest.raises(UcalError, match="nand.lib: no support cell .* is an inverter"):
        subset.output_load(subset.read_library(sample(NAND2)), "nand.lib", [NAND2])


def test_the_sdc_is_cut_to_the_subset_and_names_cells_without_a_derate(tmp_path):
    sdc = inputs(tmp_path).sdc
    missing = subset.write_cut(subset.read_derates(sdc), sdc, [NAND2, "MAJIxp5_ASAP7_75t_SL"], tmp_path / "cut.sdc")

    text = (tmp_path / "cut.sdc").read_text()
    assert missing == ["MAJIxp5_ASAP7_75t_SL"]
    assert text.count("set_timing_derate") == 4 and INVERTER not in text


def test_a_garbled_sdc_line_fails_with_its_number(tmp_path):
    sdc = inputs(tmp_path).sdc
    sdc.write_text(sdc.read_text() + "set_timing_derate -late 1.1\n")

    with pytest.raises(UcalError, match=r"derate.sdc line 14: not a derate line"):
        subset.read_derates(sdc)


# case files and netlists

@pytest.mark.parametrize("text, reason", [("top = 'x'\nverilog = ['inverter.v']\nslew_ps = 25\n", "not a slew of the grid"),
                                          ("top = 'x'\nverilog = ['none.v']\nslew_ps = 20\n", "is not a file beside the case"),
                                          ("top = 'x'\nverilog = ['inverter.v']\n", "slew_ps is missing"),
                                          ("top = 'x'\nverilog = ['inverter.v']\nslew_ps = 20\nload = 1\n", "unknown key load")])
def test_a_wrong_case_file_is_refused_by_name(tmp_path, text, reason):
    shutil.copy(CASES / "inverter.v", tmp_path)
    (tmp_path / "case.toml").write_text(text)

    with pytest.raises(UcalError, match=f"case.toml: .*{reason}"):
        cases.load(tmp_path / "case.toml", SLEWS)


NETLIST = """/* Generated by Yosys */

module top(a, y);
  input [1:0] a;
  wire [1:0] a;
  output y;
  wire y;
  wire _0_;
  NAND2xp5_ASAP7_75t_R _1_ (
    .A(a[0]),
    .B(a[1]),
    .Y(_0_)
  );
  assign y = _0_;
endmodule
"""


def test_a_gate_netlist_is_read_with_its_ports_cells_and_aliases(tmp_path):
    (tmp_path / "mapped.v").write_text(NETLIST)
    found = netlist.read(tmp_path / "mapped.v")

    assert found.ports == {"a": ("input", 2), "y": ("output", 1)}
    assert found.counts() == {NAND2: 1} and found.assigns == [("y", "_0_")]
    assert netlist.unknown(found, [INVERTER]) == [NAND2]


@pytest.mark.parametrize("old, new, reason", [("  assign y = _0_;\n", "  always @* y = _0_;\n", "line 14: not a line of a gate netlist"),
                                              ("endmodule\n", "", "ends before its endmodule"),
                                              ("    .B(a[1]),\n", "    .B(a[1]) junk,\n", "line 11: expected a pin connection")])
def test_a_garbled_or_cut_netlist_fails(tmp_path, old, new, reason):
    (tmp_path / "mapped.v").write_text(NETLIST.replace(old, new))

    with pytest.raises(UcalError, match=reason):
        netlist.read(tmp_path / "mapped.v")


# OpenSTA's report

def test_the_arrival_of_one_inverter_is_the_bilinear_lookup_of_its_table(inverter_output):
    output, load = inverter_output
    paths = timing.read(output, "run.log")
    library = parse_file(sample(INVERTER))
    template = library.find("lu_table_template", "delay_7x8_0p72ff")
    slews, loads = ([float(value) for value in template.attribute(index).values[0].text.split(",")] for index in ("index_1", "index_2"))
    arc = library.find("cell", INVERTER).find("pin", "Y").groups("timing")[0]

    for edge in ("rise", "fall"):
        table = arc.find(f"cell_{edge}", "delay_7x8_0p72ff")
        values = numpy.array([[float(value) for value in row.text.split(",")] for row in table.attribute("values").values])
        # the index is input transition by output load
        expected = _bilinear(slews, loads, values, 20.0, load)
        assert paths[("y", "max", edge)].arrival_ps == pytest.approx(expected, rel=0.005), edge


def _bilinear(xs, ys, values, x, y):
    """The table at (x, y) from its four surrounding entries."""
    i = min(max(numpy.searchsorted(xs, x) - 1, 0), len(xs) - 2)
    j = min(max(numpy.searchsorted(ys, y) - 1, 0), len(ys) - 2)
    u, v = (x - xs[i]) / (xs[i + 1] - xs[i]), (y - ys[j]) / (ys[j + 1] - ys[j])
    return ((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j] + (1 - u) * v * values[i, j + 1]
            + u * v * values[i + 1, j + 1])


def test_the_report_of_one_inverter_reads_as_four_paths(inverter_output):
    paths = timing.read(inverter_output[0], "run.log")

    assert sorted(paths) == [("y", delay, edge) for delay in ("max", "min") for edge in ("fall", "rise")]
    stage = paths[("y", "max", "rise")].stages[0]
    assert (stage.cell, stage.pin, stage.edge, stage.output, stage.output_edge) == (INVERTER, "A", "fall", "Y", "rise")


@pytest.mark.parametrize("change, reason", [
    (lambda lines: lines[:len(lines) // 2], "cut off"),
    (lambda lines: lines[:-1], "ends before OpenSTA's count"),
    (lambda lines: [line.replace("data arrival time", "data arival time", 1) for line in lines], "not a line of the path table"),
    (lambda lines: ["Warning: library.lib line 3, unknown attribute."] + lines, "line 1: not a line of a timing report"),
    (lambda lines: [line.replace("ucal paths 4", "ucal paths 5") for line in lines], "counted 5 paths and 4 were read"),
])
def test_a_garbled_cut_or_warned_report_fails(inverter_output, change, reason):
    lines = change(inverter_output[0].splitlines())

    with pytest.raises(UcalError, match=reason):
        timing.read("\n".join(lines) + "\n", "run.log")


def test_an_opensta_warning_in_a_run_fails_the_check(tmp_path):
    library = tmp_path / "fresh.lib"
    merge_files([sample(cell) for cell in CELLS], library, "fresh")
    mapped = map_design(design("inverter"), library, CELLS, tmp_path / "map")
    sdc = tmp_path / "derate.sdc"
    sdc.write_text("set_timing_derate -cell_delay -late -rise 1.1 [get_lib_cells */MAJIxp5_ASAP7_75t_SL]\n")
    values = {"ucal_liberty": [str(library)], "ucal_netlist": str(mapped.path), "ucal_top": "inverter", "ucal_slew_ps": "20",
              "ucal_load_ff": "2", "ucal_sdc": str(sdc)}
    output = tools.run("sta", tools.TIME_TEMPLATE, values, tmp_path / "time")

    with pytest.raises(UcalError, match=r"line 1: not a line of a timing report: .Warning 354"):
        timing.read(output, "run.log")


# figures

def _path(arrival, endpoint="y", delay="max", edge="rise", stages=()):
    return timing.Path(endpoint, delay, edge, "a", arrival, tuple(stages))


def _paths(values):
    """Paths of {(endpoint, delay, edge): arrival}."""
    return {key: _path(arrival, *key) for key, arrival in values.items()}


def _four(endpoint, max_rise, max_fall, min_rise, min_fall):
    return {(endpoint, "max", "rise"): max_rise, (endpoint, "max", "fall"): max_fall, (endpoint, "min", "rise"): min_rise,
            (endpoint, "min", "fall"): min_fall}


@pytest.mark.parametrize("rise, fall", [(10.0, 12.0), (12.0, 10.0)])
def test_the_worst_path_is_the_latest_max_and_earliest_min_whichever_edge(rise, fall):
    paths = _paths(_four("y", rise, fall, rise, fall))

    assert timing.worst(paths, "y", "max").arrival_ps == 12.0
    assert timing.worst(paths, "y", "min").arrival_ps == 10.0


@pytest.mark.parametrize("first, second", [(30.0, 40.0), (40.0, 30.0)])
def test_the_worst_of_a_design_is_taken_over_every_endpoint_in_either_order(first, second):
    found = figures.worst_of(_paths(_four("p", first, 1, first, 5) | _four("q", second, 1, second, 5)))

    assert (found.max_ps, found.max_endpoint) == (40.0, "p" if first == 40.0 else "q")
    assert (found.min_ps, found.min_endpoint) == (5, "p")


@pytest.mark.parametrize("side, derated, aged, held", [("late", 99.9999, 100.0, False), ("late", 100.0, 100.0, True),
                                                       ("late", 101.0, 100.0, True), ("early", 100.0001, 100.0, False),
                                                       ("early", 100.0, 100.0, True), ("early", 99.0, 100.0, True)])
def test_the_derate_bound_breaks_just_past_its_limit(side, derated, aged, held):
    bound = figures.Bound("y", "rise", side, derated, aged)

    assert bound.held is held
    assert (bound.margin >= 0) is held


@pytest.mark.parametrize("late, early", [(12.0, 8.0), (8.0, 12.0)])
def test_the_bound_is_judged_on_unequal_values_in_both_orders(late, early):
    derated = _paths(_four("y", late, late, early, early))
    aged = _paths(_four("y", 10.0, 10.0, 10.0, 10.0))

    broken = [bound.key() for bound in figures.bounds(derated, aged) if not bound.held]
    assert broken == ([] if late > early else ["y/late-rise", "y/late-fall", "y/early-rise", "y/early-fall"])


@pytest.mark.parametrize("fresh, aged, listed", [(2.0001, 2.0001, False), (2.0, 3.0, True), (3.0, 2.0, True), (2.0001, 1.9999, True)])
def test_a_stage_at_or_under_the_floor_in_either_view_is_listed(fresh, aged, listed):
    def run_of(delay):
        stage = timing.Stage("_1_", "MAJIxp5_ASAP7_75t_SL", "B", "rise", "Y", "fall", delay)
        return {("y", "min", "fall"): _path(20.0, "y", "min", "fall", [stage])}

    found = figures.under_floor({"fresh": run_of(fresh), "aged": run_of(aged)})

    assert [low.key() for low in found] == (["_1_/B-rise.Y-fall/min"] if listed else [])
    if listed:
        assert found[0].delays_ps == {"fresh": fresh, "aged": aged}


# the check end to end

def test_a_scaled_view_without_the_inverter_is_not_timed_while_the_others_are(tmp_path):
    build = tmp_path / "build"
    record = run.check([design("and2")], inputs(tmp_path, scaled=[NAND2, BUFFER]), build, say=lambda line: None)

    outcome = record["designs"][0]
    assert sorted(outcome["worst"]) == ["aged", "derated", "fresh", "state"]
    assert outcome["not_timed"] == {"scaled": [INVERTER]}
    assert outcome["mapped"]["scaled"].startswith("not mapped")
    keys = [key for key, _ in record["rows"]]
    assert keys == [f"ucal:miss:downstream/{LABEL}/scaled/mapped", f"ucal:miss:downstream/{LABEL}/and2/scaled/timed"]
    assert [tuple(row) for row in json.loads(downstream_record_path(build, LABEL).read_text())["rows"]] == record["rows"]


def test_every_view_is_timed_and_the_netlists_agree_when_the_views_are_whole(tmp_path, monkeypatch):
    # a build folder given relative to where the command runs, as make gives it
    monkeypatch.chdir(tmp_path)
    record = run.check([design("and2")], inputs(tmp_path), "build", say=lambda line: None)

    outcome = record["designs"][0]
    assert sorted(outcome["worst"]) == ["aged", "derated", "fresh", "scaled", "state"]
    assert set(outcome["mapped"].values()) == {"same"} and outcome["cells"] == {NAND2: 1, INVERTER: 1}
    # a late factor of 1.2 on every stage
    assert outcome["worst"]["derated"]["max_ps"] == pytest.approx(1.2 * outcome["worst"]["fresh"]["max_ps"], rel=1e-4)
    assert record["rows"] == []


def test_a_bad_input_loses_nothing_and_a_failed_run_leaves_no_record(tmp_path):
    build = tmp_path / "build"
    found = inputs(tmp_path)
    run.check([design("and2")], found, build, say=lambda line: None)
    record = downstream_record_path(build, LABEL).read_text()
    good = found.sdc.read_text()

    # a garbled SDC stops the check before it starts
    found.sdc.write_text("garbled\n")
    with pytest.raises(UcalError, match="not a derate line"):
        run.check([design("and2")], found, build, say=lambda line: None)
    assert downstream_record_path(build, LABEL).read_text() == record

    # a design that Yosys cannot read fails the run, and the earlier record goes with the earlier run
    found.sdc.write_text(good)
    broken = tmp_path / "broken"
    broken.mkdir()
    (broken / "and2.v").write_text("module and2 (input a, output y);\n  assign y = ;\nendmodule\n")
    (broken / "and2.toml").write_text((CASES / "and2.toml").read_text())
    with pytest.raises(UcalError, match="yosys ended with status 1"):
        run.check([cases.load(broken / "and2.toml", SLEWS)], found, build, say=lambda line: None)
    assert not downstream_record_path(build, LABEL).exists()


def test_a_missing_tool_fails_by_name(monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name: None)

    with pytest.raises(UcalError, match="yosys is not on PATH"):
        tools.tool("yosys")


@pytest.mark.parametrize("terminal", [None, "dumb", "xterm"])
def test_yosys_gets_a_terminal_type_under_which_abc_ends_and_sta_the_callers(monkeypatch, tmp_path, terminal):
    """With TERM unset or dumb, as in CI, Yosys and its ABC wait on each other's pipe for good."""
    if terminal is None:
        monkeypatch.delenv("TERM", raising=False)
    else:
        monkeypatch.setenv("TERM", terminal)
    seen = {}

    def started(command, env, **kwargs):
        seen[Path(command[0]).name] = env.get("TERM")
        return subprocess.CompletedProcess(command, 0, "", "")

    monkeypatch.setattr(tools.subprocess, "run", started)
    tools.run("yosys", tools.MAP_TEMPLATE, {}, tmp_path / "map")
    tools.run("sta", tools.TIME_TEMPLATE, {}, tmp_path / "time")

    assert seen == {"yosys": "xterm", "sta": terminal}


def test_a_report_without_its_record_is_one_line(capsys, tmp_path):
    code = cli.main(["report", "downstream", "tt", "--stress", str(ROOT / "stress" / "eol.toml"), "--build", str(tmp_path),
                     "--release", str(ROOT / "cells" / "release.toml")])

    one_line(capsys, code, downstream_record_path(tmp_path, LABEL))


# rows against the pending list

ROWS = [["ucal:miss:downstream/tt_eol/x/sum[1]/late-rise", "late-derated fresh arrival 9 ps at sum[1] rise is earlier than the aged 10 ps"]]
OTHER = "ucal:unbuilt:gap-study the gap study is not run yet\n"


@pytest.fixture
def downstream_cli(monkeypatch, tmp_path):
    """ucal downstream on the committed case files, with the check itself replaced by a record of ROWS."""
    monkeypatch.setattr(run, "from_build", lambda *args: None)
    monkeypatch.setattr(run, "check", lambda *args, **kwargs: {"rows": ROWS, "seconds": 1.0})
    pending = tmp_path / "pending"

    def call(text, *options):
        pending.write_text(text)
        return cli.main(["downstream", "--stress", str(ROOT / "stress" / "eol.toml"), "--release", str(ROOT / "cells" / "release.toml"),
                         "--build", str(tmp_path / "build"), "--pending", str(pending), *options, str(CASES / "and2.toml")])

    return call, pending


def test_the_rows_of_the_check_must_stand_on_the_list_as_printed(downstream_cli, capsys):
    call, _ = downstream_cli
    row = " ".join(ROWS[0])

    assert call(OTHER + row + "\n") == 0
    assert call(OTHER) == 1 and f"not on " in capsys.readouterr().out
    assert call(OTHER + row.replace("9 ps", "8 ps") + "\n") == 1 and "stands with another reason" in capsys.readouterr().out


def test_a_downstream_row_the_check_no_longer_finds_is_stale(downstream_cli, capsys):
    call, _ = downstream_cli
    stale = "ucal:miss:downstream/tt_eol/x/y/early-fall early-derated fresh arrival 11 ps at y fall is later than the aged 10 ps"

    assert call(OTHER + " ".join(ROWS[0]) + "\n" + stale + "\n") == 1
    assert "y/early-fall stands on the list but the build no longer shows it" in capsys.readouterr().out


def test_renew_writes_the_rows_and_keeps_the_rest(downstream_cli):
    call, pending = downstream_cli

    assert call(OTHER, "--renew") == 0
    assert pending.read_text() == OTHER + " ".join(ROWS[0]) + "\n"


def test_a_missing_case_file_is_one_line(capsys, tmp_path):
    code = cli.main(["downstream", "--stress", str(ROOT / "stress" / "eol.toml"), "--release", str(ROOT / "cells" / "release.toml"),
                     "--pending", str(ROOT / "signoff" / "pending"), str(tmp_path / "none.toml")])

    one_line(capsys, code, tmp_path / "none.toml")


def test_a_missing_sdc_names_the_command_that_writes_it(tmp_path):
    with pytest.raises(UcalError, match="none.sdc: no file .*which ucal derate writes"):
        subset.read_derates(tmp_path / "none.sdc")


# the report

def test_the_report_gives_each_view_against_fresh_and_names_its_run(tmp_path):
    record = run.check([design("and2")], inputs(tmp_path), tmp_path / "build", say=lambda line: None)
    text = report(tmp_path / "build", LABEL, "ucal report downstream tt")

    fresh, derated = (record["designs"][0]["worst"][view]["max_ps"] for view in ("fresh", "derated"))
    assert f"| and2 | fresh with the derate SDC | {figure(derated)} at y | {figure(derated - fresh)} |" in text
    assert f"at commit {record['commit']}" in text and "| and2 | 40 |" in text
    assert "Both are OpenSTA's on these views and carry the views' path error" in text


def test_a_garbled_record_is_one_line(capsys, tmp_path):
    path = downstream_record_path(tmp_path, LABEL)
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"commit": "abc", "designs": []}))
    code = cli.main(["report", "downstream", "tt", "--stress", str(ROOT / "stress" / "eol.toml"), "--build", str(tmp_path),
                     "--release", str(ROOT / "cells" / "release.toml")])

    one_line(capsys, code, path, "garbled")
