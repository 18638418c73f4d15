"""ngspice runs, one folder each."""

import math
import os
import re
import shutil
import subprocess
import time
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from concurrent.futures.process import BrokenProcessPool
from dataclasses import dataclass, field
from itertools import islice
from pathlib import Path

import numpy as np

from .design import ROOT, DesignError

END_MARKER = "sahel: end of run"
LOG = "ngspice.log"
ERRORS = "ngspice.err"
INIT = ".spiceinit"
DEFAULT_SEED = 1

# Seed and thread settings that a deck may carry itself
DECK_SEEDS = re.compile(r"^[ \t]*(?:\.?options?\b[^\n]*?\bseed[ \t]*=[ \t]*|set[ \t]+rndseed[ \t]*=[ \t]*)(\S+)",
                        re.IGNORECASE | re.MULTILINE)
DECK_THREADS = re.compile(r"^[ \t]*set[ \t]+num_threads[ \t]*=[ \t]*(\S+)", re.IGNORECASE | re.MULTILINE)
DECK_OPTION_SEED = re.compile(r"^[ \t]*\.options?\b[^\n]*?\bseed[ \t]*=", re.IGNORECASE | re.MULTILINE)
ERROR_LINE = re.compile(r"\s*(error|fatal)\b", re.IGNORECASE)

# ngspice only warns of a nodeset or initial condition on a node that the
# circuit lacks, and a deck that names a lost node measures nothing there
MISSING_NODE = re.compile(r"\bnon-existent node\b", re.IGNORECASE)


def _failed(line):
    return ERROR_LINE.match(line) or MISSING_NODE.search(line)


class RunError(DesignError):
    """An ngspice run that did not end normally or left something out, named by its folder."""

    def __init__(self, folder, message):
        super().__init__(folder, message)
        self.folder = None if folder is None else Path(folder)
        self.message = message

    def __str__(self):
        return self.message if self.folder is None else f"{self.folder}: {self.message}"


@dataclass(frozen=True)
class Table:
    """A table that a deck writes with wrdata: its file, the vectors of its header and its row count."""

    file: str
    columns: tuple
    rows: int


@dataclass(frozen=True)
class Run:
    """One deck, the figures and tables that its run must leave, and its seed.

    reader, when given, is a module-level function that the pool worker
    calls as reader(kit, result) once the log and the tables have been read.
    What it returns becomes the result's data.
    """

    name: str
    deck: str
    text: str
    figures: tuple = ()
    tables: tuple = ()
    seed: int = DEFAULT_SEED
    reader: object = None
    meta: dict = field(default_factory=dict)


@dataclass
class Result:
    """A finished run: its echoed figures, its tables by file and its wall time in seconds."""

    run: Run
    folder: Path
    figures: dict
    tables: dict
    seconds: float
    data: object = None


# Environment

def environment(kit):
    """The environment of every run: the kit's PDK and PDK_ROOT, and one OpenMP thread."""
    values = kit.environment()
    values["OMP_NUM_THREADS"] = "1"
    return values


def init_text(kit, seed):
    """The kit's init file with one ngspice thread and the run's seed added at its end."""
    text = kit.init.read_text(errors="replace")
    return (text.rstrip("\n") + "\n\n* sahel run layer: one thread and a fixed seed\n"
            f"set num_threads=1\nset rndseed={seed}\n")


def deck_text(folder, run):
    """The deck as written into the folder, with the run's seed set before the circuit is parsed.

    ngspice seeds the generator of the netlist's agauss from its process id
    after it has read the init file, so set rndseed alone leaves a kit's
    mismatch models unseeded. Only .option seed holds at parse time, and the
    run layer adds it after the title line of a deck that lacks one.
    """
    if isinstance(run.seed, bool) or not isinstance(run.seed, int) or run.seed < 1:
        raise RunError(folder, f"the seed must be a whole number of at least 1, not {run.seed!r}")
    for value in DECK_SEEDS.findall(run.text):
        if value != str(run.seed):
            raise RunError(folder, f"the deck sets the seed {value}, not the run's seed {run.seed}")
    for value in DECK_THREADS.findall(run.text):
        if value != "1":
            raise RunError(folder, f"the deck sets num_threads={value}; a run has one thread")
    if DECK_OPTION_SEED.search(run.text):
        return run.text
    title, _, rest = run.text.partition("\n")
    return f"{title}\n.option seed={run.seed}\n{rest}"


def _folder(run, root):
    if not run.name or Path(run.name).name != run.name or run.name in (".", ".."):
        raise RunError(Path(root) / str(run.name), "a run name must be one folder name")
    folder = Path(root).absolute() / run.name
    resolved = folder.resolve()
    build = ROOT / "build"
    if resolved.is_relative_to(ROOT) and (resolved == build or not resolved.is_relative_to(build)):
        raise RunError(folder, "run folders lie outside the repository or under build/")
    return folder


# One run

def prepare(kit, run, root):
    """Empty the run's folder and write the deck and the init file into it."""
    folder = _folder(run, root)
    text = deck_text(folder, run)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / INIT).write_text(init_text(kit, run.seed))
    (folder / run.deck).write_text(text)
    return folder


def spawn(kit, run, folder):
    """Run ngspice in batch mode on a prepared folder and return its exit status."""
    values = environment(kit)
    binary = shutil.which("ngspice", path=values.get("PATH", ""))
    if binary is None:
        raise RunError(folder, "ngspice is not on PATH")
    # Keep stderr apart, because ngspice writes its notes there unbuffered and
    # they would land inside the buffered lines of the log
    with open(Path(folder) / LOG, "w") as log, open(Path(folder) / ERRORS, "w") as errors:
        return subprocess.run([binary, "-b", run.deck], cwd=folder, env=values, stdin=subprocess.DEVNULL,
                              stdout=log, stderr=errors).returncode


def execute(kit, run, root):
    """Run one deck in ROOT/NAME and read it, failing with the folder's name on anything missing."""
    started = time.monotonic()
    folder = prepare(kit, run, root)
    figures, tables = read(folder, run, spawn(kit, run, folder))
    result = Result(run, folder, figures, tables, 0.0)
    if run.reader is not None:
        try:
            result.data = run.reader(kit, result)
        except RunError:
            raise
        except DesignError as error:
            raise RunError(folder, str(error)) from error
    result.seconds = time.monotonic() - started
    return result


# Reading a run

def read(folder, run, status):
    """The figures and tables of a finished run, failing unless ngspice ended normally and left them all."""
    folder = Path(folder)
    figures = read_log(folder, status)
    missing = [key for key in run.figures if key not in figures]
    if missing:
        raise RunError(folder, f"missing figure '{missing[0]}'")
    tables = {table.file: read_table(folder, table) for table in run.tables}
    return figures, tables


def read_log(folder, status):
    """The figures that a run echoed, failing unless ngspice exited with 0 and the log is whole and parses.

    A deck reports a figure as a line 'sahel: KEY VALUE', with KEY one
    token and VALUE a finite number, and ends by echoing END_MARKER.
    """
    folder = Path(folder)
    if status < 0:
        raise RunError(folder, f"ngspice was stopped by signal {-status}{_first_error(folder)}")
    if status != 0:
        raise RunError(folder, f"ngspice exited with {status}{_first_error(folder)}")
    path = folder / LOG
    if not path.is_file():
        raise RunError(folder, f"{LOG} is missing")
    errors = folder / ERRORS
    if errors.is_file():
        for line in errors.read_text(errors="replace").splitlines():
            if _failed(line):
                raise RunError(folder, line.strip())
    figures = {}
    ended = False
    for line in path.read_text(errors="replace").splitlines():
        if _failed(line):
            raise RunError(folder, line.strip())
        if not line.startswith("sahel:"):
            continue
        if line.strip() == END_MARKER:
            ended = True
            continue
        match = re.fullmatch(r"sahel: (\S+) (\S+)\s*", line)
        value = _number(match.group(2)) if match else None
        if value is None or match.group(1) in figures:
            raise RunError(folder, f"unparsed line '{line.strip()}'")
        figures[match.group(1)] = value
    if not ended:
        raise RunError(folder, f"the log stops before '{END_MARKER}'")
    return figures


def read_table(folder, table):
    """One wrdata table as an array of rows, failing on a lost vector, an unparsed row or a wrong row count."""
    folder = Path(folder)
    path = folder / table.file
    if not path.is_file():
        raise RunError(folder, f"table {table.file} is missing")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise RunError(folder, f"table {table.file} is empty")
    header = tuple(lines[0].split())
    absent = [column for column in table.columns if column not in header]
    if absent:
        raise RunError(folder, f"table {table.file} lacks the vector '{absent[0]}'")
    if header != tuple(table.columns):
        raise RunError(folder, f"table {table.file} has the header '{' '.join(header)}', "
                               f"not the {len(table.columns)} vectors of its run")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        values = [_number(word) for word in line.split()]
        if len(values) != len(header) or None in values:
            raise RunError(folder, f"unparsed line {number} of {table.file}: '{line.strip()}'")
        rows.append(values)
    if len(rows) != table.rows:
        raise RunError(folder, f"table {table.file} has {len(rows)} rows, expected {table.rows}")
    return np.array(rows, dtype=float).reshape(len(rows), len(header))


def _number(word):
    try:
        value = float(word)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def _first_error(folder):
    for name in (ERRORS, LOG):
        path = Path(folder) / name
        if not path.is_file():
            continue
        for line in path.read_text(errors="replace").splitlines():
            if _failed(line) or "could not" in line.lower():
                return f" ({line.strip()})"
    return ""


# Pool

def default_workers():
    """The cores that this process may use."""
    return len(os.sched_getaffinity(0))


def workers_for(count, runs):
    """The workers of a pool: the count given or one a usable core, never more than the runs."""
    if count is None:
        count = default_workers()
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise DesignError(f"the number of workers must be a whole number of at least 1, not {count!r}")
    return max(1, min(count, runs))


def say(result, done, total):
    print(f"{result.run.name}: {done}/{total} in {result.seconds:.1f} s", flush=True)


def run_all(kit, runs, root, workers=None, progress=say):
    """Run every deck in its own folder under root, a worker a run, and return the results by run name.

    progress(result, done, total) is called as each run finishes. The first
    run that fails starts no further run and is raised once the running
    ones have ended.
    """
    runs = list(runs)
    names = [run.name for run in runs]
    doubled = sorted({name for name in names if names.count(name) > 1})
    if doubled:
        raise RunError(Path(root).absolute() / doubled[0], "two runs share this folder")
    if not runs:
        return {}
    count = workers_for(workers, len(runs))
    pool = ProcessPoolExecutor(max_workers=count)
    results = {}
    waiting = iter(runs)
    try:
        # Submit one run a worker and the next as each ends. The pool queues
        # submitted runs ahead of its workers, out of reach of cancel_futures,
        # so submitting them all at once ran every deck after a failure.
        futures = {pool.submit(execute, kit, run, root): run for run in islice(waiting, count)}
        while futures:
            done, _ = wait(futures, return_when=FIRST_COMPLETED)
            for future in done:
                run = futures.pop(future)
                try:
                    result = future.result()
                except BrokenProcessPool:
                    raise RunError(Path(root).absolute() / run.name,
                                   "the worker stopped before the run ended") from None
                results[result.run.name] = result
                if progress is not None:
                    progress(result, len(results), len(runs))
                following = next(waiting, None)
                if following is not None:
                    futures[pool.submit(execute, kit, following, root)] = following
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    return {name: results[name] for name in names}


def version():
    """Return ngspice's own version line."""
    try:
        result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise RunError(None, "ngspice is not on PATH") from None
    for line in result.stdout.splitlines():
        match = re.search(r"(ngspice-\S+)", line)
        if match:
            return match.group(1)
    raise RunError(None, "ngspice -v printed no version")
