import ctypes
import math
import os
import re
import time
from pathlib import Path

from lofvf.kit import ngspice

FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)")
PROBE = re.compile(r"^@[mn]\.\S+\.x(\w+)\.[mn]\w+\[(w|l|nf)\]\s*=\s*(\S+)$", re.IGNORECASE)
COMPATIBILITY = "Compatibility modes selected: hs a"
# the sign-off runs ihp-sg13g2 without a compatibility mode
NO_COMPATIBILITY = "No compatibility mode selected"
RESET = "Reset re-loads circuit"
SCALE = {"w": 1e-6, "l": 1e-6, "nf": 1.0}


class CandidateError(RuntimeError):
    pass


def figures_of(lines):
    found = {}
    unreadable = []
    for line in lines:
        if not line.startswith("stdout "):
            continue
        match = FIGURE.match(line[7:].strip())
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            value = math.nan
        if math.isfinite(value):
            found[match[1]] = value
        else:
            unreadable.append(f"{match[1]} = {match[2]}")
    return found, unreadable


def trouble(lines):
    for index, line in enumerate(lines):
        if ngspice.FAILURE.search(line) and not ngspice.RECOVERED.search(plain(line)):
            message = plain(line)
            # ngspice names the card and the reason on the two lines after such an error
            if message.endswith(":"):
                message = " ".join([message] + [plain(after)[:100] for after in lines[index + 1:index + 3]])
            return message
    return None


def plain(line):
    return " ".join(line.split(" ", 1)[-1].split())


# worker side: one libngspice per process, since the library keeps global state

SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
CONTROLLED_EXIT = ctypes.CFUNCTYPE(
    ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p
)


class Simulator:
    def __init__(self, path):
        self.output = []
        self.faults = []
        self.log = []
        self.library = ctypes.CDLL(path)
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.library.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        self._callbacks = (SEND_CHAR(self._print), SEND_STAT(self._status), CONTROLLED_EXIT(self._exit))
        self.library.ngSpice_Init(*self._callbacks, None, None, None, None)

    def _print(self, text, ident, user):
        self.output.append(text.decode(errors="replace"))
        return 0

    def _status(self, text, ident, user):
        return 0

    def _exit(self, status, unload, quit, ident, user):
        self.faults.append(f"ngspice quit with status {status}")
        return 0

    def command(self, text):
        status = self.library.ngSpice_Command(text.encode())
        if status != 0:
            self.faults.append(f"ngspice returned {status} for '{text}'")

    def circuit(self, lines):
        array = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        status = self.library.ngSpice_Circ(array)
        if status != 0:
            self.faults.append(f"ngspice returned {status} for the circuit")

    def take(self):
        lines, self.output = self.output, []
        self.log += lines
        return lines

    def trouble(self, lines):
        """The first fault or error line of a step, or None."""
        faults, self.faults = self.faults, []
        return faults[0] if faults else trouble(lines)


def load(simulator, deck, short):
    simulator.circuit(deck)
    lines = simulator.take()
    problem = simulator.trouble(lines)
    if problem:
        raise CandidateError(f"the deck does not load: {problem}")
    if short == "sky130" and not any(COMPATIBILITY in line for line in lines):
        raise CandidateError(f"ngspice did not print '{COMPATIBILITY}', so set ngbehavior=hsa is not in force")
    if short != "sky130" and not any(NO_COMPATIBILITY in line for line in lines):
        raise CandidateError(f"ngspice did not print '{NO_COMPATIBILITY}', so the deck runs unlike the sign-off's")


def resize(simulator, sizes, probes):
    for name, value in sizes.items():
        simulator.command(f"alterparam {name}={value}")
    simulator.command("reset")
    lines = simulator.take()
    problem = simulator.trouble(lines)
    if problem:
        raise CandidateError(f"the sizes do not load: {problem}")
    if not any(RESET in line for line in lines):
        raise CandidateError("reset did not load the circuit again")
    # one print per device, since a print line of a few thousand characters comes back garbled
    for group in probes:
        simulator.command("print " + " ".join(group))
    lines = simulator.take()
    problem = simulator.trouble(lines)
    if problem:
        raise CandidateError(f"the sizes of the loaded circuit cannot be read: {problem}")
    check(lines, sizes)


def check(lines, sizes):
    # the loaded circuit must carry the candidate's sizes, since a failed reset can leave the last one
    seen = 0
    for line in lines:
        match = PROBE.match(plain(line))
        if not match:
            continue
        key = match[2].lower()
        name = f"{key}_{match[1].lower()}"
        expected = float(sizes[name]) * SCALE[key]
        if not math.isclose(float(match[3]), expected, rel_tol=1e-5):
            raise CandidateError(f"the circuit has {name} = {float(match[3]) / SCALE[key]:g}, not {sizes[name]}")
        seen += 1
    if seen == 0:
        raise CandidateError("the sizes of the loaded circuit cannot be read")


def serve(connection, folder, path, short):
    os.environ["OMP_NUM_THREADS"] = "1"
    os.chdir(folder)
    simulator = Simulator(path)
    simulator.take()
    while True:
        request = connection.recv()
        if request[0] == "stop":
            break
        started = time.perf_counter()
        simulator.log = []
        reply = {"ok": True}
        try:
            if request[0] == "load":
                load(simulator, request[1], short)
                reply["load"] = time.perf_counter() - started
            else:
                _, sizes, probes, control, required = request
                resize(simulator, sizes, probes)
                resized = time.perf_counter()
                # reset parses the stored deck again but does not run its .control section, so the
                # section is sourced as a script; its plots go afterwards, so that a name the next
                # candidate fails to make cannot be read from this one
                simulator.command(f"source {control}")
                lines = simulator.take()
                problem = simulator.trouble(lines)
                simulator.command("destroy all")
                simulator.take()
                reply["reset"] = resized - started
                reply["run"] = time.perf_counter() - resized
                if problem:
                    raise CandidateError(problem)
                figures, unreadable = figures_of(lines)
                if unreadable:
                    raise CandidateError(f"unreadable figure {unreadable[0]}")
                if not figures:
                    raise CandidateError("the bench printed no figure")
                missing = [name for name in required if name not in figures]
                if missing:
                    raise CandidateError(f"the bench printed no {', '.join(missing)}")
                reply["figures"] = figures
        except CandidateError as error:
            reply["ok"] = False
            reply["message"] = str(error)
        reply["log"] = simulator.log
        connection.send(reply)
        if not reply["ok"]:
            break
    connection.close()


# caller side

class Worker:
    def __init__(self, context, folder, short, deck, path):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(ngspice.spiceinit(short))
        (self.folder / "circuit.sp").write_text("\n".join(deck) + "\n")
        self.connection, child = context.Pipe()
        self.process = context.Process(target=serve, args=(child, str(self.folder), path, short), daemon=True)
        self.process.start()
        child.close()

    def ask(self, request, seconds=None):
        try:
            self.connection.send(request)
            if not self.connection.poll(seconds):
                self.process.terminate()
                return {"ok": False, "message": f"the bench ran past {seconds:g} s and was stopped", "log": []}
            return self.connection.recv()
        except (EOFError, OSError, BrokenPipeError):
            return {"ok": False, "message": f"the simulator process ended with status {self.process.exitcode}", "log": []}

    def close(self):
        try:
            self.connection.send(("stop",))
        except (OSError, BrokenPipeError):
            pass
        self.connection.close()
        self.process.join(timeout=10)
        if self.process.is_alive():
            self.process.terminate()
            self.process.join()

