"""Pulse figures of the long-stream bench from the port voltage in port.txt."""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from scupl import measure  # noqa: E402
from scupl.waveform import WaveformError, read_wrdata  # noqa: E402

PATTERN = "00000010000011000010011111111111101000111100100010110010000000000111101010011111"
BIT_PERIOD = 2e-9
COLUMNS = ("v(outp)", "v(outn)", "v(clk)", "v(data)")


def longest_run(pattern, bit):
    """Start and length of the one longest run of bit in pattern."""
    runs = [(match.start(), len(match.group())) for match in re.finditer(f"{bit}+", pattern)]
    if not runs:
        raise measure.MeasureError(f"the pattern holds no '{bit}'")
    length = max(length for _, length in runs)
    longest = [run for run in runs if run[1] == length]
    if len(longest) > 1:
        raise measure.MeasureError(f"the pattern has {len(longest)} runs of {length} '{bit}' bits")
    return longest[0]


def step_slots(pattern):
    """Slots of the last pulse of the long run of ones and the first pulse after the long run of zeros."""
    ones_start, ones_length = longest_run(pattern, "1")
    zeros_start, zeros_length = longest_run(pattern, "0")
    first_after = zeros_start + zeros_length
    if first_after >= len(pattern):
        raise measure.MeasureError("the pattern ends in its long run of zeros")
    return ones_start + ones_length - 1, first_after


def figures(path, pattern=PATTERN):
    """Lines of 'name = number' for one long run, in print order."""
    last_one, first_after = step_slots(pattern)
    waveform = read_wrdata(path, COLUMNS)
    time = waveform.time
    port = measure.port_voltage(waveform)
    readings = measure.read_slots(time, port, waveform["v(clk)"], waveform["v(data)"],
                                  len(pattern), BIT_PERIOD)

    bits = "".join(str(reading.slot.bit) for reading in readings)
    if bits != pattern:
        raise measure.MeasureError(f"data reads {bits}, the pattern is {pattern}")
    pulses = [reading for reading in readings if reading.slot.bit and reading.pulse]
    if not pulses:
        raise measure.MeasureError("no pulse found in any '1' slot")

    for reading in readings:
        if reading.error:
            expected = "a pulse" if reading.slot.bit else "silence"
            print(f"long_post: slot {reading.slot.index} at {reading.slot.start * 1e9:.3f} ns "
                  f"should hold {expected}, envelope peak {reading.peak * 1e3:.3g} mV",
                  file=sys.stderr)

    for index, role in ((last_one, "last pulse of the long run of ones"),
                        (first_after, "first pulse after the long run of zeros")):
        if not readings[index].pulse:
            raise measure.MeasureError(f"slot {index}, the {role}, holds no pulse")
    step = readings[first_after].energy / readings[last_one].energy

    lines = [f"bit_errors = {measure.bit_errors(readings)}"]
    for reading in pulses:
        lines += [
            f"vpp_mv = {reading.vpp * 1e3:.3f}",
            f"energy_dbfj = {reading.energy_dbfj:.3f}",
        ]

    pulse = measure.mean_pulse(time, port, readings)
    sample = time[1] - time[0]
    spectrum = measure.line_spectrum(pulse, sample, BIT_PERIOD)
    low, high = measure.band_edges(pulse, sample)
    lines += [
        f"line_psd_dbm_mhz = {spectrum.peak_dbm:.2f}",
        f"band_low_ghz_estimate = {low / 1e9:.4f}",
        f"band_high_ghz_estimate = {high / 1e9:.4f}",
        f"energy_step_db = {10 * np.log10(step):.3f}",
    ]
    return lines


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("long_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        lines = figures(Path(folder) / "port.txt")
    except (WaveformError, measure.MeasureError) as error:
        print(f"long_post: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
