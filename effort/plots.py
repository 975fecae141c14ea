import csv
import json
import math
import os
import statistics
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .assemble import figures_path
from .characterise import HISTORY_LIMIT_PCT

NETLISTS = ("extracted", "plain")
EDGES = ("rise", "fall")
H_MAX = 8.5
ARC_BOUND_PCT = 5.0  # signoff's arcs check, each table entry against ngspice
KIT_MEDIAN_LIMIT_PCT = 10.0  # signoff's reference check, median over the extracted library

# DATASHEET LAYOUT (inches, points)
COLUMNS = 4
PANEL_WIDTH = 3.6
PANEL_PAD = (0.45, 0.12)  # left, right
TITLE_HEIGHT = 0.42
MAIN_HEIGHT = 1.6
GAP = 0.06
RESIDUAL_HEIGHT = 0.62
PANEL_HEIGHT = TITLE_HEIGHT + MAIN_HEIGHT + GAP + RESIDUAL_HEIGHT + 0.42
HEADER_HEIGHT = 0.7
LEGEND_ROW = 0.22
LEFT_MARGIN = 0.3
DPI = 120
FONT_SIZE = 8.5

COLOURS = {"extracted": "tab:blue", "plain": "tab:orange"}
LINE_STYLES = {"extracted": "-", "plain": "--"}
FANOUT_COLOUR = "tab:green"
BAND_COLOUR = "0.88"
FIT_ERROR = "error (%), positive where the fit is slower"
BOUND_COLOUR = "tab:red"


class PlotError(RuntimeError):
    pass


# MATPLOTLIB
def config_folder():
    # CI runs with an empty HOME, where matplotlib can neither keep its font cache nor its config.
    if not os.environ.get("MPLCONFIGDIR"):
        folder = Path(tempfile.gettempdir()) / f"effort-matplotlib-{os.getuid()}"
        folder.mkdir(mode=0o700, exist_ok=True)
        os.environ["MPLCONFIGDIR"] = str(folder)


def pyplot():
    config_folder()
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


# INPUT CHECKS
def read_json(path, what):
    if not path.is_file():
        raise PlotError(f"{what} not found: {path}")
    try:
        return json.loads(path.read_text())
    except ValueError as error:
        raise PlotError(f"{what} does not parse: {path}: {error}")


def entry(record, key, where):
    if not isinstance(record, dict) or key not in record:
        raise PlotError(f"{where} has no {key!r}")
    return record[key]


def finite(value, key, where):
    if isinstance(value, bool):
        raise PlotError(f"{where}: {key} is not a number: {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise PlotError(f"{where}: {key} is not a number: {value!r}")
    if not math.isfinite(number):
        raise PlotError(f"{where}: {key} is not finite: {value!r}")
    return number


def number(record, key, where):
    return finite(entry(record, key, where), key, where)


def records(record, key, where):
    value = entry(record, key, where)
    if not isinstance(value, list) or not value:
        raise PlotError(f"{where}: {key} is empty or not a list")
    return value


def choice(record, key, where, allowed, default=None):
    value = record.get(key, default) if isinstance(record, dict) else None
    if value is None:
        value = entry(record, key, where)
    if value not in allowed:
        raise PlotError(f"{where}: {key} is {value!r}, not one of {', '.join(allowed)}")
    return value


# EFFORT RESULTS
@dataclass
class Arc:
    cell: str
    state: str
    input_edge: str
    output_edge: str
    netlist: str
    g: float
    p: float
    training: list  # (h, delay in s)
    playback: list  # (h, measured in s, error in %)


@dataclass
class Fanout:
    cell: str
    state: str
    input_edge: str
    copies: int
    h: float
    measured: float  # s
    error_pct: float


@dataclass
class Effort:
    path: Path
    tau: float  # s
    fo4_slew: float  # s
    bound_pct: float
    bound_ps: float
    arcs: list
    fanout: list


def effort_path(build, corner):
    """The figures file of the written library, which the full build writes and a sample build assembles."""
    return figures_path(Path(build) / "lib", corner)


def read_arc(record, where):
    where = f"{where} ({record.get('cell', '?')} {record.get('state', '?')})" if isinstance(record, dict) else where
    training = entry(record, "training", where)
    if not isinstance(training, dict) or not training:
        raise PlotError(f"{where}: training is empty or not a table of h against delay")
    points = []
    for h, delay in training.items():
        points.append((finite(h, "h", f"{where} training"), finite(delay, f"delay at h {h}", f"{where} training")))
    playback = []
    for index, point in enumerate(records(record, "playback", where)):
        place = f"{where} playback[{index}]"
        playback.append((number(point, "h", place), number(point, "measured", place),
                         number(point, "error_pct", place)))
    return Arc(cell=str(entry(record, "cell", where)), state=str(entry(record, "state", where)),
               input_edge=choice(record, "input_edge", where, EDGES),
               output_edge=choice(record, "output_edge", where, EDGES),
               netlist=choice(record, "netlist", where, NETLISTS, default="extracted"),
               g=number(record, "g", where), p=number(record, "p", where), training=sorted(points), playback=playback)


def read_fanout(record, where):
    rising = entry(record, "input_rising", where)
    if not isinstance(rising, bool):
        raise PlotError(f"{where}: input_rising is {rising!r}, not true or false")
    return Fanout(cell=str(entry(record, "cell", where)), state=str(entry(record, "state", where)),
                  input_edge="rise" if rising else "fall", copies=int(number(record, "copies", where)),
                  h=number(record, "h", where), measured=number(record, "measured", where),
                  error_pct=number(record, "error_pct", where))


def read_effort(build, corner):
    path = effort_path(build, corner)
    data = read_json(path, "figures file")
    bound = entry(data, "bound", path)
    return Effort(path=path, tau=number(data, "tau", path), fo4_slew=number(data, "fo4_slew", path),
                  bound_pct=number(bound, "pct", f"{path} bound"), bound_ps=number(bound, "ps", f"{path} bound"),
                  arcs=[read_arc(record, f"{path} arcs[{index}]")
                        for index, record in enumerate(records(data, "arcs", path))],
                  fanout=[read_fanout(record, f"{path} fanout[{index}]")
                          for index, record in enumerate(records(data, "fanout", path))])


# DATASHEETS
@dataclass
class Panel:
    state: str
    input_edge: str
    output_edge: str
    fits: dict = field(default_factory=dict)  # netlist -> Arc
    fanout: list = field(default_factory=list)


def datasheet_panels(effort):
    """{cell: [Panel]}, the two edges of each state side by side, states in the order of effort.json."""
    cells = {}
    for arc in effort.arcs:
        panels = cells.setdefault(arc.cell, {})
        panel = panels.setdefault((arc.state, arc.input_edge), Panel(arc.state, arc.input_edge, arc.output_edge))
        if arc.netlist in panel.fits:
            raise PlotError(f"{effort.path}: two {arc.netlist} arcs for {arc.cell} {arc.state} input {arc.input_edge}")
        panel.fits[arc.netlist] = arc
    for point in effort.fanout:
        panel = cells.get(point.cell, {}).get((point.state, point.input_edge))
        if panel is None or "extracted" not in panel.fits:
            raise PlotError(f"{effort.path}: fanout point of {point.cell} {point.state} input {point.input_edge} "
                            "has no extracted arc to compare with")
        panel.fanout.append(point)

    ordered = {}
    for cell, panels in cells.items():
        states = list(dict.fromkeys(state for state, _ in panels))
        ordered[cell] = [panels[(state, edge)] for state in states for edge in EDGES if (state, edge) in panels]
    return ordered


def fitted(effort, arc, h):
    return effort.tau * (arc.g * np.asarray(h, dtype=float) + arc.p)


def panel_title(panel):
    head = f"{panel.state}   in {panel.input_edge}, out {panel.output_edge}"
    fits = "   ".join(f"{netlist} g {arc.g:.3f} p {arc.p:.2f}" for netlist, arc in sorted(
        panel.fits.items(), key=lambda item: NETLISTS.index(item[0])))
    return f"{head}\n{fits}"


def draw_panel(effort, panel, top, bottom):
    ps = 1e12
    reach = max([H_MAX] + [h for arc in panel.fits.values() for h, _ in arc.training]
                + [h for arc in panel.fits.values() for h, _, _ in arc.playback] + [point.h for point in panel.fanout])
    line = np.linspace(0.0, reach, 120)
    residuals = []

    def points(h, measured, arc, style):
        residual = (measured - fitted(effort, arc, h)) * ps
        top.plot(h, measured * ps, linestyle="none", **style)
        bottom.plot(h, residual, linestyle="none", **style)
        residuals.extend(np.abs(residual))

    for netlist in NETLISTS:
        arc = panel.fits.get(netlist)
        if arc is None:
            continue
        colour = COLOURS[netlist]
        top.plot(line, fitted(effort, arc, line) * ps, LINE_STYLES[netlist], color=colour, linewidth=1.2)
        h, delay = np.array(arc.training).T
        points(h, delay, arc, {"marker": "o", "color": colour, "markersize": 4})
        h, measured, _ = np.array(arc.playback).T
        points(h, measured, arc, {"marker": "o", "markerfacecolor": "none", "markeredgecolor": colour,
                                  "markersize": 5})
    if panel.fanout:
        h = np.array([point.h for point in panel.fanout])
        measured = np.array([point.measured for point in panel.fanout])
        points(h, measured, panel.fits["extracted"], {"marker": "D", "color": FANOUT_COLOUR, "markersize": 4})

    # bound about the fit
    reference = panel.fits.get("extracted") or next(iter(panel.fits.values()))
    width = np.maximum(effort.bound_pct / 100 * fitted(effort, reference, line), effort.bound_ps * 1e-12) * ps
    bottom.fill_between(line, -width, width, color=BAND_COLOUR, linewidth=0, zorder=0)
    bottom.axhline(0.0, color="0.4", linewidth=0.6, zorder=1)

    # Residuals set the scale, so the band is cut off where it is much wider than they are.
    span = max(1.3 * max(residuals), 1.5 * effort.bound_ps)
    bottom.set_ylim(-span, span)
    top.set_xlim(0.0, reach)
    top.set_ylim(bottom=0.0)
    top.set_title(panel_title(panel), fontsize=FONT_SIZE, loc="left")
    top.tick_params(labelbottom=False)
    top.grid(linewidth=0.3, color="0.85")
    bottom.grid(linewidth=0.3, color="0.85")


def legend_handles(panels):
    from matplotlib.lines import Line2D
    from matplotlib.patches import Patch
    grey = "0.35"
    present = {netlist for panel in panels for netlist in panel.fits}
    handles = [Line2D([], [], color=COLOURS[netlist], linestyle=LINE_STYLES[netlist], label=f"{netlist} fit")
               for netlist in NETLISTS if netlist in present]
    handles += [Line2D([], [], marker="o", linestyle="none", color=grey, label="training"),
                Line2D([], [], marker="o", linestyle="none", markerfacecolor="none", markeredgecolor=grey,
                       label="playback")]
    if any(panel.fanout for panel in panels):
        handles.append(Line2D([], [], marker="D", linestyle="none", color=FANOUT_COLOUR, markersize=5,
                              label="fanout copies (extracted)"))
    handles.append(Patch(color=BAND_COLOUR, label="bound about the fit"))
    return handles


def draw_datasheet(plt, effort, cell, panels):
    columns = min(COLUMNS, len(panels))
    rows = math.ceil(len(panels) / columns)
    handles = legend_handles(panels)
    legend_columns = len(handles) if columns > 2 else 3
    header = HEADER_HEIGHT + LEGEND_ROW * math.ceil(len(handles) / legend_columns)
    width = LEFT_MARGIN + columns * PANEL_WIDTH
    height = header + rows * PANEL_HEIGHT
    figure = plt.figure(figsize=(width, height))

    # Axes are placed in inches, because constrained layout nearly tripled the time of the 24-panel page.
    def place(left, top, across, down):
        return [left / width, 1 - (top + down) / height, across / width, down / height]

    for index, panel in enumerate(panels):
        row, column = divmod(index, columns)
        left = LEFT_MARGIN + column * PANEL_WIDTH + PANEL_PAD[0]
        across = PANEL_WIDTH - PANEL_PAD[0] - PANEL_PAD[1]
        top = header + row * PANEL_HEIGHT + TITLE_HEIGHT
        upper = figure.add_axes(place(left, top, across, MAIN_HEIGHT))
        lower = figure.add_axes(place(left, top + MAIN_HEIGHT + GAP, across, RESIDUAL_HEIGHT), sharex=upper)
        draw_panel(effort, panel, upper, lower)
        if column == 0:
            upper.set_ylabel("delay (ps)")
            lower.set_ylabel("residual (ps)")
        lower.set_xlabel("h")

    figure.text(0.5, 1 - 0.1 / height, cell, ha="center", va="top", fontsize=FONT_SIZE + 3, fontweight="bold")
    figure.text(0.5, 1 - 0.38 / height, f"d = τ(g·h + p),  τ = {effort.tau * 1e12:.3f} ps,  input at the FO4 slew "
                f"{effort.fo4_slew * 1e12:.1f} ps,  bound {effort.bound_pct:g}% or {effort.bound_ps:g} ps,  "
                "residual = measured − fit", ha="center", va="top")
    figure.legend(handles=handles, loc="upper center", bbox_to_anchor=(0.5, 1 - 0.58 / height), ncols=legend_columns,
                  frameon=False)
    return figure


def datasheets(build, corner, out_dir):
    effort = read_effort(build, corner)
    cells = datasheet_panels(effort)
    plt = pyplot()
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    paths = []
    with plt.rc_context({"font.size": FONT_SIZE, "axes.titlesize": FONT_SIZE, "axes.labelsize": FONT_SIZE}):
        for cell, panels in cells.items():
            figure = draw_datasheet(plt, effort, cell, panels)
            path = out_dir / f"{cell}.png"
            figure.savefig(path, dpi=DPI)
            plt.close(figure)
            paths.append(path)
    return paths


# ERROR SETS
@dataclass
class ErrorSet:
    name: str  # file stem
    title: str
    source: Path
    series: dict  # label -> errors in %
    limit: float  # %
    xlabel: str
    on_median: bool = False  # the limit bounds the median of |error| rather than each point
    notes: list = field(default_factory=list)


def worst(values):
    """Largest magnitude; of two equal magnitudes the positive one, so the order of the input never matters."""
    if not values:
        raise PlotError("no values to take the worst of")
    return max(values, key=lambda value: (abs(value), value))


def playback_errors(effort):
    series = {}
    for arc in effort.arcs:
        series.setdefault(arc.netlist, []).extend(error for _, _, error in arc.playback)
    series = {netlist: series[netlist] for netlist in NETLISTS if netlist in series}
    return ErrorSet("playback", "Effort fit against direct runs at the playback h", effort.path, series, effort.bound_pct,
                    FIT_ERROR)


def fanout_errors(effort):
    return ErrorSet("fanout", "Effort fit against fanout copies of the related pin", effort.path,
                    {"extracted": [point.error_pct for point in effort.fanout]}, effort.bound_pct, FIT_ERROR)


def span_error(table, low, high):
    """Table against the nearest end of ngspice's span over side states (zero inside it), in %."""
    nearest = min(max(table, low), high)
    return 100 * (table - nearest) / nearest


def arcs_errors(build, corner):
    path = Path(build) / "signoff" / "effort" / "report.json"
    report = read_json(path, "signoff report")
    items = records(entry(entry(report, "checks", path), "arcs", f"{path} checks"), "items", f"{path} checks.arcs")
    series = {}
    for index, item in enumerate(items):
        if not isinstance(item, dict) or "table_ps" not in item:
            continue
        name = str(item.get("name", f"items[{index}]"))
        parts = name.split("/")
        if len(parts) > 1 and parts[1] != corner:
            continue
        where = f"{path} checks.arcs {name}"
        table = number(item, "table_ps", where)
        span = entry(item, "ngspice_ps", where)
        if not isinstance(span, list) or not span:
            raise PlotError(f"{where}: ngspice_ps is {span!r}, not a list of times")
        times = [finite(value, "ngspice_ps", where) for value in span]
        if min(times) <= 0:
            raise PlotError(f"{where}: ngspice_ps holds a time that is not positive: {span!r}")
        kind = parts[2] if len(parts) > 2 and parts[2] in ("delay", "slew") else "other"
        series.setdefault(kind, []).append(span_error(table, min(times), max(times)))
    if not series:
        raise PlotError(f"{path} checks.arcs: no item at {corner} carries table_ps")
    return ErrorSet("arcs", "Liberty tables against signoff's ngspice runs (arcs check)", path, series, ARC_BOUND_PCT,
                    "error (%) against the nearest end of ngspice's span, positive where the table is slower")


def kit_errors(build, corner):
    path = Path(build) / "signoff" / "effort" / "models" / f"reference.{corner}.csv"
    if not path.is_file():
        raise PlotError(f"signoff's reference output not found: {path}")
    errors, skipped = [], 0
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"own_ps", "kit_ps"} - set(reader.fieldnames or ())
        if missing:
            raise PlotError(f"{path}: columns {', '.join(sorted(missing))} missing")
        for row in reader:
            where = f"{path} line {reader.line_num}"
            own, kit = number(row, "own_ps", where), number(row, "kit_ps", where)
            if kit <= 0:
                skipped += 1
                continue
            errors.append(100 * (own - kit) / kit)
    if not errors:
        raise PlotError(f"{path}: no rows with a positive kit_ps")
    notes = [f"{skipped} rows with kit_ps ≤ 0 left out"] if skipped else []
    return ErrorSet("kit", "Our tables against the kit's tables (signoff's reference CSV)", path,
                    {"all tables": errors}, KIT_MEDIAN_LIMIT_PCT, "|own − kit| / kit (%)", on_median=True, notes=notes)


def history_errors(build, corner):
    path = effort_path(build, corner)
    entries = records(read_json(path, "figures file"), "history", path)
    series = {}
    for item in entries:
        for figure in ("delay", "slew"):
            # an edge that started before the opposite one finished has no spread
            if entry(item, f"{figure}_spread_pct", f"{path} history") is not None:
                series.setdefault(figure, []).append(number(item, f"{figure}_spread_pct", f"{path} history"))
    if not series:
        raise PlotError(f"{path}: no history entry has a spread")
    return ErrorSet("history", "Edge 0.5 ns after the opposite edge against the same edge from DC (history study)",
                    path, series, HISTORY_LIMIT_PCT, "spread (%), positive where the later edge is slower")


def error_sets(build, corner):
    effort = read_effort(build, corner)
    return [playback_errors(effort), fanout_errors(effort), arcs_errors(build, corner), kit_errors(build, corner),
            history_errors(build, corner)]


# HISTOGRAMS
def summary(errors):
    if errors.on_median:
        values = [abs(value) for values in errors.series.values() for value in values]
        signed = [value for values in errors.series.values() for value in values]
        return (f"{len(values)} entries, median |error| {statistics.median(values):.2f}% "
                f"(limit {errors.limit:g}%), signed median {statistics.median(signed):+.2f}%")
    return ",   ".join(f"{label}: {len(values)} points, worst {worst(values):+.2f}%"
                       for label, values in errors.series.items())


def draw_histogram(plt, errors):
    from matplotlib.colors import to_rgba
    from matplotlib.ticker import MaxNLocator
    figure, axes = plt.subplots(figsize=(8.0, 4.6), layout="constrained")
    if errors.on_median:
        series = {label: np.abs(values) for label, values in errors.series.items()}
    else:
        series = {label: np.asarray(values, dtype=float) for label, values in errors.series.items()}
    every = np.concatenate(list(series.values()))

    # Long tails are folded into the end bins to keep the bulk readable.
    edge = max(1.6 * errors.limit, float(np.percentile(np.abs(every), 99)) * 1.05)
    low = 0.0 if errors.on_median else -edge
    bins = np.linspace(low, edge, 61)
    beyond = int(np.sum((every < low) | (every > edge)))
    for index, (label, values) in enumerate(series.items()):
        colour = COLOURS.get(label, f"C{index}")
        axes.hist(np.clip(values, low, edge), bins=bins, histtype="stepfilled", facecolor=to_rgba(colour, 0.35),
                  edgecolor=colour, linewidth=1.0, label=f"{label} ({len(values)})")

    if errors.on_median:
        median = float(np.median(every))
        axes.axvline(median, color="black", linewidth=1.4, label=f"median {median:.2f}%")
        axes.axvline(errors.limit, color=BOUND_COLOUR, linestyle="--", label=f"limit on the median {errors.limit:g}%")
    else:
        axes.axvline(-errors.limit, color=BOUND_COLOUR, linestyle="--", label=f"bound ±{errors.limit:g}%")
        axes.axvline(errors.limit, color=BOUND_COLOUR, linestyle="--")
    axes.set_xlabel(errors.xlabel)
    axes.set_ylabel("entries" if errors.on_median else "points")
    axes.yaxis.set_major_locator(MaxNLocator(integer=True))
    notes = list(errors.notes)
    if beyond:
        notes.append(f"{beyond} beyond {edge:.1f}% are counted in the end bins")
    axes.set_title(f"{errors.title}\n{summary(errors)}" + (f"\n{'; '.join(notes)}" if notes else ""), loc="left")
    axes.legend(frameon=False)
    axes.grid(linewidth=0.3, color="0.85")
    return figure


def histograms(build, corner, out_dir):
    sets = error_sets(build, corner)
    plt = pyplot()
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    paths = []
    with plt.rc_context({"font.size": 9, "axes.titlesize": 9}):
        for errors in sets:
            figure = draw_histogram(plt, errors)
            path = out_dir / f"{errors.name}_{corner}.png"
            figure.savefig(path, dpi=DPI)
            plt.close(figure)
            paths.append(path)
    return paths


def effort_against_slew(build, corner, out_dir):
    """g and p of every arc state and edge against the input transition, one row of two panels per cell."""
    path = effort_path(build, corner)
    data = read_json(path, "figures file")
    entries = records(data, "per_slew", path)
    if not entries:
        raise PlotError(f"{path}: section per_slew is empty")
    lines = {}
    for item in entries:
        key = (str(entry(item, "cell", path)), str(entry(item, "state", path)), str(entry(item, "input_edge", path)))
        lines.setdefault(key, []).append((number(item, "slew", path), number(item, "g", path),
                                          number(item, "p", path)))
    cells = sorted({key[0] for key in lines})
    plt = pyplot()
    figure, axes = plt.subplots(len(cells), 2, figsize=(11, 3.2 * len(cells)), squeeze=False)
    for row, cell in enumerate(cells):
        for (name, state, edge), points in sorted(lines.items()):
            if name != cell:
                continue
            points.sort()
            slews = [point[0] * 1e12 for point in points]
            style = "-" if edge == "rise" else "--"
            axes[row][0].plot(slews, [point[1] for point in points], style, linewidth=0.8)
            axes[row][1].plot(slews, [point[2] for point in points], style, linewidth=0.8)
        for column, label in enumerate(("g", "p")):
            axes[row][column].set_xscale("log")
            axes[row][column].set_xlabel("input transition (ps)")
            axes[row][column].set_ylabel(label)
            axes[row][column].set_title(f"{cell.replace('sky130_fd_sc_hd__', '')}: {label} against input transition "
                                        "(solid: rising input, dashed: falling)", fontsize=9)
            axes[row][column].grid(True, alpha=0.3)
    figure.tight_layout()
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    target = out_dir / "effort_against_slew.png"
    figure.savefig(target, dpi=110)
    plt.close(figure)
    return [target]


def setup_curves(build, corner, out_dir):
    """A flip-flop's clock-to-Q against the data-to-clock offset for each data edge, with the bisected setup and
    hold and the push-out criterion marked: the second page of its datasheet."""
    path = effort_path(build, corner)
    data = read_json(path, "figures file")
    flops = entry(data, "flops", path)
    plt = pyplot()
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    paths = []
    for cell, flop in flops.items():
        curves = records(flop, "setup_curve", f"{path} flops {cell}")
        with plt.rc_context({"font.size": FONT_SIZE}):
            figure, axes = plt.subplots(1, len(curves), figsize=(PANEL_WIDTH * len(curves), 3.6), squeeze=False)
            for axis, curve in zip(axes[0], curves):
                where = f"{path} flops {cell} {curve.get('state')}"
                offsets = [number({"x": value}, "x", where) * 1e12 for value in curve["offsets"]]
                delays = [None if value is None else number({"y": value}, "y", where) * 1e12
                          for value in curve["delays"]]
                if len(offsets) != len(delays):
                    raise PlotError(f"{where}: {len(offsets)} offsets and {len(delays)} delays")
                shown = [(x, y) for x, y in zip(offsets, delays) if y is not None]
                axis.plot([x for x, _ in shown], [y for _, y in shown], "o-", markersize=3, label="clock-to-Q")
                missing = [x for x, y in zip(offsets, delays) if y is None]
                if missing:
                    axis.plot(missing, [0.0] * len(missing), "x", color="tab:red", label="no Q edge")
                axis.axhline(number(curve, "criterion", where) * 1e12, color="tab:gray", linestyle="--",
                             label="criterion")
                axis.axvline(number(curve, "setup", where) * 1e12, color="tab:green", label="setup")
                axis.axvline(-number(curve, "hold", where) * 1e12, color="tab:purple", linestyle=":",
                             label="hold (negated)")
                edge = "rise" if curve.get("final") == 1 else "fall"
                axis.set_title(f"{curve['state']}  D {edge}, CLK {curve['clock_slew'] * 1e12:.0f} ps, "
                               f"D {curve['data_slew'] * 1e12:.0f} ps")
                axis.set_xlabel("D-to-CLK offset (ps)")
                axis.set_ylabel("clock-to-Q (ps)")
                axis.grid(True, alpha=0.3)
                axis.legend(fontsize=FONT_SIZE - 1)
            figure.suptitle(f"{cell}: setup curve", fontweight="bold")
            figure.tight_layout()
            target = out_dir / f"{cell}_setup.png"
            figure.savefig(target, dpi=DPI)
            plt.close(figure)
            paths.append(target)
    return paths


def write_all(build, corner, out_root):
    config_folder()
    out_root = Path(out_root)
    return (datasheets(build, corner, out_root / "datasheet")
            + setup_curves(build, corner, out_root / "datasheet")
            + effort_against_slew(build, corner, out_root / "datasheet")
            + histograms(build, corner, out_root / "histograms"))
