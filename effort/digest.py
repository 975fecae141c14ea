import hashlib
import os
import re
import shutil
import subprocess
from pathlib import Path

from .kit import KitError

PACKAGE = Path(__file__).resolve().parent
EXCLUDED = (  # modules that only read results or drive commands
    "__init__.py",
    "cli.py",
    "report.py",
    "plots.py",
    "benchmark.py",
    "pending.py",
    "standalone.py",
    "cache.py",
    "digest.py",
    "assemble.py",
    "kitload.py",
    "bisection.py",
)
KIT_CORNER = "tt_025C_1v80"

PREFIX = "method digest:"
LINE = re.compile(rf"^{PREFIX} (\S+) (\S.*)$")
HEX = re.compile(r"[0-9a-f]{64}")
LIBRARY_START = re.compile(r"\blibrary\s*\(")

TOOLS = {  # name: command, stdin text
    "tool/ngspice": (["ngspice", "--version"], None),
    "tool/magic": (["magic", "--version"], None),
    "tool/netgen": (["netgen", "-batch"], "exit\n"),
}
TOOL_TIMEOUT = 60  # seconds

QUOTED_PATH = r"""(?:"([^"]*)"|'([^']*)'|(\S+))"""
INCLUDE = re.compile(rf"^\s*\.inc(?:lude)?\s+{QUOTED_PATH}", re.IGNORECASE)
LIB_CALL = re.compile(rf"^\s*\.lib\s+{QUOTED_PATH}\s+(\S+)", re.IGNORECASE)
LIB_START = re.compile(r"^\s*\.lib\s+(\S+)\s*$", re.IGNORECASE)
LIB_END = re.compile(r"^\s*\.endl\b", re.IGNORECASE)
TECH_LOAD = re.compile(r"^\s*tech\s+load\s+(\S+)")


class DigestError(RuntimeError):
    pass


# PACKAGE FILES
def package_files(root=None):
    root = Path(root) if root is not None else PACKAGE.parent
    package = root / "effort"
    if not package.is_dir():
        raise DigestError(f"package folder not found: {package}")

    paths = [path for path in sorted(package.glob("*.py")) if path.name not in EXCLUDED]
    decks = sorted((package / "decks").glob("*.sp"))
    if not paths:
        raise DigestError(f"no figure-shaping modules in {package}")
    if not decks:
        raise DigestError(f"no deck templates in {package / 'decks'}")
    paths += decks
    for name in ("cells.toml", "extract.tcl"):
        path = package / name
        if not path.is_file():
            raise DigestError(f"package file not found: {path}")
        paths.append(path)
    return {path.relative_to(root).as_posix(): path for path in paths}


# MODEL FILES
def _read_lines(path, reader=None):
    try:
        return Path(path).read_text(encoding="utf-8", errors="replace").splitlines()
    except FileNotFoundError:
        source = f" (included by {reader})" if reader else ""
        raise DigestError(f"{path}{source} not found") from None
    except OSError as error:
        raise DigestError(f"{path}: cannot read ({error.strerror})") from None


def _target(match, including):
    text = next(group for group in match.groups()[:3] if group is not None)
    return Path(os.path.normpath(Path(including).parent / os.path.expanduser(text)))


def _section_lines(path, lines, section):
    start = None
    for index, line in enumerate(lines):
        match = LIB_START.match(line)
        if match and match.group(1).lower() == section.lower():
            start = index + 1
            break
    if start is None:
        raise DigestError(f"section {section} not found in {path}")
    for index in range(start, len(lines)):
        if LIB_END.match(lines[index]):
            return lines[start:index]
    raise DigestError(f"section {section} in {path} has no .endl")


def _outside_sections(lines):
    kept = []
    inside = False
    for line in lines:
        if LIB_START.match(line):
            inside = True
        elif LIB_END.match(line):
            inside = False
        elif not inside:
            kept.append(line)
    return kept


def model_files(models_path, section):
    """Every file ngspice reads for `.lib "models_path" section`, in reading order."""
    files = []
    visited = set()

    def visit(path, section, reader):
        if (path, section and section.lower()) in visited:
            return
        visited.add((path, section and section.lower()))
        lines = _read_lines(path, reader)
        if path not in files:
            files.append(path)
        # A whole file skips its section blocks, which ngspice reads only when a .lib line calls them
        body = _section_lines(path, lines, section) if section else _outside_sections(lines)
        for line in body:
            call = LIB_CALL.match(line)
            include = INCLUDE.match(line)
            if call:
                visit(_target(call, path), call.group(4), path)
            elif include:
                visit(_target(include, path), None, path)

    models_path = Path(os.path.normpath(Path(models_path).absolute()))
    visit(models_path, section, None)
    return files


# KIT FILES
def magic_tech(magicrc):
    for line in _read_lines(magicrc):
        match = TECH_LOAD.match(line)
        if match:
            # The rc names the file under $PDK_ROOT, which is taken from the environment, so only its name is used
            name = match.group(1).replace("\\", "/").rsplit("/", 1)[-1]
            if not name.endswith(".tech"):
                name += ".tech"
            path = Path(magicrc).parent / name
            if not path.is_file():
                raise DigestError(f"Magic technology file {path} (loaded by {magicrc}) not found")
            return path
    raise DigestError(f"{magicrc} loads no technology file")


def kit_files(kit, cells, process):
    cells = list(cells)
    if not cells:
        raise DigestError("no cells given for the kit digest")
    try:
        paths = model_files(kit.models, process)
        paths += [kit.spice, kit.lef, kit.magicrc, magic_tech(kit.magicrc), kit.netgen_setup, kit.liberty(KIT_CORNER)]
        paths += [kit.layout(cell) for cell in cells]
    except KitError as error:
        raise DigestError(str(error)) from None

    root = Path(os.path.normpath(Path(kit.root).absolute()))
    names = {}
    for path in paths:
        path = Path(os.path.normpath(Path(path).absolute()))
        if not path.is_relative_to(root):
            raise DigestError(f"{path} lies outside the kit {root}")
        names["kit/" + path.relative_to(root).as_posix()] = path
    return names


# TOOL VERSIONS
def _tool_output(name, command, text):
    program = shutil.which(command[0])
    if program is None:
        raise DigestError(f"{name}: {command[0]} not found on PATH")
    feed = {"input": text} if text is not None else {"stdin": subprocess.DEVNULL}
    try:
        result = subprocess.run([program, *command[1:]], capture_output=True, text=True, errors="replace",
                                timeout=TOOL_TIMEOUT, **feed)
    except subprocess.TimeoutExpired:
        raise DigestError(f"{name}: {program} did not finish in {TOOL_TIMEOUT} s") from None
    except OSError as error:
        raise DigestError(f"{name}: cannot run {program} ({error.strerror})") from None
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-5:])
        raise DigestError(f"{name}: {program} exited with status {result.returncode}:\n{tail}")
    return result.stdout, result.stderr


def tool_versions():
    versions = {}
    for name, (command, text) in TOOLS.items():
        stdout, stderr = _tool_output(name, command, text)
        lines = [line.strip() for line in (stdout + "\n" + stderr).splitlines()]
        if name == "tool/ngspice":
            found = [line for line in lines if "ngspice-" in line]
        elif name == "tool/magic":
            first = stdout.strip().splitlines()[:1]
            found = [line.strip() for line in first if re.match(r"\d+\.\d+", line.strip())]
        else:
            found = [line for line in lines if line.startswith("Netgen")]
        if not found:
            raise DigestError(f"{name}: {' '.join(command)} printed no version line")
        versions[name] = found[0]
    return versions


# DIGEST
def file_hash(path):
    digest = hashlib.sha256()
    try:
        with open(path, "rb") as stream:
            while chunk := stream.read(1 << 20):
                digest.update(chunk)
    except OSError as error:
        raise DigestError(f"{path}: cannot read ({error.strerror})") from None
    return digest.hexdigest()


def method_digest(kit, cells, process, versions=None, root=None):
    versions = tool_versions() if versions is None else dict(versions)
    if set(versions) != set(TOOLS):
        raise DigestError(f"versions must name exactly {', '.join(sorted(TOOLS))}, got {', '.join(sorted(versions))}")
    files = package_files(root) | kit_files(kit, cells, process)
    digest = {name: file_hash(path) for name, path in files.items()}
    digest.update(versions)
    return digest


# HEADER TEXT
def header_lines(digest):
    lines = []
    for name in sorted(digest):
        value = str(digest[name])
        if not name or re.search(r"\s", name) or "*/" in name:
            raise DigestError(f"digest name {name!r} is empty or holds whitespace or */")
        # A value must come back from the comment exactly as written
        if not value or value != value.strip() or "\n" in value or "\r" in value or "*/" in value:
            raise DigestError(f"digest value of {name} ({value!r}) does not fit on one comment line")
        lines.append(f"{PREFIX} {name} {value}")
    return lines


def _leading_comment(path):
    text = ""
    comment = None
    try:
        with open(path, encoding="utf-8", errors="replace") as stream:
            for line in stream:
                text += line
                if comment is None:
                    opened = text.find("/*")
                    before = text if opened < 0 else text[:opened]
                    if LIBRARY_START.search(before):
                        raise DigestError(f"{path}: no comment before the library group")
                    closed = text.find("*/", opened + 2) if opened >= 0 else -1
                    if closed >= 0:
                        comment = text[opened + 2:closed]
                        text = text[closed + 2:]
                if comment is not None and LIBRARY_START.search(text):
                    return comment
    except FileNotFoundError:
        raise DigestError(f"{path}: library not found") from None
    except OSError as error:
        raise DigestError(f"{path}: cannot read ({error.strerror})") from None
    raise DigestError(f"{path}: no library group after a leading comment")


def read_digest(path):
    path = Path(path)
    digest = {}
    for number, line in enumerate(_leading_comment(path).splitlines(), 1):
        line = line.strip()
        if not line.startswith(PREFIX):
            continue
        match = LINE.match(line)
        if not match:
            raise DigestError(f"{path}: digest line {line!r} does not parse")
        name, value = match.group(1), match.group(2).strip()
        if not name.startswith("tool/") and not HEX.fullmatch(value):
            raise DigestError(f"{path}: digest of {name} is not a SHA-256 ({value!r})")
        if name in digest:
            raise DigestError(f"{path}: digest names {name} twice")
        digest[name] = value
    if not digest:
        raise DigestError(f"{path}: no method digest in the leading comment")
    return digest


# COMPARISON
def differences(committed, current):
    found = []
    for name in set(committed) | set(current):
        if name not in current:
            found.append((name, "removed"))
        elif name not in committed:
            found.append((name, "added"))
        elif committed[name] != current[name]:
            found.append((name, "changed"))
    return sorted(found)


def check(committed_path, current):
    found = differences(read_digest(committed_path), current)
    if not found:
        return None
    lines = [f"the committed library {committed_path} was built by another method:"]
    lines += [f"  {name} {what}" for name, what in found]
    lines.append("A change to the method lands only together with a full rebuild (make library) "
                 "and its committed library, figures and reports.")
    raise DigestError("\n".join(lines))
