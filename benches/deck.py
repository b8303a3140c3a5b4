#!/usr/bin/env python3
# ------------------------------------------------------------------
# deck.py  runs a bench deck whose device probes follow the netlist
# ------------------------------------------------------------------

from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import devices, ngspice  # noqa: E402

USAGE = "usage: deck.py TEMPLATE [POST]"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\s*$")
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.I | re.M)
DEVICE_VECTOR = re.compile(r"@m\.[\w.]+\[\w+\]")


class BenchError(Exception):
    pass


def compose(template: Path, header: Path, netlist: Path) -> str:
    """The deck as ngspice runs it: title, the corner's header, the cells, the bench.

    Device probes are resolved against the cells actually simulated (extraction renumbers
    devices), and the header's parameters come again last so that the corner's values win.
    """
    text = template.read_text()
    title, _, body = text.partition("\n")
    body = INCLUDE.sub(lambda m: f".include {(template.parent / m.group(1)).resolve()}", body)
    cells = netlist.read_text()
    try:
        body = devices.expand(body, cells)
    except devices.DeviceError as exc:
        raise BenchError(str(exc)) from exc
    if re.search(r"^\.save\b", body, re.I | re.M):
        vectors = sorted(set(DEVICE_VECTOR.findall(body.lower())))
        saves = "".join(f".save {v}\n" for v in vectors)
    else:
        saves = ""
    params = "".join(ln + "\n" for ln in header.read_text().splitlines()
                     if ln.lower().startswith(".param"))
    end = re.search(r"^\.end\s*$", body, re.I | re.M)
    if end is None:
        raise BenchError(f"{template}: no .end line")
    return (f"{title}\n.include {header}\n.include {netlist}\n" + body[:end.start()]
            + saves + params + ".end\n")


def main(argv: list[str]) -> int:
    if len(argv) not in (2, 3):
        print(USAGE, file=sys.stderr)
        return 2
    env = os.environ
    try:
        folder = Path(env["SIGNOFF_DIR"]).resolve()
        header, netlist = Path(env["SIGNOFF_HEADER"]), Path(env["SIGNOFF_NETLIST"])
    except KeyError as exc:
        print(f"deck: the signoff environment is incomplete ({exc})", file=sys.stderr)
        return 2
    template = (ROOT / argv[1]).resolve()
    name = template.stem
    try:
        deck = folder / f"{name}.sp"
        deck.write_text(compose(template, header, netlist))
        text = ngspice.run(deck, folder / f"{name}.log")
    except (BenchError, ngspice.SpiceError, OSError) as exc:
        print(f"{name}: FAILED: {exc}", file=sys.stderr)
        return 1
    for line in text.splitlines():
        m = FIGURE.match(line)
        if m:
            print(f"{m.group(1)} = {m.group(2)}")

    if len(argv) == 3:
        done = subprocess.run([sys.executable, str(ROOT / argv[2])], cwd=folder,
                              capture_output=True, text=True, env=dict(env, SIGNOFF_DIR=str(folder)))
        print(done.stdout, end="")
        if done.returncode != 0:
            print(f"{name}: FAILED: {argv[2]} exited with {done.returncode}: {done.stderr.strip()}",
                  file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
