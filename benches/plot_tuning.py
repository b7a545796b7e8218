import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

root = Path(__file__).resolve().parent.parent
source = Path(sys.argv[1]) if len(sys.argv) > 1 else root / "build/signoff-dev/qvco/spec/qvco/tt/tuning.txt"
run = sys.argv[2] if len(sys.argv) > 2 else "signoff sim qvco --corner tt"
target = root / "doc/plots/tuning.png"

table = np.loadtxt(source, skiprows=1)
if table.ndim != 2 or table.shape[1] != 4:
    sys.exit(f"{source}: expected columns point bank_code vtune_frac f_ghz")
codes, fractions, frequencies = table[:, 1].astype(int), table[:, 2], table[:, 3]
if np.any(frequencies <= 0):
    sys.exit(f"{source}: a point has no frequency")

figure, axes = plt.subplots(figsize=(5, 3.6), dpi=100)
colors = plt.cm.viridis(np.linspace(0, 1, 16))
for code in range(16):
    rows = codes == code
    axes.plot(fractions[rows], frequencies[rows], marker="o", markersize=3, color=colors[code], label=str(code))
axes.axhline(5.0, color="gray", linewidth=0.6, linestyle="--")
axes.set_xlabel("Vtune / VDD")
axes.set_ylabel("frequency (GHz)")
axes.set_title(f"QVCO tuning at tt (1.2 V, 27 C)\n{run}", fontsize=9)
axes.legend(title="code", fontsize=6, title_fontsize=7, ncol=2, loc="center left", bbox_to_anchor=(1.0, 0.5))
axes.grid(linewidth=0.3)
figure.tight_layout()
target.parent.mkdir(parents=True, exist_ok=True)
figure.savefig(target)
print(f"wrote {target}")
