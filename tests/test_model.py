"""The model's equations (model/gwalen.py) and the model bench's readers (benches/model.py) on
known answers, and their refusal of missing or garbled block runs."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import gwalen as mdl  # noqa: E402
import model as mb  # noqa: E402

REL = 1e-9


# --- input current ---------------------------------------------------------------------------

def test_one_femtocoulomb_a_period_at_100khz_is_100pa():
    assert mdl.pin_current_a(100e3, 1e-15, 0.0) == pytest.approx(100e-12, rel=REL)
    assert mdl.pin_current_a(100e3, -1e-15, 0.0) == pytest.approx(-100e-12, rel=REL)
    assert mdl.pin_current_a(100e3, 1e-15, 5e-12) == pytest.approx(105e-12, rel=REL)


def test_charge_per_period_inverts_the_current():
    q = mdl.charge_per_period_c(105e-12, 5e-12, 100e3)
    assert q == pytest.approx(1e-15, rel=REL)
    with pytest.raises(mdl.FitError):
        mdl.charge_per_period_c(1e-12, 0.0, 0.0)
    with pytest.raises(mdl.FitError):
        mdl.charge_per_period_c(float("nan"), 0.0, 100e3)


def six_points(level=lambda v: 1e-15 + 2e-16 * (v - 1) + 3e-16 * (v - 1) ** 2, slope=lambda v: 4e-16 + 1e-16 * v):
    return {(dv, v): level(v) + (dv - 2.0) * slope(v) for dv in (2.0, 2.3) for v in (0.5, 1.0, 1.6)}


def test_charge_fit_is_exact_at_its_runs_and_linear_in_the_swing():
    pts = six_points()
    fit = mdl.charge_fit(pts)
    for (dv, v), q in pts.items():
        assert mdl.charge_c(fit, dv, v) == pytest.approx(q, rel=1e-12)
    # a quadratic level and a linear slope are reproduced anywhere
    for dv, v in ((2.15, 0.75), (1.7, 1.3), (2.6, 1.05)):
        want = 1e-15 + 2e-16 * (v - 1) + 3e-16 * (v - 1) ** 2 + (dv - 2.0) * (4e-16 + 1e-16 * v)
        assert mdl.charge_c(fit, dv, v) == pytest.approx(want, rel=1e-9)


def test_charge_fit_refuses_missing_or_garbled_runs():
    pts = six_points()
    missing = dict(pts)
    del missing[(2.3, 1.0)]
    with pytest.raises(mdl.FitError, match="missing"):
        mdl.charge_fit(missing)
    nan = dict(pts)
    nan[(2.0, 0.5)] = float("nan")
    with pytest.raises(mdl.FitError):
        mdl.charge_fit(nan)
    with pytest.raises(mdl.FitError):
        mdl.charge_fit({(2.0, 1.0): 1e-15})
    with pytest.raises(mdl.FitError):
        mdl.charge_fit({})
    three = dict(pts)
    three[(2.6, 1.0)] = 1e-15
    with pytest.raises(mdl.FitError):
        mdl.charge_fit(three)


def test_leakage_through_three_common_modes():
    assert mdl.leakage_a([0.5, 1.0, 1.6], [1e-14, 2e-14, 3e-14], 1.0) == pytest.approx(2e-14, rel=REL)
    with pytest.raises(mdl.FitError):
        mdl.leakage_a([0.5, 1.0], [1e-14, 2e-14], 1.0)


def test_mismatch_sigma_is_s_times_root_16_when_both_sides_match():
    assert mdl.mismatch_sigma_a(1.15e-12, 1.15e-12) == pytest.approx(4.6e-12, rel=REL)
    assert mdl.mismatch_sigma_a(1.15e-12, -1.15e-12) == pytest.approx(4.6e-12, rel=REL)
    # unequal, in both orders: the same root-sum-square
    a = mdl.mismatch_sigma_a(1e-12, 0.5e-12)
    b = mdl.mismatch_sigma_a(0.5e-12, 1e-12)
    assert a == pytest.approx(b, rel=REL) == pytest.approx(math.sqrt(8 * 1.25) * 1e-12, rel=REL)
    assert mdl.sensitivity_a(3e-12, 1e-12, 5) == pytest.approx(0.4e-12, rel=REL)
    assert mdl.sensitivity_a(1e-12, 3e-12, 5) == pytest.approx(-0.4e-12, rel=REL)
    with pytest.raises(mdl.FitError):
        mdl.sensitivity_a(1e-12, 0.0, 0)


# --- the electrode and the offset ----------------------------------------------------------------

def test_voltage_drop_procedure():
    # 100 uV more at the output with the 1 MOhm electrode, gain 100: 1 pA
    assert mdl.voltage_drop_current_a(100e-6, 100, 1e6) == pytest.approx(1e-12, rel=REL)
    assert mdl.voltage_drop_current_a(-100e-6, 100, 1e6) == pytest.approx(-1e-12, rel=REL)
    assert mdl.electrode_error_v(3e-12, 1e6) == pytest.approx(3e-6, rel=REL)
    assert mdl.voltage_drop_reading_a(1e-12, 2e-6, 1e6) == pytest.approx(3e-12, rel=REL)


def test_offset_terms():
    # current into inp lowers inp: a negative offset
    assert mdl.current_offset_v(1e-9, 0.0, 10e3) == pytest.approx(-10e-6, rel=REL)
    assert mdl.current_offset_v(0.0, 1e-9, 10e3) == pytest.approx(10e-6, rel=REL)
    assert mdl.pelgrom_sigma_v(4.5e-9, 200e-6, 2e-6) == pytest.approx(4.5e-3 / 20, rel=REL)
    assert mdl.pair_sigma_v(4.5e-9, 200e-6, 2e-6) == pytest.approx(math.sqrt(2) * 4.5e-3 / 20, rel=REL)
    assert mdl.duty_offset_v(1e-3, 1e-9, 100e3) == pytest.approx(0.1e-6, rel=REL)
    assert mdl.stage2_offset_v(1e-3, 1e4) == pytest.approx(0.1e-6, rel=REL)
    assert mdl.first_stage_gain(1e8, 1e4) == pytest.approx(1e4, rel=REL)
    assert mdl.stage_gain(1e-3, 1e-6) == pytest.approx(1e3, rel=REL)
    assert mdl.demodulated_offset_v(1e-9, 1e-4) == pytest.approx(-1e-5, rel=REL)
    assert mdl.rss(3.0, 4.0) == pytest.approx(5.0, rel=REL)


# --- noise -----------------------------------------------------------------------------------

def test_noise_terms_add_in_power():
    assert mdl.noise_total_v_rthz(9e-18, 16e-18) == pytest.approx(5e-9, rel=REL)
    assert mdl.noise_total_v_rthz(16e-18, 9e-18) == pytest.approx(5e-9, rel=REL)
    with pytest.raises(mdl.FitError):
        mdl.noise_total_v_rthz(-1e-18)


def test_thermal_noise_known_answers():
    t = 300.0
    ut = mdl.K_B * t / mdl.Q_E
    n, i = 1.4, 1e-6
    # weak inversion: gm = I / (n U_T), and the channel is shot noise, 2 q I
    gm_wi = i / (n * ut)
    assert mdl.inversion_coefficient(gm_wi, i, n, t) == pytest.approx(0.0, abs=1e-9)
    assert mdl.drain_noise_a2hz(gm_wi, i, n, t) == pytest.approx(2 * mdl.Q_E * i, rel=1e-6)
    # strong inversion: gamma 2/3
    assert mdl.thermal_gamma(1e9) == pytest.approx(2 / 3, rel=1e-6)
    assert mdl.thermal_gamma(0.0) == pytest.approx(0.5, rel=REL)
    # a knee at f doubles the density there
    assert mdl.drain_noise_a2hz(gm_wi, i, n, t, 1e5, 1e5) == pytest.approx(4 * mdl.Q_E * i, rel=1e-6)
    # 1 kOhm at 300 K: 4.07 nV/rtHz
    assert math.sqrt(mdl.resistor_noise_v2hz(1e3, t)) == pytest.approx(4.0707e-9, rel=1e-4)
    assert mdl.input_referred_v2hz(4e-24, 2e-4) == pytest.approx(1e-16, rel=REL)
    with pytest.raises(mdl.FitError):
        mdl.inversion_coefficient(10 * gm_wi, i, n, t)   # gm above the weak-inversion bound


# --- wake-up ---------------------------------------------------------------------------------

def test_first_order_settle_to_a_thousandth_takes_6_9_tau():
    assert mdl.settle_time_s(1.0, 1.0, 1e-3) == pytest.approx(6.9078, rel=1e-4)
    assert mdl.settle_time_s(2.0, 1.0, 1e-3) == pytest.approx(13.8155, rel=1e-4)
    assert mdl.settle_time_s(1.0, 1e-4, 1e-3) == 0.0
    assert mdl.loop_tau_s(1 / (2 * math.pi)) == pytest.approx(1.0, rel=REL)
    assert mdl.electrode_tau_s(1e6, 5e-12, 5e-12, 5e-12) == pytest.approx(15e-6, rel=REL)


def test_missing_ripple_known_answers():
    tau, period, c = 15e-6, 10e-6, 15e-12
    x = math.exp(-period / (2 * tau))
    # a pure alternation leaves about half an edge's charge: q x / (1 + x)
    assert mdl.missing_ripple_charge_c(1e-15, -1e-15, period, tau) == pytest.approx(1e-15 * x / (1 + x), rel=REL)
    # a steady current: the charge on C tends to I R (I = 2 q / T) when tau >> T
    q, r = 1e-15, 1e9
    big = mdl.missing_ripple_charge_c(q, q, period, r * c)
    assert big / c == pytest.approx(2 * q / period * r, rel=1e-3)
    # the error at the first edge: the kick decayed, less the missing charge, over C, times the gain
    err = mdl.electrode_error_at_first_edge_v(15e-15, 0.0, 20e-6, 65e-6, tau, c, 100)
    assert err == pytest.approx(-100 * 15e-15 * math.exp(-3) / c, rel=REL)
    assert mdl.electrode_error_at_first_edge_v(0.0, 1.5e-16, 20e-6, 65e-6, tau, c, 100) == pytest.approx(1e-3, rel=REL)


def test_sequence_times_are_the_architectures():
    seq = mdl.sequence_times_s(5e-6, 2, 8, 12)
    assert seq["chop_en"] == pytest.approx(20e-6)
    assert seq["first_edge"] == pytest.approx(65e-6)
    assert seq["ready"] == pytest.approx(120e-6)


def test_period_average_of_an_exponential():
    assert mdl.exp_period_average(1.0, 1.0, 0.0, 1.0) == pytest.approx(1 - math.exp(-1), rel=REL)
    assert mdl.exp_period_average(2.0, 1e9, 3.0, 4.0) == pytest.approx(2.0, rel=1e-6)


def test_wakeup_is_one_period_after_the_first_edge_without_errors():
    seq = mdl.sequence_times_s(5e-6, 2, 8, 12)
    t = mdl.wakeup_s(seq, 10e-6, 4e-6, 0.0, 15e-6, 0.0, 1.5e-3)
    assert t == pytest.approx(75e-6)


def test_wakeup_waits_for_the_electrode():
    seq = mdl.sequence_times_s(5e-6, 2, 8, 12)
    tau, step, band = 30e-6, 10e-3, 1.5e-3
    t = mdl.wakeup_s(seq, 10e-6, 4e-6, 0.0, tau, step, band)
    # by hand: the first chopping period whose average is inside, then one more period
    k = 0
    while step * tau * (math.exp(-k * 10e-6 / tau) - math.exp(-(k + 1) * 10e-6 / tau)) / 10e-6 > band:
        k += 1
    assert t == pytest.approx(seq["first_edge"] + (k + 1) * 10e-6)
    assert t > 75e-6
    # the sign of the step does not matter, and a larger step never wakes earlier
    assert mdl.wakeup_s(seq, 10e-6, 4e-6, 0.0, tau, -step, band) == pytest.approx(t)
    assert mdl.wakeup_s(seq, 10e-6, 4e-6, 0.0, tau, 2 * step, band) > t
    # the loop's step adds to the electrode's
    assert mdl.wakeup_s(seq, 10e-6, 4e-6, 1.0, tau, step, band) >= t


def test_wakeup_refuses_what_never_settles():
    seq = mdl.sequence_times_s(5e-6, 2, 8, 12)
    with pytest.raises(mdl.FitError):
        mdl.wakeup_s(seq, 10e-6, 4e-6, 0.0, 1.0, 1.0, 1e-3, max_periods=20)


# --- the bench's readers ---------------------------------------------------------------------

def test_probes_refuse_missing_and_garbled_logs(tmp_path):
    good = tmp_path / "good.log"
    good.write_text("Circuit: x\nprobe pair1.0.gm = 1.5E-05\nprobe rg.r = 2500\n")
    assert mb.probes(good) == {"pair1.0.gm": 1.5e-5, "rg.r": 2500.0}
    empty = tmp_path / "empty.log"
    empty.write_text("Circuit: x\n")
    with pytest.raises(mdl.FitError):
        mb.probes(empty)
    bad = tmp_path / "bad.log"
    bad.write_text("probe rg.r = nan-ish\n")
    with pytest.raises(mdl.FitError):
        mb.probes(bad)
    with pytest.raises(mdl.FitError):
        mb.figures(good, ["vn_nv"])


EXTRACTED = """.subckt front vdda vssa inp inn ca cb ga gb cm d1 d2 vbp vbpc chop_en chop_en_b
X0 tail g1 d1 tail sg13_hv_pmos w=20u l=2u
X1 d2 g2 tail tail sg13_hv_pmos w=20u l=2u
X2 g1 ga xchop_ip cm sg13_hv_pmos w=1u l=0.45u
X3 xchop_ip ga g1 cm sg13_hv_pmos w=1u l=0.45u
X4 g1 ga xchop_ip cm sg13_hv_pmos w=1u l=0.45u
X5 g1 ga xchop_ip cm sg13_hv_pmos w=1u l=0.45u
X6 g2 ga xchop_in cm sg13_hv_pmos w=1u l=0.45u
X7 g2 ga xchop_in cm sg13_hv_pmos w=1u l=0.45u
X8 xchop_in ga g2 cm sg13_hv_pmos w=1u l=0.45u
X9 g2 ga xchop_in cm sg13_hv_pmos w=1u l=0.45u
X10 g2 gb xchop_ip cm sg13_hv_pmos w=1u l=0.45u
X11 inp xchop_ip vssa rppd l=15u w=1u b=0
X12 inn xchop_in vssa rppd l=15u w=1u b=0
.ends front
"""


def test_roles_found_by_terminals_in_the_extracted_cell():
    r = mb.roles(mb.front_devices(EXTRACTED))
    assert [p for p, _ in r["pair1"]] == ["x0"]
    assert [p for p, _ in r["pair2"]] == ["x1"]
    assert sorted(p for p, _ in r["sw_ip"]) == ["x2", "x3", "x4", "x5"]
    assert sorted(p for p, _ in r["sw_in"]) == ["x6", "x7", "x8", "x9"]
    assert r["rs_p"][0][0] == "x11" and r["rs_n"][0][0] == "x12"


def test_roles_refuse_a_cell_with_a_unit_missing():
    text = EXTRACTED.replace("X5 g1 ga xchop_ip cm sg13_hv_pmos w=1u l=0.45u\n", "")
    with pytest.raises(mdl.FitError):
        mb.roles(mb.front_devices(text))
    with pytest.raises(mdl.FitError):
        mb.front_devices(".subckt other a b\n.ends\n")


def test_moved_netlist_moves_one_units_length_by_five_sigma():
    line = "X2 g1 ga xchop_ip cm sg13_hv_pmos w=1u l=0.45u"
    out = mb.moved_netlist(EXTRACTED, line)
    changed = [(a, b) for a, b in zip(EXTRACTED.split("\n"), out.split("\n")) if a != b]
    assert len(changed) == 1
    assert "l=4.65e-07" in changed[0][1]
    with pytest.raises(mdl.FitError):
        mb.moved_netlist(EXTRACTED + line + "\n", line)


def synthetic_core(di_a=0.0, di_b=0.0, qa=0.0, qb=0.0):
    """A core run's data: the drain difference di_a in phase A (5 us + k 10 us .. 10 us + k 10 us),
    di_b in phase B; qa, qb charged into inp just after each phase's edge."""
    t = np.arange(0, 300e-6 + 1e-9, 10e-9)
    phase_a = ((t - 5.035e-6) % 10e-6) < 5e-6
    di = np.where(phase_a, di_a, di_b)
    steps_a = np.floor((t - 5.1e-6) / 10e-6) + 1
    steps_b = np.floor((t - 10.1e-6) / 10e-6) + 1
    q = qa * np.clip(steps_a, 0, None) + qb * np.clip(steps_b, 0, None)
    zero = np.zeros_like(t)
    return {"time": t, "i(vd1)": di, "i(vd2)": zero, "v(qinp)": q / 10e-15, "v(qinn)": zero}


def test_demodulation_sign_phase_a_positive():
    assert mb.demodulated_drain_a(synthetic_core(di_a=2e-9, di_b=0.0)) == pytest.approx(1e-9, rel=5e-3)
    assert mb.demodulated_drain_a(synthetic_core(di_a=0.0, di_b=2e-9)) == pytest.approx(-1e-9, rel=5e-3)
    assert mb.demodulated_drain_a(synthetic_core(di_a=2e-9, di_b=2e-9)) == pytest.approx(0.0, abs=1e-13)


def test_half_charges_by_edge():
    qa, qb = mb.half_charges(synthetic_core(qa=3e-15, qb=-1e-15), "inp")
    assert qa == pytest.approx(3e-15, rel=1e-6)
    assert qb == pytest.approx(-1e-15, rel=1e-6)


def test_noise_groups_must_add_up(tmp_path):
    f = tmp_path / "noise2.txt"
    f.write_text("onoise_total = 5.0\nonoise_total_n.xop.a.nsg13_hv_pmos = 3.0\n"
                 "onoise_total_n.xop.a.nsg13_hv_pmos_idid = 2.9\nonoise_total_n.xnet.r.nr1 = 4.0\n"
                 "onoise_total_n.xnet.r.nr1_body thermal noise = 4.0\n")
    got = mb.noise_groups(f, 5.0, {"a": ["n.xop.a."], "net": ["n.xnet."]})
    assert got["a"] == pytest.approx(3.0) and got["net"] == pytest.approx(4.0)
    with pytest.raises(mdl.FitError):
        mb.noise_groups(f, 7.0, {"a": ["n.xop.a."]})
