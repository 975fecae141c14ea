import math
from dataclasses import dataclass

from . import bench, logic, refine, search, table
from .bench import Point
from .header import HeaderError, cell_group
from .liberty import plain
from .search import SPAN, SearchError, Verdict

# The constraint groups that carry the push-out criterion in the kit's libraries
CONSTRAINT_TYPES = ("setup_rising", "hold_rising", "setup_falling", "hold_falling", "recovery_rising",
                    "removal_rising", "recovery_falling", "removal_falling", "min_pulse_width")
DEGRADE = "violation_delay_degrade_pct"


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


def capture_verdict(figures, reference, pct):
    """Verdict of a probe that expects Q to take the data: violated when Q has no edge, is still moving when the probe
    ends, or passes the relaxed clock-to-Q by more than pct; its figure is the logarithm of the push-out."""
    if not isinstance(figures, dict) or "switched" not in figures:
        raise SequentialError(f"probe figures {figures!r} hold no verdict on Q")
    delay = None
    if figures["switched"] and not ("delay" not in figures and figures.get("settled") is False):
        delay = figures.get("delay")
        if delay is None:
            raise SequentialError(f"probe clock-to-Q of {delay!r} s is not a delay")
    try:
        return search.push_out_verdict(delay, reference, pct)
    except SearchError as error:
        raise SequentialError(str(error)) from None


def capture_violated(figures, reference, pct):
    return capture_verdict(figures, reference, pct).violated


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


def channel_gates(found, net):
    """The gates that drive net: of every device on net, and of every device that joins such a device's far end to a
    supply (the lower transistor of a stack)."""
    gates = set()
    for drain, gate, source in found:
        if net not in (drain, source):
            continue
        gates.add(gate)
        far = source if drain == net else drain
        if far in SUPPLIES:
            continue
        gates |= {inner_gate for inner_drain, inner_gate, inner_source in found
                  if far in (inner_drain, inner_source) and {inner_drain, inner_source} - {far} <= set(SUPPLIES)}
    return gates - set(SUPPLIES) - {net}


def loop_partner(found, net, cell, ports=()):
    """The other node of the latch that holds net: the one internal node that drives net and that net drives."""
    partners = {other for other in channel_gates(found, net) - set(ports) if net in channel_gates(found, other)}
    if len(partners) != 1:
        raise SequentialError(f"{cell}: {net} closes a loop with {sorted(partners) or 'no node'}, not with one")
    return partners.pop()


def subckt_ports(text, cell):
    """The ports of a cell's subcircuit, continuation lines included."""
    ports, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            if inside:
                ports += words[2:]
            continue
        if inside and words and words[0] == "+":
            ports += words[1:]
            continue
        if inside:
            break
    if not ports:
        raise SequentialError(f"no subcircuit of {cell} with ports in the netlist")
    return tuple(ports)


def storage_nodes(text, cell, output):
    """The storage nodes behind a flip-flop's output: the inverter input that drives it (the output's complement)
    and the other side of the latch that holds it, at the output's level, as (output level, complement).

    That side drives the complement through a plain inverter (dfxtp_1), or, where clocked inverters drive the
    complement (edfxtp_1), it is the node that the complement drives through a plain inverter besides the output;
    then the master's output, which those inverters carry onto the complement, and its complement follow, as (output
    level, complement, master output, master complement).

    Where the inverter that drives the output is a buffer outside any loop (sdfbbp_1, whose latches close through
    its set and reset gates), the node that drives that buffer is the slave's node at the output's level, and both
    loops are found by the nodes that drive each other: (slave at the output's level, its loop partner, master
    output, its loop partner) (design review D4)."""
    found = devices(text, cell)
    ports = subckt_ports(text, cell)
    complement = driver_gate(found, output, cell)
    try:
        level = driver_gate(found, complement, cell)
    except SequentialError:
        level = None
    in_loop = any(complement in channel_gates(found, other) for other in channel_gates(found, complement)
                  if other not in ports)
    if level is not None and not in_loop:
        # a plain inverter drives the complement, and nothing that the complement drives comes back to it
        partner = loop_partner(found, level, cell, ports)
        master = stack_input(found, partner, level, cell)
        return level, partner, master, loop_partner(found, master, cell, ports)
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
CONSTRAINT_POINTS = 5  # points of each constraint axis of the first grid, from the least to the greatest transition
PULSE_WIDEST = 3.0e-9  # a pulse this wide passes; the narrowest probed is PULSE_NARROWEST
PULSE_NARROWEST = 1e-12
PROBE_TAIL = 0.2e-9  # a probe runs this long after its last edge, besides the clock-to-Q that its verdict allows
PROBE_STEPS_PER_EDGE = 20  # steps over Q's edge in the relaxed run at the probe's clock transition and the constraint load
REFERENCE_WINDOW = 3e-9  # a relaxed run's time after its clock edge
DATA_LEAD = 2.0e-9  # a probe's data moves from the level that the flop holds this long before its first edge
HISTORY_HIGH = 1.0e-9  # a setup or hold probe's earlier clock pulse stays this long at the top
PULSE_TOP = 0.1e-12  # least time a pulse stays at its peak
CURVE_OFFSETS = 40  # points of the setup curve of the datasheet
START_CHECK = 0.5e-12  # CI: a search from the whole span against the committed value
HALF_PCT, HALF_PS = 2.5, 1.0  # a check point holds within half the bound of 5% or 2 ps
BOUND_PCT, BOUND_PS = 5.0, 2.0


def history_end(clock_ramp):
    """End of a setup or hold probe's clocked history: a clock pulse from SETTLE_START with edges of the probe's clock
    ramp and HISTORY_HIGH at the top, then bench.HISTORY_GAP with the clock low."""
    return bench.SETTLE_START + 2 * clock_ramp + HISTORY_HIGH + bench.HISTORY_GAP


def clock_edge_start(clock_ramp, data_ramp, lag, moved=False):
    """Start of a probe's clock edge, where the data crosses 50% lag after the clock does: the earlier of the two
    edges starts at the end of the clocked history (history_end), whatever the offset. Where a data input moves
    after the history (probe_history), it moves over data_ramp from there, and the earlier edge starts DATA_LEAD after
    that."""
    first = history_end(clock_ramp) + (data_ramp + DATA_LEAD if moved else 0.0)
    return first + max(0.0, data_ramp / 2 - lag - clock_ramp / 2)


def keeps_state(spec, levels, previous):
    """Whether a clock edge at these data levels leaves the state at previous."""
    base = {name: 0 for name in spec.inputs}
    levels = {**base, **levels, spec.ff["clocked_on"]: 1, **spec.state_assignment(previous)}
    return logic.evaluate(spec.ff_expression("next_state"), levels) == previous


def held_pin(spec, probe, levels, pins):
    """The first of pins that, at its other level, would have the clock keep the probe's state."""
    for pin in pins:
        if keeps_state(spec, {**levels, pin: 1 - levels[pin]}, probe.previous):
            return pin
    raise SequentialError(f"{probe.cell} {probe.key}: no data input keeps the state at its other level")


def probe_history(spec, probe):
    """The data input that a probe moves after its clock pulse, DATA_LEAD before its first edge, from the level at
    which the clock keeps the state, and the levels that the data stand at during the pulse; no input where the clock
    keeps the state at the probe's own starting levels.

    In clocked use the data can stand against Q with the capture enabled only since the last clock edge, which would
    have loaded it."""
    clock = spec.ff["clocked_on"]
    levels = dict(probe.levels)
    if isinstance(probe, logic.ConstraintState):
        levels[probe.pin] = int(not probe.rising)
    if keeps_state(spec, levels, probe.previous):
        return None, levels
    moved = held_pin(spec, probe, levels, [name for name in spec.inputs if name in levels and name != clock])
    return moved, {**levels, moved: 1 - levels[moved]}


def flat(values, pin, level):
    """A pin held at one level for the whole run."""
    v0, v1, v2, t1, t2, tr = bench.pin_params(pin)
    values.update({v0: level, v1: level, v2: level, t1: bench.NEVER, t2: 2 * bench.NEVER, tr: 1e-11})


def output_before(spec, state):
    """Level of the sequential output before the clock edge of a clock state or a constraint probe."""
    output = state.output if isinstance(state, logic.ConstraintState) else state.pin
    levels = {name: 0 for name in spec.inputs}
    return logic.evaluate(spec.function(output), {**levels, **spec.state_assignment(state.previous)})


def probe_point(runner, probe, clock_slew, data_slew, offset, load, window, step, label):
    """One transient on the extraction: a clock state's reference with every data input at its level before the
    clock edge (probe a FlopState), or a constraint probe whose pin moves offset before (setup) or after (hold) the
    clock edge, 50% to 50%, with the other data inputs held.

    The run starts as a flop in a clocked design does: Q is set on the storage nodes at its level before the edge,
    with the data where a clock edge keeps it (probe_history), and a clock pulse loads Q again (history_end), which
    leaves the floating nodes of the master's clocked feedback charged as the last clock edge does in use. A data
    input that stood where the clock keeps Q then moves to the probe's level.

    The run ends window after its last edge, and step is its largest time step (None: the bench's rule from the
    clock's ramp)."""
    from .characterise import FLOP_HISTORY_PULSE
    spec = runner.specs[probe.cell]
    session = runner.flop_history_session(probe.cell)
    vdd = runner.corner.vdd
    clock = probe.related_pin
    constraint = isinstance(probe, logic.ConstraintState)
    output = probe.output if constraint else probe.pin
    clock_ramp, data_ramp = clock_slew / 0.6, data_slew / 0.6
    if constraint and probe.kind not in ("setup", "hold"):
        raise SequentialError(f"unknown probe {probe.kind!r}")
    lag = (-offset if probe.kind == "setup" else offset) if constraint else math.inf
    moved, first = probe_history(spec, probe)
    history = history_end(clock_ramp)
    start = clock_edge_start(clock_ramp, data_ramp, lag, moved is not None)
    clock_cross = start + clock_ramp / 2
    last = start + clock_ramp
    values = {}
    for pin in session.inputs:
        v0, v1, v2, t1, t2, tr = bench.pin_params(pin)
        if pin == FLOP_HISTORY_PULSE:
            values.update({v0: 0.0, v1: vdd, v2: 0.0, t1: bench.SETTLE_START,
                           t2: bench.SETTLE_START + clock_ramp + HISTORY_HIGH, tr: clock_ramp})
        elif pin == clock:
            values.update({v0: 0.0, v1: vdd, v2: vdd, t1: start, t2: bench.NEVER, tr: clock_ramp})
        elif constraint and pin == probe.pin:
            middle = clock_cross + lag
            last = max(last, middle + data_ramp / 2)
            after = float(probe.rising) * vdd
            if pin == moved:
                values.update({v0: first[pin] * vdd, v1: vdd - after, v2: after, t1: history,
                               t2: middle - data_ramp / 2, tr: data_ramp})
            else:
                values.update({v0: vdd - after, v1: after, v2: after, t1: middle - data_ramp / 2, t2: bench.NEVER,
                               tr: data_ramp})
        elif pin == moved:
            values.update({v0: first[pin] * vdd, v1: probe.levels[pin] * vdd, v2: probe.levels[pin] * vdd,
                           t1: history, t2: bench.NEVER, tr: data_ramp})
        else:
            flat(values, pin, probe.levels.get(pin, 0) * vdd)
    # the measured output carries the load, and the others (sdfbbp_1's Q_N) the idle load of the other benches
    for pin in session.outputs:
        values[bench.load_param(pin)] = load if pin == output else bench.IDLE_LOAD
    # at the start the clock is low, and the master follows the data where it starts
    values.update(bench.state_values(session, output_before(spec, probe) * vdd,
                                     logic.master_level(spec, {**first, clock: 0}, probe.previous) * vdd))
    stop = last + window
    analysis = bench.tran_command(clock_ramp, stop, 0.0) if step is None else bench.tran_with_step(step, stop)
    edges = [{"start": start, "ramp": clock_ramp, "end": stop, "rising": True}]
    measure = {"related": clock, "outputs": [output], "edges": edges, "ramp": clock_ramp, "label": label}
    if constraint and probe.keep:
        measure["keep"] = {output: probe.final}
    return Point(session, values, analysis, measure)


def pulse_shape(width, ramp, vdd):
    """A clock pulse whose 50% crossings are width apart with edges of the given ramp: (peak, edge time, hold).

    A pulse narrower than the ramp and PULSE_TOP does not reach the far rail: it stays at its peak for PULSE_TOP.
    Without that top the PWL's two corners at the peak fall within rounding of each other, and ngspice stopped with
    "timestep too small" there (edfxtp_1's low pulse of 608.58 ps at a 665.3 ps clock, at 2.95871 ns)."""
    if not width > 0:
        raise SequentialError(f"a pulse of {width!r} s has no width")
    if width >= ramp + PULSE_TOP:
        return vdd, ramp, width
    fraction = (ramp + width - PULSE_TOP) / (2 * ramp)
    return fraction * vdd, fraction * ramp, fraction * ramp + PULSE_TOP


def moved_pin(spec, state):
    """The data input that a pulse probe moves before its pulse: the first side pin of the clock state that, at its
    other level, would have the clock keep the state."""
    return held_pin(spec, state, state.levels, [pin for pin, _ in state.side])


def pulse_point(runner, state, high, clock_slew, width, load, window, step, label):
    """A high (or low) clock pulse of the given width on the extraction; Q starts at the opposite level and must take
    the data.

    The data moves to the level that the pulse loads DATA_LEAD before the pulse, from the level that Q holds, as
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
    start = bench.SETTLE_START + DATA_LEAD
    before = {**state.levels, moved: 1 - state.levels[moved]}
    values = {}
    for pin in session.inputs:
        v0, v1, v2, t1, t2, tr = bench.pin_params(pin)
        if pin == clock:
            rest, top = (0.0, peak) if high else (vdd, vdd - peak)
            values.update({v0: rest, v1: top, v2: rest, t1: start, t2: start + hold, tr: edge})
        elif pin == moved:
            values.update({v0: before[pin] * vdd, v1: state.levels[pin] * vdd, v2: state.levels[pin] * vdd,
                           t1: start - DATA_LEAD, t2: bench.NEVER, tr: clock_ramp})
        else:
            flat(values, pin, state.levels.get(pin, 0) * vdd)
    for pin in session.outputs:
        values[bench.load_param(pin)] = load if pin == state.pin else bench.IDLE_LOAD
    # the data starts at Q's level, so the master holds Q's level whether the clock starts low or high
    values.update(bench.state_values(session, output_before(spec, state) * vdd,
                                     logic.master_level(spec, {**before, clock: int(not high)},
                                                        state.previous) * vdd))
    stop = start + hold + edge + window
    analysis = bench.tran_command(clock_ramp, stop, 0.0) if step is None else bench.tran_with_step(step, stop)
    edges = [{"start": start, "ramp": clock_ramp, "end": stop, "rising": high}]
    # the verdict reads only where Q ends, so Q's edge needs no finer step
    return Point(session, values, analysis, {"related": clock, "outputs": [state.pin], "edges": edges,
                                             "ramp": clock_ramp, "label": label, "levels_only": True})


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


def capturing_state(states, probe):
    """The clock state whose held data a met capture probe leaves at the clock edge: its relaxed clock-to-Q is the
    probe's reference."""
    levels = {**probe.levels, probe.pin: probe.at_clock}
    found = [state for state in states if state.previous == probe.previous
             and all(levels.get(name) == level for name, level in state.side)]
    if len(found) != 1:
        raise SequentialError(f"{probe.cell} {probe.key}: {len(found)} clock states load the same data")
    return found[0]


# CONSTRAINT SEARCHES
@dataclass(frozen=True)
class Subject:
    """What one search probes at any point of its table: a setup or hold probe, or a clock pulse of one level in one
    clock state at the least load or the constraint load."""

    group: str  # the constraint group: pin and timing_type
    table: str  # rise_constraint or fall_constraint
    probe: object  # logic.ConstraintState, or the logic.FlopState of a pulse
    high: object = None  # a pulse's level; None for setup and hold
    least_load: bool = False  # a pulse at the least load of the tables rather than the constraint load

    @property
    def pulse(self):
        return self.high is not None

    @property
    def key(self):
        if self.pulse:
            return f"{'high' if self.high else 'low'} {self.probe.key} at the {'least' if self.least_load else 'constraint'} load"
        return self.probe.key

    @property
    def limits(self):
        """The search's passing and failing limits: a wide and a narrow pulse, or the data far before and far after
        the clock."""
        return (PULSE_WIDEST, PULSE_NARROWEST) if self.pulse else (SPAN, -SPAN)


class Flop:
    """What every probe of one flip-flop shares: its logic, criterion, constraint load and relaxed clock-to-Q."""

    def __init__(self, runner, cell, load, pct):
        from .characterise import LOAD_MIN
        self.runner = runner
        self.cell = cell
        self.spec = runner.specs[cell]
        if not self.spec.ff:
            raise SequentialError(f"{cell} is no flip-flop")
        self.probes = logic.constraint_states(self.spec)
        self.clock = self.spec.ff["clocked_on"]
        # the probes read the first sequential output (Q, not Q_N)
        self.output = self.probes[0].output
        self.states = [state for state in logic.clock_states(self.spec) if state.pin == self.output]
        self.load, self.least, self.pct = load, LOAD_MIN, pct
        self.vdd = runner.corner.vdd
        self.references = {}  # (clock transition, load): {"step": s, "delay": {clock state key: s}}

    def load_of(self, subject):
        return self.least if subject.least_load else self.load

    # RELAXED CLOCK-TO-Q
    def prepare(self, pairs, label):
        """Relaxed clock-to-Q of every clock state at each (clock transition, load), with the data at its level at
        the clock edge from DATA_LEAD before the edge on. A first run at the bench's own step gives Q's edge, and the
        run that the probes are compared with is the second, at the probes' step: PROBE_STEPS_PER_EDGE steps over the
        faster Q edge of the first run."""
        pairs = [pair for pair in dict.fromkeys(pairs) if pair not in self.references]
        if not pairs:
            return
        owners = [(pair, state) for pair in pairs for state in self.states]

        def run(steps):
            points = [probe_point(self.runner, state, slew, slew, 0.0, load, REFERENCE_WINDOW,
                                  steps and steps[(slew, load)],
                                  f"reference {state.key} at {slew * 1e12:.3f} ps, {load * 1e15:.2f} fF")
                      for (slew, load), state in owners]
            found = {}
            for (pair, state), figures in zip(owners, self.runner.pool.run(points, f"{self.cell} {label}")):
                result = figures["edges"][0][self.output]
                if not result.get("switched") or "delay" not in result or not result.get("settled") \
                        or result.get("rising") != bool(logic.final_level(self.spec, state)):
                    raise SequentialError(f"{self.cell} {state.key} at {pair[0] * 1e12:.3f} ps: Q did not take the "
                                          "data in its relaxed run, from the state set before")
                found.setdefault(pair, {})[state.key] = (result["delay"], result["slew"])
            return found

        first = run(None)
        steps = {pair: min(slew for _, slew in found.values()) / PROBE_STEPS_PER_EDGE for pair, found in first.items()}
        for pair, found in run(steps).items():
            self.references[pair] = {"step": steps[pair], "delay": {key: delay for key, (delay, _) in found.items()}}

    def reference(self, subject, clock_slew):
        """The relaxed clock-to-Q that a probe is held to (a capture) or that sizes its run, and its step: every probe
        at one clock transition runs at the step of the constraint load, where Q's edge is measured."""
        found = self.references.get((clock_slew, self.load_of(subject)))
        steps = self.references.get((clock_slew, self.load))
        if found is None or steps is None:
            raise SequentialError(f"{self.cell}: no relaxed clock-to-Q at {clock_slew * 1e12:.3f} ps")
        if subject.pulse:
            return found["delay"][subject.probe.key], steps["step"]
        if subject.probe.keep:
            return max(found["delay"].values()), found["step"]
        return found["delay"][capturing_state(self.states, subject.probe).key], found["step"]

    # PROBES
    def point(self, subject, point, offset, label, window=None):
        """A probe's run: it ends where its verdict is known, the clock-to-Q that the criterion allows (twice the
        relaxed one for a pulse, which must also settle) and PROBE_TAIL after its last edge; a capture later than
        that is violated as one with no edge."""
        clock_slew, data_slew = point
        delay, step = self.reference(subject, clock_slew)
        if window is None:
            window = delay * (2 if subject.pulse else 1 + self.pct / 100) + PROBE_TAIL
        if subject.pulse:
            return pulse_point(self.runner, subject.probe, subject.high, clock_slew, offset, self.load_of(subject),
                               window, step, label)
        return probe_point(self.runner, subject.probe, clock_slew, data_slew, offset, self.load, window, step, label)

    def verdict(self, subject, point, figures):
        result = figures["edges"][0][self.output]
        if subject.pulse:
            return Verdict(takes_data_violated(result, logic.final_level(self.spec, subject.probe)))
        if subject.probe.keep:
            return Verdict(keep_violated(result, self.vdd))
        return capture_verdict(result, self.reference(subject, point[0])[0], self.pct)

    def probe_all(self, asks, label):
        """Verdicts of (subject, point, offset) probes, run side by side."""
        self.prepare([(point[0], load) for subject, point, _ in asks for load in (self.load_of(subject), self.load)],
                     "relaxed clock-to-Q")
        points = [self.point(subject, point, offset, f"{subject.key} at {where(point)}, {offset * 1e12:.3f} ps")
                  for subject, point, offset in asks]
        results = self.runner.pool.run(points, f"{self.cell} {label}")
        return [self.verdict(subject, point, figures) for (subject, point, _), figures in zip(asks, results)]

    def search_all(self, jobs, label):
        """Run searches side by side, each job a dict with its subject, point and Search: every round sends the
        probes that each unfinished search asks for."""
        try:
            while True:
                asks = [(job, offset) for job in jobs for offset in job["search"].offsets()]
                if not asks:
                    return jobs
                verdicts = self.probe_all([(job["subject"], job["point"], offset) for job, offset in asks], label)
                for (job, offset), verdict in zip(asks, verdicts):
                    job["search"].record(offset, verdict)
        except SearchError as error:
            raise SequentialError(str(error)) from None

    def job(self, subject, point, start=None):
        """A search of one subject at one point: from its whole span, or around the value expected there."""
        name = f"{self.cell} {subject.group} {subject.table} {subject.key} at {where(point)}"
        if start is None:
            found = search.from_span(name, subject.limits)
        else:
            found = search.around(start, name, subject.limits)
        return {"subject": subject, "point": point, "search": found, "start": "span" if start is None else "near"}


def where(point):
    clock_slew, data_slew = point
    return f"{clock_slew * 1e12:.3f} ps" + ("" if data_slew is None else f", {data_slew * 1e12:.3f} ps")


class Group:
    """One constraint group of a flip-flop: its grid, the subjects of its rise and fall tables, and what the
    refinement did to it."""

    def __init__(self, pin, related_pin, timing_type, subjects, index_1, index_2, when=None, sdf_cond=None):
        self.pin, self.related_pin, self.timing_type = pin, related_pin, timing_type
        self.name = f"{pin} {timing_type}"
        self.when, self.sdf_cond = when, sdf_cond
        self.subjects = {}
        for subject in subjects:
            self.subjects.setdefault(subject.table, {})[subject.key] = subject
        if set(self.subjects) != {"rise_constraint", "fall_constraint"}:
            raise SequentialError(f"{self.name} has searches for {sorted(self.subjects)}, not for a rise and a fall "
                                  "table")
        self.grid = refine.Grid(self.name, index_1, index_2,
                                {table_name: list(found) for table_name, found in self.subjects.items()})
        self.rounds, self.closing, self.misses = [], None, []
        self.off_grid, self.off_grid_probes = {}, {}  # searched values at check points, and their probes

    def subject(self, table_name, key):
        try:
            return self.subjects[table_name][key]
        except KeyError:
            raise SequentialError(f"{self.name} has no search {key!r} in its {table_name}") from None

    def every_subject(self):
        return [subject for found in self.subjects.values() for subject in found.values()]

    def second(self):
        """The second point along each axis, whose search in a full build started from its neighbours."""
        grid = self.grid
        return grid.index_1[1], grid.index_2[1] if grid.two_dimensional else None

    def middle(self):
        grid = self.grid
        return (grid.index_1[len(grid.index_1) // 2],
                grid.index_2[len(grid.index_2) // 2] if grid.two_dimensional else None)

    def liberty(self):
        entry = {"pin": self.pin, "related_pin": self.related_pin, "timing_type": self.timing_type,
                 "when": self.when, "sdf_cond": self.sdf_cond, "index_1": [value * 1e9 for value in self.grid.index_1]}
        if self.grid.two_dimensional:
            entry["index_2"] = [value * 1e9 for value in self.grid.index_2]
        for table_name, rows in self.grid.tables().items():
            entry[table_name] = ([[value * 1e9 for value in row] for row in rows] if self.grid.two_dimensional
                                 else [value * 1e9 for value in rows])
        return entry

    def record(self):
        return {"group": self.name, "index_1": list(self.grid.index_1),
                "index_2": list(self.grid.index_2) if self.grid.two_dimensional else None,
                "rounds": self.rounds, "closing": self.closing, "misses": self.misses,
                "left_out": bool(self.misses)}


def groups_of(flop, index_1, index_2=None):
    """The flip-flop's constraint groups on one first grid: setup and hold of every constrained pin, whose rise table
    is the pin rising and where probes with other side levels share an edge the table holds the largest (an enable
    flop's DE storing either level), and the clock's pulse width, high pulses in its rise table."""
    index_2 = index_1 if index_2 is None else index_2
    groups = []
    for pin in dict.fromkeys(probe.pin for probe in flop.probes):
        for kind, timing_type in (("setup", "setup_rising"), ("hold", "hold_rising")):
            chosen = [probe for probe in flop.probes if probe.pin == pin and probe.kind == kind]
            when, sdf_cond = logic.constraint_when(chosen)
            name = f"{pin} {timing_type}"
            subjects = [Subject(name, "rise_constraint" if probe.rising else "fall_constraint", probe)
                        for probe in chosen]
            groups.append(Group(pin, flop.clock, timing_type, subjects, index_1, index_2, when, sdf_cond))
    name = f"{flop.clock} min_pulse_width"
    # a light load on Q needs the wider pulse (edfxtp_1, 10 ps clock, data edge 2 ns before: 302.4 ps fails at
    # 0.5 fF and 310 ps passes, while at 6.76 fF 293 ps passes), so each pulse runs at both loads
    subjects = [Subject(name, "rise_constraint" if high else "fall_constraint", state, high, least)
                for high in (True, False) for state in flop.states for least in (True, False)]
    groups.append(Group(flop.clock, flop.clock, "min_pulse_width", subjects, index_1, None))
    return groups


def first_axis(runner):
    from .characterise import SLEW_MIN
    return [search.quantized(value) for value in table.geometric(SLEW_MIN, runner.max_transition, CONSTRAINT_POINTS)]


def first_grids(flop, groups, searched):
    """Every entry of the first grids, in waves: the first point of each grid from the whole span, every later one
    around the value that the points before it give."""
    for wave in range(max(len(refine.wavefront(group.grid)) for group in groups)):
        jobs = []
        for group in groups:
            waves = refine.wavefront(group.grid)
            if wave >= len(waves):
                continue
            for point in waves[wave]:
                for subject in group.every_subject():
                    start = None if wave == 0 else refine.predict(group.grid, subject.table, subject.key, point)
                    jobs.append(flop.job(subject, point, start))
        store(flop, groups, flop.search_all(jobs, f"first grid, wave {wave + 1}"), searched)


def store(flop, groups, jobs, searched):
    """Searched values into their grids and into the list of committed searches."""
    by_name = {group.name: group for group in groups}
    for job in jobs:
        subject, point, found = job["subject"], job["point"], job["search"]
        by_name[subject.group].grid.set(subject.table, subject.key, point, found.result)
        searched.append({"group": subject.group, "table": subject.table, "state": subject.key, "clock": point[0],
                         "data": point[1], "value": found.result, "probes": found.probes, "start": job["start"]})


def check(flop, groups, memo, label):
    """One check of every group's grid: at the midpoints along its lines and the centres of its cells, each table's
    searches are probed half the bound above and below the table's interpolation. A point whose interpolation has
    not changed since it was checked keeps its outcome. A tie is settled by searching the point.

    Returns the points that do not hold in each group, as (point, axes), and what was done."""
    tasks, outcomes = [], {}
    for group in groups:
        for point, axes in group.grid.check_points():
            for table_name in group.subjects:
                interpolated = group.grid.interpolate(table_name, point)
                key = (group.name, table_name, point)
                if key in memo and memo[key][0] == interpolated:
                    outcomes[key] = memo[key][1]
                    continue
                tasks.append((group, table_name, point, axes, interpolated,
                              refine.half_bound(interpolated, HALF_PCT, HALF_PS)))
    asks = []
    for group, table_name, point, axes, interpolated, half in tasks:
        for subject in group.subjects[table_name].values():
            passing, failing = subject.limits
            low, high = sorted((passing, failing))
            for offset in (interpolated + half, interpolated - half):
                asks.append((subject, point, search.quantized(min(max(offset, low), high))))
    verdicts = iter(flop.probe_all(asks, label))
    ties = []
    for group, table_name, point, axes, interpolated, half in tasks:
        upper, lower = [], []
        for _ in group.subjects[table_name]:
            upper.append(next(verdicts))
            lower.append(next(verdicts))
        outcome = refine.classify(upper, lower)
        if outcome == refine.TIE:
            ties.append((group, table_name, point, interpolated, half))
        outcomes[(group.name, table_name, point)] = outcome
        memo[(group.name, table_name, point)] = (interpolated, outcome)
    if ties:
        jobs = [flop.job(subject, point, interpolated) for group, table_name, point, interpolated, _ in ties
                for subject in group.subjects[table_name].values()]
        flop.search_all(jobs, f"{label}, ties")
        searched_at(groups, jobs)
        for group, table_name, point, interpolated, half in ties:
            value = max(group.off_grid[(table_name, key, point)] for key in group.subjects[table_name])
            outcome = refine.HOLDS if abs(value - interpolated) <= half else refine.FAILS
            outcomes[(group.name, table_name, point)] = outcome
            memo[(group.name, table_name, point)] = (interpolated, outcome)
    failed = {}
    for group in groups:
        for point, axes in group.grid.check_points():
            if any(outcomes[(group.name, table_name, point)] == refine.FAILS for table_name in group.subjects):
                failed.setdefault(group.name, []).append((point, axes))
    done = {"checked": len(tasks), "probes": len(asks), "ties": len(ties)}
    return failed, done


def searched_at(groups, jobs):
    by_name = {group.name: group for group in groups}
    for job in jobs:
        subject = job["subject"]
        key = (subject.table, subject.key, job["point"])
        by_name[subject.group].off_grid[key] = job["search"].result
        by_name[subject.group].off_grid_probes[key] = job["search"].probes


def insert(flop, groups, failed, searched, label):
    """Rows and columns through the points that do not hold, and a search of every new grid point, around the
    value that the grid before the insertion gives there (or at the value a tie's search found)."""
    jobs, known = [], []
    for group in groups:
        if group.name not in failed:
            continue
        before = group.grid.copy()
        for point in group.grid.insert(failed[group.name]):
            for subject in group.every_subject():
                value = group.off_grid.get((subject.table, subject.key, point))
                if value is not None:
                    known.append((group, subject, point, value,
                                  group.off_grid_probes[(subject.table, subject.key, point)]))
                    continue
                jobs.append(flop.job(subject, point, before.interpolate(subject.table, point, subject.key)))
    store(flop, groups, flop.search_all(jobs, label), searched)
    for group, subject, point, value, probes in known:
        group.grid.set(subject.table, subject.key, point, value)
        searched.append({"group": subject.group, "table": subject.table, "state": subject.key, "clock": point[0],
                         "data": point[1], "value": value, "probes": probes, "start": "check"})
    return len(jobs) + len(known)


def refine_grids(flop, groups, searched):
    """At most ROUNDS rounds of check and insertion; a grid that a round inserts into in the last round is checked
    once more, and every point that still fails is searched: a table with a searched point outside the whole bound
    is left out of the library with its error."""
    memo, checks = {}, []
    for number in range(1, refine.ROUNDS + 1):
        failed, done = check(flop, groups, memo, f"check {number}")
        checks.append({"check": number, **done})
        for group in groups:
            group.rounds.append({"round": number, "failed": len(failed.get(group.name, ())),
                                 "rows": len(group.grid.index_1),
                                 "columns": len(group.grid.index_2) if group.grid.two_dimensional else None})
        if not failed:
            return checks
        checks[-1]["inserted"] = insert(flop, groups, failed, searched, f"insertion {number}")
    failed, done = check(flop, groups, memo, "closing check")
    checks.append({"check": "closing", **done})
    jobs = []
    for group in groups:
        group.closing = {"failed": len(failed.get(group.name, ())), "rows": len(group.grid.index_1),
                         "columns": len(group.grid.index_2) if group.grid.two_dimensional else None}
        for point, _ in failed.get(group.name, ()):
            for subject in group.every_subject():
                if (subject.table, subject.key, point) not in group.off_grid:
                    jobs.append(flop.job(subject, point, group.grid.interpolate(subject.table, point, subject.key)))
    searched_at(groups, flop.search_all(jobs, "closing searches"))
    for group in groups:
        for point, _ in failed.get(group.name, ()):
            for table_name in group.subjects:
                value = max(group.off_grid[(table_name, key, point)] for key in group.subjects[table_name])
                interpolated = group.grid.interpolate(table_name, point)
                found = refine.miss(interpolated, value, BOUND_PCT, BOUND_PS)
                if found is not None:
                    group.misses.append({"table": table_name, "clock": point[0], "data": point[1], **found})
    return checks


def confirm(flop, groups, committed, record):
    """CI: every committed search value confirmed by two probes side by side, at the value and the resolution short
    of it; a value whose verdicts differ is searched again from the whole span. Then one point of every table is
    searched from the whole span and must agree with the committed values there within START_CHECK."""
    by_name = {group.name: group for group in groups}
    asks, owners = [], []
    for entry in committed:
        group = by_name.get(entry["group"])
        if group is None:
            raise SequentialError(f"{flop.cell}: committed search of {entry['group']}, which is not a group")
        subject = group.subject(entry["table"], entry["state"])
        point = (entry["clock"], entry["data"])
        if point not in set(group.grid.points()):
            raise SequentialError(f"{flop.cell} {group.name}: committed search at {where(point)}, off the grid")
        at, short = search.confirmation_offsets(entry["value"])
        asks += [(subject, point, at), (subject, point, short)]
        owners.append((group, subject, point, entry))
    verdicts = flop.probe_all(asks, "confirmation")
    again = []
    for k, (group, subject, point, entry) in enumerate(owners):
        if search.confirmed(verdicts[2 * k], verdicts[2 * k + 1]):
            group.grid.set(subject.table, subject.key, point, entry["value"])
        else:
            again.append(flop.job(subject, point))
    flop.search_all(again, "searches again")
    for job in again:
        subject = job["subject"]
        by_name[subject.group].grid.set(subject.table, subject.key, job["point"], job["search"].result)
    for group in groups:
        if group.grid.missing():
            raise SequentialError(f"{flop.cell} {group.name}: the committed searches leave "
                                  f"{len(group.grid.missing())} grid points without a value")
    # near the least transitions, where a probe's run is short, at a point that the full build searched from the
    # points next to it
    starts = [flop.job(subject, group.second()) for group in groups for subject in group.every_subject()]
    flop.search_all(starts, "one point of each table from the whole span")
    record["confirmation"] = {"searches": len(owners), "probes": len(asks),
                              "searched_again": [{"group": job["subject"].group, "table": job["subject"].table,
                                                  "state": job["subject"].key, "clock": job["point"][0],
                                                  "data": job["point"][1], "value": job["search"].result}
                                                 for job in again]}
    record["start_checks"] = []
    for job in starts:
        subject, point = job["subject"], job["point"]
        group = by_name[subject.group]
        written = group.grid.value(subject.table, subject.key, point)
        found = job["search"].result
        record["start_checks"].append({"group": subject.group, "table": subject.table, "state": subject.key,
                                       "clock": point[0], "data": point[1], "committed": written, "searched": found,
                                       "probes": job["search"].probes})
        if abs(found - written) > START_CHECK:
            raise SequentialError(f"{flop.cell} {subject.group} {subject.table} {subject.key} at {where(point)}: "
                                  f"searched from the whole span {found * 1e12:.3f} ps, committed "
                                  f"{written * 1e12:.3f} ps, apart by more than {START_CHECK * 1e12:g} ps")


def entry_search(runner, cell, load, pct, group_name, table_name, point, start=None):
    """One entry of a constraint table searched afresh with the build's own search, from the whole span or around
    start: the largest over the table's searches, and each search's value and probes."""
    flop = Flop(runner, cell, load, pct)
    groups = {group.name: group for group in groups_of(flop, [point[0], point[0] * 2],
                                                        None if point[1] is None else [point[1], point[1] * 2])}
    if group_name not in groups:
        raise SequentialError(f"{cell} has no constraint group {group_name}; it has {', '.join(groups)}")
    group = groups[group_name]
    if table_name not in group.subjects:
        raise SequentialError(f"{group_name} has no {table_name}")
    jobs = flop.search_all([flop.job(subject, point, start) for subject in group.subjects[table_name].values()],
                           f"{group_name} {table_name} at {where(point)}")
    found = {job["subject"].key: (job["search"].result, job["search"].probes) for job in jobs}
    return max(value for value, _ in found.values()), found


def committed_groups(flop, grids_record):
    """The flip-flop's groups on the grids that a full build wrote, those left out of the library left out here."""
    kept = {item["group"]: item for item in grids_record if not item["left_out"]}
    groups = [group for group in groups_of(flop, first_axis(flop.runner)) if group.name in kept]
    missing = sorted(set(kept) - {group.name for group in groups})
    if missing:
        raise SequentialError(f"{flop.cell}: committed grids of {', '.join(missing)}, which are not its groups")
    for group in groups:
        item = kept[group.name]
        group.grid = refine.Grid(group.name, item["index_1"], item["index_2"],
                                 {name: list(found) for name, found in group.subjects.items()})
    return groups


def characterise(runner, cells, capacitance, grids, leakage, kit_text, committed=None):
    """Setup, hold and pulse-width tables of every flip-flop among cells, their input pins' own energy and the setup
    curve. A full build searches and refines every table; with committed figures (the CI sample) each committed search
    is confirmed instead, and one point of each table is searched from the whole span."""
    from .characterise import FO4_COPIES
    found = {}
    for cell in cells:
        spec = runner.specs[cell]
        if not spec.ff:
            continue
        pct = degrade_pct(kit_text, cell)
        clock = spec.ff["clocked_on"]
        # Q is loaded as the fanout copies load it: four of the cell's own clock pin
        flop = Flop(runner, cell, FO4_COPIES * capacitance[cell][clock]["rise"], pct)
        record = {"degrade_pct": pct, "keep_fraction": KEEP_FRACTION, "constraint_load": flop.load}
        searched = []
        if committed is None:
            axis = first_axis(runner)
            groups = groups_of(flop, axis)
            first_grids(flop, groups, searched)
            record["checks"] = refine_grids(flop, groups, searched)
            grids_record = [group.record() for group in groups]
            # a table left out of the library has no committed values
            searched = [entry for entry in searched if entry["group"] not in
                        {group.name for group in groups if group.misses}]
        else:
            if cell not in committed:
                raise SequentialError(f"{cell} has no committed constraint figures to confirm")
            grids_record = committed[cell]["grids"]
            groups = committed_groups(flop, grids_record)
            kept = {group.name for group in groups}
            searched = [dict(entry) for entry in committed[cell]["searches"] if entry["group"] in kept]
            record["checks"] = committed[cell]["checks"]
            confirm(flop, groups, searched, record)
        written = [group for group in groups if not group.misses]
        record.update({
            "constraints": [group.liberty() for group in written],
            "grids": grids_record,
            "searches": searched,
            "references": [{"clock": slew, "load": load, "step": item["step"], "delay": item["delay"]}
                           for (slew, load), item in sorted(flop.references.items())],
            "pin_power": pin_power(runner, cell, grids[cell], leakage),
            "setup_curve": setup_curve(flop, written),
        })
        found[cell] = record
    return found


def steady_states(spec):
    """Clock states in which the clock's edges leave the state where it is: every level of the data inputs and of the
    state that next_state keeps."""
    clock = spec.ff["clocked_on"]
    output = next(pin for pin in spec.outputs if spec.is_sequential(pin))
    data = [name for name in logic.synchronous_inputs(spec) if name != clock]
    inactive = spec.inactive
    next_state = spec.ff_expression("next_state")
    states = []
    for held in logic.level_assignments(data):
        # set and reset are held off
        levels = {name: {**held, **inactive}[name] for name in spec.inputs if name in held or name in inactive}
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


def setup_curve(flop, groups):
    """Clock-to-Q against the data-to-clock offset at the middle of the first constrained pin's setup grid, for each
    edge that a capture loads, from just inside the searched setup to well outside it, with the setup and hold there."""
    first = flop.probes[0].pin
    setup = next((group for group in groups if group.pin == first and group.timing_type == "setup_rising"), None)
    hold = next((group for group in groups if group.pin == first and group.timing_type == "hold_rising"), None)
    if setup is None or hold is None:
        return []
    point = setup.middle()
    curves, asks, owners = [], [], []
    for probe in flop.probes:
        if probe.pin != first or probe.kind != "setup" or probe.keep:
            continue
        partner = next(item for item in flop.probes if item.pin == first and item.kind == "hold" and not item.keep
                       and item.final == probe.final and item.previous == probe.previous and item.side == probe.side)
        subject = setup.subject(table_of(probe), probe.key)
        found = setup.grid.value(subject.table, subject.key, point)
        reference = flop.reference(subject, point[0])[0]
        offsets = [found - 50e-12 + k * (3 * reference) / (CURVE_OFFSETS - 1) for k in range(CURVE_OFFSETS)]
        for offset in offsets:
            asks.append((subject, offset))
            owners.append(len(curves))
        curves.append({"state": capturing_state(flop.states, probe).key, "pin": first, "final": probe.final,
                       "clock_slew": point[0], "data_slew": point[1], "reference": reference,
                       "criterion": reference * (1 + flop.pct / 100), "setup": found,
                       "hold": hold.grid.interpolate(table_of(partner), point, partner.key),
                       "offsets": offsets, "delays": []})
    points = [flop.point(subject, point, offset, f"setup curve {subject.key} at {offset * 1e12:.1f} ps",
                         3 * flop.reference(subject, point[0])[0] + PROBE_TAIL)
              for subject, offset in asks]
    for index, figures in zip(owners, flop.runner.pool.run(points, f"{flop.cell} setup curve")):
        result = figures["edges"][0][flop.output]
        curves[index]["delays"].append(result.get("delay") if result.get("switched") else None)
    return curves


def table_of(probe):
    return "rise_constraint" if probe.rising else "fall_constraint"
