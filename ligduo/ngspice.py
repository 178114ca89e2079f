# ==========================================================================
# ngspice.py   one ngspice shared-library session
# ==========================================================================

import ctypes
import os
import pathlib

import numpy as np

LIBRARY_PATHS = ("/usr/local/lib/libngspice.so", "libngspice.so")
ERROR_WORDS   = ("fatal", "timestep too small", "simulation interrupted", "aborted",
                 "could not be simulated", "cannot recover")


class NgspiceError(Exception):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("real", ctypes.POINTER(ctypes.c_double)),
        ("complex", ctypes.c_void_p),
        ("length", ctypes.c_int),
    ]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT      = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                              ctypes.c_int, ctypes.c_void_p)


def _load_library():
    for name in LIBRARY_PATHS:
        try:
            return ctypes.CDLL(name)
        except OSError:
            continue
    raise NgspiceError("libngspice is not installed")


class Session:
    """A circuit held in one ngspice process, so every analysis shares one mismatch draw."""

    def __init__(self, log_path):
        self.log = open(log_path, "w")
        self.errors = []
        self.exited = False
        self.lib = _load_library()
        self._callbacks = (_SEND_CHAR(self._on_char), _SEND_STAT(self._on_stat), _EXIT(self._on_exit))
        self.lib.ngSpice_Init(*self._callbacks, None, None, None, None)
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self._start_up()

    # The shared library does not read the start-up file that the batch
    # program reads, so its commands (OSDI models, one thread) are sent here.
    def _start_up(self):
        folder = os.environ.get("SPICE_USERINIT_DIR")
        if not folder:
            raise NgspiceError("SPICE_USERINIT_DIR is not set, so the kit's OSDI models cannot be loaded")
        path = pathlib.Path(folder) / ".spiceinit"
        try:
            lines = path.read_text().splitlines()
        except OSError as error:
            raise NgspiceError(f"{path}: {error}") from error
        for line in lines:
            if line.strip() and not line.lstrip().startswith("*"):
                self.command(line.strip())

    def _on_char(self, text, ident, user):
        line = text.decode(errors="replace")
        self.log.write(line + "\n")
        body = line.split(" ", 1)[1] if " " in line else line
        # A warning that gmin stepping failed is followed by another method,
        # so only errors and aborted analyses count.
        lowered = body.lower()
        if lowered.startswith("error") or any(word in lowered for word in ERROR_WORDS):
            self.errors.append(body)
        return 0

    def _on_stat(self, text, ident, user):
        return 0

    def _on_exit(self, status, unload, quit_, ident, user):
        self.exited = True
        self.errors.append(f"ngspice exited with status {status}")
        return 0

    def note(self, text):
        self.log.write(f"# {text}\n")
        self.log.flush()

    def command(self, text):
        self.errors.clear()
        self.log.write(f"> {text}\n")
        status = self.lib.ngSpice_Command(text.encode())
        self.log.flush()
        if status != 0 or self.errors or self.exited:
            raise NgspiceError(f"'{text}' failed: {'; '.join(self.errors) or status}")

    # A transient of the extracted macro spends half its time factoring the
    # matrix, which KLU does 2.4 times faster than Sparse 1.3 with the same
    # result to 1e-4 dB. Operating points stay on Sparse: under KLU they lost
    # convergence at some corners and seeds and differ by 0.6 uV, which the
    # trim's draw check would see. Should a transient's own operating point
    # fail under KLU, the run is repeated on Sparse, and the log says so.
    def tran(self, step, stop, start, tmax):
        text = f"tran {step} {stop} {start} {tmax}"
        self.command("option klu")
        try:
            self.command(text)
        except NgspiceError as error:
            self.note(f"the transient failed under KLU ({error}); repeated on Sparse 1.3")
            self.command("option sparse")
            self.command(text)
        finally:
            if not self.exited:
                self.command("option sparse")

    def load(self, deck_path):
        self.command(f"source {pathlib.Path(deck_path).resolve()}")

    def vector(self, name):
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length <= 0:
            raise NgspiceError(f"no real vector {name}")
        length = info.contents.length
        return np.ctypeslib.as_array(info.contents.real, shape=(length,)).copy()

    def complex_vector(self, name):
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info or info.contents.length <= 0:
            raise NgspiceError(f"no vector {name}")
        length = info.contents.length
        if info.contents.complex:
            pairs = ctypes.cast(info.contents.complex, ctypes.POINTER(ctypes.c_double))
            values = np.ctypeslib.as_array(pairs, shape=(length, 2)).copy()
            return values[:, 0] + 1j * values[:, 1]
        if info.contents.real:
            return np.ctypeslib.as_array(info.contents.real, shape=(length,)).astype(complex)
        raise NgspiceError(f"vector {name} holds no data")

    def scalar(self, name):
        values = self.vector(name)
        if len(values) != 1:
            raise NgspiceError(f"vector {name} holds {len(values)} values, not one")
        return float(values[0])

    def close(self):
        self.log.close()
