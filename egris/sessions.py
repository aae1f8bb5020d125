import functools
import hashlib
import json
import math
import os
import re
import resource
import shutil
import subprocess
from pathlib import Path

from . import measure, paths
from .errors import EgrisError

ERROR = re.compile(r"error|failed!|warning from checkvalid|no such vector|singular matrix|timestep too small", re.I)
_FIELDS = {"timing": measure.FIELDS, "leakage": 1}


@functools.lru_cache(maxsize=None)
def ngspice_version():
    if shutil.which("ngspice") is None:
        raise EgrisError("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "--version"], capture_output=True, text=True)
    for line in result.stdout.splitlines():
        if "ngspice-" in line:
            return line.strip(" *")
    raise EgrisError("ngspice --version printed no version line")


@functools.lru_cache(maxsize=None)
def model_hash():
    top = paths.model_library()
    if not top.is_file():
        raise EgrisError(f"{top}: model library not found")
    digest = hashlib.sha256()
    for path in sorted(top.parent.rglob("*")):
        if path.is_file():
            digest.update(str(path.relative_to(top.parent)).encode())
            digest.update(path.read_bytes())
    return digest.hexdigest()


def spinit_text():
    """The kit's ngspice start-up file as it stands; a run in any other mode is not the kit's."""
    path = paths.kit_spinit()
    try:
        text = path.read_text()
    except OSError as error:
        raise EgrisError(f"{path}: the kit's ngspice start-up file could not be read ({error.strerror})") from None
    if not text.strip():
        raise EgrisError(f"{path}: the kit's ngspice start-up file is empty")
    return text


def batch(folder, deck_name, log=None, timeout=None):
    """Run ngspice -b on folder/deck_name in the kit's mode: the kit's spinit is copied to folder/.spiceinit,
    which ngspice reads from its working folder before the deck, and the run has one thread. The output goes
    to the open file log, or, where log is None, to the result's stdout as text."""
    if shutil.which("ngspice") is None:
        raise EgrisError("ngspice is not on PATH")
    folder = Path(folder)
    (folder / ".spiceinit").write_text(spinit_text())
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    return subprocess.run(["ngspice", "-b", deck_name], cwd=folder, stdout=subprocess.PIPE if log is None else log,
                          stderr=subprocess.STDOUT, env=environment, timeout=timeout, text=log is None)


def cache_key(deck, netlist_text):
    digest = hashlib.sha256()
    for part in (deck, netlist_text, model_hash(), ngspice_version(), spinit_text()):
        digest.update(part.encode())
        digest.update(b"\0")
    return digest.hexdigest()


def parse_log(text, where, log_path):
    """Points of a session log: {("timing", label, i, j): [values], ("leakage", label): value}."""
    points = {}
    pending_error = None
    ended = False
    for line in text.splitlines():
        if ERROR.search(line) and not line.startswith("EGRIS"):
            pending_error = pending_error or line.strip()
            continue
        if not line.startswith("EGRIS "):
            continue
        fields = line.split()
        kind = fields[1] if len(fields) > 1 else None
        if kind == "end":
            ended = True
            continue
        if kind == "fail":
            # a point that did not settle, or whose output edge held too few steps after the last run allowed
            reason = fields[5] if len(fields) > 5 else ""
            if reason == "unsettled":
                what = "did not settle"
            elif reason.startswith("edge="):
                what = "held too few steps across its output edge"
            else:
                what = "failed for a reason the log does not give"
            raise EgrisError(f"{where}: point {' '.join(fields[2:5])} {what} ({' '.join(fields[5:])}); log {log_path}")
        if kind not in _FIELDS:
            raise EgrisError(f"{where}: unparsed line {line!r}; log {log_path}")
        key_length = 4 if kind == "timing" else 2
        try:
            key = (kind, fields[2], *(int(value) for value in fields[3:key_length + 1]))
        except (IndexError, ValueError):
            raise EgrisError(f"{where}: unparsed line {line!r}; log {log_path}") from None
        if len(key) != key_length:
            raise EgrisError(f"{where}: unparsed line {line!r}; log {log_path}")
        if pending_error:
            raise EgrisError(f"{where}: point {' '.join(map(str, key[1:]))}: {pending_error}; log {log_path}")
        values = fields[key_length + 1:]
        if len(values) != _FIELDS[kind]:
            raise EgrisError(f"{where}: point {' '.join(map(str, key[1:]))} printed {len(values)} values, not {_FIELDS[kind]}; log {log_path}")
        try:
            numbers = [float(value) for value in values]
        except ValueError:
            raise EgrisError(f"{where}: point {' '.join(map(str, key[1:]))} printed {values}; log {log_path}") from None
        if not all(math.isfinite(value) for value in numbers):
            raise EgrisError(f"{where}: point {' '.join(map(str, key[1:]))} printed {values}; log {log_path}")
        points[key] = numbers
    if pending_error:
        raise EgrisError(f"{where}: {pending_error} after the last point; log {log_path}")
    if not ended:
        raise EgrisError(f"{where}: the session stopped before its end; log {log_path}")
    return points


def _keep(folder, *files):
    try:
        folder.mkdir(parents=True, exist_ok=True)
        for path in files:
            shutil.copyfile(path, folder / path.name)
    except OSError as error:
        raise EgrisError(f"{folder}: could not keep the failed session's files ({error}); "
                         f"they were in {files[0].parent}") from None


def run(deck, netlist_text, where, workdir, expected=None):
    """Run one ngspice session in workdir, or return its cached result."""
    key = cache_key(deck, netlist_text)
    cache = paths.BUILD / "cache" / f"{key}.json"
    if cache.is_file():
        try:
            stored = json.loads(cache.read_text())
            return {tuple(item[0]): item[1] for item in stored["points"]}, True
        except (ValueError, KeyError, TypeError):
            cache.unlink()
    workdir.mkdir(parents=True, exist_ok=True)
    deck_path = workdir / "session.sp"
    log_path = workdir / "session.log"
    deck_path.write_text(deck)
    # a worker runs one ngspice at a time, so the children's count grows by this session's CPU alone
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log_path, "w") as log:
        result = batch(workdir, deck_path.name, log)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    text = log_path.read_text(errors="replace")

    # a failed session's deck and log are copied aside, because the next session reuses the worker folder
    kept = paths.BUILD / "runs" / "failed" / key[:16]
    try:
        if result.returncode != 0:
            raise EgrisError(f"{where}: ngspice exited with {result.returncode}; log {kept / log_path.name}")
        points = parse_log(text, where, kept / log_path.name)
        if expected is not None:
            missing = sorted(set(expected) - set(points), key=str)
            if missing:
                raise EgrisError(f"{where}: point {' '.join(map(str, missing[0][1:]))} was not printed; "
                                 f"log {kept / log_path.name}")
    except EgrisError:
        _keep(kept, deck_path, log_path)
        raise

    stored = {"where": where, "ngspice": ngspice_version(), "cpu_s": round(cpu, 3),
              "points": [[list(k), v] for k, v in points.items()]}
    paths.write_atomic(cache, json.dumps(stored))
    return points, False
