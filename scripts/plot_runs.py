# ==============================================================================
# plot_runs.py  datasheet plots from a sign-off run's benches
# ==============================================================================

import argparse
import re
import sys
from pathlib import Path

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt                                     # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from enkwad.measure import read_waveform                            # noqa: E402

QUAD_LIMIT = 4.0
SAMPLE     = re.compile(r"^tt_code_(\d+)_sample_(\d+)$")
ERROR      = re.compile(r"^error_deg\s*=\s*(\S+)\s*$", re.M)


# ------------------------------------------------------------------------------
# Quadrature error over mismatch
# ------------------------------------------------------------------------------

def quad_errors(spec):
    """error_deg of every quad sample, keyed by code."""
    errors = {}
    for folder in sorted((spec / "quad").iterdir()):
        match = SAMPLE.match(folder.name)
        if not match:
            continue
        found = ERROR.search((folder / "post.log").read_text())
        if not found:
            raise ValueError(f"{folder}: no error_deg in post.log")
        errors.setdefault(int(match.group(1)), []).append(float(found.group(1)))
    if not errors:
        raise ValueError(f"{spec / 'quad'}: no samples")
    return {code: np.array(values) for code, values in sorted(errors.items())}


def plot_quad(spec, out, run):
    errors = quad_errors(spec)
    figure, axes = plt.subplots(figsize=(5.5, 3.2))
    bins = np.linspace(-QUAD_LIMIT, QUAD_LIMIT, 81)
    for code, values in errors.items():
        bound = abs(values.mean()) + 3 * values.std(ddof=1)
        axes.hist(values, bins=bins, alpha=0.6,
                  label=f"code {code}: |mean| + 3 sigma = {bound:.2f} deg, {len(values)} samples")
    for limit in (-QUAD_LIMIT, QUAD_LIMIT):
        axes.axvline(limit, color="black", linestyle="--", linewidth=1)
    axes.set_xlabel("quadrature error (deg)")
    axes.set_ylabel("samples")
    axes.set_title(f"Quadrature error over mismatch, tt {run}", fontsize=9)
    axes.legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    figure.savefig(out / "quadrature_error.png", dpi=110)
    return errors


# ------------------------------------------------------------------------------
# Wake-up waveform
# ------------------------------------------------------------------------------

def plot_wake(spec, out, run, corner="tt", code=0, phase="late"):
    path = spec / "wake" / f"{corner}_code_{code}" / f"enable_{phase}" / "wake.txt"
    time, i, q = read_waveform(path, "vi", "vq")
    header = path.read_text().split("\n", 1)[0].split()
    table = np.loadtxt(path, skiprows=1, usecols=(header.index("ready"), header.index("enable")))
    ready, enable = table[:, 0], table[:, 1]
    nanoseconds = time * 1e9

    edges = []
    for signal in (enable, ready):
        half = 0.5 * signal.max()
        rising = np.flatnonzero((signal[:-1] < half) & (signal[1:] >= half))
        if len(rising) == 0:
            raise ValueError(f"{path}: enable or ready never rises")
        edges.append(nanoseconds[rising[0]])
    nanoseconds = nanoseconds - edges[0]
    t_ready = edges[1] - edges[0]

    figure, (whole, zoom) = plt.subplots(2, 1, figsize=(6, 4.6))
    whole.plot(nanoseconds, i, linewidth=0.3, label="lo_ip - lo_in")
    whole.plot(nanoseconds, enable, color="black", linewidth=1, label="enable")
    whole.plot(nanoseconds, ready, color="red", linewidth=1, label="ready")
    whole.set_xlabel("time from enable (ns)")
    whole.set_ylabel("V")
    whole.set_title(f"Wake-up at {corner}, code {code}, enable 1 ns after a clock edge {run}",
                    fontsize=9)
    whole.legend(fontsize=7, loc="lower right")

    span = (nanoseconds > t_ready - 1) & (nanoseconds < t_ready + 1)
    zoom.plot(nanoseconds[span], i[span], label="I")
    zoom.plot(nanoseconds[span], q[span], label="Q")
    zoom.plot(nanoseconds[span], ready[span], color="red", linewidth=1, label="ready")
    zoom.set_xlabel("time from enable (ns)")
    zoom.set_ylabel("V")
    zoom.set_title(f"Outputs around ready ({t_ready:.1f} ns), Q lagging I", fontsize=9)
    zoom.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(out / "wake.png", dpi=110)
    return t_ready


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots from a sign-off run")
    parser.add_argument("spec", type=Path, help="the run's spec folder, build/signoff/enkwad/spec")
    parser.add_argument("--out", type=Path, default=Path("doc/plots"))
    parser.add_argument("--run", default="", help="the run named in the titles")
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)

    errors = plot_quad(args.spec, args.out, args.run)
    for code, values in errors.items():
        print(f"quad code {code}: {len(values)} samples, mean {values.mean():.3f}, "
              f"sigma {values.std(ddof=1):.3f} deg")
    print(f"wake: ready at {plot_wake(args.spec, args.out, args.run):.2f} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
