import os
import re
import sys
from pathlib import Path


import deck
import gwmeas as gm

PERIOD = 10e-6
# The deck's own window, the four chopping periods before its 260 us stop. Against the eight periods
# from 217.5 us of a 300 us run it moves no pin by more than 0.01 pA at any corner (make iin-window,
# doc/iin_window.md, design review R29).
T_AVG = 220e-6
COUNT = 4
T_STOP = T_AVG + COUNT * PERIOD
COUPLING = 0.93           # gate swing over vamp, Cc against two four-unit switches and a clamp
TEMPLATE = Path(__file__).with_name("iin_run.sp")
POINTS = (0.5, 1.0, 1.6)


def committed_code():
    text = Path(__file__).with_name("trim_code.spice").read_text()
    return int(re.search(r"(?m)^\.param trim_code=(\d+)", text)[1])


TOL = 1.0                # --tol scales the deck's tolerances (0.5 for make iin-tolerance)
Q_METER = 10e-15         # the deck's charge meters (cqinp, cqinn)
METER_START = T_AVG - PERIOD / 4   # meters read between chopping edges, 217.5 to 257.5 us
# Each bench's own meters (start, periods), its run stopped a quarter period past them. Each stays
# within the move given of the eight periods from 217.5 us (design review R29, R34).
IIN_METER = (207.5e-6, 4)    # iin, 0.025 pA at slow (doc/iin_window.md, window 2075x4)
TT_METER = (187.5e-6, 4)     # trim and iin_mc, 0.016 pA, nominal and six samples (doc/iin_window_point.md)
ELECTRODE = (1e6, 5e-12, 5e-12)    # R_m, C_m, C_p (the deck's src_r, src_c, src_cp)
METER_AGREE = 0.5e-12    # inp meter against the electrode's current


def tran_line(stop):
    return f"tran 10n {stop * 1e6:.6g}u 0 100n"


def meter_stop(meter):
    """The deck's stop for meters (start, periods): a quarter period past their last period."""
    start, count = meter
    return start + count * PERIOD + PERIOD / 4


def simulate(cases, jobs=3, stop=None, windows=(), outs=None, meter=None):
    """{label: (I(inp), I(inn))} in A, positive into the IP, from the pins' charge meters over meter."""
    start, count = meter or (METER_START, COUNT)
    t_avg = start + PERIOD / 4      # the same periods on the chopping grid, for signs of life and out
    if stop is None and meter is not None:
        stop = meter_stop(meter)
    text = TEMPLATE.read_text()
    if ".param src_r=1meg src_c=5p src_cp=5p " not in text:
        raise RuntimeError(f"{TEMPLATE.name}: the electrode differs from ELECTRODE {ELECTRODE}")
    if len(re.findall(rf"(?m)^{re.escape(tran_line(T_STOP))}$", text)) != 1:
        raise RuntimeError(f"{TEMPLATE.name}: no single line '{tran_line(T_STOP)}' (T_AVG, COUNT)")
    top = Path(os.environ.get("SIGNOFF_DIR", "."))
    decks = {label: deck.write(TEMPLATE, top / label, params, TOL) for label, params in cases.items()}
    if stop is not None:
        for path in decks.values():
            path.write_text(path.read_text().replace(tran_line(T_STOP), tran_line(stop)))
    labels = list(decks)
    for i in range(0, len(labels), jobs):
        deck.run_all([decks[label] for label in labels[i:i + jobs]])
    found, extra = {}, {}
    for label, params in cases.items():
        d = gm.read_wrdata(decks[label].parent / "iin.dat")
        t = d["time"]
        vamp = float(gm.period_averages(t, d["v(xdut.xop.vamp)"], t_avg, PERIOD, count).mean())
        for gate in ("v(xdut.ga)", "v(xdut.gb)"):
            gm.require_chopping(t, d[gate], 0.8 * COUPLING * vamp, 2 * count, t_avg)
        out = float(gm.period_averages(t, d["v(out)"], t_avg, PERIOD, count).mean())
        ref = float(gm.period_averages(t, d["v(ref)"], t_avg, PERIOD, count).mean())
        gm.require_near(out, ref, 0.1, f"{label}: out against V_cm")   # 1 nA on 1 MOhm at a gain of 100
        if outs is not None:
            outs[label] = out - ref
        # No electrode check on a case with its own src_r, since the drop across 1 Ohm is below the
        # data's digits.
        if "src_r" in params:
            found[label] = tuple(float(gm.meter_averages(t, Q_METER * d[f"v(q{pin})"], start, PERIOD,
                                                         count).mean()) for pin in ("inp", "inn"))
            continue
        try:
            found[label] = gm.pin_currents(t, d["v(qinp)"], d["v(qinn)"], d["v(emf)"], d["v(ex)"], Q_METER,
                                           ELECTRODE, METER_AGREE, start, PERIOD, count)
            extra[label] = {w: gm.pin_currents(t, d["v(qinp)"], d["v(qinn)"], d["v(emf)"], d["v(ex)"], Q_METER,
                                               ELECTRODE, METER_AGREE, w[0], PERIOD, w[1]) for w in windows}
        except gm.Dead as e:
            raise RuntimeError(f"{label}: {e}") from None
    return (found, extra) if windows else found


def summarize(points, per_pin):
    """(iin_pa, slope_pa_v) of per_pin {pin: [pA at each point]}, each the largest abs value."""
    iin = gm.worst_abs({f"{pin}@{v}": val for pin, vals in per_pin.items() for v, val in zip(points, vals)})
    slope = gm.worst_abs({f"{pin}{k}": s for pin, vals in per_pin.items()
                          for k, s in enumerate(gm.adjacent_slopes(points, vals))})
    return abs(iin[1]), abs(slope[1])


# Run CI's decks one after another. signoff already runs a bench a core, and ngspice's analysis time,
# which CI's budget adds up, is elapsed time (doc/failures.md, entry 58).
CI_JOBS = 1


def bench_iin():
    code = committed_code()
    cases = {f"vcm{int(v * 100):03d}": {"vcm": v, "code": code} for v in POINTS}
    found = simulate(cases, jobs=CI_JOBS, meter=IIN_METER)
    per_pin = {"inp": [], "inn": []}
    for label, (ip, im) in found.items():
        print(f"iinp_{label}_pa = {ip * 1e12:.3f}")
        print(f"iinn_{label}_pa = {im * 1e12:.3f}")
        per_pin["inp"].append(ip * 1e12)
        per_pin["inn"].append(im * 1e12)
    iin, slope = summarize(POINTS, per_pin)
    print(f"iin_pa = {iin:.3f}")
    print(f"slope_pa_v = {slope:.3f}")


# Least difference between codes that the bench resolves. Halved tolerances move the pin currents
# by 0.03 pA at most (make iin-tolerance, doc/iin_tolerance.md).
TRIM_RESOLUTION_PA = 0.1


def worse_pin(found_pa):
    """{code: the larger abs current of the two pins} of {code: (I(inp), I(inn))}."""
    return {k: max(abs(ip), abs(im)) for k, (ip, im) in found_pa.items()}


def trim_delta(figure, c, resolution=TRIM_RESOLUTION_PA):
    """0 where c is a minimum that the bench resolves, both neighbours above it by more than resolution."""
    if sorted(figure) != [c - 1, c, c + 1] or not 0 < c < 15:
        return None
    if figure[c - 1] - figure[c] > resolution and figure[c + 1] - figure[c] > resolution:
        return 0
    return None


def least_code_delta(figure, c):
    """c minus the code that reads least, or None where c reads least alone or tied (design review R25)."""
    if c not in figure:
        return None
    least = min(figure.values())
    if figure[c] <= least:
        return None
    return c - min((k for k in figure if figure[k] == least), key=lambda k: abs(k - c))


def bench_trim():
    c = committed_code()
    codes = [k for k in (c - 1, c, c + 1) if 0 <= k <= 15]
    found = simulate({f"code{k:02d}": {"vcm": 1.0, "code": k} for k in codes}, jobs=CI_JOBS, meter=TT_METER)
    currents = {k: (found[f"code{k:02d}"][0] * 1e12, found[f"code{k:02d}"][1] * 1e12) for k in codes}
    for k, (ip, im) in currents.items():
        print(f"i_code_{k:02d}_inp_pa = {ip:.3f}")
        print(f"i_code_{k:02d}_inn_pa = {im:.3f}")
    figure = worse_pin(currents)
    delta = trim_delta(figure, c)
    if delta is None:
        why = (f"the worse pin's current at codes {', '.join(str(k) for k in codes)} shows no minimum at {c}"
               f" with both neighbours above it by more than {TRIM_RESOLUTION_PA} pA")
        delta = least_code_delta(figure, c)
        if delta is None:
            print(f"trim: no figure: {why}, and {c} reads least")
            return
        print(f"trim: unresolved: {why}; code {c - delta} reads least, "
              f"{figure[c] - figure[c - delta]:.3f} pA below {c}")
    print(f"code_delta = {delta}")


def bench_mc():
    if not os.environ.get("SIGNOFF_SEED"):
        print("mc: no figure: no mismatch seed ($SIGNOFF_SEED is empty), so the run would be the nominal circuit")
        return
    found = simulate({"vcm100": {"vcm": 1.0, "code": committed_code()}}, jobs=1, meter=TT_METER)
    ip, im = found["vcm100"]
    print(f"iinp_pa = {ip * 1e12:.3f}")
    print(f"iinn_pa = {im * 1e12:.3f}")


def bench_sweep():
    found = simulate({f"code{k:02d}": {"vcm": 1.0, "code": k} for k in range(16)}, jobs=8)
    rows = ["code,i_inp_pa,i_inn_pa"]
    for k in range(16):
        ip, im = found[f"code{k:02d}"]
        print(f"i_code_{k:02d}_inp_pa = {ip * 1e12:.3f}")
        print(f"i_code_{k:02d}_inn_pa = {im * 1e12:.3f}")
        rows.append(f"{k},{ip * 1e12:.3f},{im * 1e12:.3f}")
    (Path(os.environ.get("SIGNOFF_DIR", ".")) / "sweep.csv").write_text("\n".join(rows) + "\n")


# make iin-window runs the three points to 300 us and reads the meters over these windows (start,
# periods). The first is the window read before the cut (R29).
WINDOW_STOP = 300e-6
WINDOWS = ((217.5e-6, 8), (METER_START, COUNT), (207.5e-6, 4), (197.5e-6, 8), (197.5e-6, 4), (177.5e-6, 6))


def bench_window(points=POINTS, jobs=3, windows=WINDOWS):
    code = committed_code()
    cases = {f"vcm{int(v * 100):03d}": {"vcm": v, "code": code} for v in points}
    _, found = simulate(cases, jobs=jobs, stop=WINDOW_STOP, windows=windows)
    ref = WINDOWS[0]
    for label, by_window in found.items():
        for pin, k in (("inp", 0), ("inn", 1)):
            print(f"i_{label}_{pin}_pa = {by_window[ref][k] * 1e12:.3f}")
    for start, count in windows[1:]:
        name = f"{start * 1e7:.0f}x{count}"
        moves = [abs(by_window[(start, count)][k] - by_window[ref][k]) * 1e12
                 for by_window in found.values() for k in (0, 1)]
        print(f"move_{name}_pa = {max(moves):.4f}")


# make iin-window-point, the trim and iin_mc point alone with two more windows
WINDOWS_POINT = WINDOWS + ((187.5e-6, 4), (177.5e-6, 4))


def bench_window_point():
    """Window record of the trim and iin_mc point in one run, nominal or on a mismatch sample."""
    bench_window(points=(1.0,), jobs=1, windows=WINDOWS_POINT)


def bench_ends():
    c = committed_code()
    codes = sorted({0, c, 15})
    found = simulate({f"code{k:02d}": {"vcm": 1.0, "code": k} for k in codes}, jobs=3)
    currents = {k: (found[f"code{k:02d}"][0] * 1e12, found[f"code{k:02d}"][1] * 1e12) for k in codes}
    for k, (ip, im) in currents.items():
        print(f"i_code_{k:02d}_inp_pa = {ip:.3f}")
        print(f"i_code_{k:02d}_inn_pa = {im:.3f}")
    figure = worse_pin(currents)
    print(f"held_code = {c}")
    print(f"held_excess_pa = {figure[c] - min(figure.values()):.3f}")


if __name__ == "__main__":
    mode = sys.argv[1] if len(sys.argv) > 1 else ""
    if len(sys.argv) == 4 and sys.argv[2] == "--tol":
        TOL = float(sys.argv[3])
    elif len(sys.argv) != 2:
        sys.exit("usage: iin.py iin|trim|sweep|mc [--tol SCALE]")
    benches = {"iin": bench_iin, "trim": bench_trim, "sweep": bench_sweep, "mc": bench_mc}
    benches["ends"] = bench_ends
    benches["window"] = bench_window
    benches["window_point"] = bench_window_point
    if mode not in benches:
        sys.exit(f"usage: iin.py {'|'.join(benches)}")
    try:
        benches[mode]()
    except (gm.Dead, gm.NotSettled) as e:
        print(f"{mode}: no figure: {e}")
    except (ValueError, KeyError, RuntimeError) as e:
        print(f"{mode}: failed: {e}")
        sys.exit(1)
