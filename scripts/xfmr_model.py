#!/usr/bin/env python3
# ==============================================================================
# xfmr_model.py  lumped 2-pi transformer model and its netlist
# ==============================================================================

import argparse
import math
import sys
from pathlib import Path

ROOT   = Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "netlist" / "xfmr.spice"
MU0    = 4e-7 * math.pi

# ------------------------------------------------------------------------------
# Electrical targets
# ------------------------------------------------------------------------------

FREQUENCY   = 2.45e9    # Hz, where the Q figures hold
L_PRIMARY   = 12e-9     # H, whole winding
L_SECONDARY = 12e-9     # H
K_WINDINGS  = 0.8
Q_PRIMARY   = 8.0
Q_SECONDARY = 4.0

# The overlap capacitance is spread along both windings, whose voltages fall
# linearly to zero at the centre taps. A sixth of it at each end stores the
# same energy as the distributed overlap for any primary and secondary swing.
# The plain 2-pi split (a half at each end) would overstate it threefold.
OVERLAP_END_SHARE = 1 / 6

# The two halves of a centre-tapped winding are interleaved turns of one
# spiral. Their coupling sets only the common-mode inductance at the centre
# tap; the differential L, k and Q do not depend on it.
K_HALVES    = 0.6

# ------------------------------------------------------------------------------
# Geometry, stacked octagonal 1:1
# ------------------------------------------------------------------------------

# The winding with the least plate capacitance at 12 nH, as found by search()
TURNS    = 6
OUTER    = 335.4        # um, outer diameter
WIDTH    = 12.0         # um, both windings
SPACING  = 2.0          # um, between turns

# Winding search
SEARCH_TURNS  = range(3, 9)
SEARCH_WIDTHS = [w / 2 for w in range(12, 41)]     # 6 to 20 um
MIN_DC_Q      = 15.0    # primary wL / R_dc at 2.45 GHz
MIN_HOLLOW    = 0.5     # inner over outer diameter
M5_SHEET      = 0.029   # ohm/sq, met5

# The capacitance falls with the track width, so the width is bounded by loss.
# The met5 DC resistance alone must leave the primary a Q of at least 15, about
# twice the model's 8, so that current crowding and substrate loss at 2.45 GHz
# can take the rest. Inner turns of a fuller coil add loss in the field at its
# centre and little inductance, so the coil is kept at least half hollow.

# ------------------------------------------------------------------------------
# Stray coupling between the I and Q primaries
# ------------------------------------------------------------------------------

# Dipole estimate, k' = 0.002 for two 380 um coils 500 um apart (centre to
# centre), scaled by the cube of size over spacing
K_STRAY_REFERENCE = 0.002
SIZE_REFERENCE    = 380.0   # um
PITCH_REFERENCE   = 500.0   # um
PITCH             = 442.0   # um, I to Q coil centres

# ------------------------------------------------------------------------------
# Kit capacitance rules, nominal, aF/um^2 and aF/um
# ------------------------------------------------------------------------------

# From the extract section of the kit's Magic technology file.
# Sidewall coupling per unit length is rule / (spacing + offset).
M5_OVER_M4_AREA   = 68.33
M5_SUB_PERIMETER  = 38.85
M4_SUB_AREA       = 8.42
M4_SUB_PERIMETER  = 36.68
M5_SIDEWALL       = 155.0
M5_SIDEWALL_DS    = 0.5
M4_SIDEWALL       = 94.0
M4_SIDEWALL_DS    = 0.57

ATTO = 1e-18


# ------------------------------------------------------------------------------
# Equations
# ------------------------------------------------------------------------------

def series_resistance(inductance, quality, frequency=FREQUENCY):
    """Fixed series resistance that gives the Q at the frequency."""
    return 2 * math.pi * frequency * inductance / quality


def inner_diameter(turns, outer, width, spacing):
    return outer - 2 * (turns * width + (turns - 1) * spacing)


def mohan_inductance(turns, outer, width, spacing):
    """Equation 13, octagonal winding, diameters in um, result in H."""
    inner = inner_diameter(turns, outer, width, spacing)
    average = 0.5 * (outer + inner)
    fill = (outer - inner) / (outer + inner)
    return 2.25 * MU0 * turns**2 * average * 1e-6 / (1 + 3.55 * fill)


def octagon_perimeter(diameter):
    return 8 * math.tan(math.pi / 8) * diameter


def winding_length(turns, outer, width, spacing):
    """Centre-line length of all turns, um."""
    return sum(octagon_perimeter(outer - width - 2 * i * (width + spacing))
               for i in range(turns))


def facing_length(turns, outer, width, spacing):
    """Length of the gaps between adjacent turns, um."""
    return sum(octagon_perimeter(outer - 2 * width - spacing
                                 - 2 * i * (width + spacing))
               for i in range(turns - 1))


def turn_to_turn(rule, offset, turns, outer, width, spacing):
    # Adjacent turns differ by about 1/n of the winding voltage, so the
    # sidewall capacitance is scaled by 1/n^2 to its value across the ends.
    per_length = rule / (spacing + offset)
    gaps = facing_length(turns, outer, width, spacing)
    return per_length * gaps * ATTO / turns**2


def capacitances(turns=TURNS, outer=OUTER, width=WIDTH, spacing=SPACING):
    """Parallel-plate winding capacitances of Section III.B, F."""
    length = winding_length(turns, outer, width, spacing)
    area = length * width
    return {
        "cpp": turn_to_turn(M5_SIDEWALL, M5_SIDEWALL_DS,
                            turns, outer, width, spacing),
        "css": turn_to_turn(M4_SIDEWALL, M4_SIDEWALL_DS,
                            turns, outer, width, spacing),
        "cps": M5_OVER_M4_AREA * area * ATTO,
        # met5 area term is shielded by the secondary directly below
        "cbp": M5_SUB_PERIMETER * 2 * length * ATTO,
        "cbs": (M4_SUB_AREA * area + M4_SUB_PERIMETER * 2 * length) * ATTO,
    }


def dc_resistance(turns, outer, width, spacing, sheet=M5_SHEET):
    return sheet * winding_length(turns, outer, width, spacing) / width


def outer_for(inductance, turns, width, spacing):
    """Outer diameter at which equation 13 gives the inductance, um."""
    low = 2 * (turns * width + (turns - 1) * spacing) + 1e-6
    high = 5000.0
    for _ in range(100):
        middle = 0.5 * (low + high)
        if mohan_inductance(turns, middle, width, spacing) < inductance:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def plate_capacitance(caps):
    return caps["cps"] + caps["cbs"]


def candidates(inductance=L_PRIMARY, spacing=SPACING):
    """Every winding of the search grid at the inductance that meets the
    loss and hollowness bounds, least plate capacitance first."""
    omega_l = 2 * math.pi * FREQUENCY * inductance
    rows = []
    for turns in SEARCH_TURNS:
        for width in SEARCH_WIDTHS:
            outer = outer_for(inductance, turns, width, spacing)
            hollow = inner_diameter(turns, outer, width, spacing) / outer
            dc_q = omega_l / dc_resistance(turns, outer, width, spacing)
            if dc_q < MIN_DC_Q or hollow < MIN_HOLLOW:
                continue
            caps = capacitances(turns, outer, width, spacing)
            rows.append({"turns": turns, "width": width, "outer": outer,
                         "hollow": hollow, "dc_q": dc_q,
                         "plates": plate_capacitance(caps)})
    return sorted(rows, key=lambda row: row["plates"])


def stray_coupling(size=OUTER, pitch=PITCH):
    ratio = (size / pitch) / (SIZE_REFERENCE / PITCH_REFERENCE)
    return K_STRAY_REFERENCE * ratio**3


def pitch_for(k_stray, size=OUTER):
    """Coil centre spacing that gives the stray coupling, um."""
    ratio = (K_STRAY_REFERENCE / k_stray) ** (1 / 3)
    return size * PITCH_REFERENCE / SIZE_REFERENCE * ratio


def series(first, second):
    return first * second / (first + second)


def primary_capacitance(cpp, cbp, cps, css, cbs):
    """Equation 14, capacitance across the primary with the secondary open."""
    return cpp + cbp / 8 + series(cps / 4, css + cbs / 8)


def half_inductance(inductance, k_halves=K_HALVES):
    """Each half of a centre-tapped winding, L = 2 Lh (1 + kh)."""
    return inductance / (2 * (1 + k_halves))


def stray_half_coupling(k_stray=None, k_halves=K_HALVES):
    """Coupling of each of the four half pairs that sums to k_stray."""
    if k_stray is None:
        k_stray = stray_coupling()
    return k_stray * (1 + k_halves) / 2


def elements():
    caps = capacitances()
    return {
        "lp":   half_inductance(L_PRIMARY),
        "ls":   half_inductance(L_SECONDARY),
        "rp":   series_resistance(L_PRIMARY, Q_PRIMARY) / 2,
        "rs":   series_resistance(L_SECONDARY, Q_SECONDARY) / 2,
        "kh":   K_HALVES,
        "kd":   K_WINDINGS,
        "kx":   K_WINDINGS * K_HALVES,
        "ks":   stray_half_coupling(),
        "cpp":  caps["cpp"],
        "css":  caps["css"],
        "cps_end": caps["cps"] * OVERLAP_END_SHARE,
        "cbp4": caps["cbp"] / 4,
        "cbp2": caps["cbp"] / 2,
        "cbs4": caps["cbs"] / 4,
        "cbs2": caps["cbs"] / 2,
    }


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def winding_rows(name, a, b, centre, inductance, resistance, tag):
    """Two coupled halves of one winding, each with half the series loss."""
    a_inner, b_inner = f"{a}_r", f"{b}_r"
    return [(f"R{name}1{tag}", a, a_inner, resistance),
            (f"L{name}1{tag}", a_inner, centre, inductance),
            (f"L{name}2{tag}", centre, b_inner, inductance),
            (f"R{name}2{tag}", b_inner, b, resistance)]


def transformer_lines(values, p1, p2, pc, s1, s2, sc, sub, tag=""):
    """One transformer, flat, with element names carrying the tag."""
    v = values
    rows = [
        ("* windings, dots at the first node of each inductor",),
        *winding_rows("p", p1, p2, pc, v["lp"], v["rp"], tag),
        *winding_rows("s", s1, s2, sc, v["ls"], v["rs"], tag),
        ("* couplings",),
        (f"Kp{tag}", f"Lp1{tag}", f"Lp2{tag}", v["kh"]),
        (f"Ks{tag}", f"Ls1{tag}", f"Ls2{tag}", v["kh"]),
        (f"Kd1{tag}", f"Lp1{tag}", f"Ls1{tag}", v["kd"]),
        (f"Kd2{tag}", f"Lp2{tag}", f"Ls2{tag}", v["kd"]),
        (f"Kx1{tag}", f"Lp1{tag}", f"Ls2{tag}", v["kx"]),
        (f"Kx2{tag}", f"Lp2{tag}", f"Ls1{tag}", v["kx"]),
        ("* winding capacitances",),
        (f"Cpp{tag}", p1, p2, v["cpp"]),
        (f"Css{tag}", s1, s2, v["css"]),
        (f"Cps1{tag}", p1, s1, v["cps_end"]),
        (f"Cps2{tag}", p2, s2, v["cps_end"]),
        (f"Cbp1{tag}", p1, sub, v["cbp4"]),
        (f"Cbpc{tag}", pc, sub, v["cbp2"]),
        (f"Cbp2{tag}", p2, sub, v["cbp4"]),
        (f"Cbs1{tag}", s1, sub, v["cbs4"]),
        (f"Cbsc{tag}", sc, sub, v["cbs2"]),
        (f"Cbs2{tag}", s2, sub, v["cbs4"]),
    ]
    return [format_row(row) for row in rows]


def format_row(row):
    if len(row) == 1:
        return row[0]
    name, first, second, value = row
    if name.startswith("C"):
        text = f"{{{value:.6g}*cscale}}"
    else:
        text = f"{value:.6g}"
    return f"{name:<8} {first:<8} {second:<8} {text}"


def render():
    values = elements()
    caps = capacitances()
    lines = [
        "* " + "=" * 78,
        "* xfmr.spice  transformer models generated by scripts/xfmr_model.py",
        "* " + "=" * 78,
        "",
        "* Generated file: edit scripts/xfmr_model.py and rerun it.",
        f"* Lp = Ls = {L_PRIMARY * 1e9:g} nH, k = {K_WINDINGS:g}, "
        f"Qp = {Q_PRIMARY:g}, Qs = {Q_SECONDARY:g} at "
        f"{FREQUENCY / 1e9:g} GHz",
        f"* {TURNS} turns, {OUTER:g} um outer diameter, {WIDTH:g} um wide, "
        f"{SPACING:g} um spacing, met5 over met4",
        f"* I and Q coils {PITCH:g} um apart centre to centre, "
        f"k' = {stray_coupling():.4f} by the dipole estimate",
        f"* Capacitance across the primary, equation 14: "
        f"{primary_capacitance(**caps) * 1e15:.1f} fF",
        f"* Overlap at each end: {OVERLAP_END_SHARE:.3g} of C_ps, the energy of a linear "
        "voltage profile",
        "* Set cscale near zero to see the windings without capacitance.",
        "",
        "* " + "-" * 78,
        "* One transformer, dots at p1 and s1",
        "* " + "-" * 78,
        "",
        ".subckt xfmr p1 p2 pc s1 s2 sc sub cscale=1",
        *transformer_lines(values, "p1", "p2", "pc", "s1", "s2", "sc", "sub"),
        ".ends xfmr",
        "",
        "* " + "-" * 78,
        "* I and Q transformers with the stray coupling of their primaries",
        "* " + "-" * 78,
        "",
        "* K elements only couple inductors in one scope, so both transformers",
        "* are written out flat. Every I half couples to every Q half by ks.",
        ".subckt xfmr_pair ip in ipc is1 is2 isc qp qn qpc qs1 qs2 qsc sub "
        "cscale=1",
        *transformer_lines(values, "ip", "in", "ipc", "is1", "is2", "isc",
                           "sub", tag="i"),
        *transformer_lines(values, "qp", "qn", "qpc", "qs1", "qs2", "qsc",
                           "sub", tag="q"),
        "* stray coupling, dots at ip and qp",
    ]
    for index, (first, second) in enumerate(
            [("Lp1i", "Lp1q"), ("Lp1i", "Lp2q"),
             ("Lp2i", "Lp1q"), ("Lp2i", "Lp2q")], start=1):
        lines.append(format_row((f"Kstray{index}", first, second,
                                 values["ks"])))
    lines += [".ends xfmr_pair", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def summary():
    caps = capacitances()
    rows = [
        ("inner diameter, um", inner_diameter(TURNS, OUTER, WIDTH, SPACING)),
        ("winding length, um", winding_length(TURNS, OUTER, WIDTH, SPACING)),
        ("L by equation 13, nH",
         mohan_inductance(TURNS, OUTER, WIDTH, SPACING) * 1e9),
        ("primary DC Q", 2 * math.pi * FREQUENCY * L_PRIMARY
         / dc_resistance(TURNS, OUTER, WIDTH, SPACING)),
        ("coil pitch, um", PITCH),
        ("k' by dipole estimate", stray_coupling()),
        ("r_p, ohm", series_resistance(L_PRIMARY, Q_PRIMARY)),
        ("r_s, ohm", series_resistance(L_SECONDARY, Q_SECONDARY)),
        *((f"{name}, fF", value * 1e15) for name, value in caps.items()),
        ("Cp by equation 14, fF", primary_capacitance(**caps) * 1e15),
    ]
    text = [f"{name:<24} {value:10.4g}" for name, value in rows]
    text.append("")
    text.append("least plate capacitance at the inductance, C_ps + C_bs:")
    for row in candidates()[:4]:
        text.append(f"  {row['turns']} turns, {row['width']:4.1f} um, "
                    f"{row['outer']:6.1f} um outer, hollow {row['hollow']:.2f}, "
                    f"DC Q {row['dc_q']:5.2f}, {row['plates'] * 1e15:6.0f} fF")
    return "\n".join(text)


def geometry_errors():
    """Ways in which the drawn geometry departs from its own rules."""
    errors = []
    inductance = mohan_inductance(TURNS, OUTER, WIDTH, SPACING)
    if abs(inductance / L_PRIMARY - 1) > 0.005:
        errors.append(f"equation 13 gives {inductance * 1e9:.3f} nH, "
                      f"not {L_PRIMARY * 1e9:g} nH")
    best = candidates()[0]
    if (best["turns"], best["width"]) != (TURNS, WIDTH):
        errors.append(f"the search picks {best['turns']} turns of "
                      f"{best['width']:g} um, not {TURNS} of {WIDTH:g} um")
    if stray_coupling() > K_STRAY_REFERENCE * 1.0001:
        errors.append(f"k' is {stray_coupling():.5f}, over "
                      f"{K_STRAY_REFERENCE:g}, at {PITCH:g} um")
    return errors


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the transformer model netlist.")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    parser.add_argument("--check", action="store_true",
                        help="fail if the output differs from a fresh render")
    args = parser.parse_args(argv)

    text = render()
    errors = geometry_errors()
    for error in errors:
        print(f"xfmr_model.py: {error}", file=sys.stderr)
    if errors:
        return 1
    if args.check:
        if not args.output.exists() or args.output.read_text() != text:
            print(f"{args.output} is out of date", file=sys.stderr)
            return 1
    else:
        args.output.parent.mkdir(parents=True, exist_ok=True)
        args.output.write_text(text)
    print(summary())
    return 0


if __name__ == "__main__":
    sys.exit(main())
