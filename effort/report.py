import csv
import json
import statistics
from pathlib import Path

from . import assemble, bench, characterise, fit, refine, search, sequential

SIGNOFF_REPORT = Path("build/signoff/effort/report.json")


class ReportError(RuntimeError):
    pass


def read_json(path, what):
    path = Path(path)
    if not path.exists():
        raise ReportError(f"{what} not found: {path}")
    try:
        return json.loads(path.read_text())
    except ValueError as error:
        raise ReportError(f"{what} does not parse: {path}: {error}")


def table(headers, rows):
    widths = [max(len(str(item)) for item in column) for column in zip(headers, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(item).ljust(width) for item, width in zip(headers, widths)), rule]
    lines += ["  ".join(str(item).ljust(width) for item, width in zip(row, widths)) for row in rows]
    lines.append(rule)
    return "\n".join(lines)


def left(level):
    """Where a history run's output stood when the later edge started."""
    return "not left" if level is None else f"{level:.2f} V"


def short(cell):
    return cell.replace("sky130_fd_sc_hd__", "")


def kit_medians(build, corner):
    """Median error against the kit's tables per cell and table kind, from signoff's reference output."""
    path = Path(build) / "signoff" / "effort" / "models" / f"reference.{corner}.csv"
    if not path.exists():
        raise ReportError(f"signoff's reference output not found: {path} (run signoff first)")
    groups = {}
    with path.open() as handle:
        reader = csv.DictReader(handle)
        missing = {"cell", "table", "own_ps", "kit_ps"} - set(reader.fieldnames or ())
        if missing:
            raise ReportError(f"{path}: columns {sorted(missing)} missing")
        for row in reader:
            own, kit = float(row["own_ps"]), float(row["kit_ps"])
            if kit <= 0:
                continue
            groups.setdefault((row["cell"], row["table"]), []).append(100 * (own - kit) / kit)
            groups.setdefault((row["cell"], "all tables"), []).append(100 * (own - kit) / kit)
    medians = {}
    for key, errors in sorted(groups.items()):
        medians[key] = (statistics.median(abs(error) for error in errors), statistics.median(errors), len(errors))
    return medians, path


def three_state_against_kit(build, corner, off, kit_liberty):
    """Median error of each three-state cell against the kit at equal index and at equal external load."""
    from . import kitload, liberty
    path = assemble.library_path(build / "lib", corner)
    written = {cell["cell"]: cell for cell in liberty.read_back(path)}
    text = Path(kit_liberty).read_text()
    rows = []
    for cell, pins in off.items():
        if cell not in written:
            raise ReportError(f"{cell} has an off-state capacitance but is not in {path}")
        record = written[cell]
        for pin in pins:
            ours = {}
            for arc in record["timing"]:
                if arc["pin"] == pin and arc["when"] is None and arc["timing_type"] != "three_state_disable":
                    ours[(arc["related_pin"], arc["timing_type"])] = {
                        name: {"index_1": record["index_1"], "index_2": record["index_2"], "values": arc[name]}
                        for name in kitload.TABLES if name in arc}
            kit_capacitance, kit = kitload.read_cell(text, cell, pin)
            kit = {key: tables for key, tables in kit.items() if key[1] != "three_state_disable"}
            capacitance = {"rise": record["pins"][pin]["rise_capacitance"],
                           "fall": record["pins"][pin]["fall_capacitance"]}
            index = kitload.errors(ours, kit, capacitance, kit_capacitance, "index")
            load = kitload.errors(ours, kit, capacitance, kit_capacitance, "load")
            for name in kitload.TABLES:
                at_index = [item for item in index if item[1] == name]
                at_load = [item for item in load if item[1] == name]
                if at_index:
                    rows.append([short(cell), pin, name, f"{kitload.median(at_index):.2f}",
                                 f"{kitload.median(at_load):.2f}", str(len(at_load))])
            rows.append([short(cell), pin, "all tables", f"{kitload.median(index):.2f}", f"{kitload.median(load):.2f}",
                         str(len(load))])
            note = (f"{short(cell)}'s {pin} is {capacitance['rise'] * 1e3:.3f} fF rising and "
                    f"{capacitance['fall'] * 1e3:.3f} fF falling in our library and {kit_capacitance * 1e3:.3f} fF in "
                    "the kit's")
    return rows, note


SPLIT_H = 4
ESTIMATORS = {fit.WEIGHTED: "weighted", fit.MINIMAX: "minimax"}


def left_out_fits(effort):
    """(cell, state, input edge, netlist) of every fit at the FO4 slew that the build left out."""
    return {(entry["cell"], entry["state"], entry["input_edge"], entry["netlist"])
            for entry in effort.get("effort_left_out", []) if entry["slew"] is None}


def with_error(value, error):
    """A fitted value with its standard error; a minimax fit has none."""
    return f"{value:.3f}" if error is None else f"{value:.3f} ± {error:.3f}"
REFERENCE_FLOP = "sky130_fd_sc_hd__dfxtp_1"  # the plain flop that the scan and enable flops are compared with


def clock_to_q_split(effort, cell):
    """Clock-to-Q at h = SPLIT_H of each clock state of a flip-flop, split into the effort part τ·g·h (g of the
    extraction), the plain parasitic τ·p(plain) and the wiring share τ·(p(extracted) − p(plain)), by state."""
    tau = effort["tau"]
    fits = {}
    for arc in effort["arcs"]:
        if arc["cell"] == cell:
            fits.setdefault(arc["state"], {})[arc["netlist"]] = arc
    if not fits:
        raise ReportError(f"{cell}: no clock-to-Q fit")
    split = {}
    left_out = left_out_fits(effort)
    for state, item in fits.items():
        if set(item) != {"extracted", "plain"}:
            missing = {"extracted", "plain"} - set(item)
            if not all((cell, state, "rise", netlist) in left_out for netlist in missing):
                raise ReportError(f"{cell} {state}: fits of both netlists are needed, got {sorted(item)}")
            continue
        extracted, plain = item["extracted"], item["plain"]
        parts = {"effort": tau * extracted["g"] * SPLIT_H, "parasitic": tau * plain["p"],
                 "wiring": tau * (extracted["p"] - plain["p"])}
        split[state] = {"edge": extracted["output_edge"], "whole": sum(parts.values()), **parts,
                        "playback_extracted": extracted["worst_playback_pct"],
                        "playback_plain": plain["worst_playback_pct"]}
    return split


def output_of(state):
    """The output pin of a state key such as CLK>Q_N:D=0."""
    return state.split(">", 1)[1].split(":", 1)[0]


def by_edge(split, cell):
    """The slowest state of each output and edge, as (pin, edge): state name and split. A flop whose states give
    one output edge each (dfxtp_1) has one state per key; a scan flop has one per data level and select level."""
    found = {}
    for state, item in split.items():
        key = (output_of(state), item["edge"])
        if key not in found or item["whole"] > found[key][1]["whole"]:
            found[key] = (state, item)
    if not found:
        raise ReportError(f"{cell}: no clock-to-Q state")
    return found


def difference_section(effort, cells, reference):
    """Each flop's slowest clock-to-Q state per output edge against the reference flop's Q edge of the same
    direction, at h = SPLIT_H, split into its parts."""
    theirs = by_edge(clock_to_q_split(effort, reference), reference)
    rows = []
    for cell in cells:
        if cell == reference:
            continue
        for (pin, edge), (state, item) in by_edge(clock_to_q_split(effort, cell), cell).items():
            if ("Q", edge) not in theirs:
                raise ReportError(f"{reference} has no clock-to-Q for Q's {edge} edge")
            other = theirs[("Q", edge)][1]
            rows.append([short(cell), pin, edge, state.split(":", 1)[1]]
                        + [f"{(item[part] - other[part]) * 1e12:+.2f}" for part in ("whole", "effort", "parasitic",
                                                                                   "wiring")]
                        + [f"{100 * (item['whole'] / other['whole'] - 1):+.1f}"])
    if not rows:
        return []
    heading = f"Flip-flops against {short(reference)}"
    return [heading, "-" * len(heading), "",
            f"Clock-to-Q at h = {SPLIT_H} of each flop's slowest state for each output edge, less {short(reference)}'s "
            "Q edge of the same direction, in ps, each h taken against the cell's own C(CLK, rise), and the whole as "
            "a share of the reference's. Each flop's section lists every state.", "",
            table(["cell", "output", "edge", "state", "whole", "effort", "plain parasitic", "wiring", "whole (%)"],
                  rows), ""]


def flop_history_section(effort):
    """Per flop, output and edge, the largest spread of clock-to-Q after a clock edge that loaded the opposite level
    against the same edge from the DC state."""
    entries = effort.get("flop_history")
    if not entries:
        raise ReportError("the figures file has no flop_history section")
    largest = {}
    for entry in entries:
        if entry["delay_spread_pct"] is None:
            raise ReportError(f"{entry['cell']} {entry['state']} at {entry['place']}: no spread after the pulse")
        key = (entry["cell"], output_of(entry["state"]), entry["output_edge"])
        if key not in largest or abs(entry["delay_spread_pct"]) > abs(largest[key]["delay_spread_pct"]):
            largest[key] = entry
    rows = [[short(cell), pin, edge, entry["state"].split(":", 1)[1], entry["place"],
             f"{entry['dc_delay'] * 1e12:.2f}", f"{entry['history_delay'] * 1e12:.2f}",
             f"{entry['delay_spread_pct']:+.2f}"] for (cell, pin, edge), entry in largest.items()]
    return ["Clock-to-Q after a clock edge", "-----------------------------", "",
            "Every clock-to-Q table entry starts from the DC operating point of its state. This study runs each clock "
            "state at the places of the history study (the FO4 slew with loads of h = 1 and 8, and the least and "
            "greatest grid transitions at the least load) once from DC and once after a clock pulse of "
            f"{characterise.FLOP_HISTORY_HIGH * 1e9:g} ns that loaded the opposite level, with the data moved "
            f"{characterise.FLOP_HISTORY_LEAD * 1e9:g} ns before the measured edge. The table holds the largest "
            "spread of the delay for each flop, output and edge, positive where the edge after the pulse is slower. "
            "It is reported and gates nothing.", "",
            table(["cell", "output", "edge", "state", "place", "from DC (ps)", "after a pulse (ps)", "spread (%)"],
                  rows), ""]


def flop_section(effort, cell, flop):
    """Clock-to-Q split into effort, plain parasitic and wiring parts at h = 4, and the constraints at the middle of
    their tables."""
    heading = f"Flip-flop {short(cell)}"
    lines = [heading, "-" * len(heading), ""]
    split = clock_to_q_split(effort, cell)
    rows = []
    for state, item in split.items():
        whole = item["whole"]
        rows.append([state, item["edge"], f"{whole * 1e12:.2f}",
                     f"{item['effort'] * 1e12:.2f} ({100 * item['effort'] / whole:.1f}%)",
                     f"{item['parasitic'] * 1e12:.2f} ({100 * item['parasitic'] / whole:.1f}%)",
                     f"{item['wiring'] * 1e12:+.2f} ({100 * item['wiring'] / whole:+.1f}%)",
                     f"{item['playback_extracted']:+.2f}", f"{item['playback_plain']:+.2f}"])
    lines += [f"Clock-to-Q at h = {SPLIT_H} with h = Cout/C(CLK, rise), from the fits on both netlists: the effort part "
              f"τ·g·h (g of the extraction), the parasitic part of the plain netlist τ·p(plain) and the wiring share "
              "τ·(p(extracted) − p(plain)), in ps and as a share of the whole, with the worst playback error of each "
              "fit.", "",
              table(["state", "edge", "whole (ps)", "effort", "plain parasitic", "wiring", "playback ext. (%)",
                     "playback plain (%)"], rows), ""]
    rows = []
    for group in flop["constraints"]:
        middle = len(group["index_1"]) // 2
        for key in ("rise_constraint", "fall_constraint"):
            values = group[key]
            value = values[middle][middle] if "index_2" in group else values[middle]
            at = (f"{group['index_1'][middle] * 1e3:.1f} ps" + (f", {group['index_2'][middle] * 1e3:.1f} ps"
                                                                 if "index_2" in group else ""))
            rows.append([group["pin"], group["timing_type"], group.get("when") or "", key, at, f"{value * 1e3:.2f}"])
    keep = flop.get("keep_fraction")
    keep_text = (f" A keep probe, where Q must keep its value (the constrained edge, met, never moves Q), is violated "
                 f"when Q's largest excursion from its held level passes {100 * keep:g}% of the supply."
                 if keep is not None else "")
    lines += [f"Constraints at the middle of their tables (clock transition, then data transition), each the passing "
              f"end of a search closed to {search.RESOLUTION * 1e12:g} ps. Every setup and hold probe and its "
              f"relaxed run start after a clock pulse ({sequential.HISTORY_HIGH * 1e9:g} ns at the top) that loads Q "
              f"with the data where a clock edge keeps Q. Where the probed levels differ, the data moves to them "
              f"{sequential.DATA_LEAD * 1e9:g} ns before the first edge; otherwise the first edge comes "
              f"{bench.HISTORY_GAP * 1e9:g} ns after the pulse ends. A capture probe is violated when clock-to-Q "
              f"passes its relaxed value by {flop['degrade_pct']:g}% (violation_delay_degrade_pct of the cell's own "
              f"groups in the kit's tt Liberty) or when Q has no edge; a pulse probe, run at the least load and the "
              f"constraint load, when Q does not take the data.{keep_text} Where probes of different side levels share "
              "a table, it holds the largest. Q carries four times CLK's rise capacitance "
              f"({flop['constraint_load'] * 1e15:.2f} fF).", "",
              table(["pin", "group", "when", "table", "at", "value (ps)"], rows), ""]
    lines += grid_lines(cell, flop)
    return lines


def grid_lines(cell, flop):
    """The refinement of each constraint grid and the probes that its searches took."""
    for key in ("grids", "searches", "checks"):
        if key not in flop:
            raise ReportError(f"{cell} has no {key} in its flip-flop figures")
    rows = []
    for item in flop["grids"]:
        shape = str(len(item["index_1"])) + (f" by {len(item['index_2'])}" if item["index_2"] is not None else "")
        failed = ", ".join(str(entry["failed"]) for entry in item["rounds"])
        closing = "" if item["closing"] is None else str(item["closing"]["failed"])
        worst = max(item["misses"], key=lambda miss: abs(miss["error_s"]), default=None)
        rows.append([item["group"], shape, failed, closing,
                     "" if worst is None else f"left out: {worst['table']} {worst['error_s'] * 1e12:+.2f} ps "
                                              f"({worst['error_pct']:+.1f}%)"])
    near = sorted(entry["probes"] for entry in flop["searches"] if entry["start"] == "near")
    spans = sorted(entry["probes"] for entry in flop["searches"] if entry["start"] == "span")
    ties = [entry for entry in flop["searches"] if entry["start"] == "check"]
    checks = ", ".join(f"{entry['check']}: {entry['checked']} points, {entry['probes']} probes, {entry['ties']} ties"
                       for entry in flop["checks"])
    return [f"Each table starts from {sequential.CONSTRAINT_POINTS} points per axis and is checked at the midpoint of "
            "every interval along every grid line and at the centre of every cell, with two probes at its "
            f"interpolation less and more half the bound ({sequential.HALF_PCT:g}% or {sequential.HALF_PS:g} ps). A "
            "row or column goes through every point that does not hold, for at most "
            f"{refine.ROUNDS} rounds. The table lists the grid written, the points that failed in each round and in "
            "the closing check, and any table left out with its worst searched error.", "",
            table(["group", "grid", "failed by round", "closing", "left out"], rows), "",
            f"{len(flop['searches'])} searches of grid points: {len(spans)} from the whole span "
            f"({min(spans, default=0)} to {max(spans, default=0)} probes), {len(near)} from the value that the points "
            f"next to them give (median {statistics.median(near) if near else 0:g}, largest {max(near, default=0)} "
            f"probes) and {len(ties)} that settled a tie at a check point that became a grid point. Checks: "
            f"{checks}.", ""]


def write(build, corner, output=None, kit_liberty=None):
    build = Path(build)
    path = assemble.figures_path(build / "lib", corner)
    effort = read_json(path, "figures file")
    output = Path(output or f"doc/results/{corner}.rst")
    for key in ("stats", "tree", "cells"):
        if key not in effort:
            raise ReportError(f"figures file {path} has no {key}")
    stats = effort["stats"]
    lines = [f"Results at {corner}", "=" * (11 + len(corner)), "",
             f"Generated by ``effort report`` from the figures of the full build of tree {effort['tree']} "
             f"(``effort --jobs {stats['jobs']} build``, {stats['transients']} transients simulated, "
             f"{stats['cache_hits']} taken from the cache, {stats['model_loads']} model loads, {stats['seconds']:.0f} s), "
             "and from signoff's reference check of the written library. Do not edit.", ""]

    # UNIT INVERTER
    errors = effort.get("tau_stderr")
    if errors is None:
        raise ReportError(f"figures file {path} has no tau_stderr")
    lines += ["Unit inverter", "-------------", "",
              f"τ is {effort['tau'] * 1e12:.3f} ± {errors['tau'] * 1e12:.3f} ps, the mean of the slopes of inv_1's "
              f"delay against h for a rising output ({effort['tau_edges']['rise'] * 1e12:.3f} ± "
              f"{errors['rise'] * 1e12:.3f} ps) and a falling output ({effort['tau_edges']['fall'] * 1e12:.3f} ± "
              f"{errors['fall'] * 1e12:.3f} ps), each from a fit weighted by the bound like every arc's, so g of inv_1 "
              f"averages 1 over its two edges. The standard errors of g and p below hold for a fixed τ. The FO4 slew "
              f"is {effort['fo4_slew'] * 1e12:.2f} ps, reached in {len(effort['fo4_history'])} iterations.", ""]

    # PIN CAPACITANCE
    rows = []
    for cell, pins in effort["capacitance"].items():
        for pin, item in pins.items():
            rows.append([short(cell), pin, f"{item['rise'] * 1e15:.3f}", f"{item['fall'] * 1e15:.3f}"])
    lines += ["Pin capacitance", "---------------", "",
              "Charge drawn from the driving source from the start of the edge until the pin crosses the input "
              "threshold, over that part of the swing, with the output loaded by four times the pin's settled "
              "capacitance, in the first sensitising state of the pin.", "", table(["cell", "pin", "rise (fF)", "fall (fF)"], rows), ""]

    # OFF-STATE CAPACITANCE
    off = effort.get("off_capacitance")
    if off is None:
        raise ReportError(f"figures file {path} has no off_capacitance section")
    rows = []
    for cell, pins in off.items():
        for pin, item in pins.items():
            states = ", ".join(f"{when} {value['rise'] * 1e15:.3f}/{value['fall'] * 1e15:.3f}"
                               for when, value in item["states"].items())
            rows.append([short(cell), pin, f"{item['rise'] * 1e15:.3f}", f"{item['fall'] * 1e15:.3f}", states])
    if rows:
        lines += ["Three-state outputs with the driver off", "---------------------------------------", "",
                  "Charge of a source that drives the output through a full swing, with the driver off, in every "
                  "input state that turns it off, over the swing. The greatest over the states is written as the "
                  "pin's rise and fall capacitance, and the load index of the cell's tables is the total net "
                  "capacitance: the simulated capacitor is the index less this capacitance for the output's edge.",
                  "", table(["cell", "pin", "rise (fF)", "fall (fF)", "per state, rise/fall (fF)"], rows), ""]

    # EFFORT FITS
    rows = []
    for arc in effort["arcs"]:
        rows.append([short(arc["cell"]), arc["state"], arc["input_edge"], arc["output_edge"],
                     with_error(arc["g"], arc["g_stderr"]), with_error(arc["p"], arc["p_stderr"]),
                     f"{arc['r2']:.5f}", ESTIMATORS[arc["estimator"]], f"{arc['worst_training_pct']:+.2f}",
                     f"{arc['worst_playback_pct']:+.2f}"])
    minimax = sum(1 for arc in effort["arcs"] if arc["estimator"] == fit.MINIMAX)
    lines += ["Effort fits", "-----------", "",
              "d = τ(g·h + p) fitted at h = 1, 2, 3, 4, 6 and 8 with the related pin driven at the FO4 slew, each "
              f"residual weighted by the inverse of its bound ({effort['bound']['pct']:g}% of the delay or "
              f"{effort['bound']['ps']:g} ps, whichever is larger). Where a training point still missed its bound, the "
              "line was fitted again to the least largest residual over its bound (minimax, which has no standard "
              f"errors); {minimax} of the {len(effort['arcs'])} fits written are minimax. Training and playback are "
              "the worst errors of the fit at its own training points and at h = 1.5, 2.5, 5 and 7 against direct "
              "runs, and every fit written holds the bound at all of them.", "",
              table(["cell", "state", "in", "out", "g", "p", "R²", "fit", "training (%)", "playback (%)"], rows), ""]

    # FITS LEFT OUT
    left_out = effort.get("effort_left_out")
    if left_out is None:
        raise ReportError(f"figures file {path} has no effort_left_out section")
    rows = [[short(entry["cell"]), entry["state"], entry["input_edge"], entry["netlist"],
             "FO4" if entry["slew"] is None else f"{entry['slew'] * 1e12:.0f}", ESTIMATORS[entry["estimator"]],
             f"{entry['worst_h']:g} ({entry['worst_at']})", f"{entry['worst_pct']:+.2f}", f"{entry['worst_ps']:+.2f}"]
            for entry in left_out]
    lines += ["Fits left out", "-------------", ""]
    if rows:
        lines += ["These fits miss the bound at a training or playback point. They are left out of the effort "
                  "results, this report, the datasheets, the wiring share and the clock-to-Q split, and each stands "
                  "on the pending list with its error.", "",
                  table(["cell", "state", "in", "netlist", "slew (ps)", "fit", "worst at h", "error (%)",
                         "error (ps)"], rows), ""]
    else:
        lines += ["Every fit holds the bound at all its training and playback points, so none is left out.", ""]

    # EXTRACTED AGAINST PLAIN
    tau = effort["tau"]
    pairs = {}
    for arc in effort["arcs"]:
        pairs.setdefault((arc["cell"], arc["state"], arc["input_edge"]), {})[arc.get("netlist", "extracted")] = arc
    rows = []
    shares = []
    listed = left_out_fits(effort)
    for (cell, state, edge), item in pairs.items():
        if set(item) != {"extracted", "plain"}:
            missing = {"extracted", "plain"} - set(item)
            if not all((cell, state, edge, netlist) in listed for netlist in missing):
                raise ReportError(f"{cell} {state} input {edge}: fits of both netlists are needed, got {sorted(item)}")
            continue
        extracted, plain = item["extracted"], item["plain"]
        share = extracted["p"] - plain["p"]
        shares.append((share * tau, cell, state, edge))
        rows.append([short(cell), state, edge, extracted["output_edge"],
                     with_error(extracted["p"], extracted["p_stderr"]), with_error(plain["p"], plain["p_stderr"]),
                     f"{share:+.3f}", f"{share * tau * 1e12:+.2f}", f"{extracted['g']:.3f}", f"{plain['g']:.3f}",
                     f"{plain['worst_playback_pct']:+.2f}"])
    largest = max(shares)
    lines += ["Extracted against plain netlists", "--------------------------------", "",
              "Every arc state and edge is fitted on our extraction and on the kit's plain netlist, with the same "
              "FO4 slew, τ, training and playback points, and each netlist's own pin capacitance in h. The wiring "
              "share of p is p(extracted) less p(plain), given in units of τ and in ps. The last column is the worst "
              "playback error of the plain fit, which is held to the same bound.", "",
              f"The largest wiring share is {largest[0] * 1e12:+.2f} ps, on {short(largest[1])} {largest[2]} with a "
              f"{largest[3]} input.", "",
              table(["cell", "state", "in", "out", "p extracted", "p plain", "share (τ)", "share (ps)", "g extracted",
                     "g plain", "plain playback (%)"], rows), ""]

    # EFFORT AGAINST INPUT SLEW
    per_slew = effort.get("per_slew")
    if not per_slew:
        raise ReportError("effort results have no per_slew section")
    slews = sorted({entry["slew"] for entry in per_slew})
    first_states = {}
    for entry in per_slew:
        pin = entry["state"].split(">")[0]
        first_states.setdefault((entry["cell"], pin), entry["state"])
    for name, label in (("p", "p"), ("g", "g")):
        rows = []
        for (cell, pin), state in first_states.items():
            for edge in ("rise", "fall"):
                values = {entry["slew"]: entry[name] for entry in per_slew
                          if entry["cell"] == cell and entry["state"] == state and entry["input_edge"] == edge}
                if not values:
                    # an enable state is fitted on its enabling edge only
                    continue
                # a fit left out at one transition leaves its column empty
                rows.append([short(cell), state, edge] + [f"{values[slew]:.2f}" if slew in values else "—"
                                                          for slew in slews])
        heading = f"{label} against input transition"
        lines += [heading, "-" * len(heading), "",
                  "The fit of the first state of each pin repeated at each of the grid's input transitions (ps), "
                  "with the same h values and τ. Every state is in the effort results and in the plot "
                  "effort_against_slew.png.", "",
                  table(["cell", "state", "in"] + [f"{slew * 1e12:.0f}" for slew in slews], rows), ""]

    # FANOUT COPIES
    checks = effort["fanout"]
    worst = max(checks, key=lambda check: abs(check["error_s"]) / max(abs(check["measured"]) * 0.05, 2e-12))
    misses = sum(1 for check in checks if not check["ok"])
    lines += ["Fanout copies", "-------------", "",
              f"{len(checks)} runs of an arc driving 2 or 4 copies of its own related pin, each compared with the fit "
              f"at h = N·C(pin, output edge)/C(pin, input edge). {misses} miss the bound of "
              f"{effort['bound']['pct']:g}% or {effort['bound']['ps']:g} ps. The worst is {short(worst['cell'])} "
              f"{worst['state']} with N = {worst['copies']}: fit {worst['predicted'] * 1e12:.2f} ps against "
              f"{worst['measured'] * 1e12:.2f} ps ({worst['error_pct']:+.2f}%).", ""]

    # FLIP-FLOPS
    flops = effort.get("flops")
    if flops is None:
        raise ReportError(f"figures file {path} has no flops section")
    for cell, flop in flops.items():
        lines += flop_section(effort, cell, flop)
    if REFERENCE_FLOP in flops:
        lines += difference_section(effort, list(flops), REFERENCE_FLOP)
    if flops:
        lines += flop_history_section(effort)

    # HISTORY STUDY
    history = effort.get("history")
    if not history:
        raise ReportError(f"figures file {path} has no history section")
    largest = characterise.largest_spread(history)
    rows = []
    for (cell, state), (entry, figure, value) in largest.items():
        rows.append([short(cell), state, figure, entry["input_edge"], entry["place"],
                     f"{entry[f'dc_{figure}'] * 1e12:.2f}", f"{entry[f'history_{figure}'] * 1e12:.2f}", f"{value:+.2f}"])
    beyond = [f"{short(cell)} {state}" for (cell, state), (_, _, value) in largest.items()
              if abs(value) > characterise.HISTORY_LIMIT_PCT]
    per_cell = {}
    for (cell, state), (entry, figure, value) in largest.items():
        if cell not in per_cell or abs(value) > abs(per_cell[cell][0]):
            per_cell[cell] = (value, state, figure)
    lines += ["History study", "-------------", "",
              "Every table entry is measured on an edge that starts from the DC operating point of its input state. "
              "This study runs every arc state and input edge at four places (the FO4 slew with loads of h = 1 and 8, "
              "and the least and greatest grid transitions at the least load) once from DC and once "
              f"{characterise.HISTORY_GAP_NS:g} ns after the end of the opposite edge of the related pin, and gives the "
              "spread of the later edge's delay and slew against the DC figure. It is reported and gates nothing. "
              "The table holds the largest spread of each arc state, positive where the later edge is slower, and "
              "the histogram history_tt_025C_1v80.png holds every spread.", ""]
    if beyond:
        lines += [f"The spread passes {characterise.HISTORY_LIMIT_PCT:g}% in {len(beyond)} states: "
                  f"{', '.join(beyond)}. A single NLDM table per state cannot hold both histories within the arcs "
                  "bound, and ours holds the DC one, so an edge that follows the opposite one within "
                  f"{characterise.HISTORY_GAP_NS:g} ns can differ from the table by the spread given.", ""]
    else:
        lines += [f"No state's spread passes {characterise.HISTORY_LIMIT_PCT:g}%.", ""]
    unfinished = [entry for entry in history if entry["delay_spread_pct"] is None]
    if unfinished:
        lines += [f"At {len(unfinished)} places the output had not come within 2% of its rail when the later edge "
                  "started, or had not left the rail where that edge ends (not left), so that edge has no full swing and no spread is taken: " + ", ".join(
                      f"{short(entry['cell'])} {entry['state']} {entry['input_edge']} input at {entry['place']} "
                      f"({left(entry['off_rail_v'])})" for entry in unfinished) + ".", ""]
    lines += ["Largest spread per cell: " + ", ".join(
        f"{short(cell)} {value:+.2f}% ({state}, {figure})" for cell, (value, state, figure) in per_cell.items()) + ".",
        "", table(["cell", "state", "figure", "in", "place", "DC (ps)", "after opposite (ps)", "spread (%)"], rows), ""]

    # GROUPS WITHOUT WHEN
    gaps = effort.get("slew_gaps")
    if gaps is None:
        raise ReportError(f"figures file {path} has no slew_gaps section")
    rows = [[short(gap["cell"]), f"{gap['related_pin']}>{gap['pin']}", gap["sense"], gap["table"],
             f"{gap['below_pct']:.1f}", f"{gap['slew'] * 1e12:.1f}", f"{gap['load'] * 1e15:.2f}"]
            for gap in gaps if gap["below_pct"] > 0]
    lines += ["Groups without when", "-------------------", "",
              "At each table point, the delay and the slew of a group without ``when`` come from the state with the "
              "slowest delay there. Where another state has the larger slew, the group's slew lies below it by the "
              "share given, at the largest such point.", ""]
    lines += [table(["cell", "arc", "sense", "table", "below (%)", "transition (ps)", "load (fF)"], rows)
              if rows else "No group's slew lies below another state's.", ""]

    # KIT MEDIAN
    medians, path = kit_medians(build, corner)
    signoff = read_json(build / "signoff" / "effort" / "report.json", "signoff report")
    figure = f"kit_median_error_{corner}_extracted_pct"
    library_median = signoff.get("figures", {}).get(figure)
    if not isinstance(library_median, (int, float)):
        raise ReportError(f"signoff report has no figure {figure}")
    lines += ["Median error against the kit", "----------------------------", "",
              f"signoff's reference check gives a median error of {library_median:.2f}% for the whole library "
              f"against the kit's tt tables (limit 10%).", ""]
    rows = [[short(cell), kind, f"{median:.2f}", f"{signed:+.2f}", str(count)]
            for (cell, kind), (median, signed, count) in medians.items()]
    lines += [f"Computed from signoff's {path.name}, which holds each entry of our delay and slew tables beside "
              "the kit's value at the same point. A positive signed median means our tables are slower than the "
              "kit's.", "",
              table(["cell", "table", "median |error| (%)", "signed median (%)", "points"], rows), ""]
    # THREE-STATE OUTPUTS AGAINST THE KIT AT EQUAL EXTERNAL LOAD
    if off:
        if kit_liberty is None:
            raise ReportError("the kit's Liberty is needed to compare the three-state tables at equal external load")
        rows, note = three_state_against_kit(build, corner, off, kit_liberty)
        lines += ["Three-state output against the kit at equal external load", "-" * 57, "",
                  "Both libraries index a three-state output's tables by the total net capacitance and simulate the "
                  f"index less the output's own capacitance, each with its own figure for it: {note}. signoff's "
                  "reference check compares the tables at equal index, so there the two sides run different external "
                  "loads. The second column below compares them at equal external load: at each point of the kit's "
                  "groups without ``when`` (disable groups excepted), our tables are interpolated at the kit's "
                  "index less the kit's capacitance plus ours for the table's output edge. The first column is the "
                  "same computation at equal index. Both read the written library and the kit's tt Liberty; this "
                  "comparison is reported and gates nothing.", "",
                  table(["cell", "pin", "table", "median at equal index (%)", "median at equal load (%)", "points"],
                        rows), ""]

    # PULL-UP GAP OF THE UNIT INVERTER
    inverter = "sky130_fd_sc_hd__inv_1"
    signed = {kind: medians[(inverter, kind)][1] for kind in ("cell_rise", "cell_fall")
              if (inverter, kind) in medians}
    if len(signed) != 2:
        raise ReportError("signoff's reference output has no cell_rise and cell_fall rows for inv_1")
    ratios = {}
    for edge in ("rise", "fall"):
        # measured delays, which a fit left out keeps
        delays = {arc["netlist"]: arc["training"]["4"] for arc in effort["arcs"] + effort["effort_left_out"]
                  if arc["cell"] == inverter and arc["output_edge"] == edge and arc.get("slew") is None}
        ratios[edge] = 100 * (delays["extracted"] / delays["plain"] - 1)
    gap_split = signed["cell_rise"] - signed["cell_fall"]
    wiring_split = ratios["rise"] - ratios["fall"]
    if abs(wiring_split) < 0.5 * abs(gap_split):
        trace = (f"The wiring slows both edges by similar amounts, so most of the {gap_split:.1f}-point difference "
                 "between the rising and the falling gap comes with the device models (the pull-up is a "
                 "pfet_01v8_hvt in both netlists), which nothing in the flow adjusts.")
    else:
        trace = (f"The wiring alone differs between the edges by {wiring_split:.1f} points, so the difference between "
                 "the gaps is not traced to the device models by this comparison.")
    lines += ["Pull-up gap of inv_1", "--------------------", "",
              f"Against the kit's tables, our inv_1 is {signed['cell_rise']:+.1f}% on cell_rise and "
              f"{signed['cell_fall']:+.1f}% on cell_fall (signed medians above). At the FO4 slew and h = 4, the "
              f"extraction is {ratios['rise']:+.1f}% on the rising output and {ratios['fall']:+.1f}% on the falling "
              f"output against the kit's plain netlist, run with the same models. {trace} No plain-netlist library is "
              "written, so the plain netlist's own median against the kit is not measured here.", ""]
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(lines))
    print(f"wrote {output}")
