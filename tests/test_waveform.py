import pytest

from nahanni.waveform import WaveformError, read_wrdata

GOOD = """ time rf lo
0.0 0.1 0.0
1e-12 0.2 1.8
2e-12 0.3 0.0
"""


def write(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    return path


def test_reads_named_columns(tmp_path):
    time, (lo, rf) = read_wrdata(write(tmp_path, GOOD), ["lo", "rf"])
    assert list(time) == [0.0, 1e-12, 2e-12]
    assert list(rf) == [0.1, 0.2, 0.3]
    assert list(lo) == [0.0, 1.8, 0.0]


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError):
        read_wrdata(tmp_path / "absent.txt", ["rf"])


def test_missing_column_fails(tmp_path):
    with pytest.raises(WaveformError):
        read_wrdata(write(tmp_path, GOOD), ["common"])


@pytest.mark.parametrize(
    "text",
    [
        "",
        "0.0 0.1 0.0\n1e-12 0.2 1.8\n",
        " time rf lo\n0.0 0.1\n1e-12 0.2 1.8\n",
        " time rf lo\n0.0 0.1 abc\n1e-12 0.2 1.8\n",
        " time rf lo\n0.0 0.1 nan\n1e-12 0.2 1.8\n",
        " time rf lo\n1e-12 0.1 0.0\n0.0 0.2 1.8\n",
        " time rf lo\n0.0 0.1 0.0\n",
    ],
)
def test_garbled_file_fails(tmp_path, text):
    with pytest.raises(WaveformError):
        read_wrdata(write(tmp_path, text), ["rf"])
