import statistics

from . import sequential
from .search import Verdict

AGREEMENT = 0.5e-12  # a bisection to the same resolution must land this close to the committed value


class BisectionError(ValueError):
    pass


class Halving(sequential.Flop):
    """The flip-flop's own probes with every figure dropped, so that a search halves its bracket to the end."""

    def __init__(self, flop):
        self.__dict__.update(flop.__dict__)
        self.inner = flop

    def probe_all(self, asks, label):
        return [Verdict(verdict.violated) for verdict in self.inner.probe_all(asks, label)]


def compare(flop, groups, committed, chosen=None):
    """Each committed search of the chosen (group, table) pairs (all where None) against a bisection from the whole
    span to the same resolution: rows of both values and probes, and a summary."""
    by_name = {group.name: group for group in groups}
    entries = [entry for entry in committed if chosen is None or (entry["group"], entry["table"]) in chosen]
    if not entries:
        raise BisectionError(f"{flop.cell}: no committed search of {sorted(chosen) if chosen else 'any table'}")
    jobs = []
    for entry in entries:
        if entry["group"] not in by_name:
            raise BisectionError(f"{flop.cell}: committed search of {entry['group']}, which is not a group")
        for key in ("value", "clock", "probes"):
            if not isinstance(entry.get(key), (int, float)) or isinstance(entry.get(key), bool):
                raise BisectionError(f"{flop.cell} {entry['group']} {entry.get('state')}: {key} is "
                                     f"{entry.get(key)!r}, not a number")
        subject = by_name[entry["group"]].subject(entry["table"], entry["state"])
        jobs.append(flop.job(subject, (entry["clock"], entry["data"])))
    Halving(flop).search_all(jobs, "bisection to the search's resolution")
    rows = []
    for entry, job in zip(entries, jobs):
        halved = job["search"].result
        subject = job["subject"]
        kind = "pulse" if subject.pulse else ("keep" if subject.probe.keep else "capture")
        rows.append({"group": entry["group"], "table": entry["table"], "state": entry["state"],
                     "clock": entry["clock"], "data": entry["data"], "kind": kind, "start": entry["start"],
                     "search": entry["value"], "search_probes": entry["probes"], "bisection": halved,
                     "bisection_probes": job["search"].probes, "difference": entry["value"] - halved})
    return rows, summary(rows)


def summary(rows):
    if not rows:
        raise BisectionError("no rows to sum up")
    worst = max(rows, key=lambda row: abs(row["difference"]))
    capture = sorted(row["search_probes"] for row in rows if row["kind"] == "capture")
    return {"entries": len(rows), "largest_difference": worst["difference"], "where": worst,
            "within": all(abs(row["difference"]) <= AGREEMENT for row in rows),
            "capture_median_probes": statistics.median(capture) if capture else None,
            "median_probes": statistics.median(sorted(row["search_probes"] for row in rows)),
            "bisection_median_probes": statistics.median(sorted(row["bisection_probes"] for row in rows))}


def format_rows(rows, result):
    lines = ["group                table            kind     clock (ps)  data (ps)   search (ps)  probes  "
             "bisection (ps)  probes  difference (ps)"]
    for row in rows:
        data = "" if row["data"] is None else f"{row['data'] * 1e12:.3f}"
        lines.append(f"{row['group']:<20} {row['table']:<16} {row['kind']:<8} {row['clock'] * 1e12:>10.3f}  "
                     f"{data:>9}  {row['search'] * 1e12:>11.3f}  {row['search_probes']:>6}  "
                     f"{row['bisection'] * 1e12:>14.3f}  {row['bisection_probes']:>6}  "
                     f"{row['difference'] * 1e12:>+15.3f}")
    where = result["where"]
    lines.append(f"{result['entries']} entries; largest difference {result['largest_difference'] * 1e12:+.3f} ps "
                 f"({where['group']} {where['table']} {where['state']}); "
                 f"{'all' if result['within'] else 'not all'} within {AGREEMENT * 1e12:g} ps; median probes of the "
                 f"search {result['median_probes']:g} (capture entries {result['capture_median_probes']}), of the "
                 f"bisection {result['bisection_median_probes']:g}")
    return lines

