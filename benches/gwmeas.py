from __future__ import annotations

import math
from pathlib import Path
from typing import Mapping

import numpy as np

__all__ = [
    "Dead",
    "NotSettled",
    "read_wrdata",
    "period_averages",
    "meter_averages",
    "source_averages",
    "pin_currents",
    "settle_time",
    "settle_time_periods",
    "adjacent_slopes",
    "worst_abs",
    "gain_error_pct",
    "require_chopping",
    "require_not_stuck",
    "require_near",
]


class Dead(Exception):
    """The circuit shows no sign of life where the bench expects one, so no figure is given."""


class NotSettled(ValueError):
    """The waveform is still outside its band at the end of the data."""


# DATA


def read_wrdata(path) -> dict[str, np.ndarray]:
    """{name: column} of a file that ngspice's wrdata wrote with wr_singlescale and wr_vecnames."""
    p = Path(path)
    try:
        text = p.read_text()
    except OSError as e:
        raise ValueError(f"{p}: cannot read: {e}") from None
    lines = [ln.split() for ln in text.splitlines() if ln.strip()]
    if not lines:
        raise ValueError(f"{p}: empty file")
    names = lines[0]
    if len(set(names)) != len(names):
        raise ValueError(f"{p}: repeated names in the header: {names}")
    for n in names:
        try:
            float(n)
        except ValueError:
            continue
        raise ValueError(f"{p}: no header of names (first line is numeric)")
    rows = lines[1:]
    if not rows:
        raise ValueError(f"{p}: a header and no data")
    data = np.empty((len(rows), len(names)))
    for i, row in enumerate(rows):
        if len(row) != len(names):
            raise ValueError(f"{p}: line {i + 2} has {len(row)} fields, the header {len(names)}")
        try:
            data[i] = [float(f) for f in row]
        except ValueError:
            raise ValueError(f"{p}: line {i + 2}: non-numeric field in {row}") from None
    if not np.all(np.isfinite(data)):
        bad = int(np.argwhere(~np.isfinite(data))[0][0])
        raise ValueError(f"{p}: line {bad + 2}: non-finite value")
    if names[0] == "time" and np.any(np.diff(data[:, 0]) <= 0):
        bad = int(np.argmax(np.diff(data[:, 0]) <= 0))
        raise ValueError(f"{p}: time does not increase at line {bad + 3}")
    return {n: data[:, k].copy() for k, n in enumerate(names)}


def _pair(x, y, what: str) -> tuple[np.ndarray, np.ndarray]:
    """x and y as 1-D float arrays of one length, at least 2 long, all finite (else ValueError)."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise ValueError(f"{what}: the two arrays must be 1-D and of one length")
    if x.size < 2:
        raise ValueError(f"{what} needs at least 2 samples")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError(f"{what}: non-finite sample")
    return x, y


def _waveform(t, y) -> tuple[np.ndarray, np.ndarray]:
    t, y = _pair(t, y, "a waveform")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must strictly increase")
    return t, y


# AVERAGES AND SETTLING
# Waveforms are piecewise linear between samples, as ngspice's interpolation and trapezoid rule take them.


def _integral_to(t: np.ndarray, y: np.ndarray, cum: np.ndarray, x: np.ndarray) -> np.ndarray:
    """Integral of the piecewise-linear y from t[0] to each x (t[0] <= x <= t[-1])."""
    k = np.clip(np.searchsorted(t, x, side="right") - 1, 0, t.size - 2)
    dx = x - t[k]
    slope = (y[k + 1] - y[k]) / (t[k + 1] - t[k])
    return cum[k] + dx * (y[k] + 0.5 * slope * dx)


def _period_edges(t: np.ndarray, t_start: float, period: float, count: int) -> np.ndarray:
    """t_start + k*period, k = 0..count, checked to lie inside the data (else ValueError)."""
    if not period > 0 or not math.isfinite(period):
        raise ValueError(f"period must be positive, got {period}")
    if int(count) != count or count < 1:
        raise ValueError(f"count must be a positive integer, got {count}")
    edges = t_start + period * np.arange(int(count) + 1)
    slack = 1e-9 * period  # rounding of t_start + count*period only
    if not math.isfinite(t_start) or edges[0] < t[0] - slack or edges[-1] > t[-1] + slack:
        raise ValueError(
            f"windows {edges[0]:.6g}..{edges[-1]:.6g} lie outside the data {t[0]:.6g}..{t[-1]:.6g}"
        )
    return np.clip(edges, t[0], t[-1])


def period_averages(t, y, t_start: float, period: float, count: int) -> np.ndarray:
    """Averages of y over whole periods [t_start + k*period, t_start + (k+1)*period), k < count."""
    t, y = _waveform(t, y)
    edges = _period_edges(t, t_start, period, count)
    cum = np.concatenate(([0.0], np.cumsum(0.5 * (y[1:] + y[:-1]) * np.diff(t))))   # exact on trapezoids
    integ = _integral_to(t, y, cum, edges)
    return np.diff(integ) / period


# Average a current that feeds capacitors from a charge meter, never from its samples. Under gear the
# capacitors' currents do not add up to their charge by the trapezoid rule (design review R18).
def meter_averages(t, q, t_start: float, period: float, count: int) -> np.ndarray:
    """Average currents over whole periods from a charge meter q(t), the current's running integral in C."""
    t, q = _waveform(t, q)
    # q is interpolated at the edges, so they must lie between switching edges.
    edges = _period_edges(t, t_start, period, count)
    return np.diff(np.interp(edges, t, q)) / period


def source_averages(t, v_src, v_pin, r: float, c_series: float, c_shunt: float,
                    t_start: float, period: float, count: int) -> np.ndarray:
    """Average current over whole periods from v_src into a pin through r || c_series, c_shunt to ground."""
    t, v_src = _waveform(t, v_src)
    t, v_pin = _waveform(t, v_pin)
    if not r > 0 or c_series < 0 or c_shunt < 0:
        raise ValueError(f"r must be positive and the capacitors not negative: {r}, {c_series}, {c_shunt}")
    edges = _period_edges(t, t_start, period, count)
    drop = v_src - v_pin
    resistive = period_averages(t, drop / r, t_start, period, count)
    charge = c_series * np.interp(edges, t, drop) - c_shunt * np.interp(edges, t, v_pin)
    return resistive + np.diff(charge) / period


def pin_currents(t, q_inp, q_inn, v_src, v_pin, q_scale: float, electrode, agree: float,
                 t_start: float, period: float, count: int) -> tuple[float, float]:
    """Mean currents into inp and inn from charge meters of q_scale farads, checked against the electrode."""
    inp, inn = (float(meter_averages(t, q_scale * np.asarray(q, dtype=float), t_start, period, count).mean())
                for q in (q_inp, q_inn))
    source = float(source_averages(t, v_src, v_pin, *electrode, t_start, period, count).mean())
    if abs(source - inp) > agree:
        raise Dead(f"the inp meter reads {inp * 1e12:.3f} pA, the electrode delivers {source * 1e12:.3f} pA "
                   f"(more than {agree * 1e12:.1f} pA apart)")
    return inp, inn


def settle_time(t, y, target: float, band: float, t_from: float | None = None) -> float:
    """Time of the last exit from the band |y - target| <= band after t_from, interpolated at its edge."""
    t, y = _waveform(t, y)
    if not band > 0:
        raise ValueError(f"band must be positive, got {band}")
    if t_from is None:
        t_from = float(t[0])
    if not t[0] <= t_from < t[-1]:
        raise ValueError(f"t_from {t_from} outside the data {t[0]}..{t[-1]}")
    keep = t > t_from
    tw = np.concatenate(([t_from], t[keep]))
    yw = np.concatenate(([np.interp(t_from, t, y)], y[keep]))
    err = yw - target
    outside = np.abs(err) > band
    if outside[-1]:
        raise NotSettled(
            f"still outside the band at the end: y = {yw[-1]:.6g}, target {target:.6g} +/- {band:.3g}"
        )
    if not outside.any():
        return float(t_from)
    j = int(np.flatnonzero(outside)[-1])  # last sample outside, j + 1 inside
    edge = target + math.copysign(band, err[j])
    frac = (edge - yw[j]) / (yw[j + 1] - yw[j])
    return float(tw[j] + frac * (tw[j + 1] - tw[j]))


def settle_time_periods(t_start: float, period: float, averages, target: float, band: float) -> float:
    """End of the first period after the last average outside the band, not interpolated between periods."""
    a = np.asarray(averages, dtype=float)
    if a.ndim != 1 or a.size < 1 or not np.all(np.isfinite(a)):
        raise ValueError("averages must be a non-empty 1-D array of finite values")
    if not band > 0 or not period > 0:
        raise ValueError("band and period must be positive")
    outside = np.abs(a - target) > band
    if outside[-1]:
        raise NotSettled(
            f"last period average {a[-1]:.6g} outside {target:.6g} +/- {band:.3g}"
        )
    first_in = int(np.flatnonzero(outside)[-1]) + 1 if outside.any() else 0
    return float(t_start + (first_in + 1) * period)


# SWEEPS AND WORST CASES


def adjacent_slopes(x, y) -> np.ndarray:
    """(y[i+1] - y[i]) / (x[i+1] - x[i]) with the points sorted by x first (y follows x)."""
    x, y = _pair(x, y, "slopes")
    order = np.argsort(x, kind="stable")
    xs, ys = x[order], y[order]
    dx = np.diff(xs)
    if np.any(dx == 0):
        raise ValueError(f"repeated x: {xs[1:][dx == 0]}")
    return np.diff(ys) / dx


def worst_abs(mapping: Mapping[str, float]) -> tuple[str, float]:
    """The entry of largest |value| (the first key on a tie), its value with its sign."""
    if not mapping:
        raise ValueError("no values to pick the worst from")
    worst_key, worst_val = None, None
    for k, v in mapping.items():
        v = float(v)
        if not math.isfinite(v):
            raise ValueError(f"{k}: non-finite value {v}")
        if worst_val is None or abs(v) > abs(worst_val):
            worst_key, worst_val = k, v
    return worst_key, worst_val


def gain_error_pct(dout: float, dvin: float, ratio: float) -> float:
    """Closed-loop gain error in % against the network's own ratio Rf/Rg (design review R8)."""
    if dvin == 0:
        raise ValueError("dvin is zero")
    if not ratio > -1:
        raise ValueError(f"ratio must be > -1, got {ratio}")
    return 100.0 * (dout / dvin / (1.0 + ratio) - 1.0)


# SIGNS OF LIFE
# A figure is refused rather than computed from a dead circuit (design review R3).


def require_chopping(t, v, min_swing: float, min_edges: int, t_from: float) -> int:
    """Midpoint crossings of v after t_from, refused below min_swing peak to peak or min_edges crossings."""
    t, v = _waveform(t, v)
    w = v[t >= t_from]
    if w.size < 2:
        raise Dead(f"chopping: fewer than 2 samples after t = {t_from:.6g}")
    lo, hi = float(w.min()), float(w.max())
    swing = hi - lo
    if swing < min_swing:
        raise Dead(f"chopping: peak-to-peak {swing:.4g} < {min_swing:.4g} after t = {t_from:.6g}")
    # A crossing must pass mid +- swing/10, so noise at the midpoint does not count.
    mid, hyst = 0.5 * (lo + hi), 0.1 * swing
    state = np.where(w > mid + hyst, 1, np.where(w < mid - hyst, -1, 0))
    state = state[state != 0]
    edges = int(np.count_nonzero(np.diff(state)))
    if edges < min_edges:
        raise Dead(f"chopping: {edges} midpoint crossings < {min_edges} after t = {t_from:.6g}")
    return edges


def require_not_stuck(t, v, lo_rail: float, hi_rail: float, margin: float) -> None:
    """Refuse a waveform that stays within margin of either rail over the whole window, or never moves."""
    t, v = _waveform(t, v)
    lo, hi = float(v.min()), float(v.max())
    if hi == lo:
        raise Dead(f"stuck: constant at {lo:.6g} over the whole window")
    if hi <= lo_rail + margin:
        raise Dead(f"stuck at the low rail: max {hi:.6g} within {margin:.3g} of {lo_rail:.6g}")
    if lo >= hi_rail - margin:
        raise Dead(f"stuck at the high rail: min {lo:.6g} within {margin:.3g} of {hi_rail:.6g}")


def require_near(value: float, target: float, tol: float, what: str) -> float:
    """value must lie within tol of target (Dead otherwise); returns value."""
    value = float(value)
    if not math.isfinite(value) or abs(value - target) > tol:
        raise Dead(f"{what}: {value:.6g} is not within {tol:.3g} of {target:.6g}")
    return value


# POST SCRIPTS


def run_data(name):
    """The waveforms that a deck wrote with wrdata into its run's folder ($SIGNOFF_DIR)."""
    import os
    return read_wrdata(Path(os.environ.get("SIGNOFF_DIR", ".")) / name)


def run_post(bench, main):
    """Run a post script's main(). A dead circuit or unreadable input prints why and exits 1, never a pass."""
    import sys
    try:
        main()
    except (Dead, ValueError, KeyError) as e:
        print(f"{bench}: no figure: {e}")
        sys.exit(1)


def run_post_or_window(bench, main, window):
    """window() for the argument 'window' (a make record's bench), else main() as run_post runs it."""
    import sys
    if len(sys.argv) > 1 and sys.argv[1] == "window":
        try:
            window()
        except (Dead, ValueError, KeyError, RuntimeError) as e:
            print(f"{bench}_window: failed: {e}")
            sys.exit(1)
    else:
        run_post(bench, main)
