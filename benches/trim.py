#!/usr/bin/env python3
"""Orpwell trim bench (the architecture, Benches: trim): production trim of the IF amplifier.

signoff runs this once per corner and mismatch sample from the project's root, with
SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST (the cells bias, ifamp, idac), SIGNOFF_CORNER,
SIGNOFF_VDD, SIGNOFF_TEMP and SIGNOFF_SEED set. One ngspice process runs:
  1. each code 0..15 at the trim condition (25 C, 1.5 V): an operating point, an .ac at
     10 MHz that scales the input so that each output tone is 100 mV peak, and a two-tone
     transient (9.5 and 10.5 MHz);
  2. a call back into this script (--pick) that measures IM3 of the 16 records with
     measure.fourier and writes the lowest-IM3 code for ngspice to load;
  3. the kept code at the corner's supply and temperature (the held run): operating point
     with the aux devices' and DAC units' Vsd - Vdsat, .ac scaling, transient;
  4. the kept code again at 25 C and 1.5 V, operating point only: its node voltages must
     equal those of step 1 for that code, which shows that the held run saw the same
     mismatch draw as the search.
17 transients a run. Figures (name = number):
  im3_trim_dbc, im3_held_dbc, cancel_db (code-0 IM3 minus trimmed IM3), trim_code,
  im3_code0_dbc, aux_margin_mv (lowest Vsd - Vdsat of the aux pair and the DAC units on,
  at the held condition), the temperature and supply of each phase as simulated, the IF
  gain at 10 MHz at the kept code (trim condition), and the CPU time.
Any ngspice error, a failed operating point, a missing or garbled record fails the run
(non-zero exit).

Time step (the architecture: set from a measured numerical floor <= -80 dBc): `python3
benches/trim.py --floor` runs the same source, source resistors and transient settings into
a linear stand-in of the amplifier (a resistive divider into the RC load, 100 mV tones at
the output) and prints the IM3 of that record, which is the floor of the method.
Recorded: `python3 benches/trim.py --floor` with a tt header (sky130 tt, 25 C, reltol=1e-4),
T_MAX = 0.5 ns: floor_im3_dbc = -176.8 (limit of the method <= -80 dBc). The step was also
checked on the circuit itself (schematic, tt, all 16 codes): T_MAX = 1, 0.5 and 0.2 ns give
the same IM3 within 0.04 dB down to -68 dBc (trimmed code 10: -68.17, -68.16, -68.20 dBc),
at 27, 44 and 92 s of CPU a run; 0.5 ns is kept for margin.
Settling: T_SETTLE = 3.5 us instead of 1.5 us moves every code's IM3 by at most 0.12 dB
(tt, schematic: code 0 -49.59 / -49.57 dBc, code 10 -66.13 / -66.04 dBc).
"""

from __future__ import annotations

import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import fourier  # noqa: E402  (the project's root goes on the path first)

TEMPLATE = ROOT / "benches" / "trim" / "trim.sp"
F1, F2, F_AC = 9.5e6, 10.5e6, 10e6
V_TONE = 0.1            # each output tone, V peak (the specification, Binding rows)
TRIM_VDD, TRIM_TEMP = 1.5, 25.0
NCODES = 16
# Transient: the input AC coupling (Rb x Cc about 0.25 us) settles in T_SETTLE (6 time
# constants), then a window of one common period of the tones (0.5 MHz). Time step: see the
# module text (measured floor -176.8 dBc at T_MAX = 0.5 ns).
T_SETTLE = 1.5e-6
T_WINDOW = 2.0e-6
T_STEP = 0.5e-9
T_MAX = 0.5e-9

# Lines of an ngspice log that void a run.
BAD = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|"
                 r"gmin stepping failed|source stepping failed|iteration limit|singular matrix|"
                 r"no such (command|vector|variable)|is not available|unable to open|"
                 r"undefined parameter|too (few|many) parameters|transient op failed|"
                 r"no convergence", re.I)


class BenchError(Exception):
    pass


def bits(code: int) -> list[int]:
    return [(code >> k) & 1 for k in range(4)]


def op_block(tag: str, extra: list[str] = ()) -> list[str]:
    """Operating point, with the values that the script reads back after a marker."""
    return ["op",
            f"echo @op {tag}",
            "print v(vdd) v(out) v(auxs) v(xifamp.a1) v(xifamp.a2) v(xifamp.tail) "
            "v(xifamp.d1) v(vbaux) v(vbp_dac) v(vbmain) v(vbcas) i(vsup)",
            *extra,
            f"echo @end {tag}"]


def tran_block(tag: str, vsup: str, temp: str, folder: Path) -> list[str]:
    """.ac at 10 MHz, input scaled for V_TONE at the output, then the two-tone transient."""
    t_stop = T_SETTLE + T_WINDOW
    return ["ac lin 1 10meg 10meg",
            "let gain = abs(v(out))",
            f"echo @ac {tag}",
            "print gain",
            f"let ainv = {V_TONE}/gain",
            "alterparam ain = $&ainv",
            "reset",
            f"option temp={temp}",
            f"tran {T_STEP:.4g} {t_stop:.4g} 0 {T_MAX:.4g}",
            f"wrdata {folder}/tran_{tag}.txt v(out)",
            "destroy all",
            f"alterparam vsup={vsup}",
            "alterparam ain=0"]


def margin_lines() -> list[str]:
    """Vsd and Vdsat of the aux pair and of one unit of each DAC bit (held condition)."""
    out = ["print v(auxs)-v(xifamp.a2) @m.xifamp.xma1.msky130_fd_pr__pfet_01v8[vdsat]",
           "print v(auxs)-v(xifamp.a1) @m.xifamp.xma2.msky130_fd_pr__pfet_01v8[vdsat]"]
    for k, unit in enumerate((1, 2, 4, 8)):
        out.append(f"print v(vdd)-v(xidac.u{k}) "
                   f"@m.xidac.xmu{unit}.msky130_fd_pr__pfet_01v8_lvt[vdsat]")
    return out


def control(folder: Path, held_vdd: float, held_temp: float) -> str:
    c = [".control", "set wr_singlescale", "set wr_vecnames", "set filetype=ascii"]
    for code in range(NCODES):
        b = bits(code)
        c += [f"alterparam vsup={TRIM_VDD}", "alterparam ain=0"]
        c += [f"alterparam b{k}={b[k]}" for k in range(4)]
        c += ["reset", f"option temp={TRIM_TEMP}"]
        c += op_block(f"c{code:02d}")
        c += tran_block(f"c{code:02d}", str(TRIM_VDD), str(TRIM_TEMP), folder)
    # the search's choice, measured by this script with measure.fourier
    c += [f"shell {sys.executable} {Path(__file__).resolve()} --pick {folder}",
          f"load {folder}/pick.raw",
          "alterparam b0 = $&b0", "alterparam b1 = $&b1",
          "alterparam b2 = $&b2", "alterparam b3 = $&b3",
          f"alterparam vsup={held_vdd}", "alterparam ain=0",
          "reset", f"option temp={held_temp}", "echo @phase held"]
    c += op_block("held", margin_lines())
    c += tran_block("held", str(held_vdd), str(held_temp), folder)
    # the same code back at the trim condition: same draw if the node voltages repeat
    c += [f"alterparam vsup={TRIM_VDD}", "alterparam ain=0", "reset", f"option temp={TRIM_TEMP}",
          "echo @phase check"]
    c += op_block("check")
    c += [".endc"]
    return "\n".join(c)


def floor_control(folder: Path) -> str:
    t_stop = T_SETTLE + T_WINDOW
    return "\n".join([".control", "set wr_singlescale", "set wr_vecnames",
                      f"alterparam ain=1.0", "reset", f"option temp={TRIM_TEMP}",
                      f"tran {T_STEP:.4g} {t_stop:.4g} 0 {T_MAX:.4g}",
                      f"wrdata {folder}/tran_floor.txt v(out)", ".endc"])


def run_ngspice(deck: Path, log: Path) -> str:
    with open(log, "w") as fh:
        done = subprocess.run(["ngspice", "-b", str(deck)], stdout=fh, stderr=subprocess.STDOUT,
                              cwd=deck.parent)
    text = log.read_text(errors="replace")
    bad = [ln.strip() for ln in text.splitlines() if BAD.search(ln)]
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed (exit {done.returncode}) in {log}:\n  " +
                         "\n  ".join(bad[:10] or ["(no error line; see the log)"]))
    return text


def im3_of(folder: Path, tag: str) -> tuple[float, float]:
    """IM3 (dBc) and the smaller output tone (V) of one record."""
    rec = fourier.load_wrdata(folder / f"tran_{tag}.txt")
    names = [n for n in rec if n != "time"]
    if "time" not in rec or len(names) != 1:
        raise BenchError(f"record {tag}: columns {list(rec)}, expected time and v(out)")
    t, y = rec["time"], rec[names[0]]
    t0, t1 = T_SETTLE, T_SETTLE + T_WINDOW
    if t[-1] < t1 * (1 - 1e-9):
        raise BenchError(f"record {tag} ends at {t[-1]:.4g} s, before {t1:.4g} s")
    im3 = fourier.im3_dbc(t, y, F1, F2, t0, t1)
    tone = min(fourier.tone(t, y, F1, t0, t1), fourier.tone(t, y, F2, t0, t1))
    return im3, tone


def pick(folder: Path) -> None:
    """Called by ngspice between the search and the held run: keep the lowest IM3."""
    table = [(im3_of(folder, f"c{code:02d}")[0], code) for code in range(NCODES)]
    best_im3, best = min(table)
    b = bits(best)
    raw = ["Title: trim pick", "Date: -", "Plotname: pick", "Flags: real", "No. Variables: 5",
           "No. Points: 1", "Variables:", "\t0\tidx\tnotype"]
    raw += [f"\t{k + 1}\tb{k}\tnotype" for k in range(4)]
    raw += ["Values:", " 0\t0"] + [f"\t{b[k]}" for k in range(4)]
    (folder / "pick.raw").write_text("\n".join(raw) + "\n")
    (folder / "pick.txt").write_text(f"{best} {best_im3:.3f}\n")


def blocks(text: str, kind: str) -> dict[str, dict[str, float]]:
    """Values printed between '@KIND TAG' and the next marker."""
    out: dict[str, dict[str, float]] = {}
    tag = None
    for ln in text.splitlines():
        m = re.match(r"^@(\w+) (\w+)\s*$", ln.strip())
        if m:
            tag = m.group(2) if m.group(1) == kind else None
            if tag is not None:
                out[tag] = {}
            continue
        if tag is None:
            continue
        m = re.match(r"^\s*(\S.*?)\s*=\s*([-+0-9.eE]+)\s*$", ln)
        if m:
            out[tag][m.group(1)] = float(m.group(2))
    return out


def temps(text: str) -> list[float]:
    return [float(x) for x in re.findall(r"Doing analysis at TEMP = ([-0-9.]+)", text)]


def main() -> int:
    if len(sys.argv) == 3 and sys.argv[1] == "--pick":
        pick(Path(sys.argv[2]))
        return 0
    env = os.environ
    try:
        folder = Path(env["SIGNOFF_DIR"]).resolve()
        header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
        held_vdd, held_temp = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as exc:
        print(f"trim: the signoff environment is incomplete ({exc})", file=sys.stderr)
        return 2
    folder.mkdir(parents=True, exist_ok=True)
    floor = len(sys.argv) == 2 and sys.argv[1] == "--floor"
    deck_text = TEMPLATE.read_text().replace("@HEADER@", header).replace("@NETLIST@", netlist)
    if floor:
        # linear stand-in: the amplifier replaced by a divider from the inputs into the load
        deck_text = deck_text.replace("xifamp in_p", "* xifamp in_p")
        deck_text = deck_text.replace("rload out vl 10k",
                                      "rfl1 in_p out 20k\nrfl2 in_n vl 20k\nrload out vl 10k")
        deck_text = deck_text.replace("@CONTROL@", floor_control(folder))
    else:
        deck_text = deck_text.replace("@CONTROL@", control(folder, held_vdd, held_temp))
    for old in folder.glob("tran_*.txt"):
        old.unlink()
    for old in ("pick.raw", "pick.txt"):
        (folder / old).unlink(missing_ok=True)
    deck = folder / ("trim_floor.sp" if floor else "trim.sp")
    deck.write_text(deck_text)
    cpu0 = os.times()
    try:
        text = run_ngspice(deck, folder / (deck.stem + ".log"))
        if floor:
            im3, tone = im3_of(folder, "floor")
            print(f"floor_im3_dbc = {im3:.2f}")
            print(f"floor_tone_mv = {tone * 1e3:.2f}")
            return 0
        cpu1 = os.times()
        ops, acs = blocks(text, "op"), blocks(text, "ac")
        tags = [f"c{code:02d}" for code in range(NCODES)]
        for tag in tags + ["held", "check"]:
            if "v(out)" not in ops.get(tag, {}):
                raise BenchError(f"no operating point printed for {tag}")
        for tag in tags + ["held"]:
            g = acs.get(tag, {}).get("gain")
            if g is None or not 0.3 < g < 30:
                raise BenchError(f"IF gain at 10 MHz for {tag} is {g}: not an amplifier")
        rows = []
        for code, tag in enumerate(tags):
            im3, tone = im3_of(folder, tag)
            rows.append((code, im3, tone, acs[tag]["gain"], ops[tag]))
        best = min(rows, key=lambda r: r[1])
        picked = (folder / "pick.txt").read_text().split()
        if int(picked[0]) != best[0]:
            raise BenchError(f"ngspice held code {picked[0]}, the records give {best[0]}")
        im3_held, tone_held = im3_of(folder, "held")
        for tag, tone in [(r[0], r[2]) for r in rows] + [("held", tone_held)]:
            if abs(tone / V_TONE - 1) > 0.15:
                raise BenchError(f"output tone of {tag} is {tone * 1e3:.1f} mV, not {V_TONE * 1e3:.0f} mV")
        # same mismatch draw: the kept code's operating point repeats at the trim condition
        first, again = ops[tags[best[0]]], ops["check"]
        diff = max(abs(first[k] - again[k]) for k in first if k.startswith("v("))
        if diff > 1e-6:
            raise BenchError(f"the kept code's operating point moved by {diff:.3g} V between the "
                             "search and the check: not the same mismatch draw")
        # temperatures: one analysis line per op, ac, tran; the phases sit between markers
        held_text = text[text.index("@phase held"):text.index("@phase check")]
        t_held = temps(held_text)
        t_trim = temps(text[:text.index("@phase held")])
        if len(t_held) != 3 or len(t_trim) != 3 * NCODES:
            raise BenchError(f"{len(t_trim)} analyses in the search and {len(t_held)} in the held "
                             f"run, expected {3 * NCODES} and 3")
        held = ops["held"]
        kept = best[0]
        margins = []
        if kept:
            margins += [held["v(auxs)-v(xifamp.a2)"] - abs(held["@m.xifamp.xma1.msky130_fd_pr__pfet_01v8[vdsat]"]),
                        held["v(auxs)-v(xifamp.a1)"] - abs(held["@m.xifamp.xma2.msky130_fd_pr__pfet_01v8[vdsat]"])]
            for k, unit in enumerate((1, 2, 4, 8)):
                if bits(kept)[k]:
                    margins.append(held[f"v(vdd)-v(xidac.u{k})"] -
                                   abs(held[f"@m.xidac.xmu{unit}.msky130_fd_pr__pfet_01v8_lvt[vdsat]"]))
    except (BenchError, ValueError, KeyError, IndexError, OSError) as exc:
        print(f"trim: FAILED: {exc}", file=sys.stderr)
        return 1
    print("# IM3 against code at the trim condition (25 C, 1.5 V), schematic:")
    for code, im3, tone, gain, op in rows:
        print(f"#   code {code:2d}: IM3 {im3:7.2f} dBc, gain(10 MHz) {20 * _log10(gain):5.2f} dB, "
              f"aux source {op['v(auxs)']:.3f} V, out {op['v(out)']:.3f} V")
    print(f"im3_trim_dbc = {best[1]:.2f}")
    print(f"im3_held_dbc = {im3_held:.2f}")
    print(f"cancel_db = {rows[0][1] - best[1]:.2f}")
    print(f"trim_code = {kept}")
    print(f"im3_code0_dbc = {rows[0][1]:.2f}")
    print(f"ifamp_gain_trim_db = {20 * _log10(best[3]):.2f}")
    print(f"ifamp_gain_held_db = {20 * _log10(acs['held']['gain']):.2f}")
    if margins:
        print(f"aux_margin_mv = {min(margins) * 1e3:.1f}")
    else:
        print("# aux_margin_mv: code 0 kept, the aux pair and the DAC carry no current")
    print(f"trim_temp_c = {min(t_trim):.1f}")
    print(f"trim_temp_max_c = {max(t_trim):.1f}")
    print(f"trim_vdd_v = {ops['c00']['v(vdd)']:.3f}")
    print(f"held_temp_c = {min(t_held):.1f}")
    print(f"held_temp_max_c = {max(t_held):.1f}")
    print(f"held_vdd_v = {held['v(vdd)']:.3f}")
    print(f"held_supply_ua = {-held['i(vsup)'] * 1e6:.1f}")
    print(f"draw_check_mv = {diff * 1e3:.4f}")
    print(f"cpu_s = {(cpu1.children_user + cpu1.children_system) - (cpu0.children_user + cpu0.children_system):.1f}")
    return 0


def _log10(x: float) -> float:
    import math
    return math.log10(x)


if __name__ == "__main__":
    sys.exit(main())
