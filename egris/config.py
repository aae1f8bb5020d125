import tomllib

from . import paths
from .errors import EgrisError


def load_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise EgrisError(f"{path}: file not found") from None
    except tomllib.TOMLDecodeError as error:
        raise EgrisError(f"{path}: not valid TOML ({error})") from None


def cells(path=None):
    data = load_toml(path or paths.ROOT / "cells.toml")
    entries = data.get("cell")
    if not isinstance(entries, list) or not entries:
        raise EgrisError(f"{path or 'cells.toml'}: no [[cell]] entries")
    table = {}
    for entry in entries:
        name = entry.get("name")
        if not isinstance(name, str) or not isinstance(entry.get("drive_kohm"), (int, float)):
            raise EgrisError(f"{path or 'cells.toml'}: each [[cell]] needs name and drive_kohm")
        table[name] = entry
    return table


def cell(name, path=None):
    table = cells(path)
    if name not in table:
        raise EgrisError(f"unknown cell {name}; cells.toml lists {', '.join(table)}")
    return table[name]


def corners(path=None):
    path = path or paths.ROOT / "corners" / "kit.toml"
    data = load_toml(path)
    table = {}
    for entry in data.get("corner", []):
        try:
            name = entry["name"]
            table[name] = {
                "name": name,
                "process": str(entry["process"]),
                "vdd": float(entry["vdd"]),
                "temp": float(entry["temp"]),
                "liberty": str(entry["liberty"]),
            }
        except (KeyError, TypeError, ValueError):
            raise EgrisError(f"{path}: corner entry {entry!r} needs name, process, vdd, temp and liberty") from None
    if not table:
        raise EgrisError(f"{path}: no [[corner]] entries")
    return table


def corner(name, path=None):
    table = corners(path)
    if name not in table:
        raise EgrisError(f"unknown corner {name}; the corners file lists {', '.join(table)}")
    return table[name]
