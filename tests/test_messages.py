import errno
import json
import math
import os
from pathlib import Path

import pytest

from ucal import cli, config, files
from ucal.char import run
from ucal.errors import UcalError
from ucal.spice.pool import Pool

ROOT = Path(__file__).resolve().parents[1]
INVERTER = "INVx1_ASAP7_75t_R"
FULL = os.strerror(errno.ENOSPC)


@pytest.fixture(autouse=True)
def quiet(monkeypatch):
    # no progress lines, so that standard error holds the error alone
    monkeypatch.setattr(run.Progress, "interval", math.inf)


def release_file(tmp_path, old=None, new=None):
    """The release on a small grid with the inverter alone, with one text replaced."""
    text = (ROOT / "cells" / "release.toml").read_text()
    text = text[:text.index("[[cell]]")] + f'[[cell]]\nname = "{INVERTER}"\nfirst_load_ff = 0.72\n'
    text = text.replace("slews_ps = [5, 10, 20, 40, 80, 160, 320]", "slews_ps = [5, 40]")
    text = text.replace("loads = 8", "loads = 3").replace("max_capacitance_step = 7", "max_capacitance_step = 2")
    if old is not None:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "release.toml"
    path.write_text(text)
    return path


def char(tmp_path, release=None):
    return cli.main(["char", "--release", str(release or release_file(tmp_path)), "--build", str(tmp_path / "build"),
                     "--pending", str(ROOT / "signoff" / "pending")])


def one_line(capsys, code, *names):
    """The command failed with one line on standard error that names each of names, and no traceback."""
    err = capsys.readouterr().err
    assert code != 0
    assert err.count("\n") == 1 and err.startswith("ucal: "), err
    assert "Traceback" not in err
    for name in names:
        assert str(name) in err, err
    return err


# Ctrl-C

def test_ctrl_c_ends_in_one_line_and_exit_130(tmp_path, capsys, monkeypatch):
    def interrupted(self, jobs, progress=None):
        raise KeyboardInterrupt

    monkeypatch.setattr(Pool, "run", interrupted)
    code = char(tmp_path)
    assert code == 130
    assert "interrupted" in one_line(capsys, code, tmp_path / "build" / "cache")


# a build folder we may not write

@pytest.mark.parametrize("made", [True, False])
def test_a_read_only_build_folder_ends_in_one_line(tmp_path, capsys, monkeypatch, made):
    build = tmp_path / "build"
    if made:
        build.mkdir()
    real_open, real_mkdir = os.open, os.mkdir

    def read_only(path, *args, **kwargs):
        if Path(path).is_relative_to(tmp_path):
            raise OSError(errno.EROFS, os.strerror(errno.EROFS), str(path))

    monkeypatch.setattr(os, "open", lambda path, *args, **kwargs: read_only(path) or real_open(path, *args, **kwargs))
    monkeypatch.setattr(os, "mkdir", lambda path, *args, **kwargs: read_only(path) or real_mkdir(path, *args, **kwargs))
    err = one_line(capsys, char(tmp_path, ROOT / "cells" / "release.toml"), build)
    assert "Read-only file system" in err


# a full build folder

@pytest.mark.parametrize("part, name", [(".truth.sp.", f"{INVERTER}.fresh.truth.sp"), (".json.", ".json"), (".tt.lib.", f"{INVERTER}.tt.lib")])
def test_a_full_build_folder_ends_in_one_line(tmp_path, capsys, break_writes, part, name):
    break_writes(OSError(errno.ENOSPC, FULL), part)
    err = one_line(capsys, char(tmp_path), tmp_path / "build", f"{name}: cannot write ({FULL})")
    written = [path for path in (tmp_path / "build").rglob("*") if path.is_file() and part in path.name]
    assert written == [], err
    assert not (tmp_path / "build" / "lib" / "fresh" / f"{INVERTER}.tt.lib").exists()


def test_a_full_build_folder_at_the_netlist_ends_in_one_line(tmp_path, capsys, break_writes):
    break_writes(OSError(errno.ENOSPC, FULL), f"{INVERTER}.sp")
    one_line(capsys, char(tmp_path), INVERTER, tmp_path / "build" / "netlists", FULL)


# what stands in place of a file

def test_a_folder_in_place_of_a_cache_entry_is_named_and_kept(tmp_path, capsys):
    assert char(tmp_path) == 0
    entries = [path for path in (tmp_path / "build" / "cache").rglob("*.json") if json.loads(path.read_text())["job"].endswith(".truth")]
    assert len(entries) == 1
    entries[0].unlink()
    entries[0].mkdir()
    (entries[0] / "kept").write_text("not ours\n")
    capsys.readouterr()

    one_line(capsys, char(tmp_path), entries[0], "cache entry")
    assert (entries[0] / "kept").read_text() == "not ours\n"


def test_a_folder_in_place_of_a_written_file_is_named_and_kept(tmp_path, capsys):
    target = tmp_path / "build" / "lib" / "fresh" / f"{INVERTER}.tt.lib"
    (target / "inside").mkdir(parents=True)
    one_line(capsys, char(tmp_path), target)
    assert (target / "inside").is_dir()


# the release file

@pytest.mark.parametrize("old, new, shown", [
    ("asap7sc7p5t_28_{flavour}.sp", "asap7sc7p5t_28_{flavor}.sp", "{flavor} is not one of {kit}, {flavour}, {vt}"),
    ("models/osdi/bsimcmg.osdi", "models/{vt}/bsimcmg.osdi", "{vt} is not one of {kit}"),
    ("7nm_TT.pm", "7nm_{}.pm", "Replacement index 0"),
    ("_{vt}_TT_nldm", "_{vt_TT_nldm", "expected '}'"),
])
def test_a_bad_name_in_a_path_pattern_ends_in_one_line(tmp_path, capsys, old, new, shown):
    release = release_file(tmp_path, old, new)
    pattern = next(line for line in release.read_text().splitlines() if new in line).split('"')[1]
    one_line(capsys, char(tmp_path, release), release, pattern, shown)
    assert not (tmp_path / "build").exists()


@pytest.mark.parametrize("value", ["nan", "inf", "-inf", "0", "0.0", "-0.72"])
def test_a_first_load_that_is_not_a_finite_positive_number_ends_in_one_line(tmp_path, capsys, value):
    """Issue 6, case 9."""
    release = release_file(tmp_path, "first_load_ff = 0.72", f"first_load_ff = {value}")
    one_line(capsys, char(tmp_path, release), release, INVERTER, "first_load_ff")
    check = cli.main(["check", "--release", str(release), str(ROOT / "reports" / "samples" / f"{INVERTER}.tt.lib")])
    one_line(capsys, check, release, INVERTER, "first_load_ff")


@pytest.mark.parametrize("value", ["5e-324", "1e300"])
def test_a_first_load_just_inside_the_limits_is_taken(tmp_path, value):
    release = config.load(release_file(tmp_path, "first_load_ff = 0.72", f"first_load_ff = {value}"))
    assert release.cell(INVERTER).first_load_ff == float(value)


@pytest.mark.parametrize("key, value", [("slews_ps", "[5, nan]"), ("slews_ps", "[5, inf]")])
def test_a_slew_that_is_not_finite_fails(tmp_path, key, value):
    with pytest.raises(UcalError, match="slews_ps must rise strictly and be positive"):
        config.load(release_file(tmp_path, "slews_ps = [5, 40]", f"{key} = {value}"))


@pytest.mark.parametrize("value", ["[nan]", "[inf]"])
def test_an_extra_load_that_is_not_finite_fails(tmp_path, value):
    with pytest.raises(UcalError, match="extra_loads_ff is a list of positive numbers"):
        config.load(release_file(tmp_path, "first_load_ff = 0.72", f"first_load_ff = 0.72\nextra_loads_ff = {value}"))
