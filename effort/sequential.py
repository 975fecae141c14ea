"""Flip-flop characterisation: the parts that the constraint, pulse-width and clock-to-Q decks share.

A constraint is found by bisection on the offset between the constrained edge and the clock edge. Each probe is one
transient, and its verdict comes from the decks' measures: a probe that expects a capture is violated when
clock-to-Q is pushed out by more than the cell's violation_delay_degrade_pct over its value with a relaxed edge, or
when Q has no edge at all (design review R2). A probe that expects Q to keep its value is violated when Q's largest
excursion from its held level passes KEEP_FRACTION of the supply (design review S1 and C5)."""
import math

from . import bench, logic, table
from .bench import Point
from .header import HeaderError, cell_group
from .liberty import plain

# The constraint groups that carry the push-out criterion in the kit's libraries
CONSTRAINT_TYPES = ("setup_rising", "hold_rising", "setup_falling", "hold_falling", "recovery_rising",
                    "removal_rising", "recovery_falling", "removal_falling", "min_pulse_width")
DEGRADE = "violation_delay_degrade_pct"
STEPS = 12  # halvings of one bisection's bracket, after the probes of its two ends
RESOLUTION = 1e-12


KEEP_FRACTION = 0.1  # a keep probe is violated when Q moves further than this share of the supply from its level


class SequentialError(ValueError):
    pass


def degrade_pct(text, cell):
    """violation_delay_degrade_pct of a cell, read from its own constraint groups in a Liberty text.

    The kit's header only declares the attribute, so its value is taken from the groups of the cell being
    characterised. A cell with no such group, or whose groups disagree, is an error (design review R1)."""
    try:
        group = cell_group(text, cell)
    except HeaderError as error:
        raise SequentialError(str(error)) from None
    values = {}
    for pin in group.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            kinds = timing.get_attributes("timing_type")
            if len(kinds) != 1 or plain(kinds[0]) not in CONSTRAINT_TYPES:
                continue
            found = timing.get_attributes(DEGRADE)
            where = f"{cell} pin {plain(pin.args[0])} {plain(kinds[0])}"
            if len(found) != 1:
                raise SequentialError(f"{where}: {DEGRADE} given {len(found)} times")
            try:
                value = float(plain(found[0]))
            except (TypeError, ValueError):
                raise SequentialError(f"{where}: {DEGRADE} is {found[0]!r}, not a number") from None
            if not math.isfinite(value) or value <= 0:
                raise SequentialError(f"{where}: {DEGRADE} of {value!r} is not a push-out")
            values[where] = value
    if not values:
        raise SequentialError(f"{cell} has no constraint group with {DEGRADE}")
    if len(set(values.values())) != 1:
        raise SequentialError(f"{cell}: its constraint groups disagree on {DEGRADE}: "
                              + ", ".join(f"{where} {value:g}" for where, value in values.items()))
    return next(iter(values.values()))


def capture_violated(figures, reference, pct):
    """Verdict of a probe that expects Q to take the data: violated when Q has no edge, or when clock-to-Q exceeds the
    relaxed clock-to-Q by more than pct."""
    if not isinstance(reference, (int, float)) or not math.isfinite(reference) or reference <= 0:
        raise SequentialError(f"relaxed clock-to-Q of {reference!r} s cannot set a criterion")
    if not isinstance(figures, dict) or "switched" not in figures:
        raise SequentialError(f"probe figures {figures!r} hold no verdict on Q")
    if not figures["switched"]:
        return True
    if "delay" not in figures and figures.get("settled") is False:
        # Q was still moving when the probe ended: a late, slow edge is a violation as well
        return True
    delay = figures.get("delay")
    if not isinstance(delay, (int, float)) or not math.isfinite(delay) or delay <= 0:
        raise SequentialError(f"probe clock-to-Q of {delay!r} s is not a delay")
    return delay > reference * (1 + pct / 100)


class Bisection:
    """The offset where a probe turns from passing to violated, found one probe at a time, so that many bisections
    can run side by side in the worker pool.

    The two ends of the bracket, given in either order, are probed first and must give the verdicts their names say.
    Each further probe halves the bracket until it is at most resolution wide. More than steps halvings fail, so an
    undecided bracket is never a result."""

    def __init__(self, passing, failing, resolution=RESOLUTION, steps=STEPS):
        if not (resolution > 0 and steps >= 1) or passing == failing:
            raise SequentialError(f"a bisection needs two ends, a resolution above zero and a step, got {passing!r}, "
                                  f"{failing!r}, {resolution!r}, {steps!r}")
        self.passing, self.failing = passing, failing
        self.resolution, self.steps = resolution, steps
        self.trail = []

    @property
    def done(self):
        return len(self.trail) >= 2 and abs(self.passing - self.failing) <= self.resolution

    def next_offset(self):
        """The offset of the next probe, or None once the bracket is narrow enough."""
        if len(self.trail) == 0:
            return self.passing
        if len(self.trail) == 1:
            return self.failing
        if self.done:
            return None
        if len(self.trail) == self.steps + 2:
            raise SequentialError(f"bracket {self.passing!r} to {self.failing!r} still wider than {self.resolution!r} "
                                  f"after {self.steps} halvings: {self.trail}")
        return (self.passing + self.failing) / 2

    def record(self, offset, verdict):
        if not isinstance(verdict, bool):
            raise SequentialError(f"probe at {offset!r} gave {verdict!r}, not a verdict")
        if offset != self.next_offset():
            raise SequentialError(f"probe at {offset!r} was not the one asked for")
        self.trail.append((offset, verdict))
        if len(self.trail) == 1:
            if verdict:
                raise SequentialError(f"the passing end {offset!r} of the bracket is violated")
        elif len(self.trail) == 2:
            if not verdict:
                raise SequentialError(f"the failing end {offset!r} of the bracket passes")
        elif verdict:
            self.failing = offset
        else:
            self.passing = offset

    @property
    def result(self):
        if not self.done:
            raise SequentialError("the bisection is not finished")
        return self.passing


def bisect(violated, passing, failing, resolution=RESOLUTION, steps=STEPS):
    """One bisection run probe by probe: the passing end of the final bracket, and the probes in order."""
    search = Bisection(passing, failing, resolution, steps)
    while (offset := search.next_offset()) is not None:
        search.record(offset, violated(offset))
    return search.result, search.trail


# STORAGE NODES
SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")


def devices(text, cell):
    """(drain, gate, source) of every transistor of a cell's subcircuit in a SPICE netlist."""
    found, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if inside and words[0][0] in "XxMm" and len(words) >= 6:
            found.append(tuple(words[1:4]))
    if not found:
        raise SequentialError(f"no transistor of {cell} in the netlist")
    return found


def driver_gate(found, net, cell):
    """The one node that drives net as an inverter's input: the gate of every device whose drain or source is net."""
    gates = {gate for drain, gate, source in found if net in (drain, source) and gate != net}
    gates -= set(SUPPLIES)
    if len(gates) != 1:
        raise SequentialError(f"{cell}: {net} is driven from {sorted(gates) or 'no gate'}, not from one inverter input")
    return gates.pop()


def fed_from(found, net, output, cell):
    """The one node besides the output that net drives as an inverter's input: the far end of every device gated by
    net that starts at a supply. It is the other side of the latch that holds net."""
    nodes = {far for drain, gate, source in found if gate == net
             for near, far in ((drain, source), (source, drain)) if near in SUPPLIES}
    nodes -= set(SUPPLIES) | {output, net}
    if len(nodes) != 1:
        raise SequentialError(f"{cell}: {net} drives {sorted(nodes) or 'no node'} besides {output}, "
                              "not one latch node")
    return nodes.pop()


def stack_input(found, net, level, cell):
    """The master's output that clocked inverters carry onto net: the gate of each device that joins a stack device
    on net to a supply, besides the latch's own level node."""
    gates = set()
    for drain, gate, source in found:
        if net not in (drain, source) or gate == net:
            continue
        far = source if drain == net else drain
        gates |= {inner_gate for inner_drain, inner_gate, inner_source in found
                  if far in (inner_drain, inner_source) and {inner_drain, inner_source} - {far} <= set(SUPPLIES)
                  and (inner_drain, inner_gate, inner_source) != (drain, gate, source)}
    gates -= set(SUPPLIES) | {level, net}
    if len(gates) != 1:
        raise SequentialError(f"{cell}: clocked inverters carry {sorted(gates) or 'nothing'} onto {net}, "
                              "not one master output")
    return gates.pop()


def storage_nodes(text, cell, output):
    """The storage nodes behind a flip-flop's output: the inverter input that drives it (the output's complement)
    and the other side of the latch that holds it, at the output's level, as (output level, complement).

    That side drives the complement through a plain inverter (dfxtp_1), or, where clocked inverters drive the
    complement (edfxtp_1), it is the node that the complement drives through a plain inverter besides the output;
    then the master's output, which those inverters carry onto the complement, and its complement follow, as (output
    level, complement, master output, master complement)."""
    found = devices(text, cell)
    complement = driver_gate(found, output, cell)
    try:
        # a plain inverter drives the complement (dfxtp_1)
        return driver_gate(found, complement, cell), complement
    except SequentialError:
        # clocked inverters drive the complement, and a plain one takes it back to the other side (edfxtp_1). The
        # inverter from the master passes nothing back, so with the clock high the master keeps a level of its own,
        # and its output and complement are set as well
        level = fed_from(found, complement, output, cell)
        master = stack_input(found, complement, level, cell)
        return level, complement, master, driver_gate(found, master, cell)


# THE FLIP-FLOP'S OWN STAGES
CONSTRAINT_POINTS = 3  # points of each constraint axis, from the least to the greatest transition
OFFSET_SPAN = 2.0e-9  # bracket of setup and hold: the data edge this far either side of the clock edge
PULSE_WIDEST = 3.0e-9  # a pulse this wide passes; the narrowest probed is PULSE_NARROWEST
PULSE_NARROWEST = 1e-12
PROBE_TAIL = 2.0e-9  # a probe runs this long after the clock edge that should move Q, besides its clock-to-Q
PULSE_DATA_LEAD = 2.0e-9  # a pulse probe's data edge comes this long before the pulse
CURVE_OFFSETS = 40  # points of the setup curve of the datasheet


def clock_edge_start(clock_ramp, data_ramp):
    """Start of a probe's clock edge: late enough for a data edge OFFSET_SPAN before it to start after the first
    0.1 ns, where ngspice holds the operating point."""
    return bench.SETTLE_START + OFFSET_SPAN + data_ramp + clock_ramp


def flat(values, pin, level):
    """A pin held at one level for the whole run."""
    v0, v1, v2, t1, t2, tr = bench.pin_params(pin)
    values.update({v0: level, v1: level, v2: level, t1: bench.NEVER, t2: 2 * bench.NEVER, tr: 1e-11})


def output_before(spec, state):
    """Level of the sequential output before the clock edge of a clock state or a constraint probe."""
    output = state.output if isinstance(state, logic.ConstraintState) else state.pin
    levels = {name: 0 for name in spec.inputs}
    return logic.evaluate(spec.function(output), {**levels, **spec.state_assignment(state.previous)})


def probe_point(runner, probe, clock_slew, data_slew, offset, load, reference, label):
    """One transient on the extraction: a clock state's reference with every data input held from the start (probe
    a FlopState), or a constraint probe whose pin moves offset before (setup) or after (hold) the clock edge, 50% to
    50%, with the other data inputs held. Q starts at the level before the edge, set on the storage nodes."""
    spec = runner.specs[probe.cell]
    session = runner.session(probe.cell, template="flop")
    vdd = runner.corner.vdd
    clock = probe.related_pin
    constraint = isinstance(probe, logic.ConstraintState)
    output = probe.output if constraint else probe.pin
    clock_ramp, data_ramp = clock_slew / 0.6, data_slew / 0.6
    start = clock_edge_start(clock_ramp, data_ramp)
    clock_cross = start + clock_ramp / 2
    values = {}
    for pin in session.inputs:
        v0, v1, v2, t1, t2, tr = bench.pin_params(pin)
        if pin == clock:
            values.update({v0: 0.0, v1: vdd, v2: vdd, t1: start, t2: bench.NEVER, tr: clock_ramp})
        elif constraint and pin == probe.pin:
            if probe.kind not in ("setup", "hold"):
                raise SequentialError(f"unknown probe {probe.kind!r}")
            middle = clock_cross - offset if probe.kind == "setup" else clock_cross + offset
            after = float(probe.rising) * vdd
            values.update({v0: vdd - after, v1: after, v2: after, t1: middle - data_ramp / 2, t2: bench.NEVER,
                           tr: data_ramp})
        else:
            flat(values, pin, probe.levels.get(pin, 0) * vdd)
    values[bench.load_param(output)] = load
    # at the start the clock is low, the constrained pin at its first level and the others held
    levels = {**probe.levels, clock: 0}
    if constraint:
        levels[probe.pin] = int(not probe.rising)
    values.update(bench.state_values(session, output_before(spec, probe) * vdd,
                                     logic.master_level(spec, levels, probe.previous) * vdd))
    stop = start + clock_ramp + 3 * reference + PROBE_TAIL
    analysis = bench.tran_command(clock_ramp, stop, 0.0)
    edges = [{"start": start, "ramp": clock_ramp, "end": stop, "rising": True}]
    measure = {"related": clock, "outputs": [output], "edges": edges, "ramp": clock_ramp, "label": label}
    if constraint and probe.keep:
        measure["keep"] = {output: probe.final}
    return Point(session, values, analysis, measure)


def pulse_shape(width, ramp, vdd):
    """A clock pulse whose 50% crossings are width apart with edges of the given ramp: (peak, edge time, hold).

    A pulse narrower than the ramp does not reach the far rail: its peak lies where the two edges meet."""
    if not width > 0:
        raise SequentialError(f"a pulse of {width!r} s has no width")
    if width >= ramp:
        return vdd, ramp, width
    fraction = (ramp + width) / (2 * ramp)
    return fraction * vdd, fraction * ramp, fraction * ramp


def moved_pin(spec, state):
    """The data input that a pulse probe moves before its pulse: the first side pin of the clock state that, at its
    other level, would have the clock keep the state."""
    clock = spec.ff["clocked_on"]
    next_state = spec.ff_expression("next_state")
    base = {name: 0 for name in spec.inputs}
    for pin, level in state.side:
        levels = {**base, **state.levels, pin: 1 - level, clock: 1, **spec.state_assignment(state.previous)}
        if logic.evaluate(next_state, levels) == state.previous:
            return pin
    raise SequentialError(f"{state.cell} {state.key}: no data input keeps the state at its other level")


def pulse_point(runner, state, high, clock_slew, width, load, reference, label):
    """A high (or low) clock pulse of the given width on the extraction; Q starts at the opposite level and must take
    the data.

    The data moves to the level that the pulse loads PULSE_DATA_LEAD before the pulse, from the level that Q holds, as
    it does in use, where Q changes only after the data has. A data level held against Q from the operating point
    leaves the stack nodes of the clocked inverters charged as after a long idle time, where the pulse needs less
    width (edfxtp_1, 10 ps clock, 6.76 fF on Q: 288.0 ps from the operating point, between 290 and 293 ps with the
    data edge 2 ns before)."""
    spec = runner.specs[state.cell]
    session = runner.session(state.cell, template="flop")
    vdd = runner.corner.vdd
    clock = state.related_pin
    clock_ramp = clock_slew / 0.6
    peak, edge, hold = pulse_shape(width, clock_ramp, vdd)
    moved = moved_pin(spec, state)
    start = bench.SETTLE_START + PULSE_DATA_LEAD + 2 * clock_ramp
    before = {**state.levels, moved: 1 - state.levels[moved]}
    values = {}
    for pin in session.inputs:
        v0, v1, v2, t1, t2, tr = bench.pin_params(pin)
        if pin == clock:
            rest, top = (0.0, peak) if high else (vdd, vdd - peak)
            values.update({v0: rest, v1: top, v2: rest, t1: start, t2: start + hold, tr: edge})
        elif pin == moved:
            values.update({v0: before[pin] * vdd, v1: state.levels[pin] * vdd, v2: state.levels[pin] * vdd,
                           t1: start - PULSE_DATA_LEAD, t2: bench.NEVER, tr: clock_ramp})
        else:
            flat(values, pin, state.levels.get(pin, 0) * vdd)
    values[bench.load_param(state.pin)] = load
    # the data starts at Q's level, so the master holds Q's level whether the clock starts low or high
    values.update(bench.state_values(session, output_before(spec, state) * vdd,
                                     logic.master_level(spec, {**before, clock: int(not high)},
                                                        state.previous) * vdd))
    stop = start + hold + edge + 3 * reference + PROBE_TAIL
    analysis = bench.tran_command(clock_ramp, stop, 0.0)
    edges = [{"start": start, "ramp": clock_ramp, "end": stop, "rising": high}]
    return Point(session, values, analysis, {"related": clock, "outputs": [state.pin], "edges": edges,
                                             "ramp": clock_ramp, "label": label})


def keep_violated(figures, vdd, fraction=KEEP_FRACTION):
    """Verdict of a probe that expects Q to keep its value: violated when Q's largest excursion from its held level
    passes fraction of the supply. It waits for no edge."""
    if not isinstance(figures, dict) or not figures.get("keep") or "excursion" not in figures:
        raise SequentialError(f"probe figures {figures!r} hold no excursion of Q")
    excursion = figures["excursion"]
    if not isinstance(excursion, (int, float)) or not math.isfinite(excursion) or excursion < 0:
        raise SequentialError(f"an excursion of {excursion!r} V is not a distance from a level")
    if not (vdd > 0 and 0 < fraction < 0.5):
        raise SequentialError(f"a supply of {vdd!r} V and a share of {fraction!r} set no limit")
    return excursion > fraction * vdd


def takes_data_violated(figures, final):
    """Verdict of a pulse probe: violated unless Q has moved to the data's level and settled there."""
    if not isinstance(figures, dict) or "switched" not in figures or final not in (0, 1):
        raise SequentialError(f"probe figures {figures!r} or level {final!r} hold no verdict on Q")
    return not (figures["switched"] and figures.get("rising") == bool(final) and figures.get("settled"))


def run_searches(runner, searches, label):
    """Run bisections side by side: each round sends one probe of every unfinished search to the pool."""
    while True:
        pending = [(search, search["bisection"].next_offset()) for search in searches]
        pending = [(search, offset) for search, offset in pending if offset is not None]
        if not pending:
            return
        results = runner.pool.run([search["point"](offset) for search, offset in pending], label)
        for (search, offset), figures in zip(pending, results):
            search["bisection"].record(offset, search["verdict"](figures["edges"][0][search["pin"]]))


def constraint_grid(runner):
    from .characterise import SLEW_MIN
    return table.geometric(SLEW_MIN, runner.max_transition, CONSTRAINT_POINTS)


def capturing_state(states, probe):
    """The clock state whose held data a met capture probe leaves at the clock edge: its relaxed clock-to-Q is the
    probe's reference."""
    levels = {**probe.levels, probe.pin: probe.at_clock}
    found = [state for state in states if state.previous == probe.previous
             and all(levels.get(name) == level for name, level in state.side)]
    if len(found) != 1:
        raise SequentialError(f"{probe.cell} {probe.key}: {len(found)} clock states load the same data")
    return found[0]


def relaxed_clock_to_q(runner, cell, states, grid, load):
    """Clock-to-Q of each clock state at each clock transition of grid with the data held from the start, by
    (index, state key)."""
    points, owners = [], []
    for i, slew in enumerate(grid):
        for state in states:
            points.append(probe_point(runner, state, slew, grid[0], 0.0, load, 1e-9, f"reference {state.key} {i}"))
            owners.append((i, state.key))
    references = {}
    for owner, figures in zip(owners, runner.pool.run(points, f"{cell} relaxed clock-to-Q")):
        result = figures["edges"][0][states[0].pin]
        if not result.get("switched") or "delay" not in result:
            raise SequentialError(f"{cell} {owner}: Q did not take the data with the data held from the start")
        references[owner] = result["delay"]
    return references


def probe_search(runner, spec, states, probe, i, clock_slew, j, data_slew, references, load, pct):
    """The bisection of one constraint probe at one point of its table: a capture probe against the relaxed
    clock-to-Q of the state it loads, a keep probe against Q's excursion, with a window as long as the slowest relaxed
    clock-to-Q allows."""
    vdd = runner.corner.vdd
    if probe.keep:
        reference = max(references[(i, state.key)] for state in states)

        def verdict(figures):
            return keep_violated(figures, vdd)
    else:
        state = capturing_state(states, probe)
        if logic.final_level(spec, state) != probe.final:
            raise SequentialError(f"{spec.name} {probe.key}: {state.key} loads another level")
        reference = references[(i, state.key)]

        def verdict(figures):
            return capture_violated(figures, reference, pct)

    def point(offset):
        return probe_point(runner, probe, clock_slew, data_slew, offset, load, reference,
                           f"{probe.key} {i},{j} at {offset * 1e12:.1f} ps")

    return {"kind": probe.kind, "probe": probe, "i": i, "j": j, "pin": probe.output, "point": point,
            "bisection": Bisection(OFFSET_SPAN, -OFFSET_SPAN), "verdict": verdict}


def table_entry(runner, cell, pin, kind, rising, i, j, load, pct):
    """One entry of a setup or hold table searched afresh: the largest over the probes of that pin, group and edge,
    with each probe's own result."""
    spec = runner.specs[cell]
    grid = constraint_grid(runner)
    states = logic.clock_states(spec)
    probes = [probe for probe in logic.constraint_states(spec)
              if probe.pin == pin and probe.kind == kind and probe.rising == rising]
    if not probes:
        raise SequentialError(f"{cell} has no {kind} probe of {pin} {'rising' if rising else 'falling'}")
    references = relaxed_clock_to_q(runner, cell, states, [grid[i]], load)
    searches = [probe_search(runner, spec, states, probe, 0, grid[i], j, grid[j], references, load, pct)
                for probe in probes]
    run_searches(runner, searches, f"{cell} {pin} {kind} at {i},{j}")
    found = {search["probe"].key: search["bisection"].result for search in searches}
    return max(found.values()), found


def characterise(runner, cells, capacitance, grids, leakage, kit_text):
    """Setup, hold and pulse width by bisection, the input pins' own energy and the setup curve of every flip-flop
    among cells."""
    from .characterise import FO4_COPIES, LOAD_MIN
    found = {}
    for cell in cells:
        spec = runner.specs[cell]
        if not spec.ff:
            continue
        pct = degrade_pct(kit_text, cell)
        grid = constraint_grid(runner)
        states = logic.clock_states(spec)
        probes = logic.constraint_states(spec)
        clock = spec.ff["clocked_on"]
        output = states[0].pin
        # Q is loaded as the fanout copies load it: four of the cell's own clock pin
        load = FO4_COPIES * capacitance[cell][clock]["rise"]
        references = relaxed_clock_to_q(runner, cell, states, grid, load)

        # SETUP AND HOLD
        searches = [probe_search(runner, spec, states, probe, i, clock_slew, j, data_slew, references, load, pct)
                    for probe in probes for i, clock_slew in enumerate(grid) for j, data_slew in enumerate(grid)]

        # PULSE WIDTH, HIGH AND LOW: the table has no load axis, and a light load on Q needs the wider pulse
        # (edfxtp_1, 10 ps clock, data edge 2 ns before: 302.4 ps fails at 0.5 fF and 310 ps passes, while at 6.76 fF
        # 293 ps passes), so each
        # pulse is probed at the least load of the tables and at the constraint load
        for high in (True, False):
            for i, clock_slew in enumerate(grid):
                for state in states:
                    for pulse_load in (LOAD_MIN, load):
                        reference = references[(i, state.key)]
                        final = logic.final_level(spec, state)

                        def point(width, state=state, high=high, clock_slew=clock_slew, reference=reference, i=i,
                                  pulse_load=pulse_load):
                            return pulse_point(runner, state, high, clock_slew, width, pulse_load, reference,
                                               f"{'high' if high else 'low'} pulse {state.key} {i} of "
                                               f"{width * 1e12:.1f} ps at {pulse_load * 1e15:.2f} fF")

                        searches.append({"kind": "high" if high else "low", "state": state, "i": i, "pin": output,
                                         "load": pulse_load, "point": point,
                                         "bisection": Bisection(PULSE_WIDEST, PULSE_NARROWEST),
                                         "verdict": lambda figures, final=final: takes_data_violated(figures, final)})
        run_searches(runner, searches, f"{cell} setup, hold and pulse width")

        # LIBERTY GROUPS: a constraint's rise table is the constrained pin rising, and where probes with other side
        # levels share an edge (an enable flop's DE storing either level) the table holds the largest
        index = [value * 1e9 for value in grid]
        constraints = []
        for pin in dict.fromkeys(probe.pin for probe in probes):
            for kind, timing_type in (("setup", "setup_rising"), ("hold", "hold_rising")):
                chosen = [probe for probe in probes if probe.pin == pin and probe.kind == kind]
                when, sdf_cond = logic.constraint_when(chosen)
                tables = {}
                for rising in (True, False):
                    values = [[None] * len(grid) for _ in grid]
                    for search in searches:
                        probe = search.get("probe")
                        if probe in chosen and probe.rising == rising:
                            value = search["bisection"].result * 1e9
                            i, j = search["i"], search["j"]
                            values[i][j] = value if values[i][j] is None else max(values[i][j], value)
                    tables["rise_constraint" if rising else "fall_constraint"] = values
                constraints.append({"pin": pin, "related_pin": clock, "timing_type": timing_type, "when": when,
                                    "sdf_cond": sdf_cond, "index_1": index, "index_2": index, **tables})
        widths = {}
        for search in searches:
            if search["kind"] in ("high", "low"):
                key = (search["kind"], search["i"])
                widths[key] = max(widths.get(key, 0.0), search["bisection"].result * 1e9)
        constraints.append({"pin": clock, "related_pin": clock, "timing_type": "min_pulse_width", "when": None,
                            "sdf_cond": None, "index_1": index,
                            "rise_constraint": [widths[("high", i)] for i in range(len(grid))],
                            "fall_constraint": [widths[("low", i)] for i in range(len(grid))]})
        searched = [{"kind": search["kind"],
                     "state": (search["probe"] if "probe" in search else search["state"]).key,
                     "keep": bool("probe" in search and search["probe"].keep),
                     "i": search["i"], "j": search.get("j"), "load": search.get("load", load),
                     "value": search["bisection"].result, "probes": len(search["bisection"].trail)}
                    for search in searches]
        found[cell] = {"constraints": constraints, "degrade_pct": pct, "keep_fraction": KEEP_FRACTION,
                       "searches": searched,
                       "references": {f"{key} {i}": value for (i, key), value in references.items()},
                       "constraint_load": load,
                       "pin_power": pin_power(runner, cell, grids[cell], leakage),
                       "setup_curve": setup_curve(runner, cell, states, probes, grid, load, references, searches,
                                                  pct)}
    return found


def steady_states(spec):
    """Clock states in which the clock's edges leave the state where it is: every level of the data inputs and of the
    state that next_state keeps."""
    clock = spec.ff["clocked_on"]
    output = next(pin for pin in spec.outputs if spec.is_sequential(pin))
    data = [name for name in spec.inputs if name != clock]
    next_state = spec.ff_expression("next_state")
    states = []
    for levels in logic.level_assignments(data):
        for previous in (0, 1):
            if logic.evaluate(next_state, {**levels, clock: 1, **spec.state_assignment(previous)}) == previous:
                states.append(logic.FlopState(spec.name, clock, output, tuple(levels.items()), previous, "steady"))
    return states


def pin_power(runner, cell, record, leakage):
    """Energy of each input's own edges with Q steady, less leakage over the edge, at each of the cell's input
    transitions: the clock's as the mean over the data levels that keep the state, the data's with the clock low."""
    from .characterise import LOAD_MIN, SLOPE_GUESS
    spec = runner.specs[cell]
    clock = spec.ff["clocked_on"]
    mean_leakage = sum(item["value"] for item in leakage[cell]) / len(leakage[cell]) * 1e-9
    rows = record["final_1"]
    states = {clock: steady_states(spec), **{state.related_pin: [state] for state in logic.data_states(spec)}}
    points, owners = [], []
    for pin, pin_states in states.items():
        for i, slew in enumerate(rows):
            for state in pin_states:
                session = runner.state_session(cell, state)
                for rising in (True, False):
                    points.append(runner.arc_point(session, state, slew, LOAD_MIN, SLOPE_GUESS,
                                                   f"own energy {state.key} {i}", rising))
                    owners.append((pin, i, rising, slew))
    energies = {}
    for (pin, i, rising, slew), figures in zip(owners, runner.pool.run(points, f"{cell} input energy")):
        duration = runner.edge_duration(slew, LOAD_MIN, SLOPE_GUESS, figures.get("attempts", 1))
        energy = figures["edges"][0]["supply_charge"] * runner.corner.vdd - mean_leakage * duration
        energies.setdefault((pin, rising), {}).setdefault(i, []).append(energy)
    groups = []
    for pin in states:
        groups.append({"pin": pin, "when": None, "index_1": [value * 1e9 for value in rows],
                       **{f"{'rise' if rising else 'fall'}_power":
                          [sum(energies[(pin, rising)][i]) / len(energies[(pin, rising)][i]) * 1e12
                           for i in range(len(rows))] for rising in (True, False)}})
    return groups


def setup_curve(runner, cell, states, probes, grid, load, references, searches, pct):
    """Clock-to-Q against the data-to-clock offset at the middle of the constraint grid, for each edge of the first
    constrained pin, from just inside the bisected setup to well outside it, with the setup and hold found there."""
    middle = len(grid) // 2
    first = probes[0].pin

    def found(probe):
        return next(search["bisection"].result for search in searches if search.get("probe") == probe
                    and search["i"] == middle and search["j"] == middle)

    curves, points, owners = [], [], []
    for probe in probes:
        if probe.pin != first or probe.kind != "setup" or probe.keep:
            continue
        hold = next(item for item in probes if item.pin == first and item.kind == "hold" and not item.keep
                    and item.final == probe.final and item.previous == probe.previous and item.side == probe.side)
        state = capturing_state(states, probe)
        setup = found(probe)
        reference = references[(middle, state.key)]
        offsets = [setup - 50e-12 + k * (3 * reference) / (CURVE_OFFSETS - 1) for k in range(CURVE_OFFSETS)]
        for offset in offsets:
            points.append(probe_point(runner, probe, grid[middle], grid[middle], offset, load, reference,
                                      f"setup curve {probe.key} at {offset * 1e12:.1f} ps"))
            owners.append(len(curves))
        curves.append({"state": state.key, "pin": first, "final": probe.final,
                       "clock_slew": grid[middle], "data_slew": grid[middle], "reference": reference,
                       "criterion": reference * (1 + pct / 100), "setup": setup, "hold": found(hold),
                       "offsets": offsets, "delays": []})
    for index, figures in zip(owners, runner.pool.run(points, f"{cell} setup curve")):
        result = figures["edges"][0][states[0].pin]
        curves[index]["delays"].append(result.get("delay") if result.get("switched") else None)
    return curves
