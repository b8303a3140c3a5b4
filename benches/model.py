#!/usr/bin/env python3
# ------------------------------------------------------------------
# model.py  model tables from block runs, model against transistors
# ------------------------------------------------------------------

from __future__ import annotations

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import fourier, model_sim, ngspice, polyfit, tables  # noqa: E402

DECKS = ROOT / "benches" / "model"

# ---- conditions ----
TRIM_VDD, TRIM_TEMP = 1.5, 25.0
NCODES = 16

# ---- core transient, as the chain bench ----
F_RF, F_LO, F_IF = 2.48e9, 2.44e9, 40e6
V_MATCHED = math.sqrt(2.0 * 100.0 * 1e-7)      # -40 dBm into 100 ohm, V peak
T0, T1 = 25e-9, 75e-9
TRAN = "tran 2p 75n 0 10p"

# ---- IF amplifier ----
F1, F2, F_AC = 9.5e6, 10.5e6, 10e6
V_TONE = 0.1                                   # each output tone at trim, V peak
VD_MAX, VD_STEP = 0.1, 0.002                   # held sweep of in_p - in_n, past the trim's peak
VD_SMALL, VD_SMALL_STEP = 0.008, 0.001         # free sweep into the load
VG_MAX, VG_STEP = 0.06, 0.002                  # RF pair: gate differential
FIT_ORDER = 5
POLE_BAND = (1e6, 12e6)                        # one pole holds here; a second lies above 15 MHz

# ---- model runs ----
STEP_RF = 5e-12                                # LO running
STEP_IF = 1e-10                                # LO stopped, IF tones only
V_SMALL = 5e-3                                 # IF node amplitude for small-signal gain

BODY = "xm.xm"                                 # the die's body in amp_dc and core_tran
BODY_AC = "xm"                                 # amp_ac instantiates the body itself


class BenchError(Exception):
    pass


def lg(x: float) -> float:
    return 20.0 * math.log10(x)


def bits(code: int) -> list[int]:
    return [(code >> k) & 1 for k in range(4)]


def deck(name: str, folder: Path, out: str, control: list[str], subs: dict[str, str]) -> Path:
    text = (DECKS / name).read_text()
    for key, value in subs.items():
        text = text.replace(f"@{key}@", value)
    text = text.replace("@CONTROL@", "\n".join(control))
    left = re.findall(r"@[A-Z]+@", text)
    if left:
        raise BenchError(f"{name}: placeholders left unfilled: {sorted(set(left))}")
    path = folder / out
    path.write_text(text)
    return path


def header(vsup: float, temp: float) -> list[str]:
    return [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12 itl2=400",
            f"alterparam vsup={vsup}", "reset", f"option temp={temp}"]


def code_lines(code: int, temp: float, extra: list[str] = ()) -> list[str]:
    return [f"alterparam b{k}={b}" for k, b in enumerate(bits(code))] + list(extra) + \
        ["reset", f"option temp={temp}"]


# ---------------------------------------------------------------------------------------
# block runs on the transistors
# ---------------------------------------------------------------------------------------

def amp_ac(folder: Path, tag: str, vsup: float, temp: float, subs: dict) -> dict:
    """IF amplifier .ac into its load at every code: gain curve, gate shares, operating point."""
    c = header(vsup, temp)
    for code in range(NCODES):
        name = f"{tag}_c{code:02d}"
        c += code_lines(code, temp)
        c += ["op", f"echo @op {name}",
              f"print v(out) v({BODY_AC}.cm) v({BODY_AC}.vcmref) v({BODY_AC}.auxs)", f"echo @end {name}",
              "ac dec 20 1meg 100meg",
              "let gain = mag(v(out)/(v(amp_p) - v(amp_n)))",
              f"let km = mag((v({BODY_AC}.xifamp.gmp) - v({BODY_AC}.xifamp.gmn))/(v(amp_p) - v(amp_n)))",
              f"let ka = mag((v({BODY_AC}.xifamp.gap) - v({BODY_AC}.xifamp.gan))/(v(amp_p) - v(amp_n)))",
              f"wrdata {folder}/ac_{name}.txt gain km ka", "destroy all"]
    c += [".endc"]
    text = ngspice.run(deck("amp_ac.sp", folder, f"ac_{tag}.sp", c, subs))
    ops = ngspice.blocks(text, "op")
    out = {}
    for code in range(NCODES):
        name = f"{tag}_c{code:02d}"
        op = ops.get(name, {})
        if "v(out)" not in op:
            raise BenchError(f"amp_ac {name}: no operating point printed")
        if not 0.3 < op["v(out)"] < 1.3:
            raise BenchError(f"amp_ac {name}: if_out at {op['v(out)']:.3f} V, outside its swing")
        cm_err = abs(op[f"v({BODY_AC}.cm)"] - op[f"v({BODY_AC}.vcmref)"])
        if cm_err > 0.05:
            raise BenchError(f"amp_ac {name}: IF common mode {cm_err * 1e3:.0f} mV off its reference")
        rec = fourier.load_wrdata(folder / f"ac_{name}.txt")
        if list(rec) != ["frequency", "gain", "km", "ka"]:
            raise BenchError(f"amp_ac {name}: columns {list(rec)}")
        f = rec["frequency"]
        at = int(np.argmin(np.abs(f - F_AC)))
        if abs(f[at] / F_AC - 1) > 1e-6:
            raise BenchError(f"amp_ac {name}: no point at 10 MHz")
        # the input coupling's high-pass is in the gate share: divide it out
        band = (f >= POLE_BAND[0] * 0.999) & (f <= POLE_BAND[1] * 1.001)
        core_side = rec["gain"] / rec["km"] * rec["km"][at]
        pole = polyfit.fit_pole(f[band], core_side[band])
        out[code] = {"out_dc": op["v(out)"], "f": f, "gain": rec["gain"],
                     "gain_10m": float(rec["gain"][at]), "km": float(rec["km"][at]),
                     "ka": float(rec["ka"][at]), "pole": pole}
    return out


def amp_dc(folder: Path, tag: str, vsup: float, temp: float, subs: dict, ac: dict) -> dict:
    """IF amplifier DC transfer at every code, gates forced at their 10 MHz shares.

    Held: if_out held at its operating point, the output current against in_p - in_n,
    fitted for gm1 and gm3. Free: if_out into its load over a small range, the slope a1.
    """
    c = header(vsup, temp)
    for code in range(NCODES):
        name = f"{tag}_c{code:02d}"
        shares = [f"alterparam km={ac[code]['km']:.6g}", f"alterparam ka={ac[code]['ka']:.6g}",
                  f"alterparam vo={ac[code]['out_dc']:.9f}"]
        c += code_lines(code, temp, shares + ["alterparam rh=1"])
        c += ["op", f"echo @op {name}", "print v(out) i(vhold)", f"echo @end {name}",
              f"dc vdm {-VD_MAX} {VD_MAX + VD_STEP / 2} {VD_STEP}",
              f"wrdata {folder}/dc_{name}.txt i(vhold)", "destroy all"]
        c += code_lines(code, temp, shares + ["alterparam rh=1e12"])
        c += [f"dc vdm {-VD_SMALL} {VD_SMALL + VD_SMALL_STEP / 2} {VD_SMALL_STEP}",
              f"wrdata {folder}/dcv_{name}.txt v(out)", "destroy all"]
    c += [".endc"]
    text = ngspice.run(deck("amp_dc.sp", folder, f"dc_{tag}.sp", c, subs))
    ops = ngspice.blocks(text, "op")
    out = {}
    for code in range(NCODES):
        name = f"{tag}_c{code:02d}"
        op = ops.get(name, {})
        if "v(out)" not in op or "i(vhold)" not in op:
            raise BenchError(f"amp_dc {name}: no operating point printed")
        moved = abs(op["v(out)"] - ac[code]["out_dc"])
        if moved > 1e-3 or abs(op["i(vhold)"]) > 1e-7:
            raise BenchError(f"amp_dc {name}: forcing the gates moved if_out by {moved * 1e3:.2f} mV "
                             f"({op['i(vhold)'] * 1e6:.2f} uA in the hold)")
        held = sweep(folder / f"dc_{name}.txt", "i(vhold)", VD_STEP)
        free = sweep(folder / f"dcv_{name}.txt", "v(out)", VD_SMALL_STEP)
        gm = polyfit.fit_odd(*held, order=FIT_ORDER)
        slope = polyfit.fit_odd(*free, order=3)
        r_tot = slope.a1 / gm.a1
        out[code] = {"gm1": gm.a1, "gm3": gm.a3, "r_tot": r_tot, "a1": slope.a1,
                     "a3": gm.a3 * r_tot, "fit_rms": gm.rms}
    return out


def sweep(path: Path, column: str, step: float) -> tuple[np.ndarray, np.ndarray]:
    rec = fourier.load_wrdata(path)
    if list(rec) != ["v-sweep", column]:
        raise BenchError(f"{path.name}: columns {list(rec)}")
    x = np.round(rec["v-sweep"] / step) * step
    if np.max(np.abs(x - rec["v-sweep"])) > 1e-9:
        raise BenchError(f"{path.name}: sweep points off the grid")
    return x, rec[column]


def misc(folder: Path, tag: str, vsup: float, temp: float, subs: dict) -> dict:
    """Test path gain, supply transfer and the IF node's pole."""
    c = header(vsup, temp)
    c += ["op", f"echo @op {tag}",
          "print v(out_t) v(out_a0) v(out_b0) v(out_a15) v(out_b15) v(xt.xm.cm) v(xt.xm.vcmref)",
          "print v(xa0.xm.cm) v(xa0.xm.vcmref) v(xb0.xm.cm) v(xb0.xm.vcmref)",
          "print v(irf_t) v(rfg_pt) v(xt.if_p)",
          f"echo @end {tag}",
          "ac dec 10 100k 5g",
          "let test = mag((v(xt.if_p) - v(xt.if_n))/(v(ift_pt) - v(ift_nt)))",
          "let sup = max(max(mag(v(out_a0)), mag(v(out_b0))), max(mag(v(out_a15)), mag(v(out_b15))))",
          "let za = mag(v(xza.if_p) - v(xza.if_n))",
          "let zb = mag(v(xzb.if_p) - v(xzb.if_n))",
          f"wrdata {folder}/misc_{tag}.txt test sup za zb",
          f"ac lin 1 {F_RF} {F_RF}", f"echo @ac {tag}",
          "let gate_gain = mag(v(rfg_pg) - v(rfg_ng)) / 0.5", "print gate_gain",
          f"echo @end {tag}", ".endc"]
    text = ngspice.run(deck("misc.sp", folder, f"misc_{tag}.sp", c, subs))
    op = ngspice.blocks(text, "op").get(tag, {})
    gate = ngspice.blocks(text, "ac").get(tag, {}).get("gate_gain")
    if gate is None or not 1.0 < gate < 20.0:
        raise BenchError(f"misc {tag}: the gate network's gain at {F_RF / 1e9} GHz is {gate}")
    for inst in ("xt", "xa0", "xb0"):
        key = f"v({inst}.xm.cm)"
        if key not in op:
            raise BenchError(f"misc {tag}: no operating point of {inst}")
        if abs(op[key] - op[f"v({inst}.xm.vcmref)"]) > 0.05:
            raise BenchError(f"misc {tag}: {inst}'s IF common mode is off its reference")
    rec = fourier.load_wrdata(folder / f"misc_{tag}.txt")
    if list(rec) != ["frequency", "test", "sup", "za", "zb"]:
        raise BenchError(f"misc {tag}: columns {list(rec)}")
    f = rec["frequency"]
    at = int(np.argmin(np.abs(f - F_AC)))
    band = (f >= 1e5 * 0.999) & (f <= 1e7 * 1.001)
    poles = [crossing_3db(f, rec[z]) for z in ("za", "zb")]
    return {"test_gain": float(rec["test"][at]), "psrr": float(np.max(rec["sup"][band])),
            "core_pole": float(np.mean(poles)), "core_poles": poles,
            "f": f, "sup_f": rec["sup"], "out_dc_t": op["v(out_t)"],
            "gate_gain": gate, "iref_pin": op["v(irf_t)"], "rfg_dc": op["v(rfg_pt)"], "test_if_dc": op["v(xt.if_p)"]}


def core_dc(folder: Path, tag: str, vsup: float, temp: float, subs: dict) -> dict:
    """The on pair's DC transfer, gates forced about vbrf, IF nodes held: gm1 and gm3."""
    c = header(vsup, temp)
    c += ["op", "let vp = v(xa.if_p)", "let vn = v(xa.if_n)",
          "alterparam vip = $&vp", "alterparam vin = $&vn", "alterparam rh=1",
          "reset", f"option temp={temp}",
          "op", f"echo @op {tag}", "print v(xa.if_p) v(xa.if_n) i(vhp) i(vhn)", f"echo @end {tag}",
          f"dc vdm {-VG_MAX} {VG_MAX + VG_STEP / 2} {VG_STEP}",
          "let id = i(vhn) - i(vhp)", f"wrdata {folder}/coredc_{tag}.txt id", ".endc"]
    text = ngspice.run(deck("core_dc.sp", folder, f"coredc_{tag}.sp", c, subs))
    op = ngspice.blocks(text, "op").get(tag, {})
    if "i(vhp)" not in op or max(abs(op["i(vhp)"]), abs(op["i(vhn)"])) > 1e-6:
        raise BenchError(f"core_dc {tag}: holding the IF nodes moved them: {op}")
    fit = polyfit.fit_odd(*sweep(folder / f"coredc_{tag}.txt", "id", VG_STEP), order=FIT_ORDER)
    return {"gm1": fit.a1, "gm3": fit.a3, "c3": fit.a3 / fit.a1}


def crossing_3db(f: np.ndarray, z: np.ndarray) -> float:
    """First frequency above 10 MHz where |Z| falls 3 dB below its 10 MHz value."""
    ref = float(np.interp(math.log10(F_AC), np.log10(f), z))
    target = ref / math.sqrt(2.0)
    for i in range(1, len(f)):
        if f[i] > F_AC and z[i] <= target < z[i - 1]:
            u = (math.log10(target) - math.log10(z[i - 1])) / (math.log10(z[i]) - math.log10(z[i - 1]))
            return 10 ** (math.log10(f[i - 1]) + u * (math.log10(f[i]) - math.log10(f[i - 1])))
    raise BenchError("the IF node has no -3 dB point below 5 GHz")


def core_gain(folder: Path, tag: str, vsup: float, temp: float, code: int, subs: dict) -> float:
    """The core's 40 MHz gain over the matched amplitude, LO running, as the chain bench."""
    c = header(vsup, temp) + ["op",
                                  f"echo @op {tag}", "print v(xm.xm.cm) v(if_out)", f"echo @end {tag}",
                                  TRAN, "let ifd = v(xm.if_p) - v(xm.if_n)",
                                  f"wrdata {folder}/tran_{tag}.txt ifd", ".endc"]
    text = ngspice.run(deck("core_tran.sp", folder, f"tran_{tag}.sp", c,
                            {**subs, "CODE": str(code)}))
    op = ngspice.blocks(text, "op").get(tag, {})
    if not 0.6 < op.get("v(xm.xm.cm)", 0.0) < 1.2 or not 0.3 < op.get("v(if_out)", 0.0) < 1.3:
        raise BenchError(f"core {tag}: operating point outside its range: {op}")
    rec = fourier.load_wrdata(folder / f"tran_{tag}.txt")
    if list(rec) != ["time", "ifd"]:
        raise BenchError(f"core {tag}: columns {list(rec)}")
    return fourier.tone(rec["time"], rec["ifd"], F_IF, T0, T1) / V_MATCHED


def make_tables(folder: Path, tag: str, corner: str, vsup: float, temp: float, subs: dict) -> dict:
    ac = amp_ac(folder, tag, vsup, temp, subs)
    dc = amp_dc(folder, tag, vsup, temp, subs, ac)
    other = misc(folder, tag, vsup, temp, subs)
    pair = core_dc(folder, tag, vsup, temp, subs)
    c3 = pair["c3"] * other["gate_gain"] ** 2
    # small-signal core gain: the -40 dBm tone's own compression by the cubic taken out
    gain = core_gain(folder, f"{tag}_core", vsup, temp, 0, subs) / (1.0 + 0.75 * c3 * V_MATCHED ** 2)
    path = folder / f"tables_{tag}.txt"
    tables.write_tables(path, corner=corner, vdd_v=vsup, temp_c=temp, core_gain=gain,
                        core_if_hz=F_IF, core_pole_hz=other["core_pole"], core_c3=c3,
                        test_gain=other["test_gain"], test_if_hz=F_AC, psrr=other["psrr"],
                        out_dc_v=ac[0]["out_dc"],
                        codes=[(dc[k]["a1"], dc[k]["a3"], ac[k]["pole"].pole_hz) for k in range(NCODES)])
    return {"path": path, "ac": ac, "dc": dc, "misc": other, "core_gain": gain, "pair": pair,
            "core_c3": c3}


# ---------------------------------------------------------------------------------------
# model runs in Icarus
# ---------------------------------------------------------------------------------------

def pole_mag(f: float, pole: float) -> float:
    return 1.0 / math.sqrt(1.0 + (f / pole) ** 2)


def model_im3(vvp: Path, tab: dict, code: int, folder: Path, tag: str) -> tuple[float, float]:
    """Model IM3 (dBc) and smaller tone (V) at if_out, 100 mV a tone through the test path."""
    a1, _, pole = tab["codes"][code]
    drive = V_TONE / (tab["test_gain"] * a1 * pole_mag(F_AC, pole))
    rec = model_sim.run(vvp, tab["path"], folder / f"model_{tag}.txt", trim=code, test_en=1,
                        lo_hz=0, ift1_hz=F1, ift1_v=drive, ift2_hz=F2, ift2_v=drive,
                        step_s=STEP_IF, t_stop_s=2.5e-6, t_rec_s=0.5e-6, rec_step_s=1e-9)
    t, y = rec["time"], rec["if_out"]
    im3 = fourier.im3_dbc(t, y, F1, F2, 0.5e-6, 2.5e-6)
    tone = min(fourier.tone(t, y, F1, 0.5e-6, 2.5e-6), fourier.tone(t, y, F2, 0.5e-6, 2.5e-6))
    if abs(tone / V_TONE - 1) > 0.05:
        raise BenchError(f"model {tag}: output tone {tone * 1e3:.1f} mV, not 100 mV")
    return im3, tone


def model_amp_db(vvp: Path, tab: dict, code: int, folder: Path, tag: str) -> float:
    """Model IF node to if_out gain at 10 MHz, small signal, through the test path."""
    drive = V_SMALL / tab["test_gain"]
    rec = model_sim.run(vvp, tab["path"], folder / f"model_{tag}.txt", trim=code, test_en=1,
                        lo_hz=0, ift1_hz=F_AC, ift1_v=drive, step_s=STEP_IF, t_stop_s=1.5e-6,
                        t_rec_s=0.5e-6, rec_step_s=1e-9)
    t = rec["time"]
    return lg(fourier.tone(t, rec["if_out"], F_AC, 0.5e-6, 1.5e-6) /
              fourier.tone(t, rec["v_if"], F_AC, 0.5e-6, 1.5e-6))


def model_core_db(vvp: Path, tab: dict, code: int, folder: Path) -> float:
    """Model core gain at 40 MHz, LO running, -40 dBm at 2.48 GHz."""
    rec = model_sim.run(vvp, tab["path"], folder / "model_core.txt", trim=code, test_en=0,
                        lo_hz=F_LO, rf1_hz=F_RF, rf1_v=V_MATCHED, step_s=STEP_RF,
                        t_stop_s=0.3e-6, t_rec_s=0.1e-6, rec_step_s=1e-10)
    return lg(fourier.tone(rec["time"], rec["v_if"], F_IF, 0.1e-6, 0.3e-6) / V_MATCHED)


def model_iip3(vvp: Path, tab: dict, code: int, folder: Path) -> tuple[float, float]:
    """Whole-chain two-tone at -40 dBm a tone (IF 9.5 and 10.5 MHz): IIP3 (dBm) and IM3 (dBc)."""
    rec = model_sim.run(vvp, tab["path"], folder / "model_iip3.txt", trim=code, test_en=0,
                        lo_hz=F_LO, rf1_hz=F_LO + F1, rf1_v=V_MATCHED, rf2_hz=F_LO + F2,
                        rf2_v=V_MATCHED, step_s=STEP_RF, t_stop_s=2.6e-6, t_rec_s=0.6e-6,
                        rec_step_s=1e-10)
    im3 = fourier.im3_dbc(rec["time"], rec["if_out"], F1, F2, 0.6e-6, 2.6e-6)
    p_in = 10.0 * math.log10(V_MATCHED ** 2 / (2.0 * 100.0) / 1e-3)
    return p_in - im3 / 2.0, im3


# ---------------------------------------------------------------------------------------
# main
# ---------------------------------------------------------------------------------------

def main() -> int:
    env = os.environ
    try:
        folder = Path(env["SIGNOFF_DIR"]).resolve()
        subs = {"HEADER": env["SIGNOFF_HEADER"], "NETLIST": env["SIGNOFF_NETLIST"],
                "ROOT": str(ROOT)}
        corner = env["SIGNOFF_CORNER"]
        vdd, temp = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as exc:
        print(f"model: the signoff environment is incomplete ({exc})", file=sys.stderr)
        return 2
    folder.mkdir(parents=True, exist_ok=True)

    try:
        # tables at the trim condition and at the corner
        at_trim = make_tables(folder, "trim", corner, TRIM_VDD, TRIM_TEMP, subs)
        same = abs(vdd - TRIM_VDD) < 1e-9 and abs(temp - TRIM_TEMP) < 1e-9
        at_corner = at_trim if same else make_tables(folder, "corner", corner, vdd, temp, subs)
        tab_trim = {**tables.read_tables(at_trim["path"]), "path": at_trim["path"]}
        tab = {**tables.read_tables(at_corner["path"]), "path": at_corner["path"]}

        # trim search on the model, as the tester runs it
        vvp = model_sim.build(folder)
        search = [model_im3(vvp, tab_trim, code, folder, f"trim_c{code:02d}")[0]
                  for code in range(NCODES)]
        kept = int(np.argmin(search))

        # composed gain: model against transistors, every code
        core_tran = lg(core_gain(folder, "rerun", vdd, temp, kept, subs))
        core_model = model_core_db(vvp, tab, kept, folder)
        rows = []
        for code in range(NCODES):
            tran = core_tran + lg(at_corner["ac"][code]["gain_10m"])
            model = core_model + model_amp_db(vvp, tab, code, folder, f"amp_c{code:02d}")
            rows.append((code, model, tran))
        iip3, im3_chain = model_iip3(vvp, tab, kept, folder)
    except (BenchError, ngspice.SpiceError, ValueError, RuntimeError, KeyError, OSError) as exc:
        print(f"model: FAILED: {exc}", file=sys.stderr)
        return 1

    # ---- report ----
    print("# tables at the corner: code, a1, a3 (V/V^3), output pole, .ac gain at 10 MHz, "
          "DC-fit a1 over .ac low-band gain")
    for code in range(NCODES):
        fit = at_corner["dc"][code]
        pole = at_corner["ac"][code]["pole"]
        print(f"#   code {code:2d}: gm1 {fit['gm1'] * 1e3:6.3f} mS  gm3 {fit['gm3'] * 1e3:8.3f} mA/V^3  "
              f"R {fit['r_tot'] / 1e3:5.2f} k  a1 {fit['a1']:6.3f}  a3 {fit['a3']:8.2f}  pole "
              f"{pole.pole_hz / 1e6:6.2f} MHz  ac {lg(at_corner['ac'][code]['gain_10m']):6.3f} dB  "
              f"a1/K {fit['a1'] / pole.gain:6.4f}")
    print("# trim search on the model (25 C, 1.5 V, test path): code, IM3 dBc")
    for code, im3 in enumerate(search):
        print(f"#   code {code:2d}: {im3:8.2f}")
    print("# composed gain: code, model, transistors (dB)")
    for code, model, tran in rows:
        print(f"#   code {code:2d}: {model:7.3f} {tran:7.3f} {model - tran:+7.3f}")
    kept_row = rows[kept]
    print(f"model_trim_code = {kept}")
    print(f"model_im3_trim_dbc = {search[kept]:.2f}")
    print(f"model_gain_db = {kept_row[1]:.3f}")
    print(f"tran_gain_db = {kept_row[2]:.3f}")
    print(f"core_gain_tran_db = {core_tran:.3f}")
    print(f"core_gain_model_db = {core_model:.3f}")
    print(f"core_gain_table_db = {lg(at_corner['core_gain']):.3f}")
    print(f"core_pole_mhz = {at_corner['misc']['core_pole'] / 1e6:.1f}")
    pair = at_corner["pair"]
    print(f"pair_gm1_ms = {pair['gm1'] * 1e3:.3f}")
    print(f"pair_iip3_gate_mv = {math.sqrt(4.0 / 3.0 / abs(pair['c3'])) * 1e3:.1f}")
    print(f"gate_gain_db = {lg(at_corner['misc']['gate_gain']):.2f}")
    print(f"core_c3 = {at_corner['core_c3']:.4g}")
    print(f"test_gain_db = {lg(at_corner['misc']['test_gain']):.2f}")
    print(f"psrr_table_db = {lg(at_corner['misc']['psrr']):.2f}")
    print(f"out_dc_v = {at_corner['ac'][0]['out_dc']:.4f}")
    print(f"iref_pin_v = {at_corner['misc']['iref_pin']:.4f}")
    print(f"rfg_dc_v = {at_corner['misc']['rfg_dc']:.4f}")
    print(f"gain_error_kept_db = {abs(kept_row[1] - kept_row[2]):.3f}")
    print(f"gain_error_db = {max(abs(m - t) for _, m, t in rows):.3f}")
    print(f"chain_im3_dbc = {im3_chain:.2f}")
    print(f"iip3_dbm = {iip3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
