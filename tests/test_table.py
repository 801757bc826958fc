import numpy as np
import pytest

from measure.table import MeasureError, column, read


def write(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    return path


def test_real_and_complex_columns(tmp_path):
    path = write(tmp_path, " frequency v(x) v(x) i(vp) i(vp)\n 1e3 0.5 -0.25 1e-6 0\n 1e4 0.25 0.5 2e-6 -1e-6\n")
    table = read(path)
    assert list(table) == ["frequency", "v(x)", "i(vp)"]
    assert np.allclose(column(table, "v(x)"), [0.5 - 0.25j, 0.25 + 0.5j])
    assert np.allclose(column(table, "i(vp)"), [1e-6, 2e-6 - 1e-6j])


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", ["", " time v(a)\n", " time v(a)\n 0 1\n 1 x\n", " time v(a)\n 0 1\n 1\n", " time v(a)\n 0 nan\n"])
def test_garbled_table_fails(tmp_path, text):
    with pytest.raises(MeasureError):
        read(write(tmp_path, text))


def test_missing_vector_fails(tmp_path):
    with pytest.raises(MeasureError):
        column(read(write(tmp_path, " time v(a)\n 0 1\n 1 2\n")), "v(b)")
