# Design file access
import math
import pathlib
import tomllib

from cinch_tone import kit as kits

SMALLEST_UM = 0.01
LARGEST_UM = 10000.0


class DesignError(ValueError):
    pass


class SizingError(ValueError):
    pass


def read_toml(path, description, error_class):
    if not str(path).strip():
        raise error_class(f"the {description} name is empty; give a path")
    path = pathlib.Path(path)
    try:
        if path.is_dir():
            raise error_class(f"{description} {path} is a folder, not a file")
        if not path.is_file():
            raise error_class(f"{description} {path} not found")
        with path.open("rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise error_class(f"{description} {path} is not valid TOML: {error}") from None
    except UnicodeDecodeError:
        raise error_class(f"{description} {path} is not text") from None
    except RecursionError:
        raise error_class(f"{description} {path} nests too deeply to be read") from None
    except OSError as error:
        raise error_class(f"{description} {path} cannot be read ({error.strerror})") from None


def load(path):
    design = read_toml(path, "design file", DesignError)
    if not isinstance(design.get("adder"), dict):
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


def size_value(design, key):
    value = adder_value(design, key)
    if not math.isfinite(value) or value <= 0:
        raise DesignError(f"[adder] {key} = {value!r} is not a positive size")
    if not SMALLEST_UM <= value <= LARGEST_UM:
        raise DesignError(f"[adder] {key} = {value:g} um is not a drawable size ({SMALLEST_UM:g} to {LARGEST_UM:g} um)")
    return value


def at_least_minimum(value, name, kit, kind, dimension):
    # Refuse undrawable devices
    minimum = kits.minimum_um(kit, kind, dimension)
    if value < minimum:
        raise DesignError(f"{name} = {value:g} um lies below the {kits.title(kit)} minimum {kind} {dimension} of "
                          f"{minimum:g} um; run cinch-tone size --kit {kit}")
    return value


def device_size(design, key, kind, dimension):
    # Read a drawable adder size
    return at_least_minimum(size_value(design, key), f"[adder] {key}", kit_name(design), kind, dimension)


def size_list(design, key, count):
    # Read one size a group
    values = design["adder"].get(key)
    if not isinstance(values, list) or len(values) != count:
        raise DesignError(f"[adder] {key} = {values!r} is not a list of {count} sizes, one for each group")
    return [size_value({"adder": {key: value}}, key) for value in values]


def kit_name(design):
    return kits.check(design.get("kit"), DesignError)


def device_list(design, key, count, kind, dimension):
    return [at_least_minimum(value, f"[adder] {key}", kit_name(design), kind, dimension)
            for value in size_list(design, key, count)]
