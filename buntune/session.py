# ----------------------------------------------------------------------------
# session.py    One ngspice session driven through a pipe
# ----------------------------------------------------------------------------

import pathlib
import re
import subprocess

from buntune import measure

SENTINEL = "@@buntune-done@@"
ERRORS = re.compile(r"^\s*(error|fatal)\b|\berror:|singular matrix|timestep too small|"
                    r"no such vector|simulation\(s\) aborted", re.IGNORECASE)


class SimulationError(Exception):
    """ngspice reported an error, or died."""


class Session:
    """An ngspice process in pipe mode, kept for the whole run.

    Every analysis of one run goes through the same session, so the die
    (ngspice's mismatch draw, made once when the netlist is expanded) stays
    the same while temperature, supply and sources change.
    """

    def __init__(self, deck, folder, log):
        self.folder = pathlib.Path(folder)
        self.log = open(log, "w")
        self.process = subprocess.Popen(
            ["ngspice", "-p", str(deck)], cwd=self.folder, text=True, bufsize=1,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.send(["set num_threads=1"])

    def send(self, lines):
        """Run control lines, return their output, raise on any error."""
        for line in lines:
            self.log.write(f"> {line}\n")
            self.process.stdin.write(line + "\n")
        self.process.stdin.write(f"echo {SENTINEL}\n")
        self.process.stdin.flush()
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(output))
                raise SimulationError("ngspice ended unexpectedly")
            # ngspice echoes each command line as it reads it, so only the
            # bare sentinel, printed by the echo command itself, ends the batch
            if line.strip() == SENTINEL:
                break
            output.append(line)
        text = "".join(output)
        self.log.write(text)
        self.log.flush()
        for line in output:
            if ERRORS.search(line):
                raise SimulationError(line.strip())
        return text

    def table(self, name, vectors, columns_each=2):
        """Write vectors with wrdata and read them back."""
        path = self.folder / f"{name}.data"
        if path.exists():
            path.unlink()
        self.send([f"wrdata {path.name} {' '.join(vectors)}"])
        return measure.read_wrdata(path, columns_each * len(vectors))

    def close(self):
        # time points and iterations of the whole session, for the README's table
        try:
            self.send(["rusage all"])
        except (SimulationError, BrokenPipeError):
            pass
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            pass
        self.process.wait(timeout=60)
        self.log.close()
