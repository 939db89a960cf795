import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import deck  # noqa: E402
import iin  # noqa: E402

POINTS = (0.5, 1.0, 1.6)


# --- iin: worst pin and slope ----------------------------------------------------------------


def test_summarize_picks_worst_pin_and_point():
    iin_pa, slope = iin.summarize(POINTS, {"inp": [-3.0, 1.0, 2.0], "inn": [10.0, -40.0, 5.0]})
    assert iin_pa == pytest.approx(40.0)
    # inn from 0.5 to 1.0 V: (-40 - 10) / 0.5 = -100 pA/V, larger than (5 - -40) / 0.6 = 75
    assert slope == pytest.approx(100.0)


def test_summarize_same_answer_with_pins_swapped():
    a = iin.summarize(POINTS, {"inp": [-3.0, 1.0, 2.0], "inn": [10.0, -40.0, 5.0]})
    b = iin.summarize(POINTS, {"inp": [10.0, -40.0, 5.0], "inn": [-3.0, 1.0, 2.0]})
    assert a == b


def test_summarize_slope_uses_the_points_spacing():
    # 20 pA over 0.5 V (0.5 -> 1.0) is 40 pA/V; 20 pA over 0.6 V is 33.3 pA/V: the first is worse
    _, slope = iin.summarize(POINTS, {"inp": [0.0, 20.0, 40.0], "inn": [0.0, 0.0, 0.0]})
    assert slope == pytest.approx(40.0)


def test_summarize_refuses_a_missing_point():
    with pytest.raises(ValueError):
        iin.summarize(POINTS, {"inp": [1.0, float("nan"), 2.0], "inn": [0.0, 0.0, 0.0]})


# --- trim: code_delta only at a resolved minimum (R20) -----------------------------------------


def test_worse_pin_takes_the_larger_abs_current():
    assert iin.worse_pin({7: (-3.0, 1.0), 8: (0.5, -2.5)}) == {7: 3.0, 8: 2.5}


def test_trim_delta_committed_code_is_a_resolved_minimum():
    assert iin.trim_delta({7: 1.5, 8: 1.2, 9: 1.4}, 8) == 0


@pytest.mark.parametrize("figure", [
    {7: 1.5, 8: 1.2, 9: 1.25},   # code 9 only 0.05 pA above: not resolved
    {7: 1.25, 8: 1.2, 9: 1.5},   # the same, the other side
    {7: 1.0, 8: 1.2, 9: 1.4},    # rising: the minimum lies below c
    {7: 1.4, 8: 1.2, 9: 1.0},    # falling: the minimum lies above c
    {7: 1.2, 8: 1.2, 9: 1.2},    # flat
])
def test_trim_delta_refuses_no_resolved_minimum(figure):
    assert iin.trim_delta(figure, 8) is None


def test_trim_delta_uses_the_resolution_given():
    assert iin.trim_delta({7: 1.5, 8: 1.2, 9: 1.25}, 8, resolution=0.01) == 0
    assert iin.trim_delta({7: 1.5, 8: 1.2, 9: 1.5}, 8, resolution=0.5) is None


def test_trim_delta_refuses_an_edge_or_a_missing_neighbour():
    assert iin.trim_delta({7: 2.0, 8: 1.0}, 8) is None
    assert iin.trim_delta({0: 1.0, 1: 2.0}, 0) is None
    assert iin.trim_delta({14: 2.0, 15: 1.0}, 15) is None


@pytest.mark.parametrize("figure, delta", [
    ({7: 1.0, 8: 1.2, 9: 1.4}, 1),      # rising: code 7 reads least
    ({7: 1.4, 8: 1.2, 9: 1.0}, -1),     # falling: code 9 reads least
    ({7: 1.18, 8: 1.2, 9: 1.5}, 1),     # code 7 lower by less than the resolution: still measured
    ({7: 1.0, 8: 1.2, 9: 1.0}, 1),      # a tie between the neighbours: either is one code away
])
def test_least_code_delta_is_the_held_code_minus_the_least(figure, delta):
    assert iin.least_code_delta(figure, 8) == delta


@pytest.mark.parametrize("figure", [
    {7: 1.25, 8: 1.2, 9: 1.5},   # c least, unresolved: no figure
    {7: 1.2, 8: 1.2, 9: 1.3},    # c tied for least: no figure
    {7: 1.2, 8: 1.2, 9: 1.2},    # flat
    {7: 1.0, 9: 1.2},            # c not run
])
def test_least_code_delta_gives_none_when_the_held_code_reads_least(figure):
    assert iin.least_code_delta(figure, 8) is None


# --- deck: the project's includes are read in, $ROOT replaced ---------------------------------


def test_inline_reads_project_includes(tmp_path):
    (tmp_path / "inner.spice").write_text("r1 a b 1k\n.param p=$ROOT\n")
    (tmp_path / "top.sp").write_text("title\n.include inner.spice\n.include /opt/nokit/models.lib\n")
    text = deck.inline(tmp_path / "top.sp")
    assert "r1 a b 1k" in text
    assert f".param p={deck.ROOT}" in text
    assert ".include /opt/nokit/models.lib" in text   # not a project file: kept as it is


def test_run_all_fails_on_a_broken_deck(tmp_path):
    bad = tmp_path / "run.sp"
    bad.write_text("broken\nv1 a 0 1\nr1 a 0 nosuchvalue\n.control\nop\n.endc\n.end\n")
    with pytest.raises(RuntimeError):
        deck.run_all([bad])


# --- the leaf schematics are drawn with wires, each device its own -------------------------------


@pytest.mark.parametrize("block", ["chop_in", "pair", "fold", "stage2", "clkdrv", "ampgen", "bias", "lshift"])
def test_leaf_schematic_has_wires_and_no_multiplier(block):
    text = (ROOT / "blocks" / block / f"{block}.sch").read_text()
    devices = re.findall(r"(?m)^C \{sg13g2_pr/[^}]*\}.*$", text)
    wires = re.findall(r"(?m)^N ", text)
    assert devices, f"{block}: no kit devices"
    assert len(wires) >= len(devices) // 2, f"{block}: {len(wires)} wires for {len(devices)} devices"
    assert all(" m=1 " in d or d.rstrip().endswith("m=1}") for d in devices), f"{block}: a device with m > 1"
    assert "schgen" not in text
