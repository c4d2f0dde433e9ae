import os
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

# one thread a run, whatever the machine's default
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\n"

# a run that has not ended by then is a failed job, never a result
WATCHDOG_S = 3600


class SimulationError(RuntimeError):
    pass


@dataclass
class Job:
    name: str
    deck: str
    outputs: tuple = ()


@dataclass
class Result:
    job: Job
    folder: Path
    returncode: int
    log: str

    @property
    def ok(self):
        return self.returncode == 0 and all((self.folder / name).is_file() for name in self.job.outputs)


def ngspice():
    path = shutil.which("ngspice")
    if path is None:
        raise SimulationError("ngspice is not on PATH")
    return path


def run_one(job, root):
    folder = Path(root) / job.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(job.deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    try:
        process = subprocess.run([ngspice(), "-b", "run.sp"], cwd=folder, env=environment,
                                 capture_output=True, text=True, timeout=WATCHDOG_S)
        log = process.stdout + process.stderr
        code = process.returncode
    except subprocess.TimeoutExpired as error:
        log = f"{error}\n"
        code = -1
    (folder / "run.log").write_text(log)
    return Result(job, folder, code, log)


def cores():
    """Cores that this process may run on, which taskset can make fewer than the machine's."""
    try:
        return len(os.sched_getaffinity(0)) or 1
    except AttributeError:
        return os.cpu_count() or 1


def run(jobs, root, workers=None):
    """Run every job in its own folder, workers at a time. Fails if any job fails."""
    workers = workers or cores()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(lambda job: run_one(job, root), jobs))
    failed = [result for result in results if not result.ok]
    if failed:
        names = ", ".join(f"{r.job.name} (exit {r.returncode}, log {r.folder / 'run.log'})" for r in failed)
        raise SimulationError(f"{len(failed)} of {len(jobs)} ngspice jobs failed: {names}")
    return results
