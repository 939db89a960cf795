import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import gwmeas as gm  # noqa: E402


# --- read_wrdata -------------------------------------------------------------------------------


def test_read_wrdata_ngspice_file():
    d = gm.read_wrdata(CASES / "wrdata_tran.txt")
    assert list(d) == ["time", "v(out)", "i(vin)"]
    assert all(v.shape == (8,) for v in d.values())
    assert d["time"][4] == pytest.approx(2.4e-9, rel=1e-12)
    assert d["v(out)"][4] == pytest.approx(2.96730208e-06, rel=1e-12)
    assert d["i(vin)"][4] == pytest.approx(-2.39703270e-06, rel=1e-12)


@pytest.mark.parametrize(
    "name",
    [
        "no_such_file.txt",
        "wrdata_empty.txt",
        "wrdata_header_only.txt",
        "wrdata_garbled.txt",
        "wrdata_ragged.txt",
        "wrdata_ragged_long.txt",
        "wrdata_time_back.txt",
    ],
)
def test_read_wrdata_refuses(name):
    with pytest.raises(ValueError):
        gm.read_wrdata(CASES / name)


# --- period_averages ---------------------------------------------------------------------------

T = 10e-6  # chopping period
TR = 0.2e-6  # edge time of the trapezoid wave
A = 0.5


def trapezoid_plus_ramp(n_periods, c=0.1, s=2e3):
    """+-A trapezoid wave (rises over [0, TR] of each period, falls over [T/2, T/2+TR]) plus
    c + s*t, sampled at every corner and on a grid between: piecewise linear, so exact."""
    grid = np.linspace(0, n_periods * T, 40 * n_periods + 1)
    corners = np.concatenate([k * T + np.array([0, TR, T / 2, T / 2 + TR]) for k in range(n_periods)])
    t = np.unique(np.concatenate((grid, corners)))
    ph = np.mod(t, T)
    sq = np.interp(ph, [0, TR, T / 2, T / 2 + TR, T], [-A, A, A, -A, -A])
    return t, sq + c + s * t


def test_period_averages_whole_periods_square_plus_ramp():
    c, s = 0.1, 2e3
    t, y = trapezoid_plus_ramp(12, c, s)
    t0 = 1.37 * T  # not on a sample: the edges are interpolated
    avg = gm.period_averages(t, y, t0, T, 8)
    expect = c + s * (t0 + (np.arange(8) + 0.5) * T)  # the wave's mean over a whole period is 0
    np.testing.assert_allclose(avg, expect, rtol=0, atol=1e-12)


def test_period_averages_half_periods_keep_sign():
    t, y = trapezoid_plus_ramp(4, c=0.0, s=0.0)
    avg = gm.period_averages(t, y, 0.0, T / 2, 4)
    half = A * (T / 2 - TR) / (T / 2)  # the edge itself averages to 0
    np.testing.assert_allclose(avg, [half, -half, half, -half], rtol=0, atol=1e-12)


def test_period_averages_window_edges_inside_segments():
    # t = 0..3, y = 0, 2, 2, 0; window [0.5, 2.5]: 0.75 + 2 + 0.75 over 2 s = 1.75
    t = np.array([0.0, 1.0, 2.0, 3.0])
    y = np.array([0.0, 2.0, 2.0, 0.0])
    assert gm.period_averages(t, y, 0.5, 2.0, 1)[0] == pytest.approx(1.75, rel=1e-12)
    # [0.25, 1.25]: 1.25 * 0.75 + 2 * 0.25 = 1.4375; [1.25, 2.25]: 2 * 0.75 + 1.75 * 0.25 = 1.9375
    np.testing.assert_allclose(gm.period_averages(t, y, 0.25, 1.0, 2), [1.4375, 1.9375], rtol=1e-12)


def test_period_averages_refuses_windows_outside_data():
    t, y = trapezoid_plus_ramp(4)
    with pytest.raises(ValueError):
        gm.period_averages(t, y, 0.5 * T, T, 4)  # last window ends at 4.5 T > 4 T
    with pytest.raises(ValueError):
        gm.period_averages(t, y, -0.1 * T, T, 1)
    gm.period_averages(t, y, 0.0, T, 4)  # exactly the data: accepted


# --- meter_averages and source_averages --------------------------------------------------------

EDGE = 5e-9  # a charge meter's step at a switching edge


def meter_wave(n_periods, i0, step=3e-15):
    """A charge meter's waveform: i0 * t plus steps of +step at k*T and -step at k*T + T/2, each
    over EDGE (the edges' charge spikes), sampled at every corner: piecewise linear, so exact."""
    grid = np.linspace(0, n_periods * T, 40 * n_periods + 1)
    corners = np.concatenate([k * T + np.array([0, EDGE, T / 2, T / 2 + EDGE]) for k in range(n_periods)])
    t = np.unique(np.concatenate((grid, corners)))
    ph = np.mod(t, T)
    spikes = np.interp(ph, [0, EDGE, T / 2, T / 2 + EDGE, T], [0, step, step, 0, 0])
    return t, i0 * t + spikes


@pytest.mark.parametrize("i0", [1.76e-12, -18.5e-12])
def test_meter_averages_steady_current_through_edge_spikes(i0):
    t, q = meter_wave(12, i0)
    avg = gm.meter_averages(t, q, 1.25 * T, T, 8)  # edges of the windows a quarter period in
    np.testing.assert_allclose(avg, np.full(8, i0), rtol=1e-9, atol=0)


def test_meter_averages_ramping_current():
    # q = a t^2 / 2: the current a t averages to a * (t_start + (k + 1/2) T) over period k
    a = 1e-6
    t = np.linspace(0, 10 * T, 100001)
    avg = gm.meter_averages(t, 0.5 * a * t * t, 2 * T, T, 3)
    np.testing.assert_allclose(avg, a * (2 * T + (np.arange(3) + 0.5) * T), rtol=1e-6)


def test_meter_averages_refuses():
    t, q = meter_wave(4, 1e-12)
    with pytest.raises(ValueError):
        gm.meter_averages(t, q, 0.5 * T, T, 4)  # past the data
    with pytest.raises(ValueError):
        gm.meter_averages(t[::-1], q, 0.25 * T, T, 2)  # time runs back
    with pytest.raises(ValueError):
        gm.meter_averages(t, q[:-1], 0.25 * T, T, 2)  # lengths differ
    bad = q.copy()
    bad[7] = np.nan
    with pytest.raises(ValueError):
        gm.meter_averages(t, bad, 0.25 * T, T, 2)
    with pytest.raises(ValueError):
        gm.meter_averages(t, q, 0.25 * T, T, 0)


def test_source_averages_electrode_closed_form():
    # source v_src = 1 + u t; pin v_pin = 1 - r i0 + triangle (zero mean) + s t. Over period k:
    # i0 + (u - s) t_mid / r from the resistor, + c_series (u - s) - c_shunt s from the capacitors
    r, i0, u, s, cs, cp = 1e6, 2e-12, 0.3, 0.1, 5e-12, 2e-12
    t = np.linspace(0, 10 * T, 4001)  # triangle corners at multiples of T/4: on the grid
    tri = 1e-4 * np.interp(np.mod(t, T), [0, T / 4, 3 * T / 4, T], [0, 1, -1, 0])
    v_src = 1 + u * t
    v_pin = 1 - r * i0 + tri + s * t
    t0 = 2 * T
    avg = gm.source_averages(t, v_src, v_pin, r, cs, cp, t0, T, 4)
    mid = t0 + (np.arange(4) + 0.5) * T
    expect = i0 + (u - s) * mid / r + cs * (u - s) - cp * s
    np.testing.assert_allclose(avg, expect, rtol=1e-9, atol=0)
    assert expect[0] == pytest.approx(7.8e-12, rel=1e-9)  # 2 + 5 + 1 - 0.2 pA: each term shows


def test_source_averages_refuses():
    t = np.linspace(0, 4 * T, 401)
    v = np.ones_like(t)
    with pytest.raises(ValueError):
        gm.source_averages(t, v, v, 0.0, 5e-12, 5e-12, 0.0, T, 2)
    with pytest.raises(ValueError):
        gm.source_averages(t, v, v, 1e6, -5e-12, 5e-12, 0.0, T, 2)
    with pytest.raises(ValueError):
        gm.source_averages(t, v, v[:-3], 1e6, 5e-12, 5e-12, 0.0, T, 2)
    with pytest.raises(ValueError):
        gm.source_averages(t, v, v, 1e6, 5e-12, 5e-12, 3.5 * T, T, 2)


def pin_case(i_inp, i_meter_inp, i_inn, r=1e6, c=10e-15):
    """Meters (volts on c) for steady pin currents, and an electrode carrying i_inp through r."""
    t = np.linspace(0, 10 * T, 2001)
    v_src = np.ones_like(t)
    v_pin = v_src - r * i_inp
    return t, i_meter_inp * t / c, i_inn * t / c, v_src, v_pin


def test_pin_currents_known_answer_and_signs():
    t, qp, qn, vs, vp = pin_case(-0.95e-12, -0.95e-12, 0.94e-12)
    inp, inn = gm.pin_currents(t, qp, qn, vs, vp, 10e-15, (1e6, 5e-12, 5e-12), 0.5e-12, 2.25 * T, T, 6)
    assert inp == pytest.approx(-0.95e-12, rel=1e-9)
    assert inn == pytest.approx(0.94e-12, rel=1e-9)


def test_pin_currents_refuses_a_meter_off_the_electrode():
    t, qp, qn, vs, vp = pin_case(-0.95e-12, 0.95e-12, 0.94e-12)   # the inp meter's sign swapped
    with pytest.raises(gm.Dead):
        gm.pin_currents(t, qp, qn, vs, vp, 10e-15, (1e6, 5e-12, 5e-12), 0.5e-12, 2.25 * T, T, 6)
    t, qp, qn, vs, vp = pin_case(-0.95e-12, -1.9e-12, 0.94e-12)   # twice the electrode's
    with pytest.raises(gm.Dead):
        gm.pin_currents(t, qp, qn, vs, vp, 10e-15, (1e6, 5e-12, 5e-12), 0.5e-12, 2.25 * T, T, 6)


# --- settle_time -------------------------------------------------------------------------------


@pytest.mark.parametrize("sign", [+1, -1])
def test_settle_time_exponential_closed_form(sign):
    tau, band = 12e-6, 1e-3
    t = np.linspace(0, 200e-6, 200001)
    y = 1.0 - sign * np.exp(-t / tau)  # from below (sign +1) or from above (sign -1)
    ts = gm.settle_time(t, y, 1.0, band)
    assert ts == pytest.approx(tau * math.log(1 / band), rel=1e-5)


def test_settle_time_last_exit_not_first_entry():
    # enters the band +-0.1 at t = 0.9, leaves at 2.333, re-enters for good at 3.667
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    for peak in (1.3, 0.7):
        y = np.array([0.0, 1.0, 1.0, peak, 1.0, 1.0])
        assert gm.settle_time(t, y, 1.0, 0.1) == pytest.approx(3 + 0.2 / 0.3, rel=1e-12)
    y = np.array([0.0, 1.0, 1.0, 1.3, 1.0, 1.0])
    assert gm.settle_time(t, y, 1.0, 0.1, t_from=4.5) == 4.5  # inside from t_from on
    assert gm.settle_time(t, y, 1.0, 0.1, t_from=3.5) == pytest.approx(3 + 0.2 / 0.3)


def test_settle_time_never_settled():
    t = np.linspace(0, 1, 11)
    with pytest.raises(gm.NotSettled):
        gm.settle_time(t, t, 0.5, 0.1)


def test_settle_time_periods():
    av = [5.0, 3.0, 1.04, 0.98, 1.2, 1.01, 0.99]
    # last outside is period 4 (ends at 50); period 5 is the first one inside for good: ends at 60
    assert gm.settle_time_periods(0.0, 10.0, av, 1.0, 0.05) == pytest.approx(60.0)
    assert gm.settle_time_periods(2.0, 10.0, [1.0, 1.01], 1.0, 0.05) == pytest.approx(12.0)
    with pytest.raises(gm.NotSettled):
        gm.settle_time_periods(0.0, 10.0, [1.0, 1.2], 1.0, 0.05)


# --- adjacent_slopes ---------------------------------------------------------------------------


def test_adjacent_slopes_sorts_x_and_y_together():
    # points (0.5, 10), (1.0, 20), (1.6, 50) given out of order: slopes 20 and 50
    x = [1.6, 0.5, 1.0]
    y = [50.0, 10.0, 20.0]
    np.testing.assert_allclose(gm.adjacent_slopes(x, y), [20.0, 50.0], rtol=1e-12)
    np.testing.assert_allclose(gm.adjacent_slopes([1.0, 0.5], [20.0, 10.0]), [20.0])
    np.testing.assert_allclose(gm.adjacent_slopes([0.5, 1.0], [10.0, -20.0]), [-60.0])


@pytest.mark.parametrize("x,y", [([1.0], [2.0]), ([0.5, 1.0, 0.5], [1.0, 2.0, 3.0])])
def test_adjacent_slopes_refuses(x, y):
    with pytest.raises(ValueError):
        gm.adjacent_slopes(x, y)


# --- worst_abs ---------------------------------------------------------------------------------


def test_worst_abs_both_orders_and_sign():
    assert gm.worst_abs({"inp": -30.0, "inn": 20.0}) == ("inp", -30.0)
    assert gm.worst_abs({"inn": 20.0, "inp": -30.0}) == ("inp", -30.0)
    assert gm.worst_abs({"inp": 30.0, "inn": -20.0}) == ("inp", 30.0)
    assert gm.worst_abs({"inn": -20.0, "inp": 30.0}) == ("inp", 30.0)


def test_worst_abs_tie_takes_first_key():
    assert gm.worst_abs({"x": 5.0, "y": -5.0}) == ("x", 5.0)
    assert gm.worst_abs({"y": -5.0, "x": 5.0}) == ("y", -5.0)


@pytest.mark.parametrize("m", [{}, {"a": 1.0, "b": float("nan")}, {"a": float("inf")}])
def test_worst_abs_refuses(m):
    with pytest.raises(ValueError):
        gm.worst_abs(m)


# --- gain_error_pct ----------------------------------------------------------------------------


def test_gain_error_sign_and_scale():
    assert gm.gain_error_pct(101e-3 * 5, 5e-3, 99.0) == pytest.approx(1.0, rel=1e-9)
    assert gm.gain_error_pct(-99e-3 * 5, -5e-3, 99.0) == pytest.approx(-1.0, rel=1e-9)


def test_gain_error_against_own_ratio_r8():
    # design review R8: the same IP error with the network at 99.00 (typical) and 98.48 (fast,
    # res bcs) must give the same figure; against a fixed 100 the second would read -0.52 % more
    ip_err = -0.002
    dvin = 5e-3
    errs = [gm.gain_error_pct((1 + r) * (1 + ip_err) * dvin, dvin, r) for r in (99.00, 98.48)]
    assert errs[0] == pytest.approx(-0.2, rel=1e-9)
    assert errs[1] == pytest.approx(-0.2, rel=1e-9)
    wrong = 100 * ((1 + 98.48) * (1 + ip_err) / 100 - 1)
    assert abs(wrong - errs[1]) > 0.5


# --- signs of life -----------------------------------------------------------------------------


def square(n_periods, lo=0.0, hi=1.0, period=T):
    t = np.linspace(0, n_periods * period, 200 * n_periods + 1)
    y = np.where(np.mod(t, period) < period / 2, hi, lo)
    return t, y


def test_require_chopping_counts_edges():
    t, y = square(10)
    # after 0.25 T: falls at 0.5 T, 1.5 T ... 9.5 T and rises at 1 T ... 9 T: 19 edges
    assert gm.require_chopping(t, y, 0.8, 19, 0.25 * T) == 19
    with pytest.raises(gm.Dead):
        gm.require_chopping(t, y, 0.8, 20, 0.25 * T)
    with pytest.raises(gm.Dead):
        gm.require_chopping(t, y, 1.2, 2, 0.25 * T)  # swing 1.0 < 1.2


def test_require_chopping_dead_cases():
    t = np.linspace(0, 100e-6, 1001)
    with pytest.raises(gm.Dead):
        gm.require_chopping(t, np.zeros_like(t), 0.5, 2, 0.0)  # constant zero
    step = np.where(t < 50e-6, 0.0, 1.0)
    with pytest.raises(gm.Dead):
        gm.require_chopping(t, step, 0.5, 2, 0.0)  # one edge only
    ts, ys = square(10)
    stopped = np.where(ts < 5 * T, ys, 0.0)
    with pytest.raises(gm.Dead):
        gm.require_chopping(ts, stopped, 0.5, 2, 5.5 * T)  # chopping stopped before t_from
    # one slow edge 0 -> 1 that dithers +-2 % about its midpoint: one edge, not many
    dither = np.clip(t / 100e-6 + 0.02 * np.sign(np.sin(2 * np.pi * t / 2e-6)), 0.0, 1.0)
    with pytest.raises(gm.Dead):
        gm.require_chopping(t, dither, 0.5, 2, 0.0)
    noisy = 0.5 + 1e-3 * np.sin(2 * np.pi * t / 1e-6)
    with pytest.raises(gm.Dead):
        gm.require_chopping(t, noisy, 0.5, 2, 0.0)  # ripple at the midpoint is no swing


def test_require_not_stuck():
    t = np.linspace(0, 1e-3, 1001)
    gm.require_not_stuck(t, 1.5 * t / t[-1], 0.0, 3.3, 0.1)  # moves across: alive
    with pytest.raises(gm.Dead):
        gm.require_not_stuck(t, np.zeros_like(t), 0.0, 3.3, 0.1)  # constant zero
    with pytest.raises(gm.Dead):
        gm.require_not_stuck(t, np.full_like(t, 1.65), 0.0, 3.3, 0.1)  # constant mid-rail
    with pytest.raises(gm.Dead):
        gm.require_not_stuck(t, 3.3 - 0.02 * (1 + np.sin(2e4 * t)), 0.0, 3.3, 0.1)  # at vdda
    with pytest.raises(gm.Dead):
        gm.require_not_stuck(t, 0.05 * (1 + np.sin(2e4 * t)), 0.0, 3.3, 0.15)  # at vssa


def test_require_near():
    assert gm.require_near(1.005, 1.0, 0.01, "out") == 1.005
    with pytest.raises(gm.Dead, match="out"):
        gm.require_near(1.02, 1.0, 0.01, "out")
    with pytest.raises(gm.Dead):
        gm.require_near(0.98, 1.0, 0.01, "out")
    with pytest.raises(gm.Dead):
        gm.require_near(float("nan"), 1.0, 0.01, "out")
