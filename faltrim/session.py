import ctypes
import ctypes.util
import os
import re
import threading
from pathlib import Path

LIBRARY_PATHS = ("/usr/local/lib/libngspice.so", "libngspice.so.0")

# Lines that void a simulation. Warnings and notes are allowed through, so
# "Warning: singular matrix" during gmin stepping does not count.
ERROR_PATTERN = re.compile(
    r"^(error|fatal|mif-error)|simulation\(s\) aborted|timestep too small"
    r"|circuit not parsed|cannot recover|failed!|no such command",
    re.IGNORECASE,
)
ALLOWED_PATTERN = re.compile(r"^(warning|note)\b", re.IGNORECASE)

# A failed operating point falls back to a transient one, which can leave the
# core half on, so a session that asks for a plain op treats it as a failure.
OP_FALLBACK_PATTERN = re.compile(r"transient op", re.IGNORECASE)


class SpiceError(RuntimeError):
    """An ngspice error line, a failed command or a missing vector."""


def error_lines(lines):
    """Return the lines of ngspice output that report an error."""
    found = []
    for line in lines:
        text = line.strip()
        for prefix in ("stderr ", "stdout "):
            if text.startswith(prefix):
                text = text[len(prefix):].strip()
        if not text or ALLOWED_PATTERN.match(text):
            continue
        if ERROR_PATTERN.search(text):
            found.append(text)
    return found


def read_init_lines(folder):
    """Return the set lines of the .spiceinit in folder."""
    path = Path(folder) / ".spiceinit"
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0] in ("set", "setcs"):
            lines.append(line.strip())
    return lines


# LIBRARY BINDING

class VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("real", ctypes.POINTER(ctypes.c_double)),
        ("complex", ctypes.c_void_p),
        ("length", ctypes.c_int),
    ]


SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SEND_STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
CONTROLLED_EXIT = ctypes.CFUNCTYPE(
    ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p
)
SEND_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
SEND_INIT_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
BACKGROUND_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class _Library:
    """The one libngspice of this process, with its captured output."""

    def __init__(self, path=None):
        candidates = [path] if path else [os.environ.get("FALTRIM_LIBNGSPICE")]
        candidates += list(LIBRARY_PATHS) + [ctypes.util.find_library("ngspice")]
        self.handle = None
        for candidate in candidates:
            if not candidate:
                continue
            try:
                self.handle = ctypes.CDLL(candidate)
                break
            except OSError:
                continue
        if self.handle is None:
            raise SpiceError("libngspice not found")
        self.lock = threading.Lock()
        self.output = []
        self.exited = None
        self.handle.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self.handle.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.handle.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.handle.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        self.handle.ngSpice_CurPlot.restype = ctypes.c_char_p
        # Keep the callbacks referenced, or ctypes frees them under ngspice.
        self.callbacks = (
            SEND_CHAR(self._send_char),
            SEND_STATUS(lambda text, ident, user: 0),
            CONTROLLED_EXIT(self._controlled_exit),
            SEND_DATA(lambda data, count, ident, user: 0),
            SEND_INIT_DATA(lambda data, ident, user: 0),
            BACKGROUND_RUNNING(lambda running, ident, user: 0),
        )
        status = self.handle.ngSpice_Init(
            self.callbacks[0], self.callbacks[1], self.callbacks[2],
            self.callbacks[3], self.callbacks[4], self.callbacks[5], None,
        )
        if status != 0:
            raise SpiceError(f"ngSpice_Init returned {status}")

    def _send_char(self, text, ident, user):
        self.output.append(text.decode(errors="replace"))
        return 0

    def _controlled_exit(self, status, immediate, quit, ident, user):
        self.exited = status
        return 0


_library = None


def library(path=None):
    global _library
    if _library is None:
        _library = _Library(path)
    return _library


# SESSION

class Session:
    """One ngspice session in this process: load a circuit, run commands, read vectors.

    Every ngspice error line raises SpiceError. The library is shared by the whole
    process, so a new Session removes the circuits of the one before.
    """

    def __init__(self, init_folder=None, library_path=None):
        self.library = library(library_path)
        if self.library.exited is not None:
            raise SpiceError("ngspice has exited in this process and cannot be reused")
        self.log = []
        self.command("destroy all")
        self._remove_circuits()
        folder = init_folder or os.environ.get("SPICE_USERINIT_DIR")
        if folder:
            for line in read_init_lines(folder):
                self.command(line)

    def _remove_circuits(self):
        for _ in range(1000):
            with self.library.lock:
                self.library.output.clear()
                self.library.handle.ngSpice_Command(b"remcirc")
                text = " ".join(self.library.output).lower()
                self.library.output.clear()
            if "no circuit" in text:
                return
        raise SpiceError("cannot remove the circuits of an earlier session")

    def _collect(self, what):
        lines = list(self.library.output)
        self.library.output.clear()
        self.log.extend(lines)
        if self.library.exited is not None:
            raise SpiceError(f"ngspice asked to exit with status {self.library.exited} during {what}")
        errors = error_lines(lines)
        if errors:
            raise SpiceError(f"{what}: " + " | ".join(errors))
        return lines

    def command(self, text):
        """Run one ngspice command and return its output lines."""
        with self.library.lock:
            self.library.output.clear()
            status = self.library.handle.ngSpice_Command(text.encode())
            lines = self._collect(text)
        if status != 0:
            raise SpiceError(f"{text}: ngspice returned {status}")
        return lines

    def variable(self, name):
        """Return an ngspice option variable as text, or '' when unset."""
        lines = self.command(f"echo ${name}")
        values = [line.split(None, 1)[1] if line.startswith("stdout ") else line for line in lines]
        text = " ".join(value.strip() for value in values).strip()
        return "" if text.startswith("$") else text

    def load(self, lines):
        """Load a circuit from its lines, a title first."""
        lines = list(lines)
        if not lines or lines[-1].strip().lower() != ".end":
            lines.append(".end")
        array = (ctypes.c_char_p * (len(lines) + 1))()
        for index, line in enumerate(lines):
            array[index] = line.encode()
        array[len(lines)] = None
        with self.library.lock:
            self.library.output.clear()
            status = self.library.handle.ngSpice_Circ(array)
            output = self._collect("loading the circuit")
        if status != 0:
            raise SpiceError(f"loading the circuit: ngspice returned {status}")
        if not any("Circuit:" in line for line in output):
            raise SpiceError("loading the circuit: no circuit was parsed")
        return output

    def operating_point(self):
        """Run op and fail if it fell back to a transient operating point."""
        lines = self.command("op")
        fallback = [line for line in lines if OP_FALLBACK_PATTERN.search(line)]
        if fallback:
            raise SpiceError("op did not converge directly: " + fallback[0].strip())
        return lines

    def vector(self, name):
        """Return the real values of a vector of the current plot."""
        pointer = self.library.handle.ngGet_Vec_Info(name.lower().encode())
        if not pointer:
            raise SpiceError(f"no such vector {name}")
        info = pointer.contents
        if not info.real or info.length < 1:
            raise SpiceError(f"vector {name} holds no real data")
        return [info.real[index] for index in range(info.length)]

    def value(self, name):
        """Return the last value of a real vector, as after an op."""
        return self.vector(name)[-1]
