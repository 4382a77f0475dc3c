# Design file access
import pathlib
import tomllib


class DesignError(ValueError):
    pass


def load(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise DesignError(f"design file {path} not found")
    try:
        with path.open("rb") as handle:
            design = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"design file {path} is not valid TOML: {error}") from None
    if "adder" not in design:
        raise DesignError(f"design file {path} has no [adder] table")
    return design


def adder_value(design, key, kind=float):
    adder = design["adder"]
    if key not in adder:
        raise DesignError(f"[adder] has no {key}")
    value = adder[key]
    if kind is float and isinstance(value, (int, float)) and not isinstance(value, bool):
        return float(value)
    if kind is int and isinstance(value, int) and not isinstance(value, bool):
        return value
    raise DesignError(f"[adder] {key} = {value!r} is not a {kind.__name__}")
