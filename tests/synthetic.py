"""Synthetic tx bench records with known pulses."""

from dataclasses import dataclass, field

import numpy as np

PATTERN = "0101011001011010011011101"
PERIOD = 2e-9
STEP = 1e-12
EDGE = 40e-12
VDD = 1.2
COMMON_MODE = 1.0
OFFSET = 3e-3


@dataclass
class Pulse:
    """Envelope (1 - exp(-x / rise))^3 exp(-x / decay) on a sine, peak amplitude."""

    amplitude: float = 30e-3
    frequency: float = 8e9
    decay: float = 0.25e-9
    rise: float = 0.12e-9
    delay: float = 60e-12
    phase: float = 0.3

    def shape(self, x):
        return np.exp(-x / self.decay) * (1 - np.exp(-x / self.rise)) ** 3

    @property
    def peak_offset(self):
        return self.delay - self.rise * np.log(self.rise / (3 * self.decay + self.rise))

    def envelope(self, offset):
        x = np.maximum(offset - self.delay, 0.0)
        return self.amplitude * self.shape(x) / self.shape(self.peak_offset - self.delay)

    def voltage(self, offset):
        carrier = np.sin(2 * np.pi * self.frequency * (offset - self.delay) + self.phase)
        return self.envelope(offset) * carrier


@dataclass
class Record:
    pattern: str = PATTERN
    pulses: dict = field(default_factory=dict)
    end: float = 52e-9
    step: float = STEP
    vdd: float = VDD

    def pulse(self, index):
        return self.pulses.get(index, Pulse() if self.pattern[index] == "1" else None)

    def launch(self, index):
        return (2 * index + 1) * 1e-9

    def time(self):
        return np.arange(int(round(self.end / self.step)) + 1) * self.step

    def clock(self, time):
        # pulse(0 vdd 0 40p 40p 0.94n 2n), as in the bench
        phase = np.mod(time, PERIOD)
        points = [0, EDGE, 0.98e-9, 0.98e-9 + EDGE, PERIOD]
        return np.interp(phase, points, [0, self.vdd, self.vdd, 0, 0])

    def data(self, time):
        # bit k holds from 2k - 0.5 ns to 2k + 1.5 ns, edges of 40 ps
        bits = [int(bit) for bit in self.pattern] + [int(self.pattern[-1])]
        points, levels = [0.0], [bits[0] * self.vdd]
        for index in range(1, len(bits)):
            middle = (2 * index - 0.5) * 1e-9
            points += [middle - EDGE / 2, middle + EDGE / 2]
            levels += [bits[index - 1] * self.vdd, bits[index] * self.vdd]
        return np.interp(time, points, levels)

    def port(self, time):
        voltage = np.full(len(time), OFFSET)
        for index in range(len(self.pattern)):
            pulse = self.pulse(index)
            if pulse is not None:
                offset = time - self.launch(index)
                voltage += np.where(offset > 0, pulse.voltage(offset), 0.0)
        return voltage

    def write(self, path, columns=("v(outp)", "v(outn)", "v(clk)", "v(data)")):
        time = self.time()
        port = self.port(time)
        values = {
            "v(outp)": COMMON_MODE + port / 2,
            "v(outn)": COMMON_MODE - port / 2,
            "v(clk)": self.clock(time),
            "v(data)": self.data(time),
        }
        table = np.column_stack([time] + [values[name] for name in columns])
        header = " time" + "".join(f"           {name:<5}" for name in columns)
        np.savetxt(path, table, fmt="% .8e", header=header, comments="")
        return path


@dataclass
class LongRecord(Record):
    """Record with the long bench's timing: 60 ps edges, data 0.2 ns after each falling edge."""

    end: float = 162e-9
    edge: float = 60e-12
    fall: float = 1.03e-9
    data_delay: float = 0.2e-9

    def launch(self, index):
        return self.fall + index * PERIOD

    def clock(self, time):
        # pulse(0 vdd 0 60p 60p 0.94n 2n), as in the long bench
        phase = np.mod(time, PERIOD)
        high = self.fall - self.edge / 2
        points = [0, self.edge, high, high + self.edge, PERIOD]
        return np.interp(phase, points, [0, self.vdd, self.vdd, 0, 0])

    def data(self, time):
        # bit k holds from data_delay after falling edge k - 1, low after the last bit
        bits = [int(bit) for bit in self.pattern] + [0]
        points, levels = [0.0], [bits[0] * self.vdd]
        for index in range(1, len(bits)):
            middle = self.launch(index - 1) + self.data_delay
            points += [middle - self.edge / 2, middle + self.edge / 2]
            levels += [bits[index - 1] * self.vdd, bits[index] * self.vdd]
        return np.interp(time, points, levels)
