import numpy as np
import pytest

from scupl.agreement import energy_error_db, integral_error_db
from scupl.measure import MeasureError

TRANSISTORS = np.array([1.5e-15, 1.6e-15, 1.7e-15, 1.55e-15])
LIMIT_DB = 1.5


def test_model_two_db_high_fails_the_bound():
    model = TRANSISTORS * 10 ** 0.2
    error = energy_error_db(model, TRANSISTORS)
    assert error == pytest.approx(2.0, abs=1e-9)
    assert error > LIMIT_DB


def test_model_two_db_low_fails_the_bound():
    model = TRANSISTORS * 10 ** -0.2
    assert energy_error_db(model, TRANSISTORS) == pytest.approx(2.0, abs=1e-9)


def test_worst_pulse_is_taken_in_either_order():
    offsets = np.array([0.3, -1.2, 0.5, 0.0])
    model = TRANSISTORS * 10 ** (offsets / 10)
    assert energy_error_db(model, TRANSISTORS) == pytest.approx(1.2, abs=1e-9)
    assert energy_error_db(model[::-1], TRANSISTORS[::-1]) == pytest.approx(1.2, abs=1e-9)
    swapped = TRANSISTORS * 10 ** (-offsets / 10)
    assert energy_error_db(swapped, TRANSISTORS) == pytest.approx(1.2, abs=1e-9)


def test_equal_pulses_agree():
    assert energy_error_db(TRANSISTORS, TRANSISTORS) == 0.0


def test_integral_is_an_amplitude_ratio():
    model = TRANSISTORS * 2
    assert integral_error_db(model, TRANSISTORS) == pytest.approx(6.0206, abs=1e-3)
    assert energy_error_db(model, TRANSISTORS) == pytest.approx(3.0103, abs=1e-3)


@pytest.mark.parametrize("model, transistors", [
    (TRANSISTORS[:3], TRANSISTORS),
    (np.array([]), np.array([])),
    (np.array([1e-15, np.nan]), np.array([1e-15, 1e-15])),
    (np.array([1e-15, 0.0]), np.array([1e-15, 1e-15])),
    (np.array([1e-15, 1e-15]), np.array([-1e-15, 1e-15])),
])
def test_missing_or_garbled_pulses_fail(model, transistors):
    with pytest.raises(MeasureError):
        energy_error_db(model, transistors)


# envelope integrals of known pulses
from synthetic import PATTERN, Pulse, Record  # noqa: E402

from scupl import measure  # noqa: E402
from scupl.agreement import envelope_integrals, pattern_drive  # noqa: E402


def closed_form_integral(pulse):
    offsets = np.arange(0, 2e-9, 0.01e-12)
    return np.sum(pulse.envelope(offsets)) * 0.01e-12


def test_envelope_integral_of_known_pulses():
    strong = Pulse(amplitude=40e-3)
    record = Record(pulses={3: strong})
    time = record.time()
    readings = measure.read_slots(time, record.port(time), record.clock(time), record.data(time),
                                  len(PATTERN), 2e-9)
    integrals = envelope_integrals(time, record.port(time), readings)
    assert len(integrals) == PATTERN.count("1")
    expected = closed_form_integral(Pulse())
    assert integrals[1] == pytest.approx(closed_form_integral(strong), rel=0.02)
    assert integrals[0] == pytest.approx(expected, rel=0.02)
    assert integrals[1] / integrals[0] == pytest.approx(40e-3 / Pulse().amplitude, rel=0.01)


def test_pattern_drive_reads_as_the_bench_stimulus():
    record = Record()
    time = record.time()
    clock, data = pattern_drive(time, PATTERN, first_fall=1e-9)
    slots = measure.find_slots(time, clock, data, len(PATTERN), 2e-9)
    bench = measure.find_slots(time, record.clock(time), record.data(time), len(PATTERN), 2e-9)
    assert "".join(str(slot.bit) for slot in slots) == PATTERN
    assert [slot.start for slot in slots] == pytest.approx([slot.start for slot in bench], abs=2e-12)
    assert [slot.rising for slot in slots] == pytest.approx([slot.rising for slot in bench], abs=25e-12)


def test_pattern_drive_launches_on_falling_edges_only():
    time = np.arange(0, 12e-9, 1e-12)
    clock, data = pattern_drive(time, "0110", first_fall=1e-9)
    falling = measure.crossings(time, clock, 0.6, "falling")
    rising = measure.crossings(time, clock, 0.6, "rising")
    assert falling[:4] == pytest.approx([1e-9, 3e-9, 5e-9, 7e-9], abs=1e-12)
    assert rising[:4] == pytest.approx([2e-9, 4e-9, 6e-9, 8e-9], abs=1e-12)
    assert [int(np.interp(edge, time, data) > 0.6) for edge in falling[:4]] == [0, 1, 1, 0]


# line PSD estimate of the transistors and the model's gap below it
from scupl.agreement import line_psd_dbm, psd_gap_db  # noqa: E402


def record_readings(amplitude):
    record = Record(pulses={index: Pulse(amplitude=amplitude) for index, bit in enumerate(PATTERN) if bit == "1"})
    time = record.time()
    port = record.port(time)
    readings = measure.read_slots(time, port, record.clock(time), record.data(time), len(PATTERN), 2e-9)
    return time, port, readings


def independent_line_peak_dbm(pulse, period=2e-9, resistance=100.0):
    """Strongest OOK line of one clean pulse, summed directly, lines of 1 to 20 GHz."""
    offsets = np.arange(0, period, 1e-12)
    wave = pulse.voltage(offsets)
    wave = wave - np.mean(wave)
    best = 0.0
    for harmonic in range(2, 41):
        transform = abs(np.sum(wave * np.exp(-2j * np.pi * harmonic / period * offsets))) * 1e-12
        best = max(best, 2 * (0.5 * transform / period) ** 2 / resistance
                   + 0.5 * transform ** 2 / (period * resistance) * 1e6)
    return 10 * np.log10(best / 1e-3)


def test_line_psd_of_known_pulses():
    time, port, readings = record_readings(30e-3)
    assert line_psd_dbm(time, port, readings, 2e-9) == pytest.approx(
        independent_line_peak_dbm(Pulse(amplitude=30e-3)), abs=0.05)


# A model at half the transistors' amplitude reads 6 dB below them, and the
# sign turns when the two are swapped.
def test_gap_of_a_model_at_half_amplitude():
    strong = line_psd_dbm(*record_readings(30e-3), 2e-9)
    weak = line_psd_dbm(*record_readings(15e-3), 2e-9)
    assert psd_gap_db(strong, weak) == pytest.approx(6.0206, abs=0.01)
    assert psd_gap_db(weak, strong) == pytest.approx(-6.0206, abs=0.01)
    assert psd_gap_db(strong, strong) == 0.0


@pytest.mark.parametrize("transistors, model", [(np.nan, -41.0), (-41.0, np.nan), (-np.inf, -41.0)])
def test_gap_of_a_missing_figure_fails(transistors, model):
    with pytest.raises(MeasureError):
        psd_gap_db(transistors, model)


def test_line_psd_without_a_one_fails():
    time, port, readings = record_readings(30e-3)
    zeros = [reading for reading in readings if not reading.slot.bit]
    with pytest.raises(MeasureError):
        line_psd_dbm(time, port, zeros, 2e-9)
