# -----------------------------------------------------------------------------
# plot.py    Spectrum plot of held samples
# -----------------------------------------------------------------------------

import numpy as np

FULL_SCALE_PEAK = 1.0      # V, differential peak of a 2 Vpp sine
FLOOR_DBFS      = -160.0

MARKS = (
    ("tone",  "tone",  "tab:blue"),
    ("hd2",   "HD2",   "tab:orange"),
    ("hd3",   "HD3",   "tab:red"),
    ("image", "image", "tab:purple"),
)


def plot_spectrum(spectrum, rate, path, title=None):
    """Write the spectrum in dBFS against frequency as a PNG."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    full_scale = FULL_SCALE_PEAK ** 2 / 2.0
    level = 10.0 * np.log10(np.maximum(spectrum.power / full_scale, 10 ** (FLOOR_DBFS / 10)))
    level[0] = FLOOR_DBFS
    frequency = np.arange(len(level)) * rate / spectrum.samples / 1e6

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    bottom = max(FLOOR_DBFS, float(np.min(level[1:])) - 10.0)
    axes.vlines(frequency[1:], bottom, level[1:], color="0.55", linewidth=0.8)

    # named bins
    for name, text, colour in MARKS:
        index = spectrum.bins[name]
        axes.plot(frequency[index], level[index], "o", color=colour, markersize=4)
        axes.annotate(f"{text}\n{level[index]:.1f}", (frequency[index], level[index]),
                      textcoords="offset points", xytext=(0, 6), ha="center",
                      fontsize=7, color=colour)

    axes.set_xlim(0.0, rate / 2e6)
    axes.set_ylim(bottom, 25.0)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Power (dBFS)")
    axes.set_title(title or f"SFDR {spectrum.sfdr_db:.1f} dB, SNDR {spectrum.sndr_db:.1f} dB",
                   fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
