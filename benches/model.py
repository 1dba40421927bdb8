"""Model bench: block runs, parameter fit, the real-number model's long stream and its agreement."""

import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from scupl import agreement, fit, measure, model, spice  # noqa: E402
from scupl.waveform import WaveformError, read_wrdata  # noqa: E402

PATTERN = "0101011001011010011011101"
BIT_PERIOD = 2e-9
FIRST_FALL = 1e-9
STREAM_BITS = 32767
STREAM_STEP = 20e-12
PATTERN_STEP = 1e-12
PORT_COLUMNS = ("v(outp)", "v(outn)", "v(clk)", "v(data)")
DECKS = {
    "tx": "benches/tx.sp",
    "shaper": "benches/shaper.sp",
    "core": "benches/model_core.sp",
    "short": "benches/model_short.sp",
}


class BenchError(RuntimeError):
    pass


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def simulate(name, folder, header, netlist, parameters=None):
    run_folder = folder / name
    run_folder.mkdir(parents=True, exist_ok=True)
    deck = spice.render(ROOT / DECKS[name], header, netlist, ROOT, run_folder / "run.sp", parameters)
    started = time.monotonic()
    spice.run(deck, run_folder)
    return run_folder, time.monotonic() - started


def transistor_pulses(folder):
    waveform = read_wrdata(folder / "port.txt", PORT_COLUMNS)
    port = measure.port_voltage(waveform)
    readings = measure.read_slots(waveform.time, port, waveform["v(clk)"], waveform["v(data)"],
                                  len(PATTERN), BIT_PERIOD)
    return waveform.time, port, readings


def model_pulses(step, port, vdd):
    record_time = step * np.arange(len(port))
    clock, data = agreement.pattern_drive(record_time, PATTERN, vdd, FIRST_FALL, BIT_PERIOD)
    readings = measure.read_slots(record_time, port, clock, data, len(PATTERN), BIT_PERIOD)
    return record_time, readings


def check_pattern(readings, source):
    bits = "".join(str(reading.slot.bit) for reading in readings)
    if bits != PATTERN:
        raise BenchError(f"{source} reads the bits {bits}, the pattern is {PATTERN}")
    errors = measure.bit_errors(readings)
    if errors:
        raise BenchError(f"{source} has {errors} slots that hold the wrong bit")


def ones(readings):
    return [reading for reading in readings if reading.slot.bit]


def figures(folder, header, netlist, vdd):
    lines = []
    with ThreadPoolExecutor(max_workers=1) as background:
        # transistors on the specification's pattern, beside the block runs
        transistors = background.submit(simulate, "tx", folder, header, netlist)

        runs = {}

        def block(name, parameters=None):
            runs[name], seconds = simulate(name, folder, header, netlist, parameters)
            lines.append(f"{name}_run_s = {seconds:.1f}")

        # the held core takes the shaper's edges at this corner
        block("shaper")
        block("core", fit.core_edges(fit.shaper_figures((runs["shaper"] / "run.log").read_text())))
        block("short")

        parameters = fit.fit_corner(runs["core"] / "core.txt", runs["short"] / "short.txt",
                                    runs["shaper"] / "run.log")
        executable = model.build(folder / "model")

        started = time.monotonic()
        stream_step, stream = model.run(executable, parameters, folder / "stream.bin",
                                        prbs_bits=STREAM_BITS, step=STREAM_STEP)
        lines.append(f"model_stream_s = {time.monotonic() - started:.1f}")
        pattern_step, pattern_port = model.run(executable, parameters, folder / "pattern.bin",
                                               pattern=PATTERN, step=PATTERN_STEP)

        transistor_folder, seconds = transistors.result()
        lines.append(f"tx_run_s = {seconds:.1f}")

    lines += [
        f"fit_fc_ghz = {parameters['fc_hz'] / 1e9:.4f}",
        f"fit_kick_mv = {parameters['kick_v'] * 1e3:.3f}",
        f"fit_limit_mv = {parameters['limit_v'] * 1e3:.3f}",
        f"fit_growth_ps = {parameters['growth_s'] * 1e12:.1f}",
        f"fit_enable_ps = {parameters['enable_s'] * 1e12:.1f}",
        f"fit_decay_ps = {parameters['decay_s'] * 1e12:.1f}",
        f"fit_leakage_db = {20 * np.log10(max(parameters['leakage'], 1e-9)):.1f}",
        f"fit_launch_ps = {parameters['launch_s'] * 1e12:.1f}",
    ]

    # long stream, whole PRBS15 periods from the first falling edge
    first = int(round(FIRST_FALL / stream_step))
    count = int(round(STREAM_BITS * BIT_PERIOD / stream_step))
    if first + count > len(stream):
        raise BenchError(f"the model wrote {len(stream)} samples, the stream needs {first + count}")
    frequency, power = measure.stream_psd(stream[first:first + count], stream_step)
    peak_frequency, peak_power = measure.peak_in_band(frequency, power)
    low, high = measure.stream_band_edges(frequency, power, BIT_PERIOD)
    lines += [
        f"psd_peak_dbm_mhz = {measure.dbm(peak_power):.2f}",
        f"psd_peak_ghz = {peak_frequency / 1e9:.3f}",
        f"band_low_ghz = {low / 1e9:.4f}",
        f"band_high_ghz = {high / 1e9:.4f}",
    ]
    band = (frequency >= measure.LINE_BAND[0]) & (frequency <= measure.LINE_BAND[1])
    np.savetxt(folder / "psd.txt", np.column_stack((frequency[band], measure.dbm(power[band]))),
               fmt="%.6e", header="frequency_hz psd_dbm_mhz")

    # model against the transistors, pulse by pulse
    transistor_time, transistor_port, transistor_readings = transistor_pulses(transistor_folder)
    model_time, model_readings = model_pulses(pattern_step, pattern_port, vdd)
    check_pattern(transistor_readings, "the transistor run")
    check_pattern(model_readings, "the model")
    transistor_energy = [reading.energy for reading in ones(transistor_readings)]
    model_energy = [reading.energy for reading in ones(model_readings)]
    transistor_integral = agreement.envelope_integrals(transistor_time, transistor_port, transistor_readings)
    model_integral = agreement.envelope_integrals(model_time, pattern_port, model_readings)
    transistor_psd = agreement.line_psd_dbm(transistor_time, transistor_port, transistor_readings, BIT_PERIOD)
    lines += [
        f"energy_error_db = {agreement.energy_error_db(model_energy, transistor_energy):.3f}",
        f"integral_error_db = {agreement.integral_error_db(model_integral, transistor_integral):.3f}",
        f"line_psd_dbm_mhz = {transistor_psd:.2f}",
        f"psd_gap_db = {agreement.psd_gap_db(transistor_psd, measure.dbm(peak_power)):.3f}",
    ]
    for reading, energy in zip(ones(model_readings), transistor_energy):
        lines.append(f"pulse_energy_db = {10 * np.log10(reading.energy / energy):.3f}")
    np.savetxt(folder / "pattern.txt", np.column_stack((model_time, pattern_port)),
               fmt="%.6e", header="time_s model_port_v")
    return lines


def main():
    try:
        folder = Path(setting("SIGNOFF_DIR"))
        header = Path(setting("SIGNOFF_HEADER"))
        netlist = Path(setting("SIGNOFF_NETLIST"))
        vdd = float(setting("SIGNOFF_VDD"))
        lines = figures(folder, header, netlist, vdd)
    except (BenchError, spice.SpiceError, model.ModelError, fit.FitError, measure.MeasureError,
            WaveformError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
