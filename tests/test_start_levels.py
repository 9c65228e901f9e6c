# ==============================================================================
# test_start_levels.py   Level files and the decks that read them
# ==============================================================================
import re
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.append(str(ROOT / "benches"))
sys.path.append(str(ROOT / "benches" / "dev"))

import blocks  # noqa: E402
import start_levels  # noqa: E402


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_level_files_are_complete(corner):
    text, levels = start_levels.read_level_file(start_levels.LEVELS / f"{corner}.ic")
    assert text.startswith("* ====")
    assert f"--corner {corner}`" in text
    # vreg lies near 0.72 of the corner's supply, the integrator below it
    vdd = start_levels.CORNERS[corner]["vdd"]
    assert 0.68 * vdd < levels["vreg"] < 0.74 * vdd
    assert levels["xldo_reg.zc"] < levels["vreg"]
    # the ring state is logic levels of this vreg, p and n opposite
    for node, level in start_levels.RING_STATE.items():
        assert levels[node] == pytest.approx(level * levels["vreg"], abs=1e-4)
        assert levels[node[:-1] + "n"] == pytest.approx((1 - level) * levels["vreg"], abs=1e-4)


def test_level_files_name_the_current_cells():
    digests = start_levels.cell_digests()
    for corner in ("tt", "ss", "ff"):
        text = (start_levels.LEVELS / f"{corner}.ic").read_text()
        for cell, digest in digests.items():
            assert f"{cell} {digest}" in text, f"{corner}.ic is stale for {cell}"


def test_model_ring_decks_take_the_ring_rail_only():
    text, vreg = blocks.start_levels(SimpleNamespace(name="tt"))
    _, levels = start_levels.read_level_file(start_levels.LEVELS / "tt.ic")
    assert vreg == pytest.approx(levels["vreg"])
    assert ".ic v(x1.xldo_reg.zc)=" in text and ".ic v(x1.xring.s1p)=" in text
    assert "vdtc" not in text and "xldo_dtc" not in text


def test_model_ring_decks_need_a_level_file():
    with pytest.raises(blocks.BenchError):
        blocks.start_levels(SimpleNamespace(name="xx"))


def test_free_top_gates_the_select_pulse():
    text = start_levels.free_top()
    header = re.search(r"^\.subckt squedge_free (.*?)\n(?=[^+])", text, re.MULTILINE | re.DOTALL).group(1)
    ports = header.replace("\n+", " ").split()
    assert ports[-2:] == ["first", "kick"] and len(ports) == 37
    assert re.search(r"^xpulser vreg vss ref_dtc sel_pulse sel_n_pulse pulser$", text, re.MULTILINE)
    assert re.search(r"^xsel\s+sel\s+sel_pulse\s+first\s", text, re.MULTILINE)
    assert text.rstrip().endswith(".ends squedge_free")
