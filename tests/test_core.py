import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))

import core  # noqa: E402
import record  # noqa: E402

CHOP = (CASES / "chop_units.spice").read_text()


def line_of(text, name):
    return next(line for line in text.split("\n") if line.split()[:1] == [name])


def test_chop_subckt_found_and_missing(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt pair a b\n.ends\n" + CHOP)
    assert core.chop_subckt(netlist).startswith(".subckt chop_in")
    netlist.write_text(".subckt pair a b\n.ends\n")
    with pytest.raises(RuntimeError):
        core.chop_subckt(netlist)


def test_param_reads_micrometres_and_metres():
    assert core.param("X d g s b m w=1u l=0.45u", "l") == pytest.approx(0.45e-6)
    assert core.param("X a b c w=13e-6 l=13e-6", "w") == pytest.approx(13e-6)
    with pytest.raises(RuntimeError):
        core.param("X a b c w=1u", "l")


def test_moved_length_by_sigmas():
    text = core.moved(CHOP, "XM1a", "l", 5)
    assert core.param(line_of(text, "XM1a"), "l") == pytest.approx(0.45e-6 + 15e-9)
    # the other units keep theirs
    assert core.param(line_of(text, "XM1b"), "l") == pytest.approx(0.45e-6)
    assert core.param(line_of(text, "XM2a"), "l") == pytest.approx(0.45e-6)


def test_moved_threshold_is_a_gate_source_of_the_area_law():
    text = core.moved(CHOP, "XM1a", "vt", 2)
    source = next(line for line in text.split("\n") if line.startswith("vdvt_XM1a"))
    words = source.split()
    assert words[1:3] == ["ga", "ga_XM1a"]
    # 2 sigma of 4.5 mV um over sqrt(1 um x 0.45 um)
    assert float(words[3]) == pytest.approx(2 * 4.5e-3 / 0.45 ** 0.5, rel=1e-5)
    assert line_of(text, "XM1a").split()[2] == "ga_XM1a"


def test_moved_capacitor_area_by_one_percent_a_sigma():
    text = core.moved(CHOP, "XC1", "area", 3)
    line = line_of(text, "XC1")
    area = core.param(line, "w") * core.param(line, "l")
    assert area == pytest.approx(13e-6 * 13e-6 * 1.03, rel=1e-5)


def test_first_cut_merges_units_into_one_8um_switch():
    text = core.first_cut(CHOP)
    names = [line.split()[0] for line in text.split("\n") if line[:1] == "X"]
    assert names == ["XM1", "XM2", "XM5", "XC1", "XR2"]
    assert line_of(text, "XM1").split()[1:5] == ["g1", "ga", "ip", "cm"]
    assert core.param(line_of(text, "XM1"), "w") == pytest.approx(8e-6)


def test_mismatch_only_in_the_switches():
    text = core.mismatch_only(CHOP, core.SWITCHES)
    assert "mm_ok=0" not in line_of(text, "XM1a")
    assert "mm_ok=0" not in line_of(text, "XM2b")
    for name in ("XM5", "XC1", "XR2"):
        assert line_of(text, name).endswith("mm_ok=0")


FRONT = """.subckt front vdda vssa inp inn ca cb ga gb cm d1 d2 vbp vbpc chop_en chop_en_b
xchop inp inn g1 g2 ca cb ga gb vssa cm chop_en chop_en_b chop_in
xpair vdda g1 g2 d1 d2 vbp vbpc tail pair
.ends front"""


def test_levels_by_corner_and_an_unknown_corner():
    for corner in ("tt", "slow", "fast"):
        assert set(core.levels(corner)) == {"vamp", "vsg_bp", "vsg_bpc", "vfold"}
    # ampgen at code 8 gives the largest amplitude at slow and the least at fast
    assert core.levels("slow")["vamp"] > core.levels("tt")["vamp"] > core.levels("fast")["vamp"]
    with pytest.raises(RuntimeError):
        core.levels("ff")
    with pytest.raises(RuntimeError):
        core.levels("")


def test_rename_takes_a_named_ends_along():
    text = core.rename(FRONT, "front_v", "front")
    assert text.startswith(".subckt front_v ") and text.endswith(".ends front_v")
    assert core.rename(CHOP, "chop_v").startswith(".subckt chop_v ")


def test_variant_puts_the_chopper_text_under_front_v():
    text = core.variant(FRONT, CHOP)
    assert line_of(text, "xchop").split()[-1] == "chop_v"
    assert ".subckt front_v " in text and ".subckt chop_v " in text
    assert ".subckt front " not in text and ".subckt chop_in " not in text


def test_variant_moves_the_pairs_first_gate():
    text = core.variant(FRONT, CHOP, 1.5e-3)
    assert line_of(text, "vdvt_pair").split()[1:] == ["g1", "g1_vt", "0.0015"]
    assert line_of(text, "xpair").split()[2] == "g1_vt"
    with pytest.raises(RuntimeError):
        core.variant(FRONT.replace("chop_in", "chop_x"), CHOP)


@pytest.fixture
def signoff_env(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CHOP + "\n.subckt pair vdda g1 g2 d1 d2 vbp vbpc tail\n.ends pair\n" + FRONT + "\n")
    (tmp_path / "header.spice").write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.delenv("SIGNOFF_VDDD", raising=False)
    return tmp_path


def test_core_deck_takes_front_from_signoff(signoff_env):
    text = core.write(signoff_env / "core", None, core.levels("tt")).read_text()
    assert "netlist/front.spice" not in text and ".subckt" not in text
    assert line_of(text, "xfront").split()[-1] == "front"
    assert "set num_threads=1" in text
    assert ".param vamp=2.1343" in text and ".param vdd=3.3" in text and "vddd" not in text
    # no inner net of the core but the labelled g1, g2
    assert not re.search(r"xfront\.x", text, re.I)


def test_variant_deck_simulates_front_v(signoff_env):
    text = core.write(signoff_env / "nominal", CHOP, core.levels("tt")).read_text()
    assert line_of(text, "xfront").split()[-1] == "front_v"
    assert ".subckt front_v " in text and ".subckt chop_v " in text
    assert text.index(".subckt front_v ") < text.rindex(".end")

# --- the iin-mechanism record -------------------------------------------------------------------

MECH = ("core_mech tt: nominal_inp_pa=-1.5, nominal_inn_pa=1.0, "
        + ", ".join(f"s_{key}_inp_pa={k + 0.5}, s_{key}_inn_pa={-(k + 0.5)}" for k, key in enumerate(record.MOVES))
        + ", i_vamp170_inp_pa=-1.1, i_vamp170_inn_pa=0.5, i_vamp270_inp_pa=-1.9, i_vamp270_inn_pa=1.4")
MC = ("core_mc tt mismatch: cur_inp_pa=-1..1(sigma 4), cur_inn_pa=-1..1(sigma 4.5), sw_inp_pa=-1..1(sigma 3.9), "
      "sw_inn_pa=-1..1(sigma 3.8), first_inp_pa=-9..9(sigma 15.2), first_inn_pa=-9..9(sigma 15.1)")
COMMAND = "command: signoff sim signoff/gwalen.toml core_mc --corner tt --samples 30"


def test_mechanism_record_tables():
    body = "\n".join(record.iin_mechanism_body("\n".join([MECH, COMMAND, MC])))
    assert "| channel length of one switch unit on inp (kit: 3 nm) | 0.500 | -0.500 |" in body
    assert re.search(r"\| first cut's switches .* \| 15\.20 \| 15\.10 \|", body)
    assert "| as designed (four 1 um units a switch) | 4.00 | 4.50 |" in body
    assert "| 2.70 | -1.90 | 1.40 |" in body
    assert "Spread over 30 fixed-seed samples" in body


@pytest.mark.parametrize("log", [
    "\n".join([COMMAND, MC]),                                    # no core_mech
    "\n".join([MECH, MC]),                                       # no sample count
    "\n".join([MECH, COMMAND]),                                  # no core_mc
    "\n".join([MECH.replace("s_dl_clamp_inp_pa", "s_x"), COMMAND, MC]),   # a move missing
    "\n".join([MECH, COMMAND, MC.replace("(sigma 15.1)", "")]),  # a spread missing
])
def test_mechanism_record_refuses_an_incomplete_log(log):
    with pytest.raises(SystemExit):
        record.iin_mechanism_body(log)


# --- the trim-sweep record ----------------------------------------------------------------------


def sweep_log(inp, inn):
    return "trim_sweep tt: " + ", ".join(f"i_code_{k:02d}_inp_pa={a}, i_code_{k:02d}_inn_pa={b}"
                                         for k, (a, b) in enumerate(zip(inp, inn)))


def test_trim_sweep_record_finds_a_resolved_minimum():
    inp = [-(abs(k - 6) * 0.3 + 0.5) for k in range(16)]
    body = "\n".join(record.trim_sweep_body(sweep_log(inp, [0.2] * 16), resolution=0.1))
    assert "Least worse-pin current: code 6 (0.50 pA)" in body
    assert "a resolved minimum" in body


def test_trim_sweep_record_takes_the_worse_pin_and_refuses_an_edge():
    # inp falls in size with the code, inn grows and becomes the worse pin from code 6 on
    inp = [-(2.0 - 0.1 * k) for k in range(16)]
    inn = [0.5 + 0.2 * k for k in range(16)]
    body = "\n".join(record.trim_sweep_body(sweep_log(inp, inn), resolution=0.1))
    assert "| 10 | -1.00 | 2.50 | 2.50 |" in body
    assert "Least worse-pin current: code 5 (1.50 pA)" in body
    body = "\n".join(record.trim_sweep_body(sweep_log([1.0 + 0.1 * k for k in range(16)], [0.0] * 16), 0.1))
    assert "code 0" in body and "chooses no code" in body


def test_trim_sweep_record_refuses_a_missing_code():
    log = sweep_log([1.0] * 16, [1.0] * 16).replace("i_code_07_inn_pa=1.0, ", "")
    with pytest.raises(SystemExit):
        record.trim_sweep_body(log, 0.1)
