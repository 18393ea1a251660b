# ------------------------------------------------------------------------------
# spice.py  ngspice shared library driven from Python
# ------------------------------------------------------------------------------
import ctypes
import ctypes.util

import numpy as np

from . import MeasurementError


# ---- Library interface -------------------------------------------------------
_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                         ctypes.c_int, ctypes.c_void_p)


class _Complex(ctypes.Structure):
    _fields_ = [("re", ctypes.c_double), ("im", ctypes.c_double)]


class _VecInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int),
                ("flags", ctypes.c_short),
                ("realdata", ctypes.POINTER(ctypes.c_double)),
                ("compdata", ctypes.POINTER(_Complex)),
                ("length", ctypes.c_int)]


# Words in ngspice's output that void a run, as signoff treats any ngspice error.
_FATAL = ("error", "singular matrix", "timestep too small", "no convergence",
          "could not find", "unknown", "aborted")


# Commands that make a new plot.
ANALYSES = ("op", "ac", "dc", "tran", "noise", "tf", "pz", "sens", "disto")


class SpiceError(MeasurementError):
    """ngspice reported an error, or the library could not be used."""


# ---- Simulator ---------------------------------------------------------------
class Ngspice:
    """A libngspice instance with its output captured line by line.

    One instance is one ngspice process image. A circuit loaded once keeps its
    mismatch draw: sources change with `alter` and temperature with
    `option temp`, so nothing is parsed again between the trim sweep and the
    measurement (review R9). One thread a run, as signoff's start-up file sets.
    """

    _instance = None

    def __init__(self, log=None):
        if Ngspice._instance is not None:
            raise SpiceError("one ngspice image a process: reuse the first Ngspice")
        name = ctypes.util.find_library("ngspice") or "libngspice.so.0"
        try:
            self._lib = ctypes.CDLL(name)
        except OSError as exc:
            raise SpiceError(f"libngspice not found: {exc}") from exc
        self._lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VecInfo)
        self._lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.lines = []
        self._log = log
        self._cbs = (_CHAR(self._on_char), _STAT(lambda s, i, p: 0), _EXIT(self._on_exit))
        self._exited = False
        self._lib.ngSpice_Init(self._cbs[0], self._cbs[1], self._cbs[2], None, None, None, None)
        Ngspice._instance = self
        for setting in ("set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa",
                        "set numdgt=10", "set norefvalue"):
            self.cmd(setting)

    def _on_char(self, text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.lines.append(line)
        if self._log is not None:
            self._log.write(line + "\n")
        return 0

    def _on_exit(self, status, unload, quit_, ident, user):
        self._exited = True
        return 0

    def cmd(self, command, check=True):
        """Run one ngspice command; raise SpiceError on an error message.

        An analysis first destroys the plots of the analyses before it: vec() hands
        out copies, and the 64 transients of a pm or fbb run otherwise stay in the
        image (4 GB at ff_hot, which the kernel killed with seven runs beside it)."""
        words = command.split(None, 1)
        if words and words[0].lower() in ANALYSES:
            self.cmd("destroy all")
        start = len(self.lines)
        if self._log is not None:
            self._log.write(f"> {command}\n")
        status = self._lib.ngSpice_Command(command.encode())
        out = self.lines[start:]
        if self._exited:
            raise SpiceError(f"ngspice exited during: {command}")
        if check:
            bad = [l for l in out if any(w in l.lower() for w in _FATAL)
                   and "warning" not in l.lower()]
            if status != 0 or bad:
                raise SpiceError(f"ngspice failed on '{command}': {' | '.join(bad) or status}")
        return out

    def load(self, deck_path):
        self.cmd(f"source {deck_path}")

    def vec(self, name):
        """A vector of the current plot, as a float or complex numpy array."""
        info = self._lib.ngGet_Vec_Info(name.encode())
        if not info:
            raise SpiceError(f"no vector {name}")
        v = info.contents
        n = v.length
        if n <= 0:
            raise SpiceError(f"vector {name} is empty")
        if v.realdata:
            return np.array(v.realdata[:n], dtype=float)
        if v.compdata:
            return np.array([complex(c.re, c.im) for c in v.compdata[:n]])
        raise SpiceError(f"vector {name} has no data")

    def plots(self):
        """Names of all plots, newest first."""
        self._lib.ngSpice_AllPlots.restype = ctypes.POINTER(ctypes.c_char_p)
        arr = self._lib.ngSpice_AllPlots()
        names, i = [], 0
        while arr[i]:
            names.append(arr[i].decode())
            i += 1
        return names

    def setplot_with(self, vector):
        """Make the newest plot that holds `vector` the current one."""
        for plot in self.plots():
            self._lib.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
            arr = self._lib.ngSpice_AllVecs(plot.encode())
            i = 0
            while arr and arr[i]:
                if arr[i].decode().lower() == vector.lower():
                    self.cmd(f"setplot {plot}")
                    return plot
                i += 1
        raise SpiceError(f"no plot holds a vector {vector}")

    def alter(self, source, value):
        self.cmd(f"alter {source} dc={value!r}")

    def temp(self, celsius):
        self.cmd(f"option temp={celsius!r}")
