import dataclasses
import json
import shutil
from pathlib import Path

import pytest

from ucal import cli, config
from ucal.char import run, sweep
from ucal.checks.pending import excuses
from ucal.errors import Refused, UcalError
from ucal.report.sweep import report as sweep_report
from ucal.spice.pool import Pool

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sweep"
RELEASE = ROOT / "cells" / "release.toml"
TIE, TWO_OUTPUTS, FLIP_FLOP, INVERTER = "TIEHIx1_ASAP7_75t_R", "HAxp5_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_R", "INVx1_ASAP7_75t_R"


# pins

PORTS = ["VSS", "VDD", "A", "B", "Y"]


def test_inputs_and_one_output_are_characterised():
    assert run.signal_pins("X", PORTS, {"A": "input", "B": "input", "Y": "output"}) == (["A", "B"], "Y")


@pytest.mark.parametrize("directions, reason", [
    ({"A": "input", "B": "output", "Y": "output"}, "it has more than one output (B, Y)"),
    ({"A": "output", "B": "output", "Y": "output"}, "it has no input (outputs A, B, Y)"),
    ({"A": "input", "B": "inout", "Y": "output"}, "it has a pin that is neither input nor output (B inout)"),
])
def test_a_cell_of_another_kind_is_refused_by_name(directions, reason):
    with pytest.raises(Refused) as caught:
        run.signal_pins("X", PORTS, directions)
    assert str(caught.value) == f"X: refused, {reason}"


def test_a_cell_without_signal_pins_is_refused():
    with pytest.raises(Refused, match="X: refused, it has no signal pin"):
        run.signal_pins("X", ["VSS", "VDD"], {})


def test_ports_that_differ_from_the_lef_fail_and_are_not_refused():
    with pytest.raises(UcalError, match="are not the LEF's pins") as caught:
        run.signal_pins("X", PORTS, {"A": "input", "Y": "output"})
    assert not isinstance(caught.value, Refused)


# ucal char

@pytest.fixture(scope="module")
def characterised(tmp_path_factory):
    build = tmp_path_factory.mktemp("char")
    return build, run.characterise(config.load(CASES / "release.toml"), "fresh", "tt", build)


def test_char_refuses_a_tie_and_a_two_output_cell_by_name_and_writes_the_inverter(characterised):
    build, left_out = characterised
    assert left_out[TIE] == [f"{TIE}: refused, it has no input (outputs H)"]
    assert left_out[TWO_OUTPUTS] == [f"{TWO_OUTPUTS}: refused, it has more than one output (CON, SN)"]
    assert INVERTER not in left_out
    assert (build / "lib" / "fresh" / f"{INVERTER}.tt.lib").is_file()
    assert not (build / "netlists" / "tt" / f"{TIE}.sp").exists()


def test_char_refuses_a_flip_flop_by_name(characterised):
    _, left_out = characterised
    assert left_out[FLIP_FLOP][0].startswith(f"{FLIP_FLOP}: refused, ")


# ucal sweep

@pytest.fixture(scope="module")
def swept(tmp_path_factory):
    build = tmp_path_factory.mktemp("sweep")
    result = sweep.sweep(config.load(RELEASE), "tt", build, names=[TIE, TWO_OUTPUTS, FLIP_FLOP, INVERTER], pending=ROOT / "signoff" / "pending")
    return build, {outcome.cell: outcome for outcome in result.outcomes}


def test_sweep_refuses_a_tie_and_a_two_output_cell_and_passes_the_inverter(swept):
    build, outcomes = swept
    assert outcomes[TIE].line == f"{TIE}: refused, it has no input (outputs H)"
    assert outcomes[TWO_OUTPUTS].line == f"{TWO_OUTPUTS}: refused, it has more than one output (CON, SN)"
    assert outcomes[INVERTER].line == f"{INVERTER}: pass"
    assert (build / "sweep" / "netlists" / "tt" / f"{INVERTER}.sp").is_file()
    assert not (build / "netlists").exists()


def test_sweep_refuses_a_flip_flop(swept):
    _, outcomes = swept
    assert outcomes[FLIP_FLOP].outcome == "refused"


def sweep_command(build, pending, *cells):
    return cli.main(["sweep", "--release", str(RELEASE), "--build", str(build), "--pending", str(pending), *cells])


def pending_list(tmp_path, *keys):
    path = tmp_path / "pending"
    path.write_text("".join(f"{key} planted by the sweep test\n" for key in keys))
    return path


def test_a_sweep_of_named_cells_writes_a_partial_record_that_the_report_refuses(tmp_path, capsys):
    assert sweep_command(tmp_path, pending_list(tmp_path, "ucal:unbuilt:other"), INVERTER) == 0
    assert capsys.readouterr().out.splitlines()[0] == f"{INVERTER}: pass"
    record = json.loads((tmp_path / "sweep" / "record.json").read_text())
    assert record["partial"] is True and record["workers"] == 2 and record["runs"] == 3
    assert record["cells"] == [{"cell": INVERTER, "flavour": "R", "outcome": "passed", "reason": "", "pending": False}]
    with pytest.raises(UcalError, match="named cells only"):
        sweep_report(tmp_path / "sweep" / "record.json")


@pytest.fixture
def clashing(monkeypatch):
    """The inverter's leakage decks with a second source on vss at another level, so that no operating point exists."""
    real = Pool.run

    def clash(job):
        title, rest = job.deck.split("\n", 1)
        return dataclasses.replace(job, deck=f"{title}\nvclash vss 0 0.1\n{rest}")

    def patched(self, jobs, progress=None):
        jobs = [clash(job) if job.name == f"{INVERTER}.fresh.leakage" else job for job in jobs]
        return real(self, jobs, progress)

    monkeypatch.setattr(Pool, "run", patched)


def test_a_failed_cell_off_the_pending_list_fails_the_sweep(tmp_path, clashing, capsys):
    assert sweep_command(tmp_path, pending_list(tmp_path, "ucal:miss:sweep/INVx11_ASAP7_75t_R"), INVERTER) == 1
    out, err = capsys.readouterr()
    assert out.startswith(f"{INVERTER}: failed, leakage: ")
    assert err.splitlines()[-1] == f"ucal: 1 failed cells do not stand on {tmp_path / 'pending'}: {INVERTER}"


def test_a_failed_cell_on_the_pending_list_does_not_fail_the_sweep(tmp_path, clashing, capsys):
    assert sweep_command(tmp_path, pending_list(tmp_path, f"ucal:miss:sweep/{INVERTER}"), INVERTER) == 0
    assert capsys.readouterr().out.startswith(f"{INVERTER}: failed (stands on the pending list), leakage: ")


@pytest.mark.parametrize("key, stands", [
    (f"ucal:miss:sweep/{INVERTER}", True),
    (f"UCAL:MISS:SWEEP/{INVERTER}", True),
    ("ucal:miss:sweep/INVx11_ASAP7_75t_R", False),
    (f"ucal:miss:sweep/{INVERTER}/leakage", False),
    (f"fresh:liberty:{INVERTER}/tt/present", False),
    (f"ucal:miss:ageing/{INVERTER}", False),
])
def test_only_the_sweep_s_row_for_the_cell_excuses_it(key, stands):
    assert excuses(key, INVERTER) is stands


@pytest.mark.parametrize("name, message", [
    ("NOCELL_ASAP7_75t_R", "NOCELL_ASAP7_75t_R: not a cell of the kit's netlists"),
    ("PM_INVx1_ASAP7_75t_R", "PM_INVx1_ASAP7_75t_R: not a cell of the kit's netlists"),
    ("INVx1_ASAP7_75t_Q", "INVx1_ASAP7_75t_Q: the flavour Q is not one of the kit's"),
])
def test_an_unknown_cell_is_one_line(tmp_path, capsys, name, message):
    assert sweep_command(tmp_path, pending_list(tmp_path, "ucal:unbuilt:other"), INVERTER, name) == 1
    out, err = capsys.readouterr()
    assert out == "" and len(err.splitlines()) == 1 and message in err
    assert not (tmp_path / "sweep").exists()


def test_a_missing_pending_list_fails_before_any_run(tmp_path, capsys):
    assert sweep_command(tmp_path, tmp_path / "absent", INVERTER) == 1
    assert "absent: No such file" in capsys.readouterr().err
    assert not (tmp_path / "sweep").exists()


def test_the_kit_cells_leave_out_the_parasitic_subcircuits():
    cells = sweep.kit_cells(config.load(RELEASE).kit)
    assert list(cells) == ["R", "L", "SL"]
    for flavour, names in cells.items():
        assert f"INVx1_ASAP7_75t_{flavour}" in names
        assert all(name.endswith(f"_{flavour}") and not name.startswith("PM_") for name in names)


# report

def test_the_report_counts_each_flavour_and_lists_every_refused_and_failed_cell():
    text = sweep_report(CASES / "record.json")
    lines = text.splitlines()
    assert lines[0] == "# Kit sweep at tt"
    assert lines[2].startswith("Generated by `ucal report sweep` on ") and "run on 2026-12-20 at commit 395769d" in lines[2]
    for row in ("| R | 4 | 1 | 2 | 1 |", "| L | 4 | 2 | 2 | 0 |", "| SL | 1 | 0 | 0 | 1 |", "| all | 9 | 3 | 4 | 2 |",
                "| it has more than one output | 0 | 1 | 0 |", "| it has no input | 2 | 1 | 0 |",
                "| TIELOx1_ASAP7_75t_R | it has no input (outputs L) |", "| FAx1_ASAP7_75t_L | it has more than one output (CON, SN) |",
                "| BUFx2_ASAP7_75t_R | leakage when A: BUFx2_ASAP7_75t_R.fresh.leakage.1 failed: ngspice exit code 1 | yes |",
                "| XOR2xp5_ASAP7_75t_SL | truth table: Y stands at 0.35 V for A & !B | no |",
                "| 2 | 41, 12 of them from the cache | 17 s |"):
        assert row in lines
    assert sum(line.startswith("| ") and "_ASAP7_75t_" in line for line in lines) == 6


def changed_record(tmp_path, change):
    data = json.loads((CASES / "record.json").read_text())
    change(data)
    path = tmp_path / "record.json"
    path.write_text(json.dumps(data))
    return path


def test_the_report_leaves_out_run_folders_and_machine_paths(tmp_path):
    deck = tmp_path / "sweep" / "run" / "w0" / "BUFx2_ASAP7_75t_R.fresh.leakage.1.sp"
    reason = f"leakage when A: failed; see {deck} and {deck.with_suffix('.log')}"
    missing = f"kit asap7: missing file {tmp_path / 'asap7sc7p5t_28_R.sp'}"

    def change(data):
        data["cells"][3]["reason"], data["cells"][8]["reason"] = reason, missing

    text = sweep_report(changed_record(tmp_path, change))
    assert str(tmp_path) not in text and "; see" not in text
    assert "| kit asap7: missing file asap7sc7p5t_28_R.sp | no |" in text


@pytest.mark.parametrize("change, message", [
    (lambda data: data.update(partial=True), "named cells only"),
    (lambda data: data.update(commit=None), "names no commit"),
    (lambda data: data.update(cells=[]), "holds no cell"),
    (lambda data: data.pop("runs"), "not a record of ucal sweep"),
    (lambda data: data["cells"][0].update(outcome="skipped"), "INVx1_ASAP7_75t_R has an outcome"),
])
def test_a_partial_or_garbled_record_is_refused(tmp_path, change, message):
    with pytest.raises(UcalError, match=message):
        sweep_report(changed_record(tmp_path, change))


def test_a_record_that_is_not_json_or_is_missing_fails(tmp_path):
    (tmp_path / "record.json").write_text('{"cells": [')
    with pytest.raises(UcalError, match="not JSON"):
        sweep_report(tmp_path / "record.json")
    with pytest.raises(UcalError, match="No such file"):
        sweep_report(tmp_path / "absent.json")


def test_ucal_report_sweep_writes_the_report_of_the_build(tmp_path):
    (tmp_path / "sweep").mkdir()
    shutil.copy(CASES / "record.json", tmp_path / "sweep" / "record.json")
    assert cli.main(["report", "sweep", "--build", str(tmp_path), "-o", str(tmp_path / "kit_sweep.md")]) == 0
    assert (tmp_path / "kit_sweep.md").read_text() == sweep_report(CASES / "record.json")
    assert cli.main(["report", "sweep", "ff", "--build", str(tmp_path)]) == 1
    assert cli.main(["report", "fresh", "--build", str(tmp_path)]) == 1


def test_a_cell_whose_output_no_input_moves_fails_alone(tmp_path, monkeypatch):
    real = Pool.run

    def constant(self, jobs, progress=None):
        results = real(self, jobs, progress)
        for result in results:
            if result.job.name == f"{INVERTER}.fresh.truth":
                result.values = {name: 0.0 for name in result.values}
            if result.job.name == f"{INVERTER}.fresh.storage":
                result.values = {name: 0.0 if name.startswith("level") else value for name, value in result.values.items()}
        return results

    monkeypatch.setattr(Pool, "run", constant)
    result = sweep.sweep(config.load(RELEASE), "tt", tmp_path, names=[INVERTER, "NAND2xp5_ASAP7_75t_R"], pending=pending_list(tmp_path, "ucal:unbuilt:other"))
    assert [outcome.line for outcome in result.outcomes] == [f"{INVERTER}: failed, truth table: no input moves Y", "NAND2xp5_ASAP7_75t_R: pass"]
    assert result.unlisted == [INVERTER]


def test_a_sweep_that_stops_removes_the_record_of_the_last(tmp_path, monkeypatch):
    (tmp_path / "sweep").mkdir()
    shutil.copy(CASES / "record.json", tmp_path / "sweep" / "record.json")

    def stopped(self, jobs, progress=None):
        raise UcalError("stopped by the test")

    monkeypatch.setattr(Pool, "run", stopped)
    assert sweep_command(tmp_path, pending_list(tmp_path, "ucal:unbuilt:other"), INVERTER) == 1
    assert not (tmp_path / "sweep" / "record.json").exists()
