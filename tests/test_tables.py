# ------------------------------------------------------------------
# test_tables.py  table file: round trip and refusals, reader and model
# ------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from measure import model_sim
from measure.tables import read_tables, write_tables

CASE = Path(__file__).resolve().parent / "cases" / "model_tables.txt"


def _lines():
    return CASE.read_text().splitlines()


def _find(lines, *fields):
    for i, line in enumerate(lines):
        if line.split()[:len(fields)] == list(fields):
            return i
    raise LookupError(fields)


# ---- broken files: (lines, line number of the fault, reason) ----

def _replace(key, text, *fields):
    def edit():
        lines = _lines()
        i = _find(lines, key, *fields)
        lines[i] = text
        return lines, i + 1
    return edit


def _delete(*fields, at=None):
    def edit():
        lines = _lines()
        i = _find(lines, *fields)
        del lines[i]
        if at == "end":
            return lines, len(lines)
        return lines, (_find(lines, *at) if at else i) + 1
    return edit


def _insert_before(text, *fields):
    def edit():
        lines = _lines()
        i = _find(lines, *fields)
        lines.insert(i, text)
        return lines, i + 1
    return edit


def _swap(first, second):
    def edit():
        lines = _lines()
        i, j = _find(lines, *first), _find(lines, *second)
        lines[i], lines[j] = lines[j], lines[i]
        return lines, min(i, j) + 1
    return edit


def _append(text):
    def edit():
        lines = _lines() + [text]
        return lines, len(lines)
    return edit


def _keep_through(*fields):
    def edit():
        lines = _lines()
        lines = lines[:_find(lines, *fields) + 1]
        return lines, len(lines)
    return edit


def _empty():
    return [], 0


BROKEN = {
    "header_version":  (_replace("orpwell_tables", "orpwell_tables 2"), "header is not 'orpwell_tables 1'"),
    "header_name":     (_replace("orpwell_tables", "orpwell_table 1"), "header is not"),
    "empty":           (_empty, "no header"),
    "missing_key":     (_delete("test_gain"), "key test_if_hz out of order, expected test_gain"),
    "unknown_key":     (_insert_before("gain  3.0", "psrr"), "unknown key 'gain'"),
    "repeated_key":    (_insert_before("psrr  0.05", "out_dc_v"), "key psrr repeated"),
    "out_of_order":    (_swap(["test_if_hz"], ["psrr"]), "key psrr out of order, expected test_if_hz"),
    "two_values":      (_replace("psrr", "psrr  0.05 0.06"), "key psrr takes one value, has 2"),
    "keys_cut_short":  (_keep_through("temp_c"), "key core_gain missing"),
    "codes_key_gone":  (_delete("codes", at=("code", "0")), "key codes missing before the code lines"),
    "codes_not_16":    (_replace("codes", "codes  15"), "codes is '15', must be 16"),
    "not_a_number":    (_replace("core_gain", "core_gain  25.O"), "core_gain: '25.O' is not a number"),
    "nan":             (_replace("core_pole_hz", "core_pole_hz  nan"), "core_pole_hz: 'nan' is not a number"),
    "zero_gain":       (_replace("core_gain", "core_gain  0"), "core_gain must be positive, is 0"),
    "zero_vdd":        (_replace("vdd_v", "vdd_v  0.0"), "vdd_v must be positive, is 0.0"),
    "negative_psrr":   (_replace("psrr", "psrr  -0.05"), "psrr must not be negative"),
    "code_swapped":    (_swap(["code", "3"], ["code", "4"]), "code '4' out of order, expected 3"),
    "code_missing":    (_delete("code", "7"), "code '8' out of order, expected 7"),
    "fifteen_codes":   (_delete("code", "15", at="end"), "15 code lines, needs 16"),
    "seventeen_codes": (_append("code  16  2.600  6.00  9.00e6"), "more than 16 code lines"),
    "short_code_line": (_replace("code", "code  3  2.920  -12.88", "3"), "code line has 4 fields"),
    "code_not_number": (_replace("code", "code  6  2.840  -6.72x  10.20e6", "6"), "code 6: a3 '-6.72x' is not a number"),
    "negative_a1":     (_replace("code", "code  2  -2.947  -15.15  10.73e6", "2"), "code 2: a1 must be positive"),
    "negative_pole":   (_replace("code", "code  5  2.867  -8.67  -10.33e6", "5"), "code 5: out_pole_hz must be positive"),
}


def _broken(tmp_path, name):
    edit, reason = BROKEN[name]
    lines, line_no = edit()
    path = tmp_path / f"{name}.txt"
    path.write_text("".join(line + "\n" for line in lines))
    return path, f"{re.escape(str(path))} line {line_no}: {re.escape(reason)}"


# ---- reader and writer ----

def test_case_reads_as_written_by_hand():
    tables = read_tables(CASE)
    assert tables["corner"] == "tt"
    assert tables["core_gain"] == 25.0
    assert tables["core_pole_hz"] == 3.0e8
    assert len(tables["codes"]) == 16
    assert tables["codes"][0] == (3.0, -20.0, 11.0e6)
    assert tables["codes"][15] == (2.6, 6.0, 9.0e6)


def test_round_trip(tmp_path):
    tables = read_tables(CASE)
    tables["core_gain"] = 25.123456789012345
    path = tmp_path / "tables.txt"
    write_tables(path, **tables)
    assert read_tables(path) == tables


def test_writer_refuses(tmp_path):
    tables = read_tables(CASE)
    path = tmp_path / "tables.txt"
    for change, reason in [({"codes": tables["codes"][:15]}, "codes is '15', must be 16"),
                           ({"core_pole_hz": 0.0}, "core_pole_hz must be positive"),
                           ({"test_gain": float("nan")}, "is not a number"),
                           ({"corner": "t t"}, "one word")]:
        with pytest.raises(ValueError, match=re.escape(reason)):
            write_tables(path, **{**tables, **change})
        assert not path.exists()


def test_reader_refuses_missing_file(tmp_path):
    path = tmp_path / "none.txt"
    with pytest.raises(ValueError, match=f"{re.escape(str(path))} line 0: cannot open the tables"):
        read_tables(path)


@pytest.mark.parametrize("name", sorted(BROKEN))
def test_reader_refuses(tmp_path, name):
    path, message = _broken(tmp_path, name)
    with pytest.raises(ValueError, match=message):
        read_tables(path)


# ---- the model refuses the same files ----

@pytest.fixture(scope="module")
def vvp(tmp_path_factory):
    return model_sim.build(tmp_path_factory.mktemp("model"))


def test_model_refuses_missing_file(tmp_path, vvp):
    path = tmp_path / "none.txt"
    with pytest.raises(RuntimeError, match=f"{re.escape(str(path))} line 0: cannot open the tables"):
        model_sim.run(vvp, path, tmp_path / "record.txt")


@pytest.mark.parametrize("name", sorted(BROKEN))
def test_model_refuses(tmp_path, vvp, name):
    path, message = _broken(tmp_path, name)
    with pytest.raises(RuntimeError, match=message):
        model_sim.run(vvp, path, tmp_path / "record.txt")
