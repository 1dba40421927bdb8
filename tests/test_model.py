import subprocess

import numpy as np
import pytest

from scupl import measure, model

RESISTANCE = 100.0
PERIOD = 2e-9
FIRST_FALL = 1e-9
FINE_STEP = 1e-12

# report set
NOMINAL = dict(fc_hz=8e9, kick_v=5e-3, limit_v=0.05, growth_s=0.25e-9, enable_s=0.48e-9,
               decay_s=0.16e-9, leakage=0.014, launch_s=0.35e-9)

# The enable ends on a carrier crest (4.25 periods) and the launch puts that
# crest on the 1 ps grid, so the largest sample is the envelope's peak.
CREST = dict(NOMINAL, enable_s=0.53125e-9, launch_s=0.34875e-9, leakage=0.0)
FAR_LIMIT = 1e3


@pytest.fixture(scope="session")
def executable(tmp_path_factory):
    return model.build(tmp_path_factory.mktemp("model"))


@pytest.fixture(scope="session")
def full_stream(executable, tmp_path_factory):
    folder = tmp_path_factory.mktemp("stream")
    step, values = model.run(executable, NOMINAL, folder / "port.bin", bits_out=folder / "bits.txt")
    return step, values, model.read_bits(folder / "bits.txt")


def run_pattern(executable, tmp_path, parameters, pattern, step=FINE_STEP, name="port.bin"):
    step, values = model.run(executable, parameters, tmp_path / name, pattern=pattern, step=step)
    return step * np.arange(len(values)), values


def exponential_peak(parameters):
    return parameters["kick_v"] * np.exp(parameters["enable_s"] / parameters["growth_s"])


def logistic_peak(parameters):
    limit, kick = parameters["limit_v"], parameters["kick_v"]
    ratio = limit ** 2 / kick ** 2 - 1
    return limit / np.sqrt(1 + ratio * np.exp(-2 * parameters["enable_s"] / parameters["growth_s"]))


def exponential_sine_square(rate, omega, phase, length):
    """Integral of exp(rate u) sin^2(omega u + phase) from 0 to length, or to infinity."""
    pole = rate + 2j * omega
    if np.isinf(length):
        mean, carrier = -1 / rate, -1 / pole
    else:
        mean, carrier = np.expm1(rate * length) / rate, (np.exp(pole * length) - 1) / pole
    return 0.5 * mean - 0.5 * np.real(np.exp(2j * phase) * carrier)


def lone_pulse_energy(parameters):
    """Closed-form energy of a lone '1' whose envelope grows exponentially."""
    omega = 2 * np.pi * parameters["fc_hz"]
    enable, growth, decay = parameters["enable_s"], parameters["growth_s"], parameters["decay_s"]
    rising = parameters["kick_v"] ** 2 * exponential_sine_square(2 / growth, omega, 0.0, enable)
    falling = exponential_peak(parameters) ** 2 * exponential_sine_square(-2 / decay, omega, omega * enable, np.inf)
    return (rising + falling) / RESISTANCE


def energy(time, values):
    return measure.integral(time, values ** 2) / RESISTANCE


def pulse_start(time, values, threshold=1e-9):
    """Start of a pulse that rises from exactly zero, extrapolated from its first two samples."""
    first = int(np.nonzero(np.abs(values) > threshold)[0][0])
    assert np.all(values[:first] == 0.0)
    slope = (values[first + 1] - values[first]) / (time[first + 1] - time[first])
    return time[first] - values[first] / slope


# pulse shape
def test_known_answer_helpers_are_exact():
    rate, omega, length = 3e9, 2 * np.pi * 5e9, 0.7e-9
    fine = np.linspace(0, length, 200001)
    numeric = measure.integral(fine, np.exp(rate * fine) * np.sin(omega * fine + 0.4) ** 2)
    assert exponential_sine_square(rate, omega, 0.4, length) == pytest.approx(numeric, rel=1e-6, abs=0)
    tail = np.linspace(0, 40 / 6e9, 400001)
    numeric = measure.integral(tail, np.exp(-6e9 * tail) * np.sin(omega * tail + 0.4) ** 2)
    assert exponential_sine_square(-6e9, omega, 0.4, np.inf) == pytest.approx(numeric, rel=1e-6, abs=0)


def test_lone_one_with_a_far_limit_grows_exponentially(executable, tmp_path):
    parameters = dict(CREST, limit_v=FAR_LIMIT)
    time, values = run_pattern(executable, tmp_path, parameters, "1")
    assert np.max(np.abs(values)) == pytest.approx(exponential_peak(parameters), rel=1e-4)
    assert time[np.argmax(values)] == pytest.approx(
        FIRST_FALL + parameters["launch_s"] + parameters["enable_s"], abs=0.5 * FINE_STEP)


def test_lone_one_energy_matches_the_closed_form(executable, tmp_path):
    parameters = dict(NOMINAL, limit_v=FAR_LIMIT, leakage=0.0)
    time, values = run_pattern(executable, tmp_path, parameters, "1")
    assert energy(time, values) == pytest.approx(lone_pulse_energy(parameters), rel=1e-3, abs=0)


def test_limit_near_the_top_gives_the_logistic_peak(executable, tmp_path):
    parameters = dict(CREST, limit_v=0.05)
    _, values = run_pattern(executable, tmp_path, parameters, "1")
    peak = np.max(np.abs(values))
    assert peak == pytest.approx(logistic_peak(parameters), rel=1e-4)
    assert peak < 0.8 * exponential_peak(parameters)
    assert peak < parameters["limit_v"]


def test_zero_crossings_follow_the_centre_frequency(executable, tmp_path):
    parameters = dict(NOMINAL, fc_hz=7.3e9, leakage=0.0)
    time, values = run_pattern(executable, tmp_path, parameters, "1")
    rising = measure.crossings(time, values, 0.0, "rising")
    rising = rising[rising > FIRST_FALL + parameters["launch_s"] + 10 * FINE_STEP]
    assert len(rising) > 20
    frequency = (len(rising) - 1) / (rising[-1] - rising[0])
    assert frequency == pytest.approx(parameters["fc_hz"], rel=0.005)


def test_pulse_starts_at_the_falling_edge_plus_launch(executable, tmp_path):
    parameters = dict(NOMINAL, launch_s=0.3487e-9, leakage=0.0)
    time, values = run_pattern(executable, tmp_path, parameters, "01")
    start = pulse_start(time, values)
    falling = FIRST_FALL + PERIOD
    assert start == pytest.approx(falling + parameters["launch_s"], abs=0.2e-12)
    assert abs(start - (falling - 0.5 * PERIOD + parameters["launch_s"])) > 0.9e-9
    assert values[np.nonzero(values)[0][0]] > 0


def test_pulses_add(executable, tmp_path):
    time, one = run_pattern(executable, tmp_path, NOMINAL, "10", name="one.bin")
    _, two = run_pattern(executable, tmp_path, NOMINAL, "11", name="two.bin")
    _, zeros = run_pattern(executable, tmp_path, NOMINAL, "00", name="zeros.bin")
    shift = int(round(PERIOD / FINE_STEP))
    second = np.zeros_like(one)
    second[shift:] = one[:-shift] - zeros[:-shift]
    assert np.max(np.abs(two - (one + second))) < 1e-12
    assert np.max(np.abs(two)) > 0.02


def test_zero_carries_leakage_squared_of_the_one_energy(executable, tmp_path):
    parameters = dict(NOMINAL, leakage=0.014)
    time, one = run_pattern(executable, tmp_path, parameters, "1", name="one.bin")
    _, zero = run_pattern(executable, tmp_path, parameters, "0", name="zero.bin")
    assert energy(time, zero) / energy(time, one) == pytest.approx(0.014 ** 2, rel=1e-6, abs=0)
    assert pulse_start(time, zero) == pytest.approx(FIRST_FALL + parameters["launch_s"], abs=0.2e-12)

    _, silent = run_pattern(executable, tmp_path, dict(parameters, leakage=0.0), "0", name="silent.bin")
    assert np.all(silent == 0.0)


# stream
def test_prbs15_of_the_bench_matches_and_repeats(executable, tmp_path, full_stream):
    _, _, bits = full_stream
    assert len(bits) == model.PRBS_PERIOD
    assert np.array_equal(bits, model.prbs15(model.PRBS_PERIOD))

    longer = model.PRBS_PERIOD + 200
    model.run(executable, NOMINAL, tmp_path / "port.bin", prbs_bits=longer, step=1e-9,
              bits_out=tmp_path / "bits.txt")
    bits = model.read_bits(tmp_path / "bits.txt")
    assert np.array_equal(bits, model.prbs15(longer))
    assert np.array_equal(bits[model.PRBS_PERIOD:], bits[:200])


def test_prbs15_has_the_full_period():
    bits = model.prbs15(2 * model.PRBS_PERIOD)
    assert np.all(bits[:15] == 1) and bits[15] == 0
    assert np.sum(bits[:model.PRBS_PERIOD]) == 16384
    assert np.array_equal(bits[model.PRBS_PERIOD:], bits[:model.PRBS_PERIOD])
    for divisor in (7, 31, 151, 217, 1057, 4681):
        assert not np.array_equal(bits[divisor:divisor + 1000], bits[:1000])


def test_stream_record_covers_the_last_slot(full_stream):
    step, values, bits = full_stream
    assert step == 20e-12
    end = FIRST_FALL + len(bits) * PERIOD + 2e-9
    assert len(values) == int(round(end / step)) + 1


def test_stream_peak_line_matches_the_closed_form(executable, tmp_path, full_stream):
    step, values, bits = full_stream
    frequency, power = measure.stream_psd(values, step)
    peak_frequency, peak_power = measure.peak_in_band(frequency, power)

    _, lone = run_pattern(executable, tmp_path, dict(NOMINAL, leakage=0.0), "1", step=step)
    lines = np.arange(2, 41) / PERIOD
    transform = np.abs(measure.fourier(lone, step, lines))
    # a '0' sends the pulse scaled by leakage
    mean = NOMINAL["leakage"] + (1 - NOMINAL["leakage"]) * np.mean(bits)
    closed = 2 * (mean * transform / PERIOD) ** 2 / RESISTANCE
    assert peak_frequency == pytest.approx(lines[np.argmax(closed)], abs=1.0)
    assert 10 * np.log10(peak_power / np.max(closed)) == pytest.approx(0.0, abs=0.3)


def test_stream_band_edges_match_the_lone_pulse(executable, tmp_path, full_stream):
    step, values, _ = full_stream
    frequency, power = measure.stream_psd(values, step)
    low, high = measure.stream_band_edges(frequency, power, PERIOD)
    _, lone = run_pattern(executable, tmp_path, dict(NOMINAL, leakage=0.0), "1", step=step)
    pulse_low, pulse_high = measure.band_edges(lone, step)
    assert low == pytest.approx(pulse_low, abs=50e6)
    assert high == pytest.approx(pulse_high, abs=50e6)


# runner and output file
def test_every_missing_or_unreadable_plusarg_ends_the_run(executable, tmp_path):
    arguments = model.plusargs(NOMINAL)
    for index, name in enumerate(model.PARAMETERS):
        others = arguments[:index] + arguments[index + 1:]
        result = subprocess.run([str(executable), *others, f"+out={tmp_path / 'port.bin'}", "+pattern=1"],
                                capture_output=True, text=True)
        assert result.returncode != 0, name
        assert f"+{name}=" in result.stdout + result.stderr
    for text in ("abc", "-", "1e", "5e-3x", ""):
        broken = [f"+kick_v={text}" if argument.startswith("+kick_v=") else argument for argument in arguments]
        result = subprocess.run([str(executable), *broken, f"+out={tmp_path / 'port.bin'}", "+pattern=1"],
                                capture_output=True, text=True)
        assert result.returncode != 0, text


def test_plusargs_read_small_values_exactly(executable, tmp_path):
    parameters = dict(NOMINAL, launch_s=1.2e-10, leakage=0.0)
    time, values = run_pattern(executable, tmp_path, parameters, "1")
    assert pulse_start(time, values) == pytest.approx(FIRST_FALL + 1.2e-10, abs=0.2e-12)


def test_parameter_set_must_be_exact(executable, tmp_path):
    missing = dict(NOMINAL)
    del missing["decay_s"]
    with pytest.raises(model.ModelError, match="decay_s"):
        model.run(executable, missing, tmp_path / "port.bin", pattern="1")
    with pytest.raises(model.ModelError, match="quench_s"):
        model.run(executable, dict(NOMINAL, quench_s=1e-9), tmp_path / "port.bin", pattern="1")
    with pytest.raises(model.ModelError):
        model.run(executable, NOMINAL, tmp_path / "port.bin", pattern="012")
    with pytest.raises(model.ModelError, match="femtoseconds"):
        model.run(executable, NOMINAL, tmp_path / "port.bin", pattern="1", step=1.0001e-15 * 3000)


def test_damaged_output_files_raise(executable, tmp_path):
    path = tmp_path / "port.bin"
    step, values = model.run(executable, NOMINAL, path, pattern="1", step=10e-12)
    assert step == 10e-12
    assert len(values) == int(round(5e-9 / step)) + 1
    raw = path.read_bytes()

    cases = {
        "truncated by a sample": raw[:-8],
        "truncated mid sample": raw[:-3],
        "one sample too many": raw + raw[-8:],
        "header only in part": raw[:20],
        "empty": b"",
        "wrong magic": b"SCUPLWAX" + raw[8:],
        "zero step": raw[:8] + np.float64(0).tobytes() + raw[16:],
        "sample not finite": raw[:-8] + np.float64(np.nan).tobytes(),
    }
    accepted = []
    for name, content in cases.items():
        damaged = tmp_path / "damaged.bin"
        damaged.write_bytes(content)
        try:
            model.read_output(damaged)
        except model.ModelError:
            continue
        accepted.append(name)
    assert accepted == []
    with pytest.raises(model.ModelError, match="cannot read"):
        model.read_output(tmp_path / "absent.bin")


def test_failed_run_raises(executable, tmp_path):
    with pytest.raises(model.ModelError, match="code"):
        model.run(executable, dict(NOMINAL, decay_s=-1e-10), tmp_path / "port.bin", pattern="1")


# band edges on a line spectrum
def gaussian_comb(centre, below, above, floor_db=-27.0, seed=3):
    """Lines every 500 MHz under a two-sided Gaussian, over a floor between them."""
    bins = np.arange(25001)
    frequency = 1e6 * bins
    width = np.where(frequency < centre, below, above)
    shape = np.exp(-0.5 * ((frequency - centre) / width) ** 2)
    random = np.random.default_rng(seed)
    power = 1e-9 * shape * 10 ** (floor_db / 10) * random.uniform(0.5, 1.5, len(frequency))
    on_line = bins % 500 == 0
    power[on_line] = 1e-9 * shape[on_line]
    drop = np.sqrt(2 * np.log(10.0))
    return frequency, power, (centre - drop * below, centre + drop * above)


@pytest.mark.parametrize("centre, below, above", [(8.2e9, 1.3e9, 1.0e9), (8.2e9, 1.0e9, 1.3e9), (7.6e9, 0.9e9, 1.2e9)])
def test_stream_band_edges_on_a_gaussian_comb(centre, below, above):
    frequency, power, (low, high) = gaussian_comb(centre, below, above)
    measured_low, measured_high = measure.stream_band_edges(frequency, power, PERIOD)
    assert measured_low == pytest.approx(low, abs=20e6)
    assert measured_high == pytest.approx(high, abs=20e6)


def test_stream_band_edges_raise_without_lines_or_edges():
    frequency, power, _ = gaussian_comb(8.2e9, 1.3e9, 1.0e9)
    with pytest.raises(measure.MeasureError, match="no spectral line"):
        measure.stream_band_edges(frequency, power, PERIOD, band=(8.1e9, 8.4e9))
    with pytest.raises(measure.MeasureError, match="lower end"):
        measure.stream_band_edges(frequency, power, PERIOD, band=(7.0e9, 12e9))
    with pytest.raises(measure.MeasureError, match="upper end"):
        measure.stream_band_edges(frequency, power, PERIOD, band=(4.0e9, 9.0e9))
    with pytest.raises(measure.MeasureError, match="resolve"):
        measure.stream_band_edges(frequency[::700], power[::700], PERIOD)
