from __future__ import annotations

import math
import tomllib
from pathlib import Path

from egad import ROOT

VALUE_KEYS = {"value", "unit", "source"}


def read_set(folder: Path, mechanism: str, name: str, error) -> tuple:
    """Text and shown path of config/MECHANISM/NAME.toml."""
    path = Path(folder) / mechanism / f"{name}.toml"
    shown = path.relative_to(ROOT) if path.is_relative_to(ROOT) else path
    if not path.is_file():
        raise error(f"{mechanism.upper()} parameter set {shown} not found")
    return path, str(shown)


def parse_table(text: str, path: str, keys: set, error) -> dict:
    """The TOML of a set, with no unknown key and a name."""
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as failure:
        raise error(f"{path}: {failure}") from None
    unknown = sorted(set(data) - keys - {"name"})
    if unknown:
        raise error(f"{path}: unknown key {', '.join(unknown)}")
    name = data.get("name")
    if not isinstance(name, str) or not name:
        raise error(f"{path}: no name")
    return data


def value(path: str, data: dict, key: str, error) -> tuple:
    """A value above 0 with its source or stated assumption."""
    entry = data.get(key)
    if not isinstance(entry, dict):
        raise error(f"{path}: no [{key}] table")
    strangers = sorted(set(entry) - VALUE_KEYS)
    if strangers:
        raise error(f"{path}: {key}: unknown key {', '.join(strangers)}")
    number = entry.get("value")
    if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number):
        raise error(f"{path}: {key}.value is {number!r}, not a number")
    if number <= 0:
        raise error(f"{path}: {key} is {number!r}, not above 0")
    source = entry.get("source")
    if not isinstance(source, str) or not source.strip():
        raise error(f"{path}: {key} has no source or stated assumption")
    return float(number), source


def exponent(path: str, data: dict, key: str, error) -> tuple:
    """A time exponent, strictly between 0 and 1, with its source."""
    number, source = value(path, data, key, error)
    if number >= 1:
        raise error(f"{path}: {key} is {number!r}, not below 1")
    return number, source


def check_name(params, name: str, shown: str, path: Path, error):
    if params.name != name:
        raise error(f"{shown}: names itself {params.name}, not {name}")
    params.file = path


def table(where: str, entry, keys, error, kind: str = "a table") -> dict:
    """A subtable of a set, with no unknown key."""
    if not isinstance(entry, dict):
        raise error(f"{where} is not {kind}")
    strangers = sorted(set(entry) - set(keys))
    if strangers:
        raise error(f"{where}: unknown key {', '.join(strangers)}")
    return entry


def number(where: str, key: str, value, error) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise error(f"{where}: {key} is {value!r}, not a number")
    return float(value)
