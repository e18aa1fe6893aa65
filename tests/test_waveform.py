import numpy as np
import pytest

from ustro.waveform import WaveformError, read_wrdata

GOOD = """\
 time            v(modp)         v(modn)         i(vvdd)
 0.00000000e+00  7.00000000e-01  6.00000000e-01 -1.00000000e-02
 1.00000000e-12  6.50000000e-01  6.50000000e-01 -1.10000000e-02
 2.00000000e-12  6.00000000e-01  7.00000000e-01 -1.20000000e-02
 2.00000000e-12  6.00000000e-01  7.00000000e-01 -1.20000000e-02
 3.50000000e-12  6.10000000e-01  6.90000000e-01 -1.30000000e-02
"""


def write(tmp_path, text, name="wave.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_reads_columns_by_name(tmp_path):
    data = read_wrdata(write(tmp_path, GOOD))
    assert set(data) == {"time", "v(modp)", "v(modn)", "i(vvdd)"}
    assert np.allclose(data["time"], [0, 1e-12, 2e-12, 3.5e-12], rtol=0, atol=1e-24)
    assert np.allclose(data["v(modp)"], [0.7, 0.65, 0.6, 0.61])
    assert np.allclose(data["i(vvdd)"], [-0.010, -0.011, -0.012, -0.013])


def test_scale_under_another_name(tmp_path):
    data = read_wrdata(write(tmp_path, "t v(out)\n0 1\n1e-12 2\n"))
    assert np.array_equal(data["time"], data["t"])
    assert data["v(out)"].tolist() == [1.0, 2.0]


BAD = {
    "empty": "",
    "blank": "\n  \n",
    "no_header": "0 1\n1e-12 2\n",
    "header_only": " time v(out)\n",
    "one_row": " time v(out)\n0 1\n",
    "ragged": " time v(out)\n0 1\n1e-12 2 3\n",
    "short_row": " time v(out)\n0 1\n1e-12\n",
    "text": " time v(out)\n0 1\n1e-12 abc\n",
    "nan": " time v(out)\n0 1\n1e-12 nan\n",
    "inf": " time v(out)\n0 1\n1e-12 inf\n",
    "decreasing": " time v(out)\n0 1\n2e-12 2\n1e-12 3\n",
    "only_repeats": " time v(out)\n0 1\n0 1\n",
}


@pytest.mark.parametrize("case", sorted(BAD))
def test_garbled_file_raises(tmp_path, case):
    with pytest.raises(WaveformError):
        read_wrdata(write(tmp_path, BAD[case]))


def test_missing_file_raises(tmp_path):
    with pytest.raises(WaveformError):
        read_wrdata(tmp_path / "absent.txt")


def test_error_is_a_value_error():
    assert issubclass(WaveformError, ValueError)
