# SPDX-License-Identifier: Apache-2.0
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import ring  # noqa: E402


def levels(text):
    return {node: float(value) for node, value in re.findall(r"v\(([\w.]+)\)=([\d.]+)", text)}


def test_kick_runs_from_outb_into_out():
    line = ring.start(0.7).splitlines()[0]
    assert re.match(r"Ikick outb out pwl\(0 0 10p 0 20p 0\.0002 40p 0\.0002 50p 0\)$", line)


def test_whole_deck_names_carry_the_prefix():
    text = ring.start(0.7, "xpll.", ("xdiv2", "xdiv69", "xvcwin"))
    assert text.startswith("Ikick xpll.outb xpll.out ")
    found = levels(text)
    assert found["xpll.xdiv2.state"] == pytest.approx(0.014)
    assert found["xpll.xdiv2.a"] == pytest.approx(0.686)
    assert found["xpll.ck2"] == pytest.approx(0.014)
    assert found["xpll.ck2b"] == pytest.approx(0.686)
    assert found["xpll.xvcwin.hq"] == pytest.approx(0.686)
    assert found["xpll.xvcwin.lq"] == pytest.approx(0.014)
    assert len(found) == 3 + 2 + 6 + 4


def test_every_level_sits_inside_the_rails():
    for vdd in (0.665, 0.735):
        for value in levels(ring.start(vdd, "", tuple(ring.LEGAL))).values():
            assert 0 < value < vdd


def test_div2_outputs_follow_its_state():
    found = levels(ring.states(0.7))
    assert found["xdiv2.state"] < 0.35 and found["ck2"] < 0.35 and found["ck2b"] > 0.35


def test_every_node_gets_a_dc_path():
    assert re.search(r"(?m)^\.options rshunt=1e\+?10$", ring.start(0.7))


def test_unknown_block_fails():
    with pytest.raises(ValueError):
        ring.states(0.7, "", ("xnokit",))


def test_no_node_is_held_near_mid_supply():
    for value in levels(ring.start(0.7, "xpll.", tuple(ring.LEGAL))).values():
        assert abs(value - 0.35) > 0.3
