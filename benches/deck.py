import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal)\b|error:|simulation\(s\) aborted|Timestep too small|"
                    r"Unable to open|no such vector|measure .* failed", re.M)


def inline(path, seen=()):
    """The text of a SPICE file with the project's own .include files read in (kit files stay)."""
    path = Path(path).resolve()
    out = []
    for line in path.read_text().replace("$ROOT", str(ROOT)).split("\n"):
        m = re.match(r"""\s*\.include\s+['"]?([^'"\s]+)""", line, re.I)
        if m and (path.parent / m[1]).exists() and (path.parent / m[1]).resolve() not in seen:
            out.append(inline(path.parent / m[1], (*seen, path)))
        else:
            out.append(line)
    return "\n".join(out)


def write(template, folder, params, tol=1.0):
    """Write folder/run.sp, the template deck under signoff's header and netlist with params last."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    body = inline(template).split("\n", 1)
    vvp = ROOT / "build" / "rtl" / "seq.vvp"
    # Link the compiled sequencer into the run's folder, since ngspice lowers the case of a path in sim_args.
    link = folder / "seq.vvp"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(vvp)
    text = body[1].replace(str(vvp), "./seq.vvp")
    lines = [f"* {body[0]}", f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}", text]
    lines += [f".param {name}={value}" for name, value in params.items()]
    # tol scales reltol, abstol, vntol and chgtol by a later .option line
    if tol != 1.0:
        lines.append(f".option reltol={1e-4 * tol:.3g} abstol={1e-11 * tol:.3g} vntol={1e-5 * tol:.3g} chgtol={1e-15 * tol:.3g}")
    # Corner parameters last, as in signoff's decks. vddd only where the corner has one, since
    # signoff/front.toml's corners have no digital supply.
    lines += [f".param vdd={os.environ['SIGNOFF_VDD']}"]
    lines += [f".param vddd={os.environ['SIGNOFF_VDDD']}"] if "SIGNOFF_VDDD" in os.environ else []
    lines.append(".end")
    deck = folder / "run.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def run_all(decks):
    """Run each deck in its own folder, all at once with one thread each, and raise on any failure."""
    procs = []
    for deck in decks:
        log = open(deck.with_suffix(".log"), "w")
        procs.append((deck, log, subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent,
                                                  stdout=log, stderr=subprocess.STDOUT)))
    failed = []
    for deck, log, proc in procs:
        code = proc.wait()
        log.close()
        text = deck.with_suffix(".log").read_text(errors="replace")
        bad = ERRORS.search(text)
        if code != 0 or bad:
            failed.append(f"{deck}: exit {code}" + (f", '{bad.group(0).strip()}'" if bad else ""))
    if failed:
        raise RuntimeError("simulation failed: " + "; ".join(failed))
