"""Characterisation settings."""

import tomllib


class ConfigError(Exception):
    """A settings file that cannot be used."""


def load(path):
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except OSError as error:
        raise ConfigError(f"{path}: {error.strerror}") from error
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path}: {error}") from error
    for key in ("library", "corner", "cell"):
        if key not in config:
            raise ConfigError(f"{path}: no [{key}] table")
    library = config["library"]
    for key in ("name", "netlist", "lef", "slews_ns", "loads_pf", "settle_ns"):
        if key not in library:
            raise ConfigError(f"{path}: [library] has no {key}")
    for key in ("slews_ns", "loads_pf"):
        values = library[key]
        if len(values) < 2 or any(b <= a for a, b in zip(values, values[1:])) or values[0] <= 0:
            raise ConfigError(f"{path}: [library] {key} must rise from a positive first value")
    return config


def level(expression, vdd):
    """A level written as a number or as an expression in vdd, such as 'vdd - 0.3'."""
    if isinstance(expression, (int, float)):
        return float(expression)
    allowed = set("vd0123456789.+-*/ ()")
    if not set(expression) <= allowed:
        raise ConfigError(f"level '{expression}' may hold only vdd, numbers and + - * /")
    return float(eval(expression, {"__builtins__": {}}, {"vdd": vdd}))
