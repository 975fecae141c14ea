import itertools
import json
import math
import sys
import time
from dataclasses import asdict
from pathlib import Path

from . import bench, fit, logic, table
from .bench import Corner, Point, Session
from .cache import Cache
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
HISTORY_LIMIT_PCT = 5.0  # beyond this spread one NLDM table per state cannot hold both histories
HISTORY_GAP_NS = bench.HISTORY_GAP * 1e9
CENTRE_PCT = 2.5
CENTRE_PS = 1.0
BOUND_PCT = 5.0
BOUND_PS = 2.0
FO4_COPIES = 4
EDGES = (True, False)  # input rising, input falling
SETTLED_SLEW = 30e-12
SLOPE_GUESS = 20e3  # output slew per load (s/F) used to size windows before max_capacitance is known


class CharacteriseError(RuntimeError):
    pass


def log(text):
    print(text, file=sys.stderr, flush=True)


class Characteriser:
    def __init__(self, kit, build_dir, cells, corner="tt_025C_1v80", jobs=1, progress=True):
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
        self.cache = Cache(self.build / "cache")
        self.pool = Pool(jobs, self.build / "run", self.cache, self.environment, self.thresholds, progress)
        self.out = self.build / "char" / self.corner.name
        self.out.mkdir(parents=True, exist_ok=True)
        self.netlists = {}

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
        """The general bench of a cell, or the fanout bench where its output drives copies of its pin."""
        spec = self.specs[cell]
        outputs = tuple(spec.outputs)
        if template == "fanout":
            if output not in spec.outputs:
                raise CharacteriseError(f"{cell}: the fanout bench needs one of its outputs, got {output!r}")
            outputs = (output,)
        return Session(template, cell, kind, self.corner, self.netlist(cell, kind), str(self.kit.models),
                       tuple(self.kit.ports(cell)), tuple(spec.inputs), outputs, pin, copies, tuple(copy_side),
                       copy_output)

    # POINTS
    def window(self, ramp, load, slope):
        return 2 * ramp + 300e-12 + 3 * slope * load

    def arc_point(self, session, state, slew, load, slope, label, input_rising, history=False):
        """One edge of the related pin, from the DC operating point of the state before it."""
        ramp = slew / 0.6
        window = self.window(ramp, load, slope)
        values, analysis, edges = bench.drive_values(session, state.related_pin, ramp, window, dict(state.side),
                                                     self.corner.vdd, input_rising, history, slope * load)
        outputs = list(session.outputs)
        for pin in outputs:
            values[bench.load_param(pin)] = load if pin == state.pin else bench.IDLE_LOAD
        edge = "rise" if input_rising else "fall"
        measure = {"related": state.related_pin, "outputs": outputs, "edges": edges, "window": window,
                   "ramp": ramp, "label": f"{label} {edge}"}
        if history:
            measure["history"] = True
        return Point(session, values, analysis, measure)

    def edge_points(self, session, state, slew, load, slope, label, history=False):
        """The rising and the falling edge of one state, each a transient of its own."""
        return [self.arc_point(session, state, slew, load, slope, label, rising, history) for rising in EDGES]

    def edge_result(self, figures, state, input_rising):
        edge = figures["edges"][0]
        result = edge[state.pin]
        if "off_rail" in result:
            return edge, result
        if not result["switched"]:
            raise CharacteriseError(f"{state.cell} {state.key}: output did not switch on the "
                                    f"{'rising' if input_rising else 'falling'} input edge")
        return edge, result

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
            session = self.session(cell, kind)
            for state in logic.arc_states(self.specs[cell]):
                points += self.edge_points(session, state, slew, load(cell, state), SLOPE_GUESS, f"pin cap {state.key}")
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
            session = self.session(cell)
            for state in logic.arc_states(self.specs[cell]):
                jobs.append({"cell": cell, "state": state, "session": session, "loads": [40e-15, 160e-15], "slews": []})
        for load_index in range(2):
            points = []
            for job in jobs:
                points += self.edge_points(job["session"], job["state"], SLEW_MIN, job["loads"][load_index],
                                           SLOPE_GUESS, f"max cap {job['state'].key}")
            results = self.pool.run(points, "max capacitance")
            for index, job in enumerate(jobs):
                job["slews"].append(self.worst_slew(results[2 * index:2 * index + 2], job["state"]))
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
                                           f"max cap {job['state'].key}")
            results = self.pool.run(points, "max capacitance")
            for index, job in enumerate(open_jobs):
                job["slews"].append(self.worst_slew(results[2 * index:2 * index + 2], job["state"]))
        for job in jobs:
            if abs(job["slews"][-1] - self.max_transition) > 0.01 * self.max_transition:
                raise CharacteriseError(f"{job['cell']} {job['state'].key}: max capacitance search did not converge "
                                        f"(loads {job['loads']}, slews {job['slews']})")
        return least_load((job["cell"], job["state"].pin, job["loads"][-1]) for job in jobs)

    def worst_slew(self, pair, state):
        return max(self.edge_result(figures, state, rising)[1]["slew"] for figures, rising in zip(pair, EDGES))

    # STAGE: TABLES
    def grid_points(self, cell, index_1, index_2, slope, label):
        session = self.session(cell)
        points, owners = [], []
        for state in logic.arc_states(self.specs[cell]):
            for i, slew in enumerate(index_1):
                for j, load in enumerate(index_2):
                    points += self.edge_points(session, state, slew, load, slope, f"{label} {state.key} {i},{j}")
                    owners += [(state.key, i, j, rising) for rising in EDGES]
        return points, owners

    def tables(self, cells, max_caps, leakage):
        records = {}
        for cell in cells:
            outputs = self.specs[cell].outputs
            load_max = min(max_caps[(cell, pin)] for pin in outputs)
            index_1 = table.geometric(SLEW_MIN, self.max_transition, GRID_POINTS)
            index_2 = table.geometric(LOAD_MIN, load_max, GRID_POINTS)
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
                cell_points, cell_owners = self.grid_points(cell, rows, columns, record["slope"], phase)
                points += cell_points
                owners += [(cell, *owner) for owner in cell_owners]
            results = self.pool.run(points, f"tables, {phase}")
            for (cell, key, i, j, rising), figures in zip(owners, results):
                records[cell].setdefault(phase, {}).setdefault(key, {})[(i, j, rising)] = figures
            if phase == "centres":
                for cell in cells:
                    self.refine(cell, records[cell])
        return records

    def table_values(self, cell, state, grid, rows, columns):
        """cell_rise, rise_transition, cell_fall, fall_transition and energies of one state on a grid."""
        tables = {name: [[None] * len(columns) for _ in rows] for name in
                  ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_energy", "fall_energy")}
        tables["attempts"] = {}
        for (i, j, input_rising), figures in grid[state.key].items():
            edge, result = self.edge_result(figures, state, input_rising)
            edge_name = "rise" if result["rising"] else "fall"
            tables[f"cell_{edge_name}"][i][j] = result["delay"] * 1e9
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
        for state in logic.arc_states(self.specs[cell]):
            grid = self.table_values(cell, state, record["grid"], rows, columns)
            centre = self.table_values(cell, state, record["centres"], centre_rows, centre_columns)
            for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                for i, j, error in table.misses(rows, columns, grid[name], centre[name], CENTRE_PCT, CENTRE_PS):
                    missed.append((i, j, error))
                    worst = max(worst, abs(error))
        record["final_1"], record["final_2"] = table.insert_points(rows, columns, missed)
        record["centre_misses"] = len(missed)
        log(f"  {cell}: {len(missed)} centre misses, grid {len(record['final_1'])} x {len(record['final_2'])}")

    # STAGE: LEAKAGE
    def leakage(self, cells):
        points, owners = [], []
        for cell in cells:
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

    # STAGE: EFFORT
    def effort_cin(self, cell, state, input_rising, capacitance):
        """Cin of h = Cout/Cin: the related pin's capacitance for the input edge."""
        return capacitance[cell][state.related_pin]["rise" if input_rising else "fall"]

    def effort(self, cells, capacitance, slews, kind="extracted", h_values=TRAINING_H + PLAYBACK_H, by_slew=False):
        """Delay against h for every arc state and input edge, at each input slew given.

        Runs are keyed by (cell, state, input rising), with the slew added when by_slew is set."""
        points, owners = [], []
        for cell in cells:
            session = self.session(cell, kind)
            for state in logic.arc_states(self.specs[cell]):
                for input_rising in (True, False):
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
        fits = {}
        for key, item in runs.items():
            h = list(TRAINING_H)
            delay = [item["delay"][value] for value in TRAINING_H]
            effort = fit.fit_effort(h, delay, tau)
            points = []
            if playback:
                points = fit.playback(effort, list(PLAYBACK_H), [item["delay"][value] for value in PLAYBACK_H],
                                      BOUND_PCT, BOUND_PS)
            fits[key] = {"fit": effort, "playback": points}
        return fits

    def tau(self, runs):
        slopes = {}
        for (cell, key, input_rising), item in runs.items():
            if cell != UNIT_INVERTER:
                continue
            slope, intercept, error = fit.fit_tau(list(TRAINING_H), [item["delay"][h] for h in TRAINING_H])
            slopes["rise" if item["rising_output"] else "fall"] = slope
        if set(slopes) != {"rise", "fall"}:
            raise CharacteriseError(f"tau needs both output edges of {UNIT_INVERTER}, got {sorted(slopes)}")
        return (slopes["rise"] + slopes["fall"]) / 2, slopes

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
        tau, tau_edges = self.tau(runs)
        return capacitance, fo4_slew, history, runs, tau, tau_edges

    # STAGE: FANOUT COPIES
    def fanout(self, cells, capacitance, fo4_slew, fits, tau, only_pin=None):
        points, owners = [], []
        for cell in cells:
            states = logic.arc_states(self.specs[cell])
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
                        for point, input_rising in zip(self.edge_points(session, state, fo4_slew, copies * 4e-15,
                                                                        SLOPE_GUESS, f"fanout {state.key} N={copies}"),
                                                       EDGES):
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

    # RECORDS
    def cell_record(self, cell, capacitance, max_caps, grids, leakage):
        spec = self.specs[cell]
        record = grids[cell]
        rows, columns = record["final_1"], record["final_2"]
        grid = record["inserted"]
        pins = {}
        for pin in spec.inputs:
            item = capacitance[cell][pin]
            pins[pin] = {"direction": "input", "rise_capacitance": item["rise"] * 1e12,
                         "fall_capacitance": item["fall"] * 1e12}
        for pin in spec.outputs:
            pins[pin] = {"direction": "output", "function": logic.liberty_function(spec.outputs[pin], spec.inputs),
                         "max_capacitance": max_caps[(cell, pin)] * 1e12, "max_transition": self.max_transition * 1e9}
        leak = {item["when"]: item["value"] for item in leakage[cell]}
        mean_leakage = sum(leak.values()) / len(leak)
        states = logic.arc_states(spec)
        senses = logic.pin_sense(states)
        timing, power = [], []
        by_sense = {}
        window_energy = {}
        for state in states:
            values = self.table_values(cell, state, grid, rows, columns)
            group = {"pin": state.pin, "related_pin": state.related_pin, "timing_sense": state.sense,
                     "timing_type": "combinational", "when": state.when, "sdf_cond": state.sdf_cond}
            timing.append({**group, **{name: values[name] for name in
                                      ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}})
            # INTERNAL ENERGY, LESS LEAKAGE OVER THE EDGE AND THE LOAD'S CV2 WHERE THE SUPPLY CHARGES IT
            leak = {edge: [[mean_leakage * 1e-9 * self.edge_duration(rows[i], columns[j], record["slope"],
                                                                     values["attempts"][(i, j, edge)])
                            for j in range(len(columns))] for i in range(len(rows))] for edge in ("rise", "fall")}
            rise_power = [[(values["rise_energy"][i][j] - leak["rise"][i][j] - columns[j] * self.corner.vdd ** 2) * 1e12
                           for j in range(len(columns))] for i in range(len(rows))]
            fall_power = [[(values["fall_energy"][i][j] - leak["fall"][i][j]) * 1e12
                           for j in range(len(columns))] for i in range(len(rows))]
            power.append({"pin": state.pin, "related_pin": state.related_pin, "when": state.when,
                          "rise_power": rise_power, "fall_power": fall_power})
            by_sense.setdefault((state.pin, state.related_pin, state.sense), []).append(timing[-1])

        # GROUPS WITHOUT WHEN, SLOWEST STATE AT EVERY POINT
        plain, gaps = [], []
        for (pin, related_pin, sense), groups in by_sense.items():
            if len(groups) == 1 and groups[0]["when"] is None:
                continue
            merged = {"pin": pin, "related_pin": related_pin, "timing_sense": sense, "timing_type": "combinational",
                      "when": None, "sdf_cond": None}
            for delay, slew in (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition")):
                merged[delay], merged[slew] = slowest(groups, delay, slew)
                below, (i, j) = slew_below_others(groups, merged[slew], slew)
                gaps.append({"cell": cell, "pin": pin, "related_pin": related_pin, "sense": sense, "table": slew,
                             "below_pct": below, "slew": rows[i], "load": columns[j]})
            plain.append(merged)
        return {
            "cell": cell, "area": self.kit.area(cell), "index_1": [value * 1e9 for value in rows],
            "index_2": [value * 1e12 for value in columns], "pins": pins, "timing": plain + timing,
            "internal_power": power, "leakage": leakage[cell], "cell_leakage_power": mean_leakage,
            "senses": {f"{key[0]}>{key[1]}": sense for key, sense in senses.items()},
            "centre_misses": record["centre_misses"], "slew_gaps": gaps,
        }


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
    arcs = []
    for key, item in fits.items():
        cell, state_key, input_rising = key
        effort = item["fit"]
        worst = fit.worst(item["playback"])
        arcs.append({
            "cell": cell, "state": state_key, "input_edge": "rise" if input_rising else "fall",
            "output_edge": "rise" if runs[key]["rising_output"] else "fall", "netlist": netlist,
            "g": effort.g, "g_stderr": effort.g_stderr, "p": effort.p, "p_stderr": effort.p_stderr, "r2": effort.r2,
            "training": {str(h): runs[key]["delay"][h] for h in TRAINING_H},
            "playback": [{"h": point.h, "predicted": point.predicted, "measured": point.measured,
                          "error_pct": point.error_pct, "error_s": point.error_s, "ok": point.ok}
                         for point in item["playback"]],
            "worst_playback_pct": worst.error_pct, "worst_playback_ps": worst.error_s * 1e12,
        })
    return arcs


def slew_entries(fits, runs):
    entries = []
    for key, item in fits.items():
        cell, state_key, input_rising, slew = key
        effort = item["fit"]
        entries.append({"cell": cell, "state": state_key, "input_edge": "rise" if input_rising else "fall",
                        "output_edge": "rise" if runs[key]["rising_output"] else "fall", "slew": slew,
                        "g": effort.g, "g_stderr": effort.g_stderr, "p": effort.p, "p_stderr": effort.p_stderr,
                        "r2": effort.r2})
    return entries


def build(kit, build_dir, cells, corner="tt_025C_1v80", jobs=1):
    started = time.time()
    runner = Characteriser(kit, build_dir, cells, corner, jobs)
    try:
        if UNIT_INVERTER not in runner.cell_names:
            raise CharacteriseError(f"{UNIT_INVERTER} sets tau and the FO4 slew and must be built")
        cells = runner.cell_names
        capacitance, fo4_slew, history, runs, tau, tau_edges = runner.effort_basis(cells)
        fits = runner.fits(runs, tau)
        fanout_checks = runner.fanout(cells, capacitance, fo4_slew, fits, tau)
        history_entries = runner.history(cells, capacitance, fo4_slew)

        # PLAIN NETLISTS, SAME FO4 SLEW AND TAU
        plain_capacitance = runner.pin_capacitance(cells, fo4_slew, runner.settled_capacitance(cells, "plain"), "plain")
        plain_runs = runner.effort(cells, plain_capacitance, [fo4_slew], "plain")
        plain_fits = runner.fits(plain_runs, tau)

        # EFFORT AGAINST INPUT SLEW
        slews = table.geometric(SLEW_MIN, runner.max_transition, GRID_POINTS)
        slew_runs = runner.effort(cells, capacitance, slews, h_values=TRAINING_H, by_slew=True)
        slew_fits = runner.fits(slew_runs, tau, playback=False)

        log("max capacitance")
        max_caps = runner.max_capacitance(cells)
        log("leakage")
        leakage = runner.leakage(cells)
        log("tables")
        grids = runner.tables(cells, max_caps, leakage)
        records = [runner.cell_record(cell, capacitance, max_caps, grids, leakage) for cell in cells]
        summary = {
            "cells": list(cells), "tau": tau, "tau_edges": tau_edges, "fo4_slew": fo4_slew, "fo4_history": history,
            "capacitance": capacitance, "plain_capacitance": plain_capacitance,
            "arcs": arc_entries(fits, runs, "extracted") + arc_entries(plain_fits, plain_runs, "plain"),
            "fanout": fanout_checks, "history": history_entries,
            "slew_gaps": [gap for record in records for gap in record["slew_gaps"]], "per_slew": slew_entries(slew_fits, slew_runs),
            "bound": {"pct": BOUND_PCT, "ps": BOUND_PS},
            "stats": {"model_loads": runner.pool.loads, "transients": runner.pool.transients,
                      "cache_hits": runner.cache.hits, "solve_seconds": runner.pool.solve_seconds,
                      "seconds": time.time() - started, "jobs": jobs},
        }
        for record in records:
            (runner.out / f"{record['cell']}.json").write_text(json.dumps(record, indent=1))
        (runner.out / "effort.json").write_text(json.dumps(summary, indent=1, default=_plain))
        return records, summary, runner.header, runner.corner
    finally:
        runner.close()


def _plain(value):
    if hasattr(value, "__dataclass_fields__"):
        return asdict(value)
    raise TypeError(f"cannot write {type(value).__name__}")
