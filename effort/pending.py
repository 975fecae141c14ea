import re
from pathlib import Path

# Words that mark an accuracy gate in a row's key
ACCURACY_CHECKS = ("reference",)
ACCURACY_WORDS = ("delay", "slew", "cell_rise", "cell_fall", "transition", "playback", "fanout", "path", "median")


LEFT_OUT_FIT = "kata-effort:effort_fit:"


class PendingError(ValueError):
    pass


def read(path):
    path = Path(path)
    if not path.exists():
        raise PendingError(f"{path}: pending list not found")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2 or not parts[1].strip():
            raise PendingError(f"{path}:{number}: row '{line.strip()}' has no reason")
        key, reason = parts[0], parts[1].strip()
        if key.count(":") < 1 or not re.fullmatch(r"[\w.*/:-]+", key):
            raise PendingError(f"{path}:{number}: '{key}' is not a NAME:CHECK or NAME:CHECK:ITEM key")
        rows.append((key, reason))
    return rows


def names_accuracy(key):
    fields = key.split(":")
    check = fields[1] if len(fields) > 1 else ""
    if check in ACCURACY_CHECKS:
        return True
    rest = ":".join(fields[1:]).lower()
    return any(word in rest for word in ACCURACY_WORDS)


def accuracy_rows(rows):
    """Rows that hold an accuracy gate open without a 'tool:' reason."""
    return [(key, reason) for key, reason in rows if names_accuracy(key) and not reason.startswith("tool:")]


def left_out_key(entry):
    """The row of an effort fit left out for a miss: cell, state, input edge, netlist and, off the FO4 slew, the
    input transition in ps."""
    state = re.sub(r"[^\w.-]", "_", entry["state"])
    at = "" if entry["slew"] is None else f"/at_{entry['slew'] * 1e12:.0f}ps"
    return f"{LEFT_OUT_FIT}{entry['cell']}/{state}/{entry['input_edge']}/{entry['netlist']}{at}"
