import json
import os

import pytest

from ucal.errors import UcalError
from ucal.report import fresh as report


def signoff_report(*items, figures=None):
    return {"verdict": "PASS", "figures": figures or {"kit_median_error_tt_plain_pct": {"value": 2.5}},
            "checks": {"arcs": {"status": "pass", "items": [{"name": "lead", "status": "pass"}, *items]},
                       "reference": {"status": "pass", "items": [{"name": "tt/plain", "text": "2.5 % (at most 25)"}]}}}


FAST = {"name": "X/tt/delay/A-Y/rise", "table_ps": 10.0, "ngspice_ps": [10.1, 10.2]}
SLOW = {"name": "X/tt/slew/A-Y/fall", "table_ps": 50.0, "ngspice_ps": [48.0, 48.0]}


@pytest.mark.parametrize("order", [(FAST, SLOW), (SLOW, FAST)])
def test_worst_arc_is_found_in_either_order(order):
    worst = report.worst_arc(signoff_report(*order))
    assert worst.item == SLOW["name"]
    assert worst.percent == pytest.approx(100 * (50 / 48 - 1))


def test_worst_arc_takes_the_farther_ngspice_value():
    worst = report.worst_arc(signoff_report({"name": "a", "table_ps": 10.0, "ngspice_ps": [9.9, 10.6]}))
    assert worst.ngspice_ps == 10.6


def test_a_report_without_arcs_fails():
    with pytest.raises(UcalError, match="no arcs check"):
        report.worst_arc({"checks": {}})
    with pytest.raises(UcalError, match="compares no delay"):
        report.worst_arc(signoff_report())
    with pytest.raises(UcalError, match="no ngspice value"):
        report.worst_arc(signoff_report({"name": "a", "table_ps": 1.0, "ngspice_ps": []}))


def test_a_report_without_the_kit_median_fails():
    with pytest.raises(UcalError, match="no kit median"):
        report.kit_median(signoff_report(FAST, figures={"kit_median_error_tt_constraints_pct": 3}))


def test_a_garbled_report_fails(tmp_path):
    (tmp_path / "lib" / "fresh").mkdir(parents=True)
    (tmp_path / "lib" / "fresh" / "run.tt.json").write_text(json.dumps({"seconds": 1}))
    (tmp_path / "signoff" / "fresh").mkdir(parents=True)
    (tmp_path / "signoff" / "fresh" / "report.json").write_text("{not json")
    with pytest.raises(UcalError, match="not JSON"):
        report.summary("tt", tmp_path)
    (tmp_path / "signoff" / "fresh" / "report.json").unlink()
    with pytest.raises(UcalError, match="written by signoff run"):
        report.summary("tt", tmp_path)


def test_a_record_without_its_commit_fails(tmp_path):
    (tmp_path / "lib" / "fresh").mkdir(parents=True)
    (tmp_path / "lib" / "fresh" / "run.tt.json").write_text(json.dumps({"seconds": 1, "cached": 0, "workers": 2, "runs": 1, "left_out": []}))
    (tmp_path / "lib" / "fresh" / "X.tt.lib").write_text("library (x) {\n}\n")
    (tmp_path / "signoff" / "fresh").mkdir(parents=True)
    (tmp_path / "signoff" / "fresh" / "report.json").write_text(json.dumps(signoff_report(FAST)))
    with pytest.raises(UcalError, match="names no commit"):
        report.summary("tt", tmp_path)


def test_a_signoff_report_older_than_the_library_fails(tmp_path):
    (tmp_path / "lib" / "fresh").mkdir(parents=True)
    (tmp_path / "lib" / "fresh" / "run.tt.json").write_text(json.dumps({"commit": "abc", "seconds": 1, "cached": 0, "workers": 2, "runs": 1, "cells": ["X"], "left_out": []}))
    (tmp_path / "signoff" / "fresh").mkdir(parents=True)
    signed = tmp_path / "signoff" / "fresh" / "report.json"
    signed.write_text(json.dumps(signoff_report(FAST)))
    library = tmp_path / "lib" / "fresh" / "X.tt.lib"
    library.write_text("library (x) {\n}\n")
    os.utime(signed, (1_000_000, 1_000_000))
    with pytest.raises(UcalError, match="older than X.tt.lib"):
        report.summary("tt", tmp_path)
    os.utime(signed, None)
    os.utime(library, (1_000_000, 1_000_000))
    assert "| X.tt.lib |" in report.summary("tt", tmp_path)


def test_a_record_of_some_cells_only_fails(tmp_path):
    (tmp_path / "lib" / "fresh").mkdir(parents=True)
    (tmp_path / "lib" / "fresh" / "run.tt.json").write_text(json.dumps({"commit": "abc", "seconds": 1, "cached": 0, "workers": 2, "runs": 1, "cells": ["X"], "left_out": []}))
    (tmp_path / "signoff" / "fresh").mkdir(parents=True)
    (tmp_path / "signoff" / "fresh" / "report.json").write_text(json.dumps(signoff_report(FAST)))
    for name in ("X", "Y"):
        (tmp_path / "lib" / "fresh" / f"{name}.tt.lib").write_text("library (x) {\n}\n")
    with pytest.raises(UcalError, match="and not Y"):
        report.summary("tt", tmp_path)
