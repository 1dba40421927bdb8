"""Pulse model parameters from the block simulations at one corner.

The model's envelope grows from kick towards limit as

    a(tau) = limit / sqrt(1 + (limit^2 / kick^2 - 1) exp(-2 tau / growth))

while eb is low, for tau below enable, and decays as exp(-tau / decay) after.
The growth equation is linear in tau as ln(limit^2 / a^2 - 1), with a slope of
-2 / growth, which is twice the slope of ln a while a is small.
"""

import re
import sys

import numpy as np

from scupl import measure
from scupl.waveform import WaveformError, read_wrdata


class FitError(ValueError):
    pass


PARAMETERS = ("fc_hz", "kick_v", "limit_v", "growth_s", "enable_s", "decay_s", "leakage", "launch_s")

# records
CORE_COLUMNS = ("v(outp)", "v(outn)", "v(e)", "v(eb)")
SHORT_COLUMNS = ("v(outp)", "v(outn)", "v(clk)", "v(data)")
SHORT_PATTERN = "0100"
BIT_PERIOD = 2e-9
MINIMUM_SWING = 0.1

# The shaper bench's bits are 0 1 0 1 1 0 1 1 1 0, six of them ones.
SHAPER_ONES = 6
SHAPER_FIGURES = ("t_en_ns", "launch_ps")

# harmonic lowpass edge, in carrier frequencies
HARMONIC_PASS = 1.5
HARMONIC_STOP = 1.75

# fit windows
# The growth is fitted from 5% to 50% of the limit. A smaller start would
# take in the band-limited envelope's smear of the kick's own step.
GROWTH_BOTTOM = 0.05
GROWTH_TOP = 0.5
DECAY_SETTLE = 0.3e-9
DECAY_FALL = 20.0
TOP_FLATNESS = 0.05
CORE_TAIL = 1.5e-9
MINIMUM_SAMPLES = 10


# model
def model_envelope(tau, kick, limit, growth, enable, decay):
    """Envelope of one launched pulse, zero before its launch."""
    tau = np.asarray(tau, dtype=float)
    rising = np.clip(tau, 0.0, enable)
    ratio = limit ** 2 / kick ** 2 - 1
    grown = limit / np.sqrt(1 + ratio * np.exp(-2 * rising / growth))
    tail = np.exp(-np.maximum(tau - enable, 0.0) / decay)
    return np.where(tau >= 0, grown * tail, 0.0)


def model_pulse(tau, frequency, kick, limit, growth, enable, decay):
    tau = np.asarray(tau, dtype=float)
    return model_envelope(tau, kick, limit, growth, enable, decay) * np.sin(2 * np.pi * frequency * tau)


# readings
def carrier_envelope(values, step, frequency):
    """Envelope of the carrier alone, with its harmonics dropped.

    A clipped ring carries harmonics that ripple its analytic envelope at the
    carrier frequency. The lowpass edge lies between the ring's own band and
    its second harmonic.
    """
    if not frequency > 0:
        raise FitError(f"carrier frequency {frequency!r} is not positive")
    corner = (HARMONIC_PASS * frequency, HARMONIC_STOP * frequency)
    if corner[1] >= 0.5 / step:
        raise FitError(f"sample step {step:.3g} s is too coarse for a carrier at {frequency / 1e9:.3g} GHz")
    return measure.envelope(values, step, corner)


def mid_crossing(time, values, direction, after=None, name="signal"):
    """First crossing of the middle of the swing, after a time if given."""
    low, high = np.min(values), np.max(values)
    if high - low < MINIMUM_SWING:
        raise FitError(f"{name} swings {high - low:.3g} V, no edge")
    found = measure.crossings(time, values, 0.5 * (low + high), direction)
    if after is not None:
        found = found[found > after]
    if len(found) == 0:
        raise FitError(f"{name} has no {direction} edge" + ("" if after is None else f" after {after * 1e9:.3f} ns"))
    return found[0]


def window(time, start, end):
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < MINIMUM_SAMPLES:
        raise FitError(f"window {start * 1e9:.3f} to {end * 1e9:.3f} ns holds too few samples")
    return inside


def slope(time, values):
    return np.polyfit(time, values, 1)[0]


def check_pulse(envelope_values, what):
    if not np.all(np.isfinite(envelope_values)):
        raise FitError(f"{what} holds a value that is not finite")
    if np.max(envelope_values) < measure.PULSE_THRESHOLD:
        raise FitError(f"{what} holds no pulse, envelope peak {np.max(envelope_values) * 1e3:.3g} mV")


# fits on arrays
def fit_limit(time, envelope_values, start, end):
    """Mean envelope over [start, end], which must be flat to TOP_FLATNESS."""
    inside = window(time, start, end)
    middle = 0.5 * (start + end)
    first = np.mean(envelope_values[inside & (time < middle)])
    last = np.mean(envelope_values[inside & (time >= middle)])
    limit = np.mean(envelope_values[inside])
    check_pulse(envelope_values[inside], "top window")
    if abs(last - first) > TOP_FLATNESS * limit:
        raise FitError(
            f"envelope moves from {first * 1e3:.3g} to {last * 1e3:.3g} mV over the top window, "
            f"it has not reached its limit")
    return limit


def fit_growth(time, envelope_values, launch, limit):
    """Growth time from ln(limit^2 / a^2 - 1) after launch, below half the limit."""
    if not limit > 0:
        raise FitError(f"limit {limit!r} is not positive")
    after = time >= launch
    bottom = np.nonzero(after & (envelope_values >= GROWTH_BOTTOM * limit))[0]
    top = np.nonzero(after & (envelope_values >= GROWTH_TOP * limit))[0]
    if len(top) == 0:
        raise FitError(f"envelope never reaches {GROWTH_TOP:g} of the limit after the launch")
    start, end = time[bottom[0]], time[top[0]]
    inside = window(time, start, end) & (time < end)
    level = envelope_values[inside]
    if np.min(level) <= 0:
        raise FitError("envelope is not positive inside the growth window")
    rate = slope(time[inside], np.log(limit ** 2 / level ** 2 - 1))
    if rate >= 0:
        raise FitError("envelope does not grow after the launch")
    return -2.0 / rate


def fit_decay(time, envelope_values, start):
    """Decay time from the slope of ln a after start, over a fall of DECAY_FALL."""
    if not time[0] <= start < time[-1]:
        raise FitError(f"decay start {start * 1e9:.3f} ns lies outside the record")
    first = np.interp(start, time, envelope_values)
    if first < measure.PULSE_THRESHOLD / 10:
        raise FitError(f"envelope is {first * 1e3:.3g} mV at the decay start, no pulse to decay")
    below = np.nonzero((time > start) & (envelope_values < first / DECAY_FALL))[0]
    if len(below) == 0:
        raise FitError(f"envelope does not fall by {DECAY_FALL:g} before the record ends, it is truncated")
    inside = window(time, start, time[below[0]]) & (time < time[below[0]])
    rate = slope(time[inside], np.log(envelope_values[inside]))
    if rate >= 0:
        raise FitError("envelope does not decay after the quench")
    return -1.0 / rate


def kick_from_peak(peak, enable, growth, limit):
    """Kick that makes the growth equation reach peak at enable."""
    for name, value in (("peak", peak), ("enable", enable), ("growth", growth), ("limit", limit)):
        if not (np.isfinite(value) and value > 0):
            raise FitError(f"{name} {value!r} is not a positive number")
    if peak >= limit:
        raise FitError(f"peak {peak * 1e3:.4g} mV is not below the limit {limit * 1e3:.4g} mV")
    exponent = 2 * enable / growth
    if exponent > 600:
        raise FitError(f"enable is {enable / growth:.3g} growth times, the kick underflows")
    return limit / np.sqrt(1 + (limit ** 2 / peak ** 2 - 1) * np.exp(exponent))


def leakage_from_energies(zero_energy, one_energy):
    """Amplitude ratio of a '0' to a '1' from their slot energies."""
    if not (np.isfinite(one_energy) and one_energy > 0):
        raise FitError(f"'1' slot energy {one_energy!r} holds no pulse")
    if not (np.isfinite(zero_energy) and zero_energy >= 0):
        raise FitError(f"'0' slot energy {zero_energy!r} is not an energy")
    if zero_energy >= one_energy:
        raise FitError("the '0' slot holds as much energy as the '1' slot")
    return float(np.sqrt(zero_energy / one_energy))


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def shaper_figures(log_text, ones=SHAPER_ONES):
    """Mean t_en in seconds and mean launch delay in seconds from the shaper log."""
    values = {name: [] for name in SHAPER_FIGURES}
    for number, line in enumerate(log_text.splitlines(), start=1):
        words = line.split("=", 1)
        name = words[0].strip()
        if name not in values:
            continue
        match = re.fullmatch(rf"\s*({NUMBER})\s*", words[1]) if len(words) == 2 else None
        if not match:
            raise FitError(f"shaper log line {number}: {line.strip()!r} is not a number")
        values[name].append(float(match.group(1)))
    for name, found in values.items():
        if len(found) != ones:
            raise FitError(f"shaper log holds {len(found)} {name} figures, the bench prints {ones}")
        if not all(np.isfinite(found)) or min(found) <= 0:
            raise FitError(f"shaper log {name} figures {found} are not all positive")
    return np.mean(values["t_en_ns"]) * 1e-9, np.mean(values["launch_ps"]) * 1e-12


def fit_core(time, port, eb):
    """fc, growth, limit and decay of the core held on for its top."""
    step = time[1] - time[0]
    launch = mid_crossing(time, eb, "falling", name="eb")
    quench = mid_crossing(time, eb, "rising", after=launch, name="eb")
    if time[-1] < quench + CORE_TAIL:
        raise FitError(
            f"record ends {(time[-1] - quench) * 1e9:.3f} ns after the quench, "
            f"{CORE_TAIL * 1e9:g} ns are needed, it is truncated")

    ring = time >= launch
    check_pulse(measure.envelope(port[ring], step), "core record")
    frequency = measure.centre_frequency(port[ring], step)
    envelope_values = carrier_envelope(port, step, frequency)

    period = 1.0 / frequency
    limit = fit_limit(time, envelope_values, 0.5 * (launch + quench), quench - period)
    return {
        "fc_hz": frequency,
        "limit_v": limit,
        "growth_s": fit_growth(time, envelope_values, launch, limit),
        "decay_s": fit_decay(time, envelope_values, quench + DECAY_SETTLE),
    }


def fit_short(time, port, clock, data, frequency, pattern=SHORT_PATTERN):
    """Envelope peak of the '1' and the leakage of a '0' after a '0'."""
    readings = measure.read_slots(time, port, clock, data, len(pattern), BIT_PERIOD)
    bits = "".join(str(reading.slot.bit) for reading in readings)
    if bits != pattern:
        raise FitError(f"data reads {bits}, the pattern is {pattern}")
    one = pattern.index("1")
    quiet = pattern.rindex("00") + 1 if "00" in pattern else None
    if quiet is None:
        raise FitError(f"pattern {pattern} holds no '0' after a '0'")
    if not readings[one].pulse:
        raise FitError(f"the '1' slot holds no pulse, envelope peak {readings[one].peak * 1e3:.3g} mV")

    slot = readings[one].slot
    envelope_values = carrier_envelope(port, time[1] - time[0], frequency)
    inside = window(time, slot.start, slot.end)
    return {
        "peak_v": float(np.max(envelope_values[inside])),
        "leakage": leakage_from_energies(readings[quiet].energy, readings[one].energy),
    }


# records
def fit_corner(core_record, short_record, shaper_log):
    """The eight model parameters from the core, short and shaper runs."""
    try:
        core = read_wrdata(core_record, CORE_COLUMNS)
        short = read_wrdata(short_record, SHORT_COLUMNS)
        with open(shaper_log) as handle:
            log_text = handle.read()
    except OSError as error:
        raise FitError(f"{error.filename}: cannot read ({error.strerror})") from error
    except WaveformError as error:
        raise FitError(str(error)) from error

    try:
        parameters = fit_core(core.time, measure.port_voltage(core), core["v(eb)"])
        pulse = fit_short(short.time, measure.port_voltage(short), short["v(clk)"], short["v(data)"],
                          parameters["fc_hz"])
    except measure.MeasureError as error:
        raise FitError(str(error)) from error
    enable, launch = shaper_figures(log_text)

    parameters.update(
        enable_s=enable,
        launch_s=launch,
        leakage=pulse["leakage"],
        kick_v=kick_from_peak(pulse["peak_v"], enable, parameters["growth_s"], parameters["limit_v"]),
    )
    return {name: float(parameters[name]) for name in PARAMETERS}


def main(arguments):
    if len(arguments) != 3:
        print("usage: python3 -m scupl.fit CORE_RECORD SHORT_RECORD SHAPER_LOG", file=sys.stderr)
        return 2
    try:
        parameters = fit_corner(*arguments)
    except FitError as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1
    for name in PARAMETERS:
        print(f"{name} = {parameters[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
