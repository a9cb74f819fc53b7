"""Insertion loss of both board channels: python3 -m lepsa.plot_channel OUTPUT.png"""

import sys

import matplotlib.pyplot as plt
import numpy as np

from lepsa import channel

MARK_HZ = 8e9


def plot(path):
    frequency = np.linspace(50e6, 20e9, 400)
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for length, colour in (("short", "tab:blue"), ("long", "tab:red")):
        loss = -20 * np.log10(np.abs(channel.channel(length, frequency).s[:, 1, 0]))
        at_mark = channel.loss_db(length, MARK_HZ)[0]
        axes.plot(frequency / 1e9, -loss, color=colour, label=f"{length}: {at_mark:.2f} dB at 8 GHz")
        axes.plot(MARK_HZ / 1e9, -at_mark, "o", color=colour)
    axes.axvline(MARK_HZ / 1e9, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlim(0, 20)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("|SDD21| (dB)")
    axes.set_title("Board channel insertion loss, connector pads included")
    axes.grid(True, linewidth=0.4)
    axes.legend(loc="lower left")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m lepsa.plot_channel OUTPUT.png")
    plot(sys.argv[1])
