"""The wrdata reader: a known table reads back exactly; garbled or missing input fails."""
import pytest

from measure.wave import WaveError, column, read_wrdata

GOOD = """ time            v(a)            i(v1)
 0.00000000e+00  0.00000000e+00  0.00000000e+00
 1.00000000e-13  6.28318489e-04 -6.28318489e-07
"""


def test_reads_known_table(tmp_path):
    p = tmp_path / "t.txt"
    p.write_text(GOOD)
    t = read_wrdata(p)
    assert list(t) == ["time", "v(a)", "i(v1)"]
    assert t["time"][1] == pytest.approx(1e-13)
    assert t["i(v1)"][1] == pytest.approx(-6.28318489e-07)


@pytest.mark.parametrize("text", [
    "",                                           # empty
    " 0.0 1.0\n 1.0 2.0\n",                       # no names
    " time v(a)\n",                               # no rows
    " time v(a)\n 0.0 1.0 2.0\n",                 # wrong width
    " time v(a)\n 0.0 x\n",                       # not a number
    " time v(a)\n 0.0 nan\n",                     # NaN
    " time time\n 0.0 1.0\n",                     # repeated name
])
def test_garbled_fails(tmp_path, text):
    p = tmp_path / "t.txt"
    p.write_text(text)
    with pytest.raises(WaveError):
        read_wrdata(p)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "absent.txt")


def test_missing_column_fails(tmp_path):
    p = tmp_path / "t.txt"
    p.write_text(GOOD)
    with pytest.raises(WaveError):
        column(read_wrdata(p), "v(b)")


def test_non_ascii_byte_fails_plainly(tmp_path):
    p = tmp_path / "t.txt"
    p.write_bytes(b" time v(a)\n 0.0 1.0\n 1.0 2.0\xb5\n")
    with pytest.raises(WaveError):
        read_wrdata(p)
