"""Paths under the build folder, and the misses file that a run leaves there."""

from pathlib import Path

import pytest

from ucal.ageing.stress import Stress
from ucal.build import (derate_paths, fit_beside, fit_path, fit_record_path, leakage_beside, leakage_path, library_path, merged_path,
                        misses_text, read_misses, view_misses_path, view_record_path)
from ucal.char.views import View
from ucal.errors import UcalError

CELL = "INVx1_ASAP7_75t_R"
EOL = Stress("eol", {"p": 0.05, "n": 0.0}, {}, Path("stress/eol.toml"))


def test_each_file_of_a_view_lies_in_its_folder_under_its_label():
    fresh, scaled = View("fresh", "tt"), View("scaled", "tt", EOL)
    assert library_path("build", fresh, CELL) == Path(f"build/lib/fresh/{CELL}.tt.lib")
    assert leakage_path("build", scaled, CELL) == Path(f"build/lib/scaled/{CELL}.tt_eol.leakage.json")
    assert leakage_beside(library_path("build", scaled, CELL)) == leakage_path("build", scaled, CELL)
    assert view_record_path("build", fresh) == Path("build/lib/fresh/run.tt.json")
    assert view_misses_path("build", scaled) == Path("build/lib/scaled/misses.tt_eol.txt")
    assert merged_path("build", scaled) == Path("build/lib/ucal_scaled_tt_eol.lib")


def test_the_fit_writes_its_files_side_by_side_in_the_ratios_folder():
    scaled = View("scaled", "tt", EOL)
    unseen = fit_path("build", scaled, CELL, "unseen")
    assert unseen == Path(f"build/ratios/{CELL}.tt_eol.unseen.json")
    assert fit_beside(unseen, "ratio") == fit_path("build", scaled, CELL, "ratio") == Path(f"build/ratios/{CELL}.tt_eol.ratio.lib")
    assert fit_beside(unseen, "leakage") == Path(f"build/ratios/{CELL}.tt_eol.leakage.json")
    assert fit_record_path("build", scaled) == Path("build/ratios/run.tt_eol.json")
    assert derate_paths("build", scaled.label) == (Path("build/sdc/derate_tt_eol.sdc"), Path("build/sdc/derate_tt_eol.json"))


# the misses file

def test_a_misses_file_reads_back_what_was_written(tmp_path):
    pairs = [(CELL, "leakage: no operating point"), (CELL, "truth table: Y stands at 0.35 V"), ("NAND2xp5_ASAP7_75t_R", "a: b")]
    path = tmp_path / "misses.tt.txt"
    path.write_text(misses_text(pairs))
    assert read_misses(path, "ucal char") == pairs


@pytest.mark.parametrize("text, shown", [("INVx1 left out\n", "line 1: not a cell"), ("ok: fine\nINVx1 x: left out\n", "line 2: not a cell"),
                                         ("INVx1:  \n", "line 1: not a cell"), (": no cell\n", "line 1: not a cell")])
def test_a_garbled_misses_file_fails_at_its_line(tmp_path, text, shown):
    path = tmp_path / "misses.tt.txt"
    path.write_text(text)
    with pytest.raises(UcalError, match=shown):
        read_misses(path, "ucal char")


def test_a_missing_or_undecodable_misses_file_fails_by_name(tmp_path):
    path = tmp_path / "misses.tt.txt"
    with pytest.raises(UcalError, match=f"{path}: no file .*, which ucal fit writes"):
        read_misses(path, "ucal fit")
    path.write_bytes(b"INVx1: \xff\n")
    with pytest.raises(UcalError, match="not UTF-8 text, which ucal fit writes"):
        read_misses(path, "ucal fit")
