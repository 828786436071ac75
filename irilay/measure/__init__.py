import json
import math
import re
import tomllib
from pathlib import Path


class MeasureError(Exception):
    pass


def read_figure(log_path, name, error=MeasureError):
    """The one value printed as 'name = X' in an ngspice log; repeats must agree, and it must be positive."""
    log_path = Path(log_path)
    if not log_path.is_file():
        raise error(f"{log_path} is missing")
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(.*?)\s*$")
    values = []
    for line in log_path.read_text(errors="replace").splitlines():
        match = pattern.match(line)
        if not match:
            continue
        text = match.group(1)
        try:
            value = float(text)
        except ValueError:
            raise error(f"{log_path}: {name} value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise error(f"{log_path}: {name} value {text!r} is not a finite number")
        if value <= 0:
            raise error(f"{log_path}: {name} = {text} is not positive")
        values.append(value)
    if not values:
        raise error(f"{log_path} has no '{name} = X' line")
    if len(set(values)) > 1:
        raise error(f"{log_path} holds differing {name} lines: {', '.join(f'{v:g}' for v in values)}")
    return values[0]


def read_data(path, what, error=MeasureError, hint=""):
    """A JSON or TOML table by its suffix, refused with `error` when missing or garbled."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{what} {path} is missing{hint}")
    if path.suffix == ".json":
        language, parse, garbled = "JSON", json.loads, json.JSONDecodeError
    else:
        language, parse, garbled = "TOML", tomllib.loads, tomllib.TOMLDecodeError
    try:
        return parse(path.read_text())
    except (garbled, UnicodeDecodeError) as problem:
        raise error(f"{what} {path} is not valid {language}: {problem}") from None
    except OSError as problem:
        raise error(f"{what} {path} cannot be read: {problem}") from None
