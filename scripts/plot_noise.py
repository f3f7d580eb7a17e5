# ==============================================================================
# plot_noise.py  model phase noise against offset at the corners
# ==============================================================================

import argparse
import sys
from pathlib import Path

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt                                     # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from enkwad import model                                            # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
CODES   = [0, 15]
OFFSETS = np.logspace(5, 7, 41)
LIMIT   = (1e6, -100.0)


def main(argv=None):
    parser = argparse.ArgumentParser(description="model phase noise against offset")
    parser.add_argument("spec", type=Path, help="the run's spec folder, build/signoff/enkwad/spec")
    parser.add_argument("--out", type=Path, default=Path("doc/plots"))
    parser.add_argument("--run", default="", help="the run named in the title")
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)

    figure, axes = plt.subplots(figsize=(5.5, 3.6))
    for color, corner in zip(["C0", "C1", "C2", "C3"], CORNERS):
        parameters = model.load(args.spec / "model" / corner / "model_parameters.json")
        for code in CODES:
            noise = [model.figures(parameters, code, offset).pn_dbc for offset in OFFSETS]
            style = "-" if code == 15 else ":"
            axes.semilogx(OFFSETS, noise, style, color=color, label=f"{corner}, code {code}")
            at_limit = model.figures(parameters, code, LIMIT[0]).pn_dbc
            print(f"{corner} code {code}: {at_limit:.2f} dBc/Hz at 1 MHz")
    axes.plot(*LIMIT, "kx", markersize=8, label="limit at 1 MHz")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title(f"Model phase noise, noise of r held at its 1 MHz value {args.run}",
                   fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(args.out / "phase_noise.png", dpi=110)
    return 0


if __name__ == "__main__":
    sys.exit(main())
