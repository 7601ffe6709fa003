import dataclasses
import errno
import gzip
import json
import os
import signal
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from ucal import cli, config, files
from ucal.char import decks, run
from ucal.char.views import View
from ucal.checks import library as check
from ucal.checks import pending
from ucal.errors import UcalError
from ucal.liberty import parse_file
from ucal.liberty.parser import parse as parse_text
from ucal.liberty.writer import write_file
from ucal.spice.pool import Job, Pool, Result

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
INVERTER = "INVx1_ASAP7_75t_R"
NOCELL = "NOCELL_ASAP7_75t_R"
REFUSED = "HAxp5_ASAP7_75t_R"  # a kit cell with two outputs, which is left out by its pins before any simulation
STALE = "/* a file from an earlier run */\n"


@pytest.fixture(scope="module")
def release():
    return config.load(ROOT / "cells" / "release.toml")


@pytest.fixture
def small(release):
    """The inverter and a cell that is refused for its kind, on a two-slew, three-load grid."""
    cells = [release.cell(INVERTER), config.CellEntry(REFUSED, 0.72)]
    return dataclasses.replace(release, slews_ps=[5.0, 40.0], loads=3, max_capacitance_step=2, cells=cells)


@pytest.fixture(scope="module")
def shared_cache(tmp_path_factory):
    return tmp_path_factory.mktemp("cache")


def build_with(tmp_path, cache):
    """A build folder whose cache is shared by the tests of one module, so each simulation runs once."""
    build = tmp_path / "build"
    build.mkdir()
    (build / "cache").symlink_to(cache)
    return build


def plant(build, cell=INVERTER):
    path = build / "lib" / "fresh" / f"{cell}.tt.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(STALE)
    return path


def small_release(tmp_path, cells):
    """A release file on the small grid, for runs through the command."""
    text = (ROOT / "cells" / "release.toml").read_text()
    text = text[:text.index("[[cell]]")]
    text = text.replace("slews_ps = [5, 10, 20, 40, 80, 160, 320]", "slews_ps = [5, 40]")
    text = text.replace("loads = 8", "loads = 3").replace("max_capacitance_step = 7", "max_capacitance_step = 2")
    text += "".join(f'[[cell]]\nname = "{cell}"\nfirst_load_ff = 0.72\n\n' for cell in cells)
    path = tmp_path / "release.toml"
    path.write_text(text)
    return path


def pending_file(tmp_path, *keys):
    path = tmp_path / "pending"
    path.write_text("".join(f"{key} left out of this test run on purpose\n" for key in keys))
    return path


def char(tmp_path, release_path, pending, *cells):
    return cli.main(["char", "--release", str(release_path), "--build", str(tmp_path / "build"), "--pending", str(pending), *cells])


# the lock on a build folder

HOLDER = """
import sys
from ucal.files import hold
with hold(sys.argv[1]):
    print("held", flush=True)
    sys.stdin.read()
"""


def holder(build):
    process = subprocess.Popen([sys.executable, "-c", HOLDER, str(build)], stdin=subprocess.PIPE, stdout=subprocess.PIPE, text=True)
    assert process.stdout.readline() == "held\n"
    return process


def test_a_second_run_on_a_busy_build_folder_is_refused_and_deletes_nothing(tmp_path, capsys):
    """Issue 6, case 3."""
    build = tmp_path / "build"
    good = plant(build)
    other = holder(build)
    try:
        code = char(tmp_path, ROOT / "cells" / "release.toml", ROOT / "signoff" / "pending", INVERTER)
    finally:
        other.communicate("")
    err = capsys.readouterr().err
    assert code == 1
    assert err.count("\n") == 1 and "another ucal run" in err and str(build.resolve()) in err
    assert good.read_text() == STALE
    assert not (build / "netlists").exists() and not (build / "run").exists()
    with files.hold(build):
        pass


class SecondRun:
    """Start a second ucal char on the same build folder, for other cells, while the first is at its second run."""

    def __init__(self, build, release_path):
        self.command = [sys.executable, "-m", "ucal.cli", "char", "--release", str(release_path), "--build", str(build), "NAND2xp5_ASAP7_75t_R"]
        self.seen, self.finished = 0, None

    def __call__(self, done, total, result):
        self.seen += 1
        if self.seen == 2:
            self.finished = subprocess.run(self.command, cwd=ROOT, capture_output=True, text=True)


def test_two_runs_on_one_build_folder(small, tmp_path):
    """Issue 6, case 3, with both runs real: the second is refused and the files of both are kept."""
    build = tmp_path / "build"
    other = build / "lib" / "fresh" / "NAND2xp5_ASAP7_75t_R.tt.lib"
    other.parent.mkdir(parents=True)
    other.write_bytes((ROOT / "reports" / "samples" / other.name).read_bytes())
    second = SecondRun(build, small_release(tmp_path, [INVERTER, "NAND2xp5_ASAP7_75t_R"]))

    assert run.characterise(small, "fresh", "tt", build, cells=[INVERTER], progress=second) == {}
    assert second.finished.returncode == 1
    assert second.finished.stderr == f"ucal: {build.resolve()}: another ucal run is using this build folder; wait for it to end or give another --build\n"
    assert other.read_bytes() == (ROOT / "reports" / "samples" / other.name).read_bytes()
    parse_file(build / "lib" / "fresh" / f"{INVERTER}.tt.lib")


def test_a_killed_run_leaves_no_lock(tmp_path):
    other = holder(tmp_path)
    other.send_signal(signal.SIGKILL)
    other.wait()
    with files.hold(tmp_path):
        pass


TRIER = """
import sys
from ucal.errors import UcalError
from ucal.files import hold
try:
    with hold(sys.argv[1]):
        print("free")
except UcalError:
    print("busy")
"""


def other_process_finds(build):
    return subprocess.run([sys.executable, "-c", TRIER, str(build)], capture_output=True, text=True, check=True).stdout.strip()


def test_a_program_the_run_started_keeps_the_folder_after_the_run_is_gone(tmp_path):
    with files.hold(tmp_path):
        child = subprocess.Popen(["cat"], stdin=subprocess.PIPE, stdout=subprocess.DEVNULL, pass_fds=files.lock_descriptors())
    assert other_process_finds(tmp_path) == "busy"
    child.communicate()
    assert other_process_finds(tmp_path) == "free"


def test_the_pool_hands_the_lock_to_ngspice(tmp_path, monkeypatch):
    seen = []
    real = subprocess.Popen

    def recording(*args, **kwargs):
        seen.append(kwargs.get("pass_fds", ()))
        return real(*args, **kwargs)

    with files.hold(tmp_path):
        monkeypatch.setattr(subprocess, "Popen", recording)
        [result] = Pool(tmp_path / "run", tmp_path / "cache").run([Job("rc.locked", (CASES / "spice" / "rc.sp").read_text().replace("@R@", "1000"), ["delay", "final"])])
        held = files.lock_descriptors()
    assert result.error is None
    assert held and seen[-1] == held


def test_a_run_may_take_its_own_folder_again(tmp_path):
    with files.hold(tmp_path):
        with files.hold(tmp_path):
            pass
        refused = subprocess.run([sys.executable, "-c", HOLDER, str(tmp_path)], input="", capture_output=True, text=True)
        assert refused.returncode != 0 and "another ucal run" in refused.stderr
    done = subprocess.run([sys.executable, "-c", HOLDER, str(tmp_path)], input="", capture_output=True, text=True)
    assert done.returncode == 0 and done.stdout == "held\n"


# exit code of a run with a cell left out

def test_a_cell_left_out_fails_the_run_unless_it_stands_on_the_list(tmp_path, capsys):
    """Issue 6, case 4."""
    release_path = small_release(tmp_path, [REFUSED])
    stale = plant(tmp_path / "build", REFUSED)

    assert char(tmp_path, release_path, pending_file(tmp_path, "ucal:miss:XREFUSED_ASAP7_75t_R")) == 1
    err = capsys.readouterr().err
    assert f"{REFUSED} is left out and is not on" in err
    assert err.splitlines()[-1] == f"ucal: 1 of 1 cells left out are not on {tmp_path / 'pending'}: {REFUSED}"
    assert not stale.exists()

    # a row about another miss of the cell excuses nothing
    assert char(tmp_path, release_path, pending_file(tmp_path, f"ucal:miss:ageing/{REFUSED}/A/cell_fall")) == 1
    capsys.readouterr()

    assert char(tmp_path, release_path, pending_file(tmp_path, f"fresh:liberty:{REFUSED}/tt/present")) == 0
    assert f"{REFUSED} is left out and stands on {tmp_path / 'pending'} as fresh:liberty:{REFUSED}/tt/present" in capsys.readouterr().err


def test_a_pending_list_that_cannot_be_read_fails_the_run(tmp_path, capsys):
    release_path = small_release(tmp_path, [REFUSED])
    assert char(tmp_path, release_path, tmp_path / "absent") == 1
    assert capsys.readouterr().err.splitlines()[-1] == f"ucal: {tmp_path / 'absent'}: No such file or directory"
    garbled = tmp_path / "garbled"
    garbled.write_text(f"{REFUSED} is not a key of the list\n")
    assert char(tmp_path, release_path, garbled) == 1
    assert capsys.readouterr().err.splitlines()[-1].startswith(f"ucal: {garbled}:1:")
    latin = tmp_path / "latin"
    latin.write_bytes(f"ucal:miss:{REFUSED} left out, caf\xe9 test\n".encode("latin-1"))
    assert char(tmp_path, release_path, latin) == 1
    assert capsys.readouterr().err.splitlines()[-1] == f"ucal: {latin}:1: not UTF-8 text (byte 0xe9)"


FRESH, AGED = View("fresh", "tt"), View("aged", "tt", SimpleNamespace(name="eol"))


@pytest.mark.parametrize("key, stands", [
    (f"fresh:liberty:{INVERTER}/tt/present", True),
    (f"FRESH:LIBERTY:{INVERTER}/TT/PRESENT", True),
    (f"fresh:liberty:{INVERTER}/ff/present", False),
    (f"fresh:liberty:X{INVERTER}/tt/present", False),
    (f"fresh:liberty:{INVERTER}X/tt/present", False),
    (f"fresh:arcs:{INVERTER}/tt/present", False),
    (f"ucal:miss:sweep/{INVERTER}", False),
    (f"ucal:miss:ageing/{INVERTER}/A/cell_fall", False),
    (f"ucal:miss:{INVERTER}", False),
    ("ucal:unbuilt:aged-view", False),
    # Design review S10: only the name of the configuration that judges the view
    (f"bogus:liberty:{INVERTER}/tt/present", False),
    (f"aged:liberty:{INVERTER}/tt/present", False),
    (f"*:liberty:{INVERTER}/tt/present", False),
])
def test_only_signoff_s_row_for_the_cell_at_the_corner_excuses_it(key, stands):
    assert pending.excuses(key, INVERTER, FRESH) is stands


@pytest.mark.parametrize("key, stands", [
    (f"aged:liberty:{INVERTER}/tt_aged_eol/present", True),
    (f"fresh:liberty:{INVERTER}/tt_aged_eol/present", False),
    (f"bogus:liberty:{INVERTER}/tt_aged_eol/present", False),
    (f"fresh:liberty:{INVERTER}/tt/present", False),
])
def test_only_the_aged_configuration_s_row_excuses_a_cell_left_out_of_the_aged_view(key, stands):
    assert pending.excuses(key, INVERTER, AGED) is stands


@pytest.mark.parametrize("name, code", [("bogus", 1), ("aged", 1), ("fresh", 0)])
def test_a_run_is_excused_only_by_the_fresh_configuration_s_row(tmp_path, capsys, name, code):
    """Design review S10: bogus:liberty:CELL/tt/present excused a cell left out of the fresh view."""
    release_path = small_release(tmp_path, [REFUSED])
    assert char(tmp_path, release_path, pending_file(tmp_path, f"{name}:liberty:{REFUSED}/tt/present")) == code
    assert (f"{REFUSED} is left out and is not on" in capsys.readouterr().err) is bool(code)


def test_the_record_keeps_the_counts_of_the_runs(tmp_path, capsys):
    release_path = small_release(tmp_path, [INVERTER, REFUSED])
    pending = pending_file(tmp_path, f"fresh:liberty:{REFUSED}/tt/present")
    record = tmp_path / "build" / "lib" / "fresh" / "run.tt.json"
    assert char(tmp_path, release_path, pending) == 0
    first = json.loads(record.read_text())
    assert first["runs"] > 1 and first["cached"] == 0 and first["failed"] == 0 and first["left_out"] == [REFUSED]
    assert char(tmp_path, release_path, pending) == 0
    second = json.loads(record.read_text())
    assert second["runs"] == second["cached"] == first["runs"]
    assert f"char: {first['runs']} runs in all, {first['runs']} from the cache, 0 failed" in capsys.readouterr().err


def test_make_stops_when_a_cell_is_left_out():
    # false stands in for a ucal char that left a cell out; -o install keeps make from touching .venv
    made = subprocess.run(["make", "-C", str(ROOT), "--no-print-directory", "-o", "install", "release", "UCAL=false"], capture_output=True, text=True)
    assert made.returncode != 0
    [line] = made.stdout.splitlines()
    assert line.startswith("false char ")


# every path that leaves a cell out removes its old file

def test_a_run_of_the_whole_release_removes_the_files_of_cells_it_no_longer_lists(small, tmp_path, shared_cache):
    build = build_with(tmp_path, shared_cache)
    dropped, other_corner = plant(build, "NAND2xp5_ASAP7_75t_R"), build / "lib" / "fresh" / "NAND2xp5_ASAP7_75t_R.ff.lib"
    other_corner.write_text(STALE)
    netlists = [build / "netlists" / "tt" / "NAND2xp5_ASAP7_75t_R.sp", build / "netlists" / "tt" / "operating_point" / "NAND2xp5_ASAP7_75t_R.sp"]
    for path in netlists:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(STALE)
    run.characterise(small, "fresh", "tt", build, cells=[INVERTER])
    assert dropped.exists() and all(path.exists() for path in netlists)
    run.characterise(small, "fresh", "tt", build)
    assert not dropped.exists() and other_corner.exists()
    assert not any(path.exists() for path in netlists) and (build / "netlists" / "tt" / f"{INVERTER}.sp").exists()
    assert (build / "lib" / "fresh" / f"{INVERTER}.tt.lib").exists()


def test_a_cell_the_kit_lacks_stops_the_run_before_anything_is_removed(small, tmp_path):
    build = tmp_path / "build"
    stale = plant(build)
    missing = dataclasses.replace(small, cells=[*small.cells, config.CellEntry(NOCELL, 0.72)])
    with pytest.raises(UcalError, match=f"{NOCELL}: no subcircuit of that name in .*the release names a cell the kit lacks"):
        run.characterise(missing, "fresh", "tt", build)
    assert stale.read_text() == STALE


# a run that cannot start removes nothing

def earlier_run(build):
    """The files of an earlier whole run of the inverter's fresh view."""
    folder = build / "lib" / "fresh"
    folder.mkdir(parents=True, exist_ok=True)
    planted = [folder / f"{INVERTER}.tt.lib", folder / f"{INVERTER}.tt.leakage.json", folder / "run.tt.json", folder / "misses.tt.txt"]
    for path in planted:
        path.write_text(STALE)
    return planted


def assert_kept(planted):
    assert all(path.read_text() == STALE for path in planted)


def refused_before_the_run(tmp_path, capsys, release_path, *options, names=()):
    planted = earlier_run(tmp_path / "build")
    code = char(tmp_path, release_path, ROOT / "signoff" / "pending", *options)
    err = capsys.readouterr().err
    assert code == 1
    assert err.count("\n") == 1 and err.startswith("ucal: ") and "Traceback" not in err, err
    for name in names:
        assert str(name) in err, err
    assert_kept(planted)
    return err


def test_an_unset_flow_home_removes_nothing(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("FLOW_HOME")
    refused_before_the_run(tmp_path, capsys, small_release(tmp_path, [INVERTER]), names=["FLOW_HOME"])


def test_a_missing_model_file_removes_nothing(tmp_path, capsys):
    release_path = small_release(tmp_path, [INVERTER])
    release_path.write_text(release_path.read_text().replace("7nm_TT.pm", "missing.pm"))
    refused_before_the_run(tmp_path, capsys, release_path, names=["missing.pm"])


def test_an_unreadable_model_file_removes_nothing(tmp_path, capsys, monkeypatch):
    # The tests run as root, who reads any file, so the refusal to open it is planted in the reader.
    real = open

    def opening(path, *args, **kwargs):
        if str(path).endswith("7nm_TT.pm"):
            raise PermissionError(errno.EACCES, os.strerror(errno.EACCES), str(path))
        return real(path, *args, **kwargs)

    monkeypatch.setattr(files, "open", opening, raising=False)
    refused_before_the_run(tmp_path, capsys, small_release(tmp_path, [INVERTER]), names=["7nm_TT.pm", os.strerror(errno.EACCES)])


@pytest.mark.parametrize("workers", ["0", "-1"])
def test_a_worker_count_below_one_removes_nothing(tmp_path, capsys, workers):
    refused_before_the_run(tmp_path, capsys, small_release(tmp_path, [INVERTER]), "--workers", workers, names=[workers])


def test_a_run_folder_that_cannot_be_written_removes_nothing_and_is_named(tmp_path, capsys, break_writes):
    break_writes(PermissionError(errno.EACCES, os.strerror(errno.EACCES)), ".spiceinit")
    err = refused_before_the_run(tmp_path, capsys, small_release(tmp_path, [INVERTER]), names=[tmp_path / "build" / "run" / "w0"])
    assert ".tmp" not in err


def test_a_cache_entry_that_is_a_folder_removes_nothing(tmp_path, capsys):
    entry = tmp_path / "build" / "cache" / "ab" / f"{'ab' * 32}.json"
    entry.mkdir(parents=True)
    refused_before_the_run(tmp_path, capsys, small_release(tmp_path, [INVERTER]), names=[entry])


def test_an_empty_slew_list_removes_nothing(tmp_path, capsys):
    release_path = small_release(tmp_path, [INVERTER])
    release_path.write_text(release_path.read_text().replace("slews_ps = [5, 40]", "slews_ps = []"))
    refused_before_the_run(tmp_path, capsys, release_path, names=[release_path, "slews_ps"])


def test_a_lef_without_the_cell_stops_the_run_before_anything_is_removed(small, tmp_path):
    """A readable LEF of another library would otherwise leave every cell out and remove every file."""
    lef = tmp_path / "empty_R.lef"
    lef.write_text("VERSION 5.8 ;\nEND LIBRARY\n")
    kit = dataclasses.replace(small.kit, lef=str(tmp_path / "empty_{flavour}.lef"))
    build = tmp_path / "build"
    stale = plant(build)
    with pytest.raises(UcalError, match=f"{lef}: no MACRO {INVERTER}"):
        run.characterise(dataclasses.replace(small, kit=kit), "fresh", "tt", build, cells=[INVERTER])
    assert stale.read_text() == STALE


def test_a_refused_cell_keeps_no_old_file(release, tmp_path):
    cell = "HAxp5_ASAP7_75t_R"
    two_outputs = dataclasses.replace(release, cells=[config.CellEntry(cell, 0.36)])
    build = tmp_path / "build"
    stale = plant(build, cell)
    left_out = run.characterise(two_outputs, "fresh", "tt", build)
    assert list(left_out) == [cell]
    assert not stale.exists()


def failing(monkeypatch, part):
    real = Pool.run

    def run_failing(self, jobs, progress=None):
        results = real(self, jobs, progress)
        for result in results:
            if part in result.job.name:
                result.values, result.error = None, "planted failure"
        return results

    monkeypatch.setattr(Pool, "run", run_failing)


@pytest.mark.parametrize("part, reason", [(".truth", "truth table: planted failure"), (".delay.", "A to Y when 1: planted failure"),
                                          (".leakage", "leakage: planted failure"), (".capacitance.", "capacitance of A")])
def test_a_failed_run_keeps_no_old_file(small, tmp_path, shared_cache, monkeypatch, part, reason):
    failing(monkeypatch, part)
    build = build_with(tmp_path, shared_cache)
    stale = plant(build)
    left_out = run.characterise(small, "fresh", "tt", build, cells=[INVERTER])
    assert reason in left_out[INVERTER][0]
    assert not stale.exists()


def test_a_file_over_the_limit_is_not_kept(small, tmp_path, shared_cache, monkeypatch):
    monkeypatch.setattr(check, "SIZE_LIMIT_BYTES", 1000)
    build = build_with(tmp_path, shared_cache)
    stale = plant(build)
    left_out = run.characterise(small, "fresh", "tt", build, cells=[INVERTER])
    assert "is over the limit" in left_out[INVERTER][0]
    assert not stale.exists()
    assert sorted(path.name for path in stale.parent.iterdir()) == ["misses.tt.txt"]


# the writer

def small_library():
    return parse_text((CASES / "liberty" / "small.lib").read_text())


@pytest.mark.parametrize("name", ["cell.lib", "cell.lib.gz"])
@pytest.mark.parametrize("error", [OSError(errno.ENOSPC, os.strerror(errno.ENOSPC)), KeyboardInterrupt()])
def test_a_write_that_fails_part_way_keeps_the_old_file(tmp_path, break_writes, name, error):
    old = tmp_path / name
    old.write_bytes(b"old")
    break_writes(error)
    with pytest.raises(UcalError if isinstance(error, OSError) else KeyboardInterrupt) as caught:
        write_file(small_library(), old)
    if isinstance(error, OSError):
        assert str(caught.value) == f"{old}: cannot write (No space left on device)"
    assert old.read_bytes() == b"old"
    assert [path.name for path in tmp_path.iterdir()] == [name]


def test_a_write_to_a_new_name_that_fails_leaves_no_file(tmp_path, break_writes):
    break_writes(OSError(errno.ENOSPC, os.strerror(errno.ENOSPC)))
    with pytest.raises(files.Unwritable):
        write_file(small_library(), tmp_path / "cell.lib")
    assert list(tmp_path.iterdir()) == []


def test_gzip_and_plain_files_read_back_the_same_and_repeat_byte_for_byte(tmp_path):
    library = small_library()
    for folder in ("one", "two"):
        (tmp_path / folder).mkdir()
        for name in ("cell.lib", "cell.lib.gz"):
            write_file(library, tmp_path / folder / name, "banner")
    assert (tmp_path / "one" / "cell.lib.gz").read_bytes() == (tmp_path / "two" / "cell.lib.gz").read_bytes()
    assert gzip.decompress((tmp_path / "one" / "cell.lib.gz").read_bytes()) == (tmp_path / "one" / "cell.lib").read_bytes()
    # the gzip header names the file it unpacks to, and not the temporary one it was written under
    packed = (tmp_path / "one" / "cell.lib.gz").read_bytes()
    assert packed[10:packed.index(b"\0", 10)] == b"cell.lib"
    assert parse_file(tmp_path / "one" / "cell.lib.gz") == parse_file(tmp_path / "one" / "cell.lib")


def test_a_written_file_takes_the_mode_of_the_umask(tmp_path):
    mask = os.umask(0o027)
    try:
        write_file(small_library(), tmp_path / "cell.lib")
    finally:
        os.umask(mask)
    assert (tmp_path / "cell.lib").stat().st_mode & 0o777 == 0o640


# a killed run resumes from the cache

class StopAfter:
    """Ctrl-C, as the pool sees it, after a fixed count of runs."""

    def __init__(self, count):
        self.count, self.seen = count, 0

    def __call__(self, done, total, result):
        self.seen += 1
        if self.seen == self.count:
            raise KeyboardInterrupt


def test_a_killed_run_resumes_from_the_cache_with_the_same_files(small, tmp_path):
    straight, resumed = tmp_path / "straight", tmp_path / "resumed"
    assert run.characterise(small, "fresh", "tt", straight, cells=[INVERTER]) == {}

    stale = plant(resumed)
    with pytest.raises(KeyboardInterrupt):
        run.characterise(small, "fresh", "tt", resumed, cells=[INVERTER], progress=StopAfter(4))
    assert not stale.exists()
    entries = sorted((resumed / "cache").rglob("*"))
    assert not [path for path in entries if path.suffix == ".tmp"]
    stored = [json.loads(path.read_text()) for path in entries if path.suffix == ".json"]
    assert len(stored) >= 4

    counts = run.Progress(stream=open(os.devnull, "w"))
    assert run.characterise(small, "fresh", "tt", resumed, cells=[INVERTER], progress=counts) == {}
    assert counts.cached == len(stored) and counts.jobs > counts.cached
    for name in (f"{INVERTER}.tt.lib", "misses.tt.txt"):
        assert (resumed / "lib" / "fresh" / name).read_bytes() == (straight / "lib" / "fresh" / name).read_bytes()


def test_ctrl_c_kills_the_ngspice_runs_still_going(tmp_path, monkeypatch):
    started = []
    real = subprocess.Popen

    def recording(*args, **kwargs):
        process = real(*args, **kwargs)
        if "-b" in process.args:
            started.append(process)
        return process

    monkeypatch.setattr(subprocess, "Popen", recording)
    short = Job("rc.short", (CASES / "spice" / "rc.sp").read_text().replace("@R@", "1000"), ["delay", "final"])
    # 1 ms in 1 fs steps, which would run for hours
    endless = Job("rc.endless", short.deck.replace(".tran", ".tran 1f 1m\n*"), ["delay", "final"])
    pool = Pool(tmp_path / "run", tmp_path / "cache")
    with pytest.raises(KeyboardInterrupt):
        pool.run([endless, short], StopAfter(1))
    assert len(started) == 2
    assert all(process.poll() is not None for process in started)
    codes = {process.args[-1]: process.returncode for process in started}
    assert codes == {"rc.short.sp": 0, "rc.endless.sp": -signal.SIGKILL}
    assert [entry["job"] for entry in map(json.loads, map(Path.read_text, (tmp_path / "cache").rglob("*.json")))] == ["rc.short"]


# progress

def result(job, cached=False, error=None):
    folder = Path("build/run/w0")
    ran = (None, None) if cached else (folder / f"{job}.sp", folder / f"{job}.log")
    return Result(Job(job, "", ["delay"]), None if error else {"delay": 1.0}, error, cached, *ran)


class Clock:
    def __init__(self, *times):
        self.times = list(times)

    def __call__(self):
        return self.times.pop(0)


def test_progress_shows_a_line_at_most_once_a_second_and_a_last_line(capsys):
    progress = run.Progress("char", clock=Clock(0.0, 0.5, 0.999, 1.0, 1.999, 2.0, 2.5))
    progress(1, 4, result(f"{INVERTER}.fresh.truth", cached=True))
    progress(2, 4, result(f"{INVERTER}.fresh.delay.A", error=f"{INVERTER}.fresh.delay.A failed: measure delay missing"))
    progress(3, 4, result(f"{NOCELL}.fresh.delay.A"))
    progress(4, 4, result(f"{NOCELL}.fresh.delay.B", cached=True))
    progress(1, 2, result(f"{INVERTER}.fresh.leakage.0"))
    progress(2, 2, result(f"{INVERTER}.fresh.leakage.1", cached=True))
    progress.finish()
    assert capsys.readouterr().err.splitlines() == [
        f"char: {INVERTER}.fresh.delay.A failed: measure delay missing; see build/run/w0/{INVERTER}.fresh.delay.A.sp and "
        f"build/run/w0/{INVERTER}.fresh.delay.A.log",
        f"char: 3 of 4 runs, 1 from the cache, 1 failed; last {NOCELL}",
        f"char: 1 of 2 runs, 0 from the cache, 0 failed; last {INVERTER}",
        "char: 6 runs in all, 3 from the cache, 1 failed",
    ]
    assert (progress.jobs, progress.cached, progress.failed) == (6, 3, 1)


# reasons that a rerun repeats

def test_a_failed_run_gives_the_same_reason_on_every_run_and_holds_no_path(small, tmp_path, monkeypatch):
    """One delay deck of the inverter has a measure that never triggers. Two builds in other folders, on two workers
    and on one, write the same reason, which names the run and no folder, and a rerun takes the failure from the cache."""
    real = decks.delay_job

    def losing(setup, arc, slew, load, *rest):
        job = real(setup, arc, slew, load, *rest)
        if slew == 40e-12 and load == small.loads_ff(small.cells[0])[-1] * 1e-15:
            before, _, after = job.deck.partition(".meas tran delay_fall trig v(a) val=")
            job.deck = before + ".meas tran delay_fall trig v(a) val=7" + after[after.index(" "):]
        return job

    monkeypatch.setattr(decks, "delay_job", losing)
    texts = []
    for build, workers in ((tmp_path / "one" / "build", 2), (tmp_path / "other" / "build", 1)):
        left_out = run.characterise(small, "fresh", "tt", build, workers=workers, cells=[INVERTER])
        assert list(left_out) == [INVERTER]
        texts.append((build / "lib" / "fresh" / "misses.tt.txt").read_text())
    assert texts[0] == texts[1]
    assert "measure delay_fall failed" in texts[0] and "/" not in texts[0]

    counts = run.Progress(stream=open(os.devnull, "w"))
    run.characterise(small, "fresh", "tt", tmp_path / "one" / "build", cells=[INVERTER], progress=counts)
    assert counts.cached == counts.jobs and counts.failed == 1
    assert (tmp_path / "one" / "build" / "lib" / "fresh" / "misses.tt.txt").read_text() == texts[0]


def test_an_edited_cache_entry_is_run_again_and_the_file_stays_right(small, tmp_path):
    """A delay in a cache entry raised from 18 ps to 99 ps is not used: the entry fails its digest and runs again."""
    build = tmp_path / "build"
    assert run.characterise(small, "fresh", "tt", build, cells=[INVERTER]) == {}
    written = (build / "lib" / "fresh" / f"{INVERTER}.tt.lib").read_bytes()
    entry = next(path for path in sorted((build / "cache").rglob("*.json")) if ".delay." in json.loads(path.read_text())["job"])
    data = json.loads(entry.read_text())
    data["values"]["delay_rise"] = 9.9e-11
    entry.write_text(json.dumps(data, indent=1))

    counts = run.Progress(stream=open(os.devnull, "w"))
    assert run.characterise(small, "fresh", "tt", build, cells=[INVERTER], progress=counts) == {}
    assert counts.jobs - counts.cached == 1
    assert (build / "lib" / "fresh" / f"{INVERTER}.tt.lib").read_bytes() == written


def test_make_gives_signoff_the_worker_count_of_the_characterisation():
    # -o release keeps make from building; -n prints the commands of the signoff target
    made = subprocess.run(["make", "-C", str(ROOT), "--no-print-directory", "-n", "-o", "release", "signoff", "WORKERS=3"],
                          capture_output=True, text=True)
    assert made.returncode == 0, made.stderr
    assert made.stdout.splitlines() == ["signoff run -j 3 signoff/fresh.toml", "signoff run -j 3 signoff/aged.toml"]
