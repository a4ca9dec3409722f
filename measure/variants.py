# ==============================================================================
# variants.py  Configuration, benches and file names of each variant
# ==============================================================================

import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

DEFAULT = "abeclamp"


@dataclass(frozen=True)
class Variant:
    name: str
    suffix: str
    benches: str
    drawn: bool

    @property
    def config(self):
        return f"signoff/{self.name}.toml"

    @property
    def limits(self):
        return f"signoff/{self.name}.limits.toml"

    @property
    def include(self):
        return f'include = "{self.limits}"'

    def deck(self, bench):
        return f"{self.benches}/{bench}.sp"

    def output(self, folder, stem, extension):
        return f"{folder}/{stem}{self.suffix}.{extension}"

    def command(self, target):
        option = "" if self.name == DEFAULT else f" VARIANT={self.name}"
        return f"make {target}{option}"

    def made_by(self, target, script):
        return f"{self.command(target)} ({script})"


# Both variants have their detector, BigFET and pad cell drawn, so their
# records are from the extracted blocks.
VARIANTS = {
    "abeclamp":   Variant("abeclamp", "", "benches", True),
    "abeclamp33": Variant("abeclamp33", "33", "benches/abeclamp33", True),
}


def variant(name=DEFAULT):
    if name not in VARIANTS:
        raise ValueError(f"unknown variant {name!r}, not one of "
                         + ", ".join(sorted(VARIANTS)))
    return VARIANTS[name]


# ------------------------------------------------------------------------------
# Facts read from the variant's own files
# ------------------------------------------------------------------------------

PARAM = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.IGNORECASE)


def deck_param(path, name):
    """Return the number that a deck's own .param line gives name."""
    found = []
    for line in Path(path).read_text().splitlines():
        match = PARAM.match(line.strip())
        if match and match.group(1).lower() == name.lower():
            found.append(match.group(2))
    if len(found) != 1:
        raise ValueError(f"{path}: {len(found)} .param lines for {name}, "
                         f"expected one")
    try:
        return float(found[0])
    except ValueError:
        raise ValueError(f"{path}: .param {name} = {found[0]} is not a "
                         f"number") from None


def limits_data(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def spec_row(data, name):
    """Return the one locked row of that name."""
    rows = [spec for spec in data.get("spec", []) if spec.get("name") == name]
    if len(rows) != 1:
        raise ValueError(f"{len(rows)} rows named {name}, expected one")
    return rows[0]


def row_limit(data, name, bound="max"):
    """Return the bound of one locked row, which must give it."""
    row = spec_row(data, name)
    if bound not in row:
        raise ValueError(f"row {name} has no {bound}")
    return float(row[bound])


def corner_entry(data, name):
    """Return one corner's table of a limits file."""
    corners = [entry for entry in data.get("corner", [])
               if entry.get("name") == name]
    if len(corners) != 1:
        raise ValueError(f"{len(corners)} corners named {name}, expected one")
    return corners[0]


def row_corner(data, name):
    """Return the corner of a row that holds at one corner alone."""
    corners = spec_row(data, name).get("corners", [])
    if len(corners) != 1:
        raise ValueError(f"row {name} holds at {len(corners)} corners, "
                         f"expected one")
    return corner_entry(data, corners[0])


def library_cells(config_path):
    """Return the leaf cells that a configuration simulates."""
    with open(config_path, "rb") as handle:
        data = tomllib.load(handle)
    cells = data.get("library", {}).get("cells", [])
    if not cells:
        raise ValueError(f"{config_path} lists no library cells")
    return tuple(cells)
