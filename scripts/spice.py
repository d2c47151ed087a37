"""Small helpers to run ngspice in batch mode and read its `name = value` lines."""

import os
import re
import subprocess
from pathlib import Path

VALUE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")

# Lines that mean the run is not to be trusted even if ngspice exits 0
FATAL = ("timestep too small", "simulation(s) aborted", "singular matrix", "no such vector",
         "could not find", "unknown subckt", "unable to find definition", "transient op started")


class SpiceError(RuntimeError):
    pass


def read_values(text):
    """Every `name = number` line of a log, the last one of each name winning."""
    values = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def write_deck(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    init = path.parent / ".spiceinit"
    if not init.exists():
        init.write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    return path


def start(path):
    """Start `ngspice -b` on a deck; its output goes to the deck's .log file."""
    path = Path(path)
    log = open(path.with_suffix(".log"), "w")
    process = subprocess.Popen(["ngspice", "-b", path.name], cwd=path.parent, stdout=log,
                               stderr=subprocess.STDOUT, env=dict(os.environ, OMP_NUM_THREADS="1"))
    return process, log


def finish(path, process, log):
    code = process.wait()
    log.close()
    text = Path(path).with_suffix(".log").read_text(errors="replace")
    lower = text.lower()
    bad = [word for word in FATAL if word in lower]
    if code != 0 or bad:
        raise SpiceError(f"{path}: ngspice exit {code} {' '.join(bad)}")
    return read_values(text)


def run(path, text=None):
    """Run one deck (written first when text is given) and return its values."""
    if text is not None:
        write_deck(path, text)
    return finish(path, *start(path))


def run_many(items, jobs=2):
    """Run (path, text) decks, at most `jobs` at a time; values in the same order."""
    items = list(items)
    results = [None] * len(items)
    for first in range(0, len(items), jobs):
        batch = []
        for index in range(first, min(first + jobs, len(items))):
            path, text = items[index]
            if text is not None:
                write_deck(path, text)
            batch.append((index, path, *start(path)))
        errors = []
        for index, path, process, log in batch:
            try:
                results[index] = finish(path, process, log)
            except SpiceError as error:
                errors.append(error)
        if errors:
            raise errors[0]
    return results


def need(values, *names, where=""):
    """The named values, or SpiceError naming the first missing one."""
    missing = [name for name in names if name not in values]
    if missing:
        raise SpiceError(f"{where}: no value for {', '.join(missing)}")
    return [values[name] for name in names]
