"""Running ngspice for the command benches.

Batch decks go through the ngspice program. The trim search needs one
simulator session for a whole mismatch sample, so it drives libngspice.
"""

import ctypes
import ctypes.util
import os
import subprocess
import time
from pathlib import Path

from .figures import BenchOutputError

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

ERROR_MARKS = ("Error:", "error:", "ERROR", "Fatal", "fatal", "doAnalyses", "simulation(s) aborted",
               "no such vector", "Timestep too small")
# d_cosim prints this for a program it can't open and then runs on with no logic
PROGRAM_MISSING = "Unable to open input file"


class SimulationError(RuntimeError):
    """ngspice stopped, or reported an error that voids the run."""


def root():
    return Path(os.environ.get("KEESAR_ROOT", Path(__file__).resolve().parent.parent))


def logic_build():
    return root() / "build" / "logic"


def place_programs(folder):
    """Link the compiled logic into a run folder, where decks name it without a path.

    ngspice lowercases d_cosim's sim_args, so an absolute path through a folder named with
    capitals never loads. The programs' own names are lowercase.
    """
    for program in sorted(logic_build().glob("*.vvp")):
        if program.name != program.name.lower():
            raise SimulationError(f"{program}: a cosimulated program's name must be lowercase")
        link = Path(folder) / program.name
        if link.is_symlink() or link.exists():
            link.unlink()
        link.symlink_to(program.resolve())


def run_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR", root() / "build" / "work"))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    return folder


def check_log(text, where):
    for line in text.splitlines():
        if PROGRAM_MISSING in line:
            raise SimulationError(f"{where}: the cosimulated logic did not load, so the deck ran "
                                  f"without it ({line.strip()}); run make logic, and name the "
                                  f"program in lowercase relative to the run folder")
        if any(mark in line for mark in ERROR_MARKS):
            raise SimulationError(f"{where}: {line.strip()}")


def run_batch(deck_text, name, folder=None):
    """Run one deck with ngspice -b in the run folder and return its output."""
    return start_batches([(name, deck_text)], folder)[name]


def start_batches(jobs, folder=None, limit=None):
    """Run several decks side by side; jobs is a list of (name, deck_text), started in order.

    At most `limit` run at once (all of them without one). A whole-converter deck holds about
    1.1 GB, so a bench that starts many of them keeps to a limit.
    """
    folder = Path(folder) if folder else run_folder()
    place_programs(folder)
    waiting = list(jobs)
    running = {}
    outputs = {}
    try:
        while waiting or running:
            while waiting and (limit is None or len(running) < limit):
                name, text = waiting.pop(0)
                (folder / f"{name}.sp").write_text(text)
                log = open(folder / f"{name}.log", "w")
                running[name] = (subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                                                  stdout=log, stderr=subprocess.STDOUT, text=True), log)
            name, code = wait_any(running, folder)
            running.pop(name)[1].close()
            text = (folder / f"{name}.log").read_text()
            check_log(text, name)
            if code != 0:
                raise SimulationError(f"{name}: ngspice exited with {code}, see {folder / name}.log")
            outputs[name] = text
    finally:
        # one failed deck voids the batch, so the others are stopped rather than left running
        for process, log in running.values():
            if process.poll() is None:
                process.kill()
                process.wait()
            log.close()
    return {name: outputs[name] for name, _ in jobs}


def wait_any(running, folder):
    """(name, exit code) of the first of the running decks to finish.

    A deck whose logic did not load would run on without it, for hours where nothing then
    stops its transient, so it is ended as soon as its log shows that.
    """
    while True:
        for name, (process, _) in running.items():
            code = process.poll()
            if code is not None:
                return name, code
            with open(folder / f"{name}.log", errors="replace") as log:
                if PROGRAM_MISSING in log.read(8192):
                    process.kill()
                    return name, process.wait()
        time.sleep(0.5)


class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p),
                ("length", ctypes.c_int)]


_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                         ctypes.c_void_p)


class Session:
    """One libngspice session: load a deck once, then run commands on it.

    Every line ngspice prints is kept; an error line raises SimulationError
    at the command that caused it.
    """

    def __init__(self, log_path):
        # compatibility mode is read from .spiceinit at start, in the current folder
        os.chdir(Path(log_path).parent)
        place_programs(Path(log_path).parent)
        name = ctypes.util.find_library("ngspice") or "libngspice.so.0"
        self.lib = ctypes.CDLL(name)
        self.lines = []
        self.exited = False
        self.log_path = Path(log_path)
        self._callbacks = (_PRINT(self._on_print), _STATUS(lambda *a: 0), _EXIT(self._on_exit))
        self.lib.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2],
                              None, None, None, None)
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)

    def _on_print(self, text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.lines.append(line)
        return 0

    def _on_exit(self, status, unload, quit_, ident, user):
        self.exited = True
        return 0

    def command(self, text):
        mark = len(self.lines)
        self.lib.ngSpice_Command(text.encode())
        new = "\n".join(self.lines[mark:])
        self.log_path.write_text("\n".join(self.lines))
        if self.exited:
            raise SimulationError(f"ngspice exited at '{text}'")
        check_log(new, f"ngspice '{text}'")
        return new

    def vector(self, name):
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length < 1:
            raise BenchOutputError(f"ngspice has no vector '{name}'")
        return [info.contents.real[i] for i in range(info.contents.length)]
