# One function an equation; each name ends in the unit of what it returns. SI units.

import math

import numpy as np

K_B = 1.380649e-23        # J/K
Q_E = 1.602176634e-19     # C


class FitError(ValueError):
    """A block run is missing, garbled or incomplete: the model gives no figure from it."""


def _finite(name, *values):
    for v in values:
        if v is None or not np.all(np.isfinite(np.asarray(v, dtype=float))):
            raise FitError(f"{name}: not a finite number: {v!r}")


# --- input current ------------------------------------------------------------------------------

def pin_current_a(f_ch_hz, q_c, i_leak_a):
    """I = f_ch * q + I_leak: the net charge that each chopping period passes, plus the leakage
    that flows with the chopper stopped."""
    _finite("pin_current", f_ch_hz, q_c, i_leak_a)
    return f_ch_hz * q_c + i_leak_a


def charge_per_period_c(i_a, i_leak_a, f_ch_hz):
    """q = (I - I_leak) / f_ch: a block run's period-averaged pin current less its leakage."""
    _finite("charge_per_period", i_a, i_leak_a, f_ch_hz)
    if f_ch_hz <= 0:
        raise FitError(f"chopping frequency {f_ch_hz} Hz")
    return (i_a - i_leak_a) / f_ch_hz


def charge_c(q0_c, k_amp_c_v, k_cm_c_v, dv_v, vcm_v, dv_ref_v, vcm_ref_v):
    """q = q0 + k_amp (dV - dV_ref) + k_cm (V_cm - V_cm_ref): the net charge per chopping period at a
    pin. Each edge leaves at the pin the share of a switch's channel and overlap charge that does not
    come back at the next edge, and hands the pair's gate charge between the pins; the channel charge
    grows with the overdrive dV - |V_T| (the switches' n-well sits on cm, so V_T does not move with the
    common mode), and the gate and junction charges move with V_cm: both terms are linear."""
    _finite("charge", q0_c, k_amp_c_v, k_cm_c_v, dv_v, vcm_v, dv_ref_v, vcm_ref_v)
    return q0_c + k_amp_c_v * (dv_v - dv_ref_v) + k_cm_c_v * (vcm_v - vcm_ref_v)


def charge_plane_fit(points, dv_ref_v, vcm_ref_v):
    """q0, k_amp, k_cm of charge_c by least squares through block runs {(dv_v, vcm_v): q_c}, at two
    clock amplitudes or more and two common modes or more. Returns (q0, k_amp, k_cm, residuals),
    residuals {(dv, vcm): q_run - q_fit}."""
    if not points:
        raise FitError("charge fit: no block runs")
    for key, q in points.items():
        if len(key) != 2:
            raise FitError(f"charge fit: key {key!r} is not (swing, common mode)")
        _finite(f"charge fit at {key}", q, *key)
    swings = sorted({k[0] for k in points})
    vcms = sorted({k[1] for k in points})
    if len(points) < 3 or len(swings) < 2 or len(vcms) < 2:
        raise FitError(f"charge fit: needs 3 runs or more over 2 swings and 2 common modes, got "
                       f"{len(points)} runs, {len(swings)} swings, {len(vcms)} common modes")
    if swings[-1] - swings[0] < 1e-3 or vcms[-1] - vcms[0] < 1e-3:
        raise FitError("charge fit: the swings or the common modes are the same")
    keys = sorted(points)
    a = np.array([[1.0, dv - dv_ref_v, vcm - vcm_ref_v] for dv, vcm in keys])
    q = np.array([points[k] for k in keys])
    if np.linalg.matrix_rank(a) < 3:
        raise FitError("charge fit: the runs lie on one line")
    coef = np.linalg.lstsq(a, q, rcond=None)[0]
    residuals = {k: float(points[k] - a[i] @ coef) for i, k in enumerate(keys)}
    return float(coef[0]), float(coef[1]), float(coef[2]), residuals


def leakage_a(vcms_v, leaks_a, vcm_v):
    """I_leak at a common mode: linear through the idle core's common modes (two, or a least-squares
    line through more)."""
    if len(vcms_v) < 2 or len(vcms_v) != len(leaks_a):
        raise FitError(f"leakage: needs 2 common modes or more, got {len(vcms_v)} and {len(leaks_a)} values")
    _finite("leakage", *leaks_a, *vcms_v)
    if max(vcms_v) - min(vcms_v) < 1e-3:
        raise FitError("leakage: the common modes are the same")
    slope, level = np.polyfit(np.asarray(vcms_v, float), np.asarray(leaks_a, float), 1)
    return float(level + slope * vcm_v)


def agreement_ratio(model_a, transistors_a, floor_a, share=0.25):
    """abs(model - transistors) / (floor + share * abs(transistors)): at most 1 where the model agrees
    within the floor plus a quarter of the transistors' figure."""
    _finite("agreement", model_a, transistors_a, floor_a)
    if floor_a <= 0:
        raise FitError(f"agreement: floor {floor_a}")
    return abs(model_a - transistors_a) / (floor_a + share * abs(transistors_a))


def sensitivity_a(i_moved_a, i_nominal_a, sigmas):
    """S = dI per sigma of the parameter moved: (I_moved - I_nominal) / sigmas."""
    _finite("sensitivity", i_moved_a, i_nominal_a, sigmas)
    if sigmas == 0:
        raise FitError("sensitivity: the move is zero sigma")
    return (i_moved_a - i_nominal_a) / sigmas


def mismatch_sigma_a(s_own_a, s_other_a, units_per_side=8):
    """sigma = sqrt(n * (S_own^2 + S_other^2)): n independent switch units on the pin's own filtered
    node and n on the other input's, each moving the pin by S_own or S_other per sigma of its
    channel length. With S_own = S_other = S this is S * sqrt(16), the 16 units of design review R32."""
    _finite("mismatch sigma", s_own_a, s_other_a)
    return math.sqrt(units_per_side * (s_own_a ** 2 + s_other_a ** 2))


def difference_sigma_a(s_own_a, s_other_a, units=16):
    """sigma of I_inp - I_inn: a unit on either side moves the two pins by S_own and S_other, so their
    difference by S_own - S_other, and the units add in power: sqrt(units) * abs(S_own - S_other)."""
    _finite("difference sigma", s_own_a, s_other_a)
    return math.sqrt(units) * abs(s_own_a - s_other_a)


# --- the error that an electrode sees ---------------------------------------------------------

def electrode_error_v(i_a, r_m_ohm):
    """The DC drop of the pin current across the electrode: I * R_m."""
    return i_a * r_m_ohm


def voltage_drop_current_a(dout_v, gain, r_m_ohm):
    """The reference's voltage-drop procedure (its section 4.2, Equation 22): the output with the
    electrode less the output with the inputs' source shorted, over the closed-loop gain and R_m.
    The procedure's current flows out of the pin (it raises the input by I R_m), so a current into
    the IP reads with the opposite sign."""
    _finite("voltage drop", dout_v, gain, r_m_ohm)
    if gain <= 0 or r_m_ohm <= 0:
        raise FitError(f"voltage drop: gain {gain}, R_m {r_m_ohm}")
    return dout_v / gain / r_m_ohm


def voltage_drop_reading_a(i_inp_a, dvos_intrinsic_v, r_m_ohm):
    """What the procedure reads, in its own sign (out of the pin): the pin's drop across R_m
    (-I_inp R_m for a current into the IP) plus the change of the intrinsic residual offset (the
    offset less the pins' own drops) between the shorted source and R_m, over R_m."""
    _finite("voltage-drop reading", i_inp_a, dvos_intrinsic_v, r_m_ohm)
    if r_m_ohm <= 0:
        raise FitError(f"voltage-drop reading: R_m {r_m_ohm}")
    return (-i_inp_a * r_m_ohm + dvos_intrinsic_v) / r_m_ohm


# --- offset ----------------------------------------------------------------------------------

def current_offset_v(i_inp_a, i_inn_a, r_src_ohm):
    """Input currents through equal sources R at both inputs: V_os = -R * (I_inp - I_inn)
    (current into a pin lowers that pin)."""
    return -r_src_ohm * (i_inp_a - i_inn_a)


def pelgrom_sigma_v(a_vt_vm, w_m, l_m):
    """sigma(V_T) of one device: A_VT / sqrt(W * L)."""
    if w_m <= 0 or l_m <= 0:
        raise FitError(f"device size {w_m} x {l_m}")
    return a_vt_vm / math.sqrt(w_m * l_m)


def pair_sigma_v(a_vt_vm, w_m, l_m):
    """The pair's offset: two devices, sqrt(2) * A_VT / sqrt(W * L)."""
    return math.sqrt(2) * pelgrom_sigma_v(a_vt_vm, w_m, l_m)


def duty_offset_v(vos_v, duty_err_s, f_ch_hz):
    """A chopped offset left by a duty error: the clock's high time exceeds its low time by
    duty_err, so the demodulating sign averages duty_err * f_ch: V = V_os * duty_err * f_ch."""
    return vos_v * duty_err_s * f_ch_hz


def stage2_offset_v(vos2_v, a1):
    """Stage 2's offset at the input, after the chopped first stage's gain A1: V_os2 / A1."""
    if a1 <= 0:
        raise FitError(f"first-stage gain {a1}")
    return vos2_v / a1


def first_stage_gain(a_ol, a2):
    """A1 = A_OL / A2: the open-loop gain over stage 2's own gain."""
    if a2 <= 0:
        raise FitError(f"stage-2 gain {a2}")
    return a_ol / a2


def stage_gain(gm_s, g_out_s):
    """A stage's DC gain: gm / g_out (g_out the sum of the conductances at its output)."""
    if g_out_s <= 0:
        raise FitError(f"output conductance {g_out_s}")
    return gm_s / g_out_s


def demodulated_offset_v(di_demod_a, gm_side_s):
    """The core's residual offset: the pair's drain-current difference, demodulated by the
    chopping sign and period-averaged, over one side's gm (V = -<s * (i_d1 - i_d2)> / gm)."""
    if gm_side_s <= 0:
        raise FitError(f"pair gm {gm_side_s}")
    return -di_demod_a / gm_side_s


def rss(*terms):
    """Independent terms add in power: sqrt(sum of squares)."""
    return math.sqrt(sum(t * t for t in terms))


# --- noise -----------------------------------------------------------------------------------

def inversion_coefficient(gm_s, id_a, n, temp_k):
    """EKV's inversion coefficient from gm/I_D: gm n U_T / I_D = 1 / (1/2 + sqrt(1/4 + IC))."""
    _finite("inversion coefficient", gm_s, id_a, n, temp_k)
    if id_a <= 0 or gm_s <= 0:
        raise FitError(f"device off: gm {gm_s}, I_D {id_a}")
    g = gm_s * n * K_B * temp_k / Q_E / id_a
    if not 0 < g <= 1.0001:
        raise FitError(f"gm n U_T / I_D = {g:.3f} (must lie in 0..1)")
    return max((1 / min(g, 1) - 0.5) ** 2 - 0.25, 0.0)


def thermal_gamma(ic):
    """The channel's thermal-noise factor: 1/2 in weak inversion, 2/3 in strong (EKV)."""
    return (0.5 + 2 / 3 * ic) / (1 + ic)


def drain_noise_a2hz(gm_s, id_a, n, temp_k, f_knee_hz=0.0, f_hz=1.0):
    """S_I = 4 k T n gamma(IC) gm (1 + f_knee / f): thermal, with the flicker part that the
    device's knee frequency at its operating point adds at f."""
    ic = inversion_coefficient(gm_s, id_a, n, temp_k)
    return 4 * K_B * temp_k * n * thermal_gamma(ic) * gm_s * (1 + f_knee_hz / f_hz)


def resistor_noise_v2hz(r_ohm, temp_k):
    """A resistor in series with an input: 4 k T R."""
    return 4 * K_B * temp_k * r_ohm


def input_referred_v2hz(s_i_a2hz, gm_in_s):
    """A current noise at the first stage's output, at the input: S_I / gm^2."""
    if gm_in_s <= 0:
        raise FitError(f"input gm {gm_in_s}")
    return s_i_a2hz / gm_in_s ** 2


def noise_total_v_rthz(*densities_v2hz):
    """Noise terms add in power: sqrt(sum of the V^2/Hz terms), in V/rtHz."""
    for d in densities_v2hz:
        if d < 0:
            raise FitError(f"negative noise density {d}")
    return math.sqrt(sum(densities_v2hz))


# --- wake-up ---------------------------------------------------------------------------------

def settle_time_s(tau_s, step, band):
    """A first-order settle from step to within band: tau * ln(step / band); 0 when already in
    (0.1 % of a full step takes ln(1000) = 6.9 tau)."""
    if tau_s <= 0 or band <= 0:
        raise FitError(f"settle: tau {tau_s}, band {band}")
    return tau_s * math.log(abs(step) / band) if abs(step) > band else 0.0


def loop_tau_s(f_c_hz):
    """The gain-100 loop's time constant from its crossover: 1 / (2 pi f_c)."""
    if f_c_hz <= 0:
        raise FitError(f"crossover {f_c_hz} Hz")
    return 1 / (2 * math.pi * f_c_hz)


def kick_charge_c(dv_v, c_e_f):
    """The charge that chop_en's edge draws from the electrode into the IP: -dV * C_e, dV the step of
    the electrode's node, C_e all the capacitance that relaxes with it (C_m + C_p + C_s)."""
    _finite("kick", dv_v, c_e_f)
    return -dv_v * c_e_f


def kick_sharing(q1_c, c1_f, q2_c, c2_f):
    """(Q_inf, C_x) of Q(C) = Q_inf C / (C + C_x): the switches' gate side (C_x) shares chop_en's
    charge with the electrode (C), from the kick at two electrode capacitances."""
    _finite("kick sharing", q1_c, c1_f, q2_c, c2_f)
    den = q1_c / c1_f - q2_c / c2_f
    if den == 0 or c1_f == c2_f:
        raise FitError("kick sharing: the two kicks give no sharing")
    c_x = (q2_c - q1_c) / den
    if c_x < 0:
        raise FitError(f"kick sharing: negative gate-side capacitance {c_x:.3g} F")
    return q1_c * (c1_f + c_x) / c1_f, c_x


def kick_at_c(q_inf_c, c_x_f, c_e_f):
    """chop_en's charge with an electrode of capacitance C: Q_inf C / (C + C_x)."""
    return q_inf_c * c_e_f / (c_e_f + c_x_f)


def electrode_tau_s(r_m_ohm, c_m_f, c_p_f, c_s_f):
    """The electrode's time constant: R_m * (C_m + C_p + C_s)."""
    return r_m_ohm * (c_m_f + c_p_f + c_s_f)


def missing_ripple_charge_c(q_a_c, q_b_c, period_s, tau_s):
    """The charge that the chopping edges before the first one would have left on the electrode:
    the steady train (q_a at each A edge, q_b at each B edge, the first edge a B edge) summed over
    the past, each decayed by the electrode: (q_a x + q_b x^2) / (1 - x^2), x = exp(-T / (2 tau)).
    A steady current (q_a = q_b = q) gives q x / (1 - x), whose drop over C tends to I R for tau >> T."""
    if tau_s <= 0 or period_s <= 0:
        raise FitError(f"ripple: tau {tau_s}, period {period_s}")
    x = math.exp(-period_s / (2 * tau_s))
    return (q_a_c * x + q_b_c * x * x) / (1 - x * x)


def electrode_error_at_first_edge_v(q_kick_c, q_missing_c, t_ce_s, t_ch_s, tau_s, c_e_f, gain):
    """The output's error against its final value at the first chopping edge, from the electrode:
    chop_en's kick (charge into the IP lowers the pad) decayed to the first edge, less the charge of
    the steady edges that had not yet come: gain (q_missing - q_kick exp(-(t_ch - t_ce) / tau)) / C."""
    return gain * (q_missing_c - q_kick_c * math.exp(-(t_ch_s - t_ce_s) / tau_s)) / c_e_f


def sequence_times_s(t_clk_s, n_bias, n_static, n_ready):
    """The sequencer's times from the first clk rising edge after en (block 9 of the architecture):
    chop_en 2 + N_BIAS clk periods on (two to synchronise), run N_STATIC later, the first chopping
    edge on the next clk edge, ready N_READY periods after run."""
    t_ce = (2 + n_bias) * t_clk_s
    t_run = t_ce + n_static * t_clk_s
    return {"chop_en": t_ce, "first_edge": t_run + t_clk_s, "ready": t_run + n_ready * t_clk_s}


def exp_period_average(a, tau_s, t0_s, t1_s):
    """The average over [t0, t1] of a * exp(-t / tau)."""
    return a * tau_s * (math.exp(-t0_s / tau_s) - math.exp(-t1_s / tau_s)) / (t1_s - t0_s)


def wakeup_s(seq, period_s, tau_loop_s, step_loop_v, tau_e_s, step_e_v, band_v, max_periods=200):
    """From the first clk edge after en to the end of the first chopping period after the last
    period whose average lies outside the band (as the wake-up bench reads it). After the first
    chopping edge the output's error is the electrode's step_e (its error at that edge, decaying
    with tau_e) plus the static phase's offset step_loop (decaying with the loop's tau); the
    period that ends at the first edge still holds the static phase, and is taken as outside."""
    t_ch = seq["first_edge"]
    last_out = t_ch
    for k in range(max_periods):
        a, b = k * period_s, (k + 1) * period_s
        err = exp_period_average(abs(step_e_v), tau_e_s, a, b) + exp_period_average(abs(step_loop_v), tau_loop_s, a, b)
        if err > band_v:
            last_out = t_ch + b
    if last_out >= t_ch + (max_periods - 1) * period_s:
        raise FitError("wake-up: not settled within the periods modelled")
    return last_out + period_s
