"""Usage: python3 scripts/plot_rx.py RX_AC_RUN_FOLDER OUTPUT.png"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas.rx_ac import BAND_HZ, CODES, voltage_gain  # noqa: E402
from meas.wrdata import read  # noqa: E402


def main(folder, output):
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for code in CODES:
        table = read(Path(folder) / f"code{code}.txt", ["rx*", "ant*"])
        axes.plot(table["scale"] / 1e9, 20 * np.log10(voltage_gain(table["rx"])), label=f"code {code}")
    axes.axvspan(BAND_HZ[0] / 1e9, BAND_HZ[1] / 1e9, color="0.85")
    axes.axhline(10, color="k", linewidth=0.8, linestyle="--")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("gain ANT to RX (dB)")
    axes.set_ylim(-5, 20)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
