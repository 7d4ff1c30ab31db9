"""One ngspice session in this process (libngspice), so that a trim search sees one mismatch sample."""

import ctypes
import ctypes.util
import re

ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                   r"could not find a valid modelname|unable to open|"
                   r"undefined parameter|is not a valid", re.I)


class SimulationError(RuntimeError):
    pass


class _Vector(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p), ("length", ctypes.c_int)]


_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class Session:
    """Commands go to ngspice one at a time. Any error line that a command prints raises SimulationError."""

    def __init__(self, log_path):
        name = ctypes.util.find_library("ngspice") or "libngspice.so.0"
        self.library = ctypes.CDLL(name)
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(_Vector)
        self.library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.log = open(log_path, "w")
        self.lines = []
        self.exited = False
        # the callbacks must outlive the session
        self._print = _PRINT(self._on_print)
        self._status = _STATUS(lambda text, number, user: 0)
        self._exit = _EXIT(self._on_exit)
        self.library.ngSpice_Init(self._print, self._status, self._exit, None, None, None, None)

    def _on_print(self, text, number, user):
        line = text.decode(errors="replace")
        line = re.sub(r"^(stdout|stderr) ?", "", line)
        self.lines.append(line)
        self.log.write(line + "\n")
        return 0

    def _on_exit(self, status, unload, quit, number, user):
        self.exited = True
        return 0

    def command(self, text):
        self.lines = []
        self.log.write(f"> {text}\n")
        returned = self.library.ngSpice_Command(text.encode())
        self.log.flush()
        errors = [line for line in self.lines if ERROR.search(line)]
        if returned or errors or self.exited:
            raise SimulationError(f"ngspice: '{text}' failed: {(errors or ['returned ' + str(returned)])[0].strip()}")
        return self.lines

    def vector(self, name):
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length < 1:
            raise SimulationError(f"ngspice has no vector {name}")
        return [info.contents.real[index] for index in range(info.contents.length)]

    def value(self, name):
        return self.vector(name)[-1]

    def close(self):
        self.log.close()
