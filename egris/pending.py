import re
import sys

from . import paths
from .errors import EgrisError

# accuracy gates may never stand on the list: signoff's reference (kit median) and arcs,
# and the project's verification at unseen points, timed paths and ring solve
ACCURACY = ("reference", "arcs", "median", "verify", "unseen", "timed-path", "path-stage", "check-paths", "ring-solve",
            "check-ring")
# figures that signoff's arcs check compares only roughly, and whose miss it lets stand on the list
ROUGH = ("capacitance", "leakage", "energy")
KEY = re.compile(r"^[A-Za-z0-9_*.-]+:[A-Za-z0-9_*.-]+(:\S+)?$")
UNBUILT = re.compile(r"not built|not characterised|comes with", re.I)


def rows(text, where="signoff/pending"):
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2 or not KEY.match(parts[0]):
            raise EgrisError(f"{where}:{number}: a row needs a key NAME:CHECK[:ITEM] and a reason: {line!r}")
        found.append((parts[0], parts[1].strip()))
    return found


def rough(words):
    """An item of signoff's arcs check that names one of its rough figures: CELL/CORNER/FIGURE/WHAT."""
    if len(words) != 2 or words[0] != "arcs":
        return False
    parts = words[1].split("/")
    return len(parts) == 4 and parts[2] in ROUGH and all(parts) and "*" not in words[1]


def problems(entries):
    """Rows that name an accuracy gate, or project rows that do not say what is missing."""
    found = []
    for key, reason in entries:
        words = key.lower().split(":")[1:]
        if rough(words):
            continue
        if any(gate in word for word in words for gate in ACCURACY):
            found.append(f"{key}: names an accuracy check, which may not be pending")
        elif key.startswith("plan:") and not UNBUILT.search(reason):
            found.append(f"{key}: a plan row must say which part is not built yet")
    return found


def main():
    path = paths.ROOT / "signoff" / "pending"
    try:
        entries = rows(path.read_text())
    except FileNotFoundError:
        print(f"egris pending: {path} is missing", file=sys.stderr)
        return 1
    except EgrisError as error:
        print(f"egris pending: {error}", file=sys.stderr)
        return 1
    found = problems(entries)
    for problem in found:
        print(f"egris pending: {problem}", file=sys.stderr)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
