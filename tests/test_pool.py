import threading
import time
from pathlib import Path

import pytest

from erinf import pool
from erinf.errors import ErinfError


def running(pid):
    """Whether a process is alive; a zombie has ended and only waits to be reaped."""
    stat = Path(f"/proc/{pid}/stat")
    try:
        return stat.read_text().rsplit(")", 1)[1].split()[0] != "Z"
    except FileNotFoundError:
        return False


def wait_for(path, tries=1000):
    for _ in range(tries):
        if path.is_file() and path.read_text().strip():
            return int(path.read_text())
        time.sleep(0.01)
    raise AssertionError(f"{path} was not written")


def test_results_keep_the_order_of_the_jobs():
    assert pool.run_all(range(20), lambda job: job * job, workers=4) == [job * job for job in range(20)]


@pytest.mark.parametrize("error", [KeyboardInterrupt, ErinfError])
def test_error_in_one_job_cancels_the_queued_ones(monkeypatch, error):
    started, lock, ended = [], threading.Lock(), threading.Event()
    end_children = pool.end_children

    def ending():
        ended.set()
        end_children()

    monkeypatch.setattr(pool, "end_children", ending)

    def work(job):
        with lock:
            started.append(job)
        if job == 0:
            raise error("stopped")
        # the other jobs run until the pool ends its children, so none finishes before the error is seen
        ended.wait(10)
        return job

    with pytest.raises(error):
        pool.run_all(range(100), work, workers=2)
    assert ended.is_set()
    # job 0 and job 1, and at most one more that a worker took up before the queue was cancelled
    assert 2 <= len(started) <= 3


def test_crash_in_a_job_is_an_error_that_names_it():
    def work(job):
        return 1 / job

    with pytest.raises(ErinfError, match="a run crashed: ZeroDivisionError"):
        pool.run_all([1, 0, 2], work, workers=1)


@pytest.mark.parametrize("error", [KeyboardInterrupt, ErinfError])
def test_error_in_one_job_kills_the_children_of_the_others(tmp_path, error):
    leader, member = tmp_path / "leader", tmp_path / "member"

    def work(job):
        if job == "sleeper":
            # a shell and a sleep it starts, one process group
            script = f"sleep 300 & echo $! > {member}; echo $$ > {leader}; wait"
            with pool.child(["sh", "-c", script]) as process:
                process.wait()
            return process.returncode
        wait_for(member)
        raise error("stopped")

    with pytest.raises(error):
        pool.run_all(["sleeper", "failing"], work, workers=2)
    for path in (leader, member):
        assert not running(wait_for(path)), path.name


def test_no_child_starts_while_the_pool_stops(monkeypatch):
    monkeypatch.setattr(pool, "_stopping", 1)
    with pytest.raises(ErinfError, match="sleep not started: the runs are being stopped"):
        with pool.child(["sleep", "300"]):
            pass
