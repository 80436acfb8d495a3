# ------------------------------------------------------------------------------
# ngspice.py  ngspice sessions in pipe mode
# ------------------------------------------------------------------------------
"""One ngspice process per search, driven command by command."""

import itertools
import math
import re
import subprocess
from pathlib import Path

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf)\b(.*)$")
ERROR = re.compile(r"(?im)^\s*(error\b|.*\bfailed!|.*simulation\(s\) aborted|.*timestep too small|.*no such vector|"
                   r".*unable to open|.*too (few|many) parameters|warning from checkvalid)")


class SimulationError(RuntimeError):
    pass


class Session:
    """ngspice -p on one deck. Every command ends with an echo of the current plot."""

    def __init__(self, deck, folder, log="session.log"):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.log = open(self.folder / log, "w")
        self.process = subprocess.Popen(["ngspice", "-p", str(Path(deck).resolve())], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.tags = itertools.count()
        self.command("set num_threads=1")
        self.command("set strict_errorhandling")

    def command(self, text):
        """Run one control line; returns (output, plot). Any error line raises."""
        tag = f"SAPTREL_DONE_{next(self.tags)}"
        try:
            self.process.stdin.write(f"{text}\necho {tag} $curplot\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SimulationError(f"ngspice ended before '{text}'; see {self.log.name}") from None
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(lines))
                raise SimulationError(f"ngspice ended during '{text}'; see {self.folder / self.log.name}")
            if line.startswith(tag):
                break
            lines.append(line)
        output = "".join(lines)
        self.log.write(f"> {text}\n{output}")
        self.log.flush()
        if bad := ERROR.search(output):
            raise SimulationError(f"ngspice: '{bad[0].strip()}' after '{text}'")
        return output, line.split()[1] if len(line.split()) > 1 else ""

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            pass
        self.process.wait(timeout=60)
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()


def values(text):
    """{name: value} of every 'name = number' line; a name printed twice keeps its last value."""
    found = {}
    for line in text.split("\n"):
        match = VALUE.match(line)
        if match:
            number = float(match[2])
            if not math.isfinite(number):
                raise SimulationError(f"ngspice printed {match[1]} = {match[2]}")
            found[match[1].lower()] = number
    return found


def need(found, *names):
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"ngspice printed no value for {', '.join(missing)}")
    return [found[name] for name in names]
