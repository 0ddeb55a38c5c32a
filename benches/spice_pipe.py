# ============================================================================
# spice_pipe.py  ngspice run step by step through its pipe mode
# ============================================================================

import os
import subprocess
from pathlib import Path

import measure
from measure import MeasureError

# ngspice prints a few lines per command. A command that prints more than
# this has run away, and the session ends on it rather than reading on.
LINE_LIMIT = 200000


class SpiceSession:
    """One `ngspice -p deck` process in folder, fed commands on its input.

    Every batch of commands ends with an echo of a numbered marker, and the
    session reads the output up to that marker. ngspice reads its input only
    after the deck's control block, so the first marker is sent at once and
    the deck's own `ready` line must come before it. Each wait is bounded by
    a marker, by the process ending or by LINE_LIMIT lines, never by a
    clock. The whole output goes to DECK.log in folder."""

    def __init__(self, deck, folder, ready):
        self.folder = Path(folder)
        if not (self.folder / deck).is_file():
            raise MeasureError(f"no deck {self.folder / deck}")
        self.deck = deck
        self.markers = 0
        self.log = open(self.folder / f"{Path(deck).name}.log", "w")
        try:
            self.process = subprocess.Popen(
                ["ngspice", "-p", deck], cwd=self.folder, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                stderr=subprocess.STDOUT, text=True, errors="replace", bufsize=1)
        except FileNotFoundError:
            self.log.close()
            raise MeasureError("ngspice is not on the PATH") from None
        try:
            self.first = self.command()
            if ready not in (line.strip() for line in self.first.splitlines()):
                raise MeasureError(f"{deck}: the control block ended without {ready} (see {self.log.name})")
        except MeasureError:
            self.kill()
            raise

    def __enter__(self):
        return self

    def __exit__(self, kind, value, trace):
        if kind is not None:
            self.kill()
        return False

    # ------------------------------------------------------------------------
    # Output
    # ------------------------------------------------------------------------
    def _read_to(self, marker):
        """Output lines up to the line that is exactly marker, checked for faults."""
        lines = []
        for _ in range(LINE_LIMIT):
            line = self.process.stdout.readline()
            if not line:
                self._ended(f"before it printed {marker}")
            self.log.write(line)
            if line.strip() == marker:
                self.log.flush()
                text = "".join(lines)
                faults = measure._log_faults(text)
                if faults:
                    raise MeasureError(f"{self.deck}: {faults[0]} (see {self.log.name})")
                return text
            lines.append(line)
        raise MeasureError(f"{self.deck}: {LINE_LIMIT} lines without {marker} (see {self.log.name})")

    def _ended(self, when):
        code = self.process.wait()
        self.log.close()
        raise MeasureError(f"{self.deck}: ngspice ended with code {code} {when} (see {self.log.name})")

    # ------------------------------------------------------------------------
    # Commands
    # ------------------------------------------------------------------------
    def command(self, *lines):
        """Sends the command lines and returns what ngspice printed for them."""
        if self.process.poll() is not None:
            self._ended("before a command")
        self.markers += 1
        marker = f"pipe_marker_{self.markers}"
        try:
            self.process.stdin.write("".join(f"{line}\n" for line in lines) + f"echo {marker}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            self._ended("while it was given a command")
        return self._read_to(marker)

    def cpu_seconds(self):
        """User and system CPU seconds of the running ngspice process."""
        try:
            fields = Path(f"/proc/{self.process.pid}/stat").read_text().rsplit(")", 1)[1].split()
            return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")
        except (OSError, IndexError, ValueError) as error:
            raise MeasureError(f"the CPU time of ngspice cannot be read ({error})") from None

    # ------------------------------------------------------------------------
    # End
    # ------------------------------------------------------------------------
    def close(self):
        """Quits ngspice and returns its CPU seconds, raising unless it exits with 0."""
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except BrokenPipeError:
            pass

        # The rest of the output is read to the process's end.
        for _ in range(LINE_LIMIT):
            line = self.process.stdout.readline()
            if not line:
                break
            self.log.write(line)
        else:
            self.kill()
            raise MeasureError(f"{self.deck}: ngspice went on printing after quit (see {self.log.name})")
        code = self.process.wait()
        self.log.close()
        if code != 0:
            raise MeasureError(f"{self.deck}: ngspice exit code {code} at quit (see {self.log.name})")

    def kill(self):
        if self.process.poll() is None:
            self.process.kill()
        self.process.wait()
        if not self.log.closed:
            self.log.close()
