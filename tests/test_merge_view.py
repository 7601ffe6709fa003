import shutil
from pathlib import Path

import pytest

from ucal import cli
from ucal.liberty import parse_file

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
AOI = "AOI22xp5_ASAP7_75t_R"
NAND = "NAND2xp5_ASAP7_75t_R"
FRESH = CASES / "aged_report" / "build" / "lib" / "fresh" / f"{AOI}.tt.lib"


@pytest.fixture
def build(tmp_path):
    """The fresh files of two cells of a release that lists them, NAND2xp5 first. The NAND2xp5 file is the AOI22xp5
    case renamed, so that both share one header."""
    text = (ROOT / "cells" / "release.toml").read_text()
    text = text[:text.index("[[cell]]")] + "".join(f'[[cell]]\nname = "{cell}"\nfirst_load_ff = 0.36\n\n' for cell in (NAND, AOI))
    (tmp_path / "release.toml").write_text(text)
    folder = tmp_path / "build" / "lib" / "fresh"
    folder.mkdir(parents=True)
    for cell in (NAND, AOI):
        (folder / f"{cell}.tt.lib").write_text(FRESH.read_text().replace(AOI, cell))
    (tmp_path / "pending").write_text("ucal:unbuilt:nothing a row that excuses no cell\n")
    return tmp_path / "build"


def merge(build, *rows):
    pending = build.parent / "pending"
    pending.write_text(pending.read_text() + "".join(f"{row} left out of this test on purpose\n" for row in rows))
    return cli.main(["merge", "--view", "fresh", "--corner", "tt", "--release", str(build.parent / "release.toml"),
                     "--build", str(build), "--pending", str(pending)])


def merged_cells(build):
    return [cell.name for cell in parse_file(build / "lib" / "ucal_fresh_tt.lib").groups("cell")]


def test_the_cells_of_the_release_are_merged_in_the_order_of_their_names(build, capsys):
    assert merge(build) == 0
    assert merged_cells(build) == [AOI, NAND]
    assert parse_file(build / "lib" / "ucal_fresh_tt.lib").name == "ucal_fresh_tt"
    assert f"merged 2 of 2 cells of the fresh view into {build / 'lib' / 'ucal_fresh_tt.lib'}" in capsys.readouterr().out


def test_a_missing_file_fails_the_merge(build, capsys):
    missing = build / "lib" / "fresh" / f"{AOI}.tt.lib"
    missing.unlink()
    assert merge(build) == 1
    err = capsys.readouterr().err
    assert err.count("\n") == 1 and err.startswith(f"ucal: {missing}: no such file") and "Traceback" not in err
    assert not (build / "lib" / "ucal_fresh_tt.lib").exists()


def test_a_missing_file_of_a_cell_on_the_list_is_left_out(build, capsys):
    (build / "lib" / "fresh" / f"{AOI}.tt.lib").unlink()
    assert merge(build, f"fresh:liberty:{AOI}/tt/present") == 0
    assert merged_cells(build) == [NAND]
    assert f"{AOI} is left out and stands on" in capsys.readouterr().err


def test_a_file_of_a_cell_the_release_does_not_list_is_not_merged(build):
    shutil.copy(build / "lib" / "fresh" / f"{NAND}.tt.lib", build / "lib" / "fresh" / "NAND2xp33_ASAP7_75t_R.tt.lib")
    assert merge(build) == 0
    assert merged_cells(build) == [AOI, NAND]


@pytest.mark.parametrize("row", [f"aged:liberty:{AOI}/tt/present", f"bogus:liberty:{AOI}/tt/present", f"fresh:liberty:{AOI}/tt_aged_eol/present"])
def test_a_row_of_another_configuration_or_corner_excuses_nothing(build, capsys, row):
    (build / "lib" / "fresh" / f"{AOI}.tt.lib").unlink()
    assert merge(build, row) == 1
    assert f"{AOI} does not stand on" in capsys.readouterr().err


def test_no_file_at_all_fails_even_with_every_cell_on_the_list(build, capsys):
    for cell in (NAND, AOI):
        (build / "lib" / "fresh" / f"{cell}.tt.lib").unlink()
    assert merge(build, f"fresh:liberty:{AOI}/tt/present", f"fresh:liberty:{NAND}/tt/present") == 1
    assert "no cell of the release to merge" in capsys.readouterr().err.splitlines()[-1]
