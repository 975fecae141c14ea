import itertools
import re
from pathlib import Path

import pytest

from effort.logic import (
    ArcState,
    Cell,
    EnableState,
    LogicError,
    arc_states,
    enable_states,
    evaluate,
    input_states,
    liberty_function,
    load_builds,
    load_cells,
    parse,
    pin_sense,
    sensitising_state,
)

CASES = Path(__file__).parent / "cases" / "logic"
PREFIX = "sky130_fd_sc_hd__"
POS = "positive_unate"
NEG = "negative_unate"


@pytest.fixture(scope="module")
def cells():
    return load_cells()


def cell(cells, short):
    return cells[PREFIX + short]


def assignments(pins):
    for levels in itertools.product((0, 1), repeat=len(pins)):
        yield dict(zip(pins, levels))


# TRUTH TABLES
REFERENCE = {
    "inv_1": {"Y": lambda A: 1 - A},
    "a2bb2oi_1": {"Y": lambda A1_N, A2_N, B1, B2: int(not ((not A1_N and not A2_N) or (B1 and B2)))},
    "mux2i_2": {"Y": lambda A0, A1, S: 1 - (A1 if S else A0)},
    "fa_1": {
        "COUT": lambda A, B, CIN: int(A + B + CIN >= 2),
        "SUM": lambda A, B, CIN: (A + B + CIN) % 2,
    },
    "ebufn_4": {"Z": lambda A, TE_B: A},
}


def test_cell_file_lists_the_cells(cells):
    assert sorted(cells) == sorted(PREFIX + short for short in (*REFERENCE, "dfxtp_1", "edfxtp_1", "sdfbbp_1"))
    assert cell(cells, "a2bb2oi_1").inputs == ("A1_N", "A2_N", "B1", "B2")
    assert list(cell(cells, "fa_1").outputs) == ["COUT", "SUM"]
    assert cell(cells, "ebufn_4").three_state == {"Z": "TE_B"}
    assert cell(cells, "inv_1").three_state == {}


@pytest.mark.parametrize("short", sorted(REFERENCE))
def test_functions_match_truth_tables(cells, short):
    subject = cell(cells, short)
    for pin, reference in REFERENCE[short].items():
        function = subject.function(pin)
        for assignment in assignments(subject.inputs):
            assert evaluate(function, assignment) == reference(**assignment), (pin, assignment)


def test_ebufn_is_off_while_te_b_is_high(cells):
    subject = cell(cells, "ebufn_4")
    off = subject.off_expression("Z")
    for assignment in assignments(subject.inputs):
        assert evaluate(off, assignment) == assignment["TE_B"]


# PARSER
PARSED = [
    ("A | B & C", lambda A, B, C: A | (B & C)),
    ("A & B ^ C", lambda A, B, C: A & (B ^ C)),
    ("!A ^ B", lambda A, B, C: (1 - A) ^ B),
    ("A B + C", lambda A, B, C: (A & B) | C),
    ("A * B' + C'", lambda A, B, C: (A & (1 - B)) | (1 - C)),
    ("(A + B)'", lambda A, B, C: 1 - (A | B)),
    ("!(A^B)C", lambda A, B, C: (1 - (A ^ B)) & C),
    ("A !B", lambda A, B, C: A & (1 - B)),
    ("!!A", lambda A, B, C: A),
    ("A' '", lambda A, B, C: A),
    ("A & 1 | 0", lambda A, B, C: A),
    ("1", lambda A, B, C: 1),
    ("((A)) ^ (B | C) ^ 1", lambda A, B, C: A ^ (B | C) ^ 1),
]


@pytest.mark.parametrize("text, reference", PARSED)
def test_parse_precedence(text, reference):
    expr = parse(text, ("A", "B", "C"))
    for assignment in assignments(("A", "B", "C")):
        assert evaluate(expr, assignment) == reference(**assignment), assignment


@pytest.mark.parametrize("text, problem", [
    ("A &", "operand missing at end"),
    ("!", "operand missing at end"),
    ("(A | B", "missing ')' at end"),
    ("(A | B C", "missing ')' at end"),
    ("(A | B) C)", "unexpected ')' at column 10"),
    ("A && B", "unexpected '&' at column 4"),
    ("A # B", "unexpected character '#'"),
    ("1A", "bad name '1A'"),
    ("2", "bad name '2'"),
    ("A | D", "unknown pin 'D'"),
    ("a", "unknown pin 'a'"),
])
def test_parse_errors(text, problem):
    pattern = "^" + re.escape(f"sample.toml: cell case pin Y: {problem}") + ".* in " + re.escape(f"'{text}'") + "$"
    with pytest.raises(LogicError, match=pattern):
        parse(text, ("A", "B", "C"), "sample.toml: cell case pin Y")


@pytest.mark.parametrize("text", ["", "   "])
def test_parse_rejects_an_empty_function(text):
    with pytest.raises(LogicError, match="^sample.toml: cell case pin Y: empty function$"):
        parse(text, ("A",), "sample.toml: cell case pin Y")


def test_evaluate_rejects_missing_and_bad_levels():
    expr = parse("A & B", ("A", "B"))
    with pytest.raises(LogicError, match="pin B"):
        evaluate(expr, {"A": 1})
    with pytest.raises(LogicError, match="pin A has level 2"):
        evaluate(expr, {"A": 2, "B": 1})


# ARC STATES
# Worked out from each function: the side levels where the output follows
# the related pin, and whether it follows or inverts.
STATES = {
    "inv_1": [
        ("A>Y", NEG),
    ],
    "a2bb2oi_1": [
        ("A1_N>Y:A2_N=0,B1=0,B2=0", POS),
        ("A1_N>Y:A2_N=0,B1=0,B2=1", POS),
        ("A1_N>Y:A2_N=0,B1=1,B2=0", POS),
        ("A2_N>Y:A1_N=0,B1=0,B2=0", POS),
        ("A2_N>Y:A1_N=0,B1=0,B2=1", POS),
        ("A2_N>Y:A1_N=0,B1=1,B2=0", POS),
        ("B1>Y:A1_N=0,A2_N=1,B2=1", NEG),
        ("B1>Y:A1_N=1,A2_N=0,B2=1", NEG),
        ("B1>Y:A1_N=1,A2_N=1,B2=1", NEG),
        ("B2>Y:A1_N=0,A2_N=1,B1=1", NEG),
        ("B2>Y:A1_N=1,A2_N=0,B1=1", NEG),
        ("B2>Y:A1_N=1,A2_N=1,B1=1", NEG),
    ],
    "mux2i_2": [
        ("A0>Y:A1=0,S=0", NEG),
        ("A0>Y:A1=1,S=0", NEG),
        ("A1>Y:A0=0,S=1", NEG),
        ("A1>Y:A0=1,S=1", NEG),
        ("S>Y:A0=0,A1=1", NEG),
        ("S>Y:A0=1,A1=0", POS),
    ],
    "fa_1": [
        ("A>COUT:B=0,CIN=1", POS),
        ("A>COUT:B=1,CIN=0", POS),
        ("B>COUT:A=0,CIN=1", POS),
        ("B>COUT:A=1,CIN=0", POS),
        ("CIN>COUT:A=0,B=1", POS),
        ("CIN>COUT:A=1,B=0", POS),
        ("A>SUM:B=0,CIN=0", POS),
        ("A>SUM:B=0,CIN=1", NEG),
        ("A>SUM:B=1,CIN=0", NEG),
        ("A>SUM:B=1,CIN=1", POS),
        ("B>SUM:A=0,CIN=0", POS),
        ("B>SUM:A=0,CIN=1", NEG),
        ("B>SUM:A=1,CIN=0", NEG),
        ("B>SUM:A=1,CIN=1", POS),
        ("CIN>SUM:A=0,B=0", POS),
        ("CIN>SUM:A=0,B=1", NEG),
        ("CIN>SUM:A=1,B=0", NEG),
        ("CIN>SUM:A=1,B=1", POS),
    ],
    "ebufn_4": [
        ("A>Z:TE_B=0", POS),
    ],
}

COUNTS = {
    "inv_1": {("A", "Y"): 1},
    "a2bb2oi_1": {("A1_N", "Y"): 3, ("A2_N", "Y"): 3, ("B1", "Y"): 3, ("B2", "Y"): 3},
    "mux2i_2": {("A0", "Y"): 2, ("A1", "Y"): 2, ("S", "Y"): 2},
    "fa_1": {("A", "COUT"): 2, ("B", "COUT"): 2, ("CIN", "COUT"): 2,
             ("A", "SUM"): 4, ("B", "SUM"): 4, ("CIN", "SUM"): 4},
    "ebufn_4": {("A", "Z"): 1},
}


@pytest.mark.parametrize("short", sorted(STATES))
def test_arc_states_by_hand(cells, short):
    states = arc_states(cell(cells, short))
    assert [(state.key, state.sense) for state in states] == STATES[short]

    counts = {}
    for state in states:
        counts[(state.related_pin, state.pin)] = counts.get((state.related_pin, state.pin), 0) + 1
    assert counts == COUNTS[short]
    assert len(states) == {"inv_1": 1, "a2bb2oi_1": 12, "mux2i_2": 6, "fa_1": 18, "ebufn_4": 1}[short]


@pytest.mark.parametrize("short, key, when, sdf_cond", [
    ("inv_1", "A>Y", None, None),
    ("a2bb2oi_1", "A1_N>Y:A2_N=0,B1=0,B2=1", "!A2_N&!B1&B2", "A2_N == 1'b0 && B1 == 1'b0 && B2 == 1'b1"),
    ("mux2i_2", "S>Y:A0=1,A1=0", "A0&!A1", "A0 == 1'b1 && A1 == 1'b0"),
    ("fa_1", "CIN>SUM:A=1,B=0", "A&!B", "A == 1'b1 && B == 1'b0"),
    ("ebufn_4", "A>Z:TE_B=0", "!TE_B", "TE_B == 1'b0"),
])
def test_when_and_sdf_cond(cells, short, key, when, sdf_cond):
    state = {state.key: state for state in arc_states(cell(cells, short))}[key]
    assert (state.when, state.sdf_cond) == (when, sdf_cond)


@pytest.mark.parametrize("short", sorted(STATES))
def test_when_holds_exactly_on_its_side_state(cells, short):
    subject = cell(cells, short)
    for state in arc_states(subject):
        assert state.side == tuple((pin, state.levels[pin]) for pin in subject.inputs if pin in state.levels)
        if state.when is None:
            assert state.side == ()
            continue
        when = parse(state.when, subject.inputs)
        for assignment in assignments(subject.inputs):
            inside = all(assignment[pin] == level for pin, level in state.side)
            assert evaluate(when, assignment) == inside


def test_state_sense_follows_the_function(cells):
    subject = cell(cells, "fa_1")
    function = subject.function("SUM")
    for state in arc_states(subject):
        if state.pin != "SUM":
            continue
        low = evaluate(function, {**state.levels, state.related_pin: 0})
        high = evaluate(function, {**state.levels, state.related_pin: 1})
        assert (low, high) == ((0, 1) if state.sense == POS else (1, 0))
        assert state.output_edge("rise") == ("rise" if state.sense == POS else "fall")
        assert state.output_edge("fall") == ("fall" if state.sense == POS else "rise")


# PIN SENSE
def test_pin_sense_per_arc(cells):
    assert pin_sense(arc_states(cell(cells, "a2bb2oi_1"))) == {
        ("A1_N", "Y"): POS, ("A2_N", "Y"): POS, ("B1", "Y"): NEG, ("B2", "Y"): NEG,
    }
    assert pin_sense(arc_states(cell(cells, "mux2i_2"))) == {
        ("A0", "Y"): NEG, ("A1", "Y"): NEG, ("S", "Y"): "non_unate",
    }
    assert pin_sense(arc_states(cell(cells, "fa_1"))) == {
        ("A", "COUT"): POS, ("B", "COUT"): POS, ("CIN", "COUT"): POS,
        ("A", "SUM"): "non_unate", ("B", "SUM"): "non_unate", ("CIN", "SUM"): "non_unate",
    }
    assert pin_sense(arc_states(cell(cells, "ebufn_4"))) == {("A", "Z"): POS}
    assert pin_sense(arc_states(cell(cells, "inv_1"))) == {("A", "Y"): NEG}
    assert pin_sense([]) == {}


def test_pin_sense_of_sum_in_both_orders(cells):
    states = [state for state in arc_states(cell(cells, "fa_1")) if state.key.startswith("A>SUM")]
    positive = [state for state in states if state.sense == POS]
    negative = [state for state in states if state.sense == NEG]
    assert len(positive) == len(negative) == 2
    assert pin_sense([positive[0], negative[0]]) == {("A", "SUM"): "non_unate"}
    assert pin_sense([negative[0], positive[0]]) == {("A", "SUM"): "non_unate"}
    assert pin_sense(positive) == {("A", "SUM"): POS}
    assert pin_sense(negative[::-1]) == {("A", "SUM"): NEG}
    assert pin_sense(states[::-1]) == {("A", "SUM"): "non_unate"}


def test_pin_sense_rejects_mixed_cells_and_bad_senses(cells):
    mixed = arc_states(cell(cells, "inv_1")) + arc_states(cell(cells, "mux2i_2"))
    with pytest.raises(LogicError, match="more than one cell"):
        pin_sense(mixed)
    bad = ArcState(PREFIX + "inv_1", "A", "Y", "non_unate", (), None, None)
    with pytest.raises(LogicError, match=f"cell {PREFIX}inv_1: arc state A>Y has sense 'non_unate'"):
        pin_sense([bad])
    with pytest.raises(LogicError, match=f"cell {PREFIX}ebufn_4: arc state TE_B>Z:A=0 has sense None"):
        pin_sense(enable_states(cell(cells, "ebufn_4")))


# THREE-STATE ENABLE
def test_enable_states_of_ebufn(cells):
    states = enable_states(cell(cells, "ebufn_4"))
    assert [state.key for state in states] == ["TE_B>Z:A=0", "TE_B>Z:A=1"]
    assert [(state.when, state.sdf_cond) for state in states] == [("!A", "A == 1'b0"), ("A", "A == 1'b1")]
    assert [state.output_level for state in states] == [0, 1]
    for state in states:
        assert isinstance(state, EnableState)
        assert state.enable_level == 0
        assert (state.enable_sense, state.disable_sense) == (NEG, POS)


def test_enable_states_of_an_active_high_enable():
    subject = load_cells(CASES / "extra_cells.toml")["case_einv"]
    assert [(state.key, state.sense) for state in arc_states(subject)] == [("A>Z:TE=1", NEG)]
    states = enable_states(subject)
    assert [(state.key, state.enable_level, state.output_level) for state in states] == [
        ("TE>Z:A=0", 1, 1), ("TE>Z:A=1", 1, 0),
    ]
    assert (states[0].enable_sense, states[0].disable_sense) == (POS, NEG)


def test_no_enable_states_without_three_state(cells):
    for short in ("inv_1", "a2bb2oi_1", "mux2i_2", "fa_1"):
        assert enable_states(cell(cells, short)) == []


# INPUT STATES
@pytest.mark.parametrize("short", sorted(REFERENCE))
def test_input_states_cover_every_assignment(cells, short):
    subject = cell(cells, short)
    states = input_states(subject)
    assert len(states) == 2 ** len(subject.inputs)
    assert [state["assignment"] for state in states] == list(assignments(subject.inputs))
    assert len({state["when"] for state in states}) == len(states)
    for state in states:
        when = parse(state["when"], subject.inputs)
        for assignment in assignments(subject.inputs):
            assert evaluate(when, assignment) == (assignment == state["assignment"])


def test_input_states_texts_and_outputs(cells):
    assert [state["when"] for state in input_states(cell(cells, "inv_1"))] == ["!A", "A"]
    assert [state["outputs"] for state in input_states(cell(cells, "inv_1"))] == [{"Y": 1}, {"Y": 0}]
    ebufn = input_states(cell(cells, "ebufn_4"))
    assert [(state["when"], state["outputs"]["Z"]) for state in ebufn] == [
        ("!A&!TE_B", 0), ("!A&TE_B", None), ("A&!TE_B", 1), ("A&TE_B", None),
    ]
    assert ebufn[1]["sdf_cond"] == "A == 1'b0 && TE_B == 1'b1"
    fa = input_states(cell(cells, "fa_1"))
    assert fa[6]["when"] == "A&B&!CIN"
    assert fa[6]["outputs"] == {"COUT": 1, "SUM": 0}


# SENSITISING STATE
def test_sensitising_state_takes_the_first_state(cells):
    # mux2i_2 S lists its negative state first, fa_1 SUM its positive one
    mux = sensitising_state(cell(cells, "mux2i_2"), "S", "Y", "rise")
    assert (mux.key, mux.sense) == ("S>Y:A0=0,A1=1", NEG)
    full_adder = sensitising_state(cell(cells, "fa_1"), "A", "SUM", "fall")
    assert (full_adder.key, full_adder.sense) == ("A>SUM:B=0,CIN=0", POS)
    xnor = sensitising_state(load_cells(CASES / "extra_cells.toml")["case_xnor3"], "A", "Y", "rise")
    assert (xnor.key, xnor.sense) == ("A>Y:B=0,C=0", NEG)

    a2bb2oi = cell(cells, "a2bb2oi_1")
    for edge in ("rise", "fall"):
        assert sensitising_state(a2bb2oi, "B1", "Y", edge).key == "B1>Y:A1_N=0,A2_N=1,B2=1"


def test_sensitising_state_of_the_enable_pin(cells):
    state = sensitising_state(cell(cells, "ebufn_4"), "TE_B", "Z", "fall")
    assert isinstance(state, EnableState)
    assert state.key == "TE_B>Z:A=0"
    data = sensitising_state(cell(cells, "ebufn_4"), "A", "Z", "rise")
    assert data.key == "A>Z:TE_B=0"


def test_sensitising_state_errors(cells):
    pair = load_cells(CASES / "extra_cells.toml")["case_pair"]
    with pytest.raises(LogicError, match=r"extra_cells.toml: cell case_pair pin A: never controls Y"):
        sensitising_state(pair, "A", "Y", "rise")
    inv = cell(cells, "inv_1")
    with pytest.raises(LogicError, match=r"cells.toml: cell sky130_fd_sc_hd__inv_1 pin A: input edge 'up'"):
        sensitising_state(inv, "A", "Y", "up")
    with pytest.raises(LogicError, match=r"cell sky130_fd_sc_hd__inv_1: no input B"):
        sensitising_state(inv, "B", "Y", "rise")
    with pytest.raises(LogicError, match=r"cell sky130_fd_sc_hd__inv_1: no output Z"):
        sensitising_state(inv, "A", "Z", "rise")


# LIBERTY FUNCTION
@pytest.mark.parametrize("short, pin, expected", [
    ("inv_1", "Y", "(!A)"),
    ("a2bb2oi_1", "Y", "(A1_N&!B1) | (A1_N&!B2) | (A2_N&!B1) | (A2_N&!B2)"),
    ("mux2i_2", "Y", "(!A0&!S) | (!A1&S)"),
    ("fa_1", "COUT", "(A&B) | (A&CIN) | (B&CIN)"),
    ("fa_1", "SUM", "(A&B&CIN) | (A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN)"),
    ("ebufn_4", "Z", "(A)"),
])
def test_liberty_function_text(cells, short, pin, expected):
    subject = cell(cells, short)
    text = liberty_function(subject.outputs[pin], subject.inputs)
    assert text == expected
    original = subject.function(pin)
    rewritten = parse(text, subject.inputs)
    for assignment in assignments(subject.inputs):
        assert evaluate(rewritten, assignment) == evaluate(original, assignment)


def test_liberty_function_is_canonical():
    pins = ("A", "B", "C")
    assert liberty_function("!(A&B)", pins) == liberty_function("A' + B'", pins) == "(!A) | (!B)"
    assert liberty_function("A B | A !B", pins) == "(A)"
    assert liberty_function("A&!A", pins) == "0"
    assert liberty_function("C | !C", pins) == "1"
    assert liberty_function("TE_B", ("A", "TE_B")) == "(TE_B)"
    with pytest.raises(LogicError, match="unknown pin 'D'"):
        liberty_function("A | D", pins)


# CELL FILE ERRORS
@pytest.mark.parametrize("name, message", [
    ("unknown_pin.toml", r"cell case_nand2 pin Y: unknown pin 'C' at column 7 in '!\(A & C\)'"),
    ("bad_syntax.toml", r"cell case_nand2 pin Y: missing '\)' at end in '!\(A & B'"),
    ("empty_cell.toml", r"cell case_empty: cell has no outputs"),
    ("duplicate_input.toml", r"cell case_and2 pin A: pin is listed twice"),
    ("output_named_as_input.toml", r"cell case_buf pin Y: pin is listed twice"),
    ("garbled.toml", r"cell case_nor2: TOML error"),
    ("unknown_key.toml", r"cell case_inv: unknown key 'function'"),
    ("constant_enable.toml", r"cell case_ebuf pin Z: three_state 'TE & !TE' is constant"),
    ("enable_not_output.toml", r"cell case_ebuf pin X: three_state names a pin that is not an output"),
    ("unused_input.toml", r"cell case_and2 pin C: input drives no output"),
    ("ff_without_next_state.toml", r"cell case_dff: ff has no next_state"),
    ("ff_state_named_as_pin.toml", r"cell case_dff: ff state D is also a pin"),
    ("ff_unknown_key.toml", r"cell case_dff: ff has unknown keys \['clocked_on_also'\]"),
    ("ff_output_reads_an_input.toml", r"cell case_dff pin Q: an output of a flip-flop follows its state only"),
    ("ff_output_without_state.toml", r"cell case_dff: no output follows the ff state"),
    ("ff_one_state_name.toml", r"cell case_dff: ff state must be two different names, found 'IQ'"),
    ("ff_preset_without_var.toml", r"cell case_dffsr: ff has clear and preset but no clear_preset_var1"),
    ("ff_var_without_preset.toml", r"cell case_dffr: ff has clear_preset_var1 without both clear and preset"),
    ("ff_bad_var.toml", r"cell case_dffsr: ff clear_preset_var1 'X' is not one of H, L"),
    ("ff_reset_loads_the_state.toml", r"cell case_dffr pin R_B: a set or reset input also clocks or loads the state"),
    ("ff_clear_always_on.toml", r"cell case_dffr: clear and preset are both off at 0 levels of R_B, not one"),
])
def test_bad_cell_files(name, message):
    with pytest.raises(LogicError, match=rf"^{re.escape(str(CASES / name))}: {message}"):
        load_cells(CASES / name)


def test_missing_cell_file(tmp_path):
    path = tmp_path / "nokit_cells.toml"
    with pytest.raises(LogicError, match=rf"^{re.escape(str(path))}: cell file not found"):
        load_cells(path)


def test_empty_cell_file(tmp_path):
    path = tmp_path / "empty.toml"
    path.write_text("")
    with pytest.raises(LogicError, match=rf"^{re.escape(str(path))}: no cells"):
        load_cells(path)


def test_cells_compare_and_hash_by_content(cells):
    again = load_cells()
    subject = cell(cells, "ebufn_4")
    assert subject == again[PREFIX + "ebufn_4"]
    assert hash(subject) == hash(again[PREFIX + "ebufn_4"])
    assert subject != cell(cells, "inv_1")


def test_cell_built_in_code_is_checked():
    with pytest.raises(LogicError, match=r"^cell case_nand2 pin Y: unknown pin 'C'"):
        Cell("case_nand2", ("A", "B"), {"Y": "!(A & C)"})
    with pytest.raises(LogicError, match=r"^cell case_none: cell has no outputs"):
        Cell("case_none", ("A",), {})
    with pytest.raises(LogicError, match=r"^cell case_bad: bad pin name 'A\[0\]'"):
        Cell("case_bad", ("A[0]",), {"Y": "1"})


# BUILDS
BUILDS = Path(__file__).parent / "cases" / "builds"


def test_builds_of_the_package():
    builds = load_builds()
    assert builds.library == (PREFIX + "inv_1", PREFIX + "a2bb2oi_1", PREFIX + "mux2i_2", PREFIX + "fa_1",
                              PREFIX + "ebufn_4", PREFIX + "dfxtp_1", PREFIX + "edfxtp_1", PREFIX + "sdfbbp_1")
    assert builds.sample == {"tt_025C_1v80": (PREFIX + "inv_1", PREFIX + "mux2i_2", PREFIX + "dfxtp_1")}
    # the build table is no cell
    assert "build" not in load_cells()


def test_builds_keep_the_file_order():
    builds = load_builds(BUILDS / "good.toml")
    assert builds.library == ("case_inv", "case_buf")
    assert builds.sample == {"tt_025C_1v80": ("case_inv",)}


@pytest.mark.parametrize("name, message", [
    ("no_build.toml", r"no \[build\] table naming the library and its samples"),
    ("unknown_key.toml", r"\[build\]: unknown key 'corners'"),
    ("library_unknown_cell.toml", r"\[build\]: library names case_nand2, which has no entry"),
    ("sample_outside_library.toml", r"\[build\]: sample tt_025C_1v80 names case_buf, which the library does not hold"),
    ("empty_library.toml", r"\[build\]: library must be a non-empty list of cell names"),
    ("repeated_cell.toml", r"\[build\]: library names a cell twice"),
    ("sample_not_a_table.toml", r"\[build\]: sample must be a table of corner = list of cells"),
])
def test_bad_builds(name, message):
    with pytest.raises(LogicError, match=rf"^{re.escape(str(BUILDS / name))}: {message}"):
        load_builds(BUILDS / name)


# FLIP-FLOPS
def test_plain_flop_has_no_combinational_arcs(cells):
    flop = cell(cells, "dfxtp_1")
    assert flop.state_names == ("IQ", "IQ_N") and flop.is_sequential("Q")
    assert arc_states(flop) == [] and enable_states(flop) == []
    assert evaluate(flop.ff_expression("next_state"), {"CLK": 0, "D": 1}) == 1
    assert evaluate(flop.function("Q"), {"CLK": 0, "D": 0, **flop.state_assignment(1)}) == 1


def test_flop_leakage_states_name_q(cells):
    states = input_states(cell(cells, "dfxtp_1"))
    assert [state["when"] for state in states] == [
        "!CLK&!D&!Q", "!CLK&!D&Q", "!CLK&D&!Q", "!CLK&D&Q", "CLK&!D&!Q", "CLK&!D&Q", "CLK&D&!Q", "CLK&D&Q"]
    assert states[1]["state"] == {"IQ": 1, "IQ_N": 0} and states[1]["outputs"] == {"Q": 1}
    assert states[1]["assignment"] == {"CLK": 0, "D": 0}


def test_enable_flop_keeps_its_state_in_next_state():
    from effort.logic import Cell
    flop = Cell("case_edff", ("CLK", "D", "DE"), {"Q": "IQ"}, {}, None,
                {"state": ["IQ", "IQ_N"], "clocked_on": "CLK", "next_state": "(D&DE) | (IQ&!DE)"})
    keep = flop.ff_expression("next_state")
    assert evaluate(keep, {"CLK": 1, "D": 0, "DE": 0, "IQ": 1, "IQ_N": 0}) == 1
    assert evaluate(keep, {"CLK": 1, "D": 0, "DE": 1, "IQ": 1, "IQ_N": 0}) == 0


def test_flops_compare_and_hash_by_content(cells):
    again = load_cells()
    assert cell(cells, "dfxtp_1") == again[PREFIX + "dfxtp_1"]
    assert hash(cell(cells, "dfxtp_1")) == hash(again[PREFIX + "dfxtp_1"])


def test_clock_states_of_the_plain_flop(cells):
    from effort.logic import clock_states, data_states, final_level, previous_level
    flop = cell(cells, "dfxtp_1")
    states = clock_states(flop)
    assert [(state.key, state.previous) for state in states] == [("CLK>Q:D=0", 1), ("CLK>Q:D=1", 0)]
    assert [final_level(flop, state) for state in states] == [0, 1]
    assert [previous_level(flop, state) for state in states] == [1, 0]
    data = data_states(flop)
    assert [(state.key, final_level(flop, state)) for state in data] == [("D>Q:CLK=0", None)]
    assert clock_states(cell(cells, "inv_1")) == [] and data_states(cell(cells, "inv_1")) == []


def test_clock_and_data_states_of_the_enable_flop(cells):
    from effort.logic import clock_states, data_states, final_level
    flop = cell(cells, "edfxtp_1")
    # DE low loads IQ back, so only DE high moves Q on the clock
    states = clock_states(flop)
    assert [(state.key, state.previous, final_level(flop, state)) for state in states] == [
        ("CLK>Q:D=0,DE=1", 1, 0), ("CLK>Q:D=1,DE=1", 0, 1)]
    # each data pin moves the master: D with DE high, DE with D high while the state is low
    assert [state.key for state in data_states(flop)] == ["D>Q:CLK=0,DE=1", "DE>Q:CLK=0,D=1"]


def test_constraint_probes_of_the_plain_flop_all_capture(cells):
    from effort.logic import constraint_states, constraint_when
    probes = constraint_states(cell(cells, "dfxtp_1"))
    # D opposite to Q in every probe: a setup loads the edge's new level, a hold the level that the edge leaves
    assert [(probe.kind, probe.rising, probe.previous, probe.final, probe.keep) for probe in probes] == [
        ("setup", True, 0, 1, False), ("setup", False, 1, 0, False),
        ("hold", True, 1, 0, False), ("hold", False, 0, 1, False)]
    assert constraint_when(probes) == (None, None)


def test_constraint_probes_of_the_enable_flop(cells):
    from effort.logic import constraint_states, constraint_when
    probes = constraint_states(cell(cells, "edfxtp_1"))
    found = {(probe.pin, probe.kind, probe.rising): [] for probe in probes}
    for probe in probes:
        found[(probe.pin, probe.kind, probe.rising)].append((probe.side, probe.previous, probe.final, probe.keep))
    # D captures with DE high only
    assert found[("D", "setup", True)] == [((("DE", 1),), 0, 1, False)]
    assert found[("D", "hold", False)] == [((("DE", 1),), 0, 1, False)]
    assert constraint_when([probe for probe in probes if probe.pin == "D" and probe.kind == "setup"]) == (
        "DE", "DE == 1'b1")
    # DE rising before the clock and falling after it capture D; falling before and rising after keep Q, with D
    # opposite to Q in each, storing either level
    assert found[("DE", "setup", True)] == [((("D", 0),), 1, 0, False), ((("D", 1),), 0, 1, False)]
    assert found[("DE", "hold", False)] == [((("D", 0),), 1, 0, False), ((("D", 1),), 0, 1, False)]
    assert found[("DE", "setup", False)] == [((("D", 0),), 1, 1, True), ((("D", 1),), 0, 0, True)]
    assert found[("DE", "hold", True)] == [((("D", 0),), 1, 1, True), ((("D", 1),), 0, 0, True)]
    assert constraint_when([probe for probe in probes if probe.pin == "DE" and probe.kind == "hold"]) == (None, None)
    assert len(probes) == 12
    keep = next(probe for probe in probes if probe.keep)
    assert keep.key == "DE>Q:setup fall,D=0,IQ=1" and keep.at_clock == 0


def test_constraint_when_needs_probes():
    from effort.logic import constraint_when
    with pytest.raises(LogicError, match="no constraint probe"):
        constraint_when([])


def test_combinational_cell_has_no_constraint_probes(cells):
    from effort.logic import constraint_states
    assert constraint_states(cell(cells, "mux2i_2")) == []


# THE SCAN FLOP: SET AND RESET BESIDE THE CLOCK
def scan_flop():
    return load_cells()["sky130_fd_sc_hd__sdfbbp_1"]


def test_scan_flop_set_and_reset_held_off_and_forced():
    flop = scan_flop()
    assert flop.async_pins == ("RESET_B", "SET_B") and flop.inactive == {"RESET_B": 1, "SET_B": 1}
    assert flop.forced_state({"RESET_B": 1, "SET_B": 1}) is None
    assert flop.forced_state({"RESET_B": 0, "SET_B": 1}) == {"IQ": 0, "IQ_N": 1}
    assert flop.forced_state({"RESET_B": 1, "SET_B": 0}) == {"IQ": 1, "IQ_N": 0}
    # both asserted: clear_preset_var1 H and var2 L
    assert flop.forced_state({"RESET_B": 0, "SET_B": 0}) == {"IQ": 1, "IQ_N": 0}


def test_scan_flop_clock_states_per_output_with_set_and_reset_off():
    from effort.logic import clock_states
    states = clock_states(scan_flop())
    # every level of D, SCD and SCE, each with the state opposite to the one it loads, for Q and for Q_N
    assert len(states) == 16 and {state.pin for state in states} == {"Q", "Q_N"}
    assert all(state.levels["SET_B"] == 1 and state.levels["RESET_B"] == 1 for state in states)
    assert states[0].when == "!D&RESET_B&!SCD&!SCE&SET_B"


def test_scan_flop_constraint_probes_and_their_when():
    from effort.logic import constraint_states, constraint_when
    probes = constraint_states(scan_flop())
    by_pin = {}
    for probe in probes:
        by_pin.setdefault(probe.pin, []).append(probe)
    assert constraint_when(by_pin["D"])[0] == "RESET_B&!SCE&SET_B"
    assert constraint_when(by_pin["SCD"])[0] == "RESET_B&SCE&SET_B"
    assert constraint_when(by_pin["SCE"])[0] == "RESET_B&SET_B"
    # SCE's edges store either level: two capture probes per edge and kind, SCD opposite to D
    sce = [probe for probe in by_pin["SCE"] if probe.kind == "setup" and probe.rising]
    assert [(probe.levels["D"], probe.levels["SCD"], probe.final) for probe in sce] == [(0, 1, 1), (1, 0, 0)]
    assert not any(probe.keep for probe in probes)


def test_scan_flop_set_and_reset_pins_move_with_q_at_their_forced_level():
    from effort.logic import data_states, master_level
    flop = scan_flop()
    states = {state.related_pin: state for state in data_states(flop)}
    assert states["SET_B"].previous == 1 and states["RESET_B"].previous == 0
    assert states["SET_B"].levels["RESET_B"] == 1 and "SET_B" not in states["SET_B"].levels
    # with SET_B low at the start, the master is forced high whatever D
    assert master_level(flop, {**states["SET_B"].levels, "SET_B": 0}, 1) == 1
    assert master_level(flop, {**states["RESET_B"].levels, "RESET_B": 0}, 0) == 0


def test_scan_flop_leakage_states_take_the_forced_state():
    from effort.logic import input_states
    states = input_states(scan_flop())
    # 16 input levels with set and reset off, each at both states, and 48 with one forced state
    assert len(states) == 16 * 2 + 48
    both = [state for state in states if not state["assignment"]["SET_B"] and not state["assignment"]["RESET_B"]]
    assert all(state["when"].endswith("&Q&!Q_N") for state in both)
    assert len({state["when"] for state in states}) == len(states)
