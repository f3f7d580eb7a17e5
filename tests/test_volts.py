# ==============================================================================
# test_volts.py  device-voltage reader on small netlists
# ==============================================================================

import subprocess

import numpy as np
import pytest

from benches import volts

CASE = "tests/cases/volts_core.spice"


@pytest.fixture
def devices(monkeypatch):
    monkeypatch.setattr(volts, "CELL_LIBRARY", CASE)
    monkeypatch.setattr(volts, "SOURCES", [])
    return volts.core_devices(CASE)


def test_flat_nets_follow_the_ports(devices):
    found = {name: (polarity, nets) for name, polarity, _, nets in devices}
    assert sorted(found) == ["xdut.xcore.xgm.xa", "xdut.xcore.xgm.xb", "xdut.xcore.xld.xp"]
    assert found["xdut.xcore.xgm.xa"] == ("n", ["xdut.ip", "xdut.in", "xdut.xcore.tail", "0"])
    assert found["xdut.xcore.xld.xp"] == ("p", ["xdut.ip", "xdut.xcore.bias", "vdd", "vdd"])


def test_peaks_of_known_waves(devices):
    time = np.linspace(0, 1, 101)
    waves = {
        "v(xdut.ip)":        1.8 + 0.5 * np.sin(2 * np.pi * time),
        "v(xdut.in)":        1.8 - 0.5 * np.sin(2 * np.pi * time),
        "v(xdut.xcore.tail)": np.full_like(time, 0.6),
        "v(xdut.xcore.bias)": np.full_like(time, 1.0),
        "v(vdd)":            np.full_like(time, 1.8),
    }
    peaks = dict(zip((name for name, *_ in devices), volts.peaks(devices, waves)))
    vds, vgs, vgd, forward_drain, forward_source = peaks["xdut.xcore.xgm.xa"]
    assert vds == pytest.approx(1.7, abs=1e-3)
    assert vgs == pytest.approx(1.7, abs=1e-3)
    assert vgd == pytest.approx(1.0, abs=1e-3)
    assert forward_drain < 0 and forward_source < 0

    # pfet drain on ip: its drain junction conducts when ip rises above vdd
    assert peaks["xdut.xcore.xld.xp"][3] == pytest.approx(0.5, abs=1e-3)


def test_missing_node_fails(devices):
    with pytest.raises(ValueError, match="saved no"):
        volts.peaks(devices, {"v(xdut.ip)": np.zeros(3)})


def test_binary_raw_of_ngspice(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text("divider with a bracketed node\n"
                    ".subckt half a b\nr1 a n[1] 1k\nr2 n[1] b 1k\n.ends\n"
                    "v1 in 0 pwl(0 0 1n 2)\nx1 in 0 half\n"
                    ".control\nset filetype=binary\nsave in x1.n[1]\n"
                    "tran 0.1n 1n\nwrite divider.raw\n.endc\n.end\n")
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    waves = volts.read_raw(tmp_path / "divider.raw")
    assert np.allclose(waves["v(x1.n[1])"], waves["v(in)"] / 2)
    assert waves["v(in)"].max() == pytest.approx(2.0)
