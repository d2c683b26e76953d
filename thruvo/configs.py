import tomllib
from pathlib import Path

from thruvo.errors import ThruvoError
from thruvo.kit import ROOT

# Sign-off configurations of kind cells, in CI's order (architecture, Sign-off)
CONFIGS = (ROOT / "signoff" / "central.toml", ROOT / "signoff" / "core.toml")


def shown(path):
    path = Path(path)
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def read_config(path):
    """A configuration or limits file as a table, with a plain error where it can't be read."""
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise ThruvoError(f"{shown(path)} not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ThruvoError(f"{shown(path)} cannot be read: {error}") from None
    except tomllib.TOMLDecodeError as error:
        raise ThruvoError(f"{shown(path)} does not parse: {error}") from None


def library_cells(path):
    cells = read_config(path).get("library", {}).get("cells", [])
    if not isinstance(cells, list) or not all(isinstance(cell, str) for cell in cells):
        raise ThruvoError(f"{shown(path)}: library.cells is not a list of cell names")
    return cells


def config_of(cell, configs=CONFIGS):
    """The configuration whose library holds the cell."""
    found = [path for path in configs if cell in library_cells(path)]
    if len(found) > 1:
        raise ThruvoError(f"cell {cell} is in the library of {' and '.join(str(shown(path)) for path in found)}")
    if not found:
        raise ThruvoError(f"cell {cell} is in no sign-off library ({', '.join(str(shown(path)) for path in configs)})")
    return found[0]


def limits_of(config):
    """The locked limits file that a configuration includes."""
    include = read_config(config).get("include")
    if not isinstance(include, str) or not include:
        raise ThruvoError(f"{shown(config)} includes no limits file")
    return ROOT / include


def library_prefix(config):
    """The Liberty library's name before its corner: thruvo for central, thruvo_core for core."""
    stem = Path(config).stem
    return "thruvo" if stem == "central" else f"thruvo_{stem}"
