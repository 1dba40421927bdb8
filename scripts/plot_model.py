"""Datasheet plots of the model bench: port pulses at three corners, model against transistors, stream PSD."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from scupl.waveform import read_wrdata  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
PSD_LIMIT = -41.3
BAND = (6.0, 10.0)
# slot 3 is a '1' after a '0' in the pattern 0101011001011010011011101
SLOT_START = 7e-9
SLOT_END = 9e-9


def transistor_slot(folder):
    record = read_wrdata(folder / "tx" / "port.txt", ["v(outp)", "v(outn)"])
    port = record["v(outp)"] - record["v(outn)"]
    inside = (record.time >= SLOT_START) & (record.time <= SLOT_END)
    values = port[inside]
    return (record.time[inside] - SLOT_START) * 1e9, (values - np.mean(values)) * 1e3


def model_slot(folder):
    table = np.loadtxt(folder / "pattern.txt")
    inside = (table[:, 0] >= SLOT_START) & (table[:, 0] <= SLOT_END)
    values = table[inside, 1]
    return (table[inside, 0] - SLOT_START) * 1e9, (values - np.mean(values)) * 1e3


def plot_corners(folders, target):
    figure, axes = plt.subplots(3, 1, figsize=(8, 6), dpi=100, sharex=True)
    for axis, corner in zip(axes, CORNERS):
        time, port = transistor_slot(folders[corner])
        axis.plot(time, port, linewidth=0.8)
        axis.set_ylabel(f"{corner} (mV)")
    axes[0].set_title("Antenna port, one pulse from the falling clock edge, extracted core")
    axes[-1].set_xlabel("time after the falling clock edge (ns)")
    figure.tight_layout()
    figure.savefig(target)


def plot_agreement(folders, target):
    figure, axes = plt.subplots(3, 1, figsize=(8, 6), dpi=100, sharex=True)
    for axis, corner in zip(axes, CORNERS):
        time, port = transistor_slot(folders[corner])
        axis.plot(time, port, linewidth=0.8, label="extracted transistors")
        time, port = model_slot(folders[corner])
        axis.plot(time, port, linewidth=0.8, linestyle="--", label="model")
        axis.set_ylabel(f"{corner} (mV)")
    axes[0].legend(loc="upper right")
    axes[0].set_title("Model pulse against the extracted transistors")
    axes[-1].set_xlabel("time after the falling clock edge (ns)")
    figure.tight_layout()
    figure.savefig(target)


def plot_psd(folders, target):
    figure, axis = plt.subplots(figsize=(8, 4), dpi=100)
    axis.axvspan(*BAND, color="0.92", label="6 to 10 GHz")
    for corner in CORNERS:
        table = np.loadtxt(folders[corner] / "psd.txt")
        axis.plot(table[:, 0] / 1e9, table[:, 1], linewidth=0.6, label=corner)
    axis.axhline(PSD_LIMIT, color="black", linewidth=0.8, linestyle="--", label="-41.3 dBm/MHz")
    axis.set_xlim(3, 13)
    axis.set_ylim(-90, -35)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("PSD in 1 MHz (dBm)")
    axis.set_title("Model, PRBS15 at 500 Mb/s, 100 ohm, 0 dBi")
    axis.legend(loc="upper right", fontsize="small")
    figure.tight_layout()
    figure.savefig(target)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", type=Path, help="folder that holds the model bench's corner folders")
    parser.add_argument("out", type=Path, help="folder for the plots")
    arguments = parser.parse_args()
    folders = {corner: arguments.runs / corner for corner in CORNERS}
    for corner, folder in folders.items():
        if not folder.is_dir():
            raise SystemExit(f"no model run at {corner} in {folder}")
    plot_corners(folders, arguments.out / "port_corners.png")
    plot_agreement(folders, arguments.out / "model_pulse.png")
    plot_psd(folders, arguments.out / "model_psd.png")


if __name__ == "__main__":
    main()
