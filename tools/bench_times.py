"""Print the CPU time of each simulation that a signoff run made, by bench and corner.

    python3 tools/bench_times.py build/signoff/gwalen

Reads the "Total analysis time" line (rusage all, at the end of each deck) of every log
under FOLDER/spec (the decks' run.log and the command benches' per-run logs). Exits 1 if the
folder holds no such log: a run that printed no time is not reported as taking none.
"""

import re
import sys
from collections import defaultdict
from pathlib import Path


def main(folder):
    spec = Path(folder) / "spec"
    times = defaultdict(float)
    counts = defaultdict(int)
    for log in sorted(spec.rglob("*.log")):
        found = re.findall(r"Total analysis time \(seconds\) = ([\d.Ee+-]+)", log.read_text(errors="replace"))
        if not found:
            continue
        parts = log.relative_to(spec).parts
        key = (parts[0], parts[1] if len(parts) > 2 else "")
        times[key] += sum(map(float, found))
        counts[key] += len(found)
    if not times:
        sys.exit(f"bench_times: no ngspice log with a time under {spec}")
    print(f"{'bench':<14} {'point':<28} {'runs':>4} {'CPU s':>9}")
    for (bench, point), seconds in sorted(times.items()):
        print(f"{bench:<14} {point:<28} {counts[bench, point]:>4} {seconds:>9.1f}")
    total = sum(times.values())
    print(f"{'all':<14} {'':<28} {sum(counts.values()):>4} {total:>9.1f}  ({total / 60:.1f} CPU-min)")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: bench_times.py FOLDER")
    main(sys.argv[1])
