import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import record  # noqa: E402

# tests/cases/iin_mc_log.txt, seeds 1..4
INP = [12.5, -7.5, 2.5, 32.5]
INN = [-20.0, -26.0, -14.0, -32.0]
# inp: mean 10, squares of the deviations 6.25 + 306.25 + 56.25 + 506.25 = 875, sigma = sqrt(875 / 3)
SIGMA_INP = 17.078251276599330
# inn: mean -23, squares 9 + 9 + 81 + 81 = 180, sigma = sqrt(180 / 3) = sqrt(60)
SIGMA_INN = 7.745966692414834


# --- statistics ---------------------------------------------------------------------------------


def test_spread_3sigma_by_hand():
    mean, sigma, low, high = record.spread_3sigma(INP)
    assert mean == pytest.approx(10.0, rel=1e-12)
    assert sigma == pytest.approx(SIGMA_INP, rel=1e-12)     # n would give sqrt(875 / 4) = 14.79
    assert low == pytest.approx(10.0 - 3 * SIGMA_INP, rel=1e-12)    # -41.2348
    assert high == pytest.approx(10.0 + 3 * SIGMA_INP, rel=1e-12)   # 61.2348


def test_spread_3sigma_negative_mean_keeps_sign():
    mean, sigma, low, high = record.spread_3sigma(INN)
    assert mean == pytest.approx(-23.0, rel=1e-12)
    assert sigma == pytest.approx(SIGMA_INN, rel=1e-12)
    assert low == pytest.approx(-46.237900077244504, rel=1e-12)
    assert high == pytest.approx(0.237900077244504, rel=1e-9)


def test_spread_3sigma_refuses_one_value():
    with pytest.raises(ValueError):
        record.spread_3sigma([1.0])


# --- reading the log ----------------------------------------------------------------------------


def test_samples_read_from_log():
    command, found = record.iin_mc_samples((CASES / "iin_mc_log.txt").read_text())
    assert command == "signoff sim signoff/gwalen.toml iin_mc --corner tt --samples 4"
    assert sorted(found) == [1, 2, 3, 4]
    assert [found[s]["iinp_pa"] for s in sorted(found)] == INP
    assert [found[s]["iinn_pa"] for s in sorted(found)] == INN


def test_record_source_follows_the_command():
    assert "schematic netlists (signoff sim --schematic" in record.source_of("iin-mechanism", "command: signoff sim x --schematic")
    assert "extracted from its layout" in record.source_of("trim-sweep", "trim_sweep tt: i_code_00_inp_pa=1")
    assert "leaf blocks' schematic" in record.source_of("blocks", "lshift_blk tt: x=1")


def test_record_written(tmp_path):
    out = tmp_path / "iin_mc.md"
    record.main("iin-mc", CASES / "iin_mc_log.txt", out)
    text = out.read_text()
    # the case's command has no --schematic: the drawn core was extracted
    assert "with the input core (front) extracted from its layout" in text
    assert "Command: `signoff sim signoff/gwalen.toml iin_mc --corner tt --samples 4`" in text
    assert "| 2 | -7.500 | -26.000 |" in text
    assert "| I(inp) | 10.00 | 17.08 | -41.23 | 61.23 | -100 .. 100 |" in text
    assert "| I(inn) | -23.00 | 7.75 | -46.24 | 0.24 | -100 .. 100 |" in text
    assert text.count("row iin_mismatch_") == 4   # quoted once above the log, once in it


def fails(log, out, reason):
    with pytest.raises(SystemExit) as e:
        record.main("iin-mc", log, out)
    assert reason in str(e.value.code)
    assert not out.exists()


@pytest.mark.parametrize("case, reason", [
    ("iin_mc_missing.txt", "holds 3 samples, and 4 were asked for"),
    ("iin_mc_garbled.txt", "sample 2 printed 'iinp_pa = -7.5.00'"),
    ("iin_mc_nofigure.txt", "sample 3 printed 'mc: no figure:"),
])
def test_record_refuses_case(case, reason, tmp_path):
    fails(CASES / case, tmp_path / "iin_mc.md", reason)


@pytest.mark.parametrize("old, new, reason", [
    ("tt_sample_4: iinn_pa = -32.000\n", "", "sample 4 printed no iinn_pa"),
    ("tt_sample_4: iinn_pa = -32.000\n", "tt_sample_4: iinp_pa = 32.500\n", "sample 4 printed iinp_pa twice"),
    ("iinp_pa = 2.500", "iinp_pa = nan", "sample 3 printed 'iinp_pa = nan'"),
    ("iinp_pa = 2.500", "iinp_pa = ", "sample 3 printed 'iinp_pa ='"),
    ("iinp_pa = 2.500", "iinp_pa = 2.500 pA", "sample 3 printed 'iinp_pa = 2.500 pA'"),
    ("--samples 4", "--samples 5", "holds 4 samples, and 5 were asked for"),
    ("command: ", "", "lacks the line 'command: ... --samples N'"),
    ("iinp_pa=-7.5..32.5", "iinp_pa=-7.5..32.6", "the samples here span -7.5..32.5"),
    ("iin_mc tt mismatch", "iin_mc tt", "lacks signoff's line"),
    ("row iin_mismatch_inn", "iin_mismatch_inn", "1 of signoff's two lines"),
])
def test_record_refuses_edited_log(old, new, reason, tmp_path):
    text = (CASES / "iin_mc_log.txt").read_text()
    assert old in text
    log = tmp_path / "iin_mc.log"
    log.write_text(text.replace(old, new, 1))
    fails(log, tmp_path / "iin_mc.md", reason)


def test_record_command_exits_nonzero(tmp_path):
    out = tmp_path / "iin_mc.md"
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "record.py"), "iin-mc",
                           str(CASES / "iin_mc_nofigure.txt"), str(out)], capture_output=True, text=True)
    assert done.returncode != 0
    assert "no figure" in done.stderr
    assert not out.exists()


WAKEUP_RANGE_LOG = """command: signoff sim signoff/gwalen.toml wakeup_low --corner tt --at vcm=0.5 --at vout=0.3
command: signoff sim signoff/gwalen.toml wakeup_low_early --corner tt
command: signoff sim benches/crossings.toml wakeup_low --corner ff_hot_3v0
command: signoff sim signoff/gwalen.toml wakeup_low --corner tt --samples 2
range/wakeup_low/tt_a: out_final_v = 0.300420
range/wakeup_low/tt_a: t_ready_us = 119.801
range/wakeup_low/tt_a: ready_after_us = 15.001
range/wakeup_low/tt_a: t_settle_us = 104.800
range/wakeup_low/tt_a: t_wake_us = 104.800
early/wakeup_low_early/tt: t_settle_us = 115.200
early/wakeup_low_early/tt: wakeup: no figure: ready rose 0.1 us before the output settled
crossings/wakeup_low/ff_hot_3v0: t_settle_us = 164.800
mismatch/wakeup_low/tt_1: t_settle_us = 94.800
mismatch/wakeup_low/tt_1: t_wake_us = 94.800
mismatch/wakeup_low/tt_2: out_final_v = 0.310596
mismatch/wakeup_low/tt_2: wakeup: no figure: final output: 0.310596 is not within 0.003 of 0.3
mismatch/wakeup_low/tt_3: out_final_v = 0.300420
"""


def test_wakeup_range_lists_each_miss():
    body = "\n".join(record.wakeup_range_body(WAKEUP_RANGE_LOG))
    assert "| range | wakeup_low/tt_a | 0.3004 | 104.8 | 119.8 | 15.0 | 104.8 |" in body
    assert "- early wakeup_low_early/tt: wakeup: no figure: ready rose 0.1 us before the output settled" in body
    assert "- crossings wakeup_low/ff_hot_3v0: settled at 164.8 us, over 150 us" in body
    misses = body.split("Misses:")[1]
    assert "mismatch wakeup_low/tt_1:" not in misses
    assert "- mismatch wakeup_low/tt_2: wakeup: no figure: final output: 0.310596 is not within 0.003 of 0.3" in misses
    assert "tt_2: settled" not in misses
    assert "- mismatch wakeup_low/tt_3: no settling time and no message from the bench" in misses


def test_wakeup_range_refuses_a_missing_group():
    with pytest.raises(SystemExit):
        record.wakeup_range_body(WAKEUP_RANGE_LOG.replace("mismatch/", "other/"))
