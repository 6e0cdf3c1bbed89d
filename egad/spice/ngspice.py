from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path
from string import Template

from egad import ROOT

DECKS = ROOT / "decks"
FAILURE = re.compile(r"error|too small|aborted|singular matrix|cannot|fatal", re.IGNORECASE)
PROMPT = re.compile(r"y/n|\?\s*$|anyway|press|continue\?", re.IGNORECASE)


class SimulationError(Exception):
    pass


def pdk_root() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def combined_models() -> Path:
    return pdk_root() / "sky130A" / "libs.tech" / "combined"


def deck_template(name: str) -> Template:
    path = DECKS / name
    if not path.is_file():
        raise SimulationError(f"deck template {path} not found")
    return Template(path.read_text())


def model_lines(process: str) -> str:
    combined = combined_models()
    if not (combined / "corners" / f"{process}.spice").is_file():
        raise SimulationError(f"no model corner {process} under {combined}")
    return deck_template("models.sp").substitute(combined=str(combined), process=process)


def prepare_run_folder(folder: Path) -> Path:
    """A run folder with the shared .spiceinit and no raw file of an earlier run."""
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.raw"):
        stale.unlink()
    shutil.copyfile(DECKS / "spiceinit", folder / ".spiceinit")
    return folder


class Session:
    """One ngspice process in pipe mode, fed one command group at a time."""

    def __init__(self, deck: Path, folder: Path):
        if shutil.which("ngspice") is None:
            raise SimulationError("ngspice not found on PATH")
        self.folder = folder
        self.deck = deck
        self.count = 0
        self.process = subprocess.Popen(
            ["ngspice", "-p", deck.name], cwd=folder, bufsize=0,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
            env={**os.environ, "OMP_NUM_THREADS": "1"})
        self.run([])

    def _fail(self, message: str, lines: list, context: int = 3):
        self.kill()
        tail = " | ".join(line.strip() for line in lines[-context:] if line.strip())
        raise SimulationError(f"{self.deck}: {message}" + (f" (ngspice: {tail})" if tail else ""))

    def run(self, commands: list[str]) -> str:
        """Send commands and read up to their marker, failing at the first error line.

        A prompt that waits for an answer ends the process at once, so the session
        never blocks on ngspice's standard input.
        """
        self.count += 1
        marker = f"@@egad_{self.count}"
        try:
            self.process.stdin.write(("\n".join(commands + [f"echo {marker}"]) + "\n").encode())
            self.process.stdin.flush()
        except (BrokenPipeError, ValueError):
            self._fail("ngspice exited", [])
        lines, pending = [], b""
        stream = self.process.stdout.fileno()
        while True:
            chunk = os.read(stream, 65536)
            if not chunk:
                self._fail("ngspice exited", lines + [pending.decode(errors="replace")], 10)
            pending += chunk
            *complete, pending = pending.split(b"\n")
            for raw in complete:
                line = raw.decode(errors="replace").rstrip("\r") + "\n"
                if line.strip() == marker:
                    return "".join(lines)
                lines.append(line)
                if PROMPT.search(line):
                    self._fail(f"ngspice asks '{line.strip()}'", lines)
                if FAILURE.search(line) and "echo" not in line:
                    self._fail(line.strip(), lines)
            if PROMPT.search(pending.decode(errors="replace")):
                self._fail(f"ngspice asks '{pending.decode(errors='replace').strip()}'", lines)

    def kill(self):
        if self.process.poll() is None:
            self.process.kill()
        self._reap()

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write(b"quit\n")
                self.process.stdin.flush()
            except (BrokenPipeError, ValueError):
                pass
        self._reap()

    def _reap(self):
        self.process.wait()
        for stream in (self.process.stdin, self.process.stdout):
            try:
                stream.close()
            except OSError:
                pass

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
