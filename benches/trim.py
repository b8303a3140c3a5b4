#!/usr/bin/env python3
# ------------------------------------------------------------------
# trim.py  production trim of the whole macro, as a tester runs it
# ------------------------------------------------------------------

from __future__ import annotations

import math
import os
import re
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import fourier, ngspice  # noqa: E402
from measure.devices import DeviceError, find, find_unit, probe  # noqa: E402

TEMPLATE = ROOT / "benches" / "trim" / "trim.sp"

# ---- test conditions ----
F1, F2 = 9.5e6, 10.5e6
V_TONE = 0.1                     # V peak, each output tone
TRIM_VDD, TRIM_TEMP = 1.5, 25.0
NCODES = 16

# ---- transient ----
T_SETTLE = 1.5e-6                # s, six input coupling time constants (Rb Cc)
T_WINDOW = 2.0e-6                # s, one common period of the tones
T_STEP = 2.0e-9
T_MAX = 2.0e-9                   # s, from the measured floor (design note: trim bench timing)

# ---- probes (instance xm is the die, xm.xm its body) ----
BODY = "xm.xm"
OP_NODES = ["v(vdd)", "v(out)", f"v({BODY}.auxs)", f"v({BODY}.xifamp.a1)",
            f"v({BODY}.xifamp.a2)", f"v({BODY}.xifamp.tail)", f"v({BODY}.xifamp.d1)",
            f"v({BODY}.vbaux)", f"v({BODY}.vbp_dac)", f"v({BODY}.vbmain)", f"v({BODY}.vbcas)",
            f"v({BODY}.cm)", "v(xm.if_p)", "v(xm.if_n)", "i(vsup)"]


class BenchError(Exception):
    pass


def bits(code: int) -> list[int]:
    return [(code >> k) & 1 for k in range(4)]


# ---------------------------------------------------------------------------------------
# control section
# ---------------------------------------------------------------------------------------

def op_block(tag: str, extra: list[str] = ()) -> list[str]:
    return ["op", f"echo @op {tag}", "print " + " ".join(OP_NODES), *extra, f"echo @end {tag}"]


def tran_block(tag: str, vsup: str, temp: str, folder: Path) -> list[str]:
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
            "let ifd = v(xm.if_p) - v(xm.if_n)",
            f"wrdata {folder}/tran_{tag}.txt v(out) ifd",
            "destroy all",
            f"alterparam vsup={vsup}",
            "alterparam ain=0"]


def control(folder: Path, held_vdd: float, held_temp: float, margins: list[str]) -> str:
    c = [".control", "set wr_singlescale", "set wr_vecnames", "set filetype=ascii",
         "option numdgt=12"]

    # search: every code at the trim condition
    for code in range(NCODES):
        b = bits(code)
        c += [f"alterparam vsup={TRIM_VDD}", "alterparam ain=0"]
        c += [f"alterparam b{k}={b[k]}" for k in range(4)]
        c += ["reset", f"option temp={TRIM_TEMP}"]
        c += op_block(f"c{code:02d}")
        c += tran_block(f"c{code:02d}", str(TRIM_VDD), str(TRIM_TEMP), folder)

    # pick: the lowest IM3, measured by this script
    c += [f"shell {sys.executable} {Path(__file__).resolve()} --pick {folder}",
          f"load {folder}/pick.raw",
          "alterparam b0 = $&b0", "alterparam b1 = $&b1",
          "alterparam b2 = $&b2", "alterparam b3 = $&b3",
          f"alterparam vsup={held_vdd}", "alterparam ain=0",
          "reset", f"option temp={held_temp}", "echo @phase held"]

    # held: the kept code at the corner's supply and temperature
    c += op_block("held", ["print " + m for m in margins])
    c += tran_block("held", str(held_vdd), str(held_temp), folder)

    # same draw: the kept code again at the trim condition
    c += [f"alterparam vsup={TRIM_VDD}", "alterparam ain=0", "reset",
          f"option temp={TRIM_TEMP}", "echo @phase check"]
    c += op_block("check")
    c += [".endc"]
    return "\n".join(c)


def floor_control(folder: Path) -> str:
    t_stop = T_SETTLE + T_WINDOW
    return "\n".join([".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
                      "alterparam ain=1.0", "reset", f"option temp={TRIM_TEMP}",
                      f"tran {T_STEP:.4g} {t_stop:.4g} 0 {T_MAX:.4g}",
                      "let ifd = v(ift_p) - v(ift_n)",
                      f"wrdata {folder}/tran_floor.txt v(out) ifd", ".endc"])


# ---------------------------------------------------------------------------------------
# running and reading
# ---------------------------------------------------------------------------------------

def record(folder: Path, tag: str) -> dict:
    rec = fourier.load_wrdata(folder / f"tran_{tag}.txt")
    if list(rec) != ["time", "v(out)", "ifd"]:
        raise BenchError(f"record {tag}: columns {list(rec)}, expected time, v(out), ifd")
    if rec["time"][-1] < (T_SETTLE + T_WINDOW) * (1 - 1e-9):
        raise BenchError(f"record {tag} ends at {rec['time'][-1]:.4g} s, before the window's end")
    return rec


def im3_of(folder: Path, tag: str, column: str = "v(out)") -> tuple[float, float]:
    """IM3 (dBc) and the smaller tone (V) of one column of one record."""
    rec = record(folder, tag)
    t, y = rec["time"], rec[column]
    t0, t1 = T_SETTLE, T_SETTLE + T_WINDOW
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


def temps(text: str) -> list[float]:
    return [float(x) for x in re.findall(r"Doing analysis at TEMP = ([-0-9.]+)", text)]


def lg(x: float) -> float:
    return 20 * math.log10(x)


# ---------------------------------------------------------------------------------------
# main
# ---------------------------------------------------------------------------------------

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
    deck_text = (TEMPLATE.read_text().replace("@HEADER@", header)
                 .replace("@NETLIST@", netlist).replace("@ROOT@", str(ROOT)))

    try:
        cells = Path(netlist).read_text()
        # aux pair and one unit of each DAC bit, found by their terminals
        aux = [find(cells, "ifamp", "pfet_01v8", "a2", "auxs")[0],
               find(cells, "ifamp", "pfet_01v8", "a1", "auxs")[0]]
        units = [find_unit(cells, "idac", "pfet_01v8_lvt", f"u{k}", "vdd") for k in range(4)]
        margins = [f"v({BODY}.auxs)-v({BODY}.xifamp.a2) {probe(BODY + '.xifamp', aux[0], 'pfet_01v8', 'vdsat')}",
                   f"v({BODY}.auxs)-v({BODY}.xifamp.a1) {probe(BODY + '.xifamp', aux[1], 'pfet_01v8', 'vdsat')}"]
        margins += [f"v(vdd)-v({BODY}.xidac.u{k}) {probe(BODY + '.xidac', units[k][-1], 'pfet_01v8_lvt', 'vdsat')}"
                    + "".join(f" {probe(BODY + '.xidac', upper, 'pfet_01v8_lvt', 'vds')}"
                              for upper in units[k][:-1])
                    for k in range(4)]
    except (DeviceError, OSError) as exc:
        print(f"trim: FAILED: {exc}", file=sys.stderr)
        return 1

    if floor:
        # linear stand-in for the die: a resistive divider from the test pins into the load
        for line in ("xm rfg_p", "xrf rf_p", "xlo lo_p"):
            deck_text = deck_text.replace("\n" + line, "\n* " + line)
        deck_text = deck_text.replace("xld out ifload",
                                      "xld out ifload\nrfl1 ift_p out 20k\nrfl2 ift_n 0 20k")
        deck_text = deck_text.replace("@CONTROL@", floor_control(folder))
    else:
        deck_text = deck_text.replace("@CONTROL@", control(folder, held_vdd, held_temp, margins))
    for old in folder.glob("tran_*.txt"):
        old.unlink()
    for old in ("pick.raw", "pick.txt"):
        (folder / old).unlink(missing_ok=True)
    deck = folder / ("trim_floor.sp" if floor else "trim.sp")
    deck.write_text(deck_text)

    cpu0, wall0 = os.times(), time.time()
    try:
        text = ngspice.run(deck, folder / (deck.stem + ".log"))
        if floor:
            im3, tone = im3_of(folder, "floor")
            print(f"floor_im3_dbc = {im3:.2f}")
            print(f"floor_tone_mv = {tone * 1e3:.2f}")
            return 0
        cpu1 = os.times()
        ops, acs = ngspice.blocks(text, "op"), ngspice.blocks(text, "ac")
        tags = [f"c{code:02d}" for code in range(NCODES)]
        for tag in tags + ["held", "check"]:
            if "v(out)" not in ops.get(tag, {}):
                raise BenchError(f"no operating point printed for {tag}")
        for tag in tags + ["held"]:
            g = acs.get(tag, {}).get("gain")
            if g is None or not 0.01 < g < 3:
                raise BenchError(f"gain from the test pins to if_out at 10 MHz for {tag} is {g}")

        # the search
        rows = []
        for code, tag in enumerate(tags):
            im3, tone = im3_of(folder, tag)
            path_im3, if_tone = im3_of(folder, tag, "ifd")
            rows.append((code, im3, tone, acs[tag]["gain"], ops[tag], path_im3, if_tone))
        best = min(rows, key=lambda r: r[1])
        picked = (folder / "pick.txt").read_text().split()
        if int(picked[0]) != best[0]:
            raise BenchError(f"ngspice held code {picked[0]}, the records give {best[0]}")
        im3_held, tone_held = im3_of(folder, "held")
        path_held, _ = im3_of(folder, "held", "ifd")
        for tag, tone in [(r[0], r[2]) for r in rows] + [("held", tone_held)]:
            if abs(tone / V_TONE - 1) > 0.15:
                raise BenchError(f"output tone of {tag} is {tone * 1e3:.1f} mV, not {V_TONE * 1e3:.0f} mV")

        # same mismatch draw: the kept code's operating point repeats at the trim condition
        first, again = ops[tags[best[0]]], ops["check"]
        diff = max(abs(first[k] - again[k]) for k in first if k.startswith("v("))
        if diff > 1e-6:
            raise BenchError(f"the kept code's operating point moved by {diff:.3g} V between the "
                             "search and the check: not the same mismatch draw")

        # one op, ac and tran per code; the held run between its markers
        held_text = text[text.index("@phase held"):text.index("@phase check")]
        t_held = temps(held_text)
        t_trim = temps(text[:text.index("@phase held")])
        if len(t_held) != 3 or len(t_trim) != 3 * NCODES:
            raise BenchError(f"{len(t_trim)} analyses in the search and {len(t_held)} in the held "
                             f"run, expected {3 * NCODES} and 3")

        # aux pair and DAC headroom at the held condition
        held = ops["held"]
        kept = best[0]
        margins_v = []
        if kept:
            for j, name in enumerate(("a2", "a1")):
                vsd = held[f"v({BODY}.auxs)-v({BODY}.xifamp.{name})"]
                vdsat = held[probe(BODY + ".xifamp", aux[j], "pfet_01v8", "vdsat")]
                margins_v.append(vsd - abs(vdsat))
            for k in range(4):
                if bits(kept)[k]:
                    vsd = held[f"v(vdd)-v({BODY}.xidac.u{k})"]
                    vdsat = held[probe(BODY + ".xidac", units[k][-1], "pfet_01v8_lvt", "vdsat")]
                    upper = sum(abs(held[probe(BODY + ".xidac", u, "pfet_01v8_lvt", "vds")])
                                for u in units[k][:-1])
                    margins_v.append(vsd - upper - abs(vdsat))
    except (BenchError, ngspice.SpiceError, ValueError, KeyError, IndexError, OSError) as exc:
        print(f"trim: FAILED: {exc}", file=sys.stderr)
        return 1

    # ---- report ----
    print("# IM3 against code at the trim condition (25 C, 1.5 V), through the test pins:")
    for code, im3, tone, gain, op, path_im3, if_tone in rows:
        print(f"#   code {code:2d}: IM3 {im3:7.2f} dBc, path {path_im3:7.2f} dBc, "
              f"pins to out {lg(gain):6.2f} dB, IF tone {if_tone * 1e3:5.1f} mV, "
              f"aux source {op[f'v({BODY}.auxs)']:.3f} V, out {op['v(out)']:.3f} V")
    print(f"im3_trim_dbc = {best[1]:.2f}")
    print(f"im3_held_dbc = {im3_held:.2f}")
    print(f"cancel_db = {rows[0][1] - best[1]:.2f}")
    print(f"trim_code = {kept}")
    print(f"im3_code0_dbc = {rows[0][1]:.2f}")
    print(f"path_im3_dbc = {max([r[5] for r in rows] + [path_held]):.2f}")
    print(f"path_im3_held_dbc = {path_held:.2f}")
    print(f"test_cm_v = {(ops['c00'][f'v(xm.if_p)'] + ops['c00'][f'v(xm.if_n)']) / 2:.4f}")
    print(f"test_cm_held_v = {(held['v(xm.if_p)'] + held['v(xm.if_n)']) / 2:.4f}")
    print(f"pins_gain_trim_db = {lg(best[3]):.2f}")
    print(f"pins_gain_held_db = {lg(acs['held']['gain']):.2f}")
    if margins_v:
        print(f"aux_margin_mv = {min(margins_v) * 1e3:.1f}")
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
    print(f"wall_s = {time.time() - wall0:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
