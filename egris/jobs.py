import multiprocessing
import os
import sys
from concurrent.futures import ProcessPoolExecutor, as_completed

from . import paths, sessions
from .errors import EgrisError

_worker_folder = None
_stop = None


def _start(queue, stop):
    global _worker_folder, _stop
    _worker_folder = paths.BUILD / "runs" / queue.get()
    _stop = stop


def _session(task):
    # a session the pool has already handed to a worker cannot be cancelled, so it is skipped here
    if _stop.is_set():
        return None
    deck, netlist_text, where, expected = task
    try:
        return sessions.run(deck, netlist_text, where, _worker_folder, expected)
    except BaseException:
        _stop.set()
        raise


def workers():
    return int(os.environ.get("EGRIS_JOBS", os.cpu_count() or 1))


def run_sessions(tasks, jobs=None):
    """Run (deck, netlist text, where, expected points) tasks, one ngspice session a worker; the first
    failure stops the rest and is raised."""
    jobs = max(1, min(jobs or workers(), len(tasks)))
    results = [None] * len(tasks)
    with multiprocessing.Manager() as manager:
        queue, stop = manager.Queue(), manager.Event()
        for number in range(jobs):
            queue.put(f"{os.getpid()}-worker-{number}")
        with ProcessPoolExecutor(jobs, initializer=_start, initargs=(queue, stop)) as pool:
            futures = {pool.submit(_session, task): index for index, task in enumerate(tasks)}
            done = 0
            for future in as_completed(futures):
                try:
                    outcome = future.result()
                except BaseException:
                    stop.set()
                    for other in futures:
                        other.cancel()
                    raise
                if outcome is None:
                    continue
                index = futures[future]
                points, cached = outcome
                results[index] = points
                done += 1
                print(f"egris: [{done}/{len(tasks)}] {tasks[index][2]}{' (cached)' if cached else ''}",
                      file=sys.stderr, flush=True)
    if done != len(tasks):
        raise EgrisError(f"{len(tasks) - done} of {len(tasks)} sessions were skipped without a failure")
    return results
