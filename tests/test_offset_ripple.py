import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
OFFSET = ROOT / "benches" / "offset.sp"
PERIOD = 10e-6


def ripple_lines():
    """offset.sp's tran line, its peak-to-peak measure and its ripple block, as the bench runs them."""
    text = OFFSET.read_text()
    tran = re.findall(r"(?m)^tran .*$", text)
    pp = re.findall(r"(?m)^meas tran opp pp v\(out\) .*$", text)
    block = re.search(r"(?ms)^\s*\* ripple\n(.*?)^\s*\* ripple end$", text)
    assert len(tran) == 1 and len(pp) == 1 and block, "offset.sp: no single tran, opp measure or ripple block"
    return tran[0], pp[0], block[1]


def square_points(t0, low, high, stop):
    """A wave that alternates between low and high every half period from t0; a pwl through these
    corners is a triangle, and with each level doubled just after it, a square wave."""
    points, k, t = [(0.0, low)], 0, t0
    while t < stop:
        points.append((t, high if k % 2 == 0 else low))
        t, k = t + PERIOD / 2, k + 1
    return points


def run(tmp_path, source, tran=None):
    """The figures that the ripple lines print for out driven by source (SPICE lines, out loaded by 1 kOhm)."""
    bench_tran, pp, block = ripple_lines()
    deck = "\n".join(["ripple known answer", source, "rload out 0 1k", ".control", tran or bench_tran, pp,
                      block, ".endc", ".end", ""])
    (tmp_path / "ripple.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "ripple.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    log = done.stdout + done.stderr
    figures = {name: float(value) for name, value in
               re.findall(r"(?m)^(ripple_\w+) = (-?[\d.]+(?:[eE][-+]?\d+)?)\s*$", log)}
    return figures, log


def pwl(points):
    return "vout out 0 pwl(" + " ".join(f"{t:.9g} {v:.9g}" for t, v in points) + ")"


def test_triangle_peak_to_peak_and_fundamental(tmp_path):
    # 4 mV peak to peak about 1.5 V, its corners off the window's edges: fundamental 8/pi^2 * 2 mV
    figures, log = run(tmp_path, pwl(square_points(1.3e-6, 1.498, 1.502, 200e-6)))
    assert figures["ripple_pp_mv"] == pytest.approx(4.0, abs=1e-3), log
    assert figures["ripple_100k_mv"] == pytest.approx(8 / math.pi ** 2 * 2.0, rel=1e-3), log


def test_square_wave_fundamental_is_four_over_pi(tmp_path):
    # +-1 mV square wave (20 ns edges): fundamental 4/pi mV, not a triangle's 8/pi^2
    corners = []
    for t, v in square_points(2.1e-6, 0.999, 1.001, 200e-6)[1:]:
        corners += [(t, 2.0 - v), (t + 20e-9, v)]
    figures, log = run(tmp_path, pwl([(0.0, 0.999)] + corners))
    assert figures["ripple_pp_mv"] == pytest.approx(2.0, abs=1e-3), log
    assert figures["ripple_100k_mv"] == pytest.approx(4 / math.pi, rel=5e-3), log


def test_third_harmonic_and_dc_are_not_read_as_fundamental(tmp_path):
    # 1 mV at 300 kHz on 1.0 V: peak to peak 2 mV, and nothing at 100 kHz over whole periods
    figures, log = run(tmp_path, "vout out 0 sin(1.0 1m 300k 0 0 17)")
    assert figures["ripple_pp_mv"] == pytest.approx(2.0, abs=2e-3), log
    assert figures["ripple_100k_mv"] < 1e-3, log


def test_a_run_that_ends_before_the_window_gives_no_figure(tmp_path):
    figures, log = run(tmp_path, pwl(square_points(1.3e-6, 1.498, 1.502, 200e-6)), tran="tran 10n 170u 0 100n")
    assert "ripple_100k_mv" not in figures and "ripple_pp_mv" not in figures, log
    assert "no ripple figure" in log


def test_a_missing_output_gives_no_figure(tmp_path):
    bench_tran, pp, block = ripple_lines()
    deck = "\n".join(["no out", "vother other 0 1.0", "rother other 0 1k", ".control", bench_tran,
                      pp.replace("v(out)", "v(other)"), block.replace("v(out)", "v(nowhere)"), ".endc", ".end", ""])
    (tmp_path / "missing.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "missing.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    log = done.stdout + done.stderr
    assert not re.search(r"(?m)^ripple_100k_mv = -?[\d.]", log), log
    assert re.search(r"(?i)error|no such vector", log), log
