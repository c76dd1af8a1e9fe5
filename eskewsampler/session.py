"""ngspice pipe session"""

import os
import subprocess
from pathlib import Path

from .handrun import log_errors

# Transient length given to ngspice; every run stops on its own 'stop when' long before it
STOP = 2e-6


class SessionError(RuntimeError):
    """Raised when ngspice ends or reports an error during a command."""


class Session:
    """An ngspice process in pipe mode, one command at a time."""

    def __init__(self, folder, startup=None):
        environment = dict(os.environ)
        if startup is not None:
            environment.update(SPICE_USERINIT_DIR=str(Path(startup).resolve()), PDK="ihp-sg13g2")
        self.log = open(Path(folder) / "session.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", "session.sp"], cwd=folder, env=environment, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.count = 0

    def command(self, text):
        self.count += 1
        marker = f"command {self.count} done"
        self.process.stdin.write(f"{text}\necho {marker}\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise SessionError(f"ngspice ended during '{text.splitlines()[0]}'")
            self.log.write(line)
            if line.strip() == marker:
                break
            lines.append(line)
        failures = log_errors("".join(lines))
        if failures:
            raise SessionError(f"ngspice: {failures[0]}")
        return lines

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
            self.process.wait()
        self.log.close()
