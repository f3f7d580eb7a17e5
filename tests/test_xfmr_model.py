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


def test_mohan_inductance():
    # 5 turns, 380 um outer, 16 um wide, 2 um spacing: inner 204 um,
    # average 292 um, fill ratio 176/584
    expected = 2.25 * 4e-7 * math.pi * 25 * 292e-6 / (1 + 3.55 * 176 / 584)
    assert xfmr.inner_diameter(5, 380, 16, 2) == pytest.approx(204)
    assert xfmr.mohan_inductance(5, 380, 16, 2) == pytest.approx(expected)
    assert expected == pytest.approx(9.97e-9, rel=1e-3)


def test_drawn_geometry_gives_plan_inductance():
    inductance = xfmr.mohan_inductance(xfmr.TURNS, xfmr.OUTER,
                                       xfmr.WIDTH, xfmr.SPACING)
    assert inductance == pytest.approx(xfmr.L_PRIMARY, rel=0.02)


def test_half_windings_sum_to_whole():
    half = xfmr.half_inductance(10e-9, 0.6)
    assert half == pytest.approx(3.125e-9)
    assert 2 * half * (1 + 0.6) == pytest.approx(10e-9)


def test_stray_coupling_split():
    half = xfmr.half_inductance(10e-9)
    mutual = 4 * xfmr.stray_half_coupling() * half
    assert mutual / 10e-9 == pytest.approx(xfmr.K_STRAY)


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
