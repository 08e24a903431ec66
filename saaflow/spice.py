"""One interactive ngspice session over a pipe."""

import itertools
import re
import subprocess
from pathlib import Path

# Lines of ngspice's output that make a result worthless
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|Timestep too small|"
                   r"no such vector|is not a valid .* line|Unable to open|^Undefined parameter|Too (few|many) parameters|"
                   r"doAnalyses:|run simulation\(s\) aborted|Transient op failed|Operating point failed", re.I)
# A transient held by 'stop when' reports its pause through doAnalyses, sometimes with a stale message of a
# step that it had already retried; only a pause that ngspice confirms is taken as one
PAUSED = re.compile(r"^\s*\d+\s*: condition met: stop", re.M)
PAUSE_NOTE = re.compile(r"^\s*doAnalyses: (pause requested|Too many iterations without convergence)\s*$|simulation interrupted", re.I)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class SimulationError(RuntimeError):
    """ngspice reported an error, or stopped."""


def values(text, names):
    """{name: float} of the lines 'name = number' in text; every name must be there, as a number."""
    found = {}
    for line in text.split("\n"):
        match = VALUE.match(line)
        if match and match[1].lower() in names:
            try:
                found[match[1].lower()] = float(match[2])
            except ValueError:
                raise SimulationError(f"ngspice printed {match[1]} = {match[2]}, not a number") from None
    if missing := [name for name in names if name not in found]:
        raise SimulationError(f"ngspice printed no value of {', '.join(missing)}")
    return found


def screened(output, lines, log, pause=False):
    """The text of ngspice's output lines for commands, or SimulationError where they hold an error."""
    text = "".join(output)
    if pause:
        output = [line for line in output if not PAUSE_NOTE.search(line)]
    if errors := [line for line in output if ERROR.search(line)]:
        raise SimulationError(f"ngspice: {errors[0].strip()} after {lines}; see {log}")
    if pause and not PAUSED.search(text):
        raise SimulationError(f"ngspice did not reach the stop of {lines}; see {log}")
    return text


class Session:
    """ngspice -p on a deck, taking commands and returning what each printed.

    ngspice buffers its output into a pipe, so it runs under stdbuf -oL to answer each command at once.
    """

    def __init__(self, deck, folder, name="session"):
        self.folder = Path(folder)
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        self.log = open(self.folder / f"{name}.log", "w")
        self.process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-p", path.name], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.markers = itertools.count()
        self.command([])

    def command(self, lines, pause=False):
        """Run the commands; return their output, or raise SimulationError.

        With pause, the commands end in a transient that 'stop when' holds, and its pause is not an error.
        """
        marker = f"@@done{next(self.markers)}"
        try:
            self.process.stdin.write("\n".join([*lines, f"echo {marker}", ""]))
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SimulationError(f"ngspice stopped; see {self.log.name}") from None
        output = []
        for line in self.process.stdout:
            self.log.write(line)
            self.log.flush()
            if line.strip() == marker:
                break
            if "y/n" in line:
                # ngspice asks whether to go on after an error in the netlist, and would take the next command as the answer
                self.process.kill()
                raise SimulationError(f"ngspice: {line.strip()} after {lines}; see {self.log.name}")
            output.append(line)
        else:
            raise SimulationError(f"ngspice stopped before it finished {lines}; see {self.log.name}")
        return screened(output, lines, self.log.name, pause)

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                pass
            self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()
