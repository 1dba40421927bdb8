"""Pulse model parameters from the block simulations at one corner.

The model's envelope grows from kick towards limit as

    a(tau) = limit / sqrt(1 + (limit^2 / kick^2 - 1) exp(-2 tau / growth))

until enable and decays as exp(-tau / decay) after. The short transmitter run
gives fc, the kick at eb's fall, limit and growth fitted to its rise, and
enable, where its tail traced back meets the growth. The held core, driven
with the shaper's edges at the same corner, gives decay from its quench, and
the shaper gives the launch delay.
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
CORE_COLUMNS = ("v(outp)", "v(outn)", "v(eb)")
SHORT_COLUMNS = ("v(outp)", "v(outn)", "v(clk)", "v(data)", "v(xdut.eb)")
SHORT_PATTERN = "0100"
BIT_PERIOD = 2e-9
MINIMUM_SWING = 0.1

# The shaper bench's bits are 0 1 0 1 1 0 1 1 1 0, six of them ones.
SHAPER_ONES = 6
SHAPER_FIGURES = ("launch_ps", "lead_ps", "trail_ps", "e_rise_ps", "e_fall_ps", "eb_fall_ps", "eb_rise_ps")
# e falls before eb reaches 90%, so trail is negative.
SHAPER_SIGNED = ("trail_ps",)
# edges of the held core's gate drive
CORE_EDGES = ("lead", "trail", "e_rise", "e_fall", "eb_fall", "eb_rise")

# harmonic lowpass edge, in carrier frequencies
HARMONIC_PASS = 1.5
HARMONIC_STOP = 1.75

# fit windows
# Trial limits run from just above the peak to twice it. A rise that is still
# exponential at its peak takes the largest.
GROWTH_LIMIT_RANGE = (1.001, 2.0)
GROWTH_LIMIT_COUNT = 1000
GROWTH_LEAST_RISE = 1.5
DECAY_SETTLE = 0.3e-9
DECAY_FALL = 20.0
# The tail that holds most of the pulse integral, from 90% to 10% of the peak.
TAIL_WINDOW = (0.9, 0.1)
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
def check_top(time, envelope_values, start, end):
    """Refuses an envelope that still moves by more than TOP_FLATNESS over [start, end]."""
    inside = window(time, start, end)
    middle = 0.5 * (start + end)
    first = np.mean(envelope_values[inside & (time < middle)])
    last = np.mean(envelope_values[inside & (time >= middle)])
    check_pulse(envelope_values[inside], "top window")
    if abs(last - first) > TOP_FLATNESS * np.mean(envelope_values[inside]):
        raise FitError(
            f"envelope moves from {first * 1e3:.3g} to {last * 1e3:.3g} mV over the top window, "
            f"it has not reached its top")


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


def fit_growth(time, envelope_values, launch, kick):
    """Limit and growth time of the growth equation that best follows the rise.

    The rise runs from launch to the envelope's peak. For each trial limit the
    equation is a line through the origin in ln(limit^2 / a^2 - 1), whose
    slope gives growth, and the limit with the least squared envelope error
    is kept.
    """
    if not (np.isfinite(kick) and kick > 0):
        raise FitError(f"kick {kick!r} is not a positive number")
    after = np.nonzero(time >= launch)[0]
    if len(after) < MINIMUM_SAMPLES:
        raise FitError(f"record ends at {time[-1] * 1e9:.3f} ns, no rise after the launch")
    top = after[np.argmax(envelope_values[after])]
    peak = envelope_values[top]
    if peak <= kick * GROWTH_LEAST_RISE:
        raise FitError(f"envelope rises from {kick * 1e3:.3g} to {peak * 1e3:.3g} mV only, no growth")
    inside = window(time, launch, time[top])
    tau = time[inside] - launch
    level = envelope_values[inside]
    if np.min(level) <= 0:
        raise FitError("envelope is not positive during the rise")

    best = None
    for limit in peak * np.linspace(*GROWTH_LIMIT_RANGE, GROWTH_LIMIT_COUNT):
        shifted = np.log(limit ** 2 / level ** 2 - 1) - np.log(limit ** 2 / kick ** 2 - 1)
        rate = np.dot(tau, shifted) / np.dot(tau, tau)
        if rate >= 0:
            continue
        growth = -2.0 / rate
        model = limit / np.sqrt(1 + (limit ** 2 / kick ** 2 - 1) * np.exp(-2 * tau / growth))
        error = np.sum((model - level) ** 2)
        if best is None or error < best[0]:
            best = (error, limit, growth)
    if best is None:
        raise FitError("envelope does not grow after the launch")
    return best[1], best[2]


def fit_enable(time, envelope_values, launch, kick, limit, growth, decay):
    """End of the growth, where the tail traced back at the decay meets it.

    The tail runs from TAIL_WINDOW[0] to TAIL_WINDOW[1] of the peak after the
    peak. A line of slope -1 / decay in ln a is fitted to it, and enable is
    the time after launch at which the growth equation reaches that line.
    """
    for name, value in (("kick", kick), ("limit", limit), ("growth", growth), ("decay", decay)):
        if not (np.isfinite(value) and value > 0):
            raise FitError(f"{name} {value!r} is not a positive number")
    after = np.nonzero(time >= launch)[0]
    if len(after) < MINIMUM_SAMPLES:
        raise FitError(f"record ends at {time[-1] * 1e9:.3f} ns, no pulse after the launch")
    top = after[np.argmax(envelope_values[after])]
    peak = envelope_values[top]
    check_pulse(envelope_values[after], "pulse record")
    below = [top + np.nonzero(envelope_values[top:] < fraction * peak)[0] for fraction in TAIL_WINDOW]
    if len(below[1]) == 0:
        raise FitError(f"envelope does not fall to {TAIL_WINDOW[1]:g} of its peak, it is truncated")
    inside = window(time, time[below[0][0]], time[below[1][0]])
    tau = time[inside] - launch
    level = np.mean(np.log(envelope_values[inside]) + tau / decay)

    # growth rises and the tail falls, so they meet once
    trial = np.arange(0.0, time[below[1][0]] - launch, time[1] - time[0])
    grown = model_envelope(trial, kick, limit, growth, np.inf, decay)
    met = np.nonzero(grown >= np.exp(level - trial / decay))[0]
    if len(met) == 0:
        raise FitError("the growth does not reach the tail before the tail ends")
    if met[0] == 0:
        raise FitError("the tail traced back lies below the kick, the pulse does not grow")
    return float(trial[met[0]])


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
    """Mean of each shaper figure over the '1' slots, in seconds."""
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
        if not all(np.isfinite(found)):
            raise FitError(f"shaper log {name} figures {found} are not all numbers")
        if name not in SHAPER_SIGNED and min(found) <= 0:
            raise FitError(f"shaper log {name} figures {found} are not all positive")
    return {name[:-len("_ps")]: float(np.mean(found)) * 1e-12 for name, found in values.items()}


def core_edges(shaper):
    """Gate edges of the held core deck, as its parameters, in seconds."""
    missing = [name for name in CORE_EDGES if name not in shaper]
    if missing:
        raise FitError(f"shaper figures lack {missing}")
    return {name: shaper[name] for name in CORE_EDGES}


def fit_core(time, port, eb):
    """Decay of the core held on for its top, then quenched."""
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

    # the quench starts from the held top
    period = 1.0 / frequency
    check_top(time, envelope_values, 0.5 * (launch + quench), quench - period)
    return {"decay_s": fit_decay(time, envelope_values, quench + DECAY_SETTLE)}


def fit_short(time, port, clock, data, eb, decay, pattern=SHORT_PATTERN):
    """fc, kick at eb's fall, limit, growth and enable of the '1', and the leakage of a '0' after a '0'."""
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
    frequency = readings[one].frequency
    envelope_values = carrier_envelope(port, time[1] - time[0], frequency)
    launch = mid_crossing(time, eb, "falling", after=slot.start, name="eb")
    if launch > slot.end:
        raise FitError(f"eb falls at {launch * 1e9:.3f} ns, after the '1' slot ends")
    kick = float(np.interp(launch, time, envelope_values))
    slot_window = window(time, slot.start, slot.end)
    limit, growth = fit_growth(time[slot_window], envelope_values[slot_window], launch, kick)
    enable = fit_enable(time[slot_window], envelope_values[slot_window], launch, kick, limit, growth, decay)
    return {
        "fc_hz": float(frequency),
        "kick_v": kick,
        "limit_v": float(limit),
        "growth_s": float(growth),
        "enable_s": enable,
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
        held = fit_core(core.time, measure.port_voltage(core), core["v(eb)"])
        pulse = fit_short(short.time, measure.port_voltage(short), short["v(clk)"], short["v(data)"],
                          short["v(xdut.eb)"], held["decay_s"])
    except measure.MeasureError as error:
        raise FitError(str(error)) from error
    shaper = shaper_figures(log_text)

    parameters = dict(pulse, decay_s=held["decay_s"], launch_s=shaper["launch"])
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
