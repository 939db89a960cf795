import functools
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
# pytest's approx keeps an absolute 1e-12 beside rel: none here, where currents are pA and charges aC.
approx = functools.partial(pytest.approx, rel=1e-6, abs=0)


# --- input current ---------------------------------------------------------------------------

def test_one_femtocoulomb_a_period_at_100khz_is_100pa():
    assert mdl.pin_current_a(100e3, 1e-15, 0.0) == approx(100e-12, rel=REL)
    assert mdl.pin_current_a(100e3, -1e-15, 0.0) == approx(-100e-12, rel=REL)
    assert mdl.pin_current_a(100e3, 1e-15, 5e-12) == approx(105e-12, rel=REL)


def test_charge_per_period_inverts_the_current():
    q = mdl.charge_per_period_c(105e-12, 5e-12, 100e3)
    assert q == approx(1e-15, rel=REL)
    with pytest.raises(mdl.FitError):
        mdl.charge_per_period_c(1e-12, 0.0, 0.0)
    with pytest.raises(mdl.FitError):
        mdl.charge_per_period_c(float("nan"), 0.0, 100e3)


def plane(dv, v, q0=1e-17, k_amp=-2e-18, k_cm=5e-19, dv_ref=2.1, v_ref=1.0):
    return q0 + k_amp * (dv - dv_ref) + k_cm * (v - v_ref)


def four_points(**kw):
    return {(dv, v): plane(dv, v, **kw) for dv in (1.85, 2.39) for v in (0.5, 1.6)}


def test_charge_is_linear_in_amplitude_and_common_mode():
    assert mdl.charge_c(1e-17, -2e-18, 5e-19, 2.1, 1.0, 2.1, 1.0) == approx(1e-17, rel=REL)
    assert mdl.charge_c(1e-17, -2e-18, 5e-19, 2.6, 1.0, 2.1, 1.0) == approx(0.9e-17, rel=REL)
    assert mdl.charge_c(1e-17, -2e-18, 5e-19, 2.1, 1.6, 2.1, 1.0) == approx(1.03e-17, rel=REL)


def test_plane_fit_predicts_a_point_it_was_not_fitted_on():
    q0, k_amp, k_cm, res = mdl.charge_plane_fit(four_points(), 2.1, 1.0)
    assert q0 == approx(1e-17, rel=1e-9)
    assert k_amp == approx(-2e-18, rel=1e-9)
    assert k_cm == approx(5e-19, rel=1e-9)
    assert max(abs(x) for x in res.values()) < 1e-27
    # the held point (code 8's amplitude, 1.0 V) is inside the fit's rectangle and not one of its runs
    assert mdl.charge_c(q0, k_amp, k_cm, 2.134, 1.0, 2.1, 1.0) == approx(plane(2.134, 1.0), rel=1e-9)
    # a swapped sign of either slope is a different plane: the held point moves
    other = mdl.charge_plane_fit(four_points(k_cm=-5e-19), 2.1, 1.0)
    assert other[2] == approx(-5e-19, rel=1e-9)


def test_plane_fit_residuals_show_a_twisted_set():
    pts = four_points()
    pts[(2.39, 1.6)] += 4e-19
    q0, _, _, res = mdl.charge_plane_fit(pts, 2.1, 1.0)
    # a twist of 4e-19 at one corner spreads as +-1e-19 over the four
    assert sorted(abs(x) for x in res.values()) == approx([1e-19] * 4, rel=1e-6)
    assert abs(q0 - 1e-17) > 1e-20


def test_plane_fit_refuses_missing_or_garbled_runs():
    pts = four_points()
    with pytest.raises(mdl.FitError):
        mdl.charge_plane_fit({}, 2.1, 1.0)
    nan = dict(pts)
    nan[(1.85, 0.5)] = float("nan")
    with pytest.raises(mdl.FitError):
        mdl.charge_plane_fit(nan, 2.1, 1.0)
    one_cm = {k: v for k, v in pts.items() if k[1] == 0.5}
    with pytest.raises(mdl.FitError):
        mdl.charge_plane_fit(one_cm, 2.1, 1.0)
    two = dict(list(pts.items())[:2])
    with pytest.raises(mdl.FitError):
        mdl.charge_plane_fit(two, 2.1, 1.0)
    line = {(1.8, 0.5): 1e-17, (2.0, 1.0): 1e-17, (2.2, 1.5): 1e-17}
    with pytest.raises(mdl.FitError):
        mdl.charge_plane_fit(line, 2.1, 1.0)


def test_leakage_is_linear_through_two_common_modes():
    assert mdl.leakage_a([0.5, 1.6], [1e-14, 3.2e-14], 1.0) == approx(2e-14, rel=REL)
    assert mdl.leakage_a([1.6, 0.5], [3.2e-14, 1e-14], 1.0) == approx(2e-14, rel=REL)
    with pytest.raises(mdl.FitError):
        mdl.leakage_a([0.5], [1e-14], 1.0)
    with pytest.raises(mdl.FitError):
        mdl.leakage_a([0.5, 0.5], [1e-14, 2e-14], 1.0)
    with pytest.raises(mdl.FitError):
        mdl.leakage_a([0.5, 1.6], [1e-14, float("nan")], 1.0)


def test_agreement_ratio_is_one_at_the_floor_plus_a_quarter():
    assert mdl.agreement_ratio(0.35e-12, 0.6e-12, 0.1e-12) == approx(1.0, rel=REL)
    assert mdl.agreement_ratio(0.85e-12, 0.6e-12, 0.1e-12) == approx(1.0, rel=REL)
    assert mdl.agreement_ratio(0.6e-12, 0.6e-12, 0.1e-12) == 0.0
    # a model that returns zero fails on a current above the floor's four thirds
    assert mdl.agreement_ratio(0.0, 0.6e-12, 0.1e-12) > 1
    # the sign counts: -0.6 against +0.6 is far off
    assert mdl.agreement_ratio(-0.6e-12, 0.6e-12, 0.1e-12) == approx(1.2e-12 / 0.25e-12, rel=REL)
    with pytest.raises(mdl.FitError):
        mdl.agreement_ratio(0.6e-12, 0.6e-12, 0.0)


def test_difference_sigma_of_anticorrelated_pins():
    # S_own = -S_other (the pins move in opposite senses): 4 * 2 S
    assert mdl.difference_sigma_a(1e-12, -1e-12) == approx(8e-12, rel=REL)
    assert mdl.difference_sigma_a(-1e-12, 1e-12) == approx(8e-12, rel=REL)
    # both pins moving together leave the difference alone
    assert mdl.difference_sigma_a(1e-12, 1e-12) == 0.0
    assert mdl.difference_sigma_a(1e-12, 0.25e-12) == approx(3e-12, rel=REL)


def test_kick_charge_sharing():
    assert mdl.kick_charge_c(-0.6e-3, 15e-12) == approx(9e-15, rel=REL)
    # Q = Q_inf C / (C + C_x) with Q_inf 10 fC, C_x 1.5 pF: the two kicks give them back
    q = lambda c: 10e-15 * c / (c + 1.5e-12)
    q_inf, c_x = mdl.kick_sharing(q(15e-12), 15e-12, q(60e-12), 60e-12)
    assert q_inf == approx(10e-15, rel=1e-9)
    assert c_x == approx(1.5e-12, rel=1e-9)
    assert mdl.kick_at_c(q_inf, c_x, 30e-12) == approx(q(30e-12), rel=1e-9)
    assert mdl.kick_sharing(q(60e-12), 60e-12, q(15e-12), 15e-12)[1] == approx(1.5e-12, rel=1e-9)
    with pytest.raises(mdl.FitError):
        mdl.kick_sharing(9e-15, 15e-12, 9e-15, 15e-12)


def test_mismatch_sigma_is_s_times_root_16_when_both_sides_match():
    assert mdl.mismatch_sigma_a(1.15e-12, 1.15e-12) == approx(4.6e-12, rel=REL)
    assert mdl.mismatch_sigma_a(1.15e-12, -1.15e-12) == approx(4.6e-12, rel=REL)
    # unequal, in both orders: the same root-sum-square
    a = mdl.mismatch_sigma_a(1e-12, 0.5e-12)
    b = mdl.mismatch_sigma_a(0.5e-12, 1e-12)
    assert a == approx(b, rel=REL) == approx(math.sqrt(8 * 1.25) * 1e-12, rel=REL)
    assert mdl.sensitivity_a(3e-12, 1e-12, 5) == approx(0.4e-12, rel=REL)
    assert mdl.sensitivity_a(1e-12, 3e-12, 5) == approx(-0.4e-12, rel=REL)
    with pytest.raises(mdl.FitError):
        mdl.sensitivity_a(1e-12, 0.0, 0)


# --- the electrode and the offset ----------------------------------------------------------------

def test_voltage_drop_procedure():
    # 100 uV more at the output with the 1 MOhm electrode, gain 100: 1 pA out of the pin
    assert mdl.voltage_drop_current_a(100e-6, 100, 1e6) == approx(1e-12, rel=REL)
    assert mdl.voltage_drop_current_a(-100e-6, 100, 1e6) == approx(-1e-12, rel=REL)
    assert mdl.electrode_error_v(3e-12, 1e6) == approx(3e-6, rel=REL)
    # the intrinsic offset's change alone
    assert mdl.voltage_drop_reading_a(0.0, 2e-6, 1e6) == approx(2e-12, rel=REL)


def test_a_pure_pin_current_reads_the_same_through_the_procedure_and_the_model():
    gain, r_m = 100.0, 1e6
    for i_pin in (-0.48e-12, 0.57e-12, 3e-12):
        # the current into inp drops -I R_m across the electrode, and the output follows it
        dout = gain * -mdl.electrode_error_v(i_pin, r_m)
        procedure = mdl.voltage_drop_current_a(dout, gain, r_m)
        model = mdl.voltage_drop_reading_a(i_pin, 0.0, r_m)
        assert procedure == approx(model, rel=REL)
        assert procedure == approx(-i_pin, rel=REL)


def test_offset_terms():
    # current into inp lowers inp: a negative offset
    assert mdl.current_offset_v(1e-9, 0.0, 10e3) == approx(-10e-6, rel=REL)
    assert mdl.current_offset_v(0.0, 1e-9, 10e3) == approx(10e-6, rel=REL)
    assert mdl.pelgrom_sigma_v(4.5e-9, 200e-6, 2e-6) == approx(4.5e-3 / 20, rel=REL)
    assert mdl.pair_sigma_v(4.5e-9, 200e-6, 2e-6) == approx(math.sqrt(2) * 4.5e-3 / 20, rel=REL)
    assert mdl.duty_offset_v(1e-3, 1e-9, 100e3) == approx(0.1e-6, rel=REL)
    assert mdl.stage2_offset_v(1e-3, 1e4) == approx(0.1e-6, rel=REL)
    assert mdl.first_stage_gain(1e8, 1e4) == approx(1e4, rel=REL)
    assert mdl.stage_gain(1e-3, 1e-6) == approx(1e3, rel=REL)
    assert mdl.demodulated_offset_v(1e-9, 1e-4) == approx(-1e-5, rel=REL)
    assert mdl.rss(3.0, 4.0) == approx(5.0, rel=REL)


# --- noise -----------------------------------------------------------------------------------

def test_noise_terms_add_in_power():
    assert mdl.noise_total_v_rthz(9e-18, 16e-18) == approx(5e-9, rel=REL)
    assert mdl.noise_total_v_rthz(16e-18, 9e-18) == approx(5e-9, rel=REL)
    with pytest.raises(mdl.FitError):
        mdl.noise_total_v_rthz(-1e-18)


def test_thermal_noise_known_answers():
    t = 300.0
    ut = mdl.K_B * t / mdl.Q_E
    n, i = 1.4, 1e-6
    # weak inversion: gm = I / (n U_T), and the channel is shot noise, 2 q I
    gm_wi = i / (n * ut)
    assert mdl.inversion_coefficient(gm_wi, i, n, t) == approx(0.0, abs=1e-9)
    assert mdl.drain_noise_a2hz(gm_wi, i, n, t) == approx(2 * mdl.Q_E * i, rel=1e-6)
    # strong inversion: gamma 2/3
    assert mdl.thermal_gamma(1e9) == approx(2 / 3, rel=1e-6)
    assert mdl.thermal_gamma(0.0) == approx(0.5, rel=REL)
    # a knee at f doubles the density there
    assert mdl.drain_noise_a2hz(gm_wi, i, n, t, 1e5, 1e5) == approx(4 * mdl.Q_E * i, rel=1e-6)
    # 1 kOhm at 300 K: 4.07 nV/rtHz
    assert math.sqrt(mdl.resistor_noise_v2hz(1e3, t)) == approx(4.0707e-9, rel=1e-4)
    assert mdl.input_referred_v2hz(4e-24, 2e-4) == approx(1e-16, rel=REL)
    with pytest.raises(mdl.FitError):
        mdl.inversion_coefficient(10 * gm_wi, i, n, t)   # gm above the weak-inversion bound


# --- wake-up ---------------------------------------------------------------------------------

def test_first_order_settle_to_a_thousandth_takes_6_9_tau():
    assert mdl.settle_time_s(1.0, 1.0, 1e-3) == approx(6.9078, rel=1e-4)
    assert mdl.settle_time_s(2.0, 1.0, 1e-3) == approx(13.8155, rel=1e-4)
    assert mdl.settle_time_s(1.0, 1e-4, 1e-3) == 0.0
    assert mdl.loop_tau_s(1 / (2 * math.pi)) == approx(1.0, rel=REL)
    assert mdl.electrode_tau_s(1e6, 5e-12, 5e-12, 5e-12) == approx(15e-6, rel=REL)


def test_missing_ripple_known_answers():
    tau, period, c = 15e-6, 10e-6, 15e-12
    x = math.exp(-period / (2 * tau))
    # a pure alternation leaves about half an edge's charge: q x / (1 + x)
    assert mdl.missing_ripple_charge_c(1e-15, -1e-15, period, tau) == approx(1e-15 * x / (1 + x), rel=REL)
    # a steady current: the charge on C tends to I R (I = 2 q / T) when tau >> T
    q, r = 1e-15, 1e9
    big = mdl.missing_ripple_charge_c(q, q, period, r * c)
    assert big / c == approx(2 * q / period * r, rel=1e-3)
    # the error at the first edge: the kick decayed, less the missing charge, over C, times the gain
    err = mdl.electrode_error_at_first_edge_v(15e-15, 0.0, 20e-6, 65e-6, tau, c, 100)
    assert err == approx(-100 * 15e-15 * math.exp(-3) / c, rel=REL)
    assert mdl.electrode_error_at_first_edge_v(0.0, 1.5e-16, 20e-6, 65e-6, tau, c, 100) == approx(1e-3, rel=REL)


def test_sequence_times_are_the_architectures():
    seq = mdl.sequence_times_s(5e-6, 2, 8, 12)
    assert seq["chop_en"] == approx(20e-6)
    assert seq["first_edge"] == approx(65e-6)
    assert seq["ready"] == approx(120e-6)


def test_period_average_of_an_exponential():
    assert mdl.exp_period_average(1.0, 1.0, 0.0, 1.0) == approx(1 - math.exp(-1), rel=REL)
    assert mdl.exp_period_average(2.0, 1e9, 3.0, 4.0) == approx(2.0, rel=1e-6)


def test_wakeup_is_one_period_after_the_first_edge_without_errors():
    seq = mdl.sequence_times_s(5e-6, 2, 8, 12)
    t = mdl.wakeup_s(seq, 10e-6, 4e-6, 0.0, 15e-6, 0.0, 1.5e-3)
    assert t == approx(75e-6)


def test_wakeup_waits_for_the_electrode():
    seq = mdl.sequence_times_s(5e-6, 2, 8, 12)
    tau, step, band = 30e-6, 10e-3, 1.5e-3
    t = mdl.wakeup_s(seq, 10e-6, 4e-6, 0.0, tau, step, band)
    # by hand: the first chopping period whose average is inside, then one more period
    k = 0
    while step * tau * (math.exp(-k * 10e-6 / tau) - math.exp(-(k + 1) * 10e-6 / tau)) / 10e-6 > band:
        k += 1
    assert t == approx(seq["first_edge"] + (k + 1) * 10e-6)
    assert t > 75e-6
    # the sign of the step does not matter, and a larger step never wakes earlier
    assert mdl.wakeup_s(seq, 10e-6, 4e-6, 0.0, tau, -step, band) == approx(t)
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
X13 xchop_ip vssa cap_cmim l=29u w=29u
X14 xchop_ip vssa cap_cmim l=29u w=29u
X15 xchop_ip vssa cap_cmim l=29u w=29u
X16 vssa xchop_ip cap_cmim l=29u w=29u
X17 xchop_in vssa cap_cmim l=29u w=29u
Cw0 xchop_ip vssa 1.5e-15
Cw1 xchop_ip ga 2e-16
Cw2 vssa xchop_ip 0.5e-15
.ends front
"""


def test_roles_found_by_terminals_in_the_extracted_cell():
    r = mb.roles(mb.front_devices(EXTRACTED))
    assert [p for p, _ in r["pair1"]] == ["x0"]
    assert [p for p, _ in r["pair2"]] == ["x1"]
    assert sorted(p for p, _ in r["sw_ip"]) == ["x2", "x3", "x4", "x5"]
    assert sorted(p for p, _ in r["sw_in"]) == ["x6", "x7", "x8", "x9"]
    assert r["rs_p"][0][0] == "x11" and r["rs_n"][0][0] == "x12"
    assert sorted(p for p, _ in r["cs_p"]) == ["x13", "x14", "x15", "x16"]


def test_wiring_capacitance_of_the_filtered_input():
    assert mb.wire_cap_f(EXTRACTED, "xchop_ip") == approx(2e-15, rel=REL)
    assert mb.wire_cap_f(EXTRACTED, "xchop_in") == 0.0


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
    assert mb.demodulated_drain_a(synthetic_core(di_a=2e-9, di_b=0.0)) == approx(1e-9, rel=5e-3)
    assert mb.demodulated_drain_a(synthetic_core(di_a=0.0, di_b=2e-9)) == approx(-1e-9, rel=5e-3)
    assert mb.demodulated_drain_a(synthetic_core(di_a=2e-9, di_b=2e-9)) == approx(0.0, abs=1e-13)


def test_half_charges_by_edge():
    qa, qb = mb.half_charges(synthetic_core(qa=3e-15, qb=-1e-15), "inp")
    assert qa == approx(3e-15, rel=1e-6)
    assert qb == approx(-1e-15, rel=1e-6)


def test_noise_groups_must_add_up(tmp_path):
    f = tmp_path / "noise2.txt"
    f.write_text("onoise_total = 5.0\nonoise_total_n.xop.a.nsg13_hv_pmos = 3.0\n"
                 "onoise_total_n.xop.a.nsg13_hv_pmos_idid = 2.9\nonoise_total_n.xnet.r.nr1 = 4.0\n"
                 "onoise_total_n.xnet.r.nr1_body thermal noise = 4.0\n")
    got = mb.noise_groups(f, 5.0, {"a": ["n.xop.a."], "net": ["n.xnet."]})
    assert got["a"] == approx(3.0) and got["net"] == approx(4.0)
    with pytest.raises(mdl.FitError):
        mb.noise_groups(f, 7.0, {"a": ["n.xop.a."]})


def test_agreement_floor_read_from_its_record(tmp_path):
    rec = tmp_path / "resolution.md"
    rec.write_text("# x\n\n```\nfloor_pa = 0.153\n```\n")
    assert mb.agreement_floor_a(rec) == approx(0.153e-12)
    with pytest.raises(mdl.FitError):
        mb.agreement_floor_a(tmp_path / "missing.md")
    rec.write_text("floor_pa = 0.153\nfloor_pa = 0.2\n")
    with pytest.raises(mdl.FitError):
        mb.agreement_floor_a(rec)
    rec.write_text("floor_pa = lots\n")
    with pytest.raises(mdl.FitError):
        mb.agreement_floor_a(rec)
    rec.write_text("floor_pa = 0.05\n")
    with pytest.raises(mdl.FitError):
        mb.agreement_floor_a(rec)


def test_the_committed_floor_is_read():
    assert mb.agreement_floor_a() >= 0.1e-12


def test_clock_path_meters_sit_as_far_from_the_first_edge_as_the_whole_ips():
    start, count = mb.clk_meter()
    ip_start, ip_count = mb.iin.IIN_METER
    assert count == ip_count
    assert ip_start - mb.IP_FIRST_EDGE == approx(start - mb.CLK_FIRST_EDGE)
    # a quarter period from the block's chopping edges (every 5 us from its first at 69 us)
    assert ((start - mb.CLK_FIRST_EDGE) / 5e-6) % 1 == approx(0.5)


def test_kick_step_reads_the_electrodes_decay(tmp_path):
    tau, dv = 15e-6, -0.4e-3
    t = np.linspace(0, mb.T_KICK_END, 20001)
    after = t > mb.T_CE + 20e-9   # the edge takes a few ns after T_CE, as chop_en's source does
    fast = np.where(after, -0.5e-3 * np.exp(-(t - mb.T_CE) / 1e-6), 0.0)
    v = 1.0 + np.where(after, dv * np.exp(-(t - mb.T_CE) / tau), 0.0) + fast
    (tmp_path / "kick.dat").write_text("time v(qinp) v(ex) v(ref)\n" + "\n".join(
        f"{a:.9e} 0 {b:.12e} 1.0" for a, b in zip(t, v)) + "\n")
    got_dv, got_tau = mb.kick_step(tmp_path)
    assert got_tau == approx(tau, rel=1e-3)
    assert got_dv == approx(dv, rel=1e-3)
    short = tmp_path / "short"
    short.mkdir()
    (short / "kick.dat").write_text("time v(qinp) v(ex) v(ref)\n0 0 1 1\n1e-6 0 1 1\n")
    with pytest.raises(mdl.FitError):
        mb.kick_step(short)
