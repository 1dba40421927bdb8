import numpy as np
import pytest

from scupl.waveform import WaveformError, read_wrdata, uniform_time

NAMES = ("v(outp)", "v(outn)", "v(clk)", "v(data)")
HEADER = " time            v(outp)         v(outn)         v(clk)          v(data)        "


def rows(count=40, step=1e-12):
    time = step * np.arange(count)
    return [f" {t: .8e} {1.0 + 1e-3 * k: .8e} {1.0: .8e} {0.6: .8e} {0.0: .8e} "
            for k, t in enumerate(time)]


def write(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def test_reads_columns_by_name(tmp_path):
    waveform = read_wrdata(write(tmp_path / "port.txt", [HEADER] + rows()), NAMES)
    assert len(waveform.time) == 40
    assert waveform.step == pytest.approx(1e-12, rel=1e-9)
    assert waveform["v(outp)"][5] == pytest.approx(1.005)
    assert waveform["V(CLK)"][0] == pytest.approx(0.6)


def test_column_order_follows_header(tmp_path):
    header = " time            v(clk)          v(outn)         v(outp)         v(data)        "
    waveform = read_wrdata(write(tmp_path / "port.txt", [header] + rows()), NAMES)
    assert waveform["v(clk)"][5] == pytest.approx(1.005)
    assert waveform["v(outp)"][5] == pytest.approx(0.6)


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="cannot read"):
        read_wrdata(tmp_path / "port.txt", NAMES)


def test_empty_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="empty"):
        read_wrdata(write(tmp_path / "port.txt", [""]), NAMES)


def test_missing_header_fails(tmp_path):
    with pytest.raises(WaveformError, match="header"):
        read_wrdata(write(tmp_path / "port.txt", rows()), NAMES)


def test_missing_column_fails(tmp_path):
    header = " time            v(outp)         v(outn)         v(clk)         "
    lines = [header] + [" ".join(line.split()[:4]) for line in rows()]
    with pytest.raises(WaveformError, match=r"missing column v\(data\)"):
        read_wrdata(write(tmp_path / "port.txt", lines), NAMES)


def test_short_row_fails(tmp_path):
    lines = [HEADER] + rows()
    lines[7] = " ".join(lines[7].split()[:4])
    with pytest.raises(WaveformError, match=":8: 4 fields"):
        read_wrdata(write(tmp_path / "port.txt", lines), NAMES)


def test_text_in_a_number_fails(tmp_path):
    lines = [HEADER] + rows()
    lines[12] = lines[12].replace("1.00000000e+00", "1.0000O000e+00", 1)
    with pytest.raises(WaveformError, match=":13:"):
        read_wrdata(write(tmp_path / "port.txt", lines), NAMES)


def test_not_finite_fails(tmp_path):
    lines = [HEADER] + rows()
    lines[20] = lines[20].replace("6.00000000e-01", "nan")
    with pytest.raises(WaveformError, match=":21: value is not finite"):
        read_wrdata(write(tmp_path / "port.txt", lines), NAMES)


def test_time_going_back_fails(tmp_path):
    lines = [HEADER] + rows()
    lines[10], lines[11] = lines[11], lines[10]
    with pytest.raises(WaveformError, match="not increasing"):
        read_wrdata(write(tmp_path / "port.txt", lines), NAMES)


def test_repeated_time_fails():
    time = np.array([0.0, 1.0, 2.0, 2.0, 3.0, 4.0])
    with pytest.raises(WaveformError, match="not increasing"):
        uniform_time(time)


def test_gap_fails(tmp_path):
    lines = [HEADER] + rows()
    del lines[15]
    with pytest.raises(WaveformError, match="departs from the grid"):
        read_wrdata(write(tmp_path / "port.txt", lines), NAMES)


def test_too_few_rows_fail(tmp_path):
    with pytest.raises(WaveformError, match="only 3 rows"):
        read_wrdata(write(tmp_path / "port.txt", [HEADER] + rows(3)), NAMES)


def test_rounded_grid_is_made_exact():
    # wrdata rounds time to 9 digits
    time = np.round(np.arange(52001) * 1e-12, 20)
    time = np.array([float(f"{t:.8e}") for t in time])
    exact = uniform_time(time)
    assert np.max(np.abs(np.diff(exact) - 1e-12)) < 1e-20
    assert exact[-1] == pytest.approx(52e-9, rel=1e-12)
