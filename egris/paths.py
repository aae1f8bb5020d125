import os
import subprocess
from pathlib import Path

from .errors import EgrisError

ROOT = Path(os.environ.get("EGRIS_ROOT", Path(__file__).resolve().parent.parent))
BUILD = ROOT / "build"

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PDK = os.environ.get("PDK", "sky130A")
KIT_NAME = "sky130_fd_sc_hd"


def kit_dir():
    return PDK_ROOT / PDK / "libs.ref" / KIT_NAME


def kit_liberty(corner):
    return kit_dir() / "lib" / f"{KIT_NAME}__{corner}.lib"


def kit_cdl():
    return kit_dir() / "cdl" / f"{KIT_NAME}.cdl"


def kit_spice():
    return kit_dir() / "spice" / f"{KIT_NAME}.spice"


def kit_lef():
    return kit_dir() / "lef" / f"{KIT_NAME}.lef"


def model_library():
    return PDK_ROOT / PDK / "libs.tech" / "combined" / "sky130.lib.spice"


def kit_spinit():
    """The kit's ngspice start-up file, which every ngspice run of the project reads as its .spiceinit."""
    return PDK_ROOT / PDK / "libs.tech" / "ngspice" / "spinit"


def write_atomic(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f"{path.name}.{os.getpid()}.tmp")
    tmp.write_text(text)
    tmp.replace(path)


def relative(path):
    """A path inside the project as written from its root, any other in full."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def revision():
    """The commit of the project tree, and whether the tree differs from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--verify", "--quiet", "--short", "HEAD"], cwd=ROOT,
                              capture_output=True, text=True)
        if head.returncode != 0 or not head.stdout.strip():
            return "no commit"
        # reports/ holds what the runs write, so a report just rewritten leaves the tree clean
        status = subprocess.run(["git", "status", "--porcelain", "--", ".", ":(exclude)reports"], cwd=ROOT,
                                capture_output=True, text=True)
    except OSError:
        return "no commit"
    commit = head.stdout.strip()
    if status.returncode != 0:
        raise EgrisError(f"{ROOT}: git status failed at {commit}: {status.stderr.strip()}")
    return f"{commit} plus local changes" if status.stdout.strip() else commit
