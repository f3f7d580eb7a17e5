# ==============================================================================
# leaf_currents.py  port currents of the drawn leaves in the core
# ==============================================================================

import argparse
import csv
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.figures import SHORT_WINDOW, emit                      # noqa: E402
from benches.sweep import SPICEINIT, simulate                       # noqa: E402
from benches.volts import logical_lines, read_raw                   # noqa: E402

DECK  = ROOT / "benches" / "blocks" / "leaf_currents.sp"
CORE  = ROOT / "netlist" / "enkwad_core.spice"
PATH  = "xdut.xcore"


# ------------------------------------------------------------------------------
# Probed core
# ------------------------------------------------------------------------------

def leaf_ports(cell):
    for line in logical_lines(ROOT / "build" / "cells" / f"{cell}.spice"):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == cell:
            return [word.lower() for word in words[2:] if "=" not in word]
    raise ValueError(f"build/cells/{cell}.spice holds no .subckt {cell}")


def probed_core(cells):
    """The core netlist with a 0 V source between every port of each drawn
    leaf and its net. A probe's current is positive into the leaf."""
    ports = {cell: leaf_ports(cell) for cell in cells}
    lines, probes = [], []
    for line in logical_lines(CORE):
        words = line.split()
        model = words[-1] if words[0].lower().startswith("x") else None
        if model not in ports:
            lines.append(line)
            continue
        instance = words[0].lower()
        nodes = [word for word in words[1:-1] if "=" not in word]
        if len(nodes) != len(ports[model]):
            raise ValueError(f"{instance}: {model} has {len(ports[model])} ports, "
                             f"{len(nodes)} given")
        inner = [f"{instance}_{port}" for port in ports[model]]
        lines.append(" ".join([words[0], *inner, *words[len(nodes) + 1:]]))
        for port, node, pin in zip(ports[model], nodes, inner):
            source = f"v{instance}_{port}"
            lines.append(f"{source} {node} {pin} 0")
            probes.append((model, instance, port, f"v.{PATH}.{source}"))
    missing = set(cells) - {probe[0] for probe in probes}
    if missing:
        raise ValueError(f"the core instantiates no {', '.join(sorted(missing))}")
    return "\n".join(lines) + "\n", probes


def write_deck(folder, code, header, netlist, cells):
    core, probes = probed_core(cells)
    (folder / "enkwad_core_probed.spice").write_text(core)
    text = DECK.read_text().replace("$ROOT", str(ROOT))
    text = re.sub(r"^\.param code\s*=.*$", f".param code = {code}", text, flags=re.M)
    text = text.replace(str(CORE), str(folder / "enkwad_core_probed.spice"))
    saves = [f"save {' '.join(probe[3] + '#branch' for probe in probes[start:start + 6])}"
             for start in range(0, len(probes), 6)]
    if text.count("save probes") != 1:
        raise ValueError(f"{DECK.name} needs exactly one line 'save probes'")
    text = text.replace("save probes", "\n".join(saves))
    title, rest = text.split("\n", 1)
    (folder / "run.sp").write_text("\n".join([title, f".include {header}",
                                              f".include {netlist}", rest]))
    (folder / ".spiceinit").write_text(SPICEINIT)
    return probes


# ------------------------------------------------------------------------------
# Currents
# ------------------------------------------------------------------------------

def window_stats(time, current, start, stop):
    """Mean, RMS and peak of a current over a window, on the simulator's own
    time points."""
    keep = (time >= start) & (time <= stop)
    t, i = time[keep], current[keep]
    span = t[-1] - t[0]
    mean = np.trapezoid(i, t) / span
    rms = np.sqrt(np.trapezoid(i * i, t) / span)
    return mean, rms, np.max(np.abs(i))


def main(argv=None):
    parser = argparse.ArgumentParser(description="port currents of the drawn leaves")
    parser.add_argument("--code", type=int, default=15)
    parser.add_argument("--cells", nargs="+",
                        default=sorted(path.stem for path in (ROOT / "layout").glob("*.tcl")))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    if not args.header or not args.netlist:
        parser.error("the kit header and cell netlist are needed (SIGNOFF_HEADER, SIGNOFF_NETLIST)")

    folder = Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    probes = write_deck(folder, args.code, args.header, args.netlist, args.cells)
    if not simulate(folder, "currents.raw"):
        print(f"leaf_currents.py: ngspice failed, see {folder / 'run.log'}", file=sys.stderr)
        return 1

    waves = read_raw(folder / "currents.raw")
    time = waves["time"]
    rows = []
    for cell, instance, port, source in probes:
        vector = f"i({source})"
        if vector.lower() not in waves:
            print(f"leaf_currents.py: the run saved no {vector}", file=sys.stderr)
            return 1
        mean, rms, peak = window_stats(time, waves[vector.lower()], *SHORT_WINDOW)
        rows.append({"cell": cell, "instance": instance, "port": port,
                     "dc_ma": f"{mean * 1e3:.4f}", "rms_ma": f"{rms * 1e3:.4f}",
                     "peak_ma": f"{peak * 1e3:.4f}"})

    (folder / "currents.raw").unlink()
    with open(folder / "currents.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)

    # worst instance of each port
    worst = {}
    for row in rows:
        key = f"{row['cell']}_{row['port']}"
        dc, rms = abs(float(row["dc_ma"])), float(row["rms_ma"])
        old = worst.get(key, (0.0, 0.0))
        worst[key] = (max(old[0], dc), max(old[1], rms))
    for key, (dc, rms) in worst.items():
        emit(f"{key}_dc_ma", dc, 3)
        emit(f"{key}_rms_ma", rms, 3)
    return 0


if __name__ == "__main__":
    sys.exit(main())
