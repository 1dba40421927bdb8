"""Plot of the antenna port voltage from a tx run."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from scupl.waveform import read_wrdata


def main(source, target):
    record = read_wrdata(source, ["v(outp)", "v(outn)"])
    port = (record["v(outp)"] - record["v(outn)"]) * 1e3
    time = record.time * 1e9

    figure, (whole, zoom) = plt.subplots(2, 1, figsize=(8, 5), dpi=100)
    whole.plot(time, port, linewidth=0.5)
    whole.set_xlabel("time (ns)")
    whole.set_ylabel("port (mV)")
    whole.set_title("Antenna port, pattern 0101011001011010011011101")
    zoom.plot(time, port, linewidth=0.8)
    zoom.set_xlim(2.5, 7.5)
    zoom.set_xlabel("time (ns)")
    zoom.set_ylabel("port (mV)")
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
