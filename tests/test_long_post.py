import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from synthetic import LongRecord, Pulse
from test_tx_post import TOLERANCE, expected_figures, failure, figures

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "long_post.py"
DECK = ROOT / "benches" / "long.sp"

specification = importlib.util.spec_from_file_location("long_post", POST)
long_post = importlib.util.module_from_spec(specification)
specification.loader.exec_module(long_post)
PATTERN = long_post.PATTERN
LAST_ONE, FIRST_AFTER = long_post.step_slots(PATTERN)
ONES = [index for index, bit in enumerate(PATTERN) if bit == "1"]

# amplitudes of the two step pulses, every other pulse at 30 mV
LOW, HIGH = 27e-3, 36e-3


def run_post(folder):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=300)


def vpp(amplitude):
    return expected_figures(Pulse(amplitude=amplitude))["vpp_mv"]


def stepped(folder, last_one, first_after):
    LongRecord(pattern=PATTERN, pulses={LAST_ONE: Pulse(amplitude=last_one),
                                        FIRST_AFTER: Pulse(amplitude=first_after)}
               ).write(folder / "port.txt")
    return figures(run_post(folder))


@pytest.fixture(scope="module")
def rising(tmp_path_factory):
    return stepped(tmp_path_factory.mktemp("rising"), LOW, HIGH)


@pytest.fixture(scope="module")
def falling(tmp_path_factory):
    return stepped(tmp_path_factory.mktemp("falling"), HIGH, LOW)


def test_pattern_has_the_long_runs():
    assert 64 <= len(PATTERN) <= 100
    assert PATTERN[LAST_ONE - 11:LAST_ONE + 2] == "1" * 12 + "0"
    assert PATTERN[LAST_ONE - 12] == "0"
    assert PATTERN[FIRST_AFTER - 11:FIRST_AFTER + 1] == "1" + "0" * 10 + "1"
    assert max(len(run) for run in re.findall("1+", PATTERN)) == 12
    assert max(len(run) for run in re.findall("0+", PATTERN)) == 10


def test_pattern_segments_are_prbs7():
    state, bits = 0x7F, []
    for _ in range(127):
        bits.append(state & 1)
        state = ((state << 1) | (((state >> 6) ^ (state >> 5)) & 1)) & 0x7F
    prbs = "".join(map(str, bits))
    assert PATTERN == (prbs[1:21] + "0" + "1" * 12 + "0" + prbs[21:41] + "1" + "0" * 10 + "1"
                       + prbs[41:55])


def deck_data():
    text = DECK.read_text().replace("\n+", " ")
    match = re.search(r"^Vdata data_source 0 pwl\((.*)\)$", text, re.MULTILINE)
    assert match
    tokens = match.group(1).split()
    times = [float(token.rstrip("n")) * 1e-9 for token in tokens[0::2]]
    levels = [1.0 if token == "{vdd}" else float(token) for token in tokens[1::2]]
    return np.array(times), np.array(levels)


def test_deck_plays_the_pattern():
    times, levels = deck_data()
    edges = 1.03e-9 + 2e-9 * np.arange(len(PATTERN))
    read = "".join(str(int(level > 0.5)) for level in np.interp(edges, times, levels))
    assert read == PATTERN
    assert levels[-1] == 0 and times[-1] < 161e-9


def test_deck_data_changes_after_falling_edges():
    times, _ = deck_data()
    middles = 0.5 * (times[1::2] + times[2::2])
    after = np.mod(middles - 1.03e-9, 2e-9)
    assert after == pytest.approx(np.full(len(after), 0.2e-9), abs=1e-13)
    assert np.diff(times)[1::2] == pytest.approx(np.full(len(middles), 60e-12), abs=1e-13)
    assert "pulse(0 {vdd} 0 60p 60p 0.94n 2n)" in DECK.read_text()


def test_known_record_has_no_bit_errors(rising):
    assert rising["bit_errors"] == [0]
    assert len(rising["vpp_mv"]) == len(ONES)
    assert len(rising["energy_dbfj"]) == len(ONES)
    for name in ("line_psd_dbm_mhz", "band_low_ghz_estimate", "band_high_ghz_estimate",
                 "energy_step_db"):
        assert len(rising[name]) == 1


def test_energy_step_both_ways(rising, falling):
    expected = 20 * np.log10(HIGH / LOW)
    assert rising["energy_step_db"][0] == pytest.approx(expected, abs=0.02)
    assert falling["energy_step_db"][0] == pytest.approx(-expected, abs=0.02)


def test_least_and_greatest_amplitude_both_ways(rising, falling):
    for values, last_one, first_after in ((rising, LOW, HIGH), (falling, HIGH, LOW)):
        measured = values["vpp_mv"]
        assert measured[ONES.index(LAST_ONE)] == pytest.approx(vpp(last_one), abs=0.1)
        assert measured[ONES.index(FIRST_AFTER)] == pytest.approx(vpp(first_after), abs=0.1)
        assert min(measured) == pytest.approx(vpp(LOW), abs=0.1)
        assert max(measured) == pytest.approx(vpp(HIGH), abs=0.1)


def test_pulse_energy(rising):
    base = expected_figures(Pulse())["energy_dbfj"]
    measured = rising["energy_dbfj"]
    assert measured[ONES.index(FIRST_AFTER)] == pytest.approx(base + 20 * np.log10(HIGH / 30e-3), abs=0.02)
    others = [value for index, value in zip(ONES, measured) if index not in (LAST_ONE, FIRST_AFTER)]
    assert others == pytest.approx([base] * len(others), abs=0.02)


def test_mean_pulse_spectrum(rising):
    base = expected_figures(Pulse())
    scale = (30e-3 * (len(ONES) - 2) + LOW + HIGH) / (30e-3 * len(ONES))
    assert rising["line_psd_dbm_mhz"][0] == pytest.approx(
        base["line_psd_dbm_mhz"] + 20 * np.log10(scale), abs=TOLERANCE["line_psd_dbm_mhz"])
    for name in ("band_low_ghz_estimate", "band_high_ghz_estimate"):
        assert rising[name][0] == pytest.approx(base[name], abs=TOLERANCE[name])


def test_truncated_record_fails(tmp_path):
    LongRecord(pattern=PATTERN, end=160.5e-9).write(tmp_path / "port.txt")
    failure(run_post(tmp_path), "truncated")


def test_missing_step_pulse_fails(tmp_path):
    LongRecord(pattern=PATTERN, pulses={FIRST_AFTER: None}).write(tmp_path / "port.txt")
    failure(run_post(tmp_path), f"slot {FIRST_AFTER}, the first pulse after the long run of zeros, holds no pulse")


def test_wrong_pattern_fails(tmp_path):
    LongRecord(pattern=PATTERN[::-1]).write(tmp_path / "port.txt")
    failure(run_post(tmp_path), "the pattern is")


def test_missing_folder_variable_fails():
    failure(run_post(None), "SIGNOFF_DIR is not set")


def test_missing_column_fails(tmp_path):
    LongRecord(pattern=PATTERN).write(tmp_path / "port.txt", columns=("v(outp)", "v(outn)", "v(data)"))
    failure(run_post(tmp_path), "missing column v(clk)")


def test_tied_runs_fail():
    with pytest.raises(long_post.measure.MeasureError, match="runs of 3"):
        long_post.step_slots("0111011100001")
