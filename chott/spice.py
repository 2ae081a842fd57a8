import ctypes
import ctypes.util
import os
from pathlib import Path

LIBRARY_NAMES = ("ngspice", "libngspice.so", "libngspice.so.0")
SEARCH = ("/usr/local/lib/libngspice.so", "/usr/lib/x86_64-linux-gnu/libngspice.so.0")


ANALYSES = {"op", "dc", "ac", "tran", "noise", "pz", "tf", "sens", "disto"}


class SpiceError(RuntimeError):
    pass


class _Complex(ctypes.Structure):
    _fields_ = [("real", ctypes.c_double), ("imag", ctypes.c_double)]


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("real", ctypes.POINTER(ctypes.c_double)),
        ("complex", ctypes.POINTER(_Complex)),
        ("length", ctypes.c_int),
    ]


_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


def _load():
    candidates = [os.environ.get("NGSPICE_LIBRARY", "")]
    candidates += [ctypes.util.find_library(name) or "" for name in LIBRARY_NAMES]
    candidates += list(SEARCH)
    for candidate in candidates:
        if candidate:
            try:
                return ctypes.CDLL(candidate)
            except OSError:
                continue
    raise SpiceError("libngspice was not found (set NGSPICE_LIBRARY to its path)")


class Session:
    """One ngspice session in this process: one circuit, one mismatch draw."""

    def __init__(self, log_path):
        self.log = open(log_path, "w")
        self.errors = []
        self.library = _load()
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self._print = _PRINT(self._on_print)
        self._status = _STATUS(lambda *args: 0)
        self._exit = _EXIT(self._on_exit)
        self.library.ngSpice_Init(self._print, self._status, self._exit, None, None, None, None)

    def _on_print(self, text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.log.write(line + "\n")
        lowered = line.lower()
        if lowered.startswith("error") or "fatal" in lowered or "singular matrix" in lowered:
            self.errors.append(line)
        return 0

    def _on_exit(self, status, unload, quit_, ident, user):
        self.errors.append(f"ngspice exited with status {status}")
        return 0

    def command(self, text):
        # each analysis keeps every vector of the extracted netlist; the drivers read what
        # they need at once, so the earlier plots are dropped first
        if text.split(maxsplit=1)[0] in ANALYSES:
            self._send("destroy all")
        self._send(text)

    def _send(self, text):
        self.log.write(f"> {text}\n")
        self.log.flush()
        before = len(self.errors)
        status = self.library.ngSpice_Command(text.encode())
        if status != 0 or len(self.errors) > before:
            raise SpiceError(f"ngspice failed on '{text}': {'; '.join(self.errors[before:]) or status}")

    def source(self, deck):
        self.command(f"source {Path(deck).resolve()}")

    def vector(self, name):
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or info.contents.length <= 0:
            raise SpiceError(f"ngspice has no vector '{name}'")
        length = info.contents.length
        if info.contents.real:
            return [info.contents.real[index] for index in range(length)]
        if info.contents.complex:
            return [complex(info.contents.complex[index].real, info.contents.complex[index].imag)
                    for index in range(length)]
        raise SpiceError(f"ngspice vector '{name}' holds no data")

    def current_plot(self):
        self.library.ngSpice_CurPlot.restype = ctypes.c_char_p
        return self.library.ngSpice_CurPlot().decode()

    def value(self, name):
        return self.vector(name)[0]

    def close(self):
        self.log.close()
