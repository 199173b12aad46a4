"""Core count under an affinity and JOBS"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from ensign_poles.cores import CoresError, core_count

ROOT = Path(__file__).parent.parent


def run_child(arguments: list[str], cores: set[int], jobs: str | None, cwd: Path) -> subprocess.CompletedProcess:
    """The tool in a child process pinned to `cores`, with JOBS set or removed."""
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    environment.pop("JOBS", None)
    if jobs is not None:
        environment["JOBS"] = jobs
    return subprocess.run([sys.executable, "-m", "ensign_poles.cli", *arguments], cwd=cwd, env=environment,
                          capture_output=True, text=True, timeout=600, preexec_fn=lambda: os.sched_setaffinity(0, cores))


def first_core() -> set[int]:
    return {min(os.sched_getaffinity(0))}


def test_core_count_follows_the_affinity_in_a_child():
    print("counting cores in a child pinned to one core")
    code = "from ensign_poles.cores import core_count; print(core_count())"
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    environment.pop("JOBS", None)
    done = subprocess.run([sys.executable, "-c", code], env=environment, capture_output=True, text=True, timeout=60,
                          preexec_fn=lambda: os.sched_setaffinity(0, first_core()))
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == "1"


def test_proof_uses_one_run_under_one_core(tmp_path):
    print("a two-set proof of Fig. 2 in a child pinned to one core")
    done = run_child(["proof", "--model", "two_stage", "--count", "2", "--out", str(tmp_path / "runs")],
                     first_core(), None, tmp_path)
    assert "1 ngspice runs at once" in done.stdout, done.stdout + done.stderr


def test_jobs_sets_the_count_under_one_core(tmp_path):
    print("a two-set proof of Fig. 2 with JOBS=3 in a child pinned to one core")
    done = run_child(["proof", "--model", "two_stage", "--count", "2", "--out", str(tmp_path / "runs")],
                     first_core(), "3", tmp_path)
    assert "3 ngspice runs at once" in done.stdout, done.stdout + done.stderr


@pytest.mark.parametrize("jobs", ["0", "-2", "two", "1.5"])
def test_bad_jobs_is_refused(tmp_path, jobs):
    print(f"JOBS={jobs} must be refused")
    done = run_child(["proof", "--model", "two_stage", "--count", "2", "--out", str(tmp_path / "runs")],
                     first_core(), jobs, tmp_path)
    assert done.returncode == 2
    assert "JOBS" in done.stderr and "Traceback" not in done.stderr
    assert not (tmp_path / "runs").exists()


@pytest.mark.parametrize("jobs", ["0", "-1", "x"])
def test_bad_jobs_option_is_refused(tmp_path, jobs):
    print(f"--jobs {jobs} must be refused")
    done = run_child(["proof", "--jobs", jobs, "--out", str(tmp_path / "runs")], first_core(), None, tmp_path)
    assert done.returncode == 2
    assert "--jobs" in done.stderr
    assert not (tmp_path / "runs").exists()


def test_core_count_reads_jobs(monkeypatch):
    monkeypatch.setenv("JOBS", "5")
    assert core_count() == 5
    monkeypatch.setenv("JOBS", "0")
    with pytest.raises(CoresError, match="JOBS"):
        core_count()
    monkeypatch.delenv("JOBS")
    assert core_count() == len(os.sched_getaffinity(0))
