import argparse
import json
import os
import sys
from pathlib import Path

from . import characterise, extract
from .kit import Kit, KitError


def library_path(build, corner):
    return Path(build) / "lib" / corner / f"effort_{corner}.lib"


def command_extract(arguments, kit):
    extract.extract_all(arguments.cells, arguments.build, kit)


def command_build(arguments, kit):
    from . import liberty
    extract.extract_all(arguments.cells, arguments.build, kit)
    records, summary, header, corner = characterise.build(kit, arguments.build, arguments.cells, arguments.corner,
                                                          arguments.jobs)
    path = library_path(arguments.build, arguments.corner)
    path.parent.mkdir(parents=True, exist_ok=True)
    corner_text = {"name": corner.name, "process": 1.0, "voltage": corner.vdd, "temperature": corner.temp}
    liberty.write_library(path, f"effort_{corner.name}", corner_text, header, records)
    stats = summary["stats"]
    print(f"wrote {path}: {len(records)} cells, {stats['transients']} transients, {stats['model_loads']} model loads, "
          f"{stats['seconds']:.0f} s")


def command_check_fanout(arguments, kit):
    """Fit one cell's arcs and compare with real fanout copies; exits 1 on any miss."""
    runner = characterise.Characteriser(kit, arguments.build, (characterise.UNIT_INVERTER, arguments.cell),
                                        arguments.corner, arguments.jobs)
    try:
        cells = [characterise.UNIT_INVERTER, arguments.cell]
        capacitance, fo4_slew, _, runs, tau, _ = runner.effort_basis(cells)
        runs = {key: item for key, item in runs.items()
                if key[0] == arguments.cell and (not arguments.pin or item["state"].related_pin == arguments.pin)}
        fits = runner.fits(runs, tau)
        checks = runner.fanout([arguments.cell], capacitance, fo4_slew, fits, tau, only_pin=arguments.pin)
    finally:
        runner.close()
    misses = [check for check in checks if not check["ok"]]
    for check in checks:
        print(f"{check['cell']} {check['state']} N={check['copies']} input {'rise' if check['input_rising'] else 'fall'}: "
              f"h {check['h']:.3f} fit {check['predicted'] * 1e12:.2f} ps copies {check['measured'] * 1e12:.2f} ps "
              f"error {check['error_pct']:+.2f}% {'ok' if check['ok'] else 'MISS'}")
    if not checks:
        print("no fanout check ran", file=sys.stderr)
        return 1
    if misses:
        print(f"fanout copies miss: {len(misses)} of {len(checks)} beyond {characterise.BOUND_PCT}% or {characterise.BOUND_PS} ps")
        return 1
    print(f"fanout copies: {len(checks)} checks within bound")
    return 0


def command_pending(arguments, kit):
    from . import pending
    rows = pending.read(arguments.path)
    for key, reason in rows:
        print(f"{key}  {reason}")
    held = pending.accuracy_rows(rows)
    for key, reason in held:
        print(f"accuracy gate on the pending list without a 'tool:' reason: {key}", file=sys.stderr)
    return 1 if held else 0


def command_plots(arguments, kit):
    from . import plots
    paths = plots.write_all(arguments.build, arguments.corner, Path(arguments.build) / "reports")
    print(f"wrote {len(paths)} plots under {Path(arguments.build) / 'reports'}")


def command_report(arguments, kit):
    from . import report
    report.write(arguments.build, arguments.corner, arguments.output)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="effort", description="Logical-effort characterisation of sky130_fd_sc_hd cells")
    parser.add_argument("--build", default="build", help="build folder (default: build)")
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="ngspice workers (default: one per core)")
    commands = parser.add_subparsers(dest="command", required=True)

    step = commands.add_parser("extract", help="extract cells and compare them with the kit netlists")
    step.add_argument("cells", nargs="*", default=list(characterise.FIRST_CELLS))
    step.set_defaults(handler=command_extract)

    step = commands.add_parser("build", help="extract, characterise and write the Liberty file")
    step.add_argument("cells", nargs="*", default=list(characterise.FIRST_CELLS))
    step.set_defaults(handler=command_build)

    step = commands.add_parser("check-fanout", help="effort fit against real fanout copies for one cell")
    step.add_argument("cell")
    step.add_argument("--pin", default="")
    step.set_defaults(handler=command_check_fanout)

    step = commands.add_parser("pending", help="print the open items and fail if an accuracy gate stands among them")
    step.add_argument("path", nargs="?", default="signoff/pending")
    step.set_defaults(handler=command_pending, needs_kit=False)

    step = commands.add_parser("plots", help="write the datasheets and the error histograms")
    step.set_defaults(handler=command_plots, needs_kit=False)

    step = commands.add_parser("report", help="write the results report")
    step.add_argument("--output", default=None)
    step.set_defaults(handler=command_report)

    arguments = parser.parse_args(argv)
    try:
        kit = Kit() if getattr(arguments, "needs_kit", True) else None
        status = arguments.handler(arguments, kit)
    except (KitError, characterise.CharacteriseError, extract.ExtractError) as error:
        print(f"effort: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        name = type(error).__name__
        if name in ("SimulationError", "HeaderError", "LogicError", "SpiceError", "PendingError", "ReportError", "PlotError"):
            print(f"effort: {error}", file=sys.stderr)
            return 2
        raise
    return status or 0


if __name__ == "__main__":
    sys.exit(main())
