#!/usr/bin/env python3
"""The model's pulse equation against the '1' slots of a tx bench record."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from scupl import fit, measure  # noqa: E402
from scupl.waveform import read_wrdata  # noqa: E402

PATTERN = "0101011001011010011011101"
COLUMNS = ("v(outp)", "v(outn)", "v(clk)", "v(data)")
LEVELS = (0.1, 0.5)


def read_parameters(path):
    """The eight parameters from 'name = value' lines, as model_parameters prints them."""
    found = {}
    for line in Path(path).read_text().splitlines():
        match = re.fullmatch(rf"\s*(\w+)\s*=\s*({fit.NUMBER})\s*", line)
        if match and match.group(1) in fit.PARAMETERS:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in fit.PARAMETERS if name not in found]
    if missing:
        raise fit.FitError(f"{path}: missing {', '.join(missing)}")
    return found


def model_port(time, start, parameters, pattern=PATTERN, period=fit.BIT_PERIOD):
    """Port voltage of the model for the pattern, launched from its falling edges."""
    shape = dict(frequency=parameters["fc_hz"], kick=parameters["kick_v"], limit=parameters["limit_v"],
                 growth=parameters["growth_s"], enable=parameters["enable_s"], decay=parameters["decay_s"])
    port = np.zeros(len(time))
    for index, bit in enumerate(pattern):
        scale = 1.0 if bit == "1" else parameters["leakage"]
        port += scale * fit.model_pulse(time - start - index * period - parameters["launch_s"], **shape)
    return port


def edges(time, envelope, level):
    """First rise above and last fall below level times the peak."""
    above = np.nonzero(envelope >= level * np.max(envelope))[0]
    return time[above[0]], time[above[-1]]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="tx bench port.txt")
    parser.add_argument("parameters", help="output of model_parameters at the same corner")
    arguments = parser.parse_args()

    parameters = read_parameters(arguments.parameters)
    waveform = read_wrdata(arguments.record, COLUMNS)
    time, step = waveform.time, waveform.step
    port = measure.port_voltage(waveform)
    readings = measure.read_slots(time, port, waveform["v(clk)"], waveform["v(data)"],
                                  len(PATTERN), fit.BIT_PERIOD)
    model = model_port(time, readings[0].slot.start, parameters)
    model_readings = measure.read_slots(time, model, waveform["v(clk)"], waveform["v(data)"],
                                        len(PATTERN), fit.BIT_PERIOD)

    frequency = parameters["fc_hz"]
    transistor_envelope = fit.carrier_envelope(port, step, frequency)
    model_envelope = fit.carrier_envelope(model, step, frequency)

    # The first peak pair is read as the tx bench reads it, the second on the
    # envelope of the carrier alone. Offsets are model minus transistors.
    print("slot  peak_mv tx model  carrier_mv tx model  width_ns tx model  energy_db  "
          "rise10_ps rise50_ps fall50_ps fall10_ps  rms_mv")
    for reading, model_reading in zip(readings, model_readings):
        if not reading.slot.bit:
            continue
        inside = (time >= reading.slot.start) & (time <= reading.slot.end)
        offsets = []
        for level in LEVELS:
            offsets.append(np.subtract(edges(time[inside], model_envelope[inside], level),
                                       edges(time[inside], transistor_envelope[inside], level)))
        rise10, fall10 = offsets[0]
        rise50, fall50 = offsets[1]
        rms = np.sqrt(np.mean((model_envelope[inside] - transistor_envelope[inside]) ** 2))
        print(f"{reading.slot.index:4d}  {reading.peak * 1e3:7.2f} {model_reading.peak * 1e3:5.2f}"
              f"  {np.max(transistor_envelope[inside]) * 1e3:10.2f} {np.max(model_envelope[inside]) * 1e3:5.2f}"
              f"  {reading.width * 1e9:8.3f} {model_reading.width * 1e9:5.3f}"
              f"  {10 * np.log10(model_reading.energy / reading.energy):9.2f}"
              f"  {rise10 * 1e12:9.0f} {rise50 * 1e12:9.0f} {fall50 * 1e12:9.0f} {fall10 * 1e12:9.0f}"
              f"  {rms * 1e3:6.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
