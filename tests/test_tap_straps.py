# ==============================================================================
# test_tap_straps.py  every tap of the drawn leaves strapped in metal
# ==============================================================================

import importlib.util
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parents[1]
SCRIPT  = ROOT / "scripts" / "tap_straps.py"
LEAVES  = sorted(path.stem for path in (ROOT / "layout").glob("*.tcl"))
PLANTED = ROOT / "tests" / "cases" / "tune_pair_unstrapped.patch"

# A missing klayout module stops the whole file here, which pytest counts as
# an error, never as a skip.
spec = importlib.util.spec_from_file_location("tap_straps", SCRIPT)
tap_straps = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tap_straps)


def describe(islands):
    return "; ".join(f"{island['kind']}-tap at {tuple(round(v, 2) for v in island['box'])}: "
                     f"{island['loose']} of {island['contacts']} contacts loose"
                     for island in islands)


# ------------------------------------------------------------------------------
# Built leaves
# ------------------------------------------------------------------------------

def test_every_leaf_is_drawn():
    assert LEAVES, "layout/ holds no Magic script"


@pytest.mark.parametrize("cell", LEAVES)
def test_taps_reach_vss_in_metal(cell):
    gds = ROOT / "build" / "layout" / f"{cell}.gds"
    assert gds.exists(), f"{gds} is missing: run make layout first"
    islands = tap_straps.tap_islands(gds)
    assert islands, f"{cell} has no tap"
    loose = [island for island in islands if not island["strapped"]]
    assert not loose, f"{cell}: {describe(loose)}"


# ------------------------------------------------------------------------------
# Planted case: tune_pair without its vss straps
# ------------------------------------------------------------------------------

def test_unstrapped_tune_pair_is_caught(tmp_path):
    for tool in ("magic", "patch"):
        assert shutil.which(tool), f"{tool} is not installed"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must name the kit folder"
    magicrc = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    assert magicrc.exists(), f"{magicrc} is missing"

    (tmp_path / "layout").mkdir()
    shutil.copy(ROOT / "layout" / "tune_pair.tcl", tmp_path / "layout")
    subprocess.run(["patch", "-p1", "-i", str(PLANTED)], cwd=tmp_path, check=True,
                   capture_output=True)
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc),
                    str(tmp_path / "layout" / "tune_pair.tcl")],
                   cwd=tmp_path, stdin=subprocess.DEVNULL, capture_output=True, check=True)
    gds = tmp_path / "tune_pair.gds"
    assert gds.exists(), "Magic wrote no tune_pair.gds from the patched script"

    islands = tap_straps.tap_islands(gds)
    loose = [island for island in islands if not island["strapped"]]
    assert len(islands) == 8
    assert len(loose) == 7, describe(loose)
