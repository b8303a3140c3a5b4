# ------------------------------------------------------------------
# devices.py  MOS instances of a netlist found by their terminals
# ------------------------------------------------------------------

from __future__ import annotations

import re

PREFIX = "sky130_fd_pr__"
ANY = "*"


class DeviceError(Exception):
    pass


def instances(netlist: str, subckt: str) -> list[list[str]]:
    """Instance lines (joined, lower case, split) of one subcircuit of a SPICE file."""
    lines, out, inside, found = [], [], False, False
    for raw in netlist.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for ln in lines:
        words = ln.lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == subckt.lower()
            found = found or inside
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith(("x", "m")):
            out.append(words)
    if not found:
        raise DeviceError(f"no subcircuit {subckt} in the netlist")
    return out


def _nets(spec: str) -> set[str] | None:
    return None if spec == ANY else {n.lower() for n in spec.split("|")}


def find(netlist: str, subckt: str, model: str, drains: str, sources: str) -> list[str]:
    """Every MOS instance of MODEL from DRAINS to SOURCES ('a|b' lists, '*' any net).

    Extraction draws each finger as a device of its own and may swap drain and source, so
    an instance matches in either order.
    """
    want_d, want_s = _nets(drains), _nets(sources)
    if want_d is None and want_s is None:
        raise DeviceError("give the drain or the source net")
    name = (PREFIX + model).lower()
    found = []
    for words in instances(netlist, subckt):
        if len(words) < 6 or words[5] != name:
            continue
        d, s = words[1], words[3]
        if ((want_d is None or d in want_d) and (want_s is None or s in want_s)) or \
                ((want_d is None or s in want_d) and (want_s is None or d in want_s)):
            found.append(words[0])
    if not found:
        raise DeviceError(f"no {model} from {drains} to {sources} in subcircuit {subckt}")
    return found


def find_unit(netlist: str, subckt: str, model: str, out: str, supply: str) -> list[str]:
    """A current source from SUPPLY to OUT: one device, or an upper and a lower in series."""
    name = (PREFIX + model).lower()
    for words in instances(netlist, subckt):
        if len(words) < 6 or words[5] != name:
            continue
        d, s = words[1], words[3]
        if out.lower() in (d, s):
            inner = s if d == out.lower() else d
            if inner == supply.lower():
                return [words[0]]
            return [find(netlist, subckt, model, inner, supply)[0], words[0]]
    raise DeviceError(f"no {model} on {out} in subcircuit {subckt}")


def probe(path: str, inst: str, model: str, what: str) -> str:
    return f"@m.{path}.{inst}.m{PREFIX}{model}[{what}]".lower()


def current_sum(netlist: str, path: str, subckt: str, model: str, drains: str,
                sources: str) -> str:
    """An ngspice expression of the summed drain current of the matching instances.

    ngspice's BSIM4 reports id in the device's own direction of conduction, whichever
    terminal the netlist names drain, so the fingers' currents simply add.
    """
    terms = [probe(path, inst, model, "id") for inst in find(netlist, subckt, model, drains, sources)]
    return "(" + " + ".join(terms) + ")"


def parameter(netlist: str, path: str, subckt: str, model: str, drains: str, sources: str,
              what: str) -> str:
    """One device parameter (vdsat, gm) of the first matching instance."""
    inst = find(netlist, subckt, model, drains, sources)[0]
    return probe(path, inst, model, what)


PLACEHOLDER = re.compile(r"@(IDS|DEV) ([^@\n]+)@")


def expand(deck: str, netlist: str) -> str:
    """Replaces @IDS path subckt model drains sources@ and
    @DEV path subckt model drains sources param@ by device probes."""
    def one(m: re.Match) -> str:
        args = m.group(2).split()
        if m.group(1) == "IDS":
            if len(args) != 5:
                raise DeviceError(f"@IDS takes path subckt model drains sources: {m.group(0)}")
            return current_sum(netlist, *args)
        if len(args) != 6:
            raise DeviceError(f"@DEV takes path subckt model drains sources param: {m.group(0)}")
        return parameter(netlist, *args)
    return PLACEHOLDER.sub(one, deck)


def classify(netlist: str, subckt: str, rules: list[tuple[str, str, str | None]]) -> dict[str, str]:
    """Group of each MOS instance of a subcircuit, by model and gate net.

    RULES holds (group, model, gate nets or None for any); the first match wins.
    """
    groups = {}
    for words in instances(netlist, subckt):
        if len(words) < 6 or not words[5].startswith(PREFIX):
            continue
        model, gate = words[5][len(PREFIX):], words[2]
        for group, want_model, gates in rules:
            if model == want_model and (gates is None or gate in _nets(gates)):
                groups[words[0]] = group
                break
    return groups
