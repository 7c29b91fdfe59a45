import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

data, png = sys.argv[1], sys.argv[2]

# amplitude sweep rows by corner, in the file's order
curves = {}
with open(data) as handle:
    for line in handle:
        if line.startswith("#") or not line.strip():
            continue
        corner, sweep, amplitude, frequency, gain, thd = line.split()[:6]
        if sweep == "amplitude" and thd != "nan":
            curves.setdefault(corner, []).append((float(amplitude), float(thd)))
if not curves:
    sys.exit(f"plot_thd: no amplitude rows in {data}")

figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
for corner, points in curves.items():
    amplitudes, values = zip(*points)
    axes.plot(amplitudes, values, marker="o", label=corner)
axes.axhline(1.0, color="gray", linestyle="--", linewidth=1)
axes.annotate("1 % (limit at 2 mVpp)", (0.5, 1.0), xytext=(0, 4), textcoords="offset points",
              color="gray", fontsize=8)
axes.set_xlabel("input amplitude at 1 kHz (mVpp)")
axes.set_ylabel("THD (%)")
axes.set_xlim(left=0)
axes.set_ylim(bottom=0)
axes.grid(True, linewidth=0.5, alpha=0.5)
axes.legend(title="extracted cells", fontsize=8, title_fontsize=8)
figure.tight_layout()
figure.savefig(png)
