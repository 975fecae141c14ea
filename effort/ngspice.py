import ctypes
import ctypes.util
import os
import re
import threading

LIBRARY_NAMES = ("ngspice", "libngspice.so.0", "/usr/local/lib/libngspice.so")

ERROR_PATTERNS = (
    re.compile(r"\berror\b", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"\bmeas\w*\b.*\bfailed\b", re.IGNORECASE),
    re.compile(r"could not find", re.IGNORECASE),
    re.compile(r"no such vector", re.IGNORECASE),
    re.compile(r"singular matrix", re.IGNORECASE),
    re.compile(r"is not a valid .* line, ignored", re.IGNORECASE),
)

# Lines that carry the word "error" but report no fault
BENIGN_PATTERNS = (
    re.compile(r"reltol|abstol|errors? *= *0", re.IGNORECASE),
)


class SpiceError(RuntimeError):
    pass


class VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("real", ctypes.POINTER(ctypes.c_double)),
        ("complex", ctypes.c_void_p),
        ("length", ctypes.c_int),
    ]


SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
ControlledExit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
SendData = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
SendInitData = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
BackgroundRunning = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


def find_library():
    path = os.environ.get("EFFORT_LIBNGSPICE") or ctypes.util.find_library("ngspice")
    for candidate in ([path] if path else []) + list(LIBRARY_NAMES):
        try:
            return ctypes.CDLL(candidate)
        except OSError:
            continue
    raise SpiceError("libngspice not found (set EFFORT_LIBNGSPICE to its path)")


# libngspice keeps one global state per process, so a second NgSpice would drive the first one's circuit
started_in = None


class NgSpice:
    """One libngspice instance holding at most one circuit."""

    def __init__(self):
        global started_in
        if started_in == os.getpid():
            raise SpiceError("libngspice is already started in this process; start a fresh worker for another circuit")
        self.lib = find_library()
        started_in = os.getpid()
        self.lines = []
        self.exited = None
        self.lock = threading.Lock()
        self.circuit_loaded = False

        # keep the callbacks referenced, libngspice holds raw pointers to them
        self._callbacks = (
            SendChar(self._on_char),
            SendStat(lambda text, ident, user: 0),
            ControlledExit(self._on_exit),
            ctypes.cast(None, SendData),
            ctypes.cast(None, SendInitData),
            ctypes.cast(None, BackgroundRunning),
        )
        self.lib.ngSpice_Init.argtypes = [SendChar, SendStat, ControlledExit, SendData, SendInitData, BackgroundRunning, ctypes.c_void_p]
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        self.lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self.lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.lib.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        self.lib.ngSpice_Init(*self._callbacks, None)
        self.version = self.command("version -s", check=False)

    def _on_char(self, text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
                break
        self.lines.append(line)
        return 0

    def _on_exit(self, status, immediate, quit, ident, user):
        self.exited = status
        return 0

    def _errors(self, lines):
        found = []
        for line in lines:
            if any(p.search(line) for p in ERROR_PATTERNS) and not any(p.search(line) for p in BENIGN_PATTERNS):
                found.append(line)
        return found

    def command(self, text, check=True):
        start = len(self.lines)
        self.lib.ngSpice_Command(text.encode())
        output = self.lines[start:]
        if self.exited is not None:
            raise SpiceError(f"ngspice exited (status {self.exited}) on '{text}':\n" + "\n".join(self.lines[-20:]))
        if check:
            errors = self._errors(output)
            if errors:
                raise SpiceError(f"ngspice error on '{text}': {errors[0]}\n" + "\n".join(output[-20:]))
        return "\n".join(output)

    def load(self, deck_text):
        if self.circuit_loaded:
            raise SpiceError("this libngspice already holds a circuit; start a fresh worker")
        lines = [line.encode() for line in deck_text.splitlines()]
        if not lines or lines[-1].strip().lower() != b".end":
            lines.append(b".end")
        array = (ctypes.c_char_p * (len(lines) + 1))(*lines, None)
        start = len(self.lines)
        self.lib.ngSpice_Circ(array)
        output = self.lines[start:]
        errors = self._errors(output)
        if errors or self.exited is not None:
            raise SpiceError("circuit did not load: " + (errors[0] if errors else "ngspice exited") + "\n" + "\n".join(output[-20:]))
        self.circuit_loaded = True
        return "\n".join(output)

    def vector(self, name):
        import numpy
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info:
            raise SpiceError(f"no vector {name}")
        item = info.contents
        if not item.real:
            raise SpiceError(f"vector {name} is not real")
        return numpy.ctypeslib.as_array(item.real, shape=(item.length,)).copy()
