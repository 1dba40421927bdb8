import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from synthetic import PATTERN, PERIOD, Pulse, Record

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "tx_post.py"
FIGURE = re.compile(r"^(\w+) = (-?\d+(\.\d+)?(e[-+]?\d+)?)$")
FINE = 0.01e-12


def run_post(folder, *arguments):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(POST), *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"unparsed line {line!r}"
        values.setdefault(match.group(1), []).append(float(match.group(2)))
    return values


def isolated_ones(pattern):
    padded = "0" + pattern + "0"
    ones = [index for index, bit in enumerate(pattern) if bit == "1"]
    return [ones.index(index) for index in ones if padded[index] == padded[index + 2] == "0"]


def ones_before_a_zero(pattern):
    ones = [index for index, bit in enumerate(pattern) if bit == "1"]
    return [ones.index(index) for index in ones if (pattern + "0")[index + 1] == "0"]


# closed-form figures of one pulse in its own slot
def centred(pulse, start, end, step):
    offsets = np.arange(start, end, step)
    values = pulse.voltage(offsets)
    return offsets, values - np.mean(values)


def expected_figures(pulse):
    offsets = np.arange(0, PERIOD, FINE)
    envelope = pulse.envelope(offsets)
    peak = np.max(envelope)
    above = offsets[envelope > 0.1 * peak]

    def energy(start, end):
        _, values = centred(pulse, start, end, FINE)
        return np.mean(values ** 2) * (end - start) / 100.0

    def transform(frequency, step):
        times, values = centred(pulse, 0, PERIOD, step)
        return step * np.exp(-2j * np.pi * np.outer(frequency, times)) @ values

    near = np.arange(7.8e9, 8.2e9, 0.2e6)
    lines = np.arange(2, 41) / PERIOD
    line_transform = np.abs(transform(lines, 0.1e-12))
    line = 2 * (0.5 * line_transform / PERIOD) ** 2 / 100.0 + 0.5 * line_transform ** 2 / (PERIOD * 100.0) * 1e6

    wide = np.arange(4e9, 12e9, 1e6)
    power = np.abs(transform(wide, 0.5e-12)) ** 2
    inside = wide[power >= np.max(power) / 10]

    def below(offset):
        return 20 * np.log10(peak / pulse.envelope(np.array([offset]))[0])

    return {
        "fc_ghz": near[np.argmax(np.abs(transform(near, 0.1e-12)))] / 1e9,
        "width_ns": (above[-1] - above[0]) * 1e9,
        "vpp_mv": np.ptp(pulse.voltage(offsets)) * 1e3,
        "energy_dbfj": 10 * np.log10(energy(0, PERIOD) / 1e-15),
        "ringing_db": below(PERIOD),
        "rising_residual_db": below(1.02e-9),
        "extinction_db": 10 * np.log10(energy(0, PERIOD) / energy(PERIOD, 2 * PERIOD)),
        "line_psd_dbm_mhz": 10 * np.log10(np.max(line) / 1e-3),
        "band_low_ghz_estimate": inside[0] / 1e9,
        "band_high_ghz_estimate": inside[-1] / 1e9,
    }


TOLERANCE = {
    "fc_ghz": 0.002,
    "width_ns": 0.015,
    "vpp_mv": 0.1,
    "energy_dbfj": 0.02,
    "ringing_db": 0.5,
    "rising_residual_db": 0.2,
    "extinction_db": 0.1,
    "line_psd_dbm_mhz": 0.05,
    "band_low_ghz_estimate": 0.01,
    "band_high_ghz_estimate": 0.01,
}


@pytest.fixture(scope="module")
def known(tmp_path_factory):
    folder = tmp_path_factory.mktemp("known")
    Record().write(folder / "port.txt")
    return figures(run_post(folder)), expected_figures(Pulse())


def test_known_pattern_has_no_bit_errors(known):
    values, _ = known
    assert values["bit_errors"] == [0]
    for name in ("extinction_db", "line_psd_dbm_mhz", "band_low_ghz_estimate", "band_high_ghz_estimate"):
        assert len(values[name]) == 1
    for name in ("fc_ghz", "width_ns", "vpp_mv", "energy_dbfj", "ringing_db", "rising_residual_db"):
        assert len(values[name]) == PATTERN.count("1")


@pytest.mark.parametrize("name", ["fc_ghz", "width_ns", "vpp_mv", "energy_dbfj", "rising_residual_db"])
def test_known_pulse_figures(known, name):
    values, expected = known
    measured = [values[name][index] for index in isolated_ones(PATTERN)]
    assert len(measured) >= 4
    assert measured == pytest.approx([expected[name]] * len(measured), abs=TOLERANCE[name])


def test_known_ringing_before_a_zero(known):
    values, expected = known
    measured = [values["ringing_db"][index] for index in ones_before_a_zero(PATTERN)]
    assert measured == pytest.approx([expected["ringing_db"]] * len(measured), abs=TOLERANCE["ringing_db"])
    assert min(values["ringing_db"]) > 20
    assert max(values["ringing_db"]) < expected["ringing_db"] + TOLERANCE["ringing_db"]


@pytest.mark.parametrize("name", ["extinction_db", "line_psd_dbm_mhz",
                                  "band_low_ghz_estimate", "band_high_ghz_estimate"])
def test_known_pattern_figures(known, name):
    values, expected = known
    assert values[name][0] == pytest.approx(expected[name], abs=TOLERANCE[name])


def test_dropped_pulse_is_one_bit_error(tmp_path):
    Record(pulses={3: None}).write(tmp_path / "port.txt")
    result = run_post(tmp_path)
    values = figures(result)
    assert values["bit_errors"] == [1]
    assert len(values["fc_ghz"]) == PATTERN.count("1") - 1
    assert values["extinction_db"][0] < 0
    assert "slot 3" in result.stderr


def test_pulse_in_a_zero_slot_is_one_bit_error(tmp_path):
    Record(pulses={2: Pulse()}).write(tmp_path / "port.txt")
    values = figures(run_post(tmp_path))
    assert values["bit_errors"] == [1]
    assert values["extinction_db"][0] < 1


def failure(result, message):
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def test_missing_folder_variable_fails():
    failure(run_post(None), "SIGNOFF_DIR is not set")


def test_missing_file_fails(tmp_path):
    failure(run_post(tmp_path), "cannot read")


def test_missing_column_fails(tmp_path):
    Record().write(tmp_path / "port.txt", columns=("v(outp)", "v(outn)", "v(clk)"))
    failure(run_post(tmp_path), "missing column v(data)")


def test_truncated_record_fails(tmp_path):
    Record(end=50.5e-9).write(tmp_path / "port.txt")
    failure(run_post(tmp_path), "truncated")


def test_garbled_number_fails(tmp_path):
    path = Record().write(tmp_path / "port.txt")
    lines = path.read_text().splitlines()
    lines[30000] = lines[30000][:20] + "x" + lines[30000][21:]
    path.write_text("\n".join(lines) + "\n")
    failure(run_post(tmp_path), "port.txt:30001:")


def test_time_out_of_order_fails(tmp_path):
    path = Record().write(tmp_path / "port.txt")
    lines = path.read_text().splitlines()
    lines[100], lines[101] = lines[101], lines[100]
    path.write_text("\n".join(lines) + "\n")
    failure(run_post(tmp_path), "not increasing")


def test_no_pulse_fails(tmp_path):
    Record(pulses={index: None for index in range(25)}).write(tmp_path / "port.txt")
    failure(run_post(tmp_path), "no pulse found")


def test_wrong_pattern_fails(tmp_path):
    Record(pattern=PATTERN[::-1]).write(tmp_path / "port.txt")
    failure(run_post(tmp_path), "the pattern is")


# the short deck: the tx pattern's first ten bits, read by the same code
SHORT = "0101011001"
SHORT_END = 22e-9


def test_short_pattern_is_the_start_of_the_tx_pattern():
    sys.path.insert(0, str(ROOT / "benches"))
    import tx_post
    assert tx_post.PATTERNS["tx_short"] == SHORT
    assert tx_post.PATTERNS["tx"] == PATTERN
    assert PATTERN.startswith(SHORT)
    deck = (ROOT / "benches" / "tx_short.sp").read_text()
    assert ".tran 1p 22n 0 2p" in deck


@pytest.fixture(scope="module")
def known_short(tmp_path_factory):
    folder = tmp_path_factory.mktemp("short")
    Record(pattern=SHORT, end=SHORT_END).write(folder / "port.txt")
    return figures(run_post(folder, "tx_short")), expected_figures(Pulse())


def test_short_pattern_counts(known_short):
    values, _ = known_short
    assert values["bit_errors"] == [0]
    for name in ("fc_ghz", "width_ns", "vpp_mv", "energy_dbfj", "ringing_db", "rising_residual_db"):
        assert len(values[name]) == SHORT.count("1") == 5


@pytest.mark.parametrize("name", ["fc_ghz", "width_ns", "vpp_mv", "energy_dbfj", "rising_residual_db"])
def test_short_pulse_figures(known_short, name):
    values, expected = known_short
    measured = [values[name][index] for index in isolated_ones(SHORT)]
    assert len(measured) >= 2
    assert measured == pytest.approx([expected[name]] * len(measured), abs=TOLERANCE[name])


@pytest.mark.parametrize("name", ["extinction_db", "line_psd_dbm_mhz",
                                  "band_low_ghz_estimate", "band_high_ghz_estimate"])
def test_short_pattern_figures(known_short, name):
    values, expected = known_short
    assert values[name][0] == pytest.approx(expected[name], abs=TOLERANCE[name])


def test_short_reads_its_weakest_pulse(tmp_path):
    Record(pattern=SHORT, end=SHORT_END, pulses={6: Pulse(amplitude=15e-3)}).write(tmp_path / "port.txt")
    values = figures(run_post(tmp_path, "tx_short"))
    vpp = values["vpp_mv"]
    assert min(vpp) == pytest.approx(vpp[0] / 2, rel=0.01)
    assert vpp.index(min(vpp)) == SHORT[:7].count("1") - 1


def test_short_psd_follows_the_mean_pulse(tmp_path, known_short):
    # every pulse at half amplitude lowers the lines by 6.02 dB
    Record(pattern=SHORT, end=SHORT_END,
           pulses={index: Pulse(amplitude=15e-3) for index, bit in enumerate(SHORT) if bit == "1"}
           ).write(tmp_path / "port.txt")
    values = figures(run_post(tmp_path, "tx_short"))
    assert values["line_psd_dbm_mhz"][0] - known_short[0]["line_psd_dbm_mhz"][0] == pytest.approx(
        -6.02, abs=0.02)


def test_full_record_read_as_short_fails(tmp_path):
    Record().write(tmp_path / "port.txt")
    failure(run_post(tmp_path, "tx_short"), "past the 10 bits")


def test_short_record_read_as_full_fails(tmp_path):
    Record(pattern=SHORT, end=SHORT_END).write(tmp_path / "port.txt")
    failure(run_post(tmp_path), "truncated")


def test_short_record_with_other_bits_fails(tmp_path):
    Record(pattern="0101101001", end=SHORT_END).write(tmp_path / "port.txt")
    failure(run_post(tmp_path, "tx_short"), "the pattern is 0101011001")


def test_truncated_short_record_fails(tmp_path):
    Record(pattern=SHORT, end=20.5e-9).write(tmp_path / "port.txt")
    failure(run_post(tmp_path, "tx_short"), "truncated")


@pytest.mark.parametrize("arguments", [("short",), ("tx_short", "tx"), ("",)])
def test_unknown_deck_fails(tmp_path, arguments):
    Record(pattern=SHORT, end=SHORT_END).write(tmp_path / "port.txt")
    failure(run_post(tmp_path, *arguments), "give one deck of tx, tx_short")


def test_named_tx_deck_reads_as_default(tmp_path):
    Record().write(tmp_path / "port.txt")
    assert figures(run_post(tmp_path, "tx")) == figures(run_post(tmp_path))
