import multiprocessing
import os
import sys
from concurrent.futures import ProcessPoolExecutor, as_completed

from . import paths, sessions

_worker_folder = None


def _start(queue):
    global _worker_folder
    _worker_folder = paths.BUILD / "runs" / queue.get()


def _session(task):
    deck, netlist_text, where, expected = task
    points, cached = sessions.run(deck, netlist_text, where, _worker_folder, expected)
    return points, cached


def workers():
    return int(os.environ.get("EGRIS_JOBS", os.cpu_count() or 1))


def run_sessions(tasks, jobs=None):
    """Run (deck, netlist text, where, expected points) tasks, one ngspice session a worker."""
    jobs = max(1, min(jobs or workers(), len(tasks)))
    manager = multiprocessing.Manager()
    queue = manager.Queue()
    for number in range(jobs):
        queue.put(f"{os.getpid()}-worker-{number}")
    results = [None] * len(tasks)
    with ProcessPoolExecutor(jobs, initializer=_start, initargs=(queue,)) as pool:
        futures = {pool.submit(_session, task): index for index, task in enumerate(tasks)}
        done = 0
        for future in as_completed(futures):
            index = futures[future]
            points, cached = future.result()
            results[index] = points
            done += 1
            print(f"egris: [{done}/{len(tasks)}] {tasks[index][2]}{' (cached)' if cached else ''}",
                  file=sys.stderr, flush=True)
    return results
