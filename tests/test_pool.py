import json
import math
import os
import shutil
from pathlib import Path

import pytest

from ucal.errors import UcalError
from ucal.spice import pool as pool_module
from ucal.spice.cache import Cache, expand, job_key
from ucal.spice.pool import Job, Pool, ngspice_version, read_log

CASES = Path(__file__).parent / "cases" / "spice"
OSDI = Path(os.environ["PDK_ROOT"]) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"


def case(name, **fields):
    text = (CASES / name).read_text()
    for field, value in fields.items():
        text = text.replace(f"@{field.upper()}@", str(value))
    return text


def rc_job(name, ohms=1000):
    return Job(name, case("rc.sp", r=ohms), ["delay", "final"])


def rc_delay(ohms):
    # 1 pF load, 1 ps input edge centred 100.5 ps after time zero
    return ohms * 1e-12 * math.log(2)


def divider_job(name, folder=CASES):
    return Job(name, case("divider.sp", cases=folder), ["v(out)"])


def entries(cache):
    return sorted(Path(cache).rglob("*.json"))


@pytest.fixture
def pool(tmp_path):
    return Pool(tmp_path / "run", tmp_path / "cache")


# cache behaviour

def test_second_run_is_a_cache_hit(pool, tmp_path):
    [first] = pool.run([rc_job("rc.hit")])
    assert first.error is None
    assert not first.cached
    assert first.values["delay"] == pytest.approx(rc_delay(1000), rel=0.01)
    assert first.log_path.is_file()
    assert len(entries(tmp_path / "cache")) == 1

    first.log_path.unlink()
    [second] = pool.run([rc_job("rc.hit")])
    assert second.cached
    assert second.values == first.values
    assert (second.deck_path, second.log_path) == (None, None)
    assert not first.log_path.exists()


def test_entry_is_stored_by_key(pool, tmp_path):
    [result] = pool.run([rc_job("rc.entry")])
    [path] = entries(tmp_path / "cache")
    assert path.parent.name == path.stem[:2]
    assert len(path.stem) == 64
    assert json.loads(path.read_text())["values"] == result.values
    assert not [name for name in path.parent.iterdir() if name.suffix != ".json"]


def test_same_deck_under_another_name_is_a_hit(pool):
    pool.run([rc_job("rc.one")])
    [result] = pool.run([rc_job("rc.two")])
    assert result.cached


def test_changed_deck_is_a_miss(pool):
    [low, high] = pool.run([rc_job("rc.low", 1000), rc_job("rc.high", 2000)])
    assert not low.cached and not high.cached
    assert high.values["delay"] == pytest.approx(2 * low.values["delay"], rel=0.01)


@pytest.mark.parametrize("edited", ["divider.inc", "parts/lower.inc"])
def test_change_in_included_file_is_a_miss(pool, tmp_path, edited):
    folder = tmp_path / "netlists"
    shutil.copytree(CASES, folder)
    [before] = pool.run([divider_job("divider", folder)])
    assert before.values["v(out)"] == pytest.approx(0.5)
    [again] = pool.run([divider_job("divider", folder)])
    assert again.cached

    # one resistor in the included file goes from 1k to 3k
    path = folder / edited
    text = path.read_text()
    assert text.count(" 1k\n") == 1
    path.write_text(text.replace(" 1k\n", " 3k\n"))

    [after] = pool.run([divider_job("divider", folder)])
    assert not after.cached
    expected = 0.75 if edited.startswith("parts") else 0.25
    assert after.values["v(out)"] == pytest.approx(expected)
    assert len(entries(tmp_path / "cache")) == 2


@pytest.mark.parametrize("garbage", [
    b"\x00\xff\xfe garbage \x80",
    b'{"key": "',
    b"[1, 2, 3]",
    b'{"key": "0000", "job": "rc.corrupt", "values": {"delay": 1.0, "final": 1.0}}',
    b'{"key": "@KEY@", "job": "rc.corrupt", "values": {"delay": "soon", "final": 1.0}}',
    b'{"key": "@KEY@", "job": "rc.corrupt", "values": {"delay": NaN, "final": 1.0}}',
    b'{"key": "@KEY@", "job": "rc.corrupt", "values": [1.0]}',
    b"",
])
def test_corrupt_entry_is_removed_and_rerun(pool, tmp_path, garbage):
    [good] = pool.run([rc_job("rc.corrupt")])
    [path] = entries(tmp_path / "cache")
    path.write_bytes(garbage.replace(b"@KEY@", path.stem.encode()))

    [result] = pool.run([rc_job("rc.corrupt")])
    assert result.error is None
    assert not result.cached
    assert result.values == good.values
    assert json.loads(path.read_text())["values"] == good.values


@pytest.mark.parametrize("field, edit", [
    ("values", lambda values: {**values, "delay": values["delay"] * 5.465}),
    ("values", lambda values: {**values, "spare": 1.0}),
    ("job", lambda job: "rc.other"),
])
def test_an_entry_whose_values_were_edited_is_dropped_and_rerun(pool, tmp_path, field, edit):
    [good] = pool.run([rc_job("rc.edited")])
    [path] = entries(tmp_path / "cache")
    entry = json.loads(path.read_text())
    entry[field] = edit(entry[field])
    path.write_text(json.dumps(entry, indent=1))

    [result] = pool.run([rc_job("rc.edited")])
    assert not result.cached
    assert result.values == good.values
    assert json.loads(path.read_text())["values"] == good.values


def test_a_failure_whose_reason_was_edited_is_dropped_and_rerun(pool, tmp_path):
    job = Job("rc.never", case("never.sp"), ["delay"])
    [failed] = pool.run([job])
    [path] = entries(tmp_path / "cache")
    entry = json.loads(path.read_text())
    entry["failed"] = "rc.never failed: nothing at all"
    path.write_text(json.dumps(entry, indent=1))

    [again] = pool.run([job])
    assert not again.cached and again.error == failed.error


def test_a_cache_entry_that_is_a_folder_stops_the_pool_before_any_run(pool, tmp_path):
    folder = tmp_path / "cache" / "ab" / f"{'ab' * 32}.json"
    folder.mkdir(parents=True)
    with pytest.raises(UcalError, match=f"{folder}: a cache entry that is not a file"):
        pool.prepare()


def test_entry_without_a_requested_measure_is_rerun(pool):
    pool.run([Job("rc.part", case("rc.sp", r=1000), ["delay"])])
    [result] = pool.run([rc_job("rc.part")])
    assert not result.cached
    assert set(result.values) == {"delay", "final"}


def test_key_covers_osdi_spiceinit_and_version(tmp_path):
    deck = case("rc.sp", r=1000)
    base = job_key(deck, tmp_path, [b"osdi"], "set num_threads=1\n", "ngspice-45")
    assert job_key(deck, tmp_path, [b"osdi"], "set num_threads=1\n", "ngspice-45") == base
    assert job_key(deck, tmp_path, [b"osdj"], "set num_threads=1\n", "ngspice-45") != base
    assert job_key(deck, tmp_path, [b"osdi", b""], "set num_threads=1\n", "ngspice-45") != base
    assert job_key(deck, tmp_path, [b"osdi"], "set num_threads=2\n", "ngspice-45") != base
    assert job_key(deck, tmp_path, [b"osdi"], "set num_threads=1\n", "ngspice-46") != base
    options = deck.replace(".tran", ".option reltol=1e-4\n.tran")
    assert job_key(options, tmp_path, [b"osdi"], "set num_threads=1\n", "ngspice-45") != base


def test_expand_resolves_relative_and_library_includes(tmp_path):
    (tmp_path / "sub").mkdir()
    (tmp_path / "sub" / "models.lib").write_text(".lib tt\n.model rtt r\n.endl\n")
    (tmp_path / "sub" / "top.inc").write_text('.lib "models.lib" tt\nrtop a b 1k\n')
    text = expand(f".include {tmp_path / 'sub' / 'top.inc'}\n.end\n", tmp_path)
    assert ".model rtt r" in text
    assert "rtop a b 1k" in text
    assert ".lib tt" in text
    assert str(tmp_path) not in text

    # the expansion holds contents, never the file names
    shutil.copytree(tmp_path / "sub", tmp_path / "moved")
    assert expand(f".inc '{tmp_path / 'moved' / 'top.inc'}'\n.end\n", tmp_path) == text


def test_expand_refuses_a_loop_and_a_missing_file(tmp_path):
    (tmp_path / "loop.inc").write_text(".include loop.inc\n")
    with pytest.raises(UcalError, match="includes itself"):
        expand(".include loop.inc\n", tmp_path)
    with pytest.raises(UcalError, match="absent.inc"):
        expand(".include absent.inc\n", tmp_path)
    with pytest.raises(UcalError, match="unterminated"):
        expand('.include "absent.inc\n', tmp_path)


def test_cache_load_without_entry(tmp_path):
    assert Cache(tmp_path).load("ab" * 32) is None


# failed runs

def assert_failed(result, *words):
    """A run that failed now: its error names the job and no path, and where() names its deck."""
    assert result.values is None
    assert not result.cached
    assert result.job.name in result.error
    assert str(result.deck_path.parent) not in result.error
    assert str(result.deck_path) in result.where()
    for word in words:
        assert word in result.error


def assert_failed_from_the_cache(pool, job, first):
    """A rerun of a failed job reports the same error from the cache, and runs nothing."""
    for path in (first.deck_path, first.log_path):
        if path is not None:
            path.unlink()
    [again] = pool.run([job])
    assert again.values is None and again.cached
    assert again.error == first.error
    assert again.where() == "from the cache"
    assert not first.deck_path.exists()


def test_a_missing_measure_fails_and_is_run_again(pool, tmp_path):
    """A measure that is not in the log at all may come from a log cut short, so the failure is not kept."""
    job = Job("rc.missing", case("rc.sp", r=1000), ["delay", "absent"])
    [result] = pool.run([job])
    assert_failed(result, "measure absent missing")
    assert str(result.log_path) in result.where()
    assert entries(tmp_path / "cache") == []
    [again] = pool.run([job])
    assert not again.cached and again.error == result.error


def test_a_cached_failure_is_not_taken_for_a_job_that_wants_other_measures(pool, tmp_path):
    [failed] = pool.run([Job("rc.half", case("half.sp"), ["delay", "final"])])
    assert "measure delay failed" in failed.error and len(entries(tmp_path / "cache")) == 1
    [result] = pool.run([Job("rc.half.final", case("half.sp"), ["final"], parts_judged=True)])
    assert result.error is None and not result.cached


def test_failed_measure_fails(pool, tmp_path):
    job = Job("rc.never", case("never.sp"), ["delay"])
    [result] = pool.run([job])
    assert_failed(result, "measure delay failed")
    assert_failed_from_the_cache(pool, job, result)


def test_bad_line_fails_and_is_run_again(pool, tmp_path):
    job = Job("divider.bad", case("bad_line.sp"), ["v(out)"])
    [result] = pool.run([job])
    assert_failed(result, "exit code 1", "qbroken")
    assert entries(tmp_path / "cache") == []


def test_unknown_command_fails_despite_exit_code_zero(pool, tmp_path):
    [result] = pool.run([Job("divider.command", case("unknown_command.sp"), ["v(out)"])])
    assert_failed(result, "nocommand")
    assert "exit code" not in result.error


def test_a_deck_whose_parts_are_judged_by_its_measures_passes_an_error_line(pool, tmp_path):
    [result] = pool.run([Job("divider.parts", case("unknown_command.sp"), ["v(out)"], parts_judged=True)])
    assert result.error is None and result.values["v(out)"] == pytest.approx(0.5)
    assert len(entries(tmp_path / "cache")) == 1


def test_a_deck_whose_parts_are_judged_still_fails_on_a_missing_measure_or_exit_code(pool, tmp_path):
    missing, broken = pool.run([Job("divider.parts.missing", case("unknown_command.sp"), ["v(in)", "v(out)"], parts_judged=True),
                                Job("divider.parts.bad", case("bad_line.sp"), ["v(out)"], parts_judged=True)])
    assert_failed(missing, "measure v(in) missing")
    assert_failed(broken, "exit code 1")


def test_missing_include_fails_and_is_not_cached(pool, tmp_path):
    [result] = pool.run([Job("divider.absent", case("missing_include.sp", cases=CASES), ["v(out)"])])
    assert_failed(result, "absent.inc")
    assert result.deck_path.read_text() == case("missing_include.sp", cases=CASES)
    assert result.log_path is None
    assert entries(tmp_path / "cache") == []


def test_a_run_killed_from_outside_is_not_cached(pool, tmp_path, monkeypatch):
    monkeypatch.setattr(Pool, "_ngspice", lambda self, deck, log: (log.write_text("killed\n"), -9)[1])
    [result] = pool.run([rc_job("rc.killed")])
    assert_failed(result, "exit code -9")
    assert entries(tmp_path / "cache") == []


def test_a_run_past_the_cpu_ceiling_fails_and_the_failure_is_cached(pool, tmp_path, monkeypatch):
    monkeypatch.setattr(pool_module, "CPU_SECONDS", 1)
    job = Job("endless", case("endless.sp"), ["never"])
    [result] = pool.run([job])
    assert_failed(result, "ngspice stopped at the ceiling of 1 s of CPU time")
    assert len(entries(tmp_path / "cache")) == 1
    assert_failed_from_the_cache(pool, job, result)


def test_a_failure_at_a_lower_ceiling_runs_again_under_a_higher_one(pool, tmp_path, monkeypatch):
    monkeypatch.setattr(pool_module, "CPU_SECONDS", 1)
    job = Job("endless", case("endless.sp"), ["never"])
    pool.run([job])
    monkeypatch.setattr(pool_module, "CPU_SECONDS", 2)
    [again] = Pool(tmp_path / "run", tmp_path / "cache").run([job])
    assert not again.cached and "ceiling of 2 s" in again.error

    # and a failure at the higher ceiling stands under the lower one
    monkeypatch.setattr(pool_module, "CPU_SECONDS", 1)
    [lower] = Pool(tmp_path / "run", tmp_path / "cache").run([job])
    assert lower.cached and "ceiling of 2 s" in lower.error


@pytest.mark.parametrize("cached", [False, True])
def test_a_group_stops_once_one_of_its_runs_reaches_the_ceiling(tmp_path, monkeypatch, cached):
    """The second deck of the group is never started; a ceiling failure from the cache stops the group too."""
    monkeypatch.setattr(pool_module, "CPU_SECONDS", 1)
    jobs = [Job("endless", case("endless.sp"), ["never"], group="cell"), Job("rc.after", case("rc.sp", r=1000), ["delay", "final"], group="cell"),
            Job("rc.other", case("rc.sp", r=2000), ["delay", "final"], group="other")]
    if cached:
        Pool(tmp_path / "run", tmp_path / "cache", workers=1).run(jobs[:1])
    stalled, after, other = Pool(tmp_path / "run", tmp_path / "cache", workers=1).run(jobs)
    assert "ceiling" in stalled.error and stalled.cached is cached
    assert after.error == "rc.after: not run, because endless of its cell reached the CPU ceiling" and after.deck_path is None
    assert other.error is None
    assert len(entries(tmp_path / "cache")) == 2


def test_a_cache_that_cannot_be_written_stops_the_pool_before_any_run(pool, tmp_path, break_writes):
    break_writes(PermissionError(13, "Permission denied"), ".probe")
    with pytest.raises(UcalError, match=f"{tmp_path / 'cache'}: cannot write in the cache"):
        pool.prepare()


def test_an_operating_point_that_fails_is_flagged_here_and_from_the_cache(pool):
    job = Job("stuck", case("no_operating_point.sp"), ["final"])
    [result] = pool.run([job])
    assert_failed(result)
    assert result.no_operating_point
    [again] = pool.run([job])
    assert again.cached and again.no_operating_point


def test_another_failure_is_not_flagged_as_an_operating_point(pool):
    [result] = pool.run([Job("rc.never", case("never.sp"), ["delay"])])
    assert result.error is not None and not result.no_operating_point


def test_retries_are_counted(tmp_path):
    pool = Pool(tmp_path / "run", tmp_path / "cache", retries=2)
    [result] = pool.run([Job("divider.retry", case("bad_line.sp"), ["v(out)"])])
    assert_failed(result, "in 3 runs")


def test_failed_job_does_not_stop_the_others(pool):
    results = pool.run([Job("divider.bad", case("bad_line.sp"), ["v(out)"]), rc_job("rc.good")])
    assert results[0].values is None
    assert results[1].values["delay"] == pytest.approx(rc_delay(1000), rel=0.01)


# log reading

def test_log_values_and_warnings():
    log = (
        "Warning: Model issue on line 99 :\n"
        "unrecognized parameter (version) - ignored\n"
        "tpd                 =  2.803150e-11 targ=  1.1e-10 trig=  8.2e-11\n"
        "v(y) = 7.000000e-01\n"
    )
    values, problems = read_log(log, ["tpd", "v(y)"])
    assert problems == []
    assert values == {"tpd": 2.80315e-11, "v(y)": 0.7}


@pytest.mark.parametrize("log, words", [
    ("tpd failed!\n", "tpd failed"),
    ("Error: measure  tpd  trig : out of interval\n", "Error: measure"),
    ("tpd = nan\n", "not a finite number"),
    ("tpd = inf\n", "not a finite number"),
    ("tpd = later\n", "not a finite number"),
    ("tpd = 1e-11\ntpd = 2e-11\n", "different values"),
    ("tpd = 2e-11\ntpd = 1e-11\n", "different values"),
    ("tpd = 1e-11\nError on line 3 or its substitute:\n", "Error on line 3"),
    ("tpd = 1e-11\ndoAnalyses: TRAN:  Timestep too small\n", "Timestep too small"),
    ("Warning: singular matrix:  check node out\ntpd = 1e-11\nError: The operating point could not be simulated successfully.\n",
     "could not be simulated"),
    ("tpd = 1e-11\ntran simulation(s) aborted\n", "aborted"),
    ("tpd = 1e-11\nUnable to open input file\n", "Unable to open"),
    ("tpd = 1e-11\nWarning: 'c1 out' is not a valid capacitor instance line, ignored!\n", "not a valid"),
    ("tpdx = 1e-11\n", "tpd missing"),
    ("", "tpd missing"),
])
def test_log_problems(log, words):
    values, problems = read_log(log, ["tpd"])
    assert any(words in problem for problem in problems)


def test_a_singular_matrix_that_ngspice_gets_past_is_accepted():
    values, problems = read_log("Warning: singular matrix:  check node out\nNote: Dynamic gmin stepping completed\ntpd = 1e-11\n", ["tpd"])
    assert (values, problems) == ({"tpd": 1e-11}, [])


def test_log_repeated_value_is_accepted():
    values, problems = read_log("tpd = 1e-11\ntpd = 1e-11\n", ["tpd"])
    assert (values, problems) == ({"tpd": 1e-11}, [])


# workers

def test_two_jobs_use_two_folders(pool, tmp_path):
    results = pool.run([rc_job("rc.a", 1000), rc_job("rc.b", 2000)])
    folders = {result.deck_path.parent for result in results}
    assert folders == {tmp_path / "run" / "w0", tmp_path / "run" / "w1"}
    for result in results:
        assert result.log_path.parent == result.deck_path.parent
        assert result.deck_path.name == f"{result.job.name}.sp"
        assert result.log_path.name == f"{result.job.name}.log"


@pytest.mark.parametrize("order", [[3000, 1000, 5000, 2000, 4000], [1000, 2000, 3000, 4000, 5000],
                                   [5000, 4000, 3000, 2000, 1000]])
def test_results_follow_job_order(pool, order):
    jobs = [rc_job(f"rc.{ohms}", ohms) for ohms in order]
    seen = []
    results = pool.run(jobs, progress=lambda done, total, result: seen.append((done, total)))
    assert [result.job for result in results] == jobs
    for ohms, result in zip(order, results):
        assert result.values["delay"] == pytest.approx(rc_delay(ohms), rel=0.01)
    assert seen == [(done, len(jobs)) for done in range(1, len(jobs) + 1)]


def test_worker_setup(tmp_path):
    pool = Pool(tmp_path / "run", tmp_path / "cache", workers=3, osdi=[OSDI])
    pool.run([rc_job("rc.setup")])
    for index in range(3):
        lines = (tmp_path / "run" / f"w{index}" / ".spiceinit").read_text().splitlines()
        assert lines == ["set num_threads=1", "set ng_nomodcheck", "optran 1 1 1 0 10u 0", f"osdi {OSDI.resolve()}"]


def test_runs_without_home(tmp_path, monkeypatch):
    monkeypatch.delenv("HOME", raising=False)
    [result] = Pool(tmp_path / "run", tmp_path / "cache").run([rc_job("rc.nohome")])
    assert result.error is None


def test_runs_with_empty_home(tmp_path, monkeypatch):
    (tmp_path / "home").mkdir()
    monkeypatch.setenv("HOME", str(tmp_path / "home"))
    [result] = Pool(tmp_path / "run", tmp_path / "cache").run([rc_job("rc.emptyhome")])
    assert result.error is None


def test_ngspice_version():
    assert "ngspice" in ngspice_version()
    assert ngspice_version() is ngspice_version()
    with pytest.raises(UcalError, match="nokit-ngspice"):
        ngspice_version("nokit-ngspice")


# refused setups and jobs

@pytest.mark.parametrize("arguments", [
    {"workers": 0}, {"workers": 1.5}, {"workers": True}, {"retries": -1}, {"retries": 0.5},
    {"osdi": [Path("nokit.osdi")]},
])
def test_bad_pool_arguments(tmp_path, arguments):
    with pytest.raises(UcalError):
        Pool(tmp_path / "run", tmp_path / "cache", **arguments)


def test_one_worker_is_enough(tmp_path):
    pool = Pool(tmp_path / "run", tmp_path / "cache", workers=1)
    results = pool.run([rc_job("rc.x", 1000), rc_job("rc.y", 2000)])
    assert {result.deck_path.parent.name for result in results} == {"w0"}


@pytest.mark.parametrize("jobs, words", [
    ([rc_job("rc.same"), rc_job("rc.same", 2000)], "used twice"),
    ([rc_job("../escape")], "safe file name"),
    ([rc_job(".spiceinit")], "safe file name"),
    ([rc_job("")], "safe file name"),
    ([Job("rc.noend", case("rc.sp", r=1000).replace(".end", ""), ["delay"])], ".end"),
    ([Job("rc.nomeasure", case("rc.sp", r=1000), [])], "no measures"),
    ([Job("rc.upper", case("rc.sp", r=1000), ["Delay"])], "lower case"),
])
def test_bad_jobs_are_refused_before_any_run(pool, tmp_path, jobs, words):
    with pytest.raises(UcalError, match=words):
        pool.run([rc_job("rc.fine")] + jobs)
    assert not (tmp_path / "run").exists()


def test_no_jobs(pool):
    assert pool.run([]) == []
