"""Independent ngspice runs on a pool of workers, one run folder and one thread each."""

import os
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait

from tqdm import tqdm

from .errors import ErinfError


def cores():
    return len(os.sched_getaffinity(0))


def run_all(jobs, work, workers=None, label="runs"):
    """Call work(job) for every job and return the results in the order of jobs.

    The first failure stops the pool: runs not started yet are cancelled, and the
    error is raised once the running ones are done, so no partial result escapes.
    """
    jobs = list(jobs)
    workers = max(1, min(workers or cores(), len(jobs) or 1))
    results = [None] * len(jobs)
    with ThreadPoolExecutor(max_workers=workers) as executor, \
            tqdm(total=len(jobs), desc=label, unit="run", leave=False) as bar:
        futures = {executor.submit(work, job): index for index, job in enumerate(jobs)}
        pending = set(futures)
        while pending:
            done, pending = wait(pending, return_when=FIRST_EXCEPTION)
            for future in done:
                error = future.exception()
                if error is not None:
                    for other in pending:
                        other.cancel()
                    wait(pending)
                    if isinstance(error, ErinfError):
                        raise error
                    raise ErinfError(f"a run crashed: {error!r}") from error
                results[futures[future]] = future.result()
                bar.update(1)
    return results
