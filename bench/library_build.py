"""Arc tables of a few cells through the library build, against the same decks run by ngspice alone."""

import argparse
import datetime
import json
import os
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from ubet import kit as kit_module
from ubet import ngspice
from ubet.timing import arcs, cells, library, step_study

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("sg13g2_inv_1", "sg13g2_mux2_1", "sg13g2_ebufn_2")
CORNER = "tt"
WORKERS = 1


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row:
    """Counts and times of one cell, or of the whole sample."""
    name: str
    runs: int
    points: int
    build_wall_s: float
    build_cpu_s: float
    alone_wall_s: float

    @property
    def ours_s(self):
        return self.build_wall_s - self.alone_wall_s

    @property
    def ours_pct(self):
        return 100.0 * self.ours_s / self.build_wall_s

    @property
    def per_point_s(self):
        return self.build_wall_s / self.points


COLUMNS = ("cells", "runs", "points", "build wall s", "build CPU s", "ngspice alone s", "ours s", "ours %",
           "s per point")


def render(rows):
    """A Markdown table of the rows."""
    lines = ["| " + " | ".join(COLUMNS) + " |", "|---|" + "---:|" * (len(COLUMNS) - 1)]
    for row in rows:
        if row.points <= 0 or row.build_wall_s <= 0:
            raise BenchError(f"{row.name}: {row.points} points in {row.build_wall_s} s, nothing to divide by")
        lines.append(f"| {row.name} | {row.runs} | {row.points} | {row.build_wall_s:.1f} | {row.build_cpu_s:.1f} | "
                     f"{row.alone_wall_s:.1f} | {row.ours_s:.1f} | {row.ours_pct:.1f} | {row.per_point_s:.4f} |")
    return "\n".join(lines) + "\n"


# time step

def step_named(config, name):
    """The reference or candidate of config/timing.toml [study] with this name."""
    reference, candidates = step_study.steps(config)
    found = [step for step in [reference] + candidates if step.name == name]
    if not found:
        names = ", ".join(step.name for step in [reference] + candidates)
        raise BenchError(f"no time step named {name!r} in config/timing.toml [study]; there are {names}")
    return found[0]


def chosen_step(config, study_path):
    """The step of the last step study: its chosen name, with the settings that config/timing.toml gives it.

    The settings recorded in the study must still equal the configuration's, or the study is stale.
    """
    study_path = Path(study_path)
    if not study_path.is_file():
        raise BenchError(f"{study_path}: no step study; run `ubet library` first or give --step")
    try:
        study = json.loads(study_path.read_text())
        name = study["chosen"]
        recorded = next(c for c in study["candidates"] if c["name"] == name)
    except (json.JSONDecodeError, KeyError, StopIteration, TypeError) as error:
        raise BenchError(f"{study_path}: no chosen step with its settings ({type(error).__name__}: {error})") from None
    step = step_named(config, name)
    if (recorded.get("options"), recorded.get("max_step_ps")) != (step.options, step.max_step_ps):
        raise BenchError(f"{study_path}: {name} ran with {recorded.get('options')!r} at {recorded.get('max_step_ps')} "
                         f"ps, config/timing.toml now gives {step.options!r} at {step.max_step_ps} ps")
    return step


# counts

def expected_decks(build, results):
    """Deck paths that the arc jobs' refinement records account for, with the points of each job."""
    decks = []
    for (name, key), result in sorted(results.items()):
        if "missed" in result:
            raise BenchError(f"{name} {key}: refinement missed: {result['missed']}")
        decks += [build.runs(name, key, f"pass{index}", "deck.sp") for index in range(result["refinement"]["runs"])]
    return decks


def compare_decks(expected, found):
    """The decks on disk must be the decks that the refinement records count, no more and no fewer."""
    expected, found = set(map(Path, expected)), set(map(Path, found))
    missing = sorted(expected - found)
    extra = sorted(found - expected)
    if missing or extra:
        raise BenchError(f"{len(expected)} decks counted by the arc jobs, {len(found)} on disk; missing: "
                         f"{[str(p) for p in missing[:5]]}, not counted: {[str(p) for p in extra[:5]]}")


def counts_of(stdout, where):
    """Points and Newton iterations of one run, from its running iteration totals."""
    totals = arcs.ITERATIONS.findall(stdout)
    if not totals:
        raise BenchError(f"{where}: no transient iteration total in the output")
    counts = arcs.iterations(stdout, len(totals), where)
    return len(counts), sum(counts)


# the two timings

def timed(job, cpu, key):
    """The job, with its wall time and the CPU time of the thread that runs it."""
    def run():
        wall, started = time.perf_counter(), time.thread_time()
        result = job()
        cpu[key] = (time.perf_counter() - wall, time.thread_time() - started)
        return result
    return run


def build_tables(build, names, step):
    """Arc tables of the cells through the library's own jobs and pool, one worker."""
    per_job = {}
    wall, cpu, children = time.perf_counter(), time.process_time(), child_cpu()
    build.write_inputs(names)
    jobs = {}
    for name in names:
        cell = cells.cell_of(build.kit, name)
        for group in library.groups_of(cell):
            jobs[(name, group.key)] = timed(library.bind(library.arc_job, build, cell, group, step), per_job,
                                            (name, group.key))
    results = ngspice.run_all(jobs, WORKERS, label="arc table jobs")
    return (results, per_job, time.perf_counter() - wall, time.process_time() - cpu,
            child_cpu() - children)


def run_alone(build, decks, folder):
    """Each deck again in a copy of its run folder, ngspice alone, one at a time.

    Returns {run folder: (seconds, points, iterations)} and the CPU seconds of the ngspice processes.
    """
    found = {}
    children = child_cpu()
    for deck in decks:
        relative = deck.parent.relative_to(build.runs())
        copy = ngspice.prepare(folder / relative, build.kit.spiceinit_path, {"deck.sp": deck.read_text()})
        started = time.perf_counter()
        stdout = ngspice.execute(copy)
        seconds = time.perf_counter() - started
        points, iterations = counts_of(stdout, str(copy / "deck.sp"))
        for index in range(points):
            (copy / f"point{index}.txt").unlink()
        found[relative] = (seconds, points, iterations)
    return found, child_cpu() - children


def child_cpu():
    """CPU seconds of the ended child processes, ngspice here."""
    times = os.times()
    return times.children_user + times.children_system


def commit():
    completed = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                               text=True)
    if completed.returncode != 0:
        raise BenchError(f"git describe failed: {completed.stderr.strip()}")
    return completed.stdout.strip()


def load():
    return " ".join(f"{value:.1f}" for value in os.getloadavg())


def bench(names, folder, step_name, study_path):
    config = library.load_config()
    step = step_named(config, step_name) if step_name else chosen_step(config, study_path)
    kit = kit_module.Kit()
    build = library.Build(kit, library.corner_of(CORNER), config, folder / "build", WORKERS)
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    print(f"bench: {stamp}, commit {commit()}, {ngspice.version()}, {os.cpu_count()} cores, {WORKERS} worker, "
          f"corner {CORNER}, step {step.name} ({step.options}, {step.max_step_ps:g} ps), folder {folder}")
    print(f"bench: load average {load()} at the start")

    results, per_job, build_wall, build_cpu, build_ngspice_cpu = build_tables(build, names, step)
    decks = expected_decks(build, results)
    compare_decks(decks, build.runs().rglob("deck.sp"))
    alone, alone_ngspice_cpu = run_alone(build, decks, folder / "alone")

    runs = sum(r["refinement"]["runs"] for r in results.values())
    points = sum(r["refinement"]["points"] for r in results.values())
    iterations = sum(r["refinement"]["iterations"] for r in results.values())
    alone_points = sum(p for _, p, _ in alone.values())
    alone_iterations = sum(i for _, _, i in alone.values())
    if (len(alone), alone_points, alone_iterations) != (runs, points, iterations):
        raise BenchError(f"the build counted {runs} runs, {points} points, {iterations} iterations; ngspice alone "
                         f"ran {len(alone)} decks, {alone_points} points, {alone_iterations} iterations")

    rows = []
    for name in names:
        own = [key for key in results if key[0] == name]
        rows.append(Row(name, sum(results[k]["refinement"]["runs"] for k in own),
                        sum(results[k]["refinement"]["points"] for k in own),
                        sum(per_job[k][0] for k in own), sum(per_job[k][1] for k in own),
                        sum(seconds for relative, (seconds, _, _) in alone.items() if relative.parts[0] == name)))
    rows.append(Row(f"all {len(names)}", runs, points, build_wall, build_cpu, sum(s for s, _, _ in alone.values())))
    print(f"bench: {iterations} Newton iterations in both; ngspice CPU {build_ngspice_cpu:.1f} s in the build, "
          f"{alone_ngspice_cpu:.1f} s alone; load average {load()} at the end")
    print(render(rows), end="")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cells", nargs="+", default=list(CELLS))
    parser.add_argument("--folder", type=Path, help="an empty or new folder for the run folders "
                                                    "(default: a new one under /tmp/bench)")
    parser.add_argument("--step", help="a time step of config/timing.toml [study] by name "
                                       "(default: the one chosen by the step study of --study)")
    parser.add_argument("--study", type=Path, default=ROOT / "build" / "timing" / CORNER / "study.json",
                        help="step study of the last library build")
    arguments = parser.parse_args(argv)

    stamp = datetime.datetime.now().strftime("%Y%m%d-%H%M%S")
    folder = (arguments.folder or Path("/tmp/bench") / f"library_build-{stamp}").resolve()
    study_path = arguments.study.resolve()
    os.chdir(ROOT)
    try:
        if folder.exists() and any(folder.iterdir()):
            raise BenchError(f"{folder} is not empty; the deck count needs a fresh folder")
        bench(arguments.cells, folder, arguments.step, study_path)
    except (BenchError, library.LibraryError, step_study.StudyError, arcs.ArcError, ngspice.RunError,
            kit_module.KitError) as error:
        print(f"bench: failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
