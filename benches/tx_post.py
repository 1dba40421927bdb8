"""Pulse figures of a tx deck from the port voltage in port.txt."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from scupl import measure  # noqa: E402
from scupl.waveform import WaveformError, read_wrdata  # noqa: E402

# bits of each deck, named by its bench
PATTERNS = {
    "tx": "0101011001011010011011101",
    "tx_short": "0101011001",
}
BIT_PERIOD = 2e-9
COLUMNS = ("v(outp)", "v(outn)", "v(clk)", "v(data)")


def figures(path, pattern=PATTERNS["tx"]):
    """Lines of 'name = number' for one run of a deck with the given bits, in print order."""
    waveform = read_wrdata(path, COLUMNS)
    time = waveform.time
    # a deck of more bits than the pattern would pass the bit check on its first slots
    if time[-1] > (len(pattern) + 1) * BIT_PERIOD * (1 + 1e-6):
        raise measure.MeasureError(
            f"record runs to {time[-1] * 1e9:.3f} ns, past the {len(pattern)} bits of the pattern {pattern}")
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
            print(f"tx_post: slot {reading.slot.index} at {reading.slot.start * 1e9:.3f} ns "
                  f"should hold {expected}, envelope peak {reading.peak * 1e3:.3g} mV",
                  file=sys.stderr)

    lines = [f"bit_errors = {measure.bit_errors(readings)}"]
    for reading in pulses:
        lines += [
            f"fc_ghz = {reading.frequency / 1e9:.4f}",
            f"width_ns = {reading.width * 1e9:.4f}",
            f"vpp_mv = {reading.vpp * 1e3:.3f}",
            f"energy_dbfj = {reading.energy_dbfj:.3f}",
            f"ringing_db = {reading.ringing_db:.2f}",
            f"rising_residual_db = {reading.rising_residual_db:.2f}",
        ]
    lines.append(f"extinction_db = {measure.extinction_db(readings):.2f}")

    pulse = measure.mean_pulse(time, port, readings)
    step = time[1] - time[0]
    spectrum = measure.line_spectrum(pulse, step, BIT_PERIOD)
    low, high = measure.band_edges(pulse, step)
    lines += [
        f"line_psd_dbm_mhz = {spectrum.peak_dbm:.2f}",
        f"band_low_ghz_estimate = {low / 1e9:.4f}",
        f"band_high_ghz_estimate = {high / 1e9:.4f}",
    ]
    return lines


def main(argv):
    if len(argv) > 1 or (argv and argv[0] not in PATTERNS):
        print(f"tx_post: give one deck of {', '.join(PATTERNS)} or none for tx", file=sys.stderr)
        return 2
    pattern = PATTERNS[argv[0] if argv else "tx"]
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("tx_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        lines = figures(Path(folder) / "port.txt", pattern)
    except (WaveformError, measure.MeasureError) as error:
        print(f"tx_post: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
