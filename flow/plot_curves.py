import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

kind, data, png = sys.argv[1:4]


def rows(path):
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if fields and not line.startswith("#") and fields[0] != "process":
                yield fields


figure, axes = plt.subplots(figsize=(7, 3.6), dpi=100)

if kind == "response":
    curves = {}
    for corner, frequency, gain in rows(data):
        curves.setdefault(corner, ([], []))
        curves[corner][0].append(float(frequency))
        curves[corner][1].append(float(gain))
    if not curves:
        sys.exit(f"plot_curves: no rows in {data}")
    for corner, (frequencies, gains) in curves.items():
        axes.semilogx(frequencies, gains, label=corner, linewidth=1.2)

    # limits of the gain, high-pass and low-pass rows
    axes.axhspan(39, 41, color="0.85", zorder=0, label="gain 39 to 41 dB")
    axes.axvline(150, color="0.3", linestyle="--", linewidth=0.8, label="high-pass 150 and 450 Hz")
    axes.axvline(450, color="0.3", linestyle="--", linewidth=0.8)
    axes.axvline(8e3, color="0.3", linestyle=":", linewidth=0.8, label="low-pass 8 kHz or more")

    axes.set_xlim(10, 1e6)
    axes.set_ylim(0, 45)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    axes.legend(title="extracted cells", fontsize=7, title_fontsize=7, loc="upper left",
                bbox_to_anchor=(1.01, 1), borderaxespad=0)

elif kind == "corner_temperature":
    curves = {}
    for process, vdd, temp, replica, fixed in rows(data):
        label = f"{process}, {vdd} V"
        curves.setdefault(label, ([], [], []))
        curves[label][0].append(float(temp))
        curves[label][1].append(float(replica))
        curves[label][2].append(float(fixed))
    if not curves:
        sys.exit(f"plot_curves: no rows in {data}")
    for index, (label, (temps, replica, fixed)) in enumerate(curves.items()):
        color = f"C{index}"
        axes.semilogy(temps, replica, color=color, marker="o", markersize=3, label=f"{label}, replica")
        axes.semilogy(temps, fixed, color=color, marker="s", markersize=3, linestyle="--",
                      label=f"{label}, fixed gate")
    axes.axhspan(150, 450, color="0.9", zorder=0, label="150 to 450 Hz")
    axes.set_ylim(1, 1e6)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("high-pass corner (Hz)")
    axes.legend(title="extracted cells", fontsize=7, title_fontsize=7, ncol=2, loc="upper left")

else:
    sys.exit(f"plot_curves: unknown plot {kind}")

axes.grid(True, which="major", linewidth=0.5, color="0.8")
figure.tight_layout()
figure.savefig(png)
