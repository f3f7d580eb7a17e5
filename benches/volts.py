# ==============================================================================
# volts.py  peak device voltages of the core during wake-up
# ==============================================================================

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.figures import emit                                    # noqa: E402
from benches.sweep import ENABLE_PHASES, WAKE, simulate, write_deck   # noqa: E402

CELL_LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SOURCES = [ROOT / "netlist" / "enkwad_core.spice", ROOT / "benches" / "fixture.spice"]
MOS = re.compile(r"^sky130_fd_pr__([np])fet_\w+$")

# kit ratings of the 1.8 V devices: terminal pairs and forward body bias
RATED_V   = 1.95
FORWARD_V = 0.3

# the product's devices are those inside the core of the wake bench
TOP  = ("xdut", "seq_macro", ["vdd", "0", "enable", "ready", "lo_ip", "lo_in", "lo_qp", "lo_qn"])
CORE = "xdut.xcore"


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def logical_lines(path):
    lines = []
    for raw in Path(path).read_text(errors="replace").splitlines():
        line = raw.split(";")[0].rstrip()
        if not line or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_subcircuits(paths, subcircuits=None):
    subcircuits = {} if subcircuits is None else subcircuits
    current = None
    for path in paths:
        for line in logical_lines(path):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".include":
                included = Path(line.split(None, 1)[1].strip().strip("\"'"))
                read_subcircuits([Path(path).parent / included], subcircuits)
            elif keyword == ".subckt":
                ports = [word for word in words[2:] if "=" not in word]
                current = subcircuits[words[1]] = {"ports": ports, "instances": []}
            elif keyword == ".ends":
                current = None
            elif current is not None and keyword.startswith("x"):
                bare = re.sub(r"'[^']*'|\{[^}]*\}", "", line).split()
                nodes = [word for word in bare[1:] if "=" not in word]
                current["instances"].append((words[0].lower(), nodes[-1], nodes[:-1]))
    return subcircuits


def flatten(subcircuits, name, model, nets, path, devices):
    """Every MOS device below an instance, with the flat names of its drain,
    gate, source and body nets."""
    if MOS.match(model):
        devices.append((path, MOS.match(model).group(1), model, nets))
        return
    if model not in subcircuits:
        return
    body = subcircuits[model]
    if len(body["ports"]) != len(nets):
        raise ValueError(f"{path}: {model} has {len(body['ports'])} ports, "
                         f"{len(nets)} given")
    local = dict(zip(body["ports"], nets))
    for instance, child, nodes in body["instances"]:
        flat = [local.get(node, node if node == "0" else f"{path}.{node}".lower())
                for node in nodes]
        flatten(subcircuits, instance, child, flat, f"{path}.{instance}", devices)


def core_devices(netlist):
    subcircuits = read_subcircuits([netlist, CELL_LIBRARY, *SOURCES])
    devices = []
    name, model, nets = TOP
    flatten(subcircuits, name, model, nets, name, devices)
    return [device for device in devices if device[0].startswith(CORE + ".")]


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def control(devices):
    nets = sorted({net for *_, terminals in devices for net in terminals if net != "0"})
    lines = ["set filetype=binary"]
    lines += ["save " + " ".join(nets[start:start + 8]) for start in range(0, len(nets), 8)]
    lines += ["tran 5p 260n 0 5p", "write volts.raw"]
    return "\n".join(lines)


def read_raw(path):
    """Node voltages of an ngspice binary raw file of one real plot."""
    data = Path(path).read_bytes()
    marker = data.index(b"Binary:\n") + len(b"Binary:\n")
    header = data[:marker].decode(errors="replace").splitlines()
    count = int(next(line for line in header if line.startswith("No. Variables:")).split(":")[1])
    points = int(next(line for line in header if line.startswith("No. Points:")).split(":")[1])
    first = header.index("Variables:") + 1
    names = [line.split()[1] for line in header[first:first + count]]
    values = np.frombuffer(data, dtype="<f8", count=count * points, offset=marker)
    values = values.reshape(points, count)
    return {name.lower(): values[:, column] for column, name in enumerate(names)}


def peaks(devices, waves):
    """Peak terminal-pair voltages and forward body bias of each device."""
    def voltage(net):
        if net == "0":
            return 0.0
        key = f"v({net})"
        if key not in waves:
            raise ValueError(f"the run saved no {key}")
        return waves[key]

    result = []
    for _, polarity, _, terminals in devices:
        drain, gate, source, body = (voltage(net) for net in terminals)
        sign = 1.0 if polarity == "n" else -1.0
        result.append([
            float(np.max(np.abs(drain - source))),
            float(np.max(np.abs(gate - source))),
            float(np.max(np.abs(gate - drain))),
            float(np.max(sign * (body - drain))),
            float(np.max(sign * (body - source))),
        ])
    return result


def write(folder, code, header, netlist, devices):
    write_deck(folder, code, header, netlist, deck=WAKE,
               params={"t_enable": ENABLE_PHASES["early"]})
    deck = folder / "run.sp"
    text = deck.read_text()
    start, end = text.index(".control"), text.index(".endc")
    text = text[:start] + ".control\n" + control(devices) + "\n" + text[end:]
    deck.write_text(text)


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def table(devices, peaks, path):
    leaves = {}
    for index, (name, *_) in enumerate(devices):
        leaf = name[len(CORE) + 1:].split(".")[0]
        leaves.setdefault(leaf, []).append(index)
    rows = ["| Instance | Devices | Peak pair (V) | Forward bias (V) |",
            "|---|---|---|---|"]
    for leaf, indices in leaves.items():
        peak = max(max(peaks[index][:3]) for index in indices)
        forward = max(max(peaks[index][3:]) for index in indices)
        rows.append(f"| {leaf} | {len(indices)} | {peak:.3f} | {forward:.3f} |")
    rows += ["", "| Device | Model | VDS (V) | VGS (V) | VGD (V) | Forward bias (V) |",
             "|---|---|---|---|---|---|"]
    for index, (name, _, model, _) in enumerate(devices):
        vds, vgs, vgd, fwd_d, fwd_s = peaks[index]
        over = max(vds, vgs, vgd) > RATED_V or max(fwd_d, fwd_s) > FORWARD_V
        mark = " **over**" if over else ""
        rows.append(f"| {name[len(CORE) + 1:]}{mark} | {model.split('__')[1]} | "
                    f"{vds:.3f} | {vgs:.3f} | {vgd:.3f} | {max(fwd_d, fwd_s):.3f} |")
    Path(path).write_text("\n".join(rows) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="peak device voltages of the core")
    parser.add_argument("--code", type=int,
                        default=int(float(os.environ.get("SIGNOFF_CODE", "15"))))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    if not args.header or not args.netlist:
        parser.error("the kit header and cell netlist are needed (SIGNOFF_HEADER, SIGNOFF_NETLIST)")

    folder = Path(args.folder).resolve() / f"code_{args.code}"
    devices = core_devices(args.netlist)
    if not devices:
        print("volts.py: no device found in the core", file=sys.stderr)
        return 1
    write(folder, args.code, args.header, args.netlist, devices)
    if not simulate(folder, "volts.raw"):
        print(f"volts.py: ngspice failed, see {folder / 'run.log'}", file=sys.stderr)
        return 1

    try:
        found = peaks(devices, read_raw(folder / "volts.raw"))
    except (ValueError, StopIteration) as error:
        print(f"volts.py: {error}", file=sys.stderr)
        return 1
    (folder / "volts.raw").unlink()
    table(devices, found, folder / "volts.md")
    emit("devices", len(devices), 0)
    emit("vds_max_v", max(p[0] for p in found), 3)
    emit("vgs_max_v", max(p[1] for p in found), 3)
    emit("vgd_max_v", max(p[2] for p in found), 3)
    emit("forward_max_v", max(max(p[3], p[4]) for p in found), 3)
    emit("over_rating", sum(1 for p in found
                            if max(p[:3]) > RATED_V or max(p[3:]) > FORWARD_V), 0)
    return 0


if __name__ == "__main__":
    sys.exit(main())
