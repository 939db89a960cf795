import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import gwmeas as gm  # noqa: E402
import iin  # noqa: E402
import post_closed  # noqa: E402
import post_wakeup  # noqa: E402

P = 10e-6
VDDD = 1.2


def held(t, levels, start=0.0):
    """levels[k] over [start + k P, start + (k+1) P), the last one held to the end; each change
    a 1 ns ramp just before its period's start."""
    levels = np.asarray(levels, dtype=float)
    edges = start + P * np.arange(len(levels))
    before = np.concatenate(([levels[0]], levels[:-1]))
    return np.interp(t, np.ravel(np.column_stack((edges - 1e-9, edges))), np.ravel(np.column_stack((before, levels))))


def grid(stop):
    # 0.1 us steps, with the points just before each 5 us boundary that the 1 ns ramps need
    return np.unique(np.concatenate([np.arange(0, stop + 1e-12, 0.1e-6), np.arange(5e-6, stop, 5e-6) - 1e-9]))


def chopping(t):
    return 1.0 + 1.0 * np.sign(np.sin(2 * np.pi * t / P + 0.3))


# --- wakeup ------------------------------------------------------------------------------------

T_EN = 120.2e-6
FINAL = 1.5


def wakeup_data(shift=0.0):
    """Out at V_cm until the period ending 185 us, then 4 mV over final (outside the 1.5 mV band),
    then 0.9 mV over (inside by 0.6 mV), then final + shift. Periods start at 5 us + k P."""
    t = grid(300e-6)
    k_185 = 18                                  # the period [185, 195) us
    levels = [1.0] * k_185 + [FINAL + 4e-3, FINAL + 0.9e-3] + [FINAL + shift] * 10
    out = held(t, np.array(levels), start=5e-6)
    return {"time": t, "v(out)": out, "v(ref)": np.full_like(t, 1.0), "v(emf)": np.full_like(t, 1.005), "v(ready)": np.where(t > 240e-6, VDDD, 0.0),
            "v(xdut.ga)": chopping(t), "v(xdut.gb)": 2.0 - chopping(t), "v(xdut.xop.vamp)": np.full_like(t, 2.35),
            "v(xdut.ce_h)": np.where(t >= 140e-6, 3.3, 0.0), "i(vinp)": np.where((t >= 140e-6) & (t <= 146e-6), 1e-9, 0.0)}


def test_wakeup_figures_by_hand():
    fig = {}
    post_wakeup.figures(wakeup_data(), T_EN, VDDD, fig)
    assert fig["out_final_v"] == pytest.approx(FINAL, abs=1e-9)
    # last period outside the band ends 195 us; the next one's end, 205 us, less en
    assert fig["t_wake_us"] == pytest.approx(205 - 120.2, abs=1e-6)
    assert fig["ready_after_us"] == pytest.approx(240.1 - 205, abs=1e-6)
    # nearest edge: the period 0.9 mV over final, 0.6 mV inside the 1.5 mV band
    assert fig["band_margin_uv"] == pytest.approx(600.0, abs=0.5)
    # 1 nA from chop_en's rise at 140 us to the period's end at 145 us: 5 fC
    assert fig["q_first_pc"] == pytest.approx(0.005, rel=1e-3)


def test_wakeup_final_moved_within_the_margin_keeps_t_wake():
    fig = {}
    post_wakeup.figures(wakeup_data(shift=-0.5e-3), T_EN, VDDD, fig)
    assert fig["t_wake_us"] == pytest.approx(205 - 120.2, abs=1e-6)


def test_wakeup_final_moved_past_the_margin_moves_t_wake_a_period():
    fig = {}
    post_wakeup.figures(wakeup_data(shift=-0.7e-3), T_EN, VDDD, fig)
    assert fig["t_wake_us"] == pytest.approx(215 - 120.2, abs=1e-6)


def test_wakeup_target_follows_the_source():
    # the same output against an EMF 2 mV below V_cm: its target is 0.8 V, not 1.5 V
    d = wakeup_data()
    d["v(emf)"] = np.full_like(d["time"], 0.998)
    fig = {}
    with pytest.raises(gm.Dead):
        post_wakeup.figures(d, T_EN, VDDD, fig)
    assert "t_wake_us" not in fig
    d["v(out)"] = d["v(out)"] - 0.7
    fig = {}
    post_wakeup.figures(d, T_EN, VDDD, fig)
    assert fig["out_final_v"] == pytest.approx(0.8, abs=1e-9)


def test_wakeup_without_the_source_gives_no_figure():
    d = wakeup_data()
    del d["v(emf)"]
    with pytest.raises(KeyError):
        post_wakeup.figures(d, T_EN, VDDD, {})


@pytest.mark.parametrize("spoil", ["ready", "gates", "out"])
def test_wakeup_dead_run_gives_no_t_wake(spoil):
    d = wakeup_data()
    if spoil == "ready":
        d["v(ready)"] = np.zeros_like(d["time"])
    elif spoil == "gates":
        d["v(xdut.ga)"] = np.full_like(d["time"], 1.0)
    else:
        d["v(out)"] = np.full_like(d["time"], 1.0)       # final far from V_ref + 100 V_in
    fig = {}
    with pytest.raises(gm.Dead):
        post_wakeup.figures(d, T_EN, VDDD, fig)
    assert "t_wake_us" not in fig


# --- closed ------------------------------------------------------------------------------------

RATIO = 99.0
GAIN = 99.9          # against 1 + RATIO = 100: -0.1 %


def closed_data(t_step=post_closed.T_STEP, t_stop=post_closed.T_STOP):
    t = grid(t_stop)
    emf = np.where(t < t_step, 1.005, 0.995)
    out = 1.0 + GAIN * (emf - 1.0)
    return {"time": t, "v(out)": out, "v(inn)": 1.0 + (out - 1.0) / (1 + RATIO), "v(ref)": np.full_like(t, 1.0),
            "v(emf)": emf, "v(ready)": np.where(t > 130e-6, VDDD, 0.0), "v(xdut.ga)": chopping(t),
            "v(xdut.gb)": 2.0 - chopping(t), "v(xdut.xop.vamp)": np.full_like(t, 2.35), "i(vdda)": np.full_like(t, -89e-6)}


def test_closed_figures_by_hand():
    fig = post_closed.figures(closed_data(), post_closed.T_STEP, post_closed.T_STOP, VDDD)
    assert fig["network_ratio"] == pytest.approx(RATIO, rel=1e-9)
    assert fig["gain"] == pytest.approx(GAIN, rel=1e-9)
    assert fig["gain_err_pct"] == pytest.approx(-0.1, abs=1e-7)
    assert fig["idd_ua"] == pytest.approx(89.0, rel=1e-9)


def test_closed_old_timeline_reads_its_own_windows():
    fig = post_closed.figures(closed_data(*post_closed.CANDIDATE), *post_closed.CANDIDATE, VDDD)
    assert fig["gain_err_pct"] == pytest.approx(-0.1, abs=1e-7)


def test_closed_refuses_data_that_end_elsewhere():
    with pytest.raises(ValueError):
        post_closed.figures(closed_data(*post_closed.CANDIDATE), post_closed.T_STEP, post_closed.T_STOP, VDDD)


@pytest.mark.parametrize("moved", [-40e-6, 40e-6])
def test_closed_refuses_a_step_elsewhere(moved):
    # earlier: the first window reads the EMF's second level; later: the EMF has not stepped 1 us after
    with pytest.raises(gm.Dead):
        post_closed.figures(closed_data(t_step=post_closed.T_STEP + moved), post_closed.T_STEP,
                            post_closed.T_STOP, VDDD)


def test_closed_refuses_a_dead_loop():
    d = closed_data()
    d["v(out)"] = np.full_like(d["time"], 1.0)
    with pytest.raises(gm.Dead):
        post_closed.figures(d, post_closed.T_STEP, post_closed.T_STOP, VDDD)


# --- iin: the benches' own meters ----------------------------------------------------------------


def test_meter_stops():
    assert iin.meter_stop(iin.IIN_METER) == pytest.approx(250e-6, rel=1e-12)
    assert iin.meter_stop(iin.TT_METER) == pytest.approx(230e-6, rel=1e-12)
    assert iin.meter_stop((iin.METER_START, iin.COUNT)) == pytest.approx(iin.T_STOP, rel=1e-12)
