import math
import os
import re
import shutil
import subprocess
from collections import Counter, defaultdict
from pathlib import Path

from .files import process_folder, replace_text
from .kit import Kit

TCL_SCRIPT = Path(__file__).with_name("extract.tcl")
MAGIC_TIMEOUT = 300
NETGEN_TIMEOUT = 300
LOG_TAIL = 25

# Element letters of devices; C lines are the extracted parasitics
DEVICE_LETTERS = "XMDQRJ"

SUFFIXES = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
    "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18,
}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|mil|[tgkmunpfa])?", re.IGNORECASE)


class ExtractError(RuntimeError):
    pass


# NETLIST READING
def spice_number(text):
    """Value of a SPICE number such as 650000u, 0.65, 1e+06u or 0.01774f."""
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIXES[match.group(2).lower()]
    return value


def logical_lines(text):
    """Lines with '+' continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if lines:
                lines[-1] += " " + line[1:].strip()
            continue
        lines.append(line)
    return lines


def strip_inline_comment(line):
    """Drop a trailing ' $ ...' or ' ; ...' comment (Magic writes '$ **FLOATING')."""
    return re.split(r"\s[$;]", line, maxsplit=1)[0].rstrip()


class Netlist:
    """The one .subckt of a netlist file: its name, ports, devices and capacitors."""

    def __init__(self, text, source):
        self.source = source
        self.subckts = []
        self.includes = []
        self.devices = []      # (name, model, params)
        self.capacitors = []   # (name, node1, node2, farads)
        inside = False
        for line in logical_lines(text):
            line = strip_inline_comment(line)
            if not line:
                continue
            tokens = line.split()
            head = tokens[0].lower()
            if head == ".subckt":
                self.subckts.append((tokens[1] if len(tokens) > 1 else "", tokens[2:]))
                inside = True
            elif head == ".ends":
                inside = False
            elif head in (".include", ".inc", ".lib"):
                self.includes.append(line)
            elif head.startswith("."):
                continue
            elif inside and head[0] == "c":
                self.capacitors.append(self._capacitor(tokens))
            elif inside and head[0].upper() in DEVICE_LETTERS:
                self.devices.append(self._device(tokens))

    def _capacitor(self, tokens):
        if len(tokens) < 4:
            raise ExtractError(f"{self.source}: unreadable capacitor line {' '.join(tokens)!r}")
        value = tokens[3].split("=", 1)[-1]
        try:
            return tokens[0], tokens[1], tokens[2], spice_number(value)
        except ValueError:
            raise ExtractError(f"{self.source}: unreadable capacitor value in {' '.join(tokens)!r}") from None

    def _device(self, tokens):
        params = {}
        positional = []
        for token in tokens[1:]:
            if "=" in token:
                key, value = token.split("=", 1)
                params[key.lower()] = value
            else:
                positional.append(token)
        if not positional:
            raise ExtractError(f"{self.source}: device line without a model {' '.join(tokens)!r}")
        return tokens[0], positional[-1], params

    @property
    def name(self):
        return self.subckts[0][0] if self.subckts else None

    @property
    def ports(self):
        return list(self.subckts[0][1]) if self.subckts else []

    def device_counts(self):
        return Counter(model for _, model, _ in self.devices)

    def total_widths(self):
        """Total width in um per model, multiplier included.

        Both netlists are read in the models' units (.option scale=1.0u):
        the kit's w=650000u and Magic's w=0.65 are both 0.65 um.
        """
        totals = defaultdict(float)
        for name, model, params in self.devices:
            if "w" not in params:
                continue
            try:
                width = spice_number(params["w"])
                mult = spice_number(params.get("m", params.get("mult", "1")))
            except ValueError:
                raise ExtractError(f"{self.source}: unreadable width of {name}: w={params['w']}") from None
            totals[model] += width * mult
        return dict(totals)


def read_netlist(path, cell):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as err:
        raise ExtractError(f"{cell}: cannot read netlist {path}: {err}") from None
    netlist = Netlist(text, path)
    if len(netlist.subckts) != 1:
        raise ExtractError(f"{cell}: {path} holds {len(netlist.subckts)} .subckt definitions, expected one")
    if netlist.name != cell:
        raise ExtractError(f"{cell}: {path} defines .subckt {netlist.name}, not {cell}")
    return netlist


def kit_ports(cell, kit):
    """The kit's port order, '+' continuation lines of the .subckt line included."""
    plain = Netlist(kit.plain_netlist(cell), kit.spice)
    ports = plain.ports
    # kit.ports reads only the first line; both agree unless the .subckt line is continued
    first = kit.ports(cell)
    if ports[:len(first)] != first:
        raise ExtractError(f"{cell}: port lists of {kit.spice} disagree: {first} vs {ports}")
    return ports


# EXTRACTION
def _log_tail(text, count=LOG_TAIL):
    lines = [line for line in text.splitlines() if line.strip()]
    return "\n".join(lines[-count:])


def _reorder_ports(text, cell, ports, source):
    """Put the kit's port order on the .subckt line; nodes connect by name inside."""
    lines = text.splitlines()
    start = next((i for i, line in enumerate(lines) if line.lower().startswith(".subckt")), None)
    if start is None:
        raise ExtractError(f"{cell}: no .subckt line in {source}")
    end = start + 1
    while end < len(lines) and lines[end].startswith("+"):
        end += 1
    tokens = " ".join([lines[start]] + [line[1:] for line in lines[start + 1:end]]).split()
    magic_ports = tokens[2:]
    if sorted(magic_ports) != sorted(ports):
        raise ExtractError(
            f"{cell}: ports extracted by Magic {magic_ports} differ from the kit's {ports} ({source})")
    lines[start:end] = [" ".join([".subckt", cell] + list(ports))]
    return lines


def _clean_extracted(text, cell, ports, source):
    lines = _reorder_ports(text, cell, ports, source)
    out = []
    capacitors = []
    for line in lines:
        stripped = line.strip()
        lowered = stripped.lower()
        if lowered.startswith((".include", ".inc ", ".lib ")):
            raise ExtractError(f"{cell}: Magic's netlist {source} has {stripped!r}; it must be self-contained")
        if stripped and stripped[0].upper() in "CXMDQRJ":
            line = strip_inline_comment(line)
        if stripped[:1].upper() == "C":
            # Magic writes its capacitors in a different order from run to run, which would change the
            # netlist's hash and so every cache key, so they are sorted and renumbered
            tokens = line.split()
            capacitors.append((sorted(tokens[1:3]), tokens[3:]))
            continue
        if lowered.startswith(".ends") and capacitors:
            for index, (nodes, rest) in enumerate(sorted(capacitors)):
                out.append(" ".join([f"C{index}", *nodes, *rest]))
            capacitors = []
        out.append(line)
    return "\n".join(out).rstrip() + "\n"


def extract_cell(cell, build_dir, kit=None):
    """Extract CELL from the kit layout into build_dir/extracted/CELL.spice and return that path.

    Magic runs in build_dir/scratch/PID/CELL, which holds its .ext files and log.
    """
    kit = kit or Kit()
    layout = kit.layout(cell)  # KitError for an unknown cell or a missing layout
    ports = kit_ports(cell, kit)
    rcfile = kit.magicrc
    build_dir = Path(build_dir).resolve()
    scratch = process_folder(build_dir / "scratch", cell)
    if scratch.resolve() == layout.parent.resolve():
        raise ExtractError(f"{cell}: scratch folder {scratch} is the kit's mag folder")
    if scratch.exists():
        shutil.rmtree(scratch)
    scratch.mkdir(parents=True)
    target = build_dir / "extracted" / f"{cell}.spice"

    magic = shutil.which("magic")
    if magic is None:
        raise ExtractError(f"{cell}: Magic (magic) not found on PATH")
    env = dict(os.environ)
    env.update({
        "PDK_ROOT": str(kit.root.parent),
        "EFFORT_CELL": cell,
        "EFFORT_OUT": str(scratch),
        "EFFORT_MAG_DIR": str(layout.parent),
    })
    command = [magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(TCL_SCRIPT)]
    log_path = scratch / "magic.log"
    try:
        result = subprocess.run(command, cwd=scratch, env=env, stdin=subprocess.DEVNULL,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                timeout=MAGIC_TIMEOUT)
    except subprocess.TimeoutExpired as err:
        output = err.stdout or ""
        if isinstance(output, bytes):
            output = output.decode(errors="replace")
        log_path.write_text(output)
        raise ExtractError(f"{cell}: Magic did not finish in {MAGIC_TIMEOUT} s (log {log_path}):\n{_log_tail(output)}") from None
    except OSError as err:
        raise ExtractError(f"{cell}: cannot run Magic {magic}: {err}") from None
    log_path.write_text(result.stdout)
    if result.returncode != 0:
        raise ExtractError(
            f"{cell}: Magic exited with status {result.returncode} (log {log_path}):\n{_log_tail(result.stdout)}")
    raw = scratch / f"{cell}.spice"
    if not raw.exists() or raw.stat().st_size == 0:
        raise ExtractError(f"{cell}: Magic wrote no netlist {raw} (log {log_path}):\n{_log_tail(result.stdout)}")

    text = _clean_extracted(raw.read_text(), cell, ports, raw)
    netlist = Netlist(text, raw)
    if len(netlist.subckts) != 1:
        raise ExtractError(f"{cell}: Magic's netlist {raw} holds {len(netlist.subckts)} .subckt definitions, expected one")
    if not netlist.devices and Netlist(kit.plain_netlist(cell), kit.spice).devices:
        raise ExtractError(f"{cell}: Magic's netlist {raw} has no devices, the kit netlist has some")
    return replace_text(target, text)


def write_plain(cell, build_dir, kit=None):
    """Write the kit's .subckt of CELL to build_dir/plain/CELL.spice and return that path."""
    kit = kit or Kit()
    text = kit.plain_netlist(cell)
    return replace_text(Path(build_dir) / "plain" / f"{cell}.spice", text)


# COMPARISON
NETGEN_FAILURES = (
    "**mismatch**",
    "do not match",
    "property errors",
    "failed pin matching",
    "failed matching",
    "failed to match",
    "no matching",
    "match locally but not globally",
    "port errors",
)


def _report_lines(text, count=40):
    """The report lines that tell what differs, then its final result."""
    lines = [line.rstrip() for line in text.splitlines() if line.strip()]
    final = max((i for i, line in enumerate(lines) if line.startswith("Final result")), default=len(lines))
    detail = re.compile(r"circuit1:.*circuit2:| vs\. ")
    picked = [line for line in lines[:final]
              if any(mark in line.lower() for mark in NETGEN_FAILURES) or detail.search(line)]
    return "\n".join(picked[:count] + lines[final:])


def run_netgen(cell, extracted, plain, kit, work_dir):
    """Run netgen LVS of the two netlists; return the report text, or raise ExtractError."""
    work_dir = Path(work_dir).resolve()
    work_dir.mkdir(parents=True, exist_ok=True)
    netgen = shutil.which("netgen")
    if netgen is None:
        raise ExtractError(f"{cell}: netgen not found on PATH")
    # The kit's setup, then the extracted parasitic capacitors set aside: netgen
    # compares devices and connectivity, the capacitors are not in the kit netlist.
    setup = work_dir / "netgen_setup.tcl"
    setup.write_text(
        f"source {{{kit.netgen_setup}}}\n"
        "# parasitic wiring and coupling capacitors of the extracted netlist\n"
        "ignore class c\n")
    report = work_dir / f"{cell}.lvs.report"
    if report.exists():
        report.unlink()
    command = [netgen, "-batch", "lvs",
               f"{Path(extracted).resolve()} {cell}", f"{Path(plain).resolve()} {cell}",
               str(setup), str(report)]
    log_path = work_dir / "netgen.log"
    try:
        result = subprocess.run(command, cwd=work_dir, stdin=subprocess.DEVNULL,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                timeout=NETGEN_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise ExtractError(f"{cell}: netgen did not finish in {NETGEN_TIMEOUT} s") from None
    except OSError as err:
        raise ExtractError(f"{cell}: cannot run netgen {netgen}: {err}") from None
    log_path.write_text(result.stdout)
    if result.returncode != 0:
        raise ExtractError(
            f"{cell}: netgen exited with status {result.returncode} (log {log_path}):\n{_log_tail(result.stdout)}")
    try:
        text = report.read_text()
    except OSError:
        raise ExtractError(f"{cell}: netgen wrote no report {report} (log {log_path}):\n{_log_tail(result.stdout)}") from None
    finals = re.findall(r"^Final result:\s*(.*?)\s*$", text, re.MULTILINE)
    if not finals:
        raise ExtractError(f"{cell}: netgen report {report} is unreadable, it has no 'Final result' line")
    final = finals[-1]
    failures = [line for line in text.splitlines() if any(mark in line.lower() for mark in NETGEN_FAILURES)]
    if final != "Circuits match uniquely." or failures:
        raise ExtractError(
            f"{cell}: netgen finds the extracted netlist {extracted} and the kit netlist {plain} differ "
            f"(report {report}):\n{_report_lines(text)}")
    return text


def _same(a, b):
    return math.isclose(a, b, rel_tol=1e-6, abs_tol=1e-6)


def check_netlists(cell, extracted, plain, kit):
    """Compare ports, device count and total width per model, without netgen."""
    ext = read_netlist(extracted, cell)
    ref = read_netlist(plain, cell)
    problems = []
    if ext.includes:
        problems.append(f"{extracted} is not self-contained: {ext.includes}")
    if ext.ports != ref.ports:
        problems.append(f"ports differ: extracted {ext.ports} vs kit netlist {ref.ports}")
    expected = kit_ports(cell, kit)
    if ext.ports != expected:
        problems.append(f"extracted ports {ext.ports} are not the kit's order {expected}")
    ext_counts, ref_counts = ext.device_counts(), ref.device_counts()
    for model in sorted(set(ext_counts) | set(ref_counts)):
        if ext_counts[model] != ref_counts[model]:
            problems.append(f"{model}: {ext_counts[model]} devices extracted vs {ref_counts[model]} in the kit netlist")
    ext_widths, ref_widths = ext.total_widths(), ref.total_widths()
    for model in sorted(set(ext_widths) | set(ref_widths)):
        a, b = ext_widths.get(model, 0.0), ref_widths.get(model, 0.0)
        if not _same(a, b):
            problems.append(f"{model}: total width {a:.6g} um extracted vs {b:.6g} um in the kit netlist")
    if problems:
        raise ExtractError(f"{cell}: extracted netlist {extracted} and kit netlist {plain} differ:\n  "
                           + "\n  ".join(problems))


def compare(cell, extracted, plain, kit=None, work_dir=None):
    """Raise ExtractError unless the extracted and kit netlists of CELL match.

    netgen must match nets, devices and ports uniquely without property
    errors, and the netlists themselves must agree on ports (names and order),
    device count per model and total width per model.
    """
    kit = kit or Kit()
    kit.check_cell(cell)
    if work_dir is None:
        work_dir = process_folder(Path(extracted).resolve().parent.parent / "lvs", cell)
    check_netlists(cell, extracted, plain, kit)
    run_netgen(cell, extracted, plain, kit, work_dir)


def extract_all(cells, build_dir, kit=None):
    """Extract, write the kit netlist and compare each cell; return {cell: extracted path}."""
    kit = kit or Kit()
    build_dir = Path(build_dir)
    paths = {}
    for cell in cells:
        extracted = extract_cell(cell, build_dir, kit)
        plain = write_plain(cell, build_dir, kit)
        compare(cell, extracted, plain, kit, process_folder(build_dir / "lvs", cell))
        paths[cell] = extracted
    return paths
