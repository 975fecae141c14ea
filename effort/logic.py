import itertools
import re
import tomllib
from dataclasses import dataclass, field, replace
from pathlib import Path

CELLS_FILE = Path(__file__).with_name("cells.toml")
PIN_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")
SENSES = ("positive_unate", "negative_unate")
EDGES = ("rise", "fall")
CELL_KEYS = ("inputs", "outputs", "three_state", "ff")
FF_KEYS = ("state", "clocked_on", "next_state")  # a flip-flop group in Liberty's own names
FF_ASYNC = ("clear", "preset", "clear_preset_var1", "clear_preset_var2")  # its set and reset, where it has them
CLEAR_PRESET_LEVELS = {"H": 1, "L": 0}  # the state variables' levels with clear and preset both asserted
BUILD_TABLE = "build"  # not a cell: the cells of the full build and of each corner's CI sample
BUILD_KEYS = ("library", "sample")


class LogicError(ValueError):
    pass


def _place(source=None, cell=None, pin=None):
    parts = [str(source)] if source else []
    if cell:
        parts.append(f"cell {cell}" + (f" pin {pin}" if pin else ""))
    return ": ".join(parts)


def _fail(place, problem):
    raise LogicError(f"{place}: {problem}" if place else problem)


# EXPRESSIONS
@dataclass(frozen=True)
class Const:
    value: int


@dataclass(frozen=True)
class Pin:
    name: str


@dataclass(frozen=True)
class Not:
    operand: "Expr"


@dataclass(frozen=True)
class Binary:
    operator: str  # "&", "|" or "^"
    left: "Expr"
    right: "Expr"


Expr = Const | Pin | Not | Binary

TOKEN = re.compile(r"\s*(?:(?P<word>[A-Za-z0-9_]+)|(?P<symbol>[!'&*|+^()])|(?P<other>\S))")
OPERAND_START = ("!", "(")


class _Parser:
    # Precedence from loosest to tightest is or, and, xor, not, as Liberty
    # defines it. Two operands side by side are an and.

    def __init__(self, text, pins, place):
        self.text = text
        self.pins = set(pins)
        self.place = place
        self.tokens = []
        for match in TOKEN.finditer(text):
            if match.group("other"):
                self.fail(f"unexpected character '{match.group('other')}'", match.start("other"))
            kind = "word" if match.group("word") else "symbol"
            self.tokens.append((kind, match.group(kind), match.start(kind)))
        self.position = 0

    def fail(self, problem, column=None):
        where = f" at column {column + 1}" if column is not None else " at end"
        _fail(self.place, f"{problem}{where} in '{self.text}'")

    def peek(self):
        if self.position < len(self.tokens):
            return self.tokens[self.position]
        return (None, None, None)

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    def parse(self):
        if not self.tokens:
            _fail(self.place, "empty function")
        expr = self.parse_or()
        kind, text, column = self.peek()
        if kind is not None:
            self.fail(f"unexpected '{text}'", column)
        return expr

    def parse_or(self):
        expr = self.parse_and()
        while self.peek()[1] in ("|", "+"):
            self.take()
            expr = Binary("|", expr, self.parse_and())
        return expr

    def parse_and(self):
        expr = self.parse_xor()
        while True:
            kind, text, _ = self.peek()
            if text in ("&", "*"):
                self.take()
            elif kind != "word" and text not in OPERAND_START:
                return expr
            expr = Binary("&", expr, self.parse_xor())

    def parse_xor(self):
        expr = self.parse_unary()
        while self.peek()[1] == "^":
            self.take()
            expr = Binary("^", expr, self.parse_unary())
        return expr

    def parse_unary(self):
        if self.peek()[1] == "!":
            self.take()
            return Not(self.parse_unary())
        expr = self.parse_primary()
        while self.peek()[1] == "'":
            self.take()
            expr = Not(expr)
        return expr

    def parse_primary(self):
        kind, text, column = self.take()
        if kind is None:
            self.fail("operand missing")
        if text == "(":
            expr = self.parse_or()
            kind, text, column = self.take()
            if text != ")":
                self.fail("missing ')'", column)
            return expr
        if kind != "word":
            self.fail(f"unexpected '{text}'", column)
        if text in ("0", "1"):
            return Const(int(text))
        if not PIN_NAME.match(text):
            self.fail(f"bad name '{text}'", column)
        if text not in self.pins:
            self.fail(f"unknown pin '{text}'", column)
        return Pin(text)


def parse(text, pins, place=None):
    if not isinstance(text, str):
        _fail(place, f"function {text!r} is not a string")
    return _Parser(text, pins, place).parse()


def evaluate(expr, assignment):
    match expr:
        case Const(value):
            return value
        case Pin(name):
            if name not in assignment:
                raise LogicError(f"no level given for pin {name}")
            level = assignment[name]
            if level not in (0, 1):
                raise LogicError(f"pin {name} has level {level!r}, not 0 or 1")
            return int(level)
        case Not(operand):
            return 1 - evaluate(operand, assignment)
        case Binary("&", left, right):
            return evaluate(left, assignment) & evaluate(right, assignment)
        case Binary("|", left, right):
            return evaluate(left, assignment) | evaluate(right, assignment)
        case Binary("^", left, right):
            return evaluate(left, assignment) ^ evaluate(right, assignment)
    raise LogicError(f"not an expression: {expr!r}")


def _assignments(pins):
    for levels in itertools.product((0, 1), repeat=len(pins)):
        yield dict(zip(pins, levels))


def level_assignments(pins):
    """Every assignment of levels to pins, the last pin changing fastest."""
    return list(_assignments(pins))


def depends_on(expr, pins, pin):
    others = [name for name in pins if name != pin]
    return any(
        evaluate(expr, {**side, pin: 0}) != evaluate(expr, {**side, pin: 1})
        for side in _assignments(others)
    )


# CELLS
@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple
    outputs: dict  # pin -> function text
    three_state: dict = field(default_factory=dict)  # pin -> text that is true when the pin is off
    source: str | None = field(default=None, compare=False)
    ff: dict = field(default_factory=dict)  # state (the two variables), clocked_on and next_state texts

    def __post_init__(self):
        object.__setattr__(self, "inputs", tuple(self.inputs))
        object.__setattr__(self, "outputs", dict(self.outputs))
        object.__setattr__(self, "three_state", dict(self.three_state))
        object.__setattr__(self, "ff", dict(self.ff))
        self._check()

    def __hash__(self):
        return hash((self.name, self.inputs, tuple(self.outputs.items()), tuple(self.three_state.items()),
                     tuple((key, tuple(value) if isinstance(value, list) else value) for key, value in self.ff.items())))

    def place(self, pin=None):
        return _place(self.source, self.name, pin)

    @property
    def state_names(self):
        """The flip-flop's state variable and its complement, as Liberty's ff group names them."""
        return tuple(self.ff.get("state", ()))

    def function(self, pin):
        if pin not in self.outputs:
            _fail(self.place(), f"no output {pin}")
        return parse(self.outputs[pin], self.inputs + self.state_names, self.place(pin))

    def ff_expression(self, key):
        """clocked_on, clear or preset over the inputs, or next_state over the inputs and the state (an enable flop
        keeps IQ)."""
        if key not in ("clocked_on", "next_state", "clear", "preset") or key not in self.ff:
            _fail(self.place(), f"no flip-flop {key}")
        names = self.inputs + (self.state_names if key == "next_state" else ())
        return parse(self.ff[key], names, self.place(key))

    @property
    def async_pins(self):
        """The inputs that clear or preset read: a flip-flop's set and reset."""
        found = set()
        for key in ("clear", "preset"):
            if key in self.ff:
                found.update(name for name in self.inputs if depends_on(self.ff_expression(key), self.inputs, name))
        return tuple(name for name in self.inputs if name in found)

    @property
    def inactive(self):
        """The levels of the set and reset inputs at which neither clear nor preset holds."""
        pins = self.async_pins
        found = [assignment for assignment in _assignments(pins) if self.forced_state(assignment) is None]
        if len(found) != 1:
            _fail(self.place(), f"clear and preset are both off at {len(found)} levels of {', '.join(pins)}, not one")
        return found[0]

    def forced_state(self, levels):
        """The state variables that clear and preset force at these input levels, or None where neither holds:
        clear gives the first low, preset high, and both clear_preset_var1 and var2."""
        held = {key: key in self.ff and evaluate(self.ff_expression(key), levels) for key in ("clear", "preset")}
        if held["clear"] and held["preset"]:
            first, second = self.state_names
            return {first: CLEAR_PRESET_LEVELS[self.ff["clear_preset_var1"]],
                    second: CLEAR_PRESET_LEVELS[self.ff["clear_preset_var2"]]}
        if held["clear"] or held["preset"]:
            return self.state_assignment(int(held["preset"]))
        return None

    def is_sequential(self, pin):
        """Whether an output follows the flip-flop's state rather than the inputs alone."""
        function = self.function(pin)
        names = self.inputs + self.state_names
        return any(depends_on(function, names, name) for name in self.state_names)

    def state_assignment(self, level):
        """The state variables at one level of the first."""
        first, second = self.state_names
        return {first: level, second: 1 - level}

    def _check_ff(self, pins):
        _check_ff_group(self, pins)

    def off_expression(self, pin):
        if pin not in self.three_state:
            return None
        return parse(self.three_state[pin], self.inputs, self.place(pin))

    def _check(self):
        seen = set()
        for pin in self.inputs + tuple(self.outputs):
            if not isinstance(pin, str) or not PIN_NAME.match(pin):
                _fail(self.place(), f"bad pin name {pin!r}")
            if pin in seen:
                _fail(self.place(pin), "pin is listed twice")
            seen.add(pin)
        if not self.outputs:
            _fail(self.place(), "cell has no outputs")
        if self.ff:
            self._check_ff(seen)

        used = set()
        for key in ("clocked_on", "next_state", "clear", "preset") if self.ff else ():
            if key not in self.ff:
                continue
            names = self.inputs + (self.state_names if key == "next_state" else ())
            used.update(name for name in self.inputs if depends_on(self.ff_expression(key), names, name))
        for pin in self.outputs:
            function = self.function(pin)
            names = self.inputs + self.state_names
            if self.ff and any(depends_on(function, names, name) for name in self.inputs):
                _fail(self.place(pin), "an output of a flip-flop follows its state only")
            used.update(name for name in self.inputs if depends_on(function, names, name))
        for pin in self.three_state:
            if pin not in self.outputs:
                _fail(self.place(pin), "three_state names a pin that is not an output")
            off = self.off_expression(pin)
            levels = {evaluate(off, assignment) for assignment in _assignments(self.inputs)}
            if len(levels) == 1:
                _fail(self.place(pin), f"three_state '{self.three_state[pin]}' is constant")
            used.update(name for name in self.inputs if depends_on(off, self.inputs, name))
        for pin in self.inputs:
            if pin not in used:
                _fail(self.place(pin), "input drives no output")


def _check_ff_group(cell, pins):
    """The ff group: two state variables that no pin is named, a clock and a next state over the inputs."""
    unknown = set(cell.ff) - set(FF_KEYS) - set(FF_ASYNC)
    if unknown:
        _fail(cell.place(), f"ff has unknown keys {sorted(unknown)}")
    missing = [key for key in FF_KEYS if key not in cell.ff]
    if missing:
        _fail(cell.place(), f"ff has no {', '.join(missing)}")
    names = cell.ff["state"]
    if not isinstance(names, (list, tuple)) or len(names) != 2 or len(set(names)) != 2 \
            or not all(isinstance(name, str) and PIN_NAME.match(name) for name in names):
        _fail(cell.place(), f"ff state must be two different names, found {names!r}")
    for name in names:
        if name in pins:
            _fail(cell.place(), f"ff state {name} is also a pin")
    for key in ("clocked_on", "next_state"):
        if not isinstance(cell.ff[key], str):
            _fail(cell.place(), f"ff {key} {cell.ff[key]!r} is not a string")
        cell.ff_expression(key)
    if not any(cell.is_sequential(pin) for pin in cell.outputs):
        _fail(cell.place(), "no output follows the ff state")
    _check_async(cell)


def _check_async(cell):
    """clear and preset over inputs that neither clock nor load the state, with clear_preset_var1 and var2 (H or L)
    where both are given, and one level of those inputs at which neither holds."""
    for key in ("clear", "preset"):
        if key in cell.ff and not isinstance(cell.ff[key], str):
            _fail(cell.place(), f"ff {key} {cell.ff[key]!r} is not a string")
    both = "clear" in cell.ff and "preset" in cell.ff
    for key in ("clear_preset_var1", "clear_preset_var2"):
        if both and key not in cell.ff:
            _fail(cell.place(), f"ff has clear and preset but no {key}")
        if not both and key in cell.ff:
            _fail(cell.place(), f"ff has {key} without both clear and preset")
        if key in cell.ff and cell.ff[key] not in CLEAR_PRESET_LEVELS:
            _fail(cell.place(), f"ff {key} {cell.ff[key]!r} is not one of {', '.join(CLEAR_PRESET_LEVELS)}")
    if "clear" not in cell.ff and "preset" not in cell.ff:
        return
    names = cell.inputs + cell.state_names
    for name in cell.async_pins:
        if name == cell.ff["clocked_on"] or depends_on(cell.ff_expression("clocked_on"), cell.inputs, name) \
                or depends_on(cell.ff_expression("next_state"), names, name):
            _fail(cell.place(name), "a set or reset input also clocks or loads the state")
    cell.inactive


def _cell_at_line(text, line):
    header = None
    for number, row in enumerate(text.splitlines(), 1):
        if number > line:
            break
        match = re.match(r'\s*\[+\s*"?([A-Za-z0-9_]+)', row)
        if match:
            header = match.group(1)
    return header


def load_cells(path=None):
    path = Path(path) if path is not None else CELLS_FILE
    try:
        text = path.read_text()
    except FileNotFoundError:
        _fail(str(path), "cell file not found")
    except OSError as error:
        _fail(str(path), f"cannot read cell file ({error.strerror})")

    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        line = re.search(r"line (\d+)", str(error))
        cell = _cell_at_line(text, int(line.group(1))) if line else None
        _fail(_place(path, cell), f"TOML error: {error}")
    if not data:
        _fail(str(path), "no cells")

    cells = {}
    for name, table in data.items():
        if name == BUILD_TABLE:
            continue
        place = _place(path, name)
        if not isinstance(table, dict):
            _fail(place, "is not a table")
        for key in table:
            if key not in CELL_KEYS:
                _fail(place, f"unknown key '{key}'")
        inputs = table.get("inputs")
        if not isinstance(inputs, list):
            _fail(place, "inputs must be a list of pin names")
        for key in ("outputs", "three_state"):
            pins = table.get(key, {})
            if not isinstance(pins, dict):
                _fail(place, f"{key} must be a table of pin = text")
            for pin, function in pins.items():
                if not isinstance(function, str):
                    _fail(_place(path, name, pin), f"{key} entry {function!r} is not a string")
        ff = table.get("ff", {})
        if not isinstance(ff, dict):
            _fail(place, "ff must be a table of state, clocked_on and next_state")
        cells[name] = Cell(name, tuple(inputs), table.get("outputs", {}), table.get("three_state", {}), str(path), ff)
    return cells


@dataclass(frozen=True)
class Builds:
    library: tuple  # cells of the full build, in library order
    sample: dict  # corner: cells that CI rebuilds there


def _names(value, place, what):
    if not isinstance(value, list) or not value or not all(isinstance(item, str) for item in value):
        _fail(place, f"{what} must be a non-empty list of cell names")
    if len(set(value)) != len(value):
        _fail(place, f"{what} names a cell twice")
    return tuple(value)


def load_builds(path=None):
    path = Path(path) if path is not None else CELLS_FILE
    cells = load_cells(path)
    data = tomllib.loads(path.read_text())
    place = f"{path}: [{BUILD_TABLE}]"
    table = data.get(BUILD_TABLE)
    if not isinstance(table, dict):
        _fail(str(path), f"no [{BUILD_TABLE}] table naming the library and its samples")
    for key in table:
        if key not in BUILD_KEYS:
            _fail(place, f"unknown key '{key}'")
    library = _names(table.get("library"), place, "library")
    for name in library:
        if name not in cells:
            _fail(place, f"library names {name}, which has no entry")
    samples = table.get("sample")
    if not isinstance(samples, dict) or not samples:
        _fail(place, "sample must be a table of corner = list of cells")
    sample = {}
    for corner, names in samples.items():
        sample[corner] = _names(names, place, f"sample {corner}")
        for name in sample[corner]:
            if name not in library:
                _fail(place, f"sample {corner} names {name}, which the library does not hold")
    return Builds(library, sample)


# ARC STATES
def when_text(side):
    return "&".join(pin if level else f"!{pin}" for pin, level in side) or None


def sdf_cond_text(side):
    return " && ".join(f"{pin} == 1'b{level}" for pin, level in side) or None


def _side_key(related_pin, pin, side):
    key = f"{related_pin}>{pin}"
    if side:
        key += ":" + ",".join(f"{name}={level}" for name, level in side)
    return key


def _flip(edge):
    if edge not in EDGES:
        raise LogicError(f"edge {edge!r} is not rise or fall")
    return "fall" if edge == "rise" else "rise"


@dataclass(frozen=True)
class ArcState:
    cell: str
    related_pin: str
    pin: str
    sense: str
    side: tuple  # (pin, level) pairs in input order
    when: str | None
    sdf_cond: str | None

    @property
    def key(self):
        return _side_key(self.related_pin, self.pin, self.side)

    @property
    def levels(self):
        return dict(self.side)

    def output_edge(self, input_edge):
        flipped = _flip(input_edge)
        return input_edge if self.sense == "positive_unate" else flipped


@dataclass(frozen=True)
class EnableState:
    cell: str
    related_pin: str  # the enable pin
    pin: str  # the three-state output
    side: tuple
    when: str | None
    sdf_cond: str | None
    enable_level: int  # related_pin level that drives pin
    output_level: int  # level pin is driven to

    @property
    def key(self):
        return _side_key(self.related_pin, self.pin, self.side)

    @property
    def levels(self):
        return dict(self.side)

    @property
    def enable_sense(self):
        return "positive_unate" if self.enable_level else "negative_unate"

    @property
    def disable_sense(self):
        return "negative_unate" if self.enable_level else "positive_unate"


def arc_states(cell):
    """One state per output, input and side assignment in which the output follows or inverts the input."""
    states = []
    for pin in cell.outputs:
        if cell.ff and cell.is_sequential(pin):
            # a flip-flop's output changes on the clock edge: its arcs are not combinational
            continue
        function = cell.function(pin)
        off = cell.off_expression(pin)
        for related_pin in cell.inputs:
            # Arcs from an enable pin are three-state arcs and come from enable_states
            if off is not None and depends_on(off, cell.inputs, related_pin):
                continue
            others = [name for name in cell.inputs if name != related_pin]
            for assignment in _assignments(others):
                if off is not None and evaluate(off, {**assignment, related_pin: 0}):
                    continue
                low = evaluate(function, {**assignment, related_pin: 0})
                high = evaluate(function, {**assignment, related_pin: 1})
                if low == high:
                    continue
                side = tuple(assignment.items())
                sense = "positive_unate" if high else "negative_unate"
                states.append(ArcState(cell.name, related_pin, pin, sense, side, when_text(side), sdf_cond_text(side)))
    return states


def enable_states(cell):
    """One state per three-state output, enable pin and side assignment in which the pin turns the output on."""
    states = []
    for pin in cell.three_state:
        function = cell.function(pin)
        off = cell.off_expression(pin)
        for related_pin in cell.inputs:
            others = [name for name in cell.inputs if name != related_pin]
            for assignment in _assignments(others):
                off_low = evaluate(off, {**assignment, related_pin: 0})
                off_high = evaluate(off, {**assignment, related_pin: 1})
                if off_low == off_high:
                    continue
                enable_level = 0 if off_high else 1
                output_level = evaluate(function, {**assignment, related_pin: enable_level})
                side = tuple(assignment.items())
                states.append(EnableState(cell.name, related_pin, pin, side, when_text(side), sdf_cond_text(side),
                                          enable_level, output_level))
    return states


@dataclass(frozen=True)
class FlopState:
    """An edge of a flip-flop's input with Q held at a previous level.

    kind "clock": the clock's active edge loads next_state into the state, and Q moves from the opposite level.
    kind "data": the data pin moves while the clock holds the master open and Q steady, for its capacitance."""
    cell: str
    related_pin: str
    pin: str
    side: tuple
    previous: int  # level of the state variable before the edge
    kind: str
    # a clock state has its own when where more than one state gives its output edge (sdfbbp_1's data paths)
    when: str | None = None
    sdf_cond: str | None = None

    @property
    def key(self):
        return _side_key(self.related_pin, self.pin, self.side)

    @property
    def levels(self):
        return dict(self.side)


def clock_states(cell):
    """One state per sequential output and next_state assignment: the clock's rising edge loads next_state, with the
    state at the opposite level before."""
    if not cell.ff:
        return []
    clock = cell.ff["clocked_on"]
    if clock not in cell.inputs:
        _fail(cell.place(), f"clocked_on '{clock}' is not one input, the only clock that is characterised")
    others = [name for name in synchronous_inputs(cell) if name != clock]
    inactive = cell.inactive
    next_state = cell.ff_expression("next_state")
    states = []
    for pin in cell.outputs:
        if not cell.is_sequential(pin):
            continue
        for assignment in _assignments(others):
            for previous in (0, 1):
                levels = {**assignment, clock: 1, **cell.state_assignment(previous)}
                if evaluate(next_state, levels) == previous:
                    continue
                # the side lists the pins that next_state reads, and set and reset held off
                held = {**assignment, **inactive}
                side = tuple((name, held[name]) for name in cell.inputs if name in held
                             and (name in inactive or depends_on(next_state, cell.inputs + cell.state_names, name)))
                state = FlopState(cell.name, clock, pin, side, previous, "clock")
                if state not in states:
                    states.append(state)
    # an output edge that more than one state gives takes a group per state, with its when
    edges = {}
    for state in states:
        edges.setdefault((state.pin, state.previous), []).append(state)
    return [replace(state, when=when_text(state.side), sdf_cond=sdf_cond_text(state.side))
            if len(edges[(state.pin, state.previous)]) > 1 else state for state in states]


def synchronous_inputs(cell):
    """The inputs besides set and reset."""
    return tuple(name for name in cell.inputs if name not in cell.async_pins)


def data_states(cell):
    """One state per data input of a flip-flop, with the clock low so that the master follows it and Q holds.

    The other data inputs take the first levels, with the state low, under which next_state follows the pin, so that
    its edge moves the master (an enable flop's D with DE high, its DE with D high). A set or reset input moves with
    the state at the level that it forces, the other held off, so that Q holds through its edge."""
    if not cell.ff:
        return []
    clock = cell.ff["clocked_on"]
    pin = next(name for name in cell.outputs if cell.is_sequential(name))
    next_state = cell.ff_expression("next_state")
    names = cell.inputs + cell.state_names
    inactive = cell.inactive
    states = []
    for name in cell.inputs:
        if name == clock:
            continue
        others = [other for other in cell.inputs if other not in (clock, name)
                  and depends_on(next_state, names, other)]
        if name in inactive:
            asserted = {**inactive, name: 1 - inactive[name]}
            previous = cell.forced_state(asserted)[cell.state_names[0]]
            levels = {clock: 0, **{other: 0 for other in others},
                      **{other: level for other, level in inactive.items() if other != name}}
        else:
            base = {clock: 1, **cell.state_assignment(0)}
            side = next((assignment for assignment in _assignments(others)
                         if evaluate(next_state, {**base, **assignment, name: 0})
                         != evaluate(next_state, {**base, **assignment, name: 1})), None)
            if side is None:
                _fail(cell.place(name), "next_state never follows it with the state low")
            previous = 0
            levels = {clock: 0, **side, **inactive}
        states.append(FlopState(cell.name, name, pin, tuple((other, levels[other]) for other in cell.inputs
                                                            if other in levels), previous, "data"))
    return states


@dataclass(frozen=True)
class ConstraintState:
    """One probe of a setup or hold: the constrained pin's edge before (setup) or after (hold) the clock's active edge,
    the other data inputs held, and the state at a previous level.

    A capture probe must move the output to final; a keep probe must leave it at final, where it was (design review
    S1 and C5)."""
    cell: str
    related_pin: str  # the clock
    pin: str  # the constrained input
    output: str
    kind: str  # setup or hold
    rising: bool  # the constrained pin's edge
    side: tuple  # (pin, level) of the other data inputs, in input order
    previous: int  # level of the state variable before the clock edge
    final: int  # level of the output after the clock edge when the constraint is met
    keep: bool

    @property
    def key(self):
        edge = "rise" if self.rising else "fall"
        side = "".join(f",{name}={level}" for name, level in self.side)
        return f"{self.pin}>{self.output}:{self.kind} {edge}{side},IQ={self.previous}"

    @property
    def levels(self):
        return dict(self.side)

    @property
    def at_clock(self):
        """Level of the constrained pin at the clock edge when the constraint is met."""
        return int(self.rising) if self.kind == "setup" else int(not self.rising)


def constraint_states(cell):
    """The probes of every setup and hold of a flip-flop's data inputs, for each edge of the constrained pin.

    A probe is kept where the constrained pin's level at the clock edge decides the next state. Where some of them
    move the output (the met level is loaded and differs from the state), only those are kept, with the data opposite
    to Q. An edge that, met, never moves the output (an enable flop's DE falling before the clock or rising after it)
    keeps the probes where Q must stay while a miss would load the data."""
    if not cell.ff:
        return []
    clock = cell.ff["clocked_on"]
    names = cell.inputs + cell.state_names
    next_state = cell.ff_expression("next_state")
    output = next(name for name in cell.outputs if cell.is_sequential(name))
    data = [name for name in cell.inputs if name != clock and depends_on(next_state, names, name)]
    inactive = cell.inactive
    states = []
    for pin in data:
        others = [name for name in data if name != pin]
        for kind in ("setup", "hold"):
            for rising in (True, False):
                captures, keeps = [], []
                for held in _assignments(others):
                    # set and reset are held off, and listed with the side
                    assignment = {name: {**held, **inactive}[name] for name in cell.inputs
                                  if name in held or name in inactive}
                    for previous in (0, 1):
                        levels = {name: 0 for name in cell.inputs}
                        levels.update({**assignment, clock: 1, **cell.state_assignment(previous)})
                        at_clock = int(rising) if kind == "setup" else int(not rising)
                        met = evaluate(next_state, {**levels, pin: at_clock})
                        if met == evaluate(next_state, {**levels, pin: 1 - at_clock}):
                            continue
                        final = evaluate(cell.function(output), {**levels, **cell.state_assignment(met)})
                        state = ConstraintState(cell.name, clock, pin, output, kind, rising,
                                                tuple(assignment.items()), previous, final, met == previous)
                        (keeps if state.keep else captures).append(state)
                states += captures or keeps
    return states


def constraint_when(states):
    """The side levels that every probe of a constrained pin holds, as the when and sdf_cond texts of its groups."""
    if not states:
        raise LogicError("no constraint probe to take a when from")
    common = [item for item in states[0].side if all(item in state.side for state in states)]
    return when_text(common), sdf_cond_text(common)


def final_level(cell, state):
    """Level of a flip-flop's output after the edge of a state, or None where it holds."""
    if state.kind != "clock":
        return None
    levels = {**state.levels, state.related_pin: 1, **cell.state_assignment(state.previous)}
    for name in cell.inputs:
        levels.setdefault(name, 0)
    after = cell.state_assignment(evaluate(cell.ff_expression("next_state"), levels))
    return evaluate(cell.function(state.pin), {**levels, **after})


def master_level(cell, levels, previous):
    """Level that a flip-flop's master holds at the operating point, as the output would take it on a clock edge:
    with the clock high the master holds the state (and the open slave shows it at the output); with the clock low
    it follows next_state of the inputs' levels and the state."""
    clock = cell.ff["clocked_on"]
    inputs = {name: levels.get(name, 0) for name in cell.inputs}
    loaded = previous if inputs[clock] else evaluate(cell.ff_expression("next_state"),
                                                     {**inputs, **cell.state_assignment(previous)})
    forced = cell.forced_state(inputs)
    if forced is not None:
        # set or reset forces the master too
        loaded = forced[cell.state_names[0]]
    output = next(pin for pin in cell.outputs if cell.is_sequential(pin))
    return evaluate(cell.function(output), {**inputs, **cell.state_assignment(loaded)})


def output_level(cell, pin, previous):
    """Level of a flip-flop's output pin with the state at previous."""
    return evaluate(cell.function(pin), {**{name: 0 for name in cell.inputs}, **cell.state_assignment(previous)})


def state_level(cell, previous):
    """Level of the first sequential output (Q, whose storage nodes the benches set) with the state at previous."""
    return output_level(cell, next(pin for pin in cell.outputs if cell.is_sequential(pin)), previous)


def previous_level(cell, state):
    """Level of a flip-flop's output before the edge."""
    return output_level(cell, state.pin, state.previous)


def pin_sense(states):
    """Timing sense of each (related_pin, pin) arc over the states given."""
    senses = {}
    cells = set()
    for state in states:
        sense = getattr(state, "sense", None)
        if sense not in SENSES:
            raise LogicError(f"cell {state.cell}: arc state {state.key} has sense {sense!r}")
        cells.add(state.cell)
        if len(cells) > 1:
            raise LogicError(f"arc states of more than one cell: {', '.join(sorted(cells))}")
        arc = (state.related_pin, state.pin)
        previous = senses.get(arc)
        senses[arc] = state.sense if previous in (None, state.sense) else "non_unate"
    return senses


def input_states(cell):
    """Every input assignment with its when text and output levels, for leakage.

    A flip-flop's states also cover both levels of its state variable, and their when texts name the outputs that
    follow it, as Liberty's leakage groups do ("CLK&D&!Q")."""
    states = []
    offs = {pin: cell.off_expression(pin) for pin in cell.outputs}
    functions = {pin: cell.function(pin) for pin in cell.outputs}
    held = [{}] if not cell.ff else [cell.state_assignment(level) for level in (0, 1)]
    for assignment in _assignments(cell.inputs):
        forced = cell.forced_state(assignment) if cell.ff else None
        # set or reset leaves one state
        for state in held if forced is None else [forced]:
            levels = {**assignment, **state}
            outputs = {}
            for pin, function in functions.items():
                off = offs[pin]
                outputs[pin] = None if off is not None and evaluate(off, assignment) else evaluate(function, levels)
            side = tuple(assignment.items())
            if state:
                side += tuple((pin, outputs[pin]) for pin in cell.outputs if cell.is_sequential(pin))
            entry = {
                "assignment": assignment,
                "when": when_text(side),
                "sdf_cond": sdf_cond_text(side),
                "outputs": outputs,  # None where a three-state output is off
            }
            if state:
                entry["state"] = state
            states.append(entry)
    return states


def sensitising_state(cell, related_pin, pin, input_edge):
    """First arc or enable state in which related_pin controls pin."""
    # One state serves both edges, so the pin capacitance of either edge and
    # the fanout copies that stand for it are taken in the same state.
    if input_edge not in EDGES:
        _fail(cell.place(related_pin), f"input edge {input_edge!r} is not rise or fall")
    if related_pin not in cell.inputs:
        _fail(cell.place(), f"no input {related_pin}")
    if pin not in cell.outputs:
        _fail(cell.place(), f"no output {pin}")

    for states in (arc_states(cell), enable_states(cell)):
        for state in states:
            if state.related_pin == related_pin and state.pin == pin:
                return state
    _fail(cell.place(related_pin), f"never controls {pin}")


# LIBERTY FUNCTION
def _prime_implicants(minterms):
    current = set(minterms)
    primes = set()
    while current:
        merged = set()
        used = set()
        for cube in current:
            for index, level in enumerate(cube):
                if level is None:
                    continue
                neighbour = cube[:index] + (1 - level,) + cube[index + 1:]
                if neighbour in current:
                    merged.add(cube[:index] + (None,) + cube[index + 1:])
                    used.add(cube)
        primes |= current - used
        current = merged
    return primes


def _covers(cube, minterm):
    return all(level is None or level == bit for level, bit in zip(cube, minterm))


def _term_order(cube):
    literals = sum(level is not None for level in cube)
    return (literals, tuple(2 if level is None else 1 - level for level in cube))


def _cover(minterms, primes):
    order = sorted(primes, key=_term_order)
    covered_by = {cube: {m for m in minterms if _covers(cube, m)} for cube in order}

    # essential primes, then the widest remaining
    chosen = []
    for minterm in minterms:
        covering = [cube for cube in order if minterm in covered_by[cube]]
        if len(covering) == 1 and covering[0] not in chosen:
            chosen.append(covering[0])
    uncovered = set(minterms).difference(*(covered_by[cube] for cube in chosen))
    while uncovered:
        best = max(order, key=lambda cube: len(covered_by[cube] & uncovered))
        chosen.append(best)
        uncovered -= covered_by[best]

    # drop terms that the others already cover
    for cube in sorted(chosen, key=_term_order, reverse=True):
        rest = [other for other in chosen if other != cube]
        if set(minterms) <= set().union(*(covered_by[other] for other in rest)):
            chosen = rest
    return sorted(chosen, key=_term_order)


def liberty_function(text, pins, place=None):
    """Irredundant sum of prime implicants, terms and literals in pin order."""
    pins = tuple(pins)
    expr = parse(text, pins, place)
    minterms = [
        tuple(assignment.values()) for assignment in _assignments(pins) if evaluate(expr, assignment)
    ]
    if not minterms:
        return "0"
    if len(minterms) == 2 ** len(pins):
        return "1"

    terms = []
    for cube in _cover(minterms, _prime_implicants(minterms)):
        literals = [pin if level else f"!{pin}" for pin, level in zip(pins, cube) if level is not None]
        terms.append("(" + "&".join(literals) + ")")
    return " | ".join(terms)
