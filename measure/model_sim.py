# ------------------------------------------------------------------
# model_sim.py  compile and run the model's driver in Icarus
# ------------------------------------------------------------------

from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from measure.fourier import load_wrdata

ROOT = Path(__file__).resolve().parent.parent
SOURCES = (ROOT / "model" / "orpwell.sv", ROOT / "model" / "run.sv")
PLUSARGS = ("trim", "test_en", "lo_hz", "rf1_hz", "rf1_v", "rf2_hz", "rf2_v",
            "ift1_hz", "ift1_v", "ift2_hz", "ift2_v", "vdd_v", "ripple_hz", "ripple_v",
            "step_s", "t_stop_s", "t_rec_s", "rec_step_s")
COLUMNS = ("time", "rf", "ift", "v_if", "if_out")
DONE = re.compile(r"model_run: done (\d+)")


def _command(args):
    try:
        return subprocess.run(args, capture_output=True, text=True)
    except FileNotFoundError:
        raise RuntimeError(f"{args[0]} is not installed (Icarus Verilog 13 is needed)") from None


def build(folder) -> Path:
    """Compile the model and its driver into folder/model_run.vvp."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vvp = folder / "model_run.vvp"
    if vvp.exists():
        vvp.unlink()
    done = _command(["iverilog", "-g2012", "-o", str(vvp), *map(str, SOURCES)])
    if done.returncode != 0 or not vvp.is_file():
        raise RuntimeError(f"iverilog failed (status {done.returncode}):\n{done.stdout}{done.stderr}")
    return vvp


def _text(value):
    if isinstance(value, bool):
        return str(int(value))
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return repr(float(value))


def read_run(output, out) -> dict[str, np.ndarray]:
    """The record of a finished run, checked against the driver's own output."""
    lines = output.splitlines()
    errors = [ln for ln in lines if ln.startswith(("model_run: ERROR", "ERROR:", "FATAL:"))]
    if errors:
        raise RuntimeError("model run failed:\n" + output)
    counts = [int(m.group(1)) for m in map(DONE.fullmatch, lines) if m]
    if len(counts) != 1:
        raise RuntimeError("model run has no single 'model_run: done N' line:\n" + output)
    if not os.path.isfile(out):
        raise RuntimeError(f"no record at {out}:\n{output}")
    try:
        record = load_wrdata(out)
    except ValueError as error:
        raise RuntimeError(f"garbled record: {error}") from None
    if tuple(record) != COLUMNS:
        raise RuntimeError(f"garbled record {out}: columns {' '.join(record)}, "
                           f"expected {' '.join(COLUMNS)}")
    rows = record["time"].size
    if rows != counts[0]:
        raise RuntimeError(f"record {out} has {rows} rows, the driver reported {counts[0]}")
    return record


def run(vvp, tables, out, **plusargs) -> dict[str, np.ndarray]:
    """Run the driver once; the record's columns as arrays."""
    unknown = sorted(set(plusargs) - set(PLUSARGS))
    if unknown:
        raise TypeError(f"unknown plusargs {', '.join(unknown)}; known: {', '.join(PLUSARGS)}")
    out = os.fspath(out)
    if os.path.exists(out):
        os.unlink(out)
    args = ["vvp", "-n", os.fspath(vvp), f"+tables={os.fspath(tables)}", f"+out={out}"]
    args += [f"+{name}={_text(value)}" for name, value in plusargs.items()]
    done = _command(args)
    output = done.stdout + done.stderr
    if done.returncode != 0:
        raise RuntimeError(f"vvp exited with status {done.returncode}:\n{output}")
    return read_run(output, out)
