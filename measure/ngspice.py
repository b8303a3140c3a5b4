# ------------------------------------------------------------------
# ngspice.py  batch ngspice runs that fail loudly
# ------------------------------------------------------------------

from __future__ import annotations

import re
import subprocess
from pathlib import Path

# lines of an ngspice log that void a run
BAD = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|"
                 r"gmin stepping failed|source stepping failed|iteration limit|singular matrix|"
                 r"no such (command|vector|variable)|is not available|unable to open|"
                 r"undefined parameter|too (few|many) parameters|transient op failed|"
                 r"no convergence", re.I)


class SpiceError(Exception):
    pass


def run(deck: Path, log: Path | None = None) -> str:
    """Run DECK in batch mode in its own folder; return its standard output, or raise SpiceError.

    Standard error goes to a file of its own (LOG with .err), because ngspice's notes on
    stderr otherwise land inside printed lines.
    """
    deck = Path(deck)
    log = Path(log) if log else deck.with_suffix(".log")
    err = log.with_suffix(".err")
    with open(log, "w") as out_file, open(err, "w") as err_file:
        done = subprocess.run(["ngspice", "-b", str(deck)], stdout=out_file, stderr=err_file,
                              cwd=deck.parent)
    text = log.read_text(errors="replace")
    bad = [ln.strip() for ln in (text + "\n" + err.read_text(errors="replace")).splitlines()
           if BAD.search(ln)]
    if done.returncode != 0 or bad:
        raise SpiceError(f"ngspice failed (exit {done.returncode}) in {log}:\n  " +
                         "\n  ".join(bad[:10] or ["(no error line; see the log)"]))
    return text


def blocks(text: str, kind: str) -> dict[str, dict[str, float]]:
    """Values printed as 'name = number' between '@KIND TAG' and the next marker."""
    out: dict[str, dict[str, float]] = {}
    tag = None
    for line in text.splitlines():
        m = re.match(r"^@(\w+) (\w+)\s*$", line.strip())
        if m:
            tag = m.group(2) if m.group(1) == kind else None
            if tag is not None:
                out[tag] = {}
            continue
        if tag is None:
            continue
        m = re.match(r"^\s*(\S.*?)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if m:
            out[tag][m.group(1)] = float(m.group(2))
    return out
