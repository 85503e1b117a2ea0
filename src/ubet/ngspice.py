"""Thin ngspice runner: one batch process per run folder, one thread each."""

import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy as np

from ubet.kit import KIT

SIGNIFICANT_DIGITS = 13
# ngspice reports an aborted transient ("Timestep too small") without the word error and still exits 0.
ERROR_LINE = re.compile(r"\berror\b|timestep too small|simulation\(s\) aborted|singular matrix", re.IGNORECASE)
# relative: loads in farads and edge times in seconds are far below 1
ECHO_TOLERANCE = 1e-9
THREADS = 1


class RunError(RuntimeError):
    pass


def environment():
    if not os.environ.get("PDK_ROOT"):
        raise RunError("PDK_ROOT is not set")
    env = dict(os.environ)
    env["PDK"] = KIT
    env["OMP_NUM_THREADS"] = str(THREADS)
    return env


def version():
    """The simulator's name and version, as ngspice prints it."""
    program = shutil.which("ngspice")
    if program is None:
        raise RunError("ngspice is not on PATH")
    completed = subprocess.run([program, "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    match = re.search(r"ngspice-\S+", completed.stdout)
    if not match:
        raise RunError(f"ngspice -v printed no version: {completed.stdout.strip()[:80]!r}")
    return match.group(0)


def prepare(folder, spiceinit, files):
    """Fresh run folder with the kit's .spiceinit, set to one thread, and the given files."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    # ngspice evaluates the OSDI models on two OpenMP threads unless num_threads says otherwise, and
    # ignores OMP_NUM_THREADS; two spinning threads per run slowed parallel runs up to thirtyfold.
    settings = Path(spiceinit).read_text().rstrip("\n")
    (folder / ".spiceinit").write_text(f"{settings}\nset num_threads={THREADS}\n")
    for name, text in files.items():
        (folder / name).write_text(text)
    return folder


def execute(folder, deck="deck.sp"):
    """Run ngspice in batch mode in folder; any Error line on stdout or stderr fails the run."""
    folder = Path(folder)
    program = shutil.which("ngspice")
    if program is None:
        raise RunError("ngspice is not on PATH")
    completed = subprocess.run([program, "-b", deck], cwd=folder, env=environment(),
                               capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (folder / "stdout.txt").write_text(completed.stdout)
    (folder / "stderr.txt").write_text(completed.stderr)
    errors = [line for stream in (completed.stdout, completed.stderr)
              for line in stream.splitlines() if ERROR_LINE.search(line)]
    if errors:
        raise RunError(f"{folder / deck}: ngspice reported: " + " | ".join(errors[:5]))
    if completed.returncode != 0:
        raise RunError(f"{folder / deck}: ngspice exited with {completed.returncode}")
    return completed.stdout


def echoed(stdout, name):
    """Values that the deck printed as 'name = value', in order."""
    pattern = re.compile(r"^\s*" + re.escape(name) + r"\s*=\s*(\S+)\s*$")
    values = []
    for line in stdout.splitlines():
        match = pattern.match(line)
        if match:
            values.append(number(match.group(1), f"echo of {name}"))
    return values


def echoed_vectors(stdout, name):
    """Vectors that the deck printed as 'name = ( v1 v2 ... )', possibly over several lines, in order."""
    pattern = re.compile(r"^\s*" + re.escape(name) + r"\s*=\s*\((.*?)\)", re.M | re.S)
    return [[number(field, f"echo of {name}") for field in match.group(1).split()]
            for match in pattern.finditer(stdout)]


def same(held, wanted):
    return abs(held - wanted) <= ECHO_TOLERANCE * abs(wanted)


def compare_vector_echo(stdout, name, planned, where):
    """The vectors ngspice held for an altered source, one per plan entry, must equal the plan."""
    vectors = echoed_vectors(stdout, name)
    if len(vectors) != len(planned):
        raise RunError(f"{where}: {len(vectors)} echoes of {name}, the plan has {len(planned)}")
    for count, (held, wanted) in enumerate(zip(vectors, planned)):
        if len(held) != len(wanted) or not all(same(h, w) for h, w in zip(held, wanted)):
            raise RunError(f"{where}: echo {count} of {name} holds {held}, the plan has {list(wanted)}")


def compare_echo(stdout, name, planned, where):
    """The values ngspice held for a swept element must equal the plan."""
    values = echoed(stdout, name)
    if len(values) != len(planned):
        raise RunError(f"{where}: {len(values)} echoes of {name}, the plan has {len(planned)}")
    for held, wanted in zip(values, planned):
        if not same(held, wanted):
            raise RunError(f"{where}: ngspice held {name} = {held!r}, the plan has {wanted!r}")


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise RunError(f"{where}: {text!r} is not a number") from None
    if not np.isfinite(value):
        raise RunError(f"{where}: {text!r} is not a finite number")
    return value


def read_wrdata(path, columns, rows=None):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale; rows=None takes any count of two or more."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: sweep file missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise RunError(f"{path}: sweep file is empty")
    names = lines[0].split()
    if names != list(columns):
        raise RunError(f"{path}:1: columns {names}, expected {list(columns)}")
    data = []
    for number_, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise RunError(f"{path}:{number_}: {len(fields)} fields, expected {len(names)}")
        data.append([number(field, f"{path}:{number_}") for field in fields])
    if rows is not None and len(data) != rows:
        raise RunError(f"{path}: {len(data)} rows, the plan has {rows}")
    if rows is None and len(data) < 2:
        raise RunError(f"{path}: {len(data)} rows, a waveform needs two or more")
    table = np.array(data)
    return {name: table[:, i] for i, name in enumerate(names)}


def run_all(jobs, workers, label="runs"):
    """Call each job (a function of no arguments) in a pool; progress goes to stderr."""
    results = {}
    total = len(jobs)
    started = time.monotonic()
    failures = []
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = {pool.submit(job): name for name, job in jobs.items()}
        for done, future in enumerate(as_completed(futures), 1):
            name = futures[future]
            try:
                results[name] = future.result()
            except Exception as error:
                failures.append(f"{name}: {error}")
            print(f"ubet: {label} done {done} of {total} ({time.monotonic() - started:.0f} s)",
                  file=sys.stderr, flush=True)
    if failures:
        raise RunError(f"{len(failures)} of {total} {label} failed:\n  " + "\n  ".join(failures))
    return results
