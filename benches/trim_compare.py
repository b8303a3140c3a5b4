#!/usr/bin/env python3
# ------------------------------------------------------------------
# trim_compare.py  IM3 against code: test path against LO running
# ------------------------------------------------------------------

from __future__ import annotations

import concurrent.futures
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import fourier  # noqa: E402

TEMPLATE = ROOT / "benches" / "trim" / "lo_running.sp"
F1, F2 = 9.5e6, 10.5e6
T_SETTLE, T_WINDOW = 1.0e-6, 2.0e-6


def run_code(code: int, header: str, netlist: str, folder: Path,
             rf_dbm: float) -> tuple[int, float, float, float, float]:
    bits = [(code >> k) & 1 for k in range(4)]
    tag = f"lo_c{code:02d}_{rf_dbm:+.0f}dbm"
    out = folder / f"{tag}.txt"
    # EMF per side and per tone equals the matched differential amplitude, sqrt(2 R P)
    emf = math.sqrt(2.0 * 100.0 * 1e-3 * 10 ** (rf_dbm / 10))
    deck = TEMPLATE.read_text()
    for key, value in {"@HEADER@": header, "@NETLIST@": netlist, "@ROOT@": str(ROOT),
                       "@OUT@": str(out), "@TSTOP@": f"{T_SETTLE + T_WINDOW:.4g}", "@EMF@": f"{emf:.6g}",
                       **{f"@B{k}@": str(bits[k]) for k in range(4)}}.items():
        deck = deck.replace(key, value)
    path = folder / f"{tag}.sp"
    path.write_text(deck)
    log = folder / f"{tag}.log"
    with open(log, "w") as fh:
        done = subprocess.run(["ngspice", "-b", str(path)], stdout=fh, stderr=subprocess.STDOUT,
                              cwd=folder)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or re.search(r"^\s*error|aborted|timestep too small", text, re.I | re.M):
        raise RuntimeError(f"code {code}: ngspice failed, see {log}")
    rec = fourier.load_wrdata(out)
    t0, t1 = T_SETTLE, T_SETTLE + T_WINDOW
    im3 = fourier.im3_dbc(rec["time"], rec["v(out)"], F1, F2, t0, t1)
    tone_out = min(fourier.tone(rec["time"], rec["v(out)"], f, t0, t1) for f in (F1, F2))
    tone_in = min(fourier.tone(rec["time"], rec["ifd"], f, t0, t1) for f in (F1, F2))
    im3_in = fourier.im3_dbc(rec["time"], rec["ifd"], F1, F2, t0, t1)
    out.unlink()
    return code, im3, tone_out, tone_in, im3_in


def stopped_curve(log: Path) -> dict[int, float]:
    curve = {}
    for ln in log.read_text().splitlines():
        m = re.search(r"code\s+(\d+): IM3\s+(-?[0-9.]+) dBc", ln)
        if m:
            curve[int(m.group(1))] = float(m.group(2))
    if len(curve) != 16:
        raise RuntimeError(f"{log}: {len(curve)} codes of the test-path sweep, expected 16")
    return curve


def main() -> int:
    run = (Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff/compare/spec/trim/tt").resolve()
    jobs = int(os.environ.get("JOBS", "4"))
    header, netlist = run / "header.spice", run / "cells.spice"
    for f in (header, netlist, run / "command.log"):
        if not f.is_file():
            print(f"trim_compare: {f} is missing (run the trim bench at tt first)")
            return 1
    stopped = stopped_curve(run / "command.log")
    rf_dbm = float(os.environ.get("RF_DBM", "-40"))
    codes = [int(c) for c in os.environ.get("CODES", " ".join(map(str, range(16)))).split()]
    folder = run.parent / "lo_running"
    folder.mkdir(exist_ok=True)
    n = len(codes)
    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as pool:
        rows = sorted(pool.map(run_code, codes, [str(header)] * n, [str(netlist)] * n,
                               [folder] * n, [rf_dbm] * n))
    print(f"RF two-tone {rf_dbm:.0f} dBm a tone, LO running; test path with the LO stopped beside it")
    print("code  test path (dBc)  LO running (dBc)  out tone (mV)  IF tone (mV)  IF IM3 (dBc)")
    for code, im3, tone_out, tone_in, im3_in in rows:
        print(f"{code:4d}  {stopped[code]:15.2f}  {im3:16.2f}  {tone_out * 1e3:13.1f}  "
              f"{tone_in * 1e3:12.1f}  {im3_in:12.2f}")
    best_stopped = min(stopped, key=stopped.get)
    best_running = min(rows, key=lambda r: r[1])[0]
    print(f"minimum: test path at code {best_stopped}, LO running at code {best_running}"
          f" (of the codes run: {' '.join(map(str, codes))})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
