from pathlib import Path

# Matched in any letter case, since ngspice writes "Error" and "ERROR" and Icarus "ERROR" and "FATAL"
FAILURES = ("error", "fatal", "aborted", "timestep too small", "singular", "icarus shim failed",
            "transient op failed")


class LogError(Exception):
    pass


def failure(text, extra=()):
    """The first line of a simulator log that reports a failure, or None. An empty log fails."""
    if not text.strip():
        return "empty log"
    words = [word.lower() for word in FAILURES + tuple(extra)]
    for line in text.splitlines():
        lowered = line.lower()

        # The title echo is the deck's own free text.
        if lowered.startswith("circuit:"):
            continue

        # A deck that stops itself on a condition ends with "doAnalyses: pause requested", so
        # only the other doAnalyses lines fail.
        if "doanalyses" in lowered and "pause requested" not in lowered:
            return line.strip()
        if any(word in lowered for word in words):
            return line.strip()
    return None


def check(path, extra=()):
    """Raises LogError when the log is missing or empty or reports a failure."""
    path = Path(path)
    if not path.is_file():
        raise LogError(f"{path}: no log")
    line = failure(path.read_text(errors="replace"), extra)
    if line is not None:
        raise LogError(f"{path}: {line}")
