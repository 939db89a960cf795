"""The sequencer's self-checking bench and reset test (tb/seq_tb.sv) in Icarus.

Builds tb/seq_tb.sv with rtl/seq.sv, runs it, and prints its two counts. A compile error, a
missing file, a run that does not reach the bench's last line, or a count printed other than once
is a failure (exit 1), never a zero.
"""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "tb" / "seq_tb.sv", ROOT / "rtl" / "seq.sv"]
FIGURES = ("failures", "unknown_outputs")


def run(cmd, log):
    """Run cmd, append its output to log; the completed process."""
    done = subprocess.run(cmd, capture_output=True, text=True)
    with open(log, "a") as f:
        f.write(f"$ {' '.join(map(str, cmd))}\n{done.stdout}{done.stderr}")
    return done


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "seq_tb")
    work.mkdir(parents=True, exist_ok=True)
    log = work / "icarus.log"
    log.write_text("")
    for src in SOURCES:
        if not src.is_file():
            sys.exit(f"seq_tb: {src.relative_to(ROOT)} is missing")
    start = time.monotonic()
    vvp = work / "seq_tb.vvp"
    built = run(["iverilog", "-g2012", "-Wall", "-s", "seq_tb", "-o", str(vvp), *map(str, SOURCES)], log)
    if built.returncode != 0 or not vvp.is_file():
        sys.stderr.write(built.stdout + built.stderr)
        sys.exit("seq_tb: Icarus could not build the bench")
    sim = run(["vvp", "-n", str(vvp)], log)
    print(sim.stdout, end="")
    if sim.returncode != 0 or not re.search(r"^seq_tb: end$", sim.stdout, re.M):
        sys.stderr.write(sim.stderr)
        sys.exit("seq_tb: the bench stopped before its end")
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\d+)$", sim.stdout, re.M)
        if len(found) != 1:
            sys.exit(f"seq_tb: '{name} = N' printed {len(found)} times, not once")
    print(f"seq_tb: Icarus built and ran the bench in {time.monotonic() - start:.2f} s")


if __name__ == "__main__":
    main()
