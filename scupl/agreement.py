"""Model pulses against transistor pulses, pulse by pulse."""

import numpy as np

from scupl.measure import MeasureError, envelope, integral, line_spectrum, mean_pulse, segment


def _decibels(model, transistors, scale):
    model = np.asarray(model, dtype=float)
    transistors = np.asarray(transistors, dtype=float)
    if model.ndim != 1 or transistors.ndim != 1 or len(model) == 0:
        raise MeasureError("no pulse to compare")
    if len(model) != len(transistors):
        raise MeasureError(
            f"the model has {len(model)} pulses and the transistors {len(transistors)}")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistors))):
        raise MeasureError("a pulse figure is not a number")
    if np.any(model <= 0) or np.any(transistors <= 0):
        raise MeasureError("a pulse figure is zero or negative")
    return scale * np.log10(model / transistors)


def energy_error_db(model, transistors):
    """Greatest absolute difference in dB between matching pulse energies."""
    return float(np.max(np.abs(_decibels(model, transistors, 10))))


def integral_error_db(model, transistors):
    """Greatest absolute difference in dB between matching envelope integrals."""
    return float(np.max(np.abs(_decibels(model, transistors, 20))))


def line_psd_dbm(time, port, readings, period):
    """Peak of the line PSD estimate of the mean '1' pulse, as the tx bench reads it, in dBm/MHz."""
    return float(line_spectrum(mean_pulse(time, port, readings), time[1] - time[0], period).peak_dbm)


def psd_gap_db(transistor_dbm, model_dbm):
    """How far the model's peak PSD reads below the transistors' line estimate, in dB."""
    if not (np.isfinite(transistor_dbm) and np.isfinite(model_dbm)):
        raise MeasureError(f"a PSD figure is not a number ({transistor_dbm!r}, {model_dbm!r})")
    return float(transistor_dbm) - float(model_dbm)


def envelope_integrals(time, port, readings):
    """Time integral of the port envelope over each '1' slot, in V s."""
    port_envelope = envelope(port, time[1] - time[0])
    integrals = []
    for reading in readings:
        if reading.slot.bit:
            slot_time, slot_envelope = segment(time, port_envelope, reading.slot.start, reading.slot.end)
            integrals.append(integral(slot_time, slot_envelope))
    return np.array(integrals)


def pattern_drive(time, pattern, vdd=1.2, first_fall=1e-9, period=2e-9, edge=40e-12):
    """Clock and data levels of the tx bench's stimulus, for records that carry neither."""
    half = period / 2
    phase = np.mod(time - first_fall + half, period)
    clock = np.interp(phase, [0, edge / 2, half - edge / 2, half + edge / 2, period - edge / 2, period],
                      [vdd / 2, vdd, vdd, 0, 0, vdd / 2])

    # bit k holds from the middle of the low phase before falling edge k
    bits = np.array([int(bit) for bit in pattern] + [0])
    index = np.floor((time - first_fall - half / 2) / period).astype(int) + 1
    data = vdd * bits[np.clip(index, 0, len(bits) - 1)]
    return clock, data
