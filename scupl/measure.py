"""Pulse, slot and spectrum measurements on the antenna port voltage."""

from dataclasses import dataclass

import numpy as np


class MeasureError(ValueError):
    pass


# antenna and reading thresholds
RESISTANCE = 100.0
PULSE_THRESHOLD = 10e-3
WIDTH_FRACTION = 0.1
MINIMUM_CLOCK_SWING = 0.1
PERIOD_TOLERANCE = 0.1

# A '0' slot can hold exactly zero energy and a quenched tank exactly zero
# envelope, so logarithms take these floors instead of returning inf.
ENERGY_FLOOR = 1e-9 * 1e-15
ENVELOPE_FLOOR = 1e-9

# The driver's baseline moves while the tail current is steered, and that
# step is no part of the 8 GHz burst. The envelope drops content below 1 GHz,
# with a raised-cosine edge up to 2 GHz, and the centre frequency is searched
# above 2 GHz.
HIGHPASS_STOP = 1e9
HIGHPASS_PASS = 2e9
CENTRE_SEARCH = (2e9, 40e9)

# spectrum settings
SPECTRUM_SIZE = 1 << 17
LINE_BAND = (1e9, 20e9)
RESOLUTION_BANDWIDTH = 1e6
BAND_DROP_DB = 10.0
RESOLVED_LINE_FRACTION = 0.25


def port_voltage(waveform):
    return waveform["v(outp)"] - waveform["v(outn)"]


def crossings(time, values, level, direction):
    """Interpolated times where values cross level, 'rising' or 'falling'."""
    above = values >= level
    if direction == "falling":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    elif direction == "rising":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        raise ValueError(f"unknown direction {direction!r}")
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def highpass_weight(frequency):
    magnitude = np.abs(frequency)
    ramp = (magnitude - HIGHPASS_STOP) / (HIGHPASS_PASS - HIGHPASS_STOP)
    return np.where(magnitude <= HIGHPASS_STOP, 0.0,
                    np.where(magnitude >= HIGHPASS_PASS, 1.0,
                             0.5 - 0.5 * np.cos(np.pi * np.clip(ramp, 0, 1))))


def lowpass_weight(frequency, corner):
    """Raised-cosine edge from corner[0] to corner[1], zero above."""
    magnitude = np.abs(frequency)
    ramp = (magnitude - corner[0]) / (corner[1] - corner[0])
    return np.where(magnitude <= corner[0], 1.0,
                    np.where(magnitude >= corner[1], 0.0,
                             0.5 + 0.5 * np.cos(np.pi * np.clip(ramp, 0, 1))))


def envelope(values, step, lowpass=None):
    """Magnitude of the analytic signal of a uniformly sampled record.

    A lowpass corner, a pair of frequencies in hertz, drops the carrier's
    harmonics, which otherwise ripple the envelope of a clipped ring.
    """
    count = len(values)
    size = 1 << int(np.ceil(np.log2(3 * count)))

    # Pad with a smooth bridge from the last sample back to the first, so the
    # circular transform sees no step at either end of the record.
    padded = np.empty(size)
    padded[:count] = values
    phase = np.arange(1, size - count + 1) / (size - count + 1)
    padded[count:] = values[-1] + (values[0] - values[-1]) * (0.5 - 0.5 * np.cos(np.pi * phase))

    spectrum = np.fft.fft(padded)
    frequency = np.fft.fftfreq(size, step)
    analytic = np.where(frequency > 0, 2.0, 0.0)
    spectrum *= analytic * highpass_weight(frequency)
    if lowpass is not None:
        spectrum *= lowpass_weight(frequency, lowpass)
    return np.abs(np.fft.ifft(spectrum)[:count])


def segment(time, values, start, end):
    """Samples inside [start, end] with interpolated end points."""
    if start < time[0] or end > time[-1] or end <= start:
        raise MeasureError(f"segment {start:.4g} to {end:.4g} s lies outside the record")
    inside = (time > start) & (time < end)
    segment_time = np.concatenate(([start], time[inside], [end]))
    segment_values = np.concatenate(
        ([np.interp(start, time, values)], values[inside], [np.interp(end, time, values)]))
    return segment_time, segment_values


def integral(segment_time, segment_values):
    """Trapezoidal integral, kept here because numpy renamed trapz in 2.0."""
    return np.sum(0.5 * (segment_values[1:] + segment_values[:-1]) * np.diff(segment_time))


def slot_mean(segment_time, segment_values):
    duration = segment_time[-1] - segment_time[0]
    return integral(segment_time, segment_values) / duration


def slot_energy(segment_time, segment_values, resistance=RESISTANCE):
    """Energy in joules after the slot mean is removed."""
    centred = segment_values - slot_mean(segment_time, segment_values)
    return integral(segment_time, centred ** 2) / resistance


def centre_frequency(values, step, search=CENTRE_SEARCH):
    """Frequency of the peak of the energy spectrum, interpolated."""
    centred = values - np.mean(values)
    size = max(SPECTRUM_SIZE, 1 << int(np.ceil(np.log2(8 * len(values)))))
    power = np.abs(np.fft.rfft(centred, size)) ** 2
    frequency = np.fft.rfftfreq(size, step)

    inside = np.nonzero((frequency >= search[0]) & (frequency <= min(search[1], frequency[-1])))[0]
    if len(inside) < 3:
        raise MeasureError("sample step too coarse for the centre frequency search")
    peak = inside[np.argmax(power[inside])]
    if peak in (inside[0], inside[-1]) or power[peak] <= 0:
        return frequency[peak]

    # parabola through the log power at the peak bin and its neighbours
    below, middle, above = np.log(np.maximum(power[peak - 1:peak + 2], power[peak] * 1e-30))
    offset = 0.5 * (below - above) / (below - 2 * middle + above)
    return frequency[peak] + offset * (frequency[1] - frequency[0])


def envelope_width(segment_time, segment_envelope, fraction=WIDTH_FRACTION):
    """Span from the first to the last time the envelope exceeds fraction of its peak."""
    level = fraction * np.max(segment_envelope)
    above = np.nonzero(segment_envelope > level)[0]
    if len(above) == 0:
        return np.nan
    first, last = above[0], above[-1]

    start = segment_time[first]
    if first > 0:
        start = np.interp(level, segment_envelope[first - 1:first + 1], segment_time[first - 1:first + 1])
    end = segment_time[last]
    if last < len(segment_envelope) - 1:
        end = np.interp(level, segment_envelope[last:last + 2][::-1], segment_time[last:last + 2][::-1])
    return end - start


def decibels_below(peak, residual):
    return 20 * np.log10(max(peak, ENVELOPE_FLOOR) / max(residual, ENVELOPE_FLOOR))


# bit slots
@dataclass
class Slot:
    index: int
    bit: int
    start: float
    end: float
    rising: float


@dataclass
class SlotReading:
    slot: Slot
    peak: float
    energy: float
    vpp: float
    width: float
    frequency: float
    ringing_db: float
    rising_residual_db: float
    polarity: int

    @property
    def pulse(self):
        return self.peak > PULSE_THRESHOLD

    @property
    def error(self):
        return self.pulse != bool(self.slot.bit)

    @property
    def energy_dbfj(self):
        return 10 * np.log10(max(self.energy, ENERGY_FLOOR) / 1e-15)


def find_slots(time, clock, data, count, period):
    """Slots from the falling clock edges, with the data bit at each edge."""
    low, high = np.min(clock), np.max(clock)
    if high - low < MINIMUM_CLOCK_SWING:
        raise MeasureError(f"clock swings {high - low:.3g} V, no edges to launch on")
    level = 0.5 * (low + high)

    falling = crossings(time, clock, level, "falling")
    rising = crossings(time, clock, level, "rising")
    if len(falling) < count:
        raise MeasureError(
            f"{len(falling)} falling clock edges for {count} bits, the record is truncated")
    if time[-1] < falling[count - 1] + period:
        raise MeasureError(
            f"record ends at {time[-1] * 1e9:.3f} ns, before the last slot ends at "
            f"{(falling[count - 1] + period) * 1e9:.3f} ns, the record is truncated")

    slots = []
    for index in range(count):
        start = falling[index]
        end = falling[index + 1] if index + 1 < len(falling) else start + period
        if abs(end - start - period) > PERIOD_TOLERANCE * period:
            raise MeasureError(
                f"slot {index} lasts {(end - start) * 1e9:.3f} ns, not the bit period")
        following = rising[(rising > start) & (rising < end)]
        if len(following) == 0:
            raise MeasureError(f"slot {index} has no rising clock edge")
        bit = int(np.interp(start, time, data) > level)
        slots.append(Slot(index, bit, start, end, following[0]))
    return slots


# The residual is read on the envelope of the whole record. Where a '1'
# follows, that envelope at the edge already holds some of the next pulse's
# onset, so such slots read pessimistic. A '1' before a '0' reads the residual
# alone.
def read_slot(time, port, port_envelope, slot, resistance=RESISTANCE):
    slot_time, slot_values = segment(time, port, slot.start, slot.end)
    _, slot_envelope = segment(time, port_envelope, slot.start, slot.end)
    peak = np.max(slot_envelope)
    step = time[1] - time[0]

    centred = slot_values - slot_mean(slot_time, slot_values)
    extreme = np.argmax(np.abs(centred))
    residual = np.interp(slot.end, time, port_envelope)
    rising_residual = np.interp(slot.rising, time, port_envelope)

    return SlotReading(
        slot=slot,
        peak=peak,
        energy=slot_energy(slot_time, slot_values, resistance),
        vpp=np.max(slot_values) - np.min(slot_values),
        width=envelope_width(slot_time, slot_envelope) if peak > 0 else np.nan,
        frequency=centre_frequency(slot_values[1:-1], step) if peak > 0 else np.nan,
        ringing_db=decibels_below(peak, residual),
        rising_residual_db=decibels_below(peak, rising_residual),
        polarity=int(np.sign(centred[extreme])),
    )


def read_slots(time, port, clock, data, count, period, resistance=RESISTANCE):
    slots = find_slots(time, clock, data, count, period)
    port_envelope = envelope(port, time[1] - time[0])
    return [read_slot(time, port, port_envelope, slot, resistance) for slot in slots]


# pattern figures
def bit_errors(readings):
    return sum(reading.error for reading in readings)


def ones_and_zeros(readings):
    ones = [reading for reading in readings if reading.slot.bit]
    zeros = [reading for reading in readings if not reading.slot.bit]
    if not ones or not zeros:
        raise MeasureError("extinction needs both '1' and '0' slots")
    return ones, zeros


def extinction_db(readings):
    """Least '1' slot energy over greatest '0' slot energy."""
    ones, zeros = ones_and_zeros(readings)
    least_one = min(reading.energy for reading in ones)
    most_zero = max(reading.energy for reading in zeros)
    return 10 * np.log10(max(least_one, ENERGY_FLOOR) / max(most_zero, ENERGY_FLOOR))


def worst_ringing_db(readings):
    ones, _ = ones_and_zeros(readings)
    return min(reading.ringing_db for reading in ones)


# spectra
def mean_pulse(time, port, readings):
    """Mean '1' slot waveform on the record's grid, each slot's mean removed."""
    ones = [reading.slot for reading in readings if reading.slot.bit]
    if not ones:
        raise MeasureError("no '1' slot to average")
    step = time[1] - time[0]
    length = min(slot.end - slot.start for slot in ones)
    offsets = step * np.arange(int(np.floor(length / step + 1e-6)))
    total = np.zeros(len(offsets))
    for slot in ones:
        window = np.interp(slot.start + offsets, time, port)
        total += window - np.mean(window)
    return total / len(ones)


def fourier(pulse, step, frequencies):
    """Fourier transform of a sampled pulse in V s at the given frequencies."""
    times = step * np.arange(len(pulse))
    return step * np.exp(-2j * np.pi * np.outer(frequencies, times)) @ pulse


@dataclass
class LineSpectrum:
    frequency: np.ndarray
    line: np.ndarray
    continuous: np.ndarray
    bandwidth: float

    @property
    def total(self):
        return self.line + self.continuous

    @property
    def peak_dbm(self):
        return dbm(np.max(self.total))

    @property
    def peak_frequency(self):
        return self.frequency[np.argmax(self.total)]


def line_spectrum(pulse, step, period, resistance=RESISTANCE,
                  band=LINE_BAND, bandwidth=RESOLUTION_BANDWIDTH):
    """Single-sided spectrum of random OOK with equally likely bits.

    A line at n / period carries 2 |0.5 X / period|^2 / R, and the continuous
    part is 2 * 0.25 |X|^2 / (period R) per hertz, counted over one bandwidth.
    """
    harmonics = np.arange(int(np.ceil(band[0] * period - 1e-6)), int(np.floor(band[1] * period + 1e-6)) + 1)
    if len(harmonics) == 0:
        raise MeasureError("no spectral line inside the band")
    frequency = harmonics / period
    transform = np.abs(fourier(pulse, step, frequency))
    line = 2 * (0.5 * transform / period) ** 2 / resistance
    continuous = 2 * 0.25 * transform ** 2 / (period * resistance) * bandwidth
    return LineSpectrum(frequency, line, continuous, bandwidth)


def band_edges(pulse, step, drop_db=BAND_DROP_DB, band=LINE_BAND, resolution=RESOLUTION_BANDWIDTH):
    """Frequencies below and above the peak of |X(f)|^2 where it first falls by drop_db."""
    size = 1 << int(np.ceil(np.log2(max(len(pulse), 1.0 / (resolution * step)))))
    power = np.abs(np.fft.rfft(pulse, size)) ** 2
    frequency = np.fft.rfftfreq(size, step)

    inside = np.nonzero((frequency >= band[0]) & (frequency <= band[1]))[0]
    if len(inside) == 0:
        raise MeasureError("band lies outside the sampled spectrum")
    peak = inside[np.argmax(power[inside])]
    if power[peak] <= 0:
        raise MeasureError("pulse has no energy in the band")
    level = power[peak] * 10 ** (-drop_db / 10)

    lower = np.nonzero(power[:peak] < level)[0]
    upper = np.nonzero(power[peak:] < level)[0]
    low = frequency[0] if len(lower) == 0 else _edge(frequency, power, lower[-1], lower[-1] + 1, level)
    high = frequency[-1] if len(upper) == 0 else _edge(frequency, power, peak + upper[0], peak + upper[0] - 1, level)
    return low, high


def _edge(frequency, power, outside, inside, level):
    """Crossing of level between two bins, interpolated in decibels."""
    lows = 10 * np.log10(np.maximum(power[[outside, inside]], 1e-300))
    fraction = (10 * np.log10(level) - lows[0]) / (lows[1] - lows[0])
    return frequency[outside] + fraction * (frequency[inside] - frequency[outside])


def stream_psd(values, step, resistance=RESISTANCE, bandwidth=RESOLUTION_BANDWIDTH):
    """Single-sided power in bins of one bandwidth, centred on its multiples.

    One periodogram of the whole stream keeps its lines, and its bins are
    summed into each resolution bandwidth.
    """
    count = len(values)
    duration = count * step
    if duration * bandwidth < 1 - 1e-9:
        raise MeasureError(
            f"stream of {duration * 1e6:.3g} us cannot resolve {bandwidth / 1e6:.3g} MHz")
    power = np.abs(np.fft.rfft(values)) ** 2 / (count ** 2 * resistance)
    power[1:(count + 1) // 2] *= 2
    frequency = np.fft.rfftfreq(count, step)

    bins = np.floor(frequency / bandwidth + 0.5).astype(int)
    return bandwidth * np.arange(bins[-1] + 1), np.bincount(bins, weights=power)


def stream_band_edges(frequency, power, period, drop_db=BAND_DROP_DB, band=LINE_BAND):
    """Edges where the lines of an OOK stream's spectrum first fall by drop_db.

    The continuous floor between the lines of stream_psd lies about 27 dB
    below them, so the edges are read on the bins at multiples of 1 / period
    and never on the bins between lines.
    """
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(power, dtype=float)
    if len(frequency) < 2 or len(power) != len(frequency) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("spectrum needs increasing frequencies, one power each")
    harmonics = np.arange(int(np.ceil(band[0] * period - 1e-6)), int(np.floor(band[1] * period + 1e-6)) + 1)
    lines = harmonics / period
    lines = lines[(lines >= frequency[0]) & (lines <= frequency[-1])]
    if len(lines) == 0:
        raise MeasureError("no spectral line inside the band")

    # the bin nearest each line, with the floor in other bins between lines
    above = np.clip(np.searchsorted(frequency, lines), 1, len(frequency) - 1)
    nearest = np.where(lines - frequency[above - 1] <= frequency[above] - lines, above - 1, above)
    if np.any(frequency[above] - frequency[above - 1] > RESOLVED_LINE_FRACTION / period):
        raise MeasureError("spectrum bins do not resolve the lines")
    line_power = power[nearest]

    peak = int(np.argmax(line_power))
    if line_power[peak] <= 0:
        raise MeasureError("no line power inside the band")
    level = line_power[peak] * 10 ** (-drop_db / 10)

    lower = np.nonzero(line_power[:peak] < level)[0]
    upper = np.nonzero(line_power[peak:] < level)[0]
    if len(lower) == 0:
        raise MeasureError(f"lines stay within {drop_db:g} dB of the peak down to the band's lower end")
    if len(upper) == 0:
        raise MeasureError(f"lines stay within {drop_db:g} dB of the peak up to the band's upper end")
    low = _edge(lines, line_power, lower[-1], lower[-1] + 1, level)
    high = _edge(lines, line_power, peak + upper[0], peak + upper[0] - 1, level)
    return low, high


def peak_in_band(frequency, power, band=LINE_BAND):
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if not np.any(inside):
        raise MeasureError("no bin inside the band")
    index = np.nonzero(inside)[0][np.argmax(power[inside])]
    return frequency[index], power[index]


def dbm(watts):
    return 10 * np.log10(np.maximum(watts, 1e-300) / 1e-3)
