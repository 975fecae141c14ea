import copy
import json
from pathlib import Path

from . import liberty
from .files import replace_text

# Taken from the committed figures, because they describe the full build that made them
CARRIED_GLOBALS = ("stats", "tree", "generated", "cells")

FULL_BUILD = "run the full build (make library) and commit its library and figures"

# SECTION KINDS
LISTS = {"entries", "series", "empty list"}
DICTS = {"cells", "dict", "empty dict"}
KINDS = {
    "entries": "a list of entries",
    "series": "a list of values",
    "empty list": "an empty list",
    "cells": "a dict keyed by cell",
    "dict": "a dict",
    "empty dict": "an empty dict",
    "value": "a single value",
}


class AssemblyError(RuntimeError):
    pass


# FILES
def library_path(root, corner):
    """The Liberty file of a corner under a library folder (lib/ or build/lib/)."""
    return Path(root) / corner / f"effort_{corner}.lib"


def figures_path(root, corner):
    """The figures file that sits beside the corner's Liberty file."""
    return Path(root) / corner / f"effort_{corner}.json"


# LIBRARY
def assemble_library(committed_path, fresh, out_path, name, corner, header, comment_lines=()):
    """Write the committed library with the fresh cells in place of their committed records.

    Returns the cell names in library order and the fresh ones among them, in the same order.
    """
    committed_path = Path(committed_path)
    try:
        records = liberty.read_back(committed_path)
    except OSError as error:
        raise AssemblyError(f"{committed_path}: cannot read the committed library ({error.strerror})") from None
    except ValueError as error:
        raise AssemblyError(f"{committed_path}: committed library does not read back ({error})") from None
    if not records:
        raise AssemblyError(f"{committed_path}: committed library holds no cells")
    names = [record["cell"] for record in records]

    replacements = {}
    for index, record in enumerate(fresh):
        cell = record.get("cell") if isinstance(record, dict) else None
        if not isinstance(cell, str):
            raise AssemblyError(f"fresh record {index} has no cell name")
        if cell in replacements:
            raise AssemblyError(f"fresh cell {cell} is given twice")
        if cell not in names:
            raise AssemblyError(f"fresh cell {cell} is not in the committed library {committed_path}, which is out "
                                f"of date: {FULL_BUILD}")
        replacements[cell] = record
    if not replacements:
        raise AssemblyError("no fresh cells to assemble")

    cells = [replacements.get(record["cell"], record) for record in records]
    try:
        liberty.write_library(out_path, name, corner, header, cells, comment_lines=comment_lines)
    except ValueError as error:
        raise AssemblyError(f"{out_path}: {error}") from None
    return names, [cell for cell in names if cell in replacements]


# FIGURES
def cell_order(committed):
    cells = committed.get("cells")
    if not isinstance(cells, list) or not cells or not all(isinstance(cell, str) for cell in cells):
        raise AssemblyError("committed figures have no cells list to order the sections by")
    return list(dict.fromkeys(cells))


def kind(value, cells):
    if isinstance(value, list):
        if not value:
            return "empty list"
        # A list that holds any dict is taken as entries, so a stray value in it fails as an entry without a cell
        return "entries" if any(isinstance(item, dict) for item in value) else "series"
    if isinstance(value, dict):
        if not value:
            return "empty dict"
        named = [key in cells for key in value]
        if all(named):
            return "cells"
        return "mixed" if any(named) else "dict"
    return "value"


def section_kind(section, committed, fresh, cells):
    """How a section is assembled: per-cell "entries" or "cells", or "global" from the fresh figures."""
    kinds = {"committed": kind(committed, cells), "fresh": kind(fresh, cells)}
    for side, found in kinds.items():
        if found == "mixed":
            raise AssemblyError(f"section {section}: {side} keys mix cell names with other names")
    pair = set(kinds.values())
    if pair <= {"entries", "empty list"}:
        return "entries"
    if pair in ({"cells"}, {"cells", "empty dict"}):
        return "cells"
    if pair <= {"series", "empty list"} or pair <= {"dict", "empty dict"} or pair == {"value"}:
        return "global"
    if pair & LISTS and pair & DICTS:
        raise AssemblyError(f"section {section} is a list in one of the figures and a dict in the other "
                            f"(committed {KINDS[kinds['committed']]}, fresh {KINDS[kinds['fresh']]})")
    if pair == {"cells", "dict"}:
        raise AssemblyError(f"section {section} is keyed by cell name in one of the figures and not in the other")
    if pair == {"entries", "series"}:
        raise AssemblyError(f"section {section} holds entries in one of the figures and plain values in the other")
    raise AssemblyError(f"section {section} is {KINDS[kinds['committed']]} in the committed figures and "
                        f"{KINDS[kinds['fresh']]} in the fresh ones")


def by_cell(section, side, entries, cells):
    grouped = {}
    for index, entry in enumerate(entries):
        cell = entry.get("cell") if isinstance(entry, dict) else None
        if cell is None:
            raise AssemblyError(f"section {section}: {side} entry {index} has no cell")
        if not isinstance(cell, str) or cell not in cells:
            raise AssemblyError(f"section {section}: {side} entry {index} is of {cell!r}, which is not in the "
                                f"committed cells list")
        grouped.setdefault(cell, []).append(entry)
    return grouped


def outside_sample(section, cells, sample):
    stray = [cell for cell in cells if cell not in sample]
    if stray:
        raise AssemblyError(f"section {section}: fresh entries of {', '.join(stray)}, which are not sample cells")


def assemble_figures(committed, fresh, sample_cells):
    """Committed figures with the sample cells' entries and the global figures taken from the fresh run."""
    for side, figures in (("committed", committed), ("fresh", fresh)):
        if not isinstance(figures, dict):
            raise AssemblyError(f"{side} figures are not a JSON object")
    if isinstance(sample_cells, str) or not sample_cells:
        raise AssemblyError("sample_cells must name at least one cell")
    order = cell_order(committed)
    listed = set(order)
    sample = set(sample_cells)
    unknown = sorted(sample - listed)
    if unknown:
        raise AssemblyError(f"sample cells {', '.join(unknown)} are not in the committed figures: {FULL_BUILD}")

    assembled = {}
    covered = set()
    for section in list(committed) + [key for key in fresh if key not in committed]:
        if section in CARRIED_GLOBALS:
            if section not in committed:
                raise AssemblyError(f"committed figures have no {section}")
            assembled[section] = copy.deepcopy(committed[section])
            continue
        if section not in committed or section not in fresh:
            side = "committed" if section in committed else "fresh"
            raise AssemblyError(f"section {section} is in the {side} figures only")

        found = section_kind(section, committed[section], fresh[section], listed)
        if found == "global":
            assembled[section] = copy.deepcopy(fresh[section])
        elif found == "entries":
            old = by_cell(section, "committed", committed[section], listed)
            new = by_cell(section, "fresh", fresh[section], listed)
            outside_sample(section, new, sample)
            covered |= set(new)
            assembled[section] = [copy.deepcopy(entry) for cell in order
                                  for entry in (new if cell in sample else old).get(cell, [])]
        else:
            outside_sample(section, fresh[section], sample)
            covered |= set(fresh[section])
            merged = {}
            for cell in order:
                source = fresh[section] if cell in sample else committed[section]
                if cell in source:
                    merged[cell] = copy.deepcopy(source[cell])
            assembled[section] = merged

    missing = sorted(sample - covered)
    if missing:
        raise AssemblyError(f"sample cells {', '.join(missing)} have entries in no section of the fresh figures")
    return assembled


def read_figures(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise AssemblyError(f"{path}: cannot read the figures ({error.strerror})") from None
    try:
        figures = json.loads(text, parse_constant=refuse_constant)
    except ValueError as error:
        raise AssemblyError(f"{path}: figures are not valid JSON ({error})") from None
    if not isinstance(figures, dict):
        raise AssemblyError(f"{path}: figures are not a JSON object")
    return figures


def refuse_constant(name):
    raise ValueError(f"{name} is not a JSON number")


def write_figures(path, figures):
    path = Path(path)
    if not isinstance(figures, dict):
        raise AssemblyError(f"{path}: figures must be a dict")
    try:
        text = json.dumps(figures, indent=1, sort_keys=True, allow_nan=False) + "\n"
    except (TypeError, ValueError) as error:
        raise AssemblyError(f"{path}: figures cannot be written as JSON ({error})") from None
    return replace_text(path, text)
