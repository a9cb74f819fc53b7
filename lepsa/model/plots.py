"""Plots of the model: training traces and bathtubs, small PNGs."""

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def training(traces, path, title):
    """Boost and PI codes against time; traces maps a channel to a dict of time_us, boost and pi arrays."""
    if not traces:
        raise ValueError("no training trace to plot")
    figure, (boost_axes, pi_axes) = plt.subplots(2, 1, sharex=True, figsize=(5.5, 3.6), dpi=100)
    for channel, trace in traces.items():
        time = np.asarray(trace["time_us"], dtype=float)
        boost = np.asarray(trace["boost"], dtype=float)
        pi = np.asarray(trace["pi"], dtype=float)
        if not (len(time) == len(boost) == len(pi)) or len(time) < 2:
            raise ValueError(f"the {channel} trace has unequal or too few points")

        # unwrapped, and ending inside 0 to 63, so a lock at the wrap does not fill the plot
        pi = np.unwrap(pi, period=64)
        pi -= 64 * np.floor(pi[-1] / 64)
        boost_axes.step(time, boost, where="post", linewidth=1, label=channel)
        pi_axes.step(time, pi, where="post", linewidth=0.6, label=channel)
    boost_axes.set_ylabel("boost code")
    boost_axes.set_ylim(-0.5, 15.5)
    pi_axes.set_ylabel("PI code, unwrapped")
    pi_axes.set_xlabel("time (us)")
    boost_axes.legend(fontsize=7)
    boost_axes.set_title(title, fontsize=9)
    for axes in (boost_axes, pi_axes):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def bathtub(table, path, title, floor=1e-12):
    """Counted and statistical error rate against the sampling offset."""
    offset = np.asarray(table["offset_ui"], dtype=float)
    counted = np.asarray(table["counted"], dtype=float)
    statistical = np.asarray(table["statistical"], dtype=float)
    if not (offset.shape == counted.shape == statistical.shape) or len(offset) < 2:
        raise ValueError("the bathtub's columns have unequal or too few points")
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    shown = counted > 0
    axes.semilogy(offset[shown], counted[shown], "o", markersize=3, label=f"counted, {int(np.max(table['bits'])):.0e} bits")
    axes.semilogy(offset, np.maximum(statistical, floor), "-", linewidth=1, label="statistical")
    axes.set_ylim(floor, 1)
    axes.set_xlabel("sampling offset from the eye centre (UI)")
    axes.set_ylabel("error rate (estimate)")
    axes.set_title(f"{title}\n{table['rj_ps']:.2f} ps rms jitter, {table['noise_mv']:.2f} mV rms noise", fontsize=8)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
