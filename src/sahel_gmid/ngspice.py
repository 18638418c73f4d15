"""ngspice runs, one folder each."""

import re
import shutil
import subprocess
from pathlib import Path

from .design import DesignError

END_MARKER = "sahel: end of run"
LOG = "ngspice.log"


class RunError(DesignError):
    """An ngspice run that did not end normally or left something out."""


def run_deck(kit, folder, deck, text):
    """Write a deck into its own folder beside the kit's init file and run it in batch mode.

    The folder is emptied first. The deck must end its control script by
    echoing END_MARKER, so that a log cut short is told apart from a finished one.
    """
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copyfile(kit.init, folder / ".spiceinit")
    (folder / deck).write_text(text)
    try:
        with open(folder / LOG, "w") as log:
            status = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=kit.environment(),
                                    stdin=subprocess.DEVNULL, stdout=log,
                                    stderr=subprocess.STDOUT).returncode
    except FileNotFoundError:
        raise RunError(f"{folder}: ngspice is not on PATH") from None
    return status


def read_log(folder, status):
    """Return the figures that a finished run echoed, failing unless ngspice ended normally.

    A deck reports a figure as a line 'sahel: KEY VALUE'. Any other line that
    starts with 'sahel:', but for END_MARKER, is an unparsed line.
    """
    folder = Path(folder)
    if status != 0:
        raise RunError(f"{folder}: ngspice exited with {status}{_first_error(folder)}")
    path = folder / LOG
    if not path.is_file():
        raise RunError(f"{folder}: {LOG} is missing")
    lines = path.read_text(errors="replace").splitlines()
    figures = {}
    ended = False
    for line in lines:
        if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE):
            raise RunError(f"{folder}: {line.strip()}")
        if not line.startswith("sahel:"):
            continue
        if line.strip() == END_MARKER:
            ended = True
            continue
        match = re.fullmatch(r"sahel: (\S+) (\S+)\s*", line)
        try:
            value = float(match.group(2)) if match else None
        except ValueError:
            value = None
        if value is None or match.group(1) in figures:
            raise RunError(f"{folder}: unparsed line '{line.strip()}'")
        figures[match.group(1)] = value
    if not ended:
        raise RunError(f"{folder}: the log stops before '{END_MARKER}'")
    return figures


def _first_error(folder):
    path = Path(folder) / LOG
    if not path.is_file():
        return ""
    for line in path.read_text(errors="replace").splitlines():
        if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE) or "could not" in line.lower():
            return f" ({line.strip()})"
    return ""


def version():
    """Return ngspice's own version line."""
    try:
        result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise RunError("ngspice is not on PATH") from None
    for line in result.stdout.splitlines():
        match = re.search(r"(ngspice-\S+)", line)
        if match:
            return match.group(1)
    raise RunError("ngspice -v printed no version")
