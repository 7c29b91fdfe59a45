import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

data, png = sys.argv[1:3]

frequencies, recorded, expected = [], [], []
with open(data) as handle:
    for line in handle:
        fields = line.split()
        if not fields or line.startswith("#"):
            continue
        frequencies.append(float(fields[0]))
        recorded.append(float(fields[1]) * 1e9)
        expected.append(float(fields[2]) * 1e9)
if not frequencies:
    sys.exit(f"plot_noise: no rows in {data}")

figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
axes.loglog(frequencies, recorded, label="model, recorded", linewidth=1.2)
axes.loglog(frequencies, expected, label="expected from the parameters", linewidth=1.0, linestyle="--")
axes.axvspan(200, 10e3, color="0.9", zorder=0)
axes.set_xlim(1, 20e3)
axes.set_xlabel("frequency (Hz)")
axes.set_ylabel("input-referred noise (nV/rtHz)")
axes.set_title("model at tt, 27 C (parameters from the extracted cells)", fontsize=9)
axes.legend(fontsize=8)
axes.grid(True, which="both", linewidth=0.3)
figure.tight_layout()
figure.savefig(png)
