"""A small driver for ngspice's shared library, for runs that decide between analyses."""

import ctypes
import ctypes.util
import os
import shutil
from pathlib import Path


class SpiceError(Exception):
    """ngspice failed or gave no value."""


def command_bench(error, *needed):
    """Header, netlist and folder of a command bench, with the kit's .spiceinit copied into the folder.

    error is the exception raised for anything missing, and needed lists more files that must exist.
    """
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise error(f"{', '.join(missing)} not set; run this through signoff")
    header, netlist, folder = (Path(os.environ[name]) for name in names)
    for path in (header, netlist, *needed):
        if not Path(path).is_file():
            raise error(f"{path} is missing")
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not kit.is_file():
        raise error(f"{kit} is missing")
    shutil.copy(kit, folder / ".spiceinit")
    os.environ["PDK"] = "ihp-sg13g2"
    return header, netlist, folder


class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("realdata", ctypes.POINTER(ctypes.c_double)), ("compdata", ctypes.c_void_p),
                ("length", ctypes.c_int)]


_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_SOURCE = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.POINTER(ctypes.c_double), ctypes.c_double, ctypes.c_char_p,
                           ctypes.c_int, ctypes.c_void_p)


class Spice:
    """ngspice in this process. source(name, time) gives the value of each 'external' voltage or current source."""

    def __init__(self, library=None, source=None):
        name = library or os.environ.get("NGSPICE_LIBRARY") or ctypes.util.find_library("ngspice")
        if not name:
            raise SpiceError("libngspice is not installed")
        self.lib = ctypes.CDLL(name)
        self.log = []
        self.exited = False
        # keep the callbacks alive as long as the library may call them
        self._callbacks = (_PRINT(self._print), _STATUS(lambda *_: 0), _EXIT(self._exit),
                           _RUNNING(lambda *_: 0))
        self.lib.ngSpice_Init.argtypes = [_PRINT, _STATUS, _EXIT, ctypes.c_void_p, ctypes.c_void_p,
                                          _RUNNING, ctypes.c_void_p]
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        printer, status, leave, running = self._callbacks
        self.lib.ngSpice_Init(printer, status, leave, None, None, running, None)
        if source:
            self._source = source
            self._source_callback = _SOURCE(self._external)
            self._ident = ctypes.c_int(0)
            self.lib.ngSpice_Init_Sync.argtypes = [_SOURCE, _SOURCE, ctypes.c_void_p,
                                                   ctypes.POINTER(ctypes.c_int), ctypes.c_void_p]
            self.lib.ngSpice_Init_Sync(self._source_callback, self._source_callback, None,
                                       ctypes.byref(self._ident), None)

    def _external(self, value, time, name, _ident, _user):
        value[0] = self._source(name.decode().lower(), time)
        return 0

    def _print(self, text, _ident, _user):
        self.log.append(text.decode(errors="replace"))
        return 0

    def _exit(self, status, _unload, _quit, _ident, _user):
        self.exited = True
        return 0

    def command(self, line):
        start = len(self.log)
        if self.lib.ngSpice_Command(line.encode()) != 0 or self.exited:
            raise SpiceError(f"ngspice refused '{line}'")
        new = self.log[start:]
        for index, entry in enumerate(new):
            if "error" in entry.lower():
                raise SpiceError(f"'{line}': " + " ".join(text.strip() for text in new[index:index + 3]))

    def value(self, name):
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.realdata or info.contents.length < 1:
            raise SpiceError(f"no vector {name}")
        return info.contents.realdata[info.contents.length - 1]

    def vector(self, name):
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.realdata or info.contents.length < 2:
            raise SpiceError(f"no vector {name}")
        return [info.contents.realdata[index] for index in range(info.contents.length)]
