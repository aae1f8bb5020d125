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


PAIR_SUFFIX = {"LOWLVPWR": "lowlv"}


def pair_suffix(supplies):
    """The kit's naming for a supply pair: _lowlv1v20 for LOWLVPWR at 1.2 V."""
    parts = []
    for supply, volts in sorted(supplies.items()):
        if supply not in PAIR_SUFFIX:
            raise EgrisError(f"supply pair names {supply}; only {', '.join(PAIR_SUFFIX)} can be set")
        hundredths = round(volts * 100)
        if not 0 < hundredths < 1000 or abs(hundredths - volts * 100) > 1e-6:
            raise EgrisError(f"supply pair gives {supply} {volts!r} V, which the naming cannot carry")
        parts.append(f"_{PAIR_SUFFIX[supply]}{hundredths // 100}v{hundredths % 100:02d}")
    return "".join(parts)


def pairs(kit_corners, path=None):
    """Supply-pair corners: a kit corner with some supplies set apart from its voltage_map."""
    path = path or paths.ROOT / "corners" / "pairs.toml"
    data = load_toml(path)
    table = {}
    for entry in data.get("pair", []):
        try:
            name, base, cells = entry["name"], entry["corner"], entry["cells"]
            supplies = {str(key): float(value) for key, value in entry["supplies"].items()}
        except (KeyError, TypeError, ValueError, AttributeError):
            raise EgrisError(f"{path}: pair entry {entry!r} needs name, corner, supplies and cells") from None
        if set(entry) != {"name", "corner", "supplies", "cells"}:
            raise EgrisError(f"{path}: pair {name} has unknown keys {sorted(set(entry) - {'name', 'corner', 'supplies', 'cells'})}")
        if base not in kit_corners:
            raise EgrisError(f"{path}: pair {name} names corner {base}, which the kit does not have")
        if not supplies or not isinstance(cells, list) or not cells or not all(isinstance(c, str) for c in cells):
            raise EgrisError(f"{path}: pair {name} needs at least one supply and one cell")
        if name != base + pair_suffix(supplies):
            raise EgrisError(f"{path}: pair {name} should be named {base + pair_suffix(supplies)} for its supplies")
        table[name] = dict(kit_corners[base], name=name, base=base, supplies=supplies, cells=cells)
    return table


def corners(path=None, pairs_path=None):
    """Kit corners and supply pairs, by name."""
    table = kit_corners(path)
    table.update(pairs(table, pairs_path))
    return table


def kit_corners(path=None):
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
