# ------------------------------------------------------------------------------
# spice.py    ngspice batch runs, one thread and folder each
# ------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from meerkat_bias import kits

SEED = 1

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_@][\w.@#:()\[\]]*)\s*=\s*(\S+)(?:\s|$)")
NUMBER_ONLY = re.compile(rf"^{NUMBER}$")
MEASURE_FAILED = (
    re.compile(r"^\s*Error:\s*measure\s+(\S+)", re.IGNORECASE),
    re.compile(r"^\s*\.meas\w*\s+\w+\s+(\S+)\s.*failed!", re.IGNORECASE),
)
ERROR_LINES = re.compile(
    r"\berror\b|\bfatal\b|aborted|timestep too small|singular matrix|no convergence"
    r"|could not find|unknown model|unknown subckt|can't find|cannot find"
    r"|is not available|model issue|not found",
    re.IGNORECASE)


class SpiceError(Exception):
    pass


@dataclass(frozen=True)
class Job:
    name:     str
    deck:     str
    expect:   tuple = ()
    may_miss: tuple = ()
    data:     tuple = ()


@dataclass
class Result:
    name:    str
    folder:  Path
    figures: dict = field(default_factory=dict)
    data:    dict = field(default_factory=dict)
    log:     str = ""
    error:   str = ""


# ------------------------------------------------------------------------------
# Log
# ------------------------------------------------------------------------------

def _failed_measure(line):
    for pattern in MEASURE_FAILED:
        match = pattern.match(line)
        if match:
            return match.group(1).lower()
    return None


def parse_log(text, expect=(), may_miss=(), where="ngspice", tolerated=()):
    for pattern in tolerated:
        text = re.sub(pattern, "", text)
    may_miss = {name.lower() for name in may_miss}
    unknown = may_miss - {name.lower() for name in expect}
    if unknown:
        raise SpiceError(f"{where}: may_miss names {sorted(unknown)[0]!r}, which is not expected")

    failed = set()
    for number, line in enumerate(text.splitlines(), start=1):
        name = _failed_measure(line)
        if name is not None:
            failed.add(name)
            continue
        if ERROR_LINES.search(line):
            raise SpiceError(f"{where}: line {number}: {line.strip()}")

    figures = {}
    wanted = {name.lower(): name for name in expect}
    for number, line in enumerate(text.splitlines(), start=1):
        match = FIGURE_LINE.match(line)
        if not match or match.group(1).lower() not in wanted:
            continue
        value = match.group(2)
        if not NUMBER_ONLY.match(value):
            raise SpiceError(f"{where}: line {number}: {match.group(1)} is not a number: {line.strip()}")
        figures[wanted[match.group(1).lower()]] = float(value)

    for name in expect:
        if name in figures:
            continue
        if name.lower() in failed and name.lower() in may_miss:
            continue
        if name.lower() in failed:
            raise SpiceError(f"{where}: measure {name} failed")
        raise SpiceError(f"{where}: no value printed for {name}")
    return figures


# ------------------------------------------------------------------------------
# Data files
# ------------------------------------------------------------------------------
# Data files are written by wrdata with wr_singlescale and wr_vecnames set: a
# header of vector names, then one row of numbers for each point.

def read_data(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SpiceError(f"{path}: data file not written") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SpiceError(f"{path}: unreadable data file ({error})") from None

    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise SpiceError(f"{path}: data file is empty")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise SpiceError(f"{path}:{number}: {len(fields)} values where the header names {len(names)}")
        if not all(NUMBER_ONLY.match(value) for value in fields):
            raise SpiceError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]}")
        rows.append([float(value) for value in fields])
    if not rows:
        raise SpiceError(f"{path}: data file has a header and no rows")

    columns = np.array(rows).T
    if not np.all(np.isfinite(columns)):
        raise SpiceError(f"{path}: data file holds a value that is not finite")
    return {name.lower(): column for name, column in zip(names, columns)}


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def ngspice():
    program = shutil.which("ngspice")
    if program is None:
        raise SpiceError("ngspice is not on the PATH")
    return program


def spiceinit(kit=None, root=None):
    lines = ["set num_threads=1", f"set rndseed={SEED}"]
    if kit is not None:
        lines += kits.init_lines(kit, root)
    return "\n".join(lines) + "\n"


def run(job, folder, kit=None, root=None):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    program = ngspice()

    (folder / ".spiceinit").write_text(spiceinit(kit, root))
    (folder / "deck.sp").write_text(job.deck)

    # the run folder's .spiceinit is the only one read, so no user's file can change a run
    environment = dict(os.environ)
    environment["SPICE_USERINIT_DIR"] = str(folder.resolve())
    environment["OMP_NUM_THREADS"] = "1"
    completed = subprocess.run([program, "-b", "deck.sp"], cwd=folder, env=environment,
                               stdin=subprocess.DEVNULL, capture_output=True, text=True,
                               errors="replace")
    log = completed.stdout + completed.stderr
    (folder / "run.log").write_text(log)

    where = f"ngspice run {job.name} ({folder / 'run.log'})"
    if completed.returncode != 0:
        errors = [line.strip() for line in log.splitlines() if ERROR_LINES.search(line)]
        reason = f": {errors[0]}" if errors else ""
        raise SpiceError(f"{where}: exit status {completed.returncode}{reason}")
    tolerated = kits.get(kit).tolerated if kit is not None else ()
    figures = parse_log(log, job.expect, job.may_miss, where, tolerated)
    data = {name: read_data(folder / name) for name in job.data}
    return Result(job.name, folder, figures, data, log)


def _kept(job, folder, kit, root):
    try:
        return run(job, folder, kit, root)
    except SpiceError as error:
        return Result(job.name, Path(folder), error=str(error))


def run_many(jobs, root_folder, kit=None, workers=None, progress=None, root=None, keep_going=False):
    """Run jobs in parallel; with keep_going a failed run gives a result holding its error."""
    jobs = list(jobs)
    names = [job.name for job in jobs]
    if len(set(names)) != len(names):
        raise SpiceError("two runs have the same name, and so the same folder")
    workers = workers or os.cpu_count() or 1
    if workers < 1:
        raise SpiceError(f"worker count must be at least 1, got {workers}")

    results = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        runner = _kept if keep_going else run
        futures = {pool.submit(runner, job, Path(root_folder) / job.name, kit, root): job for job in jobs}
        try:
            for future in as_completed(futures):
                result = future.result()
                results[result.name] = result
                if progress is not None:
                    progress(len(results), len(jobs), result.name)
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    return [results[name] for name in names]
