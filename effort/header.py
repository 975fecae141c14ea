import math
import re
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty
from liberty.types import EscapedString, WithUnit

CELL_START = re.compile(r"^\s*cell\s*\(")
COMMENT = re.compile(r"/\*.*?\*/", re.DOTALL)
QUOTED = re.compile(r'"[^"\n]*"')

PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}
UNIT_TEXT = re.compile(r"^(1|10|100)\s*([fpnumk]?)(s|V|A|W|ohm)$")

THRESHOLDS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
)
UNITS = {  # attribute: SI base it must carry
    "time_unit": "s",
    "voltage_unit": "V",
    "current_unit": "A",
    "leakage_power_unit": "W",
    "pulling_resistance_unit": "ohm",
}


class HeaderError(ValueError):
    pass


def unit_scale(text):
    """SI value of a Liberty unit string such as "1ns" or "100uW"."""
    match = UNIT_TEXT.match(text.strip())
    if not match:
        raise ValueError(f"not a Liberty unit: {text!r}")
    return int(match.group(1)) * PREFIXES[match.group(2)]


def capacitance_scale(value, unit):
    match = re.fullmatch(r"([fpnum]?)f", unit.strip(), re.IGNORECASE)
    if not match:
        raise ValueError(f"not a capacitance unit: {unit!r}")
    return value * PREFIXES[match.group(1).lower()]


@dataclass(frozen=True)
class Header:
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    time_unit: str
    voltage_unit: str
    current_unit: str
    leakage_power_unit: str
    pulling_resistance_unit: str
    capacitive_load_unit: tuple
    default_max_transition: float
    nom_voltage: float
    nom_temperature: float
    nom_process: float

    # SI SCALES
    @property
    def time_scale(self):
        return unit_scale(self.time_unit)

    @property
    def voltage_scale(self):
        return unit_scale(self.voltage_unit)

    @property
    def current_scale(self):
        return unit_scale(self.current_unit)

    @property
    def leakage_power_scale(self):
        return unit_scale(self.leakage_power_unit)

    @property
    def resistance_scale(self):
        return unit_scale(self.pulling_resistance_unit)

    @property
    def capacitance_scale(self):
        return capacitance_scale(*self.capacitive_load_unit)

    @property
    def energy_scale(self):
        # Liberty internal power is in capacitive_load_unit times voltage_unit squared
        return self.capacitance_scale * self.voltage_scale**2


# READING
def header_text(path):
    """Text of the library before its first cell group, with the library group closed."""
    lines = []
    try:
        with open(path, encoding="utf-8", errors="replace") as stream:
            for line in stream:
                if CELL_START.match(line):
                    break
                lines.append(line)
    except FileNotFoundError:
        raise HeaderError(f"{path}: Liberty file not found") from None
    except OSError as error:
        raise HeaderError(f"{path}: cannot read ({error.strerror})") from None

    text = "".join(lines)
    bare = QUOTED.sub('""', COMMENT.sub("", text))
    depth = bare.count("{") - bare.count("}")
    if depth < 0:
        raise HeaderError(f"{path}: header closes more groups than it opens")
    return text + "}\n" * depth


def number(path, library, name, low=None, high=None):
    value = single(path, library, name)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise HeaderError(f"{path}: {name} is not a number ({value!r})")
    value = float(value)
    if not math.isfinite(value):
        raise HeaderError(f"{path}: {name} is not finite ({value!r})")
    if (low is not None and value < low) or (high is not None and value > high):
        raise HeaderError(f"{path}: {name} = {value:g} is outside [{low}, {high}]")
    return value


def single(path, library, name):
    values = library.get_attributes(name)
    if not values:
        raise HeaderError(f"{path}: header has no {name}")
    if len(values) > 1:
        raise HeaderError(f"{path}: header sets {name} {len(values)} times")
    return values[0]


def unit(path, library, name):
    value = single(path, library, name)
    if isinstance(value, EscapedString):
        text = value.value
    elif isinstance(value, WithUnit):
        text = f"{value.value:g}{value.unit}"
    else:
        text = str(value)
    text = text.strip()
    match = UNIT_TEXT.match(text)
    if not match or match.group(3) != UNITS[name]:
        raise HeaderError(f"{path}: {name} {text!r} is not a Liberty unit of {UNITS[name]}")
    return text


def load_unit(path, library):
    name = "capacitive_load_unit"
    value = single(path, library, name)
    if not isinstance(value, list) or len(value) != 2:
        raise HeaderError(f"{path}: {name} must be (number, unit), found {value!r}")
    scale, text = value
    if isinstance(scale, bool) or not isinstance(scale, (int, float)) or not math.isfinite(scale) or scale <= 0:
        raise HeaderError(f"{path}: {name} has a bad scale {scale!r}")
    text = text.value if isinstance(text, EscapedString) else str(text)
    if not re.fullmatch(r"[fp]f", text.strip(), re.IGNORECASE):
        raise HeaderError(f"{path}: {name} unit {text!r} is neither ff nor pf")
    return (float(scale), text.strip().lower())


def read_header(path):
    path = Path(path)
    text = header_text(path)
    try:
        library = parse_liberty(text)
    except LibertyParserError as error:
        raise HeaderError(f"{path}: header does not parse: {error}") from None
    if library.group_name != "library":
        raise HeaderError(f"{path}: top group is {library.group_name}, not library")

    fields = {name: number(path, library, name, 0.0, 100.0) for name in THRESHOLDS}
    fields["slew_derate_from_library"] = number(path, library, "slew_derate_from_library", 0.0, 1.0)
    if fields["slew_derate_from_library"] <= 0.0:
        raise HeaderError(f"{path}: slew_derate_from_library must be above zero")
    for name in UNITS:
        fields[name] = unit(path, library, name)
    fields["capacitive_load_unit"] = load_unit(path, library)
    fields["default_max_transition"] = number(path, library, "default_max_transition", 0.0)
    fields["nom_voltage"] = number(path, library, "nom_voltage", 0.0)
    fields["nom_temperature"] = number(path, library, "nom_temperature", -273.15)
    fields["nom_process"] = number(path, library, "nom_process")

    for name in ("default_max_transition", "nom_voltage"):
        if fields[name] <= 0.0:
            raise HeaderError(f"{path}: {name} must be above zero")
    for edge in ("rise", "fall"):
        lower = fields[f"slew_lower_threshold_pct_{edge}"]
        upper = fields[f"slew_upper_threshold_pct_{edge}"]
        if lower >= upper:
            raise HeaderError(f"{path}: slew_lower_threshold_pct_{edge} ({lower:g}) is not below slew_upper_threshold_pct_{edge} ({upper:g})")
    return Header(**fields)


def cell_text(text, cell):
    """The text of one cell group of a Liberty file, found by matching its braces, so that one cell is parsed
    without the rest of a large library."""
    match = re.search(rf'^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*\{{', text, re.MULTILINE)
    if match is None:
        raise HeaderError(f"no cell {cell} in the library")
    depth = 0
    for position in range(match.end() - 1, len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return text[match.start():position + 1]
    raise HeaderError(f"cell {cell} is never closed in the library")


def cell_group(text, cell):
    """One cell of a Liberty text, parsed on its own: the cell group of the liberty parser."""
    try:
        library = parse_liberty("library (kit) {\n" + cell_text(text, cell) + "\n}\n")
    except LibertyParserError as error:
        raise HeaderError(f"{cell} does not parse: {error}") from None
    return library.get_groups("cell")[0]
