import re
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)(\s|$)")
FAILURE = re.compile(r"(?i)timestep too small|aborted|^error|error:|^meas.*failed|no such vector|singular matrix")
DONE = "@@done"


class SessionError(RuntimeError):
    pass


class Session:
    """One ngspice process in pipe mode, so that the models load once and a transient can be
    stopped, altered and resumed from Python."""

    def __init__(self, deck, folder, log_name):
        self.log_name = log_name
        self.log = open(Path(folder) / log_name, "w")
        self.process = subprocess.Popen(["ngspice", "-p", str(deck)], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.command([])

    def command(self, lines):
        """Sends the lines and returns the figures printed as 'name = value' until they are done."""
        for line in lines + ["echo " + DONE]:
            self.process.stdin.write(line + "\n")
        self.process.stdin.flush()
        figures = {}
        while True:
            text = self.process.stdout.readline()
            if not text:
                raise SessionError(f"ngspice stopped, see {self.log_name}")
            self.log.write(text)
            text = text.strip()
            if text == DONE:
                return figures

            # a prompt echoes the command, whose words are not ngspice's own messages
            if "->" not in text and FAILURE.search(text):
                raise SessionError("ngspice: " + text)
            match = FIGURE.match(text)
            if match:
                try:
                    figures[match.group(1)] = float(match.group(2))
                except ValueError:
                    pass

    def close(self):
        self.process.stdin.write("quit\n")
        self.process.stdin.close()
        code = self.process.wait(timeout=60)
        self.log.close()
        if code != 0:
            raise SessionError(f"ngspice exited with {code}")

    def kill(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait(timeout=60)
        self.log.close()
