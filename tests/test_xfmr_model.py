# ==============================================================================
# test_xfmr_model.py  transformer model equations and generated netlist
# ==============================================================================

import importlib.util
import math
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "xfmr_model.py"

spec = importlib.util.spec_from_file_location("xfmr_model", SCRIPT)
xfmr = importlib.util.module_from_spec(spec)
spec.loader.exec_module(xfmr)


# ------------------------------------------------------------------------------
# Series resistance and inductance
# ------------------------------------------------------------------------------

def test_series_resistance_from_q():
    assert xfmr.series_resistance(10e-9, 8) == pytest.approx(19.242, abs=1e-3)
    assert xfmr.series_resistance(10e-9, 4) == pytest.approx(38.485, abs=1e-3)
    assert xfmr.series_resistance(12e-9, 8) == pytest.approx(23.091, abs=1e-3)


def test_mohan_inductance():
    # 5 turns, 380 um outer, 16 um wide, 2 um spacing: inner 204 um,
    # average 292 um, fill ratio 176/584
    expected = 2.25 * 4e-7 * math.pi * 25 * 292e-6 / (1 + 3.55 * 176 / 584)
    assert xfmr.inner_diameter(5, 380, 16, 2) == pytest.approx(204)
    assert xfmr.mohan_inductance(5, 380, 16, 2) == pytest.approx(expected)
    assert expected == pytest.approx(9.97e-9, rel=1e-3)


def test_mohan_inductance_chosen_winding():
    # 6 turns, 335.4 um outer, 12 um wide, 2 um spacing: inner 171.4 um,
    # average 253.4 um, fill ratio 164/506.8
    expected = 2.25 * 4e-7 * math.pi * 36 * 253.4e-6 / (1 + 3.55 * 164 / 506.8)
    assert xfmr.inner_diameter(6, 335.4, 12, 2) == pytest.approx(171.4)
    assert xfmr.mohan_inductance(6, 335.4, 12, 2) == pytest.approx(expected)
    assert expected == pytest.approx(12.0e-9, rel=2e-3)


def test_drawn_geometry_gives_plan_inductance():
    assert xfmr.L_PRIMARY == pytest.approx(12e-9)
    inductance = xfmr.mohan_inductance(xfmr.TURNS, xfmr.OUTER,
                                       xfmr.WIDTH, xfmr.SPACING)
    assert inductance == pytest.approx(xfmr.L_PRIMARY, rel=0.005)


def test_outer_diameter_solves_equation_13():
    outer = xfmr.outer_for(12e-9, 5, 12, 2)
    assert outer == pytest.approx(372.4, abs=0.1)
    assert xfmr.mohan_inductance(5, outer, 12, 2) == pytest.approx(12e-9, rel=1e-9)


def test_half_windings_sum_to_whole():
    half = xfmr.half_inductance(10e-9, 0.6)
    assert half == pytest.approx(3.125e-9)
    assert 2 * half * (1 + 0.6) == pytest.approx(10e-9)


def test_stray_coupling_split():
    half = xfmr.half_inductance(12e-9)
    mutual = 4 * xfmr.stray_half_coupling(0.002) * half
    assert mutual / 12e-9 == pytest.approx(0.002)


# ------------------------------------------------------------------------------
# Stray coupling and the coil pitch
# ------------------------------------------------------------------------------

def test_stray_coupling_reference_and_cube():
    assert xfmr.stray_coupling(380, 500) == pytest.approx(0.002)
    # twice the size at the same pitch is eight times the coupling
    assert xfmr.stray_coupling(760, 500) == pytest.approx(0.016)
    assert xfmr.stray_coupling(380, 1000) == pytest.approx(0.00025)
    # the review's 418 um coil at 500 um
    assert xfmr.stray_coupling(418, 500) == pytest.approx(0.00266, abs=1e-5)


def test_pitch_holds_stray_coupling():
    assert xfmr.pitch_for(0.002, 380) == pytest.approx(500)
    assert xfmr.pitch_for(0.002, 335.4) == pytest.approx(441.3, abs=0.1)
    assert xfmr.pitch_for(0.00025, 380) == pytest.approx(1000)
    assert xfmr.PITCH >= xfmr.pitch_for(0.002, xfmr.OUTER)
    assert xfmr.stray_coupling() == pytest.approx(0.00199, abs=1e-5)


# ------------------------------------------------------------------------------
# Winding search
# ------------------------------------------------------------------------------

def test_dc_resistance():
    # 29 mohm/sq over 5038 um of a 12 um track
    length = xfmr.winding_length(6, 335.4, 12, 2)
    assert length == pytest.approx(5038, abs=1)
    assert xfmr.dc_resistance(6, 335.4, 12, 2) == pytest.approx(0.029 * length / 12)


def test_search_picks_drawn_winding():
    best = xfmr.candidates()[0]
    assert (best["turns"], best["width"]) == (xfmr.TURNS, xfmr.WIDTH)
    assert best["outer"] == pytest.approx(xfmr.OUTER, abs=0.1)
    assert best["plates"] == pytest.approx(5.009e-12, rel=1e-3)


def test_search_respects_bounds():
    rows = xfmr.candidates()
    assert rows
    assert all(row["dc_q"] >= xfmr.MIN_DC_Q for row in rows)
    assert all(row["hollow"] >= xfmr.MIN_HOLLOW for row in rows)
    # an 11.5 um track leaves a DC Q under 15 at every turn count
    assert all(row["width"] >= 12 for row in rows)


# ------------------------------------------------------------------------------
# Capacitances
# ------------------------------------------------------------------------------

def test_winding_length():
    # centre-line diameters 364, 328, 292, 256, 220 um
    perimeter = 8 * math.tan(math.pi / 8)
    assert xfmr.winding_length(5, 380, 16, 2) == pytest.approx(
        perimeter * 1460)
    assert xfmr.facing_length(5, 380, 16, 2) == pytest.approx(
        perimeter * (346 + 310 + 274 + 238))


def test_capacitances_from_geometry():
    caps = xfmr.capacitances(5, 380, 16, 2)
    length = 8 * math.tan(math.pi / 8) * 1460
    facing = 8 * math.tan(math.pi / 8) * 1168
    assert caps["cps"] == pytest.approx(68.33e-18 * length * 16)
    assert caps["cbp"] == pytest.approx(38.85e-18 * 2 * length)
    assert caps["cbs"] == pytest.approx(
        (8.42 * length * 16 + 36.68 * 2 * length) * 1e-18)
    assert caps["cpp"] == pytest.approx(155 / 2.5 * facing * 1e-18 / 25)
    assert caps["css"] == pytest.approx(94 / 2.57 * facing * 1e-18 / 25)


def test_equation_14():
    assert xfmr.primary_capacitance(10, 80, 400, 5, 40) == pytest.approx(
        10 + 10 + 100 * 10 / 110)


def test_primary_capacitance_near_budget():
    total = xfmr.primary_capacitance(**xfmr.capacitances())
    assert 100e-15 < total < 200e-15


def test_chosen_winding_capacitances():
    caps = xfmr.capacitances()
    assert caps["cps"] == pytest.approx(4.131e-12, rel=1e-3)
    assert caps["cbs"] == pytest.approx(0.8787e-12, rel=1e-3)
    assert caps["cbp"] == pytest.approx(0.3915e-12, rel=1e-3)


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def test_netlist_in_tree_is_current():
    assert xfmr.OUTPUT.read_text() == xfmr.render()


def test_netlist_subcircuits():
    lines = xfmr.render().splitlines()
    assert ".subckt xfmr p1 p2 pc s1 s2 sc sub cscale=1" in lines
    assert (".subckt xfmr_pair ip in ipc is1 is2 isc qp qn qpc qs1 qs2 qsc "
            "sub cscale=1") in lines
    strays = [line for line in lines if line.startswith("Kstray")]
    assert len(strays) == 4
    assert "442 um apart centre to centre" in "\n".join(lines)


def test_netlist_half_inductance():
    # 12 nH over 2 (1 + 0.6)
    lines = xfmr.render().splitlines()
    row = next(line for line in lines if line.startswith("Lp1 "))
    assert float(row.split()[-1]) == pytest.approx(3.75e-9)
