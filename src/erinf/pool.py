"""Independent ngspice runs on a pool of workers, one run folder and one thread each."""

import os
import signal
import subprocess
import threading
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from contextlib import contextmanager

from tqdm import tqdm

from .errors import ErinfError

# the children the runs started and the pool can end
_lock = threading.Lock()
_live = set()
_stopping = 0


def cores():
    return len(os.sched_getaffinity(0))


@contextmanager
def child(argv, **options):
    """Start argv in a process group of its own and end the group when the block is left."""
    with _lock:
        if _stopping:
            raise ErinfError(f"{argv[0]} not started: the runs are being stopped")
        process = subprocess.Popen(argv, start_new_session=True, **options)
        _live.add(process)
    try:
        yield process
    finally:
        with _lock:
            _end(process)
            _live.discard(process)
        process.wait()
        for stream in (process.stdin, process.stdout, process.stderr):
            if stream is not None:
                stream.close()


def _end(process):
    # the group is signalled only while its leader is unreaped, so its id can't belong to another process yet
    if process.poll() is None:
        try:
            os.killpg(process.pid, signal.SIGKILL)
        except ProcessLookupError:
            pass


def end_children():
    """Kill every child started through child() that is still running, its process group included."""
    with _lock:
        for process in _live:
            _end(process)


def run_all(jobs, work, workers=None, label="runs"):
    """Call work(job) for every job and return the results in the order of jobs.

    The first failure or an interrupt stops the pool: runs not started yet are cancelled, the children of the
    running ones are killed, and the error is raised once those runs have ended, so no partial result escapes.
    """
    global _stopping
    jobs = list(jobs)
    workers = max(1, min(workers or cores(), len(jobs) or 1))
    results = [None] * len(jobs)
    executor = ThreadPoolExecutor(max_workers=workers)
    futures = {}
    try:
        with tqdm(total=len(jobs), desc=label, unit="run", leave=False) as bar:
            for index, job in enumerate(jobs):
                futures[executor.submit(work, job)] = index
            pending = set(futures)
            while pending:
                done, pending = wait(pending, return_when=FIRST_EXCEPTION)
                for future in done:
                    error = future.exception()
                    if error is None:
                        results[futures[future]] = future.result()
                        bar.update(1)
                    elif isinstance(error, ErinfError) or not isinstance(error, Exception):
                        raise error
                    else:
                        raise ErinfError(f"a run crashed: {error!r}") from error
    except BaseException:
        with _lock:
            _stopping += 1
        try:
            for future in futures:
                future.cancel()
            end_children()
            executor.shutdown(wait=True)
        finally:
            with _lock:
                _stopping -= 1
        raise
    executor.shutdown(wait=True)
    return results
