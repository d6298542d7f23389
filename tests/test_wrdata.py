"""Strict wrdata reader"""

import pytest

from tavbuf import wrdata

# Layouts as ngspice writes them: each vector behind its own scale column
REAL = (" 0.00000000e+00  1.00000000e+00  0.00000000e+00  2.00000000e+00 \n"
        " 1.00000000e-09  1.50000000e+00  1.00000000e-09  2.50000000e+00 \n"
        " 2.00000000e-09  1.75000000e+00  2.00000000e-09  2.75000000e+00 \n")
COMPLEX = (" 1.00000000e+06  5.0e-01 -1.0e-03  1.00000000e+06  2.5e-01  0.0e+00 \n"
           " 1.00000000e+07  4.9e-01 -1.0e-02  1.00000000e+07  2.4e-01  1.0e-03 \n")

# Headers as wr_vecnames writes them
REAL_HEADER = " time            v(a)            time            i(vdd)         \n"
COMPLEX_HEADER = " frequency       v(a)            v(a)            frequency       v(b)            v(b)           \n"
SINGLE = (" time            v(a)            i(vdd)         \n"
          " 0.00000000e+00  1.00000000e+00  2.00000000e+00 \n"
          " 1.00000000e-09  1.50000000e+00  2.50000000e+00 \n")
OPERATING_POINT = (" vdd             i(vdd)         \n"
                   " 1.80000000e+00 -2.00000000e-03 \n")

# A row of overflowed fields where a header would stand
OVERFLOW = " *************** *************** *************** *************** \n"


def write(tmp_path, text, name="data.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_real_vectors(tmp_path):
    scale, (first, second) = wrdata.read(write(tmp_path, REAL), 2)
    assert list(scale) == [0.0, 1e-9, 2e-9]
    assert list(first) == [1.0, 1.5, 1.75]
    assert list(second) == [2.0, 2.5, 2.75]


def test_complex_vectors(tmp_path):
    scale, (first, second) = wrdata.read(write(tmp_path, COMPLEX), 2, complex_values=True)
    assert list(scale) == [1e6, 1e7]
    assert first[1] == pytest.approx(0.49 - 0.01j)
    assert second[1] == pytest.approx(0.24 + 0.001j)


def test_named_real_vectors(tmp_path):
    path = write(tmp_path, REAL_HEADER + REAL)
    scale, (first, second) = wrdata.read(path, names=("v(a)", "i(vdd)"), scale="time")
    assert list(scale) == [0.0, 1e-9, 2e-9]
    assert list(second) == [2.0, 2.5, 2.75]


def test_named_complex_vectors(tmp_path):
    path = write(tmp_path, COMPLEX_HEADER + COMPLEX)
    _, (first, second) = wrdata.read(path, names=("v(a)", "v(b)"), complex_values=True,
                                     scale="frequency")
    assert first[0] == pytest.approx(0.5 - 0.001j)
    assert second[1] == pytest.approx(0.24 + 0.001j)


def test_named_single_scale(tmp_path):
    path = write(tmp_path, SINGLE)
    scale, (first, second) = wrdata.read(path, names=("v(a)", "i(vdd)"), single_scale=True,
                                         scale="time")
    assert list(scale) == [0.0, 1e-9]
    assert list(first) == [1.0, 1.5]
    assert list(second) == [2.0, 2.5]


def test_operating_point_takes_any_scale_name(tmp_path):
    _, (current,) = wrdata.read(write(tmp_path, OPERATING_POINT), names=("i(vdd)",))
    assert list(current) == [-2e-3]


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("   \n", "empty"),
    (REAL[:-20], "truncated"),
    (REAL + " 3.0e-09  1.0 \n", "columns"),
    (REAL.replace("1.50000000e+00", "1.5O000000e+00"), "non-numeric"),
    (REAL.replace("2.00000000e-09", "0.50000000e-09"), "increase strictly"),
    (REAL.replace("2.00000000e-09", "1.00000000e-09"), "increase strictly"),
    (REAL.replace("1.00000000e-09  2.5", "1.10000000e-09  2.5"), "different scale"),
    (REAL.replace("1.75000000e+00", "nan"), "finite"),
    (REAL.replace("1.75000000e+00", "inf"), "finite"),
    (OVERFLOW + REAL, "non-numeric"),
    (REAL_HEADER + REAL, "non-numeric"),
], ids=["empty", "blank", "truncated", "short_row", "garbled", "falling_scale", "repeated_point",
        "scale_mismatch", "nan", "infinite", "overflow_first_row", "unexpected_header"])
def test_bad_files_fail(tmp_path, text, message):
    with pytest.raises(wrdata.WrdataError, match=message):
        wrdata.read(write(tmp_path, text), 2)


@pytest.mark.parametrize("text, names", [
    (REAL, ("v(a)", "i(vdd)")),
    (OVERFLOW + REAL, ("v(a)", "i(vdd)")),
    (REAL_HEADER + REAL, ("i(vdd)", "v(a)")),
    (REAL_HEADER + REAL, ("v(a)", "i(vss)")),
    (REAL_HEADER.replace("time", "frequency", 1) + REAL, ("v(a)", "i(vdd)")),
], ids=["missing_header", "overflow_header", "exchanged_names", "wrong_name", "mixed_scale_names"])
def test_bad_headers_fail(tmp_path, text, names):
    with pytest.raises(wrdata.WrdataError, match="header"):
        wrdata.read(write(tmp_path, text), names=names)


def test_wrong_scale_name_fails(tmp_path):
    with pytest.raises(wrdata.WrdataError, match="header"):
        wrdata.read(write(tmp_path, REAL_HEADER + REAL), names=("v(a)", "i(vdd)"), scale="frequency")


def test_repeated_point_with_header_fails(tmp_path):
    text = SINGLE + " 1.00000000e-09  1.60000000e+00  2.60000000e+00 \n"
    with pytest.raises(wrdata.WrdataError, match="4: scale does not increase strictly"):
        wrdata.read(write(tmp_path, text), names=("v(a)", "i(vdd)"), single_scale=True)


def test_header_without_rows_fails(tmp_path):
    with pytest.raises(wrdata.WrdataError, match="no data rows"):
        wrdata.read(write(tmp_path, REAL_HEADER), names=("v(a)", "i(vdd)"))


def test_complex_read_as_real_fails(tmp_path):
    with pytest.raises(wrdata.WrdataError, match="columns"):
        wrdata.read(write(tmp_path, COMPLEX), 2)


def test_missing_file_fails(tmp_path):
    with pytest.raises(wrdata.WrdataError, match="cannot read"):
        wrdata.read(tmp_path / "absent.txt", 1)


@pytest.mark.parametrize("count, names", [(None, None), (0, None), (3, ("v(a)", "i(vdd)")), (None, "v(a)")],
                         ids=["nothing", "zero", "count_disagrees", "bare_string"])
def test_bad_request_fails(tmp_path, count, names):
    with pytest.raises(wrdata.WrdataError):
        wrdata.read(write(tmp_path, REAL_HEADER + REAL), count, names=names)
