import dataclasses
import itertools
import json
import math
import sys
import time
from dataclasses import asdict
from pathlib import Path

from . import bench, fit, logic, sequential, table
from .bench import Corner, Point, Session
from .cache import Cache
from .files import replace_text
from .header import read_header
from .measure import Thresholds
from .pool import Pool

CORNERS = {"tt_025C_1v80": Corner("tt_025C_1v80", "tt", 1.8, 25.0)}
UNIT_INVERTER = "sky130_fd_sc_hd__inv_1"

# GRID AND SEARCH LIMITS
GRID_POINTS = 10
SLEW_MIN = 10e-12
LOAD_MIN = 0.5e-15
MAX_TRANSITION_ITERATIONS = 6
FO4_ITERATIONS = 10
FO4_TOLERANCE = 0.005
TRAINING_H = (1, 2, 3, 4, 6, 8)
PLAYBACK_H = (1.5, 2.5, 5, 7)
FANOUT_COPIES = (2, 4)
HISTORY_H = (1, 8)
# A flip-flop's history run: an earlier clock pulse, FLOP_HISTORY_HIGH high, loads the opposite level; the data moves
# bench.HISTORY_GAP after it falls, and the measured clock edge comes FLOP_HISTORY_LEAD after the data's edge
FLOP_HISTORY_HIGH = 2e-9
FLOP_HISTORY_LEAD = 2e-9
FLOP_HISTORY_PULSE = "CLK_PULSE"  # the history bench's source of the earlier pulse
FLOP_HISTORY_CLOCK = "CLK_DUT"  # the node that the cell's clock port takes in that bench
HISTORY_LIMIT_PCT = 5.0  # beyond this spread one NLDM table per state cannot hold both histories
HISTORY_GAP_NS = bench.HISTORY_GAP * 1e9
CENTRE_PCT = 2.5
CENTRE_PS = 1.0
BOUND_PCT = 5.0
BOUND_PS = 2.0
FO4_COPIES = 4
EDGES = (True, False)  # input rising, input falling
DISABLE_EXCURSION = 0.1  # a disabled output has left its driven level once it moves by this share of the supply
SETTLED_SLEW = 30e-12
SLOPE_GUESS = 20e3  # output slew per load (s/F) used to size windows before max_capacitance is known
FLOP_QUIET = 1e-9  # a flip-flop's leakage is the mean supply current over this long, after as long again


class CharacteriseError(RuntimeError):
    pass


def log(text):
    print(text, file=sys.stderr, flush=True)


class Characteriser:
    def __init__(self, kit, build_dir, cells, corner="tt_025C_1v80", jobs=1, progress=True, cache_dir=None):
        self.kit = kit
        self.build = Path(build_dir)
        if corner not in CORNERS:
            raise CharacteriseError(f"unknown corner {corner}; the corners are {', '.join(CORNERS)}")
        self.corner = CORNERS[corner]
        self.cell_names = list(cells)
        self.specs = logic.load_cells()
        for name in self.cell_names:
            kit.check_cell(name)
            if name not in self.specs:
                raise CharacteriseError(f"{name} has no entry in cells.toml")
        self.header = read_header(kit.liberty(corner))
        self.max_transition = self.header.default_max_transition * 1e-9
        self.thresholds = Thresholds(self.header, self.corner.vdd)
        version = "ngspice-45"
        self.environment = bench.environment_stamp(version, kit.tech / "combined")
        # a check that must simulate afresh gives a cache folder of its own
        self.cache = Cache(Path(cache_dir) if cache_dir is not None else self.build / "cache")
        self.pool = Pool(jobs, self.build / "run", self.cache, self.environment, self.thresholds, progress)
        self.out = self.build / "char" / self.corner.name
        self.out.mkdir(parents=True, exist_ok=True)
        self.netlists = {}
        self.storage_nodes = {}

    def close(self):
        self.pool.close()

    # SESSIONS
    def netlist(self, cell, kind):
        path = self.build / kind / f"{cell}.spice"
        if not path.exists():
            raise CharacteriseError(f"{kind} netlist of {cell} missing: {path} (run the extraction first)")
        return str(path.resolve())

    def session(self, cell, kind="extracted", template="arc", pin="", copies=0, copy_side=(), output="",
                copy_output=""):
        """The general bench of a cell, its three-state enable or disable bench, or the fanout bench where its
        output drives copies of its pin."""
        spec = self.specs[cell]
        outputs = tuple(spec.outputs)
        held, pulled = (), ()
        if template == "fanout":
            if output not in spec.outputs:
                raise CharacteriseError(f"{cell}: the fanout bench needs one of its outputs, got {output!r}")
            outputs = (output,)
            if output in spec.three_state or (copy_output or output) in spec.three_state:
                held = (output,)
        elif template == "enable":
            held = tuple(spec.three_state)
        elif template == "disable":
            pulled = tuple(spec.three_state)
        if template in ("enable", "disable") and not spec.three_state:
            raise CharacteriseError(f"{cell} has no three-state output for the {template} bench")
        if template == "flop" and not spec.ff:
            raise CharacteriseError(f"{cell} has no flip-flop for the flip-flop bench")
        state_nodes = self.storage(cell, kind) if spec.ff and template in ("flop", "fanout") else ()
        return Session(template, cell, kind, self.corner, self.netlist(cell, kind), str(self.kit.models),
                       tuple(self.kit.ports(cell)), tuple(spec.inputs), outputs, pin, copies, tuple(copy_side),
                       copy_output, held, pulled, state_nodes)

    def flop_history_session(self, cell, kind="extracted"):
        """The flip-flop bench whose clock pin takes the sum of an earlier pulse (CLK_PULSE) and the measured edge:
        the cell's clock port is wired to clk_dut, which decks/flop_history.sp drives."""
        spec = self.specs[cell]
        clock = spec.ff["clocked_on"]
        ports = tuple(FLOP_HISTORY_CLOCK if port == clock else port for port in self.kit.ports(cell))
        return Session("flop_history", cell, kind, self.corner, self.netlist(cell, kind), str(self.kit.models), ports,
                       tuple(spec.inputs) + (FLOP_HISTORY_PULSE,), tuple(spec.outputs),
                       state_nodes=self.storage(cell, kind))

    def storage(self, cell, kind):
        """The flip-flop's two storage nodes behind its sequential output, read from the netlist."""
        spec = self.specs[cell]
        output = next(pin for pin in spec.outputs if spec.is_sequential(pin))
        key = (cell, kind)
        if key not in self.storage_nodes:
            text = Path(self.netlist(cell, kind)).read_text()
            try:
                self.storage_nodes[key] = sequential.storage_nodes(text, cell, output)
            except sequential.SequentialError as error:
                raise CharacteriseError(f"{kind} netlist: {error}") from None
        return self.storage_nodes[key]

    def timing_states(self, cell):
        """Arc states of every output and, for a three-state output, the states of its enable pin; a flip-flop's
        clock states."""
        spec = self.specs[cell]
        return logic.arc_states(spec) + logic.enable_states(spec) + logic.clock_states(spec)

    def pin_states(self, cell):
        """The states whose edges give the pin capacitance: the timing states and a flip-flop's data states."""
        return self.timing_states(cell) + logic.data_states(self.specs[cell])

    def state_session(self, cell, state, kind="extracted"):
        """An arc state runs in the general bench, an enable state in the enable bench, a flip-flop's state in the
        flip-flop bench."""
        if isinstance(state, logic.EnableState):
            return self.session(cell, kind, template="enable")
        if isinstance(state, logic.FlopState):
            return self.session(cell, kind, template="flop")
        return self.session(cell, kind)

    def off_capacitance_session(self, cell, pin, kind="extracted"):
        """The off-state capacitance bench: the three-state output is driven like one more input."""
        spec = self.specs[cell]
        return Session("off_cap", cell, kind, self.corner, self.netlist(cell, kind), str(self.kit.models),
                       tuple(self.kit.ports(cell)), tuple(spec.inputs) + (pin,), ())

    # POINTS
    def window(self, ramp, load, slope):
        return 2 * ramp + 300e-12 + 3 * slope * load

    def arc_point(self, session, state, slew, load, slope, label, input_rising, history=False):
        """One edge of the related pin, from the DC operating point of the state before it."""
        ramp = slew / 0.6
        window = self.window(ramp, load, slope)
        if load < 0:
            raise CharacteriseError(f"{state.cell} {state.key}: an external load of {load!r} F cannot be simulated")
        values, analysis, edges = bench.drive_values(session, state.related_pin, ramp, window, dict(state.side),
                                                     self.corner.vdd, input_rising, history, slope * load)
        outputs = list(session.outputs)
        for pin in outputs:
            values[bench.load_param(pin)] = load if pin == state.pin else bench.IDLE_LOAD
        spec = self.specs[state.cell]
        for pin in session.held:
            level = dc_output_level(spec, pin, state.levels, state.related_pin, input_rising)
            values[bench.initial_param(pin)] = level * self.corner.vdd
            if session.template == "fanout":
                copies = copies_dc_level(spec, session.copy_output or pin, dict(session.copy_side), session.pin, level)
                values[bench.COPIES_INITIAL] = copies * self.corner.vdd
        for pin in session.pulled:
            # towards the opposite rail of the level that the output is driven to before the edge
            driven = dc_output_level(spec, pin, state.levels, state.related_pin, input_rising)
            values[bench.pull_param(pin)] = (1 - driven) * self.corner.vdd
        edge = "rise" if input_rising else "fall"
        if isinstance(state, logic.FlopState):
            # the clock's rising edge loads the state; a falling clock and a data edge leave Q where it was
            final = logic.final_level(spec, state) if input_rising else None
            vdd = self.corner.vdd
            before = logic.previous_level(spec, state)
            start = {**state.levels, state.related_pin: int(not input_rising)}
            # the storage nodes are set at the state's level, which Q_N shows inverted
            values.update(bench.state_values(session, logic.state_level(spec, state.previous) * vdd,
                                             logic.master_level(spec, start, state.previous) * vdd))
            if session.template == "fanout":
                # the copies hold the first clock state of their pin, so that their own Q moves on a rising clock
                held = next(item for item in logic.clock_states(spec) if item.side == tuple(session.copy_side))
                copies_start = {**held.levels, session.pin: before}
                values.update(bench.state_values(session, logic.state_level(spec, held.previous) * vdd,
                                                 logic.master_level(spec, copies_start, held.previous) * vdd, True))
        else:
            final = final_output_level(spec, state.pin, state.levels, state.related_pin, input_rising)
        if final is None and not session.pulled:
            # an output turned off floats wherever the edge leaves it, so it has no level to settle to and only the
            # charges of the edge are taken
            outputs = [pin for pin in outputs if pin != state.pin]
        measure = {"related": state.related_pin, "outputs": outputs, "edges": edges, "window": window,
                   "ramp": ramp, "label": f"{label} {edge}"}
        if history:
            measure["history"] = True
        if session.pulled:
            measure["excursion"] = DISABLE_EXCURSION
        elif final is not None:
            measure["expect"] = {state.pin: final}
        return Point(session, values, analysis, measure)

    def state_edges(self, state):
        """Input edges measured for a state: both for an arc state, the enabling one for an enable state."""
        if isinstance(state, logic.EnableState):
            return (bool(state.enable_level),)
        if isinstance(state, logic.FlopState) and state.kind == "clock":
            return (True,)
        return EDGES

    def edge_points(self, session, state, slew, load, slope, label, history=False, edges=EDGES):
        """The rising and the falling edge of one state (or the edges given), each a transient of its own."""
        return [self.arc_point(session, state, slew, load, slope, label, rising, history) for rising in edges]

    def edge_result(self, figures, state, input_rising):
        edge = figures["edges"][0]
        result = edge[state.pin]
        if "off_rail" in result:
            return edge, result
        if not result["switched"]:
            raise CharacteriseError(f"{state.cell} {state.key}: output did not switch on the "
                                    f"{'rising' if input_rising else 'falling'} input edge")
        if isinstance(state, logic.FlopState) and state.kind == "clock" and input_rising:
            self.check_held(state, edge)
        return edge, result

    def check_held(self, state, edge):
        """Every sequential output of a clock state's run, Q and Q_N, must leave the level of the state before the
        edge for the level that it loads: one that stood elsewhere at the edge shows a state that has not held
        (design review D4)."""
        spec = self.specs[state.cell]
        for pin in spec.outputs:
            if not spec.is_sequential(pin) or pin not in edge:
                continue
            before = logic.evaluate(spec.function(pin), {**state.levels, **spec.state_assignment(state.previous)})
            after = logic.final_level(spec, dataclasses.replace(state, pin=pin))
            figures = edge[pin]
            if "off_rail" in figures or before == after:
                continue
            if not figures.get("switched") or figures.get("rising") != bool(after):
                raise CharacteriseError(f"{state.cell} {state.key}: {pin} did not move from {before} to {after} on "
                                        "the clock edge, so the state set before it did not hold")

    # STAGE: PIN CAPACITANCE
    def settled_capacitance(self, cells, kind="extracted"):
        """Charge over the whole edge, up to a settled output, for every input pin.

        It runs between two DC states, so neither the slew nor the load changes it. It sets the load of the pin
        capacitance bench and of the fanout copies, four of the pin's own."""
        settled = self.pin_charge(cells, SETTLED_SLEW, lambda cell, state: FO4_COPIES * 2e-15, "input_charge", kind)
        for pins in settled.values():
            for item in pins.values():
                item["load"] = FO4_COPIES * (item["rise"] + item["fall"]) / 2
        return settled

    def pin_capacitance(self, cells, slew, settled, kind="extracted"):
        """Rise and fall capacitance of every input pin, in every arc state.

        The settled charge includes all of the Miller charge that the cell's own output edge draws later. A driver's
        50% delay depends only on the charge drawn until the pin reaches the input threshold, so the capacitance kept
        is that charge over that part of the swing, with the output loaded as the fanout copies are."""
        swing = self.pin_charge(cells, slew, lambda cell, state: settled[cell][state.related_pin]["load"],
                                "input_charge_half", kind)
        for cell, pins in swing.items():
            for pin, item in pins.items():
                item["settled_rise"] = settled[cell][pin]["rise"]
                item["settled_fall"] = settled[cell][pin]["fall"]
                item["load"] = settled[cell][pin]["load"]
        return swing

    def pin_charge(self, cells, slew, load, figure, kind):
        points, owners = [], []
        for cell in cells:
            for state in self.pin_states(cell):
                # an enable pin is measured on both edges: one turns the output on from the opposite rail, the other
                # turns it off where it was driven
                points += self.edge_points(self.state_session(cell, state, kind), state, slew, load(cell, state),
                                           SLOPE_GUESS, f"pin cap {state.key}")
                owners.append((cell, state))
        results = self.pool.run(points, "pin capacitance")
        capacitance = {}
        for index, (cell, state) in enumerate(owners):
            rising, falling = results[2 * index], results[2 * index + 1]
            rise_swing, fall_swing = self.corner.vdd, self.corner.vdd
            if figure == "input_charge_half":
                rise_swing *= self.thresholds.input_rise
                fall_swing *= 1 - self.thresholds.input_fall
            rise = rising["edges"][0][figure] / rise_swing
            fall = -falling["edges"][0][figure] / fall_swing
            pins = capacitance.setdefault(cell, {})
            per_state = pins.setdefault(state.related_pin, {"states": {}})
            per_state["states"][state.key] = {"rise": rise, "fall": fall}
        for cell, pins in capacitance.items():
            for pin, item in pins.items():
                first = next(iter(item["states"].values()))
                item["rise"] = first["rise"]
                item["fall"] = first["fall"]
        return capacitance

    # STAGE: FO4 SLEW AND TAU
    def fo4(self, settled):
        cell = UNIT_INVERTER
        state = logic.arc_states(self.specs[cell])[0]
        session = self.session(cell, template="fanout", pin=state.related_pin, copies=FO4_COPIES, output=state.pin)

        def output_slew(slew):
            points = self.edge_points(session, state, slew, 0.0, SLOPE_GUESS, "fo4")
            for point in points:
                point.values[bench.load_param(state.pin)] = settled[cell][state.related_pin]["load"]
            results = self.pool.run(points, "FO4 slew")
            slews = [self.edge_result(figures, state, rising)[1]["slew"] for figures, rising in zip(results, EDGES)]
            return sum(slews) / 2

        return fixed_point(output_slew, 30e-12, FO4_TOLERANCE, FO4_ITERATIONS, "FO4 slew")

    # STAGE: MAX CAPACITANCE
    def max_capacitance(self, cells):
        """Load at which the slowest state's output slew reaches the maximum transition at the least input slew."""
        jobs = []
        for cell in cells:
            for state in self.timing_states(cell):
                jobs.append({"cell": cell, "state": state, "session": self.state_session(cell, state),
                             "edges": self.state_edges(state), "loads": [40e-15, 160e-15], "slews": []})
        for load_index in range(2):
            points = []
            for job in jobs:
                points += self.edge_points(job["session"], job["state"], SLEW_MIN, job["loads"][load_index],
                                           SLOPE_GUESS, f"max cap {job['state'].key}", edges=job["edges"])
            results = self.pool.run(points, "max capacitance")
            self.take_worst_slews(jobs, results)
        for iteration in range(MAX_TRANSITION_ITERATIONS):
            open_jobs = [job for job in jobs if abs(job["slews"][-1] - self.max_transition) > 0.01 * self.max_transition]
            if not open_jobs:
                break
            points = []
            for job in open_jobs:
                (l0, l1), (s0, s1) = job["loads"][-2:], job["slews"][-2:]
                load = l1 + (self.max_transition - s1) * (l1 - l0) / (s1 - s0)
                job["loads"].append(max(load, 1e-15))
                points += self.edge_points(job["session"], job["state"], SLEW_MIN, job["loads"][-1], SLOPE_GUESS,
                                           f"max cap {job['state'].key}", edges=job["edges"])
            results = self.pool.run(points, "max capacitance")
            self.take_worst_slews(open_jobs, results)
        for job in jobs:
            if abs(job["slews"][-1] - self.max_transition) > 0.01 * self.max_transition:
                raise CharacteriseError(f"{job['cell']} {job['state'].key}: max capacitance search did not converge "
                                        f"(loads {job['loads']}, slews {job['slews']})")
        return least_load((job["cell"], job["state"].pin, job["loads"][-1]) for job in jobs)

    def take_worst_slews(self, jobs, results):
        """Append to each job the slowest output slew of its edges, taken in order from results."""
        position = 0
        for job in jobs:
            count = len(job["edges"])
            job["slews"].append(self.worst_slew(results[position:position + count], job["state"], job["edges"]))
            position += count
        if position != len(results):
            raise CharacteriseError(f"{len(results)} results for {position} edges")

    def worst_slew(self, runs, state, edges=EDGES):
        return max(self.edge_result(figures, state, rising)[1]["slew"] for figures, rising in zip(runs, edges))

    # STAGE: TABLES
    def table_jobs(self, cell):
        """(group, state, session, input edges) of every table of a cell.

        A three-state output adds, for each enable state, the enabling edge from the opposite rail, the disabling edge
        against the pull, and the disabling edge without the pull, whose supply charge is the disable energy."""
        spec = self.specs[cell]
        jobs = [("arc", state, self.session(cell), EDGES) for state in logic.arc_states(spec)]
        jobs += [("clock", state, self.session(cell, template="flop"), (True,)) for state in logic.clock_states(spec)]
        for state in logic.enable_states(spec):
            enabling = bool(state.enable_level)
            jobs.append(("enable", state, self.session(cell, template="enable"), (enabling,)))
            jobs.append(("disable", state, self.session(cell, template="disable"), (not enabling,)))
            jobs.append(("disable_energy", state, self.session(cell, template="enable"), (not enabling,)))
        return jobs

    def external_load(self, cell, state, group, input_rising, index, off_caps):
        """Capacitor of the bench at a load index: the index itself, or for a three-state output the index less the
        output's own off-state capacitance for the edge, which OpenSTA adds to the net."""
        if state.pin not in self.specs[cell].three_state:
            return index
        own = off_caps[(cell, state.pin)]["rise" if output_rises(state, group, input_rising, self.specs[cell])
                                           else "fall"]
        load = index - own
        if load <= 0:
            raise CharacteriseError(f"{cell} {state.key}: load index {index * 1e15:.4g} fF is not above the off-state "
                                    f"capacitance of {state.pin} ({own * 1e15:.4g} fF), so the external load is "
                                    f"{load * 1e15:.4g} fF")
        return load

    def grid_points(self, cell, index_1, index_2, slope, label, off_caps):
        points, owners = [], []
        for group, state, session, edges in self.table_jobs(cell):
            for i, slew in enumerate(index_1):
                for j, index in enumerate(index_2):
                    for input_rising in edges:
                        load = self.external_load(cell, state, group, input_rising, index, off_caps)
                        points.append(self.arc_point(session, state, slew, load, slope,
                                                     f"{label} {group} {state.key} {i},{j}", input_rising))
                        owners.append(((group, state.key), i, j, input_rising))
        return points, owners

    def load_index(self, cell, max_caps, off_caps):
        """Least and greatest load index of a cell: the external load, or for a three-state output the total net
        capacitance, which starts at the output's off-state capacitance plus LOAD_MIN."""
        outputs = self.specs[cell].outputs
        own = max((off_capacitance(off_caps, cell, pin) for pin in self.specs[cell].three_state), default=0.0)
        return LOAD_MIN + own, min(self.max_capacitance_index(cell, pin, max_caps, off_caps) for pin in outputs)

    def max_capacitance_index(self, cell, pin, max_caps, off_caps):
        """max_capacitance of an output in the load index: the external load plus its off-state capacitance."""
        own = off_capacitance(off_caps, cell, pin) if pin in self.specs[cell].three_state else 0.0
        return max_caps[(cell, pin)] + own

    def tables(self, cells, max_caps, leakage, off_caps):
        records = {}
        for cell in cells:
            load_min, load_max = self.load_index(cell, max_caps, off_caps)
            index_1 = table.geometric(SLEW_MIN, self.max_transition, GRID_POINTS)
            index_2 = table.geometric(load_min, load_max, GRID_POINTS)
            slope = self.max_transition / load_max
            records[cell] = {"index_1": index_1, "index_2": index_2, "slope": slope}

        # GRID AND CENTRES
        for phase in ("grid", "centres", "inserted"):
            points, owners = [], []
            for cell in cells:
                record = records[cell]
                if phase == "grid":
                    rows, columns = record["index_1"], record["index_2"]
                elif phase == "centres":
                    rows, columns = table.centres(record["index_1"]), table.centres(record["index_2"])
                else:
                    rows, columns = record["final_1"], record["final_2"]
                cell_points, cell_owners = self.grid_points(cell, rows, columns, record["slope"], phase, off_caps)
                points += cell_points
                owners += [(cell, *owner) for owner in cell_owners]
            results = self.pool.run(points, f"tables, {phase}")
            for (cell, key, i, j, rising), figures in zip(owners, results):
                records[cell].setdefault(phase, {}).setdefault(key, {})[(i, j, rising)] = figures
            if phase == "centres":
                for cell in cells:
                    self.refine(cell, records[cell])
        return records

    def table_values(self, cell, state, entries, rows, columns, group="arc"):
        """cell_rise, rise_transition, cell_fall, fall_transition and energies of one state on a grid; a table that
        the state does not give stays None."""
        tables = {name: [[None] * len(columns) for _ in rows] for name in
                  ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_energy", "fall_energy")}
        tables["attempts"] = {}
        for (i, j, input_rising), figures in entries.items():
            expected = "rise" if output_rises(state, group, input_rising, self.specs[cell]) else "fall"
            if group == "disable_energy":
                # the output is turned off and keeps its level: only the supply charge is taken
                edge = figures["edges"][0]
                tables[f"{expected}_energy"][i][j] = edge["supply_charge"] * self.corner.vdd
                tables["attempts"][(i, j, expected)] = figures.get("attempts", 1)
                continue
            edge, result = self.edge_result(figures, state, input_rising)
            edge_name = "rise" if result["rising"] else "fall"
            if edge_name != expected:
                raise CharacteriseError(f"{cell} {group} {state.key}: the output moved the other way ({edge_name})")
            tables[f"cell_{edge_name}"][i][j] = result["delay"] * 1e9
            if group != "disable":
                tables[f"{edge_name}_transition"][i][j] = result["slew"] * 1e9
            tables[f"{edge_name}_energy"][i][j] = edge["supply_charge"] * self.corner.vdd
            tables["attempts"][(i, j, edge_name)] = figures.get("attempts", 1)
        return tables

    def edge_duration(self, slew, load, slope, attempts):
        """Length of one edge's window as run, after any extensions."""
        ramp = slew / 0.6
        return ramp + self.window(ramp, load, slope) * 2 ** (attempts - 1)

    def refine(self, cell, record):
        rows, columns = record["index_1"], record["index_2"]
        centre_rows, centre_columns = table.centres(rows), table.centres(columns)
        missed = []
        worst = 0.0
        for group, state, _, _ in self.table_jobs(cell):
            if group == "disable_energy":
                continue
            key = (group, state.key)
            grid = self.table_values(cell, state, record["grid"][key], rows, columns, group)
            centre = self.table_values(cell, state, record["centres"][key], centre_rows, centre_columns, group)
            for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                if grid[name][0][0] is None:
                    continue
                for i, j, error in table.misses(rows, columns, grid[name], centre[name], CENTRE_PCT, CENTRE_PS):
                    missed.append((i, j, error))
                    worst = max(worst, abs(error))
        record["final_1"], record["final_2"] = table.insert_points(rows, columns, missed)
        record["centre_misses"] = len(missed)
        log(f"  {cell}: {len(missed)} centre misses, grid {len(record['final_1'])} x {len(record['final_2'])}")

    # STAGE: OFF-STATE CAPACITANCE
    def off_capacitance(self, cells, kind="extracted"):
        """Rise and fall capacitance of each three-state output with its driver off.

        The output is driven like an input through a full swing at SETTLED_SLEW in every input state that turns it
        off, and the charge of its source up to a settled end, over the swing, is the capacitance of that state. The
        greatest over the states is the pin's, in the Liberty and in the load index."""
        points, owners = [], []
        for cell in cells:
            spec = self.specs[cell]
            for pin in spec.three_state:
                session = self.off_capacitance_session(cell, pin, kind)
                off = spec.off_expression(pin)
                for side in logic.input_states(spec):
                    if not logic.evaluate(off, side["assignment"]):
                        continue
                    ramp = SETTLED_SLEW / 0.6
                    window = self.window(ramp, 0.0, SLOPE_GUESS)
                    for rising in EDGES:
                        values, analysis, edges = bench.drive_values(session, pin, ramp, window, side["assignment"],
                                                                     self.corner.vdd, rising)
                        points.append(Point(session, values, analysis, {
                            "related": pin, "outputs": [], "edges": edges, "window": window, "ramp": ramp,
                            "label": f"off-state capacitance {pin} {side['when']} {'rise' if rising else 'fall'}"}))
                        owners.append((cell, pin, side["when"], rising))
        results = self.pool.run(points, "off-state capacitance")
        found = {}
        for (cell, pin, when, rising), figures in zip(owners, results):
            value = figures["edges"][0]["input_charge"] / self.corner.vdd * (1 if rising else -1)
            if value <= 0:
                raise CharacteriseError(f"{cell} {pin} with {when}: off-state capacitance of {value!r} F")
            found.setdefault((cell, pin), {"states": {}})["states"].setdefault(when, {})["rise" if rising else "fall"] = value
        for item in found.values():
            for edge in ("rise", "fall"):
                item[edge] = max(state[edge] for state in item["states"].values())
        return found

    # STAGE: LEAKAGE
    def leakage(self, cells):
        points, owners = [], []
        for cell in cells:
            if self.specs[cell].ff:
                flop_points, flop_owners = self.flop_leakage_points(cell)
                points += flop_points
                owners += flop_owners
                continue
            session = self.session(cell)
            for state in logic.input_states(self.specs[cell]):
                values = {}
                for pin in session.inputs:
                    level = state["assignment"][pin] * self.corner.vdd
                    v0, v1, v2, t1, t2, tr = bench.pin_params(pin)
                    values.update({v0: level, v1: level, v2: level, t1: 1e-10, t2: 2e-10, tr: 1e-11})
                for pin in session.outputs:
                    values[bench.load_param(pin)] = bench.IDLE_LOAD
                points.append(Point(session, values, "op", {"label": f"leakage {state['when']}"}))
                owners.append((cell, state["when"]))
        results = self.pool.run(points, "leakage")
        leakage = {}
        for (cell, when), figures in zip(owners, results):
            power = figures["supply_current"] * self.corner.vdd
            if power <= 0:
                raise CharacteriseError(f"{cell} leakage state {when}: supply delivers no current ({power:.3e} W)")
            leakage.setdefault(cell, []).append({"when": when, "value": power * 1e9})
        return leakage

    def flop_leakage_points(self, cell):
        """A flip-flop's leakage states: the inputs held and the storage set by .ic, the supply current taken as its
        mean over the second half of a short quiet transient, since an operating point alone could settle the latch
        either way; where set or reset holds, the operating point of the general bench."""
        spec = self.specs[cell]
        session = self.session(cell, template="flop")
        points, owners = [], []
        for state in logic.input_states(spec):
            if spec.forced_state(state["assignment"]) is not None:
                # set or reset forces both latches, so the operating point has one solution, and an .ic against
                # the master's input (which the open master takes from the scan mux) would leave stack nodes charged
                # for longer than the quiet transient (sdfbbp_1, SET_B low and CLK low: 136 nA from 1 to 2 ns,
                # 2.7 nA from 10 to 20 ns, 48 pA at the operating point)
                plain_bench = self.session(cell)
                values = {}
                for pin in plain_bench.inputs:
                    sequential.flat(values, pin, state["assignment"][pin] * self.corner.vdd)
                for pin in plain_bench.outputs:
                    values[bench.load_param(pin)] = bench.IDLE_LOAD
                points.append(Point(plain_bench, values, "op", {"label": f"leakage {state['when']}"}))
                owners.append((cell, state["when"]))
                continue
            values = {}
            for pin in session.inputs:
                sequential.flat(values, pin, state["assignment"][pin] * self.corner.vdd)
            for pin in session.outputs:
                values[bench.load_param(pin)] = bench.IDLE_LOAD
            output = next(pin for pin in spec.outputs if spec.is_sequential(pin))
            previous = state["state"][spec.state_names[0]]
            values.update(bench.state_values(
                session, state["outputs"][output] * self.corner.vdd,
                logic.master_level(spec, state["assignment"], previous) * self.corner.vdd))
            stop = 2 * FLOP_QUIET
            points.append(Point(session, values, f"tran {FLOP_QUIET / 100:.4e} {stop:.4e} 0 {FLOP_QUIET / 100:.4e}", {
                "related": spec.ff["clocked_on"], "outputs": [], "edges": [], "quiet": [FLOP_QUIET, stop],
                "label": f"leakage {state['when']}"}))
            owners.append((cell, state["when"]))
        return points, owners

    # STAGE: EFFORT
    def effort_cin(self, cell, state, input_rising, capacitance):
        """Cin of h = Cout/Cin: the related pin's capacitance for the input edge."""
        return capacitance[cell][state.related_pin]["rise" if input_rising else "fall"]

    def effort(self, cells, capacitance, slews, kind="extracted", h_values=TRAINING_H + PLAYBACK_H, by_slew=False):
        """Delay against h for every arc state and input edge, at each input slew given.

        Runs are keyed by (cell, state, input rising), with the slew added when by_slew is set."""
        points, owners = [], []
        for cell in cells:
            for state in self.timing_states(cell):
                session = self.state_session(cell, state, kind)
                for input_rising in self.state_edges(state):
                    # a three-state output's Cout is the external load, and its own capacitance stays in p
                    cin = self.effort_cin(cell, state, input_rising, capacitance)
                    for slew in slews:
                        for h in h_values:
                            points.append(self.arc_point(session, state, slew, h * cin, SLOPE_GUESS,
                                                         f"effort {state.key} h={h}", input_rising))
                            owners.append((cell, state, input_rising, slew, h))
        results = self.pool.run(points, f"effort, {kind}")
        runs = {}
        for (cell, state, input_rising, slew, h), figures in zip(owners, results):
            edge, result = self.edge_result(figures, state, input_rising)
            key = (cell, state.key, input_rising, slew) if by_slew else (cell, state.key, input_rising)
            item = runs.setdefault(key, {"state": state, "rising_output": result["rising"], "delay": {}, "slew": slew})
            item["delay"][h] = result["delay"]
        return runs

    def fits(self, runs, tau, playback=True):
        """Each run's fit with its errors at the training points and, where asked, the playback points; a fit holds
        where every one of them is within the bound."""
        fits = {}
        for key, item in runs.items():
            h = list(TRAINING_H)
            delay = [item["delay"][value] for value in TRAINING_H]
            effort = fit.fit_effort(h, delay, tau, BOUND_PCT, BOUND_PS)
            training = fit.training(effort, BOUND_PCT, BOUND_PS)
            points = []
            if playback:
                points = fit.playback(effort, list(PLAYBACK_H), [item["delay"][value] for value in PLAYBACK_H],
                                      BOUND_PCT, BOUND_PS)
            fits[key] = {"fit": effort, "training": training, "playback": points,
                         "holds": all(point.ok for point in training + points)}
        return fits

    def tau(self, runs):
        """τ, the mean of inv_1's weighted slopes for both output edges, each slope, and the standard errors."""
        slopes, errors = {}, {}
        for (cell, key, input_rising), item in runs.items():
            if cell != UNIT_INVERTER:
                continue
            edge = "rise" if item["rising_output"] else "fall"
            slopes[edge], _, errors[edge] = fit.fit_tau(list(TRAINING_H), [item["delay"][h] for h in TRAINING_H],
                                                        BOUND_PCT, BOUND_PS)
        if set(slopes) != {"rise", "fall"}:
            raise CharacteriseError(f"tau needs both output edges of {UNIT_INVERTER}, got {sorted(slopes)}")
        errors["tau"] = math.hypot(errors["rise"], errors["fall"]) / 2
        return (slopes["rise"] + slopes["fall"]) / 2, slopes, errors

    # SHARED OPENING
    def effort_basis(self, cells):
        """Pin capacitance, FO4 slew, the effort runs at the FO4 slew and tau, as every effort check needs them."""
        log("pin capacitance")
        settled = self.settled_capacitance(cells)
        log("FO4 slew")
        fo4_slew, history = self.fo4(settled)
        log(f"  FO4 slew {fo4_slew * 1e12:.2f} ps after {len(history)} iterations")
        capacitance = self.pin_capacitance(cells, fo4_slew, settled)
        log("effort")
        runs = self.effort(cells, capacitance, [fo4_slew])
        tau, tau_edges, tau_stderr = self.tau(runs)
        return capacitance, fo4_slew, history, runs, tau, tau_edges, tau_stderr

    # STAGE: FANOUT COPIES
    def fanout(self, cells, capacitance, fo4_slew, fits, tau, only_pin=None):
        points, owners = [], []
        for cell in cells:
            states = self.timing_states(cell)
            for pin in self.specs[cell].inputs:
                if only_pin and pin != only_pin:
                    continue
                pin_states = [state for state in states if state.related_pin == pin]
                if not pin_states:
                    continue
                # The copies are held in the pin's first state, whose capacitance is the pin's written one, and
                # each output of the cell with arcs from the pin drives its own set of copies
                sensitive = pin_states[0]
                for copies, output in itertools.product(FANOUT_COPIES, self.specs[cell].outputs):
                    output_states = [state for state in pin_states if state.pin == output]
                    if not output_states:
                        continue
                    session = self.session(cell, template="fanout", pin=pin, copies=copies, copy_side=sensitive.side,
                                           output=output, copy_output=sensitive.pin)
                    for state in output_states:
                        edges = self.state_edges(state)
                        for point, input_rising in zip(self.edge_points(session, state, fo4_slew, copies * 4e-15,
                                                                        SLOPE_GUESS, f"fanout {state.key} N={copies}",
                                                                        edges=edges), edges):
                            if (cell, state.key, input_rising) not in fits:
                                continue
                            # copies carry the load of the pin capacitance bench, four of their own pin
                            point.values[bench.load_param(session.outputs[0])] = capacitance[cell][pin]["load"]
                            points.append(point)
                            owners.append((cell, state, copies, input_rising))
        results = self.pool.run(points, "fanout copies")
        checks = []
        for (cell, state, copies, input_rising), figures in zip(owners, results):
            edge, result = self.edge_result(figures, state, input_rising)
            c_in = capacitance[cell][state.related_pin]["rise" if input_rising else "fall"]
            c_out = capacitance[cell][state.related_pin]["rise" if result["rising"] else "fall"]
            h = fit.fanout_h(copies, c_out, c_in)
            effort = fits[(cell, state.key, input_rising)]["fit"]
            point = fit.playback(effort, [h], [result["delay"]], BOUND_PCT, BOUND_PS)[0]
            checks.append({"cell": cell, "state": state.key, "copies": copies, "input_rising": input_rising,
                           "h": h, "predicted": point.predicted, "measured": point.measured,
                           "error_pct": point.error_pct, "error_s": point.error_s, "ok": point.ok})
        return checks

    # STAGE: HISTORY STUDY
    def history(self, cells, capacitance, fo4_slew):
        """Each edge from its DC operating point against the same edge HISTORY_GAP after the opposite one."""
        points, owners = [], []
        for cell in cells:
            session = self.session(cell)
            for state in logic.arc_states(self.specs[cell]):
                for input_rising in EDGES:
                    cin = self.effort_cin(cell, state, input_rising, capacitance)
                    places = [(f"FO4 h={h}", fo4_slew, h * cin) for h in HISTORY_H]
                    places += [("least transition", SLEW_MIN, LOAD_MIN), ("greatest transition", self.max_transition,
                                                                          LOAD_MIN)]
                    for place, slew, load in places:
                        for history in (False, True):
                            points.append(self.arc_point(session, state, slew, load, SLOPE_GUESS,
                                                         f"history {state.key} {place}", input_rising, history))
                        owners.append((cell, state, input_rising, place, slew, load))
        results = self.pool.run(points, "history study")
        entries = []
        for index, (cell, state, input_rising, place, slew, load) in enumerate(owners):
            settled = self.edge_result(results[2 * index], state, input_rising)[1]
            moved = results[2 * index + 1]["edges"][0][state.pin]
            entries.append(history_entry(state, input_rising, place, slew, load, settled, moved))
        return entries

    def flop_history_point(self, session, state, slew, load, label):
        """A clock state's edge FLOP_HISTORY_LEAD after its data moved, which follows a clock pulse that loaded the
        opposite level: the operating point holds that opposite level in the slave and the level to load in the
        master, the pulse moves Q to the state's level, and the data then moves to the state's levels."""
        spec = self.specs[state.cell]
        vdd = self.corner.vdd
        clock = state.related_pin
        ramp = slew / 0.6
        moved = sequential.moved_pin(spec, state)
        before = {**state.levels, moved: 1 - state.levels[moved]}
        opposite = 1 - state.previous
        loaded = logic.evaluate(spec.ff_expression("next_state"), {**{name: 0 for name in spec.inputs}, **before,
                                                                     **spec.state_assignment(opposite)})
        if loaded != state.previous:
            raise CharacteriseError(f"{state.cell} {state.key}: the earlier pulse would not load the state's level")
        pulse_start = bench.SETTLE_START
        pulse_end = pulse_start + ramp + FLOP_HISTORY_HIGH
        data_edge = pulse_end + ramp + bench.HISTORY_GAP
        start = data_edge + ramp + FLOP_HISTORY_LEAD
        window = self.window(ramp, load, SLOPE_GUESS)
        stop = start + ramp + window
        values = {}
        for pin in session.inputs:
            v0, v1, v2, t1, t2, tr = bench.pin_params(pin)
            if pin == FLOP_HISTORY_PULSE:
                values.update({v0: 0.0, v1: vdd, v2: 0.0, t1: pulse_start, t2: pulse_end, tr: ramp})
            elif pin == clock:
                values.update({v0: 0.0, v1: vdd, v2: vdd, t1: start, t2: bench.NEVER, tr: ramp})
            elif pin == moved:
                values.update({v0: before[pin] * vdd, v1: state.levels[pin] * vdd, v2: state.levels[pin] * vdd,
                               t1: data_edge, t2: bench.NEVER, tr: ramp})
            else:
                sequential.flat(values, pin, state.levels.get(pin, 0) * vdd)
        for pin in session.outputs:
            values[bench.load_param(pin)] = load if pin == state.pin else bench.IDLE_LOAD
        values.update(bench.state_values(session, logic.state_level(spec, opposite) * vdd,
                                         logic.master_level(spec, {**before, clock: 0}, opposite) * vdd))
        edges = [{"start": start, "ramp": ramp, "end": stop, "rising": True}]
        measure = {"related": clock, "outputs": [state.pin], "edges": edges, "window": window, "ramp": ramp,
                   "label": label, "expect": {state.pin: logic.final_level(spec, state)}}
        return Point(session, values, bench.tran_command(ramp, stop, SLOPE_GUESS * load), measure)

    def flop_history(self, cells, capacitance, fo4_slew):
        """Each clock state's clock-to-Q from its DC operating point (as its tables are taken) against the same edge
        after a clock pulse that loaded the opposite level, at the places of the history study."""
        points, owners = [], []
        for cell in cells:
            spec = self.specs[cell]
            if not spec.ff:
                continue
            session, moved = self.session(cell, template="flop"), self.flop_history_session(cell)
            for state in logic.clock_states(spec):
                cin = self.effort_cin(cell, state, True, capacitance)
                places = [(f"FO4 h={h}", fo4_slew, h * cin) for h in HISTORY_H]
                places += [("least transition", SLEW_MIN, LOAD_MIN), ("greatest transition", self.max_transition,
                                                                      LOAD_MIN)]
                for place, slew, load in places:
                    points.append(self.arc_point(session, state, slew, load, SLOPE_GUESS,
                                                 f"flop history {state.key} {place} from DC", True))
                    points.append(self.flop_history_point(moved, state, slew, load,
                                                          f"flop history {state.key} {place} after a pulse"))
                    owners.append((cell, state, place, slew, load))
        results = self.pool.run(points, "flip-flop history")
        entries = []
        for index, (cell, state, place, slew, load) in enumerate(owners):
            settled = self.edge_result(results[2 * index], state, True)[1]
            after = results[2 * index + 1]["edges"][0]
            self.check_held(state, after)
            entries.append(history_entry(state, True, place, slew, load, settled, after[state.pin]))
        return entries

    # RECORDS
    def cell_record(self, cell, capacitance, max_caps, grids, leakage, off_caps, flop=None):
        spec = self.specs[cell]
        record = grids[cell]
        rows, columns = record["final_1"], record["final_2"]
        grid = record["inserted"]
        pins = {}
        for pin in spec.inputs:
            item = capacitance[cell][pin]
            pins[pin] = {"direction": "input", "rise_capacitance": item["rise"] * 1e12,
                         "fall_capacitance": item["fall"] * 1e12}
            if spec.ff and pin == spec.ff["clocked_on"]:
                pins[pin]["clock"] = True
        for pin in spec.outputs:
            names = spec.inputs + (spec.state_names if spec.ff and spec.is_sequential(pin) else ())
            pins[pin] = {"direction": "output", "function": logic.liberty_function(spec.outputs[pin], names),
                         "max_capacitance": self.max_capacitance_index(cell, pin, max_caps, off_caps) * 1e12,
                         "max_transition": self.max_transition * 1e9}
            if pin in spec.three_state:
                # measured with the driver off; OpenSTA adds it to the net, which the load index counts
                pins[pin].update(three_state=logic.liberty_function(spec.three_state[pin], spec.inputs),
                                 rise_capacitance=off_caps[(cell, pin)]["rise"] * 1e12,
                                 fall_capacitance=off_caps[(cell, pin)]["fall"] * 1e12)
        leak = {item["when"]: item["value"] for item in leakage[cell]}
        mean_leakage = sum(leak.values()) / len(leak)
        senses = logic.pin_sense(logic.arc_states(spec))
        timing, power = [], []
        by_sense = {}
        energies = {}
        for group_name, state, _, _ in self.table_jobs(cell):
            values = self.table_values(cell, state, grid[(group_name, state.key)], rows, columns, group_name)

            # INTERNAL ENERGY, LESS LEAKAGE OVER THE EDGE AND THE LOAD'S CV2 WHERE THE SUPPLY CHARGES IT
            for edge in ("rise", "fall"):
                if values[f"{edge}_energy"][0][0] is None:
                    continue
                charged = edge == "rise" and group_name in ("arc", "enable", "clock")
                energies.setdefault(state.key, {})[f"{edge}_power"] = [[
                    (values[f"{edge}_energy"][i][j]
                     - mean_leakage * 1e-9 * self.edge_duration(rows[i], columns[j], record["slope"],
                                                               values["attempts"][(i, j, edge)])
                     - (columns[j] * self.corner.vdd ** 2 if charged else 0.0)) * 1e12
                    for j in range(len(columns))] for i in range(len(rows))]
            if group_name == "disable_energy":
                continue
            timing_type, sense = {"arc": ("combinational", getattr(state, "sense", None)),
                                  "enable": ("three_state_enable", getattr(state, "enable_sense", None)),
                                  "disable": ("three_state_disable", getattr(state, "disable_sense", None)),
                                  "clock": ("rising_edge", None)}[group_name]
            group = {"pin": state.pin, "related_pin": state.related_pin, "timing_sense": sense,
                     "timing_type": timing_type, "when": state.when, "sdf_cond": state.sdf_cond}
            timing.append({**group, **{name: values[name] for name in
                                      ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
                                      if values[name][0][0] is not None}})
            if group_name == "clock":
                # each clock state gives one edge of Q; the group that holds both is made below, and a state with
                # its own when (one of several that give its edge) keeps its group too
                by_sense.setdefault((state.pin, state.related_pin, sense, timing_type), []).append(
                    timing[-1] if state.when else timing.pop())
                continue
            if group_name == "disable":
                # the output is left undriven: its transition is the scalar zero of the Liberty writer
                for edge in ("rise", "fall"):
                    if f"cell_{edge}" in timing[-1]:
                        timing[-1][f"{edge}_transition"] = 0.0
            by_sense.setdefault((state.pin, state.related_pin, sense, timing_type), []).append(timing[-1])
        for state in self.timing_states(cell):
            if isinstance(state, logic.FlopState):
                # the clock states give the two edges of one group without when
                merged = next((item for item in power if item["related_pin"] == state.related_pin
                               and item["pin"] == state.pin), None)
                if merged is None:
                    power.append({"pin": state.pin, "related_pin": state.related_pin, "when": None,
                                  **energies[state.key]})
                else:
                    merged.update(energies[state.key])
                continue
            power.append({"pin": state.pin, "related_pin": state.related_pin, "when": state.when,
                          **energies[state.key]})

        # GROUPS WITHOUT WHEN, SLOWEST STATE AT EVERY POINT
        plain, gaps = [], []
        for (pin, related_pin, sense, timing_type), groups in by_sense.items():
            if len(groups) == 1 and groups[0]["when"] is None:
                continue
            merged = {"pin": pin, "related_pin": related_pin, "timing_sense": sense, "timing_type": timing_type,
                      "when": None, "sdf_cond": None}
            for delay, slew in (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition")):
                having = [group for group in groups if delay in group]
                if not having:
                    continue
                if timing_type == "three_state_disable":
                    # a disable group has a delay and the scalar zero transition
                    merged[delay], merged[slew] = slowest(having, delay, delay)[0], 0.0
                    continue
                merged[delay], merged[slew] = slowest(having, delay, slew)
                below, (i, j) = slew_below_others(having, merged[slew], slew)
                gaps.append({"cell": cell, "pin": pin, "related_pin": related_pin, "sense": sense, "table": slew,
                             "below_pct": below, "slew": rows[i], "load": columns[j]})
            plain.append(merged)
        return {
            "cell": cell, "area": self.kit.area(cell), "index_1": [value * 1e9 for value in rows],
            "index_2": [value * 1e12 for value in columns], "pins": pins, "timing": plain + timing,
            "internal_power": power, "leakage": leakage[cell], "cell_leakage_power": mean_leakage,
            "senses": {f"{key[0]}>{key[1]}": sense for key, sense in senses.items()},
            "centre_misses": record["centre_misses"], "slew_gaps": gaps,
            **(self.flop_record(cell, flop) if spec.ff else {}),
        }

    def flop_record(self, cell, flop):
        """A flip-flop's ff group, constraint groups and input pin power, from the sequential stages."""
        spec = self.specs[cell]
        if flop is None:
            raise CharacteriseError(f"{cell} is a flip-flop and its constraints were not characterised")
        return {"ff": {"state": list(spec.state_names), "clocked_on": spec.ff["clocked_on"],
                       "next_state": spec.ff["next_state"],
                       **{key: spec.ff[key] for key in logic.FF_ASYNC if key in spec.ff}},
                "constraints": flop["constraints"], "pin_power": flop["pin_power"]}


def off_capacitance(off_caps, cell, pin):
    """The greater of a three-state output's rise and fall capacitance with the driver off."""
    item = off_caps[(cell, pin)]
    return max(item["rise"], item["fall"])


def output_rises(state, group, input_rising, spec=None):
    """Whether a table's output edge rises: an arc follows its sense, an enabled output goes to its driven level,
    a disabled one leaves it towards the opposite rail, and a flip-flop's output goes to the level that the clock
    loads (spec, the cell's logic, gives it: Q_N falls where Q rises)."""
    if group == "arc":
        return input_rising == (state.sense == "positive_unate")
    if group == "enable":
        return bool(state.output_level)
    if group == "clock":
        if spec is None:
            raise CharacteriseError(f"{state.cell} {state.key}: a clock state's output edge needs the cell's logic")
        return bool(logic.final_level(spec, state))
    if group in ("disable", "disable_energy"):
        return not state.output_level
    raise CharacteriseError(f"unknown table group {group!r}")


def output_level_at(spec, pin, before, after):
    """Level (0 or 1) of an output at the DC operating point of the input levels before an edge.

    A driven output stands at its function's value. An output that is off stands at the rail opposite to the one
    that the edge drives it to, which is where the enable bench sets it."""
    off = spec.off_expression(pin)
    if off is None or not logic.evaluate(off, before):
        return logic.evaluate(spec.function(pin), before)
    if logic.evaluate(off, after):
        raise CharacteriseError(f"{spec.name} {pin} is off before and after the edge, so no level is set")
    return 1 - logic.evaluate(spec.function(pin), after)


def final_output_level(spec, pin, side, related, input_rising):
    """Level where an output ends after an edge of related, or None where the edge turns it off."""
    after = {**side, related: int(input_rising)}
    off = spec.off_expression(pin)
    if off is not None and logic.evaluate(off, after):
        return None
    return logic.evaluate(spec.function(pin), after)


def dc_output_level(spec, pin, side, related, input_rising):
    """Level of an output before an edge of related, with the side pins at their levels."""
    before, after = {**side, related: 1 - int(input_rising)}, {**side, related: int(input_rising)}
    return output_level_at(spec, pin, before, after)


def copies_dc_level(spec, pin, copy_side, copy_pin, dut_level):
    """Level of the copies' loaded output before the edge: the copies' pin stands at the DUT output's level."""
    return output_level_at(spec, pin, {**copy_side, copy_pin: dut_level}, {**copy_side, copy_pin: 1 - dut_level})


def slowest(groups, delay, slew):
    """Pointwise slowest of several states' tables, each slew taken from the state whose delay it is."""
    rows, columns = len(groups[0][delay]), len(groups[0][delay][0])
    delays = [[None] * columns for _ in range(rows)]
    slews = [[None] * columns for _ in range(rows)]
    for i in range(rows):
        for j in range(columns):
            chosen = max(groups, key=lambda group: (group[delay][i][j], group[slew][i][j]))
            delays[i][j] = chosen[delay][i][j]
            slews[i][j] = chosen[slew][i][j]
    return delays, slews


def history_entry(state, input_rising, place, slew, load, settled, moved):
    """Spread of the edge that follows the opposite one against the same edge from DC.

    Where the output had not come within 2% of its rail when the later edge started (off_rail_v gives its level), or
    had not left its rail at all (off_rail_v is None), there is no later edge of full swing and no spread is taken."""
    if "off_rail" in settled or not settled.get("switched"):
        raise CharacteriseError(f"{state.cell} {state.key}: the edge from DC has no full swing")
    entry = {"cell": state.cell, "state": state.key, "input_edge": "rise" if input_rising else "fall",
             "output_edge": "rise" if settled["rising"] else "fall", "place": place, "slew": slew,
             "load": load, "dc_delay": settled["delay"], "dc_slew": settled["slew"]}
    unfinished = dict(history_delay=None, history_slew=None, delay_spread_pct=None, slew_spread_pct=None)
    if "off_rail" in moved:
        entry.update(off_rail_v=moved["off_rail"], **unfinished)
    elif not moved["switched"]:
        # the opposite edge had not moved the output yet, so it already stood where this edge ends
        entry.update(off_rail_v=None, **unfinished)
    elif moved["rising"] != settled["rising"]:
        raise CharacteriseError(f"{state.cell} {state.key}: the later edge moves the output the other way")
    else:
        entry.update(history_delay=moved["delay"], history_slew=moved["slew"],
                     delay_spread_pct=spread_pct(moved["delay"], settled["delay"]),
                     slew_spread_pct=spread_pct(moved["slew"], settled["slew"]))
    return entry


def spread_pct(moved, settled):
    return 100 * (moved - settled) / settled


def largest_spread(entries):
    """Per arc state, the history entry and figure with the largest spread in either direction."""
    largest = {}
    for entry in entries:
        for figure in ("delay", "slew"):
            value = entry[f"{figure}_spread_pct"]
            if value is None:
                continue
            key = (entry["cell"], entry["state"])
            if key not in largest or abs(value) > abs(largest[key][2]):
                largest[key] = (entry, figure, value)
    return largest


def slew_below_others(groups, chosen, slew):
    """Largest share (%) by which the chosen slew lies below another state's slew at the same point, and where."""
    largest, where = 0.0, (0, 0)
    for i, row in enumerate(chosen):
        for j, value in enumerate(row):
            highest = max(group[slew][i][j] for group in groups)
            below = 100 * (highest - value) / highest
            if below > largest:
                largest, where = below, (i, j)
    return largest, where


def least_load(found):
    """Least load of each (cell, output) over its arc states."""
    result = {}
    for cell, pin, load in found:
        result[(cell, pin)] = min(result.get((cell, pin), math.inf), load)
    return result


def fixed_point(function, start, tolerance, iterations, name):
    """Iterate x = function(x) until a step changes x by at most tolerance of its value."""
    value = start
    history = []
    for _ in range(iterations):
        new = function(value)
        history.append(new)
        if abs(new - value) <= tolerance * abs(new):
            return new, history
        value = new
    raise CharacteriseError(f"{name} did not settle to {tolerance:.1%} in {iterations} iterations: {history}")


def arc_entries(fits, runs, netlist):
    """The fits that hold, as the effort results write them."""
    arcs = []
    for key, item in fits.items():
        if not item["holds"]:
            continue
        cell, state_key, input_rising = key
        effort = item["fit"]
        worst = fit.worst(item["playback"])
        training = fit.worst(item["training"])
        arcs.append({
            "cell": cell, "state": state_key, "input_edge": "rise" if input_rising else "fall",
            "output_edge": "rise" if runs[key]["rising_output"] else "fall", "netlist": netlist,
            "g": effort.g, "g_stderr": effort.g_stderr, "p": effort.p, "p_stderr": effort.p_stderr, "r2": effort.r2,
            "estimator": effort.estimator,
            "training": {str(h): runs[key]["delay"][h] for h in TRAINING_H},
            "playback": [{"h": point.h, "predicted": point.predicted, "measured": point.measured,
                          "error_pct": point.error_pct, "error_s": point.error_s, "ok": point.ok}
                         for point in item["playback"]],
            "worst_playback_pct": worst.error_pct, "worst_playback_ps": worst.error_s * 1e12,
            "worst_training_pct": training.error_pct, "worst_training_ps": training.error_s * 1e12,
        })
    return arcs


def left_out_entries(fits, runs, netlist):
    """The fits that miss at a training or playback point, each with its worst point."""
    entries = []
    for key, item in fits.items():
        if item["holds"]:
            continue
        cell, state_key, input_rising = key[:3]
        effort = item["fit"]
        worst = fit.worst(item["training"] + item["playback"])
        entries.append({
            "cell": cell, "state": state_key, "input_edge": "rise" if input_rising else "fall",
            "output_edge": "rise" if runs[key]["rising_output"] else "fall", "netlist": netlist,
            "slew": key[3] if len(key) > 3 else None, "g": effort.g, "p": effort.p, "estimator": effort.estimator,
            "training": {str(h): runs[key]["delay"][h] for h in TRAINING_H},
            "worst_h": worst.h, "worst_at": "training" if worst.h in TRAINING_H else "playback",
            "worst_pct": worst.error_pct, "worst_ps": worst.error_s * 1e12,
        })
    return entries


def slew_entries(fits, runs):
    entries = []
    for key, item in fits.items():
        if not item["holds"]:
            continue
        cell, state_key, input_rising, slew = key
        effort = item["fit"]
        entries.append({"cell": cell, "state": state_key, "input_edge": "rise" if input_rising else "fall",
                        "output_edge": "rise" if runs[key]["rising_output"] else "fall", "slew": slew,
                        "g": effort.g, "g_stderr": effort.g_stderr, "p": effort.p, "p_stderr": effort.p_stderr,
                        "r2": effort.r2, "estimator": effort.estimator})
    return entries


def holding(fits):
    return {key: item for key, item in fits.items() if item["holds"]}


def build(kit, build_dir, cells, corner="tt_025C_1v80", jobs=1, committed_flops=None):
    started = time.time()
    runner = Characteriser(kit, build_dir, cells, corner, jobs)
    try:
        if UNIT_INVERTER not in runner.cell_names:
            raise CharacteriseError(f"{UNIT_INVERTER} sets tau and the FO4 slew and must be built")
        cells = runner.cell_names
        capacitance, fo4_slew, history, runs, tau, tau_edges, tau_stderr = runner.effort_basis(cells)
        fits = runner.fits(runs, tau)
        # a fit left out of the effort results has no copies to meet
        fanout_checks = runner.fanout(cells, capacitance, fo4_slew, holding(fits), tau)
        history_entries = runner.history(cells, capacitance, fo4_slew)
        flop_history = runner.flop_history(cells, capacitance, fo4_slew)

        # PLAIN NETLISTS, SAME FO4 SLEW AND TAU
        plain_capacitance = runner.pin_capacitance(cells, fo4_slew, runner.settled_capacitance(cells, "plain"), "plain")
        plain_runs = runner.effort(cells, plain_capacitance, [fo4_slew], "plain")
        plain_fits = runner.fits(plain_runs, tau)

        # EFFORT AGAINST INPUT SLEW
        slews = table.geometric(SLEW_MIN, runner.max_transition, GRID_POINTS)
        slew_runs = runner.effort(cells, capacitance, slews, h_values=TRAINING_H, by_slew=True)
        slew_fits = runner.fits(slew_runs, tau, playback=False)

        log("off-state capacitance")
        off_caps = runner.off_capacitance(cells)
        log("max capacitance")
        max_caps = runner.max_capacitance(cells)
        log("leakage")
        leakage = runner.leakage(cells)
        log("tables")
        grids = runner.tables(cells, max_caps, leakage, off_caps)
        flops = {}
        if any(runner.specs[cell].ff for cell in cells):
            log("flip-flop constraints")
            kit_text = Path(runner.kit.liberty(runner.corner.name)).read_text()
            try:
                flops = sequential.characterise(runner, cells, capacitance, grids, leakage, kit_text,
                                                committed_flops)
            except sequential.SequentialError as error:
                raise CharacteriseError(str(error)) from None
        records = [runner.cell_record(cell, capacitance, max_caps, grids, leakage, off_caps, flops.get(cell))
                   for cell in cells]
        summary = {
            "cells": list(cells), "tau": tau, "tau_edges": tau_edges, "tau_stderr": tau_stderr, "fo4_slew": fo4_slew,
            "fo4_history": history,
            "capacitance": capacitance, "plain_capacitance": plain_capacitance,
            "off_capacitance": {cell: {pin: item for (owner, pin), item in off_caps.items() if owner == cell}
                                for cell in dict.fromkeys(cell for cell, _ in off_caps)},
            "flops": {cell: {key: value for key, value in item.items() if key != "pin_power"}
                      for cell, item in flops.items()},
            "arcs": arc_entries(fits, runs, "extracted") + arc_entries(plain_fits, plain_runs, "plain"),
            "effort_left_out": (left_out_entries(fits, runs, "extracted") + left_out_entries(plain_fits, plain_runs, "plain")
                                + left_out_entries(slew_fits, slew_runs, "extracted")),
            "fanout": fanout_checks, "history": history_entries, "flop_history": flop_history,
            "slew_gaps": [gap for record in records for gap in record["slew_gaps"]], "per_slew": slew_entries(slew_fits, slew_runs),
            "bound": {"pct": BOUND_PCT, "ps": BOUND_PS},
            "stats": {"model_loads": runner.pool.loads, "transients": runner.pool.transients,
                      "cache_hits": runner.cache.hits, "solve_seconds": runner.pool.solve_seconds,
                      "seconds": time.time() - started, "jobs": jobs, "profile": runner.pool.profile_rows()},
        }
        for record in records:
            replace_text(runner.out / f"{record['cell']}.json", json.dumps(record, indent=1))
        replace_text(runner.out / "effort.json", json.dumps(summary, indent=1, default=_plain))
        return records, summary, runner.header, runner.corner
    finally:
        runner.close()


def _plain(value):
    if hasattr(value, "__dataclass_fields__"):
        return asdict(value)
    raise TypeError(f"cannot write {type(value).__name__}")
