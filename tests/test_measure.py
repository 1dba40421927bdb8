import numpy as np
import pytest

from scupl import measure
from scupl.waveform import Waveform
from synthetic import PERIOD, Pulse, Record

STEP = 1e-12


def damped_sine(time, amplitude, frequency, decay, start):
    x = time - start
    return np.where(x >= 0, amplitude * np.exp(-x / decay) * np.sin(2 * np.pi * frequency * x), 0.0)


def slot_of(time, values, start=0.0, end=2e-9):
    return measure.segment(time, values, start, end)


def readings_of(record):
    time = record.time()
    return measure.read_slots(time, record.port(time), record.clock(time), record.data(time),
                              len(record.pattern), PERIOD)


def envelope_db_below(pulse, offset):
    fine = np.arange(0, 2e-9, 0.01e-12)
    return 20 * np.log10(np.max(pulse.envelope(fine)) / pulse.envelope(np.array([offset]))[0])


def fine_energy(pulse, start, end, resistance=100.0):
    fine = np.arange(start, end, 0.005e-12)
    values = pulse.voltage(fine)
    return np.mean((values - np.mean(values)) ** 2) * (end - start) / resistance


# edges
def test_crossings_are_interpolated_and_directional():
    time = np.arange(6.0)
    values = np.array([0.0, 1.0, 1.0, 0.0, 0.0, 1.0])
    assert measure.crossings(time, values, 0.25, "rising") == pytest.approx([0.25, 4.25])
    assert measure.crossings(time, values, 0.25, "falling") == pytest.approx([2.75])


# damped sinusoid
def damped_sine_spectrum(frequency, carrier, decay, start, duration):
    """Closed-form transform of the slot holding a damped sine, slot mean removed."""
    omega, carrier_omega, rate = 2 * np.pi * frequency, 2 * np.pi * carrier, 1 / decay
    length = duration - start

    def branch(sign):
        pole = rate + 1j * (omega - sign * carrier_omega)
        return (1 - np.exp(-pole * length)) / pole

    burst = (branch(1) - branch(-1)) / 2j * np.exp(-1j * omega * start)
    area = carrier_omega * (1 - np.exp(-rate * length) * (
        np.cos(carrier_omega * length) + rate / carrier_omega * np.sin(carrier_omega * length))) / (
        rate ** 2 + carrier_omega ** 2)
    window = (1 - np.exp(-1j * omega * duration)) / (1j * omega)
    return burst - area / duration * window


@pytest.mark.parametrize("frequency, decay", [(8e9, 0.15e-9), (7e9, 0.3e-9)])
def test_centre_frequency_of_damped_sine(frequency, decay):
    time = np.arange(0, 2e-9 + STEP / 2, STEP)
    values = damped_sine(time, 25e-3, frequency, decay, 0.1e-9)

    grid = np.arange(frequency - 300e6, frequency + 100e6, 0.1e6)
    spectrum = np.abs(damped_sine_spectrum(grid, frequency, decay, 0.1e-9, 2e-9))
    expected = grid[np.argmax(spectrum)]
    assert measure.centre_frequency(values, STEP) == pytest.approx(expected, abs=1e6)


def test_centre_frequency_sees_the_spectrum_peak_not_the_carrier():
    time = np.arange(0, 2e-9 + STEP / 2, STEP)
    values = damped_sine(time, 25e-3, 8e9, 0.15e-9, 0.1e-9)
    assert abs(measure.centre_frequency(values, STEP) - 8e9) > 50e6


@pytest.mark.parametrize("amplitude", [25e-3, 50e-3])
def test_energy_of_damped_sine(amplitude):
    frequency, decay, start, duration = 8e9, 0.15e-9, 0.1e-9, 2e-9
    time = np.arange(0, duration + STEP / 2, STEP)
    values = damped_sine(time, amplitude, frequency, decay, start)

    omega = 2 * np.pi * frequency
    rate, double = 2 / decay, 2 * omega
    square = amplitude ** 2 / 2 * (decay / 2 - rate / (rate ** 2 + double ** 2))
    mean = amplitude * omega / (1 / decay ** 2 + omega ** 2) / duration
    expected = (square - mean ** 2 * duration) / 100.0

    energy = measure.slot_energy(*slot_of(time, values, 0.0, duration))
    assert energy == pytest.approx(expected, rel=2e-3)


def test_slot_mean_is_removed_before_energy():
    time = np.arange(0, 2e-9 + STEP / 2, STEP)
    values = damped_sine(time, 25e-3, 8e9, 0.15e-9, 0.1e-9)
    plain = measure.slot_energy(*slot_of(time, values))
    shifted = measure.slot_energy(*slot_of(time, values + 20e-3))
    assert shifted == pytest.approx(plain, rel=1e-9)


@pytest.mark.parametrize("phase", [0.0, 1.6])
@pytest.mark.parametrize("decay, rise", [(0.15e-9, 0.1e-9), (0.3e-9, 0.05e-9)])
def test_width_of_smooth_damped_sine(phase, decay, rise):
    pulse = Pulse(amplitude=25e-3, frequency=8e9, decay=decay, rise=rise, delay=0.2e-9, phase=phase)
    time = np.arange(0, 6e-9 + STEP / 2, STEP)
    values = np.where(time > 2e-9, pulse.voltage(time - 2e-9), 0.0)

    fine = np.arange(0, 2e-9, 0.01e-12)
    above = fine[pulse.envelope(fine) > 0.1 * pulse.amplitude]
    expected = above[-1] - above[0]

    port_envelope = measure.envelope(values, STEP)
    segment_time, segment_envelope = slot_of(time, port_envelope, 2e-9, 4e-9)
    assert np.max(segment_envelope) == pytest.approx(pulse.amplitude, rel=2e-2)
    assert measure.envelope_width(segment_time, segment_envelope) == pytest.approx(expected, rel=1.5e-2)


def test_envelope_ignores_a_baseline_step():
    pulse = Pulse(amplitude=25e-3)
    time = np.arange(0, 6e-9 + STEP / 2, STEP)
    values = np.where(time > 2e-9, pulse.voltage(time - 2e-9), 0.0)
    step = np.where((time > 2.06e-9) & (time < 2.66e-9), 4e-3, 0.0)
    smooth = np.convolve(step, np.ones(100) / 100, mode="same")

    clean = measure.envelope(values, STEP)
    shifted = measure.envelope(values + smooth, STEP)
    segment_time, segment_clean = slot_of(time, clean, 2e-9, 4e-9)
    _, segment_shifted = slot_of(time, shifted, 2e-9, 4e-9)
    assert measure.envelope_width(segment_time, segment_shifted) == pytest.approx(
        measure.envelope_width(segment_time, segment_clean), rel=2e-2)


def test_vpp_of_pulse():
    pulse = Pulse(amplitude=25e-3, phase=1.1)
    record = Record(pattern="0100", end=10e-9, pulses={1: pulse})
    reading = readings_of(record)[1]
    fine = np.arange(0, 2e-9, 0.01e-12)
    expected = np.ptp(pulse.voltage(fine))
    assert reading.vpp == pytest.approx(expected, rel=2e-3)


# sign of the port
def test_swapped_differential_sign():
    record = Record(pattern="0110100", end=16e-9)
    time = record.time()
    clock, data = record.clock(time), record.data(time)
    port = record.port(time)
    straight = measure.read_slots(time, port, clock, data, 7, PERIOD)
    swapped = measure.read_slots(time, -port, clock, data, 7, PERIOD)
    for one, other in zip(straight, swapped):
        assert other.frequency == pytest.approx(one.frequency, rel=1e-9)
        assert other.width == pytest.approx(one.width, rel=1e-9)
        assert other.energy == pytest.approx(one.energy, rel=1e-9)
        assert other.vpp == pytest.approx(one.vpp, rel=1e-9)
        assert other.ringing_db == pytest.approx(one.ringing_db, abs=1e-9)
    for index in (1, 2, 4):
        assert straight[index].polarity == -swapped[index].polarity
        assert straight[index].polarity != 0


def test_port_voltage_is_outp_minus_outn():
    waveform = Waveform(np.zeros(1), {"v(outp)": np.array([1.02]), "v(outn)": np.array([0.99])})
    assert measure.port_voltage(waveform)[0] == pytest.approx(0.03)


# slots
def test_slots_start_at_falling_edges():
    record = Record()
    time = record.time()
    slots = measure.find_slots(time, record.clock(time), record.data(time), 25, PERIOD)
    starts = np.array([slot.start for slot in slots])
    rises = np.array([slot.rising for slot in slots])
    assert starts == pytest.approx((2 * np.arange(25) + 1) * 1e-9, abs=0.05e-12)
    assert rises == pytest.approx((2 * np.arange(25) + 2.02) * 1e-9, abs=0.05e-12)
    assert slots[-1].end == pytest.approx(51e-9, abs=0.05e-12)
    assert "".join(str(slot.bit) for slot in slots) == record.pattern


def test_bits_follow_the_data():
    record = Record(pattern="1100101")
    time = record.time()
    slots = measure.find_slots(time, record.clock(time), record.data(time), 7, PERIOD)
    assert "".join(str(slot.bit) for slot in slots) == "1100101"


@pytest.mark.parametrize("end", [50.5e-9, 50.98e-9, 30e-9])
def test_truncated_record_fails(end):
    record = Record(end=end)
    with pytest.raises(measure.MeasureError, match="truncated"):
        readings_of(record)


def test_record_reaching_the_last_slot_end_passes():
    assert len(readings_of(Record(end=51.2e-9))) == 25


def test_flat_clock_fails():
    record = Record(pattern="0110")
    time = record.time()
    with pytest.raises(measure.MeasureError, match="clock swings"):
        measure.read_slots(time, record.port(time), np.zeros(len(time)), record.data(time), 4, PERIOD)


def test_missing_clock_cycle_fails():
    record = Record(pattern="01101")
    time = record.time()
    clock = record.clock(time)
    clock[(time > 4.5e-9) & (time < 6.5e-9)] = record.vdd
    with pytest.raises(measure.MeasureError, match="not the bit period"):
        measure.read_slots(time, record.port(time), clock, record.data(time), 5, PERIOD)


# a '1' followed by a '0'
SLOW = Pulse(amplitude=30e-3, decay=0.35e-9, rise=0.12e-9)


def test_one_then_zero_reads_the_residual_in_the_zero_slot():
    record = Record(pattern="01000", end=12e-9, pulses={1: SLOW})
    readings = readings_of(record)
    one, zero = readings[1], readings[2]

    one_energy = fine_energy(SLOW, 0, 2e-9)
    zero_energy = fine_energy(SLOW, 2e-9, 4e-9)
    assert one.energy == pytest.approx(one_energy, rel=2e-3)
    assert zero.energy == pytest.approx(zero_energy, rel=2e-2)
    assert measure.extinction_db(readings) == pytest.approx(10 * np.log10(one_energy / zero_energy), abs=0.1)
    assert not zero.pulse and measure.bit_errors(readings) == 0

    assert one.ringing_db == pytest.approx(envelope_db_below(SLOW, 2e-9), abs=0.5)
    assert one.rising_residual_db == pytest.approx(envelope_db_below(SLOW, 1.02e-9), abs=0.2)
    assert one.rising_residual_db < one.ringing_db - 20


def test_slots_cut_at_the_rising_edge_would_read_worse():
    record = Record(pattern="01000", end=12e-9, pulses={1: SLOW})
    time = record.time()
    port = record.port(time)
    extinction = measure.extinction_db(readings_of(record))

    rising_one = measure.slot_energy(*measure.segment(time, port, 2.02e-9, 4.02e-9))
    rising_zero = measure.slot_energy(*measure.segment(time, port, 4.02e-9, 6.02e-9))
    rising_extinction = 10 * np.log10(rising_one / rising_zero)
    assert rising_extinction < 30 < extinction
    assert extinction - rising_extinction > 20


def test_silent_zero_slot_is_floored():
    record = Record(pattern="0100", end=10e-9)
    readings = readings_of(record)
    readings[2].energy = 0.0
    readings[3].energy = 0.0
    readings[0].energy = 0.0
    expected = 10 * np.log10(readings[1].energy / measure.ENERGY_FLOOR)
    assert measure.extinction_db(readings) == pytest.approx(expected)
    assert np.isfinite(readings[0].energy_dbfj) and readings[0].energy_dbfj == pytest.approx(-90)


def test_extinction_needs_both_bits():
    record = Record(pattern="0100", end=10e-9)
    readings = [reading for reading in readings_of(record) if reading.slot.bit]
    with pytest.raises(measure.MeasureError):
        measure.extinction_db(readings)


# worst of unequal slots
def leak(amplitude):
    return Pulse(amplitude=amplitude, decay=0.15e-9, delay=1.0e-9)


@pytest.mark.parametrize("swap", [False, True])
def test_least_one_and_greatest_zero_in_both_orders(swap):
    ones = [Pulse(amplitude=30e-3, decay=0.15e-9), Pulse(amplitude=20e-3, decay=0.15e-9)]
    zeros = [leak(0.1e-3), leak(0.3e-3)]
    if swap:
        ones, zeros = ones[::-1], zeros[::-1]
    record = Record(pattern="010100", end=14e-9,
                    pulses={1: ones[0], 3: ones[1], 2: zeros[0], 4: zeros[1]})
    readings = readings_of(record)
    assert measure.extinction_db(readings) == pytest.approx(20 * np.log10(20 / 0.3), abs=0.05)
    assert measure.bit_errors(readings) == 0


@pytest.mark.parametrize("swap", [False, True])
def test_worst_ringing_in_both_orders(swap):
    pulses = [Pulse(decay=0.2e-9), Pulse(decay=0.3e-9)]
    if swap:
        pulses = pulses[::-1]
    record = Record(pattern="01010", end=12e-9, pulses={1: pulses[0], 3: pulses[1]})
    expected = envelope_db_below(Pulse(decay=0.3e-9), 2e-9)
    assert measure.worst_ringing_db(readings_of(record)) == pytest.approx(expected, abs=0.5)
    assert expected < envelope_db_below(Pulse(decay=0.2e-9), 2e-9) - 10


def test_bit_errors_count_both_kinds():
    record = Record(pattern="01100", end=12e-9, pulses={2: Pulse(amplitude=5e-3), 3: Pulse()})
    readings = readings_of(record)
    assert [reading.error for reading in readings] == [False, False, True, True, False]
    assert measure.bit_errors(readings) == 2


# spectra
def test_line_of_a_flat_burst():
    amplitude, width = 20e-3, 1e-9
    offsets = STEP * np.arange(2000)
    pulse = np.where(offsets < width, amplitude * np.sin(2 * np.pi * 8e9 * offsets), 0.0)
    spectrum = measure.line_spectrum(pulse, STEP, PERIOD)

    # a flat top of area S gives S^2 / (8 T^2 R) at its line
    envelope_area = amplitude * width
    line = envelope_area ** 2 / (8 * PERIOD ** 2 * 100.0)
    index = np.argmin(np.abs(spectrum.frequency - 8e9))
    assert spectrum.frequency[0] == pytest.approx(1e9) and spectrum.frequency[-1] == pytest.approx(20e9)
    assert spectrum.line[index] == pytest.approx(line, rel=1e-3)
    continuous = 2 * 0.25 * (envelope_area / 2) ** 2 / (PERIOD * 100.0) * 1e6
    assert spectrum.continuous[index] == pytest.approx(continuous, rel=1e-3)
    assert spectrum.peak_frequency == pytest.approx(8e9)
    assert spectrum.peak_dbm == pytest.approx(measure.dbm(line + continuous), abs=0.01)


@pytest.mark.parametrize("offset, tolerance", [(0.0, 0.01), (0.2125e6, 0.2)])
def test_tone_power_in_one_megahertz(offset, tolerance):
    amplitude, frequency, step = 0.1, 7.9e9 + offset, 25e-12
    time = step * np.arange(160000)
    values = amplitude * np.cos(2 * np.pi * frequency * time + 0.4)
    frequencies, power = measure.stream_psd(values, step)

    expected = measure.dbm(amplitude ** 2 / (2 * 100.0))
    where, peak = measure.peak_in_band(frequencies, power)
    assert where == pytest.approx(7.9e9)
    assert measure.dbm(peak) == pytest.approx(expected, abs=tolerance)
    assert np.sum(power) == pytest.approx(amplitude ** 2 / (2 * 100.0), rel=1e-3)
    assert frequencies[1] - frequencies[0] == pytest.approx(1e6)


def test_short_stream_fails():
    with pytest.raises(measure.MeasureError, match="cannot resolve"):
        measure.stream_psd(np.zeros(1000), 1e-12)


def pulse_train(step=5e-12, bits=2000, seed=7):
    samples = int(round(PERIOD / step))
    pulse = Pulse(amplitude=25e-3).voltage(step * np.arange(samples))
    pattern = np.zeros(bits)
    pattern[:bits // 2] = 1
    np.random.default_rng(seed).shuffle(pattern)
    return pulse, np.outer(pattern, pulse).ravel(), step


def test_pulse_train_lines_follow_the_formula():
    pulse, stream, step = pulse_train()
    spectrum = measure.line_spectrum(pulse, step, PERIOD)
    frequencies, power = measure.stream_psd(stream, step)

    strong = spectrum.line > np.max(spectrum.line) / 100
    bins = np.rint(spectrum.frequency[strong] / 1e6).astype(int)
    assert np.count_nonzero(strong) >= 5
    assert measure.dbm(power[bins]) == pytest.approx(measure.dbm(spectrum.total[strong]), abs=0.2)
    assert measure.dbm(np.max(power[1000:20001])) == pytest.approx(spectrum.peak_dbm, abs=0.2)


def test_pulse_train_continuous_part_follows_the_formula():
    pulse, stream, step = pulse_train()
    frequencies, power = measure.stream_psd(stream, step)

    between = np.arange(7000, 9000)
    between = between[np.abs(between - 500 * np.rint(between / 500)) > 2]
    transform = np.abs(measure.fourier(pulse, step, between * 1e6))
    continuous = 2 * 0.25 * transform ** 2 / (PERIOD * 100.0) * 1e6
    assert 10 * np.log10(np.mean(power[between] / continuous)) == pytest.approx(0, abs=0.5)


@pytest.mark.parametrize("frequency", [8e9, 7.5e9])
def test_band_edges_of_gaussian_pulse(frequency):
    sigma = 0.2e-9
    offsets = STEP * np.arange(2000) - 1e-9
    pulse = np.exp(-offsets ** 2 / (2 * sigma ** 2)) * np.cos(2 * np.pi * frequency * offsets)
    low, high = measure.band_edges(pulse, STEP)

    # |X|^2 falls as exp(-(2 pi df sigma)^2)
    half = np.sqrt(np.log(10)) / (2 * np.pi * sigma)
    assert low == pytest.approx(frequency - half, abs=5e6)
    assert high == pytest.approx(frequency + half, abs=5e6)


def test_mean_pulse_averages_ones_only():
    record = Record(pattern="011000", end=14e-9, pulses={1: Pulse(amplitude=20e-3), 2: Pulse(amplitude=40e-3)})
    time = record.time()
    port = record.port(time)
    readings = readings_of(record)
    pulse = measure.mean_pulse(time, port, readings)
    assert len(pulse) == 2000
    expected = Pulse(amplitude=30e-3).voltage(STEP * np.arange(2000))
    assert np.max(np.abs(pulse - (expected - np.mean(expected)))) < 0.2e-3
