"""ngspice batch runs on a few worker threads, with results cached by content."""

from __future__ import annotations

import functools
import math
import os
import queue
import re
import resource
import signal
import subprocess
import threading
from dataclasses import dataclass
from pathlib import Path

from ucal.errors import UcalError
from ucal.files import Unwritable, lock_descriptors, make_folder, write_text
from ucal.spice.cache import Cache, job_key

_NAME = re.compile(r"^[A-Za-z0-9][A-Za-z0-9._+-]*$")
_MEASURE = re.compile(r"^[^\sA-Z=]+$")
_VALUE = re.compile(r"^\s*([^\s=]+)\s*=\s*(\S+)")
_FAILED = re.compile(r"^\s*(?:([^\s=]+)\s+failed!|error:\s*measure\s+([^\s:]+))", re.IGNORECASE)
# ngspice's last word when Newton, gmin and source stepping all failed
_NO_OPERATING_POINT = re.compile(r"^\s*error: the operating point could not be simulated", re.IGNORECASE | re.MULTILINE)
# Failures that the deck itself decides, which a rerun would repeat, and which the cache keeps. Any other failure (a
# log cut short, a file or library that did not load) may come from the run's surroundings, so it is run again.
_DECK_BOUND = re.compile(r"^\s*error: the operating point could not be simulated|timestep too small"
                         r"|^\s*\S+\s+failed!|^\s*error:\s*measure", re.IGNORECASE | re.MULTILINE)
# A ceiling on the CPU time of every ngspice run, which only ever turns a run that never ends into a failed one. The
# slowest runs seen are the kit sweep's leakage decks of nine-input cells (185 s), and a release deck takes under 2 s.
CPU_SECONDS = 1800
# A singular matrix is not listed: ngspice warns of one and then reorders or steps gmin, and a solve that still
# fails ends in an error line.
_ERRORS = re.compile(
    r"^\s*error\b|timestep too small|simulation\(s\) aborted"
    r"|unable to open input file|no such command|is not a valid .*line",
    re.IGNORECASE,
)


@dataclass
class Job:
    name: str
    deck: str
    measures: list[str]
    # A deck that solves many parts in one run, each with a measure that says whether it ran, keeps going past an
    # ngspice error in one part; its log's error lines are then left to those measures to judge.
    parts_judged: bool = False
    # Jobs of one group (a cell in one view) are not started once one of them has reached the CPU ceiling, because a
    # netlist that hangs in one deck tends to hang in the rest.
    group: str | None = None


@dataclass
class Result:
    """A job's values, or its error. The error names the job and what went wrong, and no path, so that it reads the
    same on every rerun and from the cache; where() gives the deck and log of a run that happened now."""

    job: Job
    values: dict[str, float] | None
    error: str | None
    cached: bool
    deck_path: Path | None
    log_path: Path | None
    no_operating_point: bool = False  # a failure of the deck's operating point, which a start may get past

    def where(self) -> str:
        if self.cached:
            return "from the cache"
        files = [str(path) for path in (self.deck_path, self.log_path) if path is not None]
        return f"see {' and '.join(files)}" if files else "no deck was written"


def _environment() -> dict[str, str]:
    # A .spiceinit in HOME is read whenever the run folder lacks one, so HOME is dropped.
    environment = dict(os.environ)
    environment.pop("HOME", None)
    return environment


@functools.cache
def ngspice_version(ngspice: str = "ngspice") -> str:
    try:
        run = subprocess.run([ngspice, "-v"], stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                             stderr=subprocess.STDOUT, env=_environment(), text=True)
    except OSError as error:
        raise UcalError(f"cannot run {ngspice}: {error.strerror}") from None
    if run.returncode != 0 or not run.stdout.strip():
        raise UcalError(f"{ngspice} -v exited with {run.returncode}: {run.stdout.strip()[:200]}")
    return run.stdout


def read_log(text: str, measures: list[str], errors: bool = True) -> tuple[dict[str, float], list[str]]:
    """Measured values and the problems found in an ngspice log; with errors False, error lines are not problems."""
    problems: list[str] = []
    printed: dict[str, list[str]] = {}
    failed: set[str] = set()
    # printed values and errors
    lines = text.splitlines()
    for number, line in enumerate(lines, 1):
        match = _VALUE.match(line)
        if match:
            printed.setdefault(match.group(1).lower(), []).append(match.group(2))
            continue
        match = _FAILED.match(line)
        if match:
            failed.add((match.group(1) or match.group(2)).lower())
        if errors and _ERRORS.search(line):
            # ngspice puts the offending netlist line after "Error on line N ...:"
            shown = line.strip()
            if shown.endswith(":") and number < len(lines):
                shown += " " + lines[number].strip()
            problems.append(f"log line {number}: {shown}")

    # each measure printed once
    values: dict[str, float] = {}
    for name in measures:
        texts = printed.get(name)
        if name in failed:
            problems.append(f"measure {name} failed")
        elif not texts:
            problems.append(f"measure {name} missing")
        elif len(set(texts)) > 1:
            problems.append(f"measure {name} printed {len(texts)} times with different values")
        else:
            try:
                value = float(texts[0])
            except ValueError:
                value = math.nan
            if math.isfinite(value):
                values[name] = value
            else:
                problems.append(f"measure {name} is {texts[0]}, not a finite number")
    return values, problems


class Pool:
    def __init__(self, root: Path, cache: Path, workers: int = 2, osdi: list[Path] = (),
                 ngspice: str = "ngspice", retries: int = 0):
        if isinstance(workers, bool) or not isinstance(workers, int) or workers < 1:
            raise UcalError(f"worker count must be a whole number of at least 1, not {workers!r}")
        if isinstance(retries, bool) or not isinstance(retries, int) or retries < 0:
            raise UcalError(f"retry count must be a whole number of at least 0, not {retries!r}")
        self.root = Path(root).resolve()
        self.cache = Cache(Path(cache).resolve())
        self.workers = workers
        self.osdi = [Path(path).resolve() for path in osdi]
        self.ngspice = ngspice
        self.retries = retries
        for path in self.osdi:
            if not path.is_file():
                raise UcalError(f"OSDI file {path} does not exist")
            _read(path)
        # No transient operating point. Where source stepping fails, ngspice 45 steps a 10 us transient towards one
        # with no count on its steps, and on the aged BUFx4_ASAP7_75t_L it ran for 1239 s; with this its deck fails.
        lines = ["set num_threads=1", "set ng_nomodcheck", "optran 1 1 1 0 10u 0"] + [f"osdi {path}" for path in self.osdi]
        self.spiceinit = "\n".join(lines) + "\n"
        self._guard = threading.Lock()
        self._stop = threading.Event()
        self._running: set[subprocess.Popen] = set()
        self._stalled: dict[str, str] = {}  # group -> the job of it that reached the CPU ceiling

    def folders(self) -> list[Path]:
        return [self.root / f"w{index}" for index in range(self.workers)]

    def prepare(self) -> None:
        """Make every worker's run folder with its .spiceinit, and check the cache, so that a command can fail here
        before it removes the files of an earlier run."""
        self._run_folders()
        self.cache.check()

    def _run_folders(self) -> None:
        for folder in self.folders():
            make_folder(folder)
            try:
                write_text(folder / ".spiceinit", self.spiceinit)
            except Unwritable:
                raise Unwritable(f"{folder}: cannot write in the run folder") from None

    def run(self, jobs: list[Job], progress=None) -> list[Result]:
        """Results in the order of jobs. A failed job gives a Result with values None.

        progress, when given, is called as progress(done, total, result) from the
        calling thread after each job.
        """
        jobs = list(jobs)
        _check(jobs)
        if not jobs:
            return []
        version = ngspice_version(self.ngspice)
        osdi = [_read(path) for path in self.osdi]
        self._run_folders()

        # worker k starts on job k, so a short list still spreads over the folders
        folders = self.folders()[:len(jobs)]
        tasks: queue.Queue = queue.Queue()
        for index in range(len(folders), len(jobs)):
            tasks.put(index)
        finished: queue.Queue = queue.Queue()
        self._stop = threading.Event()

        # one worker a folder
        def work(index: int, folder: Path) -> None:
            while not self._stop.is_set():
                try:
                    finished.put((index, self._job(jobs[index], folder, osdi, version)))
                except BaseException as error:
                    finished.put((index, error))
                    return
                try:
                    index = tasks.get_nowait()
                except queue.Empty:
                    return

        # results in job order
        threads = [threading.Thread(target=work, args=(index, folder), daemon=True)
                   for index, folder in enumerate(folders)]
        results: list[Result | None] = [None] * len(jobs)
        try:
            for thread in threads:
                thread.start()
            for done in range(1, len(jobs) + 1):
                index, item = finished.get()
                if isinstance(item, BaseException):
                    raise item
                results[index] = item
                if progress is not None:
                    progress(done, len(jobs), item)
        finally:
            self._halt()
            for thread in threads:
                if thread.is_alive():
                    thread.join()
        return results

    def _halt(self) -> None:
        """Stop the workers, and kill the ngspice runs still going (after Ctrl-C or an error), so none outlives the pool."""
        with self._guard:
            self._stop.set()
            for process in self._running:
                process.kill()

    def _ngspice(self, deck: Path, log: Path) -> int | None:
        """ngspice's exit code, or None when the pool was stopped first."""
        try:
            log.unlink(missing_ok=True)
            stream = open(log, "wb")
        except OSError as error:
            raise Unwritable(f"{log}: cannot write ({error.strerror or error})") from None

        with stream:
            with self._guard:
                if self._stop.is_set():
                    return None
                process = subprocess.Popen([self.ngspice, "-b", deck.name], cwd=deck.parent, env=_environment(),
                                           stdin=subprocess.DEVNULL, stdout=stream, stderr=subprocess.STDOUT,
                                           pass_fds=lock_descriptors())
                self._running.add(process)
                # The kernel sends SIGXCPU at the soft limit, and SIGKILL at the hard one if ngspice lives on. SIGXCPU
                # would leave a core file where cores are kept, so none is written.
                try:
                    resource.prlimit(process.pid, resource.RLIMIT_CORE, (0, 0))
                    resource.prlimit(process.pid, resource.RLIMIT_CPU, (CPU_SECONDS, CPU_SECONDS + 10))
                except ProcessLookupError:
                    pass
            try:
                return process.wait()
            finally:
                with self._guard:
                    self._running.discard(process)

    def _job(self, job: Job, folder: Path, osdi: list[bytes], version: str) -> Result:
        deck = folder / f"{job.name}.sp"
        log = folder / f"{job.name}.log"

        # cache lookup
        try:
            key = job_key(job.deck, folder, osdi, self.spiceinit, version)
        except UcalError as error:
            write_text(deck, job.deck)
            log.unlink(missing_ok=True)
            return Result(job, None, f"{job.name}: {error}, so ngspice was not run", False, deck, None)
        entry = self.cache.load(key)
        if entry is not None and entry.values is not None and all(name in entry.values for name in job.measures):
            return Result(job, {name: entry.values[name] for name in job.measures}, None, True, None, None)
        # A run stopped at a lower ceiling than today's is run again.
        ceiling = entry is not None and (entry.ceiling_s is None or entry.ceiling_s >= CPU_SECONDS)
        if entry is not None and entry.failure is not None and entry.judged == tuple(job.measures) and ceiling:
            if entry.ceiling_s is not None:
                self._stall(job)
            return Result(job, None, entry.failure, True, None, None, entry.no_operating_point)

        # a group that has stalled
        with self._guard:
            stalled = self._stalled.get(job.group) if job.group else None
        if stalled:
            return Result(job, None, f"{job.name}: not run, because {stalled} of its cell reached the CPU ceiling", False, None, None)

        # run with retries
        write_text(deck, job.deck)
        for attempt in range(1 + self.retries):
            code = self._ngspice(deck, log)
            if code is None:
                return Result(job, None, f"{job.name}: stopped before it ran", False, deck, None)
            text = _read(log).decode("utf-8", errors="replace")
            values, problems = read_log(text, job.measures, errors=not job.parts_judged)
            if code == -signal.SIGXCPU:
                problems.insert(0, f"ngspice stopped at the ceiling of {CPU_SECONDS} s of CPU time")
            elif code != 0:
                problems.insert(0, f"ngspice exit code {code}")
            if not problems:
                self.cache.store(key, job.name, values)
                return Result(job, values, None, False, deck, log)

        runs = f" in {1 + self.retries} runs" if self.retries else ""
        shown = "; ".join(problems[:3]) + ("; ..." if len(problems) > 3 else "")
        reason = f"{job.name} failed{runs}: {shown}"
        stuck = bool(_NO_OPERATING_POINT.search(text))
        # Only the ceiling and the failures that the deck decides are kept. A run killed from outside, or by the pool
        # as it stops, says nothing of the deck.
        if code == -signal.SIGXCPU:
            self.cache.store_failure(key, job.name, reason, job.measures, stuck, CPU_SECONDS)
            self._stall(job)
        elif code >= 0 and _DECK_BOUND.search(text):
            self.cache.store_failure(key, job.name, reason, job.measures, stuck)
        return Result(job, None, reason, False, deck, log, stuck)

    def _stall(self, job: Job) -> None:
        if job.group:
            with self._guard:
                self._stalled.setdefault(job.group, job.name)


def _read(path: Path) -> bytes:
    try:
        return path.read_bytes()
    except OSError as error:
        raise UcalError(f"{path}: cannot read ({error.strerror or error})") from None


def _check(jobs: list[Job]) -> None:
    names: set[str] = set()
    for job in jobs:
        if not isinstance(job.name, str) or not _NAME.match(job.name):
            raise UcalError(f"job name {job.name!r} is not a safe file name")
        if job.name in names:
            raise UcalError(f"job name {job.name} is used twice")
        names.add(job.name)
        lines = [line for line in job.deck.splitlines() if line.strip()]
        if len(lines) < 2 or lines[-1].strip().lower() != ".end":
            raise UcalError(f"deck of job {job.name} must have a title line first and .end last")
        if not job.measures:
            raise UcalError(f"job {job.name} names no measures")
        for name in job.measures:
            if not isinstance(name, str) or not _MEASURE.match(name):
                raise UcalError(f"job {job.name}: measure name {name!r} must be lower case without spaces")
