"""OpenSTA runs of our checks: the Tcl words we hand it and its output, refused on any warning or error."""

import re
import shutil
import subprocess
from pathlib import Path

TIMEOUT_S = 600
PROBLEM_LINE = re.compile(r"warning|error", re.IGNORECASE)


class OpenStaError(ValueError):
    pass


def word(value, where):
    """A value as a Tcl word in braces."""
    text = str(value)
    if any(character in text for character in "{}\\\n"):
        raise OpenStaError(f"{where}: {text!r} holds a character that a Tcl word in braces cannot hold")
    return "{" + text + "}"


def problems(text):
    """Lines of OpenSTA's output that hold a warning or an error."""
    return [line.strip() for line in text.splitlines() if PROBLEM_LINE.search(line)]


def execute(tcl, folder, log):
    """OpenSTA on the script in folder, its output kept in log: (stdout, stderr, exit code). A missing tool, a
    time-out or a failed start raise OpenStaError."""
    program = shutil.which("sta")
    if program is None:
        raise OpenStaError("sta (OpenSTA) is not on PATH")
    try:
        completed = subprocess.run([program, "-no_init", "-no_splash", "-exit", str(Path(tcl).resolve())],
                                   cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                                   timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise OpenStaError(f"{tcl}: OpenSTA did not finish within {TIMEOUT_S} s") from None
    except OSError as error:
        raise OpenStaError(f"OpenSTA could not be started: {error}") from None
    Path(log).write_text(completed.stdout + completed.stderr)
    return completed.stdout, completed.stderr, completed.returncode


def judge(stdout, stderr, returncode, where):
    """stdout of a run that printed no warning or error, nothing on stderr and exited with 0; else OpenStaError."""
    found = problems(stdout + stderr)
    if found:
        raise OpenStaError(f"{where}: OpenSTA: " + " | ".join(found[:5]))
    if returncode != 0:
        raise OpenStaError(f"{where}: OpenSTA exited with {returncode}")
    if stderr.strip():
        raise OpenStaError(f"{where}: OpenSTA printed on stderr: {stderr.strip()[:200]!r}")
    return stdout


def run(tcl, folder, log):
    """OpenSTA on the script: its stdout, judged."""
    return judge(*execute(tcl, folder, log), str(log))
