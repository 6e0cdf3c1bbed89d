from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path
from string import Template

DECKS = Path(__file__).resolve().parent.parent / "decks"
FAILURE = re.compile(r"error|too small|aborted|singular matrix|cannot|fatal", re.IGNORECASE)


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
    folder.mkdir(parents=True, exist_ok=True)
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
            ["ngspice", "-p", deck.name], cwd=folder, text=True, bufsize=1,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
            env={**os.environ, "OMP_NUM_THREADS": "1"})
        self.run([])

    def run(self, commands: list[str]) -> str:
        self.count += 1
        marker = f"@@egad_{self.count}"
        try:
            self.process.stdin.write("\n".join(commands + [f"echo {marker}"]) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SimulationError(f"{self.deck}: ngspice exited") from None
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise SimulationError(f"{self.deck}: ngspice exited\n" + "".join(lines[-20:]))
            if line.strip() == marker:
                break
            lines.append(line)
        text = "".join(lines)
        bad = [line for line in lines if FAILURE.search(line) and "echo" not in line]
        if bad:
            raise SimulationError(f"{self.deck}: {bad[0].strip()}")
        return text

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                pass
            self.process.wait()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
