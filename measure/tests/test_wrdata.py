# ------------------------------------------------------------------------------
# test_wrdata.py  --  tests of the wrdata reader
# ------------------------------------------------------------------------------
import pytest

from measure.wrdata import DataError, read_vectors, whole_period_mean


def test_pairs_read(tmp_path):
    path = tmp_path / "a.dat"
    path.write_text(" 0.0 1.5 0.0 -2.0\n 1e-6 1.25 1e-6 -2.5\n")
    scale, (first, second) = read_vectors(path, 2)
    assert scale == [0.0, 1e-6]
    assert first == [1.5, 1.25]
    assert second == [-2.0, -2.5]


def test_missing_file_fails(tmp_path):
    with pytest.raises(DataError):
        read_vectors(tmp_path / "none.dat", 1)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "a.dat"
    path.write_text(" 0.0 1.5\n 1e-6 nan?\n")
    with pytest.raises(DataError):
        read_vectors(path, 1)


def test_wrong_column_count_fails(tmp_path):
    path = tmp_path / "a.dat"
    path.write_text(" 0.0 1.5 0.0\n")
    with pytest.raises(DataError):
        read_vectors(path, 2)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "a.dat"
    path.write_text("\n")
    with pytest.raises(DataError):
        read_vectors(path, 1)


def test_mean_over_whole_chopper_periods():
    assert whole_period_mean([9.0, 1.0, 2.0, 3.0, 4.0], 4) == 2.5
    with pytest.raises(DataError):
        whole_period_mean([1.0, 2.0, 3.0], 3)
    with pytest.raises(DataError):
        whole_period_mean([1.0, 2.0], 4)
