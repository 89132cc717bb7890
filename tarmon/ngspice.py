"""In-process ngspice through libngspice, so that one circuit keeps its mismatch draw across many analyses."""

import ctypes
import ctypes.util
import os

import numpy as np


class SimulationError(RuntimeError):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("realdata", ctypes.POINTER(ctypes.c_double)),
        ("compdata", ctypes.c_void_p),
        ("length", ctypes.c_int),
    ]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_CONTROLLED_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                                    ctypes.c_int, ctypes.c_void_p)
_SEND_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_SEND_INIT_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_BG_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

# messages that void a run, as signoff treats them
_FATAL = ("error", "fatal", "singular matrix", "timestep too small", "could not find a valid modelname")


def _library_path():
    path = os.environ.get("TARMON_LIBNGSPICE") or ctypes.util.find_library("ngspice")
    if not path:
        raise SimulationError("libngspice not found (set TARMON_LIBNGSPICE)")
    return path


class Ngspice:
    """One ngspice instance; the library holds a single one per process."""

    _instance = None

    def __new__(cls, log=None):
        if cls._instance is None:
            cls._instance = super().__new__(cls)
            cls._instance._started = False
        return cls._instance

    def __init__(self, log=None):
        if self._started:
            self.log = log
            return
        self.log = log
        self.lines = []
        self.exited = None
        self._lib = ctypes.CDLL(_library_path())
        self._lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self._lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self._lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self._lib.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        self._lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        self._lib.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        self._lib.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
        self._callbacks = (
            _SEND_CHAR(self._on_char),
            _SEND_STAT(lambda *args: 0),
            _CONTROLLED_EXIT(self._on_exit),
            _SEND_DATA(0),
            _SEND_INIT_DATA(0),
            _BG_RUNNING(lambda *args: 0),
        )
        status = self._lib.ngSpice_Init(*self._callbacks, None)
        if status != 0:
            raise SimulationError(f"ngSpice_Init returned {status}")
        self._started = True

    def _on_char(self, text, ident, user):
        line = text.decode(errors="replace")
        self.lines.append(line)
        if self.log is not None:
            self.log.write(line + "\n")
            self.log.flush()
        return 0

    def _on_exit(self, status, unload, quit_request, ident, user):
        self.exited = status
        return 0

    def _check(self, start, what):
        for line in self.lines[start:]:
            text = line.split(" ", 1)[-1].lower()
            if line.startswith("stderr") and any(word in text for word in _FATAL):
                raise SimulationError(f"{what}: {line}")
        if self.exited is not None:
            raise SimulationError(f"{what}: ngspice exited with status {self.exited}")

    def command(self, text):
        start = len(self.lines)
        status = self._lib.ngSpice_Command(text.encode())
        if status != 0:
            raise SimulationError(f"{text}: ngSpice_Command returned {status}")
        self._check(start, text)
        return self.lines[start:]

    def circuit(self, lines):
        start = len(self.lines)
        encoded = [line.encode() for line in lines] + [b".end", None]
        array = (ctypes.c_char_p * len(encoded))(*encoded)
        status = self._lib.ngSpice_Circ(array)
        if status != 0:
            raise SimulationError(f"ngSpice_Circ returned {status}")
        self._check(start, "circuit")

    def vector(self, name):
        info = self._lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.realdata or info.contents.length <= 0:
            raise SimulationError(f"no vector {name}")
        length = info.contents.length
        return np.ctypeslib.as_array(info.contents.realdata, shape=(length,)).copy()

    def vector_names(self):
        """Names of the vectors in the current plot."""
        plot = self._lib.ngSpice_CurPlot()
        names = self._lib.ngSpice_AllVecs(plot)
        found = []
        index = 0
        while names and names[index]:
            found.append(names[index].decode())
            index += 1
        return found

    def tran(self, step, stop, vectors):
        """Run a transient (times in seconds) and return its time axis and the named vectors."""
        self.command(f"tran {step:.6g} {stop:.6g}")
        time = self.vector("time")
        if time[-1] < 0.999 * stop:
            raise SimulationError(f"transient stopped at {time[-1]:.4g} s of {stop} s")
        data = {name: self.vector(name) for name in vectors}
        self.command("destroy all")
        return time, data
