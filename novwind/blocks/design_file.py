"""Reading a block's design file: its tables and its lengths, each checked as it is read."""

import math
import tomllib

from novwind import kit


class DesignError(ValueError):
    pass


def load(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise DesignError(f"{path}: no such design file") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DesignError(f"{path}: {error}") from None


def table(design, key):
    value = design.get(key)
    if not isinstance(value, dict):
        raise DesignError(f"the design has no [{key}] table")
    return value


def length(table, key, where, rule=None):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise DesignError(f"{where}.{key} must be a length in um above 0, not {value!r}")
    nanometres = value * 1000
    if abs(nanometres - kit.GRID_NM * round(nanometres / kit.GRID_NM)) > 1e-6:
        raise DesignError(f"{where}.{key} = {value} um is off the {kit.GRID_NM} nm grid")
    if rule and value < kit.rule_um(rule) - 1e-9:
        raise DesignError(f"{where}.{key} = {value} um is under rule {rule} ({kit.rule_um(rule)} um)")
    return value
