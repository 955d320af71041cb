"""Records: the input format, ngspice wrdata, corners, and inputs that must fail."""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from cayds import (InputError, Record, edges, merge, read_record, read_wrdata,
                   same_corner, sample_at, write_record)
from cayds.records import read_wrdata_runs

CASES = Path(__file__).parent / "cases"

GOOD = """\
# corner = ss_hot
# bench = int1_step
# columns: t x1
0 0.0
1e-9 0.25
2e-9 0.5
"""


def write(tmp_path, name, text):
    p = tmp_path / name
    p.write_text(text)
    return p


def test_read_record_reads_header_columns_and_rows(tmp_path):
    rec = read_record(write(tmp_path, "a.txt", GOOD))
    assert rec.corner == "ss_hot"
    assert rec.meta == {"bench": "int1_step"}
    assert rec.columns == ["t", "x1"]
    assert rec["x1"].tolist() == [0.0, 0.25, 0.5]
    assert rec["t"].tolist() == [0.0, 1e-9, 2e-9]
    assert rec.source.endswith("a.txt")


def test_write_then_read_returns_the_same_record(tmp_path):
    data = np.array([[0.0, 1 / 3, -2e-17], [1e-6, 0.1, 7.0]])
    rec = Record("ff_cold", ["t", "x1", "d"], data, {"vref": "0.9"}, "bench")
    write_record(tmp_path / "r.txt", rec)
    back = read_record(tmp_path / "r.txt")
    assert back.corner == "ff_cold" and back.columns == ["t", "x1", "d"]
    assert back.meta == {"vref": "0.9"}
    assert np.array_equal(back.data, data)      # 17 digits: exact round trip


def test_missing_column_is_named(tmp_path):
    rec = read_record(write(tmp_path, "a.txt", GOOD))
    with pytest.raises(InputError, match="no column 'x2'"):
        rec["x2"]


# A missing or garbled input must fail, naming the file and what is wrong.

@pytest.mark.parametrize("name, text, what", [
    ("empty.txt", "", "empty file"),
    ("blank.txt", "  \n\n", "empty file"),
    ("garbled.txt", GOOD.replace("0.25", "0.2.5"), "'0.2.5' is not a number"),
    ("word.txt", GOOD.replace("0.25", "abc"), "'abc' is not a number"),
    ("nan.txt", GOOD.replace("0.25", "nan"), "'nan' is not finite"),
    ("inf.txt", GOOD.replace("0.25", "-inf"), "'-inf' is not finite"),
    ("ragged.txt", GOOD.replace("1e-9 0.25", "1e-9 0.25 7"), "3 values in a row of 2 columns"),
    ("short.txt", GOOD.replace("1e-9 0.25", "1e-9"), "1 values in a row of 2 columns"),
    ("nocorner.txt", GOOD.replace("# corner = ss_hot\n", ""), "no '# corner = ...' header"),
    ("nocols.txt", "# corner = tt\n0 1\n", "data before the '# columns:' line"),
    ("nocols2.txt", "# corner = tt\n", "no '# columns:' line"),
    ("norows.txt", "# corner = tt\n# columns: t x1\n", "no data rows"),
    ("badhead.txt", GOOD.replace("# bench = int1_step", "# bench int1_step"),
     "header is not '# key = value'"),
    ("twice.txt", GOOD.replace("# bench", "# corner = tt\n# bench"), "'corner' given twice"),
])
def test_bad_record_fails_with_a_clear_message(tmp_path, name, text, what):
    p = write(tmp_path, name, text)
    with pytest.raises(InputError) as err:
        read_record(p)
    assert str(p) in str(err.value)
    assert what in str(err.value)


def test_missing_file_fails(tmp_path):
    p = tmp_path / "absent.txt"
    with pytest.raises(InputError, match="absent.txt: no such file"):
        read_record(p)
    with pytest.raises(InputError, match="absent.txt: no such file"):
        read_wrdata(p, ["x1"], "tt")


def test_binary_file_fails(tmp_path):
    p = tmp_path / "bin.raw"
    p.write_bytes(b"\xff\xfe\x00binary")
    with pytest.raises(InputError, match="not a text file"):
        read_record(p)


# ngspice wrdata

# The first rows of ngspice 'wrdata' with 'set wr_vecnames', as it writes them
# (fields padded to 16 characters, a trailing space on every line).
WRDATA_NAMED = (
    " time            v(a)            time            v(b)            \n"
    " 0.00000000e+00  0.00000000e+00  0.00000000e+00  0.00000000e+00  \n"
    " 2.00000000e-10  5.00000000e-01  2.00000000e-10 -1.25000000e-03  \n")


def test_read_wrdata_layout_with_and_without_vecnames(tmp_path):
    named = read_wrdata(write(tmp_path, "n.txt", WRDATA_NAMED), ["in", "out"], "tt",
                        {"bench": "rc"})
    plain_text = WRDATA_NAMED.split("\n", 1)[1]
    plain = read_wrdata(write(tmp_path, "p.txt", plain_text), ["in", "out"], "tt")
    assert named.columns == plain.columns == ["t", "in", "out"]
    assert named.data.tolist() == plain.data.tolist() == [[0, 0, 0], [2e-10, 0.5, -1.25e-3]]
    assert named.meta == {"bench": "rc", "vectors": "v(a) v(b)"}
    assert named.corner == "tt" and named.source.endswith("n.txt")


def test_read_wrdata_runs_splits_appended_runs(tmp_path):
    """Two runs written with 'set appendwrite': one Record each."""
    second = WRDATA_NAMED.replace("5.00000000e-01", "7.00000000e-01")
    runs = read_wrdata_runs(write(tmp_path, "a.txt", WRDATA_NAMED + second), ["in", "out"], "tt")
    assert [r.data[1, 1] for r in runs] == [0.5, 0.7]
    assert [r.meta["run"] for r in runs] == ["0", "1"]


def test_read_wrdata_runs_needs_a_header_on_every_run(tmp_path):
    plain = WRDATA_NAMED.split("\n", 1)[1]
    with pytest.raises(InputError, match="header line"):
        read_wrdata_runs(write(tmp_path, "b.txt", plain + WRDATA_NAMED), ["in", "out"], "tt")
    with pytest.raises(InputError, match="not increasing"):
        read_wrdata_runs(write(tmp_path, "c.txt", WRDATA_NAMED + plain), ["in", "out"], "tt")


def test_read_wrdata_of_a_real_ngspice_run(tmp_path):
    """tests/cases/rc_wrdata.cir: an RC of 1 us, a 1 V step at 0.5 us with 10 ns edges.

    ngspice is a tool the project needs: where it is missing this case fails.
    """
    assert shutil.which("ngspice"), "ngspice is not installed: it is needed"
    subprocess.run(["ngspice", "-b", str(CASES / "rc_wrdata.cir")], cwd=tmp_path,
                   capture_output=True, check=True, timeout=60)
    plain = read_wrdata(tmp_path / "rc_plain.txt", ["in", "out"], "tt")
    named = read_wrdata(tmp_path / "rc_named.txt", ["in", "out"], "tt")
    assert np.array_equal(plain.data, named.data)
    assert named.meta == {"vectors": "v(a) v(b)"}
    t, out = plain["t"], plain["out"]
    assert t[0] == 0.0 and t[-1] == pytest.approx(2e-6)
    late = t > 0.6e-6                   # the RC's response after the input ramp
    expect = 1 - np.exp(-(t[late] - 0.505e-6) / 1e-6)
    assert np.max(np.abs(out[late] - expect)) < 2e-3


def wr(tmp_path, rows, header=None):
    text = (header + "\n" if header else "") + "\n".join(rows) + "\n"
    return write(tmp_path, "w.txt", text)


def test_wrdata_with_wrong_column_count_fails(tmp_path):
    p = wr(tmp_path, ["0 1 0 2", "1e-9 1 1e-9 2"])
    with pytest.raises(InputError) as err:
        read_wrdata(p, ["a", "b", "c"], "tt")
    assert str(p) in str(err.value) and "4 columns, expected 6" in str(err.value)
    with pytest.raises(InputError, match="3 columns, expected 2"):   # wr_singlescale
        read_wrdata(wr(tmp_path, ["0 1 2", "1e-9 1 2"]), ["a"], "tt")
    with pytest.raises(InputError, match="header names 3 columns, expected 4"):
        read_wrdata(wr(tmp_path, ["0 1 0 2"], header="time v(a) v(b)"), ["a", "b"], "tt")


def test_wrdata_ragged_row_fails(tmp_path):
    p = wr(tmp_path, ["0 1 0 2", "1e-9 1 1e-9"])
    with pytest.raises(InputError, match=r"line 2: 3 columns, expected 4"):
        read_wrdata(p, ["a", "b"], "tt")


def test_wrdata_scales_that_disagree_fail(tmp_path):
    p = wr(tmp_path, ["0 1 0 2", "1e-9 1 2e-9 2"])
    with pytest.raises(InputError, match="line 2: scale of b .* disagrees"):
        read_wrdata(p, ["a", "b"], "tt")


def test_wrdata_non_numeric_text_fails(tmp_path):
    p = wr(tmp_path, ["0 1 0 2", "1e-9 1 1e-9 x2"])
    with pytest.raises(InputError, match="line 2: 'x2' is not a number"):
        read_wrdata(p, ["a", "b"], "tt")
    p = wr(tmp_path, ["0 1 0 2", "1e-9 nan 1e-9 2"])
    with pytest.raises(InputError, match="line 2: 'nan' is not finite"):
        read_wrdata(p, ["a", "b"], "tt")


def test_wrdata_two_runs_in_one_file_fail(tmp_path):
    p = wr(tmp_path, ["0 1", "1e-9 1", "0 1", "1e-9 1"])
    with pytest.raises(InputError, match="line 3: scale not increasing"):
        read_wrdata(p, ["a"], "tt")


def test_empty_wrdata_fails(tmp_path):
    with pytest.raises(InputError, match="empty file"):
        read_wrdata(write(tmp_path, "e.txt", ""), ["a"], "tt")
    with pytest.raises(InputError, match="no data rows"):
        read_wrdata(write(tmp_path, "h.txt", "time v(a)\n"), ["a"], "tt")


# Unequal corners, in both orders

def rec(corner, source, cols=("t", "x1")):
    data = np.column_stack([np.arange(4.0)] + [np.ones(4) * i for i in range(1, len(cols))])
    return Record(corner, list(cols), data, {}, source)


def test_unequal_corners_refused_in_both_orders():
    a, b = rec("tt", "a.txt"), rec("ss_hot", "b.txt")
    with pytest.raises(InputError, match=r"unequal corners: tt \(a.txt\) against ss_hot \(b.txt\)"):
        same_corner(a, b)
    with pytest.raises(InputError, match=r"unequal corners: ss_hot \(b.txt\) against tt \(a.txt\)"):
        same_corner(b, a)
    c = rec("tt", "c.txt")
    for order in [(a, c, b), (b, a, c), (c, b, a)]:
        with pytest.raises(InputError, match="unequal corners"):
            same_corner(*order)


def test_merge_refuses_unequal_corners_in_both_orders():
    a = rec("tt", "a.txt", ("t", "x1"))
    b = rec("ss_cold", "b.txt", ("t", "p2d"))
    with pytest.raises(InputError, match=r"tt \(a.txt\) against ss_cold \(b.txt\)"):
        merge(a, b)
    with pytest.raises(InputError, match=r"ss_cold \(b.txt\) against tt \(a.txt\)"):
        merge(b, a)


def test_same_corner_merges():
    a = rec("tt", "a.txt", ("t", "x1"))
    b = rec("tt", "b.txt", ("t", "p2d"))
    assert same_corner(a, b) == same_corner(b, a) == "tt"
    m = merge(a, b)
    assert m.columns == ["t", "x1", "p2d"] and m.corner == "tt"
    assert np.array_equal(m["p2d"], b["p2d"]) and np.array_equal(m["x1"], a["x1"])
    with pytest.raises(InputError, match="repeats columns"):
        merge(a, rec("tt", "c.txt", ("t", "x1")))


# Waveform helpers

def test_sample_at_interpolates_and_refuses_outside():
    t = np.array([0.0, 1.0, 3.0])
    y = 2 * t + 1                                   # a line: interpolation is exact
    assert sample_at(t, y, [0.5, 2.0, 3.0]).tolist() == [2.0, 5.0, 7.0]
    with pytest.raises(InputError, match="outside the record"):
        sample_at(t, y, [3.5])
    with pytest.raises(InputError, match="outside the record"):
        sample_at(t, y, [-0.1])
    with pytest.raises(InputError, match="not strictly increasing"):
        sample_at([0.0, 2.0, 1.0], y, [0.5])


def test_edges_of_a_sine_clock():
    f = 1e6
    t = np.linspace(0, 3e-6, 30001)
    y = 0.9 + 0.9 * np.sin(2 * np.pi * f * t)       # crosses 0.9 at k / (2 f)
    rise = edges(t, y, 0.9, rising=True)
    fall = edges(t, y, 0.9, rising=False)
    assert np.allclose(rise, [1e-6, 2e-6], atol=1e-12)   # t = 0 starts on the level
    assert np.allclose(fall, [0.5e-6, 1.5e-6, 2.5e-6], atol=1e-12)
