# ==============================================================================
# test_start_noise.py  seeded start-up noise and its generated netlist
# ==============================================================================

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import start_noise  # noqa: E402


def test_sigma_gives_density():
    samples = start_noise.draws(7, density=6e-12, spacing=10e-12, span=2e-6)
    expected = 6e-12 / math.sqrt(2 * 10e-12)
    assert len(samples) == 200000
    assert np.std(samples) == pytest.approx(expected, rel=0.01)
    assert abs(np.mean(samples)) < 0.01 * expected


def test_seeds_are_fixed_and_distinct():
    assert np.array_equal(start_noise.draws(1), start_noise.draws(1))
    assert not np.allclose(start_noise.draws(1), start_noise.draws(2))


def test_source_ends_at_zero_after_span():
    text = start_noise.source("inoise", "p", "n", [1e-6, -2e-6], spacing=10e-12)
    times = re.findall(r"\{t_start ([+-]) (\d+)p\}", text)
    offsets = [int(value) * (1 if sign == "+" else -1) for sign, value in times]
    assert offsets == [-10, 0, 10, 20]
    assert text.rstrip().endswith("{t_start + 20p} 0\n+ )")
    assert "1.00000u" in text and "-2.00000u" in text


def test_committed_netlist_is_current():
    committed = (ROOT / "benches" / "start_noise.spice").read_text()
    assert committed == start_noise.subcircuit()
