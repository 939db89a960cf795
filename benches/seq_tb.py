import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TB = ROOT / "tb" / "seq_tb.sv"
RTL = ROOT / "rtl" / "seq.sv"
PARAMETERS = ("N_BIAS", "N_STATIC", "N_READY")
FIGURES = ("failures", "unknown_outputs")
# Second set with a retuned ready count (design review R37, R45)
SETS = (("default", {}), ("n_ready_20", {"N_READY": 20}))


class Failed(Exception):
    pass


def once(pattern, text, what):
    """The one integer that pattern's group finds in text; none or several raise."""
    values = re.findall(pattern, text, re.M)
    if len(values) != 1:
        raise Failed(f"{what} found {len(values)} times, not once")
    return int(values[0])


def design_parameters(text):
    """The design's default counts, {name: int}, from rtl/seq.sv's parameter list."""
    return {name: once(rf"^\s*parameter\s+int\s+{name}\s*=\s*(\d+)\b", text, f"rtl/seq.sv: parameter {name}")
            for name in PARAMETERS}


def counts(stdout):
    """{figure: int} from one run, which must reach the bench's end and print each count once."""
    if not re.search(r"^seq_tb: end$", stdout, re.M):
        raise Failed("the bench stopped before its end")
    return {name: once(rf"^{name} = (\d+)$", stdout, f"'{name} = N' printed") for name in FIGURES}


def clk_to_out_ns(stdout):
    """The largest delay from a clk edge to chop_en, ck or ready in the directed sequences, ns."""
    values = re.findall(r"^seq_tb: duty \d+ %: outputs rose (-?[\d.]+), (-?[\d.]+), (-?[\d.]+) ns after their clk edges$",
                        stdout, re.M)
    if not values:
        raise Failed("the bench printed no clk-to-output delay")
    return max(float(v) for row in values for v in row)


def run(cmd, log):
    """Run cmd and append its output to log."""
    done = subprocess.run([str(c) for c in cmd], capture_output=True, text=True)
    with open(log, "a") as f:
        f.write(f"$ {' '.join(map(str, cmd))}\n{done.stdout}{done.stderr}")
    return done


# build() and simulate() also run the flow's netlist (seq_flow.py).
def build(vvp, sources, log, params, flags=(), defines=(), incdirs=()):
    """Compile the bench with the given parameters into vvp."""
    for src in sources:
        if not Path(src).is_file():
            raise Failed(f"{src} is missing")
    cmd = ["iverilog", "-g2012", *flags, "-s", "seq_tb", *(f"-Pseq_tb.{k}={v}" for k, v in params.items()),
           *(f"-D{d}" for d in defines), *(f"-I{i}" for i in incdirs), "-o", vvp, *sources]
    done = run(cmd, log)
    if done.returncode != 0 or not Path(vvp).is_file():
        raise Failed(f"Icarus could not build the bench:\n{done.stdout}{done.stderr}"[-3000:])


def simulate(vvp, log, plusargs=()):
    """Run the compiled bench and return its output. An SDF that the annotator refused fails the run."""
    done = run(["vvp", "-n", vvp, *plusargs], log)
    if done.returncode != 0:
        raise Failed(f"vvp exited with {done.returncode}:\n{done.stderr[-2000:]}")
    bad = [line for line in done.stdout.splitlines() if line.startswith(("SDF ERROR", "Error:"))]
    if bad:
        raise Failed("the annotator refused the SDF:\n" + "\n".join(bad[:10]))
    return done.stdout


def echo(tag, stdout):
    """The bench's own lines, tagged; its figure lines are left to the caller."""
    for line in stdout.splitlines():
        if line.startswith("seq_tb: ") and " = " not in line:
            print(f"[{tag}] {line}")


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "seq_tb")
    work.mkdir(parents=True, exist_ok=True)
    log = work / "icarus.log"
    log.write_text("")
    start = time.monotonic()
    try:
        defaults = design_parameters(RTL.read_text() if RTL.is_file() else "")
        totals = dict.fromkeys(FIGURES, 0)
        lines = []
        for tag, change in SETS:
            params = {**defaults, **change}
            vvp = work / f"seq_tb_{tag}.vvp"
            build(vvp, [TB, RTL], log, params, flags=["-Wall"])
            out = simulate(vvp, log)
            got = counts(out)
            echo(tag, out)
            for name in FIGURES:
                totals[name] += got[name]
                lines.append(f"{name}_{tag} = {got[name]}")
    except Failed as e:
        sys.exit(f"seq_tb: {e}")
    print("\n".join(lines))
    for name in FIGURES:
        print(f"{name} = {totals[name]}")
    print(f"seq_tb: Icarus built and ran the bench {len(SETS)} times in {time.monotonic() - start:.2f} s")


if __name__ == "__main__":
    main()
