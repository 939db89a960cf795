# ngspice's "Total analysis time" is elapsed time: it grows when more runs than cores share the
# machine. A folder with no such log fails: a run that printed no time did not take none.

import re
import sys
from collections import defaultdict
from pathlib import Path

TIME = re.compile(r"Total analysis time \(seconds\) = ([\d.Ee+-]+)")


def spec_dirs(folder):
    """[(label prefix, spec folder)]: the run's own benches, then each fault's reruns."""
    folder = Path(folder)
    dirs = [("", folder / "spec")]
    faults = folder / "faults"
    if faults.is_dir():
        dirs += [(f"fault:{f.name}/", f / "run" / "spec") for f in sorted(faults.iterdir()) if (f / "run" / "spec").is_dir()]
    return dirs


def collect(folder):
    """{(bench, point): [cpu s, runs, wall s or None]} over the folder's spec folders."""
    rows = defaultdict(lambda: [0.0, 0, None])
    for prefix, spec in spec_dirs(folder):
        if not spec.is_dir():
            continue
        for log in sorted(spec.rglob("*.log")):
            found = TIME.findall(log.read_text(errors="replace"))
            if not found:
                continue
            parts = log.relative_to(spec).parts
            key = (prefix + parts[0], parts[1] if len(parts) > 2 else "")
            rows[key][0] += sum(map(float, found))
            rows[key][1] += len(found)
        for cmd in sorted(spec.glob("*/*/command.log.cmd")):
            out = cmd.with_suffix("")
            bench, point = cmd.parent.parent.name, cmd.parent.name
            if out.exists():
                rows[prefix + bench, point][2] = out.stat().st_mtime - cmd.stat().st_mtime
    return rows


def main(folders):
    grand = 0.0
    other = []
    for folder in folders:
        rows = collect(folder)
        other += [(bench, wall) for (bench, _), (_, runs, wall) in sorted(rows.items()) if runs == 0 and wall is not None]
        if not any(r[1] for r in rows.values()):
            sys.exit(f"bench_times: no ngspice log with a time under {folder}")
        print(f"-- {folder}")
        print(f"{'bench':<30} {'point':<28} {'runs':>4} {'CPU s':>9} {'wall s':>8}")
        for (bench, point), (cpu, runs, wall) in sorted(rows.items()):
            print(f"{bench:<30} {point:<28} {runs:>4} {cpu:>9.1f} {'' if wall is None else f'{wall:.1f}':>8}")
        total = sum(r[0] for r in rows.values())
        grand += total
        print(f"{'all':<30} {'':<28} {sum(r[1] for r in rows.values()):>4} {total:>9.1f}  ({total / 60:.1f} CPU-min)")
    print(f"ngspice in all: {grand:.1f} CPU s ({grand / 60:.1f} CPU-min)")
    if other:
        print("benches that run no ngspice (wall s): " + ", ".join(f"{b} {w:.1f}" for b, w in other))


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: bench_times.py FOLDER [FOLDER ...]")
    main(sys.argv[1:])
